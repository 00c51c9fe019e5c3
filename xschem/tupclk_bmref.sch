v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_bmref: beta-multiplier MOS reference with start-up, on VDD.
Core: MN1 (diode) and MN2 (8 x MN1, on R1) in weak inversion, so
  I = n Ut ln(8) / R1, about 2.0 uA a branch at tt 27 C (1.7 uA to 2.3 uA over -40..85 C:
  IB_REP / 2 in the refldo_r3 block run, schematic).
VBG = Vgs(MN3 at I) + I (R2A + R2B) = Vgs3 + (12/4) n Ut ln(8):
  the slope is set by the resistor ratio R2/R1 (12 units over 4) and the size ratio 8,
  not by uCox*R; R1's value moves I, and Vgs3 only by n Ut ln(dI/I).
  VBG about 0.78 V: 0.781 / 0.779 / 0.783 V at -40 / 27 / 85 C (tt),
  0.792 V at ss -40 C, 0.777 V at ff 85 C.
Line: MN2 is cascoded by MNC2 (gate at the R2 tap VBNC) and every PMOS output by
  a cascode (gate VBPC), so no drain that sets I or VBG follows VDD:
  VBG moves 1.8 mV/V over 1.62-1.98 V at tt, 2.2 mV/V at ss_cold (block run
  bmref_line, schematic; budget 3 mV/V).
Outputs: IB_REP = 2 x I, 4.0 uA at tt, sourced (PMOS cascode mirror from VDD)
  into the replica's nfet diode; compliance: stays in saturation down to
  VDD - 0.35 V, i.e. to >= 1.27 V at 1.62 V, and to 1.0 V at 1.8 V or more.
  IB_LDO = 1 x I, 2.0 uA at tt, sourced the same way into the LDO's nfet diode
  (tupclk_ldo MNB, W=10 L=1, about 0.6 V), which mirrors it x4 to the LDO's
  error-amplifier tail.
Start-up: MS1/MS1B (two long pfets, gate at VSS) pull X up while VBN is low;
  MS3 (gate X) then pulls VBP down and VBN up. Once running, MS2 (a copy of MN1
  at VBN) holds X at a few mV, so MS3 sits at Vgs = -VBN (about -0.57 V): off.
  The start-up leg MS1/MS1B/MS2 draws about 0.3 uA from VDD.
Budget at tt: core 2 x 2 uA, VBG leg 2 uA, VBPC leg 2 uA, IB_REP 4 uA,
  IB_LDO 2 uA, start-up 0.3 uA: about 14.5 uA (<= 20 uA).
Worst stack, ss -40 C 1.62 V: VDD - Vsg(MP1) = VBP = 0.81 V over
  MNC2 + MN2 + R1 (N2 at 0.15 V, VR at 0.055 V): MN2 Vds 0.09 V at 4 Ut = 80 mV;
  cascoded PMOS Vsd 0.19 V. ff 85 C 1.98 V: VBP 1.45 V, PMOS Vsd 0.32 V,
  N2 0.22 V, all in saturation.}
-1400 -1000 0 0 0.3 0.3 {}
T {Sizes:
MP1-MP6, MP4 (x2): pfet_01v8_lvt W=8 L=4, 0.5 uA per square: weak inversion,
  Vsg 0.8 V at ss -40 C leaves room for the cascode and the NMOS stack at 1.62 V;
  L=4 for matching of the mirror ratios that set IB_REP and VBG.
MC1-MC5: pfet_01v8_lvt W=8 L=1 cascodes, gate at VBPC = VBP6 - I RP (0.2 V below VBP).
MN1, MN3, MN6: nfet_01v8 W=10 L=1, 0.2 uA per square: weak inversion.
MN2: nfet_01v8 W=80 L=1 nf=8, 8 unit fingers of MN1: dVgs = n Ut ln 8, about 69 mV at tt (I x R1).
MNC2: nfet_01v8 W=80 L=1 nf=8: cascode of MN2 at low density, gate at the R2 tap.
R1: res_high_po W=0.69 L=72 (4 units of 18), about 34 kOhm at tt: I = 69 mV / 34 kOhm.
R2A + R2B: W=0.69 L=36 + L=180 (12 units): ratio 3 to R1 sets VBG's slope near 0.
  The tap VBNC sits 10 units (0.19 V) above Vgs3: cascode bias for MNC2.
RP: W=0.69 L=180, about 0.2 V at I: VBPC below VBP6.
MS1, MS1B: pfet_01v8 W=0.42 L=20 in series: about 0.3 uA pull-up.
MS2: nfet_01v8 W=10 L=1 (copy of MN1): sinks 2 uA when running, holds X low.
MS3: nfet_01v8 W=1 L=1: start-up injector VBP -> VBN.} -1400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -320 0 0 {name=p3 lab=VBG}
C {opin.sym} -600 -280 0 0 {name=p4 lab=IB_LDO}
C {opin.sym} -600 -240 0 0 {name=p5 lab=IB_REP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MC1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=P1}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC2 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=N2}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=N2}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=VR}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=0.69 L=72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=VR}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MP2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 220 -370 0 0 {name=l22 lab=P2}
C {lab_pin.sym} 220 -400 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MC2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l24 lab=P2}
C {lab_pin.sym} 180 -200 0 0 {name=l25 lab=VBPC}
C {lab_pin.sym} 220 -170 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 220 -200 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l28 lab=VBN}
C {lab_pin.sym} 180 200 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 220 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MP3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 420 -370 0 0 {name=l34 lab=P3}
C {lab_pin.sym} 420 -400 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MC3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l36 lab=P3}
C {lab_pin.sym} 380 -200 0 0 {name=l37 lab=VBPC}
C {lab_pin.sym} 420 -170 0 0 {name=l38 lab=VBG}
C {lab_pin.sym} 420 -200 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2A W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l40 lab=VBG}
C {lab_pin.sym} 400 30 0 0 {name=l41 lab=VBNC}
C {lab_pin.sym} 380 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R2B W=0.69 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l43 lab=VBNC}
C {lab_pin.sym} 400 230 0 0 {name=l44 lab=VG3}
C {lab_pin.sym} 380 200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN3 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l46 lab=VG3}
C {lab_pin.sym} 380 400 0 0 {name=l47 lab=VG3}
C {lab_pin.sym} 420 430 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MP4 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 620 -370 0 0 {name=l52 lab=P4}
C {lab_pin.sym} 620 -400 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MC4 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l54 lab=P4}
C {lab_pin.sym} 580 -200 0 0 {name=l55 lab=VBPC}
C {lab_pin.sym} 620 -170 0 0 {name=l56 lab=IB_REP}
C {lab_pin.sym} 620 -200 0 0 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MP5 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l59 lab=VBP}
C {lab_pin.sym} 820 -370 0 0 {name=l60 lab=P5}
C {lab_pin.sym} 820 -400 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MC5 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l62 lab=P5}
C {lab_pin.sym} 780 -200 0 0 {name=l63 lab=VBPC}
C {lab_pin.sym} 820 -170 0 0 {name=l64 lab=IB_LDO}
C {lab_pin.sym} 820 -200 0 0 {name=l65 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MP6 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l67 lab=VBP6}
C {lab_pin.sym} 1020 -370 0 0 {name=l68 lab=VBP6}
C {lab_pin.sym} 1020 -400 0 0 {name=l69 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=RP W=0.69 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l70 lab=VBP6}
C {lab_pin.sym} 1000 -170 0 0 {name=l71 lab=VBPC}
C {lab_pin.sym} 980 -200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN6 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l73 lab=VBPC}
C {lab_pin.sym} 980 0 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MS1B L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1420 -370 0 0 {name=l79 lab=XS}
C {lab_pin.sym} 1420 -400 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l81 lab=XS}
C {lab_pin.sym} 1380 -200 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1420 -170 0 0 {name=l83 lab=X}
C {lab_pin.sym} 1420 -200 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MS2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l85 lab=X}
C {lab_pin.sym} 1380 0 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 1420 30 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 1580 0 0 0 {name=l90 lab=X}
C {lab_pin.sym} 1620 30 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 1620 0 0 0 {name=l92 lab=VSS}

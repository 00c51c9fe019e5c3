v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_bmref: beta-multiplier MOS reference with start-up and a curvature correction, on VDD.
Core: MN1 (diode) and MN2 (8 x MN1, on R1) in weak inversion (0.025 uA per square), so
  I = n Ut ln(8) / R1: dVgs 63.9 mV over R1 about 32 kOhm, 2.0 uA a branch at tt 27 C
  (1.63 to 2.28 uA over -40..85 C: IB_REP / 2 in the refldo_r3 block run, schematic).
VBG = Vgs3 + (R2A + R2B) (I - IX), IX the correction current of MX (below):
  the PTAT part is the ratio R2/R1 (21 units of 18 um over about 3) times n Ut ln(8),
  not uCox*R; Vgs3 (MN3 in deep weak inversion) only adds n Ut ln(I/I0).
Curvature (the bow of 3-9.5 mV at the ends, review P4) was VBG's, not the LDO's:
  in block runs at -40/-10/27/55/85 C at three corners V_ref/VBG and the LDO's offset
  were straight within 0.05 mV, while VBG curved by +0.9 uV/K2, half from Vgs3 of a
  moderately inverted MN3 and half from dVgs of MN1/MN2 times the ratio. Three terms:
  - deeper weak inversion (MN1/MN2 x8, MN3 320/0.25): dVgs and Vgs3 nearly straight;
  - R1's lower fifth in ndiffusion (R1N, +1420 ppm/K against the poly's +500 ppm/K):
    R2/R1 falls about 180 ppm/K, so the PTAT term bends down and I is less PTAT;
  - MX (L=4, gate at VG3) has a lower threshold than MN3 (L=0.25, halo), so its share
    IX = I3 exp(dVth / n Ut) falls with temperature (0.19/0.15/0.13 uA at -40/27/85 C,
    tt): drawn from the tap VBNC it lowers VBG most at the cold end, where the bow was.
  The linear term is re-centred by R2B (19 units) and the level by R1N's length.
  VBG 0.7787/0.7785/0.7782 V at -40/27/85 C (tt), 0.7910/0.7910/0.7910 (ss_cold),
  0.7661/0.7659/0.7655 (ff_hot) (refldo_r3, schematic).
  V_ref minus its 27 C value at -40 / 85 C: tt -0.02 / -0.13 mV, ss_cold -0.36 / +0.25,
  ff_hot +0.07 / -0.07 (bench vref_t, the IP's own load; row +-3 mV, aim +-1.5 mV);
  V_ref at 27 C 1.3006 (tt), 1.3213 (ss_cold), 1.2797 V (ff_hot).
Line: MN2 is cascoded by MNC2 (gate at the R2 tap VBNC) and every PMOS output by
  a cascode (gate VBPC), so no drain that sets I or VBG follows VDD:
  VBG moves 2.2 mV/V over 1.62-1.98 V at tt, 2.8 mV/V at ss_cold, 2.0 mV/V at ff_hot
  (block run bmref_line, schematic; budget 3 mV/V).
Outputs: IB_REP = 2 x I, 4.0 uA at tt, sourced (PMOS cascode mirror from VDD)
  into the replica's nfet diode; compliance: stays in saturation down to
  VDD - 0.35 V, i.e. to >= 1.27 V at 1.62 V, and to 1.0 V at 1.8 V or more.
  IB_LDO = 1 x I, 2.0 uA at tt, sourced the same way into the LDO's nfet diode
  (tupclk_ldo MNB, W=10 L=1, about 0.6 V), which mirrors it x4 to the LDO's
  error-amplifier tail. IB_REP over -40..85 C: 3.27-4.56 uA (tt), 2.94-4.11 (ss_cold),
  3.73-5.18 (ff_hot) (refldo_r3).
Start-up: MS1/MS1B (two long pfets, gate at VSS) pull X up while VBN is low;
  MS3 (gate X) then pulls VBP down and VBN up, MS4 lifts the tap VBNC (MNC2's gate,
  which the wide MN3 and MX hold near 0.1 V at low current) and MS5 pulls VBPC down
  so that the PMOS cascodes conduct. Once running, MS2 (half of MN1, at VBN) holds X at
  5-18 mV, so MS3, MS4 and MS5 sit at Vgs <= 0: each below 3 pA at every corner over
  -40..85 C. Without MS4/MS5 the core stayed at 30 nA at ss_cold (refstart); with MS2
  a full copy of MN1 an operating point at 0.16 uA with X low existed (ss, 85 C):
  at half size the hold-down lets X rise below about 0.3 uA a branch.
  The start-up leg MS1/MS1B/MS2 draws about 0.3 uA from VDD.
Budget at tt: core 2 x 2 uA, VBG leg 2 uA (MX takes 0.15 uA of it), VBPC leg 2 uA,
  IB_REP 4 uA, IB_LDO 2 uA, start-up 0.3 uA: about 14.5 uA (<= 20 uA).
Worst stack, ss -40 C 1.62 V: VDD - Vsg(MP1) = VBP = 0.80 V over
  MNC2 + MN2 + R1 (N2 at 0.19 V, VR at 0.050 V): MN2 Vds 0.14 V against 4 Ut = 80 mV;
  cascoded PMOS Vsd 0.19 V. ff 85 C 1.98 V: VBP 1.43 V, N2 0.27 V, all in saturation.
  VBNC (MNC2's gate) 0.72-0.76 V at every corner and temperature.}
-1400 -1000 0 0 0.3 0.3 {}
T {Sizes:
MP1-MP6, MP4 (x2): pfet_01v8_lvt W=8 L=4, 0.5 uA per square: weak inversion,
  Vsg 0.8 V at ss -40 C leaves room for the cascode and the NMOS stack at 1.62 V;
  L=4 for matching of the mirror ratios that set IB_REP and VBG.
MC1-MC5: pfet_01v8_lvt W=8 L=1 cascodes, gate at VBPC = VBP6 - I RP (0.2 V below VBP).
MN1, MN6: nfet_01v8 W=80 L=1 nf=8 (unit 10/1 x 8), 0.025 uA per square: deep weak
  inversion, so dVgs stays n Ut ln 8 (its curvature fell from 0.15 to 0.07 uV/K2);
  x16 was straighter still, but its 15 pF on VBN did not settle on the 1 us ramp.
MN2: nfet_01v8 W=640 L=1 nf=64, 8 x MN1 in the same unit: dVgs 64 mV at tt (I x R1).
MNC2: nfet_01v8 W=160 L=1 nf=16: cascode of MN2, gate at the R2 tap (0.74 V).
MN3: nfet_01v8 W=320 L=0.25 nf=64: deep weak inversion (Vgs3 0.446 V at tt 27 C,
  -1.17 mV/K, curvature 0.04 uV/K2); L=0.25 puts its threshold above MX's.
MX: nfet_01v8 W=25 L=4 nf=5, gate VG3, drain VBNC: the curvature term, 0.13-0.19 uA;
  5 fingers: 4 left +1.4 mV at ff 85 C, 6 over-corrected (-0.2 uV/K2, level +-26 mV).
R1: res_high_po W=0.69 L=53.4 (about 25.5 kOhm) over R1N: res_generic_nd W=1 L=54.6
  (about 6.4 kOhm, at the VSS end so that its junction sits at 0-30 mV): I = dVgs / R1.
  The ndiffusion share sets the PTAT term's bend and, with R2B, VBG's level.
R2A + R2B: W=0.69 L=36 + L=342 (21 units of 18 um): sets VBG's slope to zero.
  The tap VBNC sits 19 units (0.30 V) above Vgs3: cascode bias for MNC2.
RP: W=0.69 L=180, about 0.2 V at I: VBPC below VBP6.
MS1, MS1B: pfet_01v8 W=0.42 L=20 in series: about 0.3 uA pull-up.
MS2: nfet_01v8 W=40 L=1 nf=4 (half of MN1): sinks 1 uA when running, holds X low.
MS3: nfet_01v8 W=1 L=1: start-up injector VBP -> VBN.
MS4: nfet_01v8 W=1 L=1: start-up VDD -> VBNC. MS5: nfet_01v8 W=1 L=4: start-up VBPC -> VSS.} -1400 -200 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC2 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=N2}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 L=1 W=640 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=N2}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=VR}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=0.69 L=53.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=VR}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=VRX}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R2B W=0.69 L=342 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l43 lab=VBNC}
C {lab_pin.sym} 400 230 0 0 {name=l44 lab=VG3}
C {lab_pin.sym} 380 200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN3 L=0.25 W=320 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN6 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MS2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l85 lab=X}
C {lab_pin.sym} 1380 0 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 1420 30 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 1580 0 0 0 {name=l90 lab=X}
C {lab_pin.sym} 1620 30 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 1620 0 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_generic_nd.sym} 0 600 0 0 {name=R1N W=1 L=54.6 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l93 lab=VRX}
C {lab_pin.sym} 0 630 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MX L=4 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l96 lab=VBNC}
C {lab_pin.sym} 580 400 0 0 {name=l97 lab=VG3}
C {lab_pin.sym} 620 430 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l101 lab=X}
C {lab_pin.sym} 1620 230 0 0 {name=l102 lab=VBNC}
C {lab_pin.sym} 1620 200 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MS5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l104 lab=VBPC}
C {lab_pin.sym} 1780 200 0 0 {name=l105 lab=X}
C {lab_pin.sym} 1820 230 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l107 lab=VSS}

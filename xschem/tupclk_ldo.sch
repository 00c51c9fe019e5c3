v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_ldo: 1.30 V regulator for the oscillator core, two-stage Miller error amplifier.
First stage: nfet_01v8_lvt pair M1 (gate FB) / M2 (gate VBG) with pfet_01v8_lvt mirror
  MP1 (diode, on M1's side) / MP2; output G. Second stage: the pass device MPASS
  (pfet_01v8_lvt, common source from VDD), output VREF.
  FB up -> more current in MP1 -> G up -> VREF down: negative feedback through R202/R203.
Bias: IB (2 uA sourced by tupclk_bmref's IB_LDO) into the diode MNB; MNT mirrors it x4:
  8 uA tail, 4 uA a side.
VREF = VBG (1 + R202/R203) = VBG x 5/3 (4 and 6 units of W=0.69 L=25): 0.779 V -> 1.298 V.
  Divider about 126 kOhm, 10 uA.
Compensation: Cc (cap_mim_m3_1 30 x 30 um, about 1.9 pF) from VREF to Z, and the triode
  nulling resistor MZ (pfet_01v8_lvt, gate at VSS) in parallel with MZN (nfet_01v8_lvt,
  gate at VDD) from Z to G: one of the two conducts wherever G sits (0.7 V at ss -40 C
  full load, 1.75 V at ff 85 C light load). Rz above 1/gm(MPASS) puts the zero in the
  left half plane; UGF = gm(M2) / Cc, about 3-4 MHz.
Decap: MD1-MD3, nfet_01v8 W=20 L=20 each, gate at VREF: about 10 pF on VREF.
Worst stack, ss -40 C 1.62 V: VBG 0.79 V - Vgs(M2) 0.56 V = tail 0.23 V (MNT Vds,
  weak inversion, 4 Ut = 80 mV); D1 = 0.80 V; G at 0.73 V at 0.5 mA, so MPASS has
  Vsg 0.89 V for its Vsd of 0.30 V. ff 85 C 1.98 V: tail 0.30 V, D1 1.45 V,
  G 1.65 V at 50 uA (MP2 Vsd 0.33 V, saturated).}
-1200 -900 0 0 0.3 0.3 {}
T {Sizes:
MNB: nfet_01v8 W=10 L=1, 0.2 uA per square: the IB diode (about 0.6 V).
MNT: nfet_01v8 W=40 L=1 nf=4: 4 x MNB, 8 uA tail.
M1, M2: nfet_01v8_lvt W=20 L=2: weak inversion at 4 uA (gm about 110 uS); lvt so that
  the tail keeps 0.23 V at VBG = 0.79 V, ss -40 C; L=2 for gain and offset.
MP1, MP2: pfet_01v8_lvt W=8 L=2: 0.5 uA per square, near MPASS's density at 0.3 mA,
  so that G sits near D1 at the core's load.
MPASS: pfet_01v8_lvt W=300 L=1 nf=30: 0.5 mA within the 0.22 V dropout budget at
  ss -40 C (0.12 V in the refldo_r2 block run);
  L=1 for output resistance (loop gain about 50 dB).
Cc: cap_mim_m3_1 W=30 L=30, about 1.9 pF: sets the unity-gain frequency with gm(M2).
MZ, MZN: W=1 L=0.5 each: nulling resistor, a few kOhm.
R202: res_high_po W=0.69 L=100 (4 units of 25); R203: W=0.69 L=150 (6 units).
MD1-MD3: nfet_01v8 W=20 L=20: MOS decap, 3.4 pF each at Cox 8.5 fF/um2.} -1200 -150 0 0 0.3 0.3 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=VBG}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=IB}
C {opin.sym} -500 -240 0 0 {name=p5 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNB L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNT L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 430 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=FB}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=G}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=VBG}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=D1}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 420 -170 0 0 {name=l23 lab=G}
C {lab_pin.sym} 420 -200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MPASS L=1 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=G}
C {lab_pin.sym} 820 -170 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MZ L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=G}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=Z}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MZN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=Z}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=G}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l37 lab=VREF}
C {lab_pin.sym} 800 130 0 0 {name=l38 lab=Z}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=R202 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 70 0 0 {name=l39 lab=VREF}
C {lab_pin.sym} 1000 130 0 0 {name=l40 lab=FB}
C {lab_pin.sym} 980 100 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R203 W=0.69 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l42 lab=FB}
C {lab_pin.sym} 1000 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MD1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=VREF}
C {lab_pin.sym} 1220 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MD2 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l50 lab=VREF}
C {lab_pin.sym} 1420 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MD3 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1580 100 0 0 {name=l54 lab=VREF}
C {lab_pin.sym} 1620 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l56 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_comp: the compensation cell, V_COMP = V_ref - I_CO * R201.
M218 (nfet_01v8, diode, W/L 1/1, L as the ring's loads) works against R201
(res_high_po W=0.69, +480 ppm/K), 38.6 kohm at code 32: I_CO about 10.5 uA
at tt (<= 40 uA); gm218*R201 about 2, so V_COMP falls about 0.15 mV/K
(the ring's target from the core_g block run: -0.17 mV/K at tt).
R201 = RFIX + six trim segments at its VREF end (lowest switched node
N0 about 1.03 V at code 0, tt: below the 1.1 V aim, see design notes). Higher code, less R201, more I_CO, higher V_COMP, higher f.
Bits 0-4: each segment RPk is shunted, when its bit is 1, by RSk in series
with a pfet_01v8_lvt switch, so the switch's Ron is <= 5% of the resistance it
switches (RPk + RSk) at ss/-40 and the one-code step is about 313 ohm (1.0%
of R201 at code 63). Bit 5: RP5 shorted directly by its switch (Ron <= 5% of
RP5 at ss/-40). Switches' wells at VREF; gates driven 0/VREF by inverters
supplied from VREF, whose inputs are the VDD-level TRIM pins: no VDD path
into R201 (design review R1).
Stacks: M218 VGS = V_COMP (0.87-0.93 V over corners and codes); the switches
see Vsg = node - 0 >= 1.0 V at ss/-40 (V_ref 1.27 V, code 0).} 40 -960 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VREF}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} -240 -400 0 0 {name=p3 lab=VCOMP}
C {ipin.sym} -300 -330 0 0 {name=p4 lab=TRIM5}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=TRIM4}
C {ipin.sym} -300 -270 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} -300 -240 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -300 -210 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} -300 -180 0 0 {name=p9 lab=TRIM0}
T {M218: W/L 1/1, same L as the ring's loads, half their W; at 10 uA it sits
a little below its zero-TC point, and R201's rising value adds to the fall} -100 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M218 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l1 lab=VCOMP}
C {lab_pin.sym} -20 550 0 0 {name=l2 lab=VCOMP}
C {lab_pin.sym} 20 580 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l4 lab=VSS}
T {RFIX: fixed part of R201, 18.2 kohm} 100 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RFIX W=0.69 L=37.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=N0}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=VCOMP}
C {lab_pin.sym} -20 400 0 0 {name=l7 lab=VSS}
T {bit 0: RP0 2.32 kohm; RS0 14.6 kohm + switch W/L 30/0.35 (Ron 0.26 kohm ss/-40,
1.5% of 17.2 kohm); step 313 ohm} 100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RP0 W=0.69 L=3.81 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l8 lab=N1}
C {lab_pin.sym} 0 330 0 0 {name=l9 lab=N0}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RS0 W=0.69 L=29.93 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l11 lab=S0}
C {lab_pin.sym} 400 330 0 0 {name=l12 lab=N0}
C {lab_pin.sym} 380 300 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MS0 L=0.35 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l14 lab=N1}
C {lab_pin.sym} 580 300 0 0 {name=l15 lab=G0}
C {lab_pin.sym} 620 330 0 1 {name=l16 lab=S0}
C {lab_pin.sym} 620 300 0 1 {name=l17 lab=VREF}
T {bit 1: RP1 2.9 kohm; RS1 10.3 kohm + switch W/L 40/0.35 (Ron 0.20 kohm,
1.5% of 13.4 kohm); step 626 ohm} 100 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RP1 W=0.69 L=5.04 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l18 lab=N2}
C {lab_pin.sym} 0 230 0 0 {name=l19 lab=N1}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RS1 W=0.69 L=20.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=S1}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 380 200 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MS1 L=0.35 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l24 lab=N2}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=G1}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=S1}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=VREF}
T {bit 2: RP2 3.48 kohm; RS2 6.06 kohm + switch W/L 56/0.35 (Ron 0.14 kohm,
1.5% of 9.7 kohm); step 1.25 kohm} 100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RP2 W=0.69 L=6.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l28 lab=N3}
C {lab_pin.sym} 0 130 0 0 {name=l29 lab=N2}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RS2 W=0.69 L=11.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l31 lab=S2}
C {lab_pin.sym} 400 130 0 0 {name=l32 lab=N2}
C {lab_pin.sym} 380 100 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MS2 L=0.35 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l34 lab=N3}
C {lab_pin.sym} 580 100 0 0 {name=l35 lab=G2}
C {lab_pin.sym} 620 130 0 1 {name=l36 lab=S2}
C {lab_pin.sym} 620 100 0 1 {name=l37 lab=VREF}
T {bit 3: RP3 4.64 kohm; RS3 3.84 kohm + switch W/L 64/0.35 (Ron 0.12 kohm,
1.4% of 8.6 kohm); step 2.5 kohm} 100 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP3 W=0.69 L=8.74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l38 lab=N4}
C {lab_pin.sym} 0 30 0 0 {name=l39 lab=N3}
C {lab_pin.sym} -20 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RS3 W=0.69 L=7.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l41 lab=S3}
C {lab_pin.sym} 400 30 0 0 {name=l42 lab=N3}
C {lab_pin.sym} 380 0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MS3 L=0.35 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l44 lab=N4}
C {lab_pin.sym} 580 0 0 0 {name=l45 lab=G3}
C {lab_pin.sym} 620 30 0 1 {name=l46 lab=S3}
C {lab_pin.sym} 620 0 0 1 {name=l47 lab=VREF}
T {bit 4: RP4 6.96 kohm; RS4 2.59 kohm + switch W/L 60/0.35 (Ron 0.13 kohm,
1.4% of 9.7 kohm); step 5.0 kohm} 100 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RP4 W=0.69 L=13.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l48 lab=N5}
C {lab_pin.sym} 0 -70 0 0 {name=l49 lab=N4}
C {lab_pin.sym} -20 -100 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RS4 W=0.69 L=4.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -130 0 0 {name=l51 lab=S4}
C {lab_pin.sym} 400 -70 0 0 {name=l52 lab=N4}
C {lab_pin.sym} 380 -100 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MS4 L=0.35 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l54 lab=N5}
C {lab_pin.sym} 580 -100 0 0 {name=l55 lab=G4}
C {lab_pin.sym} 620 -70 0 1 {name=l56 lab=S4}
C {lab_pin.sym} 620 -100 0 1 {name=l57 lab=VREF}
T {bit 5: RP5 10.1 kohm shorted by a switch W/L 60/0.35 (Ron 0.13 kohm ss/-40,
1.3% of RP5); RP5 = 32 steps + the switch's own Ron (0.12 kohm tt)} 100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RP5 W=0.69 L=20.40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l58 lab=VREF}
C {lab_pin.sym} 0 -170 0 0 {name=l59 lab=N5}
C {lab_pin.sym} -20 -200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MS5 L=0.35 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l61 lab=VREF}
C {lab_pin.sym} 580 -200 0 0 {name=l62 lab=G5}
C {lab_pin.sym} 620 -170 0 1 {name=l63 lab=N5}
C {lab_pin.sym} 620 -200 0 1 {name=l64 lab=VREF}
T {gate drivers, supplied from VREF: TRIMk = 1 (VDD) -> Gk = 0 -> switch on.
pfet_01v8_lvt W/L 1/0.35 (off with its gate above VREF), nfet_01v8 W/L 0.42/0.15} 900 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MIP5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l65 lab=VREF}
C {lab_pin.sym} 880 -300 0 0 {name=l66 lab=TRIM5}
C {lab_pin.sym} 920 -270 0 1 {name=l67 lab=G5}
C {lab_pin.sym} 920 -300 0 1 {name=l68 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l69 lab=G5}
C {lab_pin.sym} 880 -200 0 0 {name=l70 lab=TRIM5}
C {lab_pin.sym} 920 -170 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=MIP4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l73 lab=VREF}
C {lab_pin.sym} 1080 -300 0 0 {name=l74 lab=TRIM4}
C {lab_pin.sym} 1120 -270 0 1 {name=l75 lab=G4}
C {lab_pin.sym} 1120 -300 0 1 {name=l76 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l77 lab=G4}
C {lab_pin.sym} 1080 -200 0 0 {name=l78 lab=TRIM4}
C {lab_pin.sym} 1120 -170 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 -200 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=MIP3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 1280 -300 0 0 {name=l82 lab=TRIM3}
C {lab_pin.sym} 1320 -270 0 1 {name=l83 lab=G3}
C {lab_pin.sym} 1320 -300 0 1 {name=l84 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l85 lab=G3}
C {lab_pin.sym} 1280 -200 0 0 {name=l86 lab=TRIM3}
C {lab_pin.sym} 1320 -170 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 -200 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MIP2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l89 lab=VREF}
C {lab_pin.sym} 880 0 0 0 {name=l90 lab=TRIM2}
C {lab_pin.sym} 920 30 0 1 {name=l91 lab=G2}
C {lab_pin.sym} 920 0 0 1 {name=l92 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l93 lab=G2}
C {lab_pin.sym} 880 100 0 0 {name=l94 lab=TRIM2}
C {lab_pin.sym} 920 130 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MIP1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l97 lab=VREF}
C {lab_pin.sym} 1080 0 0 0 {name=l98 lab=TRIM1}
C {lab_pin.sym} 1120 30 0 1 {name=l99 lab=G1}
C {lab_pin.sym} 1120 0 0 1 {name=l100 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l101 lab=G1}
C {lab_pin.sym} 1080 100 0 0 {name=l102 lab=TRIM1}
C {lab_pin.sym} 1120 130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MIP0 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l105 lab=VREF}
C {lab_pin.sym} 1280 0 0 0 {name=l106 lab=TRIM0}
C {lab_pin.sym} 1320 30 0 1 {name=l107 lab=G0}
C {lab_pin.sym} 1320 0 0 1 {name=l108 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l109 lab=G0}
C {lab_pin.sym} 1280 100 0 0 {name=l110 lab=TRIM0}
C {lab_pin.sym} 1320 130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l112 lab=VSS}

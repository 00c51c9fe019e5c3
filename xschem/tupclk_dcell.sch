v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_dcell: one delay stage of the three-stage differential ring.
pfet_01v8_lvt pair (each device in its own n-well tied to the common source,
so no body effect eats the crossing headroom) steered by the previous stage;
long pfet_01v8_lvt tail from VREF biased by VBP (replica). Symmetric NMOS
loads to VSS, a diode and a VCTRL-gated device on each side, each of six
units of the core's one nfet_01v8 unit (W/L 1/1, the unit of M218). The stage
does not settle (R18): each output ramps at about I_tail/(2C) and turns at
the loads' soft limits; swing 0.03-0.71 V at tt, 27 C. Node cap: the pair's
and loads' gates and an nfet_01v8 gate cap to VSS (no MIM).
Sizes chosen by the core sweep (benches/blk/core_score.tcl, three rounds,
design notes), scored at each corner's trimmed point: the ring's needed
V_COMP slope against the cell's (the real ladder at the trimmed code,
bench score) within +0.026/-0.008 mV/K at tt, ss_cold and ff_hot (row +-0.04).
Current: tail about 39 uA at tt (ring and replica 197 uA at VSEL 0.751 V).
Worst stack (design review R5), the crossing: both gates near V_CTRL/2,
V_ref >= V_CTRL/2 + Vsg,lvt(I/2) + Vsd,sat(tail). Block run
core_cross_vsel, VDD 1.62, VSEL at the corner's trimmed value; V_ref 1.30/1.27 V:
ss/-40: Vsg 0.69 V at the crossing, tail VSD 120/103 mV (replica tail
369/339 mV); tt/27 (1.8 V) 266/239 mV; ff/85 407/376 mV.
At ss/-40 the tail sits at its weak-inversion VSD,sat (about 0.1 V) at each
crossing: the stack does not close there (open, design notes); f moves
-0.12% per 10 mV of V_ref at that point, +0.02% at tt and ff.} 40 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VREF}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -330 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=INN}
C {opin.sym} -240 -330 0 0 {name=p5 lab=OUTP}
C {opin.sym} -240 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=VCTRL}
C {ipin.sym} -300 -230 0 0 {name=p8 lab=VBP}
T {tail: pfet_01v8_lvt W/L 96/2 nf=24, the replica tail's size (the replica
is at the ring's scale); L=2 for the replica's current at the crossing too (R14), about
39 uA at tt; wide, so VSD,sat is the weak-inversion 0.1 V. Bench itail
(project row +-0.3 %, missed): the period-averaged I_tail/(3 I_CO) at -40
and 85 C against 27 C moves -1.92/+0.89 % (tt), -3.41/+1.52 % (ss_cold),
-1.15/+0.66 % (ff_hot), code 32;
the crossing stack, see above} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MT L=2 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VREF}
T {pair: pfet_01v8_lvt W/L 3.5/0.35, each in its own well at CS: narrow, so it
steers only partly; its width is the lever on the hot half of the need at ff
(core_score sweep: 3 -> 3.5 -> 4 um moved ff's 27..85 C need -0.05 mV/K a step)} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=M1 L=0.35 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=CS}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=CS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.35 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=CS}
T {symmetric loads, each side a diode and a VCTRL-gated device of 6 units each
(mult=6: six unit devices drawn side by side, one instance here; the kit's
mismatch scales with 1/sqrt(mult), as for six): the unit is nfet_01v8 W/L 1/1
nf=1, the same as M218 (4 units) and the replica's loads (6 units each),
ratios by count (R14). Six units set the
loads' overdrive at 50 MHz (VSEL 0.72-0.78 V at the three corners), where
the cell's slope (-0.41 to -0.47 mV/K) meets the ring's need} 0 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MDN L=1 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 20 280 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 370 0 0 {name=MGN L=1 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 340 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} -20 370 0 0 {name=l38 lab=VCTRL}
C {lab_pin.sym} 20 400 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 370 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 490 0 0 {name=MGP L=1 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 460 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} -20 490 0 0 {name=l62 lab=VCTRL}
C {lab_pin.sym} 20 520 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 490 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 610 0 0 {name=MDP L=1 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 580 0 1 {name=l85 lab=OUTP}
C {lab_pin.sym} -20 610 0 0 {name=l86 lab=OUTP}
C {lab_pin.sym} 20 640 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 610 0 1 {name=l88 lab=VSS}
T {node cap: nfet_01v8 W/L 33/1 gate to VSS on each output (thin oxide, no
MIM). Used for its temperature term: at W 35 over the 27 C swing it held
141.5/154.8/165.5 fF (tt, -40/27/85 C) and the same within 1% at ss and ff,
+0.13/+0.16 mV/K of the need alike at every corner (charge run in
core_score). A pfet_01v8_lvt cap to VREF rose +27% at ss and +7% at ff and
put ss 0.1 mV/K off the cell (sweep rounds 1-2, design notes). W 33, not 35,
since the core is drawn: each ring node carries about 21-25 fF of extracted
wire against the 5-7 fF first estimated; W 33 puts the extracted core at
49.96 MHz against the schematic's 49.93 with W 35 and the estimates (core,
tt, code 32)} 1000 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MCP1 L=1 W=33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 980 250 0 0 {name=l110 lab=OUTP}
C {lab_pin.sym} 1020 280 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 370 0 0 {name=MCN1 L=1 W=33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 340 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 980 370 0 0 {name=l114 lab=OUTN}
C {lab_pin.sym} 1020 400 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1020 370 0 1 {name=l116 lab=VSS}

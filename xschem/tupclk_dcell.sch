v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_dcell: one delay stage of the three-stage differential ring.
pfet_01v8_lvt pair (weak inversion, each device in its own n-well tied to
the common source, so no body effect eats the crossing headroom) steered by
the previous stage; pfet_01v8_lvt tail from VREF biased by VBP (replica).
Symmetric NMOS loads to VSS: a diode and a device gated by VCTRL on each
side, nfet_01v8 L=1 as M218. Swing 0 to about V_CTRL. Node cap: the pair's
gate, the loads' gates and a pfet_01v8_lvt MOS cap (thin oxide, no MIM).
Tail current 4 x (load at V_CTRL) = about 40 uA at tt, V_CTRL 0.90 V.
Worst stack (design review R5), the crossing: both gates near V_CTRL/2,
V_ref >= V_CTRL/2 + Vsg,lvt(I/2) + Vsd,sat(tail). Block run core_cross,
code 32, VDD 1.62: ss/-40, V_ref 1.27 V: gates 0.37 V, Vsg 0.55 V, tail VSD
368 mV at the crossing (359 mV least over a period; VSD,sat about 0.1 V);
V_ref 1.30 V: 387 mV. ff/85, V_ref 1.27 V: 429 mV (397 mV least).
Swing at ss/-40: 0.05 to 0.78 V with V_CTRL 0.91 V (the levels are not
reached in 3.33 ns: the stage is load-RC limited, see the design notes).} 40 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VREF}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -330 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=INN}
C {opin.sym} -240 -330 0 0 {name=p5 lab=OUTP}
C {opin.sym} -240 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=VCTRL}
C {ipin.sym} -300 -230 0 0 {name=p8 lab=VBP}
T {tail: W/L 40/1 nf=8, VSD,sat about 0.1 V at 40 uA, Vsg about 0.8 V at ss/-40;
L=1 for output resistance against VREF} 180 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MT L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VREF}
T {pair: W/L 20/0.35 nf=2, 1 uA/um at 20 uA each: weak inversion,
full steering in 4 n Ut; its gate cap is part of the node cap} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=M1 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=CS}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=CS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=CS}
T {symmetric loads: nfet_01v8 W/L 2/1 (L as M218), diode plus
V_CTRL-gated device; each carries 10 uA at V_CTRL 0.90 V, tt} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 20 280 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 250 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 220 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} 130 250 0 0 {name=l18 lab=VCTRL}
C {lab_pin.sym} 170 280 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 170 250 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 280 250 0 0 {name=l22 lab=VCTRL}
C {lab_pin.sym} 320 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 250 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 220 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 430 250 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 470 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 470 250 0 1 {name=l28 lab=VSS}
T {node cap: pfet_01v8_lvt W/L 30/1 gate on the output, S/D/well at VREF:
inverted over the low half of the swing, where the crossing is decided;
sized with the pair's and loads' gates for 3.33 ns a stage (50 MHz, tt)} 600 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 250 0 0 {name=MC1 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 220 0 1 {name=l29 lab=VREF}
C {lab_pin.sym} 630 250 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 670 280 0 1 {name=l31 lab=VREF}
C {lab_pin.sym} 670 250 0 1 {name=l32 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=MC2 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l33 lab=VREF}
C {lab_pin.sym} 780 250 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 820 280 0 1 {name=l35 lab=VREF}
C {lab_pin.sym} 820 250 0 1 {name=l36 lab=VREF}

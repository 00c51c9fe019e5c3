v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_replica: replica bias of the ring, all from VREF.
A quarter-size half cell (tail at VBP, input device on, symmetric load with
its gate at VCTRL) gives VR; the amplifier (nfet_01v8_lvt pair, pfet_01v8_lvt
mirror, tail mirrored from IB) moves VBP until VR = VSEL. A quarter-size
half buffer (tail at VBP, input on, both load devices diode-connected) drives
VCTRL: with VR = VSEL it settles at VCTRL = VSEL, so VSEL sees only a gate.
Loop: VR up -> AM up -> VBP up -> tails down -> VR down (negative).
Dominant pole at VBP (amplifier output, ring tails' gates, MC).
IB: 4 uA sourced by the reference into the diode MB6.
Current at tt: 2 x 10 uA replica tails + 4 uA amplifier (+ 4 uA IB).
Stacks: the amplifier's pair source ACS sits at VSEL - Vgs,lvt (about
0.35 V at tt, 0.30 V ss/-40 with VSEL 0.85 V) over the tail MA5 (VDS,sat
about 0.1 V); the mirror MA3 needs Vsg about 0.75 V of VREF 1.27-1.33 V.
Replica tails: as the ring's, at one extreme (VR = V_CTRL).} 40 -760 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VREF}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -330 0 0 {name=p3 lab=VSEL}
C {opin.sym} -240 -330 0 0 {name=p4 lab=VCTRL}
C {opin.sym} -240 -300 0 0 {name=p5 lab=VBP}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=IB}
T {half-cell replica, a quarter of a ring cell: tail W/L 10/1, input W/L 5/0.35
(own well at its source, as the ring's pair), loads W/L 0.5/1} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MRT L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=RCS}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=MR1 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=RCS}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=VR}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=RCS}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MR3 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=VR}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=VR}
C {lab_pin.sym} 20 80 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 50 0 0 {name=MR4 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 20 0 1 {name=l13 lab=VR}
C {lab_pin.sym} 130 50 0 0 {name=l14 lab=VCTRL}
C {lab_pin.sym} 170 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 170 50 0 1 {name=l16 lab=VSS}
T {half-buffer replica driving VCTRL: same sizes, both loads diodes} 400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MBT L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l17 lab=VREF}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 420 -120 0 1 {name=l19 lab=BCS}
C {lab_pin.sym} 420 -150 0 1 {name=l20 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -50 0 0 {name=MB1 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l21 lab=BCS}
C {lab_pin.sym} 380 -50 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 420 -20 0 1 {name=l23 lab=VCTRL}
C {lab_pin.sym} 420 -50 0 1 {name=l24 lab=BCS}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MB3 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l25 lab=VCTRL}
C {lab_pin.sym} 380 50 0 0 {name=l26 lab=VCTRL}
C {lab_pin.sym} 420 80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 50 0 0 {name=MB4 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 20 0 1 {name=l29 lab=VCTRL}
C {lab_pin.sym} 530 50 0 0 {name=l30 lab=VCTRL}
C {lab_pin.sym} 570 80 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 570 50 0 1 {name=l32 lab=VSS}
T {amplifier: pair W/L 8/2 (weak inversion at 2 uA, low offset, L=2 for gain);
mirror W/L 4/2 at the ring tails' current density (1 uA a square), so AM sits
at VBP and the systematic offset is small; tail from IB 1:1} 800 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 50 0 0 {name=MA1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l33 lab=AM}
C {lab_pin.sym} 780 50 0 0 {name=l34 lab=VR}
C {lab_pin.sym} 820 80 0 1 {name=l35 lab=ACS}
C {lab_pin.sym} 820 50 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 50 0 0 {name=MA2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 20 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 930 50 0 0 {name=l38 lab=VSEL}
C {lab_pin.sym} 970 80 0 1 {name=l39 lab=ACS}
C {lab_pin.sym} 970 50 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -80 0 0 {name=MA3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l41 lab=VREF}
C {lab_pin.sym} 780 -80 0 0 {name=l42 lab=AM}
C {lab_pin.sym} 820 -50 0 1 {name=l43 lab=AM}
C {lab_pin.sym} 820 -80 0 1 {name=l44 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -80 0 0 {name=MA4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 -110 0 1 {name=l45 lab=VREF}
C {lab_pin.sym} 930 -80 0 0 {name=l46 lab=AM}
C {lab_pin.sym} 970 -50 0 1 {name=l47 lab=VBP}
C {lab_pin.sym} 970 -80 0 1 {name=l48 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 850 200 0 0 {name=MA5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l49 lab=ACS}
C {lab_pin.sym} 830 200 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 870 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 870 200 0 1 {name=l52 lab=VSS}
T {IB diode W/L 2/2: 4 uA at about 0.75 V (tt), so the reference's PMOS
mirror keeps over 0.8 V of compliance} 600 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 200 0 0 {name=MB6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 170 0 1 {name=l53 lab=IB}
C {lab_pin.sym} 630 200 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 670 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 670 200 0 1 {name=l56 lab=VSS}
T {MC: pfet_01v8_lvt W/L 10/2 from VBP to VREF: sets the dominant pole and
keeps VBP's Vsg against VREF steps} 1100 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -150 0 0 {name=MC L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -180 0 1 {name=l57 lab=VREF}
C {lab_pin.sym} 1130 -150 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 1170 -120 0 1 {name=l59 lab=VREF}
C {lab_pin.sym} 1170 -150 0 1 {name=l60 lab=VREF}

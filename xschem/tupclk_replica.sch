v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_replica: replica bias of the ring, all from VREF.
A half-cell replica, a ring cell's half at full scale (tail at VBP, input
device on, symmetric load with its gate at VCTRL), gives VR; the amplifier
(nfet_01v8_lvt pair, pfet_01v8_lvt mirror, tail mirrored from IB) moves VBP
until VR = VSEL. A half-buffer replica of the same sizes (both load devices
diode-connected) drives VCTRL: with VR = VSEL it settles at VCTRL = VSEL, so
VSEL sees only a gate. The loads are the core's one nfet_01v8 unit (W/L 1/1,
as M218 and the ring's loads), ratios by count (R14): tails, input
devices and loads are the ring's own (96/2 nf=24, 3.5/0.35, six units), so
the replica's tail carries the ring tail's current. Full scale and a four
times larger amplifier for mismatch (R27; benches/blk/rep_mc.tcl, 40 kit
mismatch samples, DC, tt): sigma(V_CTRL - VSEL) 9.6 mV with one-unit
loads (about 8 % of f before trim), 5.35 mV with four units, 4.64 mV with
six, 3.99 mV with six and this amplifier (4.03 with a 16/2 mirror). Four units (56 uA)
left drift_mc at -3.26 % against its +-3 % stretch row;
full scale takes 82 uA (design notes, Mismatch).
Loop: VR up -> AM up -> VBP up -> tails down -> VR down (negative).
Dominant pole at VBP (amplifier output, ring tails' gates, MC).
IB: 4 uA sourced by the reference into the diode MB6.
Current at tt (VSEL 0.751 V): 2 x 39 uA replica tails + 4 uA amplifier
(82 uA; + 4 uA IB).
Stacks: the amplifier's pair source ACS sits at VSEL - Vgs,lvt (about
0.2 V at VSEL 0.72 V) over the tail MA5 (VDS,sat about 0.1 V); the mirror
MA3 needs Vsg about 0.75 V of VREF 1.27-1.33 V.
Replica tails: as the ring's, at one extreme (VR = V_CTRL).} 40 -1150 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VREF}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -330 0 0 {name=p3 lab=VSEL}
C {opin.sym} -240 -330 0 0 {name=p4 lab=VCTRL}
C {opin.sym} -240 -300 0 0 {name=p5 lab=VBP}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=IB}
T {half-cell replica at the ring's scale: tail 96/2 nf=24 (the ring's),
input device 3.5/0.35 (the ring pair's; own well at its source), loads six
units nfet_01v8 1/1 each (mult=6, as the ring's; kit mismatch 1/sqrt(W L mult))} 0 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MRT L=2 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l117 lab=VREF}
C {lab_pin.sym} -20 -150 0 0 {name=l118 lab=VBP}
C {lab_pin.sym} 20 -120 0 1 {name=l119 lab=RCS}
C {lab_pin.sym} 20 -150 0 1 {name=l120 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=MR1 L=0.35 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l121 lab=RCS}
C {lab_pin.sym} -20 -50 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=l123 lab=VR}
C {lab_pin.sym} 20 -50 0 1 {name=l124 lab=RCS}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MR3_1 L=1 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l125 lab=VR}
C {lab_pin.sym} -20 50 0 0 {name=l126 lab=VR}
C {lab_pin.sym} 20 80 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 50 0 0 {name=MR4_1 L=1 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 20 0 1 {name=l129 lab=VR}
C {lab_pin.sym} 130 50 0 0 {name=l130 lab=VCTRL}
C {lab_pin.sym} 170 80 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 170 50 0 1 {name=l132 lab=VSS}
T {half-buffer replica driving VCTRL: same sizes, both loads diodes} 400 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MBT L=2 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l133 lab=VREF}
C {lab_pin.sym} 380 -150 0 0 {name=l134 lab=VBP}
C {lab_pin.sym} 420 -120 0 1 {name=l135 lab=BCS}
C {lab_pin.sym} 420 -150 0 1 {name=l136 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -50 0 0 {name=MB1 L=0.35 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l137 lab=BCS}
C {lab_pin.sym} 380 -50 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 420 -20 0 1 {name=l139 lab=VCTRL}
C {lab_pin.sym} 420 -50 0 1 {name=l140 lab=BCS}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MB3_1 L=1 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l141 lab=VCTRL}
C {lab_pin.sym} 380 50 0 0 {name=l142 lab=VCTRL}
C {lab_pin.sym} 420 80 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 50 0 0 {name=MB4_1 L=1 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 20 0 1 {name=l145 lab=VCTRL}
C {lab_pin.sym} 530 50 0 0 {name=l146 lab=VCTRL}
C {lab_pin.sym} 570 80 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 570 50 0 1 {name=l148 lab=VSS}
T {amplifier: pair W/L 32/2 (deep weak inversion at 2 uA, so gm and the loop
are set by the current; four times the area of 8/2 for half its offset
sigma, rep_mc); mirror W/L 8/4: the current density of the old 4/2, so AM
sits near VBP (V_CTRL - VSEL +0.90/+0.43/+0.11 mV at -40/27/85 C, block
run rep_ofs, tt; 8/2 pair and 4/2 mirror +0.65/+0.22/-0.11, a 16/2 mirror
-0.48/-1.28/-1.91), twice its area; tail from IB 1:1} 800 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 50 0 0 {name=MA1 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l149 lab=AM}
C {lab_pin.sym} 780 50 0 0 {name=l150 lab=VR}
C {lab_pin.sym} 820 80 0 1 {name=l151 lab=ACS}
C {lab_pin.sym} 820 50 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 50 0 0 {name=MA2 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 20 0 1 {name=l153 lab=VBP}
C {lab_pin.sym} 930 50 0 0 {name=l154 lab=VSEL}
C {lab_pin.sym} 970 80 0 1 {name=l155 lab=ACS}
C {lab_pin.sym} 970 50 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -80 0 0 {name=MA3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l157 lab=VREF}
C {lab_pin.sym} 780 -80 0 0 {name=l158 lab=AM}
C {lab_pin.sym} 820 -50 0 1 {name=l159 lab=AM}
C {lab_pin.sym} 820 -80 0 1 {name=l160 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -80 0 0 {name=MA4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 -110 0 1 {name=l161 lab=VREF}
C {lab_pin.sym} 930 -80 0 0 {name=l162 lab=AM}
C {lab_pin.sym} 970 -50 0 1 {name=l163 lab=VBP}
C {lab_pin.sym} 970 -80 0 1 {name=l164 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 850 200 0 0 {name=MA5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l165 lab=ACS}
C {lab_pin.sym} 830 200 0 0 {name=l166 lab=IB}
C {lab_pin.sym} 870 230 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 870 200 0 1 {name=l168 lab=VSS}
T {IB diode W/L 2/2: 4 uA at about 0.75 V (tt), so the reference's PMOS
mirror keeps over 0.8 V of compliance} 600 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 200 0 0 {name=MB6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 170 0 1 {name=l169 lab=IB}
C {lab_pin.sym} 630 200 0 0 {name=l170 lab=IB}
C {lab_pin.sym} 670 230 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 670 200 0 1 {name=l172 lab=VSS}
T {MC: pfet_01v8_lvt W/L 10/2 from VBP to VREF: sets the dominant pole with
the ring tails' gates, and keeps VBP's Vsg against VREF steps} 1100 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -150 0 0 {name=MC L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -180 0 1 {name=l173 lab=VREF}
C {lab_pin.sym} 1130 -150 0 0 {name=l174 lab=VBP}
C {lab_pin.sym} 1170 -120 0 1 {name=l175 lab=VREF}
C {lab_pin.sym} 1170 -150 0 1 {name=l176 lab=VREF}

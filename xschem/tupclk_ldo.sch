v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_ldo: 1.30 V regulator for the oscillator core} -1200 -1000 0 0 0.4 0.4 {}
T {V_ref = VBGF x (1 + R202/R203) = 5/3 x 0.779 V. The error amplifier has two stages:
the lvt pair M1/M2 into the mirror MP1/MP2 (output D1, on M1's side), then the
common-source stage MP3/MN3 (output G), which drives the pass device MPASS.
Stage 2 inverts, so FB up -> D1 down -> G up -> VREF down.
Cc1 (G to D1, through the nulling pair MZ/MZN) sets the dominant pole at D1.
Above the nulling zero the loop gain scales with the pair's resistance, so the
pair must not follow VDD and temperature. A servo holds it: MRD copies D1 at DR,
the replica MRN/MRP carries MSX's current down from DR, and the amplifier
MA1/MA2 moves MZ's and MRP's gate NGP until the replica drops as much as RZR
does. Where MZN alone already conducts more (cold, low supply), NGP rises and
MZ is off.
Cc2 (VREF to G, through MZ2/MZN2) splits the pass gate's pole from the output's.
MP3's source is VDD and its gate sits on the VDD-referred mirror, so supply
ripple reaches the pass gate nearly in common with MPASS's source.
VBG reaches M2 through the RF/MCF low-pass (about 300 kHz). While VBGF is low
MIN is off and MIP holds MSW on and shorts RF, so VBGF rises with VBG; past
about 0.5 V the switch opens and the rest settles through RF. MCF is kept at
0.5 pF because VBG's own output is high impedance and a larger cap slows it.
Worst stack, ss -40 C 1.62 V: tail 0.20 V (MNT, weak inversion), D1 0.73 V,
G 0.82 V at code 32; MPASS V_SD 0.30 V. Servo tail MAT: V_SD 0.18-0.21 V
against a V_DSAT of 0.17-0.20 V at its tightest points (ff 85 C 1.98 V,
tt 85 C 1.62 V, ff 27 C 1.8 V).} -1200 -900 0 0 0.3 0.3 {}
C {iopin.sym} -1100 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1100 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1100 -320 0 0 {name=p3 lab=VBG}
C {ipin.sym} -1100 -280 0 0 {name=p4 lab=IB}
C {opin.sym} -1100 -240 0 0 {name=p5 lab=VREF}
T {RF: about 0.75 MOhm; with MCF and
VBG's own output a pole near 300 kHz;
longer slows the start at ss_cold} -920 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -800 -200 0 0 {name=RF W=0.35 L=130 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -800 -230 0 1 {name=l1 lab=VBG}
C {lab_pin.sym} -800 -170 0 1 {name=l2 lab=VBGF}
C {lab_pin.sym} -820 -200 0 0 {name=l3 lab=VSS}
T {MCF: MOS cap, about 0.5 pF, small
because VBG's own output is high
impedance and 2.5 pF slowed its start;
lvt, inverted at VBGF 0.77 V, ss -40 C} -600 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -200 0 0 {name=MCF L=15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -460 -230 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -500 -200 0 0 {name=l5 lab=VBGF}
C {lab_pin.sym} -460 -170 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -460 -200 0 1 {name=l7 lab=VSS}
T {MSW: shorts RF while VBGF is low;
small, for little charge at release} -280 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 -200 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -230 0 1 {name=l8 lab=VBG}
C {lab_pin.sym} -180 -200 0 0 {name=l9 lab=EN}
C {lab_pin.sym} -140 -170 0 1 {name=l10 lab=VBGF}
C {lab_pin.sym} -140 -200 0 1 {name=l11 lab=VSS}
T {MIP: long pull-up, about 1 uA; its
gate at VSS, not VBGF, so it couples
no supply ripple into the filter} -920 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 200 0 0 {name=MIP L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 170 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -820 200 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -780 230 0 1 {name=l14 lab=EN}
C {lab_pin.sym} -780 200 0 1 {name=l15 lab=VDD}
T {MIN: lvt, pulls EN down once VBGF
passes about 0.5 V at every corner} -600 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 200 0 0 {name=MIN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -460 170 0 1 {name=l16 lab=EN}
C {lab_pin.sym} -500 200 0 0 {name=l17 lab=VBGF}
C {lab_pin.sym} -460 230 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -460 200 0 1 {name=l19 lab=VSS}
T {MNB: IB diode, 2 uA} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 700 0 0 {name=MNB L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 670 0 1 {name=l20 lab=IB}
C {lab_pin.sym} 140 700 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 180 730 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 180 700 0 1 {name=l23 lab=VSS}
T {MNT: 10 x MNB, 20 uA tail
for 19 dB of loop gain
at 1 MHz at ss_cold} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 700 0 0 {name=MNT L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l24 lab=TAIL}
C {lab_pin.sym} 460 700 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 500 730 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 500 700 0 1 {name=l27 lab=VSS}
T {M1, M2: weak inversion; lvt
so the tail keeps 0.2 V at
ss -40 C; L=2 for gain, offset} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 400 0 0 {name=M1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 370 0 1 {name=l28 lab=D1}
C {lab_pin.sym} 140 400 0 0 {name=l29 lab=FB}
C {lab_pin.sym} 180 430 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 180 400 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=M2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l32 lab=D2}
C {lab_pin.sym} 460 400 0 0 {name=l33 lab=VBGF}
C {lab_pin.sym} 500 430 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 500 400 0 1 {name=l35 lab=VSS}
T {MP1, MP2: mirror,
diode on M2's side} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -200 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -230 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 140 -200 0 0 {name=l37 lab=D2}
C {lab_pin.sym} 180 -170 0 1 {name=l38 lab=D1}
C {lab_pin.sym} 180 -200 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -200 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 460 -200 0 0 {name=l41 lab=D2}
C {lab_pin.sym} 500 -170 0 1 {name=l42 lab=D2}
C {lab_pin.sym} 500 -200 0 1 {name=l43 lab=VDD}
T {MP3: stage 2, 40 uA;
same L as MP2 for D1 = D2} 680 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MP3 L=2 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l45 lab=D1}
C {lab_pin.sym} 820 -170 0 1 {name=l46 lab=G}
C {lab_pin.sym} 820 -200 0 1 {name=l47 lab=VDD}
T {MN3: 20 x MNB, 40 uA} 680 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN3 L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l48 lab=G}
C {lab_pin.sym} 780 700 0 0 {name=l49 lab=IB}
C {lab_pin.sym} 820 730 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l51 lab=VSS}
T {MZN, MZ: Cc1's nulling resistor, 7.4-12.3 kOhm.
MZN (gate VDD) carries it at cold and low
supply, where D1 leaves MZ no gate drive.
MZ's gate NGP comes from the servo below.
Both large for matching with MRN, MRP} 1000 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 100 0 0 {name=MZN L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 70 0 1 {name=l52 lab=D1}
C {lab_pin.sym} 1100 100 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1140 130 0 1 {name=l54 lab=Z}
C {lab_pin.sym} 1140 100 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 100 0 0 {name=MZ L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 70 0 1 {name=l56 lab=Z}
C {lab_pin.sym} 1420 100 0 0 {name=l57 lab=NGP}
C {lab_pin.sym} 1460 130 0 1 {name=l58 lab=D1}
C {lab_pin.sym} 1460 100 0 1 {name=l59 lab=VDD}
T {CC1: about 7 pF,
dominant pole at D1} 1000 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 400 0 0 {name=CC1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l60 lab=G}
C {lab_pin.sym} 1120 430 0 1 {name=l61 lab=Z}
T {MZN2, MZ2: Cc2's nulling pair,
one conducts for G anywhere
from 0.7 to 1.75 V} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 100 0 0 {name=MZN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l62 lab=Z2}
C {lab_pin.sym} 1740 100 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1780 130 0 1 {name=l64 lab=G}
C {lab_pin.sym} 1780 100 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 100 0 0 {name=MZ2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 70 0 1 {name=l66 lab=G}
C {lab_pin.sym} 2060 100 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2100 130 0 1 {name=l68 lab=Z2}
C {lab_pin.sym} 2100 100 0 1 {name=l69 lab=VDD}
T {CC2: about 4 pF, splits the
pass gate's pole from VREF's} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=CC2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 370 0 1 {name=l70 lab=VREF}
C {lab_pin.sym} 1760 430 0 1 {name=l71 lab=Z2}
T {MPASS: 0.5 mA within 0.22 V
of dropout at ss -40 C;
L=1 for output resistance} 1000 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -200 0 0 {name=MPASS L=1 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1100 -200 0 0 {name=l73 lab=G}
C {lab_pin.sym} 1140 -170 0 1 {name=l74 lab=VREF}
C {lab_pin.sym} 1140 -200 0 1 {name=l75 lab=VDD}
T {R202, R203: 4 and 6 units
of L=25, V_ref = 5/3 VBGF} 1320 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 -200 0 0 {name=R202 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -230 0 1 {name=l76 lab=VREF}
C {lab_pin.sym} 1440 -170 0 1 {name=l77 lab=FB}
C {lab_pin.sym} 1420 -200 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 -200 0 0 {name=R203 W=0.69 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -230 0 1 {name=l79 lab=FB}
C {lab_pin.sym} 1760 -170 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1740 -200 0 0 {name=l81 lab=VSS}
T {MD1-MD3: VREF decap,
3.4 pF each} 1960 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -200 0 0 {name=MD1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2060 -200 0 0 {name=l83 lab=VREF}
C {lab_pin.sym} 2100 -170 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2100 -200 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MD2 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2380 -200 0 0 {name=l87 lab=VREF}
C {lab_pin.sym} 2420 -170 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -200 0 0 {name=MD3 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -230 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2700 -200 0 0 {name=l91 lab=VREF}
C {lab_pin.sym} 2740 -170 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2740 -200 0 1 {name=l93 lab=VSS}
T {MRD: DR, a copy of D1 at 0.8 x
MP3's current density, 25-45 mV
above D1, so the replica's channel
spans D1} 1000 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1100 0 0 {name=MRD L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 1 {name=ls1 lab=VDD}
C {lab_pin.sym} 1100 1100 0 0 {name=ls2 lab=DR}
C {lab_pin.sym} 1140 1130 0 1 {name=ls3 lab=DR}
C {lab_pin.sym} 1140 1100 0 1 {name=ls4 lab=VDD}
T {MRN, MRP: replica
of MZN, MZ} 1320 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1100 0 0 {name=MRN L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=ls5 lab=DR}
C {lab_pin.sym} 1420 1100 0 0 {name=ls6 lab=VDD}
C {lab_pin.sym} 1460 1130 0 1 {name=ls7 lab=XR}
C {lab_pin.sym} 1460 1100 0 1 {name=ls8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1100 0 0 {name=MRP L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 1 {name=ls9 lab=DR}
C {lab_pin.sym} 1740 1100 0 0 {name=ls10 lab=NGP}
C {lab_pin.sym} 1780 1130 0 1 {name=ls11 lab=XR}
C {lab_pin.sym} 1780 1100 0 1 {name=ls12 lab=VDD}
T {RZR: the pair reads about
1.1 x RZR where the
servo acts} 1960 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 1100 0 0 {name=RZR W=0.69 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1070 0 1 {name=ls13 lab=DR}
C {lab_pin.sym} 2080 1130 0 1 {name=ls14 lab=YR}
C {lab_pin.sym} 2060 1100 0 0 {name=ls15 lab=VSS}
T {MSX, MSY: 3.4 uA, about
35 mV across replica and
RZR; L=2 for matching} 2280 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=MSX L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=ls16 lab=XR}
C {lab_pin.sym} 2380 1100 0 0 {name=ls17 lab=IB}
C {lab_pin.sym} 2420 1130 0 1 {name=ls18 lab=VSS}
C {lab_pin.sym} 2420 1100 0 1 {name=ls19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1100 0 0 {name=MSY L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1070 0 1 {name=ls20 lab=YR}
C {lab_pin.sym} 2700 1100 0 0 {name=ls21 lab=IB}
C {lab_pin.sym} 2740 1130 0 1 {name=ls22 lab=VSS}
C {lab_pin.sym} 2740 1100 0 1 {name=ls23 lab=VSS}
T {MBN, MBP: 2 uA
pfet bias} 1000 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1450 0 0 {name=MBN L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1420 0 1 {name=ls24 lab=PB}
C {lab_pin.sym} 1100 1450 0 0 {name=ls25 lab=IB}
C {lab_pin.sym} 1140 1480 0 1 {name=ls26 lab=VSS}
C {lab_pin.sym} 1140 1450 0 1 {name=ls27 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1450 0 0 {name=MBP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1420 0 1 {name=ls28 lab=VDD}
C {lab_pin.sym} 1420 1450 0 0 {name=ls29 lab=PB}
C {lab_pin.sym} 1460 1480 0 1 {name=ls30 lab=PB}
C {lab_pin.sym} 1460 1450 0 1 {name=ls31 lab=VDD}
T {MAT: servo tail, 2.2-2.7 uA} 1640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1450 0 0 {name=MAT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1420 0 1 {name=ls32 lab=VDD}
C {lab_pin.sym} 1740 1450 0 0 {name=ls33 lab=PB}
C {lab_pin.sym} 1780 1480 0 1 {name=ls34 lab=ST}
C {lab_pin.sym} 1780 1450 0 1 {name=ls35 lab=VDD}
T {MA1, MA2: pfet pair so NGP
reaches 0.16 V; 20/8 for offset;
well at ST keeps MAT saturated} 1960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1450 0 0 {name=MA1 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1420 0 1 {name=ls36 lab=ST}
C {lab_pin.sym} 2060 1450 0 0 {name=ls37 lab=XR}
C {lab_pin.sym} 2100 1480 0 1 {name=ls38 lab=SA}
C {lab_pin.sym} 2100 1450 0 1 {name=ls39 lab=ST}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1450 0 0 {name=MA2 L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1420 0 1 {name=ls40 lab=ST}
C {lab_pin.sym} 2380 1450 0 0 {name=ls41 lab=YR}
C {lab_pin.sym} 2420 1480 0 1 {name=ls42 lab=NGP}
C {lab_pin.sym} 2420 1450 0 1 {name=ls43 lab=ST}
T {MAL1, MAL2: mirror,
L=8 for the servo's gain} 1000 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=MAL1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1770 0 1 {name=ls44 lab=SA}
C {lab_pin.sym} 1100 1800 0 0 {name=ls45 lab=SA}
C {lab_pin.sym} 1140 1830 0 1 {name=ls46 lab=VSS}
C {lab_pin.sym} 1140 1800 0 1 {name=ls47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1800 0 0 {name=MAL2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=ls48 lab=NGP}
C {lab_pin.sym} 1420 1800 0 0 {name=ls49 lab=SA}
C {lab_pin.sym} 1460 1830 0 1 {name=ls50 lab=VSS}
C {lab_pin.sym} 1460 1800 0 1 {name=ls51 lab=VSS}
T {MCG: about 1 pF to VDD,
the servo's dominant pole;
NGP follows VDD as D1 does;
depleted only where the servo
rails (cold, low supply)} 1640 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1800 0 0 {name=MCG L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 1 {name=ls52 lab=VDD}
C {lab_pin.sym} 1740 1800 0 0 {name=ls53 lab=NGP}
C {lab_pin.sym} 1780 1830 0 1 {name=ls54 lab=VDD}
C {lab_pin.sym} 1780 1800 0 1 {name=ls55 lab=VDD}

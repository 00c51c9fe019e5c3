v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_d2s: the ring's differential swing (OP/ON triangles, each side
0.04-0.71 V at tt, 0.01-0.76 V at ss/-40/1.62, 0.10-0.63 V at ff/85/1.98,
crossing at 0.42-0.49 V) to a VDD CMOS clock, OUT in phase with INP.
Self-biased: a pfet_01v8_lvt diode and a res_high_po set PB, I = (VDD - Vsg)/RB;
the tail copies it twice. A pfet_01v8_lvt pair (wells at its own common source)
compares INP with INN into nfet_01v8_lvt diodes M3/M4 (DA, DB).
Stage 1 is two mirror-image symmetric loads: OA = I(M8) - I(M5) rises with
INP, OA2 = I(M8B) - I(M5B) rises with INN. Stage 2 (M11-M15) compares OA
with OA2; two inverters square OC and drive the 50 fF load.
Why two outputs: one symmetric load centres OA at X = VDD - Vsg(M7), not at
the inverter's VDD/2, and at ff/85/1.98 the pair sits near triode (low input
common mode), so OA's gain is only about 7: the inverter then tripped 80 mV
off the crossing and OUT's duty was 54.6 % (old design, ring drive).
OA and OA2 have the same centre and the same edges, each edge once through
the pfet mirror and once direct, so they cross at the same delay after each
input crossing: duty 50.2-50.4 % at the three corners (d2s_ring.sp).
Operating point, inputs at the crossing: ss/-40/1.62 TS 1.17 V, pair VSD
0.46 V, TN 0.12 V (M15 at the edge of saturation, vdsat 0.11 V);
ff/85/1.98 TS 0.90 V, pair VSD 0.22 V, TN 0.66 V.
Current with 50 fF at the ring's frequency (d2s_ring.sp): 37 uA
ss/-40/1.62, 58 uA tt, 91 uA ff/85/1.98.} -300 -900 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -330 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=INN}
C {opin.sym} -240 -330 0 0 {name=p5 lab=OUT}
T {MB: bias diode, W/L 2/1, pfet_01v8_lvt so that it conducts with
0.7 V left for RB at ss/-40/1.62; L=1 for matching to MT} -120 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {RB: 130 kOhm (W 0.35, L 130), sets about 8 uA at tt,
5 uA at ss/-40/1.62, 12 uA at ff/85/1.98} -120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RB W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VSS}
T {MT: tail, W/L 4/1 nf=2 = 2 x MB: about 16 uA at tt} 180 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MT L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=TS}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=VDD}
T {M1, M2: input pair, W/L 2/0.35 pfet_01v8_lvt (its shortest L):
about 4 fF gate each, within the ring's 8 fF} 180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l12 lab=TS}
C {lab_pin.sym} 180 200 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 220 230 0 1 {name=l14 lab=DA}
C {lab_pin.sym} 220 200 0 1 {name=l15 lab=TS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l16 lab=TS}
C {lab_pin.sym} 380 200 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 420 230 0 1 {name=l18 lab=DB}
C {lab_pin.sym} 420 200 0 1 {name=l19 lab=TS}
T {M3, M4: diodes, nfet_01v8_lvt W/L 1/0.5: DA/DB 0.13 V lower than
nfet_01v8 at ff/85 (0.67 V), so the pair keeps 0.22 V VSD there; pole
about 0.1 ns, far from the 9-11 ns half period} 180 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l20 lab=DA}
C {lab_pin.sym} 180 400 0 0 {name=l21 lab=DA}
C {lab_pin.sym} 220 430 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l24 lab=DB}
C {lab_pin.sym} 380 400 0 0 {name=l25 lab=DB}
C {lab_pin.sym} 420 430 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l27 lab=VSS}
T {M5, M6: copies of M3, M4 (1:1, nfet_01v8_lvt 1/0.5). M6 feeds the
pfet_01v8_lvt mirror M7/M8 (W/L 2/0.5, lvt so that X keeps 0.3 V over
M6 at ss/-40/1.62). OA = I(M8) - I(M5) = I(M2) - I(M1), rail to rail} 180 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l44 lab=OA}
C {lab_pin.sym} 180 600 0 0 {name=l45 lab=DA}
C {lab_pin.sym} 220 630 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l48 lab=X}
C {lab_pin.sym} 380 600 0 0 {name=l49 lab=DB}
C {lab_pin.sym} 420 630 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l53 lab=X}
C {lab_pin.sym} 420 830 0 1 {name=l54 lab=X}
C {lab_pin.sym} 420 800 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l57 lab=X}
C {lab_pin.sym} 220 830 0 1 {name=l58 lab=OA}
C {lab_pin.sym} 220 800 0 1 {name=l59 lab=VDD}
T {MP5/MN5: first inverter, 1.2/0.5 um at L 0.15: small load on OC
(about 2 fF), drives the buffer's 7 fF in about 0.1 ns} 580 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=OC}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=OB}
C {lab_pin.sym} 620 200 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l32 lab=OB}
C {lab_pin.sym} 580 400 0 0 {name=l33 lab=OC}
C {lab_pin.sym} 620 430 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l35 lab=VSS}
T {MP6/MN6: output buffer, 3.6/1.5 um at L 0.15: 50 fF edges
about 0.3 ns; p/n 2.4 for equal rise and fall} 780 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP6 L=0.15 W=3.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l37 lab=OB}
C {lab_pin.sym} 820 230 0 1 {name=l38 lab=OUT}
C {lab_pin.sym} 820 200 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l40 lab=OUT}
C {lab_pin.sym} 780 400 0 0 {name=l41 lab=OB}
C {lab_pin.sym} 820 430 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l43 lab=VSS}
T {M5B-M8B: the mirror image of M5-M8 (same sizes): M5B copies M4 into
OA2, M6B copies M3 into X2, mirror M7B/M8B. OA2 = I(M1) - I(M2), so OA2
is OA's complement with the same centre and the same edge delays. DA and
DB each carry four gates (M3/M4, M5/M6B, M6/M5B, M15A/M15B): equal poles} 980 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=M5B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l61 lab=OA2}
C {lab_pin.sym} 980 600 0 0 {name=l62 lab=DB}
C {lab_pin.sym} 1020 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M6B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=X2}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=DA}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=M8B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l70 lab=X2}
C {lab_pin.sym} 1020 830 0 1 {name=l71 lab=OA2}
C {lab_pin.sym} 1020 800 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=M7B L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l74 lab=X2}
C {lab_pin.sym} 1220 830 0 1 {name=l75 lab=X2}
C {lab_pin.sym} 1220 800 0 1 {name=l76 lab=VDD}
T {M11/M12: stage-2 pair, nfet_01v8_lvt 1/0.5 (the same device as the
mirrors; lvt so that TN keeps 0.12 V at ss/-40/1.62 with OA = OA2 = 0.84 V).
M13/M14: pfet_01v8_lvt 2/0.5 mirror, as M7/M8. OC rises with OA (INP).
OA and OA2 cross at about 2 V/ns, so stage 2's own offset and its
mirror pole cost a few ps} 980 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l78 lab=Y}
C {lab_pin.sym} 1020 1030 0 1 {name=l79 lab=Y}
C {lab_pin.sym} 1020 1000 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 lab=Y}
C {lab_pin.sym} 1220 1030 0 1 {name=l83 lab=OC}
C {lab_pin.sym} 1220 1000 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l85 lab=Y}
C {lab_pin.sym} 980 1200 0 0 {name=l86 lab=OA}
C {lab_pin.sym} 1020 1230 0 1 {name=l87 lab=TN}
C {lab_pin.sym} 1020 1200 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l89 lab=OC}
C {lab_pin.sym} 1180 1200 0 0 {name=l90 lab=OA2}
C {lab_pin.sym} 1220 1230 0 1 {name=l91 lab=TN}
C {lab_pin.sym} 1220 1200 0 1 {name=l92 lab=VSS}
T {M15A/M15B: stage-2 tail, copies of M3 and M4 (1/0.5 each): together
I(M1) + I(M2) = the tail current whatever the input, about 16 uA at tt,
and they load DA and DB alike} 980 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1400 0 0 {name=M15A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l93 lab=TN}
C {lab_pin.sym} 980 1400 0 0 {name=l94 lab=DA}
C {lab_pin.sym} 1020 1430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=M15B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l97 lab=TN}
C {lab_pin.sym} 1180 1400 0 0 {name=l98 lab=DB}
C {lab_pin.sym} 1220 1430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l100 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tupclk_tmux: the test-mode mux. TSEL 00 normal (VCOMP-VSEL), 01 observe
V_ref (VREF-ATEST and VCOMP-VSEL), 10 observe V_COMP (VCOMP-ATEST and
VCOMP-VSEL), 11 force (ATEST-VSEL; VCOMP-VSEL open).
Switches: transmission gates of nfet_01v8_lvt (W/L 1/0.15, body VSS) and
pfet_01v8_lvt (W/L 2/0.35, well at VREF), gates driven 0/VDD, so the PMOS
is off with its gate 0.3-0.7 V above its well and the NMOS has the full VDD
drive at 0.5 V. Small devices: Ron well below 50 kOhm while the charge
injected onto VSEL stays small.
Decoder on VDD, one make delay per switch: EN = D AND delayed(D), the delay
an RC of res_high_po (240 kOhm, W 0.35 L 240) into a nfet_01v8 gate cap (W/L
10/10) read by a skewed long-channel inverter; MD discharges X at once when D falls. A switch
whose decode falls opens within a gate delay; a switch closes only after its
decode has held for the make delay, so a pin skew of 20 ns never closes the
switch of an in-between mode. A switch closed in both the old and the new
mode (VCOMP-VSEL across 00, 01, 10) stays closed. No static current: R only
moves charge into MC.
Worst cases, block runs (outmux_ron, outmux_r9, schematic):
  switch Ron, 0.5-1.3 V: 13.3 kOhm at ss/-40/1.62 (near 0.9 V, both
  devices weak), 4.4 kOhm at ff/85/1.62, 4.3 kOhm at tt; VREF-ATEST 3.7 kOhm.
  make delay, TSEL edge to enable: 67 ns ss/-40/1.62, 75 ns tt, 88 ns
  ff/85/1.98; 60 ns at ff/-40/1.98 and 93 ns at ss/85/1.62 (the crossings).
  supply current held in one mode: 0.7 nA ss/-40, 2.2 nA tt, 0.29 uA
  ff/85/1.98 (logic leakage; no resistive path).} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=TSEL1}
C {ipin.sym} -400 -270 0 0 {name=p5 lab=TSEL0}
C {iopin.sym} -400 -230 0 0 {name=p6 lab=VCOMP}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=VSEL}
C {iopin.sym} -400 -170 0 0 {name=p8 lab=ATEST}
T {input buffers: TSEL1, TSEL0 and their complements, minimum logic (n 0.42/0.15, p 1/0.15)} -20 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TSEL1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=T1B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=T1B}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=TSEL1}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=T1B}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=T1}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l13 lab=T1}
C {lab_pin.sym} 180 150 0 0 {name=l14 lab=T1B}
C {lab_pin.sym} 220 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=TSEL0}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=T0B}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l21 lab=T0B}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=TSEL0}
C {lab_pin.sym} 420 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPI4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=T0B}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=T0}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l29 lab=T0}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=T0B}
C {lab_pin.sym} 620 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l32 lab=VSS}
T {decoder: DCS = not 11 (VCOMP-VSEL closed in 00, 01, 10), DRA = 01, DCA = 10, DAS = 11} -20 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=T1}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=DCS}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=T0}
C {lab_pin.sym} 220 430 0 1 {name=l39 lab=DCS}
C {lab_pin.sym} 220 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l41 lab=DCS}
C {lab_pin.sym} -20 550 0 0 {name=l42 lab=T1}
C {lab_pin.sym} 20 580 0 1 {name=l43 lab=NA}
C {lab_pin.sym} 20 550 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l45 lab=NA}
C {lab_pin.sym} -20 700 0 0 {name=l46 lab=T0}
C {lab_pin.sym} 20 730 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=T1}
C {lab_pin.sym} 420 430 0 1 {name=l51 lab=PB1}
C {lab_pin.sym} 420 400 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 550 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l53 lab=PB1}
C {lab_pin.sym} 380 550 0 0 {name=l54 lab=T0B}
C {lab_pin.sym} 420 580 0 1 {name=l55 lab=DRA}
C {lab_pin.sym} 420 550 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l57 lab=DRA}
C {lab_pin.sym} 380 700 0 0 {name=l58 lab=T1}
C {lab_pin.sym} 420 730 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l61 lab=DRA}
C {lab_pin.sym} 580 700 0 0 {name=l62 lab=T0B}
C {lab_pin.sym} 620 730 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=T1B}
C {lab_pin.sym} 820 430 0 1 {name=l67 lab=PC1}
C {lab_pin.sym} 820 400 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 550 0 0 {name=MPC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l69 lab=PC1}
C {lab_pin.sym} 780 550 0 0 {name=l70 lab=T0}
C {lab_pin.sym} 820 580 0 1 {name=l71 lab=DCA}
C {lab_pin.sym} 820 550 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l73 lab=DCA}
C {lab_pin.sym} 780 700 0 0 {name=l74 lab=T1B}
C {lab_pin.sym} 820 730 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l77 lab=DCA}
C {lab_pin.sym} 980 700 0 0 {name=l78 lab=T0}
C {lab_pin.sym} 1020 730 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 700 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=T1B}
C {lab_pin.sym} 1220 430 0 1 {name=l83 lab=PD1}
C {lab_pin.sym} 1220 400 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 550 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l85 lab=PD1}
C {lab_pin.sym} 1180 550 0 0 {name=l86 lab=T0B}
C {lab_pin.sym} 1220 580 0 1 {name=l87 lab=DAS}
C {lab_pin.sym} 1220 550 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l89 lab=DAS}
C {lab_pin.sym} 1180 700 0 0 {name=l90 lab=T1B}
C {lab_pin.sym} 1220 730 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l93 lab=DAS}
C {lab_pin.sym} 1380 700 0 0 {name=l94 lab=T0B}
C {lab_pin.sym} 1420 730 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l96 lab=VSS}
T {switch CS (VCOMP - VSEL): make delay RCS, MCCS; enable ENCS = DCS AND delayed DCS} -20 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPCS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=DCS}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=DBCS}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MNCS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l101 lab=DBCS}
C {lab_pin.sym} -20 1150 0 0 {name=l102 lab=DCS}
C {lab_pin.sym} 20 1180 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1150 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1075 0 0 {name=RCS W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1045 0 1 {name=l105 lab=DCS}
C {lab_pin.sym} 200 1105 0 1 {name=l106 lab=XCS}
C {lab_pin.sym} 180 1075 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1150 0 0 {name=MDCS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1120 0 1 {name=l108 lab=XCS}
C {lab_pin.sym} 380 1150 0 0 {name=l109 lab=DBCS}
C {lab_pin.sym} 420 1180 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 420 1150 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=MCCS L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 580 1150 0 0 {name=l113 lab=XCS}
C {lab_pin.sym} 620 1180 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 620 1150 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPCS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l117 lab=XCS}
C {lab_pin.sym} 820 1030 0 1 {name=l118 lab=XBCS}
C {lab_pin.sym} 820 1000 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1150 0 0 {name=MNCS2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l120 lab=XBCS}
C {lab_pin.sym} 780 1150 0 0 {name=l121 lab=XCS}
C {lab_pin.sym} 820 1180 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 820 1150 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPCS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l125 lab=DBCS}
C {lab_pin.sym} 1020 1030 0 1 {name=l126 lab=PCS}
C {lab_pin.sym} 1020 1000 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1150 0 0 {name=MPCS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l128 lab=PCS}
C {lab_pin.sym} 980 1150 0 0 {name=l129 lab=XBCS}
C {lab_pin.sym} 1020 1180 0 1 {name=l130 lab=ENCS}
C {lab_pin.sym} 1020 1150 0 1 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MNCS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l132 lab=ENCS}
C {lab_pin.sym} 980 1300 0 0 {name=l133 lab=DBCS}
C {lab_pin.sym} 1020 1330 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1020 1300 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MNCS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l136 lab=ENCS}
C {lab_pin.sym} 1180 1300 0 0 {name=l137 lab=XBCS}
C {lab_pin.sym} 1220 1330 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MPCS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l141 lab=ENCS}
C {lab_pin.sym} 1420 1030 0 1 {name=l142 lab=ENBCS}
C {lab_pin.sym} 1420 1000 0 1 {name=l143 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1150 0 0 {name=MNCS5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1120 0 1 {name=l144 lab=ENBCS}
C {lab_pin.sym} 1380 1150 0 0 {name=l145 lab=ENCS}
C {lab_pin.sym} 1420 1180 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1420 1150 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1150 0 0 {name=MTNCS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1120 0 1 {name=l148 lab=VCOMP}
C {lab_pin.sym} 1580 1150 0 0 {name=l149 lab=ENCS}
C {lab_pin.sym} 1620 1180 0 1 {name=l150 lab=VSEL}
C {lab_pin.sym} 1620 1150 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1150 0 0 {name=MTPCS L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1120 0 1 {name=l152 lab=VSEL}
C {lab_pin.sym} 1780 1150 0 0 {name=l153 lab=ENBCS}
C {lab_pin.sym} 1820 1180 0 1 {name=l154 lab=VCOMP}
C {lab_pin.sym} 1820 1150 0 1 {name=l155 lab=VREF}
T {switch RA (VREF - ATEST): make delay RRA, MCRA; enable ENRA = DRA AND delayed DRA} -20 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPRA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l157 lab=DRA}
C {lab_pin.sym} 20 1630 0 1 {name=l158 lab=DBRA}
C {lab_pin.sym} 20 1600 0 1 {name=l159 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MNRA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l160 lab=DBRA}
C {lab_pin.sym} -20 1750 0 0 {name=l161 lab=DRA}
C {lab_pin.sym} 20 1780 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 20 1750 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1675 0 0 {name=RRA W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1645 0 1 {name=l164 lab=DRA}
C {lab_pin.sym} 200 1705 0 1 {name=l165 lab=XRA}
C {lab_pin.sym} 180 1675 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1750 0 0 {name=MDRA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l167 lab=XRA}
C {lab_pin.sym} 380 1750 0 0 {name=l168 lab=DBRA}
C {lab_pin.sym} 420 1780 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 420 1750 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MCRA L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 580 1750 0 0 {name=l172 lab=XRA}
C {lab_pin.sym} 620 1780 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 620 1750 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPRA2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l176 lab=XRA}
C {lab_pin.sym} 820 1630 0 1 {name=l177 lab=XBRA}
C {lab_pin.sym} 820 1600 0 1 {name=l178 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=MNRA2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l179 lab=XBRA}
C {lab_pin.sym} 780 1750 0 0 {name=l180 lab=XRA}
C {lab_pin.sym} 820 1780 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 820 1750 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPRA3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 980 1600 0 0 {name=l184 lab=DBRA}
C {lab_pin.sym} 1020 1630 0 1 {name=l185 lab=PRA}
C {lab_pin.sym} 1020 1600 0 1 {name=l186 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1750 0 0 {name=MPRA4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1720 0 1 {name=l187 lab=PRA}
C {lab_pin.sym} 980 1750 0 0 {name=l188 lab=XBRA}
C {lab_pin.sym} 1020 1780 0 1 {name=l189 lab=ENRA}
C {lab_pin.sym} 1020 1750 0 1 {name=l190 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=MNRA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l191 lab=ENRA}
C {lab_pin.sym} 980 1900 0 0 {name=l192 lab=DBRA}
C {lab_pin.sym} 1020 1930 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1020 1900 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MNRA4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l195 lab=ENRA}
C {lab_pin.sym} 1180 1900 0 0 {name=l196 lab=XBRA}
C {lab_pin.sym} 1220 1930 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1220 1900 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MPRA5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 1380 1600 0 0 {name=l200 lab=ENRA}
C {lab_pin.sym} 1420 1630 0 1 {name=l201 lab=ENBRA}
C {lab_pin.sym} 1420 1600 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1750 0 0 {name=MNRA5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1720 0 1 {name=l203 lab=ENBRA}
C {lab_pin.sym} 1380 1750 0 0 {name=l204 lab=ENRA}
C {lab_pin.sym} 1420 1780 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1420 1750 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1750 0 0 {name=MTNRA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 1 {name=l207 lab=VREF}
C {lab_pin.sym} 1580 1750 0 0 {name=l208 lab=ENRA}
C {lab_pin.sym} 1620 1780 0 1 {name=l209 lab=ATEST}
C {lab_pin.sym} 1620 1750 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1750 0 0 {name=MTPRA L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 1 {name=l211 lab=ATEST}
C {lab_pin.sym} 1780 1750 0 0 {name=l212 lab=ENBRA}
C {lab_pin.sym} 1820 1780 0 1 {name=l213 lab=VREF}
C {lab_pin.sym} 1820 1750 0 1 {name=l214 lab=VREF}
T {switch CA (VCOMP - ATEST): make delay RCA, MCCA; enable ENCA = DCA AND delayed DCA} -20 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPCA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l216 lab=DCA}
C {lab_pin.sym} 20 2230 0 1 {name=l217 lab=DBCA}
C {lab_pin.sym} 20 2200 0 1 {name=l218 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2350 0 0 {name=MNCA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2320 0 1 {name=l219 lab=DBCA}
C {lab_pin.sym} -20 2350 0 0 {name=l220 lab=DCA}
C {lab_pin.sym} 20 2380 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 20 2350 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 2275 0 0 {name=RCA W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2245 0 1 {name=l223 lab=DCA}
C {lab_pin.sym} 200 2305 0 1 {name=l224 lab=XCA}
C {lab_pin.sym} 180 2275 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2350 0 0 {name=MDCA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2320 0 1 {name=l226 lab=XCA}
C {lab_pin.sym} 380 2350 0 0 {name=l227 lab=DBCA}
C {lab_pin.sym} 420 2380 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 420 2350 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2350 0 0 {name=MCCA L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2320 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 580 2350 0 0 {name=l231 lab=XCA}
C {lab_pin.sym} 620 2380 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} 620 2350 0 1 {name=l233 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=MPCA2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 780 2200 0 0 {name=l235 lab=XCA}
C {lab_pin.sym} 820 2230 0 1 {name=l236 lab=XBCA}
C {lab_pin.sym} 820 2200 0 1 {name=l237 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2350 0 0 {name=MNCA2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2320 0 1 {name=l238 lab=XBCA}
C {lab_pin.sym} 780 2350 0 0 {name=l239 lab=XCA}
C {lab_pin.sym} 820 2380 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 820 2350 0 1 {name=l241 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2200 0 0 {name=MPCA3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 980 2200 0 0 {name=l243 lab=DBCA}
C {lab_pin.sym} 1020 2230 0 1 {name=l244 lab=PCA}
C {lab_pin.sym} 1020 2200 0 1 {name=l245 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2350 0 0 {name=MPCA4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2320 0 1 {name=l246 lab=PCA}
C {lab_pin.sym} 980 2350 0 0 {name=l247 lab=XBCA}
C {lab_pin.sym} 1020 2380 0 1 {name=l248 lab=ENCA}
C {lab_pin.sym} 1020 2350 0 1 {name=l249 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=MNCA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 1 {name=l250 lab=ENCA}
C {lab_pin.sym} 980 2500 0 0 {name=l251 lab=DBCA}
C {lab_pin.sym} 1020 2530 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 1020 2500 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2500 0 0 {name=MNCA4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 1 {name=l254 lab=ENCA}
C {lab_pin.sym} 1180 2500 0 0 {name=l255 lab=XBCA}
C {lab_pin.sym} 1220 2530 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 1220 2500 0 1 {name=l257 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2200 0 0 {name=MPCA5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} 1380 2200 0 0 {name=l259 lab=ENCA}
C {lab_pin.sym} 1420 2230 0 1 {name=l260 lab=ENBCA}
C {lab_pin.sym} 1420 2200 0 1 {name=l261 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2350 0 0 {name=MNCA5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2320 0 1 {name=l262 lab=ENBCA}
C {lab_pin.sym} 1380 2350 0 0 {name=l263 lab=ENCA}
C {lab_pin.sym} 1420 2380 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 1420 2350 0 1 {name=l265 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2350 0 0 {name=MTNCA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2320 0 1 {name=l266 lab=VCOMP}
C {lab_pin.sym} 1580 2350 0 0 {name=l267 lab=ENCA}
C {lab_pin.sym} 1620 2380 0 1 {name=l268 lab=ATEST}
C {lab_pin.sym} 1620 2350 0 1 {name=l269 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2350 0 0 {name=MTPCA L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2320 0 1 {name=l270 lab=ATEST}
C {lab_pin.sym} 1780 2350 0 0 {name=l271 lab=ENBCA}
C {lab_pin.sym} 1820 2380 0 1 {name=l272 lab=VCOMP}
C {lab_pin.sym} 1820 2350 0 1 {name=l273 lab=VREF}
T {switch AS (ATEST - VSEL): make delay RAS, MCAS; enable ENAS = DAS AND delayed DAS} -20 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MPAS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l274 lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l275 lab=DAS}
C {lab_pin.sym} 20 2830 0 1 {name=l276 lab=DBAS}
C {lab_pin.sym} 20 2800 0 1 {name=l277 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2950 0 0 {name=MNAS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2920 0 1 {name=l278 lab=DBAS}
C {lab_pin.sym} -20 2950 0 0 {name=l279 lab=DAS}
C {lab_pin.sym} 20 2980 0 1 {name=l280 lab=VSS}
C {lab_pin.sym} 20 2950 0 1 {name=l281 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 2875 0 0 {name=RAS W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2845 0 1 {name=l282 lab=DAS}
C {lab_pin.sym} 200 2905 0 1 {name=l283 lab=XAS}
C {lab_pin.sym} 180 2875 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2950 0 0 {name=MDAS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2920 0 1 {name=l285 lab=XAS}
C {lab_pin.sym} 380 2950 0 0 {name=l286 lab=DBAS}
C {lab_pin.sym} 420 2980 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 420 2950 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2950 0 0 {name=MCAS L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2920 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 580 2950 0 0 {name=l290 lab=XAS}
C {lab_pin.sym} 620 2980 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 620 2950 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2800 0 0 {name=MPAS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 780 2800 0 0 {name=l294 lab=XAS}
C {lab_pin.sym} 820 2830 0 1 {name=l295 lab=XBAS}
C {lab_pin.sym} 820 2800 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2950 0 0 {name=MNAS2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2920 0 1 {name=l297 lab=XBAS}
C {lab_pin.sym} 780 2950 0 0 {name=l298 lab=XAS}
C {lab_pin.sym} 820 2980 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 820 2950 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2800 0 0 {name=MPAS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 980 2800 0 0 {name=l302 lab=DBAS}
C {lab_pin.sym} 1020 2830 0 1 {name=l303 lab=PAS}
C {lab_pin.sym} 1020 2800 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2950 0 0 {name=MPAS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2920 0 1 {name=l305 lab=PAS}
C {lab_pin.sym} 980 2950 0 0 {name=l306 lab=XBAS}
C {lab_pin.sym} 1020 2980 0 1 {name=l307 lab=ENAS}
C {lab_pin.sym} 1020 2950 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3100 0 0 {name=MNAS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3070 0 1 {name=l309 lab=ENAS}
C {lab_pin.sym} 980 3100 0 0 {name=l310 lab=DBAS}
C {lab_pin.sym} 1020 3130 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1020 3100 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3100 0 0 {name=MNAS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 1 {name=l313 lab=ENAS}
C {lab_pin.sym} 1180 3100 0 0 {name=l314 lab=XBAS}
C {lab_pin.sym} 1220 3130 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1220 3100 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2800 0 0 {name=MPAS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 1380 2800 0 0 {name=l318 lab=ENAS}
C {lab_pin.sym} 1420 2830 0 1 {name=l319 lab=ENBAS}
C {lab_pin.sym} 1420 2800 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2950 0 0 {name=MNAS5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2920 0 1 {name=l321 lab=ENBAS}
C {lab_pin.sym} 1380 2950 0 0 {name=l322 lab=ENAS}
C {lab_pin.sym} 1420 2980 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 1420 2950 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2950 0 0 {name=MTNAS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2920 0 1 {name=l325 lab=ATEST}
C {lab_pin.sym} 1580 2950 0 0 {name=l326 lab=ENAS}
C {lab_pin.sym} 1620 2980 0 1 {name=l327 lab=VSEL}
C {lab_pin.sym} 1620 2950 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2950 0 0 {name=MTPAS L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2920 0 1 {name=l329 lab=VSEL}
C {lab_pin.sym} 1780 2950 0 0 {name=l330 lab=ENBAS}
C {lab_pin.sym} 1820 2980 0 1 {name=l331 lab=ATEST}
C {lab_pin.sym} 1820 2950 0 1 {name=l332 lab=VREF}

# tupclk design notes

Each design failure met while building tupclk: what failed, its cause, and
the fix. Attempts at a missed limit are recorded here too, three to a row
before a row may be called out of reach.

## Counter (rtl/tupclk_counter.sv)

- **Stale DONE and COUNT after START.** The dead-clock run of design review
  R11 (tb/tupclk_counter_r11_tb.sv, Icarus) read code 80 with CLK_OUT held
  low, right after a 50 MHz measurement. Cause: DONE stays high from the
  previous measurement until START has passed the two synchroniser flops and
  the edge detect, and COUNT kept the old code until the new capture; a
  tester polling DONE at once read the previous measurement. Fix: COUNT is
  cleared with DONE on START's detected edge, and the datasheet tells the
  tester to wait 3 TCLK cycles after START before it polls DONE. The bench
  checks DONE and COUNT are 0 three cycles after START.
- **vlnggen names its library after a .v file.** With only .sv sources it
  wrote a hidden `.so`. Fix: the co-simulation wrapper is plain Verilog
  (rtl/tupclk_counter_cosim.v), and the Makefile checks the library exists.
- **The counter bench's first DONE check failed every case.** It expected
  DONE one TCLK edge after the count's capture; DONE rises on the edge that
  captures it: edge 3 + CLR + ARM + N + WAIT after START, 101 or 1109 with
  the defaults (the R11 bench prints 102 or 1110 because it reads DONE at
  the next edge). Fix: the bench checks that formula
  (tb/tupclk_counter_tb.sv).
- **What the RTL benches cannot see.** Counting on the first gate
  synchroniser flop (one stage dropped) passes both benches, since both gate
  edges move alike; a dropped START synchroniser stage is caught by the
  third-edge check. The planted logic fault is therefore the gate timer's
  off-by-one (tests/faults/counter_gate_off_by_one.patch: 51 failed checks).
- **GSEL is read unsynchronised** on the TCLK edge that opens the gate (found
  by the counter bench's GSEL case). It is a static tester pin: the RTL
  header and the datasheet now say to hold it from START to DONE.
- **The flow's first SDC gave -10.0 ns** on the CLK_OUT-side reset
  synchroniser: RST_N bounded into CLK_OUT with set_max_delay 10 ns carried
  its 20 ns input delay. Fix: RST_N into the CLK_OUT domain is a false path
  (asynchronous assertion, release timed by orst_q); into TCLK it keeps its
  input delay (flow/constraint.sdc).
- **OpenROAD 26Q2 names its corners scenes:** report_worst_slack -corner
  stops with STA-0562. Fix: sta::worst_slack -max|-min -scene NAME and
  report_checks -scenes (flow/final_sta.tcl).

## Real-number model (model/tupclk_model.sv, benches/model.tcl)

- **The ring's kick was ignored** in the model bench's force-mode deck:
  `.ic v(xcore.op)=0.2` named no node (OP is the top-level net `op`); the
  ring left its balanced operating point only after 0.13 us and V_CTRL was
  still moving at the end, so the settling check failed and no figure was
  printed. Fix: `.ic v(op)=0.2`; the points settle at 0.01-0.16 us.
- **VREF forced through 10 Ohm sat 2.07 mV low** at the core's 0.207 mA, and
  V_COMP about 0.3 mV low (about 0.25 % of f). Fix: 0.1 Ohm (20 uV). The
  score bench had the same 10 Ohm; it now uses 0.1 Ohm too (the design
  record decks under benches/blk/ keep 10 Ohm, stated in their headers;
  signoff/pending, blk_vref_drop).
- **fit::cross divided integers** (3/2 = 1) when given whole numbers; its own
  tcltest case caught it. Fix: double().
- **First SV draft:** always_comb over reals draws Icarus warnings, and
  `always @*` does not run at time 0 when no input changes. Fix: the law as
  functions on continuous assignments.
- **Half periods rounded to 1 fs** let the model's clock drift 4e-8 from its
  law. Fix: edge times kept in absolute real time.
- **V_COMP at nine codes, not 64:** a quadratic in the code fits all 64
  codes within 0.046 mV at tt (one development run); the bench then checks
  V_COMP at the trimmed code against its transistors (within 0.12 mV).

## Reference (xschem/tupclk_bmref.sch)

- **Start-up injector stayed on.** Node X sat at 1.26 V because a single
  L=20 pull-up was stronger than the hold-down MS2 (W=2); MS3 kept injecting
  and VBG's temperature curve came out U-shaped. Fix: MS2 a copy of MN1
  (W=10), the pull-up two L=20 pfets in series.
- **VBG line sensitivity 29 mV/V** in the plain beta multiplier: MN2's drain
  followed VDD, and drain-induced barrier lowering in weak inversion moved the
  current; a longer L only reached 20 mV/V. Fix: MN2 cascoded from a tap on
  R2, every PMOS output cascoded: 1.8 mV/V at tt, 2.2 mV/V at ss_cold,
  1.6 mV/V at ff_hot (block run benches/blk/bmref_line.sp, schematic).

- **V_ref bowed +4/+7.6 mV at -40/85 C (tt), 3-9.5 mV over the corners**
  (refldo_r3, first reference). Cause, from operating points at
  -40/-10/27/55/85 C at the three corners (benches/blk/refldo_t5.sp): the
  bow is VBG's, not the LDO's (V_ref/VBG and the loop's offset are straight
  within 0.01 uV/K^2); VBG curved +0.93 uV/K^2 at tt, half from Vgs3 of the
  moderately inverted MN3 (+0.46), half from dVgs's own curvature times the
  ratio 3 (+0.47), heaviest at the cold end. Since the row compares the ends
  with 27 C, no linear re-centring brings both ends in. Fix: deeper weak
  inversion (MN1, MN6 80/1; MN2 640/1; MN3 320/0.25), which straightens
  dVgs and Vgs3; part of R1 in res_generic_nd (R2/R1 falls about 180
  ppm/K and bends the PTAT term down); a correction device MX (nfet_01v8
  25/4 at VG3 into the cascode tap) that lowers VBG most at the cold end;
  R2B re-centred. Result: V_ref within 0.36 mV of its 27 C value at -40 and
  85 C at all three corners (vref_t, schematic). Left open: the locked
  corners move the ndiffusion and poly resistors together; R1N alone 10 %
  off moves the ends about 3.5 mV (tt, block run), so the fix leans on the
  two kinds tracking. The VBG line rose to 2.20/2.79/1.96 mV/V (tt/
  ss_cold/ff_hot, bmref_line) against the 3 mV/V budget.
- **The wider core stopped starting** at ss_cold (30 nA, VBNC near 0.1 V,
  PMOS cascodes off). Fix: MS4 (VDD to VBNC) and MS5 (VBPC to VSS), both
  gated by the start-up node X.
- **A false operating point** at 0.16 uA with X low (ss, 85 C, found by an
  op) once MS2 was a full copy of MN1. Fix: MS2 at half size.
- **A x16 core settled too slowly** (about 15 pF on VBN missed refstart's
  0.1 % by 5 us). Fix: x8.
- **Kit, for block runs:** res_generic_pd gives quantised values against
  temperature in ngspice and res_iso_pw a jagged curve; the diffusion
  models' tref is ignored; `option temp` set before `reset` is lost (set it
  after).

## Regulator (xschem/tupclk_ldo.sch)

- **Nulling pfet off at ss/-40/1.62, 0.5 mA.** Its gate-to-VSS device saw the
  first stage's output at 0.71 V, under its threshold: Cc opened and 8 deg
  of margin was left. Fix: an nfet with its gate at VDD in parallel, so one
  of the two conducts for the node anywhere from 0.7 to 1.75 V.
- **V_ref 16 mV high at ff_hot, light load:** 35 dB of loop gain with L=1 and
  L=0.5 devices. Fix: input pair and mirror at L=2, pass device at L=1.
- **Nulling resistor too large:** the left-half-plane zero fell below the
  unity-gain frequency and made a second 0 dB crossing at ss_cold, light load.
  W=1 L=0.5 is the compromise (57 deg at the lightest stand-in load).
- **The loop closes behind the LDO's ports,** so a plain deck could only
  estimate the loop gain from the closed loop (off by -10 to +12 deg). Fix:
  `make loop` writes a copy of the very LDO netlist with M1's gate as a port,
  and ldo_ac puts a Tian probe there (tt 71.7/90.3/90.2 deg at 50/300/500 uA
  stand-in loads, matching a probe in a flattened copy).
- **Supply rejection at 1 MHz is 7.6-11.0 dB** (ldo_psrr with the IP's own
  load, schematic, three corners) against the 20 dB stretch row; 1.5-5.5 dB
  after the corner work's larger core current (ldo_psrr, extracted load).
- **Supply rejection, attempt 1 (stretch row psrr, 20 dB at 1 MHz).** What
  limits it, from the ldo_psrr deck at tt with more probes: VBG itself
  carries the supply's ripple at 1 MHz (10.7 dB down) and the LDO passes it
  on with its gain of 5/3; the pass device's gate follows VDD to 23.9 dB.
  (a) Three times and ten times the 10 pF MOS decap on VREF: 3.3 and
  2.7 dB against 3.5 (the lower output pole takes loop gain at 1 MHz);
  the phase margin was not run for these (ldo_ac reads `make loop`'s copy
  of the netlist, which the experiment did not change). (b) VBG through an ideal 1 MOhm
  and 1 nF to the LDO's input: 12.7 dB; 0.5 pF (a 0.5 us time constant):
  12.0 dB, so the LDO's own path stops near 13 dB. (c) The same filter with
  kit devices, res_high_po_0p35 L 200 (about 200 kOhm) and an nfet_01v8 W 20
  L 15 MOS capacitor (about 2.5 pF): 12.9 dB (tt), 14.7 dB (ff_hot); at
  ss_cold the deck's operating point did not converge with the filter
  (ldo_psrr deck copies, schematic with the extracted load). Not built: the
  filter changes the LDO's topology (a design review first), its time
  constant slows V_ref's start (startup, refstart), and 20 dB also needs
  about 7 dB more loop gain at 1 MHz. Best figure stays 1.5-5.5 dB.
- **Supply rejection, attempt 2 (two-stage amplifier and VBG filter, deck
  copies, not built).** A common-source stage of its own (16 uA tail, 40 uA
  second stage, Miller capacitors D1 to G and VREF to G) and an RC filter on
  VBG with anti-parallel lvt diodes across the resistor: psrr 24.1 dB (tt)
  and 29.6 dB (ff_hot), but the phase margin is 2-37 deg at ss_cold and
  43.5 deg at ff_hot code 0. Cause: the triode nulling pairs' resistance
  moves with the pass gate's level (pfet gate drive 0.82 V at ss_cold, 1.52 V
  at ff_hot). V_ref is also 35 mV low 5 us after the ramp (tt): the diodes
  leave about half a volt across the filter resistor to settle with its
  time constant, and VBG itself is 9.8 mV low at 5 us with the filter
  (settled without it). A fixed res_high_po of 10 kOhm in place of the
  first capacitor's triode pair gives 50.8 deg or more in every ldo_ac case
  run, and psrr 24.2/29.2/19.8 dB (tt/ff_hot/ss_cold); the specification
  names a triode nulling resistor there, so a tracking triode device stays
  the other route. Next: that choice, and a released switch across the
  filter resistor (Regulator plan, "Next design step").

- **Supply rejection, attempt 3 (built).** The regulator now has the
  two-stage amplifier of attempt 2 with a 20 uA tail (MNT 100/1), a triode
  nulling pair for CC1 that sits at D1, and a VBG filter of 0.75 MOhm
  (res_xhigh_po 0.35/130) and 0.5 pF (MCF) with a start-up switch. Figures
  below, before and after, come from `signoff sim` of ldo_ac and ldo_psrr
  (schematic regulator and reference, extracted load, code 32 unless
  named); the loop gain at 1 MHz and the current come from deck copies of
  the same benches with the built netlist.

  | figure | before (ss_cold/tt/ff_hot) | after (ss_cold/tt/ff_hot) |
  |---|---|---|
  | loop gain at 1 kHz | 49.5/49.9/47.7 dB | 78.9/79.2/73.7 dB |
  | loop gain at 1 MHz | not run/10.5 dB/not run | 18.0/20.7/22.4 dB |
  | UGF | 3.05/3.58/4.21 MHz | 7.58/9.90/6.82 MHz |
  | phase margin, codes 0/32/63 | 113.8/110.6/106.0, 93.1/96.0/98.0, 79.6/83.0/85.9 deg | 64.2/68.5/75.0, 64.1/62.7/60.9, 56.4/60.9/66.4 deg |
  | psrr at 1 MHz | 1.5/3.5/5.5 dB | 23.0/24.7/25.5 dB |
  | start-up, worst period from 5 us | 0.058 % (code 32), 0.097 % (code 63), both ss_cold | -0.87 % (ss_cold), -0.098 % (tt), codes 0/32/63 |
  | IP supply current, code 32 | 0.246/0.312/0.396 mA | 0.285/0.367/0.468 mA |

  CC1's nulling pair (MZN nfet_01v8_lvt with its gate at VDD, MZ
  pfet_01v8_lvt with its gate at VSS, 1.5/1 each) sits at D1 rather than
  at G. There the nfet's V_GS is MP3's own V_SG and the pfet's V_SG is
  VDD minus it, so as the corner weakens one device it strengthens the
  other. At 1/1 each the pair read 15.3, 18.8 and 15.3 kOhm (ss_cold, tt,
  ff_hot; operating point of the psrr deck copy) while gm of MP3 stayed at
  0.30 mS, and it does not depend on the load code, because D1 is set by
  MP3's current alone.

  The start-up figure comes from `signoff sim` of startup at ss_cold
  (-0.87 % at code 32, -0.85 % at code 63, -0.82 % at code 0, V_CTRL
  settled from 6.2-6.3 us): the filter's last part still settles after
  5 us, so the row keeps about 1.1 % of its 2 %. At tt the same bench
  gives -0.092 % (code 32) and -0.098 % (code 63); ff_hot was not run.
  Its dropout is below (0.08 V at ss/-40, code 63). With the new regulator
  `signoff sim` of clk at tt gives 49.43 MHz, duty 50.15-50.17 % and
  0.355 mA (0.301 mA before), refstart at tt 0.99998, vref_t at tt
  -0.62/+0.45 mV (-0.26/+0.09 mV before), and ripple -0.08/+0.11 % at tt
  and -0.06/+0.08 % at ff_hot (-0.64/+0.64 % and -0.43/+0.43 % before).
  The planted fault ldo_nulling_open now turns CC1's pair off, and
  ldo_ac on a patched copy gives -99.2 deg at tt (codes 0/63: -95.4 and
  -102.2 deg). Turning both pairs off is no fault for the bench: the loop
  then crosses 0 dB with its phase wrapped and reads 232.7 deg (deck
  copy, tt).
- **Dropout of the two-stage regulator.** A DC sweep of the supply lost its
  operating point with the VBG filter in place, so the supply was ramped
  instead: the whole IP at ss/-40, code 63 (the largest load), from its
  operating point at 1.62 V, held 1 us, then down to 1.30 V over 20 us
  (16 mV/us, slow against the loop; deck copy, schematic regulator,
  extracted core, 1 ns largest step). V_ref falls 5 mV below its 1.62 V
  value (1.3200 V) at 1.394 V on VDD, so the regulator needs 0.08 V
  across it, inside the plan's 0.22 V; the one-stage regulator held to
  1.361 V (attempt 2's deck). On the way down V_ref moves 1.1 mV by
  1.606 V and 2.6 mV by 1.448 V, part of it the ring's start from the
  operating point.
- **The ripple bench at ss_cold cannot start its sine.** `signoff sim` of
  ripple at ss_cold stops with "V_ref before the sine: not settled within
  0.1 mV for 0.21 us": from the operating point the ring's start pulls
  V_ref to 1.313 V at 50 ns, and V_ref then still wanders by about
  0.2 mV (1.3201-1.3203 V) up to 0.6 us, where the old regulator had
  settled by 0.3 us. Cause: after the ring's start the regulator recovers
  in about 0.2 us, then VBGF, kicked through M2's gate, creeps back through
  RF (a 1.5 us run of the whole IP at ss/-40/1.62, code 49: V_ref 1.32023 V
  at 0.28 us, 1.32002 V at 0.59 us, 1.31999 V at 1.5 us). Fix: the sine
  starts at 0.9 us; ss_cold gives -0.19/+0.19 % (signoff sim ripple, and
  CI's run of commit 034515c).
- **Tracking nulling device by a replica, no headroom at ss_cold.** A
  triode pfet at D1 whose gate sat one replica V_SG below a diode copy of
  MP3 (MP10 4/2 and MP11 1/2 in series, 4 uA): at ss/-40/1.62 the two
  V_SG's left 7 mV for the current sink, which fell into triode, and the
  nulling device read 4.8 MOhm. Cause: two pfet_01v8_lvt gate drives of
  0.7-0.9 V each do not fit under 1.62 V. Fix: the complementary pair at
  D1 above.
- **The filter capacitor slowed the reference itself.** With MCF at 2.5 pF
  (20/15) and the switch on, V_ref was 34.7 mV low at 5 us at tt and VBG
  9.7 mV low (tran deck copy). Cause: VBG is a high-impedance output (a
  current into R2A, R2B and MN3 of the reference), so MCF added a slow time
  constant to VBG's own start. Fix: MCF 4/15 (0.5 pF) with a longer
  res_xhigh_po, V_ref 1.9 mV low at 5 us (tt) with VBG settled.
- **A release detector on VREF never closed at ss_cold.** An inverter from
  VDD with VREF at its input: during the ramp V_ref follows VDD before the
  reference starts, so the switch opened early, and at ss_cold it never
  closed at all (V_ref 19.1 mV low at 5 us). Cause: the switching point
  rides on VDD minus the pfet's threshold. Fix: the detector reads VBGF on
  an lvt nfet (MIN), so the switch opens once VBGF passes about 0.5 V.
- **The detector's pfet coupled the supply into VBGF.** With MIP's gate on
  VBGF, psrr fell to 21.8 dB at tt and 21.9 dB at ff_hot (ldo_psrr).
  Cause: MIP's gate capacitance to its source at VDD against 0.5 pF of
  MCF. Fix: MIP is a long pull-up with its gate at VSS (0.42/20),
  24.7 dB at tt.
- **The filter against the start-up row.** With res_xhigh_po L=160 V_ref
  was 12.4 mV low at 5 us at ss_cold, with L=100 1.8 mV but psrr only
  20.3 dB at ss_cold (deck copies). L=130 is the compromise.
- **Phase margin lost at 1.62 V (row pm_ldo_range).** With CC1's pair
  gated from the rails the margin fell to 21.5 deg at ss, 85 C, 1.62 V,
  code 63, and 13 of the 81 crossings of -40/27/85 C, 1.62/1.8/1.98 V and
  codes 0/32/63 were under 45 deg (28.9-71.4 deg at tt, 21.5-75.4 at ss,
  38.9-67.6 at ff; ldo_ac). At the kit's fs process, -40 C, 1.62 V it read
  -9.2 deg, and a 20 mV supply step left V_ref ringing at 21 MHz with each
  cycle 0.7-0.97 of the one before (deck copy). Cause: above the nulling
  zero the loop gain is about gm1 R_Z1 gm3 / (2 pi C_C2) times 3/5. gm1 and
  gm3 come from the constant-gm reference and hardly move, but MZ's V_SG is
  D1, which follows VDD, and both devices lose mobility when hot, so R_Z1
  spread over 7.8-17.3 kOhm and the crossing moved from 10 to 15-17 MHz,
  into the pass gate's and output's poles. The locked corners pair 1.62 V
  only with ss at -40 C, where the margin held, and the crossings run had
  not been repeated after the two-stage amplifier went in. Fix: MZ's gate is
  driven by a servo (below), and pm_ldo_range runs every crossing in CI.
- **The servo on CC1's nulling pair.** A fixed resistor in place of the pair
  (54 deck-copy points) shows the loop's window: 10 and 11 kOhm hold 54 deg
  everywhere, 8 and 12 kOhm each miss somewhere. The pair stays
  complementary because neither device can cover the range alone: at
  -40 C and 1.62 V D1 (0.73-0.86 V) leaves MZ no gate drive, and at 85 C and
  1.98 V MZN's V_GS is 0.04 V over its threshold. MZN keeps its gate at VDD.
  MRD copies D1 (DR, 25-45 mV above it), a replica MRN/MRP carries MSX's
  3.4 uA down from DR, and the pfet-input amplifier MA1/MA2 moves NGP, the
  gate of MZ and MRP, until the replica drops as much as RZR. Where the
  servo acts R_Z1 is a fixed multiple of RZR (about 1.1), so it follows
  RZR's corner; where MZN alone is stronger (cold, low supply) NGP rises
  and MZ is off. R_Z1 over the 15 points of the plan's table: 7.4-12.3
  kOhm (7.8-17.3 before).
  At ss and 1.62 V the servo is near the end of its range (NGP 0.16-0.25 V)
  and leaves R_Z1 5-8 % above its target. The servo draws about 12 uA.
  Figures, schematic regulator, extracted load, `signoff sim` unless named:

  | figure | before | after |
  |---|---|---|
  | pm_ldo (tt/ss_cold/ff_hot, code 32) | 62.7/68.5/60.9 deg | 67.1/65.2/60.1 deg |
  | pm_ldo_ends, worst | 56.4 deg (ff_hot, code 0) | 55.9 deg (ff_hot, code 0) |
  | pm_ldo_range, worst (tt/ss/ff process) | 28.9/21.5/38.9 deg | 61.4/57.6/55.9 deg |
  | psrr at 1 MHz (tt/ss_cold/ff_hot) | 24.7/23.0/25.5 dB | 25.4/23.6/25.9 dB |
  | startup at ss_cold, codes 0/32/63 | -0.82/-0.87/-0.85 % | -0.82/-0.88/-0.87 % |
  | 30 mismatch seeds, worst (deck copies) | not run | 48.4 (ss/85/1.62/63), 51.3 (ss/27/1.62/63), 50.1 deg (ff/85/1.98/0) |
  | kit's fs process, 81 points (deck copies) | -9.2 deg worst | 53.3 deg worst |

  A 20 mV supply step on the running IP (deck copy with the plan's
  prototype s6b, schematic regulator, extracted core, code 32 unless named)
  gives one overshoot and no ringing at tt/85/1.62, ss/85/1.62 (code 63) and
  fs/-40/1.62, where the rail-gated pair rang with each cycle 0.3-0.4,
  0.5-0.7 and 0.7-0.97 of the one before.
- **Attempts on the way to the servo (deck copies of ldo_ac).** An nfet
  alone with its gate at VDD (1.5/1 and 3/1, body at VSS or at its source)
  gave 39.4 deg hot and 43.7 deg cold at 1.5/1, because its overdrive (MP3's
  V_SG minus its own threshold) is 0.04-0.2 V and moves with process.
  The first servo (RZR 0.69/30, 4/2 mirror) had a loop gain near 15 and left
  10 % of error in R_Z1; an 8 um long input pair and mirror (loop gain
  about 40) fixed that. With MRD at MP3's current density (DR within 3 mV of
  D1) the replica's nfet saw up to 45 mV more V_GS than MZN and
  ss/27/1.62/63 fell to 46.0 deg; a replica split into two halves around DR gave 52.0 deg at
  ff/85/1.98/0 against 53.9 single-sided, so the single replica stays with
  MRD at 0.8 times MP3's density. The review's mismatch runs (design review
  R33) then set the pairs' and sinks' sizes.
- **The sf process at -40 C is left open.** There MZ's lvt pfet threshold
  reads 0.93 V and MZN's lvt nfet threshold 0.63 V (0.75 and 0.68 V at tt),
  so MZN alone reads 4.7 kOhm and the margin is 29.8-38.6 deg (34.8 deg
  worst with the rail-gated pair). Two fixes were prototyped and not built:
  a second servo amplifier (nfet pair) on MZN's gate starves at ss/-40/1.62
  and leaves that gate 0.1 V under VDD (R_Z1 15.4 kOhm there), and a diode
  bias of MZN's gate (one V_GS above DR) costs ss/27/1.62/63 its margin
  (44.4 deg). No row runs sf (pending, ldo_pm_sf).

## Core (xschem/tupclk_comp.sch, tupclk_dcell.sch, tupclk_replica.sch)

- **NMOS gate-to-VSS load cap depleted** below its Vt (0.5 V), over the low
  half of the swing where the crossing is decided. Fix: pfet_01v8_lvt gate
  cap to VREF.
- **Replica offset +4 to +7 mV:** the amplifier's mirror sat at another Vsg
  than the tails. Fix: mirror at the tails' current density, L=2: within
  0.2 mV at tt.
- **A directly shorted 108 ohm trim LSB** needs Ron <= 5.4 ohm, about 1.5 mm
  of pfet at ss/-40. Fix: a series resistor plus switch across each of
  segments 0-4.
- **MSB step one LSB short,** the bit-5 switch's own Ron not counted. Fix:
  RP5 = 32 steps + Ron. Still open at ff_hot (step -0.26%): short
  res_high_po pieces are dominated by their end resistance, which moves
  otherwise over corners than the body.
- **M218 2/1 with R201 19 kOhm:** V_COMP fell 0.09 mV/K against a -0.17 mV/K
  target (+8.2% at 85 C). Fix: M218 1/1, R201 38.6 kOhm: -0.15 mV/K.
- **Replica loop gain 25 dB at ss_cold:** with VBP at 0.43 V the amplifier's
  input device was near triode. Fix: ring and replica tails twice as wide:
  36.9 dB.
- **Process spread of the ring (unmet, attempt 1 of the drift and trim
  rows).** At fixed V_CTRL 0.89 V and 27 C, ff runs 26% faster than tt: the
  stage never reaches its levels in 3.33 ns, so its delay is the loads' RC
  and follows their overdrive steeply; V_COMP follows M218's Vt only by
  gm*R/(1+gm*R), about 0.67, and ff's low R201 pushes it back up. Result:
  untrimmed spread 0.90-1.22 at 27 C, ff_hot cannot be trimmed to 50 MHz,
  and one V_COMP slope cannot meet targets from -0.07 to -0.41 mV/K.
  Tried: M218 and R201 re-sized twice, tail and mirror widths; ideal load caps
  in place of the MOS ones do not change the ff/tt ratio.

## Attempts at the corner rows (f_run, trim, trim_step, trim_down, drift)

The rows that the core misses over process all come from one cause, the
ring's frequency and temperature slope moving with process (above). Three
attempts are recorded so far; none is in the product yet, since none met the
rows without losing others. All figures are schematic block runs
(benches/blk/core_codes.sp and core_g.sp, V_ref 1.30 V from a bench source).

1. **Compensation sizing (in the product).** M218 2/1 -> 1/1 with R201
   19 -> 38.6 kOhm, tails and mirrors re-sized: tt drift at code 32
   +4.2/+4.7% (-40/85 C), but ss +9.8/-2.6% and ff -3.8/+18.7%; ff_hot
   74.4 MHz at code 32 (row f_run 35-65 MHz), codes 0-63 span 66-87 MHz.
2. **A load capacitor that tracks the loads' threshold.** Cause found: the
   stage never reaches its levels, and its low level rises with the loads'
   overdrive (OUTP minimum 0.06/0.10/0.17 V at -40/27/85 C, tt; 0.09/0.17/
   0.30 V, ff), so the swing shrinks at ff and hot while the current stays
   flat; the pfet_01v8_lvt cap to VREF is inverted over the whole swing and
   does nothing against it. Change: nfet_01v8 40/1 gate caps to VSS on each
   output (same device and L as the loads and M218). Result: ff_hot 64.8 MHz
   (met, no margin), spread 0.921/1.167 at 27 C, ff drift +0.4/+12.5%; but
   ss drift +12.4/-5.1% (at ss/-40 the swing top, 0.72 V, stays under the
   cap's Vt, so the cap is all depletion), tt +6.3/+1.1%, and every trim
   step under 0.5% (span 1.26-1.34). Not taken.
3. **Blends of the two caps** (pfet_01v8_lvt 15/1 with nfet_01v8 20/1;
   nfet_01v8 25/1 with nfet_01v8_lvt 20/1): both lie on a straight trade
   between 1 and 2 (tt +4.6/+3.2%, ss +9.3/-3.4%, ff -2.1/+15.6%, ff_hot
   69.0 MHz for the first). Not taken.

These three were sizing moves of the first design. The corner work that
follows opened a new direction (below), and its rounds are counted as the
attempts of that direction.

## The co-designed core (corner work)

The ring and the compensation cell are designed together, scored at each
corner's trimmed point by benches/blk/core_score.tcl (architecture, section
"Ring law and compensation"; design review R18): the V_COMP slope the ring
needs, -(dln f/dT)/(dln f/dV_CTRL), over -40..27 C and 27..85 C, against
the slope the cell gives at the V_COMP of that point. Score = the worst of
the six differences. The project row `score` holds it within +-0.04 mV/K
on the real ladder (bench score: the same ring runs, the cell's slope read
on tupclk_comp itself at the two codes that bracket the point).

### Sweep rounds (block runs, schematic, core_score.tcl)

Each round was a set of candidates written by benches/blk/core_cand.tcl
and scored at tt, ss_cold and ff_hot, sweeping the levers the plan names
(the pair's width and inversion level, the loads' unit count, the node
capacitor's kind and size, M218's count, the tails' length and current).
Best score of each round, with the candidate's name:

| round | best candidates (score, mV/K) |
|---|---|
| r1 | r1a 0.121, r1e 0.099 |
| r2 | r2c 0.1425 |
| r3 | r3a 0.0639, r3b 0.0270, r3c 0.0226 (chosen) |

The per-candidate tables of r1-r3b were written under build/sweep/, which
is not committed, and were lost with the machine they ran on; only the
scores above were kept. The chosen core's table was made again on the
product leaves as built (`make score`; cell column: M218 against one
res_high_po of the solved length, so the bench `score` on the real ladder
reads a little differently):

| corner | VSEL0 V | f -40/27/85 C MHz at VSEL0 | need cold/hot mV/K | cell cold/hot | diff | drift -40/85 % (by the score) | g 1/V | R201 kOhm |
|---|---|---|---|---|---|---|---|---|
| tt | 0.7511 | 35.33/49.97/58.57 | -0.464/-0.409 | -0.453/-0.424 | +0.011/-0.015 | -0.78/-0.62 | 8.45 | 42.79 |
| ss_cold | 0.7806 | 36.16/50.00/58.14 | -0.456/-0.397 | -0.435/-0.411 | +0.021/-0.014 | -1.40/-0.54 | 8.09 | 38.87 |
| ff_hot | 0.7223 | 34.39/50.00/58.54 | -0.482/-0.419 | -0.469/-0.435 | +0.013/-0.017 | -0.93/-0.67 | 8.60 | 46.86 |

Score 0.021 mV/K (aim 0.015, row 0.04). n = |dln f/dln R201| 0.650/0.638/
0.645; untrimmed f at tt's code-32 R201 0.870 (ss_cold) to 1.156 (ff_hot)
x 50 MHz; V_CTRL - VSEL +0.43/+0.12/+0.73 mV; ring and replica 196/201/191
uA. Charge run (R13): the node cap nfet_01v8 35/1 to VSS holds
141.5/154.8/165.5 fF per volt over the swing at -40/27/85 C (tt); its share of the
need is +0.130/+0.161 mV/K (ss_cold +0.128/+0.162, ff_hot +0.134/+0.174), used on purpose against the loads' own
temperature term.

The chosen core (r3c): pair pfet_01v8_lvt 3.5/0.35 in its own wells;
tails pfet_01v8_lvt 96/2 nf=24; loads six units of nfet_01v8 1/1 a device;
node cap nfet_01v8 35/1 to VSS on each output; M218 four units. Its
weakness is the crossing stack at ss/-40 (R19): the tail keeps about
0.10-0.12 V there (itail bench below), so its current at the crossing
falls with the cold.

### Failures on the way

- **The selector's switches overlapped in the drawn schematic:** xschem
  exited 10 on pfets placed on one another by the generator. Fix:
  scripts/gen_comp.tcl places each on its own grid point.
- **`if $tg = m40` in an ngspice control block compared nothing:** string
  variables do not compare with `=` there, and the branch was silently never
  taken. Fix: loops over numbers, values kept with `set name_{$k}`.
- **Vectors made with `let` vanish at `destroy all`,** so figures gathered
  over a temperature loop came out empty. Fix: `set` string variables.
- **A PWL-ladder stand-in for R201** was rejected: its temperature term is
  not the unit's (head resistance with no temperature term, R24). Fix: the
  ladder of unit res_high_po itself.
- **alterparam takes only its first assignment:** `alterparam b5=0 b4=0
  ...` set b5 and left the rest, so the score bench read only codes 0 and
  32 and found no code for ss_cold's V_COMP. Fix: one parameter a command.
- **Six repeated instances a load device** (and four for M218) cost about
  sixty MOS of simulation. Fix: one instance with mult (the kit's mismatch
  scales with 1/sqrt(W L mult), read in the nfet_01v8 model), so the count
  ratio and the mismatch stay as drawn units.

### The trim ladder

R201(c) = R(63) 1.9^((63-c)/63), R(63) = 31.1 kOhm at tt, written by
scripts/gen_comp.tcl (`make comp-sch`; its defaults are the product's):
63 segments and RFIX, each a series-parallel network of one unit
res_high_po 0.69/3 (1939 ohm, 405 ppm/K at tt), worst segment 1.9 % from
its geometric value, 443 units; taps selected onto VREF by an 8 x 8
two-level pfet_01v8_lvt selector (coarse 40/0.35, tap 24/0.35, path Ron
423 ohm tt, taken out of RFIX); NAND3 decoders supplied from VDD, so an off
switch's gate sits at VDD (R23) and an on gate at 0 V. The core gained a
VDD pin for the decoders only (no VDD path into R201, R1).

- **The first ladder's unit, 0.69/1 (303 ppm/K: its head resistance has
  no temperature term), left the cell's slope short of the ring's need at
  the cold end** (score bench on the real ladder: +0.022/+0.004 mV/K at tt,
  +0.033/+0.007 at ss_cold, +0.024/+0.003 at ff_hot; drift at -40 C
  -1.8 % (tt), -2.1 % (ss_cold), -2.2 % (ff_hot), trim bench). Fix: the
  0.69/3 unit (405 ppm/K): score +0.016/-0.006, +0.026/-0.005,
  +0.018/-0.008 mV/K; drift at -40 C -1.36 % (tt), -1.74 % (ss_cold),
  -1.73 % (ff_hot) with the final replica (CI's signoff run).
  The residue is curvature: the ring's need bends more between the cold
  and hot spans (0.05 mV/K) than the cell's (0.03), which no uniform shift
  removes.

Trimmed codes: 34 (tt), 50 (ss_cold), 15 (ff_hot) on the whole IP (trim
bench; the score bench, with an ideal 1.30 V V_ref, finds 32, 52, 9).
tstep: steps 0.629-0.687 % (tt), 0.637-0.700 % (ss_cold), 0.608-0.668 %
(ff_hot), every one positive; reach up 20.8/9.0/35.4 %, down 20.2/28.4/
9.2 % (CI's signoff run, schematic).

### Mismatch

DC block runs of the replica and compensation cell (benches/blk/rep_mc.tcl,
`make repmc`: 40 kit mismatch samples, tt, VSEL 0.7512 V, code 32; the
variants were the same deck on edited copies of the replica):

| replica | sigma(V_CTRL - VSEL) mV | replica current uA (tt) |
|---|---|---|
| one-unit loads, tails 16/2 (as swept) | 9.6 | 17 |
| the same, amplifier devices four times larger | 9.2 | 17 |
| three units, tails 48/2, pair 1.75/0.35 | 5.98 | 43 |
| four units, tails 64/2, pair 2.35/0.35 | 5.35 | 56 |
| four units, amplifier pair 32/2, mirror 16/2 | 4.81 | 56 |
| six units, the ring's sizes | 4.64 | 82 |
| six units, amplifier pair 32/2, mirror 8/4 (built) | 3.99 | 82 |

sigma(V_COMP) is 2.0 mV (four-unit M218). Over the 20 drift_mc samples
(trim bench, tt) the frequency at code 32 had a sigma of 6.5 % with
one-unit loads, 3.6 % with six (first ladder), 4.2 % with four and 3.4 %
as built (codes 25-44; drift_mc -2.64/+0.34 %, met); every sample trimmed
with more than 3 % of range to spare. With four units (56 uA) drift_mc
missed its +-3 % stretch row at -3.26 % (sample 19, trimmed to code 48, at
-40 C), so the replica is built at the ring's scale with the larger
amplifier. It takes 82 uA, inside the plan's 90 uA replica budget, and idd
stays far below both its 0.8 mA row and its 0.5 mA aim.

- **A 16/2 amplifier mirror put a systematic offset on V_CTRL** of
  -0.48/-1.28/-1.91 mV at -40/27/85 C (block run benches/blk/rep_ofs.sp,
  tt, on an edited copy), against +0.65/+0.22/-0.11 mV for the old 8/2 pair
  and 4/2 mirror: at a quarter of the current density its Vsg no longer
  matched the tails', so AM sat away from VBP. Fix: 8/4, the old density at
  twice the area: +0.90/+0.43/+0.11 mV (rep_ofs, tt), the mismatch as
  with 16/2 (3.99 against 4.03 mV, rep_mc).

The 2 % aim for sigma(f) is missed: with 9.2 mV of V_CTRL for a one-unit
replica falling as 1/sqrt(units), it needs about fifty units a load
device, some 650 uA, against the 0.8 mA idd row; a larger unit for every
load, M218 and the replica (W/L 2/2, a quarter of the mismatch variance)
is the lever left, and it re-opens the score sweep.

On the drawn core (CI's first run with it, trim bench, tt, extracted): f
at code 32 over the 20 samples has a mean of 48.95 MHz and a sample sd of
2.03 MHz, 4.2 % (3.4 % on the schematic); the samples trim to codes 22-47
and drift -2.15/+1.56 % (drift_mc). The reduced extraction keeps each
group's spread (a merged group of k units is one device with mult = k, and
the kit scales its draw by 1/sqrt(w l mult), as for k draws averaged); the
samples' draws differ from the schematic's, and with 20 samples the sd is
itself uncertain by about a sixth.

### The tail ratio (project row itail, missed)

The ring's tail current averaged over 20 periods against 3 I_CO (bench
itail, core at code 32) moves -1.92/+0.89 % (tt), -3.41/+1.52 %
(ss_cold), -1.15/+0.66 % (ff_hot) between -40/85 C and 27 C, against
+-0.3 %. Cause: at the crossing the tail's V_SD falls to 0.11-0.17 V
cold (weak-inversion VSD,sat about 0.1 V) and rises to 0.28-0.42 V hot,
while the replica's tail sits at a fixed V_SD; the L=2 tail's output
conductance turns that into a few percent. Attempts: L=2 tails in place
of L=1 (r3, the row's first fix, as built); period averaging in place of
the crossing value (R20: 0.90-0.99 at the crossing against -2.0/+0.9 %
averaged, tt); and the replica at one, four and six units (no change
to the ratio: -1.96, -2.00 and -1.92 % at -40 C, tt). Not tried: a cascoded tail (it
needs V_ref headroom the crossing stack at ss/-40 does not have, R19). The drift
rows are met with the ratio as it is, since the score measures the ring
itself.

### Convergence (make conv)

benches/blk/conv.tcl runs the whole IP's frequency point (27 C, 1.8 V,
code 32, schematic) at each corner's process at the benches' settings and
at tighter ones. Against reltol 1e-5 with 50 ps steps: the trim and tstep
setting (reltol 1e-4, 200 ps, 0.45 us) reads -0.022 % (tt), -0.018 %
(ss_cold), -0.029 % (ff_hot); the clk setting (reltol 1e-4, 100 ps, 1.2 us)
-0.001/+0.003/-0.005 %; reltol 1e-5 at 200 ps -0.021/-0.017/-0.027 %, so
the residue is the time step, not reltol. Both settings are within the
0.05 % aim; the [spice] option reltol=1e-4 of both configurations stays.
(Run on the replica with four-unit loads; the ladder, ring and converter
as built.) The first core's 0.6 % between reltol 1e-3 and 1e-4 (50.81
against 51.12 MHz) was ngspice's default reltol; every bench now runs at
1e-4.

### Crossings (make crossings)

`make crossings` (benches/crossings/run.tcl, outside CI) runs each block's
shortest bench once at ss_cold_lv (ss, -40 C, 1.62 V, passives high),
ff_hot_lv (ff, 85 C, 1.62 V, passives low), ss_rlow (ss, -40 C, 1.62 V,
resistors and caps low) and ff_rhigh (ff, 85 C, 1.98 V, resistors and caps
high), on the final schematic netlists. Nothing failed:

| bench | ss_cold_lv | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|
| refstart ratio, V_ref | 1.0001, 1.3191 V | 1.0000, 1.2757 V | 0.9994, 1.3326 V | 1.0000, 1.2630 V |
| ldo_ac PM (deg) | 112.2 | 93.6 | 105.8 | 88.9 |
| rep_ac PM (deg) | 85.1 | 84.8 | 84.9 | 85.1 |
| clk f at code 32 (MHz), duty, idd | 43.48, 50.2 %, 0.240 mA | 55.09, 50.2 %, 0.351 mA | 53.66, 50.0 %, 0.311 mA | 46.23, 50.6 %, 0.292 mA |
| core_cross tail V_SD at the crossing, V_ref 1.30/1.27 V (mV) | 108/94 | 419/398 | 93/83 | 470/449 |
| outmux_d2s duty (square drive) | 50.2 % | 50.0 % | 50.0 % | 50.6 % |
| outmux_ron worst TG Ron (kOhm) | 13.3 | 4.4 | 13.3 | 2.9 |

The passives-against-transistors corners put code 32 at 53.7 MHz (ss_rlow)
and 46.2 MHz (ff_rhigh), inside the trim range (code 32 reaches about
-20/+20 %, tstep). The slow-and-cold crossings leave the ring's tail at
its weak-inversion VSD,sat at the crossing (93-108 mV at V_ref 1.30 V), the
R19 margin that also drives the itail miss; the ring runs and the block
rows hold there. The crossings' kit header lacked ss_cold_lv for the block
decks (three FAILED lines on the first run); scripts/kit_header.tcl now
names it.

The regulator's crossings were run again with the nulling servo (`signoff
sim` of the crossings configuration, one bench and corner at a time), now
with the drawn core as its extraction, since every whole-IP deck
instantiates tupclk_core and the configuration's old list of the core's
leaves no longer served ldo_ac. Two skewed corners were added at the cold
end, fs_cold_lv and sf_cold_lv (-40 C, 1.62 V, passives typical). The table
above is from the earlier run of the one-stage regulator, before the core
was drawn.

| bench | ss_cold_lv | ff_hot_lv | ss_rlow | ff_rhigh | fs_cold_lv | sf_cold_lv |
|---|---|---|---|---|---|---|
| ldo_ac PM, code 32 (deg) | 65.2 | 64.5 | 58.2 | 68.7 | 58.5 | 31.8 |
| the same before the servo (deck copies) | 68.5 | 45.2 | not run | not run | 4.5 | 38.0 |
| refstart ratio, V_ref | 1.0000, 1.3200 V | 1.0000, 1.2761 V | 1.0000, 1.3336 V | 1.0000, 1.2632 V | 0.9998, 1.3428 V | 1.0002, 1.2539 V |

sf_cold_lv misses 45 deg (pending, ldo_pm_sf; Regulator). The other
benches of `make crossings` were not run again.

## The drawn core (layout/)

The core (compensation cell, replica bias and ring) is drawn in Magic Tcl
from the kit's own device generators: layout/tupclk_core.tcl places and
joins three blocks, one a file, each placed and wired by hand in rows:
layout/ladder.tcl (R201 and its 8 x 8 selector, 134 x 220 um),
layout/dec.tcl (the trim decoders, 73 x 7.8 um) and layout/rr.tcl (the
replica, the three delay cells and M218, 226 x 85 um); the core is 374 x 244
um (doc/layout.png). `make layout` writes build/layout/tupclk_core.gds;
`make extract` runs the LVS match and Magic's extraction through
`signoff extract` and reduces it for simulation (below). Every device keeps
the schematic's W, L and finger width; a mult=k device is k drawn devices.

Matching, as drawn:
- R201 is one array of 720 unit res_high_po 0.69/3 (443 in the ladder, the
  rest dummies on VSS): 72 columns at the generator's 1.41 um pitch, a dummy
  at both ends of every row and a dummy row above and below, one p-tap ring.
  Units sit in ladder order from a generated table (layout/r201_units.tcl,
  written by `scripts/gen_comp.tcl -layout`, `make comp-sch`): row j holds
  group j's segments, its eight tap switches in a selector row below it,
  FG0..7 as met3 columns across all rows, the coarse switches in a column of
  their own at the VREF end. R201 at codes 0/32/63 (DC, tt, 27 C): 59088/
  42675/31118 ohm on the schematic, 59060/42647/31090 extracted (block run
  of the ladder alone).
- The loads: every unit nfet_01v8 1/1 in one orientation. Each stage's 24
  units are a 4 x 6 array with dummy columns, 2-D common-centroid (each
  device's six units centred on the array); the replica's 24 and M218's 4
  units one array beside them, mirror-symmetric, so M218 sits with, and is
  oriented as, the loads it mirrors.
- The pairs side by side with a dummy on each outer side, each half in its
  own well at its tail node; the replica amplifier's pair and mirror alike.
- The five tails (96/2 nf 24, each as two nf 12 halves of the same 4 um
  finger) in two rows of one VREF well, common-centroid: T1 RT T2 BT T3 over
  T3 BT T2 RT T1, nf 2 dummies at the ends.
- The ring's start-up asymmetry is drawn: stage 3's OUTP carries 1.9 fF more
  than OUTN (a dead-end stub), every other P/N pair within 0.1 fF.

Checks (signoff run signoff/tupclk_core.toml): DRC zero in KLayout's deck
and Magic's full rules, LVS match (Magic and netgen), capacitance-only
extraction. The planted layout fault (tests/faults/load_gate_open.patch: one
VCTRL-gated load unit of stage 2 drawn without its gate stub) fails LVS.

### Before and after the drawing

The last sign-off before the core was drawn (W 35 node capacitors,
estimated wire loads in the core) against the first on the extraction
(CI's clean-clone run; worst over the corners unless one is named).

| row | schematic before | extracted (CI's run) |
|---|---|---|
| core_f (tupclk_core) | 49.93 MHz (tt) | 49.96 (tt), 43.40 (ss_cold), 55.44 MHz (ff_hot) (core) |
| f_typ | 49.45 | 49.49 MHz (clk, tt) |
| f_run | 43.48-55.14 | 44.30 (ss_cold) to 53.88 MHz (ff_hot) (clk, code 32) |
| duty | 50.16-50.41 | 50.16-50.39% (clk, ff_hot worst) |
| idd | 0.301 | 0.301 mA (clk, tt) |
| trim | +0.18/+0.17/+0.09 | +0.23% (tt, code 34), +0.03% (ss_cold, code 49), -0.21% (ff_hot, code 16) (trim) |
| trim_step | 0.608-0.700 | 0.597-0.683%, every step positive (tstep, all 63 steps at each corner) |
| trim_up | 8.98-35.4 | 9.11% (ss_cold) to 33.5% (ff_hot) (tstep) |
| trim_down | 9.24-28.4 | 9.99% (ff_hot) to 27.3% (ss_cold) (tstep) |
| drift | -1.74/+0.06 worst | -1.55/+0.23% (tt), -1.26/+0.06% (ss_cold), -1.62/+0.30% (ff_hot), worst at 85 C, 1.62 V (trim) |
| drift_mc (stretch) | -2.64/+0.34 | -2.15/+1.56% (trim, tt samples; codes 22-47) |
| pm_ldo | 85.7 | 83.0 deg worst (ldo_ac, ff_hot), Tian probe, the IP's own load |
| pm_rep | 84.7 | 84.5 deg worst (rep_ac, tt) |
| psrr (stretch) | 1.5-5.6 | 1.5 dB (ss_cold), 3.5 dB (tt), 5.5 dB (ff_hot) (ldo_psrr, the IP's own load) |
| startup | 0.019 | 0.058% worst (startup, ss_cold; 10 us at 200 ps, 0.021% at 15 us and 100 ps) |
| ref_start | 0.9999-1.0000 | 0.9999-1.0001 (refstart) |
| observe | -0.045 | -0.040 mV worst (tmode, tt) |
| force | -0.056 | -0.056% worst (tmode, tt) |
| count16 | -0.23..+0.43 | -0.17 (tt), +0.13 (ss_cold), -0.19 (ff_hot) (cnt, Verilator in d_cosim) |
| duty_trimmed (project) | 49.88-50.38 | 49.89-50.34% (trim) |
| pm_ldo_ends (project) | 82.7 | 79.6 deg worst (ldo_ac, ff_hot, code 0) |
| pm_rep_ends (project) | 84.4 | 84.1 deg worst (rep_ac, tt, code 0) |
| startup_ends (project) | 0.034 | 0.097% worst (startup, ss_cold, code 63; 0.029% at 15 us and 100 ps) |
| vref_t (project) | -0.26/+0.20 | -0.26/+0.20 mV worst (vref_t) |
| score (project) | +0.016/-0.006, +0.026/-0.005, +0.018/-0.008 | -0.005/-0.039 (tt), +0.019/-0.026 (ss_cold), -0.010/-0.046 (ff_hot) (score, cold/hot span) |
| itail (project) | -1.92/+0.89, -3.41/+1.52, -1.15/+0.66 | -1.90/+0.90% (tt), -3.34/+1.51% (ss_cold), -1.15/+0.67% (ff_hot) (itail, code 32) |

Each ring node carries 21-25 fF of extracted wire against the 5-7 fF first
estimated. With the node capacitor at 33/1 (was 35/1) the extracted core
runs where the schematic did (49.96 against 49.93 MHz, core, tt), and every
row of the whole IP moves by less than its margin: the drift after trim
stays within +-1.7 % at every corner (the 85 C, 1.62 V point worst), and
every corner trims (codes 16-49 of 0-63) with at least 9 % of range left.
The wire has no temperature term and takes the place of part of the
capacitor whose term the co-design uses, so the project's score row misses
at ff_hot by 0.006 mV/K (The score row on the extraction, below). The
crossings and the convergence check above were run on the schematic,
before the drawing.

### The simulated netlist (scripts/reduce_extracted.tcl)

Magic extracts one device per finger and per unit: 1405 devices, against
the schematic's 222 transistors and 215 resistor elements, and every time
step evaluates each. The benches simulate the project's own netlist (the
`extracted` key of both configurations): signoff's extraction with the
transistors in parallel (same model, gate, body, channel nets in either
order, w, l) merged into one device with mult = m = their count and the
group's mean junction areas and perimeters, and the shorted dummies dropped
(325); resistors stay one by one, every net and capacitor as extracted. 665
devices remain. Check: the core bench's deck run 4 us on both netlists
(tt, reltol 1e-4, 0.1 ns step) gives the same frequency to seven digits in
each 20-period window (49.9168/49.9800/49.9815/49.9816 MHz), and the DC
operating point with VSEL at 0.78 V (V_COMP, V_CTRL, VBP, I(VREF)) agrees
to six digits. On the first ring layout the two had differed by 0.47 %
(43.15 against 42.95 MHz, each the same at reltol 1e-5 and a 0.05 ns
step); removing only the 277 shorted dummy resistors gave the reduced
figure, and so did appending the same 277 dummies at the netlist's end, so
that difference followed the devices' order in the netlist, not the
circuit; it is not explained, and it is gone on the final layout.

### Failures on the way

- **The kit's res_high_po_0p69 ignores an instance's m:** its two
  resistors are voltage-dependent (behavioural), which ngspice's subcircuit
  multiplier does not scale, so the first reduction, which merged parallel
  units into m=k, read R201 high and the core at 28.4 MHz (core, tt). Fix:
  resistors stay one by one; the DC point then matched the full extraction.
- **The first ring layout carried 34-47 fF of wire on each ring node**
  against the 5-7 fF that the schematic estimated (the nets ran along
  channels across the whole 226 um block, tracks spaced 2.5 um): the
  extracted core ran at 42.9-43.2 MHz against the schematic's 49.9 (core, tt,
  code 32; -14 %, against the architecture's -2/+2 % for extraction).
  Fix: each delay cell compact (pair over its own 4 x 6 load array, node
  capacitors standing beside it, stages side by side at 24 um so that each
  stage reaches the next over a short link): 19-24 fF a node, of which about
  8 fF belong to the devices themselves (diode gate heads, drain contacts,
  the capacitor's gate, the pair's drain and the next gate).
- **The node capacitors' source and drain were contacted over a fifth of
  the finger only** (it saved 2.9 fF of gate fringe a node) and left up to
  14 um of bare diffusion in series with the channel's charge, an RC that
  a capacitance-only extraction does not show and that moves with
  temperature. Fix: contacted over the whole finger.
- **W 35 left the extracted ring 3.7 % slow** (48.1 MHz, core, tt, with
  the part-contacted capacitors of the second layout): the
  node capacitor went to 33/1 (schematic and layout, `variable wcap`); the
  extracted core runs at 49.96 MHz against 49.93 on the schematic with W 35
  and the estimated loads (core, tt, code 32; W 32 gave 51.17, W 31 52.43).
- **The ring's guard ring reached VSS only through the substrate** in the
  second ring layout, and LVS failed. Fix: the two guard rings joined in
  met1.
- **The first planted layout fault left LVS matching:** it dropped the gate
  stub of a unit that the array's pattern makes a diode (its gate is tied
  to its drain in met1 and has no stub). Fix: the patch drops a gated
  unit's stub; LVS fails (79 nfet_01v8 groups in the layout against 78).
- **In Magic's batch mode `magic::gencell` names no instance** and leaves
  the box inside the generated cell, so a second device lands nowhere. Fix:
  the blocks make each device's cell once (`magic::gencell_makecell` or
  gencell_create) and place it with `getcell`.
- **The score bench's ring points cost 54 s each** on the whole extracted
  core (3 us from a ramp; the core is one flat block, so the ladder and
  decoders are simulated with the ring): about 13 min a corner. Fix: in
  bench mode each point starts from the operating point with a small
  offset on OUTP and runs 1.6 us (settling judged on V_CTRL's means over
  1.0-1.3 and 1.3-1.6 us, f over 30 periods from 0.6 us), and the two
  points 30 mV either side of VSEL0, which the bench's figures do not use,
  are left to `make score`: about 35 s a point, 6-7 min a corner.

- **benches/ldo_load.spice still included the core's SPICE level** after
  the core became a drawn cell: signoff dropped the deck's copy of
  tupclk_core, so the extraction was simulated, but the ring level came
  along unused (seen in vref_t's deck of the first run with the drawn core).
  Fix: the include is gone; figures unchanged in the next run.
- **The score bench's bench mode counted before its settled window** (mended
  since): the 30-period frequency count
  starts at 0.6 us from the operating point, while settling is judged on
  V_CTRL's means over 1.0-1.3 and 1.3-1.6 us, so the count begins before
  the window that shows the point settled (the clk bench's record says f is
  within 0.01 % of final 0.2 us from the operating point at tt; not shown
  at the other corners). A point below about 30 MHz would not fit 30
  periods before 1.6 us and fails the bench (no figure is printed). Fix:
  20 periods from 1.0 us, inside the settled window (they end by 1.47 us at
  43 MHz); V_ref through 0.1 Ohm, not 10 (2 mV low at the core's 0.2 mA).
  Score figures in CI's run after the fix: tt -0.0049/-0.0389, ss_cold
  +0.0193/-0.0262, ff_hot -0.0100/-0.0458 mV/K, within 0.001 of before.

### The score row on the extraction (missed at ff_hot)

The drawn ring's wire (20-25 fF a node, no temperature term) takes the
place of part of the node capacitor, whose temperature term the co-design
uses (R13): the ring's need over 27..85 C moves about +0.03 mV/K and over
-40..27 C about +0.02 (tt: need -0.444/-0.376 against -0.464/-0.409 on the
schematic's table above), and the cell's slope does not follow. Bench score
on the extraction: -0.005/-0.039 mV/K (tt), +0.020/-0.026 (ss_cold),
-0.010/-0.046 (ff_hot, missed against +-0.04). The drift rows hold (trim,
extracted, CI's run): -1.55/+0.23 % (tt), -1.26/+0.06 % (ss_cold),
-1.62/+0.30 % (ff_hot), inside the +-2 % aim; drift_mc -2.15/+1.56 %.

Attempt 1 (made): re-centre f with the node capacitor's width (W 33),
which keeps the frequency but not the capacitor's share; the score above is
its result. Levers weighed and not taken: M218 at three units moves the
cell's slope by about +0.03 mV/K (n kT/q ln 4/3), twice the uniform shift
needed, and would put ss_cold's cold span past +0.04; a shorter R201 unit
lowers R201's temperature coefficient, but the step from 0.69/3 to 0.69/1
moved the cell only +0.005/+0.009 mV/K. Still to try: less wire on the ring
nodes (the remaining 11-16 fF of route), or a larger capacitor with a
faster stage. The row stays in signoff/pending with these figures.

Attempt 2 (made, not built): the node capacitor's width alone, on copies
of the drawn core (schematic and layout alike, re-extracted; score bench,
then clk). W 38: the ring's need moves less negative (tt: need
-0.409/-0.340 against -0.444/-0.376 mV/K at W 33, V_CTRL at 50 MHz 0.765
against 0.751 V) and the cell's slope at the higher code follows only part
of it: tt -0.007/-0.049 mV/K, worse. W 29: tt -0.004/-0.032 mV/K, better
by 0.007 on the hot span (V_CTRL at 50 MHz 0.739 V), but the ring at code
32 runs at 54.56 MHz at tt (clk), past f_typ's 52.5 MHz; at ff_hot one
point of the score bench's search gave fewer than 20 periods in its window
and the run stopped with no figure. The width that keeps f_typ (near 33;
about 2.5 % of f a micrometre) seemed to leave about 0.002 mV/K a
micrometre (tt's hot span), short of the 0.006 that ff_hot needs; attempt
3 shows ff_hot moving faster than tt (0.009 mV/K for 2 um).
Left: less wire on the ring nodes, or a larger capacitor with a faster
stage (a change of the ring's currents).

Attempt 3 (made on a copy, not built): W 31, between the two. Score bench
on the re-extracted copy: -0.004/-0.035 mV/K (tt), +0.020/-0.025
(ss_cold), -0.008/-0.037 (ff_hot): the row is met at every corner. The
cost: the ring at code 32 runs at 51.90 MHz at tt (clk), 0.6 MHz (1.2 %)
inside f_typ's 52.5 MHz against the plan's +-2 % extraction budget, and
ff_hot trims near code 3 (the score bench's continuous code 3.3, against
10 at W 33), so code 0 would reach only about 5 % below 50 MHz there
(estimated from the 4.9 % shift in f; tstep not run). Not built in this
round: it moves every frequency row, the trim codes, the model's constants
and the datasheet's sweeps, so it needs the whole sign-off, the sweeps
again and a look at those two margins first. The row stays in
signoff/pending; W 31 is the candidate for the next change.

## Converter and test mux (xschem/tupclk_d2s.sch, tupclk_tmux.sch)

- **d2s duty 47.0% at ff/85/1.98:** a plain five-transistor load left the
  internal node at 0-1.29 V, since the off input device still conducts with
  its gate at 0.9 V. Fix: a symmetric mirrored load: 49.4-50.4% over
  corners and crossings (outmux_d2s).
- **Make delay 40 ns** with 150 kOhm and the inverter at VDD/2, under the
  50 ns minimum. Fix: 240 kOhm and a skewed long-channel inverter: 60-93 ns
  over process, temperature and supply.
- **The tester pad dumps its charge into the observed node.** The 22 pF on
  ATEST holds its last level (the meter's time constant is 2.2 ms) and moves
  V_COMP by 265-287 mV when the observe switch closes (outmux_r9, schematic,
  three corners), over 1 us to recover. Fix in the tester sequence: in mode
  00 the source pre-charges the pad near V_COMP and is taken off before
  mode 10 (tmode). A fix inside the IP (a buffer pre-charging ATEST
  during the make delay) is not built.
- **The pad was pre-charged to 0.90 V,** the datasheet's old nominal
  V_COMP, while mode 10 reads 0.71-0.80 V over the corners (0.751 V at tt,
  tmode), so the pad started up to 0.19 V away from the node it observes.
  Fix: 0.75 V in the datasheet's sequence and in tmode. After the change,
  tmode at tt gives an observe error of -0.040/-0.019 mV and a force error
  of -0.054 % (-0.056 % before).
- **tmode's mode-10 reading at ss_cold** moved 0.056 mV per 100 ns at the end
  of a 1.8 us dwell (pre-charge 15 mV off, about 13 kOhm x 22 pF). Fix: the
  dwell in mode 10 is 2.8 us; a reading that has not settled voids the run.
- **Duty 54.6 % at ff_hot** (clk, ff_hot, schematic), from the converter:
  at ff/85 C/1.98 V the ring's 0.42 V crossing and the nfet_01v8 diodes
  (0.80 V) left the input pair 0.14 V and in triode, so OA's gain was about
  7, and OA balances at VDD - Vsg(M7) = 1.43 V rather than at the
  inverter's 0.99 V: OUT switched 80 mV off the crossing. The block deck
  with 0.9 V square edges (outmux_d2s) had hidden it; benches/blk/
  d2s_ring.sp drives the converter with the ring's own waveforms at each
  corner and reproduces the IP within 0.1 %. Fix: nfet_01v8_lvt diodes and
  copies, a mirror-image second output OA2, and a second stage comparing OA
  with OA2: 50.2-50.4 % at the three corners (clk), +27 uA at ff_hot.
- **Failed tries on the way** (d2s_ring, three corners): lower-Vt or wider
  diodes alone, 53.0 % at ff; longer mirrors, ss fell to 48.3 % (the X
  pole); a one-sided second stage against a fixed sink, or a push-pull
  second stage, 55-58 % (the slow mirror edge and the slow sink edge added
  on the same OUT edge). Only the mirror-image pair was symmetric at every
  corner.
- **tmode's windows were too short for the corner work's core:** at
  ss_cold V_ref still moved 0.15 mV a 100 ns at 0.4 us (the larger
  replica's load) and 15 periods at 43 MHz did not fit 0.95-1.3 us; at
  ss_cold and ff_hot V_CTRL moved 0.107 mV in force mode before the
  window. Fix: each mode longer (01 to 0.8 us, 00 to 1.8 us, 10 to
  4.8 us, 11 to 6.0 us) with the windows moved with them.

## Benches

- **ldo_psrr ran on a stand-in load** (kit resistors and a MIM cap) after
  ldo_ac had moved to the IP's own load; the bench table asks for the real
  load in both. Fix: both include benches/ldo_load.spice (core, test mux and
  converter at the deck's trim code).
- **refstart printed its ratio whether or not the currents had settled**
  (it printed the settling but did not judge it). Fix: a change of 0.1% or
  more over the last 1 us voids the run.
- **tmode printed one obs_err_mv instead of two at ss_cold** when the mode-10
  reading had not settled, and signoff judged the row on the value it had.
  Fix: an unsettled reading or frequency now prints an ngspice error, which
  voids the run.
- **cnt read no code:** DONE rises about 101 TCLK cycles after START, and
  START at 1.5 us put it past the 10.5 us run. Fix: START at 0.6 us, 11.3 us
  run; the post fails when DONE never rises.
- **The trim and tstep commands got only one cell's netlist** from
  $SIGNOFF_NETLIST (the bench's `cell`). Fix: `cell` lists every leaf.
- **ipsweep looked for the fixture beside the calling script** (Tcl's
  `info script` inside a proc). Fix: the folder is taken when the library is
  sourced.
- **`make blk VDD=1.62` without TEMP ran at 1.62 C:** kit_header.tcl's
  arguments are positional. Fix: the Makefile passes `-` for a default.
  Block runs made that way were re-run with the temperature given or are not
  cited.
- **itail never saw ngspice's errors.** Its log check used `\b`, a
  backspace in a Tcl regular expression, so an `Error:` line passed (the
  same fault as in benches/lib/ngpipe.tcl), and the deck's V_SD print read a
  vector it had not saved. Fix: `\y`, and stage 1's tail node is saved
  (signoff sim itail, tt, extracted core: no error, ratio_dev_pct
  -1.8984/+0.8981 %, the figures of CI's last run).
- **Post scripts took minutes** on 15 us records (a mean per period by a
  full pass each, the whole file re-read per column). Fix: one running
  integral, one read per file.

- **A frequency point cost 3.9 min** (3 us of the whole IP at 20 ps steps,
  sparse solver): 1.5 ms per time point for 170 devices. Fix: 100 ps
  steps and KLU (frequency within 0.01% of a 20 ps run), settling judged on
  per-period means, 0.55 us per point from the operating point (settled to
  0.01% after about 0.2 us at tt).
- **Settling on the raw waveform** failed on V_CTRL's 1 mV ripple at the
  clock. Fix: settling is judged on each period's mean (meas::cycle_means).

- **`signoff sim --corner ss_cold` ran the trim bench's 20 mismatch
  samples at ss_cold too** (the option puts the corner in place of every
  row's, drift_mc's included): 21 runs where one was meant. Fix: corner
  runs of the trim bench take `--samples 0`; the samples run at tt.
- **itail's ratio_rep kept the one-unit replica's factor 6** after the
  replica went to the ring's scale, and printed 0.16 for a ratio near 1.
  Fix: the ring tail's mean over the replica tail's, with no factor
  (ratio_rep is printed for the record, not judged).
- **The crossing stack figures in the dcell's header came from the first
  replica;** re-run on the built one (core_cross_vsel at ss_cold 1.62 V,
  tt 1.8 V, ff_hot 1.62 V): tail V_SD at the crossing 120/103 mV (ss/-40,
  V_ref 1.30/1.27 V), 266/239 (tt), 407/376 (ff/85).

## Datasheet sweeps (scripts/ds_plots.tcl, scripts/jitter.tcl)

- **ImageMagick refused `-draw @file`:** its policy blocks `@*` paths. Fix:
  the plots render with `magick mvg:FILE`.
- **Curves came out with a chord across them:** `stroke-linejoin round`
  makes ImageMagick 7.1.1-43 close a polyline from its last point to its
  first. Fix: the default joins.
- **The start-up plot stopped at 10 us:** benches/startup.sp was shortened
  while the datasheet used it. Fix: the datasheet has its own deck,
  benches/ds/startup.sp (the same circuit, 15 us at 100 ps).
- **res_high_po is not noiseless here.** The kit notes said
  its models set isnoisy=0; with this machine's ngspice 45 and kit the
  head and body are plain r models, and .noise gives 4kTR (ratio 0.999,
  benches/ds/res_noise.sp). Fix: scripts/jitter.tcl checks the kit on every
  run and adds 4kTR by hand only where .noise has none, so nothing is
  counted twice. The kit notes have since been corrected.
- **The first kit check compared the divider with kTR x R** instead of
  4kT R/2 and stopped the run (ratio 1.41). Fix: the right formula.
- **Opening the ring at one stage inflated the bias path's noise:** the two
  stages after the opening amplify it into the bias nets through their
  gate-drain capacitance (5.6 ps from the ring's devices). Fix: the bias
  path's run holds every stage at its crossing (0.18 ps).
- **Stage flicker would have counted as jitter:** slow differential noise
  moves the duty, not the period. Fix: the stage noise is weighted by
  4 sin^2(pi f T0 / 2).

- **Six bugs in the datasheet scripts, found by their tcltest cases**
  (tests/ds.test, synthetic inputs): the axis ticks divided whole-number
  ends as integers (0 5 failed, 0 15 got the wrong step; equal ends divided
  by zero); the start-up times were taken at the first good period's middle,
  not its start (1.833 and 2.500 us became 1.823 and 2.490 us on the stored
  run); the trim summary named codes 0 and 63 even where those points had
  failed; the raw-file reader accepted a garbled number, complex data, a
  short file and points out of order; the noise integral returned 0 for a
  spectrum of fewer than two points and took a misspelt filter name for
  sinc^2; the noise sources' block split knew only m and r devices, so the
  reference's well diodes counted under the bench. Fixes in the procs; the
  plots were redrawn from the stored results (`tclsh scripts/ds_plots.tcl
  -redraw`), the jitter figures do not move.
- **meas::read_wrdata could return an old waveform:** it kept the last file
  read, keyed by name, size and modification time in whole seconds, and a
  session that rewrites its point file within a second at the same size
  (ngspice's fixed-width lines) would get the old one back (found in a
  review of the tests; no run shows it, since a point takes seconds). Fix:
  the key holds the file's last 256 bytes too; tests/meas.test read-5
  rewrites a file with its old time stamp and fails on the old code.

## Supply ripple (benches/ripple.tcl)

A buck converter on the SoC leaves ripple near 1 MHz on VDD, so the ripple
bench puts a sine of 20 mV pp in series with the supply, behind the
fixture's 0.5 Ohm. It first trims the IP at 27 C and 1.8 V with the trim
bench's search, then runs the trimmed code at the corner's supply and
temperature from its operating point. The sine starts at 0.9 us, after
V_CTRL's and V_ref's per-period means have held within 0.1 mV for 0.21 us
(0.6 us with the one-stage regulator, Regulator), and the settled frequency
is read over the 0.25 us before it. Every period of the three whole cycles
that follow is compared with that frequency.

With the one-stage regulator (`signoff sim` at each corner):

| corner | code | settled f (MHz) | lowest/highest period (%) | V_ref swing (mV pp) | CPU s |
|---|---|---|---|---|---|
| tt | 34 | 50.121 | -0.64/+0.64 | 13.3 | 146 |
| ss_cold | 49 | 49.495 | -1.12/+1.07 | 16.8 | 160 |
| ff_hot | 16 | 49.129 | -0.43/+0.43 | 10.6 | 179 |

These come from `signoff sim` of the ripple bench at each corner on the
extracted core, two runs at once. The LDO passes 53-84 % of the ripple to
V_ref, as the psrr stretch row says (1.5-5.5 dB at 1 MHz), and the ring
follows V_ref. The static figure (0.33 %/V at tt) would predict 0.007 % for
20 mV, under a hundredth of what the ripple does, so a slow supply sweep
says nothing about this case. The row was missed at tt and ss_cold and
waited for more LDO rejection at 1 MHz. With the two-stage regulator
(Regulator, attempt 3) CI's run of commit 034515c gives -0.08/+0.10 %
(tt, code 34), -0.19/+0.19 % (ss_cold, code 49) and -0.06/+0.08 % (ff_hot,
code 17), inside the +-0.2 % aim. With the nulling servo (commit 36103ac)
they are -0.09/+0.11, -0.18/+0.23 and -0.06/+0.08 %. At ss_cold a fit of
a 1 MHz sine and a trend to every period gives 0.117 % with and without
the servo and leaves 0.037 % rms of period-to-period scatter in both
(`signoff sim` of ripple at ss_cold on both netlists); the +0.23 % is one
period of that scatter on the sine's crest, so the aim is missed there by
the scatter (pending, ripple_aim).

The sweep over the ripple's frequency (`make ripple-sweep`, tt, code 34,
two sessions, 15.6 minutes and 30.8 CPU minutes), with the one-stage
regulator, put the worst case near 1 MHz. With the two-stage regulator it
stays within -0.22/+0.19 %, worst at 2 MHz (doc/ds_ripple.txt, 35.6 CPU
minutes; datasheet). From 0.1 to 1 MHz the deviation grows with V_ref's swing
(-0.10/+0.10 % with 1.4 mV pp at 0.1 MHz). Above it V_ref still swings
13-16 mV pp, while the deviation falls to about +-0.2 % at 5 and 10 MHz
(the sweep does not separate the paths by which V_ref reaches the ring).
The 1 MHz
point repeats the bench's figures to the last digit. The LDO change has to
be judged over this whole range, not at 1 MHz alone.

## CI (.ci/run)

- **CI failed on the first PASS verdict.** The drawn core's sign-off ended
  `SIGNOFF PASS tupclk_core: 6 passed; ...`, with a colon after the name,
  and the script looked for the name followed by a space (as the OPEN line
  has it), found no verdict and exited 1 after a run in which every test
  passed (first clean-clone run with the drawn core). Fix: the name may be
  followed by a colon or a space.
- **CI took 58.0 minutes with the drawn core** (32-36 before; 65.5 in a
  first run with other jobs beside it): about 420 minutes of CPU (trim 129,
  startup 105, tstep 68, cnt 35, vref_t 31, score 18, tmode 15); a whole-IP
  point 20.9 s against 11.2 s. Alone on an idle
  machine the extracted core's deck costs 74 s against its schematic's
  62 s (core bench's deck, 4 us), and without its 2107 capacitors 74 s
  too, so the resistors kept one by one and the extra nodes take the 20 %;
  the rest comes from eight runs sharing the machine. Open
  (signoff/pending, ci_time).

- **CI failed on an OPEN sign-off.** The script's `case` compared the whole
  verdict line ("SIGNOFF OPEN tupclk (not signed off): ...") with the bare
  words "SIGNOFF OPEN", matched nothing and exited 1 after a run that had
  passed every test. Fix: the patterns end in a space and `*`, so PASS and
  OPEN lines match and PARTIAL, FAIL, ERROR or no verdict still fail. Seen by
  running .ci/run on a clean clone with CI=true, an empty HOME and no input,
  then reading its exit code.
- **Cutting CI's time (this round).** Measured per run in the last CI:
  startup 115 CPU-minutes (nine 15 us runs), trim 101 (23 sessions of 16
  points), tstep 52, vref_t 38 (three 10 us whole-IP runs from a ramp at
  1 ns tmax), cnt 35, score 22, tmode 15, itail 11. Changes, each with the
  figure it leaves: (1) the trim bench's search brackets 50 MHz from a
  predicted code (benches/lib/trimsearch.tcl, tcltest against the SAR on 81
  curves) and reuses its own 27 C, 1.8 V run of the trimmed code: 11 points
  against 16, the same code and figures (trim, tt: code 34, drift
  -1.5508/+0.2277 %). (2) vref_t starts each temperature from its
  operating point with the ring kicked, 4 us a temperature (windows 2-3
  and 3-4 us): the same figures (tt: -0.256/+0.090 mV against
  -0.257/+0.09). (3) startup simulates 10 us, not 15 (its final window is
  the last 3 us and its settling check still voids a run that has not
  settled), at 200 ps: at tt 0.0058 % at code 32 and 0.0254 % worst at
  codes 0 and 63, against 0.014 and 0.0209 % before (15 us, 100 ps); in
  CI's run the per-period errors scatter more at 200 ps (0.058 % worst at
  ss_cold, 0.097 % at ss_cold code 63, against 0.021 and 0.029 % at 100 ps:
  a period's ends fall on a coarser grid), still far inside +-2 %. (4) cnt and tmode at 200 ps largest step, as the sweep
  benches (cnt, tt: -0.17 count against -0.18); the step alone saved only
  about 15 % of cnt's time, since the ring's edges set the step. Result:
  .ci/run on clean clones took 29.4 and 32.2 minutes with nothing else on
  the machine, 34.3 and 38.0 with other work beside it, all with the same
  figures (about 270 CPU-minutes, the model, logic and flow benches and
  two more faults included), against 58.0: at the edge of the 30-minute
  aim (signoff/pending, ci_time).

- **Cutting CI's time (second round).** Each lever was measured on one
  bench at one corner (`signoff sim`, or the same deck at the old setting
  run beside it), on this 8-core machine with two to five other runs
  beside it; CPU is the run's user time. Every run is on the benches'
  netlist (the core's reduced extraction, the other leaves schematic).
  What paid:
  (1) trtol 15 in place of ngspice's default 7 in the whole-IP sweep
  points (benches/lib/ipsweep.tcl) and in vref_t. A point is held at
  the 200 ps step for most of its length, and the looser truncation
  tolerance saves steps and rejected steps at the ring's edges (tt, code
  32: 3008 steps and 10913 iterations against 3498 and 12570). The
  convergence check (`make conv`, now on the reduced extraction that the
  benches simulate) reads -0.022 % at tt and -0.017 % at ss_cold against
  reltol 1e-5 at 50 ps, against -0.022 and -0.020 % at trtol 7.
  (2) startup simulates 8 us, not 10. Its final window stays the last 3 us
  (5-8 us), the settling check is unchanged, and V_CTRL settles at
  2.52 us (tt) and 3.54 us (ss_cold), so the window starts settled. Cut
  from the 10 us record at tt, code 32, the 8 us record gives the same
  final (49.4808 MHz) and the same worst period (0.0058 %).
  (3) The two configurations' `signoff run`s run at once (Makefile,
  `signoff`) and tstep and cnt are listed first in signoff/tupclk.toml, so
  the core's short sign-off and the longest runs no longer leave cores
  idle at the end. signoff starts its runs in the order of the rows, not
  of the benches, so the order in the file changed nothing (clk and trim
  ran first in both clean-clone runs); with both at once up to sixteen
  sessions shared eight cores ("CI after this round", below).

  | bench, corner | figures, old setting | figures, new setting | CPU s, old | CPU s, new |
  |---|---|---|---|---|
  | one point, tt, code 32 | 49.4761 MHz | 49.4759 MHz | 15.4 | 11.3 |
  | trim, tt | code 34, err 0.2345 %, drift -1.5508/+0.2277 %, duty 49.972-50.291 % | code 34, err 0.2362 %, drift -1.5560/+0.2247 %, duty 49.962-50.340 % | 173.6 | 138.1 |
  | trim, ss_cold | code 49, +0.03 %, drift -1.26/+0.06 % (CI) | code 49, err 0.0269 %, drift -1.2547/+0.0674 %, duty 49.867-50.354 % | - | 136.1 |
  | trim, ff_hot | code 16, -0.21 %, drift -1.62/+0.30 % (CI) | code 16, err -0.2121 %, drift -1.6263/+0.3017 %, duty 50.043-50.413 % | - | 128.4 |
  | tstep, tt | steps 0.6113-0.6764 %, up 20.260 %, down 19.785 % | steps 0.6108-0.6811 %, up 20.261 %, down 19.785 % | 872.4 | 716.4 |
  | tstep, ff_hot | steps 0.597-0.683 % over the corners, up 33.5 %, down 9.99 % (CI) | steps 0.5926-0.6568 %, up 33.543 %, down 9.992 % | - | 743.2 |
  | model, tt | -0.113..+0.031 %, long gate -0.144..+0.930 (CI) | -0.1136..+0.0312 %, long gate -0.144..+0.930 | - | 132.4 |
  | vref_t, tt | -0.256/+0.090 mV | -0.257/+0.089 mV | 293.1 | 190.2 |
  | vref_t, ss_cold | within -0.26/+0.20 mV over the corners (CI) | -0.238/+0.142 mV | - | 156.3 |
  | startup, tt | 10 us: worst 0.0058 % (code 32, final 49.4808 MHz), 0.0254 % (codes 0, 63) | 8 us: worst 0.0058 % (code 32, final 49.4808 MHz), 0.0235 % (code 0), 0.0254 % (code 63) | 239.5 (code 32) | 184 a run (552.5, three runs) |
  | startup, ss_cold | worst 0.058 % (code 32), 0.097 % (code 63) (CI) | worst 0.0583 % (code 32), 0.0329 % (code 0), 0.0974 % (code 63) | - | 494.0 (three runs) |
  | score, tt (setting unchanged) | -0.005/-0.039 mV/K (CI) | -0.0049/-0.0389 mV/K | - | 321.5 |

  In tstep at tt every one of the 64 frequencies moves by at most 0.009 %
  and every step by at most 0.011 points; at ff_hot the smallest step reads
  0.5926 % against CI's 0.597 % over the corners. The duty's per-period extremes
  widen by up to 0.07 points (50.413 % at ff_hot against CI's 50.34 %
  over the corners, since a period's edges fall less exactly), far inside
  45-55 %.

  What did not pay, each measured: (a) merging R201's parallel units in
  the reduced extraction (443 resistors to 215, 665 devices to 437) gave
  the core bench's deck the same frequency to 11 digits (49.964441972 MHz,
  V_CTRL 0.7511797 V) and the same time (56.4 against 55.2 s), since the
  kit's resistors are linear elements and a point's time is in the
  transistors. Not built, as it would also reshuffle drift_mc's mismatch
  draws. Merging series chains was not tried, because each of the ladder's
  70 two-resistor nodes carries coupling capacitance to its neighbours.
  Note that the kit's res_high_po_0p69 passes `mult` but not `m` to the
  scalable model, which is why m=k read R201 high in the first reduction;
  the scalable sky130_fd_pr__res_high_po with w=0.69 takes m=k and 1/k
  exactly (a unit, three in parallel and three in series at -40, 27 and
  85 C). (b) Stopping a point at 0.30 us where V_CTRL has settled moved
  code 32 at tt by -0.021 % (49.4655 MHz). One 1.2 us run gives
  49.4655, 49.4761, 49.4804 and 49.4809 MHz over 0.05-0.30, 0.20-0.45,
  0.45-0.70 and 0.90-1.15 us, so the 0.45 us point itself reads 0.010 %
  below its settled frequency, inside the 0.05 % aim beside the step's
  0.022 %. (c) Stepping the codes inside one transient is slower than
  starting each from its operating point: 0.30 us after a one-code step
  V_CTRL has not settled and code 1 reads 40.2443 against 40.3772 MHz.
  (d) trtol 15 in startup widens the per-period error at tt, code 32 from
  0.0058 to 0.1003 %; in cnt it saves nothing (445.8 against 434.7 s,
  -0.170 count both); in tmode it saves 7 % (146.4 against 156.8 s) and
  moves the readings (observe -0.0428/-0.0172 against -0.0402/-0.0187 mV,
  force -0.0600 against -0.0557 %). All three keep the default. trtol 25 in the points
  saves more (trim at tt 124.6 s) but widens the duty to 50.403 %.
  (e) The trim search already takes two or three points of a session's
  eleven, and two is its least. (f) cnt's DONE rises at 10.652 us, so
  its 11.3 us run could end at about 10.8 us for 4 % of its time (not
  changed).

  Scaling CI's run times by these ratios gives about 222 CPU-minutes, against 261,
  (trim 58, tstep 44, startup 37, cnt 28, score 18, vref_t 10, tmode 10,
  model 8, itail 9) and a tstep corner of about 15 minutes in CI: short of
  the plan's 150 CPU-minutes and 12-minute run (signoff/pending, ci_time).
- **Start-up back at 10 us.** The 8 us record of the cut above assumed
  V_CTRL settled by 2.5-3.5 us. Behind the two-stage regulator's VBG
  filter it settles at 6.2-6.3 us at ss_cold (startup, signoff sim,
  10 us record), and the final window's settling check (the last 3 us)
  then needs a record of at least 9.3 us. Fix: 10 us again, the cut given
  back (about 9 CPU-minutes over the nine runs).
- **The command benches' sessions let ngspice errors through.**
  benches/lib/ngpipe.tcl looked for `(error|fatal)\b`, and in Tcl's
  regular expressions `\b` is a backspace, so an `Error:` line never
  voided a run (found when `make conv` ran on a netlist without the core:
  ngspice reported no circuit and the session carried on until its
  waveform file was missing). Fix: `\y`, the word boundary, and
  tests/ngpipe.test. The trim, tstep, model and score benches at tt print
  no error line and pass as before. benches/itail.tcl has the same
  pattern, and with `\y` its run fails on an error in its V_SD print
  (the vector it reads is not saved); both are mended (Benches, "itail
  never saw ngspice's errors").
- **`make conv` no longer ran.** benches/blk/conv.tcl built its netlist
  from the xschem leaves only, which lack tupclk_core since the core was
  drawn. Fix: it includes the reduced extraction that the benches
  simulate, and it checks trtol 15 against 7.

- **tstep in two sessions.** A tstep corner was the longest run (about
  12 minutes alone, 18 in CI). Its codes 32-63 now run in a second
  session, a child process with a folder of its own, beside codes 0-31:
  `signoff sim` of tstep at tt took 6.1 minutes of wall and 11.7 of CPU,
  with the same figures (steps 0.6108-0.6811 %, up 20.261 %, down
  19.785 %). In CI's run it was 11.7 minutes with sixteen sessions on
  eight cores.
- **Device bypass does not pay.** `.options bypass=1` saves about 11 % of
  a point (tt, code 32, 0.45 us: 9.2 against 10.4 s) but moves its
  frequency by -0.21 % (49.3705 against 49.4759 MHz), four times the
  convergence record's 0.05 %. Not taken.
- **A point costs more with the two-stage LDO.** The same 0.45 us point at
  tt takes 12.9 against 10.5 s (load 8.1 against 6.6 s) with 46 more
  equations; runs of the same deck on an idle machine scatter by about
  15 %, so the figure is rough. Replacing the filter's res_xhigh_po, whose
  body is a voltage-dependent expression, by a res_high_po of the same
  value took 11.8 s, for timing only.
- **CI after this round.** `.ci/run` on a clean clone of commit 034515c
  took 34.6 minutes on an idle 8-core machine (253 CPU-minutes of ngspice,
  README's cost table), every row as in README's results (commit 6d67851,
  a docs change later, 35.2 minutes and the same figures); restricted to
  two cores, commit 4a8bdd5 (before the two-stage LDO, start-up at 8 us)
  took 107.9 minutes, the same verdicts. Against the plan's 20 and 90
  minutes both miss (signoff/pending, ci_time): the ripple bench, the
  start-up bench's 10 us and the two-stage LDO added about as much as the
  cuts saved.

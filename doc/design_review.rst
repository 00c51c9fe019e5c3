tupclk design review
====================

Every finding of the plan's design reviews, each with its failing case,
severity, the fix (or the reason there is none), the test or run that covers
it, its result and its status. Every figure names its run: bench or block
deck, corner, netlist. The netlists here are schematic (xschem leaves with
estimated wire loads) unless a figure says extracted: the core was drawn
after these rounds (layout/), and the section "After the drawing" gives
the findings whose figures moved on its extraction. "Block run" means ``make blk
DECK=...`` or a script under benches/blk, outside sign-off; "signoff sim"
means ``signoff sim signoff/tupclk.toml BENCH --corner C``; "signoff run"
the whole sign-off.

Severity: *locked* (a locked row of the specification fails), *project* (a
row of the project's own or a budget line fails), *margin* (a row holds with
too little margin, or a record is missing).

Rounds: the first review (R1-R12) read the plan before any circuit; the
second (R13-R18) read the revised ring law after the first corner runs; the
review cases S1-S3 came from a review of the first whole circuit; the third
round (R19 on) read the corner plan (doc/corner_plan.rst) before any of it
was built. The fourth round (R28 on) read the
regulator plan ("Regulator plan: two-stage error amplifier and VBG filter")
before its schematic was drawn, and the fifth (R33 on) its revision, a servo
for CC1's nulling pair.

.. contents::
   :local:

First round
-----------

R1 Trim switches gated from VDD
  Failing case: R201's nodes at 0.8-1.3 V; an nfet_01v8 switch with its gate
  at 1.62 V is off at ss/-40, and a VDD-gated switch's Ron moves about 2x
  over 1.62-1.98 V, putting VDD into f. Severity: locked (drift).
  Fix: switched segments only at R201's V_ref end (nodes >= 1.1 V),
  pfet_01v8_lvt switches with wells at V_ref, gates driven 0/V_ref by
  inverters supplied from V_ref. Test: benches/blk/ipsweep_r1r7.tcl (whole
  IP): f at codes 0, 32, 63 against VDD at ss_cold and ff_hot.
  Result (first circuit): largest change from 1.8 V -0.017 % (ss_cold, code
  63), -0.024 % (ff_hot). Status: closed for the first ladder; the
  geometric ladder of the corner work is re-checked under R19-R21.

R2 LDO with no dropout margin at ss/-40/1.62
  Failing case: 1.62 - 1.30 V equals the planned dropout; with V_ref high
  and the largest load the LDO drops out (-4 to -6 % of f). Severity: locked
  (drift, pm_ldo). Fix: dropout <= 0.22 V at ss/-40/1.62 with the largest
  load; PM at that VSD. Test: benches/blk/refldo_r2.sp at ss_cold, tt,
  ff_hot, 0.49-0.61 mA; ldo_ac at 1.62 V (``signoff sim ... ldo_ac --at
  vdd=1.62``). Result: dropout 0.119 V (ss_cold), 0.132 V (tt), 0.157 V
  (ff_hot); PM at 1.62 V 97.1/95.7/98.6 deg (tt, codes 32/0/63), 86.4/84.6/
  88.3 deg (ff_hot), 105.2/107.5/102.1 deg (ss_cold). Status: closed for
  the schematic; the +2 % V_ref case is not run.

R3 V_ref's slope and process accuracy unbudgeted
  Failing case: a VBG whose slope rests on uCox*R moves +-20 mV from 27 to
  -40 C between resistor corners (+-2-3 % of f). Severity: locked (drift).
  Fix: VBG's slope set by ratios. Test: benches/blk/refldo_r3.sp at three
  corners. Result (first circuit): corners agree within +-1.2 mV (-40 C)
  and +-1.7 mV (85 C), but bowed: ends 3-9.5 mV above 27 C. Status: spread
  closed; the bow is a project row of the corner work (vref_t, see R3b
  below).

R4 Frequency law without the load threshold; wrong compensation sign
  Failing case: the plan's f ~ I_CO/(C V_COMP) left the load's threshold
  out, so the compensation's sign was wrong. Severity: locked (drift).
  Fix: measure f = g(V_CTRL, T) in force mode and set the V_COMP slope from
  it. Test: benches/blk/core_g.sp. Result (first circuit): targets -0.170
  (tt), -0.067 (ss), -0.409 (ff) mV/K against the cell's -0.151, -0.177,
  -0.103. Status: superseded by R18 and the core score (below).

R5 The ring's worst stack is the crossing
  Failing case: at each edge both pair devices sit near V_CTRL/2; at ss/-40
  the tail is left about 20 mV. Severity: locked (drift, startup).
  Fix: weak-inversion pair, crossing stack checked. Test:
  benches/blk/core_cross.sp, VDD 1.62, code 32. Result (first circuit):
  tail V_SD at the crossing 368 mV (ss/-40, V_ref 1.27 V), 429 mV (ff/85).
  Status: closed for the first circuit; re-checked for the narrower pair of
  the corner work (see R5b).

R6 Trim reach and step uniformity
  Failing case: MIM load caps spread the corners beyond the trim span; a
  ladder linear in R has a step ratio F^(1/n). Severity: locked (trim,
  trim_step, trim_down). Fix: MOS load caps, spread budget, R(code) shaped.
  Test: tstep at every corner; benches/blk/core_codes.sp. Result (first
  circuit): steps 0.42-0.73 % with one negative step at ff_hot; ff_hot code
  0 still 6.5 % above 50 MHz. Status: open in the first circuit; the corner
  work's ladder and core are judged by the same rows (R15).

R7 The supply share leaves out direct VDD paths
  Failing case: replica amplifier on VDD and VBG's line sensitivity put
  0.5-2 % of f on VDD. Severity: locked (drift). Fix: replica amplifier on
  V_ref, VBG line <= 3 mV/V. Test: benches/blk/ipsweep_r1r7.tcl at code 32;
  benches/blk/bmref_line.sp. Result (first circuit): f against 1.8 V
  -0.014/+0.004 % (ss_cold), -0.024/+0.018 % (ff_hot); VBG line 1.8 mV/V
  (tt), 2.2 (ss_cold), 1.6 (ff_hot). Status: closed for the schematic.

R8 The temperature share omits the code-dependent compensation
  Failing case: trim moves I_CO by +-15-25 % and M218's slope with it, about
  +-1.3 % of f at the range's ends. Severity: locked (drift).
  Fix: keep the corners near the middle codes; drift at the trimmed code.
  Test: drift at codes 0, 32, 63 at -40 and 85 C at every corner. Result:
  not run. Status: open; the drift row is judged at each corner's trimmed
  code in the trim bench.

R9 Test-mode changes pass through forbidden modes
  Failing case: pin skew closes an in-between mode's switch. Severity:
  locked (observe, force). Fix: break-before-make decoder with a >= 50 ns
  make delay; tester sequence fixed. Test: benches/blk/outmux_r9.sp, all 12
  changes, skew 0 and 20 ns, three corners; tmode. Result: no forbidden
  switch closed (make delay 60-93 ns); closing an observe switch dumps the
  pad's charge (V_COMP moves 265-287 mV entering 10 with the pad at 1.3 V).
  Status: switching closed; the pad charge is handled in the tester
  sequence (pre-charge in mode 00, tmode); no fix inside the IP.

R10 The test-mux TGs have a dead zone near V_COMP
  Failing case: VDD-gated TGs at 0.85-0.95 V near cut-off at ss/-40/1.62.
  Severity: locked (observe, force). Fix: lvt devices, PMOS wells at V_ref.
  Test: benches/blk/outmux_ron.sp. Result: worst Ron 13.3 kOhm
  (ss/-40/1.62) against 50 kOhm; observe error -0.11 to -0.02 mV (tmode).
  Status: closed for the schematic.

R11 A stopped CLK_OUT hangs DONE or leaves a stale count
  Failing case: the gate crossing and DONE need CLK_OUT edges. Severity:
  locked (count16; the tester). Fix: START clears asynchronously; DONE
  from the TCLK side. Test: tb/tupclk_counter_r11_tb.sv (Icarus,
  tests/counter.test); the counter's self-checking bench around the
  real-number model and its reset test (tb/tupclk_counter_tb.sv,
  tb/tupclk_counter_reset_tb.sv; bench logic, row logic_bench). Result:
  held low and high read 0 with DONE on time, 1 MHz reads 2, 200 MHz
  saturates at 16383, no unknown output (R11 bench); 0 of 54 + 7 checks
  failed (logic, CI's run). Status: closed.

R12 CI time rests on an unmeasured cost per point
  Failing case: about 620 frequency points of unknown cost. Severity:
  project (CI time). Fix: one session per bench per corner; measured cost
  table in README. Test: the CI run's own time. Result (first circuit):
  3.1-3.4 s a point; .ci/run 14.9 min on 8 cores. With the drawn core and
  every bench built: 16.9 s a point with eight runs at once, .ci/run 29.4-32.2
  min on 8 cores on an idle machine against the 30-minute aim. Status: open (README's cost
  table; signoff/pending, ci_time).

Review cases of the first circuit
---------------------------------

S1 Duty, start-up and replica PM only at code 32
  Failing case: a die ships at its trimmed code, anywhere in 0-63, while
  the locked rows run at code 32. Severity: locked rows at the shipped
  code. Fix: project rows duty_trimmed (trim bench, trimmed code, 9 points),
  pm_ldo_ends, pm_rep_ends, startup_ends (codes 0 and 63). Test: those
  rows in signoff run. Status: fixed; figures in README.

S2 A long START clears the count during its gate
  Failing case: a START held for several TCLK cycles kept clearing the
  count. Severity: locked (count16). Fix: the counter starts on START's
  sampled rising edge with a registered clear pulse; the gate opens after
  the clear's release has crossed. Test: R11 bench holds START 4 cycles and
  until DONE. Result: both read 80 at 50 MHz. Status: fixed.

S3 The force sequence lets VSEL droop through the meter
  Failing case: entering force from 11 with the source not yet set.
  Severity: locked (force). Fix: read V_COMP in mode 10, set and connect
  the source there, then enter 11. Test: tmode. Result: force_err_pct
  -0.08 % (tt), -0.18 % (ss_cold). Status: fixed in the sequence.

Second round: the revised ring law
----------------------------------

R13 The node capacitor moves with temperature
  Failing case: the first dcell's pfet_01v8_lvt gate cap holds 165/185/199
  fF per volt over the swing at tt (-40/27/85 C); through the settled law
  that drifts +7.7/-5.1 %. Severity: locked (drift).
  Fix (as revised by R18): the node capacitor's kind and mix is a lever of
  the core score, its charge over the swing stated from a charge run.
  Test: the charge run of benches/blk/core_score.tcl (``make score``),
  which reads the node caps from the dcell netlist. Result: nfet_01v8 35/1
  to VSS holds 141.5/154.8/165.5 fF per volt over the swing at -40/27/85 C
  (tt); its share of the ring's need is +0.130/+0.161 mV/K, taken into the
  score on purpose. Status: closed for the schematic.

R14 The loads do not match M218
  Failing case: M218 1 um wide, replica loads 0.5 um, ring loads 2 um: the
  ring load carries 1.05-1.21 times M218's current per um, and I_tail/(4
  I_CO) at the crossing runs 0.933-0.987 over temperature (0.12 mV/K of
  V_COMP slope). Severity: locked (drift). Fix: one unit nfet_01v8 for
  M218, replica and ring loads, ratios by count; tails that give the
  replica's current at the crossing. Built: M218 4 units, replica and ring
  loads 6 (one instance with mult a device), tails of 24 fingers of 4/2. Test: project row itail (bench itail, the core at code 32): the
  period-averaged tail current over 3 I_CO at -40 and 85 C against 27 C.
  Result: -1.92/+0.89 % (tt), -3.41/+1.52 % (ss_cold), -1.15/+0.66 %
  (ff_hot) against +-0.3 %. Status: open (signoff/pending, tupclk:spec:
  itail); the score and the drift rows are measured on the ring as it is,
  so the ratio's drift is inside the need, and the drift rows are met.

R15 A ladder linear in R cannot meet the step row
  Failing case: n about 0.6-0.72 and a span of 1.46 need R201 to span
  about 1.9, and equal steps in ohms give a largest-to-smallest frequency
  step of 1.9 against 0.8/0.5 = 1.6. Severity: locked (trim_step).
  Fix: R(code) geometric, every piece one unit res_high_po.
  Test: tstep at every corner (whole IP, 64 codes). Result: see R25.
  Status: closed for the schematic.

R16 The drift budget did not close
  Failing case: lines summed to +-3.0 % against +-2 % and left out R13, R14,
  R201's curvature and a mismatch line. Severity: project (budget).
  Fix: lines summed worst case to +-2 % with a mismatch line. Test: the
  drift row at every corner and drift_mc. Result (trim bench, schematic):
  drift -1.36/+0.05 % (tt), -1.74/+0.06 % (ss_cold), -1.73/+0.05 %
  (ff_hot), the -40 C end worst at every corner; drift_mc -2.64/+0.34 %
  over 20 samples (tt; CI's signoff run).
  Status: the rows are met; the budget's lines are not re-summed (the
  measured drift stands in for them).

R17 The settling estimate was optimistic
  Failing case: 7-14 mV short of the levels. Severity: margin.
  Fix: none; superseded by R18 (the stage never settles, and the score does
  not need it). Test: the score's waveform levels are printed (OUTP low and
  high at each corner). Status: closed by R18.

R18 The symmetric-load stage does not settle
  Failing case: each output is a triangle at any node capacitance; both
  ends stop 0.06-0.2 V short of 0 and V_CTRL, so the slew law does not hold
  and the need moves with process (+0.05 to -0.73 mV/K). Severity: locked
  (drift, trim, f_run). Fix: ring and cell co-designed, scored by the
  needed slope against the cell's slope at each corner's trimmed code.
  Test: project row score (bench score: the ring's need and the real
  cell's slope at the corner's trimmed code), and the sweep rounds of
  doc/design-notes.md. Result: +0.016/-0.006 (tt), +0.026/-0.005
  (ss_cold), +0.018/-0.008 mV/K (ff_hot) against +-0.04. Status: closed
  for the schematic.

Third round: the corner plan
----------------------------

One reviewer read the specification, the plan and the corner plan
(doc/corner_plan.rst, P1-P5) before any of it was built, and worked cases
at ss/-40/1.62 and ff/85 by hand and by short single-device block runs of
its own (deck A: the 1/1 nfet unit, the pair's Vsg, the tail's VBP, switch
Ron and res_high_po units at -40/27/85 C at tt, ss_cold with V_ref 1.27 V
and ff_hot with 1.33 V; deck B: an off switch's leakage; deck C: the tail's
current against its V_SD at ss/-40). Not run by the review: a whole
transient of a new dcell, the crossings of passives against transistors,
leakage on a whole selector, CI time, duty, phase margins, the curvature
fix by simulation.

R19 The narrower pair closes the crossing stack at ss/-40/1.62
  Failing case (deck A, ss/-40): pfet_01v8_lvt Vsg at 22.5 uA is 0.793 V
  for 3/0.35, 0.761 V for 4/0.35, 0.628 V for 20/0.35 (as built); with the
  gates at the crossing (about 0.42 V) and V_ref 1.27 V the tail keeps
  222 mV (20/0.35), 57 mV (3/0.35 at 45 uA) and none at 80 uA; by deck C
  the tail then gives 0.68 (3/0.35) or 0.74 (4/0.35) of its replica
  current at the crossing, and f follows V_ref at 4-5 % per 10 mV.
  Severity: locked (drift at ss_cold). Fix: size the pair by the stack
  first (tail V_SD >= 0.2 V at ss/-40 with V_ref 1.27 V: about 15-20 um
  at 22.5 uA) and take ff's need from other levers. Not taken as
  written: the sweep chose the 3.5/0.35 pair by the score (the plan's own
  runs had the narrower pair moving ff's need towards the cell's). Test: benches/blk/core_cross_vsel.sp (VSEL at
  the trimmed value, VDD 1.62) and core_cross in ``make crossings``.
  Result: at ss/-40 the tail keeps 121/102 mV at the crossing (V_ref
  1.30/1.27 V), its weak-inversion VSD,sat; f moves -0.13 % per 10 mV of
  V_ref there. Status: open as a margin: the drift rows hold, the itail
  row does not (R20).

R20 A long tail does not buy I_tail/(m I_CO) within 0.3 %
  Failing case (deck C, ss/-40, 45 uA): L=1 and L=2 tails both give 0.924
  of their current at 0.22 V and 0.977/0.981 at 0.30 V; the crossing's V_SD
  moves about 0.17 V from -40 to 85 C with the pair's Vsg, so the ratio at
  the crossing moves several percent over temperature. Severity: project
  (the 0.3 % row). Fix: judge the ratio on the tail current averaged over
  a period of a transient (what sets f), and keep the replica's tail at
  the ring's mean V_SD. Test: project row itail, on the period average.
  Result: as R14. Status: open (signoff/pending).

R21 L=2 tails push VBP below the replica amplifier's range at ss/-40
  Failing case (deck A, by hand): VBP for V_SD 0.36 V is 0.430 V (L=1,
  45 uA), 0.348 V (L=2, 45 uA), 0.263 V (L=2, 80 uA); the amplifier's
  output cannot go much below about 0.42 V. Severity: locked (f_run,
  pm_rep at ss_cold). Fix proposed: keep the tails at L=1. Not taken: the
  tails are L=2 (96/2 nf=24) for the itail ratio. Test: rep_ac at
  ss_cold, codes 0/32/63. Result: VBP 0.52 V at ss_cold (above the 0.42 V
  the review feared, since the wide tail works in weak inversion), pm_rep
  84.4-85.5 deg at every corner and code; f_run met. Status: closed for the
  schematic.

R22 The plan's current density doubles the ring current
  Failing case (deck A): the 1/1 unit carries 10.9 uA at 0.90 V (tt 27);
  at that density and 4+4 units a side I_tail is about 80 uA a cell,
  240 uA for three against the 200 uA budget; at the sweep's 50 MHz
  points the unit carries about 5 uA (V_COMP 0.795/0.847/0.769 V at
  tt/ss -40/ff 27), I_CO about 20-22 uA with four units, R201 about
  22 kOhm. Severity: margin (budget). Fix: state V_COMP, I_CO and R201 at
  each corner's trimmed point. Test: benches/blk/core_score.tcl (``make
  score``). Result: V_COMP 0.751/0.781/0.722 V, I_CO 12.8/13.4/12.3 uA,
  R201 42.8/38.9/46.9 kOhm (tt/ss_cold/ff_hot, the ring's 50 MHz point,
  core as built); ring and replica 191-201 uA. Status: closed (stated).

R23 Off selector switches leak into the lower taps at ff/85
  Failing case (deck B): a pfet_01v8_lvt with gate = well = V_ref leaks
  25.6 nA/um (L 0.35) at ff/85 (1.66 at ff/27, 0.37 at L 1, 1.4e-5 of it
  with the gate at VDD); a tree of 60-135 um switches hangs 9-21 uA on
  the selected path, a hot-only error of a few mV of V_COMP (+1-5 % drift
  at ff_hot, by hand). Severity: locked (drift at ff_hot). Fix: off gates
  driven to VDD (on gates at 0 V, so Ron stays free of VDD), L 1
  switches, two switches in series at most. Built: NAND3 decoders on VDD
  (off gates at VDD, on at 0 V), two switches a path, L 0.35 (with the gate
  at VDD the leakage is 1.4e-5 of the gate-at-V_ref case, so L 1 is not
  needed). The cell and the core gained a VDD pin for the decoders, as the
  plan's block table now shows. Test: drift at ff_hot (trim bench).
  Result: -1.73/+0.05 %, the hot end the smaller. Status: closed for the schematic.

R24 Switch Ron's temperature term and the unit's end resistance move the cell's slope
  Failing case (deck A): Ron W rises 1350-1900 ppm/K; the kit's
  res_high_po head has no temperature coefficient, so a W 0.69 L 1 unit
  has 289 ppm/K against 485 ppm/K for L 37.48; by hand the cell's slope
  moves about -0.13 V times the TC change, +0.026 mV/K for 485 to 290
  ppm/K, against the +-0.04 mV/K row. Severity: project (score row).
  Fix: the cell's slope taken on the real ladder (units and selector) at
  codes 0/32/63; selector Ron <= 3 % of R201. Built: path Ron 423 ohm tt,
  1.4 % of R(63). Test: the score bench reads the cell's slope on
  tupclk_comp itself at the two codes bracketing each corner's point.
  Result: the L 1 unit (303 ppm/K) left the cell 0.022-0.033 mV/K short of
  the need at the cold end; the L 3 unit (405 ppm/K) moved it -0.005/
  -0.009 mV/K (cold/hot) and the score to 0.026 mV/K. Status: closed for
  the schematic.

R25 A coarse/fine ladder with a fixed fine set fails trim_step
  Failing case (by hand): a fine set fixed in ohms has a step ratio of
  R(0)/R(63) = 1.9 across the range, 0.47-0.89 % against 0.5-0.8 %; and
  identical units quantise each segment: each must land within -17/+9 %
  of 1.02 % of R, about five units or more a segment. Severity: locked
  (trim_step). Fix: a 64-tap geometric string with a two-level selector,
  or pieces whose LSB scales with the piece. Built: 64-tap geometric
  string, 8 x 8 selector (scripts/gen_comp.tcl), worst segment 1.9 % from
  geometric. Test: tstep at every corner. Result (CI's signoff run):
  steps 0.629-0.687 % (tt), 0.637-0.700 % (ss_cold), 0.608-0.668 %
  (ff_hot), all positive; reach up 8.98-35.4 %, down 9.24-28.4 %. Status: closed for the
  schematic.

R26 A curvature term in VBG must cancel process, not only temperature
  Failing case (by hand from refldo_r3 at tt): against V_ref(27 C), which
  the drift sees, a linear term alone leaves +5.8 mV; a weak-inversion
  correction current spreads about x4 between ss and ff, so a term that
  cancels +7.6 mV at tt moves V_ref about -20 mV at ff/85; a second
  resistor type needs about half of R2 and brings a corner of its own.
  Severity: project (vref_t row), margin on drift. Fix: a term that is a
  ratio of like devices, kept in the output leg behind the cascode (not in
  the MN1/MN2/R1 loop: no second state). Built: deeper weak inversion,
  part of R1 in res_generic_nd, correction device MX on the cascode tap
  (doc/design-notes.md, Reference). Test: project row vref_t at every
  corner. Result: within 0.36 mV of 27 C at -40 and 85 C. Status: closed
  for the schematic; the two resistor kinds' tracking is a stated risk.

R27 The replica's one-unit loads dominate the mismatch
  Failing case (by hand): the replica's 1-unit loads form two 2-unit
  groups, sigma about 3.2 mV each; with M218's 2.2 mV and the amplifier
  about 5 mV of V_CTRL, 2.5 % of f against the 2 % aim. Severity: margin
  (drift_mc stretch, trim reach). Fix: 2-4 units per replica load.
  Test: benches/blk/rep_mc.tcl (``make repmc``, 40 kit samples, DC, tt)
  and drift_mc. Result: sigma(V_CTRL - VSEL) 9.6 mV with one-unit loads,
  5.35 mV with four (56 uA; drift_mc then missed its stretch row at
  -3.26 %), 3.99 mV with six and a four times larger amplifier (built,
  82 uA, inside the plan's 90 uA budget); sigma(V_COMP) 2.0 mV; sigma(f) before trim
  3.4 % over the 20 drift_mc samples (codes 25-44; drift_mc
  -2.64/+0.34 %) against the 2 % aim; every sample
  trims with more than 3 % to spare. Status: open (signoff/pending,
  sigma_f).

Found sound by the same review: the selected path of a tree sits near
V_ref, so on-switches see Vsg about V_ref and the lower taps meet only off
switches (R1 holds); an open string top draws nothing; path-to-path Ron
mismatch is a few ohms against segments of 74 ohm or more (monotonic at
27 C); ratios by count with one unit and the replica's quarter scale; a
geometric span of 1.9 reaches F about 1.46 at n = 0.6.

After the drawing
-----------------

No review round read the layout; these are the findings above whose
figures moved when the core was drawn and its extraction replaced the
estimated wire loads (doc/design-notes.md, "The drawn core"). Figures
name their run; "extracted" is the reduced Magic extraction that the
benches simulate.

R13 (the node capacitor's temperature term), again
  Failing case (bench score, extracted): each ring node carries 21-25 fF
  of drawn wire with no temperature term, against the 5-7 fF estimated;
  with the node capacitor re-sized to 33/1 to keep f (core, tt, code 32:
  49.96 MHz against 49.93 on the schematic), the capacitor's share of the
  ring's need falls, and the need moves about +0.02 mV/K (-40..27 C) and
  +0.03 mV/K (27..85 C). Score -0.005/-0.039 mV/K (tt), +0.020/-0.026
  (ss_cold), -0.010/-0.046 (ff_hot) against +-0.04. Severity: project
  (score row at ff_hot). Fix: none taken yet (attempt 1, the width, keeps
  f only); the drift rows hold inside the +-2 % aim (trim, extracted).
  Test: project row score on the extraction. Status: open
  (signoff/pending, tupclk:spec:score).

R14/R27 (matching the loads to M218; the replica's loads)
  As drawn: every load unit one nfet_01v8 1/1 in one orientation; each
  stage's 24 units a 2-D common-centroid 4 x 6 array with dummy columns;
  the replica's 24 units and M218's 4 one mirror-symmetric array beside
  the ring's, so M218 sits with, and is oriented as, the loads it mirrors.
  The mismatch runs (drift_mc) use the kit's per-device draws on the
  extracted netlist, whose merged units keep their spread (mult scales
  the kit's 1/sqrt(w l mult)). Status: as R27.

Fourth round: the two-stage LDO and the VBG filter
--------------------------------------------------

This round read the regulator plan, with its prototype netlists ts13 and
ts18 (schematic regulator and reference, extracted core as load), before
anything was drawn, and ran copies of the plan's prototype decks with the
kit's corner models: tran (the startup bench's 1 us ramp with the IP's own
load, code 32), psrr and ldo_ac. Every figure below names the variant it
ran. Worked and found clean: the 20 uA tail the plan proposes next gives
psrr 21.33 dB at ss_cold, code 32 (ts18 with MNT 100/1, nf 10), with the
tail node at 0.199 V and V_ref moved by 0.46 mV, so it meets the stretch
row by 1.3 dB. With the filter but without MSU1/2 the loop at ss_cold, code
0, has 61.0 deg (UGF 9.31 MHz, loop gain 18.0 dB at 1 MHz). By hand, the
switch's charge injection at release (about 4 fC into 2.5 pF, 1-2 mV on
V_ref, decaying with the filter) and the filter's kT/C noise (41 uV rms at
VBGF, 68 uV on V_ref, below 350 kHz, about 0.01 % of f) are small against
the rows, and the current stays far inside 0.8 mA (the plan's prototype
ldo_ac runs at tt, ts18 and ts18nf, 0.314 to 0.423 mA over codes 0 to 63).
Not run by this round: vref_t's bow and the
mismatch offsets of the new stages, the dropout sweep, the nine ldo_ac
cases with the filter in place, the refstart 100 us ramp, a supply dip,
start-up at tt with the switch, and the replica-biased triode
nulling device, which is the plan's way to keep to the specification's
triode-MOS nulling resistor. A res_high_po in its place would change the
specification's block list, so ts18 cannot be built as it stands.

R28 The filter capacitor loads the reference during start-up
  Failing case (tran deck copy, ss_cold, code 32, ts18 with an nfet_01v8_lvt
  2/0.5 switch from VBG to VBGF and the detector of R29): VBG is 0.672 V at
  3 us and 0.7816 V at 5 us against 0.7910 V final, because the reference's
  output now charges MCF's 2.5 pF through the switch. V_ref is 325 mV low at
  3 us and 34.0 mV low at 5 us (about 4.8 % of f at 1.4 % per 10 mV, against
  2 %), and VBGF is 0.7709 V at 5 us. The same deck with ts18 unfiltered
  (ts18nf) has VBG at 0.7902 V at 3 us and V_ref within 0.70 mV at 3 us and
  0.03 mV at 5 us; today's regulator has V_ref 6.8 mV low at 3 us and within
  0.03 mV at 5 us. The plan's diode path (ts13, tt) already showed VBG 9.8
  mV low at 5 us, and the switch makes that loading worse, not better. ts18
  itself, with the diodes, is worse again at ss_cold: VBG 0.529 V at 3 us
  and 20.4 mV low at 5 us, V_ref 74.5 mV low at 5 us. At ff_hot the switch
  variant starts in time (V_ref 2.98 mV low at 3 us, 0.01 mV at 5 us), but
  only because its switch never opens there (R29). Severity: locked (startup
  at ss_cold). Fix: keep VBG unloaded while the filter charges, for example
  by precharging VBGF from a follower of VBG (or a second output leg of the
  reference) that is disconnected at release, so only the follower's offset
  is left to settle through RF. Test: the tran deck at three corners with
  VBG's and VBGF's settling beside V_ref's, then startup, startup_ends and
  ref_start on the schematic. As built: not the follower. MCF is 4/15 (about
  0.5 pF, a fifth) behind a longer res_xhigh_po (0.35/130, about 0.75 MOhm),
  so VBG's own start is barely loaded, and the start-up switch MSW shorts RF
  until VBGF passes about 0.5 V (R29). Result (signoff sim startup, 10 us
  record, schematic regulator, extracted core): every period from 5 us
  within -0.87 % at ss_cold (codes 0/32/63: -0.82/-0.87/-0.85 %) and -0.098
  % at tt, against 2 % (0.058 % before the change), V_CTRL settled from
  6.2-6.3 us at ss_cold; refstart at tt 0.99998. Status: closed; the
  start-up row keeps about 1.1 % of its 2 % at ss_cold.

R29 An inverter-pair release level follows VDD and the corner
  Failing case (block deck, one inverter from VDD, input swept 0 to VDD):
  pfet_01v8 10/0.15 with nfet_01v8 0.42/8 switches at 1.199 V (tt), 0.851 V
  (ss_cold) and 1.603 V (ff_hot). The four other sizings tried (from 1/0.15
  with 0.42/0.15 to 20/0.15 with 0.42/20) spread the same way,
  0.89/0.78/0.99 V up to 1.29/0.91/1.71 V, because the switching point rides
  on VDD minus the pfet's threshold. At ff_hot V_ref settles at 1.278 V,
  below the switching point, so the switch never opens: psrr deck copy,
  ff_hot, code 32, ts18 with switch and detector, gives psrr 25.19 dB and
  VBGF's rejection 24.40 dB against 29.17 dB and 29.12 dB with the filter
  working. At ss_cold the same detector releases at 1.54 us, with V_ref near
  0.85 V, which leaves R28's settling. No single sizing releases between
  1.25 V and 1.278 V at every corner. Severity: margin (psrr at ff_hot holds
  with 5.2 dB) and locked through R28. Fix: refer the release to the
  reference, not to VDD, for example a small comparator on IB between FB and
  VBG with a built-in offset of some 10-20 mV. Test: the detector's release
  level at three corners and at 1.62 and 1.98 V at tt, then the psrr deck
  with the detector in place at every corner. As built: the detector reads
  VBGF, not VREF or VDD: an nfet_01v8_lvt (MIN 1/1) on VBGF against a long
  pfet pull-up with its gate at VSS (MIP 0.42/20), so the switch opens once
  VBGF passes about 0.5 V whatever the supply, and MIP's gate no longer
  couples VDD into VBGF (with its gate on VBGF psrr fell to 21.8 dB at tt).
  Result (signoff sim ldo_psrr, the detector in place): 23.0/24.7/25.5 dB at
  ss_cold/tt/ff_hot. Not run: the release level swept at 1.62 and 1.98 V at
  tt. Status: closed for the psrr row; the supply sweep of the release level
  not run.

R30 The diode pair MSU1/2 stops the operating point at ss_cold
  Failing case (ldo_ac deck copy, ss_cold, code 0, ts18): gmin stepping and
  source stepping fail and the transient operating point had not finished
  after seven minutes (the plan's prototype run); a copy with a .nodeset of
  every regulator node at its psrr-deck value failed the same way and was
  stopped after three minutes. The same deck without MSU1 and MSU2 (ts18nd)
  converges at once and gives 61.0 deg. With the pair in place, pm_ldo at
  ss_cold cannot be shown, and a check that cannot run fails. Severity:
  locked (pm_ldo at ss_cold). Fix: leave the gate-to-terminal diodes out of
  the filter and start it by R28's precharge. Test: ldo_ac at ss_cold, codes
  0, 32 and 63, converging without the transient operating point. As built:
  no diode pair; the filter starts through MSW (R28, R29). Result (signoff
  sim ldo_ac, ss_cold): codes 0/32/63 converge at once and give
  64.2/68.5/75.0 deg. Status: closed.

R31 A native diode pair shunts RF at its short bins
  Failing case (block deck, one diode-connected device with its source at
  0.78 V, bulk at VSS and 10 mV across): nfet_03v3_nvt 2/0.5 reads 11.6 kOhm
  (tt), 117 kOhm (ss_cold) and 5.0 kOhm (ff_hot), so a pair of them across
  the 180 kOhm RF moves the filter's pole more than tenfold at tt and
  ff_hot. At 0.42/0.9, the longest bin the kit has, it reads 92 MOhm (tt)
  and 1.9 MOhm (ff_hot); nfet_01v8_lvt 1/1 reads above 11 GOhm at every
  corner. Severity: margin (the filter's rejection at tt and ff_hot). Fix:
  if the native pair is used, 0.42/0.9 or longer stacks, and its leftover
  voltage across RF at release checked at every corner. Test: the psrr deck
  with VBGF's rejection at three corners. As built: no native device; the
  start-up path is MSW. Status: closed (not used).

Fifth round: the servo for CC1's nulling pair
---------------------------------------------

This round read the regulator plan's revision ("Revision: a servo for CC1's
nulling pair") and its prototype s6b before the schematic was drawn, and
ran its own deck copies of ldo_ac, the psrr and start-up decks and a 1 MHz
ripple run (schematic regulator and reference, extracted core, 30 mismatch
seeds where named). R32 is the fault that started it.

R32 The LDO's margin collapses at 1.62 V
  ldo_ac: 21.5 deg at ss, 85 C, 1.62 V, code 63; 13 of 81 crossings under
  45 deg. Cause: CC1's rail-gated pair spans 7.8-17.3 kOhm. Locked. Fix:
  a servo on the pair (R33-R37). Test: pm_ldo_range. Closed.

R33 Mismatch in the servo spreads R_Z1 by 5.4 %
  Failing case (ldo_ac deck copies, mismatch on, seeds 1-30, ss, 85 C,
  1.62 V, code 63, s6b): 40.0-62.4 deg, four seeds under 45 deg; R_Z1 13.24
  kOhm mean, 0.71 kOhm sigma. One device pair at a time at one sigma: MZ
  against MRP +3.9 %, MZN against MRN +2.4 %, the amplifier's offset +2.2 %,
  MSX against MSY -1.9 %, MRD against MP3 -0.3 %. Severity: project
  (pm_ldo_range on about one die in eight). Fix: larger replica and
  nulling pairs and sinks, drawn as common-centroid pairs. As built: MZ and
  MRP 24/1 (three fingers, from 6/0.5), MZN and MRN 3/2 (from 1.75/1), MSX
  and MSY 20/2 (from 20/1), MAL1/2 8/8 (from 4/8). Result (same decks, 30
  seeds each): 48.4-65.9 deg at ss/85/1.62/63 (mean 57.9, sigma 4.7; R_Z1
  12.42 kOhm, sigma 0.58), 51.3 deg worst at ss/27/1.62/63 and 50.1 deg
  worst at ff/85/1.98/0, none under 45 deg. Status: closed for the row; the
  common-centroid drawing waits for the regulator's layout.

R34 R_Z1 is a fixed multiple of RZR, and sat above the window at ss
  Failing case (operating points at 27 crossings, s6b): wherever the servo
  acts, R_Z1 is 1.11-1.14 times RZR's own chord value, whichever device
  carries the pair, so the plan's "lean" does not happen; R_Z1 follows
  RZR's corner (+-14 %) and reads 13.0 kOhm at ss/85/1.62, where the fixed
  resistor table has seven points under 50 deg. Severity: margin. Fix:
  treat the offset as a scale and re-centre RZR. As built: RZR 0.69/19 (from
  0.69/20). Result (operating points, code 32): R_Z1 7.4-12.3 kOhm over the
  15 points of the plan's table (12.33 kOhm at ss/85/1.62, 10.03 kOhm at
  ff/85/1.98); signoff sim ldo_ac: pm_ldo_range 61.4 deg worst at tt, 57.6
  deg at ss_cold's process, 55.9 deg at ff_hot's. Status: closed.

R35 The operating point hangs at ss_cold under mismatch
  Failing case (ldo_ac deck copies, ss/-40/1.62/32, mismatch seeds 1-40):
  seeds 6, 11, 25 and 26 did not finish in 120-300 s; without the servo
  (dummy devices, the same draws) 25 and 26 still hang and 6 and 11 finish.
  A .nodeset of NGP at 1.4 V lets seed 6 finish. No sign-off row runs the
  regulator with mismatch. Severity: margin. Fix: find the cause; until
  then every mismatch record of ldo_ac runs with a time limit and lists its
  failures. Status: open (pending, ldo_mc_hang).

R36 At 1.62 V the servo runs out of range
  Failing case (s6b, ss 10-60 C and tt -30 to 10 C at 1.62 V, code 63): NGP
  at 0.17-0.23 V, the servo's loop gain 0.8-8.3 dB at 100 Hz, XR - YR
  -2.7 to -4.5 mV on 35-51 mV, so R_Z1 is 6-10 % above target; the margin
  still holds (52.9-62.3 deg). Severity: margin. Fix: more W/L in MZ and
  MRP, or state the limit. As built: MZ and MRP 24/1 (W/L 24 against 12).
  Result: at ss/85/1.62 NGP 0.25 V and XR - YR -2 mV, at ss/27/1.62/63 NGP
  0.17 V and -3 mV (operating points), so at ss and 1.62 V the pair still
  sits 5-8 % above the servo's target; the margin there is R33's. Status:
  closed as a stated limit (design notes, Regulator).

R37 The servo amplifier's tail sits at the edge of saturation
  Failing case (operating points, 27 crossings, s6b): MAT's V_SD is
  0.113-0.182 V, under its V_DSAT at nine points (ff/85/1.98: 0.182 V
  against 0.201 V, the tail 12 % short). The servo loop keeps 81-86 deg.
  Severity: margin. Fix: tie MA1/MA2's well to ST. As built: wells at ST.
  Result (operating points at ff/85/1.98, tt/85/1.62 and ff/27/1.8):
  MAT's V_SD 0.21, 0.20 and 0.18 V against V_DSAT 0.20, 0.18 and 0.17 V.
  Status: closed.

What held in the round's own runs: the servo loop's margin (81.3-85.7
deg, 0.50-0.65 MHz), start-up (-0.87 % at ss_cold code 32, -0.09 % at tt,
NGP settled by 3 us), supply rejection (25.3/23.7/25.9 dB at
tt/ss_cold/ff_hot), 1 MHz ripple (-0.105/+0.088 % at ss/85/1.62/63), the
resistor-against-MOS corners (53.5-75.7 deg over 28 points), and the
servo's current (8.8-16.6 uA). Not checked by the round: power-down (NGP,
ST and SA float with IB at zero, so the power-down step needs a clamp),
the sf and fs corners (pending, ldo_pm_sf), a 100 us ramp, supply and load
steps, and layout gradients.

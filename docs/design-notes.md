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
  load, schematic, three corners) against the 20 dB stretch row; not worked
  on yet.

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

Next, in order: stop the low level rising with overdrive (a longer L on the
V_CTRL-gated load device only, sized with the replica, or a clamp on the low
level); scale the trim ladder about 1.4x with every segment from one unit
res_high_po (span about 1.5 at every process, monotonic MSB); retarget M218
together with the ff fix. Mismatch: the 20 mismatch samples at tt trim to
codes from 0 to the middle and deviate up to +10.3% (trim bench, schematic),
so the core's mismatch (M218 1/1, the replica pair 8/2) also eats the trim
range; it is part of the same work.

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
  00 the source pre-charges the pad to the nominal V_COMP and is taken off
  before mode 10 (tmode). A fix inside the IP (a buffer pre-charging ATEST
  during the make delay) is not built.
- **tmode's mode-10 reading at ss_cold** moved 0.056 mV per 100 ns at the end
  of a 1.8 us dwell (pre-charge 15 mV off, about 13 kOhm x 22 pF). Fix: the
  dwell in mode 10 is 2.8 us; a reading that has not settled voids the run.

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

## CI (.ci/run)

- **CI failed on an OPEN sign-off.** The script's `case` compared the whole
  verdict line ("SIGNOFF OPEN tupclk (not signed off): ...") with the bare
  words "SIGNOFF OPEN", matched nothing and exited 1 after a run that had
  passed every test. Fix: the patterns end in a space and `*`, so PASS and
  OPEN lines match and PARTIAL, FAIL, ERROR or no verdict still fail. Seen by
  running .ci/run on a clean clone with CI=true, an empty HOME and no input,
  then reading its exit code.

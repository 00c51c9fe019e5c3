# tupclk

tupclk is a 50 MHz clock generator for a wearable patient-monitor SoC on
SKY130 (sky130A, 1.8 V devices). It needs no crystal and runs from one
supply of 1.62-1.98 V over -40 to 85 C. A three-stage differential ring
runs from a 1.30 V LDO, and its load bias follows V_COMP = V_ref -
I_CO*R201, set by one nfet_01v8 (M218) against a 6-bit-trimmed res_high_po
(R201) whose temperature coefficient cancels the ring's drift. A test mux
lets the production tester observe V_ref and V_COMP or force the ring's
bias, and a SystemVerilog counter counts the clock over 16 or 1024 cycles
of the tester's 10 MHz clock.

```
VDD ─► bmref ─VBG─► ldo ─V_ref 1.30 V─┬──────────────┬───────────────┐
        │ IB_LDO ─────┘                ▼              ▼               ▼
        │              TRIM5..0 ─► comp (M218, R201) ─V_COMP─► tmux ─VSEL─► replica ─V_CTRL, V_BP─► ring (3 x dcell)
        └ IB_REP ──────────────────────────────────────────▲ ▲ TSEL1..0       ▲               │ OP/ON
                                                   ATEST ──┘                  └───────────────┘
VDD ─► d2s (OP/ON ─► CLK_OUT) ─► counter (SV) ─► COUNT13..0, DONE
```

| figure (row) | limit | worst figure | bench, corner | netlist |
|---|---|---|---|---|
| frequency at code 32 (f_typ) | 47.5-52.5 MHz | 49.43 MHz | clk, tt | extracted |
| error after trim (trim) | +-1 % | +0.29 % (code 17) | trim, ff_hot | extracted |
| trim step (trim_step) | 0.5-0.8 % | 0.598-0.690 % | tstep, all | extracted |
| drift after trim (drift) | +-5 % | -1.72 % (85 C, 1.62 V) | trim, ff_hot | extracted |
| drift, 20 samples (drift_mc, stretch) | +-3 % | -2.15 % | trim, tt | extracted |
| start-up from 5 us (startup) | +-2 % | -0.88 % | startup, ss_cold | extracted |
| duty (duty) | 45-55 % | 50.38 % | clk, ff_hot | extracted |
| supply current (idd) | <= 0.8 mA | 0.366 mA | clk, tt | extracted |
| LDO phase margin (pm_ldo) | >= 45 deg | 60.1 deg; 55.9 deg over every crossing of supply, temperature and code (pm_ldo_range) | ldo_ac, ff_hot | extracted load |
| counter code (count16) | +-1 count | +0.20 | cnt, ss_cold | extracted |
| 1 MHz supply ripple (ripple) | +-0.5 % | -0.18/+0.23 % | ripple, ss_cold | extracted |
| LDO rejection at 1 MHz (psrr, stretch) | >= 20 dB | 23.6 dB | ldo_psrr, ss_cold | extracted load |

"Extracted" means the drawn core (compensation cell, replica, ring) as its
extraction, with the reference, LDO, converter and test mux as schematics
with estimated wire loads. The core is always simulated as its extraction.
signoff's own table still calls such a row "met on the schematic", because
the other four blocks are not drawn yet, so no row is met on a fully drawn
IP. Every row of the specification is met. The project's rows score and
itail are not (signoff/pending).

    make run      # the whole IP at tt and code 32, untrimmed: frequency, duty, current
    make check    # what CI runs: the tcltest suite, then the whole sign-off

## Status

The whole circuit works at transistor level at every locked corner. The
oscillator core (compensation cell, replica bias, ring) is drawn in Magic
from the kit's own generators (layout/; DRC zero in KLayout's deck and
Magic's full rules, LVS match) and simulated as its extraction. The
real-number model (model/tupclk_model.sv) takes its law from block runs at
each corner and agrees with the transistors. The counter has its
self-checking bench and reset test and goes through the kit's stock
OpenROAD flow with positive slack and no violation, and four planted
faults (two in circuits, one in the layout, one in the logic) are each
caught. The LDO's error amplifier has two stages of its own, Miller
compensation by a triode-MOS pair and cap_mim_m3_1 (the pair's pfet gated by
a replica servo, so its resistance and the loop's margin hold at every
crossing of supply, temperature and trim code: pm_ldo_range, 55.9 deg
worst), and a filtered VBG, so
it rejects a 1 MHz supply ripple by 23.6-25.9 dB and the clock moves by at most
0.23 % under 20 mV pp of it (ldo_psrr and ripple at tt, ss_cold and ff_hot, CI's
run of commit 36103ac, extracted core). The datasheet is doc/datasheet.md. Open
(signoff/pending): the project's score row at ff_hot and its tail-ratio
row (itail), both out of reach on three recorded attempts, sigma(f)
before trim against its 2 % aim, the ripple aim at ss_cold, the LDO's
margin at the kit's skewed sf process at -40 C (29.8-38.6 deg, no row
runs it), and CI's time (34.6 minutes on 8 cores for commit 034515c, 54.7
for commit 36103ac on a slower machine, 107.9 on 2 cores, against 20 and
90). This is not a signed-off release.

![The drawn core](doc/layout.png)

The drawn core, 374 x 244 um (`make layout-png`): the trim ladder R201 (one
array of 720 unit res_high_po, dummies at every row's ends and a dummy row
above and below) with its selector rows, left; the decoders below it; the
replica and the ring (tails in one VREF well, common-centroid; each stage's
24 load units a common-centroid array, M218 among the replica's loads),
right.

## Results

Figures of the whole sign-off run by `.ci/run` on a clean clone of commit
36103ac on 2026-12-26 (`signoff run signoff/tupclk_core.toml` and
`signoff run signoff/tupclk.toml`), worst over the corners tt (27 C,
1.8 V), ss_cold (ss, -40 C, 1.62 V, resistors and caps high) and ff_hot
(ff, 85 C, 1.98 V, resistors and caps low) unless a corner is named. The
netlist column says what was simulated: *extracted* is the drawn core's
extraction (Magic, capacitance only, reduced by
scripts/reduce_extracted.tcl) with the reference, LDO, converter and test
mux as schematics with estimated wire loads; *schematic* has no drawn block
in it. The locked limit is the specification's, and rows not met stand in
signoff/pending. Figures from before the two-stage LDO and before the core
was drawn are kept in doc/design-notes.md (Regulator; The drawn core).

| row | limit | figure (bench, corner) | netlist | status |
|---|---|---|---|---|
| core_f (tupclk_core) | 35-65 MHz at code 32 | 49.96 (tt), 43.40 (ss_cold), 55.44 MHz (ff_hot) (core) | extracted, core alone | met; DRC zero, LVS match, signoff PASS |
| f_typ | 47.5-52.5 MHz at tt | 49.43 MHz (clk, tt) | extracted | met |
| f_run | 35-65 MHz | 44.26 (ss_cold) to 53.80 MHz (ff_hot) (clk, code 32) | extracted | met |
| duty | 45-55% | 50.15-50.38% (clk, ff_hot worst) | extracted | met |
| idd | <= 0.8 mA at tt | 0.366 mA (clk, tt) | extracted | met |
| trim | +-1% | +0.12% (tt, code 34), -0.07% (ss_cold, code 49), +0.29% (ff_hot, code 17) (trim) | extracted | met |
| trim_step | 0.5-0.8% | 0.598-0.690%, every step positive (tstep, all 63 steps at each corner) | extracted | met |
| trim_up | >= 3% | 9.04% (ss_cold) to 33.5% (ff_hot) (tstep) | extracted | met |
| trim_down | >= 3% | 10.15% (ff_hot) to 27.4% (ss_cold) (tstep) | extracted | met |
| drift | +-5% | -1.57/+0.26% (tt), -1.27/+0.06% (ss_cold), -1.72/+0.37% (ff_hot), worst at 85 C, 1.62 V (trim) | extracted | met (aim +-2% met) |
| drift_mc (stretch) | +-3%, 20 samples at tt | -2.15/+1.60% (trim, tt samples; codes 27-47) | extracted | met |
| pm_ldo | >= 45 deg | 67.1 (tt), 65.2 (ss_cold), 60.1 deg (ff_hot) (ldo_ac, code 32, at the corner's own temperature and supply), Tian probe, the IP's own load | extracted load | met |
| pm_rep | >= 45 deg | 84.3 deg worst (rep_ac, tt) | extracted | met |
| psrr (stretch) | >= 20 dB at 1 MHz | 23.6 dB (ss_cold), 25.4 dB (tt), 25.9 dB (ff_hot) (ldo_psrr, the IP's own load) | extracted load | met |
| startup | +-2% from 5 us | -0.88% worst (startup, ss_cold; 10 us at 200 ps) | extracted | met |
| ref_start | 0.98-1.02 | 0.99996-1.0000 (refstart) | schematic | met |
| observe | +-2 mV | -0.122 mV worst (tmode, ss_cold) | extracted | met |
| force | +-1% | -0.217% worst (tmode, ss_cold) | extracted | met |
| count16 | +-1 count | -0.08 (tt), +0.20 (ss_cold), -0.06 (ff_hot) (cnt, Verilator in d_cosim) | extracted | met |
| model | +-1% | model minus transistors at -40/0/27/50/85 C, trimmed code: -0.111..+0.030% (tt), -0.012..+0.075% (ss_cold), -0.119..+0.051% (ff_hot) (model) | model against extracted | met |
| long_gate | +-1 count | counter code on the 1024-cycle gate, the model's clock, minus f x 1024 / 10 MHz: -0.746..+0.285 (tt), -0.496..+0.532 (ss_cold), -0.754..+0.410 (ff_hot) (model) | model, RTL | met |
| logic_bench | 0 failures | 0 (logic: tb/tupclk_counter_tb.sv around the model, tb/tupclk_counter_reset_tb.sv, Icarus) | RTL | met |
| flow_setup, flow_hold | slack >= 0, slow and fast, 5% derate | setup 1.862 ns (slow), hold 0.072 ns (fast) (flow: routed counter, OpenRCX, sky130hd) | routed | met |
| flow_violations | 0 | 0 routing DRC, 0 antenna (flow) | routed | met |
| duty_trimmed (project) | 45-55% at the trimmed code, 9 points | 49.88-50.40% (trim) | extracted | met |
| pm_ldo_ends (project) | >= 45 deg at codes 0, 63 | 55.9 deg worst (ldo_ac, ff_hot, code 0, at the corner's own temperature and supply) | extracted load | met |
| pm_ldo_range (project) | >= 45 deg at -40/27/85 C x 1.62/1.8/1.98 V x codes 0/32/63, each corner's process | 61.4 (tt process), 57.6 (ss_cold's), 55.9 deg (ff_hot's, 85 C, 1.98 V, code 0) (ldo_ac) | extracted load | met |
| pm_rep_ends (project) | >= 45 deg at codes 0, 63 | 83.9 deg worst (rep_ac, ss_cold, code 0) | extracted | met |
| startup_ends (project) | +-2% at codes 0, 63 | -0.87% worst (startup, ss_cold, code 63) | extracted | met |
| vref_t (project) | +-3 mV | -0.62/+0.45 (tt), -0.16/+0.09 (ss_cold), -0.74/+0.60 mV (ff_hot) (vref_t) | extracted load | met |
| score (project) | +-0.04 mV/K | -0.005/-0.039 (tt), +0.019/-0.026 (ss_cold), -0.010/-0.046 (ff_hot) (score, cold/hot span) | extracted | missed at ff_hot; out of reach on three recorded attempts (doc/attempts/) |
| itail (project) | +-0.3% | -1.90/+0.90% (tt), -3.34/+1.51% (ss_cold), -1.15/+0.67% (ff_hot) (itail, code 32) | extracted | missed; out of reach on three recorded attempts (doc/attempts/) |
| ripple (project) | +-0.5% (aim +-0.2%) | -0.09/+0.11% (tt, code 34), -0.18/+0.23% (ss_cold, code 49), -0.06/+0.08% (ff_hot, code 17) (ripple, trimmed code, 1 MHz, 20 mV pp) | extracted | met (aim missed at ss_cold by one period's scatter; signoff/pending) |

Planted faults (signoff's faults check: each, patched into a copy, must
fail its row; all four fail them): tests/faults/ldo_nulling_open.patch (the
LDO's nulling resistor open: pm_ldo), m218_lvt.patch (M218 as
nfet_01v8_lvt in schematic and layout alike: f_typ; it moves the model's
fitted V_COMP law), counter_gate_off_by_one.patch (the gate timer loaded
with N: logic_bench), in signoff/tupclk.toml, and load_gate_open.patch (a
load unit's gate left undrawn: LVS), in signoff/tupclk_core.toml.

## Commands

`make run` sets up, builds and runs the clk bench on the whole IP at tt
with the default code 32, untrimmed (`signoff sim signoff/tupclk.toml clk
--corner tt`): frequency, duty and supply current. `make check` sets up,
builds and runs every test as CI does: the tcltest suite, then the whole
sign-off, which prints signoff/pending.

Both install what is missing (Debian packages tcl, tcllib, g++, make,
patch, rsync) and check the machine's EDA tools: ngspice 45 (with its vlnggen
script), xschem, Magic, netgen, Icarus Verilog, Verilator, the sky130A kit
under PDK_ROOT,
and **signoff**, the project's sign-off command, which the project needs and
does not contain. signoff's last line is its verdict: only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list (signoff/pending), which CI prints.

Other targets: `make netlist` (xschem leaves to build/xschem),
`make core-netlist` (the core's schematic as one file, which LVS compares
the layout with), `make layout` (the core drawn by layout/tupclk_core.tcl in
Magic, build/layout/tupclk_core.gds), `make extract` (LVS and Magic's
extraction through `signoff extract`, reduced by
scripts/reduce_extracted.tcl into the netlist that the benches simulate),
`make layout-png` (doc/layout.png, KLayout),
`make cosim` (the counter for ngspice's d_cosim), `make test` (tcltest
only), `flow/run.sh` (the counter through the stock OpenROAD flow, which
the flow bench runs; the flow's `make lvs` fails as installed and is left
out), `make blk DECK=benches/blk/NAME.sp CORNER=tt|ss_cold|ff_hot` (block
runs of the design-review records), `signoff sim signoff/tupclk.toml BENCH
--corner tt` (one bench at one corner). Outside CI, with their results in
doc/design-notes.md: `make score` (the ring/cell co-design score table),
`make repmc` (the replica's and cell's mismatch), `make crossings` (each
block's shortest bench at the crossing corners), `make conv` (the frequency
against reltol and time step); `make comp-sch` re-writes the generated
compensation cell from scripts/gen_comp.tcl. For the datasheet, outside CI:
`make datasheet-plots` (doc/ds_*.png, each with its numbers, run and cost
in doc/ds_*.txt), `make jitter` (the period-jitter estimate from .noise,
doc/ds_jitter.txt) and `make ripple-sweep` (the frequency under 20 mV pp
of supply ripple from 0.1 to 10 MHz at tt, doc/ds_ripple.png and
doc/ds_ripple.txt).

## Files

| folder | what |
|---|---|
| xschem/ | leaf cells, hand-written xschem schematics: tupclk_bmref, tupclk_ldo, tupclk_comp, tupclk_dcell, tupclk_replica, tupclk_d2s, tupclk_tmux |
| spice/ | hand-written levels above: tupclk_ring, tupclk_core, tupclk (the IP) |
| layout/ | the drawn core in Magic Tcl: tupclk_core.tcl (places and joins the blocks), one block a file: ladder.tcl (R201 and its selector), dec.tcl (trim decoders), rr.tcl (replica, ring, M218); r201_units.tcl, R201's unit table written by scripts/gen_comp.tcl |
| benches/ | ngspice decks and Tcl command benches of the sign-off; benches/blk/ block runs |
| meas/ | measurements in Tcl (crossings, frequency, duty, period deviation, settling, averages) |
| rtl/ | the counter (SystemVerilog) and its d_cosim wrapper |
| model/ | the real-number model of the oscillator (SystemVerilog), its constants fitted by benches/model.tcl |
| tb/ | Icarus benches: the counter's self-checking bench around the model, its reset test, the dead-clock and long-START bench, the model bench's top |
| flow/ | the counter through the kit's stock OpenROAD flow: config.mk, constraint.sdc, run.sh, final_sta.tcl |
| tests/ | tcltest suite (tests/all.tcl), cases/, fixtures/, faults/ (planted faults) |
| signoff/ | sign-off configuration, the locked limits copy, pending list |
| doc/ | datasheet.md with its plots (ds_*.png, ds_*.txt, layout.png); design-notes.md: each failure (cause, fix), the sweep rounds, the attempts at missed rows, past figures and CI runs; design_review.rst: every review finding with its case, severity, fix and test, corner_plan.rst and ldo_plan.rst, the plans its rounds read before the build (the regulator plan's figures are prototypes, not the built LDO); attempts/, the three recorded attempts of each row out of reach |
| scripts/ | set-up, the kit header for block runs, gen_comp.tcl (writes the generated compensation cell, xschem/tupclk_comp.sch, and R201's unit table for the layout), reduce_extracted.tcl (the simulated netlist from the extraction), layout_png.py (the layout's picture), ds_plots.tcl, jitter.tcl and ripple_sweep.tcl (the datasheet's sweeps, plots and jitter estimate) |

## Cost of a frequency point

A frequency point of the trim, tstep and model benches is the whole IP
(the drawn core as its reduced extraction, every other leaf as schematic
transistors) run 0.45 us from its operating point with a small .ic offset
on one ring node, settled (V_CTRL's per-period means within 0.1 mV over the
last 0.25 us) and measured over that window, at 200 ps largest step,
trtol 15 and KLU, in one ngspice session per corner (vref_t also runs at
trtol 15; the other decks keep ngspice's default). At tt, code 32, a
point takes 3008 time steps and 10913 Newton iterations (3498 and 12570 at
ngspice's default trtol 7), and 11.3 s of one core beside two other runs
(15.4 s at trtol 7, the two run side by side; with the two-stage LDO about
10.5-13 s alone, runs on an idle machine scattering by 15 %). Loading the matrix takes
63 % of a point and factoring it 18 %. R201's 443 unit resistors are linear elements and cost nothing
measurable (merged into 215 elements they gave the same frequency to 11
digits and the same time; design notes, CI). The single-run decks use
200 ps steps except clk (100 ps) and vref_t (1 ns).

The cost of each bench in the clean-clone `.ci/run` of commit 034515c
on 2026-12-26, on an 8-core machine with nothing else running: CPU
minutes summed over the bench's ngspice sessions (read from /proc every
2 s while it ran) and the wall time of its longest run. Both
configurations run at once, so up to sixteen sessions shared the eight
cores and a run's CPU time is larger than alone (a whole-IP point
takes about 11 s alone at tt, against about 16 s here).

| bench | runs (corners x samples x codes) | simulated per run | CPU minutes | longest run, minutes |
|---|---|---|---|---|
| trim | 3 + 20 mismatch samples at tt | 11 points (search 3, then 8 drift points) | 63.6 | 4.4 |
| tstep | 3, each two sessions side by side | 64 points | 48.7 | 11.7 |
| startup | 3 x 3 codes (32, 0, 63) | 10 us from a ramp | 41.2 | 5.4 |
| cnt | 3 | 11.3 us with the counter in d_cosim | 24.4 | 8.7 |
| score | 3 | about 10 transients of the whole core, 1.6 us each | 18.1 | 6.6 |
| vref_t | 3 | 3 x 4 us of the whole IP from its operating point | 12.0 | 4.9 |
| tmode | 3 | 6.0 us | 9.3 | 3.3 |
| ripple | 3 | 3 search points, then 3.9 us with the sine | 8.9 | 3.2 |
| itail | 3 | 3 x 3 us of the core | 8.8 | 3.1 |
| model | 3 | operating points, 6 force-mode points of the core, 5 whole-IP points, Icarus | 7.9 | 2.8 |
| clk | 3 | 1.2 us | 3.2 | 2.0 |
| core (tupclk_core) | 3 | the core alone | 2.8 | 1.6 |
| rep_ac, ldo_ac, ldo_psrr, refstart | 9, 9, 3, 3 | ac; 105 us of the reference alone | 3.5 | 1.6 |
| faults | 4 patched copies | ldo_ac, clk at tt, logic, LVS | 1.0 | 0.7 |

In all 253 CPU minutes of ngspice. The whole `.ci/run` (set-up, build,
layout and extraction, 140 tests and both sign-offs) took 34.6 minutes
of wall time (a second clean-clone run, of commit 6d67851, 35.2 minutes
with every figure the same). The same clean-clone `.ci/run`, restricted to two cores
(`taskset -c 0,1`), took 107.9 minutes on 2026-12-26 for commit 4a8bdd5,
which is before the two-stage LDO and with the start-up bench at 8 us,
with the same verdicts. Both miss the plan's budget of 20 minutes on
8 cores and 90 on 2 (signoff/pending, ci_time). The levers tried and
their measured figures are in doc/design-notes.md (CI).

The clean-clone `.ci/run` of commit 36103ac (the servo on the LDO's
nulling pair and the pm_ldo_range row, whose 81 more ldo_ac runs cost 12.2
CPU minutes) took 54.7 minutes on a later 8-core machine with nothing else
running, with 394 CPU minutes of ngspice (later clean-clone runs there,
every figure the same: commit 5516db7 63.3 minutes, 0c0f19a 61.7). That machine ran every
unchanged bench 1.5-1.9 times as long as the table above (startup 65.5,
cnt 41.7, vref_t 23.1, tmode 15.5, itail 13.0, clk 4.8 CPU minutes; the
command benches trim, tstep, ripple, model and score 211.9 together), and
there the clk deck at tt took 75 s with the servo and 86 s without it, run
side by side, so the longer run is the machine's and not the regulator's.

# tupclk

tupclk is a 50 MHz crystal-less clock generator IP for a wearable
patient-monitor SoC on SKY130 (sky130A, 1.8 V devices), supply 1.62-1.98 V,
-40 to 85 C. A three-stage differential ring runs from a 1.30 V LDO; its load
bias follows V_COMP = V_ref - I_CO*R201, set by one nfet_01v8 (M218) against a
6-bit-trimmed res_high_po (R201), whose temperature coefficient is chosen to
cancel the ring's drift. A test mux lets the production tester observe V_ref
and V_COMP or force the ring's bias, and a SystemVerilog counter counts the
clock over 16 or 1024 cycles of the tester's 10 MHz clock. The technique is
that of "A 50-MHz Clock Generator with Voltage and Temperature Compensation
Using Low Dropout Regulator" (C.-C. Wang et al.), section II.B.

```
VDD ─► bmref ─VBG─► ldo ─V_ref 1.30 V─┬──────────────┬───────────────┐
        │ IB_LDO ─────┘                ▼              ▼               ▼
        │              TRIM5..0 ─► comp (M218, R201) ─V_COMP─► tmux ─VSEL─► replica ─V_CTRL, V_BP─► ring (3 x dcell)
        └ IB_REP ──────────────────────────────────────────▲ ▲ TSEL1..0       ▲               │ OP/ON
                                                   ATEST ──┘                  └───────────────┘
VDD ─► d2s (OP/ON ─► CLK_OUT) ─► counter (SV) ─► COUNT13..0, DONE
```

Status: the whole circuit works at transistor level at every locked corner,
with the oscillator core (compensation cell, replica bias, ring) drawn in
Magic from the kit's own generators (layout/; DRC zero in KLayout's deck and
Magic's full rules, LVS match) and simulated as its extraction; the
reference, LDO, converter and test mux are schematic with estimated wire
loads. Frequency, trim, trim steps and drift after trim are met at tt,
ss_cold and ff_hot. Open (signoff/pending): the project's score row at
ff_hot on the extraction and its tail-ratio row (itail), sigma(f) before
trim against its 2 % aim, the real-number model, logic bench, flow and
datasheet. This is not a signed-off release.

![The drawn core](docs/layout.png)

The drawn core, 374 x 244 um (`make layout-png`): the trim ladder R201 (one
array of 720 unit res_high_po, dummies at every row's ends and a dummy row
above and below) with its selector rows, left; the decoders below it; the
replica and the ring (tails in one VREF well, common-centroid; each stage's
24 load units a common-centroid array, M218 among the replica's loads),
right.

## Results

Figures of the whole sign-off run in CI's `.ci/run` on a clean clone of
this commit's design (`signoff run signoff/tupclk.toml`, schematic netlists
with estimated wire loads, nothing extracted yet), worst over the corners
tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, resistors and caps high) and
ff_hot (ff, 85 C, 1.98 V, resistors and caps low) unless a corner is named.
The locked limit is the specification's; rows not met stand in
signoff/pending.

| row | limit | figure (bench, corner) | status |
|---|---|---|---|
| f_typ | 47.5-52.5 MHz at tt | 49.45 MHz (clk, tt) | met |
| f_run | 35-65 MHz | 43.48 (ss_cold) to 55.14 MHz (ff_hot) (clk, code 32) | met |
| duty | 45-55% | 50.16-50.41% (clk, ff_hot worst) | met |
| idd | <= 0.8 mA at tt | 0.301 mA (clk, tt) | met |
| trim | +-1% | +0.18% (tt, code 34), +0.17% (ss_cold, code 50), +0.09% (ff_hot, code 15) (trim) | met |
| trim_step | 0.5-0.8% | 0.608-0.700%, every step positive (tstep, all 63 steps at each corner) | met |
| trim_up | >= 3% | 8.98% (ss_cold) to 35.4% (ff_hot) (tstep) | met |
| trim_down | >= 3% | 9.24% (ff_hot) to 28.4% (ss_cold) (tstep) | met |
| drift | +-5% | -1.36/+0.05% (tt), -1.74/+0.06% (ss_cold), -1.73/+0.05% (ff_hot), worst at -40 C (trim) | met (aim +-2% met) |
| drift_mc (stretch) | +-3%, 20 samples at tt | -2.64/+0.34% (trim, tt samples; codes 25-44) | met |
| pm_ldo | >= 45 deg | 85.7 deg worst (ldo_ac, ff_hot), Tian probe, the IP's own load | met |
| pm_rep | >= 45 deg | 84.7 deg worst (rep_ac, tt) | met |
| psrr (stretch) | >= 20 dB at 1 MHz | 1.5 dB (ss_cold), 3.5 dB (tt), 5.6 dB (ff_hot) (ldo_psrr, the IP's own load) | missed, stretch |
| startup | +-2% from 5 us | 0.019% worst (startup, ss_cold) | met |
| ref_start | 0.98-1.02 | 0.9999-1.0000 (refstart) | met |
| observe | +-2 mV | -0.045 mV worst (tmode, tt) | met |
| force | +-1% | -0.056% worst (tmode, tt) | met |
| count16 | +-1 count | -0.11 (tt), +0.43 (ss_cold), -0.23 (ff_hot) (cnt, Verilator in d_cosim) | met |
| model, long_gate | +-1%, +-1 count | model not built | pending |
| logic_bench, flow_* | 0 failures, slack >= 0, 0 violations | logic bench and flow not built | pending |
| duty_trimmed (project) | 45-55% at the trimmed code, 9 points | 49.88-50.38% (trim) | met |
| pm_ldo_ends (project) | >= 45 deg at codes 0, 63 | 82.7 deg worst (ldo_ac, ff_hot, code 0) | met |
| pm_rep_ends (project) | >= 45 deg at codes 0, 63 | 84.4 deg worst (rep_ac, tt, code 0) | met |
| startup_ends (project) | +-2% at codes 0, 63 | 0.034% worst (startup, ss_cold, code 63) | met |
| vref_t (project) | +-3 mV | -0.26/+0.20 mV worst (vref_t) | met |
| score (project) | +-0.04 mV/K | +0.016/-0.006 (tt), +0.026/-0.005 (ss_cold), +0.018/-0.008 (ff_hot) (score) | met |
| itail (project) | +-0.3% | -1.92/+0.89% (tt), -3.41/+1.52% (ss_cold), -1.15/+0.66% (ff_hot) (itail, code 32) | missed (pending) |
| core_f (tupclk_core) | 35-65 MHz at code 32 | met on the schematic (core); no layout yet | pending |

What the corners show: with the ring and the compensation cell designed
together (score row), the drift after trim stays within +-1.8% at every
corner, the -40 C end worst, and every corner trims (codes 15-50 of 0-63)
with at least 9% of range left. Open: the tail-ratio row, sigma(f) before
trim (3.4% against the 2% aim) and the LDO's supply rejection (stretch);
the plan's replica budget and the compensation cell's pins differ from
shared/architecture.md (signoff/pending). The crossings (make crossings)
and the convergence check (make conv) are recorded in docs/design-notes.md.

## Commands

Set-up, build and the main job (the whole IP at tt: frequency, duty, current):

    make run

Set-up, build and every test, as CI runs them (the tcltest suite, then the
whole sign-off, which prints signoff/pending):

    make check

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
`make layout-png` (docs/layout.png, KLayout),
`make cosim` (the counter for ngspice's d_cosim), `make test` (tcltest
only), `make blk DECK=benches/blk/NAME.sp CORNER=tt|ss_cold|ff_hot` (block
runs of the design-review records), `signoff sim signoff/tupclk.toml BENCH
--corner tt` (one bench at one corner). Outside CI, with their results in
docs/design-notes.md: `make score` (the ring/cell co-design score table),
`make repmc` (the replica's and cell's mismatch), `make crossings` (each
block's shortest bench at the crossing corners), `make conv` (the frequency
against reltol and time step); `make comp-sch` re-writes the generated
compensation cell from scripts/gen_comp.tcl.

## Files

| folder | what |
|---|---|
| xschem/ | leaf cells, hand-written xschem schematics: tupclk_bmref, tupclk_ldo, tupclk_comp, tupclk_dcell, tupclk_replica, tupclk_d2s, tupclk_tmux |
| spice/ | hand-written levels above: tupclk_ring, tupclk_core, tupclk (the IP) |
| layout/ | the drawn core in Magic Tcl: tupclk_core.tcl (places and joins the blocks), one block a file: ladder.tcl (R201 and its selector), dec.tcl (trim decoders), rr.tcl (replica, ring, M218); r201_units.tcl, R201's unit table written by scripts/gen_comp.tcl |
| benches/ | ngspice decks and Tcl command benches of the sign-off; benches/blk/ block runs |
| meas/ | measurements in Tcl (crossings, frequency, duty, settling, averages) |
| rtl/ | the counter (SystemVerilog) and its d_cosim wrapper |
| tb/ | the counter's dead-clock and long-START bench (Icarus) |
| tests/ | tcltest suite (tests/all.tcl), cases/, fixtures/, faults/ (planted faults) |
| signoff/ | sign-off configuration, the locked limits copy, pending list |
| docs/ | design notes: each failure (cause, fix), the sweep rounds, the attempts at missed rows |
| doc/ | the design review (design_review.rst: every finding with its case, severity, fix and test) and the corner plan it read |
| scripts/ | set-up, the kit header for block runs, gen_comp.tcl (writes the generated compensation cell, xschem/tupclk_comp.sch, and R201's unit table for the layout), reduce_extracted.tcl (the simulated netlist from the extraction), layout_png.py (the layout's picture) |

## Cost of a frequency point

A frequency point of the trim and tstep benches is the whole IP (every leaf
as transistors, schematic) run 0.45 us from its operating point with a small
.ic offset on one ring node, settled (V_CTRL's per-period means within
0.1 mV over the last 0.25 us) and measured over that window, at 200 ps
largest step with KLU, in one ngspice session per corner. In the CI run
below a point took 11.2 s of one core (8 runs at once); the first circuit's
took 3.1-3.4 s on an idle machine. The compensation cell's ladder (443 unit
resistors, 184 MOS of selector and decoders) and the larger replica and
converter make the difference. The single-run decks use 100 ps steps.

| bench | runs (corners x samples x codes) | simulated per run | one run, one core (CI) |
|---|---|---|---|
| clk | 3 | 1.2 us | about 45 s |
| trim | 3 + 20 mismatch samples at tt | 16 points | about 3 min |
| tstep | 3 | 64 points | about 12 min |
| startup | 3 x 3 codes (32, 0, 63) | 15 us from a ramp | about 7.5 min |
| tmode | 3 | 6.0 us | about 3.5 min |
| cnt | 3 | 11.3 us with the counter in d_cosim | about 8 min |
| itail | 3 | 3 x 3 us of the core | about 2.3 min |
| score | 3 | 12-14 transients of the ring, 3 us each | about 1.6 min |
| ldo_ac, rep_ac | 3 x 3 codes | ac | seconds |
| ldo_psrr, refstart, vref_t | 3 | ac; 105 us of the reference alone; operating points | seconds |

The whole `.ci/run` on a clean clone (set-up, build, tests and both
`signoff run`s) took 35.6 and 32.2 minutes of wall time on 8 cores in two
clean-clone runs (the first run's whole-IP
sign-off 34.5 of them; about 224 minutes of CPU, summed from each run's
time), over the 30-minute aim (signoff/pending, ci_time);
on a 2-core machine expect about two hours. Before the corner work it took
14.9 minutes (97 minutes of CPU).

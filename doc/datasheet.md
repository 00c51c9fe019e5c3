# tupclk: 50 MHz crystal-less clock generator (SKY130)

Datasheet of the IP as built in this repository. Every figure names its run:
the bench (a sign-off bench of signoff/tupclk.toml, or a datasheet sweep of
`make datasheet-plots`), the corner, and the netlist: *extracted* (the drawn
core as its reduced extraction, the reference, LDO, converter and test mux
as schematics with estimated wire loads), *schematic*, or *model* (the
real-number SystemVerilog model). Corners: tt (tt, 27 C, 1.8 V), ss_cold
(ss, -40 C, 1.62 V, resistors and capacitors high) and ff_hot (ff, 85 C,
1.98 V, resistors and capacitors low). Sign-off figures are those of CI's
run (`.ci/run`, `signoff run signoff/tupclk.toml`) named under
"Electrical characteristics". This IP is not a signed-off release: the rows
in signoff/pending are open.

## Description

tupclk makes a 50 MHz clock for a wearable patient-monitor SoC without a
crystal. A three-stage differential ring oscillator runs from an internal
1.30 V regulator; its load bias V_CTRL copies V_COMP = V_ref - I_CO x R201,
set by one diode-connected nfet (M218) against a 6-bit-trimmed poly
resistor (R201, res_high_po). The resistor's temperature coefficient and
M218's threshold are chosen so that the ring's frequency drift over
temperature cancels: after a one-point trim at 27 C and 1.8 V the frequency
stays within about 1.7 % over 1.62-1.98 V and -40 to 85 C. A test
multiplexer lets the production tester observe V_ref or V_COMP on one
analog pin, or force the ring's bias from it; an edge counter, clocked by
the tester's 10 MHz clock, measures the output frequency on the die.

Features:
- 50 MHz after trim, within +-1 % at 27 C, 1.8 V at every process corner.
- Drift after trim within -1.8/+0.5 % over supply and temperature (trim
  bench and datasheet sweep, extracted, every corner).
- One supply, 1.62-1.98 V; 0.37 mA at tt.
- 6-bit trim by pins, 0.6-0.7 % a code, at least 9 % of range beyond the
  process corners.
- Start-up without a kick: within 2 % of final from 5 us after a 1 us
  supply ramp (-0.88 % worst, ss_cold, code 32; startup bench, extracted).
- Test modes: observe V_ref, observe V_COMP, force; on-die counter with a
  16 or 1024-cycle gate.

## Block diagram

```
VDD ─► bmref ─VBG─► ldo ─V_ref 1.30 V─┬──────────────┬───────────────┐
        │ IB_LDO ─────┘                ▼              ▼               ▼
        │              TRIM5..0 ─► comp (M218, R201) ─V_COMP─► tmux ─VSEL─► replica ─V_CTRL, V_BP─► ring (3 x dcell)
        └ IB_REP ──────────────────────────────────────────▲ ▲ TSEL1..0       ▲               │ OP/ON
                                                   ATEST ──┘                  └───────────────┘
VDD ─► d2s (OP/ON ─► CLK_OUT) ─► counter (SV) ─► COUNT13..0, DONE
```

| block | what it does |
|---|---|
| bmref | beta-multiplier reference with start-up: VBG 0.78 V and the bias currents |
| ldo | error amplifier of two stages (differential pair, common-source stage) driving a pfet_01v8_lvt pass device, Miller-compensated by cap_mim_m3_1 with a triode-MOS nulling pair whose pfet gate a replica servo sets, so the pair holds 7.4-12.3 kOhm over supply and temperature at the tt, ss and ff processes (operating points, code 32); VBG low-passed (0.75 MOhm, 0.5 pF) with a start-up switch: V_ref 1.30 V for the core |
| comp | the compensation cell: M218 against R201, 6-bit trim (geometric ladder), decoders from VDD |
| tmux | test multiplexer: break-before-make, at least 50 ns make delay, lvt transmission gates |
| replica | replica bias: sets the ring's V_BP so that its high level equals VSEL, and V_CTRL |
| ring | three differential delay cells (pfet_01v8_lvt pairs, nfet_01v8 symmetric loads) |
| d2s | differential to single-ended converter, CMOS output buffer |
| counter | SystemVerilog edge counter for the production tester (rtl/tupclk_counter.sv) |

The core (comp, replica, ring) is drawn in Magic (374 x 244 um):

![The drawn core](layout.png)

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62-1.98 V | the only supply |
| VSS | supply | 0 V | ground |
| TRIM5..TRIM0 | in | VDD CMOS | trim code, 0-63; default 32; a higher code gives a higher frequency |
| TSEL1, TSEL0 | in | VDD CMOS | test mode: 00 normal, 01 observe V_ref, 10 observe V_COMP, 11 force |
| ATEST | in/out | 0-1.3 V | analog test pin; pad and ESD belong to the SoC |
| CLK_OUT | out | VDD CMOS | the clock; drives the counter and the SoC's clock root (50 fF load in the benches) |
| TCLK | in | VDD CMOS | counter: the tester's 10 MHz clock |
| RST_N | in | VDD CMOS | counter: reset, active low (asynchronous assertion) |
| START | in | VDD CMOS | counter: a rising edge starts one measurement |
| GSEL | in | VDD CMOS | counter: gate of 16 (0) or 1024 (1) TCLK cycles; hold steady from START to DONE |
| COUNT13..COUNT0 | out | VDD CMOS | counter: the edge count, saturating at 16383 |
| DONE | out | VDD CMOS | counter: the count is valid |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| junction temperature | -40 | 27 | 85 | C |
| CLK_OUT load | | 50 | | fF |
| ATEST: tester load (pad, meter) | | 2 pF pad, 100 MOhm and 20 pF meter | | |
| ATEST: forcing source (mode 11) | 0.5 | V_COMP | 1.3 | V, through 1 kOhm |
| TCLK | | 10 | | MHz |

## Electrical characteristics

Figures of CI's sign-off run of commit 36103ac (`.ci/run` on a clean
clone, `signoff run signoff/tupclk.toml`), min and max over the three
corners unless a corner is named; the run column names the bench and the
netlist (ext.: extracted core; sch.: schematic; model; RTL; routed). Each
row's limit is the specification's (signoff/tupclk.limits.toml) or the
project's own (signoff/tupclk.toml). Rows marked "datasheet sweep" come
from `make datasheet-plots` (outside CI), run before the two-stage LDO,
and have not been run again since.

| parameter | conditions | min | typ (tt) | max | unit | limit | run |
|---|---|---|---|---|---|---|---|
| frequency, untrimmed | code 32, the corner's T and VDD | 44.26 (ss_cold) | 49.43 | 53.80 (ff_hot) | MHz | 35-65; tt 47.5-52.5 | clk, ext. |
| frequency error after trim | 27 C, 1.8 V, trimmed code (tt 34, ss_cold 49, ff_hot 17) | -0.07 (ss_cold) | +0.12 | +0.29 (ff_hot) | % | +-1 | trim, ext. |
| trim step | each of the 63 one-code steps, 27 C, 1.8 V | 0.598 (ff_hot) | 0.613-0.682 | 0.690 (ss_cold) | % | 0.5-0.8 | tstep, ext. |
| trim reach above 50 MHz | code 63, 27 C, 1.8 V | 9.04 (ss_cold) | 20.18 | 33.46 (ff_hot) | % | >= 3 | tstep, ext. |
| trim reach below 50 MHz | code 0, 27 C, 1.8 V | 10.15 (ff_hot) | 19.92 | 27.43 (ss_cold) | % | >= 3 | tstep, ext. |
| drift after trim | -40/27/85 C x 1.62/1.8/1.98 V, from the trimmed 27 C, 1.8 V frequency | -1.72 (ff_hot) | -1.57/+0.26 | +0.37 (ff_hot) | % | +-5 | trim, ext. |
| drift after trim, six temperatures | -40, -15, 10, 27, 55, 85 C x 1.62/1.8/1.98 V, one-stage LDO | -1.63 (ff process) | -1.55/+0.45 | +0.45 (tt) | % | - | datasheet sweep (doc/ds_drift.txt), ext. |
| drift after trim, mismatch | 20 samples at tt, each trimmed (codes 27-47) | -2.15 | | +1.60 | % | +-3 (stretch) | trim, ext., mismatch |
| frequency spread before trim | 20 mismatch samples at tt, code 32: sigma | | 3.2 (mean 49.05 MHz) | | % | aim 2 (missed) | trim, ext., mismatch |
| supply sensitivity | 27 C, 1.62-1.98 V, trimmed code, one-stage LDO | +0.31 (ff process) | +0.33 | +0.40 (ss process) | %/V | - | datasheet sweep (doc/ds_supply.txt), ext. |
| supply sensitivity, 1 MHz ripple | the ripple row's runs: half the period deviation's peak to peak over the sine's 10 mV amplitude | 6.9 (ff_hot) | 9.8 | 20.7 (ss_cold) | %/V | - | ripple, ext. |
| supply ripple, 1 MHz | 20 mV pp sine on VDD behind 0.5 Ohm, trimmed code, the corner's T and VDD, every period against the settled frequency | -0.18 (ss_cold) | -0.09/+0.11 | +0.23 (ss_cold) | % | +-0.5 (aim +-0.2) | ripple, ext. |
| duty cycle | code 32, every settled period at VDD/2 | 50.15 | 50.15-50.17 | 50.38 (ff_hot) | % | 45-55 | clk, ext. |
| duty cycle, trimmed | trimmed code, the nine drift points | 49.88 (ss_cold) | 49.98-50.32 | 50.40 (ff_hot) | % | 45-55 | trim, ext. |
| supply current | tt, code 32, test mode off, 50 fF on CLK_OUT | | 0.366 | | mA | <= 0.8 | clk, ext. |
| V_ref | 27 C, the corner's process and supply | 1.2782 (ff_hot) | 1.2992 | 1.3199 (ss_cold) | V | - | vref_t, sch. LDO, ext. load |
| V_ref over temperature | -40 and 85 C against 27 C | -0.74 (ff_hot) | -0.62/+0.45 | +0.60 (ff_hot) | mV | +-3 | vref_t, sch. LDO, ext. load |
| supply rejection | VDD to V_ref at 1 MHz, the IP's own load | 23.6 (ss_cold) | 25.4 | 25.9 (ff_hot) | dB | 20 (stretch) | ldo_psrr, sch. LDO, ext. load |
| LDO phase margin | the IP's own load, codes 0, 32, 63, at the corner's T and VDD | 55.9 (ff_hot, code 0) | 66.1-68.2 | 71.6 (ss_cold, code 63) | deg | >= 45 | ldo_ac, sch. LDO, ext. load |
| LDO phase margin, every crossing | -40/27/85 C x 1.62/1.8/1.98 V x codes 0, 32, 63 at each corner's process and passives | 55.9 (ff process, 85 C, 1.98 V, code 0) | 61.4-72.9 | 75.7 (ss process) | deg | >= 45 | ldo_ac, sch. LDO, ext. load |
| replica loop phase margin | codes 0, 32, 63 | 83.9 (ss_cold, code 0) | 83.9-84.6 | 84.9 (ss_cold, code 63) | deg | >= 45 | rep_ac, ext. |
| start-up | 1 us supply ramp from 0 V, every period from 5 us against final, codes 0, 32, 63 | -0.88 (ss_cold, code 32) | -0.101..+0.023 | +0.111 (ss_cold, code 63) | % | +-2 | startup, ext. |
| start-up, first edge and 2 % | tt, code 32, 1 us ramp, one-stage LDO | | 0.81 and 1.82 | | us | - | datasheet sweep (doc/ds_startup.txt), ext. |
| reference start, slow ramp | 100 us against 1 us ramp, same time after full supply | 0.99996 (ss_cold) | 1.0000 | 1.0000 | ratio | 0.98-1.02 | refstart, sch. |
| observe error | ATEST minus V_ref (mode 01), minus V_COMP (mode 10), tester load | -0.122 (ss_cold) | -0.040/-0.020 | -0.017 (ff_hot) | mV | +-2 | tmode, ext. |
| force error | frequency in mode 11 with ATEST at the observed V_COMP, against mode 00 | -0.217 (ss_cold) | -0.056 | -0.037 (ff_hot) | % | +-1 | tmode, ext. |
| counter, 16-cycle gate | code minus the measured f x 16 / 10 MHz (Verilator in d_cosim) | -0.08 (tt) | -0.08 | +0.20 (ss_cold) | count | +-1 | cnt, ext. + RTL |
| counter, 1024-cycle gate | code minus f x 1024 / 10 MHz, the model's clock | -0.75 (ff_hot) | -0.75..+0.29 | +0.53 (ss_cold) | count | +-1 | model, model + RTL |
| model against transistors | -40/0/27/50/85 C, trimmed code, the corner's supply | -0.12 (ff_hot) | -0.11..+0.03 | +0.07 (ss_cold) | % | +-1 | model, model vs. ext. |
| period jitter | tt, 27 C, 1.8 V, code 34, 1 kHz-20 GHz, one-stage LDO | | 26.5 (estimate) | | ps rms | - | make jitter, .noise, ext. |

The core alone (signoff/tupclk_core.toml, kind analog, its extraction):
49.96 MHz (tt), 43.40 MHz (ss_cold), 55.44 MHz (ff_hot) at code 32 (core
bench; row core_f, 35-65 MHz); DRC zero, LVS match.

Rows open in this run (signoff/pending): the project's score row at ff_hot
(-0.046 mV/K against +-0.04) and its tail-ratio row itail (-3.34/+1.51 % at
ss_cold against +-0.3 %), both out of reach on three recorded attempts;
the aims sigma(f) 2 % and CI's time.

## Plots

Made by `make datasheet-plots` (scripts/ds_plots.tcl) and, for the ripple
plot, `make ripple-sweep` (scripts/ripple_sweep.tcl), both outside CI. Each
plot's numbers, its run and its cost are in the text file beside it.

![Frequency against temperature after trim](ds_drift.png)

Frequency against temperature after trim at each corner's process and at
1.62, 1.8 and 1.98 V, each corner trimmed at 27 C and 1.8 V (left axis), and
the uncompensated case at tt (right axis: test mode 11 with ATEST held at
the trimmed V_COMP of 27 C, so that the bias no longer follows
temperature): after trim -1.55/+0.45 % at tt, -1.25/+0.13 % at the ss process and
-1.63/+0.39 % at the ff process over -40 to 85 C and 1.62-1.98 V, worst at
85 C and 1.62 V; uncompensated, -27.4 % at -40 C and +15.3 % at 85 C, a
span about twenty times the trimmed one (doc/ds_drift.txt; extracted).

![Frequency against trim code](ds_trim.png)

Frequency against trim code at 27 C and 1.8 V: 40.11-60.13 MHz over codes 0-63 at tt, every step 0.611-0.678 %;
36.35-54.56 MHz at the ss process and 45.01-66.77 MHz at the ff process
(every eighth code and 63), so each process reaches 50 MHz with 9 % or more
of range to spare (doc/ds_trim.txt;
extracted).

![Start-up](ds_startup.png)

Start-up from a 1 us supply ramp, tt, code 32, made with the one-stage
regulator: the first CLK_OUT edge 0.81 us after the ramp starts; every period
within 2 % of final from 1.82 us, within 0.1 % from 2.49 us; final
49.489 MHz (doc/ds_startup.txt; extracted). The plot and these times do not
hold for the two-stage regulator as built, whose V_ref settles behind the VBG
filter; for it the start-up row of the table stands: within 2 % of final from
5 us, -0.88 % worst (startup bench, ss_cold, extracted).

![Supply sensitivity](ds_supply.png)

Frequency against supply at 27 C at each corner's trimmed code: +0.33 %/V at tt, +0.40 %/V at the ss process, +0.31 %/V at the ff
process: 0.11-0.15 % over 1.62-1.98 V (V_ref moves 1.4 mV over that range
at tt)
(doc/ds_supply.txt; extracted).

![Frequency under supply ripple](ds_ripple.png)

Frequency under supply ripple at tt and code 34: a sine of 20 mV pp on VDD
behind 0.5 Ohm from 0.1 to 10 MHz, three whole cycles from a settled
start, every period against the settled 50.065 MHz. The deviation stays
within -0.22/+0.19 % over the whole range, with its largest swing at
2 MHz, where V_ref carries 4.3 mV pp of the ripple, and -0.08/+0.10 % at
1 MHz (1.8 mV pp on V_ref). Below 1 MHz the reference's own rejection
sets it (0.9-2.0 mV pp on V_ref, -0.12/+0.11 % at 0.5 MHz), and above
2 MHz the regulator's loop gain is spent while the VBG filter and the
ring's supply rejection take over. As a sensitivity that is 6.5-20 %/V,
20-61 times the static 0.33 %/V (`make ripple-sweep`, doc/ds_ripple.txt;
two-stage regulator before its nulling servo, extracted core; not run
again since: at 1 MHz the ripple bench moved from -0.08/+0.10 % to
-0.09/+0.11 % at tt with the servo). Before the two-stage regulator the
same sweep peaked at -0.64/+0.64 % at 1 MHz.

## Period jitter (estimate)

26.5 ps rms period jitter of CLK_OUT, 0.13 % of the period: an
**estimate** from .noise (ngspice has no periodic noise analysis, and its
devices are silent in transient), not a measurement. tt, 27 C, 1.8 V, code
34, extracted core (`make jitter`, scripts/jitter.tcl; method, band and
every contribution in doc/ds_jitter.txt). Each ring stage is opened in
turn with its inputs held at the ring's crossing; its differential output
noise over its slew at the crossing gives the time noise of its two
transitions a period. The bias path (reference, LDO, compensation cell,
replica, test mux) is run with the ring held at its crossing, and its noise
on V_CTRL, V_BP and V_ref is turned into frequency noise by the ring's
measured gains (5.34 %, -2.29 % and 2.35 % per 10 mV) and averaged over a
period. Band 1 kHz to 20 GHz (a 1 ms observation): 26.5 ps; from 1 MHz up,
17.3 ps, so most of it is slow wander from the bias path. Largest shares:
the replica bias 17.5 ps, the reference 14.1 ps, the compensation cell
8.6 ps, each ring stage 6.2 ps. Not included: the converter's own edge
noise, the ring loads' common-mode noise, supply noise.

Resistor noise: with this ngspice and kit, .noise gives res_high_po its
4kTR (checked on every run: 0.999 of 4kT R/2 for a divider), so R201's and
the divider's thermal noise is already in the figures above. The
hand-computed 4kTR through each resistor's transfer (R201 0.81 ps, R202
0.82 ps, R203 0.67 ps) agrees with .noise's own terms and is printed as a
check, not added again.

## Trim procedure (production test, 27 C, 1.8 V)

1. Power the IP at 1.8 V and 27 C, TSEL = 00, TRIM = 32. Wait at least
   5 us after the supply is up (start-up).
2. Measure the frequency with the counter: RST_N high, GSEL = 1, a rising
   edge on START; wait 3 TCLK cycles before polling DONE (DONE and COUNT
   fall to 0 on the third TCLK edge after START rises, so that the previous
   result is never read); DONE rises 1109 TCLK cycles after START's edge
   (101 on the 16-cycle gate). f = COUNT x 10 MHz / 1024: one count is
   9.77 kHz, 0.02 % of 50 MHz, with +-1 count of phase error.
3. Search the code: the frequency rises with the code by 0.6-0.7 % a code.
   From code 32, predict the code as 32 + ln(50 MHz / f) / ln(1.0064),
   measure it, then measure the neighbour that brackets 50 MHz; keep the
   highest code at or below 50 MHz or the next code up, whichever is
   nearer. This takes three or four measurements (the trim bench's search,
   benches/lib/trimsearch.tcl; a 6-bit successive approximation gives the
   same code in seven or eight). Each new code takes effect at once: wait
   1 us (V_CTRL settles in about 0.1 us) before the next START.
4. Store the code in the SoC's fuses or register that drives TRIM5..0.

## Test-mode sequence (tester)

TSEL changes one bit at a time, along 01 - 00 - 10 - 11. The mux opens
every switch at once and closes the new one only after TSEL has been stable
for its make delay (60-93 ns over corners, at least 50 ns), so no in-between
mode connects.

1. Mode 01, observe V_ref: read ATEST with the meter after 0.6 us.
2. Mode 00, normal: the ring runs on V_COMP. Pre-charge the pad with the
   forcing source at 0.75 V, the middle of the V_COMP that mode 10 reads
   (0.71-0.80 V over the corners), and take the source off before mode 10.
   Otherwise the pad's charge, held at V_ref from mode 01, moves V_COMP by
   about 0.27 V when the observe switch closes and takes over 1 us to
   recover.
3. Mode 10, observe V_COMP: read ATEST after 2.8 us.
4. Set the forcing source to the reading and connect it (through 1 kOhm)
   while still in mode 10; then mode 11, force: V_COMP is disconnected and
   ATEST drives the replica bias. The frequency with the forced bias agrees
   with normal mode within the force row's +-1 %. Sweeping the source
   measures the ring's law f = g(V_CTRL) on the die.

## Edge counter

TCLK-domain gate of 16 or 1024 cycles after START (two synchroniser flops
and an edge detect, then 2 cycles of clear and 40 of arming); the gate
crosses into the CLK_OUT domain through two flops, so both its edges are
delayed alike; a 14-bit count, saturating at 16383; 40 cycles of wait, then
the count is captured on the TCLK side and DONE rises. A stopped CLK_OUT
(held low or high) reads 0 with DONE on time; a CLK_OUT of 1 MHz or more is
counted right. Expected code: f x N / 10 MHz, +-1. Routed through the kit's
stock OpenROAD flow (sky130hd): CLK_OUT constrained at 100 MHz and TCLK at
10 MHz, the crossings declared as the synchronisers they are, slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5 % derate:
setup slack 1.862 ns (slow), hold slack 0.072 ns (fast), no routing DRC or
antenna violation (bench flow, routed, OpenRCX parasitics; the flow's
`make lvs` fails as installed and is left out). The self-checking bench
around the model (54 checks) and the reset test (7 checks, any unknown
output after reset fails) pass in Icarus (bench logic).

## Real-number model

model/tupclk_model.sv is a SystemVerilog real-number model of the
oscillator (V_ref, V_COMP(T, code), the ring's f = g(V_CTRL, T)), with
inputs temperature, supply and trim code and a clock output; its constants
come from block runs at the same corner (bench model). At each corner the model bench fits the
constants from the corner's own block runs, finds the trimmed code from
the law (the same codes as the trim bench: 34, 49, 16), and compares the
model with the whole IP's transistors at -40, 0, 27, 50 and 85 C (0 and
50 C are not fitting points): -0.113..+0.031 % (tt), +0.021..+0.103 %
(ss_cold), -0.138..+0.046 % (ff_hot) (row model, +-1 %). Driving the
counter on the 1024-cycle gate, it reads f x 1024 / 10 MHz within
-0.44..+0.93 count (row long_gate). At tt the law is V_ref = 1.3002 V +
4.0 mV/V (VDD - 1.8 V); V_COMP = 0.7511 V + 0.794 mV a code (about code
32) - 0.429 mV/K; f = 50 MHz exp(8.00/V (V_CTRL - V_N(T))) with V_N =
0.7524 V - 0.407 mV/K (plus small quadratic terms): at the trimmed code 34
the cell's linear temperature term, -0.426 mV/K, and the ring's need,
-0.407 mV/K, differ by 0.019 mV/K (model bench, tt, extracted core; the
constants of every corner are printed in its run). Normal mode only; the
model's defaults are the tt fit.

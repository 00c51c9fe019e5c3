# tupclk design-review table

Each finding of the plan's design review (R1-R12) and of its second review
(S1-S3), the test or run that answers it, its result and its status. Every
figure names its run: bench or block deck, corner, netlist. All netlists
here are schematic (xschem leaves, estimated wire loads); nothing is drawn
yet. "Block run" means `make blk DECK=...` or a script under benches/blk,
outside sign-off; "signoff sim" means `signoff sim signoff/tupclk.toml BENCH
--corner C`; "signoff run" the whole sign-off.

| finding | test or run | result | status |
|---|---|---|---|
| R1 trim switches gated from VDD | benches/blk/ipsweep_r1r7.tcl (whole IP, schematic): f at codes 0, 32, 63 against VDD 1.62/1.8/1.98 V at ss_cold (-40 C) and ff_hot (85 C) | largest change from 1.8 V: -0.017% (ss_cold, code 63), -0.024% (ff_hot, code 0 and 32); switches are pfet_01v8_lvt at R201's V_ref end, driven from V_ref | closed for the schematic |
| R2 LDO dropout at ss/-40/1.62 | benches/blk/refldo_r2.sp at ss_cold, tt, ff_hot, 0.49-0.61 mA load | dropout (V_ref 3 mV below its 1.8 V value) 0.119 V at ss_cold, 0.132 V tt, 0.157 V ff_hot (limit 0.22 V); line 1.6 mV over 1.62-1.98 V at ss_cold; V_ref at its own +1.6% there (the +2% case not run) | closed for the schematic; +2% case open |
| R2 PM at 1.62 V | ldo_ac (Tian probe on the loop copy, the IP's own load) by `signoff sim ... ldo_ac --at vdd=1.62` at tt and ff_hot (ss_cold runs at 1.62 V already), codes 32, 0, 63 | tt 97.1 / 95.7 / 98.6 deg; ff_hot (85 C) 86.4 / 84.6 / 88.3 deg; ss_cold (1.62 V, -40 C) in the CI signoff run: 105.2 / 107.5 / 102.1 deg | met |
| R3 V_ref slope and process accuracy | benches/blk/refldo_r3.sp, -40/27/85 C at tt, ss (1.62 V), ff (1.98 V), 300 uA | tt 1.3045/1.3004/1.3079 V; ss 1.3213/1.3163/1.3225 V; ff 1.2903/1.2876/1.2971 V: bowed, ends 3-9.5 mV above 27 C; corners agree within about +-1.2 mV (-40 C) and +-1.7 mV (85 C) | spread met; the bow (about 0.6% of f) open for the corner work |
| R4 frequency law and compensation sign | benches/blk/core_g.sp, g(V_CTRL, T) with VSEL forced, at tt, ss_cold, ff_hot | target dV_COMP/dT -0.170 (tt), -0.067 (ss), -0.409 (ff) mV/K; the cell gives -0.151, -0.177, -0.103 mV/K; dln f/dV_CTRL 6.1/6.7/5.5 per V. The target is negative at every corner, against the plan's positive estimate | tt close; process dependence of the target open (see signoff/pending) |
| R5 crossing headroom | benches/blk/core_cross.sp, VDD 1.62 V, code 32 | tail V_SD at the crossing 368 mV (ss/-40, V_ref 1.27), 387 mV (ss, 1.30), 429 mV (ff/85, 1.27), 450 mV (ff, 1.30); least over a period 359 mV | closed for the schematic |
| R6 trim reach and step uniformity | tstep at tt, ss_cold, ff_hot (signoff run); benches/blk/core_codes.sp | steps 0.42-0.73% with one negative step at ff_hot (rows need 0.5-0.8%); reach above 50 MHz 12.9% (ss_cold) to 48.5% (ff_hot), below 12.7% (tt), 21.4% (ss_cold), -6.5% (ff_hot); code 32 runs 50.6 MHz (clk, ss_cold), 51.1 MHz (tt), 73.9 MHz (ff_hot): spread beyond the budget's 0.84-1.16 | open (signoff/pending; three attempts in the design notes) |
| R7 supply share | benches/blk/ipsweep_r1r7.tcl at code 32 | f against 1.8 V: -0.014/+0.004% (ss_cold), -0.024/+0.018% (ff_hot); V_CTRL - VSEL -0.45 mV (ss_cold), +0.27 mV (ff_hot), constant within 4 uV over VDD; V_ref moves 1.4 mV over 1.62-1.98 V (ss_cold) | closed for the schematic |
| R8 code-dependent compensation | drift at codes 0, 32, 63 at -40 and 85 C at every corner | not run | open for the corner work |
| R9 test-mode changes | benches/blk/outmux_r9.sp (tmux with stand-ins for V_COMP 20 kOhm/3 pF, V_ref 200 ohm/10 pF, VSEL a gate + 1 pF, tester on ATEST): all 12 changes, pin skew 0 and 20 ns either way, source sequenced and left connected, at tt, ss_cold, ff_hot; tmode on the whole IP | no forbidden switch closed in any run (make delay 60-93 ns over process, temperature and supply, outmux_r9); switching alone disturbs V_COMP by 0.44-0.77 mV, VSEL 0.67-1.09 mV, V_ref 0.36-0.39 mV; but closing an observe switch dumps the pad's held charge: V_COMP moves 265-287 mV on entering 10 with the pad at 1.3 V, V_ref 80-121 mV on entering 01 with the pad at 0 V; with the source left connected V_COMP moves up to 20 mV and VSEL 36 mV (01 to 11) | switching met; pad charge open: fixed in the tester sequence (pad pre-charged to the nominal V_COMP in mode 00, tmode), no fix inside the IP yet |
| R10 TG dead zone | benches/blk/outmux_ron.sp, worst TG Ron over 0.5-1.3 V | 13.3 kOhm (ss/-40/1.62, near 0.9 V), 9.8 kOhm (ss/-40/1.98), 4.4 kOhm (ff/85/1.62), 2.9 kOhm (ff/85/1.98), 4.3 kOhm (tt); limit 50 kOhm; tmode observe error -0.11 to -0.02 mV | closed for the schematic |
| R11 stopped CLK_OUT | tb/tupclk_counter_r11_tb.sv (Icarus, tests/counter.test) | CLK_OUT held low and held high read 0 with DONE on time (102 TCLK cycles), 1 MHz reads 2, 200 MHz on the long gate saturates at 16383, no unknown output; the first run found a stale DONE and COUNT right after START (fixed, see design notes) | closed |
| R12 CI time | whole-IP frequency point, measured (benches/blk/ipsweep_r1r7.tcl at tt, idle machine); the CI run's own time | 3.1-3.4 s of one core a point (0.45 us from the operating point, 200 ps steps, KLU, one session per corner); the whole .ci/run on a clean clone took 14.9 min on 8 cores (97 min of CPU); 20.6 min with the earlier 6-8 s points; table of runs x cost in README | met |
| S1 duty, start-up and replica PM at the shipped code | project rows duty_trimmed (trim bench, trimmed code, 9 points), pm_ldo_ends, pm_rep_ends, startup_ends (codes 0 and 63) | duty 49.95-54.76% at the trimmed code over the nine points (trim, worst ff_hot); LDO PM 78.2 deg worst (ldo_ac, ff_hot, code 0); replica PM 77.5 deg worst (rep_ac, ss_cold, code 0); start-up error -0.28% worst (startup, ss_cold, code 63) | fixed: rows added, met on the schematic |
| S2 a long START clears the count during its gate | counter starts on START's sampled rising edge, clears with an internal registered pulse, opens the gate only after the clear's release has crossed; R11 bench holds START 4 cycles and until DONE | both read 80 at 50 MHz | fixed |
| S3 force sequence lets VSEL droop through the meter | tmode follows the corrected sequence: read V_COMP in mode 10, set and connect the source there, then enter 11 (leaving through 10 before disconnecting is the datasheet's order; tmode ends in 11) | force_err_pct -0.08% (tt), -0.18% (ss_cold) (tmode, schematic) | fixed in the sequence |

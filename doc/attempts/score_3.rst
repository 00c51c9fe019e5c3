Score row, attempt 3: node capacitor W 31 on a copy
====================================================

Change: the node capacitor at W 31, between attempts 1 and 2, on a copy of
the drawn core (schematic and layout, re-extracted), not built.

Run: bench score on the re-extracted copy at the three corners; clk at tt.

Result: -0.004/-0.035 mV/K (tt), +0.020/-0.025 (ss_cold), -0.008/-0.037
(ff_hot): the row is met at every corner on the copy. The cost: f at code
32 rises about 4.9 % at every corner, so the ring runs at 51.90 MHz at tt
(clk), 1.2 % inside f_typ's 52.5 MHz against the plan's +-2 % extraction
budget, and ff_hot trims near code 3 (the score bench's continuous code
3.3, against 10 at W 33), so code 0 reaches only about 5.6 % below 50 MHz
there (estimated from the shift in f; tstep not run), against 9.99 % as
built.

Why it is not built: within this topology the node capacitor is the only
lever left on ff_hot's hot span, and it trades the score against f_typ's
margin and ff_hot's downward trim reach. That reach is already short of
what local mismatch needs (sigma(f) before trim 4.2 % over the 20 drift_mc
samples, tt), so the width that meets the score spends the margin that the
yield needs. The drift rows the score stands for are met as built
(-1.62/+0.30 % worst, ff_hot; trim bench, extracted). The best figure as
built stays -0.046 mV/K (ff_hot, hot span); the co-design is re-scored
when the loads or the ladder change.

Score row, attempt 1: node capacitor re-centred to W 33
========================================================

Change: the ring's node capacitor (nfet_01v8 to VSS on each output) from
35/1 to 33/1 in the schematic and the layout, after the drawn ring showed
21-25 fF of wire a node against the 5-7 fF first estimated.

Run: bench score on the re-extracted core (signoff sim, each corner), the
clk bench for the frequency.

Result: f re-centred (core, tt: 49.96 MHz against the schematic's 49.93),
but not the capacitor's share of the ring's need. Score -0.005/-0.039 mV/K
(tt), +0.020/-0.026 (ss_cold), -0.010/-0.046 (ff_hot) against +-0.04:
missed at ff_hot on the hot span by 0.006 mV/K. This is the core as built.

Why: the wire has no temperature term and takes the place of part of the
capacitor whose term the co-design uses (R13), so the ring's need moves
about +0.02/+0.03 mV/K and the cell's slope does not follow.

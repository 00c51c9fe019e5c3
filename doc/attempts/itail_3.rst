Tail-ratio row, attempt 3: the replica at one, four and six units
==================================================================

Change: the replica's load count (and so its tail's V_SD and share of
I_CO) at one, four and six units (corner work and mismatch rounds; six is
built).

Run: bench itail at tt, -40 C.

Result: -1.96, -2.00 and -1.92 % at -40 C (tt): no change to the ratio.

Why, and why the row is out of reach in this topology: the ratio follows
the ring tail's own V_SD at the crossing, which the replica's sizing does
not move. A cascoded tail would hold the current, but the crossing stack
at ss/-40/1.62 V leaves the tail only its weak-inversion VSD,sat of about
0.10-0.12 V with V_ref at 1.27-1.30 V (design review R19, block deck
core_cross_vsel), and a cascode needs a second VSD,sat that V_ref does not
have; a wider pair for headroom moves ff's need away from the cell's slope
(architecture, Ring law and compensation). The drift rows are met with the
ratio as it is, since the score bench measures the ring itself. Best
figure: -3.34/+1.51 % (ss_cold, extracted).

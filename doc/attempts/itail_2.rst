Tail-ratio row, attempt 2: the ratio judged on the period average
==================================================================

Change: the row judges the tail current averaged over a period of a
transient, which sets f, in place of the value at the crossing (design
review R20), and the replica's tail is kept at the ring's mean V_SD.

Run: bench itail as above, and the crossing value from block deck C.

Result: at tt the ratio at the crossing spans 0.90-0.99 over temperature,
the period average -1.9/+0.9 %: better by a factor of about five, still
six times the +-0.3 % row.

Why: averaging removes the crossing's spike but not the cold end's lower
mean V_SD, which the replica, sitting at one extreme of the swing, cannot
see.

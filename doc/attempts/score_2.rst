Score row, attempt 2: node capacitor W 38 and W 29 on copies
=============================================================

Change: the node capacitor's width alone, on copies of the drawn core
(schematic and layout alike, re-extracted), not built.

Run: bench score on each re-extracted copy, then the clk bench.

Result: W 38 moved the ring's need less negative (tt: -0.409/-0.340 against
-0.444/-0.376 mV/K at W 33) and the cell's slope at the higher code followed
only part of it: tt -0.007/-0.049 mV/K, worse. W 29: tt -0.004/-0.032 mV/K,
better by 0.007 on the hot span, but the ring at code 32 ran at 54.56 MHz at
tt (clk), past f_typ's 52.5 MHz, and at ff_hot one point of the score
bench's search gave fewer than 20 periods in its window and the run gave no
figure.

Why: f moves about 2.5 % a micrometre of capacitor, the score about 0.002
(tt) to 0.0045 (ff_hot) mV/K a micrometre, so the width that meets ff_hot's
hot span moves f by several percent at every corner.

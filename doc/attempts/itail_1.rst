Tail-ratio row, attempt 1: L=2 tails
=====================================

Change: the ring's and replica's tails from L=1 to L=2 (96/2 nf=24), for
a higher output resistance at the crossing (corner work, core r3).

Run: bench itail (core at code 32, stage 1's tail current averaged over 20
periods against 3 I_CO at -40 and 85 C, against 27 C), each corner.

Result: -1.92/+0.89 % (tt), -3.41/+1.52 % (ss_cold), -1.15/+0.66 %
(ff_hot) on the schematic; -1.90/+0.90, -3.34/+1.51, -1.15/+0.67 % on the
extraction, against +-0.3 %. Block deck C (ss/-40, 45 uA): L=1 and L=2
tails both give 0.924 of their current at 0.22 V and 0.977/0.981 at
0.30 V (design review R20).

Why: at the crossing the tail's V_SD falls to 0.11-0.17 V cold (its
weak-inversion VSD,sat about 0.1 V) and rises to 0.28-0.42 V hot; a longer
tail does not change a device that leaves saturation.

Corner plan under review (third round)
======================================

The changes to the architecture that the corner work makes, written before
any of them is built, for one design review. Figures are from block runs of
the present schematic (shared plan, section "Ring law and compensation")
unless marked as an estimate.

P1. Core built from one unit nfet_01v8
--------------------------------------

M218, the replica's loads and the ring's loads become one unit nfet_01v8,
W/L 1/1, nf=1 (the width per finger of the 1 um-finger loads that moved the
ring's need furthest towards the cell's slope), ratios by count and repeated
instances (no m=). Starting counts: each ring load device 4 units (diode 4,
V_CTRL-gated 4), each replica load device 1 unit, M218 2-4 units (sigma(V_T)
of a four-unit diode about 2.2 mV, against 4.5 mV for one unit; aim
sigma(f) <= 2 % before trim at 0.5 %/mV of V_CTRL). R201 scales to keep
V_COMP's current density: about 10 kOhm at code 32 with four units at
about 10 uA each (40 uA, the budget's I_CO limit; three units if the
ladder's units need more resistance). I_tail = m I_CO with m the count
ratio; the ring's and the replica's pfet_01v8_lvt tails are long
(L = 2, or cascoded if the 0.3 % row needs it) so that the tail gives the
replica's current at the crossing too (row: I_tail/(m I_CO) within +-0.3 %
over temperature at the crossing).

P2. The pair's inversion level and the node capacitor
------------------------------------------------------

The pfet_01v8_lvt pair is narrowed from 20/0.35 to 3-4/0.35 (it steers
only partly), and the node capacitor becomes a mix of pfet_01v8_lvt and
nfet_01v8 (or pfet_01v8) gate capacitors, its temperature term used on
purpose and stated from a charge run. A sweep scored at each corner's
trimmed point (needed slope against the cell's slope, -40..27 and 27..85 C)
chooses the pair width, the loads' count, the cap mix and size, M218's
length and count, and the tail current. The narrower pair raises its Vsg
at the crossing (R5): the crossing stack V_ref,min >= V_CTRL,max/2 +
Vsg,lvt(I/2) + Vsd,sat(tail) is re-checked at ss/-40/1.62.

P3. A geometric trim ladder
---------------------------

R(code) = R201 at code c is geometric, R(c) = R(0) r^-c with r^63 about
1.9 (steps about 1.0 % of R, 0.65 % of f at n = |dln f/dln R| = 0.65).
Proposed form: R201 = R_FIX (never switched, at V_COMP's end) + a string of
63 segments above it, each segment a few unit res_high_po in series and
parallel (every piece the same unit, so end resistance scales with the
count), with 64 taps; the code selects one tap and connects it to V_ref
through a binary tree of pfet_01v8_lvt pass switches (6 levels, 126
switches, wells at V_ref, gates driven 0/V_ref by inverters supplied from
V_ref from the VDD-level TRIM pins); the string's top end is left open, so
no unselected path shunts the selection. The tree's series Ron (six
switches) is the same for every code and adds to R_FIX; its mismatch
between paths and its temperature term against R201's are the error terms.
Alternative if the tree's Ron cannot be held: coarse (3 MSBs, 8 taps at
ratio r^8) and fine (3 LSBs, segment sets scaled with the coarse
setting). Lowest switched node about 1.10 V (code 0, where the most R is
in the string), R1's limit; monotonic over all 64 codes at every corner.

P4. The reference's curvature
-----------------------------

V_ref bows +4 mV at -40 C and +7.6 mV at 85 C (tt, refldo_r3): a fit gives
about +0.04 mV/K linear and +1.5 uV/K^2, so the best linear trim alone
leaves about +-3.0 mV, the row's limit. The fix adds a curvature term to
VBG: a correction current with an opposite second-order term (for example a
weak-inversion device's current into the R2 string, or a resistor of
another temperature coefficient in the ratio), sized with the linear term
re-centred; row: V_ref within +-3 mV over -40..85 C at every corner (aim
+-1.5 mV), on a reference and LDO block run, with the LDO's line and load
unchanged.

P5. What stays
--------------

The reference, LDO, replica amplifier, converter, test mux and counter keep
their topology; rows and limits are unchanged; the stage is not required to
settle (R18).

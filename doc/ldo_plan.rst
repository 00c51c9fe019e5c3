Regulator plan: two-stage error amplifier and VBG filter
========================================================

The regulator's error amplifier gets a second stage of its own, and VBG
reaches the amplifier through a low-pass filter with a start-up path. The aim
is the supply rejection row (20 dB at 1 MHz at every corner) while the phase
margin, V_ref's bow, dropout, start-up and current rows hold. Nothing here is
built into the schematic yet. Every "after" figure comes from prototype deck
copies of the sign-off benches (schematic regulator and reference, the
extracted core as load, the kit's corner models), and the netlist they ran is
quoted at the end.

Topology
--------

Today the first stage drives the pass device's gate directly, so MPASS is the
amplifier's second stage and the loop gain at 1 MHz is only 10.5 dB (tt). The
prototype adds a common-source stage (MP3, MN3) between the first stage and
the pass gate, and moves the first stage's output to M1's side so that the
extra inversion keeps the loop's sign::

                                VDD
            +--------+-----------+-----------------+
            |        |           |                 |
      D2 -[ MP2    MP1 ]- D2   MP3 ]- D1        MPASS ]- G
            |        |           |                 |
            D2       D1          G                VREF --- R202 --- FB --- R203 --- VSS
            |        |           |                 |
    VBGF -[ M2      M1 ]- FB   MN3 ]- IB         MD1-3 (to VSS)
            |        |           |
            +- TAIL -+          VSS
                |
               MNT ]- IB
                |
               VSS

    Cc1      D1 ---||--- Z ---- MZ, MZN ---- G
    Cc2    VREF ---||--- Z2 --- MZ2, MZN2 -- G

    filter  VBG --+-- RF ------+-- VBGF --- MCF --- VSS
                  +-- MSU1/2 --+

Cc1 is the Miller capacitor around the new stage (D1 to G) and sets the
dominant pole at D1. Cc2 is today's capacitor from VREF to G, grown, and
splits the pass gate's pole from the output pole. Each has its own
triode-MOS nulling pair (a pfet with its gate at VSS beside an nfet with its
gate at VDD, as today). The pass gate is driven by MP3, whose source is VDD
and whose gate (D1) sits on the VDD-referred mirror, so ripple on VDD reaches
the pass gate nearly in common with MPASS's source. In the psrr deck at tt
(code 32) MPASS's V_SG carries the supply's ripple 33.7 dB down at 1 MHz,
against 23.8 dB with today's regulator.

Devices
-------

Sizes as prototyped (variant ts13). IB is about 2 uA (MNB's current).

======== ================ ============= =====================================================
Device   Kind             W/L (nf)      Reason
======== ================ ============= =====================================================
RF       res_high_po      0.35/200      about 180 kOhm, with MCF a pole near 350 kHz
MCF      nfet_01v8_lvt    20/15         MOS cap, about 2.5 pF; lvt so that it is inverted at
                                        VBG = 0.77 V at ss_cold
MSU1/2   nfet_01v8_lvt    1/1           gate-to-terminal diodes across RF, the start-up path
MNB      nfet_01v8        10/1          unchanged
MNT      nfet_01v8        80/1 (8)      16 uA tail, twice today's, for 20 dB of loop gain at
                                        1 MHz
M1, M2   nfet_01v8_lvt    20/2          unchanged pair, weak inversion
MP1, MP2 pfet_01v8_lvt    8/2           unchanged mirror, diode now on M2's side
MP3      pfet_01v8_lvt    40/2 (5)      stage 2, five times MP2 so that 40 uA flows at D1 = D2
MN3      nfet_01v8        200/1 (20)    stage 2 sink, 20 x MNB = 40 uA, matches MP3
MZ, MZN  pfet/nfet lvt    1/0.5 each    Cc1's nulling pair, today's size
Cc1      cap_mim_m3_1     60 x 60       about 7 pF, sets the dominant pole at D1
MZ2,MZN2 pfet/nfet lvt    1/0.5 each    Cc2's nulling pair
Cc2      cap_mim_m3_1     45 x 45       about 4 pF, pass gate and output pole split
MPASS    pfet_01v8_lvt    300/1 (30)    unchanged
R202/203 res_high_po      0.69/100, 150 unchanged, V_ref = 5/3 VBG
MD1-3    nfet_01v8        20/20         unchanged VREF decap
======== ================ ============= =====================================================

The regulator's own current rises from about 10 uA to about 58 uA (IB, 16 uA
tail, 40 uA stage 2). The IP's supply current at tt, code 32, goes from
0.312 to 0.363 mA, inside the 0.6 mA design target.

Figures before
--------------

From ``signoff sim signoff/tupclk.toml ldo_ac`` and ``ldo_psrr`` on the
present schematic, code 32 unless a code is given. Loop gain at 1 MHz is from
the same Tian probe in a deck copy.

========= ========= ========= ================= ============ ========== ==========
Corner    DC gain   UGF       PM (code 0/32/63) T at 1 MHz   psrr       IP current
========= ========= ========= ================= ============ ========== ==========
tt        49.9 dB   3.58 MHz  93.1/96.0/98.0    10.5 dB      3.50 dB    0.312 mA
ss_cold   49.5 dB   3.05 MHz  113.8/110.6/106.0 (not run)    1.48 dB    0.246 mA
ff_hot    47.7 dB   4.21 MHz  79.6/83.0/85.9    (not run)    5.54 dB    0.396 mA
========= ========= ========= ================= ============ ========== ==========

Dropout, from a DC sweep of the supply in a deck copy (ss_cold, code 63,
the largest load): V_ref is 1.3202 V at 1.62 V and falls 5 mV below that at
a supply of 1.361 V, so the present regulator has about 0.26 V of margin at
the lowest supply.

VBG carries the supply's ripple 10.7 dB down at 1 MHz (tt), and the
divider's gain of 5/3 passes it on to V_ref. That path alone holds psrr near
6 dB, so the filter is needed whatever the loop does.

Prototype figures after
-----------------------

Variant ts13 (the device table above), prototype decks, schematic with the
extracted core as load. "VBG" and "VBGF" are the rejection at 1 MHz of the
reference's output and of the filtered node.

========= ========= ========= ================= ============ ========== ========= ========== ==========
Corner    DC gain   UGF       PM (code 0/32/63) T at 1 MHz   psrr       VBG       VBGF       IP current
========= ========= ========= ================= ============ ========== ========= ========== ==========
tt        78.4 dB   9.61 MHz  65.0/63.0/60.5    20.2 dB      24.1 dB    18.9 dB   28.4 dB    0.363 mA
ss_cold   77.8 dB   19.4 MHz  2.0/18.4/37.3     19.2 dB      not run    not run   not run    0.282 mA
ff_hot    73.8 dB   5.21 MHz  43.5/50.1/57.6    21.8 dB      29.6 dB    20.5 dB   29.1 dB    0.462 mA
========= ========= ========= ================= ============ ========== ========= ========== ==========

So the prototype reaches the psrr row at tt and ff_hot, but not yet the
phase margin at ss_cold (every code) or at ff_hot code 0. It is not ready to
build. Variant ts18, the same with a fixed nulling resistor for Cc1, meets
the margin in every case run and psrr at tt and ff_hot, and misses psrr at
ss_cold by 0.2 dB (see "Next design step"). Note that the loop gain at 1 MHz is nearly the same at all three
corners (19-22 dB) while the unity-gain frequency spreads from 5 to 19 MHz.
Above 1 MHz the loop falls slowly at ss_cold and steeply at ff_hot, which is
what a nulling zero that moves with the corner does. The nulling pfets at G
see 0.82 V of gate drive at ss/-40/1.62 and 1.52 V at ff/85/1.98 (the
nfets 0.80 V and 0.46 V), so the pair's resistance spreads by a large
factor between the corners. The margin is that sensitive at tt too: Cc1's
pair at 1/2 (four times the resistance) took it to -59 deg, and at 4/0.5
to -8 deg.

Other variants run at tt (same decks, code 32):

=============================================== ======== ========= =========== =======
Variant                                         PM       UGF       T at 1 MHz  psrr
=============================================== ======== ========= =========== =======
Cc1 30 x 30 only, no Cc2                        -10.8    16.7 MHz  34.9 dB     26.0 dB
Cc2 only (today's compensation), 30 x 30        -100     27.8 MHz  54.6 dB
Cc1 30 x 30, no VREF decap                      -51.9    31.0 MHz  34.5 dB
Cc1 and Cc2, 30 x 30 each                       19.2     11.9 MHz  33.6 dB
Cc1 45 x 45, Cc2 30 x 30                        42.1     10.2 MHz  27.1 dB
Cc1 60 x 60, Cc2 30 x 30                        52.5     9.83 MHz  22.8 dB
Cc1 45 x 45, Cc2 45 x 45                        51.9     10.1 MHz  24.5 dB
ts13 with an 8 uA tail (ts15)                   76.1     4.77 MHz  15.5 dB     17.0 dB
=============================================== ======== ========= =========== =======

With the 8 uA tail the margin is easy at tt and ss_cold code 0 has 49.2 deg
(UGF 11.9 MHz), but psrr drops to 17.0 dB (tt) and 20.5 dB (ff_hot, where
code 0 has only 39.8 deg), and the loop gain at 1 MHz is 15.2 dB at
ss_cold. The loop gain at 1 MHz has to be about 20 dB, so the tail stays at
16 uA and the spread of the nulling zero has to be removed instead.

Next design step
----------------

The nulling resistors must track the second stage rather than the supply.
We plan to bias each nulling device from a replica: a pfet_01v8_lvt in
triode whose gate drive is made equal to MP3's by a small diode-connected
device carrying a fixed fraction of MP3's current, so that R_Z follows
1/gm3 over the corners. The sizes start from
R_Z = (Cc1 + C_G)/(gm3 Cc1), with C_G the pass gate's capacitance (about
3 pF). A second, simpler option is a res_high_po resistor in place of Cc1's
triode pair, which does not follow the pass gate's level at all. It was
tried at three values (variants ts16-ts18, Cc2's pair unchanged):

================================ ============ ============ ============== ===========
Cc1's nulling resistor           tt, code 32  ff_hot, 0    ss_cold, 0/63  Filter
================================ ============ ============ ============== ===========
res_high_po 0.69/5.5, 2.5 kOhm   16.8 deg     -1.1 deg     not run        bypassed
res_high_po 0.69/11, 5 kOhm      40.8 deg     18.3 deg     52.0 deg / -   bypassed
res_high_po 0.69/22, 10 kOhm     71.4 deg     50.8 deg     66.0/73.7 deg  bypassed
================================ ============ ============ ============== ===========

With 10 kOhm (ts18nf) every ldo_ac case run so far meets 45 deg: tt
68.4/71.4/74.6 deg, ff_hot 50.8/56.5/62.9 deg and ss_cold 66.0/68.6/73.7
deg at codes 0/32/63, UGF 5.1-9.0 MHz. The loop gain at 1 MHz is
19.6-22.0 dB at tt and ff_hot but 17.5-18.0 dB at ss_cold. With the filter
in place (ts18) the tt margins are 66.0 and 67.5 deg (codes 0, 32), ff_hot
code 0 is 53.1 deg, and psrr is 24.2 dB (tt) and 29.2 dB (ff_hot). The
ldo_ac deck at ss_cold with the filter (code 0) did not finish within
eight minutes and was stopped, so ss_cold's margin with the filter is not
known yet. At ss_cold with the filter, psrr is 19.8 dB (code 32), 0.2 dB short of the
row, and the tail node sits at 0.21 V. This is the current best candidate, but note that the
specification's block list names a triode-MOS nulling resistor, so a
res_high_po there is a change of the specification for the review to
decide. The tracking triode device above is the way that keeps to it.
ss_cold needs about 1 dB more loop gain at 1 MHz (a 20 uA tail is the
next step to try) without giving up the 45 deg at ff_hot code 0. Both will be judged by the same
nine ldo_ac cases (three corners, codes 0, 32 and 63) and the three psrr
cases before the schematic is drawn.

Start-up path and its release
-----------------------------

The filter's time constant is about 0.45 us at tt. The anti-parallel
diode-connected lvt devices MSU1 and MSU2 across RF carry VBGF along with VBG
while the two differ by more than one threshold, so during the supply ramp
the filter does not hold VBGF back. The path releases itself: once the
difference falls below about half a volt (the lvt threshold with body
effect), both devices are off and the last part
settles with RF and MCF. In steady state the ripple across RF is a few mV,
far below a threshold, so the path does not touch the filter's rejection.
The release needs no timing signal and no port.

The prototype does not yet meet the start-up row. In a transient of the
reference and regulator with the IP's own load (1 us supply ramp, tt,
code 32, prototype deck), V_ref at 5 us is 35.4 mV below its final value
(1.2998 V) and 1.1 mV below it at 8 us. The same deck with today's
regulator has V_ref within 0.2 mV of final at 3 us and VBG settled at 5 us.
With the filter, VBG itself is still 9.8 mV low at 5 us (16 mV at V_ref),
so the filter slows the reference's own start as well as adding its time
constant. We think the diodes and MCF load the reference's high-impedance
output while they charge, but this was not probed. At about 1.4 % of
frequency per 10 mV of V_ref, 35 mV is a 5 % error where the row allows 2 %.
The diodes also stop conducting with a body-affected threshold of roughly
0.5 V still across RF, and that part settles only with the filter's time
constant. Two ways out will be prototyped next:

- a switch across RF (an nfet_01v8_lvt, W/L 2/0.5) held on by a release
  signal made from V_ref itself: an inverter pair that releases once V_ref
  is above about 1.25 V, after which the filter has only the last 30 mV at
  VBGF to settle (under 2 us at 0.45 us per time constant). The inverter's
  threshold moves with the corner, so its release level is checked at all
  three;
- a smaller threshold in the diode path: the kit's native nfet_03v3_nvt
  as the diode pair leaves about 0.1 V across RF instead of 0.5 V, at the
  cost of a thick-oxide device and its larger area in a 1.8 V block.

Either is checked with the same transient at all three corners, with
VBG's own settling beside V_ref's, and then with the startup, startup_ends
and ref_start rows on the schematic.

Worst-corner stacks
-------------------

Operating points from the prototype's psrr deck at code 32 (ss/-40/1.62
from the 8 uA-tail variant ts15, ff/85/1.98 from ts13; the first stage's
nodes move by a few mV between the two).

================== ============ ============ =====================================
Device             ss/-40/1.62  ff/85/1.98   Note
================== ============ ============ =====================================
MNT V_DS (TAIL)    0.23 V       0.26 V       tightest stack, tail in weak inversion
M1 V_DS            0.50 V       1.06 V
MP1 V_SD           0.89 V       0.66 V
MP2 V_SG (diode)   0.82 V       0.63 V
MP3 V_SD           0.80 V       0.46 V       G at 0.82 V and 1.52 V
MN3 V_DS           0.82 V       1.52 V
MPASS V_SG         0.80 V       0.46 V
MPASS V_SD         0.30 V       0.70 V       V_ref 1.322 V and 1.278 V
MZ V_SG            0.82 V       1.52 V       Cc1's and Cc2's nulling pfets
MZN V_GS           0.80 V       0.46 V       Cc1's and Cc2's nulling nfets
================== ============ ============ =====================================

MPASS at ss_cold is the same as today, because V_ref and the pass device
are unchanged. MNT's 0.23 V is the stack to watch: at ss_cold the tail must
stay saturated for the common-mode rejection the psrr figure relies on. The
nulling pfets' gate drive spreads from 0.82 V to 1.52 V between the two
corners, which is the spread of the nulling zero described above.

The ss/-40/1.62 psrr deck of ts15 settled on an operating point with
0.584 mA of supply current (0.217 mA in the ldo_ac deck at code 0), after
ngspice's source stepping failed and its transient operating point took
over. Its psrr figure (14.7 dB) is therefore not used here. ts13's ss_cold
psrr deck did not finish within three minutes and was stopped.

Risks
-----

- Phase margin at ss_cold and at ff_hot code 0 (above). This is the
  open design step.
- The filter is not outside the loop's dynamics. With VBG fed straight
  to M2 the same amplifier has 68.6 deg at tt (UGF 8.22 MHz) against
  63.0 deg with the filter, because M2's gate now sees about 180 kOhm and
  follows the tail node through its C_GS. Every margin figure must come
  from the netlist with the filter in place.
- The filter's MOS capacitor at ss_cold: VBGF is 0.77 V and the lvt
  threshold rises at -40 C, so the capacitance can fall. A cap_mim_m3_1
  of the same value takes about four times the area.
- The operating point at ss_cold converges slowly with the filter in the
  prototype decks (minutes against seconds without it). The sign-off
  benches must not hit their iteration limits, so a schematic with the
  filter will be run at ss_cold before anything else.
- Systematic offset: MP3/MN3 are ratioed to MP2/MNB so that D1 = D2 at
  balance. V_ref moves by under 1 mV at tt (1.2998 V against 1.3003 V).
  The new stage's offset is divided by the first stage's gain, but the
  vref_t row (+-3 mV) is run at every corner to confirm it.
- Dropout: MP3's V_SD and MN3's V_DS share the headroom between VDD and
  the pass gate with MPASS's own V_SG. Today V_ref holds within 5 mV down
  to a 1.361 V supply at ss_cold, code 63. The prototype's amplifier
  (ts13 with the filter bypassed, because with the filter every point of
  the sweep needed ngspice's transient operating point and the run was
  stopped) holds to 1.329 V, so the higher loop gain gains about 30 mV of
  dropout and the new stage costs none.
- The planted fault ldo_nulling_open patches the nulling pair's gate labels
  in today's schematic. The new schematic needs a new patch with the same
  intent (both nulling pairs off, pm_ldo must fail).
- Cc1 plus Cc2 take about 5600 um2 of MIM area against 900 today.

Tests
-----

The rows that cover the change are pm_ldo and pm_ldo_ends (ldo_ac, three
codes), psrr, vref_t, startup and startup_ends, ref_start, idd and the new
ripple row (1 MHz, 20 mV pp on VDD, every period within +-0.5 %). The
Makefile's loop rule stays as it is, because XM1's gate is still FB. One new
planted fault is proposed: MSU1 and MSU2 removed, which must fail startup
through the filter's slow settling. The psrr bench will also print the
rejection at VBG and at VBGF as information, so that a later loss of
filtering is visible apart from the loop.

Prototype netlist
-----------------

Variant ts13 as run (the kit's geometry parameters ad, as, pd, ps, nrd,
nrs on every MOS device, as xschem writes them, are left out here)::

    .subckt tupclk_ldo VDD VSS VBG IB VREF
    XRF VBG VBGF VSS sky130_fd_pr__res_high_po W=0.35 L=200
    XMCF VSS VBGF VSS VSS sky130_fd_pr__nfet_01v8_lvt L=15 W=20 nf=1
    XMSU1 VBGF VBG VBG VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
    XMSU2 VBG VBGF VBGF VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
    XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1
    XMNT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=80 nf=8
    XM1 D1 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=1
    XM2 D2 VBGF TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=1
    XMP1 D1 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
    XMP2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
    XMP3 G D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=5
    XMN3 G IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=200 nf=20
    XMZ Z VSS G VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
    XMZN Z VDD G VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
    XCC D1 Z sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
    XMZ2 Z2 VSS G VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
    XMZN2 Z2 VDD G VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
    XCC2 VREF Z2 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1
    XMPASS VREF G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=300 nf=30
    XR202 FB VREF VSS sky130_fd_pr__res_high_po W=0.69 L=100
    XR203 VSS FB VSS sky130_fd_pr__res_high_po W=0.69 L=150
    XMD1 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1
    XMD2 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1
    XMD3 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1
    .ends

The prototype decks are the sign-off decks' own text: the corner's model
header, the cells of the bench (reference, extracted core, test mux,
converter), the netlist above (for ldo_ac, the copy with M1's gate as FBG,
written by the same rule as ``make loop``), the load of
``benches/ldo_load.spice`` at the code, and the bench's control block, to
which the psrr deck adds the rejection at VBG and VBGF and the ldo_ac deck
the loop gain at 1 MHz.

Revision: a servo for CC1's nulling pair
========================================

The two-stage regulator as built holds 45 deg at the three locked corners
but not at 1.62 V at any process. pm_ldo_range (ldo_ac at -40/27/85 C x
1.62/1.8/1.98 V x codes 0/32/63 at each process) gives 21.5 deg at ss, 85 C,
1.62 V, code 63; 13 of its 81 points are under 45 deg, all at 1.62 V.

Cause
-----

Near its unity-gain frequency the loop gain is about gm1 R_Z1 gm3 / (2 pi
C_C2) times the divider's 3/5, because above the nulling zero the first
stage's current reaches the pass gate through R_Z1 and CC2 integrates it at
VREF. gm1 and gm3 come from the constant-gm reference and stay within
0.15-0.18 mS and 0.28-0.33 mS over every crossing, but the pair of MZN
(gate at VDD) and MZ (gate at VSS) reads 7.8 kOhm (ff, -40 C, 1.98 V) to
17.3 kOhm (ss, 85 C, 1.62 V). MZ's V_SG is D1, which follows VDD, and both
devices lose mobility with temperature. The crossing moves from 10 to
15-17 MHz, into the pass gate's and output's poles.

The loop needs a nulling resistance that stays put. With CC1's pair
replaced by a fixed resistor (deck copies, 54 points: codes 0 and 63 at
every crossing and process):

======== ========================================================= ==========
R_Z1     points under 50 deg                                       worst
======== ========================================================= ==========
6 kOhm   38, worst at hot and high supply at code 0                29.4 deg
8 kOhm   ff/85/1.98, ff/27/1.98, ff/85/1.8 and tt/85/1.98, code 0  44.2 deg
10 kOhm  none                                                      54.7 deg
11 kOhm  none                                                      54.1 deg
12 kOhm  ff/-40/1.62/63                                            45.9 deg
13 kOhm  seven, all at 1.62 V                                      37.0 deg
14 kOhm  18, worst at cold and low supply                          27.7 deg
======== ========================================================= ==========

So R_Z1 has to hold within about 9-11.5 kOhm. The best value leans low at
cold and low supply (8-9 kOhm) and high at hot and high supply (12-13
kOhm).

Why the pair stays complementary
--------------------------------

D1 sits one MP3 V_SG below VDD: 0.73 V at ss/-40/1.62, 1.32 V at
ff/85/1.98. At -40 C and 1.62 V an lvt pfet at D1 has no gate drive left
even with its gate at VSS (V_SG 0.73-0.86 V against thresholds of
0.62-0.84 V), so the nfet must carry the pair there. At 85 C and 1.98 V the
nfet's V_GS (MP3's V_SG, 0.66 V) is 0.04 V above its threshold, so the pfet
must carry it. A replica with two V_SG in series under VDD, the textbook
bias, does not fit at ss/-40/1.62 (the earlier attempt in the design
notes). The nfet therefore keeps its gate at VDD, and the pfet's gate
becomes the output of a small servo that holds the pair's conductance at
that of a res_high_po reference.

Circuit
-------

======== ================ ============ =============================================
Device   Kind             W/L (nf)     Role
======== ================ ============ =============================================
MZN      nfet_01v8_lvt    1.75/1       nulling nfet, gate VDD, carries the pair
                                       at cold and low supply (was 1.5/1)
MZ       pfet_01v8_lvt    6/0.5        nulling pfet, gate NGP from the servo
                                       (was 1.5/1 with its gate at VSS)
MRD      pfet_01v8_lvt    10/2         diode from VDD: DR, a copy of D1 at 0.8
                                       times MP3's current density, 30-50 mV
                                       above D1
MRN      nfet_01v8_lvt    1.75/1       replica of MZN, DR to XR, gate VDD
MRP      pfet_01v8_lvt    6/0.5        replica of MZ, DR to XR, gate NGP
RZR      res_high_po      0.69/20      reference, DR to YR, about 10 kOhm
MSX, MSY nfet_01v8        20/1 (2)     4 uA each out of XR and YR (2 x MNB)
MBN      nfet_01v8        10/1         2 uA into the servo amplifier's pfet bias
MBP      pfet_01v8_lvt    8/2          its diode
MAT      pfet_01v8_lvt    8/2          the amplifier's 2 uA tail
MA1, MA2 pfet_01v8_lvt    20/8         input pair on XR and YR, large for offset
MAL1/2   nfet_01v8        4/8          mirror load, output NGP on MA2's side
MCG      pfet_01v8        10/10        NGP to VDD, about 1 pF: the servo's
                                       dominant pole, and NGP follows VDD's
                                       ripple as D1 does
======== ================ ============ =============================================

If the replica reads more than RZR, XR falls below YR, MA1 takes more of
the tail, the mirror pulls NGP down and both pfets conduct more. Where the
nfet alone already exceeds RZR's conductance (cold, low supply), NGP rises
and MZ turns off, so R_Z1 is the nfet's alone there (7.7-9.8 kOhm).
Because the replica's channel runs from DR down to XR, 45 mV below, its
nfet sees more V_GS than MZN and its pfet's conductance is lower than
MZ's at the same gate: the servo reads the pair lower where the nfet
carries and higher where the pfet carries, which is the lean the loop
wants. The servo adds about 12.5 uA.

Prototype figures
-----------------

Deck copies of ldo_ac (schematic regulator and reference, the extracted
core as load), the servo above (variant s6b). R_Z1 is 1/(gds of MZN + gds
of MZ) at the operating point, code 32:

============ ============ ============ ============ ============ ============
process      -40/1.62     27/1.8       85/1.62      85/1.98      -40/1.98
============ ============ ============ ============ ============ ============
tt           9.83 k       11.08 k      11.67 k      11.49 k      10.29 k
ss           7.68 k       12.00 k      13.00 k      12.85 k      9.57 k
ff           9.40 k       9.66 k       10.08 k      9.90 k       9.29 k
as built     7.8-17.3 k over the same 15 points
============ ============ ============ ============ ============ ============

Phase margin over pm_ldo_range's 81 points: 59.7-73.4 deg (tt),
53.9-77.1 deg (ss), 55.3-69.7 deg (ff), against 28.9-71.4, 21.5-75.4 and
38.9-67.6 deg as built. The lowest are ss/85/1.62/63 (53.9 deg, UGF
11.8 MHz), ss/27/1.62/63 (54.5 deg) and ff/85/1.98/0 (55.3 deg, UGF
5.9 MHz). The loop gain at 1 MHz is unchanged within 0.5 dB (16.4 dB at
ss/85/1.62/63, 22.7 dB at ff/85/1.98/0), so psrr should not move.

Not run yet: mismatch (the amplifier's input offset, about 1.2 mV sigma
by its areas, on the 45 mV across the replica), start-up and ripple with
the servo in place, the servo loop's own margin, and the operating point's
convergence over many seeds. A variant with MRD at MP3's density (DR within
3 mV of D1) gave 46.0 deg at ss/27/1.62/63, and one with the replica split
into two halves around DR gave 52.0 deg at ff/85/1.98/0, so the lean above
is kept.

As built after the review
-------------------------

The review (design review R33-R37) found that the servo's own mismatch
spread R_Z1 by 5.4 % and took 4 of 30 dies under 45 deg at ss/85/1.62/63,
that R_Z1 is a fixed 1.1-1.14 times RZR wherever the servo acts (so the
lean described above does not happen and ss sat at 13 kOhm), that the
servo runs out of range at 1.62 V, and that MAT sat at the edge of
saturation. The schematic therefore has MZ and MRP at 24/1 in three
fingers, MZN and MRN at 3/2, MSX and MSY at 20/2, MAL1/2 at 8/8, MRD at 8/2,
RZR at 0.69/19, and MA1/MA2's well at ST. Its figures are in the design
notes (Regulator).

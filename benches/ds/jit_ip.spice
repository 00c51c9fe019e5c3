* jit_ip.spice: the whole IP for the period-jitter estimate (scripts/jitter.tcl),
* the blocks of spice/tupclk.spice at the top level of the deck so that its
* nets can be probed and split, in the sign-off's fixture (supply through
* 0.5 Ohm, pins through 1 kOhm, tester's meter on ATEST, 50 fF on CLK_OUT).
* The core is tupclk_core_jit, the drawn core's reduced extraction rewired by
* jitter.tcl (nothing else changed):
*   VCTRLR VBPR VREFR  the ring's own V_CTRL (its load gates), VBP (its tail
*                      gates) and V_ref (its tails' sources and wells), each
*                      tied to the replica's net by a 0 V source here (vjc,
*                      vjb, vjr); a step on one gives the ring's df/dV alone
*   J1P J1N .. J3P J3N the gates of stage k's input pair (JkP drives the
*                      stage's P output); the deck ties them back to the ring
*                      (closed) or holds stage k's at its crossing (opened)
*   A1P A1N A2P A2N    the ring's inner nodes, brought out to be probed
* The deck supplies vsup (node vdd_src) and .param code, s1, s0.
xbm   vdd 0 vbg ibl ibr tupclk_bmref
xldo  vdd 0 vbg ibl vref tupclk_ldo
xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ibr op on vctrl vbp vdd
+     vctrlr vbpr vrefr j1p j1n j2p j2n j3p j3n a1p a1n a2p a2n tupclk_core_jit
xmux  vdd 0 vref ts1 ts0 vcomp vsel atest tupclk_tmux
xd2s  vdd 0 op on clk tupclk_d2s
* estimated wire loads between blocks, as spice/tupclk.spice
cw_vref  vref  0 60f
cw_vcomp vcomp 0 20f
cw_vsel  vsel  0 20f
cw_op    op    0 10f
cw_on    on    0 10f
cw_vbg   vbg   0 10f
* the ring's bias nets tied to the replica's (the splitting sources)
vjc vctrlr vctrl 0
vjb vbpr   vbp   0
vjr vrefr  vref  0
* bench: supply, trim and test-select pins, tester, clock load
rsup vdd_src vdd 0.5
.include ../trim_pins.spice
vs1 ts1s 0 {s1*vdd}
vs0 ts0s 0 {s0*vdd}
rs1 ts1s ts1 1k
rs0 ts0s ts0 1k
cpad atest 0 2p
rmeter atest 0 100meg
cmeter atest 0 20p
cclk clk 0 50f

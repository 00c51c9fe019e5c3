* ip_fixture.spice: the whole IP in its bench, as the SoC and the tester
* see it. Included by the whole-IP decks, which define the supply source
* vsup (node vdd_src) and the parameters b5..b0 (trim code bits) and s1, s0
* (TSEL bits). Pins are driven through 1 kOhm; the supply through 0.5 ohm.
.include ../spice/tupclk.spice
rsup vdd_src vdd 0.5
xdut vdd 0 t5 t4 t3 t2 t1 t0 ts1 ts0 atest clk tupclk
* trim and test-select pins: VDD-level logic through 1 kOhm
vt5 t5s 0 {b5*vdd}
vt4 t4s 0 {b4*vdd}
vt3 t3s 0 {b3*vdd}
vt2 t2s 0 {b2*vdd}
vt1 t1s 0 {b1*vdd}
vt0 t0s 0 {b0*vdd}
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
vs1 ts1s 0 {s1*vdd}
vs0 ts0s 0 {s0*vdd}
rs1 ts1s ts1 1k
rs0 ts0s ts0 1k
* tester on ATEST: pad 2 pF, meter 100 MOhm || 20 pF (no forcing source)
cpad atest 0 2p
rmeter atest 0 100meg
cmeter atest 0 20p
* CLK_OUT load: the counter's input and the SoC clock root, 50 fF
cclk clk 0 50f

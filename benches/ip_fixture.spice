* ip_fixture.spice: the whole IP in its bench, as the SoC and the tester
* see it. Included by the whole-IP decks, which define the supply source
* vsup (node vdd_src) and the parameters code (trim code, 0-63) and s1, s0
* (TSEL bits). Pins are driven through 1 kOhm; the supply through 0.5 ohm.
.include ../spice/tupclk.spice
rsup vdd_src vdd 0.5
xdut vdd 0 t5 t4 t3 t2 t1 t0 ts1 ts0 atest clk tupclk
* trim pins at .param code, test-select pins, VDD-level logic through 1 kOhm
.include trim_pins.spice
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

* ldo_load.spice: the LDO's load as in the IP, for the regulator benches
* (ldo_ac, ldo_psrr): the oscillator core at .param code (the deck sets 32;
* rows at the ends of the trim range set 0 and 63, the top code being the
* largest load), fed by IB_REP (node ibrep); the test mux in normal mode with
* the tester on ATEST; the converter on the ring's outputs with its 50 fF.
* Nodes: vdd, vref, ibrep, and 0. The core is a drawn cell: the sign-off
* supplies its extracted netlist, so no level is included for it.
.include trim_pins.spice
xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ibrep op on vctrl vbp vdd tupclk_core
xmux vdd 0 vref ts1 ts0 vcomp vsel atest tupclk_tmux
rs1 ts1 0 1k
rs0 ts0 0 1k
cpad atest 0 2p
rmeter atest 0 100meg
cmeter atest 0 20p
xd2s vdd 0 op on clk tupclk_d2s
cclk clk 0 50f

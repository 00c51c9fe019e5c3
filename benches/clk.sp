tupclk clk: whole IP at the default trim code, settled frequency, duty, current
* The IP starts from its operating point with a small offset on one ring
* node (.ic) and runs 1.2 us; benches/clk_post.tcl first checks that V_ref and
* V_CTRL have settled (their means over each clock period stay within 0.1 mV
* of the last one for the last 0.8 us), then prints over that window the mean
* frequency, the duty of every period and the mean supply current over whole
* periods. (From the operating point the frequency is within 0.01% of its
* final value after about 0.2 us at tt.)
.options klu
.param code=32 s1=0 s0=0
vsup vdd_src 0 {vdd}
.include ip_fixture.spice
.ic v(xdut.op)=0.2
.tran 100p 1.2u
.control
save v(clk) v(xdut.vref) v(xdut.vctrl) i(vsup)
run
wrdata clk.txt v(clk) v(xdut.vref) v(xdut.vctrl) i(vsup)
.endc
.end

tupclk clk: whole IP at the default trim code, settled frequency, duty, current
* The IP starts from its operating point with a small offset on one ring
* node (.ic), runs 3 us, and is measured over the last 1 us: benches/clk_post.tcl
* first checks that V_ref and V_CTRL have settled (within 0.3 mV for at least
* 1 us before the end), then prints the mean frequency, the duty of every
* period and the mean supply current over whole periods.
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 s1=0 s0=0
vsup vdd_src 0 {vdd}
.include ip_fixture.spice
.ic v(xdut.op)=0.2
.tran 20p 3u
.control
save v(clk) v(xdut.vref) v(xdut.vctrl) i(vsup)
run
wrdata clk.txt v(clk) v(xdut.vref) v(xdut.vctrl) i(vsup)
.endc
.end

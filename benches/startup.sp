tupclk startup: whole IP from a 1 us supply ramp, no kick, no .ic
* The supply ramps from 0 V to vdd over 1 us; the ring must start by itself
* (uic: every node starts at 0 V, no operating point). 10 us are simulated;
* benches/startup_post.tcl takes the final frequency over the last 3 us
* (per-period means of V_CTRL within 0.1 mV of the last there, or no
* figure) and prints the error of every period from 5 us on. Not 8 us:
* behind the regulator's VBG filter V_CTRL settles only at 6.2-6.3 us at
* ss_cold, too late for an 8 us record's last 3 us. Largest step
* 200 ps: a frequency 0.04 % below a 100 ps run (the sweep benches' record),
* alike in every period and in the final; a period's ends fall on a coarser
* grid, so the per-period errors scatter more (CI's run: 0.058 % worst at
* ss_cold, 0.097 % at ss_cold code 63, against 0.021 and 0.029 % at 100 ps).
.options klu
.param code=32 s1=0 s0=0
vsup vdd_src 0 pwl(0 0 1u {vdd})
.include ip_fixture.spice
.tran 200p 10u uic
.control
save v(clk) v(xdut.vctrl) v(xdut.vref)
run
wrdata startup.txt v(clk) v(xdut.vctrl) v(xdut.vref)
.endc
.end

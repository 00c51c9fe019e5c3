tupclk datasheet start-up: whole IP from a 1 us supply ramp, no kick, no .ic
* The datasheet's start-up plot (scripts/ds_plots.tcl, job startup_tt): the
* circuit and fixture of the sign-off's start-up bench (benches/startup.sp:
* the supply ramps from 0 V to vdd over 1 us through 0.5 Ohm, uic, every node
* at 0 V, the ring starts by itself), run to 15 us at 100 ps largest step,
* so that the plot shows the whole settling and 10 us of settled clock.
* ds_plots.tcl puts the corner's model cards and the cells after this title
* line; it takes the final frequency over the last 3 us (V_CTRL's
* per-period means within 0.1 mV there) and every period's frequency.
.options klu
.param code=32 s1=0 s0=0
vsup vdd_src 0 pwl(0 0 1u {vdd})
.include ../ip_fixture.spice
.tran 100p 15u uic
.control
save v(clk) v(xdut.vctrl) v(xdut.vref)
run
wrdata startup.txt v(clk) v(xdut.vctrl) v(xdut.vref)
.endc
.end

tupclk cnt: whole IP and the edge counter (Verilator in d_cosim), 16-cycle gate
* The IP runs at the default code from its operating point with a small
* offset on one ring node. The tester drives TCLK (10 MHz, 1 ns edges), RST_N,
* START and GSEL=0 through 1 kOhm into the counter's input pins (5 fF each);
* START rises at 0.6 us and is held high to the end (a long START must start
* one measurement only). The counter's pins reach the logic through XSPICE
* bridges at VDD/2 with 1 ps delays (the logic's own delays are in the RTL).
* benches/cnt_post.tcl reads the code when DONE has risen, finds the gate
* window from the TCLK edges (the counter opens its gate 44 TCLK cycles after
* the first edge that sees START and closes it 16 cycles later), checks that
* V_CTRL's per-period means have settled (0.1 mV) before the window, and prints err_counts = code minus
* the ngspice-measured frequency over that window times the gate (1.6 us).
* Largest step 200 ps, as the sweep benches (0.04 % of frequency against
* 100 ps, 0.03 count on this gate).
.options klu
.param code=32 s1=0 s0=0
vsup vdd_src 0 {vdd}
.include ip_fixture.spice
.ic v(xdut.op)=0.2
vtclk tclks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rsts 0 pwl(0 0 300n 0 301n {vdd})
vstart starts 0 pwl(0 0 0.6u 0 0.601u {vdd})
vgsel gsels 0 0
rtclk tclks tclk 1k
rrst rsts rst_n 1k
rstart starts start 1k
rgsel gsels gsel 1k
ctclk tclk 0 5f
crst rst_n 0 5f
cstart start 0 5f
cgsel gsel 0 5f
abr [tclk rst_n start gsel clk] [d_tclk d_rst d_start d_gsel d_clk] cnt_in
.model cnt_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
acnt [d_tclk d_rst d_start d_gsel d_clk] [d_done d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] cnt_rtl
.model cnt_rtl d_cosim simulation="$ROOT/build/cosim/tupclk_counter_cosim.so"
aout [d_done d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [done c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] cnt_out
.model cnt_out dac_bridge out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10
.tran 200p 11.3u
.control
save v(clk) v(tclk) v(start) v(xdut.vctrl) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
run
wrdata cnt.txt v(clk) v(tclk) v(start) v(xdut.vctrl) v(done)
* the counter's code at the end of the run, one bit a line, for the post
let k = 0
foreach b c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13
  let bv = v($b)[length(time)-1]
  echo "counter bit $&k level $&bv"
  let k = k + 1
end
.endc
.end

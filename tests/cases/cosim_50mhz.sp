counter in d_cosim: 50 MHz clock, 16-cycle gate, expected code 80
* A test of the d_cosim build alone: ideal pulse sources stand for the IP's
* CLK_OUT and the tester. Run from the project's root (see tests/counter.test).
vclk clk 0 pulse(0 1.8 0 0.2n 0.2n 9.8n 20n)
vtclk tclk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
vrst rst 0 pwl(0 0 200n 0 201n 1.8)
vstart start 0 pwl(0 0 1u 0 1.001u 1.8)
vgsel gsel 0 0
abr [tclk rst start gsel clk] [d_tclk d_rst d_start d_gsel d_clk] adcb
.model adcb adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
acnt [d_tclk d_rst d_start d_gsel d_clk] [d_done d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] cntm
.model cntm d_cosim simulation="build/cosim/tupclk_counter_cosim.so"
adac [d_done d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [done c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dacb
.model dacb dac_bridge out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10
.control
tran 1n 12u
let code = 0
let k = 0
foreach b c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13
  let code = code + v($b)[length(time)-1] * 2^k
  let k = k + 1
end
print code
.endc
.end

# tupclk_counter: constraints for the kit's stock OpenROAD flow (flow/run.sh).
# Register names are Yosys's (NAME$_DFF..._), kept to the end of the flow.
current_design tupclk_counter

# ---- clocks ----
# CLK_OUT: the oscillator, 43-56 MHz over codes and temperature, constrained
# at 100 MHz. TCLK: the production tester's 10 MHz clock.
create_clock -name clk_out -period 10.0 [get_ports CLK_OUT]
create_clock -name tclk -period 100.0 [get_ports TCLK]

# 5% derate at both corners (CORNERS = slow fast in flow/config.mk): late
# (setup) cell and wire delays 5% longer, early (hold) ones 5% shorter.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ---- tester ports, on TCLK ----
# START, GSEL and RST_N come from the tester, launched by its TCLK, and
# COUNT and DONE are read by it: 20% of the TCLK period on each side, a
# small buffer driving the inputs and a short wire plus a few gates on
# each output.
set_input_delay 20.0 -clock tclk [get_ports {START GSEL RST_N}]
set_output_delay 20.0 -clock tclk [get_ports {COUNT[*] DONE}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {START GSEL RST_N}]
set_load 0.02 [get_ports {COUNT[*] DONE}]

# ---- crossings between TCLK and CLK_OUT ----
# The two clocks are unrelated (the oscillator against the tester), so no
# crossing is a single-cycle path. Each crossing is declared as what the RTL
# makes it: its setup bound is one CLK_OUT period of data path (clock
# latencies left out), so that no tool leaves it an arbitrarily long path
# (routed, each is about 1 ns, which leaves a synchroniser's first stage
# nearly the whole period to settle), and it has no hold check, since no
# edge of one clock is related to an edge of the other.
#
# 1. The gate, TCLK -> CLK_OUT: gate_q is the TCLK-side gate; gate_s[0]
#    and gate_s[1] are its two-flop synchroniser on CLK_OUT, and only
#    gate_s[1] enables the count. Both edges of the gate cross alike.
set_max_delay 10.0 -ignore_clock_latency \
    -from [get_cells {gate_q*}] -to [get_cells {gate_s[0]*}] \
    -comment "gate_q to its two-flop synchroniser gate_s[0], gate_s[1]"
set_false_path -hold -from [get_cells {gate_q*}] -to [get_cells {gate_s[0]*}] \
    -comment "asynchronous clocks: gate_q to synchroniser gate_s[0]"
#
# 2. The clear, TCLK -> CLK_OUT: clr_q (TCLK) clears orst_q[0] and
#    orst_q[1] asynchronously (RST_N & ~clr_q, one gate); they are
#    the CLK_OUT side's two-flop reset synchroniser, so the clear is
#    released through them, and orst_q[1] then resets gate_s and count_o.
#    Its recovery against CLK_OUT is not a single-cycle check: the TCLK side
#    waits ARM_CYCLES (4 us) before it opens the gate, time for the release
#    to cross at a CLK_OUT of 1 MHz or more.
set_max_delay 10.0 -ignore_clock_latency \
    -from [get_cells {clr_q*}] -to [get_clocks clk_out] \
    -comment "clr_q to the reset synchroniser orst_q[0], orst_q[1] (and through it)"
set_false_path -hold -from [get_cells {clr_q*}] -to [get_clocks clk_out] \
    -comment "asynchronous clocks: clr_q to the reset synchroniser orst_q"
#
# 3. The count, CLK_OUT -> TCLK: count_o[13:0] (CLK_OUT) is loaded into
#    the COUNT register (count_t in the RTL) by the TCLK side only at the
#    end of WAIT, WAIT_CYCLES (4 us) after the gate closed, by which time
#    the closing gate has crossed gate_s and the count has been still for
#    at least 1 us (at a CLK_OUT of 1 MHz; nearly 4 us at 50 MHz). Not a
#    synchroniser: a static bus, sampled once, whose bits need only a
#    bounded delay.
set_max_delay 10.0 -ignore_clock_latency \
    -from [get_cells {count_o[*]*}] -to [get_cells {COUNT[*]*}] \
    -comment "count_o, static when COUNT loads it at the end of WAIT"
set_false_path -hold -from [get_cells {count_o[*]*}] -to [get_cells {COUNT[*]*}] \
    -comment "asynchronous clocks: count_o to COUNT, static when loaded"
#
# 4. The reset, RST_N -> both domains: RST_N clears trst_q[1:0] (TCLK) and
#    orst_q[1:0] (CLK_OUT) asynchronously; each pair is its domain's
#    two-flop reset synchroniser, whose release (trst_q[1], orst_q[1]) is
#    timed in its own domain. Into TCLK the port keeps the tester's input
#    delay above; into CLK_OUT it has no timing relation at all (the
#    assertion is asynchronous, the release is orst_q's), so those paths
#    are not timed.
set_false_path -from [get_ports RST_N] -to [get_clocks clk_out] \
    -comment "asynchronous reset into the CLK_OUT reset synchroniser orst_q[0], orst_q[1]"
#
# START is asynchronous to TCLK in the RTL (start_q[0], start_q[1]
# synchronise it, start_q[2] is the edge detect); the tester launches it
# from TCLK, so it is timed with the input delay above like GSEL.

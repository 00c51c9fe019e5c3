// Co-simulation wrapper for ngspice's d_cosim with Verilator: one input
// vector and one output vector, since Verilator orders ports its own way.
//   in_v  = {TCLK, RST_N, START, GSEL, CLK_OUT}
//   out_v = {DONE, COUNT[13:0]}
// Plain Verilog, so that ngspice's vlnggen names the library after it.
`timescale 1ns/1ps
module tupclk_counter_cosim (
    input  wire [4:0]  in_v,
    output wire [14:0] out_v
);
    tupclk_counter u_cnt (
        .TCLK   (in_v[4]),
        .RST_N  (in_v[3]),
        .START  (in_v[2]),
        .GSEL   (in_v[1]),
        .CLK_OUT(in_v[0]),
        .COUNT  (out_v[13:0]),
        .DONE   (out_v[14])
    );
endmodule

// tupclk_counter_r11_tb: the counter with a stopped or slow CLK_OUT (design
// review R11) and with long START levels. Self-checking: each case prints
// PASS or FAIL with its code and DONE time; the last line counts them.
// Cases: CLK_OUT held low, held high, 1 MHz (16-cycle gate: 1.6 counts),
// 20 MHz (GSEL=1: 1024 cycles -> 2048 counts), 50 MHz on the short gate with
// START held for 4 cycles and held until DONE (80 counts), and 100 MHz
// with GSEL=1 (10240 counts); saturation at 16383 with a 200 MHz clock and
// GSEL=1 (20480 counts expected, read 16383). Any unknown output fails.
`timescale 1ns/1ps
module tupclk_counter_r11_tb;
    logic tclk = 0, rst_n = 0, start = 0, gsel = 0, clk = 0;
    logic [13:0] count;
    logic done;
    int fails = 0, passes = 0;
    real clk_half = 0;  // 0: no clock
    logic clk_hold = 0;

    tupclk_counter dut (.TCLK(tclk), .RST_N(rst_n), .START(start), .GSEL(gsel),
                        .CLK_OUT(clk), .COUNT(count), .DONE(done));

    always #50 tclk = ~tclk;  // 10 MHz tester clock
    initial forever begin
        if (clk_half > 0) begin
            #(clk_half) clk = ~clk;
        end else begin
            clk = clk_hold;
            #1;
        end
    end

    // The number of TCLK cycles from START to DONE is fixed by the RTL:
    // sync 2, edge 1, clear 2, arm 40, gate N, wait 40, capture 1.
    task automatic run_case(string name, real half_ns, logic hold, logic g,
                            int start_cycles, int lo, int hi);
        int cycles, limit;
        clk_half = half_ns;
        clk_hold = hold;
        gsel = g;
        repeat (5) @(posedge tclk);
        #3 start = 1;
        cycles = 0;
        limit = (g ? 1024 : 16) + 100;
        // DONE and COUNT must fall within 3 TCLK cycles of START
        repeat (3) @(posedge tclk);
        #3;
        if (done !== 1'b0 || count !== '0) begin
            $display("FAIL %s: DONE %b, COUNT %0d three cycles after START", name, done, count);
            fails++;
        end
        cycles = 3;
        if (start_cycles > 3) begin
            repeat (start_cycles - 3) @(posedge tclk);
            cycles += start_cycles - 3;
        end
        if (start_cycles > 0) #3 start = 0;
        while (!done && cycles < limit) begin
            @(posedge tclk);
            cycles++;
        end
        #3;
        if (!done) begin
            $display("FAIL %s: DONE never rose within %0d cycles", name, limit);
            fails++;
        end else if ($isunknown(count) || $isunknown(done)) begin
            $display("FAIL %s: unknown output", name);
            fails++;
        end else if (count < lo || count > hi) begin
            $display("FAIL %s: code %0d, expected %0d-%0d", name, count, lo, hi);
            fails++;
        end else begin
            $display("PASS %s: code %0d after %0d TCLK cycles", name, count, cycles);
            passes++;
        end
        start = 0;
        repeat (3) @(posedge tclk);
    endtask

    initial begin
        repeat (3) @(posedge tclk);
        #7 rst_n = 1;
        // a 50 MHz case first, so that a stale count would show in the next
        run_case("50 MHz, short gate, 1-cycle START", 10, 0, 0, 1, 79, 81);
        run_case("CLK_OUT held low", 0, 0, 0, 1, 0, 0);
        run_case("50 MHz again", 10, 0, 0, 1, 79, 81);
        run_case("CLK_OUT held high", 0, 1, 0, 1, 0, 0);
        run_case("1 MHz, short gate", 500, 0, 0, 1, 1, 2);
        run_case("50 MHz, START held 4 cycles", 10, 0, 0, 4, 79, 81);
        run_case("50 MHz, START held until DONE", 10, 0, 0, 0, 79, 81);
        run_case("20 MHz, long gate", 25, 0, 1, 1, 2047, 2049);
        run_case("100 MHz, long gate", 5, 0, 1, 1, 10239, 10241);
        run_case("200 MHz, long gate, saturates", 2.5, 0, 1, 1, 16383, 16383);
        $display("%0d passed, %0d failed", passes, fails);
        $finish;
    end
endmodule

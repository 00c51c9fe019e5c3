// tupclk_counter_reset_tb: the reset test of rtl/tupclk_counter.sv in
// Icarus (row logic_bench, with tb/tupclk_counter_tb.sv; run by
// benches/logic.tcl). Nothing in the counter is initialised: every flop
// starts unknown (X), as after power-up, and RST_N is first held high
// for 200 TCLK cycles with both clocks running and START low: the outputs
// must still be unknown then (the test starts from an unknown state).
// START toggles from the reset on. Then RST_N is asserted, asynchronously to both
// clocks, and released; from then on any X or Z on COUNT or DONE fails:
// sampled 1 ns after every TCLK edge, both edges, and watched between the
// samples (any change to X or Z). Both clocks run throughout: TCLK at
// 10 MHz and the bench's CLK_OUT at 48.7 MHz, then 1 MHz, then 160 MHz,
// then 48.7 MHz again. START is toggled from a fixed-seed draw (high for
// 1-300 TCLK cycles, low for 1-800), GSEL with it, so that measurements
// start, finish, and are restarted mid-way; a second reset is asserted
// mid-gate and released, and the run goes on. Each part prints PASS or
// FAIL; the last line is "tupclk_counter_reset_tb: N checks, M failures".
`timescale 1ns/1fs
module tupclk_counter_reset_tb;
    logic tclk = 1'b0, clk = 1'b0;
    logic rst_n = 1'b1, start = 1'b0, gsel = 1'b0;
    logic [13:0] count;
    logic done;
    real  clk_hz = 48.7e6;

    tupclk_counter dut (.TCLK(tclk), .RST_N(rst_n), .START(start), .GSEL(gsel),
                        .CLK_OUT(clk), .COUNT(count), .DONE(done));

    initial begin
        #21.77;
        forever #50 tclk = ~tclk;
    end
    initial begin
        #3.141;
        forever #(0.5e9 / clk_hz) clk = ~clk;
    end

    int checks = 0, fails = 0;
    int seed = 1;
    task automatic report(bit ok, string what);
        checks++;
        if (ok) $display("PASS %s", what);
        else begin
            fails++;
            $display("FAIL %s", what);
        end
    endtask

    // ---- the watch: after the first release, no X or Z on the outputs ----
    bit watching = 1'b0;
    int x_events = 0, x_samples = 0, samples = 0, dones = 0;
    always @(count or done)
        if (watching && ($isunknown(count) || $isunknown(done))) x_events++;
    always @(posedge done) if (watching) dones++;
    always @(tclk) begin
        #1;
        if (watching) begin
            samples++;
            if ($isunknown(count) || $isunknown(done)) x_samples++;
        end
    end

    // ---- START and GSEL from a fixed-seed draw ----
    // while `toggling`: low for 1-800 TCLK cycles, GSEL drawn, high for
    // 1-300 cycles, each edge at a drawn phase; stops (START low) within a
    // cycle of `toggling` falling
    bit toggling = 1'b0;
    int pulses = 0;
    task automatic wait_cycles(int n);
        while (n > 0 && toggling) begin
            @(posedge tclk);
            n--;
        end
    endtask
    initial forever begin
        start = 1'b0;
        wait (toggling);
        wait_cycles(1 + $unsigned($random(seed)) % 800);
        if (toggling) begin
            #(1.0 + ($unsigned($random(seed)) % 9700) / 100.0);
            gsel = ($unsigned($random(seed)) % 4) == 0;  // the long gate a quarter of the time
            #(1.0 + ($unsigned($random(seed)) % 9700) / 100.0);
            start = 1'b1;
            pulses++;
            wait_cycles(1 + $unsigned($random(seed)) % 300);
            #(1.0 + ($unsigned($random(seed)) % 9700) / 100.0);
        end
    end

    // TCLK cycles, watching
    task automatic run_cycles(int n);
        repeat (n) @(posedge tclk);
    endtask

    task automatic watch_report(string part, int n0, int x0, int xs0, int d0, int p0);
        report(x_events == x0 && x_samples == xs0 && samples > n0 && dones > d0,
               $sformatf("%s: no X or Z on COUNT or DONE in %0d samples (%0d changes to X/Z, %0d X/Z samples), %0d START pulses, %0d DONEs",
                         part, samples - n0, x_events - x0, x_samples - xs0, pulses - p0, dones - d0));
    endtask

    initial begin : run
        int n0, x0, xs0, d0, p0, bad;
        bit ok;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        // before reset: both clocks running, RST_N high, START low; nothing
        // is initialised, so the outputs must still be unknown here (else
        // the test would not start from an unknown state)
        run_cycles(200);
        report($isunknown(count) && $isunknown(done),
               $sformatf("before reset: COUNT %b, DONE %b unknown (nothing initialised, 200 TCLK cycles)",
                         count, done));
        toggling = 1'b1;

        // RST_N asserted between clock edges: outputs 0 at once, and while
        // it is held, with both clocks and START running
        @(posedge tclk);
        #37.3 rst_n = 1'b0;
        #0.5;
        ok = done === 1'b0 && count === 14'd0;
        bad = 0;
        repeat (20) begin
            @(posedge tclk);
            #1;
            if (done !== 1'b0 || count !== 14'd0) bad++;
        end
        report(ok && bad == 0, $sformatf("RST_N held: outputs 0 within 0.5 ns of assertion (%b) and in all of 20 TCLK cycles (%0d not)",
                                         ok, bad));

        // release, asynchronous to both clocks; watch from here on
        @(posedge clk);
        #2.9 rst_n = 1'b1;
        watching = 1'b1;
        n0 = samples; x0 = x_events; xs0 = x_samples; d0 = dones; p0 = pulses;
        run_cycles(6000);
        watch_report("after release, CLK_OUT 48.7 MHz, 6000 TCLK cycles", n0, x0, xs0, d0, p0);

        n0 = samples; x0 = x_events; xs0 = x_samples; d0 = dones; p0 = pulses;
        clk_hz = 1.0e6;
        run_cycles(4000);
        clk_hz = 160.0e6;
        run_cycles(4000);
        watch_report("CLK_OUT 1 MHz then 160 MHz, 8000 TCLK cycles", n0, x0, xs0, d0, p0);

        // a second reset mid-gate: wait for the gate to open, assert RST_N
        // off both clocks' edges, hold it a few cycles, release
        clk_hz = 48.7e6;
        toggling = 1'b0;
        run_cycles(1200);
        gsel = 1'b1;
        #13.0 start = 1'b1;
        run_cycles(3);
        #7.0 start = 1'b0;
        run_cycles(200);
        ok = dut.gate_q === 1'b1;
        #23.9 rst_n = 1'b0;
        #0.5;
        ok = ok && done === 1'b0 && count === 14'd0;
        report(ok, "second reset, asserted mid-gate (1024-cycle gate open): outputs 0 within 0.5 ns");
        run_cycles(7);
        #61.3 rst_n = 1'b1;
        n0 = samples; x0 = x_events; xs0 = x_samples; d0 = dones; p0 = pulses;
        toggling = 1'b1;
        run_cycles(6000);
        watch_report("after the second release, START toggling, 6000 TCLK cycles", n0, x0, xs0, d0, p0);

        // the whole run after the first release
        report(x_events == 0 && x_samples == 0 && dones > 0,
               $sformatf("whole run after the first release: %0d changes to X/Z, %0d X/Z samples in %0d, %0d DONEs",
                         x_events, x_samples, samples, dones));
        $display("tupclk_counter_reset_tb: %0d checks, %0d failures", checks, fails);
        $finish;
    end

    initial begin
        #50ms;
        $display("FAIL watchdog: the reset test did not finish in 50 ms of simulated time");
        $finish;
    end
endmodule

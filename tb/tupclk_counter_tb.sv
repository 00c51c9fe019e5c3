// tupclk_counter_tb: self-checking bench of the production tester's edge
// counter (rtl/tupclk_counter.sv) around the oscillator's real-number model
// (model/tupclk_model.sv). Run by benches/logic.tcl (bench logic, row
// logic_bench) with Icarus: iverilog -g2012, vvp -n.
//
// TCLK is the tester's 10 MHz clock: a period of exactly 100 ns, so a gate
// of N cycles lasts N x 100 ns, started 37.913 ns into the run so that its
// edges fall anywhere against the model's clock (whose period follows the
// law's f_hz and is unrelated to TCLK). CLK_OUT comes from the model, or
// from the bench's own sources: held low, held high, or a clock of the
// bench's (1 MHz slow, 150-200 MHz fast).
//
// Every measurement: START rises at a chosen phase inside a TCLK period
// (a fixed-seed draw in 0.5-99.5 ns, away from the edges so that the cycle
// counts below are exact), is released after one TCLK edge, after many, or
// when DONE rises, and the bench then checks
//   code    |COUNT - f x N / 10 MHz| <= 1, f the model's f_hz (mean of its
//           values at START and at DONE) or the bench clock's frequency;
//           exactly 0 for a dead clock, 16383 above the count's range;
//   clear   DONE and COUNT are 0 from the third TCLK edge after START
//           rises, and the previous result (if DONE was high) stays until
//           the second (header: two synchroniser flops and the edge detect);
//   on time DONE rises on TCLK edge 3 + CLR + ARM + N + WAIT after START
//           (the RTL's sequence, 85 + N with its defaults), the same
//           for a dead clock as for a live one;
//   once    DONE and COUNT then stay, unchanged, for 150 TCLK cycles
//           (longer than a 16-cycle measurement), START held or not: one
//           START level starts one measurement;
//   known   no X or Z on COUNT or DONE.
// One line per check, PASS or FAIL with its figures; the last line is
// "tupclk_counter_tb: N checks, M failures". Fixed seed (+seed=N).
`timescale 1ns/1fs
module tupclk_counter_tb;
    // ---- clocks and sources ----
    localparam real TCLK_NS = 100.0;
    logic tclk = 1'b0;
    initial begin
        #37.913;
        forever #(TCLK_NS / 2.0) tclk = ~tclk;
    end

    real        temp_c = 27.0;
    real        vdd = 1.8;
    logic [5:0] trim = 6'd32;
    logic       m_clk;
    real        f_hz;
    tupclk_model u_model (.temp_c(temp_c), .vdd(vdd), .trim(trim),
                          .clk_out(m_clk), .f_hz(f_hz));

    // CLK_OUT: the model, held low, held high, or the bench's own clock
    typedef enum {SRC_MODEL, SRC_LOW, SRC_HIGH, SRC_OWN} src_t;
    src_t src = SRC_MODEL;
    real  own_hz = 1.0e6;
    logic own_clk = 1'b0;
    initial forever begin
        if (src == SRC_OWN) #(0.5e9 / own_hz) own_clk = ~own_clk;
        else @(src);
    end
    logic clk_out;
    always_comb
        case (src)
            SRC_MODEL: clk_out = m_clk;
            SRC_LOW:   clk_out = 1'b0;
            SRC_HIGH:  clk_out = 1'b1;
            default:   clk_out = own_clk;
        endcase

    // ---- the counter ----
    logic        rst_n = 1'b0, start = 1'b0, gsel = 1'b0;
    logic [13:0] count;
    logic        done;
    tupclk_counter dut (.TCLK(tclk), .RST_N(rst_n), .START(start), .GSEL(gsel),
                        .CLK_OUT(clk_out), .COUNT(count), .DONE(done));
    // START to DONE in TCLK edges: two synchroniser flops and the edge
    // detect (DONE falls on the third edge), then the clear, the arm, the
    // gate and the wait; the capture is on the wait's last edge
    function automatic int latency(bit g);
        return 3 + dut.CLR_CYCLES + dut.ARM_CYCLES + (g ? 1024 : 16) + dut.WAIT_CYCLES;
    endfunction

    // ---- bookkeeping ----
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

    // a START phase inside the TCLK period, away from its edges
    function automatic real draw_phase();
        return 0.5 + 99.0 * ($unsigned($random(seed)) % 100000) / 100000.0;
    endfunction

    // ---- one measurement ----
    // hold: TCLK edges that START stays high after it rises (1 = one
    // cycle); 0 = until DONE rises. use_f: the code must be within 1 of
    // f x N / 10 MHz, f the model's f_hz or the bench clock's frequency;
    // otherwise within exp_lo..exp_hi. Leaves the code in last_code.
    int  last_code;
    real last_f;
    task automatic measure(string name, bit g, int hold, real phase,
                           bit use_f, int exp_lo, int exp_hi);
        int    n, k, done_at, stay_bad, code0;
        real   f0, f1, want;
        bit    prev_done, clear_ok, stale_ok, ok, known;
        string why;
        n = g ? 1024 : 16;
        gsel = g;
        prev_done = done;
        code0 = count;
        @(posedge tclk);
        #(phase) start = 1'b1;
        f0 = f_hz;
        k = 0;
        done_at = 0;
        clear_ok = 1'b1;
        stale_ok = 1'b1;
        known = 1'b1;
        // edges until DONE, START released after `hold` of them
        while (done_at == 0 && k < latency(g) + 40) begin
            @(posedge tclk);
            k++;
            #1;
            if ($isunknown(count) || $isunknown(done)) known = 1'b0;
            if (hold > 0 && k == hold) start = 1'b0;
            if (k == 2 && prev_done && !(done === 1'b1 && count === 14'(code0))) stale_ok = 1'b0;
            if (k == 3 && !(done === 1'b0 && count === 14'd0)) clear_ok = 1'b0;
            if (k >= 3 && done === 1'b1) done_at = k;
        end
        f1 = f_hz;
        last_f = (src == SRC_MODEL) ? 0.5 * (f0 + f1) : (src == SRC_OWN) ? own_hz : 0.0;
        last_code = count;
        if (hold == 0) start = 1'b0;
        // DONE and COUNT must stay for 150 cycles, START held or released
        stay_bad = 0;
        for (int j = 0; j < 150; j++) begin
            @(posedge tclk);
            #1;
            if (hold > k && k + j + 1 == hold) start = 1'b0;
            if (done !== 1'b1 || count !== 14'(last_code)) stay_bad++;
        end
        start = 1'b0;
        // the verdict
        why = "";
        if (use_f) begin
            want = last_f * n / 10.0e6;
            ok = ($itor(last_code) >= want - 1.0) && ($itor(last_code) <= want + 1.0);
            if (!ok) why = {why, $sformatf(" code off by %.2f;", $itor(last_code) - want)};
        end else begin
            want = -1.0;
            ok = last_code >= exp_lo && last_code <= exp_hi;
            if (!ok) why = {why, " code out of range;"};
        end
        if (!known) why = {why, " unknown output;"};
        if (done_at != latency(g)) why = {why, $sformatf(" DONE at edge %0d, not %0d;", done_at, latency(g))};
        if (!clear_ok) why = {why, " not cleared at the third edge;"};
        if (!stale_ok) why = {why, " previous result gone before the third edge;"};
        if (stay_bad != 0) why = {why, $sformatf(" DONE or COUNT moved in %0d of 150 cycles after DONE;", stay_bad)};
        if (use_f)
            report(why == "", $sformatf("%s: code %0d, f x N / 10 MHz %.2f (f %.4f MHz), DONE at edge %0d, START at %.2f ns%s",
                                         name, last_code, want, last_f / 1.0e6, done_at, phase, why));
        else
            report(why == "", $sformatf("%s: code %0d, expected %0d-%0d, DONE at edge %0d, START at %.2f ns%s",
                                         name, last_code, exp_lo, exp_hi, done_at, phase, why));
        repeat (3) @(posedge tclk);
    endtask

    // the model at a code, temperature and supply; a few of its cycles to
    // take the new law
    task automatic set_model(int code, real t, real v);
        src = SRC_MODEL;
        trim = 6'(code);
        temp_c = t;
        vdd = v;
        repeat (2) @(posedge tclk);
    endtask

    task automatic set_own(real hz);
        own_hz = hz;
        src = SRC_OWN;
        repeat (2) @(posedge tclk);
    endtask

    // ---- the run ----
    initial begin : run
        int    codes[5];
        real   temps[3];
        real   vdds[3];
        int    nd;
        bit    ok;
        string name;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        codes = '{0, 13, 32, 45, 63};
        temps = '{-40.0, 27.0, 85.0};
        vdds = '{1.62, 1.8, 1.98};
        repeat (3) @(posedge tclk);
        #13.1 rst_n = 1'b1;
        repeat (3) @(posedge tclk);

        // codes against the law, 16-cycle gate: every code at every
        // temperature, the supply in turn
        foreach (codes[i]) foreach (temps[j]) begin
            set_model(codes[i], temps[j], vdds[(i + j) % 3]);
            measure($sformatf("model code %0d, %.0f C, %.2f V, 16-cycle gate", codes[i], temps[j], vdds[(i + j) % 3]),
                    1'b0, 1, draw_phase(), 1'b1, 0, 0);
        end
        // 1024-cycle gate: both ends of the trim and the middle, cold and hot
        foreach (codes[i]) if (i != 1 && i != 3) foreach (temps[j]) if (j != 1) begin
            set_model(codes[i], temps[j], vdds[(i + 2 * j) % 3]);
            measure($sformatf("model code %0d, %.0f C, %.2f V, 1024-cycle gate", codes[i], temps[j], vdds[(i + 2 * j) % 3]),
                    1'b1, 1, draw_phase(), 1'b1, 0, 0);
        end
        set_model(17, 27.0, 1.8);
        measure("model code 17, 27 C, 1.80 V, 1024-cycle gate", 1'b1, 1, draw_phase(), 1'b1, 0, 0);

        // START held one cycle, many cycles (past DONE), until DONE
        set_model(32, 27.0, 1.8);
        measure("START held 1 cycle", 1'b0, 1, draw_phase(), 1'b1, 0, 0);
        measure("START held 30 cycles", 1'b0, 30, draw_phase(), 1'b1, 0, 0);
        measure("START held 200 cycles (past DONE)", 1'b0, 200, draw_phase(), 1'b1, 0, 0);
        measure("START held until DONE", 1'b0, 0, draw_phase(), 1'b1, 0, 0);
        measure("START held until DONE, 1024-cycle gate", 1'b1, 0, draw_phase(), 1'b1, 0, 0);

        // dead clock: each after a live measurement, so that a stale code
        // would show; DONE on time all the same
        for (int j = 0; j < 3; j++) begin
            set_model(32, 27.0, 1.8);
            measure("live before dead clock", 1'b0, 1, draw_phase(), 1'b1, 0, 0);
            src = (j == 1) ? SRC_HIGH : SRC_LOW;
            repeat (2) @(posedge tclk);
            name = (j == 1) ? "high" : "low";
            measure($sformatf("CLK_OUT held %s, %0d-cycle gate", name, (j == 2) ? 1024 : 16),
                    j == 2, 1, draw_phase(), 1'b0, 0, 0);
        end
        set_model(32, 27.0, 1.8);
        measure("live before dead clock", 1'b0, 1, draw_phase(), 1'b1, 0, 0);
        src = SRC_HIGH;
        repeat (2) @(posedge tclk);
        measure("CLK_OUT held high, 1024-cycle gate", 1'b1, 1, draw_phase(), 1'b0, 0, 0);

        // slow clock: 1 MHz, 1.6 and 102.4 counts (the clear's release
        // and the gate's fall cross in 2-3 us, inside ARM and WAIT)
        set_own(1.0e6);
        for (int r = 0; r < 3; r++)
            measure("1 MHz bench clock, 16-cycle gate", 1'b0, 1, draw_phase(), 1'b1, 0, 0);
        measure("1 MHz bench clock, 1024-cycle gate", 1'b1, 1, draw_phase(), 1'b1, 0, 0);
        set_own(1.37e6);
        measure("1.37 MHz bench clock, 1024-cycle gate", 1'b1, 1, draw_phase(), 1'b1, 0, 0);

        // fast clock on the long gate: 150 MHz reads 15360, 200 MHz
        // (20480) saturates at 16383
        set_own(150.0e6);
        measure("150 MHz bench clock, 1024-cycle gate (below saturation)", 1'b1, 1, draw_phase(), 1'b1, 0, 0);
        set_own(200.0e6);
        measure("200 MHz bench clock, 1024-cycle gate (saturates)", 1'b1, 1, draw_phase(), 1'b0, 16383, 16383);
        set_own(200.0e6);
        measure("200 MHz bench clock, 16-cycle gate (nothing kept from the last)", 1'b0, 1, draw_phase(), 1'b1, 0, 0);

        // GSEL changed between gates, back to back
        set_model(40, 85.0, 1.62);
        measure("GSEL 1 after 0", 1'b1, 1, draw_phase(), 1'b1, 0, 0);
        measure("GSEL 0 after 1", 1'b0, 1, draw_phase(), 1'b1, 0, 0);
        measure("GSEL 1 after 0, again", 1'b1, 1, draw_phase(), 1'b1, 0, 0);
        measure("GSEL 0 after 1, again", 1'b0, 1, draw_phase(), 1'b1, 0, 0);

        // RST_N asserted with a result standing: outputs 0 at once
        set_model(32, 27.0, 1.8);
        measure("live before reset", 1'b0, 1, draw_phase(), 1'b1, 0, 0);
        #(draw_phase()) rst_n = 1'b0;
        #1;
        report(done === 1'b0 && count === 14'd0,
               $sformatf("RST_N asserted with DONE high: DONE %b, COUNT %0d 1 ns later", done, count));
        repeat (5) @(posedge tclk);
        #(draw_phase()) rst_n = 1'b1;
        repeat (5) @(posedge tclk);

        // RST_N asserted mid-gate (1024-cycle gate, 300 cycles into it):
        // outputs 0 while it is held, for longer than the measurement
        // would have lasted, and after its release; then a measurement
        set_model(63, -40.0, 1.98);
        measure("live before mid-gate reset", 1'b1, 1, draw_phase(), 1'b1, 0, 0);
        gsel = 1'b1;
        @(posedge tclk);
        #(draw_phase()) start = 1'b1;
        @(posedge tclk);
        #1 start = 1'b0;
        repeat (3 + dut.CLR_CYCLES + dut.ARM_CYCLES + 300) @(posedge tclk);
        ok = dut.gate_q === 1'b1;  // the gate is open: a reset mid-gate
        #(draw_phase()) rst_n = 1'b0;
        #1;
        ok = ok && done === 1'b0 && count === 14'd0;
        nd = 0;
        repeat (1200) begin
            @(posedge tclk);
            #1;
            if (done !== 1'b0 || count !== 14'd0) nd++;
        end
        report(ok && nd == 0, $sformatf("RST_N mid-gate: gate open when asserted %b, outputs 0 at once and for 1200 cycles held (%0d cycles not)",
                                        ok, nd));
        #(draw_phase()) rst_n = 1'b1;
        nd = 0;
        repeat (1200) begin
            @(posedge tclk);
            #1;
            if (done !== 1'b0 || count !== 14'd0) nd++;
        end
        report(nd == 0, $sformatf("RST_N mid-gate: outputs stay 0 for 1200 cycles after release, no DONE from the aborted gate (%0d cycles not)", nd));
        measure("first measurement after mid-gate reset, 1024-cycle gate", 1'b1, 1, draw_phase(), 1'b1, 0, 0);
        measure("second measurement after mid-gate reset, 16-cycle gate", 1'b0, 1, draw_phase(), 1'b1, 0, 0);

        $display("tupclk_counter_tb: %0d checks, %0d failures", checks, fails);
        $finish;
    end

    // a bench that hangs prints no summary: benches/logic.tcl fails it
    initial begin
        #50ms;
        $display("FAIL watchdog: the bench did not finish in 50 ms of simulated time");
        $finish;
    end
endmodule

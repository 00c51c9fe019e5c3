// tupclk_model_tb: the real-number model (model/tupclk_model.sv) and the
// counter (rtl/tupclk_counter.sv) in Icarus, for benches/model.tcl.
// Plusargs: +vdd=V, the corner's supply for the checks (required).
// Prints, one line each, for the bench to parse:
//   law code C f_hz F          the law at 27 C and 1.8 V, every code 0-63
//   trim code C f_hz F         the code nearest 50 MHz there (the trim point)
//   clock temp T f_hz F f_clk G  at the trimmed code and +vdd: the law, and
//                              the model's CLK_OUT frequency over 200 whole
//                              periods (Icarus time)
//   count temp T phase P code N f_hz F cycles K
//                              the counter on the 1024-cycle gate (GSEL=1),
//                              TCLK 10 MHz from this bench, START once,
//                              K TCLK cycles from START to DONE
//   ERROR ...                  a check that could not run (no +vdd, no
//                              clock, DONE never rose, an unknown output)
//   end                        the last line of a complete run
`timescale 1ns/1fs
module tupclk_model_tb;
    real        temp_c = 27.0;
    real        vdd = 1.8;
    logic [5:0] trim = 6'd32;
    wire        clk;
    wire real   f_hz;

    logic        tclk = 1'b0, rst_n = 1'b0, start = 1'b0, gsel = 1'b1;
    wire  [13:0] count;
    wire         done;

    tupclk_model dut (.temp_c(temp_c), .vdd(vdd), .trim(trim), .clk_out(clk), .f_hz(f_hz));
    tupclk_counter cnt (.TCLK(tclk), .RST_N(rst_n), .START(start), .GSEL(gsel),
                        .CLK_OUT(clk), .COUNT(count), .DONE(done));

    always #50 tclk = ~tclk;  // the tester's 10 MHz clock

    real vdd_c;
    real fbest, t0, t1, half;
    int  best, k, cycles, errors;
    real temps_clock[5] = '{-40.0, 0.0, 27.0, 50.0, 85.0};
    real temps_count[3] = '{-40.0, 27.0, 85.0};
    real phases[3] = '{0.13, 0.47, 0.81};

    // fail if the model's clock stops: a dead clock never ends the wait
    task automatic wait_edges(input int n, output bit ok);
        fork : w
            begin repeat (n) @(posedge clk); ok = 1; end
            begin #(n * 100.0 + 1000.0); ok = 0; end
        join_any
        disable w;
    endtask

    initial begin
        bit ok;
        errors = 0;
        if (!$value$plusargs("vdd=%f", vdd_c)) begin
            $display("ERROR no +vdd=V given");
            $finish;
        end
        // the trim point: 27 C, 1.8 V, the code nearest 50 MHz
        temp_c = 27.0;
        vdd = 1.8;
        best = -1;
        fbest = 0.0;
        for (int c = 0; c < 64; c++) begin
            trim = 6'(c);
            #1;
            $display("law code %0d f_hz %.9e", c, f_hz);
            if (f_hz > 0.0 && (best < 0 || (f_hz - 50.0e6) ** 2 < (fbest - 50.0e6) ** 2)) begin
                best = c;
                fbest = f_hz;
            end
        end
        if (best < 0) begin
            $display("ERROR the law gives no frequency at any code");
            $finish;
        end
        trim = 6'(best);
        #1;
        $display("trim code %0d f_hz %.9e", best, f_hz);

        // the model's clock at the check temperatures, corner supply
        vdd = vdd_c;
        foreach (temps_clock[i]) begin
            temp_c = temps_clock[i];
            wait_edges(3, ok);  // the half period in flight ends
            if (!ok) begin $display("ERROR no clock at %.1f C", temp_c); errors++; continue; end
            t0 = $realtime;
            wait_edges(200, ok);
            if (!ok) begin $display("ERROR clock stopped at %.1f C", temp_c); errors++; continue; end
            t1 = $realtime;
            $display("clock temp %.1f f_hz %.9e f_clk %.9e", temp_c, f_hz, 200.0 / (t1 - t0) * 1.0e9);
        end

        // the counter on the long gate, driven by the model's clock
        gsel = 1'b1;
        repeat (3) @(posedge tclk);
        #7 rst_n = 1'b1;
        repeat (4) @(posedge tclk);
        k = 0;
        foreach (temps_count[i]) begin
            temp_c = temps_count[i];
            foreach (phases[j]) begin
                // a different number of idle TCLK cycles each run, then START
                // a fraction of a CLK_OUT period after a CLK_OUT edge
                repeat (5 + 3 * k) @(posedge tclk);
                wait_edges(2, ok);
                if (!ok) begin $display("ERROR no clock at %.1f C", temp_c); errors++; continue; end
                half = 0.5e9 / f_hz;
                #(2.0 * half * phases[j]) start = 1'b1;
                cycles = 0;
                repeat (4) begin @(posedge tclk); cycles++; end
                start = 1'b0;
                while (!done && cycles < 1200) begin @(posedge tclk); cycles++; end
                #3;
                if (!done) begin
                    $display("ERROR DONE never rose at %.1f C, phase %.2f", temp_c, phases[j]);
                    errors++;
                end else if ($isunknown(count)) begin
                    $display("ERROR unknown COUNT at %.1f C, phase %.2f", temp_c, phases[j]);
                    errors++;
                end else begin
                    $display("count temp %.1f phase %.2f code %0d f_hz %.9e cycles %0d",
                             temp_c, phases[j], count, f_hz, cycles);
                end
                k++;
            end
        end
        if (errors == 0) $display("end");
        $finish;
    end
endmodule

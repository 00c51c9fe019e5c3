// tupclk_counter: edge counter for the production tester.
//
// The tester clock TCLK (10 MHz) times a gate of 16 (GSEL=0) or 1024
// (GSEL=1) cycles; the oscillator's CLK_OUT edges are counted while the gate
// is open. Expected code: f x N / 10 MHz, +-1.
//
// Sequence on the TCLK side, started by START's sampled rising edge (a START
// held high for many cycles, or until DONE, starts one measurement only):
//   CLEAR  CLR_CYCLES cycles: an internal registered clear resets the
//          CLK_OUT-side count asynchronously (released synchronously there);
//   ARM    ARM_CYCLES cycles: the clear's release crosses into the CLK_OUT
//          domain before the gate opens, at any CLK_OUT of 1 MHz or more;
//   GATE   N cycles: the gate is high; it crosses into the CLK_OUT domain
//          through two flops, so both of its edges are delayed alike;
//   WAIT   WAIT_CYCLES cycles: the gate's fall crosses, the count settles;
//   DONE   the count, static by then, is captured on the TCLK side and DONE
//          rises; it stays until the next START or reset.
// DONE and COUNT fall to 0 on the third TCLK edge after START rises (two
// synchroniser flops and the edge detect): a tester waits that long before
// it polls DONE, so that it never reads the previous measurement.
// A dead CLK_OUT (held low or high) therefore reads 0 with DONE on time,
// never a stale count. The count saturates at 16383.
// RST_N asserts asynchronously and is released synchronously in each domain.
// GSEL is a static tester pin, read once, unsynchronised, on the TCLK edge
// that opens the gate (the end of ARM): hold it steady from START to DONE.
`timescale 1ns/1ps
module tupclk_counter #(
    parameter int CLR_CYCLES  = 2,
    // 1 MHz CLK_OUT: two flops of the clear's release take up to 3 us,
    // 30 TCLK cycles; 40 leaves margin.
    parameter int ARM_CYCLES  = 40,
    parameter int WAIT_CYCLES = 40
) (
    input  logic        TCLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        GSEL,
    input  logic        CLK_OUT,
    output logic [13:0] COUNT,
    output logic        DONE
);
    // ---- TCLK domain ----
    logic [1:0] trst_q;
    logic       trst_n;
    always_ff @(posedge TCLK or negedge RST_N)
        if (!RST_N) trst_q <= 2'b00;
        else        trst_q <= {trst_q[0], 1'b1};
    assign trst_n = trst_q[1];

    // START is asynchronous to TCLK: two flops, then a rising-edge detect.
    logic [2:0] start_q;
    always_ff @(posedge TCLK or negedge trst_n)
        if (!trst_n) start_q <= 3'b111;  // a START high at reset is no edge
        else         start_q <= {start_q[1:0], START};
    wire start_rise = start_q[1] & ~start_q[2];

    typedef enum logic [2:0] {IDLE, CLEAR, ARM, GATE, WAIT, FIN} state_t;
    state_t     state;
    logic [10:0] timer;
    logic       clr_q, gate_q, done_q;
    logic [13:0] count_t;
    logic [13:0] count_o;  // CLK_OUT domain, below

    always_ff @(posedge TCLK or negedge trst_n)
        if (!trst_n) begin
            state   <= IDLE;
            timer   <= '0;
            clr_q   <= 1'b0;
            gate_q  <= 1'b0;
            done_q  <= 1'b0;
            count_t <= '0;
        end else begin
            if (start_rise) begin
                state  <= CLEAR;
                timer  <= 11'(CLR_CYCLES - 1);
                clr_q   <= 1'b1;
                gate_q  <= 1'b0;
                done_q  <= 1'b0;
                count_t <= '0;  // no stale code while DONE is low
            end else if (state != IDLE && state != FIN) begin
                if (timer != 0) timer <= timer - 1'b1;
                else begin
                    case (state)
                        CLEAR: begin
                            state <= ARM;
                            clr_q <= 1'b0;
                            timer <= 11'(ARM_CYCLES - 1);
                        end
                        ARM: begin
                            state  <= GATE;
                            gate_q <= 1'b1;
                            timer  <= GSEL ? 11'd1023 : 11'd15;
                        end
                        GATE: begin
                            state  <= WAIT;
                            gate_q <= 1'b0;
                            timer  <= 11'(WAIT_CYCLES - 1);
                        end
                        WAIT: begin
                            state   <= FIN;
                            count_t <= count_o;  // static for WAIT_CYCLES by now
                            done_q  <= 1'b1;
                        end
                        default: state <= IDLE;
                    endcase
                end
            end
        end

    assign DONE  = done_q;
    assign COUNT = count_t;

    // ---- CLK_OUT domain ----
    // Reset: RST_N or the registered clear, asserted at once, released
    // through two CLK_OUT flops.
    wire        orst_a_n = RST_N & ~clr_q;
    logic [1:0] orst_q;
    always_ff @(posedge CLK_OUT or negedge orst_a_n)
        if (!orst_a_n) orst_q <= 2'b00;
        else           orst_q <= {orst_q[0], 1'b1};
    wire orst_n = orst_q[1];

    logic [1:0] gate_s;
    always_ff @(posedge CLK_OUT or negedge orst_n)
        if (!orst_n) begin
            gate_s  <= 2'b00;
            count_o <= '0;
        end else begin
            gate_s <= {gate_s[0], gate_q};
            if (gate_s[1] && count_o != 14'h3fff) count_o <= count_o + 1'b1;
        end
endmodule

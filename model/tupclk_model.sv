// tupclk_model: real-number model of the tupclk oscillator (reference and
// LDO, compensation cell, replica-biased ring, converter), for the counter
// benches and the SoC's simulations. Normal mode only (TSEL = 00).
//
// The law, one block a line (dT = T - 27 C, x = code - 32):
//   reference and LDO   V_ref  = VR0 + VR1 dT + VR2 dT^2 + VRV (VDD - 1.8 V)
//   compensation cell   V_COMP = VC0 + VC1 x + VC2 x^2                  R201's code law at 27 C, V_ref = VRN
//                              + (TC1 + TC1X x) dT + (TC2 + TC2X x) dT^2 its temperature slope (per code)
//                              + KR (V_ref - VRN)                       V_ref's share, 1/(1 + gm R201)
//   replica and ring    f      = FN exp(G(T) (V_CTRL - VN(T))), V_CTRL = V_COMP in normal mode
//                       VN(T)  = VN0 + VN1 dT + VN2 dT^2   the V_CTRL at which the ring runs at FN
//                       G(T)   = G0 + G1 dT + G2 dT^2      dln f / dV_CTRL
//   converter           CLK_OUT toggles every 1/(2 f)
// V_ref moves with the supply only through the LDO's line sensitivity (about
// 4 mV/V). V_COMP is M218's Vgs at I_CO = (V_ref - V_COMP)/R201(code), with
// R201 geometric in the code, so V_COMP is nearly linear in the code, takes
// 1/(1 + gm R201) of a change of V_ref, and falls with temperature (-0.4 to
// -0.5 mV/K); the V_CTRL that the ring needs for FN, VN(T), falls too, and
// the compensation is the match of the two slopes. V_CTRL is the replica's
// input (VSEL): the replica's offset is inside the ring's fit.
//
// Constants: benches/model.tcl fits them at each corner from block runs at
// that corner (the reference and LDO's operating points; the core's
// V_COMP at nine codes and -40/27/85 C with VREF forced; the core with VSEL
// forced through 1 kOhm at -40/27/85 C, outputs loaded by the converter)
// and compiles this file with -DTUPCLK_MODEL_FIT and the generated
// tupclk_model_fit.svh from its run folder on the include path (-I). Without that
// define the defaults below hold: the tt fit of benches/model.tcl
// (signoff sim signoff/tupclk.toml model --corner tt, extracted core).
// Valid over -40..85 C, 1.62..1.98 V and codes 0-63; outside that it
// extrapolates. An unknown trim code, or a law outside 1 MHz..1 GHz,
// stops the clock (CLK_OUT held low, f_hz 0).
`timescale 1ns/1fs
module tupclk_model (
    input  real        temp_c,   // die temperature (C)
    input  real        vdd,      // supply (V)
    input  logic [5:0] trim,     // TRIM5..TRIM0
    output logic       clk_out,  // CLK_OUT
    output real        f_hz      // the law's frequency now (Hz)
);
`ifdef TUPCLK_MODEL_FIT
`include "tupclk_model_fit.svh"
`else
    // tt fit: benches/model.tcl run by "signoff sim signoff/tupclk.toml
    // model --corner tt -j 1 --samples 0 --out build/signoff/model_tt"
    // (extracted core; the block runs behind each constant are printed in
    // that run's spec/model/tt/command.log); trimmed code 34
    parameter real VR0  = 1.3001957500e+00;       // V_ref at 27 C, 1.8 V (V)
    parameter real VR1  = -2.8787164450e-06;      // V/K
    parameter real VR2  = -2.6774597560e-08;      // V/K^2
    parameter real VRV  = 4.0165533330e-03;       // V/V (LDO line sensitivity)
    parameter real VRN  = 1.3002618480e+00;       // V_ref of the cell's runs (V)
    parameter real VC0  = 7.5109294260e-01;       // V_COMP at code 32, 27 C (V)
    parameter real VC1  = 7.9382250220e-04;       // V per code
    parameter real VC2  = 1.0853077860e-06;       // V per code^2
    parameter real TC1  = -4.2876264480e-04;      // V/K at code 32
    parameter real TC1X = 1.6294845370e-06;       // V/K per code
    parameter real TC2  = 2.6403719310e-07;       // V/K^2 at code 32
    parameter real TC2X = -2.6835659870e-09;      // V/K^2 per code
    parameter real KR   = 1.4259925100e-01;       // dV_COMP/dV_ref
    parameter real FN   = 5.0000000000e+07;       // the ring's reference frequency (Hz)
    parameter real VN0  = 7.5238541280e-01;       // V_CTRL for FN at 27 C (V)
    parameter real VN1  = -4.0661586670e-04;      // V/K
    parameter real VN2  = 5.4504608040e-07;       // V/K^2
    parameter real G0   = 8.0027607120e+00;       // 1/V at 27 C
    parameter real G1   = -2.2353045530e-02;      // 1/V/K
    parameter real G2   = 7.5301052730e-05;       // 1/V/K^2
`endif

    // reference and LDO
    function automatic real vref_law(real t, real v);
        real dt = t - 27.0;
        return VR0 + VR1 * dt + VR2 * dt * dt + VRV * (v - 1.8);
    endfunction

    // compensation cell: the ladder's code law, its temperature slope, and
    // V_ref's share
    function automatic real vcomp_law(real t, logic [5:0] code, real vr);
        real dt = t - 27.0;
        real x = $itor(code) - 32.0;
        return VC0 + VC1 * x + VC2 * x * x
             + (TC1 + TC1X * x) * dt + (TC2 + TC2X * x) * dt * dt
             + KR * (vr - VRN);
    endfunction

    // replica and ring: ln f linear in V_CTRL about the V_CTRL it needs at T
    function automatic real ring_law(real t, real vc);
        real dt = t - 27.0;
        real v_n = VN0 + VN1 * dt + VN2 * dt * dt;
        real g = G0 + G1 * dt + G2 * dt * dt;
        return FN * $exp(g * (vc - v_n));
    endfunction

    real v_ref, v_comp, v_ctrl, law;
    assign v_ref  = vref_law(temp_c, vdd);
    assign v_comp = vcomp_law(temp_c, trim, v_ref);
    assign v_ctrl = v_comp;  // normal mode: the test mux passes V_COMP
    assign law    = ring_law(temp_c, v_ctrl);
    assign f_hz   = ($isunknown(trim) || !(law > 1.0e6 && law < 1.0e9)) ? 0.0 : law;

    // converter: CLK_OUT toggles every half period of the law at that
    // moment; edge times are kept in real time, so no rounding accumulates
    real t_next;
    initial clk_out = 1'b0;
    always begin : osc
        if (f_hz > 0.0) begin
            t_next = t_next + 0.5e9 / f_hz;
            if (t_next < $realtime) t_next = $realtime;
            #(t_next - $realtime) clk_out = ~clk_out;
        end else begin
            clk_out = 1'b0;
            @(f_hz);
            t_next = $realtime;
        end
    end
endmodule

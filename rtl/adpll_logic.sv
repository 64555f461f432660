`timescale 1ns / 1ps
// adpll_logic: the loop logic at the reference clock (clk = ref, 100 MHz; synchronous active-low
// reset rst_n).
//
// Path: tdc_hold (read at edge k+1 for the conversion at edge k) -> read register (k+1) ->
//       tdc_calc (e registered at k+2) -> dlf (PI + sign path) -> dsm2 (fine code at k+3): loop
//       delay d = 4. The read register gives tdc_calc a whole cycle: read straight from tdc_hold
//       (READ_REG = 0, the plan's d = 3) it would have only the ~3.5 ns between the end of a
//       slow-corner conversion and edge k+1, and it needs about 8 ns at the slow Liberty corner
//       (docs/failures.md). The loop gains are those for d = 4 (Kp = 0.118, Ki = 0.0016 per cycle:
//       3.9 MHz and 0.9 dB nominal, 3.2-4.75 MHz and under 1 dB over a +/-12.5% gain spread).
// Outputs to the TDC (ta_en, tc, cal, chop, rep_en) change on the falling edge of clk, away from
// the conversions and from the replica's race (architecture.md, "Logic to TDC").
//
// This file closes the loop from presets. The blocks of the next stage of the work (the rest of
// the logic) are stubs whose outputs follow their presets:
//   band_search (next stage)        band    = band_in,   restart = 0
//   gain_norm (next stage)          alpha_*, beta_*, tf_over_r come from the presets; cs, cf unused
//   ta_trim (next stage)            tc      = tc_in,     rep_en = 0, chop = 0; ta_up unused
//   sequencer (next stage)          cal = 0, ta_en = narrow, nsel = nsel_in, integrator loaded at
//                                reset only, never frozen
//   lock_detect (next stage)        locked  = 0
//   regs (next stage)               drive the preset inputs
module adpll_logic #(
    parameter int READ_REG = 1                // 1: register the TDC's inputs first (d = 4); 0: d = 3
) (
    input  logic               clk,
    input  logic               rst_n,
    // from the TDC's hold bank
    input  logic [4:0]         nca,
    input  logic [4:0]         ncb,
    input  logic [4:0]         nfa,
    input  logic [4:0]         nfb,
    input  logic [13:0]        th,
    input  logic               sgn,
    input  logic               maxf,
    input  logic               valid,
    input  logic [11:0]        cs,            // ring calibration lap counts (gain_norm, next stage)
    input  logic [11:0]        cf,
    input  logic               ta_up,         // replica verdict (ta_trim, next stage)
    // presets (driven by the registers of the next stage)
    input  logic [5:0]         band_in,       // coarse band
    input  logic [15:0]        integ_preset,  // integrator start, Q8.8 fine code
    input  logic [7:0]         alpha_m,       // alpha = alpha_m 2^-alpha_s fine LSB per R/2 code
    input  logic [4:0]         alpha_s,
    input  logic [7:0]         beta_m,        // beta = beta_m 2^-beta_s
    input  logic [4:0]         beta_s,
    input  logic [7:0]         sign_step,     // sign path, 1/256 fine LSB
    input  logic [15:0]        tf_over_r,     // T_f / R, 8.8
    input  logic               narrow,        // narrow mode: TA on, e counts the doubled input
    input  logic [1:0]         nsel_in,       // divider ratio select (0: /24, 1: /28, 2: /32)
    input  logic [5:0]         tc_in,         // TA trim code
    // to the DCO and divider
    output logic [5:0]         band,
    output logic [7:0]         fine,
    output logic [1:0]         nsel,
    output logic               restart,
    // to the TDC (falling-edge stage)
    output logic               ta_en,
    output logic [5:0]         tc,
    output logic               cal,
    output logic               chop,
    output logic               rep_en,
    // status and observation
    output logic               locked,
    output logic signed [10:0] e
);
    logic        e_sgn, e_new;
    logic [15:0] y;
    logic        ta_en_k;      // ta_en as it stood at conversion k, captured at edge k
    logic        ta_en_conv;   // ta_en as it stood at the conversion now in tdc_calc

    // TDC results as tdc_calc sees them (direct, or through the read register of READ_REG = 1)
    logic [4:0]  r_nca, r_ncb, r_nfa, r_nfb;
    logic [13:0] r_th;
    logic        r_sgn, r_maxf, r_valid;

    // The value set at the falling edge before edge k is the one in effect for conversion k;
    // capture it at edge k so that it travels with that conversion's results.
    always_ff @(posedge clk) begin
        if (!rst_n) ta_en_k <= 1'b0;
        else        ta_en_k <= ta_en;
    end

    if (READ_REG != 0) begin : g_read
        logic ta_en_q;
        always_ff @(posedge clk) begin
            {r_nca, r_ncb, r_nfa, r_nfb, r_th, r_sgn, r_maxf, r_valid}
                <= {nca, ncb, nfa, nfb, th, sgn, maxf, valid};
            ta_en_q <= rst_n ? ta_en_k : 1'b0;
        end
        assign ta_en_conv = ta_en_q;
    end else begin : g_direct
        assign {r_nca, r_ncb, r_nfa, r_nfb, r_th, r_sgn, r_maxf, r_valid}
            = {nca, ncb, nfa, nfb, th, sgn, maxf, valid};
        assign ta_en_conv = ta_en_k;
    end

    tdc_calc u_calc (
        .clk, .rst_n, .nca(r_nca), .ncb(r_ncb), .nfa(r_nfa), .nfb(r_nfb), .th(r_th), .sgn(r_sgn),
        .maxf(r_maxf), .valid(r_valid), .tf_over_r, .narrow(ta_en_conv), .e, .e_sgn, .e_new
    );

    dlf u_dlf (
        .clk, .rst_n, .e, .e_sgn, .e_new, .alpha_m, .alpha_s, .beta_m, .beta_s, .sign_step,
        .preset(integ_preset), .load(1'b0), .freeze(1'b0), .y
    );

    dsm2 u_dsm (.clk, .rst_n, .y, .fine);

    // Falling-edge stage to the TDC (sequencer and ta_trim of the next stage drive cal, chop, rep_en).
    always_ff @(negedge clk) begin
        if (!rst_n) begin
            ta_en  <= 1'b0;
            tc     <= tc_in;
            cal    <= 1'b0;
            chop   <= 1'b0;
            rep_en <= 1'b0;
        end else begin
            ta_en  <= narrow;
            tc     <= tc_in;
            cal    <= 1'b0;
            chop   <= 1'b0;
            rep_en <= 1'b0;
        end
    end

    // Stubs of the next stage: band_search, sequencer, lock_detect.
    assign band    = band_in;
    assign nsel    = nsel_in;
    assign restart = 1'b0;
    assign locked  = 1'b0;

    // Inputs that the calibrations of the next stage consume (gain_norm: cs, cf; ta_trim: ta_up).
    logic unused_cal;
    assign unused_cal = ^{cs, cf, ta_up};
endmodule

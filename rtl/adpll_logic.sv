// ============================================================================
// adpll_logic.sv  loop logic top at the reference clock
// ============================================================================
`timescale 1ns / 1ps
module adpll_logic (
    input  logic               clk,
    input  logic               rst_n,

    // ---- from the TDC -------------------------------------------------------
    input  logic               tdc_en,
    input  logic [4:0]         nca,
    input  logic [4:0]         ncb,
    input  logic [4:0]         nfa,
    input  logic [4:0]         nfb,
    input  logic [13:0]        th,
    input  logic               sgn,
    input  logic               maxf,
    input  logic [4:0]         ls,
    input  logic [4:0]         lf,
    input  logic               ta_up,

    // ---- presets ------------------------------------------------------------
    input  logic [5:0]         band_in,
    input  logic [15:0]        integ_preset,
    input  logic [7:0]         alpha_m,
    input  logic [4:0]         alpha_s,
    input  logic [7:0]         beta_m,
    input  logic [4:0]         beta_s,
    input  logic [7:0]         sign_step,
    input  logic [15:0]        tf_over_r,
    input  logic               narrow,
    input  logic [1:0]         nsel_in,
    input  logic [5:0]         tc_in,

    // ---- to the DCO and divider ---------------------------------------------
    output logic [5:0]         band,
    output logic [7:0]         fine,
    output logic [1:0]         nsel,
    output logic               restart,

    // ---- to the TDC ---------------------------------------------------------
    output logic               ta_en,
    output logic [5:0]         tc,
    output logic               cal,
    output logic               chop,
    output logic               rep_en,

    // ---- status -------------------------------------------------------------
    output logic               locked,
    output logic signed [10:0] e,
    output logic [15:0]        y,
    output logic [15:0]        laps_s,
    output logic [15:0]        laps_f,
    output logic [9:0]         lap_periods
);
    logic        e_sgn, e_new;
    logic        ta_en_k, ta_en_conv;

    // ---- capture on tdc_en --------------------------------------------------
    logic [4:0]  c_nca, c_ncb, c_nfa, c_nfb;
    logic [13:0] c_th;
    logic        c_sgn, c_maxf, c_valid;

    // The capture's asynchronous reset comes from a register so that rst_n itself stays
    // synchronous everywhere.
    logic cap_rst_n;
    always_ff @(posedge clk) cap_rst_n <= rst_n;

    tdc_capture u_capture (
        .tdc_en, .rst_n(cap_rst_n), .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf,
        .q_nca(c_nca), .q_ncb(c_ncb), .q_nfa(c_nfa), .q_nfb(c_nfb), .q_th(c_th),
        .q_sgn(c_sgn), .q_maxf(c_maxf), .valid(c_valid)
    );

    // ---- read register ------------------------------------------------------
    // tdc_en is a clock generated from ref with up to 6.5 ns of latency, so the word is read
    // with one register at the next ref edge and no synchroniser. This register is what sets
    // the loop delay to d = 4, and tdc_calc needs the whole cycle behind it at the slow corner.
    logic [4:0]  r_nca, r_ncb, r_nfa, r_nfb;
    logic [13:0] r_th;
    logic        r_sgn, r_maxf, r_valid;

    always_ff @(posedge clk) begin
        {r_nca, r_ncb, r_nfa, r_nfb, r_th, r_sgn, r_maxf, r_valid}
            <= {c_nca, c_ncb, c_nfa, c_nfb, c_th, c_sgn, c_maxf, c_valid};
    end

    // ta_en travels with the conversion it was set for
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            ta_en_k    <= 1'b0;
            ta_en_conv <= 1'b0;
        end else begin
            ta_en_k    <= ta_en;
            ta_en_conv <= ta_en_k;
        end
    end

    // ---- phase error, filter, dither ----------------------------------------
    tdc_calc u_calc (
        .clk, .rst_n, .nca(r_nca), .ncb(r_ncb), .nfa(r_nfa), .nfb(r_nfb), .th(r_th), .sgn(r_sgn),
        .maxf(r_maxf), .valid(r_valid), .tf_over_r, .narrow(ta_en_conv), .e, .e_sgn, .e_new
    );

    dlf u_dlf (
        .clk, .rst_n, .e, .e_sgn, .e_new, .alpha_m, .alpha_s, .beta_m, .beta_s, .sign_step,
        .preset(integ_preset), .load(1'b0), .freeze(1'b0), .y
    );

    dsm2 u_dsm (.clk, .rst_n, .y, .fine);

    // ---- ring calibration counts --------------------------------------------
    lap_count u_laps (.clk, .rst_n, .cal, .ls, .lf, .laps_s, .laps_f, .periods(lap_periods));

    // ---- falling-edge stage to the TDC --------------------------------------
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

    // ---- held at presets until the sequencer is in --------------------------
    assign band    = band_in;
    assign nsel    = nsel_in;
    assign restart = 1'b0;
    assign locked  = 1'b0;

    logic unused_trim;
    assign unused_trim = ta_up;
endmodule

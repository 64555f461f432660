// ============================================================================
// loop_behav_top.sv  loop logic with behavioural DCO, divider and TDC
// ============================================================================
`timescale 1ps/1fs
// din is adpll_cosim's din with div_i at din[50]; dout is adpll_cosim's dout with the
// behavioural divider's output at dout[55]. TDC_BEHAV = 0 takes the TDC word from din.
module loop_behav_top #(
    parameter int  TDC_BEHAV    = 1,
    parameter real TS           = 50.0,
    parameter real TF           = 40.0,
    parameter real F_LOCK       = 3.2e9,
    parameter real FINE_LOCK    = 128.0,
    parameter real K_FINE       = 5.0e5,
    parameter real BAND_STEP    = 0.013,
    parameter real T_FIRST      = 5000.0,
    parameter int  BAND         = 32,
    parameter int  INTEG_PRESET = 'h8000,
    parameter int  ALPHA_M      = 115,
    parameter int  ALPHA_S      = 8,
    parameter int  BETA_M       = 219,
    parameter int  BETA_S       = 15,
    parameter int  SIGN_STEP    = 0,
    parameter int  TF_OVER_R    = 'h0400,
    parameter int  NARROW       = 0,
    parameter int  NSEL         = 2,
    parameter int  TC           = 32
) (
    input  logic [50:32] din_hi,
    input  logic [31:0]  din_lo,
    output logic [55:32] dout_hi,
    output logic [31:0]  dout_lo
);
    logic [50:0] din;
    logic [49:0] ldin;
    logic [54:0] ldout;
    logic        div_src;

    assign din = {din_hi, din_lo};

    // ---- TDC ----------------------------------------------------------------
    logic [4:0]  nca, ncb, nfa, nfb, ls, lf;
    logic [13:0] th;
    logic        sgn, maxf, tdc_en, ta_up;

    if (TDC_BEHAV != 0) begin : g_tdc
        tdc_behav #(.TS(TS), .TF(TF)) u_tdc (
            .ref_i(din[0]), .div_i(din[50]), .rst_n(din[1]), .cal(ldout[21]), .ta_en(ldout[14]),
            .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf, .tdc_en, .ls, .lf, .ta_up
        );
        assign ldin = {ta_up, lf, ls, maxf, sgn, th, nfb, nfa, ncb, nca, tdc_en, din[1:0]};
    end else begin : g_word
        assign ldin = din[49:0];
    end

    // ---- logic --------------------------------------------------------------
    adpll_cosim #(
        .BAND(BAND), .INTEG_PRESET(INTEG_PRESET), .ALPHA_M(ALPHA_M), .ALPHA_S(ALPHA_S),
        .BETA_M(BETA_M), .BETA_S(BETA_S), .SIGN_STEP(SIGN_STEP), .TF_OVER_R(TF_OVER_R),
        .NARROW(NARROW), .NSEL(NSEL), .TC(TC)
    ) u_logic (
        .din_hi(ldin[49:32]), .din_lo(ldin[31:0]), .dout_hi(ldout[54:32]), .dout_lo(ldout[31:0])
    );

    // ---- DCO and divider ----------------------------------------------------
    dco_div_behav #(
        .F_LOCK(F_LOCK), .FINE_LOCK(FINE_LOCK), .BAND_LOCK(BAND), .K_FINE(K_FINE),
        .BAND_STEP(BAND_STEP), .T_FIRST(T_FIRST)
    ) u_dco (
        .band(ldout[5:0]), .fine(ldout[13:6]), .nsel(ldout[25:24]), .div(div_src)
    );

    assign dout_hi = {div_src, ldout[54:32]};
    assign dout_lo = ldout[31:0];
endmodule

// ============================================================================
// adpll_cosim.sv  adpll_logic as two vectors for d_cosim
// ============================================================================
`timescale 1ns / 1ps
// Bit map
//   din[0] clk  din[1] rst_n  din[2] tdc_en  din[7:3] nca  din[12:8] ncb  din[17:13] nfa
//   din[22:18] nfb  din[36:23] th  din[37] sgn  din[38] maxf  din[43:39] ls  din[48:44] lf
//   din[49] ta_up
//   dout[5:0] band  dout[13:6] fine  dout[14] ta_en  dout[20:15] tc  dout[21] cal  dout[22] chop
//   dout[23] rep_en  dout[25:24] nsel  dout[26] restart  dout[27] locked  dout[38:28] e
//   dout[54:39] y
// The Icarus shim of ngspice 45 passes one 32-bit word a port and loses the upper bits of a wider
// port, so each vector is split high word first. d_cosim then takes each node list MSB first:
// the first input node is din[49] and the last is din[0].
module adpll_cosim #(
    parameter int BAND         = 32,
    parameter int INTEG_PRESET = 'h8000,
    parameter int ALPHA_M      = 115,
    parameter int ALPHA_S      = 8,
    parameter int BETA_M       = 219,
    parameter int BETA_S       = 15,
    parameter int SIGN_STEP    = 0,
    parameter int TF_OVER_R    = 'h4000,
    parameter int NARROW       = 0,
    parameter int NSEL         = 2,
    parameter int TC           = 32
) (
    input  logic [49:32] din_hi,
    input  logic [31:0]  din_lo,
    output logic [54:32] dout_hi,
    output logic [31:0]  dout_lo
);
    logic [49:0] din;
    logic [54:0] dout;

    assign din     = {din_hi, din_lo};
    assign dout_hi = dout[54:32];
    assign dout_lo = dout[31:0];

    // lap sums and the register bus stay inside
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] laps_s, laps_f;
    logic [9:0]  lap_periods;
    logic [15:0] reg_rdata;
    /* verilator lint_on UNUSEDSIGNAL */

    adpll_logic u_logic (
        .clk(din[0]), .rst_n(din[1]), .tdc_en(din[2]),
        .nca(din[7:3]), .ncb(din[12:8]), .nfa(din[17:13]), .nfb(din[22:18]),
        .th(din[36:23]), .sgn(din[37]), .maxf(din[38]), .ls(din[43:39]), .lf(din[48:44]),
        .ta_up(din[49]),
        .band_in(6'(BAND)), .integ_preset(16'(INTEG_PRESET)),
        .alpha_m(8'(ALPHA_M)), .alpha_s(5'(ALPHA_S)), .beta_m(8'(BETA_M)), .beta_s(5'(BETA_S)),
        .sign_step(8'(SIGN_STEP)), .tf_over_r(16'(TF_OVER_R)), .narrow(NARROW != 0),
        .nsel_in(2'(NSEL)), .tc_in(6'(TC)),
        .band(dout[5:0]), .fine(dout[13:6]), .ta_en(dout[14]), .tc(dout[20:15]), .cal(dout[21]),
        .chop(dout[22]), .rep_en(dout[23]), .nsel(dout[25:24]), .restart(dout[26]),
        .locked(dout[27]), .e(dout[38:28]), .y(dout[54:39]),
        .laps_s, .laps_f, .lap_periods,
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata
    );
endmodule

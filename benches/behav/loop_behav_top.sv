`timescale 1ps/1fs
// loop_behav_top: the loop logic (rtl/adpll_cosim) with the behavioural TDC beside it, in one Icarus
// model for ngspice's d_cosim (an ngspice run holds one Icarus simulation only). Loop benches only.
// TDC_BEHAV = 1: tdc_behav converts ref (din[0]) against div (din[64]) and feeds the logic;
// TDC_BEHAV = 0: the transistor TDC's held outputs come in on din[63:2] as in adpll_cosim.
// Ports of at most 32 bits, declared high word first (ngspice's Icarus shim keeps one 32-bit word a
// port: see rtl/adpll_cosim.sv), so the deck lists din[64] first and din[0] last; dout[38:0] is
// adpll_cosim's. VERBOSE = 1 prints each conversion and each clock's e and fine code.
module loop_behav_top #(
  parameter int TDC_BEHAV = 1,
  parameter real TS = 50.0, parameter real TF = 40.0, parameter int VERBOSE = 0,
  parameter int BAND = 32, parameter int INTEG_PRESET = 'h8000,
  parameter int ALPHA_M = 115, parameter int ALPHA_S = 8,
  parameter int BETA_M = 219, parameter int BETA_S = 15,
  parameter int SIGN_STEP = 0, parameter int TF_OVER_R = 'h0400,
  parameter int NARROW = 0, parameter int NSEL = 2, parameter int TC = 32
) (
  input  logic [64:64] din_x,
  input  logic [63:32] din_hi,
  input  logic [31:0]  din_lo,
  output logic [38:32] dout_hi,
  output logic [31:0]  dout_lo
);
  logic [64:0] din;
  logic [63:0] ldin;
  logic [38:0] ldout;
  logic [4:0] nca, ncb, nfa, nfb;
  logic [13:0] th;
  logic sgn, maxf, valid, ta_up;
  logic [11:0] cs, cf;

  assign din = {din_x, din_hi, din_lo};

  tdc_behav #(.TS(TS), .TF(TF), .VERBOSE(VERBOSE)) u_tdc (
    .ref_i(din[0]), .div_i(din[64]), .rst_n(din[1]), .cal(ldout[21]), .ta_en(ldout[14]),
    .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf, .valid, .cs, .cf, .ta_up);

  assign ldin = (TDC_BEHAV != 0) ? {ta_up, cf, cs, valid, maxf, sgn, th, nfb, nfa, ncb, nca, din[1:0]}
                                 : din[63:0];

  adpll_cosim #(.BAND(BAND), .INTEG_PRESET(INTEG_PRESET), .ALPHA_M(ALPHA_M), .ALPHA_S(ALPHA_S),
                .BETA_M(BETA_M), .BETA_S(BETA_S), .SIGN_STEP(SIGN_STEP), .TF_OVER_R(TF_OVER_R),
                .NARROW(NARROW), .NSEL(NSEL), .TC(TC)) u_logic (
    .din_hi(ldin[63:32]), .din_lo(ldin[31:0]), .dout_hi(ldout[38:32]), .dout_lo(ldout[31:0]));

  assign dout_hi = ldout[38:32];
  assign dout_lo = ldout[31:0];

  always @(posedge din[0]) if (VERBOSE != 0)
    #1 $display("loop_behav_top: %0.1f ps: e %0d fine %0d band %0d", $realtime, $signed(ldout[38:28]),
                ldout[13:6], ldout[5:0]);
endmodule

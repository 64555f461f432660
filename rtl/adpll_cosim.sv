`timescale 1ns / 1ps
// adpll_cosim: adpll_logic as an input vector din[63:0] and an output vector dout[38:0] for
// ngspice's d_cosim with Icarus (simulation="ivlng"). Presets are parameters
// (iverilog -P adpll_cosim.BAND=... ).
//
// Bit map (fixed):
//   din[0] clk  din[1] rst_n  din[6:2] nca  din[11:7] ncb  din[16:12] nfa  din[21:17] nfb
//   din[35:22] th  din[36] sgn  din[37] maxf  din[38] valid  din[50:39] cs  din[62:51] cf
//   din[63] ta_up
//   dout[5:0] band  dout[13:6] fine  dout[14] ta_en  dout[20:15] tc  dout[21] cal  dout[22] chop
//   dout[23] rep_en  dout[25:24] nsel  dout[26] restart  dout[27] locked  dout[38:28] e
//
// Each vector is split into ports of at most 32 bits (din_hi = din[63:32] then din_lo = din[31:0];
// dout_hi = dout[38:32] then dout_lo = dout[31:0]): this ngspice's Icarus shim keeps one 32-bit
// word a port, and a wider port loses its upper bits or hangs the run (docs/failures.md).
//
// Node order (found by a probe run with ngspice 45 and Icarus 13, tests/cases/rtl_cosim_probe.cir):
// d_cosim fills the ports in their declared order, each from its left-most index down (MSB
// first). With the ports declared high word first, the listed nodes run down the whole vector:
// the first node of the input list is din[63] and the last is din[0]; the first node of the
// output list is dout[38] and the last is dout[0]:
//   a_logic [ ta_up cf11 ... cf0 cs11 ... cs0 valid maxf sgn th13 ... th0 nfb4 ... nfb0
//             nfa4 ... nfa0 ncb4 ... ncb0 nca4 ... nca0 rst_n clk ]
//           [ e10 ... e0 locked restart nsel1 nsel0 rep_en chop cal tc5 ... tc0 ta_en
//             fine7 ... fine0 band5 ... band0 ] null logic
//   .model logic d_cosim simulation="ivlng" sim_args=["adpll_cosim"]
// (compiled with: iverilog -g2012 -s adpll_cosim -P adpll_cosim.BAND=40 ... -o adpll_cosim
//  rtl/adpll_cosim.sv rtl/adpll_logic.sv rtl/tdc_calc.sv rtl/dlf.sv rtl/dsm2.sv).
// Outputs follow the rising (fine, e) and falling (ta_en, tc, ...) edges of din[0], plus d_cosim's
// output delay (model parameter delay, 1 ns by default); give the dac_bridges a rise and fall
// time (the XSPICE default is 1 ns). tests/test_rtl.py (test_cosim_bit_map) runs this wrapper in
// ngspice through adc and dac bridges and reads band, tc, nsel, e and fine back by this map.
module adpll_cosim #(
    parameter int BAND         = 32,
    parameter int INTEG_PRESET = 'h8000,    // Q8.8 (128.0)
    parameter int ALPHA_M      = 115,       // alpha = 115 / 256 = 0.45 fine LSB per code
    parameter int ALPHA_S      = 8,
    parameter int BETA_M       = 219,       // beta = 219 / 2^15 = 0.0067 fine LSB per code
    parameter int BETA_S       = 15,
    parameter int SIGN_STEP    = 0,         // 1/256 fine LSB
    parameter int TF_OVER_R    = 'h4000,    // 64.0 (8.8): T_f/R, a whole fast lap over R (typ ~64)
    parameter int NARROW       = 0,
    parameter int NSEL         = 2,         // N = 32
    parameter int TC           = 32,
    parameter int READ_REG     = 1          // 1: read register on the TDC's inputs (d = 4); 0: d = 3
) (
    input  logic [63:32] din_hi,
    input  logic [31:0]  din_lo,
    output logic [38:32] dout_hi,
    output logic [31:0]  dout_lo
);
    logic [63:0]        din;
    logic [38:0]        dout;
    logic signed [10:0] e;

    assign din     = {din_hi, din_lo};
    assign dout_hi = dout[38:32];
    assign dout_lo = dout[31:0];

    adpll_logic #(.READ_REG(READ_REG)) u_logic (
        .clk(din[0]), .rst_n(din[1]),
        .nca(din[6:2]), .ncb(din[11:7]), .nfa(din[16:12]), .nfb(din[21:17]),
        .th(din[35:22]), .sgn(din[36]), .maxf(din[37]), .valid(din[38]),
        .cs(din[50:39]), .cf(din[62:51]), .ta_up(din[63]),
        .band_in(6'(BAND)), .integ_preset(16'(INTEG_PRESET)),
        .alpha_m(8'(ALPHA_M)), .alpha_s(5'(ALPHA_S)), .beta_m(8'(BETA_M)), .beta_s(5'(BETA_S)),
        .sign_step(8'(SIGN_STEP)), .tf_over_r(16'(TF_OVER_R)), .narrow(NARROW != 0),
        .nsel_in(2'(NSEL)), .tc_in(6'(TC)),
        .band(dout[5:0]), .fine(dout[13:6]), .ta_en(dout[14]), .tc(dout[20:15]), .cal(dout[21]),
        .chop(dout[22]), .rep_en(dout[23]), .nsel(dout[25:24]), .restart(dout[26]),
        .locked(dout[27]), .e
    );
    assign dout[38:28] = e;
endmodule

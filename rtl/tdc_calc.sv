`timescale 1ns / 1ps
// tdc_calc: the Vernier TDC's held results to a signed phase error e.
//
// Contract (architecture.md, "The TDC's contract with the logic"):
//   t_in = (14 N_F - TH) R + T_f (N_C - 1)
// N_C and N_F come Gray coded, each sampled twice half a lap apart (a on the S1 side, b on the S8
// side). The b sample is settled for a catch-up at stage-edge j <= 7 (TH >= 7), the a sample for
// j >= 8, so the pick follows the half-lap that TH is in. TH is the number of ones of th (a bubble
// costs at most one step). T_f/R comes from ring calibration as 8.8 fixed point.
//
// Output e is in units of R/2, signed 11 bits, saturating at +/-EMAX.
//   middle mode (narrow = 0): e = 2 raw - 1. A catch-up at step k means t_in in ((k-1)R, kR], whose
//     centre is (2k-1) R/2, so subtracting one R/2 unit centres the half-step: the levels are the
//     odd numbers +/-1, +/-3, ... and the characteristic is odd-symmetric about t_in = 0.
//   narrow mode (narrow = 1, ta_en was high for this conversion): the TA doubled the input, so raw
//     already counts R/2. Its half-step (R/4) is below the output LSB and is not subtracted: the
//     levels are +/-1, +/-2, ..., still odd-symmetric, each biased R/4 away from zero.
//   raw is summed with 8 fractional bits (from T_f/R) and rounded once, half up.
// Sign: sgn = 1 (ref first, div lags, DCO slow) gives e > 0, so a positive e must raise the fine code.
// maxf saturates e to +/-EMAX with sgn. A sample is taken only when valid toggled since the last
// read; otherwise e holds and e_new stays low.
// Latency: the TDC converts at ref edge k, tdc_hold is read here at edge k+1 and e is registered
// on that edge; the filter and dither register the fine code at edge k+2 (loop delay d = 3;
// adpll_logic's READ_REG = 1 adds a read register in front, d = 4).
module tdc_calc (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [4:0]         nca,        // Gray N_C, a sample
    input  logic [4:0]         ncb,        // Gray N_C, b sample
    input  logic [4:0]         nfa,        // Gray N_F, a sample
    input  logic [4:0]         nfb,        // Gray N_F, b sample
    input  logic [13:0]        th,         // thermometer, TH = number of ones
    input  logic               sgn,        // 1: div lags ref
    input  logic               maxf,       // saturation
    input  logic               valid,      // toggles once per conversion
    input  logic [15:0]        tf_over_r,  // T_f / R, 8.8 fixed point
    input  logic               narrow,     // ta_en in effect for this conversion
    output logic signed [10:0] e,          // phase error, units of R/2
    output logic               e_sgn,      // sgn of the sample in e
    output logic               e_new       // 1 for one cycle when e holds a new sample
);
    localparam int EMAX = 1023;

    logic               valid_q;  // valid as last read

    function automatic logic [4:0] gray2bin(input logic [4:0] g);
        logic [4:0] b;
        b = g;
        for (int i = 1; i < 5; i++) b = b ^ (g >> i);
        return b;
    endfunction

    // TH as an adder tree (pairs, then 3- and 4-bit sums)
    function automatic logic [3:0] ones14(input logic [13:0] v);
        logic [1:0] p0, p1, p2, p3, p4, p5, p6;
        logic [2:0] q0, q1, q2;
        p0 = {1'b0, v[0]}  + {1'b0, v[1]};   p1 = {1'b0, v[2]}  + {1'b0, v[3]};
        p2 = {1'b0, v[4]}  + {1'b0, v[5]};   p3 = {1'b0, v[6]}  + {1'b0, v[7]};
        p4 = {1'b0, v[8]}  + {1'b0, v[9]};   p5 = {1'b0, v[10]} + {1'b0, v[11]};
        p6 = {1'b0, v[12]} + {1'b0, v[13]};
        q0 = {1'b0, p0} + {1'b0, p1};        q1 = {1'b0, p2} + {1'b0, p3};
        q2 = {1'b0, p4} + {1'b0, p5};
        return ({1'b0, q0} + {1'b0, q1}) + ({1'b0, q2} + {2'b00, p6});
    endfunction

    // 256 t_in / R for one sample pair, plus the rounding constant k:
    //   (14 N_F - TH) 256 + (T_f/R) N_C - T_f/R + k
    // (N_C - 1 taken as N_C less one T_f/R: an impossible N_C = 0 reads below zero and floors to 0)
    function automatic logic signed [23:0] raw256(input logic [4:0] nc, input logic [4:0] nf,
                                                  input logic [3:0] thn, input logic [15:0] tf,
                                                  input logic signed [23:0] k);
        return $signed({10'd0, nf, 9'd0} * 24'd7) + $signed({8'd0, tf} * {19'd0, nc})
             - $signed({8'd0, tf}) - $signed({12'd0, thn, 8'd0}) + k;
    endfunction

    logic [3:0]         th_n;     // TH, 0..14
    logic               pick_b;   // catch-up in the first half-lap: b sample settled
    logic signed [23:0] k;        // rounding constant of the mode
    logic signed [23:0] raw_a, raw_b, raw_r;
    logic signed [15:0] mag_r;    // rounded magnitude before clamping, units of R/2
    logic [9:0]         mag;      // clamped magnitude, 0..EMAX

    // Both samples are decoded and summed side by side; TH picks one at the end.
    //   middle: e = round(2 raw) - 1 = (256 raw + 64 - 128) >> 7
    //   narrow: e = round(raw)       = (256 raw + 128) >> 8
    assign th_n   = ones14(th);
    assign pick_b = (th_n >= 4'd7);
    assign k      = narrow ? 24'sd128 : -24'sd64;
    assign raw_a  = raw256(gray2bin(nca), gray2bin(nfa), th_n, tf_over_r, k);
    assign raw_b  = raw256(gray2bin(ncb), gray2bin(nfb), th_n, tf_over_r, k);
    assign raw_r  = pick_b ? raw_b : raw_a;
    assign mag_r  = narrow ? 16'(raw_r >>> 8) : 16'(raw_r >>> 7);
    assign mag = (maxf || mag_r > 16'sd1023) ? 10'(EMAX) : (mag_r < 16'sd0) ? 10'd0 : mag_r[9:0];

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            valid_q <= valid;   // no sample from whatever the hold bank holds at reset
            e       <= 11'sd0;
            e_sgn   <= 1'b0;
            e_new   <= 1'b0;
        end else begin
            valid_q <= valid;
            e_new   <= valid ^ valid_q;
            if (valid ^ valid_q) begin
                e     <= sgn ? $signed({1'b0, mag}) : -$signed({1'b0, mag});
                e_sgn <= sgn;
            end
        end
    end
endmodule

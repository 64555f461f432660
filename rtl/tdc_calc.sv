`timescale 1ns / 1ps
// tdc_calc: the Vernier TDC's held results to a signed phase error e.
//
// What the TDC holds (spice/tdc.sp, head):
//   th[13:0]  catch-up flags by the FAST ring's stage-edge e = 1..14: th[14 - e] = 1 when the tap
//             arbiter of stage-edge e saw the fast edge first. The rings freeze at edgedet, so the set
//             flags form one circular run that starts at the catch-up j and ends where the freeze
//             left the fast edge (a few stage-edges on, always well under a lap).
//   ph        (held on nca[4]; N_C <= 3 leaves the count's upper bits free)
//             the slow ring's half-lap bit when lag entered: 1 = second half (after its stage-edge 7).
//             With ph = 1 the slow taps reach the arbiters inverted, so fast stage-edge e was raced
//             against slow stage-edge e + 7: the slow stage-edge of the catch-up is j_s = j + 7 ph
//             (less 14 when above 14).
//   nfa, nfb  Gray lap counts of the slow ring, frozen at edgedet: a steps at slow stage-edge 1 of
//             each lap after the first (reads the lap N), b at stage-edge 9 (reads N over 1..8 and
//             N + 1 over 9..14).
//   nca, ncb  the same two counts captured as lag entered.
// Equation (fast stage-edge k raced against slow stage-edge k + 7 h, h = 2 (N_C - 1) + ph half-laps):
//   t_in = K R + 7 h t_f = (14 N_F - 14 + j_s) R + T_f (N_C - 1) + ph T_f / 2,
//   K = 14 (N_F - 1) + j_s, the slow ring's stage-edge that lost the race.
// Sample picks (a count is wrong only near its own step):
//   N_F: a when the slow ring passed its stage-edge 1 well before the catch-up (j_s >= 2) and cannot
//        have reached the next one before the counts froze (j_s + L <= 13, L = number of set flags:
//        how far the fast edge ran on before the freeze); else b, less one when j_s >= 9 (b steps at 9).
//   N_C: a when ph = 1 (lag entered at slow stage-edges 7..14, far from a's step at 1), else b
//        (stage-edges 0..7, far from b's step at 9).
// A th of all zeros or all ones without maxf is no conversion: no sample (e_new stays low). When a
// frozen front leaves a lone flag after a gap (two runs), the run of two or more flags is taken.
//
// Output e is in units of R/2, signed 11 bits, saturating at +/-EMAX.
//   middle mode (narrow = 0): e = 2 raw - 1. A catch-up at step k means t_in in ((k-1)R, kR], whose
//     centre is (2k-1) R/2, so subtracting one R/2 unit centres the half-step: the levels are the
//     odd numbers +/-1, +/-3, ... and the characteristic is odd-symmetric about t_in = 0.
//   narrow mode (narrow = 1, ta_en was high for this conversion): the TA doubled the input, so raw
//     already counts R/2. Its half-step (R/4) is below the output LSB and is not subtracted.
//   raw is summed with 8 fractional bits (from T_f/R) and rounded once, half up.
// Sign: sgn = 1 (ref first, div lags, DCO slow) gives e > 0, so a positive e must raise the fine code.
// maxf saturates e to +/-EMAX with sgn. A sample is taken only when valid toggled since the last
// read (and th is a conversion); otherwise e holds and e_new stays low.
module tdc_calc (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [4:0]         nca,        // [4]: ph, the slow ring's half-lap at lag's entry; [3:0] Gray N_C, a sample
    input  logic [4:0]         ncb,        // Gray N_C, b sample
    input  logic [4:0]         nfa,        // Gray N_F, a sample
    input  logic [4:0]         nfb,        // Gray N_F, b sample
    input  logic [13:0]        th,         // catch-up flags, th[14 - e] for fast stage-edge e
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

    logic valid_q;  // valid as last read
    logic ph;       // the half-lap bit, held on nca[4]
    assign ph = nca[4];

    function automatic logic [4:0] gray2bin(input logic [4:0] g);
        logic [4:0] b;
        b = g;
        for (int i = 1; i < 5; i++) b = b ^ (g >> i);
        return b;
    endfunction

    function automatic logic [3:0] ones14(input logic [13:0] v);
        logic [3:0] n;
        n = 4'd0;
        for (int i = 0; i < 14; i++) n = n + {3'd0, v[i]};
        return n;
    endfunction

    // flags by stage-edge: f[e - 1] = th[14 - e]
    logic [13:0] f, f_prev, f_next, start, start2;
    always_comb begin
        for (int i = 0; i < 14; i++) f[i] = th[13 - i];
        f_prev = {f[12:0], f[13]};   // f_prev[i] = f[i - 1] (cyclic)
        f_next = {f[0], f[13:1]};    // f_next[i] = f[i + 1] (cyclic)
        start  = f & ~f_prev;
        start2 = start & f_next;
    end

    // j: the start of the run (of two or more flags when there is one), 1..14
    logic [3:0] j, j_s, len;
    logic [4:0] j_7;
    logic       no_run;
    always_comb begin
        j = 4'd0;
        for (int i = 13; i >= 0; i--) if (start[i]) j = 4'(i + 1);
        for (int i = 13; i >= 0; i--) if (start2[i]) j = 4'(i + 1);
        no_run = (start == 14'd0);
        j_7 = {1'b0, j} + (ph ? 5'd7 : 5'd0);
        j_s = (j_7 > 5'd14) ? 4'(j_7 - 5'd14) : j_7[3:0];
        len = ones14(th);
    end

    logic [4:0] nf_a, nf_b, nc_a, nc_b, n_f, n_c;
    logic       pick_fa;
    always_comb begin
        nf_a = gray2bin(nfa);
        nf_b = gray2bin(nfb);
        nc_a = gray2bin({1'b0, nca[3:0]});
        nc_b = gray2bin(ncb);
        pick_fa = (j_s >= 4'd2) && (({1'b0, j_s} + {1'b0, len}) <= 5'd13);
        n_f = pick_fa ? nf_a : (nf_b - {4'd0, (j_s >= 4'd9)});
        n_c = ph ? nc_a : nc_b;
    end

    // 256 t_in / R plus the rounding constant k:
    //   (14 N_F - 14 + j_s) 256 + (T_f/R)(2 N_C - 2 + ph) / 2 + k
    logic signed [23:0] k, raw, steps, coarse;
    logic signed [15:0] mag_r;
    logic [9:0]         mag;
    always_comb begin
        k      = narrow ? 24'sd128 : -24'sd64;
        steps  = $signed({10'd0, n_f, 9'd0}) * 24'sd7 - 24'sd3584 + $signed({12'd0, j_s, 8'd0});
        coarse = ($signed({8'd0, tf_over_r}) * $signed({18'd0, n_c, 1'b0} + {23'd0, ph} - 24'sd2)) >>> 1;
        raw    = steps + coarse + k;
        mag_r  = narrow ? 16'(raw >>> 8) : 16'(raw >>> 7);
        mag    = (maxf || mag_r > 16'sd1023) ? 10'(EMAX) : (mag_r < 16'sd0) ? 10'd0 : mag_r[9:0];
    end

    logic take;
    assign take = (valid ^ valid_q) && (maxf || !no_run);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            valid_q <= valid;   // no sample from whatever the hold bank holds at reset
            e       <= 11'sd0;
            e_sgn   <= 1'b0;
            e_new   <= 1'b0;
        end else begin
            valid_q <= valid;
            e_new   <= take;
            if (take) begin
                e     <= sgn ? $signed({1'b0, mag}) : -$signed({1'b0, mag});
                e_sgn <= sgn;
            end
        end
    end
endmodule

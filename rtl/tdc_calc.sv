`timescale 1ns / 1ps
// ============================================================================
// tdc_calc.sv  TDC word to signed phase error e
// ============================================================================
module tdc_calc (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [4:0]         nca,        // captured on tdc_en
    input  logic [4:0]         ncb,
    input  logic [4:0]         nfa,
    input  logic [4:0]         nfb,
    input  logic [13:0]        th,
    input  logic               sgn,
    input  logic               maxf,
    input  logic               valid,
    input  logic [15:0]        tf_over_r,  // 8.8
    input  logic               narrow,
    input  logic [9:0]         edge_code,  // 1.28 ns in R/2 units
    output logic signed [10:0] e,          // R/2 units
    output logic               e_sgn,
    output logic               e_sat,
    output logic               e_new
);
    localparam int LINE_STAGES = 8;   // fast ring starts eight slow stages after lag
    // A tap arbiter resolves a near tie too late to keep it, so the run starts three edges late.
    localparam int CATCH_LAG   = 3;
    localparam int FREEZE_FAST = 0;   // counts freeze this many stage-edges past the run's end
    localparam int FREEZE_SLOW = -3;  // the slow ring trails the fast one after the catch-up
    localparam int W           = 40;

    function automatic logic [4:0] gray2bin(input logic [4:0] g);
        logic [4:0] b;
        b = g;
        for (int i = 1; i < 5; i++) b = b ^ (g >> i);
        return b;
    endfunction

    function automatic logic [1:0] johnson2(input logic [1:0] q);
        case (q)
            2'b00:   return 2'd0;
            2'b01:   return 2'd1;
            2'b11:   return 2'd2;
            default: return 2'd3;
        endcase
    endfunction

    // Lap of an edge from the Gray count (steps at position 1) and the Johnson count (mod 4,
    // steps at position 8), both frozen phi positions into that edge's lap. The Gray count is
    // trusted only away from its own step. Returned as the step to add to the Gray count, for
    // -3 <= phi <= 28: below = floor((phi - 1) / 14), wrap_b = floor((phi - 8) / 14), near when
    // phi mod 14 is 12 to 3. counts is the Gray count less the Johnson count, mod 4.
    function automatic logic signed [2:0] lap_step(input logic [1:0] counts, input logic signed [6:0] phi);
        logic signed [2:0] below;
        logic [1:0]        wrap_b, r;
        logic              near;
        below  = (phi >= 15) ? 3'sd1 : (phi >= 1) ? 3'sd0 : -3'sd1;
        wrap_b = (phi >= 22) ? 2'd1 : (phi >= 8) ? 2'd0 : 2'd3;
        near   = (phi >= -2 && phi <= 3) || (phi >= 12 && phi <= 17) || phi >= 26;
        r      = counts + wrap_b - 2'(below);
        if (near && r == 2'd1)      return -below - 3'sd1;
        else if (near && r == 2'd3) return -below + 3'sd1;
        else                        return -below;
    endfunction

    // one 3:2 compressor on words: {carry << 1, sum}
    function automatic logic [2*W-1:0] fa(input logic [W-1:0] a, input logic [W-1:0] b,
                                          input logic [W-1:0] d);
        return {((a & b) | (a & d) | (b & d)) << 1, a ^ b ^ d};
    endfunction

    // ---- decode ahead of the read register -------------------------------------
    // tdc_en comes at most 6.5 ns after ref, so the run and count decode fits between the
    // capture and the read register at the next ref edge. The read register sets d = 4.
    // j and p_s are encoded from the one-hot first start, p_s from its rotation by the shift, so
    // that no adder follows the search. No start encodes as zero.
    function automatic logic [4:0] encode(input logic [13:0] one_hot, input int offset);
        logic [4:0] n;
        n = 5'd0;
        for (int i = 0; i < 14; i++) n = n | (one_hot[i] ? 5'(i + 1 + offset) : 5'd0);
        return n;
    endfunction

    function automatic logic [13:0] first(input logic [13:0] x);
        logic [13:0] seen;
        seen = x << 1;
        for (int k = 1; k < 14; k = 2 * k) seen = seen | (seen << k);
        return x & ~seen;
    endfunction

    function automatic logic [3:0] ones(input logic [13:0] x);
        logic [3:0] n;
        n = 4'd0;
        for (int i = 0; i < 14; i++) n = n + {3'd0, x[i]};
        return n;
    endfunction

    logic [13:0] start, start2, lead, lead_s;
    logic [3:0]  j, len, p_s;
    logic [4:0]  p_s_freeze, laps_f, laps_s;
    logic [1:0]  counts_f, counts_s;
    logic        no_run, bad_sel, shift6, shift12, wrap;

    assign start  = th & ~{th[12:0], th[13]};
    assign start2 = start & {th[0], th[13:1]};
    assign lead   = (start2 != 14'd0) ? first(start2) : first(start);
    assign j      = 4'(encode(lead, 0));
    assign len    = ones(th);
    assign no_run = (start == 14'd0);

    assign shift6     = (ncb[4:2] == 3'b010);
    assign shift12    = (ncb[4:2] == 3'b100);
    assign bad_sel    = !(shift6 || shift12 || ncb[4:2] == 3'b001) || (nfb[4:2] != 3'b000);
    assign wrap       = shift12 ? (lead[13:2] != '0) : shift6 ? (lead[13:8] != '0) : 1'b0;
    assign lead_s     = shift12 ? {lead[1:0], lead[13:2]} : shift6 ? {lead[7:0], lead[13:8]} : lead;
    assign p_s        = 4'(encode(lead_s, 0));
    assign p_s_freeze = encode(lead_s, FREEZE_SLOW);

    assign laps_f   = gray2bin(nca);
    assign laps_s   = gray2bin(nfa);
    assign counts_f = laps_f[1:0] - johnson2(ncb[1:0]);
    assign counts_s = laps_s[1:0] - johnson2(nfb[1:0]);

    // ---- read register ---------------------------------------------------------
    logic [3:0] r_j, r_len, r_ps;
    logic [4:0] r_ps_freeze;
    logic [4:0] r_laps_f, r_laps_s;
    logic [1:0] r_counts_f, r_counts_s;
    logic       r_no_run, r_bad_sel, r_shift6, r_shift12, r_wrap, r_sgn, r_maxf, r_valid;

    always_ff @(posedge clk) begin
        r_j         <= j;
        r_len       <= len;
        r_ps        <= p_s;
        r_ps_freeze <= p_s_freeze;
        r_laps_f    <= laps_f;
        r_laps_s    <= laps_s;
        r_counts_f  <= counts_f;
        r_counts_s  <= counts_s;
        r_no_run    <= no_run;
        r_bad_sel   <= bad_sel;
        r_shift6    <= shift6;
        r_shift12   <= shift12;
        r_wrap      <= wrap;
        r_sgn       <= sgn;
        r_maxf      <= maxf;
        r_valid     <= valid;
    end

    // ---- T_f / R products ------------------------------------------------------
    // 1/14 is taken as 4681 / 2^16 (3.7e-5 low), so 14 x 4681 = 65534. These follow tf_over_r
    // one cycle late, like the filter's coefficients.
    logic [28:0] tf_p;     // tf 4681
    logic [31:0] tf_t;     // tf 65534
    logic [32:0] tf_q;     // tf 65534 + 14 2^24
    always_ff @(posedge clk) begin
        tf_p <= 29'(tf_over_r) * 29'd4681;
        tf_t <= {tf_over_r, 16'd0} - {15'd0, tf_over_r, 1'b0};
        tf_q <= {1'b0, tf_over_r, 16'd0} - {16'd0, tf_over_r, 1'b0} + 33'(14 << 24);
    end

    // ---- laps and coarse count -------------------------------------------------
    // big_s = laps_s + step_s, big_f = laps_f + step_f, coarse = big_s - big_f - wrap.
    logic signed [6:0] phi_f, phi_s, early_c, coarse;
    logic signed [2:0] step_f, step_s;
    logic signed [9:0] edge_early;
    always_comb begin
        phi_f      = 7'(r_j) + 7'(r_len) + 7'(FREEZE_FAST);
        phi_s      = 7'($signed(r_ps_freeze)) + 7'(r_len);
        step_f     = lap_step(r_counts_f, phi_f);
        step_s     = lap_step(r_counts_s, phi_s);
        early_c    = 7'(r_laps_s) - 7'(r_laps_f) - 7'(r_wrap);
        coarse     = early_c + 7'(step_s) - 7'(step_f);
        edge_early = 10'(14 * r_laps_s) + 10'(r_ps) - 10'(14 + LINE_STAGES + CATCH_LAG);
    end

    // ---- t_in / R in 8.8: (m - 8 - 3) + (c + (s - 8) / 14) T_f / R --------------------
    // Scaled by 2^16: R = T c + 2^24 (14 big_s + p_s - 25) + P (s - 8) + 2^16 k, with
    // T = 14 P = 65534 tf. The counts are split into what the read register holds (early rows)
    // and the lap steps (late rows, Q step_s - T step_f) so that only two compressor levels
    // and the final add follow the lap decode. c never exceeds 35 when a sample is taken, so
    // the coarse term never wraps.

    // early rows as two words, the + 1 of each negative row in a free low bit
    function automatic logic [2*W-1:0] early_words(input logic signed [6:0] c, input logic [W-1:0] t,
                                                   input logic [W-1:0] k, input logic [W-1:0] p,
                                                   input logic p_neg);
        logic [W-1:0] row [7];
        logic [W-1:0] a1, a2, a3, a4, a5, a6, b1, b2, b3, b4, c1, c2;
        for (int i = 0; i < 6; i++) row[i] = c[i] ? t << i : '0;
        row[6] = c[6] ? ~(t << 6) : '0;
        row[1][0] = c[6];
        row[2][0] = p_neg;
        {a2, a1} = fa(row[0], row[1], row[2]);
        {a4, a3} = fa(row[3], row[4], row[5]);
        {a6, a5} = fa(row[6], k, p);
        {b2, b1} = fa(a1, a2, a3);
        {b4, b3} = fa(a4, a5, a6);
        {c2, c1} = fa(b1, b2, b3);
        return fa(c1, c2, b4);
    endfunction

    // x times a step of -2 to 2, a negative one as the complement without its + 1
    function automatic logic [W-1:0] step_row(input logic signed [2:0] step, input logic [W-1:0] x);
        case (step)
            3'sd1:   return x;
            3'sd2:   return x << 1;
            -3'sd1:  return ~x;
            -3'sd2:  return ~(x << 1);
            default: return '0;
        endcase
    endfunction

    logic [W-1:0] k_row, p_row, s_row, f_row, d1, d2, g1, g2, h1, h2, n1, n2;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [W-1:0] sum, nsum;            // only the sign and the bits of the magnitude are used
    /* verilator lint_on UNUSEDSIGNAL */
    logic [9:0]   mag, edge_mag;
    logic [10:0]  neg;
    logic         over;
    logic signed [10:0] e_next;

    assign k_row    = (W'(edge_early) << 24) - (narrow ? '0 : W'(64 << 16));
    assign p_row    = r_shift12 ? W'(tf_p) << 2 : r_shift6 ? ~(W'(tf_p) << 1) : ~(W'(tf_p) << 3);
    assign {d2, d1} = early_words(early_c, W'(tf_t), k_row, p_row, !r_shift12);

    assign s_row    = step_row(step_s, W'(tf_q));
    assign f_row    = step_row(-step_f, W'(tf_t));
    assign {g2, g1} = fa(d1, d2 | W'(step_s < 0), s_row);
    assign {h2, h1} = fa(g1, g2 | W'(step_f > 0), f_row);

    // -mag from the inverted words beside the sum: ~h1 + ~h2 + 2^23 + 1 = 2^23 - 1 - R
    assign sum      = h1 + h2;
    assign {n2, n1} = fa(~h1, ~h2, narrow ? W'((1 << 24) + 1) : W'((1 << 23) + 1));
    assign nsum     = n1 + n2;
    assign over     = !sum[W-1] && (narrow ? sum[W-2:34] != '0 : sum[W-2:33] != '0);
    assign mag      = narrow ? sum[33:24] : sum[32:23];
    assign neg      = narrow ? nsum[34:24] : nsum[33:23];
    // A saturated sample reads as the linear range's edge with its sign. Narrow mode counts steps
    // R of the doubled input, so the converter's edge is half as many codes there.
    assign edge_mag = narrow ? {1'b0, edge_code[9:1]} : edge_code;
    assign e_next   = (r_maxf || over) ? (r_sgn ? {1'b0, edge_mag} : -{1'b0, edge_mag}) :
                      sum[W-1]         ? 11'sd0 :
                      r_sgn            ? {1'b0, mag} : neg;

    // ---- sample ---------------------------------------------------------------------
    logic valid_q, take;
    assign take = (r_valid ^ valid_q) && (r_maxf || (!r_no_run && !r_bad_sel && coarse >= 0));

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            valid_q <= r_valid;
            e       <= 11'sd0;
            e_sgn   <= 1'b0;
            e_sat   <= 1'b0;
            e_new   <= 1'b0;
        end else begin
            valid_q <= r_valid;
            e_new   <= take;
            if (take) begin
                e     <= e_next;
                e_sgn <= r_sgn;
                e_sat <= r_maxf || over;
            end
        end
    end
endmodule

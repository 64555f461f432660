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
    localparam int LINE_STAGES = 4;   // fast ring starts four slow stages after lag
    localparam int LAP_EDGE    = 6;   // the slow lap count steps at slow stage-edges 6, 20 and 34
    localparam int PAIR_OFFSET = 3;   // sample pair {P0, P0 + 1}: fast edge e races slow edge e + P0 + 3
    localparam int W           = 40;

    // ---- decode ahead of the read register -------------------------------------
    // tdc_en comes at most 6.5 ns after ref, so the flag and phase decode fits between the
    // capture and the read register at the next ref edge. The read register sets d = 4.

    // first flag n (1-14), zero without one
    function automatic logic [3:0] first_flag(input logic [13:0] x);
        logic [3:0] n;
        n = 4'd0;
        for (int i = 13; i >= 0; i--) if (x[i]) n = 4'(i + 1);
        return n;
    endfunction

    // Slow ring stage-edges since its start, modulo 14, from the node buffer levels at the lag
    // sample (u = NOT n, odd nodes rest high). ok is low for a pattern no ring state gives.
    function automatic logic [4:0] phase(input logic [6:0] u);
        logic [6:0] f;
        f = u ^ 7'b0101010;               // node left its rest level
        case (f)
            7'b0000000: return {1'b1, 4'd0};
            7'b0000001: return {1'b1, 4'd1};
            7'b0000011: return {1'b1, 4'd2};
            7'b0000111: return {1'b1, 4'd3};
            7'b0001111: return {1'b1, 4'd4};
            7'b0011111: return {1'b1, 4'd5};
            7'b0111111: return {1'b1, 4'd6};
            7'b1111111: return {1'b1, 4'd7};
            7'b1111110: return {1'b1, 4'd8};
            7'b1111100: return {1'b1, 4'd9};
            7'b1111000: return {1'b1, 4'd10};
            7'b1110000: return {1'b1, 4'd11};
            7'b1100000: return {1'b1, 4'd12};
            7'b1000000: return {1'b1, 4'd13};
            default:    return {1'b0, 4'd0};
        endcase
    endfunction

    // {P >= 0, P0}: P = p + 14 (laps - [p >= LAP_EDGE]) rounded down to odd
    function automatic logic [7:0] position(input logic [4:0] ph, input logic [1:0] laps);
        logic signed [6:0] pos;
        pos = 7'(ph[3:0]) + 7'(laps) * 7'd14 - (ph[3:0] >= 4'(LAP_EDGE) ? 7'd14 : 7'd0);
        return {ph[4] && pos >= 0, {pos[6:1], 1'b1} - (pos[0] ? 7'd0 : 7'd2)};
    endfunction

    logic [7:0] pos0;
    logic [3:0] n;

    // The fast count and the top slow count bits are read in cal only, through lf and ls.
    /* verilator lint_off UNUSEDSIGNAL */
    logic unused_counts;
    assign unused_counts = ^{nca, ncb[4:2], nfa[4:2]};
    /* verilator lint_on UNUSEDSIGNAL */

    assign n    = first_flag(th);
    assign pos0 = position(phase({ncb[1:0], nfb}), {nfa[1], nfa[1] ^ nfa[0]});

    // ---- read register ---------------------------------------------------------
    logic [7:0] r_pos0;
    logic [3:0] r_n;
    logic       r_sgn, r_maxf, r_valid;

    always_ff @(posedge clk) begin
        r_pos0  <= pos0;
        r_n     <= n;
        r_sgn   <= sgn;
        r_maxf  <= maxf;
        r_valid <= valid;
    end

    // ---- race offset ------------------------------------------------------------
    // q = P0 + PAIR_OFFSET; hi = n + q - LINE_STAGES - 1 and k = q - LINE_STAGES.
    logic signed [6:0] k;
    logic signed [7:0] hi;
    logic              no_run, bad_pos;

    assign bad_pos = !r_pos0[7];
    assign k       = r_pos0[6:0] + 7'(PAIR_OFFSET - LINE_STAGES);
    assign hi      = 8'(r_n) + 8'(k) - 8'd1;
    assign no_run  = (r_n == 4'd0);

    // ---- t_f / R ----------------------------------------------------------------
    // 1/14 is taken as 4681 / 2^16 (3.7e-5 low). tf_p follows tf_over_r one cycle late, like
    // the filter's coefficients.
    logic [28:0] tf_p;     // tf 4681
    always_ff @(posedge clk) tf_p <= 29'(tf_over_r) * 29'd4681;

    // ---- t_in / R scaled by 2^24: hi + k t_f / R ----------------------------------
    function automatic logic [2*W-1:0] fa(input logic [W-1:0] a, input logic [W-1:0] b,
                                          input logic [W-1:0] d);
        return {((a & b) | (a & d) | (b & d)) << 1, a ^ b ^ d};
    endfunction

    logic [W-1:0] h1, h2, n1, n2;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [W-1:0] sum, nsum;            // only the sign and the bits of the magnitude are used
    /* verilator lint_on UNUSEDSIGNAL */
    logic [9:0]   mag, edge_mag;
    logic [10:0]  neg;
    logic         over, beyond, sat;
    logic signed [10:0] e_next;

    assign h1 = (W'(hi) << 24) - (narrow ? '0 : W'(64 << 16));
    assign h2 = W'($signed(k) * $signed({1'b0, tf_p}));

    // -mag from the inverted words beside the sum: ~h1 + ~h2 + 2^23 + 1 = 2^23 - 1 - R
    assign sum      = h1 + h2;
    assign {n2, n1} = fa(~h1, ~h2, narrow ? W'((1 << 24) + 1) : W'((1 << 23) + 1));
    assign nsum     = n1 + n2;
    assign over     = !sum[W-1] && (narrow ? sum[W-2:34] != '0 : sum[W-2:33] != '0);
    assign mag      = narrow ? sum[33:24] : sum[32:23];
    assign neg      = narrow ? nsum[34:24] : nsum[33:23];
    // A saturated sample reads as the linear range's edge with its sign, and so does a reading past
    // that edge: the level reads on linearly to its lag sample's limit, up to 2.1 ns at slow. Narrow
    // mode counts steps R of the doubled input, so the converter's edge is half as many codes there.
    assign edge_mag = narrow ? {1'b0, edge_code[9:1]} : edge_code;
    assign beyond   = !sum[W-1] && mag > edge_mag;
    assign sat      = r_maxf || over || beyond;
    assign e_next   = sat              ? (r_sgn ? {1'b0, edge_mag} : -{1'b0, edge_mag}) :
                      sum[W-1]         ? 11'sd0 :
                      r_sgn            ? {1'b0, mag} : neg;

    // ---- sample ---------------------------------------------------------------------
    logic valid_q, take;
    assign take = (r_valid ^ valid_q) && (r_maxf || (!no_run && !bad_pos));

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
                e_sat <= sat;
            end
        end
    end
endmodule

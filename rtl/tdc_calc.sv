`timescale 1ns / 1ps
// ============================================================================
// tdc_calc.sv  TDC word to signed phase error e
// ============================================================================
module tdc_calc (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [4:0]         nca,
    input  logic [4:0]         ncb,
    input  logic [4:0]         nfa,
    input  logic [4:0]         nfb,
    input  logic [13:0]        th,
    input  logic               sgn,
    input  logic               maxf,
    input  logic               valid,
    input  logic [15:0]        tf_over_r,  // 8.8
    input  logic               narrow,
    output logic signed [10:0] e,          // R/2 units
    output logic               e_sgn,
    output logic               e_new
);
    localparam int EMAX        = 1023;
    localparam int LINE_STAGES = 8;   // fast ring starts eight slow stages after lag
    // A tap arbiter resolves a near tie too late to keep it, so the run starts three edges late.
    localparam int CATCH_LAG   = 3;
    localparam int FREEZE_FAST = 0;   // counts freeze this many stage-edges past the run's end
    localparam int FREEZE_SLOW = -3;  // the slow ring trails the fast one after the catch-up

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

    // floor(x / 14) for -28 <= x < 70, by comparison: a divider would dominate the synthesis
    function automatic int floor14(input int x);
        if (x >= 56)       return 4;
        else if (x >= 42)  return 3;
        else if (x >= 28)  return 2;
        else if (x >= 14)  return 1;
        else if (x >= 0)   return 0;
        else if (x >= -14) return -1;
        else               return -2;
    endfunction

    // Lap of an edge from the Gray count (steps at position 1) and the Johnson count (mod 4,
    // steps at position 8), both frozen phi positions into that edge's lap. The Gray count is
    // trusted only away from its own step.
    function automatic logic signed [7:0] lap_of(input logic [4:0] count_a, input logic [1:0] count_b,
                                                 input int phi);
        int from_a, wrap_b, pos;
        logic signed [7:0] lap;
        from_a = int'(count_a) - floor14(phi - 1);
        pos    = phi - 14 * floor14(phi);
        wrap_b = floor14(phi - 8);
        lap    = 8'(from_a);
        if (pos < 4 || pos > 11) begin
            for (int d = -1; d <= 1; d++)
                if (((from_a + d + wrap_b - int'(count_b)) & 3) == 0) lap = 8'(from_a + d);
        end
        return lap;
    endfunction

    // ---- catch-up run --------------------------------------------------------------
    logic [13:0] f_prev, f_next, start, start2;
    logic [3:0]  j, len;
    logic        no_run;
    always_comb begin
        f_prev = {th[12:0], th[13]};
        f_next = {th[0], th[13:1]};
        start  = th & ~f_prev;
        start2 = start & f_next;
        j = 4'd0;
        for (int i = 13; i >= 0; i--) if (start[i]) j = 4'(i + 1);
        for (int i = 13; i >= 0; i--) if (start2[i]) j = 4'(i + 1);
        len = 4'd0;
        for (int i = 0; i < 14; i++) len = len + {3'd0, th[i]};
        no_run = (start == 14'd0);
    end

    // ---- shift, laps, coarse count ------------------------------------------------------
    int   shift, p_s, big_f, big_s, m_edge, coarse;
    logic bad_sel;
    always_comb begin
        bad_sel = 1'b0;
        case (ncb[4:2])
            3'b001:  shift = 0;
            3'b010:  shift = 6;
            3'b100:  shift = 12;
            default: begin shift = 0; bad_sel = 1'b1; end
        endcase
        if (nfb[4:2] != 3'b000) bad_sel = 1'b1;
        p_s    = (int'(j) + shift > 14) ? int'(j) + shift - 14 : int'(j) + shift;
        big_f  = int'(lap_of(gray2bin(nca), johnson2(ncb[1:0]), int'(j) + int'(len) + FREEZE_FAST));
        big_s  = int'(lap_of(gray2bin(nfa), johnson2(nfb[1:0]), p_s + int'(len) + FREEZE_SLOW));
        m_edge = 14 * (big_s - 1) + p_s;
        coarse = big_s - big_f - ((int'(j) + shift > 14) ? 1 : 0);
    end

    // ---- t_in / R in 8.8: (m - 8 - 3) + (c + (s - 8) / 14) T_f / R --------------------
    // 1/14 is taken as 4681 / 2^16 (3.7e-5 low).
    logic signed [31:0] steps, coarse_r, raw, k;
    logic signed [9:0]  frac_num;
    logic signed [47:0] product;
    logic signed [15:0] mag_r;
    logic [9:0]         mag;
    always_comb begin
        steps    = 32'(m_edge - LINE_STAGES - CATCH_LAG) <<< 8;
        frac_num = 10'(14 * coarse + shift - LINE_STAGES);
        product  = 48'($signed({1'b0, tf_over_r}) * frac_num) * 48'sd4681;
        coarse_r = 32'(product >>> 16);
        k        = narrow ? 32'sd0 : -32'sd64;
        raw      = steps + coarse_r + k;
        mag_r    = narrow ? 16'(raw >>> 8) : 16'(raw >>> 7);
        mag      = (maxf || mag_r > 16'sd1023) ? 10'(EMAX) : (mag_r < 16'sd0) ? 10'd0 : mag_r[9:0];
    end

    // ---- sample ---------------------------------------------------------------------
    logic valid_q, take;
    assign take = (valid ^ valid_q) && (maxf || (!no_run && !bad_sel && coarse >= 0));

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            valid_q <= valid;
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

`timescale 1ps/1fs
// ============================================================================
// tdc_behav.sv  behavioural Vernier TDC, the level's word and timing
// ============================================================================
module tdc_behav #(
    parameter real TS      = 60.0,    // slow stage delay, ps
    parameter real TF      = 48.0,    // fast stage delay, ps
    parameter real TFRONT  = 1730.0,  // ref or div edge to the slow ring's start
    parameter real TEDGE   = 700.0,   // catch-up at the nodes to edgedet
    parameter real TEN     = 390.0,   // edgedet to tdc_en
    parameter real THOLD   = 900.0,   // tdc_en to the word's clear after the reset
    parameter int  RUN_ON  = 9,       // flagged stage-edges from the catch-up to the freeze
    parameter int  VERBOSE = 0,
    parameter real TC_OPT  = 29.4,    // trim code of gain 2
    parameter real TC_GAIN = 0.01,    // gain a trim code
    parameter real TAU     = 75.0,    // replica's input, ps
    parameter real REP_OFS = 3.0      // replica arbiter offset, ps
) (
    input  logic       ref_i, div_i, rst_n, cal, ta_en,
    input  logic [5:0] tc,
    input  logic       chop, rep_en,
    output logic [4:0] nca, ncb, nfa, nfb,
    output logic [13:0] th,
    output logic       sgn, maxf, tdc_en,
    output logic [4:0] ls, lf,
    output logic       ta_up
);
    localparam int LINE_STAGES = 8;
    localparam int FREEZE_FAST = 0;
    localparam int FREEZE_SLOW = -3;
    localparam int MAX_LAP     = 6;
    localparam int CATCH_LAG   = 3;    // the level's first flag comes three edges after the catch-up
    localparam real R = TS - TF;

    // Unconnected trim ports leave the gain at exactly 2 and the replica silent.
    function automatic real ta_gain(input logic [5:0] code);
        if (^code === 1'bx) return 2.0;
        return 2.0 + (real'(code) - TC_OPT) * TC_GAIN;
    endfunction

    function automatic logic [4:0] gray(input int n);
        logic [4:0] b;
        b = 5'(n);
        return b ^ (b >> 1);
    endfunction

    function automatic logic [1:0] johnson2(input int n);
        case (n & 3)
            0:       return 2'b00;
            1:       return 2'b01;
            2:       return 2'b11;
            default: return 2'b10;
        endcase
    endfunction

    // Gray count stepping at position 1 and Johnson count stepping at position 8 of an edge's
    // lap, frozen phi positions into that lap.
    function automatic int floor14(input int x);
        return (x + 28) / 14 - 2;
    endfunction
    function automatic int count_a(input int lap, input int phi);
        return lap + floor14(phi - 1);
    endfunction
    function automatic int count_b(input int lap, input int phi);
        return lap + floor14(phi - 8);
    endfunction

    // ---- edges -------------------------------------------------------------------
    logic busy = 1'b0, have_r = 1'b0, have_d = 1'b0;
    real  tr, td;
    event start;

    initial begin
        {nca, ncb, nfa, nfb, th, sgn, maxf, tdc_en} = '0;
        ncb = 5'b10000;                      // shift 12 out of reset
    end

    always @(posedge ref_i) if (rst_n && !cal) begin
        if (!busy) begin busy = 1; have_r = 1; have_d = 0; tr = $realtime; -> start; end
        else if (!have_r) begin have_r = 1; tr = $realtime; end
    end
    always @(posedge div_i) if (rst_n && !cal) begin
        if (!busy) begin busy = 1; have_d = 1; have_r = 0; td = $realtime; -> start; end
        else if (!have_d) begin have_d = 1; td = $realtime; end
    end

    // ---- one conversion ----------------------------------------------------------
    real t_in, pos, gap, t_catch, t_max;
    int  shift, coarse, n_edge, m_edge, j, p_s, lap_f, lap_s, s_now;
    logic       word_sgn, word_max;
    logic [4:0] w_nca, w_ncb, w_nfa, w_nfb;
    logic [13:0] w_th;

    task automatic convert;
        word_sgn = have_r && (!have_d || td >= tr);
        t_in = (have_r && have_d) ? ((td >= tr) ? td - tr : tr - td) : 1.0e9;
        if (ta_en) t_in = ta_gain(tc) * t_in;

        // window sampled at lag: the slow ring's position in stages
        pos = t_in / TS;
        pos = pos - 14.0 * $floor(pos / 14.0);
        if (pos >= 4.5 && pos < 8.5) shift = 12;
        else if (pos >= 8.5 && pos < 12.5) shift = 0;
        else shift = 6;

        // gap the fast ring closes, from its start LINE_STAGES after lag
        gap = t_in + LINE_STAGES * TS - shift * TS;
        coarse = $rtoi($floor(gap / (14.0 * TS)));
        gap = gap - coarse * 14.0 * TS;
        if (gap > 7.0 * TS + R) begin coarse = coarse + 1; gap = gap - 14.0 * TS; end
        n_edge = $rtoi($ceil(gap / R));
        if (n_edge < 1) n_edge = 1;
        n_edge = n_edge + CATCH_LAG;
        m_edge = n_edge + shift + 14 * coarse;
        t_catch = t_in + LINE_STAGES * TS + n_edge * TF;
        t_max = (14.0 * (MAX_LAP - 1) + 1.0) * TS;
        word_max = (t_catch > t_max) || !(have_r && have_d);

        j = (n_edge - 1) % 14 + 1;
        p_s = (m_edge - 1) % 14 + 1;
        lap_f = (n_edge + 13) / 14;
        lap_s = (m_edge + 13) / 14;
        w_th = '0;
        for (int k = 0; k < RUN_ON; k++) w_th[(j - 1 + k) % 14] = 1'b1;
        w_nca = gray(count_a(lap_f, j + RUN_ON + FREEZE_FAST));
        w_ncb = {(shift == 12), (shift == 6), (shift == 0), johnson2(count_b(lap_f, j + RUN_ON + FREEZE_FAST))};
        w_nfa = gray(count_a(lap_s, p_s + RUN_ON + FREEZE_SLOW));
        w_nfb = {3'b000, johnson2(count_b(lap_s, p_s + RUN_ON + FREEZE_SLOW))};
        if (word_max) begin
            w_th = '0;
            w_nca = gray(MAX_LAP);
            w_nfa = gray(MAX_LAP);
        end
        if (VERBOSE != 0)
            $display("tdc_behav: t_in %0.2f ps, shift %0d, catch-up n %0d m %0d, maxf %b", t_in, shift,
                     n_edge, m_edge, word_max);
    endtask

    real t0;
    always @(start) begin
        t0 = $realtime;
        while (!(have_r && have_d) && $realtime - t0 < TFRONT + (14.0 * (MAX_LAP - 1) + 1.0) * TS) #(10.0);
        convert;
        #(t0 + TFRONT + (word_max ? t_max : t_catch) + TEDGE - $realtime);
        {nca, ncb, nfa, nfb, th, sgn, maxf} = {w_nca, w_ncb, w_nfa, w_nfb, w_th, word_sgn, word_max};
        #(TEN) tdc_en = 1'b1;
        wait (!ref_i && !div_i);
        #(THOLD);
        tdc_en = 1'b0;
        {nca, ncb[1:0], nfa, nfb, th, maxf} = {5'd0, 2'd0, 5'd0, 5'd0, 14'd0, 1'b0};
        busy = 0;
    end

    // ---- replica race ------------------------------------------------------------
    // chop swaps the race's inputs, so the arbiter's offset enters each chop state with
    // the opposite sign. The answer is latched about 1 ns after ref.
    logic race;
    initial ta_up = 1'b0;
    always @(posedge ref_i) begin
        if (rep_en === 1'b1)
            race = (chop === 1'b1) ? (ta_gain(tc) * TAU - 2.0 * TAU + REP_OFS > 0.0)
                                   : (2.0 * TAU - ta_gain(tc) * TAU + REP_OFS > 0.0);
        else
            race = 1'b0;
        ta_up <= #(1000.0) race;
    end

    // ---- lap counts: the Gray counts, free-running in cal -------------------------
    int laps_s = 0, laps_f = 0;
    always @(posedge cal) begin laps_s = 0; laps_f = 0; end
    always begin
        wait (cal);
        #(14.0 * TS);
        if (cal) laps_s = laps_s + 1;
    end
    always begin
        wait (cal);
        #(14.0 * TF);
        if (cal) laps_f = laps_f + 1;
    end
    always_comb begin
        ls = cal ? gray(laps_s) : nfa;
        lf = cal ? gray(laps_f) : nca;
    end
endmodule

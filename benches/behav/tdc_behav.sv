`timescale 1ps/1fs
// ============================================================================
// tdc_behav.sv  behavioural Vernier TDC, the level's word and timing
// ============================================================================
module tdc_behav #(
    parameter real TS         = 60.0,    // slow stage delay, ps
    parameter real TF         = 48.0,    // fast stage delay, ps
    parameter real TFRONT     = 1700.0,  // ref or div edge to the slow ring's start
    parameter real SAMPLE     = 0.8,     // the lag sample sees the slow ring this many stages late
    parameter real TEN        = 700.0,   // fast stage-edge 14 to tdc_en
    parameter real TMAXEN     = 700.0,   // slow stage-edge 34 to tdc_en
    parameter real TLATE      = 700.0,   // line's end to tdc_en, lag sampled past stage-edge 29
    parameter real TEN_SETTLE = 300.0,   // last word bit to tdc_en
    parameter real THOLD      = 900.0,   // both inputs low to the word's clear
    parameter int  MAX_LATE   = 1,       // stage-edges the phase samplers run on past maxf
    parameter int  VERBOSE    = 0,
    parameter real TC_OPT     = 29.4,    // trim code of gain 2
    parameter real TC_GAIN    = 0.01,    // gain a trim code
    parameter real TAU        = 75.0,    // replica's input, ps
    parameter real REP_OFS    = 3.0      // replica arbiter offset, ps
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
    localparam int  LINE_STAGES = 4;     // fast ring starts four slow stages after lag
    localparam int  LAP_EDGE    = 6;     // slow lap count steps at slow stage-edges 6, 20 and 34
    localparam int  PAIR_OFFSET = 3;     // sample pair {P0, P0 + 1}: fast edge e races slow edge e + P0 + 3
    localparam int  LATE_EDGE   = 29;    // lag sampled at or past this stage-edge: maxf
    localparam int  MAX_EDGE    = 34;    // third lap count: maxf without lag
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

    // Slow ring node buffer levels u1..u7 (u = NOT n, odd nodes rest high) p stage-edges
    // after its start, p in 0..13
    function automatic logic [6:0] node_levels(input int p);
        logic [6:0] f;
        for (int k = 0; k < 7; k++) f[k] = (p <= 7) ? (k < p) : (k >= p - 7);
        return f ^ 7'b0101010;
    endfunction

    // ---- edges -------------------------------------------------------------------
    logic busy = 1'b0, have_r = 1'b0, have_d = 1'b0;
    real  tr, td;
    event start;

    logic [4:0]  c_nfa = '0;
    logic [6:0]  c_phase = 7'b0101010;     // node_levels(0)
    logic [13:0] c_th = '0;
    logic        c_sgn = 1'b0, c_maxf = 1'b0;
    initial tdc_en = 1'b0;

    always @(posedge ref_i) if (rst_n && !cal) begin
        if (!busy) begin busy = 1; have_r = 1; have_d = 0; tr = $realtime; -> start; end
        else if (!have_r) begin have_r = 1; tr = $realtime; end
    end
    always @(posedge div_i) if (rst_n && !cal) begin
        if (!busy) begin busy = 1; have_d = 1; have_r = 0; td = $realtime; -> start; end
        else if (!have_d) begin have_d = 1; td = $realtime; end
    end

    // ---- one conversion ----------------------------------------------------------
    // The lag sample finds the slow ring P stage-edges on; the slow lap count has stepped
    // at each of stage-edges 6, 20 and 34 below P. P past LATE_EDGE, or a third step before
    // lag, is maxf. The pair {P0, P0 + 1} (P0 odd) sets q, and fast edge e races slow edge
    // e + q from a start LINE_STAGES slow stages after lag. Every tap from the first catch-up
    // on is flagged.
    real t_in, t_end;
    int  pos, pos0, q, n_edge, laps;
    logic        word_sgn, word_max;
    logic [4:0]  w_nfa;
    logic [6:0]  w_phase;
    logic [13:0] w_th;

    task automatic convert;
        word_sgn = have_r && (!have_d || td >= tr);
        t_in = (have_r && have_d) ? ((td >= tr) ? td - tr : tr - td) : 1.0e9;
        if (ta_en) t_in = ta_gain(tc) * t_in;

        pos = $rtoi($floor(t_in / TS + SAMPLE));
        word_max = !(have_r && have_d) || pos >= LATE_EDGE;
        if (pos >= MAX_EDGE) pos = MAX_EDGE + MAX_LATE;
        laps = (pos >= LAP_EDGE) + (pos >= LAP_EDGE + 14) + (pos >= MAX_EDGE);
        pos0 = (pos % 2 == 1) ? pos : pos - 1;
        q = pos0 + PAIR_OFFSET;
        n_edge = $rtoi($ceil((t_in - (q - LINE_STAGES) * TS) / R)) + 1;
        if (n_edge < 1) n_edge = 1;

        w_phase = node_levels(pos % 14);
        w_nfa = gray(laps);
        w_th = (word_max || n_edge > 14) ? 14'd0 : 14'h3fff << (n_edge - 1);
        t_end = pos >= MAX_EDGE ? MAX_EDGE * TS + TMAXEN
              : word_max        ? t_in + LINE_STAGES * TS + TLATE
              :                   t_in + LINE_STAGES * TS + 14.0 * TF + TEN;
        if (VERBOSE != 0)
            $display("tdc_behav: t_in %0.2f ps, P %0d, q %0d, first flag %0d, maxf %b", t_in, pos, q,
                     n_edge, word_max);
    endtask

    real t0;
    always @(start) begin
        t0 = $realtime;
        while (!(have_r && have_d) && $realtime - t0 < MAX_EDGE * TS) #(10.0);
        convert;
        #(t0 + TFRONT + t_end - TEN_SETTLE - $realtime);
        {c_nfa, c_phase, c_th, c_sgn, c_maxf} = {w_nfa, w_phase, w_th, word_sgn, word_max};
        #(TEN_SETTLE) tdc_en = 1'b1;
        wait (!ref_i && !div_i);
        #(THOLD);
        tdc_en = 1'b0;
        {c_nfa, c_th, c_maxf} = '0;
        c_phase = node_levels(0);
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

    // ---- lap counts: Gray, free-running in cal -----------------------------------
    // The slow count starts with the slow ring as cal forces lead high; the fast count is
    // never cleared and holds between calibrations.
    int laps_s = 0, laps_f = 0;
    always @(posedge cal) laps_s = 0;
    always begin
        wait (cal);
        #(LAP_EDGE * TS);
        while (cal) begin
            laps_s = laps_s + 1;
            #(14.0 * TS);
        end
    end
    always begin
        wait (cal);
        #(14.0 * TF);
        if (cal) laps_f = laps_f + 1;
    end

    // ---- word ---------------------------------------------------------------------
    always_comb begin
        nfa = cal ? gray(laps_s) : c_nfa;
        nca = gray(laps_f);
        {ncb, nfb} = {3'b000, c_phase};
        th = c_th;
        sgn = c_sgn;
        maxf = c_maxf;
        ls = nfa;
        lf = nca;
    end
endmodule

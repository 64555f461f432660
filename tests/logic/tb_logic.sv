// ============================================================================
// tb_logic.sv  loop logic closed around the tabled plant
// ============================================================================
`timescale 1ps/1fs
module tb_logic #(
    parameter real TS = 54.88,
    parameter real TF = 45.58
) ();
    // ---- reference, 100 MHz ---------------------------------------------------
    // A rise of ref_delay_fs delays every later rising edge by the rise.
    logic               ref_clk = 1'b0;
    logic signed [31:0] ref_delay_fs;
    longint             delay_applied = 0;

    always begin
        #(5000.0) ref_clk = 1'b1;
        #(5000.0) ref_clk = 1'b0;
        if (ref_delay_fs !== 32'bx && longint'(ref_delay_fs) > delay_applied) begin
            #(real'(longint'(ref_delay_fs) - delay_applied) / 1000.0);
            delay_applied = longint'(ref_delay_fs);
        end
    end

    // ---- driven by the bench ----------------------------------------------------
    logic               rst_n;
    logic [3:0]         reg_addr;
    logic [15:0]        reg_wdata;
    logic               reg_we;
    logic               load;
    logic               div_stop;
    logic               rings_stuck;
    logic               rings_endless;
    logic [15:0]        restart_phase;
    logic signed [31:0] drift_ppb;
    logic [5:0]         band_in;
    logic [15:0]        integ_preset;
    logic [7:0]         alpha_m, beta_m, sign_step;
    logic [4:0]         alpha_s, beta_s;
    logic [15:0]        tf_over_r;
    logic               narrow;
    logic [1:0]         nsel_in;
    logic [5:0]         tc_in;

    // ---- logic ----------------------------------------------------------------
    logic [15:0]        reg_rdata;
    logic [5:0]         band;
    logic [7:0]         fine;
    logic [1:0]         nsel;
    logic               restart, ta_en, cal, chop, rep_en, locked;
    logic [5:0]         tc;
    logic signed [10:0] e;
    logic [15:0]        y, laps_s, laps_f;
    logic [9:0]         lap_periods;

    logic [4:0]  nca, ncb, nfa, nfb, ls, lf;
    logic [13:0] th;
    logic        sgn, maxf, tdc_en, ta_up;
    logic        div;
    logic [35:0] f_hz;

    // Stuck rings neither count laps nor end a conversion. Endless rings count laps, but the
    // max timer ends every conversion.
    logic        maxf_seen, sgn_seen, beyond;
    logic [4:0]  ls_seen, lf_seen;
    assign maxf_seen = maxf | beyond | rings_stuck | rings_endless;
    assign ls_seen   = rings_stuck ? 5'd0 : ls;
    assign lf_seen   = rings_stuck ? 5'd0 : lf;

    adpll_logic u_logic (
        .clk(ref_clk), .rst_n,
        .tdc_en, .nca, .ncb, .nfa, .nfb, .th, .sgn(sgn_seen), .maxf(maxf_seen), .ls(ls_seen), .lf(lf_seen),
        .ta_up,
        .band_in, .integ_preset, .alpha_m, .alpha_s, .beta_m, .beta_s, .sign_step, .tf_over_r,
        .narrow, .nsel_in, .tc_in,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .fine, .nsel, .restart, .ta_en, .tc, .cal, .chop, .rep_en,
        .locked, .e, .y, .laps_s, .laps_f, .lap_periods
    );

    // ---- TDC ------------------------------------------------------------------
    tdc_behav #(.TS(TS), .TF(TF)) u_tdc (
        .ref_i(ref_clk), .div_i(div), .rst_n, .cal, .ta_en, .tc, .chop, .rep_en,
        .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf, .tdc_en, .ls, .lf, .ta_up
    );

    // ---- DCO and divider --------------------------------------------------------
    dco_plant u_dco (
        .load, .band, .fine, .nsel, .restart, .stop(div_stop), .restart_phase, .drift_ppb,
        .div, .f_hz
    );

    // ---- phase error at the TDC -------------------------------------------------
    // t_div - t_ref of the div edge within half a period of each ref edge, in fs (positive: div late)
    logic signed [31:0] pe_fs = '0;
    logic [31:0]        cycles = '0;
    realtime            t_ref = 0.0, t_div = -1.0e9;

    always @(posedge ref_clk) begin
        t_ref  = $realtime;
        cycles <= cycles + 1;
        if (t_ref - t_div < 5000.0 && t_div >= 0.0) pe_fs <= 32'($rtoi((t_div - t_ref) * 1000.0));
    end

    always @(posedge div) begin
        t_div = $realtime;
        if (t_div - t_ref < 5000.0) pe_fs <= 32'($rtoi((t_div - t_ref) * 1000.0));
    end

    // ---- linear range ---------------------------------------------------------------
    // Beyond +/-1.28 ns (after the amplifier in narrow mode) every sample is taken as saturated,
    // with the sign of the phase error. The level itself reads on linearly up to its lag sample
    // at slow stage-edge 29 (1.7 ns at typ). After a conversion that its max timer ended, a div
    // edge 0.22 ns after done was taken as lag, and the level stayed set for three periods, until
    // ref and div were both low for 0.75 ns (doc/failures.md). tdc_behav models neither, so the
    // stand-in keeps the acquisition cases to the range's behaviour.
    real range_ps = 1280.0;
    initial if (!$value$plusargs("range_ps=%f", range_ps)) range_ps = 1280.0;
    assign beyond   = u_tdc.t_in > range_ps;
    assign sgn_seen = maxf_seen ? !pe_fs[31] : sgn;
endmodule

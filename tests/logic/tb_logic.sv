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

    // ---- port record for the power replay -------------------------------------------
    // +record=FILE writes every change of the logic's inputs with the outputs seen at that moment,
    // the edge at which the sequencer first shows LOCKED, and the end. The replay of the netlist
    // needs the whole run for its state, and its activity is taken from the lock on.
    localparam int RECORD_IN  = 152;
    localparam int RECORD_OUT = 113;
    logic [RECORD_IN-1:0]  record_in;
    logic [RECORD_OUT-1:0] record_out;
    int                    record_fd = 0;
    bit                    record_locked = 1'b0;
    string                 record_path;

    assign record_in  = {ref_clk, rst_n, tdc_en, nca, ncb, nfa, nfb, th, sgn_seen, maxf_seen, ls_seen,
                         lf_seen, ta_up, band_in, integ_preset, alpha_m, alpha_s, beta_m, beta_s,
                         sign_step, tf_over_r, narrow, nsel_in, tc_in, reg_addr, reg_wdata, reg_we};
    assign record_out = {band, fine, nsel, restart, ta_en, tc, cal, chop, rep_en, locked, e, y, laps_s,
                         laps_f, lap_periods, reg_rdata};

    initial if ($value$plusargs("record=%s", record_path)) begin
        record_fd = $fopen(record_path, "w");
        if (record_fd == 0) $fatal(1, "cannot write %s", record_path);
        $fwrite(record_fd, "in clk:1 rst_n:1 tdc_en:1 nca:5 ncb:5 nfa:5 nfb:5 th:14 sgn:1 maxf:1 ls:5 lf:5 ");
        $fwrite(record_fd, "ta_up:1 band_in:6 integ_preset:16 alpha_m:8 alpha_s:5 beta_m:8 beta_s:5 ");
        $fwrite(record_fd, "sign_step:8 tf_over_r:16 narrow:1 nsel_in:2 tc_in:6 reg_addr:4 reg_wdata:16 ");
        $fwrite(record_fd, "reg_we:1\n");
        $fwrite(record_fd, "out band:6 fine:8 nsel:2 restart:1 ta_en:1 tc:6 cal:1 chop:1 rep_en:1 locked:1 ");
        $fwrite(record_fd, "e:11 y:16 laps_s:16 laps_f:16 lap_periods:10 reg_rdata:16\n");
    end

    always @(record_in)
        if (record_fd != 0) $fwrite(record_fd, "%0.3f %b %b\n", $realtime, record_in, record_out);

    always @(posedge ref_clk)
        if (record_fd != 0 && !record_locked && rst_n === 1'b1 && u_logic.u_seq.state == 4'd7) begin
            record_locked = 1'b1;
            $fwrite(record_fd, "lock %0.3f\n", $realtime);
        end

    final if (record_fd != 0) begin
        $fwrite(record_fd, "end %0.3f\n", $realtime);
        $fclose(record_fd);
    end
endmodule

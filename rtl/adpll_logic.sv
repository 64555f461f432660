// ============================================================================
// adpll_logic.sv  loop logic top at the reference clock
// ============================================================================
`timescale 1ns / 1ps
module adpll_logic (
    input  logic               clk,
    input  logic               rst_n,

    // ---- from the TDC -------------------------------------------------------
    input  logic               tdc_en,
    input  logic [4:0]         nca,
    input  logic [4:0]         ncb,
    input  logic [4:0]         nfa,
    input  logic [4:0]         nfb,
    input  logic [13:0]        th,
    input  logic               sgn,
    input  logic               maxf,
    input  logic [4:0]         ls,
    input  logic [4:0]         lf,
    input  logic               ta_up,

    // ---- presets ------------------------------------------------------------
    input  logic [5:0]         band_in,
    input  logic [15:0]        integ_preset,
    input  logic [7:0]         alpha_m,
    input  logic [4:0]         alpha_s,
    input  logic [7:0]         beta_m,
    input  logic [4:0]         beta_s,
    input  logic [7:0]         sign_step,
    input  logic [15:0]        tf_over_r,
    input  logic               narrow,
    input  logic [1:0]         nsel_in,
    input  logic [5:0]         tc_in,

    // ---- to the DCO and divider ---------------------------------------------
    output logic [5:0]         band,
    output logic [7:0]         fine,
    output logic [1:0]         nsel,
    output logic               restart,

    // ---- to the TDC ---------------------------------------------------------
    output logic               ta_en,
    output logic [5:0]         tc,
    output logic               cal,
    output logic               chop,
    output logic               rep_en,

    // ---- status -------------------------------------------------------------
    output logic               locked,
    output logic signed [10:0] e,
    output logic [15:0]        y,
    output logic [15:0]        laps_s,
    output logic [15:0]        laps_f,
    output logic [9:0]         lap_periods,

    // ---- register bus -------------------------------------------------------
    input  logic [3:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    input  logic               reg_we,
    output logic [15:0]        reg_rdata
);
    logic        e_sgn, e_sat, e_new;
    logic signed [10:0] e_meter;
    logic        ta_en_k, ta_en_conv;

    // ---- loop sources chosen by the sequencer -------------------------------
    logic [7:0]  loop_alpha_m, loop_beta_m, loop_sign_step;
    logic [4:0]  loop_alpha_s, loop_beta_s;
    logic [15:0] loop_preset, loop_tf_over_r;
    logic        loop_load, loop_freeze;

    // ---- sequencer and calibrations -----------------------------------------
    localparam logic [3:0] S_IDLE = 4'd0, S_BIAS = 4'd1, S_RING_CAL = 4'd2, S_BAND_SEARCH = 4'd3,
                           S_GAIN_NORM = 4'd4, S_ACQUIRE = 4'd5, S_LOCKED = 4'd7, S_LOST = 4'd8,
                           S_ERROR = 4'd9;

    logic        preset_mode, open_loop, closed_loop;
    logic [3:0]  seq_state;
    logic        seq_cal, seq_restart, seq_narrow, seq_error;
    logic [2:0]  seq_error_code;
    logic        trim_start, ring_start, search_start, gain_start, acquire_start, lock_clear;
    logic        loss_event, timeout_event;
    logic        reg_start, reg_manual, reg_nsel_changed, reg_narrow_en, reg_relock, reg_track;
    logic [1:0]  reg_nsel;
    logic [5:0]  lock_win, loss_win;
    logic [5:0]  trim_tc, tc_chop0;
    logic        trim_chop, trim_rep_en, trim_done, ta_clamp;
    logic [5:0]  search_band, search_band_drive;
    logic [7:0]  search_fine;
    logic        search_done, search_error, search_restart, gain_restart;
    logic [15:0] r_step, cal_tf_over_r, band_step, band_ratio;
    logic [7:0]  step_code;
    logic [10:0] wrap_codes;
    logic [9:0]  edge_code;
    logic        ring_done, ring_error;
    logic [5:0]  gain_band;
    logic [7:0]  gain_fine;
    logic [7:0]  gain_alpha_m, gain_beta_m;
    logic [4:0]  gain_alpha_s, gain_beta_s;
    logic [5:0]  lock_win_cal, loss_win_cal;
    logic        gain_done, gain_error;
    logic [5:0]  track_band, band_now, band_held;
    logic        track_load;
    logic [15:0] track_preset;
    logic        lock_locked, lock_loss;

    // ---- capture on tdc_en --------------------------------------------------
    logic [4:0]  c_nca, c_ncb, c_nfa, c_nfb;
    logic [13:0] c_th;
    logic        c_sgn, c_maxf, c_valid;

    // The capture's asynchronous reset comes from a register so that rst_n itself stays
    // synchronous everywhere.
    logic cap_rst_n;
    always_ff @(posedge clk) cap_rst_n <= rst_n;

    tdc_capture u_capture (
        .tdc_en, .rst_n(cap_rst_n), .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf,
        .q_nca(c_nca), .q_ncb(c_ncb), .q_nfa(c_nfa), .q_nfb(c_nfb), .q_th(c_th),
        .q_sgn(c_sgn), .q_maxf(c_maxf), .valid(c_valid)
    );

    // ---- read register ------------------------------------------------------
    // tdc_en is a clock generated from ref with up to 6.5 ns of latency, so tdc_calc reads the
    // captured word with one register at the next ref edge and no synchroniser. That register
    // sets the loop delay to d = 4.

    // ta_en travels with the conversion it was set for
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            ta_en_k    <= 1'b0;
            ta_en_conv <= 1'b0;
        end else begin
            ta_en_k    <= ta_en;
            ta_en_conv <= ta_en_k;
        end
    end

    // ---- phase error, filter, dither ----------------------------------------
    tdc_calc u_calc (
        .clk, .rst_n, .nca(c_nca), .ncb(c_ncb), .nfa(c_nfa), .nfb(c_nfb), .th(c_th), .sgn(c_sgn),
        .maxf(c_maxf), .valid(c_valid), .tf_over_r(loop_tf_over_r), .narrow(ta_en_conv), .edge_code, .e,
        .e_sgn, .e_sat, .e_new
    );

    // The drift meters tell a saturated sample by full scale.
    assign e_meter = e_sat ? (e_sgn ? 11'sd1023 : -11'sd1023) : e;

    dlf u_dlf (
        .clk, .rst_n, .e, .e_sgn, .e_new, .alpha_m(loop_alpha_m), .alpha_s(loop_alpha_s),
        .beta_m(loop_beta_m), .beta_s(loop_beta_s), .sign_step(loop_sign_step),
        .preset(loop_preset), .load(loop_load), .freeze(loop_freeze), .y
    );

    dsm2 u_dsm (.clk, .rst_n, .y, .fine);

    // ---- calibration clock --------------------------------------------------
    // The calibrations have finished before ACQUIRE and are idle from there to LOST, so their clock
    // stops in those states. Every way out (start, relock, new N, time-out) changes the state at the
    // edge that registers the block's start, so the clock runs again by the edge that reads it.
    // Reset opens the gate because the gated registers reset synchronously. The few registers that
    // follow e or the lap counters every cycle come back stale, and each is refreshed by new samples
    // before it is read.
    logic cal_clk_en, trim_clk, search_clk, gain_clk, laps_clk;
    assign cal_clk_en = !rst_n || seq_state < S_ACQUIRE || seq_state > S_LOST;

    clock_gate u_trim_gate   (.clk, .enable(cal_clk_en), .gated_clk(trim_clk));
    clock_gate u_search_gate (.clk, .enable(cal_clk_en), .gated_clk(search_clk));
    clock_gate u_gain_gate   (.clk, .enable(cal_clk_en), .gated_clk(gain_clk));
    clock_gate u_laps_gate   (.clk, .enable(cal_clk_en), .gated_clk(laps_clk));

    // ---- ring calibration counts --------------------------------------------
    lap_count u_laps (.clk(laps_clk), .rst_n, .cal, .ls, .lf, .laps_s, .laps_f, .periods(lap_periods));

    // ---- register block -----------------------------------------------------
    regs u_regs (
        .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .start(reg_start), .manual(reg_manual), .nsel(reg_nsel), .nsel_changed(reg_nsel_changed),
        .narrow_en(reg_narrow_en), .relock(reg_relock), .track(reg_track), .lock_win, .loss_win,
        .state(seq_state), .locked, .loss_event, .timeout_event, .error(seq_error),
        .error_code(seq_error_code), .narrow_active(ta_en), .band_now, .band_found(search_band),
        .fine_now(fine), .fine_found(search_fine), .r_step, .alpha_m(gain_alpha_m),
        .alpha_s(gain_alpha_s), .beta_m(gain_beta_m), .beta_s(gain_beta_s), .tc(trim_tc), .tc_chop0,
        .ta_clamp, .trim_done, .e, .tf_over_r(cal_tf_over_r), .band_step,
        .windows_load(acquire_start), .lock_win_cal, .loss_win_cal
    );

    // ---- sequencer ----------------------------------------------------------
    sequencer u_seq (
        .clk, .rst_n, .start(reg_start), .manual(reg_manual), .nsel_changed(reg_nsel_changed),
        .relock(reg_relock), .narrow_en(reg_narrow_en), .lap_periods, .trim_done, .ring_done,
        .ring_error, .search_done, .search_error, .gain_done, .gain_error, .lock_locked, .lock_loss,
        .e, .e_sat, .e_new, .loss_win, .state(seq_state), .cal(seq_cal), .restart(seq_restart),
        .trim_start,
        .ring_start, .search_start, .gain_start, .acquire_start, .lock_clear, .narrow(seq_narrow),
        .error(seq_error), .error_code(seq_error_code), .loss_event, .timeout_event
    );

    // ---- calibrations -------------------------------------------------------
    ta_trim u_trim (
        .clk(trim_clk), .rst_n, .start(trim_start), .ta_up, .tc(trim_tc), .chop(trim_chop),
        .rep_en(trim_rep_en), .done(trim_done), .tc_chop0, .clamped(ta_clamp)
    );

    band_search u_search (
        .clk(search_clk), .rst_n, .start(search_start), .nsel(reg_nsel), .wrap_codes, .e(e_meter), .e_new,
        .band(search_band), .band_drive(search_band_drive), .fine(search_fine),
        .restart(search_restart), .done(search_done), .error(search_error)
    );

    gain_norm u_gain (
        .clk(gain_clk), .rst_n, .start_ring(ring_start), .laps_s, .laps_f, .periods(lap_periods), .r_step,
        .tf_over_r(cal_tf_over_r), .wrap_codes, .edge_code, .ring_done, .ring_error,
        .start_loop(gain_start), .band_found(search_band), .fine_found(search_fine), .e(e_meter), .e_new,
        .band(gain_band), .fine(gain_fine), .restart(gain_restart), .alpha_m(gain_alpha_m),
        .alpha_s(gain_alpha_s), .beta_m(gain_beta_m), .beta_s(gain_beta_s), .band_step, .step_code,
        .band_ratio,
        .lock_win(lock_win_cal), .loss_win(loss_win_cal), .done(gain_done), .error(gain_error)
    );

    band_track u_track (
        .clk, .rst_n, .init(acquire_start), .band_init(search_band),
        .enable(seq_state == S_LOCKED && reg_track), .y, .e, .e_sgn, .alpha_m(loop_alpha_m),
        .alpha_s(loop_alpha_s), .sign_step(loop_sign_step), .band_step, .step_code, .band_ratio,
        .band(track_band), .load(track_load), .preset(track_preset)
    );

    lock_detect u_lock (
        .clk, .rst_n, .clear(lock_clear), .e, .e_sat, .e_new, .lock_win, .loss_win, .locked(lock_locked),
        .loss(lock_loss)
    );

    // ---- loop sources by state ----------------------------------------------
    // The preset ports rule in reset too, so that one reset edge defines the loop as before.
    assign preset_mode = !rst_n || seq_state == S_IDLE;
    assign open_loop   = seq_state >= S_BIAS && seq_state <= S_GAIN_NORM;
    assign closed_loop = seq_state >= S_ACQUIRE && seq_state < S_ERROR;

    always_comb begin
        loop_alpha_m   = gain_alpha_m;
        loop_alpha_s   = gain_alpha_s;
        loop_beta_m    = gain_beta_m;
        loop_beta_s    = gain_beta_s;
        loop_sign_step = sign_step;
        loop_tf_over_r = cal_tf_over_r;
        loop_preset    = acquire_start ? {search_fine, 8'd0} : track_preset;
        loop_load      = closed_loop && (acquire_start || track_load);
        loop_freeze    = !preset_mode && !closed_loop;
        band_now       = acquire_start ? search_band : track_band;

        if (preset_mode) begin
            loop_alpha_m   = alpha_m;
            loop_alpha_s   = alpha_s;
            loop_beta_m    = beta_m;
            loop_beta_s    = beta_s;
            loop_tf_over_r = tf_over_r;
            loop_preset    = integ_preset;
            band_now       = band_in;
        end else if (!closed_loop) begin
            loop_alpha_m   = '0;
            loop_beta_m    = '0;
            loop_sign_step = '0;
            loop_load      = open_loop;
            band_now       = band_held;
            case (seq_state)
                S_BAND_SEARCH: begin
                    loop_preset = {search_fine, 8'd0};
                    band_now    = search_band_drive;
                end
                S_GAIN_NORM: begin
                    loop_preset = {gain_fine, 8'd0};
                    band_now    = gain_band;
                end
                S_BIAS, S_RING_CAL: begin
                    loop_preset = 16'h8000;
                    band_now    = 6'd32;
                end
                default: loop_preset = 16'h8000;
            endcase
        end
    end

    // band kept through an error
    always_ff @(posedge clk) begin
        if (!rst_n)                   band_held <= band_in;
        else if (seq_state != S_ERROR) band_held <= band_now;
    end

    // ---- falling-edge stage to the TDC --------------------------------------
    always_ff @(negedge clk) begin
        if (!rst_n) begin
            ta_en  <= 1'b0;
            tc     <= tc_in;
            cal    <= 1'b0;
            chop   <= 1'b0;
            rep_en <= 1'b0;
        end else begin
            ta_en  <= preset_mode ? narrow : seq_narrow;
            tc     <= preset_mode ? tc_in : trim_tc;
            cal    <= seq_cal;
            chop   <= !preset_mode && trim_chop;
            rep_en <= !preset_mode && trim_rep_en;
        end
    end

    // ---- outputs by state ---------------------------------------------------
    assign band    = band_now;
    assign nsel    = preset_mode ? nsel_in : reg_nsel;
    assign restart = !preset_mode && (seq_restart || search_restart || gain_restart);
    // lock_detect's loss clears locked at once, a cycle before the state leaves LOCKED
    assign locked  = preset_mode ? lock_locked : seq_state == S_LOCKED && !lock_loss;
endmodule

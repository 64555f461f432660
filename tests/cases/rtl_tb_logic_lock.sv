// ============================================================================
// rtl_tb_logic_lock.sv  adpll_logic cold start around tdc_behav and a DCO
// ============================================================================
`timescale 1ps / 1fs
// DCO: f = (+f0 (1.013)^band + fine 640 kHz)(1 + drift), divided by N (nsel), or with +k_rel=k
// f = +f0 (1.013)^band (1 + fine k)(1 + drift), a fine LSB in proportion to f. The divider holds
// div low while restart is high and gives its first edge 20 DCO periods plus 300 ps after the
// release. A code change rescales the rest of the current period. CTRL is written with +ctrl after
// reset, and with +ctrl2 50 cycles after lock. +stop=k stops the divider k cycles after lock.
// +ramp=r moves drift linearly from 0 to r over +ramp_cycles cycles from 50 cycles after lock.
// Prints "S cycle status" whenever STATUS changes, "P cycle phase_ps band" every cycle from lock
// to the end, and "F status band fine" at the end.
module rtl_tb_logic_lock;
    logic ref_clk = 1'b0, rst_n = 1'b0, div = 1'b0;
    logic [4:0] nca, ncb, nfa, nfb, ls, lf;
    logic [13:0] th;
    logic sgn, maxf, tdc_en, ta_up;
    logic [3:0] reg_addr = 4'd2;
    logic [15:0] reg_wdata = '0, reg_rdata, last = 16'hFFFF;
    logic reg_we = 1'b0;
    logic [5:0] band, tc;
    logic [7:0] fine;
    logic [1:0] nsel;
    logic restart, ta_en, cal, chop, rep_en, locked;
    logic signed [10:0] e;
    logic [15:0] y, laps_s, laps_f;
    logic [9:0] lap_periods;
    real f0, f_dco, t_next, t_ref, ramp = 0.0, drift = 0.0, k_rel = 0.0;
    integer ctrl, ctrl2 = -1, stop = 0, cycle = 0, limit = 4000, locked_at = -1, n_div;
    integer ramp_cycles = 0, last_lock = -1;

    adpll_logic dut (
        .clk(ref_clk), .rst_n, .tdc_en, .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf, .ls, .lf, .ta_up,
        .band_in(6'd32), .integ_preset(16'h8000), .alpha_m(8'd115), .alpha_s(5'd8),
        .beta_m(8'd219), .beta_s(5'd15), .sign_step(8'd0), .tf_over_r(16'h4000), .narrow(1'b0),
        .nsel_in(2'd2), .tc_in(6'd32), .band, .fine, .nsel, .restart, .ta_en, .tc, .cal, .chop,
        .rep_en, .locked, .e, .y, .laps_s, .laps_f, .lap_periods, .reg_addr, .reg_wdata, .reg_we,
        .reg_rdata
    );

    tdc_behav u_tdc (
        .ref_i(ref_clk), .div_i(div), .rst_n, .cal, .ta_en, .tc, .chop, .rep_en, .nca, .ncb, .nfa,
        .nfb, .th, .sgn, .maxf, .tdc_en, .ls, .lf, .ta_up
    );

    always #5000 ref_clk = !ref_clk;

    // ---- DCO and divider ------------------------------------------------------------
    function automatic real freq();
        if (k_rel > 0.0)
            return f0 * (1.013 ** real'(band)) * (1.0 + k_rel * real'(fine)) * (1.0 + drift);
        return (f0 * (1.013 ** real'(band)) + 640.0e3 * real'(fine)) * (1.0 + drift);
    endfunction

    always_comb n_div = (nsel == 2'd0) ? 24 : (nsel == 2'd1) ? 28 : 32;

    initial begin
        t_next = 1.0e12;
        wait (rst_n);
        forever begin
            f_dco = freq();
            if (restart !== 1'b0) begin
                div = 1'b0;
                @(negedge restart);
                t_next = $realtime + 20.0e12 / freq() + 300.0;
            end
            fork : wait_edge
                #(t_next - $realtime) disable wait_edge;
                @(band or fine or nsel or restart) disable wait_edge;
            join
            if (restart === 1'b1) continue;
            if ($realtime >= t_next - 0.001) begin
                div = 1'b1;
                div <= #(1000.0) 1'b0;
                t_next = t_next + n_div * 1.0e12 / freq();
            end else begin
                t_next = $realtime + (t_next - $realtime) * f_dco / freq();
            end
            if (stop != 0 && locked_at >= 0 && cycle >= locked_at + stop) t_next = 1.0e15;
        end
    end

    // ---- register bus and report ------------------------------------------------------
    always @(posedge ref_clk) t_ref = $realtime;
    always @(posedge div) if (last_lock >= 0 && cycle > last_lock)
        $display("P %0d %0.1f %0d", cycle, $realtime - t_ref > 5000.0 ? $realtime - t_ref - 10000.0
                                                                       : $realtime - t_ref, band);

    initial begin
        if (!$value$plusargs("f0=%f", f0)) $fatal(1, "no +f0");
        if (!$value$plusargs("ctrl=%d", ctrl)) $fatal(1, "no +ctrl");
        if (!$value$plusargs("stop=%d", stop)) stop = 0;
        if (!$value$plusargs("ctrl2=%d", ctrl2)) ctrl2 = -1;
        if (!$value$plusargs("ramp=%f", ramp)) ramp = 0.0;
        if (!$value$plusargs("k_rel=%f", k_rel)) k_rel = 0.0;
        if (!$value$plusargs("ramp_cycles=%d", ramp_cycles)) ramp_cycles = 0;
        limit = 4000 + ramp_cycles;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (2) @(negedge ref_clk);
        reg_addr  = 4'd1;
        reg_wdata = 16'(ctrl);
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we   = 1'b0;
        reg_addr = 4'd2;
        while (cycle < limit) begin
            @(negedge ref_clk);
            cycle = cycle + 1;
            if (reg_rdata !== last) $display("S %0d %0d", cycle, reg_rdata);
            last = reg_rdata;
            if (locked && last_lock < 0) last_lock = cycle;
            if (locked && locked_at == -1) locked_at = cycle;
            if (locked_at >= 0 && ramp_cycles > 0 && cycle > locked_at + 50)
                drift = ramp * ((cycle - locked_at - 50 < ramp_cycles) ?
                                real'(cycle - locked_at - 50) / real'(ramp_cycles) : 1.0);
            if (ctrl2 >= 0 && locked_at >= 0 && cycle == locked_at + 50) begin
                reg_addr  = 4'd1;
                reg_wdata = 16'(ctrl2);
                reg_we    = 1'b1;
                @(negedge ref_clk);
                cycle     = cycle + 1;
                reg_we    = 1'b0;
                reg_addr  = 4'd2;
                while (locked) begin
                    @(negedge ref_clk);
                    cycle = cycle + 1;
                end
                ctrl2     = -1;
                locked_at = -2;
                last_lock = -1;
            end
            if (locked_at == -2 && locked) locked_at = cycle;
            if (locked_at >= 0 && ctrl2 < 0 && cycle > locked_at + 250 + ramp_cycles) break;
            if (reg_rdata[3:0] == 4'd9) break;
        end
        $display("F %0d %0d %0d", reg_rdata, band, fine);
        $display("END");
        $finish;
    end
endmodule

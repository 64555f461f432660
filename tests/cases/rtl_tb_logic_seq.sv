// ============================================================================
// rtl_tb_logic_seq.sv  adpll_logic start-up through the register bus
// ============================================================================
`timescale 1ns / 1ps
// The rings pass +laps_s and +laps_f laps a reference period while cal is high (+stopped: never
// a lap). +tdc selects the TDC's word: 0 no tdc_en at all, 1 a tdc_en every cycle with max set
// (rings that never stop). ta_up stays low. CTRL is written with +ctrl at cycle 4. Prints
// "S cycle status" whenever STATUS changes and "F status band fine tc" at the end.
module rtl_tb_logic_seq;
    logic clk = 1'b0, rst_n = 1'b0, tdc_en = 1'b0, maxf = 1'b0;
    logic [4:0] ls = '0, lf = '0;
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
    real rate_s, rate_f, count_s = 0.0, count_f = 0.0;
    integer stopped = 0, mode = 0, ctrl = 0, cycle = 0, limit = 3000;

    adpll_logic dut (
        .clk, .rst_n, .tdc_en, .nca(5'd6), .ncb(5'd0), .nfa(5'd6), .nfb(5'd0), .th(14'd0),
        .sgn(1'b1), .maxf, .ls, .lf, .ta_up(1'b0), .band_in(6'd32), .integ_preset(16'h8000),
        .alpha_m(8'd115), .alpha_s(5'd8), .beta_m(8'd219), .beta_s(5'd15), .sign_step(8'd0),
        .tf_over_r(16'h4000), .narrow(1'b0), .nsel_in(2'd2), .tc_in(6'd32),
        .band, .fine, .nsel, .restart, .ta_en, .tc, .cal, .chop, .rep_en, .locked, .e, .y,
        .laps_s, .laps_f, .lap_periods, .reg_addr, .reg_wdata, .reg_we, .reg_rdata
    );

    function automatic logic [4:0] gray(input real laps);
        logic [4:0] b;
        b = 5'($rtoi(laps));
        return b ^ (b >> 1);
    endfunction

    always #5 clk = !clk;

    // rings and TDC word, away from the rising edge
    always @(negedge clk) begin
        if (cal && stopped == 0) begin
            count_s = count_s + rate_s;
            count_f = count_f + rate_f;
        end
        ls <= gray(count_s);
        lf <= gray(count_f);
        if (mode == 1) begin
            #1 maxf = 1'b1;
            #0.5 tdc_en = 1'b1;
            #1 tdc_en = 1'b0;
        end
    end

    initial begin
        if (!$value$plusargs("laps_s=%f", rate_s)) rate_s = 11.9;
        if (!$value$plusargs("laps_f=%f", rate_f)) rate_f = 14.9;
        if (!$value$plusargs("stopped=%d", stopped)) stopped = 0;
        if (!$value$plusargs("tdc=%d", mode)) mode = 0;
        if (!$value$plusargs("ctrl=%d", ctrl)) $fatal(1, "no +ctrl");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        reg_addr  = 4'd1;
        reg_wdata = 16'(ctrl);
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we   = 1'b0;
        reg_addr = 4'd2;
        while (cycle < limit) begin
            @(negedge clk);
            cycle = cycle + 1;
            if (reg_rdata !== last) $display("S %0d %0d", cycle, reg_rdata);
            last = reg_rdata;
        end
        $display("F %0d %0d %0d %0d", reg_rdata, band, fine, tc);
        $display("END");
        $finish;
    end
endmodule

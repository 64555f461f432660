// ============================================================================
// rtl_tb_adpll_logic.sv  adpll_logic latency and capture testbench
// ============================================================================
`timescale 1ns / 1ps
// One stimulus line a cycle: rst_n conv sgn narrow maxf nca ncb nfa nfb th (binary). conv = 1
// gives a tdc_en pulse 3 ns before the rising edge, after which the word is cleared as the TDC's
// own reset would clear it. Prints "P fine e ta_en y e_sat" and "N ta_en".
module rtl_tb_adpll_logic;
    logic clk = 1'b0, tdc_en = 1'b0, rst_n, sgn, narrow;
    logic [4:0] ca, cb, fa, fb, w_nca, w_ncb, w_nfa, w_nfb;
    logic [13:0] th, word_th;
    logic word_sgn, word_maxf;
    logic [5:0] band, tc;
    logic [7:0] fine;
    logic [1:0] nsel;
    logic restart, ta_en, cal, chop, rep_en, locked;
    logic signed [10:0] e;
    logic [15:0] y, laps_s, laps_f;
    logic [9:0] lap_periods;
    integer fd, n;
    string path;
    logic r, c, s, w, m;

    adpll_logic dut (
        .clk, .rst_n, .tdc_en, .nca(w_nca), .ncb(w_ncb), .nfa(w_nfa), .nfb(w_nfb),
        .th(word_th), .sgn(word_sgn), .maxf(word_maxf), .ls(5'd0), .lf(5'd0), .ta_up(1'b0),
        .band_in(6'd40), .integ_preset(16'h6400), .alpha_m(8'd1), .alpha_s(5'd0),
        .beta_m(8'd0), .beta_s(5'd0), .sign_step(8'd0), .tf_over_r(16'd4000), .narrow,
        .nsel_in(2'd2), .tc_in(6'd33),
        .band, .fine, .nsel, .restart, .ta_en, .tc, .cal, .chop, .rep_en, .locked, .e, .y,
        .laps_s, .laps_f, .lap_periods
    );

    initial begin
        {w_nca, w_ncb, w_nfa, w_nfb} = '0; word_th = '0; word_sgn = 1'b0; word_maxf = 1'b0;
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%b %b %b %b %b %b %b %b %b %b\n", r, c, s, w, m, ca, cb, fa, fb, th);
            if (n != 10) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            rst_n = r; narrow = w;
            if (c) begin
                {w_nca, w_ncb, w_nfa, w_nfb} = {ca, cb, fa, fb}; word_th = th;
                word_sgn = s; word_maxf = m;
                #1 tdc_en = 1'b1;
                #0.3 {w_nca, w_ncb, w_nfa, w_nfb} = '0; word_th = '0; word_sgn = ~s; word_maxf = 1'b0;
                #0.7 tdc_en = 1'b0;
                #1;
            end else begin
                #3;
            end
            clk = 1'b1;
            #1 $display("P %0d %0d %0d %0d %0d", fine, e, ta_en, y, dut.e_sat);
            #4 clk = 1'b0;
            #1 $display("N %0d", ta_en);
            #1;
        end
        $display("END");
        $finish;
    end
endmodule

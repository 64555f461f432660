`timescale 1ns / 1ps
// Bench for adpll_logic's latency and falling-edge stage: reads one line a cycle from +stim=<file>
// (rst_n valid sgn narrow nf th; nf the Gray count given to both samples of N_F and N_C, binary;
// th binary). Presets: alpha = 1 (fine LSB per code), beta = 0, no sign path, integrator 100.0,
// T_f/R = 4.0. Prints "P fine e ta_en" 1 ns after each rising edge and "N ta_en" 1 ns after
// each falling edge. READ_REG as adpll_logic's (iverilog -P rtl_tb_adpll_logic.READ_REG=1).
module rtl_tb_adpll_logic #(parameter int READ_REG = 0);
    logic clk = 1'b0, rst_n, sgn, valid, narrow;
    logic [4:0] nf;
    logic [13:0] th;
    logic [5:0] band, tc;
    logic [7:0] fine;
    logic [1:0] nsel;
    logic restart, ta_en, cal, chop, rep_en, locked;
    logic signed [10:0] e;
    integer fd, n;
    string path;
    logic r, v, s, w;

    adpll_logic #(.READ_REG(READ_REG)) dut (
        .clk, .rst_n, .nca(nf), .ncb(nf), .nfa(nf), .nfb(nf), .th, .sgn, .maxf(1'b0), .valid,
        .cs(12'd0), .cf(12'd0), .ta_up(1'b0),
        .band_in(6'd40), .integ_preset(16'h6400), .alpha_m(8'd1), .alpha_s(5'd0),
        .beta_m(8'd0), .beta_s(5'd0), .sign_step(8'd0), .tf_over_r(16'h0400), .narrow,
        .nsel_in(2'd2), .tc_in(6'd33),
        .band, .fine, .nsel, .restart, .ta_en, .tc, .cal, .chop, .rep_en, .locked, .e
    );

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%b %b %b %b %b %b\n", r, v, s, w, nf, th);
            if (n != 6) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            rst_n = r; valid = v; sgn = s; narrow = w;
            #2 clk = 1'b1;
            #1 $display("P %0d %0d %0d", fine, e, ta_en);
            #4 clk = 1'b0;
            #1 $display("N %0d", ta_en);
            #2;
        end
        $display("END");
        $finish;
    end
endmodule

// ============================================================================
// rtl_tb_dlf.sv  dlf testbench
// ============================================================================
`timescale 1ns / 1ps
// Stimulus lines: rst_n e e_sgn e_new alpha_m alpha_s beta_m beta_s sign_step preset load freeze.
// y is printed just before the rising edge, as dsm2 registers it.
module rtl_tb_dlf;
    logic clk = 1'b0, rst_n, e_sgn, e_new, load, freeze;
    logic signed [10:0] e;
    logic [7:0] alpha_m, beta_m, sign_step;
    logic [4:0] alpha_s, beta_s;
    logic [15:0] preset, y;
    integer fd, n, ei, r, s, nw, am, as, bm, bs, ss, pr, ld, fz;
    string path;

    dlf dut (.clk, .rst_n, .e, .e_sgn, .e_new, .alpha_m, .alpha_s, .beta_m, .beta_s, .sign_step,
             .preset, .load, .freeze, .y);

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d %d %d\n",
                        r, ei, s, nw, am, as, bm, bs, ss, pr, ld, fz);
            if (n != 12) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            rst_n = r[0]; e = 11'(ei); e_sgn = s[0]; e_new = nw[0];
            alpha_m = 8'(am); alpha_s = 5'(as); beta_m = 8'(bm); beta_s = 5'(bs);
            sign_step = 8'(ss); preset = 16'(pr); load = ld[0]; freeze = fz[0];
            #4 $display("%0d", y);
            #1 clk = 1'b1;
            #5 clk = 1'b0;
        end
        $display("END");
        $finish;
    end
endmodule

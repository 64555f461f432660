`timescale 1ns / 1ps
// ============================================================================
// rtl_tb_tdc_calc.sv  tdc_calc driven one stimulus line a cycle
// ============================================================================
module rtl_tb_tdc_calc;
    logic clk = 1'b0, rst_n, sgn, maxf, valid, narrow;
    logic [4:0] nca, ncb, nfa, nfb;
    logic [13:0] th;
    logic [15:0] tf;
    logic signed [10:0] e;
    logic [9:0] edge_code;
    logic e_sgn, e_sat, e_new;
    integer fd, n, lines, code;
    string path, text;
    logic r, v, s, m, w;

    tdc_calc dut (.clk, .rst_n, .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf, .valid, .tf_over_r(tf), .narrow,
                  .edge_code, .e, .e_sgn, .e_sat, .e_new);

    // line: rst_n valid sgn maxf narrow nca ncb nfa nfb th (binary) tf (hex); prints "e e_new",
    // and "e e_new e_sat" with +sat. +edge (decimal) is the range's edge in R/2 codes.
    // The word and tf go in at the edge of their line, through tdc_calc's read register, and
    // rst_n and narrow one edge later, with the word. Each line's result is printed after
    // that later edge.
    task automatic show;
        if ($test$plusargs("sat")) $display("%0d %0d %0d", e, e_new, e_sat);
        else                       $display("%0d %0d", e, e_new);
    endtask

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        if (!$value$plusargs("edge=%s", text)) $fatal(1, "no +edge");
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") $fatal(1, "edge code %s is not a number", text);
        code = text.atoi();
        if (text.len() == 0 || code < 1 || code > 1023) $fatal(1, "edge code %s out of 1..1023", text);
        edge_code = 10'(code);
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        lines = 0;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%b %b %b %b %b %b %b %b %b %b %h\n", r, v, s, m, w, nca, ncb, nfa, nfb, th, tf);
            if (n != 11) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            valid = v; sgn = s; maxf = m;
            if (lines == 0) begin
                rst_n = r; narrow = w;
            end
            #4 clk = 1'b1;
            #1 if (lines > 0) show();
            rst_n = r; narrow = w;
            lines = lines + 1;
            #5 clk = 1'b0;
        end
        if (lines > 0) begin
            #4 clk = 1'b1;
            #1 show();
        end
        $display("END");
        $finish;
    end
endmodule

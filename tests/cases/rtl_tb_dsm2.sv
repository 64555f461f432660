// ============================================================================
// rtl_tb_dsm2.sv  dsm2 testbench
// ============================================================================
`timescale 1ns / 1ps
// Stimulus lines: rst_n y (Q8.8 as an integer). fine is printed just after the rising edge.
module rtl_tb_dsm2;
    logic clk = 1'b0, rst_n;
    logic [15:0] y;
    logic [7:0] fine;
    integer fd, n, r, yi;
    string path;

    dsm2 dut (.clk, .rst_n, .y, .fine);

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d\n", r, yi);
            if (n != 2) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            rst_n = r[0]; y = 16'(yi);
            #4 clk = 1'b1;
            #1 $display("%0d", fine);
            #5 clk = 1'b0;
        end
        $display("END");
        $finish;
    end
endmodule

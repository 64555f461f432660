// ============================================================================
// rtl_tb_lap_count.sv  lap_count testbench
// ============================================================================
`timescale 1ns / 1ps
// One stimulus line a cycle: rst_n cal ls lf (binary lap counts, turned to Gray here).
// Prints "L laps_s laps_f periods" 1 ns after each rising edge.
module rtl_tb_lap_count;
    logic clk = 1'b0, rst_n, cal;
    logic [4:0] ls, lf;
    logic [15:0] laps_s, laps_f;
    logic [9:0] periods;
    integer fd, n, bs, bf;
    string path;

    lap_count dut (.clk, .rst_n, .cal, .ls, .lf, .laps_s, .laps_f, .periods);

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %d %d\n", rst_n, cal, bs, bf);
            if (n != 4) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            ls = 5'(bs) ^ (5'(bs) >> 1);
            lf = 5'(bf) ^ (5'(bf) >> 1);
            #2 clk = 1'b1;
            #1 $display("L %0d %0d %0d", laps_s, laps_f, periods);
            #4 clk = 1'b0;
            #3;
        end
        $display("END");
        $finish;
    end
endmodule

// ============================================================================
// rtl_tb_clock_gate.sv  clock_gate testbench
// ============================================================================
`timescale 1ns / 1ps
// One stimulus line a cycle: enable while clk is low, enable from 2 ns into the high phase.
// Prints "G width" after each cycle, the time gated_clk was high in it (ns).
module rtl_tb_clock_gate;
    logic clk = 1'b0, enable = 1'b0, gated_clk;
    realtime rise = 0.0, high = 0.0;
    integer fd, n, low_en, high_en;
    string path;

    clock_gate dut (.clk, .enable, .gated_clk);

    always @(posedge gated_clk) rise = $realtime;
    always @(negedge gated_clk) high = high + ($realtime - rise);

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d\n", low_en, high_en);
            if (n != 2) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            high = 0.0;
            #1 enable = low_en[0];
            #4 clk = 1'b1;
            #2 enable = high_en[0];
            #3 clk = 1'b0;
            #0.001 $display("G %0.1f", high);
        end
        $display("END");
        $finish;
    end
endmodule

// ============================================================================
// rtl_tb_lock_detect.sv  lock_detect testbench
// ============================================================================
`timescale 1ns / 1ps
// One stimulus line a cycle: rst_n clear e e_sat e_new lock_win loss_win (decimal).
// Prints "K locked loss" 1 ns after each rising edge.
module rtl_tb_lock_detect;
    logic clk = 1'b0, rst_n, clear, e_sat, e_new, locked, loss;
    logic signed [10:0] e;
    logic [5:0] lock_win, loss_win;
    integer fd, n, r, c, ev, sv, nv, lw, sw;
    string path;

    lock_detect dut (.clk, .rst_n, .clear, .e, .e_sat, .e_new, .lock_win, .loss_win, .locked, .loss);

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %d %d %d %d %d\n", r, c, ev, sv, nv, lw, sw);
            if (n != 7) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            {rst_n, clear, e_sat, e_new} = {r[0], c[0], sv[0], nv[0]};
            e = 11'(ev);
            lock_win = 6'(lw);
            loss_win = 6'(sw);
            #2 clk = 1'b1;
            #1 $display("K %0d %0d", locked, loss);
            #4 clk = 1'b0;
            #3;
        end
        $display("END");
        $finish;
    end
endmodule

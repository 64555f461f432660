// ============================================================================
// rtl_tb_ta_trim.sv  ta_trim on a replica with a chop-dependent offset
// ============================================================================
`timescale 1ns / 1ps
// The replica asks for a higher code while tc is below +t0 (chop 0) or +t1 (chop 1), and its
// answer inverts with chop. tc and chop go out on the falling edge and ta_up is latched 1 ns
// after the next rising edge, as at the TDC. Prints "T tc chop rep_en" each cycle and
// "D tc tc_chop0 clamped cycles" at the end.
module rtl_tb_ta_trim;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, ta_up = 1'b0;
    logic [5:0] tc, tc_chop0, tc_out = 6'd32;
    logic chop, rep_en, done, clamped, chop_out = 1'b0;
    integer t0, t1, cycles = 0;

    ta_trim dut (.clk, .rst_n, .start, .ta_up, .tc, .chop, .rep_en, .done, .tc_chop0, .clamped);

    always #5 clk = !clk;
    always @(negedge clk) {tc_out, chop_out} <= {tc, chop};
    always @(posedge clk) #1 ta_up <= chop_out ^ (int'(tc_out) < (chop_out ? t1 : t0));

    initial begin
        if (!$value$plusargs("t0=%d", t0)) $fatal(1, "no +t0");
        if (!$value$plusargs("t1=%d", t1)) $fatal(1, "no +t1");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!done && cycles < 600) begin
            $display("T %0d %0d %0d", tc, chop, rep_en);
            @(negedge clk);
            cycles = cycles + 1;
        end
        $display("D %0d %0d %0d %0d %0d", tc, tc_chop0, clamped, cycles, rep_en);
        $display("END");
        $finish;
    end
endmodule

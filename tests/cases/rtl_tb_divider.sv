// ============================================================================
// rtl_tb_divider.sv  divider and multiplier testbench
// ============================================================================
`timescale 1ns / 1ps
// One stimulus line a case: num den a b (decimal). Prints "Q quot cycles product cycles".
module rtl_tb_divider;
    logic clk = 1'b0, rst_n = 1'b0, div_start = 1'b0, mul_start = 1'b0, div_done, mul_done;
    logic [31:0] num, quot;
    logic [23:0] den, a;
    logic [15:0] b;
    logic [39:0] product;
    integer fd, n, n_div, n_mul;
    string path;

    divider u_div (.clk, .rst_n, .start(div_start), .num, .den, .done(div_done), .quot);
    multiplier u_mul (.clk, .rst_n, .start(mul_start), .a, .b, .done(mul_done), .product);

    always #5 clk = !clk;

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %d %d\n", num, den, a, b);
            if (n != 4) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            {div_start, mul_start} = 2'b11;
            @(negedge clk) {div_start, mul_start} = 2'b00;
            n_div = 0;
            n_mul = 0;
            fork
                while (!div_done) begin @(negedge clk); n_div = n_div + 1; end
                while (!mul_done) begin @(negedge clk); n_mul = n_mul + 1; end
            join
            $display("Q %0d %0d %0d %0d", quot, n_div, product, n_mul);
            @(negedge clk);
        end
        $display("END");
        $finish;
    end
endmodule

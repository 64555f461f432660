// ============================================================================
// multiplier.sv  sequential unsigned multiplier, two bits a cycle
// ============================================================================
`timescale 1ns / 1ps
module multiplier (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [23:0] a,
    input  logic [15:0] b,
    output logic        done,
    output logic [39:0] product
);
    logic [23:0] acc;
    logic [15:0] low;
    logic [3:0]  count;
    logic [25:0] add;

    assign add     = {2'b00, acc} + (low[0] ? {2'b00, a} : 26'd0)
                                  + (low[1] ? {1'b0, a, 1'b0} : 26'd0);
    assign product = {acc, low};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            acc   <= '0;
            low   <= '0;
            count <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                acc   <= '0;
                low   <= b;
                count <= 4'd8;
            end else if (count != 4'd0) begin
                {acc, low} <= {add, low[15:2]};
                count      <= count - 4'd1;
                done       <= count == 4'd1;
            end
        end
    end
endmodule

// ============================================================================
// dsm2.sv  second-order MASH 1-1 dither of the fine code
// ============================================================================
`timescale 1ns / 1ps
// The fraction enters one cycle late so that the dither comes from registers alone and the
// path into fine is one 8-bit add. The integer part enters at once, so the loop delay holds.
module dsm2 #(
    parameter logic [15:0] Y_MIN = 16'h0100,
    parameter logic [15:0] Y_MAX = 16'hFDFF
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] y,      // fine control word, Q8.8
    output logic [7:0]  fine    // dithered fine code
);
    logic [15:0] x;
    logic [7:0]  f_q;           // fraction of the previous cycle
    logic [8:0]  s1, s2;
    logic [7:0]  acc1, acc2;
    logic        c2_q;
    logic [1:0]  up;            // c1 + c2, 0..2
    logic [9:0]  f_next;        // x_int + dither, one bit of headroom either side

    assign x      = (y < Y_MIN) ? Y_MIN : (y > Y_MAX) ? Y_MAX : y;
    assign s1     = {1'b0, acc1} + {1'b0, f_q};
    assign s2     = {1'b0, acc2} + {1'b0, s1[7:0]};
    assign up     = {1'b0, s1[8]} + {1'b0, s2[8]};
    assign f_next = {2'b00, x[15:8]} + {8'd0, up} - {9'd0, c2_q};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            acc1 <= 8'd0;
            acc2 <= 8'd0;
            c2_q <= 1'b0;
            f_q  <= 8'd0;           // known after one reset edge, whatever x holds then
            fine <= x[15:8];
        end else begin
            acc1 <= s1[7:0];
            acc2 <= s2[7:0];
            c2_q <= s2[8];
            f_q  <= x[7:0];
            // f_next stays in 0..255 by the clamp above; the guard keeps a wrap impossible anyway
            if (f_next[9])      fine <= 8'd0;
            else if (f_next[8]) fine <= 8'd255;
            else                fine <= f_next[7:0];
        end
    end
endmodule

`timescale 1ns / 1ps
// Probe of d_cosim's node order: dout[3:0] is a constant 0011 (shows where dout's low bits land),
// dout[7:4] copies din (shows where the single high input node lands).
module rtl_cosim_probe (
    input  [3:0] din,
    output [7:0] dout
);
    assign dout[3:0] = 4'b0011;
    assign dout[7:4] = din;
endmodule

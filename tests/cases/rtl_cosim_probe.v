// ============================================================================
// rtl_cosim_probe.v  d_cosim node-order probe
// ============================================================================
`timescale 1ns / 1ps
// dout[3:0] is a constant 0011 and dout[7:4] copies din.
module rtl_cosim_probe (
    input  [3:0] din,
    output [7:0] dout
);
    assign dout[3:0] = 4'b0011;
    assign dout[7:4] = din;
endmodule

// ============================================================================
// clock_gate.sv  latch-based clock gate, kit cell in synthesis
// ============================================================================
`timescale 1ns / 1ps
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    // same function as the cell: enable passes while clk is low
    logic enable_held;
    always_latch if (!clk) enable_held = enable;
    assign gated_clk = clk & enable_held;
`endif
endmodule

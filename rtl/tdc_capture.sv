// ============================================================================
// tdc_capture.sv  TDC word registers clocked by tdc_en
// ============================================================================
`timescale 1ns / 1ps
module tdc_capture (
    input  logic        tdc_en,
    input  logic        rst_n,
    input  logic [4:0]  nca,
    input  logic [4:0]  ncb,
    input  logic [4:0]  nfa,
    input  logic [4:0]  nfb,
    input  logic [13:0] th,
    input  logic        sgn,
    input  logic        maxf,
    output logic [4:0]  q_nca,
    output logic [4:0]  q_ncb,
    output logic [4:0]  q_nfa,
    output logic [4:0]  q_nfb,
    output logic [13:0] q_th,
    output logic        q_sgn,
    output logic        q_maxf,
    output logic        valid
);
    // The reset is asynchronous because tdc_en need not run while rst_n is low.
    always_ff @(posedge tdc_en or negedge rst_n) begin
        if (!rst_n) begin
            {q_nca, q_ncb, q_nfa, q_nfb, q_th, q_sgn, q_maxf} <= '0;
            valid <= 1'b0;
        end else begin
            {q_nca, q_ncb, q_nfa, q_nfb, q_th, q_sgn, q_maxf} <= {nca, ncb, nfa, nfb, th, sgn, maxf};
            valid <= ~valid;
        end
    end
endmodule

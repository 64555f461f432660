// ============================================================================
// lock_detect.sv  lock and sticky loss of lock on the phase error
// ============================================================================
`timescale 1ns / 1ps
module lock_detect #(
    parameter int LOCK_COUNT = 64,
    parameter int MAX_COUNT  = 4,
    parameter int WIDE_COUNT = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,       // restart detection
    input  logic signed [10:0] e,
    input  logic               e_sat,       // saturated sample, e at the range's edge
    input  logic               e_new,
    input  logic [5:0]         lock_win,    // R/2 codes
    input  logic [5:0]         loss_win,    // R/2 codes
    output logic               locked,
    output logic               loss         // sticky until clear
);
    logic [9:0] mag;
    logic       near, beyond, lost_sample;
    logic [6:0] in_count;
    logic [2:0] max_count;
    logic [4:0] wide_count;

    assign mag         = e[10] ? 10'(-e) : e[9:0];
    assign near        = e_new && !e_sat && mag <= 10'(lock_win);
    assign beyond      = e_new && (e_sat || mag > 10'(loss_win));
    assign lost_sample = !e_new || e_sat;

    always_ff @(posedge clk) begin
        if (!rst_n || clear) begin
            locked     <= 1'b0;
            loss       <= 1'b0;
            in_count   <= '0;
            max_count  <= '0;
            wide_count <= '0;
        end else begin
            // lock
            if (!near) in_count <= '0;
            else if (in_count != 7'(LOCK_COUNT)) in_count <= in_count + 7'd1;
            if (!locked && !loss && near && in_count == 7'(LOCK_COUNT - 1)) locked <= 1'b1;

            // loss of lock
            if (!lost_sample)                   max_count <= 3'd0;
            else if (max_count != 3'(MAX_COUNT)) max_count <= max_count + 3'd1;
            if (beyond && wide_count != 5'(WIDE_COUNT)) wide_count <= wide_count + 5'd1;
            else if (!beyond && e_new)                 wide_count <= 5'd0;
            if (locked && ((lost_sample && max_count == 3'(MAX_COUNT - 1)) ||
                           (beyond && wide_count == 5'(WIDE_COUNT - 1)))) begin
                locked <= 1'b0;
                loss   <= 1'b1;
            end
        end
    end
endmodule

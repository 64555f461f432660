// ============================================================================
// divider.sv  sequential unsigned divider, two quotient bits a cycle
// ============================================================================
`timescale 1ns / 1ps
module divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] num,
    input  logic [23:0] den,
    output logic        done,
    output logic [31:0] quot
);
    logic [24:0] rem;              // below den
    logic [31:0] shift;
    logic [4:0]  count;
    logic        busy, bit_hi, bit_lo;
    // the bits above rem are zero whenever a trial is kept
    /* verilator lint_off UNUSEDSIGNAL */
    logic [25:0] trial_hi;
    logic [27:0] den3, trial_kept, trial_shifted;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [23:0] rem_mid;

    // Two restoring steps. The second is formed for both outcomes of the first, from rem with
    // 3 den and den, so that no subtraction waits for another.
    always_comb begin
        den3          = {4'd0, den} + {3'd0, den, 1'b0};
        trial_hi      = {rem, shift[31]} - {2'b00, den};
        bit_hi        = !trial_hi[25];
        trial_kept    = {1'b0, rem, shift[31], shift[30]} - den3;
        trial_shifted = {1'b0, rem, shift[31], shift[30]} - {4'd0, den};
        rem_mid       = bit_hi ? trial_hi[23:0] : {rem[22:0], shift[31]};
        bit_lo        = bit_hi ? !trial_kept[27] : !trial_shifted[27];
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            rem   <= '0;
            shift <= '0;
            quot  <= '0;
            count <= '0;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                rem   <= '0;
                shift <= num;
                count <= 5'd16;
                busy  <= 1'b1;
            end else if (busy) begin
                if (!bit_lo)     rem <= {rem_mid, shift[30]};
                else if (bit_hi) rem <= trial_kept[24:0];
                else             rem <= trial_shifted[24:0];
                quot  <= {quot[29:0], bit_hi, bit_lo};
                shift <= {shift[29:0], 2'b00};
                count <= count - 5'd1;
                if (count == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule

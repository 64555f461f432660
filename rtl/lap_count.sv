// ============================================================================
// lap_count.sv  ring lap sums from the Gray lap counters
// ============================================================================
`timescale 1ns / 1ps
module lap_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal,
    input  logic [4:0]  ls,
    input  logic [4:0]  lf,
    output logic [15:0] laps_s,
    output logic [15:0] laps_f,
    output logic [9:0]  periods
);
    function automatic logic [4:0] gray2bin(input logic [4:0] g);
        logic [4:0] b;
        b = g;
        for (int i = 1; i < 5; i++) b = b ^ (g >> i);
        return b;
    endfunction

    // ---- two-flop synchronisers ---------------------------------------------
    logic [4:0] ls_m, ls_q, lf_m, lf_q;
    always_ff @(posedge clk) begin
        ls_m <= ls;
        ls_q <= ls_m;
        lf_m <= lf;
        lf_q <= lf_m;
    end

    // ---- differences modulo 32 ----------------------------------------------
    logic [4:0] bin_s, bin_f, last_s, last_f, step_s, step_f;
    assign bin_s  = gray2bin(ls_q);
    assign bin_f  = gray2bin(lf_q);
    assign step_s = bin_s - last_s;
    assign step_f = bin_f - last_f;

    // cal delayed to line up with the synchronised counts
    logic cal_1, cal_2, cal_3;

    // ---- sums ---------------------------------------------------------------
    // A step is summed only when cal was high at both ref edges that bound its period, so the
    // sums hold whole reference periods of free-running rings.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            last_s  <= bin_s;
            last_f  <= bin_f;
            cal_1   <= 1'b0;
            cal_2   <= 1'b0;
            cal_3   <= 1'b0;
            laps_s  <= '0;
            laps_f  <= '0;
            periods <= '0;
        end else begin
            last_s <= bin_s;
            last_f <= bin_f;
            cal_1  <= cal;
            cal_2  <= cal_1;
            cal_3  <= cal_2;
            if (cal_2 && !cal_3) begin
                laps_s  <= '0;
                laps_f  <= '0;
                periods <= '0;
            end else if (cal_2 && cal_3) begin
                laps_s  <= laps_s + 16'(step_s);
                laps_f  <= laps_f + 16'(step_f);
                periods <= periods + 10'd1;
            end
        end
    end
endmodule

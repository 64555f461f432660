// ============================================================================
// ta_trim.sv  time-amplifier trim on the chopped replica
// ============================================================================
`timescale 1ns / 1ps
module ta_trim #(
    parameter logic [5:0] TC_START = 6'd32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ta_up,
    output logic [5:0] tc,
    output logic       chop,
    output logic       rep_en,
    output logic       done,
    output logic [5:0] tc_chop0,    // code at the end of chop 0
    output logic       clamped      // a chop state ended at 0 or 63
);
    localparam int PHASE_CYCLES  = 128;
    localparam int TOGGLE_CYCLES = 16;

    // The code moves every second cycle because ta_up answers a code two edges after it is
    // set: the code goes out on the falling edge and the replica races at the next rising one.
    logic       tick, last_up, moved;
    logic [6:0] cycle;
    logic [4:0] toggles;
    logic       up;
    logic       phase_end;

    assign up        = ta_up ^ chop;
    assign phase_end = (cycle == 7'(PHASE_CYCLES - 1)) || (toggles >= 5'(TOGGLE_CYCLES));

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            tc       <= TC_START;
            chop     <= 1'b0;
            rep_en   <= 1'b0;
            done     <= 1'b0;
            tc_chop0 <= '0;
            clamped  <= 1'b0;
            tick     <= 1'b0;
            last_up  <= 1'b0;
            moved    <= 1'b0;
            cycle    <= '0;
            toggles  <= '0;
        end else if (start) begin
            tc       <= TC_START;
            chop     <= 1'b0;
            rep_en   <= 1'b1;
            done     <= 1'b0;
            clamped  <= 1'b0;
            tick     <= 1'b0;
            moved    <= 1'b0;
            cycle    <= '0;
            toggles  <= '0;
        end else if (rep_en) begin
            cycle <= cycle + 7'd1;
            tick  <= !tick;

            // up/down every second cycle
            if (tick) begin
                if (up && tc != 6'd63)       tc <= tc + 6'd1;
                else if (!up && tc != 6'd0)  tc <= tc - 6'd1;
                moved   <= 1'b1;
                last_up <= up;
                toggles <= (moved && up != last_up) ? toggles + 5'd2 : 5'd0;
            end

            // end of a chop state
            if (phase_end) begin
                cycle   <= '0;
                tick    <= 1'b0;
                moved   <= 1'b0;
                toggles <= '0;
                if (tc == 6'd0 || tc == 6'd63) clamped <= 1'b1;
                if (!chop) begin
                    tc_chop0 <= tc;
                    chop     <= 1'b1;
                end else begin
                    tc     <= 6'((7'(tc_chop0) + 7'(tc) + 7'd1) >> 1);
                    chop   <= 1'b0;
                    rep_en <= 1'b0;
                    done   <= 1'b1;
                end
            end
        end
    end
endmodule

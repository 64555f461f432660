// ============================================================================
// band_search.sv  band and fine code search on the phase drift
// ============================================================================
`timescale 1ns / 1ps
module band_search (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [1:0]         nsel,
    input  logic [10:0]        wrap_codes,
    input  logic signed [10:0] e,
    input  logic               e_new,
    output logic [5:0]         band,         // search result once done
    output logic [5:0]         band_drive,   // to the DCO: band, offset while the phase is steered
    output logic [7:0]         fine,
    output logic               restart,
    output logic               done,
    output logic               error
);
    localparam logic [3:0] SIGN_CYCLES    = 4'd3;
    localparam logic [3:0] COMPARE_CYCLES = 4'd6;
    localparam logic [7:0] FINE_LOW       = 8'd26;    // 10% of the fine span
    localparam logic [7:0] FINE_HIGH      = 8'd229;
    localparam logic [1:0] TRIES          = 2'd3;
    localparam logic [1:0] BAND_MOVES     = 2'd2;

    typedef enum logic [2:0] {IDLE, COARSE, NEAR_LOW, NEAR_HIGH, FINE, WAIT} state_t;
    state_t state, after;

    logic               meter_start, meter_done, meter_seen;
    logic [3:0]         seg_max, cycles;
    logic signed [12:0] sum;
    logic [2:0]         bit_index;
    logic [5:0]         low_band, high_band, low_next, high_next, first_band;
    logic [5:0]         middle;
    logic [7:0]         fine_acc;
    logic [1:0]         tries, moves;
    logic [11:0]        mag_low;
    logic [3:0]         cycles_low;
    logic               valid_low;
    logic               partial, measured;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [10:0] first_sample;     // signs are enough here
    /* verilator lint_on UNUSEDSIGNAL */
    logic               late;             // divider released at the falling edge
    logic               steer_up, steer_down;
    logic               low;              // the DCO is slow: drift of the phase error upward
    logic [15:0]        cross_low, cross_high;
    logic [11:0]        mag;
    logic [7:0]         fine_final;

    drift_meter u_meter (
        .clk, .rst_n, .start(meter_start), .late, .steer(after != COARSE), .seg_max,
        .min_cycles(4'd1), .wrap_codes, .e,
        .e_new, .restart, .steer_up, .steer_down, .done(meter_done), .sum, .cycles, .partial,
        .first(first_sample), .seen(meter_seen)
    );

    assign low        = sum > 0;
    assign low_next   = low ? band : low_band;
    assign high_next  = low ? high_band : band - 6'd1;
    assign middle     = 6'((7'(low_next) + 7'(high_next) + 7'd1) >> 1);

    // First trial by N. A drift is only read right while the divider runs between 2/3 and 3/2 of
    // ref, and the TDC's narrow range cuts that further, so at N = 24 (band 4 at typ) the search
    // opens at band 16 rather than 32, 17% instead of 37% away.
    assign first_band = (nsel == 2'd0) ? 6'd16 : 6'd32;
    assign band_drive = steer_up   ? ((band > 6'd59) ? 6'd63 : band + 6'd4) :
                        steer_down ? ((band < 6'd4) ? 6'd0 : band - 6'd4) : band;
    assign measured   = cycles != 4'd0 && !partial;
    assign mag        = sum[12] ? 12'(-sum) : sum[11:0];
    assign fine_final = low ? fine : fine_acc;
    assign cross_low  = mag_low * 16'(cycles);
    assign cross_high = mag * 16'(cycles_low);
    assign seg_max    = (state == NEAR_LOW || state == NEAR_HIGH ||
                         after == NEAR_LOW || after == NEAR_HIGH) ? COMPARE_CYCLES : SIGN_CYCLES;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state       <= IDLE;
            after       <= IDLE;
            band        <= 6'd32;
            fine        <= 8'd128;
            done        <= 1'b0;
            error       <= 1'b0;
            meter_start <= 1'b0;
            bit_index   <= '0;
            low_band    <= '0;
            high_band   <= 6'd63;
            fine_acc    <= '0;
            tries       <= '0;
            moves       <= '0;
            mag_low     <= '0;
            cycles_low  <= '0;
            valid_low   <= 1'b0;
            late        <= 1'b0;
        end else begin
            meter_start <= 1'b0;
            if (start) begin
                state       <= WAIT;
                after       <= COARSE;
                done        <= 1'b0;
                error       <= 1'b0;
                low_band    <= '0;
                high_band   <= 6'd63;
                band        <= first_band;
                fine        <= 8'd128;
                tries       <= '0;
                moves       <= '0;
                meter_start <= 1'b1;
            end else begin
                case (state)
                    // A measurement is running and after holds the step it serves. One without
                    // a good sample is repeated with the release half a period later, and later
                    // measurements keep that edge.
                    WAIT:
                        if (meter_done) begin
                            if (cycles == 4'd0 && meter_seen && tries != TRIES - 2'd1) begin
                                late        <= !late;
                                tries       <= tries + 2'd1;
                                meter_start <= 1'b1;
                            end else if (cycles == 4'd0 && (after == COARSE || after == FINE)) begin
                                state <= IDLE;
                                error <= 1'b1;
                            end else begin
                                tries <= '0;
                                state <= after;
                            end
                        end

                    // bisection at fine 128: the highest band that runs slow
                    COARSE: begin
                        low_band    <= low_next;
                        high_band   <= high_next;
                        state       <= WAIT;
                        meter_start <= 1'b1;
                        if (low_next == high_next) begin
                            band  <= low_next;
                            after <= NEAR_LOW;
                        end else begin
                            band  <= middle;
                            after <= COARSE;
                        end
                    end

                    // b against b + 1: keep the smaller drift
                    NEAR_LOW: begin
                        mag_low    <= mag;
                        cycles_low <= cycles;
                        valid_low  <= measured;
                        if (band == 6'd63) begin
                            state <= FINE;
                        end else begin
                            band        <= band + 6'd1;
                            after       <= NEAR_HIGH;
                            state       <= WAIT;
                            meter_start <= 1'b1;
                        end
                    end

                    NEAR_HIGH: begin
                        if (!measured && !valid_low) begin
                            state <= IDLE;
                            error <= 1'b1;
                        end else begin
                            if (!measured || (valid_low && cross_low <= cross_high))
                                band <= band - 6'd1;
                            fine_acc    <= 8'd0;
                            bit_index   <= 3'd7;
                            fine        <= 8'd128;
                            after       <= FINE;
                            state       <= WAIT;
                            meter_start <= 1'b1;
                        end
                    end

                    // 8-bit search; a result near an end moves the band
                    FINE: begin
                        if (low) fine_acc <= fine;
                        if (bit_index != 3'd0) begin
                            fine        <= fine_final | (8'd1 << (bit_index - 3'd1));
                            bit_index   <= bit_index - 3'd1;
                            after       <= FINE;
                            state       <= WAIT;
                            meter_start <= 1'b1;
                        end else if (moves != BAND_MOVES &&
                                     ((fine_final < FINE_LOW && band != 6'd0) ||
                                      (fine_final > FINE_HIGH && band != 6'd63))) begin
                            band        <= (fine_final < FINE_LOW) ? band - 6'd1 : band + 6'd1;
                            moves       <= moves + 2'd1;
                            fine_acc    <= 8'd0;
                            bit_index   <= 3'd7;
                            fine        <= 8'd128;
                            after       <= FINE;
                            state       <= WAIT;
                            meter_start <= 1'b1;
                        end else begin
                            fine  <= fine_final;
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end
endmodule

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
    localparam logic [3:0] COARSE_CYCLES  = 4'd15;    // window of COARSE_CYCLES + 4 for a pass
    localparam logic [7:0] FINE_LOW       = 8'd26;    // 10% of the fine span
    localparam logic [7:0] FINE_HIGH      = 8'd229;
    localparam logic [1:0] TRIES          = 2'd3;
    localparam logic [1:0] BAND_MOVES     = 2'd2;
    localparam logic [4:0] READ_SETTLE    = 5'd5;     // code change to the first sample past it
    localparam logic [4:0] READ_SPAN      = 5'd4;     // cycles a read may wait beyond its segment

    typedef enum logic [2:0] {IDLE, COARSE, NEAR_LOW, NEAR_HIGH, FINE, WAIT, READ} state_t;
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
    logic signed [10:0] first_sample;
    logic [9:0]         first_mag;
    logic               crossed;          // a partial result that left the range on the far side
    logic               no_result;
    logic               late;             // divider released at the falling edge
    logic               coarse_step;
    logic               steer_up, steer_down;
    logic               low;              // the DCO is slow: drift of the phase error upward
    logic               exit_high;        // side of the last saturated sample
    logic [15:0]        cross_low, cross_high;
    logic [11:0]        mag;
    logic [7:0]         fine_final;

    // last result, from the meter or read in place
    logic signed [12:0] res_sum;
    logic [3:0]         res_cycles;
    logic               res_partial, res_high;

    // read in place
    logic [4:0]         read_timer;
    logic               read_have, in_range, read_wrapped;
    logic signed [10:0] read_first, read_last;
    logic signed [11:0] read_diff;
    logic [3:0]         read_steps, read_len;
    logic               phase_in;         // the last sample was in range

    // The release phase differs after a late release, so no steering is carried over. A coarse
    // step steers only when its first window saw no pass through the range: steering a large
    // drift spends the pass on settling.
    drift_meter #(.HINT(1'b0)) u_meter (
        .clk, .rst_n, .start(meter_start), .late, .steer(!coarse_step || tries != 2'd0), .seg_max,
        .min_cycles(coarse_step ? 4'd0 : 4'd1), .wrap_codes, .e,
        .e_new, .restart, .steer_up, .steer_down, .done(meter_done), .sum, .cycles, .partial,
        .first(first_sample), .seen(meter_seen)
    );

    assign low        = res_partial ? res_high : res_sum > 0;
    assign low_next   = low ? band : low_band;
    assign high_next  = low ? high_band : band - 6'd1;
    assign middle     = 6'((7'(low_next) + 7'(high_next) + 7'd1) >> 1);

    // First trial by N. A drift is read right only under about 3.7 ns a cycle once the TDC's
    // range is +/-1.28 ns, and the target band spreads from 22 (fast) to 55 (slow) at 3.2 GHz, so
    // the search opens near the middle of that spread: bands 14, 27 and 38 for N = 24, 28, 32.
    assign first_band = (nsel == 2'd0) ? 6'd14 : (nsel == 2'd1) ? 6'd27 : 6'd38;
    assign band_drive = steer_up   ? ((band == 6'd63) ? 6'd63 : band + 6'd1) :
                        steer_down ? ((band == 6'd0) ? 6'd0 : band - 6'd1) : band;
    assign measured   = res_cycles != 4'd0 && !res_partial;
    assign mag        = res_sum[12] ? 12'(-res_sum) : res_sum[11:0];
    assign fine_final = low ? fine : fine_acc;
    assign cross_low  = mag_low * 16'(res_cycles);
    assign cross_high = mag * 16'(cycles_low);
    assign coarse_step = state == COARSE || after == COARSE;
    assign seg_max    = (state == NEAR_LOW || state == NEAR_HIGH ||
                         after == NEAR_LOW || after == NEAR_HIGH) ? COMPARE_CYCLES :
                        coarse_step ? COARSE_CYCLES : SIGN_CYCLES;

    // A partial result, one good sample and then a saturated one, left the range on the side it
    // saturated on: with a range this narrow a wrap past half a period needs more drift than the
    // search meets. One that left on the far side of its good sample from more than 0.94 ns
    // (3/16 of half a period) could have wrapped after all, so it is measured again.
    assign no_result    = cycles == 4'd0 || crossed;
    assign first_mag    = first_sample[10] ? 10'(-first_sample) : first_sample[9:0];
    assign crossed      = partial && exit_high == first_sample[10] &&
                          11'(first_mag) >= (wrap_codes >> 2) - (wrap_codes >> 4);
    assign read_len     = (after == COARSE) ? SIGN_CYCLES : seg_max;
    assign in_range     = e_new && e != 11'sd1023 && e != -11'sd1023;
    assign read_diff    = 12'(e) - 12'(read_last);
    assign read_wrapped = (read_diff > $signed({1'b0, wrap_codes})) ||
                          (read_diff < -$signed({1'b0, wrap_codes}));

    // in place while the last sample was in range, else through a restart
    task automatic read_in_place(input state_t next);
        after      <= next;
        read_timer <= '0;
        read_have  <= 1'b0;
        read_steps <= '0;
        if (phase_in) begin
            state <= READ;
        end else begin
            state       <= WAIT;
            meter_start <= 1'b1;
        end
    endtask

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
            exit_high   <= 1'b0;
            res_sum     <= '0;
            res_cycles  <= '0;
            res_partial <= 1'b0;
            res_high    <= 1'b0;
            read_timer  <= '0;
            read_have   <= 1'b0;
            read_first  <= '0;
            read_last   <= '0;
            read_steps  <= '0;
            phase_in    <= 1'b0;
        end else begin
            if (e_new) phase_in <= in_range;
            meter_start <= 1'b0;
            // the saturated sample that ends a segment, kept once the meter is done
            if (state == WAIT && !meter_done && e_new && (e == 11'sd1023 || e == -11'sd1023))
                exit_high <= e > 0;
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
                            if (no_result && meter_seen && tries != TRIES - 2'd1) begin
                                late        <= !late;
                                tries       <= tries + 2'd1;
                                meter_start <= 1'b1;
                            end else if (no_result && (after == COARSE || after == FINE)) begin
                                state <= IDLE;
                                error <= 1'b1;
                            end else begin
                                tries       <= '0;
                                state       <= after;
                                res_sum     <= sum;
                                res_cycles  <= cycles;
                                res_partial <= partial;
                                res_high    <= exit_high;
                            end
                        end

                    // The restart leaves the phase outside a narrow TDC range at N = 32, so a step
                    // near the lock point reads the drift in place while the phase is in range:
                    // good samples from READ_SETTLE cycles after the code change on, ended by a
                    // sample out of range, a wrap or seg_max. With no segment the meter measures.
                    READ: begin
                        read_timer <= read_timer + 5'd1;
                        if (read_timer == READ_SETTLE + 5'(read_len) + READ_SPAN) begin
                            state       <= WAIT;
                            meter_start <= 1'b1;
                        end else if (read_timer >= READ_SETTLE && e_new) begin
                            if (in_range && read_have && !read_wrapped) begin
                                read_last  <= e;
                                read_steps <= read_steps + 4'd1;
                                if (read_steps + 4'd1 == read_len) begin
                                    res_sum     <= 13'(e) - 13'(read_first);
                                    res_cycles  <= read_len;
                                    res_partial <= 1'b0;
                                    state       <= after;
                                end
                            end else if (read_steps != 4'd0) begin
                                res_sum     <= 13'(read_last) - 13'(read_first);
                                res_cycles  <= read_steps;
                                res_partial <= 1'b0;
                                state       <= after;
                            end else begin
                                read_have  <= in_range;
                                read_first <= e;
                                read_last  <= e;
                            end
                        end
                    end

                    // bisection at fine 128: the highest band that runs slow
                    COARSE: begin
                        low_band  <= low_next;
                        high_band <= high_next;
                        if (low_next == high_next) begin
                            band <= low_next;
                            read_in_place(NEAR_LOW);
                        end else begin
                            band <= middle;
                            read_in_place(COARSE);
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
                            band <= band + 6'd1;
                            read_in_place(NEAR_HIGH);
                        end
                    end

                    NEAR_HIGH: begin
                        if (!measured && !valid_low) begin
                            state <= IDLE;
                            error <= 1'b1;
                        end else begin
                            if (!measured || (valid_low && cross_low <= cross_high))
                                band <= band - 6'd1;
                            fine_acc  <= 8'd0;
                            bit_index <= 3'd7;
                            fine      <= 8'd128;
                            read_in_place(FINE);
                        end
                    end

                    // 8-bit search; a result near an end moves the band
                    FINE: begin
                        if (low) fine_acc <= fine;
                        if (bit_index != 3'd0) begin
                            fine      <= fine_final | (8'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            read_in_place(FINE);
                        end else if (moves != BAND_MOVES &&
                                     ((fine_final < FINE_LOW && band != 6'd0) ||
                                      (fine_final > FINE_HIGH && band != 6'd63))) begin
                            band      <= (fine_final < FINE_LOW) ? band - 6'd1 : band + 6'd1;
                            moves     <= moves + 2'd1;
                            fine_acc  <= 8'd0;
                            bit_index <= 3'd7;
                            fine      <= 8'd128;
                            read_in_place(FINE);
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

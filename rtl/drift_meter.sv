// ============================================================================
// drift_meter.sv  phase drift per cycle from a segment of samples
// ============================================================================
`timescale 1ns / 1ps
module drift_meter #(
    parameter int HOLD   = 2,   // restart cycles
    parameter int SKIP   = 3,   // restart release to the first sample that can see it
    parameter int STEER  = 24,  // longest steering
    parameter int SETTLE = 4,   // steering off to the first sample without it
    parameter bit HINT   = 1'b1 // steer at once where the last measurement needed it
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               late,        // release half a period later
    input  logic               steer,       // steering allowed: the drift is expected to be small
    input  logic [3:0]         seg_max,     // longest segment, cycles
    input  logic [3:0]         min_cycles,  // shorter segments are dropped while the window lasts
    input  logic [10:0]        wrap_codes,  // half a reference period, R/2 codes
    input  logic signed [10:0] e,
    input  logic               e_new,
    output logic               restart,     // divider held, released at a rising or falling edge
    output logic               steer_up,    // move the phase down: run the DCO faster
    output logic               steer_down,
    output logic               done,
    output logic signed [12:0] sum,         // e_last - e_first
    output logic [3:0]         cycles,      // cycles between them
    output logic               partial,     // one step that ended at max: sign only
    output logic signed [10:0] first,       // first sample of the segment
    output logic               seen         // a new sample arrived in the window
);
    localparam logic signed [10:0] EMAX = 11'sd1023;

    typedef enum logic [2:0] {IDLE, RESTART, SKIPPING, SEARCH, STEERING, SETTLING, SEGMENT} state_t;
    state_t state;

    logic [4:0]         timer;
    logic signed [10:0] last;
    logic               restart_q, restart_hold;
    logic               steered, parked_high;
    logic               hint_up, hint_down;     // steering the last measurement needed
    logic [1:0]         parked;

    // A late release holds restart to the falling edge, which moves the phase error the
    // restart leaves by half a reference period.
    assign restart = restart_q || restart_hold;

    always_ff @(negedge clk) begin
        if (!rst_n) restart_hold <= 1'b0;
        else        restart_hold <= late && restart_q;
    end
    logic signed [11:0] diff;
    logic signed [12:0] period, half;
    logic               good, wrapped;

    assign good    = e_new && e != EMAX && e != -EMAX;
    assign diff    = 12'(e) - 12'(last);
    assign period  = $signed({1'b0, wrap_codes, 1'b0});
    assign half    = $signed({2'b00, wrap_codes});
    assign wrapped = (diff > $signed({1'b0, wrap_codes})) || (diff < -$signed({1'b0, wrap_codes}));

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state     <= IDLE;
            restart_q <= 1'b0;
            timer     <= '0;
            first     <= '0;
            last      <= '0;
            sum       <= '0;
            cycles    <= '0;
            partial   <= 1'b0;
            seen      <= 1'b0;
            done      <= 1'b0;
            steer_up   <= 1'b0;
            steer_down <= 1'b0;
            steered    <= 1'b0;
            parked     <= '0;
            parked_high <= 1'b0;
            hint_up    <= 1'b0;
            hint_down  <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        state     <= RESTART;
                        restart_q <= 1'b1;
                        timer     <= 5'(HOLD);
                        sum       <= '0;
                        cycles    <= '0;
                        partial   <= 1'b0;
                        seen      <= 1'b0;
                        steered   <= 1'b0;
                        parked    <= '0;
                    end

                // The codes settle while the divider is held, and its release puts the phase
                // error a known fraction of a period from ref whatever it was.
                RESTART: begin
                    timer <= timer - 5'd1;
                    if (timer == 5'd1) begin
                        state     <= SKIPPING;
                        restart_q <= 1'b0;
                        timer     <= 5'(SKIP);
                    end
                end

                // The release phase is the same for every measurement, so steering that one
                // measurement needed starts the next at once.
                SKIPPING: begin
                    timer <= timer - 5'd1;
                    if (timer == 5'd1) begin
                        if (HINT && steer && (hint_up || hint_down)) begin
                            state      <= STEERING;
                            timer      <= 5'(STEER);
                            steer_up   <= hint_up;
                            steer_down <= hint_down;
                        end else begin
                            state <= SEARCH;
                            timer <= 5'(seg_max) + 5'd4;
                        end
                    end
                end

                // first good sample opens the segment
                SEARCH: begin
                    if (e_new) seen <= 1'b1;
                    timer <= timer - 5'd1;
                    if (e_new && !good) begin
                        parked      <= (parked != 2'd0 && (e > 0) != parked_high) ? 2'd1
                                     : (parked == 2'd3) ? parked : parked + 2'd1;
                        parked_high <= e > 0;
                    end
                    if (good) begin
                        first <= e;
                        last  <= e;
                        state <= SEGMENT;
                        if (!steered) begin
                            hint_up   <= 1'b0;
                            hint_down <= 1'b0;
                        end
                    end else if (steer && !steered && e_new && parked == 2'd2 &&
                                 (e > 0) == parked_high) begin
                        state      <= STEERING;
                        timer      <= 5'(STEER);
                        steer_up   <= e > 0;
                        steer_down <= e < 0;
                        hint_up    <= e > 0;
                        hint_down  <= e < 0;
                    end else if (timer == 5'd1) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                end

                // Three samples at max on one side: the restart left the phase outside the
                // TDC's range and the drift is too small to bring it back. The owner offsets
                // the band until a good sample shows, and the phase is then measured from
                // inside the range.
                STEERING: begin
                    timer <= timer - 5'd1;
                    if (good || timer == 5'd1) begin
                        steer_up   <= 1'b0;
                        steer_down <= 1'b0;
                        steered    <= 1'b1;
                        state      <= SETTLING;
                        timer      <= 5'(SETTLE);
                    end
                end

                SETTLING: begin
                    timer <= timer - 5'd1;
                    if (timer == 5'd1) begin
                        state <= SEARCH;
                        timer <= 5'(seg_max) + 5'd4;
                    end
                end

                // A jump of more than half a period is the phase wrapping between two good
                // samples. As the first step it is taken as one cycle of drift, corrected by a
                // whole period, and it ends the segment otherwise. A first step into max is
                // kept as a partial cycle of half a period: max on the side of the first
                // sample means the phase ran out that side, max on the other side that it
                // wrapped, as long as the drift is under half a period a cycle.
                SEGMENT: begin
                    seen  <= 1'b1;
                    timer <= (timer == 5'd0) ? timer : timer - 5'd1;
                    if (good && !wrapped) begin
                        last   <= e;
                        sum    <= 13'(e) - 13'(first);
                        cycles <= cycles + 4'd1;
                        if (cycles + 4'd1 == seg_max) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    end else if (cycles < min_cycles && timer > 5'd1) begin
                        // too short to use: look for the next segment in the window
                        state  <= SEARCH;
                        sum    <= '0;
                        cycles <= '0;
                    end else begin
                        if (good && cycles == 4'd0) begin
                            sum    <= (diff > 0) ? 13'(diff) - period : 13'(diff) + period;
                            cycles <= 4'd1;
                        end else if (e_new && cycles == 4'd0) begin
                            sum     <= ((e > 0) == (first >= 0)) ? ((e > 0) ? half : -half)
                                                                 : ((e > 0) ? -half : half);
                            cycles  <= 4'd1;
                            partial <= 1'b1;
                        end
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end
endmodule

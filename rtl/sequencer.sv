// ============================================================================
// sequencer.sv  start-up, calibration and lock sequence
// ============================================================================
`timescale 1ns / 1ps
module sequencer (
    input  logic               clk,
    input  logic               rst_n,

    // ---- control -----------------------------------------------------------
    input  logic               start,
    input  logic               manual,
    input  logic               nsel_changed,
    input  logic               relock,
    input  logic               narrow_en,

    // ---- from the blocks ---------------------------------------------------
    input  logic [9:0]         lap_periods,
    input  logic               trim_done,
    input  logic               ring_done,
    input  logic               ring_error,
    input  logic               search_done,
    input  logic               search_error,
    input  logic               gain_done,
    input  logic               gain_error,
    input  logic               lock_locked,
    input  logic               lock_loss,
    input  logic signed [10:0] e,
    input  logic               e_sat,
    input  logic               e_new,
    input  logic [5:0]         loss_win,

    // ---- to the blocks -----------------------------------------------------
    output logic [3:0]         state,
    output logic               cal,
    output logic               restart,
    output logic               trim_start,
    output logic               ring_start,
    output logic               search_start,
    output logic               gain_start,
    output logic               acquire_start,   // preset the integrator, band from the search
    output logic               lock_clear,
    output logic               narrow,
    output logic               error,
    output logic [2:0]         error_code,
    output logic               loss_event,
    output logic               timeout_event
);
    // ---- states and limits -------------------------------------------------
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] BIAS        = 4'd1;
    localparam logic [3:0] RING_CAL    = 4'd2;
    localparam logic [3:0] BAND_SEARCH = 4'd3;
    localparam logic [3:0] GAIN_NORM   = 4'd4;
    localparam logic [3:0] ACQUIRE     = 4'd5;
    localparam logic [3:0] NARROW      = 4'd6;
    localparam logic [3:0] LOCKED      = 4'd7;
    localparam logic [3:0] LOST        = 4'd8;
    localparam logic [3:0] ERROR       = 4'd9;

    localparam logic [10:0] BIAS_CYCLES     = 11'd50;
    localparam logic [9:0]  CAL_PERIODS     = 10'd128;
    localparam logic [10:0] RING_LIMIT      = 11'd400;
    localparam logic [10:0] SEARCH_LIMIT    = 11'd600;
    localparam logic [10:0] GAIN_LIMIT      = 11'd800;
    localparam logic [10:0] LOCK_LIMIT      = 11'd1000;
    localparam logic [4:0]  NARROW_SAMPLES  = 5'd16;
    localparam logic [2:0]  LOCK_TRIES      = 3'd4;
    localparam logic [2:0]  SETTLE          = 3'd4;     // cal low to frozen lap sums

    localparam logic [2:0]  E_RING   = 3'd1;
    localparam logic [2:0]  E_SEARCH = 3'd2;
    localparam logic [2:0]  E_GAIN   = 3'd3;
    localparam logic [2:0]  E_LOCK   = 3'd4;

    logic [10:0] timer, lock_timer;
    logic [2:0]  tries, settle;
    logic [4:0]  near_count;
    logic        laps_taken, ring_armed, ring_ok;
    logic [9:0]  mag;
    logic        near;

    assign mag   = e[10] ? 10'(-e) : e[9:0];
    assign near  = e_new && !e_sat && mag <= 10'(loss_win);
    assign error = state == ERROR;

    task automatic enter(input logic [3:0] next);
        state <= next;
        timer <= '0;
    endtask

    task automatic fail(input logic [2:0] code);
        state      <= ERROR;
        error_code <= code;
        timer      <= '0;
    endtask

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            lock_timer    <= '0;
            tries         <= '0;
            settle        <= '0;
            near_count    <= '0;
            laps_taken    <= 1'b0;
            ring_armed    <= 1'b0;
            ring_ok       <= 1'b0;
            cal           <= 1'b0;
            restart       <= 1'b0;
            trim_start    <= 1'b0;
            ring_start    <= 1'b0;
            search_start  <= 1'b0;
            gain_start    <= 1'b0;
            acquire_start <= 1'b0;
            lock_clear    <= 1'b1;
            narrow        <= 1'b0;
            error_code    <= '0;
            loss_event    <= 1'b0;
            timeout_event <= 1'b0;
        end else begin
            trim_start    <= 1'b0;
            ring_start    <= 1'b0;
            search_start  <= 1'b0;
            gain_start    <= 1'b0;
            acquire_start <= 1'b0;
            loss_event    <= 1'b0;
            timeout_event <= 1'b0;
            lock_clear    <= !(state == IDLE || state == ACQUIRE || state == NARROW ||
                               state == LOCKED || state == LOST);
            timer         <= (timer == 11'h7FF) ? timer : timer + 11'd1;
            lock_timer    <= (lock_timer == 11'h7FF) ? lock_timer : lock_timer + 11'd1;
            if (timer != 11'd0) restart <= 1'b0;

            if (manual) begin
                enter(IDLE);
                cal        <= 1'b0;
                narrow     <= 1'b0;
                restart    <= 1'b0;
                lock_clear <= state != IDLE;
            end else if (start) begin
                enter(BIAS);
                cal        <= 1'b0;
                narrow     <= 1'b0;
                error_code <= '0;
                tries      <= '0;
                lock_clear <= 1'b1;
            end else if (nsel_changed && state >= BAND_SEARCH && state <= LOST) begin
                enter(BAND_SEARCH);
                search_start <= 1'b1;
                restart      <= 1'b1;
                narrow       <= 1'b0;
                lock_clear   <= 1'b1;
            end else begin
                case (state)
                    BIAS:
                        if (timer == BIAS_CYCLES - 11'd1) begin
                            enter(RING_CAL);
                            cal        <= 1'b1;
                            trim_start <= 1'b1;
                            laps_taken <= 1'b0;
                            ring_armed <= 1'b0;
                            ring_ok    <= 1'b0;
                            settle     <= '0;
                        end

                    // rings free-running with the trim beside them
                    RING_CAL: begin
                        // lap_periods still holds the last calibration's count for a few cycles
                        if (cal && timer > 11'd8 && lap_periods >= CAL_PERIODS) cal <= 1'b0;
                        if (!cal && !laps_taken && timer > 11'd2) begin
                            settle <= settle + 3'd1;
                            if (settle == SETTLE - 3'd1) begin
                                ring_start <= 1'b1;
                                laps_taken <= 1'b1;
                            end
                        end
                        ring_armed <= laps_taken;
                        if (ring_done && ring_armed) ring_ok <= 1'b1;
                        if (ring_error && ring_armed) begin
                            cal <= 1'b0;
                            fail(E_RING);
                        end else if (ring_ok && trim_done) begin
                            enter(BAND_SEARCH);
                            search_start <= 1'b1;
                            restart      <= 1'b1;
                        end else if (timer == RING_LIMIT) begin
                            cal <= 1'b0;
                            fail(E_RING);
                        end
                    end

                    // done and error are levels that clear an edge after the start, so they are
                    // read from the second cycle of a state on
                    BAND_SEARCH:
                        if ((search_error && timer != 11'd0) || timer == SEARCH_LIMIT) begin
                            fail(E_SEARCH);
                        end else if (search_done && timer != 11'd0) begin
                            enter(GAIN_NORM);
                            gain_start <= 1'b1;
                        end

                    GAIN_NORM:
                        if ((gain_error && timer != 11'd0) || timer == GAIN_LIMIT) begin
                            fail(E_GAIN);
                        end else if (gain_done && timer != 11'd0) begin
                            enter(ACQUIRE);
                            acquire_start <= 1'b1;
                            lock_clear    <= 1'b1;
                            lock_timer    <= '0;
                            near_count    <= '0;
                        end

                    // middle mode until the phase error stays within the loss window
                    ACQUIRE:
                        if (lock_timer == LOCK_LIMIT) begin
                            timeout_event <= 1'b1;
                            if (tries == LOCK_TRIES - 3'd1) begin
                                fail(E_LOCK);
                            end else begin
                                tries <= tries + 3'd1;
                                enter(BAND_SEARCH);
                                search_start <= 1'b1;
                                restart      <= 1'b1;
                            end
                        end else begin
                            if (near) near_count <= near_count + 5'd1;
                            else if (e_new) near_count <= '0;
                            if (near && near_count == NARROW_SAMPLES - 5'd1) begin
                                enter(NARROW);
                                narrow     <= narrow_en;
                                lock_clear <= 1'b1;
                            end
                        end

                    // ta_en follows NARROW_EN from here on
                    NARROW: begin
                        narrow <= narrow_en;
                        if (lock_locked) begin
                            enter(LOCKED);
                            tries <= '0;
                        end else if (lock_timer == LOCK_LIMIT) begin
                            timeout_event <= 1'b1;
                            narrow        <= 1'b0;
                            if (tries == LOCK_TRIES - 3'd1) begin
                                fail(E_LOCK);
                            end else begin
                                tries <= tries + 3'd1;
                                enter(BAND_SEARCH);
                                search_start <= 1'b1;
                                restart      <= 1'b1;
                            end
                        end
                    end

                    LOCKED: begin
                        narrow <= narrow_en;
                        if (lock_loss) begin
                            loss_event <= 1'b1;
                            if (relock) begin
                                enter(BAND_SEARCH);
                                search_start <= 1'b1;
                                restart      <= 1'b1;
                                narrow       <= 1'b0;
                            end else begin
                                enter(LOST);
                            end
                        end
                    end

                    LOST: narrow <= narrow_en;

                    default: ;
                endcase
            end
        end
    end
endmodule

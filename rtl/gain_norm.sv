// ============================================================================
// gain_norm.sv  TDC step, DCO fine gain and the filter gains
// ============================================================================
`timescale 1ns / 1ps
module gain_norm (
    input  logic               clk,
    input  logic               rst_n,

    // ---- ring calibration --------------------------------------------------
    input  logic               start_ring,
    input  logic [15:0]        laps_s,
    input  logic [15:0]        laps_f,
    input  logic [9:0]         periods,
    output logic [15:0]        r_step,       // R, ps, Q8.8
    output logic [15:0]        tf_over_r,    // Q8.8
    output logic [10:0]        wrap_codes,   // half a reference period, R/2 codes
    output logic [9:0]         edge_code,    // 1.28 ns, R/2 codes
    output logic               ring_done,
    output logic               ring_error,

    // ---- loop gain ---------------------------------------------------------
    input  logic               start_loop,
    input  logic [5:0]         band_found,
    input  logic [7:0]         fine_found,
    input  logic signed [10:0] e,
    input  logic               e_new,
    output logic [5:0]         band,
    output logic [7:0]         fine,
    output logic               restart,
    output logic [7:0]         alpha_m,
    output logic [4:0]         alpha_s,
    output logic [7:0]         beta_m,
    output logic [4:0]         beta_s,
    output logic [15:0]        band_step,    // fine LSB, Q8.8
    output logic [7:0]         step_code,    // fine code the step was measured at
    output logic [15:0]        band_ratio,   // f(b + 1) / f(b) - 1, Q0.16
    output logic [5:0]         lock_win,
    output logic [5:0]         loss_win,
    output logic               done,
    output logic               error
);
    // ---- constants ---------------------------------------------------------
    localparam logic [31:0] PERIOD_Q8 = 32'd2560000;     // 10 ns in ps, Q8.8
    localparam logic [31:0] KP_Q30    = 32'd126701535;   // 0.118 2^30
    localparam logic [31:0] KI_Q30    = 32'd1717987;     // 0.0016 2^30
    localparam logic [31:0] LOCK_Q8   = 32'd10240;       // 40 ps: 20 ps in R/2 codes
    localparam logic [31:0] LOSS_Q8   = 32'd51200;       // 200 ps: 100 ps in R/2 codes
    localparam logic [26:0] EDGE_HALF = 27'd16777;       // 1.28 ns / 5 ns, 2^-16
    localparam logic [3:0]  SEGMENT   = 4'd15;
    localparam logic [3:0]  SHORT     = 4'd4;
    localparam logic [3:0]  SHORT_A   = 4'd3;
    localparam logic [2:0]  TRIES     = 3'd6;

    // ---- shared divider ----------------------------------------------------
    logic        div_start, div_done;
    logic [31:0] div_num, div_quot;
    logic [23:0] div_den;

    divider u_div (.clk, .rst_n, .start(div_start), .num(div_num), .den(div_den), .done(div_done),
                   .quot(div_quot));

    // ---- drift meter -------------------------------------------------------
    logic               meter_start, meter_done, meter_seen;
    logic signed [12:0] sum;
    logic [3:0]         cycles;
    logic               steer_up, steer_down, steer_point;
    logic [3:0]         short_now;
    logic               late;           // release at the falling edge
    logic [5:0]         band_code;
    /* verilator lint_off UNUSEDSIGNAL */
    logic               meter_partial;    // segments under SHORT_A or SHORT cycles are refused anyway
    logic signed [10:0] first_sample;
    /* verilator lint_on UNUSEDSIGNAL */

    // The /4 phase moves every release by up to four DCO periods, so a measurement does not
    // steer at once because the last one did.
    drift_meter #(.HINT(1'b0)) u_meter (
        .clk, .rst_n, .start(meter_start), .late, .steer(steer_point), .seg_max(SEGMENT),
        .min_cycles(short_now), .wrap_codes, .e, .e_new, .restart, .steer_up, .steer_down,
        .done(meter_done), .sum, .cycles, .partial(meter_partial), .first(first_sample),
        .seen(meter_seen)
    );

    // drift in R/2 codes a cycle, Q.8: sum 2^15 / cycles / 2^7
    function automatic logic [15:0] recip(input logic [3:0] n);
        case (n)
            4'd1:    return 16'd32768;
            4'd2:    return 16'd16384;
            4'd3:    return 16'd10923;
            4'd4:    return 16'd8192;
            4'd5:    return 16'd6554;
            4'd6:    return 16'd5461;
            4'd7:    return 16'd4681;
            4'd8:    return 16'd4096;
            4'd9:    return 16'd3641;
            4'd10:   return 16'd3277;
            4'd11:   return 16'd2979;
            4'd12:   return 16'd2731;
            4'd13:   return 16'd2521;
            4'd14:   return 16'd2341;
            4'd15:   return 16'd2185;
            default: return 16'd0;
        endcase
    endfunction

    // ---- segments read in place -------------------------------------------
    // A segment that ended at full length left the phase in range with the codes unchanged,
    // so the next segment of the same point is read from the samples that follow, without a
    // restart, which at N = 32 would leave the phase outside a range of +/-1.28 ns.
    logic               reading, read_done, read_have, phase_in, in_range, read_wrapped;
    logic signed [10:0] read_first, read_last;
    logic signed [11:0] read_diff;
    logic signed [12:0] read_sum, seg_sum;
    logic [3:0]         read_n, seg_cycles;
    logic [4:0]         read_timer;

    assign in_range     = e_new && e != 11'sd1023 && e != -11'sd1023;
    assign read_diff    = 12'(e) - 12'(read_last);
    assign read_wrapped = (read_diff > $signed({1'b0, wrap_codes})) ||
                          (read_diff < -$signed({1'b0, wrap_codes}));
    assign seg_sum      = reading ? read_sum : sum;
    assign seg_cycles   = reading ? read_n : cycles;

    logic [11:0]        sum_mag;
    logic [27:0]        product;
    logic signed [21:0] drift, drift_q;
    assign sum_mag = seg_sum[12] ? 12'(-seg_sum) : seg_sum[11:0];
    assign product = 28'(sum_mag) * 28'(recip(seg_cycles));
    assign drift   = seg_sum[12] ? -22'(product >> 7) : 22'(product >> 7);

    always_ff @(posedge clk) drift_q <= drift;

    function automatic logic signed [21:0] median3(input logic signed [21:0] a,
                                                   input logic signed [21:0] b,
                                                   input logic signed [21:0] c);
        logic signed [21:0] lo, hi;
        lo = (a < b) ? a : b;
        hi = (a < b) ? b : a;
        if (c < lo)      return lo;
        else if (c > hi) return hi;
        else             return c;
    endfunction

    // mantissa 128..255 (or below 256 at shift 16) and shift of a gain held as gain 2^16
    function automatic logic [13:0] mantissa_shift(input logic [31:0] q);
        int         k;
        logic [8:0] m;
        k = 0;
        for (int i = 0; i < 25; i++) if ((q >> i) >= 32'd256) k = i + 1;
        if (k == 0) m = 9'(q);
        else        m = 9'((q >> (k - 1)) + 32'd1) >> 1;
        if (m == 9'd256) begin
            m = 9'd128;
            k = k + 1;
        end
        return {k <= 16 && q >= 32'd10, 5'(16 - k), m[7:0]};
    endfunction

    // ---- sequence ----------------------------------------------------------
    typedef enum logic [4:0] {
        IDLE, RING_SLOW, RING_FAST, RING_RATIO, RING_STEP, RING_WRAP, RING_LOCK, RING_LOSS,
        LOOP_POINT, LOOP_SET, LOOP_WAIT, LOOP_READ, LOOP_TAKE, LOOP_NEXT, LOOP_CHECK, LOOP_BAND,
        LOOP_PERIOD_A, LOOP_PERIOD_B, LOOP_PERIOD_C, LOOP_SCALE, LOOP_CURVE, LOOP_SLOPE_A,
        LOOP_SLOPE_MID, LOOP_SLOPE_B, LOOP_SLOPE, LOOP_ALPHA, LOOP_BETA, LOOP_RATIO, LOOP_WORDS,
        FAIL_RING, FAIL_LOOP
    } state_t;
    state_t state;

    logic [23:0]        t_slow, t_fast;
    logic [23:0]        r_calc;
    logic               dir_above;
    logic [5:0]         below_band, above_band, band_a;
    logic [7:0]         below_fine, above_fine, fine_a;
    logic [1:0]         point, slot;
    logic [2:0]         tries;
    logic signed [21:0] seg0, seg1;
    logic signed [21:0] drift_a, drift_b, drift_c;
    logic signed [21:0] gain_drift, step_drift;
    logic               alpha_ok, beta_ok;
    logic [13:0]        word;
    logic [23:0]        period_a, period_b, period_c;   // 2 T_ref + drift R, ps
    logic [15:0]        step_raw;
    logic               mul_start, mul_done;
    logic [23:0]        mul_a;
    logic [15:0]        mul_b;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [39:0]        mul_p;
    /* verilator lint_on UNUSEDSIGNAL */
    logic               negative;      // sign of the drift whose period is being formed
    logic [23:0]        period, period_gap;

    function automatic logic [23:0] sat24(input logic [31:0] q);
        return (q > 32'hFFFFFF) ? 24'hFFFFFF : q[23:0];
    endfunction

    multiplier u_mul (.clk, .rst_n, .start(mul_start), .a(mul_a), .b(mul_b), .done(mul_done),
                      .product(mul_p));

    assign r_calc     = mul_p[39:16];                       // (T_s - T_f) / 14 as 4681 / 2^16

    // the range's edge from the half period, rounded
    logic [10:0] wrap_next;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [26:0] edge_product;
    /* verilator lint_on UNUSEDSIGNAL */
    assign wrap_next    = (div_quot > 32'd2047) ? 11'd2047 : div_quot[10:0];
    assign edge_product = 27'(wrap_next) * EDGE_HALF + 27'd32768;

    // A rising-edge release leaves div at or ahead of ref at every N, so the points are put below
    // the lock point, where the phase drifts up across the TDC's range. Only at the top band are
    // they put above. At N = 24 the release lands inside a range of +/-1.28 ns, so A drifts no
    // faster than 64 LSB allow and counts from SHORT_A samples: the segment then fits above most
    // release phases. A failed segment is measured again with the release half a period later,
    // which suits A at the fast corner. C lies on either side of the lock point, as the band step
    // is more or less than 64 LSB, so steering follows the side of the saturated samples. A is
    // steered only from a rising-edge release, whose phase lies well inside one side.
    assign below_band = (fine_found >= 8'd64 || band_found == 6'd0) ? band_found
                                                                     : band_found - 6'd1;
    assign below_fine = (fine_found >= 8'd64) ? fine_found - 8'd64 :
                        (band_found == 6'd0) ? 8'd0 : fine_found;
    assign above_band = (fine_found <= 8'd191 || band_found == 6'd63) ? band_found
                                                                       : band_found + 6'd1;
    assign above_fine = (fine_found <= 8'd191) ? fine_found + 8'd64 :
                        (band_found == 6'd63) ? 8'd255 : fine_found;
    assign dir_above  = below_band == 6'd63;
    assign band_a     = dir_above ? above_band : below_band;
    assign fine_a     = dir_above ? above_fine : below_fine;
    assign gain_drift = dir_above ? drift_b - drift_a : drift_a - drift_b;
    assign step_drift = dir_above ? drift_c - drift_a : drift_a - drift_c;
    assign period     = negative ? 24'd20000 - 24'(mul_p >> 16) : 24'd20000 + 24'(mul_p >> 16);
    assign period_gap = (period_a > period_c) ? period_a - period_c : period_c - period_a;
    assign word       = mantissa_shift(div_quot);
    assign steer_point = point != 2'd0 || (tries != 3'd0 && !late);
    assign short_now   = (point == 2'd0) ? SHORT_A : SHORT;
    assign band       = steer_up   ? ((band_code == 6'd63) ? 6'd63 : band_code + 6'd1) :
                        steer_down ? ((band_code == 6'd0) ? 6'd0 : band_code - 6'd1) : band_code;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state       <= IDLE;
            r_step      <= 16'h0A00;
            tf_over_r   <= '0;
            wrap_codes  <= 11'd1000;
            edge_code   <= 10'd256;
            ring_done   <= 1'b0;
            ring_error  <= 1'b0;
            band_code   <= '0;
            fine        <= '0;
            alpha_m     <= '0;
            alpha_s     <= '0;
            beta_m      <= '0;
            beta_s      <= '0;
            band_step   <= '0;
            step_code   <= 8'd128;
            band_ratio  <= '0;
            lock_win    <= 6'd4;
            loss_win    <= 6'd20;
            done        <= 1'b0;
            error       <= 1'b0;
            div_start   <= 1'b0;
            div_num     <= '0;
            div_den     <= '0;
            meter_start <= 1'b0;
            t_slow      <= '0;
            t_fast      <= '0;
            point       <= '0;
            slot        <= '0;
            tries       <= '0;
            late        <= 1'b0;
            reading     <= 1'b0;
            read_done   <= 1'b0;
            read_have   <= 1'b0;
            phase_in    <= 1'b0;
            read_first  <= '0;
            read_last   <= '0;
            read_sum    <= '0;
            read_n      <= '0;
            read_timer  <= '0;
            seg0        <= '0;
            seg1        <= '0;
            drift_a   <= '0;
            drift_b  <= '0;
            drift_c  <= '0;
            alpha_ok    <= 1'b0;
            beta_ok     <= 1'b0;
            mul_start   <= 1'b0;
            mul_a       <= '0;
            mul_b       <= '0;
            period_a  <= '0;
            period_b <= '0;
            period_c <= '0;
            negative    <= 1'b0;
            step_raw    <= '0;
        end else begin
            div_start   <= 1'b0;
            mul_start   <= 1'b0;
            meter_start <= 1'b0;
            read_done   <= 1'b0;
            if (e_new) phase_in <= in_range;
            if (start_ring) begin
                ring_done  <= 1'b0;
                ring_error <= 1'b0;
                if (laps_s == 16'd0 || laps_f <= laps_s || periods == 10'd0) begin
                    state <= FAIL_RING;
                end else begin
                    div_num   <= PERIOD_Q8 * 32'(periods);
                    div_den   <= 24'(laps_s);
                    div_start <= 1'b1;
                    state     <= RING_SLOW;
                end
            end else if (start_loop) begin
                done        <= 1'b0;
                error       <= 1'b0;
                point       <= '0;
                slot        <= '0;
                tries       <= '0;
                late        <= 1'b0;
                band_code   <= band_found;
                fine        <= fine_found;
                state       <= LOOP_POINT;
            end else begin
                case (state)
                    // ---- T_s, T_f, T_f / R, R, half period, lock windows, edge ---
                    RING_SLOW:
                        if (div_done) begin
                            t_slow    <= sat24(div_quot);
                            div_num   <= PERIOD_Q8 * 32'(periods);
                            div_den   <= 24'(laps_f);
                            div_start <= 1'b1;
                            state     <= RING_FAST;
                        end

                    RING_FAST:
                        if (div_done) begin
                            t_fast    <= sat24(div_quot);
                            div_num   <= 32'd3584 * 32'(laps_s);
                            div_den   <= 24'(laps_f - laps_s);
                            div_start <= 1'b1;
                            state     <= RING_RATIO;
                        end

                    RING_RATIO:
                        if (div_done) begin
                            tf_over_r <= div_quot[15:0];
                            mul_a     <= t_slow - t_fast;
                            mul_b     <= 16'd4681;
                            mul_start <= 1'b1;
                            if (div_quot > 32'hFFFF || div_quot < 32'd256) state <= FAIL_RING;
                            else                                            state <= RING_STEP;
                        end

                    RING_STEP:
                        if (mul_done) begin
                            r_step    <= r_calc[15:0];
                            div_num   <= PERIOD_Q8;
                            div_den   <= r_calc;
                            div_start <= 1'b1;
                            if (r_calc > 24'hFFFF || r_calc < 24'd256) state <= FAIL_RING;
                            else                                       state <= RING_WRAP;
                        end

                    RING_WRAP:
                        if (div_done) begin
                            wrap_codes <= wrap_next;
                            edge_code  <= edge_product[25:16];
                            div_num    <= LOCK_Q8;
                            div_den    <= 24'(r_step);
                            div_start  <= 1'b1;
                            state      <= RING_LOCK;
                        end

                    RING_LOCK:
                        if (div_done) begin
                            lock_win  <= (div_quot > 32'd63) ? 6'd63 : div_quot[5:0];
                            div_num   <= LOSS_Q8;
                            div_start <= 1'b1;
                            state     <= RING_LOSS;
                        end

                    RING_LOSS:
                        if (div_done) begin
                            loss_win  <= (div_quot > 32'd63) ? 6'd63 : div_quot[5:0];
                            ring_done <= 1'b1;
                            state     <= IDLE;
                        end

                    // ---- drift at A, B and C -------------------------------
                    // A, then B 64 LSB nearer, at the lock point, in the same band, then C, the
                    // neighbour band at A's fine code, the band step less 64 LSB from the lock point.
                    LOOP_POINT: begin
                        band_code   <= band_a;
                        fine        <= fine_a;
                        reading     <= 1'b0;
                        meter_start <= 1'b1;
                        state       <= LOOP_WAIT;
                    end

                    LOOP_SET: begin
                        reading     <= 1'b0;
                        meter_start <= 1'b1;
                        state       <= LOOP_WAIT;
                    end

                    LOOP_WAIT:
                        if (meter_done || read_done) state <= LOOP_TAKE;

                    // A sample out of range, a wrap or the time limit ends the segment; a short
                    // one is measured again through the meter.
                    LOOP_READ: begin
                        read_timer <= read_timer + 5'd1;
                        if (e_new && in_range && (!read_have || !read_wrapped)) begin
                            read_have <= 1'b1;
                            read_last <= e;
                            if (!read_have) begin
                                read_first <= e;
                            end else begin
                                read_n   <= read_n + 4'd1;
                                read_sum <= 13'(e) - 13'(read_first);
                                if (read_n + 4'd1 == SEGMENT) begin
                                    read_done <= 1'b1;
                                    state     <= LOOP_WAIT;
                                end
                            end
                        end else if ((e_new && read_have) || read_timer == 5'(SEGMENT) + 5'd4) begin
                            if (read_n >= short_now) begin
                                read_done <= 1'b1;
                                state     <= LOOP_WAIT;
                            end else begin
                                reading <= 1'b0;
                                state   <= LOOP_SET;
                            end
                        end
                    end

                    // drift_q holds the segment's drift one edge after the meter is done
                    LOOP_TAKE: begin
                        if (seg_cycles < short_now) begin
                            if (!meter_seen || tries == TRIES - 3'd1) state <= FAIL_LOOP;
                            else begin
                                tries <= tries + 3'd1;
                                late  <= !late;
                                state <= LOOP_SET;
                            end
                        end else begin
                            tries <= '0;
                            slot  <= slot + 2'd1;
                            if (slot == 2'd0) seg0 <= drift_q;
                            if (slot == 2'd1) seg1 <= drift_q;
                            if (slot == 2'd2) begin
                                state <= LOOP_NEXT;
                            end else if (seg_cycles == SEGMENT && phase_in) begin
                                reading    <= 1'b1;
                                read_have  <= 1'b0;
                                read_n     <= '0;
                                read_sum   <= '0;
                                read_timer <= '0;
                                state      <= LOOP_READ;
                            end else begin
                                state <= LOOP_SET;
                            end
                        end
                    end

                    LOOP_NEXT: begin
                        slot  <= '0;
                        point <= point + 2'd1;
                        case (point)
                            2'd0: begin
                                drift_a <= median3(seg0, seg1, drift_q);
                                fine      <= dir_above ? fine_a - 8'd64 : fine_a + 8'd64;
                                state     <= LOOP_SET;
                            end
                            2'd1: begin
                                drift_b   <= median3(seg0, seg1, drift_q);
                                band_code <= dir_above ? band_a - 6'd1 : band_a + 6'd1;
                                fine      <= fine_a;
                                state     <= LOOP_SET;
                            end
                            default: begin
                                drift_c   <= median3(seg0, seg1, drift_q);
                                band_code <= band_found;
                                fine      <= fine_found;
                                state     <= LOOP_CHECK;
                            end
                        endcase
                    end

                    // ---- band step -----------------------------------------
                    // The drift is N/f - T_ref, not linear in f. Each point's period,
                    // 2 T_ref + D R in ps with D in R/2 codes, turns drift ratios back into
                    // frequency ratios: the band step is scaled by the period of the shared
                    // fine code over that of the neighbour band, and the slope is taken back
                    // from the points to the lock point by T_ref^2 / (period_a period_b).
                    LOOP_CHECK:
                        if (gain_drift < 22'sd256 || step_drift <= 22'sd0 ||
                            step_drift >= 22'sd131072) begin
                            state <= FAIL_LOOP;
                        end else begin
                            div_num   <= 32'(step_drift) << 14;
                            div_den   <= 24'(gain_drift);
                            div_start <= 1'b1;
                            state     <= LOOP_BAND;
                        end

                    LOOP_BAND:
                        if (div_done) begin
                            step_raw  <= (div_quot > 32'hFFFF) ? 16'hFFFF : div_quot[15:0];
                            negative  <= drift_a[21];
                            mul_a     <= 24'(drift_a[21] ? 22'(-drift_a) : 22'(drift_a));
                            mul_b     <= r_step;
                            mul_start <= 1'b1;
                            state     <= LOOP_PERIOD_A;
                        end

                    LOOP_PERIOD_A:
                        if (mul_done) begin
                            period_a <= period;
                            negative   <= drift_b[21];
                            mul_a      <= 24'(drift_b[21] ? 22'(-drift_b) : 22'(drift_b));
                            mul_start  <= 1'b1;
                            state      <= LOOP_PERIOD_B;
                        end

                    LOOP_PERIOD_B:
                        if (mul_done) begin
                            period_b <= period;
                            negative    <= drift_c[21];
                            mul_a       <= 24'(drift_c[21] ? 22'(-drift_c) : 22'(drift_c));
                            mul_start   <= 1'b1;
                            state       <= LOOP_PERIOD_C;
                        end

                    LOOP_PERIOD_C:
                        if (mul_done) begin
                            period_c <= period;
                            mul_a       <= period_b;
                            mul_b       <= step_raw;
                            mul_start   <= 1'b1;
                            state       <= LOOP_SCALE;
                        end

                    LOOP_SCALE:
                        if (mul_done) begin
                            div_num   <= (mul_p > 40'hFFFFFFFF) ? 32'hFFFFFFFF : mul_p[31:0];
                            div_den   <= period_c;
                            div_start <= 1'b1;
                            state     <= LOOP_CURVE;
                        end

                    LOOP_CURVE:
                        if (div_done) begin
                            band_step <= (div_quot > 32'hFFFF) ? 16'hFFFF : div_quot[15:0];
                            step_code <= fine_a;
                            mul_a     <= 24'(gain_drift);
                            mul_b     <= 16'd20000;
                            mul_start <= 1'b1;
                            state     <= LOOP_SLOPE_A;
                        end

                    // ---- slope at the lock point, alpha, beta --------------
                    LOOP_SLOPE_A:
                        if (mul_done) begin
                            div_num   <= mul_p[31:0];
                            div_den   <= period_a;
                            div_start <= 1'b1;
                            state     <= LOOP_SLOPE_MID;
                        end

                    LOOP_SLOPE_MID:
                        if (div_done) begin
                            mul_a     <= sat24(div_quot);
                            mul_start <= 1'b1;
                            state     <= LOOP_SLOPE_B;
                        end

                    LOOP_SLOPE_B:
                        if (mul_done) begin
                            div_num   <= (mul_p > 40'hFFFFFFFF) ? 32'hFFFFFFFF : mul_p[31:0];
                            div_den   <= period_b;
                            div_start <= 1'b1;
                            state     <= LOOP_SLOPE;
                        end

                    LOOP_SLOPE:
                        if (div_done) begin
                            div_num   <= KP_Q30;
                            div_den   <= sat24(div_quot);
                            div_start <= 1'b1;
                            if (div_quot < 32'd256) state <= FAIL_LOOP;
                            else                    state <= LOOP_ALPHA;
                        end

                    LOOP_ALPHA:
                        if (div_done) begin
                            {alpha_ok, alpha_s, alpha_m} <= word;
                            div_num   <= KI_Q30;
                            div_start <= 1'b1;
                            state     <= LOOP_BETA;
                        end

                    LOOP_BETA:
                        if (div_done) begin
                            {beta_ok, beta_s, beta_m} <= word;
                            div_num   <= 32'(period_gap) << 16;
                            div_den   <= period_c;
                            div_start <= 1'b1;
                            state     <= LOOP_RATIO;
                        end

                    // relative band step from the periods of A and C, for the tracking
                    LOOP_RATIO:
                        if (div_done) begin
                            band_ratio <= (div_quot > 32'hFFFF) ? 16'hFFFF : div_quot[15:0];
                            state      <= LOOP_WORDS;
                        end

                    LOOP_WORDS:
                        if (alpha_ok && beta_ok) begin
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            state <= FAIL_LOOP;
                        end

                    FAIL_RING: begin
                        ring_error <= 1'b1;
                        state      <= IDLE;
                    end

                    FAIL_LOOP: begin
                        band_code <= band_found;
                        fine      <= fine_found;
                        error     <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end
endmodule

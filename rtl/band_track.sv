// ============================================================================
// band_track.sv  band steps in lock against temperature drift
// ============================================================================
`timescale 1ns / 1ps
module band_track #(
    parameter logic [15:0] Y_LOW   = 16'h2000,   // 1/8 of the fine span, Q8.8
    parameter logic [15:0] Y_HIGH  = 16'hE000,   // 7/8
    parameter int          HOLDOFF = 520,        // over the step's correction below
    parameter int          SETTLED = 256         // cycles for the loop to settle after a step
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               init,         // take band_init
    input  logic [5:0]         band_init,
    input  logic               enable,
    input  logic [15:0]        y,            // filter output, Q8.8
    input  logic signed [10:0] e,
    input  logic               e_sgn,
    input  logic [7:0]         alpha_m,
    input  logic [4:0]         alpha_s,
    input  logic [7:0]         sign_step,
    input  logic [15:0]        band_step,    // fine LSB, Q8.8
    input  logic [7:0]         step_code,    // fine code band_step was measured at
    input  logic [15:0]        band_ratio,   // relative band step, Q0.16
    output logic [5:0]         band,
    output logic               load,
    output logic [15:0]        preset
);
    // The integrator is not visible outside dlf, so it is taken as y less the proportional and
    // sign terms; the rest is below 2/256 of a fine LSB.
    logic signed [23:0] prop_q8, sign_q8, integ_q8, moved;
    logic [4:0]         shift;
    logic               up, down, apply, apply_up;
    logic [9:0]         holdoff;
    logic [15:0]        step;                    // band step in use, Q8.8
    logic signed [23:0] integ_est, at_step, settled_1;
    logic signed [23:0] excess;
    logic [9:0]         since;
    logic               adapting, adapt_up;
    logic [15:0]        y_q, y_qq;
    logic signed [10:0] e_q;
    logic               e_sgn_q;
    logic [7:0]         alpha_m_q, sign_step_q;
    logic [4:0]         alpha_s_q;
    logic signed [23:0] prop_qq, sign_qq;
    logic signed [12:0] from_code;          // 1/16 LSB
    logic [11:0]        ratio;
    logic signed [25:0] slope_product;
    logic [11:0]        shrink;
    logic signed [23:0] along_q8, shrink_q8, step_down_q8, step_up_q8;

    // y, e and the sign are taken as a set one edge late, off the filter's long path, and the
    // proportional term is formed a further edge late with y delayed to match
    always_ff @(posedge clk) begin
        y_q         <= y;
        e_q         <= e;
        e_sgn_q     <= e_sgn;
        alpha_m_q   <= alpha_m;
        alpha_s_q   <= alpha_s;
        sign_step_q <= sign_step;
        y_qq        <= y_q;
        prop_qq     <= prop_q8;
        sign_qq     <= sign_q8;
    end

    // ---- step at the code it is taken from ---------------------------------
    // A band step in fine LSB scales with the frequency at the code, so it grows by the
    // relative band step for every LSB away from the code it was measured at. Going up, the
    // new band's LSB are larger by the same ratio. Both terms are formed from the last cycle's y
    // at 1/16 LSB.
    assign ratio          = (band_ratio > 16'd4095) ? 12'd4095 : band_ratio[11:0];
    assign from_code      = $signed({1'b0, y_qq[15:4]}) - $signed({1'b0, step_code, 4'd0});
    assign slope_product  = from_code * $signed({1'b0, ratio});
    assign shrink         = 12'((24'(step[15:4]) * 24'(ratio)) >> 12);

    always_ff @(posedge clk) begin
        along_q8  <= 24'(slope_product >>> 12);
        shrink_q8 <= $signed({12'd0, shrink});
    end

    assign step_down_q8 = $signed({8'd0, step}) + along_q8;
    assign step_up_q8   = step_down_q8 - shrink_q8;

    always_comb begin
        shift    = (alpha_s_q > 5'd16) ? 5'd16 : alpha_s_q;
        prop_q8  = (24'(e_q) * $signed({16'd0, alpha_m_q})) <<< 8;
        prop_q8  = prop_q8 >>> shift;
        sign_q8  = e_sgn_q ? $signed({16'd0, sign_step_q}) : -$signed({16'd0, sign_step_q});
        integ_q8 = $signed({8'd0, y_qq}) - prop_qq - sign_qq;
        up       = y_qq > Y_HIGH && band != 6'd63;
        down     = y_qq < Y_LOW && band != 6'd0;
        moved    = up ? integ_q8 - step_up_q8 : integ_q8 + step_down_q8;

        // integrator against the preset one settling time after the step, less the drift over
        // the next settling time: what the step missed by
        excess   = 24'(2) * settled_1 - at_step - integ_est;
        if (excess > 24'sh000100)       excess = 24'sh000100;
        else if (excess < -24'sh000100) excess = -24'sh000100;
    end

    // ---- step correction ----------------------------------------------------
    // The band step is measured once, at the lock band, and a band's step differs from its
    // neighbour's by about 1%. Each step's miss is read from the settled integrator and the
    // next step is corrected by it, at most 1 LSB at a time, so that a drift that turns during
    // the reading costs no more than that.
    always_ff @(posedge clk) begin
        integ_est <= integ_q8;
        if (!rst_n || init) begin
            step      <= band_step;
            adapting  <= 1'b0;
            adapt_up  <= 1'b0;
            since     <= '0;
            at_step   <= '0;
            settled_1 <= '0;
        end else if (load) begin
            adapting <= 1'b1;
            adapt_up <= apply_up;
            since    <= '0;
            at_step  <= $signed({8'd0, preset});
        end else if (adapting) begin
            since <= since + 10'd1;
            if (since == 10'(SETTLED)) settled_1 <= integ_est;
            if (since == 10'(2 * SETTLED)) begin
                adapting <= 1'b0;
                step     <= adapt_up ? step - excess[15:0] : step + excess[15:0];
            end
        end
    end

    // load goes to dlf at the next edge and the dithered code follows one edge later, so the
    // band moves together with that code
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            band     <= 6'd32;
            load     <= 1'b0;
            preset   <= 16'h8000;
            apply    <= 1'b0;
            apply_up <= 1'b0;
            holdoff  <= '0;
        end else begin
            load  <= 1'b0;
            apply <= load;
            if (init) begin
                band    <= band_init;
                holdoff <= 10'(HOLDOFF);
            end else begin
                if (apply) band <= apply_up ? band + 6'd1 : band - 6'd1;
                if (holdoff != 10'd0) begin
                    holdoff <= holdoff - 10'd1;
                end else if (enable && (up || down)) begin
                    load     <= 1'b1;
                    apply_up <= up;
                    preset   <= (moved < 24'sh000100) ? 16'h0100 :
                                (moved > 24'sh00FDFF) ? 16'hFDFF : moved[15:0];
                    holdoff  <= 10'(HOLDOFF);
                end
            end
        end
    end
endmodule

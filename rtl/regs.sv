// ============================================================================
// regs.sv  register block on the reference clock
// ============================================================================
`timescale 1ns / 1ps
module regs #(
    parameter logic [15:0] ID = 16'h4D01
) (
    input  logic               clk,
    input  logic               rst_n,

    // ---- bus ---------------------------------------------------------------
    input  logic [3:0]         reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]        reg_wdata,     // bits 15:14 and 7 are unused
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               reg_we,
    output logic [15:0]        reg_rdata,

    // ---- control -----------------------------------------------------------
    output logic               start,
    output logic               manual,
    output logic [1:0]         nsel,
    output logic               nsel_changed,
    output logic               narrow_en,
    output logic               relock,
    output logic               track,
    output logic [5:0]         lock_win,
    output logic [5:0]         loss_win,

    // ---- status ------------------------------------------------------------
    input  logic [3:0]         state,
    input  logic               locked,
    input  logic               loss_event,
    input  logic               timeout_event,
    input  logic               error,
    input  logic [2:0]         error_code,
    input  logic               narrow_active,
    input  logic [5:0]         band_now,
    input  logic [5:0]         band_found,
    input  logic [7:0]         fine_now,
    input  logic [7:0]         fine_found,
    input  logic [15:0]        r_step,
    input  logic [7:0]         alpha_m,
    input  logic [4:0]         alpha_s,
    input  logic [7:0]         beta_m,
    input  logic [4:0]         beta_s,
    input  logic [5:0]         tc,
    input  logic [5:0]         tc_chop0,
    input  logic               ta_clamp,
    input  logic               trim_done,
    input  logic signed [10:0] e,
    input  logic [15:0]        tf_over_r,
    input  logic [15:0]        band_step,
    input  logic               windows_load,
    input  logic [5:0]         lock_win_cal,
    input  logic [5:0]         loss_win_cal
);
    // ---- addresses ---------------------------------------------------------
    localparam logic [3:0] A_ID        = 4'h0;
    localparam logic [3:0] A_CTRL      = 4'h1;
    localparam logic [3:0] A_STATUS    = 4'h2;
    localparam logic [3:0] A_BAND      = 4'h3;
    localparam logic [3:0] A_FINE      = 4'h4;
    localparam logic [3:0] A_TDC_STEP  = 4'h5;
    localparam logic [3:0] A_GAIN      = 4'h6;
    localparam logic [3:0] A_TA_CAL    = 4'h7;
    localparam logic [3:0] A_LOCK_CFG  = 4'h8;
    localparam logic [3:0] A_PHASE     = 4'h9;
    localparam logic [3:0] A_GAIN_BETA = 4'hA;
    localparam logic [3:0] A_TF_R      = 4'hB;
    localparam logic [3:0] A_BAND_STEP = 4'hC;

    localparam logic [1:0] N_RESERVED  = 2'd3;

    logic loss_seen, refused_seen, timeout_seen;
    logic write_ctrl, write_status;

    assign write_ctrl   = reg_we && reg_addr == A_CTRL;
    assign write_status = reg_we && reg_addr == A_STATUS;

    // ---- CTRL --------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            start        <= 1'b0;
            manual       <= 1'b0;
            nsel         <= 2'd2;
            nsel_changed <= 1'b0;
            narrow_en    <= 1'b1;
            relock       <= 1'b1;
            track        <= 1'b1;
        end else begin
            start        <= 1'b0;
            nsel_changed <= 1'b0;
            if (write_ctrl) begin
                start     <= reg_wdata[0] && !reg_wdata[1];
                manual    <= reg_wdata[1];
                narrow_en <= reg_wdata[4];
                relock    <= reg_wdata[5];
                track     <= reg_wdata[6];
                if (reg_wdata[3:2] != N_RESERVED) begin
                    nsel         <= reg_wdata[3:2];
                    nsel_changed <= reg_wdata[3:2] != nsel;
                end
            end
        end
    end

    // ---- sticky flags, written 1 to clear ----------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            loss_seen    <= 1'b0;
            refused_seen <= 1'b0;
            timeout_seen <= 1'b0;
        end else begin
            if (loss_event) loss_seen <= 1'b1;
            else if (write_status && reg_wdata[5]) loss_seen <= 1'b0;
            if (write_ctrl && reg_wdata[3:2] == N_RESERVED) refused_seen <= 1'b1;
            else if (write_status && reg_wdata[6]) refused_seen <= 1'b0;
            if (timeout_event) timeout_seen <= 1'b1;
            else if (write_status && reg_wdata[13]) timeout_seen <= 1'b0;
        end
    end

    // ---- LOCK_CFG ----------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            lock_win <= 6'd4;
            loss_win <= 6'd20;
        end else if (windows_load) begin
            lock_win <= lock_win_cal;
            loss_win <= loss_win_cal;
        end else if (reg_we && reg_addr == A_LOCK_CFG) begin
            lock_win <= reg_wdata[5:0];
            loss_win <= reg_wdata[13:8];
        end
    end

    // ---- read, combinational -----------------------------------------------
    always_comb begin
        case (reg_addr)
            A_ID:        reg_rdata = ID;
            A_CTRL:      reg_rdata = {9'd0, track, relock, narrow_en, nsel, manual, 1'b0};
            A_STATUS:    reg_rdata = {2'd0, timeout_seen, narrow_active, ta_clamp, error_code, error,
                                      refused_seen, loss_seen, locked, state};
            A_BAND:      reg_rdata = {2'd0, band_found, 2'd0, band_now};
            A_FINE:      reg_rdata = {fine_found, fine_now};
            A_TDC_STEP:  reg_rdata = r_step;
            A_GAIN:      reg_rdata = {3'd0, alpha_s, alpha_m};
            A_TA_CAL:    reg_rdata = {trim_done, ta_clamp, tc_chop0, 2'd0, tc};
            A_LOCK_CFG:  reg_rdata = {2'd0, loss_win, 2'd0, lock_win};
            A_PHASE:     reg_rdata = 16'(e);
            A_GAIN_BETA: reg_rdata = {3'd0, beta_s, beta_m};
            A_TF_R:      reg_rdata = tf_over_r;
            A_BAND_STEP: reg_rdata = band_step;
            default:     reg_rdata = 16'd0;
        endcase
    end
endmodule

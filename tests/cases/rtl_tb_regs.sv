// ============================================================================
// rtl_tb_regs.sv  regs testbench
// ============================================================================
`timescale 1ns / 1ps
// One stimulus line a cycle: rst_n addr wdata we loss_event windows_load (decimal). The status
// inputs hold fixed values. Prints "Q rdata start manual nsel nsel_changed narrow_en relock
// track lock_win loss_win" 1 ns after each rising edge, rdata for that line's address.
module rtl_tb_regs;
    logic clk = 1'b0, rst_n, reg_we, loss_event, windows_load;
    logic [3:0] reg_addr;
    logic [15:0] reg_wdata, reg_rdata;
    logic start, manual, nsel_changed, narrow_en, relock, track;
    logic [1:0] nsel;
    logic [5:0] lock_win, loss_win;
    integer fd, n, r, a, w, we, le, wl;
    string path;

    regs dut (
        .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .start, .manual, .nsel,
        .nsel_changed, .narrow_en, .relock, .track, .lock_win, .loss_win,
        .state(4'd7), .locked(1'b1), .loss_event, .timeout_event(1'b0), .error(1'b0),
        .error_code(3'd0), .narrow_active(1'b1), .band_now(6'd33), .band_found(6'd32),
        .fine_now(8'd130), .fine_found(8'd128), .r_step(16'h0BE7), .alpha_m(8'd187),
        .alpha_s(5'd9), .beta_m(8'd163), .beta_s(5'd15), .tc(6'd38), .tc_chop0(6'd40),
        .ta_clamp(1'b0), .trim_done(1'b1), .e(-11'sd5), .tf_over_r(16'd14336),
        .band_step(16'd16630), .windows_load, .lock_win_cal(6'd3), .loss_win_cal(6'd16)
    );

    initial begin
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "no +stim");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %d %d %d %d\n", r, a, w, we, le, wl);
            if (n != 6) begin
                if (n > 0) $fatal(1, "short stimulus line (%0d fields)", n);
                break;
            end
            {rst_n, reg_we, loss_event, windows_load} = {r[0], we[0], le[0], wl[0]};
            reg_addr = 4'(a);
            reg_wdata = 16'(w);
            #2 clk = 1'b1;
            #1 $display("Q %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", reg_rdata, start, manual, nsel,
                        nsel_changed, narrow_en, relock, track, lock_win, loss_win);
            #4 clk = 1'b0;
            #3;
        end
        $display("END");
        $finish;
    end
endmodule

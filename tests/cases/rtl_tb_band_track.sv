// ============================================================================
// rtl_tb_band_track.sv  band_track with dlf and dsm2 on a phase-error ramp
// ============================================================================
`timescale 1ns / 1ps
// The filter runs at alpha 128 2^-10 and beta 1 2^-8 from a preset of +preset (Q8.8) with a
// constant phase error +e, so its integrator ramps by e/256 fine LSB a cycle. The band step is
// +step (Q8.8). After +cycles cycles e flips sign for as many cycles.
// Prints "B band fine y load" 1 ns after each rising edge.
module rtl_tb_band_track;
    logic clk = 1'b0, rst_n = 1'b0, init = 1'b0, enable = 1'b0, e_new = 1'b0;
    logic signed [10:0] e = '0;
    logic [15:0] y, preset, track_preset, step_q8, dlf_preset;
    logic [7:0] fine;
    logic [5:0] band;
    logic load;
    integer ev, pv, sv, cycles;

    assign dlf_preset = load ? track_preset : preset;

    dlf u_dlf (
        .clk, .rst_n, .e, .e_sgn(e >= 0), .e_new, .alpha_m(8'd128), .alpha_s(5'd10),
        .beta_m(8'd1), .beta_s(5'd8), .sign_step(8'd0), .preset(dlf_preset), .load, .freeze(1'b0),
        .y
    );
    dsm2 u_dsm (.clk, .rst_n, .y, .fine);
    band_track dut (
        .clk, .rst_n, .init, .band_init(6'd30), .enable, .y, .e, .e_sgn(e >= 0),
        .alpha_m(8'd128), .alpha_s(5'd10), .sign_step(8'd0), .band_step(step_q8),
        .step_code(8'd128), .band_ratio(16'd0), .band,
        .load, .preset(track_preset)
    );

    always #5 clk = !clk;
    always @(posedge clk) #1 $display("B %0d %0d %0d %0d", band, fine, y, load);

    initial begin
        if (!$value$plusargs("e=%d", ev)) $fatal(1, "no +e");
        if (!$value$plusargs("preset=%d", pv)) $fatal(1, "no +preset");
        if (!$value$plusargs("step=%d", sv)) $fatal(1, "no +step");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
        preset  = 16'(pv);
        step_q8 = 16'(sv);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        init  = 1'b1;
        @(negedge clk) init = 1'b0;
        enable = 1'b1;
        e_new  = 1'b1;
        e      = 11'(ev);
        repeat (cycles) @(negedge clk);
        e = -11'(ev);
        repeat (cycles) @(negedge clk);
        $display("END");
        $finish;
    end
endmodule

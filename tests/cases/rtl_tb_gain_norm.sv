// ============================================================================
// rtl_tb_gain_norm.sv  gain_norm on given lap sums and a linear DCO
// ============================================================================
`timescale 1ns / 1ps
// The ring step runs on +ls, +lf and +periods. The loop step runs on the DCO
// f = F0 + band BSTEP + fine KF (N = 32) around +band and +fine, with the phase error quantised
// in R/2 of the plant (+r, ps), two edges from code to phase and three from phase to e. While
// restart is high the TDC reads max, and its release puts the phase at +release (s), 5 ns
// later for a release at the falling edge. The TDC reads max beyond +tmax (s).
// +drop=k leaves out every k-th sample; +stuck makes every sample saturate.
// Prints "R r_step tf_over_r wrap_codes ring_error edge_code" and
// "G alpha_m alpha_s beta_m beta_s band_step lock_win loss_win error cycles".
module rtl_tb_gain_norm;
    logic clk = 1'b0, rst_n = 1'b0, start_ring = 1'b0, start_loop = 1'b0;
    logic signed [10:0] e = '0;
    logic e_new = 1'b0;
    logic [15:0] laps_s, laps_f, r_step, tf_over_r, band_step;
    logic [9:0] periods;
    logic [10:0] wrap_codes;
    logic [9:0] edge_code;
    logic ring_done, ring_error, done, error, restart;
    logic [5:0] band_found, band, lock_win, loss_win;
    logic [7:0] fine_found, fine, alpha_m, beta_m;
    logic [4:0] alpha_s, beta_s;
    real f0, bstep, kf, r_ps, p_release, p, f, t_max;
    integer cycles = 0, drop = 0, stuck = 0, count = 0, v;
    logic [5:0] band_1, band_2;
    logic [7:0] fine_1, fine_2;
    logic held = 1'b0, late_release = 1'b0;
    logic signed [10:0] e_1, e_2;
    logic new_1, new_2;

    gain_norm dut (
        .clk, .rst_n, .start_ring, .laps_s, .laps_f, .periods, .r_step, .tf_over_r, .wrap_codes,
        .edge_code, .ring_done, .ring_error, .start_loop, .band_found, .fine_found, .e, .e_new, .band,
        .fine, .restart, .alpha_m, .alpha_s, .beta_m, .beta_s, .band_step, .lock_win, .loss_win, .done,
        .error
    );

    function automatic logic signed [10:0] tdc(input real t);
        real c;
        if (stuck != 0 || t > t_max) return 11'sd1023;
        if (t < -t_max)              return -11'sd1023;
        c = t / (r_ps * 0.5e-12);
        if (c > 1023.0)  return 11'sd1023;
        if (c < -1023.0) return -11'sd1023;
        return 11'($rtoi(c < 0 ? c - 0.5 : c + 0.5));
    endfunction

    always #5 clk = !clk;
    always @(negedge restart) late_release = !clk;

    always @(posedge clk) begin
        {band_2, band_1} <= {band_1, band};
        {fine_2, fine_1} <= {fine_1, fine};
        f = f0 + band_2 * bstep + fine_2 * kf;
        if (restart)   p = 100.0e-9;
        else if (held) p = p_release + (late_release ? 5.0e-9 : 0.0);
        else           p = p + 32.0 / f - 10.0e-9;
        held = restart;
        while (p > 5.0e-9 && !held)   p = p - 10.0e-9;
        while (p <= -5.0e-9 && !held) p = p + 10.0e-9;
        count = count + 1;
        e_1   <= tdc(p);
        new_1 <= rst_n && !(drop != 0 && count % drop == 0);
        e_2   <= e_1;
        new_2 <= new_1;
        e     <= e_2;
        e_new <= new_2;
    end

    initial begin
        if (!$value$plusargs("ls=%d", v)) $fatal(1, "no +ls");
        laps_s = 16'(v);
        if (!$value$plusargs("lf=%d", v)) $fatal(1, "no +lf");
        laps_f = 16'(v);
        if (!$value$plusargs("periods=%d", v)) $fatal(1, "no +periods");
        periods = 10'(v);
        if (!$value$plusargs("band=%d", v)) v = 0;
        band_found = 6'(v);
        if (!$value$plusargs("fine=%d", v)) v = 128;
        fine_found = 8'(v);
        if (!$value$plusargs("f0=%f", f0)) f0 = 2.0e9;
        if (!$value$plusargs("bstep=%f", bstep)) bstep = 40.0e6;
        if (!$value$plusargs("kf=%f", kf)) kf = 0.6e6;
        if (!$value$plusargs("r=%f", r_ps)) r_ps = 10.0;
        if (!$value$plusargs("p0=%f", p)) p = 0.0;
        if (!$value$plusargs("drop=%d", drop)) drop = 0;
        if (!$value$plusargs("stuck=%d", stuck)) stuck = 0;
        if (!$value$plusargs("tmax=%f", t_max)) t_max = 4.0e-9;
        if (!$value$plusargs("release=%f", p_release)) p_release = -2.5e-9;
        {band_1, band_2, fine_1, fine_2, e_1, e_2, new_1, new_2} = '0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // ring step
        @(negedge clk) start_ring = 1'b1;
        @(negedge clk) start_ring = 1'b0;
        while (!ring_done && !ring_error && cycles < 1000) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        $display("R %0d %0d %0d %0d %0d", r_step, tf_over_r, wrap_codes, ring_error, edge_code);

        // loop step
        if (!ring_error) begin
            cycles = 0;
            @(negedge clk) start_loop = 1'b1;
            @(negedge clk) start_loop = 1'b0;
            while (!done && !error && cycles < 3000) begin
                @(negedge clk);
                cycles = cycles + 1;
            end
            $display("G %0d %0d %0d %0d %0d %0d %0d %0d %0d", alpha_m, alpha_s, beta_m, beta_s,
                     band_step, lock_win, loss_win, error, cycles);
        end
        $display("END");
        $finish;
    end
endmodule

// ============================================================================
// rtl_tb_band_search.sv  band_search on a made-up linear tuning table
// ============================================================================
`timescale 1ns / 1ps
// DCO: f = F0 (1 + BSTEP)^band + fine KF, N = 32, ref 100 MHz. The codes reach the phase two
// edges late and the phase error three edges after that, as through the capture, the read
// register and tdc_calc.
// While restart is high the TDC reads max, and its release puts the phase at +release (s),
// 5 ns later for a release at the falling edge. The TDC reads max beyond +tmax (s).
// +silent=1 sends no sample at all. Prints "S band fine error cycles" when the search ends.
module rtl_tb_band_search;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic signed [10:0] e = '0;
    logic e_new = 1'b0;
    logic [5:0] band, band_drive;
    logic [7:0] fine;
    logic done, error, restart;
    real f0, bstep, kf, r_ps, p_release, target, p, f, t_max;
    integer n_div = 32, cycles = 0, wrap, silent = 0;
    logic [5:0] band_1, band_2;
    logic [7:0] fine_1, fine_2;
    logic held = 1'b0, late_release = 1'b0;
    logic signed [10:0] e_1, e_2;

    band_search dut (.clk, .rst_n, .start, .nsel(2'd2), .wrap_codes(11'(wrap)), .e, .e_new, .band,
                     .band_drive, .fine, .restart, .done, .error);

    function automatic logic signed [10:0] tdc(input real t);
        real c;
        if (t > t_max)  return 11'sd1023;
        if (t < -t_max) return -11'sd1023;
        c = t / (r_ps * 0.5e-12);
        if (c > 1023.0)  return 11'sd1023;
        if (c < -1023.0) return -11'sd1023;
        return 11'($rtoi(c < 0 ? c - 0.5 : c + 0.5));
    endfunction

    always #5 clk = !clk;
    always @(negedge restart) late_release = !clk;

    always @(posedge clk) begin
        {band_2, band_1} <= {band_1, band_drive};
        {fine_2, fine_1} <= {fine_1, fine};
        f = f0 * (1.0 + bstep) ** band_2 + fine_2 * kf;
        if (restart)   p = 100.0e-9;
        else if (held) p = p_release + (late_release ? 5.0e-9 : 0.0);
        else           p = p + n_div / f - 10.0e-9;
        held = restart;
        while (p > 5.0e-9 && !held)   p = p - 10.0e-9;
        while (p <= -5.0e-9 && !held) p = p + 10.0e-9;
        e_1   <= tdc(p);
        e_2   <= e_1;
        e     <= e_2;
        e_new <= rst_n && silent == 0;
    end

    initial begin
        if (!$value$plusargs("f0=%f", f0)) $fatal(1, "no +f0");
        if (!$value$plusargs("bstep=%f", bstep)) $fatal(1, "no +bstep");
        if (!$value$plusargs("kf=%f", kf)) $fatal(1, "no +kf");
        if (!$value$plusargs("r=%f", r_ps)) $fatal(1, "no +r");
        if (!$value$plusargs("p0=%f", p)) p = 0.0;
        if (!$value$plusargs("silent=%d", silent)) silent = 0;
        if (!$value$plusargs("tmax=%f", t_max)) t_max = 4.0e-9;
        if (!$value$plusargs("release=%f", p_release)) p_release = -2.5e-9;
        wrap  = $rtoi(10000.0 / r_ps);
        {band_1, band_2, fine_1, fine_2, e_1, e_2} = '0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!done && !error && cycles < 2000) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        $display("S %0d %0d %0d %0d", band, fine, error, cycles);
        $display("END");
        $finish;
    end
endmodule

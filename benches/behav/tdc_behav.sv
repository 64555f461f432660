`timescale 1ps/1fs
// tdc_behav: behavioural stand-in for the level spice/tdc.sp, used only by the loop's benches
// while the transistor TDC is not in the deck. It produces the contract's held outputs from the
// measured edge times of ref and div:
//   lead starts the slow ring (stage delay TS), lag starts the fast ring (TF < TS), R = TS - TF;
//   N_C = slow-ring lap (1-based) in which lag arrives; the catch-up is the first slow stage-edge
//   k >= 1 with t_in <= k R + 14 TF (N_C - 1); N_F = ceil(k / 14), j = k - 14 (N_F - 1), TH = 14 - j;
//   so that t_in = (14 N_F - TH) R + T_f (N_C - 1), rounded up to the next step.
// Narrow mode (ta_en) doubles t_in (an ideal 2x time amplifier). An input above TMAX, or a lag edge
// that does not come within TMAX, gives maxf. Results appear TCONV after the lead edge (tdc_en),
// held until the next conversion, with a valid toggle; counts are Gray, both samples (a, b) equal.
// cal: the rings run for as long as cal is high; cs, cf are the lap counts when it falls.
// ta_up: the replica is not modelled; it reads 0 (gain not low).
module tdc_behav #(
  parameter real TS = 50.0,      // slow stage delay, ps
  parameter real TF = 40.0,      // fast stage delay, ps
  parameter real TMAX = 1300.0,  // saturation, ps
  parameter real TCONV = 4000.0, // lead edge to tdc_en, ps
  parameter int VERBOSE = 0       // 1: print each conversion
) (
  input ref_i, div_i, rst_n, cal, ta_en,
  output reg [4:0] nca, ncb, nfa, nfb,
  output reg [13:0] th,
  output reg sgn, maxf, valid,
  output reg [11:0] cs, cf,
  output ta_up
);
  localparam real R = TS - TF;
  assign ta_up = 1'b0;

  reg busy = 1'b0, have_r = 1'b0, have_d = 1'b0;
  real tr, td, tcal;
  event start;

  initial begin
    nca = 0; ncb = 0; nfa = 0; nfb = 0; th = 0; sgn = 0; maxf = 0; valid = 0; cs = 0; cf = 0;
  end

  always @(posedge ref_i) if (rst_n && !cal) begin
    if (!busy) begin busy = 1; have_r = 1; have_d = 0; tr = $realtime; -> start; end
    else if (!have_r) begin have_r = 1; tr = $realtime; end
  end
  always @(posedge div_i) if (rst_n && !cal) begin
    if (!busy) begin busy = 1; have_d = 1; have_r = 0; td = $realtime; -> start; end
    else if (!have_d) begin have_d = 1; td = $realtime; end
  end

  function automatic [4:0] gray(input integer n);
    gray = n[4:0] ^ (n[4:0] >> 1);
  endfunction

  task automatic convert;
    real t_in;
    integer n_c, k, n_f, j;
    begin
      if (have_r && have_d) begin
        sgn = (td >= tr);                 // ref first: div lags ref
        t_in = (td >= tr) ? td - tr : tr - td;
        if (ta_en) t_in = 2.0 * t_in;
        maxf = (t_in > TMAX);
      end else begin
        sgn = have_r;
        t_in = TMAX;
        maxf = 1'b1;
      end
      n_c = $rtoi(t_in / (14.0 * TS)) + 1;
      k = $rtoi($ceil((t_in - 14.0 * TF * (n_c - 1)) / R));
      if (k < 1) k = 1;
      n_f = (k + 13) / 14;
      j = k - 14 * (n_f - 1);
      nca = gray(n_c); ncb = gray(n_c); nfa = gray(n_f); nfb = gray(n_f);
      th = (14'h1 << (14 - j)) - 14'h1;   // TH = 14 - j ones
      valid = ~valid;
      if (VERBOSE != 0)
        $display("tdc_behav: ref %0.2f div %0.2f ps, sgn %b maxf %b N_C %0d k %0d TH %0d",
                 have_r ? tr : -1.0, have_d ? td : -1.0, sgn, maxf, n_c, k, 14 - j);
    end
  endtask

  always @(start) begin
    #(TCONV);
    convert;
    busy = 0;
  end

  always @(posedge cal) tcal = $realtime;
  always @(negedge cal) begin
    cs = $rtoi(($realtime - tcal) / (14.0 * TS));
    cf = $rtoi(($realtime - tcal) / (14.0 * TF));
  end
endmodule

// ============================================================================
// dlf.sv  PI loop filter with sign path
// ============================================================================
`timescale 1ns / 1ps
// y = alpha e + beta sum(e) + sign_step sgn(e), alpha = alpha_m 2^-alpha_s, beta = beta_m 2^-beta_s.
// The sign path moves the DCO on the TDC's sign alone, against the dead zone of its first step
// ("Design of All-Digital PLL using Time-to-Digital Converter with 2x Time Amplifier and Vernier
// Ring", section 3.2). Shifts above 16 read as 16.
module dlf #(
    parameter logic [15:0] Y_MIN = 16'h0100,   // dsm2 may subtract one
    parameter logic [15:0] Y_MAX = 16'hFDFF    // dsm2 may add two
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [10:0] e,          // phase error, units of R/2
    input  logic               e_sgn,      // sign of the sample
    input  logic               e_new,      // e holds a new sample
    input  logic [7:0]         alpha_m,
    input  logic [4:0]         alpha_s,
    input  logic [7:0]         beta_m,
    input  logic [4:0]         beta_s,
    input  logic [7:0]         sign_step,  // 1/256 fine LSB
    input  logic [15:0]        preset,     // integrator preset, Q8.8
    input  logic               load,       // load the integrator from preset
    input  logic               freeze,     // hold the integrator
    output logic [15:0]        y           // fine control word, Q8.8
);
    localparam int FRAC = 16;
    localparam int W    = 40;              // e (11 b) x coefficient (25 b) + integrator, signed
    localparam logic signed [W-1:0] LO = W'(Y_MIN) <<< (FRAC - 8);
    localparam logic signed [W-1:0] HI = (W'(Y_MAX) <<< (FRAC - 8)) + W'((1 << (FRAC - 8)) - 1);

    function automatic logic [23:0] coef(input logic [7:0] m, input logic [4:0] s);
        logic [4:0] sh;
        sh = (s > 5'(FRAC)) ? 5'(FRAC) : s;
        return {16'd0, m} << (5'(FRAC) - sh);
    endfunction

    // one 3:2 compressor on words: {carry << 1, sum}
    function automatic logic [2*W-1:0] fa(input logic [W-1:0] a, input logic [W-1:0] b,
                                          input logic [W-1:0] d);
        return {((a & b) | (a & d) | (b & d)) << 1, a ^ b ^ d};
    endfunction

    // x c + a0 + a1 as carry-save words {carry, sum}, two bits of x a row from the registered
    // multiples c and 3c. A multiplier followed by adders rippled through every row and missed
    // the 10 ns clock.
    function automatic logic [2*W-1:0] mac(input logic signed [10:0] x, input logic [24:0] c1,
                                           input logic [26:0] c3, input logic [W-1:0] a0,
                                           input logic [W-1:0] a1);
        logic [W-1:0] p [5];
        logic [W-1:0] n, q0, q1, q2, q3, r0, r1, r2, r3, t0, t1;
        for (int k = 0; k < 5; k++) begin
            case (x[2*k +: 2])
                2'd1:    p[k] = W'(c1) << (2 * k);
                2'd2:    p[k] = W'(c1) << (2 * k + 1);
                2'd3:    p[k] = W'(c3) << (2 * k);
                default: p[k] = '0;
            endcase
        end
        n = x[10] ? ~(W'(c1) << 10) : '0;   // -c 2^10 = ~(c 2^10) + 1
        p[1][0] = x[10];                    // ... the + 1
        {q1, q0} = fa(p[0], p[1], p[2]);
        {q3, q2} = fa(p[3], p[4], n);
        {r1, r0} = fa(q0, q1, q2);
        {r3, r2} = fa(q3, a0, a1);
        {t1, t0} = fa(r0, r1, r2);
        return fa(t0, t1, r3);
    endfunction

    // carry-save word below k, decided beside the final add rather than after it
    function automatic logic below(input logic [2*W-1:0] v, input logic [W-1:0] k);
        logic [W-1:0] s, d, r;
        {d, s} = fa(v[W-1:0], v[2*W-1:W], ~k);
        r = s + d + W'(1);
        return r[W-1];
    endfunction

    logic [23:0]         ca, cb;      // alpha 2^16, beta 2^16
    logic [24:0]         cab;         // their sum
    logic [25:0]         ca3, cb3;    // three times each
    logic [26:0]         cab3;
    logic [23:0]         integ;       // beta sum(e), Q8.16, always inside [LO, HI]
    logic [W-1:0]        s_step, s_term;
    logic [2*W-1:0]      y_cs, i_cs;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [W-1:0]        y_sum, i_sum;  // only the Q8.8 and Q8.16 bits are used
    /* verilator lint_on UNUSEDSIGNAL */
    logic [24:0]         c;
    logic [26:0]         c3;
    logic                step, hold, y_lo, y_hi, i_lo, i_hi;
    logic                have;        // a sample has arrived since reset: the sign path is live

    always_ff @(posedge clk) begin
        ca   <= coef(alpha_m, alpha_s);
        cb   <= coef(beta_m, beta_s);
        cab  <= {1'b0, coef(alpha_m, alpha_s)} + {1'b0, coef(beta_m, beta_s)};
        ca3  <= 26'(coef(alpha_m, alpha_s)) * 26'd3;
        cb3  <= 26'(coef(beta_m, beta_s)) * 26'd3;
        cab3 <= (27'(coef(alpha_m, alpha_s)) + 27'(coef(beta_m, beta_s))) * 27'd3;
    end

    // ---- sum and clamp -----------------------------------------------------
    assign step   = e_new && !freeze;
    assign c      = step ? cab : {1'b0, ca};
    assign c3     = step ? cab3 : {1'b0, ca3};
    assign s_step = W'(sign_step) << (FRAC - 8);
    assign s_term = (!have && !e_new) ? '0 : e_sgn ? s_step : -s_step;

    assign y_cs  = mac(e, c, c3, W'(integ), s_term);
    assign i_cs  = mac(e, {1'b0, cb}, {1'b0, cb3}, W'(integ), '0);
    assign y_sum = y_cs[W-1:0] + y_cs[2*W-1:W];
    assign i_sum = i_cs[W-1:0] + i_cs[2*W-1:W];
    assign y_lo  = below(y_cs, LO);
    assign y_hi  = !below(y_cs, HI + 1);
    assign i_lo  = below(i_cs, LO);
    assign i_hi  = !below(i_cs, HI + 1);
    assign hold  = (y_hi && e > 0) || (y_lo && e < 0);
    assign y     = y_lo ? LO[FRAC+7:FRAC-8] : y_hi ? HI[FRAC+7:FRAC-8] : y_sum[FRAC+7:FRAC-8];

    always_ff @(posedge clk) begin
        if (!rst_n)     have <= 1'b0;
        else if (e_new) have <= 1'b1;
    end

    always_ff @(posedge clk) begin
        if (!rst_n || load)     integ <= {(preset < Y_MIN) ? Y_MIN : (preset > Y_MAX) ? Y_MAX : preset,
                                          8'd0};       // Q8.8 -> Q8.16, inside the clamp
        else if (step && !hold) integ <= i_lo ? LO[23:0] : i_hi ? HI[23:0] : i_sum[23:0];
    end
endmodule

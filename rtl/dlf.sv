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

    // a0 + a1 + x c as one carry-save tree of 14 operands and one final add. A multiplier
    // followed by adders rippled through every row and missed the 10 ns clock.
    function automatic logic signed [W-1:0] mac(input logic signed [10:0] x,
                                                input logic [24:0] c,
                                                input logic signed [W-1:0] a0,
                                                input logic signed [W-1:0] a1);
        logic [W-1:0] cw, p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11;
        logic [W-1:0] q0, q1, q2, q3, q4, q5, q6, q7;      // level 1 (with a0, a1: 10)
        logic [W-1:0] r0, r1, r2, r3, r4, r5;              // level 2 (with a1: 7)
        logic [W-1:0] t0, t1, t2, t3;                      // level 3 (with a1: 5)
        logic [W-1:0] u0, u1;                              // level 4 (with t3, a1: 4)
        logic [W-1:0] v0, v1;                              // level 5 (with a1: 3)
        logic [W-1:0] w0, w1;                              // level 6: 2
        cw  = W'(c);
        p0  = x[0] ? cw        : '0;
        p1  = x[1] ? cw << 1   : '0;
        p2  = x[2] ? cw << 2   : '0;
        p3  = x[3] ? cw << 3   : '0;
        p4  = x[4] ? cw << 4   : '0;
        p5  = x[5] ? cw << 5   : '0;
        p6  = x[6] ? cw << 6   : '0;
        p7  = x[7] ? cw << 7   : '0;
        p8  = x[8] ? cw << 8   : '0;
        p9  = x[9] ? cw << 9   : '0;
        p10 = x[10] ? ~(cw << 10) : '0;    // -c 2^10 = ~(c 2^10) + 1
        p11 = W'(x[10]);                   // ... the + 1
        {q1, q0} = fa(p0, p1, p2);
        {q3, q2} = fa(p3, p4, p5);
        {q5, q4} = fa(p6, p7, p8);
        {q7, q6} = fa(p9, p10, p11);
        {r1, r0} = fa(q0, q1, q2);
        {r3, r2} = fa(q3, q4, q5);
        {r5, r4} = fa(q6, q7, a0);
        {t1, t0} = fa(r0, r1, r2);
        {t3, t2} = fa(r3, r4, r5);
        {u1, u0} = fa(t0, t1, t2);
        {v1, v0} = fa(u0, u1, t3);
        {w1, w0} = fa(v0, v1, a1);
        return $signed(w0 + w1);
    endfunction

    function automatic logic signed [W-1:0] clamp(input logic signed [W-1:0] v);
        if (v < LO)      return LO;
        else if (v > HI) return HI;
        else             return v;
    endfunction

    logic [23:0]         ca, cb;      // alpha 2^16, beta 2^16
    logic [24:0]         cab;         // their sum
    logic [23:0]         integ;       // beta sum(e), Q8.16, always inside [LO, HI]
    logic signed [W-1:0] integ_w;     // ... as a signed W-bit word
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [W-1:0] i_new;       // inside [LO, HI]: fits the 24 bits of integ
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [W-1:0] s_term, y_sum, i_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [W-1:0] y_sat;       // inside [LO, HI]: only the Q8.8 bits are output
    /* verilator lint_on UNUSEDSIGNAL */
    logic [24:0]         c;
    logic                step, hold;
    logic                have;        // a sample has arrived since reset: the sign path is live

    always_ff @(posedge clk) begin
        ca  <= coef(alpha_m, alpha_s);
        cb  <= coef(beta_m, beta_s);
        cab <= {1'b0, coef(alpha_m, alpha_s)} + {1'b0, coef(beta_m, beta_s)};
    end

    always_comb begin
        step   = e_new && !freeze;
        c      = step ? cab : {1'b0, ca};
        s_term = W'(sign_step) <<< (FRAC - 8);
        if (!have && !e_new) s_term = '0;
        else if (!e_sgn)     s_term = -s_term;
        i_new  = clamp(i_sum);
        hold   = ((y_sum > HI) && (e > 0)) || ((y_sum < LO) && (e < 0));
        y_sat  = clamp(y_sum);
    end
    assign y = y_sat[FRAC+7:FRAC-8];

    assign integ_w = W'(integ);
    assign y_sum   = mac(e, c, integ_w, s_term);
    assign i_sum   = mac(e, {1'b0, cb}, integ_w, '0);

    always_ff @(posedge clk) begin
        if (!rst_n)     have <= 1'b0;
        else if (e_new) have <= 1'b1;
    end

    always_ff @(posedge clk) begin
        if (!rst_n || load)     integ <= {(preset < Y_MIN) ? Y_MIN : (preset > Y_MAX) ? Y_MAX : preset,
                                          8'd0};       // Q8.8 -> Q8.16, inside the clamp
        else if (step && !hold) integ <= i_new[23:0];
    end
endmodule

// ============================================================================
// dco_div_behav.sv  DCO and divider as a phase accumulator
// ============================================================================
`timescale 1ps/1fs
module dco_div_behav #(
    parameter real F_LOCK    = 3.2e9,      // Hz at FINE_LOCK in BAND_LOCK
    parameter real FINE_LOCK = 128.0,
    parameter int  BAND_LOCK = 32,
    parameter real K_FINE    = 5.0e5,      // Hz per fine LSB
    parameter real BAND_STEP = 0.013,      // relative step a band
    parameter real T_FIRST   = 5000.0,     // ps, first div edge
    parameter real T_HIGH    = 5000.0      // ps
) (
    input  logic [5:0] band,
    input  logic [7:0] fine,
    input  logic [1:0] nsel,
    output logic       div
);
    real f_div;       // div edges per ps
    real t_next;      // ps

    function automatic real div_rate(input logic [5:0] b, input logic [7:0] c, input logic [1:0] s);
        real f, code;
        int  n;
        code = (^c === 1'bx) ? FINE_LOCK : real'(c);
        f = F_LOCK + K_FINE * (code - FINE_LOCK);
        if (^b !== 1'bx) f = f * (1.0 + BAND_STEP) ** (real'(int'(b)) - real'(BAND_LOCK));
        n = (^s === 1'bx || s[1]) ? 32 : s[0] ? 28 : 24;
        return f / n * 1.0e-12;
    endfunction

    // ---- edge scheduler -----------------------------------------------------
    // Each reschedule leaves the earlier waiter asleep; a waiter fires only when it wakes at
    // the edge time that stands, so a code change between edges moves the edge exactly.
    task arm;
        fork
            begin
                #(t_next - $realtime);
                if ($realtime >= t_next - 0.001) begin
                    div = 1'b1;
                    div <= #(T_HIGH) 1'b0;
                    t_next = t_next + 1.0 / f_div;
                    arm;
                end
            end
        join_none
    endtask

    initial begin
        div    = 1'b0;
        f_div  = div_rate(band, fine, nsel);
        t_next = T_FIRST;
        arm;
    end

    // ---- code changes -------------------------------------------------------
    // The rest of the current period is carried over at the new rate.
    always @(band or fine or nsel) begin
        real f_new;
        f_new = div_rate(band, fine, nsel);
        if (f_new != f_div) begin
            t_next = $realtime + (t_next - $realtime) * f_div / f_new;
            f_div  = f_new;
            arm;
        end
    end
endmodule

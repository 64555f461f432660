// ============================================================================
// dco_plant.sv  tabled DCO and divider emitting div edges
// ============================================================================
`timescale 1ps/1fs
module dco_plant (
    input  logic        load,            // toggle: read the table file again
    input  logic [5:0]  band,
    input  logic [7:0]  fine,
    input  logic [1:0]  nsel,
    input  logic        restart,
    input  logic        stop,
    input  logic [15:0] restart_phase,   // /4 phase at restart, 1/65536 of a /4 period
    input  logic signed [31:0] drift_ppb,
    output logic        div,
    output logic [35:0] f_hz
);
    // DCO frequency in Hz at band * 256 + fine, written by the bench
    logic [35:0] table_hz [0:16383];
    string       table_file = "dco_table.hex";
    real         restart_periods = 20.0;   // cmos_div678: 5th /4 edge after restart is sampled low
    real         div_delay = 810.0;        // ps, DCO edge to div (div bench at typ)

    real   f_dco;      // Hz
    real   f_div;      // div edges per ps
    real   t_next;     // ps
    int    n_div;
    bit    running;

    function automatic int ratio(input logic [1:0] s);
        return (^s === 1'bx || s[1]) ? 32 : s[0] ? 28 : 24;
    endfunction

    function automatic real dco_hz(input logic [5:0] b, input logic [7:0] c, input logic signed [31:0] ppb);
        logic [13:0] index;
        index = (^b === 1'bx) ? 14'(32 * 256) : {b, 8'd0};
        index = index + ((^c === 1'bx) ? 14'd128 : 14'(c));
        return real'(table_hz[index]) * (1.0 + real'(ppb) * 1.0e-9);
    endfunction

    // ---- edge scheduler -----------------------------------------------------
    // A reschedule leaves the earlier waiter asleep; a waiter fires only when it wakes at the
    // edge time that stands, so a code change between edges moves the edge exactly. div is high
    // for N - 16 DCO periods, as cmos_div678's counter states before its bit 2 sets.
    task arm;
        fork
            begin
                #(t_next - $realtime);
                if (running && $realtime >= t_next - 0.001) begin
                    div = !stop;
                    div <= #(real'(n_div - 16) / f_dco * 1.0e12) 1'b0;
                    t_next = t_next + 1.0 / f_div;
                    arm;
                end
            end
        join_none
    endtask

    task retune;
        real f_new;
        f_dco = dco_hz(band, fine, drift_ppb);
        f_hz  = 36'(longint'(f_dco));
        n_div = ratio(nsel);
        f_new = f_dco / n_div * 1.0e-12;
        if (running && f_new != f_div) begin
            t_next = $realtime + (t_next - $realtime) * f_div / f_new;
            f_div  = f_new;
            arm;
        end
        f_div = f_new;
    endtask

    initial begin
        if (!$value$plusargs("dco_table=%s", table_file)) table_file = "dco_table.hex";
        if (!$value$plusargs("restart_periods=%f", restart_periods)) restart_periods = 20.0;
        if (!$value$plusargs("div_delay_ps=%f", div_delay)) div_delay = 810.0;
        $display("dco_plant: restart %0.2f periods, delay %0.1f ps", restart_periods, div_delay);
        $readmemh(table_file, table_hz);
        div        = 1'b0;
        running    = 1'b0;
        f_div      = 1.0e-4;
        retune;
    end

    always @(load) begin
        $readmemh(table_file, table_hz);
        retune;
    end

    always @(band or fine or nsel or drift_ppb) retune;

    // ---- restart ------------------------------------------------------------
    // div stays low while restart is high. The first rise comes 20 DCO periods and the divider's
    // delay after restart falls, plus the phase of the /4 clock that samples it.
    always @(posedge restart) begin
        running = 1'b0;
        div     = 1'b0;
    end

    task launch(input real t_fall);
        retune;
        t_next  = t_fall + div_delay + (4.0 * real'(restart_phase) / 65536.0 + restart_periods) / f_dco * 1.0e12;
        running = 1'b1;
        arm;
    endtask

    // The table is read at time 0, so the first launch waits a picosecond for it. A restart that is
    // high again by then was a zero-width handover between two of the logic's restart sources, and
    // the divider stays held.
    always @(negedge restart) begin
        real t_fall;
        t_fall = $realtime;
        #(1.0);
        if (restart !== 1'b1) launch(t_fall);
    end

    initial begin
        #(1.0);
        if (restart !== 1'b1 && !running) launch(0.0);
    end
endmodule

// ============================================================================
// logic_tb_dco_plant.sv  dco_plant testbench
// ============================================================================
`timescale 1ps/1fs
// The table holds 3.2 GHz + 1 MHz x fine in every band. Restart falls at 2 ns with a quarter
// /4 phase, so div rises 810 ps + 21 periods later and every 32 periods after that. N goes
// to 28 at 31 ns, the code to 100 at 41 ns, and the divider stops at 60 ns. Prints each edge in ps.
module logic_tb_dco_plant;
    logic load = 1'b0, restart = 1'b1, stop = 1'b0;
    logic [7:0] fine = 8'd0;
    logic [1:0] nsel = 2'd2;
    logic       div;
    logic [35:0] f_hz;

    dco_plant dut (.load, .band(6'd32), .fine, .nsel, .restart, .stop, .restart_phase(16'd16384),
                   .drift_ppb(32'sd0), .div, .f_hz);

    always @(posedge div) $display("R %0.4f", $realtime);
    always @(negedge div) $display("F %0.4f", $realtime);

    initial begin
        #2000  restart = 1'b0;
        #29000 nsel = 2'd1;
        #10000 fine = 8'd100;
        #19000 stop = 1'b1;
        #30000 $display("END");
        $finish;
    end
endmodule

// ============================================================================
// loop_tb_dco_div.sv  dco_div_behav testbench
// ============================================================================
`timescale 1ps/1fs
// 3.2 GHz at fine 100 and 1 MHz an LSB, N = 32: div edges every 10 ns from 1 ns. The code
// steps to 132 at 16 ns, half-way through a period. Prints each div edge in ps.
module loop_tb_dco_div;
    logic [7:0] fine = 8'd100;
    logic       div;

    dco_div_behav #(.F_LOCK(3.2e9), .FINE_LOCK(100.0), .BAND_LOCK(32), .K_FINE(1.0e6),
                    .T_FIRST(1000.0)) dut (.band(6'd32), .fine, .nsel(2'd2), .div);

    always @(posedge div) $display("D %0.4f", $realtime);

    initial begin
        #16000 fine = 8'd132;
        #25000 $display("END");
        $finish;
    end
endmodule

// ============================================================================
// logic_tb_replica.sv  tdc_behav replica race against trim code and chop
// ============================================================================
`timescale 1ps/1fs
// ref every 10 ns; the code and chop change on its falling edge, and ta_up is printed 2 ns
// after each rising edge as "U rep_en chop tc ta_up".
module logic_tb_replica;
    logic       ref_i = 1'b0, rep_en = 1'b0, chop = 1'b0;
    logic [5:0] tc = 6'd20;
    logic [4:0] nca, ncb, nfa, nfb, ls, lf;
    logic [13:0] th;
    logic       sgn, maxf, tdc_en, ta_up;

    tdc_behav dut (.ref_i, .div_i(1'b0), .rst_n(1'b1), .cal(1'b1), .ta_en(1'b0), .tc, .chop, .rep_en,
                   .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf, .tdc_en, .ls, .lf, .ta_up);

    always #5000 ref_i = ~ref_i;
    always @(posedge ref_i) #2000 $display("U %0d %0d %0d %0d", rep_en, chop, tc, ta_up);

    initial begin
        @(negedge ref_i) rep_en = 1'b1;
        for (int c = 0; c < 2; c++)
            for (int code = 20; code <= 40; code += 2) begin
                @(negedge ref_i);
                chop = 1'(c);
                tc = 6'(code);
            end
        @(negedge ref_i) rep_en = 1'b0;
        @(negedge ref_i);
        @(negedge ref_i) $display("END");
        $finish;
    end
endmodule

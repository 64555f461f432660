`timescale 1ps/1fs
// ============================================================================
// rtl_tb_tdc_chain.sv  tdc_behav into tdc_calc over a line of inputs
// ============================================================================
module rtl_tb_tdc_chain;
    parameter real TS    = 60.0;
    parameter real TF    = 48.0;
    parameter real FIRST = -1280.0;
    parameter real LAST  = 1280.0;
    parameter real STEP  = 6.0;
    parameter int  NARROW = 0;

    logic ref_i = 1'b0, div_i = 1'b0, rst_n = 1'b0;
    logic [4:0]  nca, ncb, nfa, nfb, ls, lf;
    logic [13:0] th;
    logic        sgn, maxf, tdc_en, ta_up;

    tdc_behav #(.TS(TS), .TF(TF)) u_tdc (
        .ref_i, .div_i, .rst_n, .cal(1'b0), .ta_en(NARROW[0]), .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf,
        .tdc_en, .ls, .lf, .ta_up
    );

    // capture on tdc_en; tdc_calc reads the word at the next ref edge
    logic [4:0]  c_nca, c_ncb, c_nfa, c_nfb;
    logic [13:0] c_th;
    logic        c_sgn, c_maxf, c_valid = 1'b0;
    always @(posedge tdc_en) begin
        {c_nca, c_ncb, c_nfa, c_nfb, c_th, c_sgn, c_maxf} <= {nca, ncb, nfa, nfb, th, sgn, maxf};
        c_valid <= ~c_valid;
    end
    logic r_maxf;
    always @(posedge ref_i) r_maxf <= c_maxf;

    logic signed [10:0] e;
    logic e_sgn, e_new;
    localparam int TFR = int'(14.0 * TF / (TS - TF) * 256.0);
    localparam int EDGE = int'(2560.0 / (TS - TF));
    tdc_calc u_calc (
        .clk(ref_i), .rst_n, .nca(c_nca), .ncb(c_ncb), .nfa(c_nfa), .nfb(c_nfb), .th(c_th), .sgn(c_sgn),
        .maxf(c_maxf), .valid(c_valid), .tf_over_r(16'(TFR)), .narrow(NARROW[0]), .edge_code(10'(EDGE)), .e,
        .e_sgn, .e_sat(), .e_new
    );

    real dts[$];
    real dt;
    task automatic period(input real d, input logic pulse);
        if (!pulse) begin ref_i = 1; #5000; end
        else if (d >= 0) begin ref_i = 1; #(d) div_i = 1; #(5000 - d); end
        else begin div_i = 1; #(-d) ref_i = 1; #(5000 + d); end
        ref_i = 0; div_i = 0; #5000;
    endtask
    // e after ref edge k carries the conversion of period k - 2
    always @(posedge ref_i) begin
        #100;
        if (dts.size() > 2) begin
            if (e_new) $display("%0.3f %0d %0d", dts[0], e, r_maxf);
            else $display("%0.3f none %0d", dts[0], r_maxf);
            void'(dts.pop_front());
        end
    end
    initial begin
        #2000 rst_n = 1'b1;
        repeat (2) period(0.0, 1'b1);
        for (dt = FIRST; dt <= LAST + 0.001; dt = dt + STEP) begin
            dts.push_back(dt);
            period(dt, 1'b1);
        end
        dts.push_back(0.0);
        dts.push_back(0.0);
        repeat (3) period(0.0, 1'b1);
        $display("END");
        $finish;
    end
endmodule

* ============================================================================
* adpll.sp  analog level of the loop, logic ports brought out
* ============================================================================
* Include spice/dco.sp and spice/tdc.sp ahead of this file.
.subckt adpll ref_in clk_out en rst_n restart ref div
+ b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 nsel1 nsel0
+ cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5
+ nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf tdc_en
+ ls0 ls1 ls2 ls3 ls4 lf0 lf1 lf2 lf3 lf4 ta_up vdd vcc gnd

* ---- bias and reference ------------------------------------------------------
Xbias en ib_dco ib_div ib_ob ib_tdc vdd vcc gnd bias
Xrefbuf ref_in ref vdd gnd refbuf

* ---- oscillator, divider, output ---------------------------------------------
Xdco b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ib_dco outp outn bufp bufn vcc vdd gnd dco
Xdiv4 bufp bufn ib_div d4p d4n d4qp d4qn vdd gnd cml_div4
Xdiv678 d4p d4n nsel1 nsel0 restart div vdd gnd cmos_div678
Xoutbuf outp outn ib_ob clk_out vdd gnd outbuf

* ---- TDC ----------------------------------------------------------------------
Xtdc ref div rst_n cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ib_tdc
+ nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf tdc_en
+ ls0 ls1 ls2 ls3 ls4 lf0 lf1 lf2 lf3 lf4 ta_up vdd gnd tdc

* Wire loads between blocks sit in the driving leaves.
.ends adpll

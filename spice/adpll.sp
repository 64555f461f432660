* adpll: the mill-vernier loop's analog level: every analog block, with the logic's ports brought out.
* Instantiates leaves and the levels dco and tdc only (include spice/dco.sp and spice/tdc.sp first).
*
* Ports (CMOS at vdd unless stated):
*   ref_in   100 MHz reference input; refbuf inverts (three stages), so ref rises on ref_in's fall
*   clk_out  output clock (outbuf, CMOS, into the user's load)
*   en       bias enable
*   rst_n    the logic's reset, also the TDC's (rings held while low)
*   restart  divider restart (active high; cmos_div678 states its timing)
*   ref      buffered reference: the TDC's ref input and the logic's clock
*   div      divider output: the TDC's div input
*   b0..b5, f0..f7       band and fine code from the logic (dco)
*   nsel1 nsel0          divider ratio from the logic (00 /24, 01 /28, 10 /32)
*   cal ta_en chop rep_en tc0..tc5    TDC controls from the logic (falling edge of ref)
*   nca*, ncb*, nfa*, nfb*, th*, sgn, maxf, valid, cs*, cf*, ta_up   the TDC's held outputs
*   vdd 1.2 V, vcc 1.5 V (DCO ring and its buffers), gnd
* Signal path: ref_in -> refbuf -> ref -> tdc <- div <- cmos_div678 <- cml_div4 <- dco (bufp/bufn);
* dco (outp/outn) -> outbuf -> clk_out. bias feeds 50 uA into each consumer's ibias diode.
* The DCO's buffers sit near vcc - 0.17 V; cml_div4 and outbuf take them AC-coupled inside their leaves.
.subckt adpll ref_in clk_out en rst_n restart ref div
+ b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 nsel1 nsel0
+ cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5
+ nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf valid
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11
+ ta_up vdd vcc gnd
Xbias en ib_dco ib_div ib_ob ib_tdc vdd vcc gnd bias
Xrefbuf ref_in ref vdd gnd refbuf
Xdco b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ib_dco outp outn bufp bufn vcc vdd gnd dco
Xdiv4 bufp bufn ib_div d4p d4n d4qp d4qn vdd gnd cml_div4
Xdiv678 d4p d4n nsel1 nsel0 restart div vdd gnd cmos_div678
Xoutbuf outp outn ib_ob clk_out vdd gnd outbuf
Xtdc ref div rst_n cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ib_tdc
+ nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf valid
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11
+ ta_up vdd gnd tdc
* No devices of its own: the wires between blocks are estimated inside the driving leaves
* (dco_ring: bufp/bufn, outp/outn 15 fF; cml_div4: o0p/o0n 8 fF; cmos_div678: div 15 fF; refbuf: ref 15 fF).
.ends adpll

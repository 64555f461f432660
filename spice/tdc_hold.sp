* tdc_hold: the TDC's edge detector and hold bank (DR-1).
*
* edge (edgedet, source thesis, sections 3.2.3 and 3.5) = OR of the 14 tap arbiters' catch-up
* flags e0..e13, forced by maxf (d_maxf, from prelogic). cap = edge delayed by one kit delay
* cell (~0.4 ns at typ) so the ring counters (frozen ~0.05 ns after edge, settled ~0.2 ns later)
* and any tap arbiter still resolving have settled. tdc_en = cap delayed by a second cell, once
* the capture is over; it goes to prelogic as done, and the reset that follows (NOR x PFD x done)
* stops the rings, clears the counters, releases the arbiters and drops edge, cap and tdc_en.
*
* Hold bank: 36 kit latches, transparent only during a ~0.25 ns pulse made on cap's rising edge
* (cap . !(cap delayed)), so they take the conversion once and hold it until the next one: the
* TDC's own reset never reaches them. Latches with a pulse cost 18 devices a bit
* against 32 for a kit flop. valid toggles on each tdc_en (a kit flop with D = Q_N), cleared only
* by the logic's rst_n; no toggle between two reads of the logic means no new sample.
* run (to both rings' tap drivers) = NOT (edge . NOT cal): the taps freeze in place at the catch-up,
* so every tap arbiter keeps its verdict (and the run of catch-up flags stays where the freeze left it)
* until the TDC's clear; in calibration the rings run free.
* Bits held: nca[4:0] (nca4 carries the half-lap bit ph), ncb[4:0], nfa[4:0], nfb[4:0], th[13:0], sgn, maxf (inputs d_<name>,
* outputs <name>). cs, cf are not held here: ring_counter keeps them from the end of cal to the
* next conversion's reset.
.subckt tdc_hold e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 edge tdc_en
+ cal run
+ d_nca0 d_nca1 d_nca2 d_nca3 d_nca4 d_ncb0 d_ncb1 d_ncb2 d_ncb3 d_ncb4 d_nfa0 d_nfa1 d_nfa2 d_nfa3 d_nfa4 d_nfb0 d_nfb1 d_nfb2 d_nfb3 d_nfb4 d_th0 d_th1 d_th2 d_th3 d_th4 d_th5 d_th6 d_th7 d_th8 d_th9 d_th10 d_th11 d_th12 d_th13 d_sgn d_maxf
+ nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf
+ valid rst_n vdd gnd
* ---------------- edge detector: OR of 15 ----------------
Xtlo  lo vdd gnd sg13g2_tielo                       ; the 16th OR input
Xo0   o0 e0 e1 e2 e3 vdd gnd sg13g2_or4_1           ; first level: four or4, each four flags
Xo1   o1 e4 e5 e6 e7 vdd gnd sg13g2_or4_1
Xo2   o2 e8 e9 e10 e11 vdd gnd sg13g2_or4_1
Xo3   o3 e12 e13 lo lo vdd gnd sg13g2_or4_1         ; the last two flags
Xo4   any o0 o1 o2 o3 vdd gnd sg13g2_or4_1          ; any catch-up flag
Xo5   edge any d_maxf vdd gnd sg13g2_or2_1          ; maxf forces edge (saturation); edge also stops the counts
Xmxi  anyb any vdd gnd sg13g2_inv_1
Xmxa  mx d_maxf anyb vdd gnd sg13g2_and2_1          ; maxf held only without a catch-up flag: the timer's
*                                                   ; catch-up branch (lag + T) can fire after a late but
*                                                   ; complete conversion, inside the capture pulse
Xden  cap edge vdd gnd sg13g2_dlygate4sd3_1         ; settle delay (~0.4 ns): counters and arbiters
Xrun  run cal edge vdd gnd sg13g2_nand2b_2          ; run = NOT (edge . NOT cal): the taps freeze at the catch-up
*                                                   ; (not in calibration, where both rings run free); x2 for 14 tap drivers
* ---------------- capture pulse on cap's rising edge ----------------
Xpd   capd cap vdd gnd sg13g2_dlygate4sd2_1         ; pulse width (~0.25 ns): with a dlygate4sd1 and an and2_1 the
*                                                   ; pulse was a 0.9 V runt that opened no latch (docs/failures.md)
Xpi   capdn capd vdd gnd sg13g2_inv_1
Xpa   pg cap capdn vdd gnd sg13g2_and2_2            ; pg = cap . !(cap delayed); x2 for the two buffers
* ---------------- tdc_en: after the capture pulse has ended ----------------
Xten  tdc_en cap vdd gnd sg13g2_dlygate4sd3_1       ; ~0.4 ns > the pulse: the reset (done = tdc_en) can only
*                                                   ; clear the counters once the latches have closed
Xpb1  pgb1 pg vdd gnd sg13g2_buf_8                  ; 36 GATE inputs (~1.6 fF each) and wire: two x8 buffers
Xpb2  pgb2 pg vdd gnd sg13g2_buf_8
* ---------------- hold latches ----------------
Xh_nca0 nca0 d_nca0 pgb1 vdd gnd sg13g2_dlhq_1   ; transparent during the pulse only
Xh_nca1 nca1 d_nca1 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nca2 nca2 d_nca2 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nca3 nca3 d_nca3 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nca4 nca4 d_nca4 pgb1 vdd gnd sg13g2_dlhq_1
Xh_ncb0 ncb0 d_ncb0 pgb1 vdd gnd sg13g2_dlhq_1
Xh_ncb1 ncb1 d_ncb1 pgb1 vdd gnd sg13g2_dlhq_1
Xh_ncb2 ncb2 d_ncb2 pgb1 vdd gnd sg13g2_dlhq_1
Xh_ncb3 ncb3 d_ncb3 pgb1 vdd gnd sg13g2_dlhq_1
Xh_ncb4 ncb4 d_ncb4 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nfa0 nfa0 d_nfa0 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nfa1 nfa1 d_nfa1 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nfa2 nfa2 d_nfa2 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nfa3 nfa3 d_nfa3 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nfa4 nfa4 d_nfa4 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nfb0 nfb0 d_nfb0 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nfb1 nfb1 d_nfb1 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nfb2 nfb2 d_nfb2 pgb1 vdd gnd sg13g2_dlhq_1
Xh_nfb3 nfb3 d_nfb3 pgb2 vdd gnd sg13g2_dlhq_1
Xh_nfb4 nfb4 d_nfb4 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th0 th0 d_th0 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th1 th1 d_th1 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th2 th2 d_th2 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th3 th3 d_th3 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th4 th4 d_th4 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th5 th5 d_th5 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th6 th6 d_th6 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th7 th7 d_th7 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th8 th8 d_th8 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th9 th9 d_th9 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th10 th10 d_th10 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th11 th11 d_th11 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th12 th12 d_th12 pgb2 vdd gnd sg13g2_dlhq_1
Xh_th13 th13 d_th13 pgb2 vdd gnd sg13g2_dlhq_1
Xh_sgn sgn d_sgn pgb2 vdd gnd sg13g2_dlhq_1
Xh_maxf maxf mx pgb2 vdd gnd sg13g2_dlhq_1
* ---------------- valid: toggles once per conversion ----------------
Xv    valid nvalid tdc_en nvalid rst_n vdd gnd sg13g2_dfrbp_1 ; toggles after each capture; cleared by the logic's reset only
* ---------------- estimated wire loads ----------------
Ccw_edge edge gnd 5f  ; estimated wire load (to ring_counter, ~30 um)
Ccw_run run gnd 10f  ; estimated wire load (to both rings' tap drivers, ~60 um)
Ccw_pgb1 pgb1 gnd 8f  ; estimated wire load (gate line along 18 latches, ~50 um)
Ccw_pgb2 pgb2 gnd 8f  ; estimated wire load
Ccw_tdc_en tdc_en gnd 5f ; estimated wire load (to prelogic's done, ~30 um)
.ends tdc_hold

* ta_replica: the time amplifier's trim replica: a race of "tau amplified" against "2 tau".
*
* Instance lines for the level spice/tdc.sp (copy as they stand; rep_ya, rep_yb, rep_q, ... are
* level-internal nets; ref_buf is the buffered reference, tc0..tc5 the same trim code the main
* time_amp gets, rep_en and chop from the logic):
*   Xtarep ref_buf rep_en chop rep_ya rep_yb rep_q rep_xa rep_xb rep_ra rep_rb ta_up vdd gnd ta_replica
*   Xtacpy rep_xa rep_xb vdd tc0 tc1 tc2 tc3 tc4 tc5 rep_ya rep_yb vdd gnd time_amp
*   Xtaarb rep_ra rep_rb rep_q rep_qb vdd gnd arbiter_a
* (the copy's en is tied to vdd: it always runs at gain G; rep_qb is left open.)
*
* Ports: ref en chop ya yb q xa xb ra rb ta_up vdd gnd. They differ from the plan's
* "ref en chop a_tau b_2tau": the race below needs the time_amp copy's outputs back (ya, yb) to add
* 2 tau after it, and the arbiter's verdict back (q) to latch it; xa/xb feed the copy, ra/rb the
* arbiter.
*
* Race. A rising edge of ref (gated by en) passes delay cell D0 (edge e0 at time 0) and then D1 (e1
* at tau). The time_amp copy gets e0 as its lead and e1 as its lag. With gain G its lag output
* comes at tau + D and its lead output at tau + D - G tau (D: the copy's late-side delay, which
* does not depend on G or tau; every path also passes one shaping cell and one mux). Two more cells, the same cell, delay the lead output by 2 tau:
*     lead path at the arbiter: 3 tau + D - G tau,   lag path: tau + D,
* so the lag path arrives first exactly when G < 2. tau and 2 tau are 1 and 2 of one cell, the ratio
* 2 by construction; D cancels because both paths leave the same amplifier.
*
* Chop. chop = 0: xa = e0 (lead on the copy's inp), xb = e1; ra = yb (lag path), rb = ya + 2 tau;
* q = 1 (a first) means G < 2, gain too low. chop = 1: xa = e1, xb = e0 (the copy's other channel
* leads); ra = yb + 2 tau (lead path), rb = ya; q = 1 means G > 2, gain too high. The copy's
* channel asymmetry and the arbiter's offset thus enter the two chop states with opposite signs;
* the logic counts ta_up times the chop sign (or trims to convergence in each state and takes the
* mean code). Each TA output feeds a fixed arbiter input, and each has its own 2-cell chain, used
* in one chop state.
*
* ta_up = q latched by a flip-flop on ref delayed ~2.9 ns at typ (not the plan's ~1 ns: the race
* edges reach the arbiter ~1.1 ns after ref and a near tie resolves ~0.5 ns later at typ (bench
* tdc_ta, code 47); the replica restores when ref falls, 5 ns after it rose).
*
* Delay cell: a kit buffer driving a cap_cmim of ~1.7 fF (tau ~0.1 ns at typ, from the race skew
* per trim step over the gain per step; with 3.5 fF, tau was 122 ps, beyond the main's +/-100 ps). Every cell output drives one cell input and
* two mux inputs (dummy cells and dummy muxes where the race does not need them), so all cells are
* loaded alike; and every cell that counts in tau or 2 tau is driven by another such cell (the
* copy's outputs first pass one shaping cell each), so all see the same input edge.
.subckt ta_replica ref en chop ya yb q xa xb ra rb ta_up vdd gnd
* --- launch: ref gated by en (no edges, no power with the replica off) ---
Xgo  s0 ref en vdd gnd sg13g2_and2_1 ; replica off: no edge reaches the cells or the copy
* --- tau: D0 then D1 ---
XD0  e0 s0 vdd gnd sg13g2_buf_1 ; launch cell: gives e0 the same driver as e1
XC0  e0 gnd cap_cmim w=1.0u l=1.0u ; ~1.7 fF: sets tau (~0.1 ns at typ) with the pins below: within the main's +/-100 ps, where its gain is judged
XD1  e1 e0 vdd gnd sg13g2_buf_1 ; tau = one cell
XC1  e1 gnd cap_cmim w=1.0u l=1.0u ; as XC0
XDd1 nd1 e1 vdd gnd sg13g2_buf_1 ; dummy cell: e1 drives a cell input like e0
* --- chop multiplexers to the copy's inputs (e0, e1 each drive one A0 and one A1 pin) ---
XMxa xa e0 e1 chop vdd gnd sg13g2_mux2_1 ; chop 0: e0 (lead) on the copy's inp
XMxb xb e1 e0 chop vdd gnd sg13g2_mux2_1 ; chop 0: e1 (lag) on the copy's inn
* --- the copy's outputs carry the main's output load: a ring start input and its wire, ~5 fF,
* made of the shaping cell's pin and a cap_cmim ---
XCya ya gnd cap_cmim w=1.3u l=1.3u ; ~3 fF: with XDA0's pin (~2 fF), the load of the main's outp
XCyb yb gnd cap_cmim w=1.3u l=1.3u ; ~3 fF: as XCya, for outn
* --- after the copy: one shaping cell on each output (the copy's sharp edge becomes a cell-driven
* edge, like e0's), then 2 tau on each: ya -> DA0 -> DA1 -> DA2, yb -> DB0 -> DB1 -> DB2 ---
XDA0 ya0 ya vdd gnd sg13g2_buf_1 ; shaping cell: DA1 and DA2 then see the same input edge as D1
XCA0 ya0 gnd cap_cmim w=1.0u l=1.0u ; as XC0
XmA0 nma0 ya0 gnd gnd vdd gnd sg13g2_mux2_1 ; dummy mux pin: with XMrb's pin, ya0 drives DA1 and two mux pins
XDA1 ya1 ya0 vdd gnd sg13g2_buf_1 ; first of the 2 tau cells on outp's path
XCA1 ya1 gnd cap_cmim w=1.0u l=1.0u ; as XC0
XmA1 nma1 ya1 ya1 gnd vdd gnd sg13g2_mux2_1 ; dummy mux, as XmA0
XDA2 ya2 ya1 vdd gnd sg13g2_buf_1 ; second cell
XCA2 ya2 gnd cap_cmim w=1.0u l=1.0u ; as XC0
XDd2 nd2 ya2 vdd gnd sg13g2_buf_1 ; dummy cell input on ya2
XmA2 nma2 ya2 gnd gnd vdd gnd sg13g2_mux2_1 ; dummy mux pin: ya2 drives a cell and two mux pins like e0
XDB0 yb0 yb vdd gnd sg13g2_buf_1 ; twin of XDA0
XCB0 yb0 gnd cap_cmim w=1.0u l=1.0u ; as XC0
XmB0 nmb0 yb0 gnd gnd vdd gnd sg13g2_mux2_1 ; dummy mux pin: with XMra's pin, yb0 drives DB1 and two mux pins
XDB1 yb1 yb0 vdd gnd sg13g2_buf_1 ; twin of XDA1
XCB1 yb1 gnd cap_cmim w=1.0u l=1.0u ; as XC0
XmB1 nmb1 yb1 yb1 gnd vdd gnd sg13g2_mux2_1 ; dummy mux, as XmA1
XDB2 yb2 yb1 vdd gnd sg13g2_buf_1 ; twin of XDA2
XCB2 yb2 gnd cap_cmim w=1.0u l=1.0u ; as XC0
XDd3 nd3 yb2 vdd gnd sg13g2_buf_1 ; dummy cell input on yb2
XmB2 nmb2 yb2 gnd gnd vdd gnd sg13g2_mux2_1 ; dummy mux pin, as XmA2
* --- chop multiplexers to the arbiter (lag path: after the shaping cell; lead path: after 2 tau more) ---
XMra ra yb0 yb2 chop vdd gnd sg13g2_mux2_1 ; chop 0: lag path (outn) on a; chop 1: outn + 2 tau
XMrb rb ya2 ya0 chop vdd gnd sg13g2_mux2_1 ; chop 0: outp + 2 tau; chop 1: outp (lag path)
* --- verdict latch on ref delayed ~2.7 ns (a near tie is decided ~1.6 ns after ref at typ) ---
XL1  rl1 ref vdd gnd sg13g2_dlygate4sd3_1 ; ~0.34 ns each at typ
XL2  rl2 rl1 vdd gnd sg13g2_dlygate4sd3_1 ; ~0.34 ns
XL3  rl3 rl2 vdd gnd sg13g2_dlygate4sd3_1 ; ~0.34 ns
XL4  rl4 rl3 vdd gnd sg13g2_dlygate4sd3_1 ; ~0.34 ns
XL5  rl5 rl4 vdd gnd sg13g2_dlygate4sd3_1 ; ~0.34 ns
XL6  rl6 rl5 vdd gnd sg13g2_dlygate4sd3_1 ; ~0.34 ns
XL7  rl7 rl6 vdd gnd sg13g2_dlygate4sd3_1 ; ~0.34 ns
XL8  rl8 rl7 vdd gnd sg13g2_dlygate4sd3_1 ; ~0.34 ns: ~2.7 ns at typ, ~4 ns at slow (ref stays high 5 ns)
XTh  hi vdd gnd sg13g2_tiehi ; the flop is never reset
XFF  ta_up rl8 q hi vdd gnd sg13g2_dfrbpq_1 ; ta_up = q at ref + ~2.7 ns, held for the logic's read
* --- estimated wire loads (cell ~30 x 20 um) ---
Ccw_e0  e0  gnd 1f ; estimated wire load
Ccw_e1  e1  gnd 1f ; estimated wire load
Ccw_ya0 ya0 gnd 1f ; estimated wire load
Ccw_yb0 yb0 gnd 1f ; estimated wire load
Ccw_ya1 ya1 gnd 1f ; estimated wire load
Ccw_ya2 ya2 gnd 1f ; estimated wire load
Ccw_yb1 yb1 gnd 1f ; estimated wire load
Ccw_yb2 yb2 gnd 1f ; estimated wire load
Ccw_xa  xa  gnd 2f ; estimated wire load: to the copy, ~12 um
Ccw_xb  xb  gnd 2f ; estimated wire load: to the copy, ~12 um
Ccw_ra  ra  gnd 2f ; estimated wire load: to the arbiter, ~12 um
Ccw_rb  rb  gnd 2f ; estimated wire load: to the arbiter, ~12 um
.ends ta_replica

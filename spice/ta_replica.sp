* ============================================================================
* ta_replica.sp  trim race of the time amplifier, chopped
* ============================================================================
.subckt ta_replica ref en chop ya yb q xa xb ra rb ta_up vdd gnd

* ---- launch and tau -----------------------------------------------------------
Xgo   s0   ref  en   vdd gnd sg13g2_and2_1                 ; replica off: no edge, no power
XD0   e0   s0        vdd gnd sg13g2_buf_1                  ; gives e0 the same driver as e1
XC0   e0   gnd  cap_cmim w=1.0u l=1.0u                     ; ~1.7 fF: tau ~0.1 ns, inside the +/-100 ps range
XD1   e1   e0        vdd gnd sg13g2_buf_1                  ; tau
XC1   e1   gnd  cap_cmim w=1.0u l=1.0u
XDd1  nd1  e1        vdd gnd sg13g2_buf_1                  ; dummy: e1 loaded like e0

* ---- chop to the copy ---------------------------------------------------------
XMxa  xa   e0   e1   chop vdd gnd sg13g2_mux2_1            ; chop 0: e0 leads on inp
XMxb  xb   e1   e0   chop vdd gnd sg13g2_mux2_1

* ---- copy output load ---------------------------------------------------------
XCya  ya   gnd  cap_cmim w=1.3u l=1.3u                     ; ~3 fF: with XDA0's pin, the main's ring start load
XCyb  yb   gnd  cap_cmim w=1.3u l=1.3u

* ---- 2 tau after the copy -----------------------------------------------------
* A shaping cell first: a buffer's delay depends on its input edge, and the copy's edge is
* sharper than a cell's, so every cell counted in tau or 2 tau is driven by a cell.
XDA0  ya0  ya        vdd gnd sg13g2_buf_1
XCA0  ya0  gnd  cap_cmim w=1.0u l=1.0u
XmA0  nma0 ya0  gnd  gnd  vdd gnd sg13g2_mux2_1            ; dummy pin: ya0 drives a cell and two mux pins
XDA1  ya1  ya0       vdd gnd sg13g2_buf_1
XCA1  ya1  gnd  cap_cmim w=1.0u l=1.0u
XmA1  nma1 ya1  ya1  gnd  vdd gnd sg13g2_mux2_1
XDA2  ya2  ya1       vdd gnd sg13g2_buf_1
XCA2  ya2  gnd  cap_cmim w=1.0u l=1.0u
XDd2  nd2  ya2       vdd gnd sg13g2_buf_1
XmA2  nma2 ya2  gnd  gnd  vdd gnd sg13g2_mux2_1

XDB0  yb0  yb        vdd gnd sg13g2_buf_1
XCB0  yb0  gnd  cap_cmim w=1.0u l=1.0u
XmB0  nmb0 yb0  gnd  gnd  vdd gnd sg13g2_mux2_1
XDB1  yb1  yb0       vdd gnd sg13g2_buf_1
XCB1  yb1  gnd  cap_cmim w=1.0u l=1.0u
XmB1  nmb1 yb1  yb1  gnd  vdd gnd sg13g2_mux2_1
XDB2  yb2  yb1       vdd gnd sg13g2_buf_1
XCB2  yb2  gnd  cap_cmim w=1.0u l=1.0u
XDd3  nd3  yb2       vdd gnd sg13g2_buf_1
XmB2  nmb2 yb2  gnd  gnd  vdd gnd sg13g2_mux2_1

* ---- chop to the arbiter ------------------------------------------------------
XMra  ra   yb0  yb2  chop vdd gnd sg13g2_mux2_1            ; chop 0: lag path on a, q = 1 is gain low
XMrb  rb   ya2  ya0  chop vdd gnd sg13g2_mux2_1            ; chop 1: lead path on a, q = 1 is gain high

* ---- verdict latch --------------------------------------------------------------
* The race reaches the arbiter ~1.4 ns after ref at typ and a near tie takes ~0.5 ns more, so
* the flop is clocked ~2.7 ns after ref (~4 ns at slow, inside the 5 ns high phase).
XL1   rl1  ref       vdd gnd sg13g2_dlygate4sd3_1
XL2   rl2  rl1       vdd gnd sg13g2_dlygate4sd3_1
XL3   rl3  rl2       vdd gnd sg13g2_dlygate4sd3_1
XL4   rl4  rl3       vdd gnd sg13g2_dlygate4sd3_1
XL5   rl5  rl4       vdd gnd sg13g2_dlygate4sd3_1
XL6   rl6  rl5       vdd gnd sg13g2_dlygate4sd3_1
XL7   rl7  rl6       vdd gnd sg13g2_dlygate4sd3_1
XL8   rl8  rl7       vdd gnd sg13g2_dlygate4sd3_1
XTh   hi             vdd gnd sg13g2_tiehi                  ; the flop is never reset
XFF   ta_up rl8 q hi vdd gnd sg13g2_dfrbpq_1

* ---- wire loads (cell ~30 x 20 um) -----------------------------------------------
Ccw_e0  e0  gnd 1f
Ccw_e1  e1  gnd 1f
Ccw_ya0 ya0 gnd 1f
Ccw_yb0 yb0 gnd 1f
Ccw_ya1 ya1 gnd 1f
Ccw_ya2 ya2 gnd 1f
Ccw_yb1 yb1 gnd 1f
Ccw_yb2 yb2 gnd 1f
Ccw_xa  xa  gnd 2f
Ccw_xb  xb  gnd 2f
Ccw_ra  ra  gnd 2f
Ccw_rb  rb  gnd 2f
.ends ta_replica

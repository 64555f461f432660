* ============================================================================
* ta_replica.sp  trim race of the time amplifier, chopped
* ============================================================================
.subckt ta_replica ref en chop ya yb q xa xb ra rb ta_up vdd gnd

* Every cell is a buffer of the kit's buf_1 sizes with 1.7 fF on its output, and every cell
* output carries one cell input and one tap input (two mux pins of gate), so that tau and
* each half of 2 tau see the same load and the same input edge.

* ---- launch and tau -----------------------------------------------------------
XMg0n  s0    ref   g0   gnd  sg13_lv_nmos w=1.1u  l=0.13u   ; two in series: a cell's 0.55u input device
XMg1n  g0    en    gnd  gnd  sg13_lv_nmos w=1.1u  l=0.13u
XMg0p  s0    ref   vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XMg1p  s0    en    vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u   ; en low holds s0 high: replica silent
XM0n   e0    s0    gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XM0p   e0    s0    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XC0    e0    gnd   cap_cmim  w=1.0u  l=1.0u                 ; ~1.7 fF: tau ~0.1 ns, inside the +/-100 ps range

XM1n   d1    e0    gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u   ; tau
XM1p   d1    e0    vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XM2n   e1    d1    gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XM2p   e1    d1    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XC1    e1    gnd   cap_cmim  w=1.0u  l=1.0u

* ---- chop to the copy -----------------------------------------------------------
XMt0n  t0    e0    gnd  gnd  sg13_lv_nmos w=1.48u l=0.13u   ; tap: the gate of two mux2_1 pins
XMt0p  t0    e0    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XMt1n  t1    e1    gnd  gnd  sg13_lv_nmos w=1.48u l=0.13u
XMt1p  t1    e1    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u

* Both levels of the pass gates' lines come from equal inverters, so the kick of the switching
* channels moves them alike and both chop states read the same race.
XMcn   chopb chop  gnd  gnd  sg13_lv_nmos w=0.6u  l=0.13u   ; each level drives eight pass gates
XMcp   chopb chop  vdd  vdd  sg13_lv_pmos w=0.9u  l=0.13u
XMdn   chopt chopb gnd  gnd  sg13_lv_nmos w=0.6u  l=0.13u
XMdp   chopt chopb vdd  vdd  sg13_lv_pmos w=0.9u  l=0.13u

XMxa0n xan   chopb t0   gnd  sg13_lv_nmos w=0.5u  l=0.13u   ; chop 0: e0 leads on inp
XMxa0p xan   chopt t0   vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMxa1n xan   chopt t1   gnd  sg13_lv_nmos w=0.5u  l=0.13u
XMxa1p xan   chopb t1   vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMxb0n xbn   chopb t1   gnd  sg13_lv_nmos w=0.5u  l=0.13u
XMxb0p xbn   chopt t1   vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMxb1n xbn   chopt t0   gnd  sg13_lv_nmos w=0.5u  l=0.13u
XMxb1p xbn   chopb t0   vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMxan  xa    xan   gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u   ; mux2_1's output stage: the copy's input edge
XMxap  xa    xan   vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XMxbn  xb    xbn   gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XMxbp  xb    xbn   vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u

* ---- copy output load -------------------------------------------------------------
XCya   ya    gnd   cap_cmim  w=1.3u  l=1.3u                 ; ~3 fF: with a cell input, the main's ring start load
XCyb   yb    gnd   cap_cmim  w=1.3u  l=1.3u

* ---- 2 tau after the copy -----------------------------------------------------------
* A shaping cell first: a buffer's delay depends on its input edge, and the copy's edge is
* sharper than a cell's.
XMa0n  a0    ya    gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u
XMa0p  a0    ya    vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XMa1n  ya0   a0    gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XMa1p  ya0   a0    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XCa0   ya0   gnd   cap_cmim  w=1.0u  l=1.0u
XMa2n  a1    ya0   gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u
XMa2p  a1    ya0   vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XMa3n  ya1   a1    gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XMa3p  ya1   a1    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XCa1   ya1   gnd   cap_cmim  w=1.0u  l=1.0u
XMa4n  a2    ya1   gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u
XMa4p  a2    ya1   vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XMa5n  ya2   a2    gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XMa5p  ya2   a2    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XCa2   ya2   gnd   cap_cmim  w=1.0u  l=1.0u

XMb0n  b0    yb    gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u
XMb0p  b0    yb    vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XMb1n  yb0   b0    gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XMb1p  yb0   b0    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XCb0   yb0   gnd   cap_cmim  w=1.0u  l=1.0u
XMb2n  b1    yb0   gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u
XMb2p  b1    yb0   vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XMb3n  yb1   b1    gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XMb3p  yb1   b1    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XCb1   yb1   gnd   cap_cmim  w=1.0u  l=1.0u
XMb4n  b2    yb1   gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u
XMb4p  b2    yb1   vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XMb5n  yb2   b2    gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XMb5p  yb2   b2    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XCb2   yb2   gnd   cap_cmim  w=1.0u  l=1.0u

* loads where a chain has no tap or no next cell
XMda1n nda1  ya1   gnd  gnd  sg13_lv_nmos w=1.48u l=0.13u   ; load of a tap
XMda1p nda1  ya1   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XMdb1n ndb1  yb1   gnd  gnd  sg13_lv_nmos w=1.48u l=0.13u
XMdb1p ndb1  yb1   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XMda2n nda2  ya2   gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u   ; load of a next cell
XMda2p nda2  ya2   vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XMdb2n ndb2  yb2   gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u
XMdb2p ndb2  yb2   vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u

* ---- chop to the arbiter ------------------------------------------------------------
XMta0n ta0   ya0   gnd  gnd  sg13_lv_nmos w=1.48u l=0.13u
XMta0p ta0   ya0   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XMta2n ta2   ya2   gnd  gnd  sg13_lv_nmos w=1.48u l=0.13u
XMta2p ta2   ya2   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XMtb0n tb0   yb0   gnd  gnd  sg13_lv_nmos w=1.48u l=0.13u
XMtb0p tb0   yb0   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XMtb2n tb2   yb2   gnd  gnd  sg13_lv_nmos w=1.48u l=0.13u
XMtb2p tb2   yb2   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u

XMra0n ran   chopb tb0  gnd  sg13_lv_nmos w=0.5u  l=0.13u   ; chop 0: lag path on a, q = 1 is gain low
XMra0p ran   chopt tb0  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMra1n ran   chopt tb2  gnd  sg13_lv_nmos w=0.5u  l=0.13u   ; chop 1: lead path on a, q = 1 is gain high
XMra1p ran   chopb tb2  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMrb0n rbn   chopb ta2  gnd  sg13_lv_nmos w=0.5u  l=0.13u
XMrb0p rbn   chopt ta2  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMrb1n rbn   chopt ta0  gnd  sg13_lv_nmos w=0.5u  l=0.13u
XMrb1p rbn   chopb ta0  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMran  ra    ran   gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XMrap  ra    ran   vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u
XMrbn  rb    rbn   gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u
XMrbp  rb    rbn   vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u

* ---- verdict clock --------------------------------------------------------------------
* The race reaches the arbiter ~1.3 ns after ref at typ and a near tie takes ~0.5 ns more.
* A starved stage delays the rise of clk to ~2.3 ns after ref and passes its fall at once, so
* the latch opens after the race and closes as e1 falls, long before the arbiter releases q.
XMk0n  k0    e1    gnd  gnd  sg13_lv_nmos w=0.55u l=0.13u   ; e1's next-cell load
XMk0p  k0    e1    vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u
XMk1n  k1    k0    gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u   ; gate of a cell output stage on k0; fast reset
XMk1s  k1s   k0    vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u   ; switch at the rail: k0's fall does not couple into k1
XMk1p  k1    gnd   k1s  vdd  sg13_lv_pmos w=0.15u l=3.5u    ; starved rise, ~2 ns: a long channel tracks the race over corners
XMk2n  clkb  k1    gnd  gnd  sg13_lv_nmos w=0.3u  l=0.13u
XMk2p  clkb  k1    vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u
XMk3n  clk   clkb  gnd  gnd  sg13_lv_nmos w=0.3u  l=0.13u
XMk3p  clk   clkb  vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u

* ---- verdict latch --------------------------------------------------------------------
XMlan  keep  clk   q    gnd  sg13_lv_nmos w=0.5u  l=0.13u   ; open while clk is high; 0.5u beats the keeper at slow
XMlap  keep  clkb  q    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMl1n  keepb keep  gnd  gnd  sg13_lv_nmos w=0.3u  l=0.13u
XMl1p  keepb keep  vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u
XMl2n  keep  keepb gnd  gnd  sg13_lv_nmos w=0.15u l=1u      ; weak keeper
XMl2p  keep  keepb vdd  vdd  sg13_lv_pmos w=0.15u l=1u
XMl3n  ta_up keepb gnd  gnd  sg13_lv_nmos w=0.3u  l=0.13u
XMl3p  ta_up keepb vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---- wire loads (cell ~30 x 20 um) ------------------------------------------------------
Ccw_e0    e0    gnd 1f
Ccw_e1    e1    gnd 1f
Ccw_ya0   ya0   gnd 1f
Ccw_ya1   ya1   gnd 1f
Ccw_ya2   ya2   gnd 1f
Ccw_yb0   yb0   gnd 1f
Ccw_yb1   yb1   gnd 1f
Ccw_yb2   yb2   gnd 1f
Ccw_xan   xan   gnd 0.5f
Ccw_xbn   xbn   gnd 0.5f
Ccw_ran   ran   gnd 0.5f
Ccw_rbn   rbn   gnd 0.5f
Ccw_xa    xa    gnd 2f
Ccw_xb    xb    gnd 2f
Ccw_ra    ra    gnd 2f
Ccw_rb    rb    gnd 2f
Ccw_chopb chopb gnd 2f
Ccw_chopt chopt gnd 2f
Ccw_k1    k1    gnd 0.5f
Ccw_clk   clk   gnd 0.5f
.ends ta_replica

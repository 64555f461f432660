* ============================================================================
* arbiter_c.sp  tap arbiter, first rising edge after arm, held
* ============================================================================
* Both grant nodes are precharged while arm is low. Once armed, the first input to rise
* discharges its node and the decision is held, both ways, until arm falls: neither input's
* later edges can change it. q is 1 unless the slow input (a) won.
.subckt arbiter_c a b arm q vdd gnd

* ---- grant node g1, low when a came first ----------------------------------
XMr1 g1 arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; precharge
XMk1 g1 g2  vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; holds the loser high
XMc1 g1 g2  s1  gnd sg13_lv_nmos w=1.0u l=0.13u
XMa1 s1 a   f   gnd sg13_lv_nmos w=1.0u l=0.13u       ; input at the bottom: the cross device above is on, so a acts at once

* ---- grant node g2, low when b came first ----------------------------------
XMr2 g2 arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMk2 g2 g1  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMc2 g2 g1  s2  gnd sg13_lv_nmos w=1.0u l=0.13u
XMb2 s2 b   f   gnd sg13_lv_nmos w=1.0u l=0.13u

* ---- footer, shared: no path through an input while precharged ------------
XMf  f  arm gnd gnd sg13_lv_nmos w=2.0u l=0.13u

* ---- metastability filter: ya high only once g2 - g1 exceeds a threshold ---
XMfa  ya g1 g2 vdd sg13_lv_pmos w=0.6u l=0.13u
XMfan ya g1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMfb  yb g2 g1 vdd sg13_lv_pmos w=0.6u l=0.13u        ; twin of the ya side, grant-node loads equal
XMfbn yb g2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* ---- output ----------------------------------------------------------------
XMon q ya gnd gnd sg13_lv_nmos w=0.4u l=0.13u         ; word bit, ~3 fF with the wire
XMop q ya vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* ---- estimated wire loads --------------------------------------------------
Ccw_g1 g1 gnd 0.5f
Ccw_g2 g2 gnd 0.5f
Ccw_ya ya gnd 0.5f
Ccw_yb yb gnd 0.5f
Ccw_q  q  gnd 1f
.ends arbiter_c

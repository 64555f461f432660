* ============================================================================
* arbiter_b.sp  tap arbiter, first falling edge after arm, held
* ============================================================================
* The dual of arbiter_c: both grant nodes are held low while armb is high. Once armed, the
* first input to fall charges its node and the decision is held until armb rises again.
* q is 1 when the fast input (b) fell first.
.subckt arbiter_b a b armb q vdd gnd

* ---- grant node h1, high when a fell first ---------------------------------
XMr1 h1 armb gnd gnd sg13_lv_nmos w=0.3u l=0.13u      ; held low while disarmed
XMk1 h1 h2   gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; holds the loser low
XMc1 h1 h2   s1  vdd sg13_lv_pmos w=2.0u l=0.13u
XMa1 s1 a    f   vdd sg13_lv_pmos w=2.0u l=0.13u      ; input at the header side: the cross device is on, so a acts at once

* ---- grant node h2, high when b fell first ---------------------------------
XMr2 h2 armb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMk2 h2 h1   gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMc2 h2 h1   s2  vdd sg13_lv_pmos w=2.0u l=0.13u
XMb2 s2 b    f   vdd sg13_lv_pmos w=2.0u l=0.13u

* ---- header, shared: no path through an input while disarmed --------------
XMf  f  armb vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* ---- metastability filter: zb low only once h2 - h1 exceeds a threshold ----
XMfa  za h1 h2 gnd sg13_lv_nmos w=0.3u l=0.13u        ; twin of the zb side, grant-node loads equal
XMfap za h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMfb  zb h2 h1 gnd sg13_lv_nmos w=0.3u l=0.13u
XMfbp zb h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* ---- output ----------------------------------------------------------------
XMon q zb gnd gnd sg13_lv_nmos w=0.4u l=0.13u         ; word bit, ~3 fF with the wire
XMop q zb vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* ---- estimated wire loads --------------------------------------------------
Ccw_h1 h1 gnd 0.5f
Ccw_h2 h2 gnd 0.5f
Ccw_za za gnd 0.5f
Ccw_zb zb gnd 0.5f
Ccw_q  q  gnd 1f
.ends arbiter_b

* ============================================================================
* tdc.sp  Vernier-ring TDC level
* ============================================================================
.subckt tdc ref div rst_n cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ibias
+ nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf tdc_en
+ ls0 ls1 ls2 ls3 ls4 lf0 lf1 lf2 lf3 lf4 ta_up vdd gnd

* ---- front end -------------------------------------------------------------
Xpre  ref div rst_n sgn cal done s_ref s_div lead lag rst_tdc vdd gnd prelogic
Xsgn  s_ref s_div sgn sgn_b vdd gnd arbiter_a
Xta   lead lag ta_en tc0 tc1 tc2 tc3 tc4 tc5 lead_t lag_t vdd gnd time_amp

* ---- ring starts, the fast ring's line, sampler clock ----------------------
Xst   lead_t lag_t edb cal maxf ibias lead_s lag_s srst fgo fgob lx lc lcb vdd gnd ring_start

* ---- rings -----------------------------------------------------------------
Xrs   lead_s sel0 sel1 sel2 sel3 sel4 sel5 sel6 sv1 sv2 sv3 sv4 sv5 sv6 sv7
+     st1 st2 st3 st4 st5 st6 st7 vdd gnd ring_slow
Xrf   lag_s fu1 fu3 fu7
+     ft1 ft2 ft3 ft4 ft5 ft6 ft7 vdd gnd ring_fast

* ---- phase sample, window, arming, tdc_en, done ----------------------------
Xctl  sv1 sv2 sv3 sv4 sv5 sv6 sv7 lc lcb fu3 fu7 fgo maxf cal
+     sel0 sel1 sel2 sel3 sel4 sel5 sel6 nfb0 nfb1 nfb2 nfb3 nfb4 ncb0 ncb1 cs arm3 arm3b arm4 arm4b
+     edb tdc_en done nfa0 nfa1 nfa2 nfa3 nfa4 nca0 nca1 nca2 nca3 nca4
+     ls0 ls1 ls2 ls3 ls4 lf0 lf1 lf2 lf3 lf4 ncb2 ncb3 ncb4 vdd gnd tdc_ctl

* ---- lap counts and range --------------------------------------------------
Xcnt  cs fu1 srst cal lx nfb0 ncb0 nfa0 nfa1 nfa2 nfa3 nfa4 nca0 nca1 nca2 nca3 nca4 maxf vdd gnd ring_counter

* ---- tap arbiters: th[e - 1] = 1 when the fast ring's stage-edge e came first ---
* Odd stage-edges are falling node edges (arbiter_b), even ones rising (arbiter_c).
Xa1   st1 ft1 fgob  th0  vdd gnd arbiter_b
Xa2   st2 ft2 fgo   th1  vdd gnd arbiter_c
Xa3   st3 ft3 fgob  th2  vdd gnd arbiter_b
Xa4   st4 ft4 fgo   th3  vdd gnd arbiter_c
Xa5   st5 ft5 fgob  th4  vdd gnd arbiter_b
Xa6   st6 ft6 fgo   th5  vdd gnd arbiter_c
Xa7   st7 ft7 fgob  th6  vdd gnd arbiter_b
Xa8   st1 ft1 arm3  th7  vdd gnd arbiter_c
Xa9   st2 ft2 arm3b th8  vdd gnd arbiter_b
Xa10  st3 ft3 arm3  th9  vdd gnd arbiter_c
Xa11  st4 ft4 arm4b th10 vdd gnd arbiter_b
Xa12  st5 ft5 arm4  th11 vdd gnd arbiter_c
Xa13  st6 ft6 arm4b th12 vdd gnd arbiter_b
Xa14  st7 ft7 arm4  th13 vdd gnd arbiter_c

* ---- replica race for the trim ---------------------------------------------
Xtarep ref rep_en chop rep_ya rep_yb rep_q rep_xa rep_xb rep_ra rep_rb ta_up vdd gnd ta_replica
Xtacpy rep_xa rep_xb vdd tc0 tc1 tc2 tc3 tc4 tc5 rep_ya rep_yb vdd gnd time_amp
Xtaarb rep_ra rep_rb rep_q rep_qb vdd gnd arbiter_a

.ends tdc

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

* ---- ring starts and the fast ring's delay line ----------------------------
Xst   lead_t lag_t rst_n cal lead_s lag_s lag_b smp vdd gnd ring_start

* ---- rings -----------------------------------------------------------------
Xrs   lead_s ren run smp ncb2 ncb3 ncb4 ibias s1 s2 s3 s4 s5 s6 s7 sr1 h1 h4 h5 clr clrb vdd gnd ring_slow
Xrf   lag_s ren run ibias f1 f2 f3 f4 f5 f6 f7 fr1 vdd gnd ring_fast

* ---- window choice, freeze, tdc_en, done -----------------------------------
Xctl  lag_b h4 h5 sr1 rst_n ncb2 ncb3 ncb4 clrb th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11
+ th12 th13 maxf run edgedet tdc_en done ren nfa0 nfa1 nfa2 nfa3 nfa4 nca0 nca1 nca2 nca3 nca4 nfb2
+ nfb3 nfb4 ls0 ls1 ls2 ls3 ls4 lf0 lf1 lf2 lf3 lf4 vdd gnd tdc_ctl

* ---- tap arbiters: th[e - 1] = fast first at fast stage-edge e -------------
Xa1   s1 f1 clr clrb wa1 th0  vdd gnd arbiter_c
Xb2   s2 f2 clr clrb wb2 th1  vdd gnd arbiter_b
Xa3   s3 f3 clr clrb wa3 th2  vdd gnd arbiter_c
Xb4   s4 f4 clr clrb wb4 th3  vdd gnd arbiter_b
Xa5   s5 f5 clr clrb wa5 th4  vdd gnd arbiter_c
Xb6   s6 f6 clr clrb wb6 th5  vdd gnd arbiter_b
Xa7   s7 f7 clr clrb wa7 th6  vdd gnd arbiter_c
Xb1   s1 f1 clr clrb wb1 th7  vdd gnd arbiter_b
Xa2   s2 f2 clr clrb wa2 th8  vdd gnd arbiter_c
Xb3   s3 f3 clr clrb wb3 th9  vdd gnd arbiter_b
Xa4   s4 f4 clr clrb wa4 th10 vdd gnd arbiter_c
Xb5   s5 f5 clr clrb wb5 th11 vdd gnd arbiter_b
Xa6   s6 f6 clr clrb wa6 th12 vdd gnd arbiter_c
Xb7   s7 f7 clr clrb wb7 th13 vdd gnd arbiter_b

* ---- lap counters ----------------------------------------------------------
Xcnt  sr1 fr1 edgedet lead lag cal nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1
+     nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 maxf vdd gnd ring_counter

* ---- replica race for the trim ---------------------------------------------
Xtarep ref rep_en chop rep_ya rep_yb rep_q rep_xa rep_xb rep_ra rep_rb ta_up vdd gnd ta_replica
Xtacpy rep_xa rep_xb vdd tc0 tc1 tc2 tc3 tc4 tc5 rep_ya rep_yb vdd gnd time_amp
Xtaarb rep_ra rep_rb rep_q rep_qb vdd gnd arbiter_a

.ends tdc

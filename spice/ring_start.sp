* ============================================================================
* ring_start.sp  ring starts, fast ring's line, sampler clock
* ============================================================================
* All three paths begin with the same inverter and start gate, so their gate delays cancel:
* the fast ring starts exactly four slow stages (line stages 1-4) later relative to lag than
* the slow ring relative to lead, and the phase samplers close at lag with the slow ring's own
* start delay and a set lag behind it. Every line stage is a ring_slow stage with its node
* buffer's load.
.subckt ring_start lead_t lag_t edb cal maxf ibias lead_s lag_s srst fgo fgob lx lc lcb vdd gnd

* ---- bias sink -------------------------------------------------------------
XMdn ibias ibias gnd gnd sg13_lv_nmos w=1.0u l=1u      ; takes the TDC's share of ibias (50 uA); nothing here is biased

* ---- slow ring start -------------------------------------------------------
XMas1 sa  lead_t gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMas2 sa  lead_t vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMat1 sn  sa     gnd gnd sg13_lv_nmos w=2.0u l=0.13u   ; a ring stage's drive
XMat2 sn  sa     vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMsr1 srst sn    gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; high clears the slow count while lead is low
XMsr2 srst sn    vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XMcs1 sc  sn  xs gnd sg13_lv_nmos w=2.6u l=0.13u       ; the ring's stage 1 input
XMcs2 xs  edb gnd gnd sg13_lv_nmos w=6.0u l=0.13u      ; stop at edgedet
XMcs3 sc  sn  vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMcs4 sc  edb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMds1 lead_s sc gnd gnd sg13_lv_nmos w=2.0u l=0.13u    ; 6 um start device and wire
XMds2 lead_s sc vdd vdd sg13_lv_pmos w=4.0u l=0.13u

* ---- fast ring start: the same path with line stages 1-4 -------------------
XMaf1 fa  lag_t gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMaf2 fa  lag_t vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMat3 fn  fa  gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMat4 fn  fa  vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XCsr3 fn  gnd cap_cmim w=1.2u l=1.2u                   ; srst's gate load, as on sn
XMf1n f1  fn  gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMf1p f1  fn  vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XRf1  f1  fb1 gnd rppd w=0.5u l=3.3u
XMf1u fu1 f1  gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMf1v fu1 f1  vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMf2n f2  fb1 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMf2p f2  fb1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XRf2  f2  fb2 gnd rppd w=0.5u l=3.3u
XMf2u fu2 f2  gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMf2v fu2 f2  vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMf3n f3  fb2 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMf3p f3  fb2 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XRf3  f3  fb3 gnd rppd w=0.5u l=3.3u
XMf3u fu3 f3  gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMf3v fu3 f3  vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMf4n f4  fb3 gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMf4p f4  fb3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XRf4  f4  fb4 gnd rppd w=0.5u l=3.3u
XMf4u fu4 f4  gnd gnd sg13_lv_nmos w=0.8u l=0.13u      ; drives fgo
XMf4v fu4 f4  vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMlx1 lx  fu4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u      ; lag through the line: the late range check
XMlx2 lx  fu4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcf1 fc  fb4 xf gnd sg13_lv_nmos w=2.6u l=0.13u
XMcf2 xf  edb gnd gnd sg13_lv_nmos w=6.0u l=0.13u
XMcf3 fc  fb4 vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMcf4 fc  edb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMdf1 lag_s fc gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMdf2 lag_s fc vdd vdd sg13_lv_pmos w=4.0u l=0.13u

* ---- sampler clock: lc high holds the samples, from lag or maxf, never in cal ---
XMac1 ca  lag_t gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMac2 ca  lag_t vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMat5 cn  ca  gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMat6 cn  ca  vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XCsr5 cn  gnd cap_cmim w=1.2u l=1.2u
XMci1 calb cal gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMci2 calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMcc1 cc  cn   xc gnd sg13_lv_nmos w=2.6u l=0.13u
XMcc2 xc  calb gnd gnd sg13_lv_nmos w=6.0u l=0.13u
XMcc3 cc  cn   vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMcc4 cc  calb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMcd1 cd  cc   gnd gnd sg13_lv_nmos w=1.0u l=0.13u     ; ring stage 1's place
XMcd2 cd  cc   vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XCcd  cd  gnd cap_cmim w=4.4u l=4.4u                   ; samples ~0.7 t_s after the slow start
XMce1 cm  cd   gnd gnd sg13_lv_nmos w=1.0u l=0.13u     ; NOR with maxf: the ring's node buffer's place
XMce2 cm  maxf gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMce3 cm  cd   ye  vdd sg13_lv_pmos w=2.0u l=0.13u
XMce4 ye  maxf vdd vdd sg13_lv_pmos w=2.0u l=0.13u
* lc = NOT cm in one weak stage, lcb = cm in two strong ones: the samplers' PMOS side, slower
* to respond, closes later, and a rising and a falling node are sampled within ~4 ps of each
* other at every corner (sampler bench, typ, slow, fast).
XMkl1 lc  cm   gnd gnd sg13_lv_nmos w=0.8u l=0.13u     ; seven 2.0 um gates
XMkl2 lc  cm   vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMcg1 cmb cm   gnd gnd sg13_lv_nmos w=1.2u l=0.13u
XMcg2 cmb cm   vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMcg3 lcb cmb  gnd gnd sg13_lv_nmos w=2.4u l=0.13u     ; seven 2.2 um gates
XMcg4 lcb cmb  vdd vdd sg13_lv_pmos w=4.8u l=0.13u

* ---- fast ring started, low in cal and after a saturated conversion ---------
* fgo arms the rising-edge tap arbiters 1-7, fgob their falling-edge twins, both within a few
* ps of each other and ~0.1 ns ahead of the fast ring's first tap edge.
XMgf1 fgn fu4  gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMgf2 fgn cal  gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMgf3 fgn maxf gnd gnd sg13_lv_nmos w=1.0u l=0.13u     ; a late lag must not arm and move th after tdc_en
XMgf4 fgn fu4  yf1 vdd sg13_lv_pmos w=3.0u l=0.13u
XMgf5 yf1 cal  yf2 vdd sg13_lv_pmos w=3.0u l=0.13u
XMgf6 yf2 maxf vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMgb1 fgob fgn gnd gnd sg13_lv_nmos w=1.5u l=0.13u     ; four falling-edge arbiters
XMgb2 fgob fgn vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMgc1 fgc  fgn gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMgc2 fgc  fgn vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMgd1 fgo  fgc gnd gnd sg13_lv_nmos w=2.0u l=0.13u     ; three rising-edge arbiters and the latches
XMgd2 fgo  fgc vdd vdd sg13_lv_pmos w=4.0u l=0.13u

* ---- node buffer loads: seven mux gates and a sampler each, ~10 fF --------
XCf1 fu1 gnd cap_cmim w=2.5u l=2.5u
XCf2 fu2 gnd cap_cmim w=2.5u l=2.5u
XCf3 fu3 gnd cap_cmim w=2.5u l=2.5u
XCf4 fu4 gnd cap_cmim w=2.5u l=2.5u

* ---- estimated wire loads --------------------------------------------------
Ccw_sn sn gnd 1f
Ccw_fn fn gnd 1f
Ccw_f1 f1 gnd 1f
Ccw_f2 f2 gnd 1f
Ccw_f3 f3 gnd 1f
Ccw_f4 f4 gnd 1f
Ccw_cn cn gnd 1f
Ccw_ls lead_s gnd 4f         ; to ring_slow's start, ~25 um
Ccw_gs lag_s  gnd 4f
Ccw_lc lc     gnd 3f
Ccw_lcb lcb   gnd 3f
Ccw_fgo fgo   gnd 3f
Ccw_fgob fgob gnd 3f
.ends ring_start

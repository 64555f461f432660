* prelogic: the TDC's pre-logic (source thesis, section 3.2.3): sampling flops, reset generator,
* lead/lag multiplexer held by the sign, max timer and small phase-error detector (SPED).
*
* Sampling. ref and div clock two equal kit flops (D tied high): s_ref, s_div rise on the first
* edge of each after a reset and stay high until the next reset, as in a PFD. They leave the
* block for the external sign arbiter (an arbiter_a, a = s_ref, b = s_div), whose q comes back as
* sign (1 = ref first). That arbiter holds its grant while either input is high.
*
* Lead/lag. The sampled edges each pass an equal delay line (~0.8 ns at typ; with a 20 ps input
* the sign settles ~0.35 ns before the edges reach the multiplexer), so that sign is set first: lead = sign ? ref path : div path, lag the other. The multiplexer is two
* pairs of equal transmission gates, so both paths through it are the same path (no systematic
* lead/lag offset from the mux). sign changes only while both paths are at the same level (it is
* released by the reset, and both flops clear together), so no glitch reaches the rings. A skew
* too small for the arbiter to resolve within the delay starts the rings in the wrong order;
* the rings then read a catch-up at the first stage, an error of at most that skew plus one step.
*
* Calibration (DR-4). cal = 1 forces lead and lag high (both rings run), suppresses the reset
* and max, and holds the sampling flops cleared, so the first conversion after cal starts clean.
*
* Reset (NOR x PFD x done). rst_tdc = s_ref . s_div . NOR(ref, div) . done . !cal, or !rst_n.
* done is tdc_en from tdc_hold (the conversion has been copied into the hold bank). rst_tdc
* clears the sampling flops through a kit delay cell (kit-notes: a flop reset needs a delay in
* its path), which sets the reset pulse to about the delay plus the flops' clear time; the flops
* clearing drops lead and lag, which stops the rings. rst_tdc also goes out to the rings'
* counters. A stopped div never sets s_div, so no reset comes: the flops, lead and the slow ring
* stay as they are, maxf stays high and tdc_en fires once, so valid stops toggling until div
* returns (second review, case 3; the logic reads no toggle as no sample).
*
* Max timer. maxf rises when lag has not come within T of lead (a flop clocked by lead delayed by
* T samples lag), or T after lag (the catch-up, at most ~0.6 ns after lag, is then overdue). Both
* causes stay until the reset; tdc_hold forces edgedet with maxf. T is three kit delay cells:
* measured 1.40 ns at typ and 2.00 ns at the slow corner (over its 1.8 ns limit, docs/failures.md).
*
* SPED. sped = 1 when lag came less than about one short kit delay cell (dlygate4sd1, nominally
* ~130 ps; threshold not yet measured) after lead: a flop clocked by lag, delayed by one such
* cell, samples lead delayed by two (source thesis, section 3.2.5). It is exported for the TDC
* level; ring_counter already reads N_C = N_F = 1 for such inputs (its counts start at 1 and
* skip the first lap edge), so the level may use sped as a check or leave it open.
*
* Loads: lead and lag each drive their ring's start input and two kit delay cell inputs (the max
* timer's and the SPED's), so their loads match.
.subckt prelogic ref div rst_n sign cal done s_ref s_div lead lag maxf rst_tdc sped vdd gnd
* ---------------- sampling flops (equal cells, equal loads) ----------------
Xtie  hi vdd gnd sg13g2_tiehi                       ; D of both sampling flops
Xfr   qr nqr ref hi clr_n vdd gnd sg13g2_dfrbp_1 ; ref sampler; its Q drives one delay line and one buffer (~6 fF)
Xfd   qd nqd div hi clr_n vdd gnd sg13g2_dfrbp_1 ; div sampler, twin of Xfr
* buffers to the sign arbiter and the PFD gate: their inputs load the later edge differently
* from the earlier one (the latch or gate has already switched); with the and4 on the flops'
* outputs the ref-first skew came out 2.2 ps short and the div-first one 0.2 ps (docs/failures.md).
XMb1n bqr qr gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small first inverter: light load on the flop
XMb1p bqr qr vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ;
XMb2n s_ref bqr gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; drives the arbiter input (~6 fF) and wire
XMb2p s_ref bqr vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ;
XMb3n bqd qd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; twin of Mb1n
XMb3p bqd qd vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ;
XMb4n s_div bqd gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; twin of Mb2n
XMb4p s_div bqd vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ;
* ---------------- reset generator: NOR x PFD x done, suppressed by cal ----------------
Xnr   nrd ref div vdd gnd sg13g2_nor2_1             ; both inputs low again: half a period after the edges
Xa2a  pf2 s_ref s_div vdd gnd sg13g2_and2_1    ; PFD term (both sampled), taken after the buffers so
Xa2b  pfx s_div s_ref vdd gnd sg13g2_and2_1    ; ... the delay lines never see it; its twin with the pins swapped
*                                              ; gives s_ref and s_div equal loads (one A pin, one B pin each)
Xa3   pfd pf2 nrd done vdd gnd sg13g2_and3_1    ; PFD x NOR x done
Xrc   rgen cal pfd vdd gnd sg13g2_nor2b_1           ; rgen = pfd . !cal
Xro   rst_tdc rgen rst_n vdd gnd sg13g2_nand2b_1    ; rst_tdc = rgen | !rst_n; drives the counters' clear (~20 fF)
Xdr   rdl rst_tdc vdd gnd sg13g2_dlygate4sd3_1      ; reset-path delay (kit-notes), sets the reset pulse width
Xcl   clr_n rdl cal vdd gnd sg13g2_nor2_1           ; flops cleared by the delayed reset or by cal
* ---------------- lead/lag delay lines: four equal inverters a path ----------------
* 0.5 um channels: 0.5-1 um^2 gates (sigma(Vt) ~5.5 mV NMOS, ~2.2 mV PMOS) and a line of
* ~0.8 ns at typ. 0.35 um channels (~0.5 ns) were too short: a 20 ps ref-first input let the
* sign settle after the ref path had reached the mux, and lag glitched (docs/failures.md).
XMr1n r1 qr    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1 ; stage 1 (ref path)
XMr1p r1 qr    vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1 m=1 ; 2:1 P/N for equal edges
XMr2n r2 r1    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1 ; stage 2
XMr2p r2 r1    vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1 m=1 ;
XMr3n r3 r2    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1 ; stage 3
XMr3p r3 r2    vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1 m=1 ;
XMd1n d1 qd    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1 ; stage 1 (div path), twin of Mr1n
XMd1p d1 qd    vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1 m=1 ;
XMd2n d2 d1    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1 ; stage 2
XMd2p d2 d1    vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1 m=1 ;
XMd3n d3 d2    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1 ; stage 3
XMd3p d3 d2    vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1 m=1 ;
* stage 4: NAND(x3, !cal) = path | cal, the calibration force in the last stage of each line
XMcbn calb cal gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; cal inverted (static during conversions)
XMcbp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ;
XMr4a ra r3   r4x gnd sg13_lv_nmos w=2.0u l=0.5u ng=1 m=1 ; NAND stack, twice a stage's NMOS for the series pair
XMr4b r4x calb gnd gnd sg13_lv_nmos w=2.0u l=0.5u ng=1 m=1 ;
XMr4p ra r3   vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1 m=1 ; signal pull-up
XMr4c ra calb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; cal pull-up (static), small
XMd4a da d3   d4x gnd sg13_lv_nmos w=2.0u l=0.5u ng=1 m=1 ; twin of Mr4a
XMd4b d4x calb gnd gnd sg13_lv_nmos w=2.0u l=0.5u ng=1 m=1 ; twin of Mr4b
XMd4p da d3   vdd vdd sg13_lv_pmos w=2.0u l=0.5u ng=1 m=1 ; twin of Mr4p
XMd4c da calb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; twin of Mr4c
* ---------------- multiplexer: equal transmission gates, selected by sign ----------------
XMsbn signb sign gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; local sign inverter, minimum load on sign
XMsbp signb sign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ;
XMt1n ldm sign ra  gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; lead <- ref path when sign = 1; small gates keep the sign's load light (~6 fF)
XMt1p ldm signb ra vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ;
XMt2n ldm signb da gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; lead <- div path when sign = 0
XMt2p ldm sign da  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ;
XMt3n lgm sign da  gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; lag <- div path when sign = 1
XMt3p lgm signb da vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ;
XMt4n lgm signb ra gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; lag <- ref path when sign = 0
XMt4p lgm sign ra  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ;
* ---------------- output buffers: two inverters, sized for a ring's start input (~15 fF) ----------------
XMl1n ldn ldm gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; light load on the mux node
XMl1p ldn ldm vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ;
XMl2n lead ldn gnd gnd sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; x2: drives start, two delay cells and the wire
XMl2p lead ldn vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ;
XMg1n lgn lgm gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; twin of Ml1n
XMg1p lgn lgm vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ;
XMg2n lag lgn gnd gnd sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; twin of Ml2n
XMg2p lag lgn vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ;
* ---------------- max timer: T = three kit delay cells (1.40 ns typ, 2.00 ns slow) ----------------
Xml1  ml1 lead vdd gnd sg13g2_dlygate4sd3_1 ; lead's timer, cell 1 of 3
Xml2  ml2 ml1  vdd gnd sg13g2_dlygate4sd3_1 ; cell 2
Xml3  ml3 ml2  vdd gnd sg13g2_dlygate4sd3_1 ; cell 3: lead + T
Xmg1  mg1 lag  vdd gnd sg13g2_dlygate4sd3_1 ; lag's timer, twin chain
Xmg2  mg2 mg1  vdd gnd sg13g2_dlygate4sd3_1 ;
Xmg3  mg3 mg2  vdd gnd sg13g2_dlygate4sd3_1 ; lag + T: the catch-up is overdue
Xsgn  lgsn lgs vdd gnd sg13g2_inv_1           ; lag absent, from the SPED's delayed lag
Xmf   mq nmq ml3 lgsn clr_n vdd gnd sg13g2_dfrbp_1 ; at lead + T: lag not yet come -> mq = 1, held to the reset
Xmo   mraw mq mg3 vdd gnd sg13g2_or2_1        ; either cause
Xmc   maxf cal mraw vdd gnd sg13g2_nor2b_1     ; maxf = mraw . !cal; drives edgedet and a hold flop
* ---------------- SPED: lag before lead + ~130 ps ----------------
Xsl1  ls1 lead vdd gnd sg13g2_dlygate4sd1_1   ; lead, delayed by one short cell ...
Xsl2  lss ls1  vdd gnd sg13g2_dlygate4sd1_1   ; ... plus one more (~130 ps beyond lag's cell)
Xsg1  lgs lag  vdd gnd sg13g2_dlygate4sd1_1   ; lag, delayed by one short cell (matches lead's load)
Xssn  lssn lss vdd gnd sg13g2_inv_1           ; lead + 130 ps not yet come
Xsf   sped nsp lgs lssn clr_n vdd gnd sg13g2_dfrbp_1 ; sampled on lag: sped = 1 for inputs under ~130 ps
* ---------------- estimated wire loads ----------------
Ccw_s_ref s_ref gnd 3f ; estimated wire load (to the sign arbiter, ~20 um)
Ccw_s_div s_div gnd 3f ; estimated wire load (twin)
Ccw_ra ra gnd 1.5f     ; estimated wire load (delay line to mux, ~10 um)
Ccw_da da gnd 1.5f     ; estimated wire load (twin)
Ccw_ldm ldm gnd 1f     ; estimated wire load
Ccw_lgm lgm gnd 1f     ; estimated wire load
Ccw_lead lead gnd 5f   ; estimated wire load (to the slow ring's start, ~30 um)
Ccw_lag lag gnd 5f     ; estimated wire load (to the fast ring's start, ~30 um)
Ccw_rst rst_tdc gnd 8f ; estimated wire load (to the counters across the TDC, ~50 um)
Ccw_sign sign gnd 1f   ; estimated wire load
.ends prelogic

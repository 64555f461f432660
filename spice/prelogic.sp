* ============================================================================
* prelogic.sp  sampling flops, sign mux, reset generator
* ============================================================================
.subckt prelogic ref div rst_n sign cal done s_ref s_div lead lag rst_tdc vdd gnd

* ---- sampling flops: pulsed AOI latch ---------------------------------------
* One wide stage from the input edge to the held node x, one inverter to the arbiter. The kit
* flop's five minimum-size stages and two buffers held about 5 ps (1 sigma) of the sign's offset.
XMcin clr clr_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u    ; clear, active high
XMcip clr clr_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* ref sampler: rx = AOI22(ref, rpw, qr, clr_n)
XMrp1n rp1 ref gnd gnd sg13_lv_nmos w=0.3u l=0.13u     ; set window closes ~0.3 ns after ref, small load on ref
XMrp1p rp1 ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMrp2n rp2 rp1 gnd gnd sg13_lv_nmos w=0.3u l=0.5u      ; long channel: the window outlasts the hold loop several times
XMrp2p rp2 rp1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XMrw1n rpw rp2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u     ; rpw = NOR(rp2, clr): no set when the clear ends with ref high
XMrw2n rpw clr gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMrw1p rpw rp2 rpx vdd sg13_lv_pmos w=2.0u l=0.13u
XMrw2p rpx clr vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMrs1n rx  ref rsx gnd sg13_lv_nmos w=4.0u l=0.13u     ; ref at the top: rsx already sits at gnd
XMrs2n rsx rpw gnd gnd sg13_lv_nmos w=4.0u l=0.13u     ; 4 um pair sets the offset: sigma(Vt) ~5.4 mV each
XMrk1n rx  qr  rkx gnd sg13_lv_nmos w=0.5u l=0.13u     ; hold, off before the set
XMrk2n rkx clr_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMrs1p rx  ref rxp vdd sg13_lv_pmos w=0.5u l=0.13u     ; weak pull-ups: light load on ref
XMrs2p rx  rpw rxp vdd sg13_lv_pmos w=0.5u l=0.13u
XMrk1p rxp qr  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrk2p rxp clr_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrqn  qr  rx  gnd gnd sg13_lv_nmos w=1.0u l=0.13u     ; qr: line input and hold, apart from s_ref so
XMrqp  qr  rx  vdd vdd sg13_lv_pmos w=2.0u l=0.13u     ; the arbiter's load never reaches the line
XMron  s_ref rx gnd gnd sg13_lv_nmos w=2.0u l=0.13u    ; arbiter input, two and2 pins, wire (~9 fF)
XMrop  s_ref rx vdd vdd sg13_lv_pmos w=4.0u l=0.13u

* div sampler, twin of the ref sampler
XMdp1n dp1 div gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMdp1p dp1 div vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMdp2n dp2 dp1 gnd gnd sg13_lv_nmos w=0.3u l=0.5u
XMdp2p dp2 dp1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XMdw1n dpw dp2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMdw2n dpw clr gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMdw1p dpw dp2 dpx vdd sg13_lv_pmos w=2.0u l=0.13u
XMdw2p dpx clr vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMds1n dx  div dsx gnd sg13_lv_nmos w=4.0u l=0.13u
XMds2n dsx dpw gnd gnd sg13_lv_nmos w=4.0u l=0.13u
XMdk1n dx  qd  dkx gnd sg13_lv_nmos w=0.5u l=0.13u
XMdk2n dkx clr_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMds1p dx  div dxp vdd sg13_lv_pmos w=0.5u l=0.13u
XMds2p dx  dpw dxp vdd sg13_lv_pmos w=0.5u l=0.13u
XMdk1p dxp qd  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMdk2p dxp clr_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMdqn  qd  dx  gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMdqp  qd  dx  vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMdon  s_div dx gnd gnd sg13_lv_nmos w=2.0u l=0.13u
XMdop  s_div dx vdd vdd sg13_lv_pmos w=4.0u l=0.13u

* ---- reset: NOR x done, off in cal ----------------------------------------------
* No PFD term: a conversion that saturates without a div edge must still reset, or every
* later period would pass with tdc_en held high. done only rises once a conversion ended.
Xnr   nrd ref div vdd gnd sg13g2_nor2_1             ; both inputs low again: half a period after the edges
Xa2a  pf2 s_ref s_div vdd gnd sg13g2_and2_1    ; load twins on s_ref and s_div, left as the sign path was matched
Xa2b  pfx s_div s_ref vdd gnd sg13g2_and2_1
Xa3   pfd nrd done vdd gnd sg13g2_and2_1        ; NOR x done
Xrc   rgen cal pfd vdd gnd sg13g2_nor2b_1           ; rgen = pfd . !cal
* The clear is a pulse: done falls only once lead and lag have fallen through the lines and
* the TDC has settled, ~3 ns later, and a level reset would still hold the latches at the
* next reference edge.
XMrd1 rgm rgen gnd gnd sg13_lv_nmos w=0.3u l=1u     ; pulse width ~0.8 ns at typ: a 0.36 ns clear left
XMrd2 rgm rgen vdd vdd sg13_lv_pmos w=0.6u l=1u     ; the latches set at typ
XCrd2 rgm gnd cap_cmim w=2.9u l=2.9u
XMrd3 rgd rgm gnd gnd sg13_lv_nmos w=0.3u l=0.13u   ; rgd = rgen delayed
XMrd4 rgd rgm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xrp   rpl rgd rgen vdd gnd sg13g2_nor2b_1           ; rpl = rgen . !rgd
Xro   rst_tdc rpl rst_n vdd gnd sg13g2_nand2b_1     ; rst_tdc = rpl | !rst_n
Xcl   clr_n rst_tdc cal vdd gnd sg13g2_nor2_1       ; latches cleared by the reset or by cal

* ---- lead/lag delay lines ---------------------------------------------------
* ~0.7 ns from s_ref to ra at typ, so the sign settles before the edges reach the mux (0.5 ns let lag glitch).
XMr1n r1 qr    gnd gnd sg13_lv_nmos w=0.5u l=0.5u ; stage 1 (ref path), half width: less load on qr
XMr1p r1 qr    vdd vdd sg13_lv_pmos w=1.0u l=0.5u ; 2:1 P/N for equal edges
XMr2n r2 r1    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ; stage 2
XMr2p r2 r1    vdd vdd sg13_lv_pmos w=2.0u l=0.5u
XMr3n r3 r2    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ; stage 3
XMr3p r3 r2    vdd vdd sg13_lv_pmos w=2.0u l=0.5u
XMd1n d1 qd    gnd gnd sg13_lv_nmos w=0.5u l=0.5u ; stage 1 (div path), twin of Mr1n
XMd1p d1 qd    vdd vdd sg13_lv_pmos w=1.0u l=0.5u
XMd2n d2 d1    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ; stage 2
XMd2p d2 d1    vdd vdd sg13_lv_pmos w=2.0u l=0.5u
XMd3n d3 d2    gnd gnd sg13_lv_nmos w=1.0u l=0.5u ; stage 3
XMd3p d3 d2    vdd vdd sg13_lv_pmos w=2.0u l=0.5u
* last stage forces the path high in cal
XMcbn calb cal gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; cal inverted (static during conversions)
XMcbp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMr4a ra r3   r4x gnd sg13_lv_nmos w=2.0u l=0.5u ; NAND stack, twice a stage's NMOS for the series pair
XMr4b r4x calb gnd gnd sg13_lv_nmos w=2.0u l=0.5u
XMr4p ra r3   vdd vdd sg13_lv_pmos w=2.0u l=0.5u ; signal pull-up
XMr4c ra calb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; cal pull-up (static), small
XMd4a da d3   d4x gnd sg13_lv_nmos w=2.0u l=0.5u ; twin of Mr4a
XMd4b d4x calb gnd gnd sg13_lv_nmos w=2.0u l=0.5u ; twin of Mr4b
XMd4p da d3   vdd vdd sg13_lv_pmos w=2.0u l=0.5u ; twin of Mr4p
XMd4c da calb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; twin of Mr4c

* ---- lead/lag mux, held by sign ---------------------------------------------
XMsbn signb sign gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; local sign inverter, minimum load on sign
XMsbp signb sign vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMt1n ldm sign ra  gnd sg13_lv_nmos w=0.5u l=0.13u ; lead <- ref path when sign = 1; small gates keep the sign's load light (~6 fF)
XMt1p ldm signb ra vdd sg13_lv_pmos w=1.0u l=0.13u
XMt2n ldm signb da gnd sg13_lv_nmos w=0.5u l=0.13u ; lead <- div path when sign = 0
XMt2p ldm sign da  vdd sg13_lv_pmos w=1.0u l=0.13u
XMt3n lgm sign da  gnd sg13_lv_nmos w=0.5u l=0.13u ; lag <- div path when sign = 1
XMt3p lgm signb da vdd sg13_lv_pmos w=1.0u l=0.13u
XMt4n lgm signb ra gnd sg13_lv_nmos w=0.5u l=0.13u ; lag <- ref path when sign = 0
XMt4p lgm sign ra  vdd sg13_lv_pmos w=1.0u l=0.13u

* ---- output buffers ---------------------------------------------------------
XMl1n ldn ldm gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; light load on the mux node
XMl1p ldn ldm vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMl2n lead ldn gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; time amplifier input and six counter clears
XMl2p lead ldn vdd vdd sg13_lv_pmos w=4.0u l=0.13u
XMg1n lgn lgm gnd gnd sg13_lv_nmos w=1.0u l=0.13u ; twin of Ml1n
XMg1p lgn lgm vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMg2n lag lgn gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; twin of Ml2n
XMg2p lag lgn vdd vdd sg13_lv_pmos w=4.0u l=0.13u

* ---- estimated wire loads ---------------------------------------------------
Ccw_qr qr gnd 2f
Ccw_qd qd gnd 2f
Ccw_rx rx gnd 1f
Ccw_dx dx gnd 1f
Ccw_s_ref s_ref gnd 3f
Ccw_s_div s_div gnd 3f
Ccw_ra ra gnd 1.5f
Ccw_da da gnd 1.5f
Ccw_ldm ldm gnd 1f
Ccw_lgm lgm gnd 1f
Ccw_lead lead gnd 5f
Ccw_lag lag gnd 5f
Ccw_rst rst_tdc gnd 8f
Ccw_sign sign gnd 1f
.ends prelogic

* ============================================================================
* tdc_ctl.sp  phase samplers, window choice, arming, tdc_en and done
* ============================================================================
.subckt tdc_ctl v1 v2 v3 v4 v5 v6 v7 lc lcb fu3 fu7 fgo maxf cal
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1 x2 x3 x4 x5 x6 x7 cs arm3 arm3b arm4 arm4b edb tdc_en done
+ nfa0 nfa1 nfa2 nfa3 nfa4 nca0 nca1 nca2 nca3 nca4 ls0 ls1 ls2 ls3 ls4 lf0 lf1 lf2 lf3 lf4
+ ncb2 ncb3 ncb4 vdd gnd

* ---- phase samplers on the slow ring's stage outputs ------------------------
* v = NOT n comes from a small inverter at each stage output (ring_slow, with its gate load in
* ring_fast). A clocked inverter (open while lc is low) with a clocked keeper that closes the
* loop from lc's rise holds the sample; one taken on an edge resolves within ~60 ps at slow.
* With a 0.3/0.6 um loop inverter a sample on an edge stayed undecided for 0.4 ns and held two
* window gates half on while the first taps raced.
* a = n sampled, r = u sampled; a node that has left its rest level (odd nodes rest high)
* reads x = 1 below. A sample taken on an edge moves the window by one position, which the
* windows' overlap takes.
XMc1a a1 v1 xa1 vdd sg13_lv_pmos w=1.2u l=0.13u   ; clocked inverter: a = NOT v while open
XMc1b xa1 lc vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMc1c a1 v1 xb1 gnd sg13_lv_nmos w=0.6u l=0.13u
XMc1d xb1 lcb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMk1a a1 r1 ka1 vdd sg13_lv_pmos w=1.6u l=0.13u    ; clocked keeper: a strong loop, so a sample taken
XMk1b ka1 lcb vdd vdd sg13_lv_pmos w=1.6u l=0.13u   ; on an edge resolves before the mux is used
XMk1c a1 r1 kb1 gnd sg13_lv_nmos w=0.8u l=0.13u
XMk1d kb1 lc gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr1n r1 a1 gnd gnd sg13_lv_nmos w=0.8u l=0.13u    ; window NORs, a word bit, the keeper
XMr1p r1 a1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMc2a a2 v2 xa2 vdd sg13_lv_pmos w=1.2u l=0.13u
XMc2b xa2 lc vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMc2c a2 v2 xb2 gnd sg13_lv_nmos w=0.6u l=0.13u
XMc2d xb2 lcb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMk2a a2 r2 ka2 vdd sg13_lv_pmos w=1.6u l=0.13u
XMk2b ka2 lcb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMk2c a2 r2 kb2 gnd sg13_lv_nmos w=0.8u l=0.13u
XMk2d kb2 lc gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr2n r2 a2 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr2p r2 a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMc3a a3 v3 xa3 vdd sg13_lv_pmos w=1.2u l=0.13u
XMc3b xa3 lc vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMc3c a3 v3 xb3 gnd sg13_lv_nmos w=0.6u l=0.13u
XMc3d xb3 lcb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMk3a a3 r3 ka3 vdd sg13_lv_pmos w=1.6u l=0.13u
XMk3b ka3 lcb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMk3c a3 r3 kb3 gnd sg13_lv_nmos w=0.8u l=0.13u
XMk3d kb3 lc gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr3n r3 a3 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr3p r3 a3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMc4a a4 v4 xa4 vdd sg13_lv_pmos w=1.2u l=0.13u
XMc4b xa4 lc vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMc4c a4 v4 xb4 gnd sg13_lv_nmos w=0.6u l=0.13u
XMc4d xb4 lcb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMk4a a4 r4 ka4 vdd sg13_lv_pmos w=1.6u l=0.13u
XMk4b ka4 lcb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMk4c a4 r4 kb4 gnd sg13_lv_nmos w=0.8u l=0.13u
XMk4d kb4 lc gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr4n r4 a4 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr4p r4 a4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMc5a a5 v5 xa5 vdd sg13_lv_pmos w=1.2u l=0.13u
XMc5b xa5 lc vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMc5c a5 v5 xb5 gnd sg13_lv_nmos w=0.6u l=0.13u
XMc5d xb5 lcb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMk5a a5 r5 ka5 vdd sg13_lv_pmos w=1.6u l=0.13u
XMk5b ka5 lcb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMk5c a5 r5 kb5 gnd sg13_lv_nmos w=0.8u l=0.13u
XMk5d kb5 lc gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr5n r5 a5 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr5p r5 a5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMc6a a6 v6 xa6 vdd sg13_lv_pmos w=1.2u l=0.13u
XMc6b xa6 lc vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMc6c a6 v6 xb6 gnd sg13_lv_nmos w=0.6u l=0.13u
XMc6d xb6 lcb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMk6a a6 r6 ka6 vdd sg13_lv_pmos w=1.6u l=0.13u
XMk6b ka6 lcb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMk6c a6 r6 kb6 gnd sg13_lv_nmos w=0.8u l=0.13u
XMk6d kb6 lc gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr6n r6 a6 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr6p r6 a6 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMc7a a7 v7 xa7 vdd sg13_lv_pmos w=1.2u l=0.13u
XMc7b xa7 lc vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMc7c a7 v7 xb7 gnd sg13_lv_nmos w=0.6u l=0.13u
XMc7d xb7 lcb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMk7a a7 r7 ka7 vdd sg13_lv_pmos w=1.6u l=0.13u
XMk7b ka7 lcb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMk7c a7 r7 kb7 gnd sg13_lv_nmos w=0.8u l=0.13u
XMk7d kb7 lc gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr7n r7 a7 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMr7p r7 a7 vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* ---- window choice: position pairs {1,2} {3,4} ... {13,0} --------------------
* sel3 = x1.!x3  sel1 = x3.!x5  sel6 = x5.!x7  sel4 = x2.x7  sel2 = !x2.x4  sel0 = !x4.x6
* sel5 = !x6.!x1, each a NOR of two latch outputs (x is r on odd nodes, a on even ones).
XMw3a sel3 a1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw3b sel3 r3 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw3c sel3 a1 y3  vdd sg13_lv_pmos w=1.6u l=0.13u
XMw3d y3   r3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMw1a sel1 a3 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw1b sel1 r5 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw1c sel1 a3 y1  vdd sg13_lv_pmos w=1.6u l=0.13u
XMw1d y1   r5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMw6a sel6 a5 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw6b sel6 r7 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw6c sel6 a5 y6  vdd sg13_lv_pmos w=1.6u l=0.13u
XMw6d y6   r7 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMw4a sel4 r2 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw4b sel4 a7 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw4c sel4 r2 y4  vdd sg13_lv_pmos w=1.6u l=0.13u
XMw4d y4   a7 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMw2a sel2 a2 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw2b sel2 r4 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw2c sel2 a2 y2  vdd sg13_lv_pmos w=1.6u l=0.13u
XMw2d y2   r4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMw0a sel0 a4 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw0b sel0 r6 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw0c sel0 a4 y0  vdd sg13_lv_pmos w=1.6u l=0.13u
XMw0d y0   r6 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMw5a sel5 a6 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw5b sel5 r1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XMw5c sel5 a6 y5  vdd sg13_lv_pmos w=1.6u l=0.13u
XMw5d y5   r1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* ---- phase word and the lap clock -------------------------------------------
* x1..x7 are the sampled node buffer levels (u = NOT n). cs rises at the slow ring's stage-edges 6, 20 and 34
* exactly as the sample of node 6 shows them, so the lap count and the phase always agree,
* and no input small enough to be sampled before stage-edge 6 ever sees a count.
XRx1 r1 x1 gnd rsil w=0.5u l=0.5u
XRx2 r2 x2 gnd rsil w=0.5u l=0.5u
XRx3 r3 x3 gnd rsil w=0.5u l=0.5u
XRx4 r4 x4 gnd rsil w=0.5u l=0.5u
XRx5 r5 x5 gnd rsil w=0.5u l=0.5u
XRx6 r6 x6 gnd rsil w=0.5u l=0.5u
XRx7 r7 x7 gnd rsil w=0.5u l=0.5u
XMcs1 cs  r6 gnd gnd sg13_lv_nmos w=1.0u l=0.13u      ; the counter's first stage
XMcs2 cs  r6 vdd vdd sg13_lv_pmos w=2.0u l=0.13u

* ---- arming from the fast ring's node buffers ---------------------------------
* fgo and fgob arm tap arbiters 1-7 (ring_start). Arbiters 8-14 must wait until their fast tap has
* made the half-lap edge it does not compare and arm before their own edge: 8-10 are armed at
* fast stage-edge 3, 11-14 at 7, and edgedet follows at 14. Each latch is precharged while
* fgo is low (lag low, cal or maxf) and set once.
XMv7n fu7b fu7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMv7p fu7b fu7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

XMl3r l3  fgo  vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; 8-10: fast node 3 fell
XMl3a l3  fu3  z3  gnd sg13_lv_nmos w=0.8u l=0.13u
XMl3b z3  fgo  gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMl3k l3  arm3 vdd vdd sg13_lv_pmos w=0.2u l=0.3u      ; keeper before the set
XMl3n arm3 l3  gnd gnd sg13_lv_nmos w=1.0u l=0.13u     ; two arbiters and arm3b
XMl3p arm3 l3  vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMl3m arm3b arm3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u   ; one falling-edge arbiter
XMl3q arm3b arm3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u

XMl4r l4  fgo  vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; 11-14: fast node 7 fell
XMl4a l4  fu7  z4  gnd sg13_lv_nmos w=0.8u l=0.13u
XMl4b z4  fgo  gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMl4k l4  arm4 vdd vdd sg13_lv_pmos w=0.2u l=0.3u
XMl4n arm4 l4  gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMl4p arm4 l4  vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMl4m arm4b arm4 gnd gnd sg13_lv_nmos w=0.8u l=0.13u   ; two falling-edge arbiters
XMl4q arm4b arm4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u

XMl5r l5  fgo  vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; end: fast node 7 rose again
XMl5a l5  fu7b z5  gnd sg13_lv_nmos w=0.8u l=0.13u
XMl5b z5  arm4 gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMl5k l5  ed   vdd vdd sg13_lv_pmos w=0.2u l=0.3u
XMl5n ed  l5   gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMl5p ed  l5   vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* ---- edgedet, tdc_en, done --------------------------------------------------
* edb = NOR(ed, maxf) stops both rings. tdc_en follows through a delay stage, which lets the
* last tap arbiter settle; done lags tdc_en by another for the capture's hold. Both delays are
* long-channel inverters into MIM loads. maxf closes the phase samplers itself and reaches edb
* two inverters later: the stop takes five stages more to reach node 6, whose sampler clocks
* the lap count, so the count cannot move after maxf.
XMd1n md1 maxf gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMd1p md1 maxf vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMd2n mxd md1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMd2p mxd md1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe1 edb ed   gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMe2 edb mxd  gnd gnd sg13_lv_nmos w=1.0u l=0.13u
XMe3 edb ed   ye  vdd sg13_lv_pmos w=3.0u l=0.13u      ; two start gates of 6 um
XMe4 ye  mxd  vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMe5 ten1 edb gnd gnd sg13_lv_nmos w=0.3u l=0.5u       ; ~0.2 ns at typ
XMe6 ten1 edb vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XCe6 ten1 gnd cap_cmim w=1.5u l=1.5u
XMe7 ten2 ten1 gnd gnd sg13_lv_nmos w=0.4u l=0.13u
XMe8 ten2 ten1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMe9 tdc_en ten2 gnd gnd sg13_lv_nmos w=1.0u l=0.13u   ; capture clock
XMe10 tdc_en ten2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XMo1 don1 tdc_en gnd gnd sg13_lv_nmos w=0.3u l=1u      ; ~0.4 ns at typ
XMo2 don1 tdc_en vdd vdd sg13_lv_pmos w=0.6u l=1u
XCo2 don1 gnd cap_cmim w=1.5u l=1.5u
XMo3 done don1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMo4 done don1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* ---- lap counts out, unused word bits ---------------------------------------
XRl0 nfa0 ls0 gnd rsil w=0.5u l=0.5u
XRl1 nfa1 ls1 gnd rsil w=0.5u l=0.5u
XRl2 nfa2 ls2 gnd rsil w=0.5u l=0.5u
XRl3 nfa3 ls3 gnd rsil w=0.5u l=0.5u
XRl4 nfa4 ls4 gnd rsil w=0.5u l=0.5u
XRf0 nca0 lf0 gnd rsil w=0.5u l=0.5u
XRf1 nca1 lf1 gnd rsil w=0.5u l=0.5u
XRf2 nca2 lf2 gnd rsil w=0.5u l=0.5u
XRf3 nca3 lf3 gnd rsil w=0.5u l=0.5u
XRf4 nca4 lf4 gnd rsil w=0.5u l=0.5u
XRz2 ncb2 gnd gnd rsil w=0.5u l=0.5u
XRz3 ncb3 gnd gnd rsil w=0.5u l=0.5u
XRz4 ncb4 gnd gnd rsil w=0.5u l=0.5u

* ---- estimated wire loads ----------------------------------------------------
Ccw_a1 a1 gnd 0.5f
Ccw_a2 a2 gnd 0.5f
Ccw_a3 a3 gnd 0.5f
Ccw_a4 a4 gnd 0.5f
Ccw_a5 a5 gnd 0.5f
Ccw_a6 a6 gnd 0.5f
Ccw_a7 a7 gnd 0.5f
Ccw_cs cs gnd 2f
Ccw_arm3 arm3 gnd 3f
Ccw_arm4 arm4 gnd 4f
Ccw_edb edb gnd 5f
Ccw_ten tdc_en gnd 3f
Ccw_done done gnd 3f
.ends tdc_ctl

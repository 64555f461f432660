* ============================================================================
* ring_counter.sp  lap counters of both rings
* ============================================================================
* The counts clear while their ring's start is low (lead, lag). That never happens in cal, so
* the Gray counts serve as the free-running lap counts ls and lf there.
.subckt ring_counter sr1 fr1 edgedet lead lag cal nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1
+ nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 maxf vdd gnd

* ---- clocks ----------------------------------------------------------------
Xedi  edgeb edgedet vdd gnd sg13g2_inv_1
Xcas  cas sr1 edgedet vdd gnd sg13g2_nor2_2           ; six flop clocks, rising at stage-edge 1 (n1 falls)
Xcbs  cbs sr1 edgeb vdd gnd sg13g2_and2_1             ; rising at stage-edge 8
Xcaf  caf fr1 edgedet vdd gnd sg13g2_nor2_2
Xcbf  cbf fr1 edgeb vdd gnd sg13g2_and2_1

* ---- slow lap count, 5-bit Gray, clock cas ---------------------------------
Xpslow  pslow pnslow cas pnslow lead vdd gnd sg13g2_dfrbp_1      ; parity, toggles every count
Xg0slow nfa0 g0nslow cas d0slow lead vdd gnd sg13g2_dfrbp_1
Xg1slow nfa1 g1nslow cas d1slow lead vdd gnd sg13g2_dfrbp_1
Xg2slow nfa2 g2nslow cas d2slow lead vdd gnd sg13g2_dfrbp_1
Xg3slow nfa3 cas d3slow lead vdd gnd sg13g2_dfrbpq_1
Xg4slow nfa4 cas d4slow lead vdd gnd sg13g2_dfrbpq_1
Xt1slow t1slow pslow nfa0 vdd gnd sg13g2_and2_1
Xt2slow t2slow pslow g0nslow nfa1 vdd gnd sg13g2_and3_1
Xt3slow t3slow pslow g0nslow g1nslow nfa2 vdd gnd sg13g2_and4_1
Xt4slow t4slow pslow g0nslow g1nslow g2nslow vdd gnd sg13g2_and4_1   ; 31 wraps to 0
Xx0slow d0slow nfa0 pnslow vdd gnd sg13g2_xor2_1
Xx1slow d1slow nfa1 t1slow vdd gnd sg13g2_xor2_1
Xx2slow d2slow nfa2 t2slow vdd gnd sg13g2_xor2_1
Xx3slow d3slow nfa3 t3slow vdd gnd sg13g2_xor2_1
Xx4slow d4slow nfa4 t4slow vdd gnd sg13g2_xor2_1

* ---- slow half-lap count, 2-bit Johnson, clock cbs -------------------------
Xj0slow nfb0 j0nslow cbs j1nslow lead vdd gnd sg13g2_dfrbp_1
Xj1slow nfb1 j1nslow cbs nfb0 lead vdd gnd sg13g2_dfrbp_1

* ---- fast lap count, 5-bit Gray, clock caf ---------------------------------
Xpfast  pfast pnfast caf pnfast lag vdd gnd sg13g2_dfrbp_1      ; parity, toggles every count
Xg0fast nca0 g0nfast caf d0fast lag vdd gnd sg13g2_dfrbp_1
Xg1fast nca1 g1nfast caf d1fast lag vdd gnd sg13g2_dfrbp_1
Xg2fast nca2 g2nfast caf d2fast lag vdd gnd sg13g2_dfrbp_1
Xg3fast nca3 caf d3fast lag vdd gnd sg13g2_dfrbpq_1
Xg4fast nca4 caf d4fast lag vdd gnd sg13g2_dfrbpq_1
Xt1fast t1fast pfast nca0 vdd gnd sg13g2_and2_1
Xt2fast t2fast pfast g0nfast nca1 vdd gnd sg13g2_and3_1
Xt3fast t3fast pfast g0nfast g1nfast nca2 vdd gnd sg13g2_and4_1
Xt4fast t4fast pfast g0nfast g1nfast g2nfast vdd gnd sg13g2_and4_1   ; 31 wraps to 0
Xx0fast d0fast nca0 pnfast vdd gnd sg13g2_xor2_1
Xx1fast d1fast nca1 t1fast vdd gnd sg13g2_xor2_1
Xx2fast d2fast nca2 t2fast vdd gnd sg13g2_xor2_1
Xx3fast d3fast nca3 t3fast vdd gnd sg13g2_xor2_1
Xx4fast d4fast nca4 t4fast vdd gnd sg13g2_xor2_1

* ---- fast half-lap count, 2-bit Johnson, clock cbf -------------------------
Xj0fast ncb0 j0nfast cbf j1nfast lag vdd gnd sg13g2_dfrbp_1
Xj1fast ncb1 j1nfast cbf ncb0 lag vdd gnd sg13g2_dfrbp_1

* ---- max: the slow count reaches 6 -----------------------------------------
* The count freezes at edgedet, which maxf forces, so maxf holds to the clear.
Xmi   g2b nfa2 vdd gnd sg13g2_inv_1
Xmx   maxf nfa1 cal g2b vdd gnd sg13g2_nor3_1

* ---- estimated wire loads --------------------------------------------------
Ccw_cas cas gnd 6f
Ccw_caf caf gnd 6f
Ccw_cbs cbs gnd 2f
Ccw_cbf cbf gnd 2f
Ccw_maxf maxf gnd 3f
.ends ring_counter

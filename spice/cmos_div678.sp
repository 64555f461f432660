* ============================================================================
* cmos_div678.sp  CML-to-CMOS converter and retimed /6 /7 /8
* ============================================================================
.subckt cmos_div678 inp inn nsel1 nsel0 restart div vdd gnd

* ---- CML to CMOS -----------------------------------------------------------
* Each side is coupled into a self-biased inverter, so the CML common mode
* (0.9-1.1 V over the corners) never reaches the trip point.
XCa inp ia cap_cmim w=6u l=6u                      ; ~55 fF against ~3 fF of gate
XCb inn ib cap_cmim w=6u l=6u
XRa ia ya gnd rhigh w=0.5u l=20u b=0               ; ~55 kOhm feedback, 3 ns (50 MHz corner)
XRb ib yb gnd rhigh w=0.5u l=20u b=0
XMan ya ia gnd gnd sg13_lv_nmos w=0.5u l=0.13u     ; small, its crowbar current is most of the converter's power
XMap ya ia vdd vdd sg13_lv_pmos w=1u l=0.13u       ; p/n 2, mid-supply trip point
XMbn yb ib gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMbp yb ib vdd vdd sg13_lv_pmos w=1u l=0.13u
XMa2n za ya gnd gnd sg13_lv_nmos w=0.5u l=0.13u    ; squares the ~0.5 V swing
XMa2p za ya vdd vdd sg13_lv_pmos w=1u l=0.13u
XMb2n zb yb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMb2p zb yb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMxan zb za gnd gnd sg13_lv_nmos w=0.15u l=0.26u   ; weak cross pair, ~1/6 of the drive, keeps za and zb complementary
XMxap zb za vdd vdd sg13_lv_pmos w=0.15u l=0.26u
XMxbn za zb gnd gnd sg13_lv_nmos w=0.15u l=0.26u
XMxbp za zb vdd vdd sg13_lv_pmos w=0.15u l=0.26u
XMa3n cka za gnd gnd sg13_lv_nmos w=1u l=0.13u     ; dummy, loads za like zb
XMa3p cka za vdd vdd sg13_lv_pmos w=2u l=0.13u
XMb3n ckb zb gnd gnd sg13_lv_nmos w=1u l=0.13u     ; ckb in phase with inp
XMb3p ckb zb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xckbuf ck ckb vdd gnd sg13g2_buf_4                 ; 6 clock pins (~15 fF) and ~8 fF of wire

* ---- ratio decode ----------------------------------------------------------
Xl1 l1 nsel1 nsel0 vdd gnd sg13g2_nor2_1    ; 00, /6: L = 010
Xl0 l0 nsel1 nsel0 vdd gnd sg13g2_nor2b_1   ; 01, /7: L = 001

* ---- restart synchroniser --------------------------------------------------
* The first div rise is clocked by the 5th ck edge after the edge that samples restart
* low (20 DCO periods), and div stays low while rs is high. A restart edge inside a
* flop's setup and hold window can be taken one ck edge later.
Xrs1 rs1 rs1b ck restart vdd vdd gnd sg13g2_dfrbp_1
Xrs2 rs rsb ck rs1 vdd vdd gnd sg13g2_dfrbp_1

* ---- counter state, each Q_N holds the true bit ----------------------------
Xf0 c0b c0 ck t0 vdd vdd gnd sg13g2_dfrbp_1
Xf1 c1b c1 ck t1 vdd vdd gnd sg13g2_dfrbp_1
Xf2 c2b c2 ck t2 vdd vdd gnd sg13g2_dfrbp_1

* ---- next state, count L..7 and reload L = 8 - M at 7 ----------------------
Xg0 g0 c2 c1 l0 vdd gnd sg13g2_and3_1      ; reload of bit 0 (c0 is 1 at state 7)
Xt0 t0 c0b g0 rsb vdd gnd sg13g2_o21ai_1   ; t0 = ~((~c0 | g0) & ~rs)
Xx10 x10 c1 c0 vdd gnd sg13g2_xor2_1
Xg1 g1 c2 c1 c0 l1 vdd gnd sg13g2_and4_1   ; reload of bit 1
Xt1 t1 x10 g1 rsb vdd gnd sg13g2_o21ai_1   ; t1 = ~((x10 | g1) & ~rs)
Xa10 a10 c1 c0 vdd gnd sg13g2_and2_1
Xx2 x2 c2 a10 vdd gnd sg13g2_xor2_1        ; 0 at state 7, the reload
Xt2 t2 x2 rs vdd gnd sg13g2_nor2_1         ; t2 = ~(x2 | rs)

* ---- retimed output --------------------------------------------------------
Xfo dq dqb ck t2 vdd vdd gnd sg13g2_dfrbp_1   ; Q = ~c2, loaded only by the buffer
Xob1 dqs dq vdd gnd sg13g2_buf_2              ; light load on the flop's Q
Xob div dqs vdd gnd sg13g2_buf_8              ; div's edge as fast as refbuf's: the sampler reads a slow edge late

* ---- wire loads ------------------------------------------------------------
Ccw_ia ia gnd 1f      ; estimated wire load: ~5 um
Ccw_ib ib gnd 1f      ; estimated wire load
Ccw_za za gnd 1f      ; estimated wire load
Ccw_zb zb gnd 1f      ; estimated wire load
Ccw_ckb ckb gnd 1f    ; estimated wire load
Ccw_ck ck gnd 8f      ; estimated wire load: ~50 um clock route to six flops
Ccw_rs rs gnd 3f      ; estimated wire load: ~20 um
Ccw_rsb rsb gnd 3f    ; estimated wire load: ~20 um
Ccw_c0 c0 gnd 3f      ; estimated wire load: ~20 um to three gates
Ccw_c0b c0b gnd 1f    ; estimated wire load
Ccw_c1 c1 gnd 3f      ; estimated wire load: ~20 um to four gates
Ccw_c2 c2 gnd 3f      ; estimated wire load: ~20 um to three gates
Ccw_t0 t0 gnd 1f      ; estimated wire load
Ccw_t1 t1 gnd 1f      ; estimated wire load
Ccw_t2 t2 gnd 2f      ; estimated wire load: two flops
Ccw_dq dq gnd 1f      ; estimated wire load
Ccw_dqs dqs gnd 1f    ; estimated wire load
Ccw_div div gnd 15f   ; estimated wire load: ~100 um to the TDC
.ends cmos_div678

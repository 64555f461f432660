* cmos_div678: CML-to-CMOS conversion of the /4 clock, then a synchronous /6, /7, /8 counter with a
* retimed output, for mill-vernier (N = 4 x 6, 4 x 7, 4 x 8 = 24, 28, 32).
*
* Converter: inp and inn are each AC-coupled (cap_cmim) into an inverter held at its own trip point by a
* rhigh feedback resistor, so the CML output's common mode (0.9-1.1 V over the corners) never matters;
* two more inverters square each side, and a weak cross-coupled inverter pair keeps the two sides
* complementary. The counter's clock ck follows inp - inn (ck rises when inp crosses above inn).
* Ratio: {nsel1,nsel0} = 00 -> /6, 01 -> /7, 10 -> /8, 11 -> /8 (reserved).
* Counter: c = {c2,c1,c0} counts up from L = 8 - M (2, 1, 0) to 7 and reloads L at 7: M states a cycle.
*   c0 <- ~rs & (~c0 | (c2 & c1 & l0))            l0 = ~nsel1 & nsel0   (L bit 0)
*   c1 <- ~rs & ((c1 ^ c0) | (c2 & c1 & c0 & l1))  l1 = ~nsel1 & ~nsel0  (L bit 1)
*   c2 <-  rs | (c2 ^ (c1 & c0))                   (L bit 2 is 0; at 7, c2 ^ 1 = 0)
* c0 and c1 are stored inverted (their flops' Q is ~c, Q_N is c); c2 is stored inverted too.
* Output: a separate flop takes the same D as c2 (= ~c2 next) and its Q drives div through a buffer:
*   div = ~c2, high for states L..3 (M - 4 clocks), low for 4..7 (4 clocks); div rises on the clock
*   edge that reloads L, one flop's clock-to-Q after ck: the output is retimed, not decoded.
* restart (active high, asynchronous to ck): two flops (rs1, rs) synchronise it; while rs is high the
* counter holds state 4 (div low). Restart timing, for every ratio: counting as edge 1 the first ck
* rising edge that samples restart low, rs falls at edge 2, the counter leaves 4 at edge 3 and the
* first div rising edge is clocked by edge 6, i.e. 5 /4 periods (20 DCO periods) after the sampling
* edge; later edges follow every M /4 periods. A restart that falls within the flop's set-up and hold
* window of a ck edge is taken at that edge or the next (one /4 period of uncertainty).
* Timing: the longest path is c -> and2 -> xor2 -> nor2 -> D (3 gates) against a /4 period of
* 0.98 ns at 4.1 GHz in.
.subckt cmos_div678 inp inn nsel1 nsel0 restart div vdd gnd
* --- CML to CMOS ---
XCa inp ia cap_cmim w=6u l=6u                               ; ~55 fF against ~3 fF of inverter gate: the whole swing arrives
XCb inn ib cap_cmim w=6u l=6u                               ; as XCa
XRa ia ya gnd rhigh w=0.5u l=20u b=0                        ; ~55 kOhm feedback: biases the inverter at its trip point; 55 k x 55 fF = 3 ns (50 MHz corner)
XRb ib yb gnd rhigh w=0.5u l=20u b=0                        ; as XRa
XMan ya ia gnd gnd sg13_lv_nmos w=0.5u l=0.13u              ; self-biased inverter, small: its crowbar current at the trip point is most of the converter's power
XMap ya ia vdd vdd sg13_lv_pmos w=1u l=0.13u                ; p/n 2 for a mid-supply trip point
XMbn yb ib gnd gnd sg13_lv_nmos w=0.5u l=0.13u              ; as XMan
XMbp yb ib vdd vdd sg13_lv_pmos w=1u l=0.13u                ; as XMap
XMa2n za ya gnd gnd sg13_lv_nmos w=0.5u l=0.13u             ; second inverter: squares the ~0.5 V swing to rail
XMa2p za ya vdd vdd sg13_lv_pmos w=1u l=0.13u               ; p/n 2
XMb2n zb yb gnd gnd sg13_lv_nmos w=0.5u l=0.13u             ; as XMa2n
XMb2p zb yb vdd vdd sg13_lv_pmos w=1u l=0.13u               ; as XMa2p
XMxan zb za gnd gnd sg13_lv_nmos w=0.15u l=0.26u            ; weak cross-coupled pair: holds za, zb complementary, ~1/6 of the drive
XMxap zb za vdd vdd sg13_lv_pmos w=0.15u l=0.26u            ; weak, as XMxan
XMxbn za zb gnd gnd sg13_lv_nmos w=0.15u l=0.26u            ; weak, as XMxan
XMxbp za zb vdd vdd sg13_lv_pmos w=0.15u l=0.26u            ; weak, as XMxan
XMa3n cka za gnd gnd sg13_lv_nmos w=1u l=0.13u              ; dummy third inverter: loads za like zb, keeps the two sides matched
XMa3p cka za vdd vdd sg13_lv_pmos w=2u l=0.13u              ; dummy, as XMa3n
XMb3n ckb zb gnd gnd sg13_lv_nmos w=1u l=0.13u              ; third inverter on the inn side: ckb = ~inn, in phase with inp
XMb3p ckb zb vdd vdd sg13_lv_pmos w=2u l=0.13u              ; p/n 2, drives the clock buffer
Xckbuf ck ckb vdd gnd sg13g2_buf_4                          ; clock buffer: drives 6 flops' clock pins (~15 fF) plus ~8 fF of wire
* --- ratio decode (static between restarts) ---
Xl1 l1 nsel1 nsel0 vdd gnd sg13g2_nor2_1                    ; l1 = 1 for 00 (/6: L = 010)
Xl0 l0 nsel1 nsel0 vdd gnd sg13g2_nor2b_1                   ; l0 = ~nsel1 & nsel0 = 1 for 01 (/7: L = 001)
* --- restart synchroniser: two flops against metastability (restart comes from the ref domain) ---
Xrs1 rs1 rs1b ck restart vdd vdd gnd sg13g2_dfrbp_1          ; first stage, samples restart
Xrs2 rs rsb ck rs1 vdd vdd gnd sg13g2_dfrbp_1                ; second stage: rs, rsb to the counter
* --- counter state (each flop's Q_N is the true bit) ---
Xf0 c0b c0 ck t0 vdd vdd gnd sg13g2_dfrbp_1                  ; c0, stored inverted
Xf1 c1b c1 ck t1 vdd vdd gnd sg13g2_dfrbp_1                  ; c1, stored inverted
Xf2 c2b c2 ck t2 vdd vdd gnd sg13g2_dfrbp_1                  ; c2, stored inverted
* --- next state ---
Xg0 g0 c2 c1 l0 vdd gnd sg13g2_and3_1                       ; reload of bit 0 at state 7 (c0 = 1 there, so c0 need not enter)
Xt0 t0 c0b g0 rsb vdd gnd sg13g2_o21ai_1                    ; t0 = ~(( ~c0 | g0) & ~rs) = ~c0 next
Xx10 x10 c1 c0 vdd gnd sg13g2_xor2_1                        ; increment of bit 1
Xg1 g1 c2 c1 c0 l1 vdd gnd sg13g2_and4_1                    ; reload of bit 1 at state 7
Xt1 t1 x10 g1 rsb vdd gnd sg13g2_o21ai_1                    ; t1 = ~((x10 | g1) & ~rs) = ~c1 next
Xa10 a10 c1 c0 vdd gnd sg13g2_and2_1                        ; carry into bit 2
Xx2 x2 c2 a10 vdd gnd sg13g2_xor2_1                         ; increment of bit 2 (0 at state 7: the reload)
Xt2 t2 x2 rs vdd gnd sg13g2_nor2_1                          ; t2 = ~(x2 | rs) = ~c2 next
* --- retimed output ---
Xfo dq dqb ck t2 vdd vdd gnd sg13g2_dfrbp_1                  ; output flop: Q = ~c2, loaded only by the buffer, so its edge is clean
Xob div dq vdd gnd sg13g2_buf_4                             ; drives the TDC's prelogic (~20 fF) and ~100 um of wire
* --- estimated wire loads ---
Ccw_ia ia gnd 1f        ; estimated wire load: ~5 um
Ccw_ib ib gnd 1f        ; estimated wire load
Ccw_za za gnd 1f        ; estimated wire load
Ccw_zb zb gnd 1f        ; estimated wire load
Ccw_ckb ckb gnd 1f      ; estimated wire load
Ccw_ck ck gnd 8f        ; estimated wire load: ~50 um clock route to six flops
Ccw_rs rs gnd 3f        ; estimated wire load: ~20 um
Ccw_rsb rsb gnd 3f      ; estimated wire load: ~20 um
Ccw_c0 c0 gnd 3f        ; estimated wire load: ~20 um to three gates
Ccw_c0b c0b gnd 1f      ; estimated wire load
Ccw_c1 c1 gnd 3f        ; estimated wire load: ~20 um to four gates
Ccw_c2 c2 gnd 3f        ; estimated wire load: ~20 um to three gates
Ccw_t0 t0 gnd 1f        ; estimated wire load
Ccw_t1 t1 gnd 1f        ; estimated wire load
Ccw_t2 t2 gnd 2f        ; estimated wire load: two flops
Ccw_dq dq gnd 1f        ; estimated wire load
Ccw_div div gnd 15f     ; estimated wire load: ~100 um to the TDC
.ends cmos_div678

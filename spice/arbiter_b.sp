* ============================================================================
* arbiter_b.sp  falling-edge tap arbiter with clear, sticky fast grant
* ============================================================================
* The clear forces the slow grant; a fast grant, once taken, is kept until the next clear.
.subckt arbiter_b a b clr clrb q qb vdd gnd
* --- grant node m1 (high = a holds the grant) ---
* Decision stack in PMOS: 2.0 um, as wide as arbiter_a's NMOS stack (a wider PMOS adds as much
* load as current); sigma(Vt) ~4 mV each at this area (the kit's PMOS mismatch is lower).
XMp1a x1 a   vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; input device at the top rail: the m2 device below is already on
XMp1c m1 m2  x1  vdd sg13_lv_pmos w=2.0u l=0.13u ; cross-coupling, same width as the input device
XMp1h x2 b   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; hold term: keeps a resolved grant, half width (less load on b)
XMp1k x2k clr x2 vdd sg13_lv_pmos w=1.0u l=0.13u ; cuts the hold term during the clear; as wide as the hold devices
XMp1g m1 ha  x2k vdd sg13_lv_pmos w=1.0u l=0.13u ; hold term gated by ha, the buffered grant (active low)
XMn1a m1 a   s1  gnd sg13_lv_nmos w=0.6u l=0.13u ; restores idle (m1 low); off during a's decision, so s1 is cut off m1
XMn1c m1 m2  s1  gnd sg13_lv_nmos w=0.6u l=0.13u ; (a | m2) branch next to m1; 0.6 um so the losing node recovers fast
XMn1h s1 b   gnd gnd sg13_lv_nmos w=0.6u l=0.13u ; (b | ha) branch at the rail, in series
XMn1g s1 ha  gnd gnd sg13_lv_nmos w=0.6u l=0.13u ; releases m1 once ha rises and b is high
* --- grant node m2 (high = b holds the grant): the mirror image of m1 ---
XMp2a y1 b   vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; twin of Mp1a
XMp2c m2 m1  y1  vdd sg13_lv_pmos w=2.0u l=0.13u ; twin of Mp1c
XMp2h y2 a   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; twin of Mp1h
XMp2k y2k clr y2 vdd sg13_lv_pmos w=1.0u l=0.13u ; twin of Mp1k
XMp2g m2 hb  y2k vdd sg13_lv_pmos w=1.0u l=0.13u ; twin of Mp1g
* --- clear: m1 high while (a or b) is low, m2 low; off twins keep the grant nodes' loads equal ---
XMp1r m1 clrb xr vdd sg13_lv_pmos w=2.0u l=0.13u ; clear pull-up on m1: 2 um beats the restore stack with a high, b low (1 um left a stable fight)
XMpra xr a   vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; ... only while a is low
XMprb xr b   vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; ... or b is low (an idle arbiter is left alone)
XMp2r m2 vdd vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; off twin of Mp1r (drain load on m2)
XMn2r m2 clr gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; clear pull-down on m2
XMn1r m1 gnd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; off twin of Mn2r (drain load on m1)
XMn2a m2 b   s2  gnd sg13_lv_nmos w=0.6u l=0.13u ; twin of Mn1a
XMn2c m2 m1  s2  gnd sg13_lv_nmos w=0.6u l=0.13u ; twin of Mn1c
XMn2h gnd a  gnd gnd sg13_lv_nmos w=0.6u l=0.13u ; gate load only: a fast grant is kept to the clear
XMn2g s2 hb  gnd gnd sg13_lv_nmos w=0.6u l=0.13u ; twin of Mn1g
* --- metastability filter: za pulled to m2 while m1 is high; silent while m1 ~ m2 ---
XMfa  za m1  m2  gnd sg13_lv_nmos w=0.5u l=0.13u ; source on m2: conducts only when m1 - m2 > Vtn; 0.5 um pulls za through the loser's pull-down
XMfap za m1  vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; holds za high while m1 is low (idle)
XMfb  zb m2  m1  gnd sg13_lv_nmos w=0.5u l=0.13u ; twin of Mfa
XMfbp zb m2  vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; twin of Mfap
* --- output inverters (active-low filter node to active-high output) ---
XMoa  q  za  gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; drives an OR input and a hold flop, ~5 fF
XMoap q  za  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; 2:1 P/N; za's load stays small
XMob  qb zb  gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; twin of Moa
XMobp qb zb  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; twin of Moap
* --- hold drivers: q inverted again, so the hold gates load q and not the filter node ---
XMha  ha q   gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; small: drives two hold gates (~2 fF)
XMhap ha q   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 P/N
XMhb  hb qb  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; twin of Mha
XMhbp hb qb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twin of Mhap
* --- estimated wire loads (compact cell, ~5-10 um a net at ~0.15 fF/um) ---
Ccw_m1 m1 gnd 1f  ; estimated wire load
Ccw_m2 m2 gnd 1f  ; estimated wire load
Ccw_za za gnd 0.8f ; estimated wire load
Ccw_zb zb gnd 0.8f ; estimated wire load
Ccw_q  q  gnd 2f  ; estimated wire load (output to the OR tree and hold flop, ~15 um)
Ccw_qb qb gnd 2f  ; estimated wire load
.ends arbiter_b

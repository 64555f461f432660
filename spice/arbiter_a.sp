* ============================================================================
* arbiter_a.sp  rising-edge mutex arbiter, Seitz filter
* ============================================================================
.subckt arbiter_a a b q qb vdd gnd
* --- grant node n1 (low = a holds the grant) ---
* Decision stack: 2.0 um at 0.13 um: sigma(Vt) ~8 mV each, and twice the 1.0 um current,
* which cut the resolution of a 30 ps skew from ~300 ps to ~210 ps (1.0 um, first try).
XMn1a x1 a   gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; input device at the bottom: n2 device above is already on, so a's edge acts at once
XMn1c n1 n2  x1  gnd sg13_lv_nmos w=2.0u l=0.13u ; cross-coupling, same width as the input device to keep the latch gain
XMn1h x2 b   gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; hold term: only keeps a resolved grant, narrow (less load on b)
XMn1g n1 q   x2  gnd sg13_lv_nmos w=0.5u l=0.13u ; hold term gated by the buffered grant q
XMp1a n1 a   p1  vdd sg13_lv_pmos w=1.0u l=0.13u ; restores idle (n1 high); off during a's decision, so p1 is cut off n1
XMp1c n1 n2  p1  vdd sg13_lv_pmos w=1.0u l=0.13u ; (a | n2) branch next to n1, so n1 carries two small drains only
XMp1h p1 b   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; (b | q) branch at the rail, in series; 1.0 um so the losing node recovers fast
XMp1g p1 q   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; releases n1 once q falls and b is low
* --- grant node n2 (low = b holds the grant): the mirror image of n1 ---
XMn2a y1 b   gnd gnd sg13_lv_nmos w=2.0u l=0.13u ; twin of Mn1a
XMn2c n2 n1  y1  gnd sg13_lv_nmos w=2.0u l=0.13u ; twin of Mn1c
XMn2h y2 a   gnd gnd sg13_lv_nmos w=0.5u l=0.13u ; twin of Mn1h
XMn2g n2 qb  y2  gnd sg13_lv_nmos w=0.5u l=0.13u ; twin of Mn1g
XMp2a n2 b   p2  vdd sg13_lv_pmos w=1.0u l=0.13u ; twin of Mp1a
XMp2c n2 n1  p2  vdd sg13_lv_pmos w=1.0u l=0.13u ; twin of Mp1c
XMp2h p2 a   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; twin of Mp1h
XMp2g p2 qb  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; twin of Mp1g
* --- metastability filter: ya = n2 passed while n1 is low; silent while n1 ~ n2 ---
XMfa  ya n1  n2  vdd sg13_lv_pmos w=0.8u l=0.13u ; source on n2: conducts only when n2 - n1 > |Vtp|; 0.8 um charges ya through the loser's pull-up
XMfan ya n1  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; holds ya low while n1 is high (idle)
XMfb  yb n2  n1  vdd sg13_lv_pmos w=0.8u l=0.13u ; twin of Mfa
XMfbn yb n2  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; twin of Mfan
* --- output buffers, two inverters a side (the filter node must not see the external load) ---
XMia  qn ya  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; small first inverter: light load on ya
XMiap qn ya  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 P/N for about equal edges
XMoa  q  qn  gnd gnd sg13_lv_nmos w=0.6u l=0.13u ; drives an OR input, a hold flop (~5 fF) and the two hold gates
XMoap q  qn  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 2:1 P/N
XMib  qbn yb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ; twin of Mia
XMibp qbn yb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twin of Miap
XMob  qb qbn gnd gnd sg13_lv_nmos w=0.6u l=0.13u ; twin of Moa
XMobp qb qbn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; twin of Moap
* --- estimated wire loads (compact cell, ~5-10 um a net at ~0.15 fF/um) ---
Ccw_n1 n1 gnd 1f  ; estimated wire load
Ccw_n2 n2 gnd 1f  ; estimated wire load
Ccw_ya ya gnd 0.8f ; estimated wire load
Ccw_yb yb gnd 0.8f ; estimated wire load
Ccw_q  q  gnd 2f  ; estimated wire load (output to the OR tree and hold flop, ~15 um)
Ccw_qb qb gnd 2f  ; estimated wire load
.ends arbiter_a

* arbiter_c: rising-edge tap arbiter of the Vernier TDC with a clear: arbiter_a (which see) plus the
* clear devices. arbiter_a stays as it was for the sign arbiter and the replica race, which need no clear.
*
* Function. Idle with a = b = 0 (q = qb = 0). The first input to rise takes the grant: q = 1 when
* a rose first, qb = 1 when b rose first, never both. The grant is held while either input is
* still high, so q reads like a D flip-flop that sampled a on b's rising edge and kept it; it is
* released only when both inputs are low again. An input that rises and falls before the other
* rises has released its grant, and the later input then wins, as a flip-flop would sample a low.
*
* Circuit (after the symmetric arbiter of the source thesis, section 3.2.2): grant nodes n1, n2
* are a cross-coupled NAND latch, n1 = NOT(a.n2 + q.b), n2 = NOT(b.n1 + qb.a); ya, yb are the
* outputs of a Seitz metastability filter (ya rises only once n2 - n1 exceeds a PMOS threshold),
* buffered to q, qb; the hold terms q.b, qb.a keep a resolved grant when its own input falls
* first. The hold gates hang on the buffered outputs so the filter nodes stay light. Every
* device on the a side has its twin on the b side with the same size and load, so the clock and
* data paths are the same path: the offset is set by mismatch, not by the topology.
* q and qb each go through two inverters (one pair each side, equal loads).
*
* Clear (clr high, clrb its complement): forces the slow-first grant (n1 low, n2 high: q = 1, qb = 0)
* and cuts both hold terms. n1 is pulled low only while a or b is high, so an idle arbiter (a = b = 0)
* sees no fight; in every other input state the forced grant meets no pull-up. On release the arbiter
* keeps q = 1 in every input state, or goes idle (a = b = 0): it never leaves a clear with qb = 1. The
* TDC holds clr from the end of a conversion until just after lag enters the fast ring, so no verdict
* from the rings' collapse into rest (the stale grants of the first cut) survives into a conversion.
* The clear devices sit on the n1 side; their twins on the n2 side are off dummies of the same size,
* so both grant nodes keep equal loads.
*
* Devices: 36 MOSFETs.
.subckt arbiter_c a b clr clrb q qb vdd gnd
* --- grant node n1 (low = a holds the grant) ---
* Decision stack: 2.0 um at 0.13 um: sigma(Vt) ~8 mV each, and twice the 1.0 um current,
* which cut the resolution of a 30 ps skew from ~300 ps to ~210 ps (1.0 um, first try).
XMn1a x1 a   gnd gnd sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; input device at the bottom: n2 device above is already on, so a's edge acts at once
XMn1c n1 n2  x1  gnd sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; cross-coupling, same width as the input device to keep the latch gain
XMn1h x2 b   gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; hold term: only keeps a resolved grant, narrow (less load on b)
XMn1k x2k clrb x2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; cuts the hold term during the clear; as wide as the hold devices
XMn1g n1 q   x2k gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; hold term gated by the buffered grant q
XMp1a n1 a   p1  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; restores idle (n1 high); off during a's decision, so p1 is cut off n1
XMp1c n1 n2  p1  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; (a | n2) branch next to n1, so n1 carries two small drains only
XMp1h p1 b   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; (b | q) branch at the rail, in series; 1.0 um so the losing node recovers fast
XMp1g p1 q   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; releases n1 once q falls and b is low
* --- grant node n2 (low = b holds the grant): the mirror image of n1 ---
XMn2a y1 b   gnd gnd sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; twin of Mn1a
XMn2c n2 n1  y1  gnd sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; twin of Mn1c
XMn2h y2 a   gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; twin of Mn1h
XMn2k y2k clrb y2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; twin of Mn1k
XMn2g n2 qb  y2k gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; twin of Mn1g
* --- clear: n1 low while (a or b) is high, n2 high; off twins keep the grant nodes' loads equal ---
XMn1r n1 clr xr  gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; clear pull-down on n1: three 0.5 um devices beat no pull-up (none is on)
XMnra xr a   gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; ... only while a is high
XMnrb xr b   gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; ... or b is high (an idle arbiter is left alone: no static current)
XMn2r n2 gnd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; off twin of Mn1r (drain load on n2)
XMp2r n2 clrb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; clear pull-up on n2: beats the b.n1 branch while n1 falls
XMp1r n1 vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; off twin of Mp2r (drain load on n1)
XMp2a n2 b   p2  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; twin of Mp1a
XMp2c n2 n1  p2  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; twin of Mp1c
XMp2h p2 a   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; twin of Mp1h
XMp2g p2 qb  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; twin of Mp1g
* --- metastability filter: ya = n2 passed while n1 is low; silent while n1 ~ n2 ---
XMfa  ya n1  n2  vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; source on n2: conducts only when n2 - n1 > |Vtp|; 0.8 um charges ya through the loser's pull-up
XMfan ya n1  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; holds ya low while n1 is high (idle)
XMfb  yb n2  n1  vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; twin of Mfa
XMfbn yb n2  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; twin of Mfan
* --- output buffers, two inverters a side (the filter node must not see the external load) ---
XMia  qn ya  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; small first inverter: light load on ya
XMiap qn ya  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; 2:1 P/N for about equal edges
XMoa  q  qn  gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; drives an OR input, a hold flop (~5 fF) and the two hold gates
XMoap q  qn  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; 2:1 P/N
XMib  qbn yb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; twin of Mia
XMibp qbn yb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; twin of Miap
XMob  qb qbn gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; twin of Moa
XMobp qb qbn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; twin of Moap
* --- estimated wire loads (compact cell, ~5-10 um a net at ~0.15 fF/um) ---
Ccw_n1 n1 gnd 1f  ; estimated wire load
Ccw_n2 n2 gnd 1f  ; estimated wire load
Ccw_ya ya gnd 0.8f ; estimated wire load
Ccw_yb yb gnd 0.8f ; estimated wire load
Ccw_q  q  gnd 2f  ; estimated wire load (output to the OR tree and hold flop, ~15 um)
Ccw_qb qb gnd 2f  ; estimated wire load
.ends arbiter_c

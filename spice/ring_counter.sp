* ring_counter: lap counters of the Vernier TDC's rings (source thesis, sections 3.2.1 and 3.5).
*
* Inputs. s1 and s8: taps of the slow ring that rise once a lap, at stage-edge 1 and half a lap
* later at stage-edge 8; f1 (and f8): the fast ring's taps at the same positions. edge: the
* catch-up flag (edgedet, the OR of the tap arbiters, forced by maxf), high until the reset.
* rst: the TDC's reset (rst_tdc, active high): clears the calibration counts. lead (prelogic's lead,
* ahead of the time amplifier): while it is low the N_F, N_C counters and their lap-seen flops are
* held cleared, so the rings' collapse into rest after a conversion counts nothing (rst_tdc ends
* before lead and lag fall); lag drives a twin inverter only. cal: ring calibration.
*
* N_F, sample a (nfa[4:0]): a Gray counter of s1's rising edges, frozen when edge rises (its
* clock is s1 . !edge). It starts at Gray(1) and skips s1's first rising edge (a flop clocked by
* s1's first falling edge opens the clock), so it reads n throughout lap n, from the ring's start
* up to lap n+1's stage-edge 1, and 1 before the first lap's edge 1 (small inputs need no
* correction: with lag entering before that edge, N_C = N_F = 1).
* N_F, sample b (nfb[4:0]): a Gray counter of s8's rising edges, also frozen by edge, starting at
* Gray(1): it reads n over stage-edges 1..7 of lap n and n+1 over 8..14. Its increments fall half a
* lap away from sample a's, so for a catch-up at stage-edge j <= 7 sample b is settled and for
* j >= 8 sample a is (the contract's rule: the logic takes b when TH >= 7, else a).
* N_C (nca, ncb): both counters captured by latches that close on the fast ring's first rising f1
* edge (lag's entry), delayed by a kit delay cell as long as a count's own latency, so the count
* and the capture refer to their taps alike (GATE = NOR(f1 delayed, fseen): closed until the reset). The settled sample of N_C depends on where in the slow lap lag entered
* (b for stage-edges 1..7, a for 8..14), not on TH: see the report to the lead.
* A Gray counter changes one bit a count; its next-state logic only toggles the bit whose input
* differs, so a clock edge that races edge (a runt) leaves the old or the new count (+/-1), never
* another. The 5-bit sequence is right from 0 to 30 (laps never exceed ~8 within +/-1.3 ns).
*
* Calibration counts cs[11:0], cf[11:0]: 12-bit ripple up-counters of s1 and f1 rising edges while
* cal is high (clocks s1 . cal, f1 . cal), cleared by rst. rst_tdc is suppressed during cal, so the
* counts stand from the end of cal until the next conversion's reset, when the logic reads them.
* Their toggle cells are hand-made C2MOS master-slave stages with a weak keeper on the output
* (16 devices; kit flops take 34); the master node is dynamic only while the clock is high.
*
* Latency: a count changes about 0.15-0.2 ns after its tap's edge (clock gate and flop), and the
* counts freeze about 0.05 ns after edge rises. edge itself comes some stage-edges after the
* catch-up (tap arbiter resolution and the OR): the TDC level should take s1, s8 from taps that
* many stage-edges later than stage-edges 1 and 8, so the half-lap rule holds at the freeze.
*
* Speed: the Gray counters' deepest path is flop -> and2 -> and4 -> xor -> D (two gate levels), for
* one lap of the slow ring (>= 0.67 ns at the slow corner); the calibration counters' first cell
* toggles at the fast ring's lap rate (~1.5-1.8 GHz).
*
* Loads: s1 drives a clock gate, an inverter and the cal gate; f1 a delay cell and the cal gate; s8 and f8 each
* drive one gate input (f8 a dummy gate: matched loads on both rings' taps).
.subckt ring_counter s1 s8 f1 f8 edge rst cal lead lag
+ nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11
+ vdd gnd
* ---------------- common ----------------
Xtie  hi vdd gnd sg13g2_tiehi                ; D of the lap-seen flops
Xrsi  rstb rst vdd gnd sg13g2_inv_2           ; active-low clear for 14 flops (~30 fF): the x2 inverter
Xedi  edgeb edge vdd gnd sg13g2_inv_1         ; counters stop at the catch-up
Xnl1  leadb lead vdd gnd sg13g2_inv_1         ; N counters held cleared while lead is low: through the rings'
Xnl2  nclrb leadb vdd gnd sg13g2_inv_2        ; ... collapse into rest, released before lead_t starts the slow ring
Xnld  lagb lag vdd gnd sg13g2_inv_1           ; load twin on lag (lead and lag stay matched)
* ---------------- clocks of the two N counters ----------------
Xs1i  s1b s1 vdd gnd sg13g2_inv_1             ; s1's falling edge
Xsee  seen s1b hi nclrb vdd gnd sg13g2_dfrbpq_1 ; set by s1's first falling edge: skips s1's first rising edge
Xcka  cka s1 seen edgeb vdd gnd sg13g2_and3_2 ; clock of sample a: s1 . seen . !edge; x2 drive for six flop clocks (~20 fF): with and3_1 it rose in 150 ps and a catch-up 175 ps after s1 cut it to a runt
Xckb  ckb s8 edgeb vdd gnd sg13g2_and2_2      ; clock of sample b: s8 . !edge; x2 drive as for cka
Xf8d  f8d f8 vdd gnd sg13g2_inv_1             ; dummy load on f8, matches s8's clock gate input
* ---------------- Gray counter, sample a (starts at Gray(1) = 00001) ----------------
* p (count parity) and g0 are stored inverted, so a clear gives p = 1, g0 = 1.
Xpa  psa pa cka pa nclrb vdd gnd sg13g2_dfrbp_1   ; parity: toggles every count (D = its Q_N); pa = parity
Xg0a g0sa nfa0 cka d0a nclrb vdd gnd sg13g2_dfrbp_1 ; g0 (inverted store): Q_N is the output bit
Xg1a nfa1 g1na cka d1a nclrb vdd gnd sg13g2_dfrbp_1 ; g1, with Q_N for the g3/g4 terms
Xg2a nfa2 g2na cka d2a nclrb vdd gnd sg13g2_dfrbp_1 ; g2, with Q_N for the g4 term
Xg3a nfa3 cka d3a nclrb vdd gnd sg13g2_dfrbpq_1 ; g3
Xg4a nfa4 cka d4a nclrb vdd gnd sg13g2_dfrbpq_1 ; g4
Xx0a d0a g0sa psa vdd gnd sg13g2_xor2_1   ; g0 toggles on even counts (T0 = !p)
Xt1a t1a pa nfa0 vdd gnd sg13g2_and2_1    ; T1 = p . g0
Xx1a d1a nfa1 t1a vdd gnd sg13g2_xor2_1
Xt2a t2a pa g0sa nfa1 vdd gnd sg13g2_and3_1 ; T2 = p . !g0 . g1
Xx2a d2a nfa2 t2a vdd gnd sg13g2_xor2_1
Xt3a t3a pa g0sa g1na nfa2 vdd gnd sg13g2_and4_1 ; T3 = p . !g0 . !g1 . g2
Xx3a d3a nfa3 t3a vdd gnd sg13g2_xor2_1
Xza  za pa g0sa vdd gnd sg13g2_and2_1     ; p . !g0, shared first level of T4
Xt4a t4a za g1na g2na nfa3 vdd gnd sg13g2_and4_1 ; T4 = p . !g0 . !g1 . !g2 . g3
Xx4a d4a nfa4 t4a vdd gnd sg13g2_xor2_1
* ---------------- Gray counter, sample b (starts at Gray(1) = 00001) ----------------
* p (count parity) and g0 are stored inverted, so a clear gives p = 1, g0 = 1.
Xpb  psb pb ckb pb nclrb vdd gnd sg13g2_dfrbp_1   ; parity: toggles every count (D = its Q_N); pb = parity
Xg0b g0sb nfb0 ckb d0b nclrb vdd gnd sg13g2_dfrbp_1 ; g0 (inverted store): Q_N is the output bit
Xg1b nfb1 g1nb ckb d1b nclrb vdd gnd sg13g2_dfrbp_1 ; g1, with Q_N for the g3/g4 terms
Xg2b nfb2 g2nb ckb d2b nclrb vdd gnd sg13g2_dfrbp_1 ; g2, with Q_N for the g4 term
Xg3b nfb3 ckb d3b nclrb vdd gnd sg13g2_dfrbpq_1 ; g3
Xg4b nfb4 ckb d4b nclrb vdd gnd sg13g2_dfrbpq_1 ; g4
Xx0b d0b g0sb psb vdd gnd sg13g2_xor2_1   ; g0 toggles on even counts (T0 = !p)
Xt1b t1b pb nfb0 vdd gnd sg13g2_and2_1    ; T1 = p . g0
Xx1b d1b nfb1 t1b vdd gnd sg13g2_xor2_1
Xt2b t2b pb g0sb nfb1 vdd gnd sg13g2_and3_1 ; T2 = p . !g0 . g1
Xx2b d2b nfb2 t2b vdd gnd sg13g2_xor2_1
Xt3b t3b pb g0sb g1nb nfb2 vdd gnd sg13g2_and4_1 ; T3 = p . !g0 . !g1 . g2
Xx3b d3b nfb3 t3b vdd gnd sg13g2_xor2_1
Xzb  zb pb g0sb vdd gnd sg13g2_and2_1     ; p . !g0, shared first level of T4
Xt4b t4b zb g1nb g2nb nfb3 vdd gnd sg13g2_and4_1 ; T4 = p . !g0 . !g1 . !g2 . g3
Xx4b d4b nfb4 t4b vdd gnd sg13g2_xor2_1
* ---------------- N_C: both counts captured at lag's entry (first rising f1) ----------------
Xf1d  f1d f1 vdd gnd sg13g2_dlygate4sd1_1      ; f1 delayed like a count (clock gate + flop, ~0.2 ns): without it a count
*                                              ; that changed 0.28 ns before lag's entry was missed (docs/failures.md)
Xfse  fseen f1d hi nclrb vdd gnd sg13g2_dfrbpq_1 ; set by the first delayed f1 edge
Xncg  ncg f1d fseen vdd gnd sg13g2_nor2_1      ; latches open until the delayed f1 first rises, then closed to the reset
Xla0  nca0 nfa0 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample a, bit 0
Xla1  nca1 nfa1 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample a, bit 1
Xla2  nca2 nfa2 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample a, bit 2
Xla3  nca3 nfa3 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample a, bit 3
Xla4  nca4 nfa4 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample a, bit 4
Xlb0  ncb0 nfb0 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample b, bit 0
Xlb1  ncb1 nfb1 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample b, bit 1
Xlb2  ncb2 nfb2 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample b, bit 2
Xlb3  ncb3 nfb3 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample b, bit 3
Xlb4  ncb4 nfb4 ncg vdd gnd sg13g2_dlhq_1 ; N_C sample b, bit 4
* ---------------- calibration lap counters (12-bit ripple, hand C2MOS toggle cells) ----------------
Xcgs  ck_s0 s1 cal vdd gnd sg13g2_and2_1       ; slow ring laps while cal
Xcgf  ck_f0 f1 cal vdd gnd sg13g2_and2_1       ; fast ring laps while cal
Xrsb  rstc rstb vdd gnd sg13g2_inv_1           ; active-high clear for the toggle cells
* bit 0: toggles on the rising edge of ck_s0; ck_s1 (= !cs0) clocks the next bit
XMas0 cb_s0 ck_s0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; local clock inverter, minimum size
XMbs0 cb_s0 ck_s0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs0 pm_s0 ck_s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master, transparent while the clock is low: m = !qn = q
XMds0 m_s0 ck_s0 pm_s0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes0 m_s0 cb_s0 nm_s0 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs0 nm_s0 ck_s1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs0 ps_s0 m_s0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave, transparent while the clock is high: q = !m
XMhs0 cs0 cb_s0 ps_s0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis0 cs0 ck_s0 ns_s0 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs0 ns_s0 m_s0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks0 ck_s1 cs0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output inverter: qn feeds back and clocks the next bit
XMls0 ck_s1 cs0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts0 cs0 ck_s1 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1 ; weak keeper on q (static between clocks): a dynamic q read 0.75 V at the slow corner
XMus0 cs0 ck_s1 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1 ; keeper, ~1/10 of the slave's drive
XMrs0 cs0 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; clear q: twice the slave's series pull-up
XMss0 m_s0 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear m high (so the slave keeps q low): beats the master's 0.3 um series pull-down
* bit 1: toggles on the rising edge of ck_s1; ck_s2 (= !cs1) clocks the next bit
XMas1 cb_s1 ck_s1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs1 cb_s1 ck_s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs1 pm_s1 ck_s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds1 m_s1 ck_s1 pm_s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes1 m_s1 cb_s1 nm_s1 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs1 nm_s1 ck_s2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs1 ps_s1 m_s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs1 cs1 cb_s1 ps_s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis1 cs1 ck_s1 ns_s1 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs1 ns_s1 m_s1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks1 ck_s2 cs1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls1 ck_s2 cs1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts1 cs1 ck_s2 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus1 cs1 ck_s2 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs1 cs1 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss1 m_s1 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 2: toggles on the rising edge of ck_s2; ck_s3 (= !cs2) clocks the next bit
XMas2 cb_s2 ck_s2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs2 cb_s2 ck_s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs2 pm_s2 ck_s3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds2 m_s2 ck_s2 pm_s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes2 m_s2 cb_s2 nm_s2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs2 nm_s2 ck_s3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs2 ps_s2 m_s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs2 cs2 cb_s2 ps_s2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis2 cs2 ck_s2 ns_s2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs2 ns_s2 m_s2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks2 ck_s3 cs2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls2 ck_s3 cs2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts2 cs2 ck_s3 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus2 cs2 ck_s3 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs2 cs2 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss2 m_s2 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 3: toggles on the rising edge of ck_s3; ck_s4 (= !cs3) clocks the next bit
XMas3 cb_s3 ck_s3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs3 cb_s3 ck_s3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs3 pm_s3 ck_s4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds3 m_s3 ck_s3 pm_s3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes3 m_s3 cb_s3 nm_s3 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs3 nm_s3 ck_s4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs3 ps_s3 m_s3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs3 cs3 cb_s3 ps_s3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis3 cs3 ck_s3 ns_s3 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs3 ns_s3 m_s3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks3 ck_s4 cs3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls3 ck_s4 cs3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts3 cs3 ck_s4 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus3 cs3 ck_s4 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs3 cs3 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss3 m_s3 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 4: toggles on the rising edge of ck_s4; ck_s5 (= !cs4) clocks the next bit
XMas4 cb_s4 ck_s4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs4 cb_s4 ck_s4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs4 pm_s4 ck_s5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds4 m_s4 ck_s4 pm_s4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes4 m_s4 cb_s4 nm_s4 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs4 nm_s4 ck_s5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs4 ps_s4 m_s4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs4 cs4 cb_s4 ps_s4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis4 cs4 ck_s4 ns_s4 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs4 ns_s4 m_s4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks4 ck_s5 cs4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls4 ck_s5 cs4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts4 cs4 ck_s5 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus4 cs4 ck_s5 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs4 cs4 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss4 m_s4 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 5: toggles on the rising edge of ck_s5; ck_s6 (= !cs5) clocks the next bit
XMas5 cb_s5 ck_s5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs5 cb_s5 ck_s5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs5 pm_s5 ck_s6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds5 m_s5 ck_s5 pm_s5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes5 m_s5 cb_s5 nm_s5 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs5 nm_s5 ck_s6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs5 ps_s5 m_s5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs5 cs5 cb_s5 ps_s5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis5 cs5 ck_s5 ns_s5 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs5 ns_s5 m_s5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks5 ck_s6 cs5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls5 ck_s6 cs5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts5 cs5 ck_s6 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus5 cs5 ck_s6 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs5 cs5 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss5 m_s5 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 6: toggles on the rising edge of ck_s6; ck_s7 (= !cs6) clocks the next bit
XMas6 cb_s6 ck_s6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs6 cb_s6 ck_s6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs6 pm_s6 ck_s7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds6 m_s6 ck_s6 pm_s6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes6 m_s6 cb_s6 nm_s6 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs6 nm_s6 ck_s7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs6 ps_s6 m_s6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs6 cs6 cb_s6 ps_s6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis6 cs6 ck_s6 ns_s6 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs6 ns_s6 m_s6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks6 ck_s7 cs6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls6 ck_s7 cs6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts6 cs6 ck_s7 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus6 cs6 ck_s7 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs6 cs6 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss6 m_s6 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 7: toggles on the rising edge of ck_s7; ck_s8 (= !cs7) clocks the next bit
XMas7 cb_s7 ck_s7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs7 cb_s7 ck_s7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs7 pm_s7 ck_s8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds7 m_s7 ck_s7 pm_s7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes7 m_s7 cb_s7 nm_s7 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs7 nm_s7 ck_s8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs7 ps_s7 m_s7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs7 cs7 cb_s7 ps_s7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis7 cs7 ck_s7 ns_s7 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs7 ns_s7 m_s7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks7 ck_s8 cs7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls7 ck_s8 cs7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts7 cs7 ck_s8 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus7 cs7 ck_s8 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs7 cs7 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss7 m_s7 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 8: toggles on the rising edge of ck_s8; ck_s9 (= !cs8) clocks the next bit
XMas8 cb_s8 ck_s8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs8 cb_s8 ck_s8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs8 pm_s8 ck_s9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds8 m_s8 ck_s8 pm_s8 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes8 m_s8 cb_s8 nm_s8 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs8 nm_s8 ck_s9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs8 ps_s8 m_s8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs8 cs8 cb_s8 ps_s8 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis8 cs8 ck_s8 ns_s8 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs8 ns_s8 m_s8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks8 ck_s9 cs8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls8 ck_s9 cs8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts8 cs8 ck_s9 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus8 cs8 ck_s9 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs8 cs8 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss8 m_s8 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 9: toggles on the rising edge of ck_s9; ck_s10 (= !cs9) clocks the next bit
XMas9 cb_s9 ck_s9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs9 cb_s9 ck_s9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs9 pm_s9 ck_s10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds9 m_s9 ck_s9 pm_s9 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes9 m_s9 cb_s9 nm_s9 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs9 nm_s9 ck_s10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs9 ps_s9 m_s9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs9 cs9 cb_s9 ps_s9 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis9 cs9 ck_s9 ns_s9 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs9 ns_s9 m_s9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks9 ck_s10 cs9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls9 ck_s10 cs9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts9 cs9 ck_s10 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus9 cs9 ck_s10 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs9 cs9 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss9 m_s9 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 10: toggles on the rising edge of ck_s10; ck_s11 (= !cs10) clocks the next bit
XMas10 cb_s10 ck_s10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs10 cb_s10 ck_s10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs10 pm_s10 ck_s11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds10 m_s10 ck_s10 pm_s10 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes10 m_s10 cb_s10 nm_s10 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs10 nm_s10 ck_s11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs10 ps_s10 m_s10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs10 cs10 cb_s10 ps_s10 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis10 cs10 ck_s10 ns_s10 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs10 ns_s10 m_s10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks10 ck_s11 cs10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls10 ck_s11 cs10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts10 cs10 ck_s11 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus10 cs10 ck_s11 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs10 cs10 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss10 m_s10 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 11: toggles on the rising edge of ck_s11; qn_s11 (= !cs11) clocks the next bit
XMas11 cb_s11 ck_s11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbs11 cb_s11 ck_s11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcs11 pm_s11 qn_s11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMds11 m_s11 ck_s11 pm_s11 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMes11 m_s11 cb_s11 nm_s11 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMfs11 nm_s11 qn_s11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgs11 ps_s11 m_s11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhs11 cs11 cb_s11 ps_s11 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMis11 cs11 ck_s11 ns_s11 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjs11 ns_s11 m_s11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMks11 qn_s11 cs11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMls11 qn_s11 cs11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMts11 cs11 qn_s11 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMus11 cs11 qn_s11 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrs11 cs11 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMss11 m_s11 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 0: toggles on the rising edge of ck_f0; ck_f1 (= !cf0) clocks the next bit
XMaf0 cb_f0 ck_f0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; local clock inverter, minimum size
XMbf0 cb_f0 ck_f0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf0 pm_f0 ck_f1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master, transparent while the clock is low: m = !qn = q
XMdf0 m_f0 ck_f0 pm_f0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef0 m_f0 cb_f0 nm_f0 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff0 nm_f0 ck_f1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf0 ps_f0 m_f0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave, transparent while the clock is high: q = !m
XMhf0 cf0 cb_f0 ps_f0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif0 cf0 ck_f0 ns_f0 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf0 ns_f0 m_f0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf0 ck_f1 cf0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output inverter: qn feeds back and clocks the next bit
XMlf0 ck_f1 cf0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf0 cf0 ck_f1 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1 ; weak keeper on q (static between clocks): a dynamic q read 0.75 V at the slow corner
XMuf0 cf0 ck_f1 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1 ; keeper, ~1/10 of the slave's drive
XMrf0 cf0 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; clear q: twice the slave's series pull-up
XMsf0 m_f0 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear m high (so the slave keeps q low): beats the master's 0.3 um series pull-down
* bit 1: toggles on the rising edge of ck_f1; ck_f2 (= !cf1) clocks the next bit
XMaf1 cb_f1 ck_f1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf1 cb_f1 ck_f1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf1 pm_f1 ck_f2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf1 m_f1 ck_f1 pm_f1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef1 m_f1 cb_f1 nm_f1 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff1 nm_f1 ck_f2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf1 ps_f1 m_f1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf1 cf1 cb_f1 ps_f1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif1 cf1 ck_f1 ns_f1 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf1 ns_f1 m_f1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf1 ck_f2 cf1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf1 ck_f2 cf1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf1 cf1 ck_f2 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf1 cf1 ck_f2 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf1 cf1 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf1 m_f1 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 2: toggles on the rising edge of ck_f2; ck_f3 (= !cf2) clocks the next bit
XMaf2 cb_f2 ck_f2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf2 cb_f2 ck_f2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf2 pm_f2 ck_f3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf2 m_f2 ck_f2 pm_f2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef2 m_f2 cb_f2 nm_f2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff2 nm_f2 ck_f3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf2 ps_f2 m_f2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf2 cf2 cb_f2 ps_f2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif2 cf2 ck_f2 ns_f2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf2 ns_f2 m_f2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf2 ck_f3 cf2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf2 ck_f3 cf2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf2 cf2 ck_f3 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf2 cf2 ck_f3 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf2 cf2 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf2 m_f2 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 3: toggles on the rising edge of ck_f3; ck_f4 (= !cf3) clocks the next bit
XMaf3 cb_f3 ck_f3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf3 cb_f3 ck_f3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf3 pm_f3 ck_f4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf3 m_f3 ck_f3 pm_f3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef3 m_f3 cb_f3 nm_f3 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff3 nm_f3 ck_f4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf3 ps_f3 m_f3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf3 cf3 cb_f3 ps_f3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif3 cf3 ck_f3 ns_f3 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf3 ns_f3 m_f3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf3 ck_f4 cf3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf3 ck_f4 cf3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf3 cf3 ck_f4 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf3 cf3 ck_f4 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf3 cf3 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf3 m_f3 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 4: toggles on the rising edge of ck_f4; ck_f5 (= !cf4) clocks the next bit
XMaf4 cb_f4 ck_f4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf4 cb_f4 ck_f4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf4 pm_f4 ck_f5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf4 m_f4 ck_f4 pm_f4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef4 m_f4 cb_f4 nm_f4 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff4 nm_f4 ck_f5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf4 ps_f4 m_f4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf4 cf4 cb_f4 ps_f4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif4 cf4 ck_f4 ns_f4 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf4 ns_f4 m_f4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf4 ck_f5 cf4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf4 ck_f5 cf4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf4 cf4 ck_f5 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf4 cf4 ck_f5 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf4 cf4 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf4 m_f4 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 5: toggles on the rising edge of ck_f5; ck_f6 (= !cf5) clocks the next bit
XMaf5 cb_f5 ck_f5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf5 cb_f5 ck_f5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf5 pm_f5 ck_f6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf5 m_f5 ck_f5 pm_f5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef5 m_f5 cb_f5 nm_f5 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff5 nm_f5 ck_f6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf5 ps_f5 m_f5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf5 cf5 cb_f5 ps_f5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif5 cf5 ck_f5 ns_f5 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf5 ns_f5 m_f5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf5 ck_f6 cf5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf5 ck_f6 cf5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf5 cf5 ck_f6 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf5 cf5 ck_f6 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf5 cf5 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf5 m_f5 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 6: toggles on the rising edge of ck_f6; ck_f7 (= !cf6) clocks the next bit
XMaf6 cb_f6 ck_f6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf6 cb_f6 ck_f6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf6 pm_f6 ck_f7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf6 m_f6 ck_f6 pm_f6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef6 m_f6 cb_f6 nm_f6 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff6 nm_f6 ck_f7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf6 ps_f6 m_f6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf6 cf6 cb_f6 ps_f6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif6 cf6 ck_f6 ns_f6 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf6 ns_f6 m_f6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf6 ck_f7 cf6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf6 ck_f7 cf6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf6 cf6 ck_f7 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf6 cf6 ck_f7 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf6 cf6 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf6 m_f6 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 7: toggles on the rising edge of ck_f7; ck_f8 (= !cf7) clocks the next bit
XMaf7 cb_f7 ck_f7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf7 cb_f7 ck_f7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf7 pm_f7 ck_f8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf7 m_f7 ck_f7 pm_f7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef7 m_f7 cb_f7 nm_f7 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff7 nm_f7 ck_f8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf7 ps_f7 m_f7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf7 cf7 cb_f7 ps_f7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif7 cf7 ck_f7 ns_f7 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf7 ns_f7 m_f7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf7 ck_f8 cf7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf7 ck_f8 cf7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf7 cf7 ck_f8 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf7 cf7 ck_f8 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf7 cf7 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf7 m_f7 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 8: toggles on the rising edge of ck_f8; ck_f9 (= !cf8) clocks the next bit
XMaf8 cb_f8 ck_f8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf8 cb_f8 ck_f8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf8 pm_f8 ck_f9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf8 m_f8 ck_f8 pm_f8 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef8 m_f8 cb_f8 nm_f8 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff8 nm_f8 ck_f9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf8 ps_f8 m_f8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf8 cf8 cb_f8 ps_f8 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif8 cf8 ck_f8 ns_f8 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf8 ns_f8 m_f8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf8 ck_f9 cf8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf8 ck_f9 cf8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf8 cf8 ck_f9 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf8 cf8 ck_f9 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf8 cf8 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf8 m_f8 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 9: toggles on the rising edge of ck_f9; ck_f10 (= !cf9) clocks the next bit
XMaf9 cb_f9 ck_f9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf9 cb_f9 ck_f9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf9 pm_f9 ck_f10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf9 m_f9 ck_f9 pm_f9 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef9 m_f9 cb_f9 nm_f9 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff9 nm_f9 ck_f10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf9 ps_f9 m_f9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf9 cf9 cb_f9 ps_f9 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif9 cf9 ck_f9 ns_f9 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf9 ns_f9 m_f9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf9 ck_f10 cf9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf9 ck_f10 cf9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf9 cf9 ck_f10 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf9 cf9 ck_f10 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf9 cf9 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf9 m_f9 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 10: toggles on the rising edge of ck_f10; ck_f11 (= !cf10) clocks the next bit
XMaf10 cb_f10 ck_f10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf10 cb_f10 ck_f10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf10 pm_f10 ck_f11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf10 m_f10 ck_f10 pm_f10 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef10 m_f10 cb_f10 nm_f10 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff10 nm_f10 ck_f11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf10 ps_f10 m_f10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf10 cf10 cb_f10 ps_f10 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif10 cf10 ck_f10 ns_f10 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf10 ns_f10 m_f10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf10 ck_f11 cf10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf10 ck_f11 cf10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf10 cf10 ck_f11 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf10 cf10 ck_f11 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf10 cf10 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf10 m_f10 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* bit 11: toggles on the rising edge of ck_f11; qn_f11 (= !cf11) clocks the next bit
XMaf11 cb_f11 ck_f11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbf11 cb_f11 ck_f11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMcf11 pm_f11 qn_f11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdf11 m_f11 ck_f11 pm_f11 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMef11 m_f11 cb_f11 nm_f11 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMff11 nm_f11 qn_f11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgf11 ps_f11 m_f11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhf11 cf11 cb_f11 ps_f11 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMif11 cf11 ck_f11 ns_f11 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMjf11 ns_f11 m_f11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkf11 qn_f11 cf11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlf11 qn_f11 cf11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMtf11 cf11 qn_f11 vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMuf11 cf11 qn_f11 gnd gnd sg13_lv_nmos w=0.22u l=0.5u ng=1 m=1
XMrf11 cf11 rstc gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMsf11 m_f11 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* ---------------- estimated wire loads ----------------
Ccw_s1 s1 gnd 3f ; estimated wire load
Ccw_s8 s8 gnd 3f ; estimated wire load
Ccw_f1 f1 gnd 3f ; estimated wire load
Ccw_f8 f8 gnd 3f ; estimated wire load
Ccw_edge edge gnd 3f ; estimated wire load
Ccw_rstb rstb gnd 10f ; estimated wire load
Ccw_cka cka gnd 4f ; estimated wire load
Ccw_ckb ckb gnd 4f ; estimated wire load
Ccw_ncg ncg gnd 5f ; estimated wire load
Ccw_rstc rstc gnd 8f ; estimated wire load
.ends ring_counter

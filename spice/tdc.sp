* tdc: the level of the Vernier-ring TDC. Instantiates leaves only (no devices of its own).
*
* Contract with the logic (read at the next rising edge of ref, after the TDC's own reset):
*   t_in = (14 N_F - 14 + j_s) R + T_f (N_C - 1) + ph T_f / 2,   R = t_s - t_f, T_f = 14 t_f,
*   j = the fast ring's stage-edge of the catch-up, j_s = j + 7 ph (less 14 above 14): the slow
*   ring's stage-edge that lost the race, in its lap N_F.
* Ports (unchanged from the first cut): ref div rst_n cal ta_en chop rep_en tc0..tc5 ibias,
*   nca0..4 ncb0..4 nfa0..4 nfb0..4 th0..th13 sgn maxf valid cs0..11 cf0..11 ta_up vdd gnd.
*   Meanings that changed: th[14 - e] = 1 when the tap arbiter of the FAST ring's stage-edge e saw
*   the fast edge first; the set flags form one circular run from j on (the rings' taps freeze at
*   edgedet, so the run stays well under a lap). The decode takes j = the flag whose cyclic
*   predecessor is clear (the start of a run of two or more when a frozen front leaves a lone flag),
*   TH_s = 14 - j_s, and reads a th of all zeros or all ones without maxf as no conversion.
*   nca4 carries ph (N_C <= 3 needs nca1..0 only): 1 when lag entered while the slow ring was in the
*   second half of its lap; then the slow taps reach the arbiters inverted (a half-lap shift), so
*   the gap the fast ring closes is always under half a lap, the tap arbiters' range.
*   nfa (steps at slow stage-edge 1 of laps 2, 3, ...: reads N) and nfb (steps at stage-edge 9:
*   reads N over 1..8, N + 1 over 9..14), frozen at edgedet: N_F = nfa when j_s >= 2 and
*   j_s + L <= 13 (L = number of set flags), else nfb - (j_s >= 9).
*   nca[3:0], ncb: both counts captured as lag entered: N_C = nca when ph, else ncb.
*   sgn = 1 when ref's edge came first; maxf saturates (lag or the catch-up overdue; held only
*   when no catch-up flag is set); valid toggles once
*   a conversion; cs, cf: lap counts of calibration (cal high), binary.
* Polarities and wiring:
*   Sign arbiter: arbiter_a, a = s_ref, b = s_div. lead starts ring_slow, lag ring_fast, both through
*   time_amp (gain 2 with ta_en, gain 1 with equal delays without).
*   Rings: start low is rest (n1 = 1); taps t_k = NOT n_k when ph = 0 (n_k when ph = 1), so with
*   ph = 0 stage-edge 1 is t1 rising, 2 is t2 falling, ..., 8 is t1 falling, ... 14 is t7 falling.
*   Tap arbiters, one rising (arbiter_c) and one falling (arbiter_b) per tap, a = slow tap, b = fast
*   tap; q (wK) = slow first, qb (cK) = fast first. Fast stage-edge e -> arbiter:
*     1:A1  2:B2  3:A3  4:B4  5:A5  6:B6  7:A7  8:B1  9:A2  10:B3  11:A4  12:B5  13:A6  14:B7.
*   clr, clrb (from ring_slow, prelogic's lag delayed by three inverters: ahead of lag_t by the time
*   amplifier's delay) hold every tap arbiter in the slow-first grant (or idle) from lag's fall to
*   before the fast ring starts: no verdict from the rings' collapse into rest survives into a
*   conversion, and the fast ring's first tap edge meets released arbiters (with the clear taken
*   from lag_t it came ~0.19 ns after lag_t, with the first tap edge, at typ). While the fast ring
*   is at rest no arbiter can grant it, so the early release costs nothing.
*   Half-lap race: arbiter_a Xph, a = ring_slow's hs (n1 . NOT n7: rises at slow stage-edge 8),
*   b = ring_fast's hf (rises at fast stage-edge 1, held to the reset): ph = q.
*   Freeze: tdc_hold's run = NOT (edgedet . NOT cal) floats every tap driver of both rings, so each
*   arbiter keeps its verdict until the clear; the rings themselves run on until lead and lag fall.
*   Counters: ring_counter counts the raw taps r1 (s1, f1) and r2 (s8, f8), never muxed or frozen;
*   edgedet stops the N counts; lead (before the TA) holds the N counters cleared between
*   conversions; rst_tdc clears cs, cf.
* tdc_hold: edgedet = OR of the 14 catch-up outputs, forced by maxf; its latches take the word on a
*   pulse after edgedet and are never cleared by rst_tdc; tdc_en (done) follows the pulse.
* Reset: rst_tdc = NOR x PFD x done (prelogic), done = tdc_en.
* Bias: ibias is the TDC's one 50 uA; the two rings' diodes share it, 25 uA each.
* Operating point: decks that include this level need benches/tdc_core.py's nodesets(vdd, prefix)
*   and .option rshunt=1e8 (1e9 left the operating point to gmin and source stepping, which failed).
*
.subckt tdc ref div rst_n cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ibias nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf valid cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 ta_up vdd gnd
* --- front end: sampling, sign, lead/lag, reset, max, SPED ---
Xpre ref div rst_n sgn_i cal tdc_en s_ref s_div lead lag maxf_i rst_tdc sped vdd gnd prelogic
Xsgn s_ref s_div sgn_i sgn_b vdd gnd arbiter_a
* --- time amplifier on the signal path (gain 2 with ta_en, gain 1 with equal delays without) ---
Xta lead lag ta_en tc0 tc1 tc2 tc3 tc4 tc5 lead_t lag_t vdd gnd time_amp
* --- Vernier rings ---
Xrs lead_t rst_n run lag ph_i ibias s1 s2 s3 s4 s5 s6 s7 sr1 sr2 hs_s hf_s clr clrb vdd gnd ring_slow
Xrf lag_t rst_n run lead gnd ibias f1 f2 f3 f4 f5 f6 f7 fr1 fr2 hs_f hf_f clr_f clrb_f vdd gnd ring_fast
* --- half-lap race: ph = 1 when the slow ring passed its stage-edge 8 before the fast ring its stage-edge 1 ---
Xph hs_s hf_f ph_i ph_n vdd gnd arbiter_a
* --- tap arbiters: wK = slow first, cK = fast first (caught up) ---
Xa1 s1 f1 clr clrb wa1 ca1 vdd gnd arbiter_c
Xb1 s1 f1 clr clrb wb1 cb1 vdd gnd arbiter_b
Xa2 s2 f2 clr clrb wa2 ca2 vdd gnd arbiter_c
Xb2 s2 f2 clr clrb wb2 cb2 vdd gnd arbiter_b
Xa3 s3 f3 clr clrb wa3 ca3 vdd gnd arbiter_c
Xb3 s3 f3 clr clrb wb3 cb3 vdd gnd arbiter_b
Xa4 s4 f4 clr clrb wa4 ca4 vdd gnd arbiter_c
Xb4 s4 f4 clr clrb wb4 cb4 vdd gnd arbiter_b
Xa5 s5 f5 clr clrb wa5 ca5 vdd gnd arbiter_c
Xb5 s5 f5 clr clrb wb5 cb5 vdd gnd arbiter_b
Xa6 s6 f6 clr clrb wa6 ca6 vdd gnd arbiter_c
Xb6 s6 f6 clr clrb wb6 cb6 vdd gnd arbiter_b
Xa7 s7 f7 clr clrb wa7 ca7 vdd gnd arbiter_c
Xb7 s7 f7 clr clrb wb7 cb7 vdd gnd arbiter_b
* --- lap counters ---
Xcnt sr1 sr2 fr1 fr2 edgedet rst_tdc cal lead lag rnca0 rnca1 rnca2 rnca3 rnca4 rncb0 rncb1 rncb2 rncb3 rncb4 rnfa0 rnfa1 rnfa2 rnfa3 rnfa4 rnfb0 rnfb1 rnfb2 rnfb3 rnfb4 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 vdd gnd ring_counter
* --- hold bank ---
Xhold ca1 cb2 ca3 cb4 ca5 cb6 ca7 cb1 ca2 cb3 ca4 cb5 ca6 cb7 edgedet tdc_en cal run rnca0 rnca1 rnca2 rnca3 ph_i rncb0 rncb1 rncb2 rncb3 rncb4 rnfa0 rnfa1 rnfa2 rnfa3 rnfa4 rnfb0 rnfb1 rnfb2 rnfb3 rnfb4 cb7 ca6 cb5 ca4 cb3 ca2 cb1 ca7 cb6 ca5 cb4 ca3 cb2 ca1 sgn_i maxf_i nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf valid rst_n vdd gnd tdc_hold
* --- replica race for the trim ---
Xtarep ref rep_en chop rep_ya rep_yb rep_q rep_xa rep_xb rep_ra rep_rb ta_up vdd gnd ta_replica
Xtacpy rep_xa rep_xb vdd tc0 tc1 tc2 tc3 tc4 tc5 rep_ya rep_yb vdd gnd time_amp
Xtaarb rep_ra rep_rb rep_q rep_qb vdd gnd arbiter_a
.ends tdc

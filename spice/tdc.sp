* tdc: the level of the Vernier-ring TDC. Instantiates leaves only (no devices of its own).
*
* Contract with the logic (lead's decision; read by the logic at the next rising edge of ref):
*   t_in = (14 N_F - TH) R + T_f (N_C - 1), R = t_s - t_f, lap T_s = 14 t_s, T_f = 14 t_f.
* Polarities:
*   sgn = 1 when ref's edge came first (div lags ref); the sign arbiter is an arbiter_a with a = s_ref,
*   b = s_div (q = 1 when a came first). lead starts ring_slow, lag starts ring_fast (through time_amp,
*   gain 2 with ta_en high, gain 1 with equal delays with ta_en low).
*   Rings: start low is rest (n1 = 1); start rising makes stage 1 fall. Taps are buffered, tk = NOT nk,
*   so stage-edge 1 is t1 RISING, 2 is t2 falling, ..., 7 is t7 rising, 8 is t1 falling, ... 14 is t7
*   falling. Both rings' en is rst_n (the logic's reset stops them).
* Tap arbiters, one A-type (rising) and one B-type (falling) per tap, a = slow tap, b = fast tap:
*   q (wK) = 1: the slow edge came first (no catch-up at this stage-edge yet);
*   qb (cK) = 1: the fast edge came first, i.e. the fast ring has caught up by this stage-edge.
*   stage-edge e -> arbiter:
*     1:A1  2:B2  3:A3  4:B4  5:A5  6:B6  7:A7  8:B1  9:A2  10:B3  11:A4  12:B5  13:A6  14:B7
*   th[14-e] is wired to the catch-up output of stage-edge e's arbiter (th0 <- e = 14, th13 <- e = 1),
*   so TH = 14 - j counts the stage-edges e > j of the catch-up lap (bit 14-e). See the note below.
* Counters (ring_counter counts rising edges): s1 = slow t1 (rises at stage-edge 1); no tap rises at
*   stage-edge 8 (t1 falls there), so s8 = slow t2, which rises at stage-edge 9, and f1, f8 = fast t1,
*   t2 alike. Sample b then steps at stage-edge 9: still settled for a catch-up at j <= 7, where the
*   logic picks b (TH >= 7); sample a (steps at stage-edge 1) serves j >= 8.
*   N_C: lag's entry is marked by f1's first rising edge (stage-edge 1 of the fast ring).
* tdc_hold makes edgedet = OR of the 14 catch-up outputs (e0..e13 = stage-edges 1..14), forced by
*   maxf, and tdc_en = edgedet delayed past the counters' settling; its latches take N_C, N_F (both
*   samples, Gray), th, sgn and maxf on tdc_en, are never cleared by rst_tdc, and it toggles valid.
* Reset: rst_tdc = NOR x PFD x done (prelogic), with done = tdc_en: the TDC's own reset clears rings
*   (through lead and lag), arbiters and counters only after the hold has taken the conversion.
* cal: prelogic holds lead and lag high (reset and max suppressed) so both rings run; ring_counter
*   counts their laps into cs[11:0], cf[11:0] (binary, read when cal has fallen).
* Replica (instance lines as ta_replica.sp gives them): ta_replica makes tau and 2 tau from ref,
*   chopped; a copy of time_amp at the trim code (en tied high: gain G) amplifies tau; an arbiter_a
*   races the result against 2 tau; ta_replica latches the verdict as ta_up on ref delayed ~2.7 ns.
* Bias: ibias is the TDC's one 50 uA (bias ib_tdc); the two rings' diodes share it, 25 uA each.
*
* Open point on th (reported to the lead): each tap arbiter re-decides every lap and releases half a
*   lap after its decision, so at tdc_en the 14 catch-up outputs hold a cyclic run starting at the
*   catch-up edge j (c = 1 for j, j+1, ... up to the edges passed since), not the contract's
*   thermometer of 14 - j ones. Counting ones in th is right only once the hold (or a latch per bit,
*   set by c and cleared by rst_tdc, enabled for the catch-up lap only) captures edges j..14.
*   Until then the logic must take j as the first one of the run.
* Open point on edgedet (reported): at rest an inverting ring holds taps 2, 4, 6 high and 1, 3, 5, 7
*   low, so seven tap arbiters keep the grant that the rings' collapse into rest decided, often
*   'fast first'; their outputs hold edgedet high after the reset (hold run, typ). The arbiters need
*   a clear from rst_tdc, or edgedet must take only grants made after lag entered.
* Operating point: at rest both rings give every tap arbiter equal inputs, and a latch holding two
*   equal inputs has a metastable solution; decks that include this level need .nodeset on the
*   arbiters' grant nodes (benches/tdc_core.py: nodesets) or the operating point fails.
*
.subckt tdc ref div rst_n cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ibias nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf valid cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 ta_up vdd gnd
* --- front end: sampling, sign, lead/lag, reset, max, SPED ---
Xpre ref div rst_n sgn_i cal tdc_en s_ref s_div lead lag maxf_i rst_tdc sped vdd gnd prelogic
Xsgn s_ref s_div sgn_i sgn_b vdd gnd arbiter_a
* --- time amplifier on the signal path (gain 2 with ta_en, gain 1 with equal delays without) ---
Xta lead lag ta_en tc0 tc1 tc2 tc3 tc4 tc5 lead_t lag_t vdd gnd time_amp
* --- Vernier rings ---
Xrs lead_t rst_n ibias s1 s2 s3 s4 s5 s6 s7 vdd gnd ring_slow
Xrf lag_t rst_n ibias f1 f2 f3 f4 f5 f6 f7 vdd gnd ring_fast
* --- tap arbiters: wK = slow first, cK = fast first (caught up) ---
Xa1 s1 f1 wa1 ca1 vdd gnd arbiter_a
Xb1 s1 f1 wb1 cb1 vdd gnd arbiter_b
Xa2 s2 f2 wa2 ca2 vdd gnd arbiter_a
Xb2 s2 f2 wb2 cb2 vdd gnd arbiter_b
Xa3 s3 f3 wa3 ca3 vdd gnd arbiter_a
Xb3 s3 f3 wb3 cb3 vdd gnd arbiter_b
Xa4 s4 f4 wa4 ca4 vdd gnd arbiter_a
Xb4 s4 f4 wb4 cb4 vdd gnd arbiter_b
Xa5 s5 f5 wa5 ca5 vdd gnd arbiter_a
Xb5 s5 f5 wb5 cb5 vdd gnd arbiter_b
Xa6 s6 f6 wa6 ca6 vdd gnd arbiter_a
Xb6 s6 f6 wb6 cb6 vdd gnd arbiter_b
Xa7 s7 f7 wa7 ca7 vdd gnd arbiter_a
Xb7 s7 f7 wb7 cb7 vdd gnd arbiter_b
* --- lap counters ---
Xcnt s1 s2 f1 f2 edgedet rst_tdc cal rnca0 rnca1 rnca2 rnca3 rnca4 rncb0 rncb1 rncb2 rncb3 rncb4 rnfa0 rnfa1 rnfa2 rnfa3 rnfa4 rnfb0 rnfb1 rnfb2 rnfb3 rnfb4 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 vdd gnd ring_counter
* --- hold bank ---
Xhold ca1 cb2 ca3 cb4 ca5 cb6 ca7 cb1 ca2 cb3 ca4 cb5 ca6 cb7 edgedet tdc_en rnca0 rnca1 rnca2 rnca3 rnca4 rncb0 rncb1 rncb2 rncb3 rncb4 rnfa0 rnfa1 rnfa2 rnfa3 rnfa4 rnfb0 rnfb1 rnfb2 rnfb3 rnfb4 cb7 ca6 cb5 ca4 cb3 ca2 cb1 ca7 cb6 ca5 cb4 ca3 cb2 ca1 sgn_i maxf_i nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf valid rst_n vdd gnd tdc_hold
* --- replica race for the trim ---
Xtarep ref rep_en chop rep_ya rep_yb rep_q rep_xa rep_xb rep_ra rep_rb ta_up vdd gnd ta_replica
Xtacpy rep_xa rep_xb vdd tc0 tc1 tc2 tc3 tc4 tc5 rep_ya rep_yb vdd gnd time_amp
Xtaarb rep_ra rep_rb rep_q rep_qb vdd gnd arbiter_a
.ends tdc

* time_amp: 2x time amplifier of the narrow-mode TDC path (second design).
*
* Function. inp and inn carry one rising edge each per conversion (lead and lag in either order);
* outp and outn rise once each. With en high the spacing of the output edges is G times that of the
* input edges, G set near 2 by the trim code c[5:0] (sign kept: outp leads when inp leads; a higher
* code gives a higher gain). With en low both edges pass at gain 1 with equal delays (middle mode
* uses the same path). Inputs falling restore the amplifier (outputs fall) for the next conversion.
*
* Principle (after the inverter-based amplifier of the source thesis, section 3.2.4: each side's
* output stage watches a node that is pulled down fast while the other side has not arrived and
* about half as fast once it has). Each side x = a, b has a node n_x, precharged high, pulled down
* by an own branch (gate = own buffered input p_x) into a tail node t_x. The tail node is shared
* by three branches: own, dummy (gate = trim voltage vtr_x, keeps the tail settled before any edge)
* and cross (gate = the OTHER side's buffered input x, only with en high). The tail current divides
* among the conducting branches, so the own branch carries
*     I1 = It s_o / (s_o + s_d)          while the other side has not arrived,
*     I2 = It s_o / (s_o + s_d + s_x)    once it has (and from its start on the late side),
* (s = a branch's strength at the tail's voltage). The lead node loses charge at I1 during the input
* spacing dt and at I2 after; the lag node at I2 from its own edge; both detectors fire after the
* same charge Q, so  t_out,lag - t_out,lead = G dt  with  G = I1 / I2 = 1 + s_x / (s_o + s_d).
*
* Offset (attempt 2, docs/failures.md "time_amp: attempt 2"). The output offset is the latency
* (~0.7 ns at typ) times the two sides' relative mismatch in I2 and in the detector level. A gate-
* offset sensitivity run (+5 mV on each device in turn, typ) ranked the devices; the sizes below
* follow it:
*   - the tail is an NMOS in deep triode with its gate on vdd (3u/4u, ~12 um2), not a mirror off a
*     0.44 V diode: the mirror sat in weak inversion and gave 1.4 ps of offset per mV;
*   - own, dummy and cross branches at L = 1.4 um (2.5-8x the area of attempt 1) and in strong
*     inversion;
*   - no enable switch in series with the cross device (it carried a 0.24 V drop and was the largest
*     single term): en gates the cross driver instead (x_x held low with en low);
*   - a 1.5u/3u first stage, so qa falls in ~60 ps (a slow qa turned the drivers' mismatch into time);
*   - detector 4u/0.2u and a 1.5u NMOS in the inverter after it.
*
* Tail settling. When a cross branch opens, its tail node moves to a new level within a time
* constant of tens of ps; the lead side keeps I1 for that time after the lag arrives, which bends
* the gain up at small inputs. The cross driver x_x (8u PMOS) is therefore faster than the own
* driver p_x (0.65u/1.3u) on the same first stage, so each cross branch opens ahead of the own
* branch of the same input.
*
* Trim. vtr = vdd - R1 I_dac(c): a current DAC of 63 binary-weighted unit sinks pulls the dummies'
* gate line below vdd, which weakens the dummy's share and raises G (code 0: vtr = vdd, lowest gain).
* Each side takes vtr through its own RC (vtr_a, vtr_b), so one tail's jump does not reach the other
* side's dummy (with en low it bent the gain-1 path to 1.02). The DAC is static: it loads no timing
* node.
*
* Detector: a PMOS whose gate is the node and whose drain d_x is reset low while the input is low;
* it fires when the node has fallen by about |Vtp|. d_x then goes through two inverters to the output.
*
* Known limits (bench tdc_ta, see docs/failures.md "time_amp: attempt 2"): with kit mismatch the
* main amplifier's input-referred offset is ~2 ps rms (main-only deck, typ, seeds 1-10; attempt 1:
* ~12 ps rms), over 2 ps in 3 of those 10 seeds (up to 4.4 ps). The transfer is log-shaped (the node
* ends on the tail level), so the +/-100 ps end segments read ~13% below the middle at typ and ~25%
* at fast. TA, copy and replica draw 0.45 mW at typ (the triode tails conduct at rest).
*
* Bias: a local reference (PMOS at full drive into a diode NMOS) feeds the trim DAC only.
*
* Ports: inp inn en c0..c5 outp outn vdd gnd.
.subckt time_amp inp inn en c0 c1 c2 c3 c4 c5 outp outn vdd gnd
* --- local bias: reference branch and its diode ---
XMrp vbn gnd vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1 ; PMOS at full drive: ~15 uA of reference without a resistor
XMrn vbn vbn gnd gnd sg13_lv_nmos w=2u l=2u ng=1 m=2   ; diode of the DAC units: long for a quiet bias
XCvbn vbn gnd cap_cmim w=10u l=10u ; ~150 fF: holds the DAC units' gate still
* --- trim voltage: vtr = vdd - R1 I_dac, I_dac = c x ~0.18 uA (full scale ~11 uA, ~0.7 V) ---
XR1 vdd vtr gnd rhigh w=1u l=48u ; 48 squares of rhigh ~ 65 kohm: ~12 mV a code step, ~0.006 in G (G 1.89-2.29 over the code, +/-100 ps fit, typ)
XCvtr vtr gnd cap_cmim w=10u l=10u ; ~150 fF: keeps the shared trim line still
XMks0 vtr c0 mk0 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; static switch of trim bit 0
XMku0 mk0 vbn gnd gnd sg13_lv_nmos w=0.15u l=10u ng=1 m=1 ; bit 0: 1 unit sinks of ~0.18 uA (long, narrow: a small unit off the tails' bias)
XMks1 vtr c1 mk1 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 ; static switch of trim bit 1
XMku1 mk1 vbn gnd gnd sg13_lv_nmos w=0.15u l=10u ng=1 m=2 ; bit 1: 2 unit sinks of ~0.18 uA (long, narrow: a small unit off the tails' bias)
XMks2 vtr c2 mk2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 ; static switch of trim bit 2
XMku2 mk2 vbn gnd gnd sg13_lv_nmos w=0.15u l=10u ng=1 m=4 ; bit 2: 4 unit sinks of ~0.18 uA (long, narrow: a small unit off the tails' bias)
XMks3 vtr c3 mk3 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 ; static switch of trim bit 3
XMku3 mk3 vbn gnd gnd sg13_lv_nmos w=0.15u l=10u ng=1 m=8 ; bit 3: 8 unit sinks of ~0.18 uA (long, narrow: a small unit off the tails' bias)
XMks4 vtr c4 mk4 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 ; static switch of trim bit 4
XMku4 mk4 vbn gnd gnd sg13_lv_nmos w=0.15u l=10u ng=1 m=16 ; bit 4: 16 unit sinks of ~0.18 uA (long, narrow: a small unit off the tails' bias)
XMks5 vtr c5 mk5 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 ; static switch of trim bit 5
XMku5 mk5 vbn gnd gnd sg13_lv_nmos w=0.15u l=10u ng=1 m=32 ; bit 5: 32 unit sinks of ~0.18 uA (long, narrow: a small unit off the tails' bias)
*
* ======================= side a (input inp, output outp) =======================
XMa1n qa   inp gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; first stage: qa falls in ~60 ps (1u: 0.11 ps/mV of offset, 1.5u: 0.08); ~6 fF (estimated) on the front end
XMa1p qa   inp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ; 2:1 P/N
XMa2n p_a  qa  gnd gnd sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1 ; own-side driver, weaker than the cross driver: opens a's own branch after b's cross branch
XMa2p p_a  qa  vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1 ; 2:1 P/N
XMa5n  x_a  qa  gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; cross driver (NOR of qa and enb) pull-down: restores x when the input falls
XMa5ne x_a enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; en low holds x low; 1u so qa's kick through XMa5p's Cgd stays off b's cross device (0.3u: en-low segments up to 1.019 at slow)
XMa5pe xa_e enb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ; static enable at the top of the stack; wide so the rising x stays fast
XMa5p  x_a  qa  xa_e vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 ; cross driver pull-up: fast, so b's cross branch opens before a's own branch (flat gain at small inputs)
XMapre n_a p_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; precharge: small, so p_a's edge kicks the node less; restores it within ~0.5 ns of the input falling
XMao   n_a p_a t_a gnd sg13_lv_nmos w=1.1u l=1.4u ng=1 m=1 ; own branch W/L 0.8, 1.5 um2: its Vt sets I2 (0.47 ps/mV; 0.2 um2 in attempt 1)
XMad   vdd vtr_a t_a gnd sg13_lv_nmos w=0.85u l=1.4u ng=1 m=1 ; dummy W/L 0.6 on the trim voltage: keeps the tail settled before any edge; its share sets G
XMax   vdd x_b t_a gnd sg13_lv_nmos w=1.8u l=1.4u ng=1 m=1 ; cross branch W/L 1.3, gated by the other side: G ~1.9 at code 0, ~2.1 at code 32 (typ, +/-100 ps fit)
XMat   t_a vdd gnd gnd sg13_lv_nmos w=3u l=4u ng=1 m=1 ; tail: deep triode at Vgs = vdd, 12 um2 (1.5u/4u gave 0.2 ps/mV); wide enough to hold the tail below the detector level
XMadp  d_a n_a vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 m=1 ; detector: fires at node ~ vdd-|Vtp|; 0.8 um2 for Vt matching (2.5 mV sigma by the kit's mismatch parameter)
XMadn  d_a qa  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; holds d low while the input is low; off once it has risen; no static current after the decision
XMa3n  ra  d_a gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; first output inverter; NMOS-strong: trips early on d's slow rise; 1.5u for matching
XMa3p  ra  d_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; restores ra
XMa4n  outp ra gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; output stage for ~5-10 fF (a ring start input or an arbiter input)
XMa4p  outp ra vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; 2:1 P/N
*
* ======================= side b (input inn, output outn): the twin of side a =======================
XMb1n qb   inn gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; twin of XMa1n
XMb1p qb   inn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ; twin of XMa1p
XMb2n p_b  qb  gnd gnd sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1 ; twin of XMa2n
XMb2p p_b  qb  vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1 ; twin of XMa2p
XMb5n  x_b  qb  gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; twin of XMa5n
XMb5ne x_b enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; twin of XMa5ne
XMb5pe xb_e enb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ; twin of XMa5pe
XMb5p  x_b  qb  xb_e vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 ; twin of XMa5p
XMbpre n_b p_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; twin of XMapre
XMbo   n_b p_b t_b gnd sg13_lv_nmos w=1.1u l=1.4u ng=1 m=1 ; twin of XMao
XMbd   vdd vtr_b t_b gnd sg13_lv_nmos w=0.85u l=1.4u ng=1 m=1 ; twin of XMad
XMbx   vdd x_a t_b gnd sg13_lv_nmos w=1.8u l=1.4u ng=1 m=1 ; twin of XMax
XMbt   t_b vdd gnd gnd sg13_lv_nmos w=3u l=4u ng=1 m=1 ; twin of XMat
XMbdp  d_b n_b vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 m=1 ; twin of XMadp
XMbdn  d_b qb  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; twin of XMadn
XMb3n  rb  d_b gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; twin of XMa3n
XMb3p  rb  d_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twin of XMa3p
XMb4n  outn rb gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; twin of XMa4n
XMb4p  outn rb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; twin of XMa4p
*
* --- shared: en inverter and the per-side trim filters ---
XMen enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; en inverter: static
XMep enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; en inverter: static
XRva vtr vtr_a gnd rhigh w=1u l=8u ; ~11 kohm: with XCva (~40 fF) keeps side b's tail kicks off side a's dummy
XCva vtr_a gnd cap_cmim w=5u l=5u ; ~40 fF
XRvb vtr vtr_b gnd rhigh w=1u l=8u ; twin of XRva
XCvb vtr_b gnd cap_cmim w=5u l=5u ; twin of XCva
* --- estimated wire loads (cell about 40 x 30 um; ~0.15 fF/um) ---
Ccw_p_a  p_a  gnd 3f   ; estimated wire load: p_a runs to both sides' branch rows, ~20 um
Ccw_p_b  p_b  gnd 3f   ; estimated wire load: twin of Ccw_p_a
Ccw_x_a  x_a  gnd 2f   ; estimated wire load: x_a runs to side b's cross branch, ~15 um
Ccw_x_b  x_b  gnd 2f   ; estimated wire load: twin of Ccw_x_a
Ccw_n_a  n_a  gnd 1.5f ; estimated wire load: node to detector, ~10 um
Ccw_n_b  n_b  gnd 1.5f ; estimated wire load: twin of Ccw_n_a
Ccw_t_a  t_a  gnd 1f   ; estimated wire load: tail strap, ~7 um
Ccw_t_b  t_b  gnd 1f   ; estimated wire load: twin of Ccw_t_a
Ccw_d_a  d_a  gnd 0.5f ; estimated wire load
Ccw_d_b  d_b  gnd 0.5f ; estimated wire load
Ccw_outp outp gnd 1.5f ; estimated wire load: output pin, ~10 um
Ccw_outn outn gnd 1.5f ; estimated wire load: twin of Ccw_outp
Ccw_vbn  vbn  gnd 1f   ; estimated wire load: bias line to the DAC
Ccw_vtr  vtr  gnd 1f   ; estimated wire load: trim line to both filters
Ccw_x_e  enb  gnd 1f   ; estimated wire load: enable line to both cross drivers, ~7 um
.ends time_amp

* time_amp: 2x time amplifier of the narrow-mode TDC path.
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
* by an own branch (gate = own buffered input p_x) out of a tail current source. The tail is shared
* by three branches: own, dummy (gate = trim voltage vtr, keeps the tail settled before any edge)
* and cross (gate = the OTHER side's buffered input, enabled by en). The tail current divides among
* the conducting branches, so the own branch carries
*     I1 = It s_o / (s_o + s_d)          while the other side has not arrived,
*     I2 = It s_o / (s_o + s_d + s_x)    once it has (and from its start on the late side),
* (s = a branch's strength at the tail's voltage). The lead node loses charge at I1 during the input
* spacing dt and at I2 after; the lag node at I2 from its own edge; both detectors fire after the
* same charge Q, so  t_out,lag - t_out,lead = G dt  with  G = I1 / I2 = 1 + s_x / (s_o + s_d).
* One input buffer stage qa feeds both p_a (a's own branch) and x_a (b's cross branch), so "a
* arrived" reaches both sides through one inverter each; no path holds an extra inversion.
* Range: dt_max = Q / I1 (about 250 ps at typ).
*
* Tail settling. When a cross branch opens, its tail node moves to a new level within a time
* constant tau_t (tens of ps). Left alone, the lead side then keeps I1 for about tau_t after the lag
* arrives while the late side starts settled, which adds about (G - 1) tau_t to every output spacing
* and bends the gain up at small inputs (+20% at +/-10 ps against +/-100 ps in a first run). The
* cross driver x_a is therefore faster than the own driver p_a (3x the width on the same qa), so
* each cross branch opens about tau_t ahead of the own branch of the same input: both sides' tails
* have settled when their own branch's share matters.
*
* Trim. vtr = vdd - R1 I_dac(c): a current DAC of 63 binary-weighted unit sinks pulls the dummy's
* gate below vdd, which weakens the dummy's share and raises G (code 0: vtr = vdd, lowest gain).
* The DAC is static: it loads no timing node. Current-source trims injected at the ramp node were
* tried and dropped: a PMOS source there has no headroom while the node sits at vdd, and an NMOS
* sink's switch node adds charge sharing to every conversion (docs/failures.md).
*
* Detector: a PMOS whose gate is the node and whose drain d_x is reset low while the input is low;
* it fires when the node has fallen by |Vtp| (about 0.6 V). No static current flows after the
* decision. d_x then goes through two inverters to the output.
*
* Known limit of this first cut: the output offset under mismatch is about the latency (~0.45 ns)
* times the relative mismatch of the two sides' late-phase currents and detector levels, a few ps,
* which the replica trim cannot see (it trims a copy): the bench tdc_ta measures it per seed.
*
* Bias: a local reference (PMOS at full drive into a diode NMOS) feeds the tails and the trim DAC;
* the gain depends on strength ratios only, the absolute current sets the range and the latency.
*
* Ports: inp inn en c0..c5 outp outn vdd gnd.
.subckt time_amp inp inn en c0 c1 c2 c3 c4 c5 outp outn vdd gnd
* --- local bias: reference branch and its diode ---
XMrp vbn gnd vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1 ; PMOS at full drive: ~15 uA of reference without a resistor
XMrn vbn vbn gnd gnd sg13_lv_nmos w=2u l=2u ng=1 m=2   ; diode of the tail mirrors and the DAC units: long for a quiet, matched bias
XCvbn vbn gnd cap_cmim w=10u l=10u ; ~150 fF: holds the tails' gate still while the tail nodes jump
* --- trim voltage: vtr = vdd - R1 I_dac, I_dac = c x ~0.18 uA (full scale ~11 uA, ~0.25 V) ---
XR1 vdd vtr gnd rhigh w=1u l=16u ; 16 squares of rhigh ~ 22 kohm: ~4 mV a code step, ~0.01 in G
XCvtr vtr gnd cap_cmim w=5u l=5u ; ~40 fF: the dummies' gates see the tail nodes jump; keeps vtr still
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
XMa1n qa   inp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small first stage: light load on the TDC front end
XMa1p qa   inp vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; 2:1 P/N
XMa2n p_a  qa  gnd gnd sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1 ; own-side driver, 1/2.3 of the cross driver: opens a's own branch ~tau_t after b's cross branch
XMa2p p_a  qa  vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1 ; 2:1 P/N
XMa5n x_a  qa  gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; cross driver: fast, so b's cross branch steers ~the tail's settling time before a's own branch opens
XMa5p x_a  qa  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1 ; 2:1 P/N
XMapre n_a p_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; restores the node within ~0.5 ns of the input falling
XMao   n_a p_a t_a gnd sg13_lv_nmos w=0.4u l=0.5u ng=1 m=1 ; own branch W/L 0.8: strong inversion keeps the tail near 0.3 V, below the detector level
XMad   vdd vtr t_a gnd sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; dummy W/L 0.6 on the trim voltage: keeps the tail settled before any edge; its share sets G
XMax   vdd x_b xa_x gnd sg13_lv_nmos w=2.0u l=0.5u ng=1 m=1 ; cross branch W/L 4, gated by the other side: G ~1.75 at code 0, ~2 near code 40 (typ)
XMasx  xa_x en  t_a gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; cross enable between cross device and tail: off (en low) it keeps the cross device's switching off the tail
XMat   t_a vbn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 m=2 ; tail ~35 uA: short and narrow, so the tail node settles fast (its lag bends the gain at small inputs)
XMadp  d_a n_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; detector: fires at node ~ vdd-|Vtp|; 1 um for Vt matching
XMadn  d_a qa  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; holds d low while the input is low; off once it has risen; no static current after the decision
XMa3n  ra  d_a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; first output inverter, light load on d
XMa3p  ra  d_a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; 2:1 P/N
XMa4n  outp ra gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; output stage for ~5-10 fF (a ring start input or an arbiter input)
XMa4p  outp ra vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; 2:1 P/N
*
* ======================= side b (input inn, output outn): the twin of side a =======================
XMb1n qb   inn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; twin of XMa1n
XMb1p qb   inn vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; twin of XMa1p
XMb2n p_b  qb  gnd gnd sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1 ; twin of XMa2n
XMb2p p_b  qb  vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1 ; twin of XMa2p
XMb5n x_b  qb  gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; twin of XMa5n
XMb5p x_b  qb  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1 ; twin of XMa5p
XMbpre n_b p_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; twin of XMapre
XMbo   n_b p_b t_b gnd sg13_lv_nmos w=0.4u l=0.5u ng=1 m=1 ; twin of XMao
XMbd   vdd vtr t_b gnd sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; twin of XMad
XMbx   vdd x_a xb_x gnd sg13_lv_nmos w=2.0u l=0.5u ng=1 m=1 ; twin of XMax
XMbsx  xb_x en  t_b gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; twin of XMasx
XMbt   t_b vbn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 m=2 ; twin of XMat
XMbdp  d_b n_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twin of XMadp
XMbdn  d_b qb  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; twin of XMadn
XMb3n  rb  d_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; twin of XMa3n
XMb3p  rb  d_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; twin of XMa3p
XMb4n  outn rb gnd gnd sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; twin of XMa4n
XMb4p  outn rb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; twin of XMa4p
*
* --- estimated wire loads (cell about 30 x 25 um; ~0.15 fF/um) ---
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
Ccw_vbn  vbn  gnd 1f   ; estimated wire load: bias line to both tails and the DAC
Ccw_vtr  vtr  gnd 1f   ; estimated wire load: trim line to both dummies
.ends time_amp

# Design failures

Each note records one design failure of mill-vernier, in the order found, with its cause and its fix.

## adpll_cosim: d_cosim ports wider than 32 bits hang or drop bits
- Failed: adpll_cosim with a 64-bit input port and a 39-bit output port never finished a 3 ns transient in
  ngspice 45 (stopped after 60 s). A 64-to-39-bit pass-through ran, but with one wrong output bit high and
  the rest low.
- Cause: the Icarus shim of this ngspice (ivlng) keeps each port's value in one 32-bit word, so bits 32 and
  up fall out of range, and the output bit scan never clears them and spins.
- Fix: every vector is split into ports of at most 32 bits, declared high word first (din_hi = din[63:32],
  din_lo = din[31:0], dout_hi = dout[38:32], dout_lo = dout[31:0]). d_cosim fills the ports in declared
  order, MSB first, so the node order stays din[63] to din[0] and dout[38] to dout[0].
  tests/test_rtl.py::test_cosim_bit_map reads the map back through ngspice. Every other d_cosim top needs
  the same split.

## cml_div4: latches did not hold (first cut)
- Failed: with tail-less latches (clock pair sources on gnd, gates AC-coupled to a diode bias) the first
  stage divided only from 0.5 V amplitude. With tails and 3u/2u pairs on 600-750 Ohm loads neither stage
  divided at typ from 0.2 V a side, and the differential state decayed to zero.
- Cause: the hold loop gain gm R = I R / Vov was about 0.95 (Vov about 0.3 V in 2-3 um devices at 0.2 mA a
  side, I R = 0.29 V). At the slow corner (125 C) gm/I is lower still, and stage 2 stalled with 8u pairs.
- Fix: tails on every latch, 0.4 V swing, wide cross pairs (stage 1 21u at 0.6 mA, stage 2 16u at 0.3 mA)
  and 8u clock pairs. The clock pairs' bias came down from vb + 0.25 V to vb + 0.15 V, because the higher
  bias left them no Vds above the tails at slow. Stage 1's cross pair has a narrow window at slow from
  0.1 V amplitude (18u fails 1.85 GHz, 24u fails 4.1 GHz, 21u divides both; scratch runs, not a bench
  figure).

## outbuf: 41% duty at 3.2 GHz (first cut)
- Failed: the duty of out into 100 fF was 40.6% against 50 +/- 5%. With 1u/2u inverters the chain did not
  reach the rails (out 0 to 0.8 V).
- Cause: the pre-driver's falling edge (out's rising edge) was slow into 42u of driver gate. A larger driver
  PMOS made it worse (39.5%). The nodes up to the pre-driver were at 49-52%.
- Fix: inverters 2u/4u, pre-driver NMOS 8u against a 10u PMOS, driver 14u/28u. 51.6% at typ.

## adpll_logic: the loop logic misses 100 MHz at the slow Liberty (closed in the third loop)
- Failed: synthesised at the typical Liberty (make -C rtl synth) and timed by OpenSTA with ideal clocks, the
  path from the e register through the filter and dither to the fine code and integrator registers took
  6.6 ns at typ_1p20V_25C and 10.2 ns at slow_1p08V_125C (10 ns clock, -0.4 ns slack). The path from the
  TDC's inputs to the e register took 5.6 ns (typ) and 8.6 ns (slow), while a loop delay of d = 3 leaves it
  only about 3.5 ns between the end of a slow-corner conversion (up to 6.5 ns after ref) and the next ref
  edge.
- Cause: the first cut wrote the filter as multiply, barrel shift, add, clamp and add in series (15 ns at
  typ), and the TDC arithmetic after the popcount and the sample pick (9.5 ns at typ).
- Fix: gains registered as shifted coefficients, the filter's multiply-accumulate as one carry-save tree
  with a prefix adder, the dither's fraction taken from the previous cycle, both TDC samples decoded side
  by side and picked at the end, Kogge-Stone carries, delay-driven mapping with sizing. The TDC-input path
  cannot fit 3.5 ns, so adpll_logic has READ_REG = 1 (a read register at k+1, d = 4) with the loop gains
  for d = 4. After the last edit of rtl/ (same commands) the filter path takes 6.8 ns at typ, 10.6 ns at
  slow (slack -0.8 ns) and 5.2 ns at fast_1p32V_m40C, and the TDC-input path 5.2 ns at typ and 8.1 ns at
  slow. abc's mapping moves these by a few tenths of a ns between equivalent RTL texts. Open: the flow's
  buffering of the e register (fanout about 100) and sizing must recover the remaining slack.

## arbiter_a: slow resolution (first cut)
- Failed: a 30 ps input skew took about 300 ps from the later edge to q (typ), with a metastability time
  constant of about 60 ps.
- Cause: the hold devices hung on the metastability filter's node, which charges only through the losing
  grant node, pulled up by two 0.6 um PMOS in series. The shared pull-up node also loaded the grant node
  during the decision.
- Fix: hold terms gated by the buffered outputs q and qb, pull-ups gated by a and n2 placed next to the
  grant node (off during the decision), 1.0 um pull-ups and a 2.0 um decision stack. Now 208 ps and tau
  52 ps (typ, benches/frontend.py arbiters). arbiter_b got the same changes (187 ps, tau 58 ps).

## prelogic: lag glitch with a short lead/lag delay line
- Failed: with 0.35 um channels in the delay lines (about 0.5 ns), a 20 ps ref-first input reached the
  multiplexer before sign had switched, and lag rose on the ref path and fell again.
- Cause: the sign arbiter, loaded by the multiplexer's gates, needs about 0.7 ns from the sampled edges to
  settle for small skews.
- Fix: 0.5 um channels (line about 0.8 ns) and multiplexer gates halved to lighten sign.

## prelogic: lead/lag skew error from input loading
- Failed: the lead-lag skew came out 2.2 ps short for ref first and 0.2 ps short for div first (typ).
- Cause: the PFD gate (an and4 with different pins for s_ref and s_div) and the sign arbiter hung on the
  sampling flops' outputs, so the later edge met a gate or latch that had already switched.
- Fix: buffers between the flops and the arbiter and PFD gate, and the PFD term as two and2 with swapped
  pins. Now -1.43 ps (ref first) and -1.06 ps (div first), a mean offset of -0.19 ps.

## ring_counter: runt count clock
- Failed: a catch-up 175 ps after s1's edge left sample a one count short.
- Cause: the and3_1 clock gate drove six flop clocks (about 20 fF) and rose in about 150 ps, and edge cut it
  to a 0.9 V runt that clocked nothing.
- Fix: x2 clock gates (and3_2, and2_2).

## ring_counter: N_C captured before the counts settled
- Failed: a lap count that changed 0.28 ns before lag's entry was captured as the old count (N_C one short,
  typ).
- Cause: the N_C latches closed one NOR delay after f1, but a count changes about 0.25 ns after its own tap
  (clock gate and flop).
- Fix: the latches close on f1 delayed by a kit delay cell of about one count's latency. All six lap cases
  read right at typ.

## dco_ring: too little tuning range (first cut)
- Failed: 600 Ohm loads, 15 fF across each stage and 0.5 mA a stage with a fixed 150 uA latch tail ran only
  2.7-4.4 GHz at typ (1.6:1 against the 2.2:1 that 1.85-4.1 GHz needs).
- Cause: the rppd heads made the loads about 640 Ohm, so the swing was 0.41-0.48 V with the pairs near
  saturation, and the latch share spanned only 0.3-0.6.
- Fix: 450 Ohm loads, about 0.63 mA a stage, and a latch share from 0.05 to 0.61 through current-steering
  DACs that keep the stage total constant.

## dco_ring: ring stops at fast/-40 C with a high latch share
- Failed: at fast/-40 C the ring stopped (the latch held against the pair) at a latch share of 0.67 and ran
  at about 3.1 GHz just before, so the bottom could not reach 2.4 GHz. Typ still ran at 0.7.
- Cause: the latch's gain grows at cold and in the fast HBT corner. The oscillation dies abruptly past a
  share of about 0.65, and the corner spread at a fixed code is about 1.5:1 (fast/-40 C against
  slow/125 C).
- Fix: the share is capped at 0.61 (fixed pair tail 250 uA) and the ring is slowed by 50 fF across each
  stage (cap_cmim 5.8 x 5.8 um). fast/-40 C runs 1.97-5.22 GHz and slow/125 C 1.16-3.71 GHz.

## dco_ring: no fine gain in the top band
- Failed: with no fixed latch current, band 63 tuned 4.388 to 4.390 GHz over the whole fine code.
- Cause: with only the fine current (under 17 uA a stage) in the latch, the latch has no effect.
- Fix: a fixed 30 uA latch tail a stage. Band 63 spans 4.39-4.45 GHz at typ.

## dco bench: frequency drifted 4% during the run
- Failed: at typ, band 0, the period went from 707 ps to 679 ps over the first 15 ns, so a reading from
  3 ns on was about 2% off.
- Cause: the ring's tail gate line (about 2.5 pF of gates) was held by a 50 uA diode (tau about 5 ns), and
  the emitters' ripple, coupled through the tails' Cgd, moves its mean once the ring oscillates.
- Fix: the ring's bias diode takes 400 uA (8 units) from the band DAC. The period settles within 0.02% by
  2 ns, and the bench measures from 2.5 ns.

## dco bench: transient operating point failed at fast/125 C
- Failed: band 63, fine 255 at fast/125 C stopped with "Transient op failed, timestep too small" (source
  stepping failed) while the start-up .ic held ring node p1 at vcc.
- Cause: p1 at vcc forces zero current in its load, and with every latch current at its minimum the
  stepping finds no nearby solution.
- Fix: the .ic holds p1 50 mV and n1 300 mV below vcc. The same code then ran at 5.15 GHz.

## dco: band step and fine gain far from uniform (target missed)
- Failed: at typ the band step runs from 0.83% (top bands) to 6.6% (band 0 to 1) and K_fine/f from 51 to
  675 ppm per LSB, against about 1.3% and 80-300 ppm planned.
- Cause: the frequency falls ever faster as the latch share nears its lock-up point, while the DACs are
  linear in current. The overlap holds (67% at typ) because the fine span is a fixed 3.1 band LSBs of
  current, whatever the local slope.
- Fix: not made in this cut. A band DAC whose unit shrinks toward the low codes, or fewer steep bands (a
  lower maximum share with more capacitance), would even the steps. Gain normalisation must cover K_fine
  of 0.23-1.09 MHz/LSB over all bands meanwhile. Within bands 10-34, which cover 2.4-3.2 GHz at typ, the
  step is 1.0-2.5% and K_fine/f 136-304 ppm (0.44-0.70 MHz/LSB).

## time_amp: trim current injected at the ramp node
- Failed: a PMOS current-source trim into each side's precharged node (first sketch, bench tdc_ta) trimmed
  only large inputs, because the source has no headroom while the node sits at vdd. An NMOS current DAC hung
  on the node through a switch opened by its own input then floated at code 0 and carried charge from one
  conversion to the next (+9 ps output offset at 0 ps right after a +100 ps conversion, -10 ps after
  -100 ps). Resetting the switch node to gnd dumped its 10 fF or so into the node at every edge, and the
  gain fell to 1.13.
- Cause: a trim on a timing node changes that node's charge, not only its current.
- Fix: a static trim. A current DAC pulls the dummy branch's gate (vtr) below vdd through rhigh, which sets
  the dummy's share of the tail and so the gain. No timing node sees it.

## time_amp: dummy-leg trim on the tail node
- Failed: 63 unit dummy legs (0.15/6 um, gate at vdd) on each tail node gave a gain of 1.38 where the width
  ratio predicts 2.8, a latency that grew from 0.37 to 0.74 ns over five conversions, and +/-2.8 ps of
  offset that depended on the previous conversion.
- Cause: about 0.5 pF of channel gate capacitance on the tail node. The tail settled over nanoseconds, so
  the cross branch fed that capacitance instead of taking current from the own branch.
- Fix: no legs on the tail (static vtr trim, above) and a tail mirror of 2u/0.5u x 2 for a small drain.

## time_amp: cross branch switching into the tail in gain-1 mode
- Failed: with en low the gain was 1.17 instead of 1.
- Cause: the enable switch sat between vdd and the cross device. With it off, the cross device's drain
  floated high and dumped its charge into the tail when the other input arrived.
- Fix: the enable switch sits between the cross device and the tail (gain 1.000 to 1.005, typ).

## time_amp: detector level above the tail node
- Failed: the tail sat at 0.56-0.71 V, above the PMOS detector's level (vdd - |Vtp|, about 0.6 V). The nodes
  settled at the tail's level, and the outputs rose only when the inputs fell.
- Cause: the branches (wide own, cross and dummy devices at 0.3 um) ran in weak inversion, which holds the
  tail that high.
- Fix: branches in strong inversion (W/L about 1, L 0.5 um), with the tail near 0.3 V.

## time_amp: gain bent up at small inputs (tail settling)
- Failed: trimmed to G = 2 at the replica's 100 ps or so, the gain read 2.43 at +/-10 ps, 2.33 at +/-30 ps
  and 2.17 at +/-60 ps (typ).
- Cause: a tail node settles within tens of ps after a cross branch opens. The lead side keeps its fast
  current for that time after the lag arrives, which adds (G - 1) times that time to every output spacing,
  an offset that looks like gain at small inputs.
- Fix: a separate cross driver x_a, 2.3x stronger, on the same first stage, so that each cross branch opens
  about a settling time before the own branch of the same input. 1.97-2.06 over +/-10 to 100 ps at code 40
  (typ, before trim).

## time_amp: a shared tail with a swapped dummy (tried, dropped)
- Failed: both own branches on one tail (G = 2 by construction) read 1.30-1.52.
- Cause: the lead's own branch carries the whole tail current and leaves saturation well above the
  detector level, so the share no longer sets the current near the decision.
- Fix: not used.

## ta_replica: 2 tau built after the amplifier read 1.75 tau
- Failed: tau (cell D1, driven by cell D0) measured 122 ps, and the two cells after the copy 214 ps.
- Cause: the copy's output edge is much sharper than a cell's, and a buffer's delay depends on its input
  edge.
- Fix: one shaping cell on each copy output before the 2 tau cells (and before the lag path), and every
  cell output loaded by one cell input and two mux pins.

## ta_replica: verdict latched before the race ended
- Failed: with ta_up latched on ref + 1 ns, the latch clocked 1.03 ns after ref and the arbiter decided at
  1.36 ns, so ta_up stayed 0 whatever the gain.
- Cause: the race passes two cells, a multiplexer, the copy (about 0.45 ns), three cells, a multiplexer and
  the arbiter, about 1.4 ns at typ.
- Fix: eight delay gates (about 2.7 ns at typ and 4 ns at slow, while ref stays high for 5 ns).

## tdc_hold: capture pulse too narrow
- Failed: the hold bank kept its old word after a conversion (typ, benches/frontend.py tdc_hold).
- Cause: the capture pulse came from a dlygate4sd1 (about 0.15 ns) through an and2_1 into two buf_8, and
  peaked at 0.9 V at the and2 and 0.55 V at the latch gates.
- Fix: a dlygate4sd2 pulse through an and2_2 (about 0.25 ns), and tdc_en (done) taken a further delay cell
  after the pulse, so that the reset it releases cannot clear the counters while the latches are open.

## ring_slow, ring_fast: stages at twice the minimum length were 2.5x too slow
- Failed: a NAND3-structure stage (start, en, feedback) with header and footer starve devices in every
  stage, all at L = 0.26 um, ran at 240-300 ps a stage-edge at typ against about 50 ps.
- Cause: a four-high NMOS stack at twice the minimum length, and the tap loads (an arbiter_a and an
  arbiter_b input, about 10 fF) on the stage nodes.
- Fix: NAND2-structure stages at Lmin (the static input, start or en, at the bottom and 8 um wide), one
  shared header and footer a ring at 2 x Lmin (one edge in flight, so the rails carry a steady current),
  and a buffer on each tap. t_s = 55 ps and t_f = 45 ps at typ.

## ring_fast: lag saw 2.3x the load of lead at the start inputs
- Failed: with every width scaled per ring, ring_fast's start input was 2.3x ring_slow's, so time_amp's lag
  output was loaded more than its lead output.
- Cause: the start device scaled with the ring's widths.
- Fix: the static-input NMOS is 8 um in both rings, so the start loads are equal.

## tdc level: the operating point fails
- Failed: decks with the rings, the 14 tap arbiters and ring_counter stopped at "Transient op failed,
  timestep too small".
- Cause: at rest both rings give every arbiter equal inputs, so half of the latches hold two equal inputs (a
  metastable solution), and ring_counter's dynamic nodes have no DC path.
- Fix: .nodeset on the rings' rest state and the arbiters' grant nodes (tdc_core.nodesets), and
  .option rshunt=1e9 in every deck holding the level (later 1e8, see "tdc core: operating point failed
  with rshunt = 1e9").

## tdc level: edgedet stands high after the TDC's reset (open)
- Failed: in the hold run on the level (benches/tdc_core.py hold_ok, typ), edgedet was high at rest after
  the reset, and tdc_en fired 0.5 ns after ref, before the rings had run.
- Cause: an inverting ring rests with taps 2, 4, 6 high and 1, 3, 5, 7 low. The A-type arbiters on the high
  taps and the B-type arbiters on the low taps hold their last grant, which the collapse of both rings into
  rest (or the start-up) decides in either order, so stale "fast first" grants feed the OR.
- Fix: not made. A clear on the tap arbiters driven by rst_tdc, or edgedet built only from arbiters that
  decided after lag entered. The clear later put on every tap arbiter (see "tdc: tap arbiters read half a
  slow lap at most") acts on the same stale grants.

## outbuf: no output at the slow corner (second cut)
- Failed: the outbuf that gave 51.6% at typ (two self-biased 2u/4u inverters with a cross-coupled pair,
  then 8u/10u and 14u/28u) gave no edges at 3.2 GHz at the slow corner (out 0 to 0.005 V). za swung
  0.2-0.8 V and the pre-driver 0.3-1.1 V.
- Cause: at ss, 125 C and 1.14 V the 2u/4u stages could not drive fan-outs of about 3 (the next stage and
  the cross-coupled pair) within a half period of 156 ps.
- Fix: one self-biased chain on the in-phase side only (the other side carries a matched 15 fF load), first
  two inverters 3u/6u, pre-driver NMOS 9u. Duty 52.4, 49.3 and 49.8% and power 1.51, 1.94 and 2.25 mW at
  slow, typ and fast. The window is narrow at slow (8u gave 45.3%, and 10u left out short of the rail).

## refbuf: 73 ps edge (first cut)
- Failed: ref's 10-90% edge into 30 fF (plus its 15 fF wire estimate) was 73 ps at typ against 60 ps.
- Cause: a 3u/6u driver for about 60 fF with its own drain capacitance.
- Fix: stage 2 at 2u/4u and the driver at 6u/12u. 49.6 ps at typ, 36.6 ps at fast and 69.4 ps at slow (see
  the second refbuf note).

## loop benches: d_cosim hung on a 67-bit input port
- Failed: the first behavioural loop deck (logic, behavioural TDC and divider in one Icarus model with
  din[66:0] and dout[39:0]) never advanced past time 0, and 0.1 ns of transient ran for over 2 min.
- Cause: ngspice 45's Icarus shim carries one 32-bit word a port, as in the adpll_cosim note.
- Fix: benches/behav/loop_behav_top.sv takes din as ports of at most 32 bits, high word first (din_x[64],
  din_hi[63:32], din_lo[31:0]), and the deck lists the nodes MSB first. 400 ns then ran in 48 s.

## loop benches: a divider pulse lost on its way out of Icarus
- Failed: with the behavioural divider counting DCO edges inside the Icarus model, the analog div node
  missed a whole pulse at cycle 34 of 40 (no divider edge within half a period of the reference edge),
  though the Icarus side saw and converted that edge.
- Cause: an output event of d_cosim was dropped when it came with input events at the same time point (not
  isolated further). A clock that leaves the co-simulation is exposed to it, while codes that change once a
  reference cycle are not.
- Fix: the behavioural divider became an analog B-source on the behavioural DCO's phase
  (benches/behav/dco_behav.sp, div_behav). No clock leaves the co-simulation in any loop deck.

## loop benches: fine code unknown for the whole run (Icarus X)
- Failed: the fine bits sat at the dac_bridge's unknown level (vdd/2) for the whole run. The behavioural
  DCO read them as 0 and the divider slipped.
- Cause: dsm2 loads its fraction register from the filter output at reset, and at the first reset edge that
  output is still unknown in Icarus (the integrator is loaded on the same edge), so the accumulators carry X
  for ever. Hardware has no X, the simulation does.
- Fix: the loop decks give the logic two reset edges (reference pulses at 0.5 and 3 ns) before rst_n rises
  at 5 ns. A reset of the fraction register to 0 in the RTL would serve as well.

## loop benches: repeated time points in wrdata
- Failed: millv.wave.read_wrdata rejected the loop run's waveform ("time does not rise").
- Cause: with XSPICE event nodes, ngspice writes a time point again when events at that instant call for
  another analog solution (3 repeats in a 14 ns run).
- Fix: benches/loop.py read_run drops a row whose time exactly repeats the previous row's (the last one
  stands) and leaves every other check to read_wrdata. tests/test_loop.py covers it.

## ring_counter: Gray counters too slow at the slow corner, dynamic count bit (open)
- Failed: at the slow corner with the slow ring's lap at 640 ps (1.56 GHz, faster than its real lap of
  about 0.9 ns there), the Gray counters miscounted from lap 3 on and N_C missed counts (7 wrong samples of
  24). In the same run the calibration counter's bit cs0 read 0.75 V, 600 ps after cal ended.
- Cause: clock gate, kit flop, and4 and xor do not fit in 640 ps at the slow corner, and the first toggle
  cell's output q was a dynamic node.
- Fix: a weak keeper on q of the calibration toggle cells. A rerun at the slow corner with a 700 ps slow lap
  (1.3x the slow ring's rate there) and a 510 ps fast lap, keeper in place, gave the same 7 of 24 samples
  wrong in the same pattern (sample a reads 2 and sample b 1 in lap 5). The unchanged pattern points to a
  fault other than a setup margin, and a hold race between the x2 clock gate and the flops' next-state
  logic is the next suspect. In the same rerun the calibration counters read cs = 0 and cf = 0 against 41
  and 56 (at typ, before the keeper, they read 41 and 51, both right). Not rerun at typ with the keeper.
  Open, with the keeper fighting the slave at 125 C or the clear as suspects.

## refbuf: 69 ps edge at the slow corner, and ref inverted
- Failed: the three-inverter first cut gave a 69.4 ps 10-90% edge at slow (target under 60 ps), and ref was
  the inverse of ref_in, so the loop would have locked to ref_in's falling edge.
- Cause: one inversion too many for the polarity, and a 6u/12u driver too weak for about 45 fF at ss,
  1.14 V and 125 C.
- Fix: four stages tapering by about 3 (NMOS 2u, 2u, 4u, 8u, PMOS twice), so ref follows ref_in. Edge
  55.2 ps at slow, 39.3 ps at typ, 28.5 ps at fast (div.run_refbuf at each corner, standalone).

## prelogic: max timer over its limit at the slow corner (open)
- Failed: the max timer (three kit dlygate4sd3 cells from lead to the sampling flop) measured 1.40 ns at typ
  and 2.00 ns at slow, against about 1.3 ns and under 1.8 ns (benches/frontend.py prelogic).
- Cause: the kit delay cells spread by about 1.43x from typ to slow, so a timer of plain gate delays cannot
  stay inside 1.28-1.8 ns at every corner (fast is shorter still, not run).
- Fix: not made. The timer's delay must follow the bias block's current (a current charging a cap_cmim to a
  threshold) or be counted in slow-ring laps. Until then the figure stands as missed.

## prelogic: lead/lag mismatch far over budget (closed in the third loop)
- Failed: over 10 fixed mismatch seeds at typ, the input-referred offset of the lead/lag paths (half the
  difference of the ref-first and div-first skew errors at 20 ps) has a sigma of 5.1 ps and a worst sample
  of 8.7 ps, against a front-end mismatch budget of 5 ps worst.
- Cause: the two delay lines of about 0.8 ns (0.5 um channels, 1-2 um^2 gates) and the kit sampling flops do
  not match at this length. The lines are that long because the sign arbiter needs about 0.7 ns to settle.
- Fix: not made. A faster sign decision would let the lines shrink, with larger-area devices in what line
  remains, or the sampling and delay could move into one shared path.

## loop: the whole deck's operating point failed with the DCO's .ic
- Failed: the first whole-deck run (spice/adpll.sp with the logic) stopped at the transient's operating
  point with "timestep too small; trouble with xadpll.xdco.xring.xqa1" after 6 min of solver time.
- Cause: the .ic on the ring's p1 and n1 (vcc - 0.05 V, vcc - 0.3 V) converges in the DCO's own deck, but
  not with the dividers' and buffer's AC-coupled loads, the logic's bridges (fine bits unknown at t = 0)
  and the TDC around it.
- Fix: no .ic. The loop decks start the ring with a 300 uA, 100 ps current pulse into p1 at 0.2 ns
  (benches/loop.py dco_start_kick). The operating point then converges in about 4 min at typ, and the ring
  runs at 3.1996 GHz at fine 130 by 12 ns.

## loop: reference polarity changed under the bench
- Failed: the open-loop align run (49 ns of the whole deck, 2386 s) found no reference edge at cycle 0, and
  ref rose 5 ns later than planned.
- Cause: the bench drove ref_in inverted for a three-stage (inverting) refbuf, and refbuf.sp was redrawn
  with four stages (ref follows ref_in) while the run was queued.
- Fix: ref_in is driven true (loop.REF_INVERT = False, from refbuf.sp's stated polarity). That run's data
  was reused with --ref-inverted and the shift that puts its rising ref edge on the divider's.

## dco: top bands without fine gain at fast/-40 C
- Failed: the full dco bench at fast/-40 C gave overlap_pct = -100. Band 63 tuned 5.2188 to 5.2186 GHz over
  the whole fine code and bands 58-62 only 0.3-2.2% of f. Every other adjacent pair overlapped by at least
  70%, and the 2.4-3.2 GHz bands there (0-15) were not affected.
- Cause: at cold in the fast corner the ring runs at its ceiling (about 5.2 GHz), and the fixed 30 uA latch
  tail left the top bands' latch in its flat, gainless end, as in the note on the top band above.
- Fix: the fixed latch tail is now a standing 12-unit cell of the band DAC into the latch diode (58 uA a
  stage, tracking the band unit), with a band unit of 1.61 uA (31-unit reference) so that band 0 keeps its
  latch share, and the pair's fixed tail at 250 uA. A larger tail was expected to cost top frequency
  (slow/125 C topped at 3.71 GHz before, against 3.4 GHz targeted). Full bench at fast/-40 C 2.10-5.56 GHz
  with a least overlap of 74.3%, at typ 1.65-4.50 GHz and 71.1%.

## dco: a code step took 5-10 ns to settle (fixed in part)
- Failed: with the code stepped inside one transient, a one-LSB band step at band 62 left f 1.3% off at
  0.4 ns and still 0.3% off at 3.6 ns (tau 2-3 ns). A fine step at band 0 needed about 4 ns to come within
  300 ppm. The loop steps the fine code every 10 ns.
- Cause: the ring's band mirror line (10u/1u gates, about 1.3 pF) hung on a diode carrying only 0-20 uA at
  the band ends, and the fine DAC's diodes carried nothing at codes 0 and 255, so their nodes decayed in
  subthreshold. The HBTs' self-heating (npn13G2 Nx=1, rth*cth about 5 ns) adds a small slow tail.
- Fix: standing currents in every DAC output (12 band units, 32 fine units) and band mirrors at 5u/0.5u. A
  band step at band 62 now has tau about 0.8 ns and a fine step about 0.5 ns (settle run at typ). The
  shorter mirrors raised the latch current at band 0 through Vds mismatch (band 0 fell from 1.42 to
  1.22 GHz at fine 255), so the pair's fixed tail went from 200 to 250 uA to keep the share there. The
  bench waits T_SETTLE = 1.5 ns after each step, and dco.py --settle gives the error left.

## dco bench: 15-28 minutes a corner
- Failed: one transient per code, each with its own operating point and 2.5 ns start, took 14.7 min at typ
  and 27.7 min at fast/-40 C, against signoff's 30 minutes and six runs of it.
- Cause: about 4-7 ms per time point (about 22 npn13G2 HBTs, the kit's VBIC model at level 9, and about 180
  PSP MOS), and the start-up and operating point paid 137 times.
- Fix: code bits as PWL sources, many codes per transient (snake order, so each step is one band or one fine
  swing), decks of bands within 1.3:1 of frequency with their own step, 40-44 steps a cycle, 1.5 ns
  settle and 5 counted cycles a code.

## tdc: tap arbiters read half a slow lap at most (architecture)
- Failed: in the core deck (rings, 14 tap arbiters, counters, ideal lead/lag) at typ with the first-cut
  leaves, lag entering while the slow ring was in the second half of its lap (t_in mod T_s above about
  7 t_s, for example 385-770 ps at typ) could not be decoded. The catch-up flags came from arbiters that
  had let go of the slow ring's pass.
- Cause: a tap arbiter releases half a lap after its decision (when the slow tap returns), so it can only
  compare the fast edge with a slow edge less than half a lap ahead, and a larger gap reads as the fast
  edge first. The stale grants at rest, the first cut's blocker, have the same root.
- Fix: a clear on every tap arbiter (new leaf arbiter_c, and arbiter_b), held from lag's fall to just after
  lag_t rises. The taps freeze in place at edgedet (tri-state tap drivers, run). A half-lap bit ph comes
  from an arbiter_a racing the slow ring's stage-edge 8 against the fast ring's stage-edge 1. With ph = 1
  the slow taps are inverted (fast stage-edge e against slow e + 7) and the decode adds T_f / 2. The timing
  of ph is open (next note).

## tdc: the half-lap bit settles after the fast ring's first tap edges (open)
- Failed: core deck, typ. Inputs of 5, 150 and 400 ps (ph = 0) decode within one step. Inputs of 500, 700,
  800, 1000 and 1280 ps (ph = 1) read catch-ups at the fast ring's first stage-edges, 800 and 1000 ps
  decode to the same word, and 700 ps decodes one step above 800 ps.
- Cause: ph is decided about 0.25 ns after the fast ring's stage-edge 1 (detector gates on the rings' slow
  node edges, about 0.15 ns, then the race) and reaches the slow taps through the mux and two buffers
  (about 0.12 ns), while the fast ring's first tap edge reaches the arbiters about 0.18 ns after lag_t. The
  first comparisons use the wrong polarity.
- Fix: not made. The tap path must be longer than the ph path, for example with the mux as the last stage
  (two tri-state drivers a tap selected by ph, about 40 ps) and faster detectors, or the clear must be held
  until ph has settled, giving up the first stage-edge. The sweep across 7 t_s and T_s is then run again.

## tdc core: operating point failed with rshunt = 1e9
- Failed: the core deck with the new leaves stopped with "gmin stepping failed" and "source stepping
  failed".
- Cause: ring_counter's dynamic nodes and the floating tap drivers, for which 1 GOhm was too weak a guide.
- Fix: .option rshunt=1e8 (12 nA a node at vdd, nothing against the uA edges) and nodesets for the tap
  cells, the half-lap detectors and both states of the tap arbiters (tdc_core.nodesets).

## ring_slow, ring_fast: tri-state tap drivers gave 180 ps edges
- Failed: 0.8/1.6 um tri-state drivers (in series with the run devices) into the taps' 13 fF or so gave
  10-90% edges of about 180 ps, and stage-edges paired up 80 and 38 ps apart (typ, core deck).
- Cause: the series stack halves the drive of the first cut's 1/2 um buffer.
- Fix: two tapering inverters after the mux and a 2/4 um tri-state stack (the old buffer's strength). The
  rings now carry more fixed load, so R = 16.9 ps (t_s 65.7 ps, t_f 48.8 ps) at typ against about 10 ps.
  Open: the slow ring's widths need retuning.

## ring_slow, ring_fast: half-lap detectors raced from unequal loads
- Failed: hs and hf taken from r1 (the counters' raw tap) raced 30 ps apart the wrong way (ph = 0 above the
  boundary, typ).
- Cause: ring_counter loads the slow ring's r1 and the fast ring's r1 with different cells.
- Fix: a dedicated inverter h1 = NOT n1 in both rings for the detectors. hs and hf now come 151 and 153 ps
  after their node edges, with the boundary at p_0 = 7.15 stage-edges (the safe side).

## ph latch: the kit latch missed a 98 ps margin
- Failed: a sg13g2_dllrq_1 sampling NOT n7 at lag_t kept ph = 0 with n7 falling 98 ps before lag_t.
- Cause: D to the internal node took about 100 ps (weak transmission gate) against about 25 ps for the gate
  path.
- Fix: replaced by the arbiter race (see "tdc: tap arbiters read half a slow lap at most").

## time_amp: attempt 1
- Failed: the bench's figures, read again as segment gains and a fitted offset. At typ without mismatch the
  +/-100 ps end segments read 1.84 and 1.86 (1.59 and 1.60 at fast). With kit mismatch the main amplifier
  carried about 12 ps rms of input-referred offset (main alone, code 43, seeds 1-5 of a main-only deck:
  +19.5, +13.6, -6.2, -10.9, +7.1 ps), and +21.2 ps at seed 1 in the bench. The gain-1 path gave segments
  of 1.000-1.012 at typ, 1.001-1.006 at slow and 1.003-1.006 at fast. One bench run with the power run took
  250-365 s. The power of TA, copy and replica was 0.335 mW at typ.
- Cause: a gate-offset run (+5 mV on each device in turn, typ) ranked the terms. The tail mirror, biased from
  a 0.44 V diode, sat in weak inversion (1.4 ps per mV). The cross enable switch in series with the cross
  device carried 0.24 V and was the largest single term. Further terms were the 0.2 um^2 own, dummy and
  cross devices, a 0.5u first stage whose fall of about 150 ps turned the drivers' mismatch into time, and
  the node settling onto the tail level, so that the detector fired on a slow exponential tail (under
  1 mV/ps at the trip, from the detector's sensitivity).
- Tried: the enable moved into the cross driver (a NOR with en). A rppd tail, with good linearity, was not
  used because the kit's rppd mismatch gave the same sign of offset in all six seeds run (-7 to -25 ps). A
  long-channel mirror tail had too small a range. An inverter detector in place of the reset PMOS gave no
  gain. Node capacitors gave more range but about 0.2 ns more latency at slow. Branches 2-4x larger.
- Fix: attempt 2 (next note).

## time_amp: attempt 2 (open)
- Design (spice/time_amp.sp): the tail is a deep-triode NMOS (3u/4u, gate at vdd), own, dummy and cross
  devices are at L = 1.4 um, the cross driver is NOR-gated (no series switch), the first stage is 1.5u/3u
  and the detector 4u/0.2u. Each side has its own RC on the trim line, because a tail's kick through the
  shared vtr bent the gain-1 path to 1.02. The trim resistor has 48 squares (G about 1.9-2.3 over the code
  at typ). The replica's tau cells carry 1.7 fF (tau about 0.1 ns, inside the +/-100 ps range) and the
  copy's outputs are loaded like the main's.
- Failed: segment gains from -100 to +100 ps and input-referred offset (CORNER=c [SEED=k] PYTHONPATH=.
  python3 benches/tdc_ta.py):

  | run                  | segment gains                                 | offset, ps | trim code |
  |----------------------|-----------------------------------------------|-----------:|-----------|
  | typ                  | 1.888 2.044 2.128 2.172 2.130 2.047 1.892     |      -0.04 | 24        |
  | slow                 | 2.017 2.091 2.136 2.163 2.138 2.094 2.019     |      -0.02 | 38        |
  | fast                 | 1.660 1.958 2.145 2.219 2.148 1.961 1.663     |      -0.03 | 26        |
  | typ, seed 1          | 1.872-2.141                                   |      -1.09 | 44 and 0  |
  | typ, seed 2          | 1.896-2.288                                   |      +4.44 | 58 and 19 |

  The two trim codes of a seed are those of the two chop states. The main amplifier alone (main-only deck,
  typ, code 32, seeds 1-10) gave -0.88, +4.35, -0.01, -0.77, -2.83, -3.52, +0.56, +0.72, -0.41 and -0.84 ps
  of offset, 2.06 ps rms. The gain-1 path (en low, code 32) gave segments of 1.000-1.005 at typ,
  1.000-1.006 at slow and 1.000-1.003 at fast. In CI (commit 7d306c5, 10 seeds at each of typ, slow and
  fast) the 210 segment gains spread from 1.64 to 2.40 with 58 outside 1.85-2.15, and the offsets from
  -8.35 to +5.08 ps with 9 of 30 outside +/-2 ps. One bench run takes 144-157 s with a seed, and 207 s
  (typ), 279 s (slow) and 206 s (fast) with the power run. The power of TA, copy and replica rose to
  0.447 mW at typ (0.312 mW slow, 0.636 mW fast), because the triode tails conduct at rest.
- Cause: the offset is over 2 ps in 3 of the 10 main-only seeds (2.06 ps rms, worst 4.4 ps). It is still
  the latency (about 0.7 ns) times the sides' mismatch, and under 2 ps in every seed needs about half the
  present terms again (own branch, detector, dummy, cross and first stage, each 0.7-1.5 ps at 1 sigma).
  The transfer is log-shaped because the node still ends on the tail level, so the
  +/-100 ps end segments read about 13% below the middle at typ and 25% at fast, and no trim code puts every
  segment in 1.85-2.15 at typ or fast. The copy's two chop states land 39-44 codes apart under mismatch (one
  at a code end), so the applied mean carries part of that asymmetry.
- Fix: not made. A detector that fires while the own branch is still saturated (a higher trip level, or the
  own gate driven below vdd) is the next step.

## tdc_ta bench: replica flop left its operating-point state
- Failed: in one typ race ta_up rose 1.4 ns before its clock, and the one-toggle check stopped the run.
- Cause: the replica's flop left the state that the operating point had given it.
- Fix: the race requires one clock edge of the latch within the run and judges ta_up only from that edge
  on.

## tdc level: arbiters' clear released with the fast ring's first tap edge
- Failed: in the level (prelogic, time_amp at gain 1, hold) at typ with a 20 ps input, clr fell 0.19 ns
  after lag_t, as the fast ring's first tap edge arrived, and the flags of the first stage-edges were lost.
- Cause: lag_t from the time amplifier has slower edges than the core deck's ideal source.
- Fix: ring_slow's clear driver takes prelogic's lag (ahead of lag_t by the amplifier's delay), and
  ring_fast's twin takes lead. No arbiter can grant a fast ring at rest, so the early release is safe.

## tdc level: maxf held after a complete conversion (open)
- Failed: in the level at typ with a 20 ps input, the hold bank held maxf = 1 (the word saturated).
- Cause: the max timer's catch-up branch (lag + 1.4 ns) fired inside the capture pulse of a conversion whose
  edgedet came 0.79 ns after lag_t (the taps are now about 0.18 ns behind the nodes).
- Fix: tdc_hold holds maxf only when no catch-up flag is set. Open: the longest catch-up at R = 16.9 ps comes
  about 1.8 ns after lag_t, beyond the timer (-300 ps read maxf = 1), so the timer must track the rings.

## tdc level: catch-up flags of the rest-high taps' falling arbiters missing (open)
- Failed: in the level at typ with inputs of 5, -5, 20, 150, -150 and -250 ps, valid toggles and sgn is
  right, but th has no flag from B2, B4, B6 (and A6). The run breaks into pieces and the decode reads
  50-355 ps (5 ps reads as 355 ps). The core deck (ideal lead/lag, clear from lag_t) gave clean runs.
- Cause: not isolated. The suspects are the earlier clear release (prelogic's lag) meeting the slow ring's
  first half-lap on the taps that rest high, and frozen tap drivers drifting over the 0.5 ns or so to the
  capture (moving the run devices next to the outputs changed nothing).
- Fix: not made. The next step is to probe B2's inputs and grant nodes in one level conversion at 5 ps.

## Second loop

## tdc: arbiter clear lost against unequal inputs
- Failed: level, typ, 5 ps input: the falling tap arbiter B7 gave a fast-first flag 0.16 ns
  after the clear was released, before the fast ring had started; edgedet fired on it.
- Cause: with the slow tap high and the fast tap low (a rest state once the slow taps race
  another node), the clear's 1 um pull-up on m1 met the restore stack (a high, q low) and both
  stood at a stable 0.35 V / 0.16 V; on release the grant fell to the fast side. arbiter_c has
  the dual fault (a low, b high). An isolated arbiter started from that state reproduced it.
- Fix: clear devices 2 um (arbiter_b, PMOS) and 1 um (arbiter_c, NMOS), twins included; the
  same start state then resolves to the slow grant at typ, slow and fast.

## tdc: catch-up flags released before the freeze
- Failed: level, typ: the flags read at tdc_en were a run that did not contain the
  catch-up edge; earlier flags had dropped again (th11 rose at 5.28 ns and fell at 5.63 ns).
- Cause: a tap arbiter releases a grant when both taps return, half a lap after the comparison;
  edgedet came ~0.7 ns after the catch-up (arbiter decision ~0.3 ns, OR tree ~0.33 ns, freeze
  driver ~0.17 ns), more than half a fast lap (~0.34 ns).
- Fix: the fast grant is sticky to the clear (the release device of the fast-grant node is left
  as a gate load), so the flags run from the catch-up to the freeze; the OR tree and the run
  driver became one ratioed NOR (run) with 14 flag pull-downs and maxf: first resolved flag to
  frozen taps in ~90 ps. The run must stay under 14 edges: measured 7-9 at typ.

## tdc: run line slow to recover after the reset
- Failed: level, typ, second conversion: tdc_en rose 3.4 ns after ref with a garbage word.
- Cause: the ratioed NOR's weak load (0.5/0.5 um) took ~3 ns to pull run back up after the
  flags cleared, so done and the frozen taps carried over into the next reference period.
- Fix: a 2 um PMOS on run gated by clrb restores it during the clear.

## tdc: window arbiters re-granted a closed window
- Failed: level, typ, -400 ps: no shift selected (all three window grants high).
- Cause: arbiter_a's hold term (q . b) re-takes the old grant when lag arrives within its
  release latency (~0.15 ns) after the window signal fell; with the 0.2 ns window chain the
  effective boundary moved by ~6 stages.
- Fix: three kit flops (dfrbp_1) clocked by lag sample NOT n4, NOT n5 and n1 directly; the
  window chains are gone.

## tdc: tap arbiters too slow for near ties (open, calibrated)
- Failed: level, typ: fast-first comparisons of 2-6 ps were never flagged; the run started
  at the first comparison of ~20 ps, about two stage-edges after the catch-up, so the decode
  read 1.8-2.7 R high.
- Cause: the tap arbiters take ~0.3-0.4 ns to resolve 2-20 ps; a comparison still unresolved
  when both taps return (half a lap) is reset, sticky or not.
- Fix: the decode takes a fixed CATCH_LAG of stage-edges out (tdc_calc, tdc_core,
  tdc_behav): 2 with the first rings (R ~10 ps, run 9 below), 3 with the final rings (R 9.4 ps,
  run 15 below). The lag is really a separation of ~25-30 ps, so in stage-edges it moves with R
  and over corners. Not made: a faster tap arbiter (grant nodes with less load, the sticky hold
  and the slow-grant release taken from the filter output instead of the buffered q, qb) would
  remove the lag and its spread; that is the next step for this block.

## tdc: frozen taps kicked after the freeze
- Failed: level, typ (run 14): flags set 0.9 ns after their comparison, after the freeze
  (e1..e3 flagged with the slow tap clearly first).
- Cause: the rings ran on to done; the tap buffers kept switching behind the floating tri-state
  outputs and coupled into them, and the sticky arbiters kept whatever that produced.
- Fix: the rings stop at edgedet (en = rst_n . NOT edgedet); edgedet stays high until the
  clear after the reset, so a ring never restarts with its start high.

## tdc: delay line shorter than eight ring stages
- Failed: D = 455 ps against 8 t_s = 471 ps at typ (first cut of ring_start).
- Cause: the line's nodes missed part of a ring node's load (the mux node behind the open
  transmission gate, two off mux drains).
- Fix: an open transmission gate into a dummy mux node with its first-buffer load on every line
  node, and 3.55 fF of wire estimate: D = 471 ps (run 7).
- Again open after the last resize (node buffers, slow stages 0.72/0.9 um): D = 459 ps against
  8 t_s = 439 ps in run 15, 20 ps (2 R) long. The decode's CATCH_LAG of 3 takes that out together
  with the arbiters' lag at typ; the line must be matched again (its first cell is driven by the
  time amplifier's slower edge, the ring's by a stage) and CATCH_LAG brought back to the
  arbiters' own share (~1 stage-edge).

## ring_slow, ring_fast: starving coupled through the shared bias node
- Failed: level, typ: the slow ring's half-laps ran 369, 381, 413, 400 ps in the first
  conversion (402, 360, 391, 400 in the next); the first conversion's catch-up came six edges
  late (t_in 5 ps decoded 5.4 R high).
- Cause: the header and footer gates hung on the TDC's one bias node (three diodes, ~100 fF of
  footer gates); each ring's switching coupled into it with a ~1 ns time constant.
- Fix: rail switches fully on (header gate gnd, footer gate vdd); ibias only feeds one diode a
  ring.

## ring_slow: the window mux kicked the stage nodes
- Failed: level, typ, after the rail fix: the slow ring's first lap still ran 722-774 ps
  against 783 ps steady, different in every conversion; conversions whose shift changed from the
  previous one decoded 2-7 R off (5 ps read 35 ps), the others within 0.7 R.
- Cause: the transmission-gate muxes hung on the stage nodes; when a select changed at lag, each
  node was connected to a mux node charged to another node's level, and the charge sharing
  moved that node's edge.
- Fix: one 0.5/1 um buffer on every stage node (u = NOT n) and the muxes behind them; the tap
  chain lost one inverter to keep its polarity, the delay line's nodes carry the same buffer.

## tdc: rising tap arbiters held a slow grant into the next comparison
- Failed: level, typ, with the node buffers (rings then at t_s 51.4 ps, t_f 39.8 ps): the
  rising (arbiter_c) flags were mostly missing even for 40-110 ps fast leads; the falling ones
  were set. An isolated arbiter_c given the level's sequence still held q at 1.14 V 0.29 ns
  after both inputs had fallen.
- Cause: the slow grant is released only after both taps are low, through the filter and two
  output inverters (~0.3 ns); the hold term q.b then re-took the slow grant when the fast tap
  rose again. With the faster rings the both-low window between a tap's comparisons was ~0.27 ns.
- Fix (in run): both rings slowed back toward t_f ~48 ps (slow 0.6/0.75 um, fast 1.1/1.4 um)
  to widen that window. A release that does not wait for the buffered q (hold gated by the
  filter output) would remove the dependence.

## ring_slow, ring_fast: R 16.9 ps (first landing)
- Fix: slow ring stages 1.8/2.25 um, window chains and half-lap latch removed, one sense
  inverter on the used nodes and its gate load as a capacitor on the others:
  t_s 57.7-58.9 ps, t_f 47.8-48.6 ps, R 9.9-10.3 ps at typ (level runs).

## time_amp: attempt 3
- What failed (attempt 2, re-measured): the log-shaped transfer came mostly from the late side. Its
  delay grew with the spacing (538, 547, 557, 567 ps at 10, 30, 60, 100 ps, typ) while the early
  side's fell linearly.
- Cause: the late side's cross opened on the early side's edge, before the late side's own edge.
  Its tail (three branches at L = 1.4 um, tens of fF) was still settling toward the three-branch
  level when the late input came, so the late side's current depended on the spacing, with a time
  constant near the +/-100 ps range. The detector's low trip (the node near 0.6 V, where an own
  branch with its gate on vdd leaves saturation) adds compression when the early node has fallen
  far before the late input.
- Fix (spice/time_amp.sp): both crosses open on the second input (symmetric NAND, one fast inverter
  a side); a standby twin of the own branch keeps the tail's load constant at the own edge; a
  saturated tail sink (4u/2u) on the local diode; 2u dummies put G = 2 at code 15-47 over the
  corners. Without mismatch the trimmed segment gains are 1.953-2.012 (typ), 1.980-2.044 (slow),
  1.916-2.036 (fast), offsets under 0.2 ps (attempt 2: 1.888-2.172, 2.017-2.163, 1.660-2.219).
- Tried and dropped: own, cross and standby gates driven from a lower rail (0.95 V) keep the own
  branch saturated to ~0.5 V and were linear with an ideal rail (1.78-1.835, typ), but the rail
  must give ~50 fC an edge; a follower rail with 0.6-2 pF moved the gain by 0.1-0.3 and drifted from
  conversion to conversion. Branches with their gates on a DC bias and a series switch left the
  tail in triode (gain 1.2-1.35) or dumped a floating switch node into the ramp at the edge. One
  shared sink split between the two sides' switches (G = 2 by construction) discharged its common
  node at rest and read 3.9-5.1 in the middle segment.

- Open (final netlist, section 2): every corner meets 1.85-2.15 without mismatch (1.916-2.044)
  with offsets under 0.2 ps, but with kit mismatch 31 of 210 segment gains fall outside (1.809 to
  2.186) and offsets run -12.72 to +7.76 ps (20 of 30 beyond 2 ps). Two things set the misses. The
  main's gain differs from the copy's by up to ~0.1 at the code where the copy reads 2 (DR-7's
  budget is 0.06), from the mismatch of own, standby, dummy and cross (1.5-2.8 um2 each). The
  offset is, by estimate, still led by the two tail sinks (8 um2 at ~0.3 V overdrive over ~0.65 ns
  of latency), not measured device by device. The trim range is also too narrow for the chop
  split under mismatch: chop states clamp at code 0 in 9 runs and at 63 in 3 (slow), and at slow
  G = 2 sits at code 47 of 63. Power is 0.486 mW at typ against 0.4. Next: a large sink under a
  small cascode (the tail node keeps a small capacitance), 4x the area of the four branches, and a
  trim range widened both ways.

## time_amp: stack order of the both-inputs gate
- Failed: with a three-high NAND (inp on top, inn in the middle) the copy in the replica read
  G 2.166 with inp leading and 1.897 with inn leading (typ, code 14), so the trim's chop states
  landed 18 codes apart at typ and at 22 and 63 (the code end) at slow.
- Cause: the replica drives the copy from kit muxes whose edges are slower than the bench's 30 ps;
  the NAND switches at a different time for its top and middle input, so the crosses opened early
  for one order and late for the other.
- Fix: two stacks in parallel with the inputs in opposite order (2.022 and 2.022, same run; chop
  states 8/8 at typ, 29/29 at slow, 10/10 at fast).

## time_amp: tail sink mismatch
- Failed: draft D (2u/1u tail sinks, 2 um2) with kit mismatch: input-referred offsets -8.07 and
  +6.03 ps (typ seeds 1, 2), -5.96 and +4.59 ps (fast seeds 1, 2); the copy's offset pushed the
  chop-0 trim to code 0 in all four runs, so the applied mean sat low (segments down to 1.869).
- Cause: each side's I2 is set by its own tail sink, so the sinks' current mismatch goes straight
  into the late side's delay (~0.6 ns at typ); at ~0.3 V overdrive a 2 um2 sink mismatches by a few
  percent.
- Fix: 4u/2u sinks (8 um2, same W/L) and 2u dummies, which centre the trim (G = 2 at code 20 at
  typ): typ seed 1 reads -1.06 ps with chop states 14 and 23.

## time_amp: power of the first draft
- Failed: 0.573 mW at typ for TA, copy and replica (3u tails conducting at rest, a 4.6 fF
  cap_cmim on each node, a 0.5u/1u reference).
- Fix: 2u tails, no node capacitor, a 0.3u/2u reference into a 0.25u/1u diode: 0.441 mW at typ
  (0.595 mW fast). The 4u/2u tails of the final netlist (for matching) raise it to 0.486 mW at typ
  (0.358 slow, 0.664 fast), over the 0.4 mW budget: the four tails conduct at rest.

## adpll_logic: capture reset on a signal that is also a synchronous reset
- Failed: Verilator -Wall (SYNCASYNCNET) on the first tdc_capture, whose registers took rst_n asynchronously
  while the ref domain used it synchronously.
- Cause: tdc_en does not run during reset, so the capture needs an asynchronous reset of its own.
- Fix: the capture's reset is a register of rst_n in the ref domain (cap_rst_n).

## loop tests: cleaned waveforms written into tests/cases
- Failed: tests/cases/loop_*.clean.txt appeared in the tree after a pytest run.
- Cause: read_run wrote its cleaned copy beside the waveform it read.
- Fix: the cleaned copy goes to a temporary folder, and the three generated files were removed.

## adpll_logic: register-to-register path at the slow Liberty (closed in the third loop)
- Failed: make -C rtl timing at the slow Liberty (1.08 V, 125 C) gives -1.29 ns of setup slack with the
  capture in the logic, against -1.04 ns on the logic before it (same synthesis).
- Cause: the path runs through tdc_calc and dlf, not through the capture.
- Fix: not made. It stays with the logic's timing closure and the flow.

## cmos_div678: no division at slow, -40 C above 3.2 GHz (open)
- Failed: bench div at the crossing slow, -40 C (standalone, CORNER=slow TEMP=-40): at 4.1 GHz and at
  3.7 GHz (the DCO's top there) the divider's internal clock ck never moved, so the bench exited 1. The
  old ideal 0.4 V source fails at 4.1 GHz the same way.
- Cause: the bias gives 30.6 uA there (-36% from typ), so cml_div4's o0 swings only about 190 mV, and the
  converter's cross pair holds za low and zb high.
- Fix: not made. A bias that holds its current when cold, more gain ahead of the cross pair, or a weaker
  cross pair.

## cmos_div678: restart taken one clock late at slow, -40 C (open)
- Failed: the same crossing run at 3.2 GHz counted one error: a restart released 112 ps before a ck edge
  was taken one ck edge late.
- Cause: the synchroniser flop's setup window at that corner is wider than the bench's 100 ps allowance.
- Fix: not made. The allowance comes from the flop's setup and hold, characterised at each corner.

## bias: output current over the crossings (open)
- Failed: 30.6 uA at slow, -40 C and 76.2 uA (0.437 mW) at fast, 125 C, low supply (div bench at the
  crossings), against 50 uA +/- 20% and 0.4 mW.
- Cause: not analysed yet.
- Fix: not made.

## tdc level: a kit cell of the level missing under signoff
- Failed: in the CI run of commit 6766599 the tdc bench's level decks and the loop bench's measuring stage
  stopped with "unknown subckt ... sg13g2_inv_2" at every corner; standalone runs had passed.
- Cause: the level spice/tdc.sp held devices and kit cells of its own (window flops, the freeze NOR, edgedet,
  tdc_en, done, the lap-count straps). signoff's netlist carries the kit cells of the listed leaves only, and no
  leaf used sg13g2_inv_2. Standalone runs include the whole kit library.
- Fix: those devices moved unchanged into a new leaf, tdc_ctl, listed in the library and the benches; the level
  holds leaf instances only again (tests/test_tdc_core.py checks it).

## Third loop

## adpll_logic: register-to-register path at the slow Liberty (closed)
- Failed: -3.33 ns at typ and -10.74 ns at slow (make -C rtl timing, ideal clocks) from the read register
  through tdc_calc's decode to e; dlf and dsm2 also failed at slow (integrator -2.55 ns, fine -2.41 ns).
- Cause: the whole decode of the TDC word (run search, flag count, shift, wrap, Gray decode, then the sum for
  t_in/R) sat after the read register, and dlf summed 14 partial products in series with the clamp.
- Fix: the read register moved into tdc_calc, with the run search, flag count, shift, wrap and Gray decode
  between the tdc_en capture and it (3.5 ns at the slow corner's latest tdc_en); t_in/R as one carry-save sum
  with the lap steps entering last; the tf_over_r products registered. dlf forms its product two bits of e a
  row from registered c and 3c, with the clamp decided beside the final add. d stays 4; e, y and fine match
  the old logic cycle for cycle (9 M random cycles in Verilator). The whole logic with the calibration
  modules closes at +1.62 ns (typ), +0.36 ns (slow, 1.05 late derate) and +2.24 ns (fast); hold +0.02 ns
  at worst (rtl/timing.tcl). A change of tf_over_r now reaches e one cycle later.

## gain_norm: band step read 2.4 LSB low
- Failed: rtl_tb_gain_norm with a linear tuning table read a band step of 62.6 LSB against 65.
- Cause: the drift N/f - T_ref is not linear in f, so a ratio of drifts is not a ratio of frequencies.
- Fix: the ratio is scaled by the two points' periods, (2 T_ref + D_B R) / (2 T_ref + D_C R): 64.91 LSB.

## gain_norm: slope taken off the lock point
- Failed: G read up to 6% high at K_fine/f = 4.92e-4, outside the +/-5% that alpha and beta allow.
- Cause: the secant slope was taken 96 to 32 LSB below the lock point.
- Fix: G is carried back to the lock point by T_ref^2 / ((T_ref + D_A)(T_ref + D_B)). Both ends of the
  K_fine/f spread (1.07e-4, 4.92e-4) with R from 7 to 14 ps now land within +/-5%.

## gain_norm: 150,000 um^2 of products
- Failed: the first cut's combinational products (40 x 40, 32 x 32 and 31 x 31 bits) made gain_norm larger
  than the whole loop logic.
- Cause: every step had its own array multiplier or divider, used once a calibration.
- Fix: one sequential multiplier and one sequential divider (two bits a cycle) shared by every step, and a
  12 x 16 bit drift product: about 93,000 um^2, mostly flip-flops. The logic is 268,700 um^2 in all.

## band_search: divider restart released outside the TDC's range
- Failed: the band search saw no valid sample at the lock band and ended in ERROR 2.
- Cause: with restart released at a rising ref edge the first div edge came 20 DCO periods later, 3.4 ns
  ahead of ref at N = 32, which the TDC reads as max.
- Fix: a late release at the falling edge, chosen by a probe in GAIN_NORM, and a measurement without a good
  sample is repeated with the other edge (up to three tries); later measurements keep the edge that worked.

## band_search: a first step into max read as a wrap
- Failed: from band 32 with the target 26 bands higher (N = 28) the phase moved 4 ns a cycle, the step into
  +max was taken as a wrap, the sign flipped and the search went down.
- Cause: a saturated sample was always read as a wrap.
- Fix: max on the side of the first sample means the phase ran out on that side, max on the other side
  means it wrapped (valid while the drift is under half a period a cycle).

## sequencer: stale done levels after a loss of lock
- Failed: a stopped-divider run re-entered BAND_SEARCH after the loss and went straight on to GAIN_NORM,
  reaching ACQUIRE with band 32 and fine 255.
- Cause: band_search and gain_norm hold done and error as levels until their next start, and the sequencer
  read them in the first cycle of the state.
- Fix: done and error are read from the second cycle of a state on.

## gain_norm: segments cut at the same gap
- Failed: with every seventh sample missing, all three tries of each measurement were short and the
  calibration failed.
- Cause: each try met the gap at the same place.
- Fix: a segment shorter than the minimum is dropped and the next one in the same window is taken.

## band_track: band steps on a temperature ramp
- Failed: with the step measured once at the lock band, a heating ramp (bands 40 to 43, true steps 63.3,
  64.2, 65.0 LSB against 62.2 measured) moved the phase 25.5, 39.8 and 50.3 ps at the steps.
- Cause: the band step grows with the band, and the error added up step by step.
- Fix: 256 and 512 cycles after each step the settled integrator is read and the step in use corrected by
  the miss, at most 1 LSB a step. Now 25.5, 19.1 and 14.2 ps heating and 4.4, 15.0 and 15.8 ps cooling. The
  first heating step still misses the 20 ps window (listed, strict xfail in tests/test_logic_cal.py); the
  next fix is a measurement of both neighbours of the lock band in GAIN_NORM.

## band_search: first trial band too slow for a target at the top (open)
- Failed: a cold start at band 62 with N = 28 ends in ERROR 2 (strict xfail in tests/test_logic_cal.py).
- Cause: the first trial is band 32, whose DCO runs at 0.68 of the target, and a drift is read modulo one
  reference period, so the search reads it wrapped.
- Fix: not made. The first trial must run faster than 2/3 of the target, for example by starting at the
  band the N select suggests.

## prelogic: sign offset of 10 ps from the kit sampling flops
- Failed: the front-end offset (tdc_core.zero_offset_ps) spanned -10.47 to +8.28 ps over seeds 1-10 at typ,
  and static_phase_error_ps read -16.54 ps against +/-15 ps.
- Cause: the sign path ran through seven stages before the arbiter, five of them inside the kit flop
  (226 ps from ref to Q). Each group's mismatch run alone (the kit's mm_ok = 0 on the rest, seeds 1-6) gave
  4.1 ps rms for the kit flops, 2.5 ps for the buffers and 1.1 ps for the sign arbiter. Wider devices stall
  near 3 um, because the kit's 2 nm length mismatch is about 1.5% of the current at l = 0.13 um.
- Fix: a custom pulsed sampling flop (AOI22 latch with a 4u/4u set stack, set window closing about 0.3 ns
  after the edge) with the arbiter's input one inverter from the latch node: two stages, 53 ps. Seeds 1-10
  now read -2.34 to -0.16 ps at typ, -2.97 to -0.16 ps at slow and -1.72 to -0.16 ps at fast (standalone,
  7-step bisection); 2,386 MOSFETs in the level. The earlier notes on the buffers (lead/lag skew error from
  input loading, lead/lag mismatch far over budget) describe parts that are gone.

## loop: lock point follows the div edge rate
- Failed: the settling runs locked 5-6 ps div-early (means -6.07 and -5.22 ps over cycles 10-19) while the
  front end's offset without mismatch is zero (-0.156 ps, the bisection's last step).
- Cause: ref comes from refbuf (21 ps 20-80 rise) and div from cmos_div678's buf_4 into 15 fF (35-42 ps). A
  CMOS sampler answers to the upper part of a slow edge, so the div path read 8.3 ps long from the 50%
  crossings.
- Fix: cmos_div678 drives div through a buf_2 and a buf_8, and the settling run's stand-in for that stage
  matches it: +0.9 ps with the new prelogic (bench drivers into the front end).

## model: stability check one power of z off
- Failed: model/loop.py accepted Kp = 0.45 at d = 4, where the closed loop peaks by 36 dB.
- Cause: the gain terms of (z - 1)^2 z^d + (Kp + Ki) z^2 - Kp z were placed one power of z low, so the check
  tested d + 1.
- Fix: the coefficients at z^2 and z^1, and the pole at z = 1 divided out when Ki = 0; two known-answer tests.

## model: .noise failed after an op in the same control block
- Failed: the DCO's .noise at its held bias point stopped with "Too many iterations without convergence".
- Cause: not found. The same deck converges through dynamic gmin stepping when noise runs first.
- Fix: noise first, then ac, then op.

## model: ISF kicks bunched at the fast corner
- Failed: at fast the 20 kicks landed between 0.07 and 0.38 of the cycle, and 2 fC kicks read the ISF 20%
  low against 1 fC kicks.
- Cause: each kick's own phase shift and the period's offset from 3.2 GHz took back most of the step between
  kicks, and 2 fC moved the phase by up to 0.2 rad.
- Fix: a short run without kicks measures the period, the kicks of 1 fC are placed on it at cycle positions
  stepped by the golden ratio, crossings just ahead of a kick are left out of the fit, and a run whose kicks
  leave more than 0.15 cycle unsampled fails.

## loop bench: Ki doubled at the fast corner
- Failed: the model's quantiser and the loop bench's gain_words gave beta = 164 2^-17 at fast, which dlf reads
  as 164 2^-16 (Ki 0.0032 against 0.0016, peaking 1.74 dB against 0.88).
- Cause: shifts were allowed up to 20, and dlf reads every shift above 16 as 16.
- Fix: the shift is capped at 16 with a smaller mantissa (82 2^-16), as gain_norm writes it; tests in
  tests/test_loop.py and tests/test_model.py. The standalone loop run at fast of this session ran before it.

## dco: jitter at the fast corner (open)
- Failed: the model estimates 11.82 ps rms at fast (bench model, DCO share 11.75 ps) against 8 ps.
- Cause: at fast and -40 C the 3.2 GHz code sits in band 10, whose ISF (0.066 rad/fC rms) is nearly three
  times the slow corner's for the same noise current; L(1 MHz) free-running is -76.8 dBc/Hz. A wider loop
  barely helps (9.20 ps at 4.75 MHz).
- Fix: not made. The DCO's swing or its band plan at fast must change.

## loop: settling run's operating point failed with the pulsed latches
- Failed: the loop bench at typ on the new prelogic stopped in the settling run's align deck with "Transient op
  failed, timestep too small" (gmin and source stepping both failed); the tdc bench's level decks and the
  transistor run's align deck converged.
- Cause: the cleared state of the two AOI latches (rx, dx high, qr, qd low) had no nodeset, and the whole deck's
  operating point did not find it from the default guess.
- Fix: tdc_core.nodesets sets the latches' cleared state (clr, clr_n, rpw, dpw, rx, dx, rxp, dxp, qr, qd). The
  same align deck then converged and ran in 79 s.

## CI: div and model benches ran past their time-outs beside the loop corners
- Failed: in the CI rehearsal of commit b37a3ba the div bench gave no value at typ and slow (25 minutes) and the
  model bench none at fast (25 minutes), so signoff ended FAIL on div_ratio.
- Cause: signoff starts the loop, model, div and tdc runs together once the dco and time-amplifier samples are done,
  and the load reached 13 on 8 cores. div took 20 minutes at fast after the load eased (889-962 s standalone).
- Fix: minutes 45 for div and 40 for model. The loop bench itself ran past its 60 minutes at every corner there,
  which stays open until it gets leaner.

## loop bench: measuring stage failed on a model it had loaded
- Failed: with the band search's three decks, the ends and the TDC's R run side by side in one folder,
  measure_r stopped with "Unable to find definition of model ...sg13g2_lv_nmos_psp" (typ, standalone).
- Cause: every run rewrote the folder's .spiceinit as it started, and one ngspice read it half written, so the
  PSP models' OSDI files were never loaded.
- Fix: millv/ngspice.write_init replaces .spiceinit with a rename, and only when its text differs.

## loop: settling run with a longer maximum step
- Failed: at typ a maximum step of 80 ps in place of 20 ps gave 9,641 time points against 21,315 but 62,188
  Newton iterations against 88,747 (1,822 s of analysis against 2,420 s), and the co-simulation reported four
  time reversals ("time reversal ... in Icarus Shim VPI"), which void the run. 250 ps failed in the align deck.
- Cause: the TDC's conversions, not the quiet part of each period, set the cost. A step that ngspice rejects
  after Icarus has moved on sends the analog time back behind the logic's, and events the logic has already
  given out can be lost.
- Fix: the maximum step stays 20 ps, and the bench got shorter elsewhere (next entry).

## loop bench: over its hour (fixed in part)
- Failed: in the CI rehearsal of commit b37a3ba the loop bench ran past its 60 minutes at every corner.
  Standalone it took about 50 minutes at typ: the measuring stage (8 minutes, the band bisection six runs in
  a row), then the settling run's align (2 minutes) and 40 minutes of settling run, and beside them the
  transistor run's align on the whole deck (5 to 8 minutes) and 34 to 40 minutes of transistor run.
- Cause: each stage waited for the one before it, and under sign-off the loop's runs shared the cores
  equally with ten or more runs of the other benches.
- Fix: the transistor run's align runs on the loop cut behind the TDC's front end (prelogic, sign arbiter,
  replica), which gives the same div offset and DCO frequency as the whole deck (-1546.99 ps against
  -1547.0 ps, 3.207139 GHz both, typ) in 114 s against 501 s. It starts as soon as the band is known. The
  band search probes three bands a round (three rounds), the neighbours' ends run as two decks, and the
  band step runs beside K_fine. The settling run's align, the offsets and the logic's power start at once.
  Every ngspice run outside the loop's measuring stage, settling and transistor runs goes at nice 10. In
  standalone runs the settling run now starts 4.4 minutes (slow) and the transistor run 6.4 minutes after
  the bench; the settling run itself still takes 42 to 45 minutes and the transistor run 38 to 40 minutes at a
  load of 6 to 8 on 8 cores. In the CI rehearsal of commit b5d89bb the bench ended in 56.6 minutes at typ and
  53.6 at slow; at fast the transistor run did not end within the hour.

## tdc_ta: race run ends before the verdict latch clocks at fast, 125 C, low supply (open)
- Failed: at the crossing ff, 125 C, vdd 1.14 V, vcc 1.425 V the first replica race stopped with "the verdict
  latch did not clock within the run", so the bench exited 1 with no figure.
- Cause: the race run's length is chosen by corner name (2.9 ns for fast), and there the latch clocks 3.04 ns
  after ref. On a copy of the bench with every race 4.6 ns long the bench passed (trim code 53, segment gains
  2.010-2.064, offset -0.123 ps).
- Fix: not made. The race should end by the slowest corner's window or by the latch clock itself.

## tdc_ta: a race deck's operating point at slow, -40 C (open)
- Failed: at ss, -40 C the race of code 18 stopped with "Transient op failed, timestep too small" after gmin and
  source stepping, with the replica's nodes at NaN.
- Cause: the race decks carry neither rshunt nor nodesets for the replica's latches. On a copy with
  `.option rshunt=1e8` the bench passed (code 15, gains 1.960-2.052), but the shunts moved the race by 2 to 4 ps.
- Fix: not made. Nodesets for the replica at rest, which leave the race unmoved.

## tdc_ta: trim at its end with bcs passives (open)
- Failed: with ss MOS and bcs passives at 125 C both chop states trimmed to code 63 and the race still read
  +6.72 ps. The gains without mismatch stay in 1.931-1.978, but no trim span is left for mismatch.
- Cause: the trim voltage is vdd - R1 I_dac with R1 of rhigh, so a low rhigh gives less trim a code (from the
  circuit's form, not checked by a run).
- Fix: not made. The trim span sized at this crossing.

## tdc: lap errors at the crossings (fixed by the rebuilt level)
- Failed: at ff, 125 C, low supply -150 ps decoded as -844.76 ps (one slow lap off). With ss MOS and bcs
  passives 1075.03 ps decoded as 2144.03 ps (one lap too many), tdc_en came 8.9 ns after ref and the 5 ps input
  held its word 95 ps. At ss, -40 C tdc_en came 6.93 and 9.48 ns after ref and 1037.64 ps gave no tdc_en.
- Cause: the long conversions are the slow corner's max-timer fault; the two lap errors were not traced.
- Fix: not made on that level. The rebuilt level read no input a slow lap off at the four crossings and ended
  every conversion there within 6.50 ns of ref (tdc bench standalone, build/T_x1 to T_x4); its misreads are
  those of the note "tdc: the rebuilt level, conversions up to 5.7 R off".

## bias: output current at the passives crossings (open)
- Failed: 71.07 uA and 0.410 mW with ss MOS and bcs passives at 125 C, 33.85 uA with ff MOS and wcs passives at
  -40 C, against 50 uA +/- 20% and 0.4 mW. With the two earlier crossings the current spans 30.6 to 76.2 uA.
- Cause: the beta multiplier's current goes as 1/R^2 of its rppd resistor, on top of its temperature slope
  (from the circuit's form).
- Fix: not made. A bias that does not follow the resistor corner, or loads that track it.

## Fourth loop

## tdc: one slow lap too many after a broken flag run (fixed by the rebuilt level)
- Failed: the level at slow (tdc_core.level_deck, ta_en low, one conversion a 10 ns period) converted -5, -5,
  -5, -99, -68, -53, -40 and -30 ps. Decoded with R = 13.18 ps and T_f = 887 ps, -68 ps read -1,122.7 ps, one
  slow lap off as in the slow settling run. The first -5 ps left th8 undecided at tdc_en, -30 ps read -11.7 ps,
  and three words held 72-77 ps after tdc_en. A rerun of the first five conversions with the taps probed gave the
  same words. Both runs are standalone (build/tdc_trace). The tdc bench opens its fixed set with this sequence:
  standalone at slow it gave the same words, and at typ it read -40 ps as -802.7 ps, one slow lap (768 ps) off.
- Cause: the catch-up flags did not form one run, and the decode reads the freeze from the run's length. Fast
  stage-edges 5, 6, 7 and 9 saw the fast tap first by 29-118 ps, but stage-edge 8 (arbiter B1) saw the slow tap
  first by 6.9 ps, so the run was e5-e7 (L = 3). From lap to lap the fast-minus-slow difference at one tap falls
  186-192 ps (14 R), but from tap to tap within a lap it moves up and down by up to 120 ps instead of falling R
  an edge: each tap's own skew, up to about 4 R at slow, sets the order near the catch-up. With L = 3 the
  decode put the slow count's freeze at position 11 of the catch-up's lap and took the Gray count without the
  half-lap check. The freeze really came about seven slow stage-edges later: cas rose 0.23 ns before edgedet,
  and the count stepped 0.35 ns after its clock, before tdc_en. nfa read 3 for a catch-up in lap 2.
- Also seen in these runs: the run was started by B2's flag at stage-edge 2, a 35 ps fast lead three edges
  before the catch-up, which the arbiter took 0.38 ns to resolve. The flags of stage-edges 10 and 13 rose 71 and
  147 ps after tdc_en, because their slow taps froze before their edge came. The Johnson half-lap counts took a
  count at the start of the -99 and -68 ps conversions. The previous conversion's edgedet fell 1.31 and 1.66 ns
  after ref, after lead had released the counters' reset (1.30 and 1.33 ns), and cbs rose with the ring at rest.
  Any lap pick that uses the Johnson count is then one lap off.
- Fix: redesign of the level (architecture section 10). The lap decision must not depend on the length of the
  flag run, the taps must match within R/2, or inputs under 150 ps must bypass the lap counts. The counters'
  clocks must stay low until the previous conversion's edgedet has fallen. The tdc bench keeps the sequence.
- Fixed: the level was rebuilt (note "tdc: the rebuilt level", below). No lap decision reads the flag run, the
  slow lap count is frozen at the lag sample and agrees with the sampled phase by construction, and no input
  below six slow stage-edges (about 350 ps at typ) sees a count. The sequence reads -99, -68, -53 and -40 ps as
  -89.8, -65.9, -65.9 and -41.9 ps at typ (tdc bench standalone), none a lap off.

## loop: settling run started in lock, transistor run's align at another code
- Failed: the settling run's align put div on ref at cycle 0 (the committed lock plot starts at -1 ps), so the
  run never showed the loop reaching lock. The transistor run started 18 ps (typ) and 47.5 ps (fast) off.
- Cause: the transistor run's align ran at the DCO bench's code (148 at typ) while the run preset the deck's own
  lock code (134.07). The logic holds the preset's integer code from its second reset edge to cycle 0, so the
  DCO ran 9 MHz apart from the align deck for about 8 ns before the first div edge.
- Fix: the settling run starts 52 ps off in phase alone (div early, the step's sign, so that the start's slow
  tail adds to the step's), with the integrator at the fitted lock code, and the model's response starts from
  the run's own first phase error. Its align deck is the run's own up to cycle 0 with the TDC cut behind its
  front end, and T_FIRST follows from the delays it measures and the behavioural divider's rate at the preset.
  The transistor run's align deck runs at the run's own preset code, chosen from a short DCO deck at the bench's
  code, and places the preset's fraction from its own frequency.

## loop: DCO deck without the logic read its frequency 1.2 LSB high
- Failed: a DCO deck for the transistor run's preset (bias, DCO, cml_div4 and outbuf, code bits from DC sources)
  gave 3.206351 GHz at band 26, fine 145 (typ), against 3.207139 GHz from the loop cut with the logic. The
  preset from it landed one code off, 0.97 LSB outside the align deck's own.
- Cause: in the loop decks the logic's outputs stay unknown, and the bridges hold the code bits at vdd/2, until
  the second reset edge at 3.2 ns. The DCO's frequency over 6-13.5 ns still depends on that start. How much of
  the difference is thermal was not traced.
- Fix: the DCO deck takes the logic through d_cosim as the run does (3.207144 GHz at the same code).

## loop bench: mismatch seeds do not change inside one ngspice process
- Failed: the ten front-end offsets run in one process with setseed and reset, or with mc_source, all took the
  first seed's draws (v(xpre.rpx) 0.183145 V for seed 3 in the shared process, 0.187672 V in a process of its
  own).
- Cause: ngspice 45 draws the kit's agauss mismatch once, when the netlist is expanded. reset and mc_source keep
  the draws.
- Fix: one process a seed, with the bisection inside it: alter moves the div source between runs, so nothing
  is parsed again. Seeds 1-3 at typ gave -1.72, -1.41 and -0.47 ps, as tdc_core.zero_offset_ps does.

## logic: a saturated sample entered the filter at full scale
- Failed: tdc_calc gave a saturated sample (maxf, or a decode past ten bits) e = +/-1023 R/2 codes, about 5 ns
  at typ and 3.35 ns at fast, although the TDC reads linearly only to +/-1.28 ns (DR-19).
- Cause: the saturated value was a fixed full scale, and lock_detect told a saturated sample by that value.
- Fix: a saturated sample reads as the range's edge with its sign, 1.28 ns in R/2 codes (half as many codes in
  narrow mode). gain_norm forms the edge once per calibration from the half period it already divides out,
  0.256 of it, rounded (10 ps, 256 codes, until the first calibration). tdc_calc keeps a saturation flag beside
  e, which lock_detect and the sequencer use. The drift meters still tell a saturated sample by full scale, so
  adpll_logic hands them e with a saturated sample at +/-1023. With the TDC saturating at +/-1.28 ns the logic
  bench's acquisition from 20 start phases at N = 32 locked on every plant with either mapping: in 0.92-3.30 us
  with the edge, and in 0.92-3.14 us with full scale (a copy with the edge tied to 1023).

## logic bench: the behavioural TDC saturated late and with the wrong sign
- Failed: on the slow plant tdc_behav read a phase error of -1.7 ns as saturated and positive for 14
  conversions running (cold start at N = 32, logic bench). It saturates only when the catch-up passes 71 slow
  stage delays (3.9 ns at typ, 5.4 ns at slow, 2.8 ns at fast), so at typ and slow it read inputs far past
  1.28 ns linearly, and at fast it saturated some inputs from about 0.95 ns.
- Cause: at slow its conversions end 7.2 ns after ref, beyond the 6.5 ns bound, and a div edge up to 9.2 ns
  after ref falls into the busy conversion and its hold. The next conversion then pairs ref with the div edge
  of the next period and times out with ref first, so every phase error below about -0.84 ns reads positive.
- Fix in the bench, until tdc_behav follows the level: tb_logic saturates every conversion whose input at the
  rings passes 1.28 ns (after the amplifier in narrow mode; +range_ps sets it) and gives a saturated sample the
  sign of the phase error. The behavioural TDC itself is unchanged.

## logic: band search and gain normalisation with a +/-1.28 ns TDC
- Failed: with the bench's TDC saturating at +/-1.28 ns the cold start at N = 32 on the typ plant ended in
  ERROR 2 (band search). Scratch sweeps of the unit benches with +tmax=1.28e-9 on the three corners' figures
  (release 2.94, 2.3 and 1.69 ns ahead of ref) failed all 45 band searches and 24 of 27 gain normalisations,
  which all pass with the range of 4 ns the benches were written for.
- Cause: the divider's release (20 DCO periods, 810 ps and the /4 phase) leaves the phase 1.7-2.9 ns ahead of
  ref at N = 32, outside the range, and the drift meter looks for a good sample for only seg_max + 4 cycles.
  Steering by four bands crossed the whole range before the sample that stops it came back, and a first step
  out of the range on the far side was taken as a wrap, which needs a drift of 3.7 ns a cycle once the range is
  this narrow. At N = 24 the release lands inside the range, so point A, 96 LSB below the lock point, left it
  after two or three samples. C lies above the lock point when the band step exceeds the offset of A.
- Fix (band_search): steps near the lock point read the drift in place while the last sample was in range,
  without a restart; steering moves one band; a partial segment takes the side it left the range on and is
  measured again when it crossed from more than 0.94 ns; the coarse step waits 19 cycles before it steers; the
  search opens at band 10, 20 or 29 for N = 24, 28 or 32. (gain_norm): A 64 LSB below the lock point, B at it,
  C the neighbour band at A's fine code; the second and third segments of a point are read in place; steering
  moves one band toward the range; a failed segment is measured again with the other release edge, up to six
  times; A counts from three samples. The same sweeps then passed 42 of 45 and 27 of 27, the logic bench's
  nine cold starts on the three plants locked in 10.1-13.5 us, and two strict misses of
  tests/test_logic_cal.py pass (N = 28 at band 62, which opened at band 32 before, and the first heating band
  step with a fixed LSB, 19.1 ps against 20). tests/test_logic_cal.py holds the narrow-range cases.
- Open: the three unit misses are slow's last fine bits (2.1-2.3 LSB low), and drift_meter.sv, which holds the
  release, window and partial rules, is unchanged. The logic does not calibrate with a +/-640 ps range: with
  +range_ps=640 18 of 20 cold starts on the fast plant ended in ERROR 2.

## dco bench: frequencies read 0.2-0.5% high from the time step
- Failed: the dco bench stepped 40 x 1.1 times a period of each deck's fastest estimate, which gave its codes 43
  to 62 steps a period. Band 1, fine 255 at slow, 125 C, held alone and read over 8 settled periods, ran at
  1.51420 GHz with 44 steps a period, 1.51255 GHz with 50, 1.50837 GHz with 100 and 1.50735 GHz with 200
  (one code held in the sweep deck, standalone). The error goes about as 9 / N^2, so a code read 0.2-0.5% high
  by where it sat in its deck. The rewritten sweep, with other decks, read single codes at slow, 125 C up to
  0.19% away from the old bench.
- Cause: trap's own phase error on the ring's waveform, well above the 0.1% the bench's figures are compared to.
- Fix: every deck steps 50 times a period of its fastest code (the kit notes' rule) and the decks are split
  for the fewest time points. The error of 0.3-0.35% at 50 steps stays in every frequency; figures compared
  across runs with other decks carry up to 0.13% of it.

## dco, div and model decks: KLU gave no time back
- Failed: with .options klu the DCO deck's operating point reported a singular matrix at an HBT base, dynamic
  and true gmin stepping and source stepping failed, and ngspice's transient op started the ring from another
  state (first crossing 0.09 ns against 0.35 ns, and the last period of a two-code run 410 ppm apart). The
  transient ran 17% faster but the op took 3.5 s longer. On a 40 ns cut of the divider deck KLU took 15.3 s
  against 14.6 s; there the devices' evaluation takes 90% of the time and the matrix 4%.
- Cause: the DCO level's matrix at the op is near singular for KLU's pivoting; on every one of these decks
  the PSP and VBIC evaluation, not the solver, sets the time.
- Fix: the dco, div and model decks keep ngspice's default solver.

## loop: settling run from -52 ps missed lock at typ (fixed by the rebuilt level)
- Failed: two standalone runs of the loop bench at typ (transistor TDC) started the settling run at -52.5 and
  -52.7 ps and were still -20.11 and -20.24 ps off at cycle 10, so settle_locked and locked read 0. The model
  from the same start is at -11.14 ps there. The static error read -10.86 and -10.02 ps with the worst seed.
- Cause: the transistor TDC's transfer for small negative inputs. In the first run -52.5 to -39.7 ps read
  e = -7 (-32.6 ps), -33.1 to -20.1 ps read -5 (-23.3 ps) and -18.0 to -2.4 ps read -1 (-4.7 ps), so the loop
  pulled in at about 0.6 of the model's rate. After the step -99.6 ps read -29 (-134.9 ps). These are the
  level's open wrong conversions (RV-1, RV-12). The behavioural TDC from the same start is within 11.8 ps at
  cycle 10.
- Fix: the leaner TDC level. The start stays at -52 ps. On the rebuilt level the settling run from -52.7 ps at
  typ is within 12.76 ps over cycles 10-19 (loop bench standalone, build/loop/typ).

## model bench: no operating point at a bias point near the latch's balance
- Failed: at slow (band 50, fine 100) bias point 10 of the DCO noise, where stage 3's output is held 2 mV
  from zero, stopped with "Timestep too small ... trouble with xqa1" in the .ac's operating point after its
  .noise had converged; with the noise referred to one current across the output in place of the .ac, the
  .noise's own op failed there. At typ (band 26, fine 146) bias point 4 failed the same way with nodesets on
  every moving ring node, while p1, n1, p2 and n2 alone converged. Standalone model runs.
- Cause: with its input held near zero, stage 1 has a balanced and two latched DC solutions, and which seed
  lets gmin and source stepping reach one changes with the code and the corner. The balanced solution has
  three times the usual output impedance (3.2 kOhm against 1.07 kOhm at slow) and about the same noise
  current (12.6 against 11 pA/rtHz).
- Fix: one .noise a point, referred to a unit AC current across stage 1's output (the noise current
  directly, so no .ac and no second op), seeded first from p1, n1, p2 and n2 as before and, if that op fails,
  from every ring node that moves over the cycle (the ISF run now saves them). Both points then converged.

## tdc_ta: one ngspice process a sample did not shorten the sample by itself
- Failed: the bench rewritten as one deck (benches/tdc_ta.sp, search and gain run in one process, alter on the
  code sources) with the kit-cell replica took 190 s of CPU at typ against 191 s for the 13 processes of the
  old bench, and gave the same codes, gains and offsets to the last printed digit at typ, slow and fast and
  with seeds 1-3 at typ. The first race is repeated after the search and gave the same skew (0.0000 ps apart).
- Cause: each process started in about a second; the time is in the 21,400 time points of the runs, each
  evaluating 462 MOSFETs (the replica with its kit cells 300 of them).
- Fix: the leaner replica (next notes). One sample now takes 60-65 s of CPU at typ.

## ta_replica: the chop states trimmed apart with a weak chopb
- Failed: in the replica of transmission-gate pairs, with the pass gates on chop (the logic's line, an ideal
  source in the bench) and chopb (a 0.3u inverter), the two chop states balanced 0.9 codes apart at typ and
  1.9 at slow without mismatch (codes found by a line through the races' skews), against 0.1 for the
  kit-cell replica. The copy's input spacing read 100.60 ps in chop 0 and 99.89 ps in chop 1.
- Cause: the switching channels kick the gate lines. chopb moved and chop did not, so the pass pairs' on
  resistance differed between the chop states. With a 3u/4.5u chopb inverter the two spacings read 100.38 and
  100.33 ps.
- Fix: both gate levels come from equal inverters (chopb, chopt) with 2 fF of line each; the chop states
  balance within 0.15 code at typ, slow and fast.

## ta_replica: the verdict latch's operating point on its balance
- Failed: in the first runs of the new replica (fast, typ) ta_up started at 1.25 V with the latch node at
  0.64 V and fell 0.77 ns into the race, with no clock.
- Cause: the operating point of every run of this deck goes through gmin stepping (the time amplifiers), and
  with a nodeset alone it settled on the keeper loop's metastable balance.
- Fix: .ic v(xtarep.keep)=0 holds the node through the operating point. Every race then starts from 0 and
  ta_up moves only after the clock, at the corners and at the four crossings.

## ta_replica: verdict clock stage pulled below ground
- Failed: a 0.15u/2u PMOS with its gate on k0 as the slow pull-up of the verdict clock coupled k0's fall into
  its drain, which went to -0.50 V at fast and took the delay's first 0.4 ns to recover.
- Cause: the channel charge of a long device moves with its gate.
- Fix: a short PMOS switch at the rail takes k0, and the long device below it has its gate on gnd.

## ta_replica: verdict latch too slow at slow
- Failed: with the clock 4.46 ns after ref at slow the first race ended at ref's fall with ta_up at 0.33 V;
  the 0.3u pass pair took 0.4 ns to overturn the 0.15u/0.5u keeper, and the clock left 0.54 ns of ref's high
  phase.
- Fix: 0.5u pass pair, 0.15u/1u keeper, and a 3.5u starved device: the clock comes 2.25 ns after ref at typ,
  3.61 ns at slow and 1.49 ns at fast, 0.23 to 1.2 ns after the latest arbiter decision of the search.

## tdc_ta: the trimmed gain at ss, -40 C (open)
- Failed: at the crossing ss, -40 C the bench now runs (race window and operating point, see the two open
  tdc_ta notes above) and trims to code 22, but the segment gains read 1.966-2.226 with the middle four over
  2.15 (new replica, standalone).
- Cause: not traced. The race's skew there moves 0.64 ps a code below code 24 and 1.8 ps a code above it, and
  the main's output over +/-100 ps reads 2.11 of its input while the copy balances at about 2 for 100 ps. With
  .option rshunt=1e8 the same bench trims to 17 (new replica) and 15 (kit-cell replica), so the shunts move the
  trim by five codes there.
- Fix: not made.

## tdc_ta: race window and race operating point at the crossings (fixed)
- Failed: see the open notes "race run ends before the verdict latch clocks" and "a race deck's operating point
  at slow, -40 C" above.
- Fix: the first race runs to the end of ref's 5 ns high phase and measures the verdict clock; every later race
  stops a quarter of the clock delay after it, and a clock after ref's fall fails the bench. The new replica's
  latch is held by .ic, with no rshunt. Standalone, new replica: ff, 125 C, 1.14 / 1.425 V trims to 49 (gains
  1.990-2.035, offset -0.124 ps, clock 2.41 ns after ref); ss, -40 C to 22 (note above); ss with bcs passives to
  63 (1.931-1.978, as before); ff with wcs passives to 9 (1.913-2.034, as before).

## tdc: a div edge just after done held the level for three periods (open)
- Failed: the rebuilt level at typ (tdc_core.level_deck, standalone, build/lead_neg) converted a period with no
  div edge, then three periods with div 4.75 ns before ref, two with 4.25 ns and two with div 4.75 ns after ref.
  The first conversion ended on the max timer (maxf 6.16 ns, tdc_en 6.73 ns, done 7.03 ns). div rose at
  7.25 ns and reached the rings as lag at 8.70 ns, and lead, lag and done then stayed high until 39.4 ns: no
  tdc_en came in the three periods after it. Every later conversion read saturated with sgn 1, including the
  ones in which div came 4.25 ns before ref.
- Cause: the front end takes div as lag while its reset after done is still pending, and the reset waits for ref
  and div both low. With 50% clocks 4.75 ns apart that window is 0.25 ns a period, too short for it; at 4.25 ns
  apart (0.75 ns) it ended.
- Fix: not made. The logic bench saturates every sample beyond +/-1.28 ns with the sign of the phase error (a
  stand-in in tests/logic/tb_logic.sv), and run without the stand-in 4 of 20 start phases at typ and slow and 3
  of 20 at fast (-4,750 and -4,250 ps among them) did not lock within 10 us. The front end's reset should
  follow done alone, and div's sampling flop should stay closed until that reset has ended.

## loop: transistor run without an operating point on the rebuilt TDC
- Failed: at typ the first loop bench on the rebuilt level stopped in the transistor run's operating point.
  Dynamic and true gmin stepping, source stepping and the transient op all failed, with singular matrices at
  xadpll.xtdc.lag_t and at the internal node of an rppd load in ring_start. The settling run and the align
  decks of the same bench reached their operating points in dynamic gmin stepping.
- Cause: the divider's flops leave div high at the operating point, before the DCO clocks the restart in. With
  div high the level's operating point fails. The settling deck with div held high by a source failed its gmin
  stepping the same way, and the whole deck with a complete set of the level's node voltages as nodesets still
  failed. What inside the level makes div high so hard was not traced.
- Fix: the whole deck and its align deck start div at its restart level, low (.ic v(div)=0), released at time
  zero while rst_n still holds the front end in reset. The op then converged in dynamic gmin stepping. The align
  deck at typ gave the DCO frequency at fine 133 (3.199417 GHz) and the div edge at cycle 0 (10.6166 ns) of the
  last bench on the old level, which ran without it. The released div is an edge ahead of the ring's first
  crossing, which stopped the analysis of the first runs at typ and slow ("the DCO waveform does not span the
  divider edges"), so the divider periods are counted from the frequency window's start (6 ns) on.

## tdc bench: fixed set and word dump still of the old level
- Failed: on the rebuilt level the bench put its lap boundary pairs at whole slow laps (k T_s +/- R/2), where
  nothing steps any more, and its conversion deck held the old level's nodesets (tests/test_tdc_bench.py
  caught the drift). The row dump printed the old window bits ncb2-ncb4, which the new word leaves unused.
- Cause: the two-bit slow lap count steps when the lag sample reaches slow stage-edges 6 and 20, and the
  sample comes 0.6 to 0.8 stage-edges late (typ, slow and fast runs below).
- Fix: each boundary inside the range gets four inputs, R/2 and t_s/2 either side of (6 - 0.7) t_s and
  (20 - 0.7) t_s, taken as three consecutive pairs, and the bench logs which of them read the count's step and
  the lag sample's lateness the right conversions imply. The deck's nodesets are tdc_core.nodesets, and the
  dump shows the first flag, the phase bits u1-u7, the lap count, P, sgn and maxf.

## tdc bench: lap counts read with an equal latency a step
- Failed: R from the lap counts did not form at typ or slow (build/T_typ, build/T_slow). At typ the fast count's
  steps came 460 to 840 ps apart against a 658 ps lap, outside the bench's 10% a step. At slow its bit 4 dwelt
  at 0.55-0.58 V (vdd/2 0.57 V) for 0.5 ns and read 16, 15, 16, a count that repeats.
- Cause: the higher Gray bits ripple further before the output window takes them. Steps that change bit 3 or 4
  come up to 0.8 ns late and can sit at mid-level, while bits 0 and 1 stay within 16 ps of their line. The
  logic's sums over whole reference periods see neither, because a Gray count read mid-step is the old or the
  new count.
- Fix: every bit is read with hysteresis between 25% and 75% of vdd, and the lap is the slope of a line through
  the steps of bits 0 and 1 only (bit 1 with its own latency), each within 10% of a lap of the line. Skips,
  repeats and a lap 10% off the direct one still fail the figure.

## tdc bench: a small catch-up read with the other sign
- Failed: at fast the -5 ps inputs decoded to -8.0 ps before the half step (P 0, first flag 9), so the bench read
  them as +13.4 ps and off by +1.70 R (build/T_fast).
- Cause: tdc_calc reads a sum below R/4 as 0, and the bench subtracted R/2 from any decoded magnitude.
- Fix: the bench's reading stops at 0 as tdc_calc does.

## frontend bench: tap arbiter driven with its old ports
- Failed: benches/frontend.py and tests/test_frontend.py instantiated arbiter_b with eight nodes
  (a b clr clrb q qb vdd gnd), against the six of the rebuilt arbiter (a b armb q vdd gnd).
- Cause: the tap arbiters lost their clear pair and their qb output and are armed instead.
- Fix: the bench arms arbiter_b with armb falling and arbiter_c with arm rising 50 ps before the edges, reads
  the grant from h1 and h2 (arbiter_b) or g1 and g2 (arbiter_c) with q at its undecided level (0 and 1), and
  times q where it moves (b first for arbiter_b, a first for arbiter_c). arbiter_c is now part of the bench.

## tdc: the rebuilt level, conversions up to 5.7 R off (open)
- Failed: the rebuilt level (commit 4c3df0b) ends every conversion of the tdc bench's fixed set within 4.76 ns of
  ref at typ and 3.56 ns at fast, but 6.55 ns at slow (a period without a div edge, on the third lap count), and
  it converts 11 of 44 inputs wrong at typ, 22 of 36 at slow and 5 of 44 at fast, and 25, 14, 22 and 12 at
  ss -40 C, ff 125 C at 1.14 / 1.425 V, ss with bcs passives and ff with wcs passives (tdc bench standalone,
  build/T_typ, T_slow, T_fast, T_x1 to T_x4). Inputs of +/-5 ps read +/-29.9 ps at typ, +/-45.1 ps at slow and
  +/-51.0 ps at ss -40 C, +/-436 ps read +509 and -496 ps at slow, and readings past 1.28 ns (up to 2.0 ns at
  slow) came unsaturated. At ss -40 C th13 was undecided at tdc_en for +/-798 ps.
- Cause: in the pair of slow stage-edges that small inputs use (P = 1), the first three fast stage-edges never
  won their races: at typ the first flag was 4 for every input from -30 to +20 ps, so those inputs read 3 R. The
  pattern of the words points at the fast ring's first stage-edges after its start being slower than the later
  ones, by about 2.5 R at typ and 3 R at slow, and at a tap skew of about R between the falling-edge and the
  rising-edge tap arbiters (the first flag skips a tap in places in the 5 ps sweeps of the level). Neither was
  measured tap by tap. Tap 9 (arbiter_b on st2 and ft2, armed by arm3b) often flags alone ahead of the run (th8
  set, th9 clear), and the decode takes it as the first flag. The windows of two sample pairs overlap by only 14 - 2 t_s / R flags (about 4 at typ and
  2.3 at slow), so flags that never fire also leave inputs at a pair's edge uncovered. Past 1.28 ns the level
  reads on linearly to its lag sample's limit at slow stage-edge 29.
- Fix: tdc_calc now reads any sample past the range's edge as the edge with its sign and flags it saturated, so
  readings past 1.28 ns are saturated in the logic (tests/test_tdc_calc.py), and the tdc bench reads them so.
  With that verdict the same waveforms give 9, 16 and 3 wrong at typ, slow and fast, and 18, 14, 20 and 8 at
  the four crossings in the order above. The rest is not fixed: the fast ring needs a start that puts its first
  stage-edges at the steady ring's pace (a dummy lead-in of a stage or two), and the rings more taps than 14 so
  that a pair's window has margin at slow.
- Attempts at tdc_wrong_conversions: (1) the first landing's level did not convert across its range (review
  RV-1); (2) the second landing's level, with the half-lap decision, converted 3 of 6 wrong at typ and slow and
  4 of 6 at fast, and 15 of 32, 21 of 32 and 18 of 36 on the present fixed set; (3) the rebuilt level, above.

## tdc: tdc_en 6.55 ns after ref at slow without a div edge (open)
- Failed: in a period without a div edge the level at slow ends its conversion on the third slow lap count
  (stage-edge 34), and tdc_en rose 6.549 ns after ref against 6.5 (tdc bench standalone, build/T_slow). Every
  conversion with a div edge ended by 6.36 ns there, and by 4.76 ns at typ and 3.56 ns at fast.
- Cause: ref reaches the rings 1.44 ns after the level's input at typ (sampler, lead/lag delay line for the
  sign, time amplifier in its pass mode) and more at slow, and 34 slow stage-edges take 2.55 ns at slow.
- Tried: maxf from the second lap count with stage-edges 29-33 seen at the samplers, without waiting for lag (a
  copy of the level, standalone, not committed). At slow the period without a div edge then ended 5.85 ns after
  ref, but at typ and fast the saturated words held only 34 to 73 ps after tdc_en, because the slow lap count
  went on to its third step after the early maxf, and at fast a div edge 2.3 ns before ref gave a tdc_en with
  no conversion. Resetting the front end on done alone (also tried on the copy, to end the hold-up of the note
  above) cut the hold to 36 ps at typ and read -5 ps with ref's sign at slow after a saturated conversion.
  Neither was kept.
- Fix: not made. The lap count must stop at the early maxf, or the front end's delay shrink (the delay line
  that lets the sign settle before the mux is 0.7 ns of it at typ).

## loop: step response against the model at typ and slow (open)
- Failed: on the rebuilt level the settling run misses step_agreement at typ (20.731%) and slow (32.812%),
  standalone loop benches in build/loop/typ and build/loop/slow. Fast is within (7.713%). Each corner holds its
  lock before the step (within 12.76, 19.95 and 19.48 ps over cycles 10-19), so the open lock miss at typ above
  is gone, and the transistor runs count 32 and correct with the right sign.
- Cause: the level's transfer, read from each run's captured words (the word at tdc_en and e). At typ and slow
  no input reads below 1.5 R. At typ -7.5 to +7 ps read e = +/-5 (2.5 R, 30 ps) and 10-17 ps read +/-3 or +/-5.
  At slow 3-20 ps read e = +7 (3.5 R, 45 ps), as do -11 to -52 ps with the other sign, and 1.4 and -4.2 ps
  read +/-5. The loop therefore cycles about zero, and at the step its integrator sits 0.8-1.5 LSB (typ) and
  4 LSB (slow) above the fitted lock code, so the phase runs on by 5 and 14 ps over cycles 20-23 while the model
  holds. The step itself (-100 to -105 ps at typ, -104 to -118 ps at slow) reads e = -15 (-89.8 and -96.5 ps).
  Less its pre-step mean, the run trails the model by 20.7 ps at typ (cycle 28) and 32.8 ps at slow (cycle 24).
  At fast -10 to +4 ps decode below zero and read e = 0, a dead zone that puts the static error at -8.3 ps,
  within its limit.
- Fix: none in the bench. The limits, the start and the cycles judged stay. The level must read small inputs
  within R/2 of their size, and the -100 ps step within one R, before step_agreement can pass at typ and slow.

## tdc: tap flags still resolving at tdc_en in the sweep (open)
- Failed: the partial R/2-step sweep at typ (make tdc-sweep, build/T_sweep) gave no conversion for -1,052.52 and
  -417.99 ps: th13 and th6 were between 25% and 75% of vdd at tdc_en and changed 13 and 7 ps after it. The fixed
  set's least hold is 1,574 ps at typ, so tdc_capture_hold does not see it.
- Cause: a tap arbiter whose two edges come within a few ps of each other resolves late, and tdc_en does not
  wait for the flags that sit after the first one. Not traced further.
- Fix: not made. The capture must not depend on flags past the run's start, or tdc_en must follow the last
  armed arbiter's decision.

## logic: power taken at a flat activity, calibrations clocked in lock
- Failed: the logic's share of the power row was 11.98 mW at typ, half of the row's 23.30 mW. OpenSTA took it
  with every net at 0.1 transitions a clock, and gain_norm, band_search, ta_trim and the lap sums were clocked in
  lock although they are idle there.
- Cause: no activity from a simulated lock, and no clock gating in the logic.
- Fix: the four blocks are clocked through sg13g2_lgcp_1 gates (rtl/clock_gate.sv) that close from ACQUIRE to
  LOST. benches/logic_power.py records the logic bench's cold start at N = 32 on the typ plant, replays it on
  the netlist with the kit's cell models (every output agreeing with the RTL at every rising edge) and gives
  OpenSTA the VCD from lock on. That gives 4.59 mW, against 9.68 mW for the same lock with the gated clocks
  toggling and 12.49 mW at the flat activity on the same netlist (run build/P_power). Two gated clock nets
  exceed the cell's 0.3 pF (gain_clk 805 flops, 2.0-2.6 pF, and search_clk 182 flops, 0.46-0.58 pF) until a
  clock tree buffers them, as the ungated clk (1.6-2.0 pF) also waits for one.

## model: cold-start lock time 40% short of the RTL's (RV-16)
- Failed: model.lock_us gave 7.75, 8.46 and 7.98 us at typ, slow and fast, while the logic bench's cold starts
  took 10.6-13.9 us. The step form ran the sequencer's first description: one drift sign per band trial, a
  fixed arithmetic wait, and lock when the phase stayed within 20 ps.
- Cause: the RTL's band search and gain normalisation gained windows, retries with a late release, steering,
  reads in place, three points of three segments, and a 187-cycle divider and multiplier chain, none of which
  the step form followed. Its TDC also read every sample in steps of R from zero, where tdc_calc's steps are
  offset by k T_f/R, so the last fine-search bits and the phase at the start of ACQUIRE differed.
- Fix: model/steps.py now runs each RTL block state by state (sequencer, ta_trim, lap sums, drift_meter,
  band_search, gain_norm, dlf, dsm2, lock_detect and tdc_calc's decode) around plant.Edges, which emits the
  divider's edges with the bench's release (810 ps, 20 DCO periods and the /4 phase from the generator seeded
  with N) and runs the behavioural TDC's conversions. lock_us is the largest of N = 24, 28 and 32 from START to
  LOCKED plus the bring-up code's seven bus cycles. tests/test_model_sequence.py holds it within 10% of the
  logic bench at every N and plant.
- Note: while the calibration clocks were first gated, the sequencer's restart fell a delta before a drift
  meter's rose at the same edge. The bench took the zero-width low as a new restart, drew a new /4 phase and
  relaunched the divider, which moved its lock times by up to 13% (fast, N = 28: 11.55 to 13.00 us). The
  bench now ignores such a handover, and the step form follows the bench without it.

## band_search: cold start at N = 32 fails on the fast plant for some release phases
- Failed: the step form's cold starts at N = 32 on the fast plant ended in E_SEARCH for 3 of 100 restart seeds
  (25, 60 and 83). The logic bench, given the same seeds, failed the same three (band search error at 4.41,
  4.49 and 5.23 us, run build/S_diag) and locked on seeds 24 and 26. The bench's own seed, 32, locks.
- Cause: the search opens at band 29 for N = 32, 19 band steps above the fast plant's 3.2 GHz band, so the DCO
  runs at about 5.2 GHz and the phase drifts by 3.84 ns a cycle, past the 3.7 ns a cycle that band_search reads
  right. For some release phases a good sample and the saturated one after it then read as a drift upward,
  the bisection moves up to bands 46 and 55, and at band 55 three tries in a row give no result, which ends
  the search in an error.
- Fix: with the switched-capacitor DCO the 3.2 GHz band runs from 22 (fast) to 55 (slow), and the search
  opens at bands 14, 27 and 38 for N = 24, 28 and 32, the middle of each spread. The step form's cold starts at
  N = 32 on the fast plant lock for all of seeds 0-99, and the logic bench passes its 27 cases.

## adpll_logic: restart is an OR of three registers (open)
- Failed: restart to the divider is the OR of the sequencer's, band_search's and gain_norm's restart registers.
  When one source falls and another rises at the same edge, the OR can pulse low for the skew between them,
  and with the calibration clocks gated that skew includes the gate's delay.
- Tried: one flop on clk after the OR. The extra cycle moved every restart against band_search's read windows,
  and 13 of 27 logic bench cases failed (band search errors at typ N = 28 and 32, run build/lead_logic).
  The flop was dropped.
- Open: the divider is held while restart is high, so a short low pulse releases it for the pulse's width only.
  That has not been simulated on the divider's transistors. The fix is a restart formed from the three sources'
  next states in one flop, with band_search's windows unchanged.

## DCO noise at 3.2 GHz
- Failed: free-running L(1 MHz) at the 3.2 GHz code was -81.7, -85.5 and -76.7 dBc/Hz at typ, slow and fast
  (bench model), so the model gave 11.89 ps at fast against the 8 ps jitter row. 3.2 GHz needed band 26 at typ,
  50 at slow and 10 at fast, where the band DAC had put most of a stage's current into the latch.
- Cause: the noise current at stage 1's output was 11.2-11.3 pA/rtHz at every corner, but the ISF grew with the
  latch share, 0.025, 0.039 and 0.066 rad/fC rms (peak 0.036, 0.065 and 0.137) at slow, typ and fast, with shares
  of about 0.21, 0.38 and 0.50. The stage total was fixed near 0.65 mA, so a high share left the pair about half
  of it and the edges little charge. .noise by device at fast, band 10, put 47% of that current in the band
  DAC's weak-inversion PMOS cells, 21-24% in the ring's band mirror diodes, 12% in the loads and 7% in the fixed
  pair tail, with the HBTs under 1% (decks in build/dco2_cause, from the model bench's bias points).
- Fix: the bands are a switched capacitor bank and the latch share stays at 0.10-0.14 in every band. Each ring
  node carries a binary 6-bit bank of cap_cmim units (1.65 x 1.65 um) with sg13_lv_nmos switches on the ground
  side, driven by kit inverters from the band bits so that band 0 carries the whole bank. The pair and latch
  tails are fixed copies of the 400 uA reference (850 and 100 uA), and the fine DAC steers a third of its
  current a stage between them. With the band path gone the noise current fell to 8.7 pA/rtHz at equal stage
  current; the stage current then went from about 0.65 to 0.99 mA for a larger charge swing at 3.2 GHz.
- Attempts, L(1 MHz) at typ, slow, fast, model bench's DCO part on draft decks (build/dco2_dev): latch and pair
  tails of 50 and 550 uA gave -83.4, -84.8 and -82.8; 100 and 650 uA gave -84.8, -86.4 and -83.9; 100 and 750 uA
  with a larger bank gave -84.4 at fast. The reference PMOS at 1u/4u with the ring mirrors at 5u/1u cost 12% of
  the ring's current at equal noise current and gave -83.5 at typ and -83.0 at fast, so it was dropped.
- Result with 100 and 850 uA (bench model, runs build/dco2_model_<corner>): -86.03, -87.58 and -85.03 dBc/Hz at
  bands 40, 55 and 23, jitter_ps 4.23, 3.61 and 4.69. The dco bench at -40 and 125 C covers 2.30-3.53 GHz at
  every corner (f_low 2.298 GHz at fast and 125 C, f_high 3.529 GHz at slow and 125 C) with a least overlap of
  67.3%, 7.38 mW at typ. The drift at band 32 from -40 to 125 C is -0.07% (it was -4.61%), because the bias
  current rises with temperature and the bank, not the latch, sets the period.
- Note: the band steps are 1.0-1.8% from band 0 to about band 50 and fall toward band 63 at the fast corner
  (0.10% from band 62 to 63 at -40 C), where the ring reaches its own speed limit near 5 GHz. Every step stays
  positive, and the carry from band 31 to 32 is about two thirds of its neighbours because the open switches'
  junctions do not scale exactly with the bits.
- Note: latch current added on top of the full pair current does not raise the noise. With 500 uA latch tails
  (share about 0.35) the fast corner gave -88.67 dBc/Hz (run build/dco2_fault/model_fast_x10), but the DCO would
  take about 9.2 mW at typ. The latch current also lowers the top band: 200 uA latch tails gave -86.04 dBc/Hz at
  fast, but band 63 at slow and 125 C reached only 3.22 GHz (draft build/dco2_dev/v11), so more latch current
  needs a smaller bank.

## dco bench: operating point at fast and 125 C with the larger pair current
- Failed: the plan deck at fast and 125 C (band 0, fine 255 first) stopped with "Transient op failed, timestep
  too small" on the first pair HBT once the pair carried about 0.8 mA.
- Cause: the start-up .ic holds p1 50 mV below vcc, where its load carries almost none of the pair's current.
- Fix: the .ic holds p1 100 mV and n1 400 mV below vcc (benches/dco_sweep.sp). The same code then ran, and the
  bench passed at every corner and both temperatures.

## Narrow mode in the loop
- Failed: with the settling run in narrow mode, loop.static_phase_error_ps read -15.183 ps at typ against
  +/-15 ps (run build/loopN_typ). The run's mean over cycles 10-19 was +0.943 ps, and seed 10 added -1.41 ps from
  the front end and -14.719 ps from the time amplifier after its own trim. Lock held in narrow mode at every
  corner. The other runs passed narrowly: typ again -14.951 ps (mean +1.175 ps), slow -14.339 and -13.718 ps,
  fast -14.348 ps, each set by seed 10 (amplifier -16.637 ps at slow, -11.735 ps at fast).
- Cause: the amplifier's offset after the replica trim. Seeds 7, 8 and 10 leave -5.7 to -16.6 ps at every
  corner, the spread the tdc bench recorded for the amplifier's third attempt (-16.64 to +6.27 ps).
- Open: the fix belongs to the amplifier and its trim. Note that the amplifier sits behind the sign mux and sees
  |t_in|, so its offset moves the reading's magnitude on both sides of zero instead of shifting the lock point
  as a front-end offset does. A negative offset makes every sample read at least twice its size at the rings,
  and a positive one swaps lead_t and lag_t for inputs closer to zero than the offset, a case no bench has run.
  The static figure adds the two offsets with their signs, the loop bench's definition of the row.
- Failed: the second slow run (build/loopN_slow_rerun) gave no transistor run. Its frequency deck found no
  operating point on the DCO then in the work tree (dco_ring.sp md5 6673cff7): singular matrix at the noise node
  of xdco.xring.xmfc0 and at xdco.xring.bp10, NaN from the bias on, and "Transient op failed" (trans/frequency.log).
- Cause: KLU has no absolute pivot tolerance. The default solver found the same operating point at once, and so
  did KLU with gmin raised from 1e-12 to 1e-11 S (hand runs of the deck, build/lead_op).
- Fix: the loop's transistor decks set gmin to 1e-11 S (loop.tran_lines). The slow bench then ran through on the
  final DCO with counts and sign right (build/lead_loop/slow), as did the CI run of commit d35ca49.

## time_amp: offset under mismatch, fourth attempt
- Failed: a detector with its well biased 0.4 V below vdd (draft build/T2_final/time_amp.sp, two MOSFETs of
  bias and an RC a side, not taken into spice/time_amp.sp). In the tdc_ta bench with the draft, seeds 1-10
  (runs build/T2_final/<corner>_s<k>) gave offsets of -11.10 to +9.76 ps at typ (5.63 ps rms), -13.88 to
  +11.10 ps at slow (7.00 ps rms) and -8.22 to +7.09 ps at fast (4.18 ps rms). 34 of the 210 segment gains lay
  outside 1.85-2.15, and a chop state ended at a code end in 11 of the 30 runs (at 63 in 8 slow runs). Without
  mismatch the segments read 1.933-2.067 at typ and 1.720-2.147 at fast, against 1.971-2.029 (build/tdc_ta/typ)
  and 1.909-2.018 (build/T2_base/fast_s0) for the present netlist. Power at typ was 0.446 mW (0.443 before).
- Cause: no single device sets the offset. A gate-offset run (+5 mV on each gate of side a in turn, main
  amplifier alone, typ, code 20, build/T2_go/base) times the kit's sigma(delvto) of 3.9 mV um / sqrt(WL) for
  NMOS and 2.2 for PMOS gives these terms, input-referred, for one side:

  | device                    | size        | ps/mV  | sigma Vt, mV | ps   |
  |---------------------------|-------------|-------:|-------------:|-----:|
  | detector Madp             | 4u/0.2u     | +0.764 | 2.46         | 1.88 |
  | own branch Mao            | 1.1u/1.4u   | -0.519 | 3.14         | 1.63 |
  | tail sink Mat             | 4u/2u       | -1.181 | 1.38         | 1.63 |
  | cross Max                 | 1.7u/1.4u   | +0.476 | 2.53         | 1.20 |
  | detector's inverter Ma3n  | 1.5u/0.13u  | -0.121 | 8.83         | 1.07 |
  | dummy Mad                 | 2u/1.4u     | +0.361 | 2.33         | 0.84 |

  With the smaller terms this is 5.14 ps rms for both sides. A 2 nm step of L on each device (the kit's dl,
  which does not scale with area) adds 2.56 ps, led by the short PMOS (detector 1.27, own-gate driver Ma2p
  0.85, cross driver Maxp 0.71 ps a side), and W with factuo 1.35 ps (build/T2_pert/base): 5.9 ps in all,
  against 5.76 ps rms over seeds 1-10 of the main alone (build/T2_mm/base). The node falls at 3.3 mV/ps at
  first and at 0.3-0.6 mV/ps from about 0.75 V, where the own branch (gate at vdd) leaves saturation. The
  detector starts to conduct at about the same level and charges its drain for some 200 ps, so its threshold
  and the own branch's act on a slow slope, and every current term on about 0.6 ns of latency. A larger
  device on the node, the own gate or the tail slows the ramp, which raises the other terms.
- Tried, main amplifier alone at typ over seeds 1-10 with the same draws (rms of the offset): present netlist
  5.44 ps, well bias 5.01 ps, well bias with a 1.25x tail (5u/2u sinks, 2.1u cross, 3u dummy, trim resistor
  of l = 32u) 3.93 ps. The larger tail bent the bench's segments to 1.745-2.214 (seed 8, with l = 26u,
  build/T2_p7) and the
  earlier trip of the biased well took range at fast, as above. Sinks of 2-4x area at the same W/L carry more
  current (longer L) and kept G under 2 at slow (1.86 at code 63 for 7u/4u). Larger own branches, a larger
  detector, a pull-down on the node from the detector's drain and a detector coupled through a capacitor with
  a reset switch were no better.
- Fix: not made. An offset near 2 ps needs the detector to fire while the own branch is still saturated
  without taking the +/-100 ps range, or a shorter latency, and longer channels on the short PMOS drivers for
  the dl terms.

## README: ERR_CODE 2 read as the code for a DCO out of range
- Failed: README section 3 gave ERR_CODE 2 to the band search, so a DCO that cannot reach N x 100 MHz looked like
  a band search fault, yet the band search never reports that case. A scratch case on a copy of the logic bench
  (not committed, runs /tmp/issue21_run_*) started the typ plant with its table taken from the dco bench at typ
  and 27 C (1.791-4.208 GHz, run /tmp/issue21_dco) and every frequency scaled, with CTRL 0x0079 or its N = 24
  form. Every period 1.4 times longer (top 3.006 GHz), N = 32: the band search ended done at band 63 after 0.84 us
  with fine 128, and ERROR came at 7.92 us from the gain normalisation (STATUS 0x0389, BAND 0x3f3f, FINE 0x8080).
  Top at 3.168 GHz: ERROR 3 the same way (STATUS 0x0389, BAND 0x3f3f). Top at 3.190 GHz: the gain normalisation
  passed, four lock timers expired and the sequence ended in ERROR 4 at 75.4 us (STATUS 0x2489). At N = 24 with
  band 0 at 2.508, 2.424 and 2.409 GHz the search ended at band 0, and the sequence ended in ERROR 3 (0x0389), in
  ERROR 3 after one lock timer (0x2389) and in ERROR 2 after one lock timer (0x2289).
- Cause: NEAR_LOW at band 63 goes straight to FINE, and FINE steps the band only below band 63 for a high result
  and above band 0 for a low one, so a search in which every band is slow ends done at band 63 and one in which
  every band is fast ends done at band 0.
- Fix: README section 3 narrows ERR_CODE 2 and states where a DCO out of range ends. The logic is unchanged.
- Note: at N = 24 the 1.4 times slow plant, whose 2.4 GHz lies in bands 42 to 45, ended in ERROR 2 at band 10. At
  band 14, where the search opens, that plant drifts about 5.1 ns a cycle (from the scaled table), past the 3.7 ns
  a cycle that the search reads right. That plant lies far outside the corners, and the logic was not changed for
  it.

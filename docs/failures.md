# Design failures

One note a failure found while building mill-vernier: the block, what failed, the cause, the fix.
Newest last.


## adpll_cosim: d_cosim with ports wider than 32 bits hangs or drops bits
- What failed: adpll_cosim with one 64-bit input port and one 39-bit output port never finished a
  3 ns transient in ngspice 45 (killed after 60 s); a plain 64-to-39-bit pass-through module ran
  but showed one wrong output bit high and the rest low.
- Cause: this ngspice's Icarus shim (ivlng) keeps each port's value in one 32-bit word
  (aval/bval), so bits 32 and up of a port are shifted out of range; on output the bit-scan loop
  never clears them and spins.
- Fix: adpll_cosim splits each vector into ports of at most 32 bits, declared high word first
  (din_hi = din[63:32], din_lo = din[31:0], dout_hi = dout[38:32], dout_lo = dout[31:0]); d_cosim
  fills ports in declared order, each MSB first, so the listed node order is still din[63] ... din[0]
  and dout[38] ... dout[0]. tests/test_rtl.py::test_cosim_bit_map runs it through ngspice and reads
  the map back. Any other d_cosim top (such as a loop bench's wrapper) needs the same split.

## cml_div4: latches did not hold (first cut)
- Failed: with tail-less latches (clock pair sources on gnd, gates AC-coupled to a diode bias) the
  first stage divided only from 0.5 V amplitude; with tails and 3u/2u pairs on 600-750 Ohm loads
  neither stage divided at all at typ from 0.2 V a side: the differential state decayed to zero.
- Cause: hold-loop gain gm R = (I R) / Vov was ~0.95 (Vov ~0.3 V in 2-3 um devices at 0.2 mA a side,
  I R = 0.29 V); at the slow corner (125 C) gm/I is lower still and stage 2 stalled with 8u pairs.
- Fix: tails on every latch, 0.4 V swing (I R), wide cross pairs (stage 1 21u at 0.6 mA, stage 2 16u
  at 0.3 mA) and 8u clock pairs. The clock pairs' bias had to come down from vb + 0.25 V to vb + 0.15 V:
  at the slow corner the higher bias left the clock pairs no Vds above the tails. Stage 1's cross
  pair has a narrow window at slow from 0.1 V amplitude: 18u fails 1.85 GHz, 24u fails 4.1 GHz, 21u
  divides both (scratch runs, not a bench figure).

## outbuf: 41% duty at 3.2 GHz (first cut)
- Failed: duty of out into 100 fF was 40.6% (target 50 +/- 5%); with 1u/2u inverters the chain did not
  reach the rails at all (out 0..0.8 V).
- Cause: the pre-driver's falling edge (out's rising edge) was slow into the driver's 42u of gate; a
  larger driver PMOS made it worse (39.5%). Nodes up to the pre-driver were at 49-52%.
- Fix: inverters 2u/4u, pre-driver NMOS 8u against a 10u PMOS, driver 14u/28u: 51.6% at typ.

## adpll_logic: the loop logic misses 100 MHz at the slow Liberty
- What failed: synthesised at the typical Liberty (make -C rtl synth) and timed by OpenSTA with
  ideal clocks, the path from the e register through the filter and dither to the fine code and
  integrator registers takes 6.6 ns at typ_1p20V_25C and 10.2 ns at slow_1p08V_125C (10 ns
  clock, -0.4 ns slack). The path from the TDC's inputs to the e register takes 5.6 ns (typ) and
  8.6 ns (slow); the plan's d = 3 gives it only the time between the end of a conversion (up to
  6.5 ns after ref at the slow corner) and the next ref edge, about 3.5 ns.
- Cause: first cut wrote the filter as multiply, barrel shift, add, clamp and add in series
  (15 ns at typ) and the TDC arithmetic after the popcount and the sample pick (9.5 ns at typ).
- Fix so far: gains registered as shifted coefficients; the filter's multiply-accumulate written
  as one carry-save tree with a prefix adder; the dither's fraction taken from the previous cycle;
  both TDC samples decoded side by side and picked at the end; Kogge-Stone carries, delay-driven
  mapping with sizing. Open: the flow's buffering of the e register (fanout about 100) and sizing
  must find the last 0.4 ns; the TDC-input path cannot fit 3.5 ns, so adpll_logic has READ_REG = 1
  (a read register at k+1, d = 4), which needs the loop gains for d = 4.
- Figures after the last edit of rtl/ (same commands): filter path 6.8 ns typ, 10.6 ns slow
  (slack -0.8 ns), 5.2 ns fast_1p32V_m40C; TDC-input path 5.2 ns typ, 8.1 ns slow. abc's mapping
  moves these by a few tenths of a ns between equivalent RTL texts.

## arbiter_a: slow resolution in the first cut
- What failed: a 30 ps input skew took ~300 ps from the later edge to q (typ), with a metastability time constant of ~60 ps.
- Cause: the hold transistors hung on the metastability filter's node, and that node charges only through the losing grant node, which is pulled up by two 0.6 um PMOS in series; the shared pull-up node also hung on the grant node during the decision.
- Fix: hold terms gated by the buffered outputs q, qb; pull-up devices gated by a and n2 placed next to the grant node (off during the decision); 1.0 um pull-ups; 2.0 um decision stack. Now 208 ps and tau 52 ps (typ, benches/frontend.py arbiters). arbiter_b got the same changes (187 ps, tau 58 ps).

## prelogic: lag glitch with a short lead/lag delay line
- What failed: with 0.35 um channels in the lead/lag delay lines (~0.5 ns), a 20 ps ref-first input reached the multiplexer before the sign had switched; lag rose on the ref path and fell again.
- Cause: the sign arbiter, loaded by the multiplexer's gates, needs ~0.7 ns from the sampled edges to settle for small skews.
- Fix: 0.5 um channels (line ~0.8 ns), multiplexer gates halved to lighten sign.

## prelogic: lead/lag skew error from input loading
- What failed: the lead-lag skew came out 2.2 ps short for ref first and 0.2 ps short for div first (typ).
- Cause: the PFD gate (an and4, different pins for s_ref and s_div) and the sign arbiter hung on the sampling flops' outputs, whose later edge meets a gate or latch that has already switched.
- Fix: buffers between the flops and the arbiter/PFD gate, and the PFD term as two and2 with swapped pins. Now -1.43 ps (ref first) and -1.06 ps (div first), a mean offset of -0.19 ps.

## ring_counter: runt count clock
- What failed: a catch-up 175 ps after s1's edge left sample a one count short.
- Cause: the and3_1 clock gate drove six flop clocks (~20 fF) and rose in ~150 ps; edge cut it to a 0.9 V runt that clocked nothing.
- Fix: x2 clock gates (and3_2, and2_2).

## ring_counter: N_C capture earlier than the counts
- What failed: a lap count that changed 0.28 ns before lag's entry was captured as the old count (N_C one short, typ).
- Cause: the N_C latches closed one NOR delay after f1, but a count changes ~0.25 ns after its own tap (clock gate and flop).
- Fix: the latches close on f1 delayed by a kit delay cell of about a count's latency; all six lap cases now read right at typ.

## dco_ring: too little tuning range (first cut)
- Failed: 600 Ohm loads, 15 fF across each stage, 0.5 mA a stage with a 150 uA fixed latch tail ran
  only 2.7-4.4 GHz at typ (1.6:1 against the 2.2:1 that 1.85-4.1 GHz needs).
- Cause: the rppd heads made the loads ~640 Ohm, so the swing was 0.41-0.48 V (pairs near
  saturation), and the latch share a spanned only 0.3-0.6.
- Fix: 450 Ohm loads, ~0.63 mA a stage, a from 0.05 to 0.61 through current-steering DACs that keep
  the stage total constant.

## dco_ring: ring stops at fast/-40 C when the latch share is high
- Failed: at fast/-40 C the ring stopped (the latch held against the pair) at a latch share of
  0.67 and ran ~3.1 GHz just before, so the bottom could not reach 2.4 GHz; typ still ran at 0.7.
- Cause: the latch's gain grows at cold and in the fast HBT corner; the oscillation dies abruptly
  past a ~0.65 share, and the corner spread at a fixed code is ~1.5:1 (fast/-40 against slow/125).
- Fix: the share is capped at 0.61 (fixed pair tail 250 uA) and the ring slowed by 50 fF across each
  stage (cap_cmim 5.8 x 5.8 um): fast/-40 C now runs 1.97-5.22 GHz, slow/125 C 1.16-3.71 GHz.

## dco_ring: no fine gain in the top band
- Failed: with no fixed latch current, band 63 tuned 4.388 to 4.390 GHz over the whole fine code.
- Cause: with only the fine current (< 17 uA a stage) in the latch, the latch has no effect.
- Fix: a fixed 30 uA latch tail a stage; band 63 now spans 4.39-4.45 GHz at typ.

## dco bench: frequency drifted 4% during the run
- Failed: at typ, band 0, the period went from 707 ps to 679 ps over the first 15 ns, so a reading
  from 3 ns on was ~2% off.
- Cause: the ring's tail gate line (~2.5 pF of gates) was held by a 50 uA diode (tau ~5 ns), and the
  emitters' ripple, coupled through the tails' Cgd, moves its mean once the ring oscillates.
- Fix: the ring's bias diode takes 400 uA (8 units) from the band DAC: the period settles within
  0.02% by 2 ns, and the bench measures from 2.5 ns.

## dco bench: transient operating point failed at fast/125 C
- Failed: band 63, fine 255 at fast/125 C: "Transient op failed, timestep too small" (source stepping
  failed) with the start-up .ic holding ring node p1 at vcc.
- Cause: p1 at vcc forces zero current in its load; with every latch current at its minimum this
  state has no nearby solution the stepping finds.
- Fix: the .ic holds p1 50 mV below vcc (n1 300 mV below); the same code then ran at 5.15 GHz.

## dco: band step and fine gain far from uniform (target missed)
- Failed: at typ the band step runs from 0.83% (top bands) to 6.6% (band 0 to 1), and K_fine/f from
  51 to 675 ppm per LSB, against ~1.3% and 80-300 ppm in the plan.
- Cause: frequency falls ever faster as the latch share nears its lock-up point, and the DACs are
  linear in current. Overlap holds (67% at typ) because the fine span is a fixed 3.1 band LSBs of
  current, whatever the local slope.
- Fix: not done in this cut. A band DAC whose unit shrinks toward the low codes, or fewer steep
  bands (a lower maximum share with more capacitance) would even the steps; the loop's gain
  normalisation must cover K_fine of 0.23-1.09 MHz/LSB over all bands meanwhile. Within bands 10-34,
  which cover 2.4-3.2 GHz at typ, the step is 1.0-2.5% and K_fine/f 136-304 ppm (0.44-0.70 MHz/LSB).

## time_amp: trim current injected at the ramp node
- What failed: a PMOS current-source trim into each side's precharged node (bench tdc_ta, first
  sketch) trims only large inputs: the source has no drain-source headroom while the node sits at
  vdd, so its current is near zero in the first part of the ramp, where the lead side spends small
  input spacings. Moved to an NMOS current DAC hung on the node through a switch opened by the
  own input: the switch node floated at code 0 and carried charge from one conversion to the next
  (+9 ps output offset at 0 ps input right after a +100 ps conversion, -10 ps after -100 ps);
  resetting it to gnd dumped its ~10 fF into the node at every edge and the gain fell to 1.13.
- Cause: a trim on a timing node changes that node's charge, not only its current.
- Fix: the trim is static: a current DAC pulls the dummy branch's gate (vtr) below vdd through
  rhigh, which sets the dummy's share of the tail and so the gain; no timing node sees it.

## time_amp: dummy-leg trim on the tail node
- What failed: 63 unit dummy legs (0.15/6 um, gate vdd) on each tail node gave gain 1.38 where the
  width ratio predicts 2.8, a latency that grew from 0.37 to 0.74 ns over five conversions and
  +/-2.8 ps of offset that depended on the previous conversion.
- Cause: ~0.5 pF of on-channel gate capacitance on the tail node: the tail settled over
  nanoseconds, so the cross branch fed that capacitance instead of taking current from the own
  branch.
- Fix: no legs on the tail (static vtr trim, above); tail mirror 2u/0.5u x 2 (small drain).

## time_amp: cross branch switching into the tail in gain-1 mode
- What failed: with en low, gain 1.17 instead of 1.
- Cause: the enable switch sat between vdd and the cross device; with it off, the cross device's
  drain floated high and dumped its charge into the tail when the other input arrived.
- Fix: the enable switch sits between the cross device and the tail (gain 1.000 to 1.005, typ).

## time_amp: detector level above the tail node
- What failed: with the branches in weak inversion (wide own, cross and dummy at 0.3 um), the tail
  sat at 0.56-0.71 V, above the PMOS detector's level (vdd - |Vtp|, ~0.6 V): the nodes settled
  at the tail's level and the outputs rose only when the inputs fell.
- Fix: branches in strong inversion (W/L ~1, L 0.5 um), tail near 0.3 V.

## time_amp: gain bent up at small inputs (tail settling)
- What failed: trimmed to G = 2 at the replica's ~100 ps, the gain read 2.43 at +/-10 ps, 2.33 at
  +/-30, 2.17 at +/-60 (typ).
- Cause: a tail node settles within tens of ps after a cross branch opens; the lead side keeps its
  fast current for that time after the lag arrives, which adds (G - 1) x that time to every output
  spacing, an offset that looks like gain at small inputs.
- Fix: a separate, 2.3x stronger cross driver x_a on the same first stage, so each cross branch
  opens about a settling time before the own branch of the same input; 1.97-2.06 over
  +/-10..100 ps at code 40 (typ, before trim).

## time_amp: a shared tail with a swapped dummy (tried, dropped)
- What failed: both own branches on one tail (G = 2 by construction) read 1.30-1.52.
- Cause: the lead's own branch carries the whole tail current and leaves saturation well above the
  detector level, so the share no longer sets the current near the decision.

## ta_replica: 2 tau built after the amplifier read 1.75 tau
- What failed: tau (cell D1, driven by cell D0) measured 122 ps, the two cells after the copy 214 ps.
- Cause: the copy's output edge is much sharper than a cell's; a buffer's delay depends on its
  input edge.
- Fix: one shaping cell on each copy output before the 2 tau cells (and before the lag path), and
  every cell output loaded by one cell input and two mux pins.

## ta_replica: verdict latched before the race ended
- What failed: with ta_up latched on ref + 1 ns (the plan's figure), the latch clocked 1.03 ns after
  ref and the arbiter decided at 1.36 ns: ta_up stayed 0 whatever the gain.
- Cause: the race passes two cells, a multiplexer, the copy (~0.45 ns), three cells, a multiplexer
  and the arbiter: ~1.4 ns at typ.
- Fix: eight delay gates (~2.7 ns at typ, ~4 ns at slow; ref stays high 5 ns).

## tdc_hold: capture pulse too narrow
- What failed: the hold bank kept its old word after a conversion (typ, benches/frontend.py tdc_hold).
- Cause: the capture pulse came from a dlygate4sd1 (~0.15 ns) through an and2_1 into two buf_8: it peaked at 0.9 V at the and2 and 0.55 V at the latch gates.
- Fix: a dlygate4sd2 pulse through an and2_2 (~0.25 ns), and tdc_en (done) taken a further delay cell after the pulse, so the reset it releases cannot clear the counters while the latches are open.

## ring_slow, ring_fast: stages at twice the minimum length were 2.5x too slow
- What failed: a NAND3-structure stage (start, en, feedback) with header and footer starve devices
  in every stage, all at L = 0.26 um, ran at 240-300 ps a stage-edge at typ against ~50 ps.
- Cause: a four-high NMOS stack at twice the minimum length, and the tap loads (an arbiter_a and an
  arbiter_b input, ~10 fF) on the stage nodes.
- Fix: NAND2-structure stages at Lmin (the static input, start or en, at the bottom and 8 um wide),
  one shared header and footer per ring (one edge in flight, so the rails carry a steady current)
  at 2 x Lmin, and a buffer on each tap: t_s = 55 ps, t_f = 45 ps at typ.

## ring_fast: lag saw 2.3x the load of lead at the start inputs
- What failed: with every width scaled per ring, ring_fast's start input was 2.3x ring_slow's, so
  time_amp's lag output was loaded more than its lead output.
- Cause: the start device scaled with the ring's widths.
- Fix: the static-input NMOS is 8 um in both rings (start loads equal).

## tdc level: the operating point fails
- What failed: decks with the rings, the 14 tap arbiters and ring_counter stopped at "Transient op
  failed, timestep too small".
- Cause: at rest both rings give every arbiter equal inputs, so half of the latches hold two equal
  inputs (a metastable solution), and ring_counter's dynamic nodes have no DC path.
- Fix: .nodeset on the rings' rest state and the arbiters' grant nodes (tdc_core.nodesets) and
  .option rshunt=1e9 in every deck holding the level.

## tdc level: edgedet stands high after the TDC's reset (open)
- What failed: the hold run on the level (benches/tdc_core.py hold_ok, typ): edgedet was high at
  rest after the reset, and tdc_en fired 0.5 ns after ref, before the rings had run.
- Cause: an inverting ring rests with taps 2, 4, 6 high and 1, 3, 5, 7 low; the A-type arbiters on
  the high taps and the B-type arbiters on the low taps hold their last grant, which the collapse of
  both rings into rest (or the start-up) decides in either order, so stale "fast first" grants feed
  the OR.
- Fix (not yet made): a clear on the tap arbiters driven by rst_tdc, or edgedet built only from
  arbiters that decided after lag entered; reported to the lead and the front-end helper.

## outbuf: no output at the slow corner (second cut)
- Failed: the 51.6%-at-typ outbuf (two self-biased 2u/4u inverters with a cross-coupled pair, then
  8u/10u and 14u/28u) gave no edges at all at 3.2 GHz at the slow corner (out 0..0.005 V): za swung
  0.2-0.8 V, the pre-driver 0.3-1.1 V.
- Cause: at ss, 125 C, 1.14 V the 2u/4u stages could not drive fan-outs of ~3 (the next stage plus
  the cross-coupled pair) within a half period of 156 ps.
- Fix: one self-biased chain on the in-phase side only (the other side carries a matched 15 fF
  load), first two inverters 3u/6u, pre-driver NMOS 9u: duty 52.4 / 49.3 / 49.8% at slow / typ / fast,
  1.51 / 1.94 / 2.25 mW. The window is narrow at slow: 8u gave 45.3%, 10u left out short of the rail.

## refbuf: 73 ps edge (first cut)
- Failed: ref's 10-90% edge into 30 fF (plus its 15 fF wire estimate) was 73 ps at typ against 60.
- Cause: a 3u/6u driver for ~60 fF with its own drain capacitance.
- Fix: stage 2 2u/4u, driver 6u/12u: 49.6 ps at typ, 36.6 ps at fast; 69.4 ps at slow (the 60 ps
  budget is a typical-corner figure).

## loop benches: d_cosim hung on a 67-bit input port
- What failed: the first behavioural loop deck (logic, behavioural TDC and divider in one Icarus
  model with din[66:0], dout[39:0]) never advanced past time 0: 0.1 ns of transient ran > 2 min.
- Cause: ngspice 45's Icarus shim carries one 32-bit word a port; a wider port hangs the run (the
  RTL helper found the same on adpll_cosim, note above).
- Fix: benches/behav/loop_behav_top.sv takes din as ports of at most 32 bits, high word first
  (din_x[64], din_hi[63:32], din_lo[31:0]); the deck lists the nodes MSB first. 400 ns then ran in 48 s.

## loop benches: a divider pulse lost on its way out of Icarus
- What failed: with the behavioural divider counting DCO edges inside the Icarus model, the analog
  div node missed one whole pulse at cycle 34 of 40 (no divider edge within half a period of the
  reference edge), though the Icarus side saw and converted that edge (printed conversion).
- Cause: an output event of d_cosim was dropped when it came with input events at the same time
  point (not isolated further); a clock that leaves the co-simulation is exposed to it, codes that
  change once a reference cycle are not.
- Fix: the behavioural divider became an analog B-source on the behavioural DCO's phase
  (benches/behav/dco_behav.sp, div_behav); no clock leaves the co-simulation in any loop deck.

## loop benches: fine code unknown for the whole run (Icarus X)
- What failed: the fine bits sat at the dac_bridge's unknown level (vdd/2) for the whole run; the
  behavioural DCO read them as 0 and the divider slipped.
- Cause: dsm2 loads its fraction register from the filter output at reset; at the first reset edge
  that output is still unknown in Icarus (the integrator is loaded on the same edge), and the
  accumulators then carry X for ever. Hardware has no X; the simulation does.
- Fix: the loop decks give the logic two reset edges (preamble reference pulses at 0.5 and 3 ns)
  before rst_n rises at 5 ns. The RTL could reset the fraction register to 0 instead (reported).

## loop benches: repeated time points in wrdata
- What failed: millv.wave.read_wrdata rejected the loop run's waveform ("time does not rise").
- Cause: with XSPICE event nodes, ngspice writes a time point again when events at that instant
  call for another analog solution (3 repeats in a 14 ns run).
- Fix: benches/loop.py read_run drops a row whose time is an exact repeat of the previous row's
  (the last one stands) and leaves every other check to read_wrdata; tests/test_loop.py covers it.

## ring_counter: Gray counters too slow at the slow corner at 1.56 GHz, dynamic count bit
- What failed: at the slow corner with the slow ring's lap at 640 ps (1.56 GHz, more than its real ~0.9 ns lap there), the Gray counters miscounted from lap 3 on and N_C missed counts (7 wrong samples of 24); in the same run the calibration counter's bit cs0 read 0.75 V, 600 ps after cal ended.
- Cause: clock gate, kit flop, and4 and xor do not fit in 640 ps at the slow corner; the first toggle cell's output q was a dynamic node.
- Fix: the calibration toggle cells got a weak keeper on q. The Gray counters are kept and rerun at the slow corner with a 700 ps slow lap (1.3x the slow ring's rate there); see the report for the figure.

## refbuf: 69 ps edge at the slow corner, and ref inverted
- Failed: the three-inverter first cut gave a 69.4 ps 10-90% edge at slow (target < 60 ps), and ref was
  the inverse of ref_in, so the loop would have locked to ref_in's falling edge.
- Cause: one inversion too many for the polarity, and a driver (6u/12u) too weak for ~45 fF at ss/1.14 V/125 C.
- Fix: four stages tapering by about 3 (2u, 2u, 4u, 8u NMOS; PMOS twice): ref follows ref_in; edge 55.2 ps
  slow, 39.3 ps typ, 28.5 ps fast (div.run_refbuf at each corner, standalone).

## prelogic: max timer over its limit at the slow corner (open)
- What failed: the max timer (three kit dlygate4sd3 cells from lead to the sampling flop) measured 1.40 ns at typ and 2.00 ns at the slow corner, against ~1.3 ns and under 1.8 ns (benches/frontend.py prelogic).
- Cause: the kit delay cells spread by about 1.43x from typ to slow; a timer of plain gate delays cannot stay inside 1.28-1.8 ns at every corner (fast is shorter still, not run).
- Fix: not yet made. A timer whose delay follows the bias block's current (a current charging a cap_cmim to a threshold) or one counted in slow-ring laps is needed; until then the figure stands as missed.

## dco: top bands lose their fine gain at fast/-40 C (band_overlap fails there; open)
- Failed: the full dco bench at fast/-40 C gives overlap_pct = -100: band 63 spans 5.2188 to
  5.2186 GHz over the fine code (no fine gain) and bands 58-62 only 2.2% to 0.3% of f; every other
  adjacent pair overlaps by >= 70%. The 2.4-3.2 GHz bands there (0-15) are not affected.
- Cause: at cold in the fast corner the ring runs at its ceiling (~5.2 GHz) with the latch near its
  fixed 30 uA: the latch is back in its flat, gainless end (as in the note on the top band above).
- Fix: not run yet. A larger fixed latch tail (e.g. 60 uA a stage) moves band 63 out of the flat end;
  it costs some top frequency (slow/125 C top is 3.71 GHz against 3.4 GHz targeted, 3.2 GHz locked).
- Rerun (slow corner, 700 ps slow lap, 510 ps fast lap, keeper in place): the same 7 of 24 samples wrong, in the same pattern as at 640 ps (sample a reads 2 and sample b 1 in lap 5). Cause not yet established: the unchanged pattern between 640 and 700 ps points to a fault that is not a plain setup margin (a hold race between the x2 clock gate and the flops' next-state logic is the next suspect). Open.

## prelogic: lead/lag mismatch far over budget (open)
- What failed: over 10 fixed mismatch seeds at typ, the input-referred offset of the lead/lag paths (half the difference of the ref-first and div-first skew errors at 20 ps) has a sigma of 5.1 ps and a worst sample of 8.7 ps, against a front-end mismatch budget of 5 ps worst.
- Cause: the two ~0.8 ns delay lines (0.5 um channels, 1-2 um^2 gates) and the kit sampling flops are not matched at this length; the lines are that long because the sign arbiter needs ~0.7 ns to settle.
- Fix: not yet made. Next: a faster sign decision so the lines can shrink, and larger-area devices in whatever line remains; or move the sampling and delay into one shared path.
- Same rerun: the calibration counters (toggle cells with the new keeper) read cs = 0 and cf = 0 against 41 and 56 at the slow corner; at typ, before the keeper, they read 41 and 51, both right. Not yet rerun at typ with the keeper; cause open (keeper against the slave at 125 C, or the clear). Open.

## loop: the whole transistor deck's operating point failed with the DCO's .ic
- What failed: the first whole-deck run (spice/adpll.sp with the logic) stopped at the transient's
  operating point: "timestep too small; trouble with xadpll.xdco.xring.xqa1" (6 min of solver time).
- Cause: the .ic on the ring's p1/n1 (vcc - 0.05 V, vcc - 0.3 V) that the dco bench uses converges in
  the DCO's own deck but not with the dividers' and buffer's AC-coupled loads, the logic's bridges
  (fine bits unknown at t = 0) and the TDC around it.
- Fix: no .ic; the loop decks start the ring with a 300 uA, 100 ps current pulse into p1 at 0.2 ns
  (benches/loop.py dco_start_kick). The operating point then converges (~4 min at typ) and the ring
  runs at 3.1996 GHz at fine 130 by 12 ns.

## loop: reference polarity changed under the bench
- What failed: the open-loop align run (49 ns of the whole deck, 2386 s) found no reference edge at
  cycle 0; ref rose 5 ns later than planned.
- Cause: the bench drove ref_in inverted for a three-stage (inverting) refbuf; refbuf.sp was redrawn
  with four stages (ref follows ref_in) while the run was queued.
- Fix: ref_in is driven true (loop.REF_INVERT = False, from refbuf.sp's stated polarity); that run's
  data was reused with --ref-inverted and the shift that puts its rising ref edge on the divider's.

## dco: top bands without fine gain at fast/-40 C (fixed)
- Failed: first cut, full dco bench at fast/-40 C: band 63 tuned 5.2188 to 5.2186 GHz over the
  whole fine code (overlap_pct = -100), bands 58-62 only 0.3-2.2% of f.
- Cause: the fixed latch tail (30 uA a stage) left the top bands' latch in its flat, gainless end
  where the ring runs at its ceiling.
- Fix: the fixed latch tail is now a standing 12-unit cell of the band DAC into the latch diode
  (58 uA a stage, tracks the band unit), the band unit 1.61 uA (31-unit reference) so that band 0
  keeps its latch share, and the pair's fixed tail 250 uA. Full bench at fast/-40 C: 2.10-5.56 GHz,
  least overlap 74.3%; at typ 1.65-4.50 GHz, 71.1%.

## dco: a code step took 5-10 ns to settle (fixed in part)
- Failed: stepping the code inside one transient (bench speed-up), a one-LSB band step at band
  62 left f 1.3% off at 0.4 ns and still 0.3% off at 3.6 ns (tau 2-3 ns); a fine step at band 0
  needed ~4 ns to come within 300 ppm. The loop steps the fine code every 10 ns.
- Cause: the ring's band mirror line (10u/1u gates, ~1.3 pF) hung on a diode carrying only
  0-20 uA at the band ends, and the fine DAC's diodes carried nothing at codes 0 and 255 (their
  nodes then decay in subthreshold). The HBTs' self-heating (npn13G2 Nx=1: rth*cth ~5 ns) adds a
  small slow tail.
- Fix: standing currents in every DAC output (12 band units, 32 fine units), band mirrors at
  5u/0.5u: a band step at band 62 now has tau ~0.8 ns, a fine step ~0.5 ns (settle run at typ).
  Shorter mirrors raise the latch current at band 0 through Vds mismatch (band 0 fell from 1.42 to
  1.22 GHz at fine 255); the pair's fixed tail went from 200 to 250 uA to keep the share there.
  The bench waits T_SETTLE = 1.5 ns after each step; dco.py --settle gives the error left.

## dco bench: 15-28 minutes a corner (fixed)
- Failed: one transient per code, each with its own operating point and 2.5 ns start: 14.7 min at
  typ and 27.7 min at fast/-40 C, against signoff's 30 and six runs of it.
- Cause: ~4-7 ms per time point (device load: 22 HICUM HBTs and ~180 PSP MOS), and the start-up
  and operating point paid 137 times.
- Fix: code bits as PWL sources, many codes per transient (snake order, so each step is one band
  or one fine swing), decks of bands within 1.3:1 of frequency with their own step, 40-44 steps a
  cycle, 1.5 ns settle and 5 counted cycles a code.
- Correction to the cause above: npn13G2 is the kit's VBIC model (level 9), not HICUM; ~22 VBIC HBTs.

## tdc: tap arbiters read half a slow lap at most (architecture)
- What failed: core deck (rings, 14 tap arbiters, counters; ideal lead/lag), typ, first-cut leaves:
  with lag entering while the slow ring was in the second half of its lap (t_in mod T_s above about
  7 t_s, e.g. 385-770 ps at typ) the decode of the contract could not hold: the catch-up flags came
  from arbiters that had let go of the slow ring's pass.
- Cause: a tap arbiter releases half a lap after its decision (when the slow tap returns), so it can
  only compare the fast edge with a slow edge less than half a lap ahead; a larger gap reads as the
  fast edge being first. The stale grants at rest (the first cut's blocker) have the same root.
- Fix (made): a clear on every tap arbiter (new leaf arbiter_c, and arbiter_b) held from lag's fall
  to just after lag_t rises; the taps freeze in place at edgedet (tri-state tap drivers, run); a
  half-lap bit ph from an arbiter_a racing the slow ring's stage-edge 8 against the fast ring's
  stage-edge 1; with ph = 1 the slow taps are inverted (fast stage-edge e against slow e + 7) and
  the decode adds T_f / 2. Open: see the next note.

## tdc: the half-lap bit settles after the fast ring's first tap edges (open)
- What failed: core deck, typ: inputs of 5, 150, 400 ps (ph = 0) decode to within one step; 500,
  700, 800, 1000, 1280 ps (ph = 1) read catch-ups at the fast ring's first stage-edges (800 and
  1000 ps decode to the same word; 700 ps decodes one step above 800 ps).
- Cause: ph is decided at node level about 0.25 ns after the fast ring's stage-edge 1 (detector
  gates on the rings' slow node edges, ~0.15 ns, then the race) and reaches the slow taps through
  the mux and two buffers (~0.12 ns); the fast ring's first tap edge reaches the arbiters ~0.18 ns
  after lag_t, so the first comparisons use the wrong polarity.
- Fix (not made): make the tap path longer than the ph path, e.g. the mux as the last stage (two
  tri-state drivers per tap selected by ph, ~40 ps) plus faster detectors, or hold the clear until
  ph has settled and accept a blind first stage-edge; rerun the sweep across 7 t_s and T_s.

## tdc core: operating point failed with rshunt = 1e9
- What failed: the core deck with the new leaves: "gmin stepping failed", "source stepping failed".
- Cause: ring_counter's dynamic nodes and the floating tap drivers; 1 GOhm was too weak a guide.
- Fix: .option rshunt=1e8 (12 nA a node at vdd, nothing against the uA edges) and nodesets for the
  tap cells, the half-lap detectors and both states of the tap arbiters (tdc_core.nodesets).

## ring_slow, ring_fast: tri-state tap drivers gave 180 ps edges
- What failed: 0.8/1.6 um tri-state drivers (series with the run devices) into the taps' ~13 fF:
  10-90% edges ~180 ps, and stage-edges paired up 80/38 ps apart (typ, core deck).
- Cause: the series stack halves the drive of the first cut's 1/2 um buffer.
- Fix: two tapering inverters after the mux and a 2/4 um tri-state stack (the old buffer's strength).
  The rings now carry more fixed load: R = 16.9 ps (t_s 65.7, t_f 48.8) at typ against ~10 (open: the
  slow ring's widths need retuning).

## ring_slow, ring_fast: half-lap detectors raced from unequal loads
- What failed: hs and hf taken from r1 (the counters' raw tap) raced 30 ps apart, the wrong way
  (ph = 0 above the boundary, typ).
- Cause: ring_counter loads the slow ring's r1 and the fast ring's r1 with different cells.
- Fix: a dedicated inverter h1 = NOT n1 in both rings for the detectors; hs and hf now 151/153 ps
  after their node edges, boundary at p_0 = 7.15 stage-edges (safe side).

## ph latch: the kit latch missed a 98 ps margin
- What failed: a sg13g2_dllrq_1 sampling NOT n7 at lag_t kept ph = 0 with n7 falling 98 ps before lag_t.
- Cause: D to the internal node took ~100 ps (weak transmission gate) against ~25 ps for the gate path.
- Fix: replaced by the arbiter race (above).

## time_amp: attempt 2
- What failed (attempt 1, the bench's figures re-read as segment gains and a fitted offset): at typ
  without mismatch the +/-100 ps end segments read 1.84 and 1.86 (1.59 and 1.60 at fast); with kit
  mismatch the main amplifier carried ~12 ps rms of input-referred offset (main alone, code 43, seeds
  1-5 of a main-only deck: +19.5 +13.6 -6.2 -10.9 +7.1 ps; +21.2 ps at seed 1 in the bench).
- Cause: a gate-offset run (+5 mV on each device in turn, typ) ranked the terms: the tail mirror,
  biased from a 0.44 V diode, sat in weak inversion (1.4 ps per mV); the cross enable switch in
  series with the cross device carried 0.24 V and was the largest single term; 0.2 um2 own, dummy
  and cross devices; a 0.5u first stage whose ~150 ps fall turned the drivers' mismatch into time;
  and the node settled onto the tail level, so the detector fired on a slow exponential tail
  (under 1 mV/ps at the trip, from the detector's sensitivity).
- Tried: the enable moved into the cross driver (a NOR with en); a rppd tail (good linearity, but the
  kit's rppd mismatch gave the same sign of offset in all six seeds run, -7 to -25 ps: not used);
  a long-channel mirror tail (range too small); an inverter detector in place of the reset PMOS
  (no gain); node capacitors (more range, but ~0.2 ns more latency at slow); 2-4x larger branches.
- Fix (spice/time_amp.sp): tail as a deep-triode NMOS (3u/4u, gate on vdd), own, dummy and cross at
  L = 1.4 um, NOR-gated cross driver (no series switch), 1.5u/3u first stage, 4u/0.2u detector,
  per-side RC on the trim line (a tail's kick through the shared vtr bent the gain-1 path to 1.02),
  trim resistor 48 squares (G ~1.9-2.3 over the code at typ). Replica: tau cells with 1.7 fF (tau
  ~0.1 ns, inside the +/-100 ps range) and the copy's outputs loaded like the main's.
- Figures after (CORNER=<c> [SEED=k] PYTHONPATH=. python3 benches/tdc_ta.py; segment gains from
  -100 to +100 ps, offset input-referred): typ 1.888 2.044 2.128 2.172 2.130 2.047 1.892, -0.04 ps
  (code 24); slow 2.017 2.091 2.136 2.163 2.138 2.094 2.019, -0.02 ps (code 38); fast 1.660 1.958
  2.145 2.219 2.148 1.961 1.663, -0.03 ps (code 26); typ seed 1 1.872-2.141, -1.09 ps (codes 44
  and 0 in the two chop states); typ seed 2 1.896-2.288, +4.44 ps (codes 58 and 19). Main alone
  (main-only deck, typ, code 32, seeds 1-10): -0.88 +4.35 -0.01 -0.77 -2.83 -3.52 +0.56 +0.72
  -0.41 -0.84 ps, 2.06 ps rms. Gain-1 path (en low, code 32): segments 1.000-1.005 typ,
  1.000-1.006 slow, 1.000-1.003 fast (attempt 1: 1.000-1.012, 1.001-1.006, 1.003-1.006). One run
  of the bench takes 144-157 s with a seed, and 207 s (typ), 279 s (slow), 206 s (fast) with the
  power run (attempt 1: 250-365 s).
- Bench: in one typ race the replica's flop left its operating-point state (ta_up rose 1.4 ns before
  its clock) and the one-toggle check stopped the run. The race now requires one clock edge of the
  latch within the run and judges ta_up only from that edge on.
- Remains: the offset is over 2 ps in 3 of 10 main-only seeds (best figure 2.06 ps rms, worst
  4.4 ps); it is still the latency (~0.7 ns) times the sides' mismatch, and under 2 ps in every
  seed needs about half the present terms again (own branch, detector, dummy, cross, first stage,
  each 0.7-1.5 ps at 1 sigma). The transfer is log-shaped (the node still ends on the tail level),
  so the +/-100 ps end segments read ~13% below the middle at typ and ~25% at fast: no trim code
  puts every segment in 1.85-2.15 at typ or fast. A detector that fires while the own branch is
  still saturated (a higher trip level, or the own gate driven below vdd) is the next step. The
  copy's two chop states still land 39-44 codes apart under mismatch (one at a code end), so the
  applied mean carries part of that asymmetry. Power (TA, copy, replica) rose from 0.335 to
  0.447 mW at typ (0.312 slow, 0.636 fast): the triode tails conduct at rest.

## tdc level: arbiters' clear released with the fast ring's first tap edge
- What failed: level (prelogic, time_amp at gain 1, hold), typ, 20 ps input: clr fell 0.19 ns after
  lag_t, as the fast ring's first tap edge arrived; the flags of the first stage-edges were lost.
- Cause: lag_t from the time amplifier has slower edges than the core deck's ideal source.
- Fix: ring_slow's clear driver takes prelogic's lag (ahead of lag_t by the amplifier's delay);
  ring_fast's twin takes lead. No arbiter can grant a fast ring at rest, so the early release is safe.

## tdc level: maxf held after a complete conversion
- What failed: level, typ, 20 ps input: maxf = 1 in the hold bank (the word saturated).
- Cause: the max timer's catch-up branch (lag + 1.4 ns) fired inside the capture pulse of a
  conversion whose edgedet came 0.79 ns after lag_t (taps ~0.18 ns behind the nodes now).
- Fix: tdc_hold holds maxf only when no catch-up flag is set. Open: the longest catch-up at R = 16.9 ps
  is ~1.8 ns after lag_t, beyond the timer (-300 ps read maxf = 1); the timer must track the rings.

## tdc level: catch-up flags of the rest-high taps' falling arbiters missing (open)
- What failed: level, typ, inputs 5, -5, 20, 150, -150, -250 ps: valid toggles, sgn is right, but th
  has no flag from B2, B4, B6 (and A6), so the run breaks into pieces and the decode reads 50-355 ps
  (5 ps read as 355 ps). The core deck (ideal lead/lag, clear from lag_t) gave clean runs.
- Cause: not isolated in the time given. Suspects: the earlier clear release (prelogic's lag) meeting
  the slow ring's first half-lap on the taps that rest high; frozen tap drivers drifting over the
  ~0.5 ns to the capture (the run devices were moved next to the outputs; no change).
- Fix: not made. Next: probe B2's inputs and grant nodes in one level conversion at 5 ps.

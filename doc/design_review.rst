Second review of the plan: cases that held
==========================================

Six cases came from a second reading of the plan and the specification (issue 4). Each was read
against the plan as it stood; all six held for it. Each is listed with what the project now does
about it and the test, row or pending entry that carries it. States are those of the commit that
last changed this file.

1. Lock lost as the die warms
-----------------------------
The band is chosen once, at lock. The fine code's span (256 LSB at K_fine/f of 0.8-3e-4) is all that can follow a
drift of the ring's frequency with temperature and supply afterwards; half a band step may already be spent by
the search. A ring that drifts more than the remaining span over -40 to 125 C rails the fine code, loses lock and
either relocks through a fresh band search (sweeping the memory clock) or, with relock off, stays unlocked. Every
row starts fresh at one temperature, so none sees it.

The fix belongs to the band and fine DACs and the sequencer: a slow tracking DAC that recentres the fine code
while locked, sized for the full drift from any lock point, and a locked temperature ramp in both directions as
its test. Measured at the typical corner (``benches/dco.py --drift``, second DCO pass): at band 32 and fine code
128 the frequency moves -4.61% of f from -40 to 125 C, against a fine span of 4.26% of f there, so the case holds
for this DCO too. State: still open, listed in signoff/pending under ``temp_tracking``.

2. Gain normalisation saturating the TDC
----------------------------------------
Only the CMOS divider restarts, from a free-running divide-by-4, so the phase after a restart lands anywhere in
four DCO periods (1.25-1.67 ns). A 16-LSB fine step at the highest K_fine/f drifts up to 1.2 ns over the 25-cycle
minimum segment; from a bad start the TDC saturates, the drift reads short, two readings of three can be short,
and the median then sets the gains up to 2.7 times too high.

Rule for gain_norm (not built yet, listed as ``gain_norm``): end each segment before the TDC reaches max, divide by
the cycles actually counted, and repeat segments that are too short; the model and the cocotb bench place the
restart phase at random over one divide-by-4 period. State: not built yet.

3. Lock status that outlives the feedback clock
-----------------------------------------------
If div stops, the TDC's reset (NOR x PFD x done) waits for a div edge that never comes, valid stops toggling, and
tdc_calc reads no sample. Lock detection that counts only max results or large errors never trips, so STATUS
keeps reporting lock with no output clock.

Rule for lock_detect (not built yet, listed as ``lock_detect``): a reference cycle without a valid toggle counts
as a max cycle, so four in a row declare loss of lock; the cocotb bench stops div. State: not built yet.

4. Static phase error whose terms cancel
----------------------------------------
The plan added the loop's signed mean error to the single "worst" front-end offset of ten seeds. An offset of the
opposite sign to the mean then hides a seed whose own error is out of limits (mean -8 ps, offsets -8 to +9 ps:
figure +1 ps, while the seed at -8 ps has -16 ps).

Fixed in the loop bench: the mean is added to each seed's signed offset, and the figure is the sum of largest
magnitude, with its sign. tests/test_loop.py holds the example above as a known answer (-16 ps).

5. Chopping that does not cancel offsets in a one-bit trim
----------------------------------------------------------
With the chop sign applied, alternate cycles give sign(x + o) and sign(x - o); while the gain error x at the race
is smaller than the offset o, the verdicts alternate, the counter toggles by one LSB and the trim stops at the edge
of a dead band |o|/tau wide instead of at x = 0.

Fixed in the TDC bench's trim: run to convergence with chop fixed at 0, again with chop fixed at 1, and apply the
mean of the two codes. The rule stands in the description of ta_trim (not built yet, listed as ``ta_trim``).

6. Divide-by-6 and divide-by-7 never run on transistors
-------------------------------------------------------
The loop run holds N = 32 from near lock and never restarts the divider; the DCO bench measures tuning alone; so
swapped nsel codes or a wrong divide-by-7 state would pass every row.

Fixed: the ``div`` bench runs the CML divide-by-4 and the CMOS divide-by-6/7/8 on transistors at all three ratios
with the logic's nsel codes, restarts released at several input phases, at every corner, and counts every wrong
period and every misplaced first edge; the project's row ``div_ratio`` requires zero.

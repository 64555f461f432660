Design review
=============

This document holds every failing case found by the design reviews of mill-vernier in one table. Each row
gives the case, its severity, the fix or the reason for none, the test or run that fails if the fault comes
back, and the state of that test or run in the present files.

1. Sources
----------

The prefix of an id names the reading that found the case.

- DR-1 to DR-10 come from the review of the plan, made before any circuit existed.
- C-1 to C-6 come from a second reading of the plan and the specification. The plan as it stood did not
  cover them.
- DR-11 to DR-17 come from the review of the amended plan.
- RV-1 to RV-10 come from the review of the first loop, which read its netlists, plots and pending list
  and reran some of its benches.
- RV-11 to RV-16 come from the review of the second landing, which read the TDC, ring, DCO and bias
  netlists, the lock transient, the phase noise by source, the pending list, the CI script and the README's
  tables, and reran pytest, the logic bench and make loop on a clean clone.
- DR-18 to DR-22 come from the review of the plan amended after the second landing, which recomputed the
  loop's transients and the CPU budget.

2. Severity and state
---------------------

Severity is read from the failing case.

- A critical case keeps the loop from locking or leaves a row of the check unjudged.
- A major case fails a row at one corner or more, or lets a figure pass a faulty design.
- A minor case concerns documentation or margin.

The state is one of three words, followed by the signoff/pending keys that carry the case.

- covered means that the test or run exists and passes.
- open means that the test or run exists and fails, and its row stands on signoff/pending.
- not built means that the part the test needs is not built yet.

3. Review table
---------------

Table 1 lists the cases in the order of the sources above.

.. list-table:: Table 1. Failing cases, fixes and coverage
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - DR-1
     - The TDC's own reset clears rings, arbiters, counters and tdc_en about 5 ns after ref, before the
       logic reads the word at the next edge. e reads zero every cycle and the loop never locks. ta_up is
       lost the same way.
     - critical
     - The word is captured on tdc_en outside the TDC's reset (now tdc_capture in the logic) with a valid
       toggle. ta_up is latched on a delayed ref. ta_en, cal and chop change on the falling edge of ref.
     - tdc bench figure capture_hold_ps (row tdc_capture_hold). Loop runs at typ (row lock_typ).
     - open (tdc_capture_hold, lock_typ)
   * - DR-2
     - At 3.2 GHz a sign-only band search with the fine code at mid leaves the target up to a band step
       above. The fine span reaches 0.675 step, so about a third of targets rail the fine code and lock
       never sets.
     - critical
     - After the 6-bit search, band b is compared with b+1 and the nearer is kept. An 8-bit fine search
       presets the integrator, and a result within 10% of an end steps the band. Anti-windup at the clamp.
       A lock timeout returns to band search.
     - cocotb bench with the model. Targets at 0, 0.5, 0.9 and 1.0 band steps above a band at each N
       must all lock.
     - covered: logic bench cases band_search_0, _0p5, _0p9 and _1p0 lock at N = 24, 28 and 32 (benches/logic.py
       standalone, 0 of 18 cases failing)
   * - DR-3
     - The loop gains ignored the loop delay. With it, Kp = 0.2 and Ki = 0.004 give 7.5 MHz instead of
       4.0, and a gain spread of +/-17.5% spans 5.6 to 9.3 MHz.
     - major
     - Gains are stated for the RTL's delay d and normalised within +/-5%. The model reads d from the RTL.
       The RTL has d = 4 with Kp = 0.118 and Ki = 0.0016 (3.9 MHz, 0.9 dB).
     - Model rows bandwidth and peaking at every corner. A model test at gain x0.875 and x1.125 stays in
       3 to 5 MHz. cocotb checks that the RTL's d equals the model's.
     - covered: model 3.95-3.97 MHz and 0.88 dB at every corner (bench model standalone); the logic bench's
       gain_norm case gives 3.92-4.04 MHz over K_fine/f 1.07-4.96e-4 and its loop_delay case measures d = 4;
       met at typ and slow in the CI rehearsal of commit b37a3ba, fast not finished there (bandwidth,
       peaking)
   * - DR-4
     - In ring calibration the prelogic keeps resetting lead and lag, so the rings run about half of each
       period and R reads about twice its value. The lap counts never reach the logic, so T_f/R is never
       formed.
     - major
     - cal holds lead and lag high with the reset and max suppressed. The lap counts go to the logic (now
       5-bit Gray lap counters sampled at every ref edge).
     - tdc bench figure r_lap_error_pct (row tdc_r_lap), within 3% at every corner. The first-cut counters
       gave 2.8% at typ.
     - open (tdc_r_lap)
   * - DR-5
     - The fine gain was stated in MHz and the band step in percent of f. The overlap falls to 16% at
       3.2 GHz and vanishes in the top bands.
     - major
     - K_fine/f of 0.8 to 3 x 10^-4 per LSB, with the fine LSB ratioed from the band current. The fine span
       is at least 1.5 band steps at every band and corner.
     - dco bench row band_overlap at every corner, at -40 and 125 C. Least overlap 70.8 to 74.3% (CI run of
       commit 7d306c5).
     - covered
   * - DR-6
     - A resistor-loaded CML ring loses about 20% at slow and 125 C, so its top is near 3.1 GHz. Fast at
       -40 C lifts the bottom to about 2.55 GHz.
     - major
     - 6-bit band DAC. The typical schematic with wire loads covers 1.85 to 4.1 GHz, with first-cut
       targets of at least 3.4 GHz at slow and 125 C and at most 2.25 GHz at fast and -40 C.
     - dco bench rows range_low and range_high at every corner, at -40 and 125 C. Lowest frequency 1.32 to
       2.10 GHz, highest 3.62 to 5.56 GHz (CI run of commit 7d306c5).
     - covered
   * - DR-7
     - The replica trim settles where the offsets balance, not at gain 2. With 2 ps of TA offset and a
       3-sigma arbiter offset of -5.5 ps it stops at G = 1.82. The trim also tunes a copy, not the TA in
       the signal path.
     - major
     - The replica race is chopped on alternate cycles and ta_up is counted times the chop sign. tau is 50
       to 100 ps. Budget of 0.04 for the trim, 0.06 for copy mismatch and 0.05 for flatness.
     - tdc bench row ta_gain with 10 seeds at every corner. A planted fault that removes the chop must
       fail it (not built).
     - open (ta_gain, ta_offset, faults)
   * - DR-8
     - A catch-up near S1's tap races the count increment, and a Gray count can still be one off. That
       error is 14 R on N_F and a whole T_f on N_C, larger than the drift that band search and gain
       normalisation measure.
     - major
     - Each count is sampled twice, half a lap apart. tdc_calc picks the sample by the half lap that TH
       is in. Gain normalisation takes the median of 3.
     - Hand-counted tdc_calc cases on both sides of each lap boundary (tests/test_tdc_calc.py, passing).
       tdc bench figure lap_jump_max_steps (row tdc_lap_jump).
     - open (tdc_lap_jump)
   * - DR-9
     - Static phase error had no budget. At slow, a narrow-mode dead zone of R/2, 5 ps of systematic
       offsets, 2.8 ps of arbiter mismatch and 6 to 16 ps of unsettled step sum to about 21 ps against
       +/-15 ps.
     - major
     - Sign path in dlf and the model, giving a sub-LSB step. Budget of 4 ps systematic, 5 ps mismatch,
       2 ps settling and 4 ps margin. The loop run presets the integrator within 0.1 LSB.
     - Loop row static_phase_error at every corner with the front end's mismatch seeds. The sign path is
       tested in tests/test_rtl.py.
     - open (static_phase_error)
   * - DR-10
     - CI time was not costed. A 40-cycle transistor loop at slow with about 3,000 devices and the ISF and
       .noise runs takes an estimated 100 minutes on one core, over signoff's 30 minutes a run.
     - critical
     - The loop bench measures only R and K_DCO, and noise belongs to the model bench. 100 steps a DCO
       cycle. A timed short loop run, a bench-time table in the README and minutes set on each bench.
     - README bench-time table from timed runs. CI under 75 minutes on 8 cores. The CI rehearsal of commit
       b5d89bb took 103 minutes (651 minutes of CPU); the loop bench ended within its hour at typ (56.6
       minutes) and slow, not at fast.
     - open (ci_time, trans_run_time, lock)
   * - C-1
     - The band is chosen once. At band 32 and fine code 128 the DCO moves -4.61% of f from -40 to 125 C
       (typ) against a fine span of 4.26%, so the fine code rails and lock is lost as the die warms.
     - major
     - Band tracking in the logic. In lock, an integrator beyond 1/8 or 7/8 of its span steps the band and
       moves the integrator by the measured band step.
     - cocotb bench with a locked temperature ramp in both directions.
     - covered: logic bench case temperature_ramp (phase within 10.1 ps both ways); tests/test_logic_cal.py
       holds the ramps on two DCO laws, one of them a strict xfail
   * - C-2
     - Only the CMOS divider restarts, so its phase lands anywhere in four DCO periods. A fine step can
       drift the TDC into max within a segment, two readings of three come out short, and the median sets
       the gains up to 2.7 times too high.
     - major
     - Each segment ends before the TDC reaches max and is divided by the cycles counted. Short segments
       are repeated. The model and the cocotb bench restart the divider at a random phase over one
       divide-by-4 period.
     - cocotb bench with random restart phases. Model rows bandwidth and peaking.
     - covered: logic bench case gain_norm over five restart-phase seeds (Kp, Ki within 2%); bandwidth and
       peaking from the model
   * - C-3
     - If div stops, the TDC's reset waits for a div edge that never comes and valid stops toggling. Lock
       detection that counts only max cycles never trips, so STATUS reports lock with no output clock.
     - major
     - A reference cycle without a valid toggle counts as a max cycle. Four in a row declare loss of lock.
     - cocotb bench case that stops div.
     - covered: logic bench case stopped_divider (loss within 4 cycles); the planted fault
       loss_of_lock_late (tests/faults/) must fail row logic_failures
   * - C-4
     - Adding the loop's mean error to the single worst seed offset lets terms of opposite sign cancel.
       A mean of -8 ps with offsets from -8 to +9 ps gives +1 ps while one seed is at -16 ps.
     - major
     - The mean is added to each seed's signed offset, and the sum of largest magnitude is kept with its
       sign.
     - Known answer of -16 ps for that example in tests/test_loop.py.
     - covered
   * - C-5
     - With the chop sign applied, alternate cycles give sign(x + o) and sign(x - o). While the gain error
       x is smaller than the offset o the verdicts alternate, and the trim stops at the edge of a dead band
       as wide as the offset over tau.
     - major
     - Trim to convergence with chop fixed at 0, again with chop fixed at 1, and apply the mean of the two
       codes. benches/tdc_ta.py does so on transistors.
     - tdc bench row ta_gain. ta_trim in the cocotb bench.
     - open (ta_gain): ta_trim in the logic converges with chop 0, then chop 1 and applies the mean
       (tests/test_logic_cal.py); the transistor trim misses under mismatch
   * - C-6
     - The loop run holds N = 32 and never restarts the divider, and the DCO bench measures tuning alone.
       Swapped nsel codes or a wrong divide-by-7 state would pass every row.
     - major
     - The div bench runs both dividers on transistors at all three ratios with the logic's nsel codes, and
       releases restarts at several input phases.
     - div bench row div_ratio (wrong periods and misplaced first edges) at every corner. Zero at typ,
       slow and fast.
     - covered
   * - DR-11
     - A settling run whose behavioural DCO still has 3.2 GHz outputs needs a 6.25 ps time step. About
       2,550 devices over 400 ns then take about 98 minutes a corner against the loop bench's 60.
     - critical
     - The behavioural DCO and divider emit only div edges. Both runs are timed before minutes is set.
     - Timed settling and transistor runs at typ (README).
     - covered at typ and slow: settling run 2,995 and 2,888 s in the CI rehearsal of commit b5d89bb; open at
       fast (lock), where the transistor run does not end within the bench's hour
   * - DR-12
     - The settling run and the model take K_fine from the same fit. A transistor DCO whose gain at the
       locked code is 20% off would still agree.
     - major
     - The transistor run carries the 100 ps step and its first cycles are printed against the model. The
       whole 40-cycle transistor run is recorded once at typ.
     - Make target loop-full at typ, recorded.
     - met in part: the transistor run carries the step; make loop-full ran once at typ on the previous
       revision (middle mode, latch-share DCO): locked within 16.02 ps, step error 5.49%; not run on the
       switched-capacitor DCO
   * - DR-13
     - A two-flop hand-over of the valid toggle adds 1 to 2 cycles. At d = 6 the stated gains give 2.31 dB
       of peaking, and 3.45 dB at +12.5% gain.
     - major
     - tdc_en is timed as a clock generated from ref with at most 6.5 ns of latency. One register reads the
       word and the toggle at the next ref edge, so d = 4.
     - cocotb and STA check that the RTL's d equals the model's. Rows bandwidth and peaking.
     - covered: the logic bench's loop_delay case measures d = 4 against model/loop.py's D_LOOP; make -C rtl
       timing closes with the read register inside tdc_calc
   * - DR-14
     - After the 100 ps step the PI zero's slow tail leaves a correct loop 9 to 22 ps off zero at cycles
       35 to 39. A fixed 20 ps window there fails it.
     - major
     - Lock is judged before the step (cycles 10 to 19). The response after the step is held to the model.
     - Rows lock_typ, lock and step_agreement.
     - met: 6.9, 17.4 and 6.3% at typ, slow and fast with the settling run in narrow mode (loop
       standalone, this revision); in middle mode the TDC's misreads of small inputs gave 20.7 and 32.8%
       at typ and slow
   * - DR-15
     - The dither moves the fine code by up to +/-3 LSB every cycle against a 3.6 LSB kick from +50 ps. A
       sign-reversed loop passes a correction check about 97% of the time.
     - critical
     - The sign is read on the filter's undithered output and on the divider period.
     - Sign figure of the transistor run.
     - covered at typ and slow: trans_sign_ok = 1 in the CI rehearsal of commit b5d89bb; open at fast (lock)
   * - DR-16
     - Band tracking over -40 to 125 C needs 3 to 4 band steps (277 LSB of drift against steps of 59 to 74
       LSB), not 2. Each LSB of error in the step costs about 14.5 ps of peak phase error.
     - major
     - Up to four band steps in lock. gain_norm measures the band step within 1 LSB.
     - cocotb bench with a locked temperature ramp in both directions.
     - covered: logic bench case temperature_ramp (band step read 63.22 LSB against 65.03, corrected after
       each step; phase within 10.1 ps)
   * - DR-17
     - A Gray lap sample can be one count off. At 31.25 laps a reference period one period in four reads
       0 laps, and the lap reads 34% long.
     - major
     - At most 30 counts a reference period at the fast corner.
     - tdc bench row tdc_r_lap (within 3%) at the fast corner.
     - open (tdc_r_lap): 0.33% at fast, 5.30% at slow
   * - RV-1
     - In the TDC level at typ, inputs of 500 to 1280 ps decode wrong and 5 ps reads 355 ps. The half-lap bit
       settles about 0.25 ns after the fast ring's first tap edge, and flags of the falling arbiters are
       missing.
     - critical
     - The half-lap decision must settle before the first tap comparison that it steers.
     - tdc bench sweep across 7 t_s and T_s in R/2 steps at every corner (wrong_conversions = 0).
     - open (tdc_wrong_conversions)
   * - RV-2
     - The whole deck has 4,260 devices, 3,660 of them in the TDC (mostly the hold bank and 12-bit
       counters). It runs at 49 s per simulated ns, so 40 cycles take 5.5 h a corner.
     - critical
     - Capture moves into the logic on tdc_en. Calibration counts come from Gray lap counters sampled by
       the logic.
     - Device count of the TDC level under 2,500 (README). Timed runs.
     - open (tdc_devices): 2,386 MOSFETs, figure withheld by the bench's exit
   * - RV-3
     - The loop bench runs only its measuring stage, so lock, static error, power and agreement are never
       measured.
     - critical
     - The specification's two-run form, a settling run and a transistor run.
     - Rows lock_typ and lock.
     - covered at typ and slow (locked = 1 in the CI rehearsal of commit b5d89bb); open at fast (lock)
   * - RV-4
     - In CI the tdc bench's runs without a seed stopped at the 30-minute limit at every corner, and no
       TDC row got a figure.
     - critical
     - The run without a seed fits 15 minutes a corner. Long sweeps become make targets with recorded
       results.
     - README bench-time table from a timed run.
     - covered: 529 to 572 s a corner; the sweep is not run (tdc_sweep)
   * - RV-5
     - The locked limits file lacked the specification's rows for lock on transistors, and the project
       carried lock_typ as a row of its own.
     - major
     - lock_typ and lock are added to the locked file.
     - signoff's lock check.
     - covered
   * - RV-6
     - time_amp attempt 2 gives segment gains of 1.888 to 2.172 at typ and 1.660 to 2.219 at fast without
       mismatch. The transfer is log-shaped, so no trim code holds every segment in 1.85 to 2.15.
     - major
     - A third attempt. If the row is still out, it stays on signoff/pending with three records.
     - Row ta_gain, 10 seeds at every corner.
     - open (ta_gain, ta_offset): three records in doc/failures.md
   * - RV-7
     - The former review table's DR-10 row held DR-1's text, and review results were split over two
       files in two folders.
     - minor
     - One table in doc/design_review.rst with severity and state.
     - Reading this table.
     - covered
   * - RV-8
     - File heads of 20 to 60 lines summarise ports and steps, and comments explain routine devices in
       whole sentences.
     - minor
     - The specification's Style paragraph applies to every file written or touched.
     - Reading the files.
     - covered for the files of this revision
   * - RV-9
     - In the behavioural loop with a 100 ps reference step, the phase error stays at 94 to 101 ps for 20 cycles
       and e reads 0. tdc_behav writes TH as the old thermometer while tdc_calc decodes a circular run of
       flags, picks N_F = 0 and clamps e to 0. The lock plot predates that change.
     - critical
     - tdc_behav writes what tdc_calc decodes. The lock plot is made again from a current run.
     - pytest of tdc_behav with tdc_calc over -1.28 to +1.28 ns in R/2 steps, both signs, e within one
       step.
     - open: passes at t_s 50 ps, strict xfail at t_s 45 ps above 1.18 ns
   * - RV-10
     - make loop on a fresh clone measures for 13 minutes (R 16.7 ps, band 26, K_DCO 653 kHz/LSB at typ),
       then reports every loop row as not measured and exits with 2.
     - major
     - The main job runs the settling run at typ and prints its figures. It exits with 0 when the run
       completes.
     - make loop on a fresh clone.
     - open: make loop runs the whole loop bench at typ with the CI environment's Python and imports the
       model before its runs; the same bench ran to the end at typ under signoff in the CI rehearsal of
       commit b5d89bb, but make loop itself was not run on a fresh clone

   * - RV-11
     - CI took 103 of its 120 minutes (651 CPU-minutes on 8 cores), half of it the loop's runs, 91% of
       whose time is the PSP evaluation of the TDC level's 2,386 MOSFETs. At fast the transistor run did not
       end within the bench's hour, so lock, static_phase_error and step_agreement had no value there.
     - critical
     - CI within 65 minutes and 460 CPU-minutes on 8 cores, with a CPU budget a bench (README section 8).
       A TDC level of at most 1,500 MOSFETs, trim searches and sweeps inside few ngspice processes, the
       loop bench within 45 minutes a corner under sign-off.
     - A timed .ci/run on a clean clone, its wall and CPU minutes in the README; row tdc_devices.
     - met: the TDC level holds 1,280 MOSFETs (tdc_devices met), the loop bench took 15 to 20 minutes and
       30 to 36 CPU-minutes a corner standalone, and .ci/run on a clean clone of commit 5214d58 took 43.7
       minutes and 306.6 CPU-minutes (README section 8)
   * - RV-12
     - The TDC misreads inside its range and its conversions are not bounded. In the slow loop -68 and
       -53 ps read as about -990 and -1,120 ps two cycles running. Standalone, 3 to 4 of 6 test inputs
       convert wrong at every corner, and at the crossings tdc_en came 8.9 and 9.48 ns after ref or not
       at all.
     - critical
     - Every conversion ends within 6.5 ns of ref at every corner and crossing. Inputs inside the linear
       range convert within one step, inputs beyond it read saturated with the right sign, and inputs
       under about 150 ps never depend on a lap decision.
     - tdc bench at every corner: wrong_conversions over a fixed set that spans the range, its lap
       boundaries and the saturation edge, both signs and in sequences; the latest tdc_en as a figure;
       the R/2 sweep as make tdc-sweep, recorded.
     - open (tdc_wrong_conversions, tdc_lap_jump, tdc_en, tdc_sweep): the rebuilt level converts no input a
       slow lap off, but misreads small inputs by 2 to 3 steps R; tdc_capture_hold, tdc_r and tdc_r_lap met
   * - RV-13
     - The settling run starts aligned, so it never shows the loop reaching lock from a phase error. The
       transistor run starts 18 ps (typ) to 47.5 ps (fast) off, because its align runs at another fine
       code than its preset.
     - major
     - The settling run starts from its preset codes with a phase error of at least 50 ps, in phase
       only, and lock is judged over cycles 10 to 19. The transistor run's align runs at its own preset.
     - Rows lock_typ and lock; the lock plot shows the start.
     - met: lock, static_phase_error and step_agreement met at typ, slow and fast in narrow mode (loop
       standalone, this revision), the transistor runs starting within 0.3 ps
   * - RV-14
     - The DCO sets the jitter. Free-running L(1 MHz) is -81.7 dBc/Hz at typ and -76.8 dBc/Hz at fast,
       where 3.2 GHz needs band 10's high latch share, and the model gives 11.82 ps at fast against 8.
     - major
     - The 3.2 GHz code sits at a low latch share at every corner, with more swing and quieter tails,
       and L(1 MHz) at 3.2 GHz is at most -83 dBc/Hz at every corner.
     - Model rows jitter and jitter_stretch at every corner; the DCO's L(1 MHz) per corner in the README.
     - met: the bands are a switched-capacitor bank and the latch share stays at 0.10 to 0.14, so L(1 MHz)
       at the 3.2 GHz code is -86.0, -87.6 and -85.0 dBc/Hz and the jitter estimate 4.24, 3.61 and 4.69 ps
       at typ, slow and fast (model standalone); the DCO takes 7.38 mW at typ
   * - RV-15
     - The logic's 11.93 mW, half of the power figure, is OpenSTA with every net toggling 0.1 a clock,
       while in lock the calibration blocks do nothing yet are clocked.
     - major
     - Power from the activity of a simulated lock, with the calibration blocks clock-gated by the kit's
       gate cell while locked.
     - Row power at typ with the logic's share from the lock activity; power_stretch printed.
     - met: ta_trim, lap_count, band_search and gain_norm are gated by sg13g2_lgcp_1 from ACQUIRE to LOST;
       the logic takes 5.04 mW from the replayed lock of the cold start at N = 32, and the power row reads
       17.59 mW at typ (loop standalone and the CI run of commit d35ca49)
   * - RV-16
     - The model's step form gives 8.13 us from cold start while the RTL in the logic bench takes 9.7 to
       13.8 us, so lock_time is judged on a figure 40% short.
     - major
     - The step form runs the RTL's states and release rules.
     - Model lock_us within 10% of the logic bench's cold starts at N = 24, 28 and 32.
     - met: the step form runs each RTL block state by state and agrees with the logic bench's nine cold
       starts within 0.3% (tests/test_model_sequence.py); lock_us is the largest of the three N
   * - DR-18
     - A settling run started 50 ps and one fine LSB off reads 27 to 43 ps over cycles 10 to 19 at fast in
       a correct loop, because the integrator needs about 2,600 ps-cycles to absorb the LSB.
     - major
     - The run starts off in phase only, the integrator within 0.1 LSB of the fitted lock code, and the
       model's response is computed from the same start.
     - Rows lock_typ, lock, static_phase_error and step_agreement.
     - met: the settling runs start 52 ps off with the integrator at the fitted lock code, lock at every
       corner and follow the model's step response within 6.9, 17.4 and 6.3% in narrow mode
   * - DR-19
     - With the range cut to +/-640 ps at fast, a saturated sample enters as 1023 R/2 codes, and
       acquisition from +800 ps rings at +/-0.7 to 1.0 ns; 32 of 199 start phases never lock in 1,000
       cycles.
     - major
     - A saturated sample counts as the range's edge with its sign. Acquisition from swept start phases on
       the slow and fast plants joins the condition for a shorter range.
     - Logic bench: acquisition from swept start phases on the typ, slow and fast plants.
     - met: tdc_calc reads a saturated sample, and any reading past the range, as the range's edge with its
       sign; acquire_phases locks from 20 start phases on each plant (logic bench standalone, 27 cases).
       The bench saturates samples beyond +/-1.28 ns itself (doc/failures.md, the level held after done)
   * - DR-20
     - Shrinking the range does not shorten the longest conversion, because the catch-up is a sawtooth in
       the input with period T_s. At slow an input of 455 ps needs 81 slow stage-edges.
     - critical
     - The worst catch-up is bounded, not the range. The delay line and the range are chosen together,
       and the max timer is set from the same figure at each corner.
     - tdc bench: latest tdc_en at every corner and crossing, at most 6.5 ns.
     - open (tdc_en): 4.76, 6.55 and 3.56 ns at typ, slow and fast, 3.68 to 6.50 ns at the crossings; the
       6.55 ns is a period without a div edge at slow
   * - DR-21
     - A TDC level of 1,600 MOSFETs scales a transistor-run time point to 0.70 to 0.76 of its time, 32 to 37
       minutes a corner against 30.
     - major
     - A TDC budget of 1,500 MOSFETs and a 35-minute run budget, with 50 steps a DCO cycle.
     - Timed loop runs at every corner (README section 8).
     - met: the transistor runs took 821 to 1,044 s a corner standalone on the 1,280-MOSFET level
   * - DR-22
     - 400 CPU-minutes are out of reach with the listed measures: at best 453, because a seed run's 13,700
       time points are transients, not start-ups.
     - minor
     - 460 CPU-minutes and 65 minutes, with a CPU budget a bench written before the work starts.
     - A timed .ci/run with its CPU-minutes (README section 8).
     - met: 43.7 minutes and 306.6 CPU-minutes in the CI run of commit 5214d58, with the budgets of README
       section 8 written before the work; the tdc bench without a seed runs 7 CPU-minutes over its own

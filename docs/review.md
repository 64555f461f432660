# Review table

One line per finding of the plan's design review (DR-1 to DR-10, in `design-review.md` beside the
specification), naming the test or run that would fail if the fault came back, and its state in this commit.
States: covered (the test or run exists and passes), open (it exists and fails: the row is on signoff/pending),
not built yet (the part it needs comes in a later issue, listed on signoff/pending).

| id | fault | test or run | state |
|---|---|---|---|
| DR-1 | TDC reset clears the results before the logic reads them | tdc bench figure hold_ok (row tdc_hold_ok); the loop run at typ (row lock_typ) | open: the figure hold_ok exists (tdc_hold held its word through two resets in the front-end bench, typ), but the reworked TDC level does not convert correctly yet and its bench run exits non-zero at typ (signoff/pending: tdc_hold_ok); the loop run is not run (lock_typ) |
| DR-2 | band search leaves the fine code railed | cocotb with the model, targets at 0, 0.5, 0.9, 1.0 band steps, every N | not built yet (band_search, cocotb) |
| DR-3 | loop gains stated without the loop delay | model rows bandwidth and peaking; model test at gain x0.875 and x1.125 | not built yet (model); the loop delay is d = 4 (rtl/adpll_logic.sv) and the gains are those for d = 4 |
| DR-4 | ring calibration measures R at half-time | tdc bench figure r_lap_error_pct (row tdc_r_lap) at every corner | open: the lap counters of the reworked ring_counter do not reach logic levels at typ, so R from lap counts is not measured (signoff/pending: tdc_r_lap); the first-cut counters gave 2.8% at typ |
| DR-5 | fine gain stated in MHz, overlap lost at the top | dco bench row band_overlap at every corner and temperature | covered: row band_overlap met, least overlap 70.8-74.3% at typ, slow and fast, -40 and 125 C (`make test`, CI run of commit 7d306c5); the fine DAC's LSB is ratioed from the band current |
| DR-6 | range lost at slow/125 C and fast/-40 C | dco bench rows range_low and range_high at every corner, -40 and 125 C | covered: rows range_low and range_high met, f_low 1.32-2.10 GHz and f_high 3.62-5.56 GHz over the six corner-temperature pairs (`make test`, CI run of commit 7d306c5); slow/125 C tops at 3.62 GHz, fast/-40 C bottoms at 2.10 GHz |
| DR-7 | replica trim settles off gain 2 by the offsets | tdc bench row ta_gain, 10 samples at every corner; planted fault removing the chop | open: the trim runs chop 0 and chop 1 separately and applies the mean (second review, case 5), but the gain misses its window after two design attempts (signoff/pending: ta_gain, ta_offset); the planted fault removing the chop is not built (signoff/pending: faults) |
| DR-8 | lap-boundary races cost a whole lap | pytest known answers on both sides of each lap boundary (tests/test_rtl.py); tdc bench figure lap_jump_max_steps (row tdc_lap_jump) | partly covered: hand-counted tdc_calc cases on both sides of the lap boundaries pass in Icarus (tests/test_rtl.py); the transistor sweep is open (signoff/pending: tdc_lap_jump) |
| DR-9 | static phase error without a budget | loop row static_phase_error at every corner, with the front end's mismatch samples | open: the dlf has the sign path (tests/test_rtl.py) and the loop bench adds the mean to each seed's offset (tests/test_loop.py), but the whole-deck lock run is not run (signoff/pending: static_phase_error) |
| DR-10 | CI time not costed | the README's time table from timed runs; CI under 75 minutes on 8 cores | open: the figure hold_ok exists (tdc_hold held its word through two resets in the front-end bench, typ), but the reworked TDC level does not convert correctly yet and its bench run exits non-zero at typ (signoff/pending: tdc_hold_ok); the loop run is not run (lock_typ)0 |

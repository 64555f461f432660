# Review table

One line per finding of the plan's design review (DR-1 to DR-10, in `design-review.md` beside the
specification), naming the test or run that would fail if the fault came back, and its state in this commit.
States: covered (the test or run exists and passes), open (it exists and fails: the row is on signoff/pending),
not built yet (the part it needs comes in a later issue, listed on signoff/pending).

| id | fault | test or run | state |
|---|---|---|---|
| DR-1 | TDC reset clears the results before the logic reads them | tdc bench figure hold_ok (row tdc_hold_ok); the loop run at typ (row lock_typ) | STATE_DR1 |
| DR-2 | band search leaves the fine code railed | cocotb with the model, targets at 0, 0.5, 0.9, 1.0 band steps, every N | not built yet (band_search, cocotb) |
| DR-3 | loop gains stated without the loop delay | model rows bandwidth and peaking; model test at gain x0.875 and x1.125 | not built yet (model); the loop delay is d = 4 (rtl/adpll_logic.sv) and the gains are those for d = 4 |
| DR-4 | ring calibration measures R at half-time | tdc bench figure r_lap_error_pct (row tdc_r_lap) at every corner | STATE_DR4 |
| DR-5 | fine gain stated in MHz, overlap lost at the top | dco bench row band_overlap at every corner and temperature | STATE_DR5 |
| DR-6 | range lost at slow/125 C and fast/-40 C | dco bench rows range_low and range_high at every corner, -40 and 125 C | STATE_DR6 |
| DR-7 | replica trim settles off gain 2 by the offsets | tdc bench row ta_gain, 10 samples at every corner; planted fault removing the chop | STATE_DR7 |
| DR-8 | lap-boundary races cost a whole lap | pytest known answers on both sides of each lap boundary (tests/test_rtl.py); tdc bench figure lap_jump_max_steps (row tdc_lap_jump) | STATE_DR8 |
| DR-9 | static phase error without a budget | loop row static_phase_error at every corner, with the front end's mismatch samples | STATE_DR9 |
| DR-10 | CI time not costed | the README's time table from timed runs; CI under 75 minutes on 8 cores | STATE_DR10 |

"""Signoff bench `tdc`: the Vernier TDC at one corner (and one mismatch sample).

    PYTHONPATH=. python3 benches/tdc.py            (standalone: CORNER=typ|slow|fast, SEED=k)

A run with a mismatch seed (signoff's samples of the rows ta_gain and ta_offset) measures the time
amplifier only; the run without a seed at each corner measures the rest. Prints, as `name = number`:
  ta_gain              (seeded runs) the incremental gain over each of the seven segments between the
                       inputs -100, -60, -30, -10, +10, +30, +60, +100 ps, after the replica trim
                       (benches/tdc_ta.py: ta_figures)
  ta_offset_ps         (seeded runs) the main amplifier's input-referred offset, from a line fit
  r_ps                 R = t_s - t_f from a direct two-edge run: the lead-lag gap's decrease per
                       stage-edge over whole laps (tdc_core.r_direct)
  r_lap_error_pct      |R from lap counts - R direct| / R direct, in %: both rings run together for
                       the window, ring_counter's cs and cf count their laps (DR-4)
  lap_jump_max_steps   the largest jump of the decoded t_in between adjacent inputs (R/2 apart),
                       in steps R, across three boundaries (N_F 1->2, the half-lap 7 t_s where ph
                       turns on, N_C 1->2 at T_s; DR-8), each word decoded as rtl/tdc_calc.sv does
  fe_offset_ps         input time at which the verdict changes sign (tdc_core.zero_offset_ps: the
                       rings' first stages and the tap arbiters; prelogic, the sign arbiter and the
                       TA path are not in its deck yet)
  hold_ok              1 when tdc_hold's outputs still carry the conversion after the TDC's reset
                       has cleared rings, arbiters and counters (DR-1)
Everything else goes to stderr and to files in the run folder. A figure that cannot be measured
is not printed, and the bench then exits non-zero.
"""
import os
import sys
import time
import traceback

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from millv import ngspice, wave  # noqa: E402
import tdc_core  # noqa: E402

CELLS = tdc_core.CELLS
LAP_WINDOW_NS = 8.0


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def main():
    ctx = ngspice.Context("tdc", CELLS)
    log(f"tdc: corner {ctx.corner}, seed {ctx.seed}, folder {ctx.folder}")
    failed = []
    t_all = time.time()

    # time-amplifier gain and offset after trim: the sample rows' runs (benches/tdc_ta.py)
    if ctx.seed:
        t = time.time()
        try:
            import tdc_ta
            gains, off = tdc_ta.ta_figures(ctx)
            if not gains:
                raise wave.WaveformError("ta_figures returned no gains")
            for g in gains:
                wave.figure("ta_gain", g)
            wave.figure("ta_offset_ps", off)
        except Exception:
            log(traceback.format_exc())
            log("tdc: ta_gain, ta_offset_ps not measured")
            return 1
        log(f"tdc: ta_gain and ta_offset {time.time() - t:.0f} s")
        return 0

    # R direct, from one two-edge run (lead 400 ps ahead: the gap runs through 3 laps)
    t = time.time()
    r = t_s = t_f = None
    try:
        es, ef, _ = tdc_core.two_edge(ctx, "two_edge", 400.0)
        r, t_s, t_f = tdc_core.r_direct(es, ef)
        log(f"tdc: t_s = {t_s * 1e12:.2f} ps, t_f = {t_f * 1e12:.2f} ps, R = {r * 1e12:.3f} ps, "
            f"lap T_s = {14 * t_s * 1e12:.0f} ps")
        wave.figure("r_ps", r * 1e12)
    except Exception:
        log(traceback.format_exc())
        failed.append("r_ps")
    log(f"tdc: r_ps {time.time() - t:.0f} s")

    # R from lap counts (ring calibration, DR-4)
    t = time.time()
    try:
        if r is None:
            raise wave.WaveformError("no direct R to compare with")
        r_lap, cs, cf = tdc_core.r_from_laps(ctx, LAP_WINDOW_NS)
        err = abs(r_lap - r) / r * 100
        log(f"tdc: laps slow {cs:.3f}, fast {cf:.3f} in {LAP_WINDOW_NS} ns: R = {r_lap * 1e12:.3f} ps "
            f"({err:.2f}% from direct)")
        wave.figure("r_lap_error_pct", err)
    except Exception:
        log(traceback.format_exc())
        failed.append("r_lap_error_pct")
    log(f"tdc: r_lap_error_pct {time.time() - t:.0f} s")

    # lap-boundary sweep (DR-8)
    t = time.time()
    try:
        if r is None:
            raise wave.WaveformError("no direct R for the sweep")
        sweep = tdc_core.lap_sweep(ctx, r, 14 * t_f, 14 * t_s, points=3)
        for label, rows in sweep.items():
            for dt, ph, th, dec in rows:
                log(f"tdc: {label}: t_in {dt:7.2f} ps -> ph {ph} flags {th} -> {dec:7.2f} ps")
        wave.figure("lap_jump_max_steps", tdc_core.jump_steps(sweep, r))
    except Exception:
        log(traceback.format_exc())
        failed.append("lap_jump_max_steps")
    log(f"tdc: lap_jump_max_steps {time.time() - t:.0f} s")

    # offset of the front end (the core deck's part of it)
    t = time.time()
    try:
        wave.figure("fe_offset_ps", tdc_core.zero_offset_ps(ctx))
    except Exception:
        log(traceback.format_exc())
        failed.append("fe_offset_ps")
    log(f"tdc: fe_offset_ps {time.time() - t:.0f} s")

    # hold after the TDC's own reset (DR-1)
    t = time.time()
    try:
        wave.figure("hold_ok", tdc_core.hold_ok(ctx))
    except Exception:
        log(traceback.format_exc())
        failed.append("hold_ok")
    log(f"tdc: hold_ok {time.time() - t:.0f} s")

    log(f"tdc: MOSFETs in the level (kit cells expanded): "
        f"{tdc_core.device_count()}; total {time.time() - t_all:.0f} s")
    if failed:
        log(f"tdc: not measured: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

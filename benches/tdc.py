# ============================================================================
# tdc.py  signoff bench of the Vernier TDC level
# ============================================================================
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
FREE_NS = 14.0                 # free-running rings for R
LINE_PS = (5.0, -150.0, 420.0, -1280.0)                  # conversions of the short run


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def inputs(corner_lap_ps, r_ps):
    """The short run's inputs: both signs, small, mid-lap, a lap boundary pair R/2 apart, the range end."""
    lap = corner_lap_ps
    return list(LINE_PS) + [lap - r_ps / 4, lap + r_ps / 4]


def laps_from_counts(w, vdd, names, t_from):
    """Times at which a 5-bit Gray count steps, and the count it steps to (binary)."""
    t = w["time"]
    bits = np.array([w[f"v({n})"] > vdd / 2 for n in names]).astype(int)
    code = sum(bits[i] << i for i in range(len(names)))
    steps = np.nonzero(np.diff(code))[0]
    steps = steps[t[steps] > t_from]
    return t[steps + 1], [tdc_core.gray_to_bin(int(c)) for c in code[steps + 1]]


def lap_figures(ctx):
    """R direct from the free-running rings' node edges, and R from the Gray lap counts: each count
    sampled at the reference edges (as the logic does) must match the laps run, and the laps are
    timed by the counts' own steps."""
    w = tdc_core.free_run(ctx, "free", window_ns=FREE_NS)
    t_from = (tdc_core.T0_NS + 2.0) * 1e-9
    r, lap_s, lap_f = tdc_core.r_direct(w, ctx.vdd, t_from)
    if r <= 0:
        raise wave.WaveformError(f"R = {r * 1e12:.2f} ps: the rings are swapped or stopped")
    r_laps = []
    for ring, names, lap in (("slow", [f"ls{i}" for i in range(5)], lap_s), ("fast", [f"lf{i}" for i in range(5)], lap_f)):
        ts, counts = laps_from_counts(w, ctx.vdd, names, t_from)
        if len(ts) < 4:
            raise wave.WaveformError(f"{ring}: {len(ts)} lap counts in the window")
        if any((b - a) % 32 != 1 for a, b in zip(counts, counts[1:])):
            raise wave.WaveformError(f"{ring}: lap counts skip or repeat: {counts}")
        r_laps.append((ts[-1] - ts[0]) / (len(ts) - 1))
        # sampled at reference edges through the logic's two flops: one count off at most
        node = tdc_core.lap_times(w, "xtdc.xrs.n1" if ring == "slow" else "xtdc.xrf.n1", ctx.vdd, t_from)
        for t_ref in np.arange(t_from + 1e-9, w["time"][-1] - 0.2e-9, 2e-9):
            idx = np.searchsorted(ts, t_ref)
            if idx == 0:
                continue
            ran = int(np.sum(node < t_ref))
            got = idx
            if abs(got - ran) > 1:
                raise wave.WaveformError(f"{ring}: count {got} steps against {ran} laps at {t_ref * 1e9:.2f} ns")
    r_lap = (r_laps[0] - r_laps[1]) / 14.0
    log(f"tdc: laps {lap_s * 1e12:.1f} / {lap_f * 1e12:.1f} ps (t_s {lap_s / 14 * 1e12:.2f}, t_f {lap_f / 14 * 1e12:.2f}), "
        f"R {r * 1e12:.3f} ps direct, {r_lap * 1e12:.3f} ps from the counts")
    return r, r_lap, lap_s, lap_f


def conversions(ctx, dts, r, lap_f):
    """The level converts dts (one a period); each word decoded as rtl/tdc_calc.sv decodes it."""
    w, t_ref = tdc_core.level_deck(ctx, dts, "line")
    caps = tdc_core.captures(w, ctx.vdd, t_ref, strict=False)
    rows = []
    for dt, c in zip(dts, caps):
        if c is None:
            rows.append((dt, None, None, None))
            log(f"tdc: t_in {dt:8.2f} ps: tdc_en did not rise once")
            continue
        word, t_en, hold = c
        if "undecided" in word:
            log(f"tdc: t_in {dt:8.2f} ps: undecided at the capture: {' '.join(word['undecided'])}")
            rows.append((dt, None, t_en, hold))
            continue
        mag = tdc_core.decode(word, r, lap_f)
        got = None if mag is None else (mag if word["sgn"] else -mag)
        # middle mode: e = 2 raw - 1 in R/2, i.e. the step's centre
        centre = None if got is None else (np.sign(got) * (abs(got) - r / 2) if np.isfinite(got) else got)
        rows.append((dt, centre, t_en, hold))
        log(f"tdc: t_in {dt:8.2f} ps -> {('none' if centre is None else f'{centre * 1e12:8.2f} ps')}, "
            f"th {tdc_core.bits(word, 'th', 14):014b}, shift bits {word['ncb2']}{word['ncb3']}{word['ncb4']}, "
            f"tdc_en {t_en * 1e9:.3f} ns after ref, hold {hold * 1e12:.0f} ps")
    return rows


def sweep(ctx, first_ps, last_ps, chunk=12):
    """The whole range in R/2 steps, chunk conversions a deck: prints wrong_conversions and the
    largest jump between neighbours (the recorded long run, not a signoff bench)."""
    r, r_lap, lap_s, lap_f = lap_figures(ctx)
    step = r * 1e12 / 2
    dts = list(np.arange(first_ps, last_ps + step / 2, step))
    rows = []
    for k in range(0, len(dts), chunk):
        t = time.time()
        w, t_ref = tdc_core.level_deck(ctx, dts[k:k + chunk], f"sweep_{k // chunk:03d}")
        for dt, c in zip(dts[k:k + chunk], tdc_core.captures(w, ctx.vdd, t_ref, strict=False)):
            mag = None if c is None or "undecided" in c[0] else tdc_core.decode(c[0], r, lap_f)
            got = None if mag is None else (mag if c[0]["sgn"] else -mag)
            centre = None if got is None or not np.isfinite(got) else np.sign(got) * (abs(got) - r / 2)
            rows.append((dt, centre))
            log(f"tdc sweep: {dt:9.3f} ps -> {'none' if centre is None else f'{centre * 1e12:9.3f} ps'}")
        log(f"tdc sweep: deck {k // chunk} {time.time() - t:.0f} s")
    wrong = [dt for dt, got in rows if got is None or abs(got - dt * 1e-12) > r]
    jumps = [abs(b[1] - a[1]) / r for a, b in zip(rows, rows[1:]) if a[1] is not None and b[1] is not None]
    wave.figure("sweep_points", len(rows))
    wave.figure("wrong_conversions", len(wrong))
    wave.figure("lap_jump_max_steps", max(jumps))
    if wrong:
        log("tdc sweep: wrong at " + " ".join(f"{x:.2f}" for x in wrong))
    return 0


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--sweep":
        ctx = ngspice.Context("tdc_sweep", CELLS)
        first, last = (float(x) for x in (sys.argv[2:4] if len(sys.argv) >= 4 else (-1280.0, 1280.0)))
        return sweep(ctx, first, last)
    ctx = ngspice.Context("tdc", CELLS)
    log(f"tdc: corner {ctx.corner}, seed {ctx.seed}, folder {ctx.folder}")
    t_all = time.time()

    # time-amplifier gain and offset after trim: the sample rows' runs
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

    failed = []
    t = time.time()
    r = lap_f = lap_s = None
    try:
        r, r_lap, lap_s, lap_f = lap_figures(ctx)
        wave.figure("r_ps", r * 1e12)
        wave.figure("r_lap_error_pct", abs(r_lap - r) / r * 100)
    except Exception:
        log(traceback.format_exc())
        failed += ["r_ps", "r_lap_error_pct"]
    log(f"tdc: rings {time.time() - t:.0f} s")

    t = time.time()
    try:
        if r is None:
            raise wave.WaveformError("no R to decode with")
        dts = inputs(lap_s * 1e12, r * 1e12)
        rows = conversions(ctx, dts, r, lap_f)
        wrong = sum(1 for dt, got, _, _ in rows if got is None or not np.isfinite(got)
                    or abs(got - dt * 1e-12) > r)
        wave.figure("wrong_conversions", wrong)
        holds = [h for _, _, _, h in rows if h is not None]
        if len(holds) != len(rows):
            raise wave.WaveformError("a conversion without tdc_en")
        wave.figure("capture_hold_ps", min(holds) * 1e12)
        wave.figure("tdc_en_ns", max(te for _, _, te, _ in rows) * 1e9)
        a, b = rows[-2], rows[-1]
        if a[1] is None or b[1] is None:
            raise wave.WaveformError("lap boundary pair not converted")
        wave.figure("lap_jump_max_steps", abs(b[1] - a[1]) / r)
    except Exception:
        log(traceback.format_exc())
        failed += ["wrong_conversions", "lap_jump_max_steps", "capture_hold_ps"]
    log(f"tdc: conversions {time.time() - t:.0f} s")

    t = time.time()
    try:
        wave.figure("fe_offset_ps", tdc_core.zero_offset_ps(ctx))
    except Exception:
        log(traceback.format_exc())
        failed.append("fe_offset_ps")
    log(f"tdc: fe_offset_ps {time.time() - t:.0f} s")

    wave.figure("device_count", tdc_core.device_count())
    log(f"tdc: total {time.time() - t_all:.0f} s")
    if failed:
        log(f"tdc: not measured: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# dco.py  DCO tuning curves on transistors
# ============================================================================
from concurrent.futures import ThreadPoolExecutor
import json
import pathlib
import sys
import time
from typing import NamedTuple

import numpy as np

from millv import ngspice, wave
from millv.ngspice import deck_sections as sections
from millv.wave import figure

CELLS = ["dco_ring", "band_dac", "fine_dac", "bias"]
LEVEL = ["spice/dco.sp"]
DECK = pathlib.Path(__file__).resolve().with_name("dco_sweep.sp")
NEED = ("v(outp)", "v(outn)", "v(bufp)", "i(vccd)", "i(vddd)")
SAVED = "v(outp) v(outn) v(bufp) v(bufn) i(vccd) i(vddd)"


class Timing(NamedTuple):
    start: float        # s, ring start-up ahead of the first code
    settle: float       # s, after a code step
    window: float       # periods at the estimate in a code's window after its settle
    cycles: int         # whole periods measured a code, the last ones of its window
    steps: int          # time steps a cycle of the deck's fastest code, trap


# ---- sweep timing ----------------------------------------------------------
# The start leaves ~200 ppm of f at typ, band 0, where the HBTs' self-heating (tau ~5 ns) still lags.
# A band step settles with tau ~0.8 ns and a fine step with ~0.5 ns. The last whole period of a
# 3.3-period window reads within 400 ppm of five periods' mean after the same settle, and cubic
# crossings hold one period to ~50 ppm.
SWEEP = Timing(start=5.0e-9, settle=1.5e-9, window=3.3, cycles=1, steps=50)

# The plan pass sets only the sweep's windows and steps, so a few % will do.
PLAN = Timing(start=2.5e-9, settle=1.0e-9, window=2.2, cycles=1, steps=25)
PLAN_BANDS = (0, 8, 20, 36, 63)         # at fine 255; linear in band to within 1% between them

MARGIN = 1.03            # x the fastest estimate of a deck, for its step
F_PRE = 6.5e9            # Hz, step of a deck with no estimate (fastest ring, fast/-40 C)
F_SLOW = 1.0e9           # Hz, window of a code with no estimate
T_EDGE = 20e-12          # s, code bit edges
FINE0 = 0.85             # f(b, 0) / f(b, 255) estimate, least seen 0.86
MID = 0.92               # f(b, 128) / f(b, 255) estimate
OP_POINTS = 200          # cost of a deck's operating point, in time points


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


# ============================================================================
# deck
# ============================================================================

def segments(codes, f_est=None, timing=SWEEP):
    """(start, end) of each code's window in s."""
    out, t = [], timing.start
    for i in range(len(codes)):
        n = timing.window / (f_est[i] if f_est else F_SLOW)
        t1 = t + timing.settle + n
        out.append((t, t1))
        t = t1
    return out


def step_of(f_est, timing=SWEEP):
    """Largest time step of a deck."""
    return 1 / (timing.steps * (MARGIN * max(f_est) if f_est else F_PRE))


def pwl_points(level_of, segs, vdd):
    """PWL pairs of one code bit, level_of[i] in segment i."""
    pts = [(0.0, vdd * level_of[0])]
    for i in range(1, len(segs)):
        if level_of[i] != level_of[i - 1]:
            t = segs[i][0]
            pts += [(t, vdd * level_of[i - 1]), (t + T_EDGE, vdd * level_of[i])]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in pts)


def code_bits(codes, segs, vdd):
    """{source name: PWL pairs} of the six band and eight fine bits."""
    out = {f"vb{k}": pwl_points([bits(b, 6)[k] for b, _ in codes], segs, vdd) for k in range(6)}
    out.update({f"vf{k}": pwl_points([bits(f, 8)[k] for _, f in codes], segs, vdd) for k in range(8)})
    return out


def deck_text(ctx, plans, tag):
    """dco_sweep.sp with the corner's header and netlist, one transient a deck in plans."""
    part = sections(DECK.read_text())
    for need in ("corner", "leaves", "codes", "sweep"):
        if need not in part:
            raise ngspice.SimError(f"{DECK.name}: no section '{need}'")
    vdd = ctx.vdd
    first = code_bits(plans[0][0], plans[0][1], vdd)
    part["corner"] = part["corner"][:1] + [ctx.header]
    part["leaves"] = part["leaves"][:1] + [ctx.netlist] + [f".include {ngspice.ROOT / p}" for p in LEVEL]
    part["codes"] = part["codes"][:1] + [f"{n.capitalize()} {n[1:]} 0 pwl({p})" for n, p in first.items()]
    ctl = part["sweep"][:1] + [".control", "set wr_singlescale", "set wr_vecnames", f"save {SAVED}"]
    for k, (codes, segs, dt) in enumerate(plans):
        if k:
            ctl += ["destroy all"] + [f"alter @{n}[pwl] = [ {p} ]" for n, p in code_bits(codes, segs, vdd).items()]
        ctl += [f"tran {dt:.4g} {segs[-1][1]:.9g} 0 {dt:.4g}", f"wrdata {tag}_{k}.txt {SAVED}"]
    part["sweep"] = ctl + [".endc", ".end"]
    return "\n".join("\n".join(lines) for lines in part.values()) + "\n"


# ============================================================================
# measures
# ============================================================================

def crossings(t, y):
    """Rising zero crossings of y, each from a cubic through the two samples either side."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    s = np.signbit(y)
    i = np.nonzero(s[:-1] & ~s[1:])[0]
    i = i[(i >= 1) & (i + 2 < len(t))]
    if len(i) == 0:
        return np.array([])
    tt = np.stack([t[i - 1], t[i], t[i + 1], t[i + 2]], axis=1)
    yy = np.stack([y[i - 1], y[i], y[i + 1], y[i + 2]], axis=1)

    def cubic(x):
        # Lagrange form through the four samples
        total = np.zeros_like(x)
        for j in range(4):
            term = yy[:, j].copy()
            for m in range(4):
                if m != j:
                    term *= (x - tt[:, m]) / (tt[:, j] - tt[:, m])
            total += term
        return total

    # bisection inside the bracketing step, where the cubic changes sign as the samples do
    lo, hi = tt[:, 1].copy(), tt[:, 2].copy()
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        below = cubic(mid) < 0
        lo = np.where(below, mid, lo)
        hi = np.where(below, hi, mid)
    return 0.5 * (lo + hi)


def measure_window(w, band, fine, t0, t1, vcc, vdd, timing=SWEEP):
    """Frequency and DCO power over the last whole periods of [t0 + settle, t1], least buffer swing."""
    t = w["time"]
    ta = t0 + timing.settle
    m = (t >= ta) & (t <= t1)
    y = w["v(outp)"] - w["v(outn)"]
    c = crossings(t[m], y[m])
    if len(c) < timing.cycles + 1:
        raise wave.WaveformError(f"band {band} fine {fine}: the ring does not oscillate ({len(c)} rising "
                                 f"edges in {ta:g}..{t1:g} s; {timing.cycles + 1} needed)")
    c = c[-timing.cycles - 1:]
    fr = timing.cycles / (c[-1] - c[0])
    p = (wave.mean_power(t, np.full_like(t, vcc), w["i(vccd)"], c[0], c[-1])
         + wave.mean_power(t, np.full_like(t, vdd), w["i(vddd)"], c[0], c[-1]))
    sw = min(np.ptp(w["v(bufp)"][m]), np.ptp(w["v(outp)"][m]))
    return {"band": band, "fine": fine, "f_hz": float(fr), "power_mw": p * 1e3, "swing_mv": float(sw * 1e3)}


def measure(path, band, fine, vcc, vdd):
    """One code held over a whole waveform file."""
    w = wave.read_wrdata(path, need=NEED)
    return measure_window(w, band, fine, SWEEP.start - SWEEP.settle, w["time"][-1], vcc, vdd)


# ============================================================================
# runs
# ============================================================================

def run_decks(ctx, decks, tag="sweep", timing=SWEEP):
    """Rows of f_hz, power_mw and swing_mv for each (codes, f_est) or (codes, f_est, step) deck,
    every deck a transient of one ngspice run."""
    t0 = time.time()
    plans = []
    for codes, f_est, *step in decks:
        plans.append((codes, segments(codes, f_est, timing), step[0] if step else step_of(f_est, timing)))
    ngspice.run(deck_text(ctx, plans, tag), ctx.folder, name=tag, nice=ctx.nice)
    out = []
    for k, (codes, segs, _) in enumerate(plans):
        w = wave.read_wrdata(ctx.folder / f"{tag}_{k}.txt", need=NEED)
        if w["time"][-1] < segs[-1][1] * (1 - 1e-6):
            raise wave.WaveformError(f"{tag}_{k}: the waveform ends at {w['time'][-1]:g} s, before the last code")
        out.append([measure_window(w, b, f, s0, s1, ctx.vcc, ctx.vdd, timing)
                    for (b, f), (s0, s1) in zip(codes, segs)])
    n = sum(len(d[0]) for d in decks)
    print(f"dco: {tag}: {n} codes in {len(decks)} decks, {time.time() - t0:.0f} s", file=sys.stderr)
    return out


def sweep(ctx, codes, tag="sweep", f_est=None):
    """Rows of f_hz, power_mw and swing_mv for the codes, from one transient."""
    return run_decks(ctx, [(codes, f_est)], tag=tag)[0]


def freq(ctx, band, fine):
    """Frequency in Hz at (band, fine) on transistors at ctx's corner."""
    return sweep(ctx, [(band, fine)], tag=f"freq_b{band}_f{fine}")[0]["f_hz"]


def plan_pass(ctx, bands=PLAN_BANDS, fine=255, tag="plan"):
    """{band: f_hz} at one fine code, on the plan pass's short timing."""
    rows = run_decks(ctx, [([(b, fine) for b in bands], None)], tag=tag, timing=PLAN)[0]
    return {r["band"]: r["f_hz"] for r in rows}


def full_codes():
    """Every band at fine 0 and 255, snaking so every other step moves only the band."""
    return [(b, f) for b in range(64) for f in ((0, 255) if b % 2 == 0 else (255, 0))]


def estimates(plan, codes):
    """f estimate of each code from the plan pass at fine 255, linear in band."""
    bands = sorted(plan)
    at = np.interp([b for b, _ in codes], bands, [plan[b] for b in bands])
    return [float(e * (FINE0 if f == 0 else 1.0)) for e, (_, f) in zip(at, codes)]


def decks(est, timing=SWEEP):
    """(start, stop) code ranges of whole bands that take the fewest time points in all: every deck
    pays its start and operating point, and steps at its fastest code."""
    n = len(est) // 2
    span = np.concatenate([[0.0], np.cumsum([timing.settle + timing.window / f for f in est])])
    best = [0.0] + [np.inf] * n
    cut = [0] * (n + 1)
    for z in range(1, n + 1):
        fastest = 0.0
        for a in range(z - 1, -1, -1):
            fastest = max(fastest, est[2 * a], est[2 * a + 1])
            points = (timing.start + span[2 * z] - span[2 * a]) * timing.steps * MARGIN * fastest + OP_POINTS
            if best[a] + points < best[z]:
                best[z], cut[z] = best[a] + points, a
    out, z = [], n
    while z:
        out.append((2 * cut[z], 2 * z))
        z = cut[z]
    return out[::-1]


def full_sweep(ctx):
    """Plan pass, then every band at fine 0 and 255 in decks of one ngspice run."""
    plan = plan_pass(ctx)
    codes = full_codes()
    est = estimates(plan, codes)
    ranges = decks(est)
    parts = run_decks(ctx, [(codes[a:z], est[a:z]) for a, z in ranges], tag="sweep")
    return [r for part in parts for r in part]


def figures(rows):
    """Bench figures from a full sweep; overlap_pct is negative for a gap."""
    lo = {r["band"]: r["f_hz"] for r in rows if r["fine"] == 0}
    hi = {r["band"]: r["f_hz"] for r in rows if r["fine"] == 255}
    bands = sorted(lo)
    if bands != list(range(64)) or sorted(hi) != bands:
        raise ValueError("a full sweep needs every band 0-63 at fine 0 and 255")
    overlap, steps, kf = [], [], []
    for b in bands:
        span = hi[b] - lo[b]
        kf.append(span / 255 / (0.5 * (hi[b] + lo[b])) * 1e6)
        if b < 63:
            n = b + 1
            inter = min(hi[b], hi[n]) - max(lo[b], lo[n])
            narrow = min(span, hi[n] - lo[n])
            overlap.append(100 * inter / narrow if narrow > 0 else -100.0)
            steps.append(100 * (lo[n] / lo[b] - 1))
    return {"f_low_ghz": lo[0] / 1e9, "f_high_ghz": hi[63] / 1e9, "overlap_pct": min(overlap),
            "power_mw": max(r["power_mw"] for r in rows),
            "kfine_ppm_min": min(kf), "kfine_ppm_max": max(kf),
            "band_step_pct_min": min(steps), "band_step_pct_max": max(steps),
            "buf_swing_mv_min": min(r["swing_mv"] for r in rows)}


# ============================================================================
# tuning at one frequency
# ============================================================================
COARSE = (0, 6, 14, 24, 36, 50, 63)     # bands of the coarse pass, at fine 128
WIDTH = 6                              # bands a window of ends
ROUNDS = 6                             # windows tried before the search gives up


def pick_band(lo, hi, f_target):
    """(band, position) with f_target nearest mid-range, or None."""
    best = None
    for b in lo:
        if lo[b] <= f_target <= hi[b]:
            x = (f_target - lo[b]) / (hi[b] - lo[b])
            if best is None or abs(x - 0.5) < abs(best[1] - 0.5):
                best = (b, x)
    return best


def end_codes(bands):
    """Fine 0 and 255 of the bands, snaking."""
    return [(b, f) for k, b in enumerate(bands) for f in ((0, 255) if k % 2 == 0 else (255, 0))]


def tune_band(ctx, f_target, workers=1):
    """(band, f0): the band with f_target nearest mid-range and its nearest fine code in 16..239.

    A coarse pass at fine 128 places a window of WIDTH bands around f_target, whose fine ends run
    in one deck (two side by side with workers > 1). The band picked must lie inside the window,
    away from its edges, or the window moves onto it."""
    coarse = plan_pass(ctx, COARSE, fine=128, tag="tune_coarse")
    pred = np.interp(np.arange(64), COARSE, [coarse[b] for b in COARSE])
    first = int(np.sum(pred < f_target)) - WIDTH // 2
    lo, hi = {}, {}
    for k in range(ROUNDS):
        first = min(max(first, 0), 64 - WIDTH)
        bands = [b for b in range(first, first + WIDTH) if b not in lo]
        codes = end_codes(bands)
        est = [float(pred[b] * (FINE0 / MID if f == 0 else 1 / MID)) for b, f in codes]
        split = [(codes, est)] if workers == 1 or len(bands) < 2 else \
            [(codes[:2 * (len(bands) // 2)], est[:2 * (len(bands) // 2)]),
             (codes[2 * (len(bands) // 2):], est[2 * (len(bands) // 2):])]
        tags = [f"tune_ends{k}"] if len(split) == 1 else [f"tune_ends{k}a", f"tune_ends{k}b"]
        with ThreadPoolExecutor(max_workers=len(split)) as pool:
            parts = list(pool.map(lambda job: run_decks(ctx, [job[0]], tag=job[1])[0], zip(split, tags)))
        for r in (r for part in parts for r in part):
            (lo if r["fine"] == 0 else hi)[r["band"]] = r["f_hz"]
        window = range(first, first + WIDTH)
        inside = {b: lo[b] for b in window}
        pick = pick_band(inside, {b: hi[b] for b in window}, f_target)
        if pick is not None:
            b, x = pick
            if (b > first or b == 0) and (b < first + WIDTH - 1 or b == 63):
                return b, int(round(min(max(x * 255, 16), 239)))
            first = b - WIDTH // 2 + 1
        elif f_target < lo[first] and first > 0:
            first -= WIDTH - 2
        elif f_target > hi[first + WIDTH - 1] and first + WIDTH < 64:
            first += WIDTH - 2
        else:
            break
    raise ValueError(f"{f_target:g} Hz is outside every band near band {first} at {ctx.corner}")


def tune_gain(ctx, b, f0, f_target):
    """(fine_real, k_dco_hz_per_lsb, power_mw) in band b around fine code f0."""
    # K_DCO from +/-16 LSB. A lead code goes first, because the first code of a deck follows the
    # start-up, whose slow thermal tail would bias K_DCO. The deck takes the step of a deck with no
    # estimate, about 100 a period at 3.2 GHz, because the trap's own error grows as 1/steps^2: at 50
    # a period the fast corner's code for f_target came out 8 LSB (0.33% of f) lower.
    codes = [(b, f0), (b, f0 - 16), (b, f0), (b, f0 + 16)]
    rows = run_decks(ctx, [(codes, [1.01 * f_target] * 4, step_of(None))], tag="tune_k")[0][1:]
    k = (rows[2]["f_hz"] - rows[0]["f_hz"]) / 32
    if k <= 0:
        raise ValueError(f"band {b}: fine gain {k:g} Hz/LSB is not positive")
    fine = f0 + (f_target - rows[1]["f_hz"]) / k
    return float(min(max(fine, 0.0), 255.0)), float(k), rows[1]["power_mw"]


def tune(ctx, f_target):
    """(band, fine_real, k_dco_hz_per_lsb, power_mw) for f_target at ctx's corner."""
    b, f0 = tune_band(ctx, f_target)
    return (b, *tune_gain(ctx, b, f0, f_target))


def drift(ctx, band=32, fine=128):
    """Drift of f from -40 to 125 C and the fine span at 27 C, both in % of f."""
    base = ctx.header
    res = {}
    try:
        for t in (-40, 27, 125):
            ctx.header = "\n".join(f".temp {t}" if ln.startswith(".temp") else ln
                                   for ln in base.splitlines()) + "\n"
            codes = [(band, fine)] + ([(band, 0), (band, 255)] if t == 27 else [])
            res[t] = sweep(ctx, codes, tag=f"drift_t{t}")
    finally:
        ctx.header = base
    f27 = res[27][0]["f_hz"]
    return {"drift_pct": 100 * (res[125][0]["f_hz"] - res[-40][0]["f_hz"]) / f27,
            "fine_span_pct": 100 * (res[27][2]["f_hz"] - res[27][1]["f_hz"]) / f27}


def settle_check(ctx, long_cycles=25):
    """Worst period error in ppm left after a sweep step (the period the sweep measures last),
    against the last 8 periods of a long window."""
    long = SWEEP._replace(window=1.1 * (long_cycles + 1), cycles=long_cycles)
    worst = 0.0
    for a, f_guess in ((0, 1.5e9), (62, 4.4e9)):
        codes = [(a, 0), (a, 255), (a + 1, 255), (a + 1, 0)]
        est = [f_guess] * 4
        segs = segments(codes, est, long)
        tag = f"settle{a}"
        run_decks(ctx, [(codes, est)], tag=tag, timing=long)
        w = wave.read_wrdata(ctx.folder / f"{tag}_0.txt", need=NEED)
        c = crossings(w["time"], w["v(outp)"] - w["v(outn)"])
        for (b, f), (s0, s1) in list(zip(codes, segs))[1:]:
            cc = c[(c >= s0) & (c <= s1)]
            if len(cc) < 20:
                raise wave.WaveformError(f"{tag}: band {b} fine {f}: {len(cc)} edges")
            settled = np.mean(np.diff(cc[-9:]))
            short = s0 + SWEEP.settle + SWEEP.window / f_guess
            win = cc[(cc >= s0 + SWEEP.settle) & (cc <= short)][-SWEEP.cycles - 1:]
            dev = 1e6 * (np.mean(np.diff(win)) / settled - 1)
            print(f"dco: settle: band {b} fine {f}: {dev:+.0f} ppm of the period", file=sys.stderr)
            worst = max(worst, abs(dev))
    return worst


def main():
    ctx = ngspice.Context("dco", CELLS)
    if "--ends" in sys.argv:
        # bands 0, 1, 62 and 63 only, a quick range check
        parts = run_decks(ctx, [([(a, 0), (a, 255), (a + 1, 255), (a + 1, 0)], None) for a in (0, 62)],
                          tag="ends")
        r = {(x["band"], x["fine"]): x["f_hz"] for part in parts for x in part}
        figure("f_low_ghz", r[(0, 0)] / 1e9)
        figure("f_high_ghz", r[(63, 255)] / 1e9)
        for a in (0, 62):
            lo = [r[(a, 0)], r[(a + 1, 0)]]
            hi = [r[(a, 255)], r[(a + 1, 255)]]
            inter = min(hi) - max(lo)
            figure(f"overlap_b{a}_pct", 100 * inter / min(hi[0] - lo[0], hi[1] - lo[1]))
        return 0
    if "--settle" in sys.argv:
        figure("settle_ppm_max", settle_check(ctx))
        return 0
    if "--drift" in sys.argv:
        for k, v in drift(ctx).items():
            figure(k, v)
        return 0
    t0 = time.time()
    rows = full_sweep(ctx)
    (ctx.folder / "tuning.json").write_text(json.dumps(
        {"corner": ctx.corner, "temp": ctx.temp, "rows": rows}, indent=1))
    for k, v in figures(rows).items():
        figure(k, v)
    print(f"dco: {ctx.corner} {ctx.temp:g} C done in {time.time() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, wave.WaveformError, ValueError) as e:
        print(f"dco: {e}", file=sys.stderr)
        sys.exit(1)

# ============================================================================
# dco.py  DCO tuning curves on transistors
# ============================================================================
from concurrent.futures import ThreadPoolExecutor
import json
import sys
import time

import numpy as np

from millv import ngspice, wave
from millv.wave import figure

CELLS = ["dco_ring", "band_dac", "fine_dac", "bias"]
LEVEL = ["spice/dco.sp"]

# ---- sweep timing ----------------------------------------------------------
# T_START leaves ~200 ppm of f at typ, band 0, where the HBTs' self-heating (tau ~5 ns) still lags.
T_START = 5.0e-9         # s, ring start-up
T_SETTLE = 1.5e-9        # s, after a code step (band 62 step settles with tau ~0.8 ns)
CYCLES = 5               # cycles counted a code
MIN_CYCLES = 4           # fewer whole cycles in a window is a stopped ring
F_PRE = 6.5e9            # Hz, sets the pre-pass step (fastest ring, fast/-40 C)
F_SLOW = 1.0e9           # Hz, window of a code with no estimate
STEPS = 40               # time steps a cycle, trap
MARGIN = 1.1             # x the fastest code of a deck, for its step
T_EDGE = 20e-12          # s, code bit edges
PRE = (0, 6, 20, 63)     # pre-pass bands, fine 255
FINE0 = 0.85             # f(b, 0) / f(b, 255) estimate, least seen 0.86
SPREAD = 1.3             # largest f ratio within one deck


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def segments(codes, f_est=None):
    """(start, end) of each code's window in s."""
    out, t = [], T_START
    for i in range(len(codes)):
        n = 1.1 * CYCLES / f_est[i] if f_est else (MIN_CYCLES + 1) / F_SLOW
        t1 = t + T_SETTLE + n
        out.append((t, t1))
        t = t1
    return out


def pwl(level_of, segs, vdd):
    """PWL text of one code bit, level_of[i] in segment i."""
    pts = [(0.0, vdd * level_of[0])]
    for i in range(1, len(segs)):
        if level_of[i] != level_of[i - 1]:
            t = segs[i][0]
            pts += [(t, vdd * level_of[i - 1]), (t + T_EDGE, vdd * level_of[i])]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in pts)


def body(ctx, codes, tag, f_est=None):
    """One transient stepping through the (band, fine) codes."""
    vdd, vcc = ctx.vdd, ctx.vcc
    segs = segments(codes, f_est)
    src = [f"Vb{k} b{k} 0 pwl({pwl([bits(b, 6)[k] for b, _ in codes], segs, vdd)})" for k in range(6)]
    src += [f"Vf{k} f{k} 0 pwl({pwl([bits(f, 8)[k] for _, f in codes], segs, vdd)})" for k in range(8)]
    dt = 1 / (STEPS * (MARGIN * max(f_est) if f_est else F_PRE))
    stop = segs[-1][1]
    nl = "\n".join(src)
    return f"""
* supplies: the DCO's own sources, so that its power is measured apart from the bias block
Vccd vcc 0 dc {vcc}
Vddd vdd 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Ven en 0 dc {vdd}
Xbias en ibd ib_div ib_ob ib_tdc vddb vcc 0 bias
* the other bias outputs go into 0.6 V sinks, as into their consumers' diodes
Vsdiv ib_div 0 dc 0.6
Vsob ib_ob 0 dc 0.6
Vstdc ib_tdc 0 dc 0.6
* code bits: {len(codes)} codes, one segment each
{nl}
Xdco b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ibd outp outn bufp bufn vcc vdd 0 dco
* loads: 20 fF an output for the divider's and the output buffer's coupling capacitors and inputs (estimate)
Cbp bufp 0 20f
Cbn bufn 0 20f
Cop outp 0 20f
Con outn 0 20f
* start the ring off its metastable point (p1 at vcc failed the transient's operating point at
* fast/125 C, band 63, fine 255; 50 mV below vcc converges)
.ic v(xdco.xring.p1)={vcc - 0.05:.4g} v(xdco.xring.n1)={vcc - 0.3:.4g}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {dt:.4g} {stop:.9g} 0 {dt:.4g}
wrdata {tag}.txt v(outp) v(outn) v(bufp) v(bufn) i(vccd) i(vddd)
.endc
"""


def measure_window(w, band, fine, t0, t1, vcc, vdd):
    """Frequency, DCO power and least buffer swing over [t0 + T_SETTLE, t1]."""
    t = w["time"]
    ta = t0 + T_SETTLE
    m = (t >= ta) & (t <= t1)
    y = w["v(outp)"] - w["v(outn)"]
    try:
        c = wave.crossings(t[m], y[m], 0.0, "rise")
        if len(c) < MIN_CYCLES + 1:
            raise wave.WaveformError(f"{len(c)} rising edges in {ta:g}..{t1:g} s; {MIN_CYCLES + 1} needed")
    except wave.WaveformError as e:
        raise wave.WaveformError(f"band {band} fine {fine}: the ring does not oscillate ({e})") from e
    fr = (len(c) - 1) / (c[-1] - c[0])
    p = (wave.mean_power(t, np.full_like(t, vcc), w["i(vccd)"], c[0], c[-1])
         + wave.mean_power(t, np.full_like(t, vdd), w["i(vddd)"], c[0], c[-1]))
    sw = min(np.ptp(w["v(bufp)"][m]), np.ptp(w["v(outp)"][m]))
    return {"band": band, "fine": fine, "f_hz": float(fr), "power_mw": p * 1e3, "swing_mv": float(sw * 1e3)}


NEED = ("v(outp)", "v(outn)", "v(bufp)", "i(vccd)", "i(vddd)")


def measure(path, band, fine, vcc, vdd):
    """One code held over a whole waveform file."""
    w = wave.read_wrdata(path, need=NEED)
    return measure_window(w, band, fine, T_START - T_SETTLE, w["time"][-1], vcc, vdd)


def sweep(ctx, codes, tag="sweep", f_est=None):
    """Rows of f_hz, power_mw and swing_mv for the codes, from one transient."""
    t0 = time.time()
    ctx.run(tag, f"dco {tag} {ctx.corner} {ctx.temp:g} C", body(ctx, codes, tag, f_est), includes=LEVEL)
    w = wave.read_wrdata(ctx.folder / f"{tag}.txt", need=NEED)
    if w["time"][-1] < segments(codes, f_est)[-1][1] * (1 - 1e-6):
        raise wave.WaveformError(f"{tag}: the waveform ends at {w['time'][-1]:g} s, before the last code")
    out = [measure_window(w, b, f, s0, s1, ctx.vcc, ctx.vdd)
           for (b, f), (s0, s1) in zip(codes, segments(codes, f_est))]
    print(f"dco: {tag}: {len(codes)} codes in {time.time() - t0:.0f} s", file=sys.stderr)
    return out


def freq(ctx, band, fine):
    """Frequency in Hz at (band, fine) on transistors at ctx's corner."""
    return sweep(ctx, [(band, fine)], tag=f"freq_b{band}_f{fine}")[0]["f_hz"]


def full_codes():
    """Every band at fine 0 and 255, snaking so every other step moves only the band."""
    return [(b, f) for b in range(64) for f in ((0, 255) if b % 2 == 0 else (255, 0))]


def full_sweep(ctx):
    """Pre-pass, then every band at fine 0 and 255 in decks within SPREAD."""
    pre = sweep(ctx, [(b, 255) for b in PRE], tag="pre")
    codes = full_codes()
    est = list(np.interp([b for b, _ in codes], PRE, [r["f_hz"] for r in pre]))
    ranges = decks(est)     # on the fine-255 estimate, so a band's two codes share a deck
    est = [e * (FINE0 if f == 0 else 1.0) for e, (_, f) in zip(est, codes)]
    rows = []
    for k, (a, z) in enumerate(ranges):
        rows += sweep(ctx, codes[a:z], tag=f"sweep{k}", f_est=est[a:z])
    return rows


def decks(est):
    """(start, stop) code ranges of whole bands within SPREAD."""
    out, a = [], 0
    for i in range(2, len(est), 2):
        if max(est[i], est[i + 1]) > SPREAD * min(est[a:i]):
            out.append((a, i))
            a = i
    out.append((a, len(est)))
    return out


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


def pick_band(lo, hi, f_target):
    """(band, position) with f_target nearest mid-range, or None."""
    best = None
    for b in lo:
        if lo[b] <= f_target <= hi[b]:
            x = (f_target - lo[b]) / (hi[b] - lo[b])
            if best is None or abs(x - 0.5) < abs(best[1] - 0.5):
                best = (b, x)
    return best


def tune_band(ctx, f_target, workers=1):
    """(band, f0): the band with f_target nearest mid-range and its nearest fine code in 16..239.

    With workers > 1 each search round probes that many bands side by side (one ngspice thread
    each), and the neighbours' ends run as two decks."""
    lo_b, hi_b = 0, 63

    def mid(band):
        return sweep(ctx, [(band, 128)], tag=f"tune_mid{band}")[0]["f_hz"]

    # band search on fine 128
    while hi_b - lo_b > 1:
        probes = sorted({lo_b + (hi_b - lo_b) * (k + 1) // (workers + 1) for k in range(workers)}
                        - {lo_b, hi_b})
        with ThreadPoolExecutor(max_workers=len(probes)) as pool:
            f = dict(zip(probes, pool.map(mid, probes)))
        for m in probes:
            if f[m] < f_target:
                lo_b = m
            else:
                hi_b = m
                break

    # neighbours' fine ranges
    cand = sorted({max(0, lo_b - 1), lo_b, hi_b, min(63, hi_b + 1)})
    codes = [(b, f) for b in cand for f in (0, 255)]
    half = 2 * (len(cand) // 2)
    decks = {"tune_ends": codes} if workers == 1 else {"tune_ends_a": codes[:half], "tune_ends_b": codes[half:]}
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        rows = [r for part in pool.map(lambda tag: sweep(ctx, decks[tag], tag=tag), decks) for r in part]
    lo = {r["band"]: r["f_hz"] for r in rows if r["fine"] == 0}
    hi = {r["band"]: r["f_hz"] for r in rows if r["fine"] == 255}
    pick = pick_band(lo, hi, f_target)
    if pick is None:
        raise ValueError(f"{f_target:g} Hz is outside every band near band {lo_b} at {ctx.corner}")
    b, x = pick
    return b, int(round(min(max(x * 255, 16), 239)))


def tune_gain(ctx, b, f0, f_target):
    """(fine_real, k_dco_hz_per_lsb, power_mw) in band b around fine code f0."""
    # K_DCO from +/-16 LSB. A lead code goes first, because the first code of a deck follows the
    # start-up, whose slow thermal tail would bias K_DCO.
    rows = sweep(ctx, [(b, f0), (b, f0 - 16), (b, f0), (b, f0 + 16)], tag="tune_k")[1:]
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
    """Worst period error in ppm left T_SETTLE after a sweep step, against the last 8 periods."""
    global CYCLES
    worst = 0.0
    for a, f_guess in ((0, 1.5e9), (62, 4.4e9)):
        codes = [(a, 0), (a, 255), (a + 1, 255), (a + 1, 0)]
        keep, CYCLES = CYCLES, long_cycles
        try:
            segs = segments(codes, [f_guess] * 4)
            tag = f"settle{a}"
            ctx.run(tag, f"dco {tag}", body(ctx, codes, tag, [f_guess] * 4), includes=LEVEL)
        finally:
            CYCLES = keep
        w = wave.read_wrdata(ctx.folder / f"{tag}.txt", need=NEED)
        c = wave.crossings(w["time"], w["v(outp)"] - w["v(outn)"], 0.0, "rise")
        for (b, f), (s0, s1) in list(zip(codes, segs))[1:]:
            cc = c[(c >= s0) & (c <= s1)]
            if len(cc) < 20:
                raise wave.WaveformError(f"{tag}: band {b} fine {f}: {len(cc)} edges")
            settled = np.mean(np.diff(cc[-9:]))
            win = cc[cc >= s0 + T_SETTLE][:CYCLES + 1]
            dev = 1e6 * (np.mean(np.diff(win)) / settled - 1)
            print(f"dco: settle: band {b} fine {f}: {dev:+.0f} ppm of the period", file=sys.stderr)
            worst = max(worst, abs(dev))
    return worst


def main():
    ctx = ngspice.Context("dco", CELLS)
    if "--ends" in sys.argv:
        # bands 0, 1, 62 and 63 only, a quick range check
        r = {}
        for a in (0, 62):   # one deck each end: a jump across the bands would need a longer settle
            codes = [(a, 0), (a, 255), (a + 1, 255), (a + 1, 0)]
            r.update({(x["band"], x["fine"]): x["f_hz"] for x in sweep(ctx, codes, tag=f"ends{a}")})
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

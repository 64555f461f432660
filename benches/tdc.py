# ============================================================================
# tdc.py  signoff bench of the Vernier TDC level
# ============================================================================
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import sys
import time
import traceback

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from millv import ngspice, wave  # noqa: E402
import tdc_core  # noqa: E402

CELLS = tdc_core.CELLS
CONV_DECK = pathlib.Path(HERE) / "tdc_conv.sp"
SIGN_DECK = pathlib.Path(HERE) / "tdc_sign.sp"

# ---- the fixed set ---------------------------------------------------------------
FREE_NS = 14.0                 # free-running rings for R
RANGE_PS = 1280.0              # linear range, both signs
SATURATED_PS = 2000.0          # an input well beyond the range
SMALL_PS = (5.0, 20.0, 68.0, 100.0)
LOOP_PS = (-5.0, -5.0, -5.0, -99.0, -68.0, -53.0, -40.0, -30.0)   # slow settling run after its 100 ps step
SAMPLE_EDGES = 0.7             # lag sample's lateness in slow stage-edges (0.6-0.8 at the corners)
LAP_TOLERANCE = 0.1            # a lap count's step interval against the ring's direct lap
SWEEP_CHUNK = 12               # conversions a sweep deck


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def jobs_from_env(default):
    n = int(os.environ.get("JOBS") or default)
    if n < 1:
        raise ValueError(f"JOBS = {n}")
    return n


# ---- ring step -------------------------------------------------------------------
def schmitt(y, low, high):
    """Logic level of a waveform read with hysteresis: it changes only once the far threshold is crossed."""
    out = np.empty(len(y), dtype=int)
    state = int(y[0] > (low + high) / 2)
    for k, v in enumerate(y):
        if state and v < low:
            state = 0
        elif not state and v > high:
            state = 1
        out[k] = state
    return out


def laps_from_counts(w, vdd, names, t_from):
    """Times at which a 5-bit Gray count steps, and the count it steps to (binary). Each bit is read
    with hysteresis between 25% and 75% of vdd and timed where it crosses the far one: a pin that
    dwells at mid-level while its bit ripples gives one step, not a run of them."""
    t = w["time"]
    low, high = 0.25 * vdd, 0.75 * vdd
    bits = np.array([schmitt(w[f"v({n})"], low, high) for n in names])
    code = sum(bits[i] << i for i in range(len(names)))
    steps = np.nonzero(np.diff(code))[0]
    steps = steps[t[steps] > t_from]
    times = []
    for k in steps:
        bit = int(code[k] ^ code[k + 1]).bit_length() - 1
        y = w[f"v({names[bit]})"]
        level = high if bits[bit][k + 1] else low
        times.append(t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k]))
    return np.array(times), [tdc_core.gray_to_bin(int(c)) for c in code[steps + 1]]


def changed_bit(count):
    """Gray bit that changes on the step to binary count."""
    before = (count - 1) % 32
    return ((count ^ (count >> 1)) ^ (before ^ (before >> 1))).bit_length() - 1


def lap_from_counts(ring, ts, counts, lap):
    """Lap from the count's own steps: a least-squares line through the times of the steps that
    change Gray bit 0 or 1 against the count, with its own latency for bit 1. The higher bits
    ripple further and can dwell at mid-level for up to a lap before they settle, which the logic's
    sums over whole reference periods do not see. A skipped or doubled count, a bit 0 or 1 step
    more than LAP_TOLERANCE of the ring's direct lap off the line, or a fitted lap that far from
    the direct one raises."""
    if any((b - a) % 32 != 1 for a, b in zip(counts, counts[1:])):
        raise wave.WaveformError(f"{ring}: lap counts skip or repeat: {counts}")
    ts = np.asarray(ts)
    bits = np.array([changed_bit(c) for c in counts])
    low = bits <= 1
    if np.count_nonzero(low) < 6:
        raise wave.WaveformError(f"{ring}: {np.count_nonzero(low)} steps of Gray bits 0 and 1 in the window")
    index = np.arange(len(ts), dtype=float)
    a = np.column_stack([np.ones(len(ts)), index, (bits == 1).astype(float)])
    coef, *_ = np.linalg.lstsq(a[low], ts[low], rcond=None)
    residual = ts - a @ coef
    fitted = coef[1]
    if abs(fitted / lap - 1) > LAP_TOLERANCE or np.any(np.abs(residual[low]) > LAP_TOLERANCE * lap):
        raise wave.WaveformError(f"{ring}: count steps {np.round(np.diff(ts) * 1e12, 1).tolist()} ps against a lap "
                                 f"of {lap * 1e12:.1f} ps")
    late = ", ".join(f"{c} {r * 1e12:+.0f} ps" for c, r, b in zip(counts, residual, bits) if b > 1)
    log(f"tdc: {ring} count: bit 1 {coef[2] * 1e12:+.0f} ps against bit 0, largest residual "
        f"{np.max(np.abs(residual[low])) * 1e12:.1f} ps; steps of the higher bits off the line: {late or 'none'}")
    return fitted


def lap_figures(ctx):
    """R direct from the free-running rings, and R from their Gray lap counts (ls, lf)."""
    w = tdc_core.free_run(ctx, "free", window_ns=FREE_NS)
    t_from = (tdc_core.T0_NS + 2.0) * 1e-9
    r, lap_s, lap_f = tdc_core.r_direct(w, ctx.vdd, t_from)
    if r <= 0:
        raise wave.WaveformError(f"R = {r * 1e12:.2f} ps: the rings are swapped or stopped")
    laps = []
    for ring, pins, lap in (("slow", "ls", lap_s), ("fast", "lf", lap_f)):
        ts, counts = laps_from_counts(w, ctx.vdd, [f"{pins}{i}" for i in range(5)], t_from)
        laps.append(lap_from_counts(ring, ts, counts, lap))
    r_lap = (laps[0] - laps[1]) / 14.0
    log(f"tdc: laps {lap_s * 1e12:.1f} / {lap_f * 1e12:.1f} ps, R {r * 1e12:.3f} ps direct, "
        f"{r_lap * 1e12:.3f} ps from the counts")
    return r, r_lap, lap_s, lap_f


# ---- decks -----------------------------------------------------------------------
BANNER = re.compile(r"^\* ---- (.+?) -+\s*$")


def set_sections(text, bodies):
    """Deck text with the body of each named section (from its ruled title to the next) replaced."""
    out, current, seen = [], None, set()
    for ln in text.splitlines():
        m = BANNER.match(ln)
        if m:
            current = m.group(1)
            out.append(ln)
            if current in bodies:
                seen.add(current)
                out.append(bodies[current].rstrip("\n"))
                out.append("")
            continue
        if current not in bodies:
            out.append(ln)
    missing = set(bodies) - seen
    if missing:
        raise ValueError(f"deck has no section {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def inputs_text(dts_ps, period_ns=tdc_core.PERIOD_NS):
    """ref and div sources and the stop time for one conversion a period; None in dts_ps is a
    period without a div edge."""
    t_ref = [(tdc_core.T0_NS + k * period_ns) * 1e3 for k in range(len(dts_ps))]
    t_div = [t + dt for t, dt in zip(t_ref, dts_ps) if dt is not None]
    gaps = np.diff(t_div)
    if t_div and (t_div[0] < 500.0 or np.any(gaps < period_ns * 500.0 + 2 * tdc_core.EDGE_PS)):
        raise ValueError(f"div pulses overlap or start in the reset: {t_div}")
    t_stop = (tdc_core.T0_NS + len(dts_ps) * period_ns) * 1e3
    return "\n".join([f"Vref  refs 0 {tdc_core.clock_pwl(t_ref, period_ns)}",
                      f"Rref  refs ref {tdc_core.SOURCE_OHM}",
                      f"Vdiv  divs 0 {tdc_core.clock_pwl(t_div, period_ns)}",
                      f"Rdiv  divs div {tdc_core.SOURCE_OHM}",
                      f".tran 10p {t_stop:.0f}p 0 {tdc_core.TMAX_PS}p"]), t_ref


def conv_deck(ctx, dts_ps):
    inputs, t_ref = inputs_text(dts_ps)
    text = set_sections(CONV_DECK.read_text(), {
        "corner": ctx.header, "leaves": ctx.netlist + tdc_core.level_text(), "inputs": inputs,
        "operating point": tdc_core.nodesets(ctx.vdd, "xtdc.")})
    return text, t_ref


def run_deck(ctx, sub, name, text):
    folder = ctx.folder / sub
    t = time.time()
    out = ngspice.run(text, folder, name=name, nice=ctx.nice)
    log(f"tdc: {sub}/{name} {time.time() - t:.0f} s")
    return folder, out


# ---- conversions -------------------------------------------------------------------
def reading(word, r_ps, t_f_ps):
    """Signed reading in ps at the centre of its step, +/-inf when saturated or past the range's
    edge, None when the word decodes to no conversion (middle mode: e = 2 raw - 1 in R/2)."""
    if word is None or "undecided" in word:
        return None
    mag = tdc_core.decode(word, r_ps * 1e-12, t_f_ps * 1e-12)
    if mag is None:
        return None
    sign = 1.0 if word["sgn"] else -1.0
    if math.isinf(mag) or mag * 1e12 - r_ps / 2 > RANGE_PS:
        return sign * math.inf            # tdc_calc reads a sample past the range's edge as saturated
    # tdc_calc reads a catch-up below R/4 as 0, not as the other sign
    return sign * max(mag * 1e12 - r_ps / 2, 0.0)


def verdict(dt_ps, got_ps, r_ps):
    """None for a right conversion, else why it is wrong. dt None is a period without a div edge,
    which must read saturated with ref first."""
    outside = dt_ps is None or abs(dt_ps) > RANGE_PS
    if got_ps is None:
        return "no conversion"
    if outside:
        want = 1.0 if dt_ps is None or dt_ps > 0 else -1.0
        if not math.isinf(got_ps):
            return "read unsaturated"
        if np.sign(got_ps) != want:
            return "saturated with the wrong sign"
        return None
    if math.isinf(got_ps):
        got_ps = math.copysign(RANGE_PS, got_ps)      # tdc_calc's e for a saturated sample: the range's edge
    if abs(got_ps - dt_ps) > r_ps:
        return f"off by {(got_ps - dt_ps) / r_ps:+.2f} R"
    return None


def jump_steps(a, b, r_ps):
    """Jump of the reading between two inputs beyond the inputs' own step, in steps R; None when
    either did not convert or read saturated."""
    (dt_a, got_a), (dt_b, got_b) = a, b
    if got_a is None or got_b is None or math.isinf(got_a) or math.isinf(got_b):
        return None
    return abs((got_b - got_a) - (dt_b - dt_a)) / r_ps


def rows_from_wave(w, vdd, t_ref, dts_ps, r_ps, t_f_ps):
    """One row a period: dt, reading, tdc_en after ref (s), hold (s) and the verdict."""
    rises = wave.crossings(w["time"], w["v(tdc_en)"], vdd / 2, "rise")
    rows = []
    for k, (dt, c) in enumerate(zip(dts_ps, tdc_core.captures(w, vdd, t_ref, strict=False))):
        word, t_en, hold = c if c is not None else (None, None, None)
        got = reading(word, r_ps, t_f_ps)
        t0 = t_ref[k] * 1e-12
        rows.append({"dt": dt, "got": got, "t_en": t_en, "hold": hold, "word": word,
                     "wrong": verdict(dt, got, r_ps),
                     "rises": [x - t0 for x in rises if t0 < x < t0 + tdc_core.PERIOD_NS * 1e-9]})
    return rows


def describe(row):
    dt = "no div" if row["dt"] is None else f"{row['dt']:9.2f} ps"
    got = "none" if row["got"] is None else f"{row['got']:9.2f} ps"
    word = row["word"]
    if word is None:
        rises = row.get("rises", [])
        at = f" ({', '.join(f'{x * 1e9:.3f}' for x in rises)} ns after ref)" if rises else ""
        return f"tdc: {dt} -> {got}, tdc_en rose {len(rises)} times in the period{at}"
    laps, position = tdc_core.word_laps(word), tdc_core.word_position(word)
    bits = (f"th {tdc_core.bits(word, 'th', 14):014b} (n {tdc_core.first_flag(tdc_core.bits(word, 'th', 14))}), "
            f"u1-7 {''.join(str(word[b]) for b in tdc_core.PHASE)} nfa {word['nfa1']}{word['nfa0']} "
            f"(laps {laps}, P {position}), sgn {word['sgn']} maxf {word['maxf']}")
    extra = f", undecided {' '.join(word['undecided'])}" if "undecided" in word else ""
    return (f"tdc: {dt} -> {got}, {bits}, tdc_en {row['t_en'] * 1e9:.3f} ns, hold {row['hold'] * 1e12:.0f} ps"
            f"{extra}{'' if row['wrong'] is None else ', WRONG: ' + row['wrong']}")


def word_laps(row):
    return None if row["word"] is None else tdc_core.word_laps(row["word"])


def ladders(pairs):
    """Pairs that share an input joined into runs of consecutive inputs: one a lap boundary and sign."""
    runs = []
    for i, j in pairs:
        if runs and runs[-1][-1] == i:
            runs[-1].append(j)
        else:
            runs.append([i, j])
    return runs


def boundary_notes(rows, pairs):
    """Lap counts along each boundary's inputs, and a note for a boundary whose inputs all read one
    count (the ladder missed the count's step)."""
    notes = []
    for run in ladders(pairs):
        laps = [word_laps(rows[k]) for k in run]
        inputs = ", ".join(f"{rows[k]['dt']:.1f}" for k in run)
        log(f"tdc: lap boundary inputs {inputs} ps read laps {laps}")
        if None not in laps and len(set(laps)) == 1:
            notes.append(f"the inputs {rows[run[0]]['dt']:.1f} to {rows[run[-1]]['dt']:.1f} ps all read lap "
                         f"count {laps[0]}: the count's step lies outside them")
    return notes


def sample_lateness(rows, lap_s_ps):
    """Bounds on the lag sample's lateness in slow stage-edges from the sample positions of the
    right conversions inside the range: P = floor(|t_in| / t_s + lateness)."""
    t_s = lap_s_ps / 14.0
    lo, hi = -math.inf, math.inf
    for row in rows:
        if row["wrong"] is not None or row["word"] is None or row["dt"] is None or math.isinf(row["got"]):
            continue
        position = tdc_core.word_position(row["word"])
        if position is None:
            continue
        x = abs(row["dt"]) / t_s
        lo, hi = max(lo, position - x), min(hi, position + 1 - x)
    return lo, hi


def conversion_figures(rows, pairs, r_ps):
    """wrong_conversions, lap_jump_max_steps, capture_hold_ps and tdc_en_ns from every row; a
    figure that cannot be formed is None, with its reason in notes."""
    notes = []
    figures = {"wrong_conversions": sum(1 for row in rows if row["wrong"] is not None)}
    jumps = [jump_steps((rows[i]["dt"], rows[i]["got"]), (rows[j]["dt"], rows[j]["got"]), r_ps) for i, j in pairs]
    if not pairs or any(x is None for x in jumps):
        notes.append("a lap boundary pair did not convert or read saturated")
        figures["lap_jump_max_steps"] = None
    else:
        figures["lap_jump_max_steps"] = max(jumps)
    holds = [row["hold"] for row in rows if row["hold"] is not None and math.isfinite(row["hold"])]
    figures["capture_hold_ps"] = min(holds) * 1e12 if holds else None
    if not holds:
        notes.append("no captured word changed after its tdc_en")
    if any(row["t_en"] is None for row in rows):
        notes.append("a period without exactly one tdc_en")
        figures["tdc_en_ns"] = None
    else:
        figures["tdc_en_ns"] = max(row["t_en"] for row in rows) * 1e9
    return figures, notes


def set_a():
    """The part of the fixed set that needs no ring figure, so it runs beside the free run: the
    slow loop's sequence, small inputs (the first two right after a saturated input of the other
    sign) and a period without a div edge."""
    a = list(LOOP_PS)
    a += [SATURATED_PS, -SMALL_PS[0], -SATURATED_PS, SMALL_PS[0]]
    a += [SMALL_PS[1], -SMALL_PS[1], SMALL_PS[2], SMALL_PS[3], -SMALL_PS[3]]
    return a + [None]


def lap_boundaries(lap_s_ps):
    """Inputs at which the slow lap count steps: the lag sample reaching slow stage-edges 6 and 20
    (SAMPLE_EDGES late), inside the range."""
    t_s = lap_s_ps / 14.0
    edges = [tdc_core.LAP_EDGE + 14 * k for k in range(2)]
    return [(e - SAMPLE_EDGES) * t_s for e in edges if (e - SAMPLE_EDGES) * t_s <= RANGE_PS]


def set_b(r_ps, lap_s_ps):
    """The part built from R and the slow lap, and its lap boundary pairs (i, j): at every slow-lap
    boundary in the range, inputs R/2 below and above it and half a slow stage further out, as
    consecutive pairs, both halves of the lap, and the saturation edge, with each end of the range
    right after a saturated input of the other sign."""
    b, pairs = [], []
    t_s = lap_s_ps / 14.0
    for edge in lap_boundaries(lap_s_ps):
        for sign in (1.0, -1.0):
            ladder = [x for x in (edge - t_s / 2, edge - r_ps / 2, edge + r_ps / 2, edge + t_s / 2) if x <= RANGE_PS]
            pairs += [(len(b) + i, len(b) + i + 1) for i in range(len(ladder) - 1)]
            b += [sign * x for x in ladder]
    b += [0.25 * lap_s_ps, -0.25 * lap_s_ps, 0.75 * lap_s_ps, -0.75 * lap_s_ps]
    b += [RANGE_PS - r_ps, RANGE_PS + r_ps, -RANGE_PS]
    b += [-(RANGE_PS - r_ps), -(RANGE_PS + r_ps), RANGE_PS]
    return b, pairs


def convert(ctx, sub, dts_ps):
    text, t_ref = conv_deck(ctx, dts_ps)
    folder, _ = run_deck(ctx, sub, "tdc_conv", text)
    vecs = [f"v({n})" for n in tdc_core.WORD + ["tdc_en"]]
    return wave.read_wrdata(folder / "tdc_conv.txt", need=vecs), t_ref


# ---- front-end offset ----------------------------------------------------------------
SIGN_RUN = re.compile(r"^sign_run\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def sign_zero(text, span_ps=20.0, steps=7):
    """Input time at which the sign verdict flips, from the sign deck's log: every run's verdict
    must be decided, both ends right, and the deck's bisection the same as one redone here."""
    runs = []
    for ln in text.splitlines():
        if ln.startswith("sign_run"):
            m = SIGN_RUN.match(ln)
            if not m:
                raise wave.WaveformError(f"sign deck: garbled line {ln!r}")
            try:
                k, dt, vq, vqb, vh = (float(x) for x in m.groups())
            except ValueError as e:
                raise wave.WaveformError(f"sign deck: not a number in {ln!r}") from e
            runs.append((int(k), dt, vq, vqb, vh))
    if [k for k, *_ in runs] != list(range(-2, steps)):
        raise wave.WaveformError(f"sign deck: runs {[k for k, *_ in runs]}, want -2 to {steps - 1}")
    lo, hi = -span_ps, span_ps
    for k, dt, vq, vqb, vh in runs:
        q, qb = vq > vh / 2, vqb > vh / 2
        if q == qb:
            raise wave.WaveformError(f"sign deck: undecided at {dt} ps (q {vq:.3g} V, qb {vqb:.3g} V)")
        want = lo if k == -2 else hi if k == -1 else 0.5 * (lo + hi)
        if abs(dt - want) > 1e-6:
            raise wave.WaveformError(f"sign deck: run {k} at {dt} ps, the bisection gives {want} ps")
        if k == -2 and q:
            raise wave.WaveformError(f"sign deck: div first by {span_ps} ps read ref first")
        if k == -1 and not q:
            raise wave.WaveformError(f"sign deck: ref first by {span_ps} ps read div first")
        if k >= 0:
            lo, hi = (lo, dt) if q else (dt, hi)
    return 0.5 * (lo + hi)


def fe_offset(ctx):
    text = set_sections(SIGN_DECK.read_text(), {"corner": ctx.header, "leaves": ctx.netlist})
    _, out = run_deck(ctx, "sign", "tdc_sign", text)
    return sign_zero(out)


# ---- runs ----------------------------------------------------------------------------
def cpu_children():
    u = resource.getrusage(resource.RUSAGE_CHILDREN)
    return u.ru_utime + u.ru_stime


def print_figures(figures, names):
    failed = []
    for name in names:
        if figures.get(name) is None:
            failed.append(name)
        else:
            wave.figure(name, figures[name])
    return failed


def bench(ctx, jobs):
    """The fixed set: deck a and the front end's zero beside the free run and deck b."""
    figures, notes = {}, []
    rings = {}

    def rings_then_b():
        r, r_lap, lap_s, lap_f = lap_figures(ctx)
        rings.update(r=r * 1e12, r_lap=r_lap * 1e12, lap_s=lap_s * 1e12, lap_f=lap_f * 1e12)
        rings["b"], rings["pairs"] = set_b(rings["r"], rings["lap_s"])
        return convert(ctx, "conv_b", rings["b"])

    # deck b waits for the free run and has four more conversions at the fast corner, so the
    # front end's zero follows deck a
    def a_then_zero():
        try:
            return convert(ctx, "conv_a", a)
        finally:
            try:
                rings["fe_offset"] = fe_offset(ctx)
            except Exception:
                log(traceback.format_exc())

    a = set_a()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        fa = pool.submit(a_then_zero)
        fb = pool.submit(rings_then_b)
        results = {}
        for key, fut in (("a", fa), ("b", fb)):
            try:
                results[key] = fut.result()
            except Exception:
                log(traceback.format_exc())
                results[key] = None

    figures["fe_offset_ps"] = rings.get("fe_offset")
    if "r" in rings:
        figures["r_ps"] = rings["r"]
        figures["r_lap_error_pct"] = abs(rings["r_lap"] - rings["r"]) / rings["r"] * 100
    if "r" in rings and results["a"] is not None and results["b"] is not None:
        rows = []
        for key, dts in (("a", a), ("b", rings["b"])):
            w, t_ref = results[key]
            part = rows_from_wave(w, ctx.vdd, t_ref, dts, rings["r"], rings["lap_f"])
            rows += [dict(row, deck=key) for row in part]
        pairs = [(len(a) + i, len(a) + j) for i, j in rings["pairs"]]
        for row in rows:
            log(describe(row))
        conv, notes = conversion_figures(rows, pairs, rings["r"])
        figures.update(conv)
        notes += boundary_notes(rows, pairs)
        lo, hi = sample_lateness(rows, rings["lap_s"])
        span = (f"by {lo:.2f} to {hi:.2f}" if lo <= hi
                else f"by no single value (at least {lo:.2f} for one conversion, below {hi:.2f} for another)")
        log(f"tdc: lag sample late {span} slow stage-edges from the right conversions' positions "
            f"(boundaries placed at {SAMPLE_EDGES})")
        log(f"tdc: {len(rows)} conversions, {conv['wrong_conversions']} wrong")
    else:
        notes.append("the conversions or the ring figures did not run")
    return figures, notes


def sweep(ctx, first_ps, last_ps, jobs, chunk=SWEEP_CHUNK):
    """The range in R/2 steps, chunk conversions a deck, up to jobs decks at once (the recorded
    long run, not a signoff bench)."""
    r, _, _, lap_f = lap_figures(ctx)
    r_ps, t_f_ps = r * 1e12, lap_f * 1e12
    step = r_ps / 2
    dts = [float(x) for x in np.arange(first_ps, last_ps + step / 2, step)]
    parts = [dts[k:k + chunk] for k in range(0, len(dts), chunk)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [pool.submit(convert, ctx, f"sweep_{k:03d}", part) for k, part in enumerate(parts)]
        rows = []
        for k, (part, fut) in enumerate(zip(parts, futs)):
            w, t_ref = fut.result()
            done = rows_from_wave(w, ctx.vdd, t_ref, part, r_ps, t_f_ps)
            for row in done:
                log(describe(row))
            rows += done
            log(f"tdc sweep: deck {k + 1} of {len(parts)}, {len(rows)} conversions, "
                f"{sum(1 for row in rows if row['wrong'] is not None)} wrong")
    figures, notes = conversion_figures(rows, [(i, i + 1) for i in range(len(rows) - 1)], r_ps)
    wave.figure("sweep_points", len(rows))
    failed = print_figures(figures, ["wrong_conversions", "lap_jump_max_steps", "tdc_en_ns"])
    for note in notes:
        log(f"tdc sweep: {note}")
    return 1 if failed else 0


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--sweep":
        ctx = ngspice.Context(os.environ.get("RUN_NAME") or "tdc_sweep", CELLS)
        first, last = (float(x) for x in (sys.argv[2:4] if len(sys.argv) >= 4 else (-RANGE_PS, RANGE_PS)))
        log(f"tdc sweep: corner {ctx.corner}, {first:g} to {last:g} ps, folder {ctx.folder}")
        t = time.time()
        rc = sweep(ctx, first, last, jobs_from_env(1))
        log(f"tdc sweep: {time.time() - t:.0f} s, ngspice CPU {cpu_children():.0f} s")
        return rc
    ctx = ngspice.Context(os.environ.get("RUN_NAME") or "tdc", CELLS)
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

    jobs = jobs_from_env(2)
    figures, notes = bench(ctx, jobs)
    figures["device_count"] = tdc_core.device_count()
    failed = print_figures(figures, ["r_ps", "r_lap_error_pct", "wrong_conversions", "lap_jump_max_steps",
                                     "capture_hold_ps", "tdc_en_ns", "fe_offset_ps", "device_count"])
    for note in notes:
        log(f"tdc: {note}")
    log(f"tdc: total {time.time() - t_all:.0f} s, ngspice CPU {cpu_children():.0f} s, {jobs} at once")
    if failed:
        log(f"tdc: not measured: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

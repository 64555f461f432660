# ============================================================================
# tdc_ta.py  time amplifier gain and offset after replica trim
# ============================================================================
import json
import pathlib
import re
import sys
import time

import numpy as np

from millv import ngspice, wave

BENCH     = "tdc_ta"
CELLS     = ["time_amp", "ta_replica", "arbiter_a"]
DECK      = pathlib.Path(__file__).resolve().parent / "tdc_ta.sp"
POINTS_PS = [-100.0, -60.0, -30.0, -10.0, 10.0, 30.0, 60.0, 100.0]
CODE_BITS = 6
RACES     = 2 * CODE_BITS
REPEAT_PS = 0.01        # a repeated race gives the same skew when the mismatch draws held
POWER_PERIOD_S = 10e-9
POWER_STOP_S   = 30e-9
RACE_WAVES = ["v(ref)", "v(rep_ra)", "v(rep_rb)", "v(rep_q)", "v(ta_up)", "v(xtarep.clk)"]


def log(*a):
    print(*a, file=sys.stderr, flush=True)


# ---- deck -----------------------------------------------------------------------
def sections(text):
    """{title: (first line, end line)} of the deck's ruled sections ('* ---- title ---')."""
    lines = text.splitlines(keepends=True)
    marks = [(k, m.group(1)) for k, ln in enumerate(lines)
             for m in [re.match(r"\* ---- (.+?) -+\s*$", ln)] if m]
    out = {}
    for (k, title), nxt in zip(marks, marks[1:] + [(len(lines), None)]):
        out[title] = (k, nxt[0])
    return lines, out


def deck_text(text, header, netlist, settings):
    """The deck with the corner and cells sections replaced and the run settings set."""
    lines, sec = sections(text)
    for need in ("corner", "cells", "circuit", "run", "set-up"):
        if need not in sec:
            raise wave.WaveformError(f"tdc_ta.sp has no section '{need}'")
    run_lines = lines[sec["run"][0] + 1:sec["run"][1]]
    names = [m.group(1) for ln in run_lines for m in [re.match(r"set (\w+) = ", ln)] if m]
    unknown = set(settings) - set(names)
    if unknown:
        raise wave.WaveformError(f"tdc_ta.sp sets no {', '.join(sorted(unknown))}")
    run_lines = [f"set {m.group(1)} = {settings[m.group(1)]}\n"
                 if (m := re.match(r"set (\w+) = ", ln)) and m.group(1) in settings else ln
                 for ln in run_lines]
    c, s, r = sec["corner"], sec["cells"], sec["run"]
    return "".join(lines[:c[0] + 1] + [header.rstrip("\n") + "\n\n"]
                   + lines[s[0]:s[0] + 1] + [netlist.rstrip("\n") + "\n\n"]
                   + lines[s[1]:r[0] + 1] + run_lines + lines[r[1]:])


def run_deck(ctx, name="tdc_ta", **settings):
    """Run the deck at the context's corner in its folder; its outputs land there too."""
    settings = {"out": ".", **settings}
    if "points" in settings:
        settings["points"] = "( " + " ".join(f"{x:g}" for x in settings["points"]) + " )"
    for f in ["races.txt", "gain.txt", "power.txt"] + [p.name for p in ctx.folder.glob("race_*.txt")]:
        (ctx.folder / f).unlink(missing_ok=True)
    text = deck_text(DECK.read_text(), ctx.header, ctx.netlist, settings)
    return ngspice.run(text, ctx.folder, name=name, nice=ctx.nice)


# ---- races ------------------------------------------------------------------------
def read_races(path, repeat=True):
    """Race rows (race, chop, trial, up, skew s, clock s), the trim codes and the gain code."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise wave.WaveformError(f"{path}: no race table")
    rows, trim, gain, done = [], None, None, False
    lines = path.read_text().splitlines()
    first = next((k for k, ln in enumerate(lines) if not ln.startswith("#")), len(lines))
    for k, ln in enumerate(lines[first:], start=first + 1):
        t = ln.split()
        try:
            if t[:1] == ["race"] and len(t) == 9:
                rows.append((int(t[1]), int(t[2]), int(t[3]), int(t[4]), float(t[5]), float(t[6])))
            elif t[:1] == ["trim"] and len(t) == 4:
                trim = tuple(int(x) for x in t[1:])
            elif t[:1] == ["gain"] and len(t) == 2:
                gain = int(t[1])
            elif t == ["done"]:
                done = True
            else:
                raise ValueError
        except ValueError as e:
            raise wave.WaveformError(f"{path}:{k}: unreadable line {ln!r}") from e
    want = RACES + (1 if repeat else 0)
    if [r[0] for r in rows] != list(range(want)):
        raise wave.WaveformError(f"{path}: races {[r[0] for r in rows]}, {want} in order needed")
    if trim is None or gain is None or not done:
        raise wave.WaveformError(f"{path}: the deck did not end (trim {trim}, gain {gain}, done {done})")
    return rows, trim, gain


def replay_trim(rows):
    """The successive approximation again from the verdicts: the trial codes must be those the
    deck raced, and the codes of both chop states and the applied mean follow."""
    codes = []
    for chop in (0, 1):
        code = 0
        mine = [r for r in rows if r[0] < RACES and r[1] == chop]
        if len(mine) != CODE_BITS:
            raise wave.WaveformError(f"chop {chop}: {len(mine)} races, {CODE_BITS} needed")
        for bit, r in zip(reversed(range(CODE_BITS)), mine):
            trial = code | (1 << bit)
            if r[2] != trial:
                raise wave.WaveformError(f"race {r[0]} raced code {r[2]}, the search gives {trial}")
            if r[3] ^ chop:
                code = trial
        codes.append(code)
    return codes[0], codes[1], int(np.floor((codes[0] + codes[1]) / 2 + 0.5))


def race_verdict(w, vdd):
    """ta_up and t_ra - t_rb of one race wave. The verdict clock must rise once, before the end;
    before it the latch holds its operating-point state, so ta_up is judged from the clock on,
    where it may change once and must then hold. The clock must come while ref is high."""
    h = vdd / 2
    t = w["time"]
    clk = wave.crossings(t, w["v(xtarep.clk)"], h, "rise")
    if len(clk) != 1 or clk[0] > t[-1] - 100e-12:
        raise wave.WaveformError(f"the verdict clock did not rise once within the race ({len(clk)} edges)")
    ref_fall = wave.crossings(t, w["v(ref)"], h, "fall")
    if len(ref_fall) and ref_fall[0] < clk[0]:
        raise wave.WaveformError("the verdict clock came after ref fell")
    ra = wave.crossings(t, w["v(rep_ra)"], h, "rise")
    rb = wave.crossings(t, w["v(rep_rb)"], h, "rise")
    if len(ra) != 1 or len(rb) != 1:
        raise wave.WaveformError(f"race edges ra {len(ra)}, rb {len(rb)}; one each needed")
    if ra[0] > clk[0] or rb[0] > clk[0]:
        raise wave.WaveformError("the race ended after the verdict clock")
    up_end = w["v(ta_up)"][-1]
    if 0.2 * vdd < up_end < 0.8 * vdd:
        raise wave.WaveformError(f"ta_up at {up_end:.3f} V, neither 0 nor 1")
    moves = wave.crossings(t, w["v(ta_up)"], h, "both")
    if np.sum(moves > clk[0]) > 1:
        raise wave.WaveformError(f"ta_up toggled {np.sum(moves > clk[0])} times after the clock")
    return int(up_end > h), float(ra[0] - rb[0]), float(clk[0])


def check_races(folder, rows, vdd):
    """Each race's wave against its row of the table."""
    for r in rows:
        race, chop, trial, up, skew, t_clk = r
        try:
            w = wave.read_wrdata(pathlib.Path(folder) / f"race_{race}.txt", need=RACE_WAVES)
            got_up, got_skew, got_clk = race_verdict(w, vdd)
        except wave.WaveformError as e:
            raise wave.WaveformError(f"race {race} (code {trial}, chop {chop}): {e}") from e
        if got_up != up or abs(got_skew - skew) > 1e-15 or abs(got_clk - t_clk) > 1e-13:
            raise wave.WaveformError(f"race {race}: the wave gives ta_up {got_up}, skew "
                                     f"{got_skew * 1e12:+.4f} ps, the table {up}, {skew * 1e12:+.4f} ps")


def check_repeat(rows):
    """The 13th race runs race 0 again, after the whole search, in the same process."""
    first, again = rows[0], rows[RACES]
    if again[1:4] != first[1:4] or abs(again[4] - first[4]) > REPEAT_PS * 1e-12:
        raise wave.WaveformError(f"race 0 again: code {again[2]} chop {again[1]} ta_up {again[3]} "
                                 f"skew {again[4] * 1e12:+.4f} ps against {first[4] * 1e12:+.4f} ps")
    return (again[4] - first[4]) * 1e12


# ---- gain ----------------------------------------------------------------------
def spacings_from_wave(w, vdd, n):
    # lag minus lead, in and out; every signal rises exactly n times
    h = vdd / 2
    e = {s: wave.crossings(w["time"], w[f"v({s})"], h, "rise") for s in ("lead", "lag", "outp", "outn")}
    for s, c in e.items():
        if len(c) != n:
            raise wave.WaveformError(f"{s}: {len(c)} rising edges, {n} needed")
    return e["lag"] - e["lead"], e["outn"] - e["outp"]


def segment_gains(din, dout):
    # points in the order of their input spacing
    din = np.asarray(din, float)
    dout = np.asarray(dout, float)
    if din.shape != dout.shape or din.size < 2:
        raise wave.WaveformError(f"need two or more matched points, got {din.size} and {dout.size}")
    o = np.argsort(din)
    dx, dy = np.diff(din[o]), np.diff(dout[o])
    if np.any(dx < 1e-12):
        raise wave.WaveformError("adjacent input spacings under 1 ps apart: no segment gain")
    return list(dy / dx)


def offset_ps(din, dout):
    # input-referred: -intercept / slope of a line fit
    din = np.asarray(din, float)
    dout = np.asarray(dout, float)
    if din.size < 2 or np.ptp(din) < 1e-12:
        raise wave.WaveformError("offset needs two or more distinct input points")
    slope, icpt = np.polyfit(din, dout, 1)
    if slope <= 0:
        raise wave.WaveformError(f"fitted slope {slope:.3f}: the amplifier does not keep the sign")
    return float(-icpt / slope * 1e12)


def gain_spacings(folder, vdd, n):
    w = wave.read_wrdata(pathlib.Path(folder) / "gain.txt", need=["v(lead)", "v(lag)", "v(outp)", "v(outn)"])
    return spacings_from_wave(w, vdd, n)


# ---- power ---------------------------------------------------------------------
def power_mw(folder):
    w = wave.read_wrdata(pathlib.Path(folder) / "power.txt", need=["v(vdd)", "i(vdd)"])
    return 1e3 * wave.mean_power(w["time"], w["v(vdd)"], w["i(vdd)"], POWER_PERIOD_S, POWER_STOP_S)


# ---- bench ---------------------------------------------------------------------
def measure(ctx, power=False, points_ps=POINTS_PS):
    """Trim search, gain sweep and (without a seed) power in one ngspice run."""
    t0 = time.time()
    run_deck(ctx, points=points_ps, power=int(power))
    rows, trim, gain_code = read_races(ctx.folder / "races.txt")
    check_races(ctx.folder, rows, ctx.vdd)
    c0, c1, code = replay_trim(rows)
    if (c0, c1, code) != trim or gain_code != code:
        raise wave.WaveformError(f"the deck applied {trim} and gain code {gain_code}, the verdicts give "
                                 f"{(c0, c1, code)}")
    repeat_ps = check_repeat(rows)
    for r in rows[:RACES]:
        log(f"  chop {r[1]} trial {r[2]:2d}: ta_up {r[3]}, t_ra - t_rb {r[4] * 1e12:+.2f} ps")
    log(f"tdc_ta: {ctx.corner} seed {ctx.seed}: codes chop0 {c0}, chop1 {c1}, applied {code}; "
        f"verdict clock {(rows[0][5] - 315e-12) * 1e9:.3f} ns after ref; race 0 again {repeat_ps:+.4f} ps")
    din, dout = gain_spacings(ctx.folder, ctx.vdd, len(points_ps))
    g = segment_gains(din, dout)
    off = offset_ps(din, dout)
    for dt, a, b in zip(points_ps, din, dout):
        log(f"  dt {dt:+6.1f} ps: in {a * 1e12:+8.3f} ps, out {b * 1e12:+9.3f} ps")
    log(f"  segment gains {' '.join(f'{x:.4f}' for x in g)}; offset {off:+.3f} ps (input-referred)")
    p = power_mw(ctx.folder) if power else None
    summary = {"corner": ctx.corner, "seed": ctx.seed, "code_chop0": c0, "code_chop1": c1,
               "code": code, "points_ps": list(points_ps), "din_ps": [x * 1e12 for x in din],
               "dout_ps": [x * 1e12 for x in dout], "segment_gain": g, "offset_ps": off,
               "races": rows, "repeat_ps": repeat_ps, "power_mw": p, "seconds": time.time() - t0}
    (ctx.folder / "ta_summary.json").write_text(json.dumps(summary, indent=1))
    return g, off, p


def trim_summary(ctx, points_ps=POINTS_PS):
    """measure without power, and the summary it writes (codes, transfer points, offset)."""
    measure(ctx, power=False, points_ps=points_ps)
    return json.loads((ctx.folder / "ta_summary.json").read_text())


def ta_figures(ctx, points_ps=POINTS_PS):
    g, off, _ = measure(ctx, power=False, points_ps=points_ps)
    return g, off


def main():
    ctx = ngspice.Context(BENCH, CELLS)
    t0 = time.time()
    try:
        g, off, p = measure(ctx, power=not ctx.seed)
        if not np.all(np.isfinite(g + [off] + ([p] if p is not None else []))):
            raise wave.WaveformError(f"a figure is not finite: gains {g}, offset {off}, power {p}")
    except (ngspice.SimError, wave.WaveformError) as e:
        log(f"tdc_ta: {e}")
        return 1
    for x in g:
        wave.figure("ta_gain", x)
    wave.figure("ta_offset_ps", off)
    if p is not None:
        wave.figure("ta_power_mw", p)
    log(f"tdc_ta: {ctx.corner} done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# div.py  dividers, bias and buffers on transistors
# ============================================================================
import pathlib
import sys

import numpy as np

from millv import ngspice, wave
from millv.ngspice import deck_sections as sections

CELLS = ["cml_div4", "cmos_div678", "bias"]
DECK = pathlib.Path(__file__).resolve().with_name("div_count.sp")
SAVED = "v(o0p) v(o0n) v(xdv.ck) v(div) v(restart) v(vdd4) i(vdd4) v(vdd6) i(vdd6) v(inp) v(inn)"
DCO_CELLS = ["dco_ring", "band_dac", "fine_dac"]
DCO_LEVEL = ["spice/dco.sp"]


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def leaf_includes(ctx, cells):
    """Schematic includes for leaves missing from the netlist."""
    return [f"spice/{c}.sp" for c in cells if f".subckt {c} " not in ctx.netlist.lower()]


def pwl(points):
    return "PWL(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in points) + ")"


# ---- bias ------------------------------------------------------------------
def bias_deck(vdd, vcc, t_ramp=200e-9, t_stop=2e-6):
    """Supply ramp from 0, each output into a diode NMOS through a 0 V sense."""
    loads = "".join(
        f"Vs_{n} ib_{n} d_{n} 0\nXMl_{n} d_{n} d_{n} 0 0 sg13_lv_nmos w=2u l=1u\n"
        for n in ("dco", "div", "ob", "tdc"))
    return f"""
Vdd vdd 0 PWL(0 0 {t_ramp:g} {vdd})
Vcc vcc 0 PWL(0 0 {t_ramp:g} {vcc})
Xb vdd ib_dco ib_div ib_ob ib_tdc vdd vcc 0 bias
{loads}
.tran 1n {t_stop:g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata bias.txt v(vdd) i(vdd) i(vs_dco) i(vs_div) i(vs_ob) i(vs_tdc)
.endc
"""


def bias_measure(path, vdd, t_ramp=200e-9):
    """(min uA, max uA, power mW, start us), start when all outputs are within 10%."""
    w = wave.read_wrdata(path, need=("i(vs_dco)", "i(vs_div)", "i(vs_ob)", "i(vs_tdc)", "i(vdd)"))
    t = w["time"]
    t1 = t[-1]
    t0 = t1 - 200e-9
    m = (t >= t0)
    finals, starts = [], []
    for n in ("dco", "div", "ob", "tdc"):
        i = w[f"i(vs_{n})"]
        f = float(np.mean(i[m]))
        if not f > 1e-6:
            raise wave.WaveformError(f"bias output {n} carries {f:g} A: the bias did not start")
        finals.append(f)
        off = np.nonzero(np.abs(i - f) > 0.1 * f)[0]
        starts.append(t[off[-1] + 1] if len(off) else t[0])
    if max(starts) > t0:
        raise wave.WaveformError("bias still settling in the last 200 ns")
    p = wave.mean_power(t, w["v(vdd)"], w["i(vdd)"], t0, t1)
    # output currents come from vdd through the mirrors and count as bias power
    return min(finals) * 1e6, max(finals) * 1e6, p * 1e3, (max(starts) - t_ramp) * 1e6


def run_bias(ctx):
    ctx.run("bias", "bias start-up from a supply ramp", bias_deck(ctx.vdd, ctx.vcc))
    return bias_measure(ctx.folder / "bias.txt", ctx.vdd)


# ---- clock source ----------------------------------------------------------
SOURCE_CODES = ((0, 0), (16, 128), (32, 128), (48, 128), (63, 255))   # (band, fine)
SOURCE_START = 6e-9       # s, ring start-up
SOURCE_SETTLE = 1.5e-9    # s, after a code step
SOURCE_WINDOW = 4e-9      # s, measured a code, 5 cycles of band 0 at slow
SOURCE_CYCLES = 3         # fewer whole cycles in a window is a stopped ring
SOURCE_STEP = 4e-12       # s, 40 steps a cycle of the fastest ring (fast, -40 C)
CODE_EDGE = 20e-12        # s, code bit edges
ROUTE_F = 15e-15          # F, Ccw_bufp and Ccw_outp of dco_ring


def source_windows():
    """(start, end) of each code's measured window; the code steps at start - SOURCE_SETTLE."""
    t = SOURCE_START
    out = []
    for _ in SOURCE_CODES:
        out.append((t + SOURCE_SETTLE, t + SOURCE_SETTLE + SOURCE_WINDOW))
        t += SOURCE_SETTLE + SOURCE_WINDOW
    return out


def code_sources(vdd):
    """PWL sources of the band and fine bits, one code a window."""
    steps = [a - SOURCE_SETTLE for a, _ in source_windows()]
    lines = []
    for name, width, pick in (("b", 6, 0), ("f", 8, 1)):
        for k in range(width):
            level = [(code[pick] >> k) & 1 for code in SOURCE_CODES]
            pts = [(0.0, level[0] * vdd)]
            for i in range(1, len(level)):
                if level[i] != level[i - 1]:
                    pts += [(steps[i], level[i - 1] * vdd), (steps[i] + CODE_EDGE, level[i] * vdd)]
            lines.append(f"V{name}{k} {name}{k} 0 {pwl(pts)}")
    return "\n".join(lines)


def source_deck(vdd, vcc):
    """The DCO level at five codes, both buffers unloaded but for their routes."""
    t_stop = source_windows()[-1][1]
    return f"""
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xb vdd ib_dco ib_div ib_ob ib_tdc vdd vcc 0 bias
XMl1 ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u
XMl2 ib_ob ib_ob 0 0 sg13_lv_nmos w=2u l=1u
XMl3 ib_tdc ib_tdc 0 0 sg13_lv_nmos w=2u l=1u
{code_sources(vdd)}
Xdco b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ib_dco outp outn bufp bufn vcc vdd 0 dco
* p1 at vcc fails the operating point at fast, 125 C: start 50 mV below
.ic v(xdco.xring.p1)={vcc - 0.05:.4g} v(xdco.xring.n1)={vcc - 0.3:.4g}
.option method=trap
.tran {SOURCE_STEP:.4g} {t_stop:.6g} 0 {SOURCE_STEP:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata source.txt v(bufp) v(bufn) v(outp) v(outn)
.endc
"""


def cycle_mean(t, y, t0, t1):
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    return float(np.trapezoid(np.interp(grid, t, y), grid) / (t1 - t0))


def source_measure(path, windows):
    """{pair: (common mode V, least single-ended peak-to-peak V)} over whole cycles of every window."""
    w = wave.read_wrdata(path, need=("v(bufp)", "v(bufn)", "v(outp)", "v(outn)"))
    t = w["time"]
    out = {}
    for pair in ("buf", "out"):
        vp, vn = w[f"v({pair}p)"], w[f"v({pair}n)"]
        means, swings = [], []
        for t0, t1 in windows:
            m = (t >= t0) & (t <= t1)
            c = wave.crossings(t[m], (vp - vn)[m], 0.0, "rise")
            if len(c) < SOURCE_CYCLES + 1:
                raise wave.WaveformError(f"{pair}p: {max(len(c) - 1, 0)} whole cycles in {t0:g}..{t1:g} s, "
                                         f"the DCO does not run")
            k = (t >= c[0]) & (t <= c[-1])
            means.append(cycle_mean(t, (vp + vn) / 2, c[0], c[-1]))
            swings.append(min(np.ptp(vp[k]), np.ptp(vn[k])))
        out[pair] = (float(np.mean(means)), float(min(swings)))
    return out


def run_source(ctx):
    ctx.run("source", "DCO buffers unloaded", source_deck(ctx.vdd, ctx.vcc),
            includes=leaf_includes(ctx, DCO_CELLS) + DCO_LEVEL)
    return source_measure(ctx.folder / "source.txt", source_windows())


# The least unloaded swing of the five codes drives every frequency. That swing grows with
# frequency, so the top of the divider's range is driven with less than the DCO gives it.
def thevenin(cm, swing, f, plus="inp", minus="inn"):
    """A CML buffer seen from its load: a sine behind the buffer's collector resistors and its route."""
    return f"""Vsp vsp 0 SIN({cm:.4f} {swing / 2:.4f} {f:.6g} 0 0 0)
Vsn vsn 0 SIN({cm:.4f} {swing / 2:.4f} {f:.6g} 0 0 180)
XRsp vsp {plus} 0 rppd w=1u l=2.8u
XRsn vsn {minus} 0 rppd w=1u l=2.8u
Ccw_{plus} {plus} 0 {ROUTE_F:.3g}
Ccw_{minus} {minus} 0 {ROUTE_F:.3g}"""


# ---- dividers --------------------------------------------------------------
NSEL = {6: (0, 0), 7: (0, 1), 8: (1, 0)}   # {nsel1, nsel0}
STEPS = 25              # time steps an input period
FIRST_EDGE = 5          # ck edges from restart sampled low to the first div rise
AMBIGUOUS_PS = 100      # restart this close to a ck edge may be taken one edge later


def schedule(f_in, ratios=(6, 7, 8), phases=3, periods=1):
    """Restart pulses (t_rise, t_fall, M) at spread release phases, and the stop time."""
    t_in = 1 / f_in
    t4 = 4 * t_in
    t = 3e-9
    out = []
    for m in ratios:
        for k in range(phases):
            t_rise = t
            t_fall = t_rise + 5 * t4 + (k / phases) * t4 + 0.1 * t_in
            out.append((t_rise, t_fall, m))
            t = t_fall + (FIRST_EDGE + 1 + periods * m + 1) * t4
    return out, t


def controls(vdd, sched):
    """PWL pairs of restart, nsel1 and nsel0 for a schedule."""
    edge = 50e-12
    rs = [(0, vdd)]
    n1 = [(0, NSEL[sched[0][2]][0] * vdd)]
    n0 = [(0, NSEL[sched[0][2]][1] * vdd)]
    for t_rise, t_fall, m in sched:
        if t_rise > 0:
            rs += [(t_rise, 0), (t_rise + edge, vdd)]
        rs += [(t_fall, vdd), (t_fall + edge, 0)]
        ts = t_rise + 0.5e-9          # nsel moves only while restart is high
        b1, b0 = NSEL[m]
        n1 += [(ts, n1[-1][1]), (ts + edge, b1 * vdd)]
        n0 += [(ts, n0[-1][1]), (ts + edge, b0 * vdd)]
    return {n: " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) for n, pts in (("vrs", rs), ("vn1", n1), ("vn0", n0))}


def sine(cm, swing, f, phase):
    return f"{cm:.4f} {swing / 2:.4f} {f:.6g} 0 0 {phase}"


def count_deck(ctx, runs, source, tag="div_count"):
    """div_count.sp with the corner's header and netlist, one transient an input frequency in runs
    (f_in, schedule, stop time); the source behind the DCO buffer's common mode and least swing."""
    part = sections(DECK.read_text())
    for need in ("corner", "leaves", "source", "controls", "run"):
        if need not in part:
            raise ngspice.SimError(f"{DECK.name}: no section '{need}'")
    cm, swing = source
    f0, sched0, _ = runs[0]
    first = controls(ctx.vdd, sched0)
    part["corner"] = part["corner"][:1] + [ctx.header]
    part["leaves"] = part["leaves"][:1] + [ctx.netlist]
    part["source"] = part["source"][:1] + [thevenin(cm, swing, f0)]
    part["controls"] = part["controls"][:1] + [f"V{n[1:]} {node} 0 pwl({first[n]})" for n, node in
                                               (("vrs", "restart"), ("vn1", "nsel1"), ("vn0", "nsel0"))]
    ctl = part["run"][:1] + [".control", "set wr_singlescale", "set wr_vecnames", f"save {SAVED}"]
    for k, (f_in, sched, t_stop) in enumerate(runs):
        if k:
            ctl += ["destroy all", f"alter @vsp[sin] = [ {sine(cm, swing, f_in, 0)} ]",
                    f"alter @vsn[sin] = [ {sine(cm, swing, f_in, 180)} ]"]
            ctl += [f"alter @{n}[pwl] = [ {pts} ]" for n, pts in controls(ctx.vdd, sched).items()]
        dt = 1 / f_in / STEPS
        ctl += [f"tran {dt:.4g} {t_stop:.9g} 0 {dt:.4g}", f"wrdata {tag}_{k}.txt {SAVED}"]
    part["run"] = ctl + [".endc", ".end"]
    return "\n".join("\n".join(lines) for lines in part.values()) + "\n"


def check_div(w, f_in, sched, vdd):
    """(errors, delays, windows, notes), each delay as (M, div rise - input edge behind it)."""
    t = w["time"]
    t_in = 1 / f_in
    t4 = 4 * t_in
    ck = wave.crossings(t, w["v(xdv.ck)"], vdd / 2, "rise")
    o0 = wave.crossings(t, w["v(o0p)"] - w["v(o0n)"], 0.0, "rise")
    dv = wave.crossings(t, w["v(div)"], vdd / 2, "rise")
    if len(ck) < 10 or len(o0) < 10:
        raise wave.WaveformError(f"{len(ck)} ck and {len(o0)} o0 edges: the /4 does not run")
    errors, delays, windows, notes = 0, [], [], []
    amb = AMBIGUOUS_PS * 1e-12
    for i, (t_rise, t_fall, m) in enumerate(sched):
        n = 4 * m
        t_next = sched[i + 1][0] if i + 1 < len(sched) else t[-1]
        # div low while restart holds, after 2 synchroniser edges and 1 spare
        bad = dv[(dv > t_rise + 3.5 * t4) & (dv < t_fall)]
        if len(bad):
            errors += len(bad)
            notes.append(f"M={m} release {t_fall:.4g}: {len(bad)} div edges while restart held")
        # sampling edges of the release
        j0 = int(np.searchsorted(ck, t_fall))
        cands = [j0]
        if j0 < len(ck) and ck[j0] - t_fall < amb:
            cands.append(j0 + 1)
        if j0 > 0 and t_fall - ck[j0 - 1] < amb:
            cands.append(j0 - 1)
        after = dv[(dv > t_fall) & (dv < t_next + 3 * t4)]
        if len(after) == 0:
            errors += 1
            notes.append(f"M={m} release {t_fall:.4g}: no div edge")
            continue
        first = after[0]
        ok = False
        for j in cands:
            jj = j + FIRST_EDGE
            if jj < len(ck) and ck[jj] < first < ck[jj] + 0.8 * t4:
                ok = True
                # input edge behind the o0 edge behind this ck edge
                e = o0[o0 < ck[jj]][-1]
                t_edge = np.floor(e / t_in + 1e-9) * t_in
                delays.append((m, first - t_edge))
        if not ok:
            errors += 1
            where = (first - ck[j0]) / t4 if j0 < len(ck) else float("nan")
            notes.append(f"M={m} release {t_fall:.4g}: first div edge {where:.2f} /4 periods after the "
                         f"first ck edge, expected {FIRST_EDGE} (+<0.8)")
        # N input periods up to the next restart
        steady = after[after < (t_next + 3 * t4 if i + 1 < len(sched) else t[-1])]
        per = np.diff(steady)
        if len(per) < 1:
            errors += 1
            notes.append(f"M={m} release {t_fall:.4g}: no whole div period seen after the first edge")
        wrong = np.abs(per - n * t_in) > t_in / 4
        if np.any(wrong):
            errors += int(np.sum(wrong))
            notes.append(f"M={m} release {t_fall:.4g}: periods {np.round(per / t_in, 2)} input periods, N={n}")
        if len(steady) >= 2:
            windows.append((steady[0], steady[-1], m))
    return errors, delays, windows, notes


def run_counts(ctx, plan, source, tag="div_count"):
    """Every input frequency of plan {f_in: phases} in one ngspice run; for each, in plan's order,
    (waveform, schedule, errors, delays, windows, notes)."""
    runs = []
    for f_in, phases in plan.items():
        sched, t_stop = schedule(f_in, phases=phases)
        runs.append((f_in, sched, t_stop))
    ngspice.run(count_deck(ctx, runs, source, tag=tag), ctx.folder, name=tag, nice=ctx.nice)
    out = []
    for k, (f_in, sched, t_stop) in enumerate(runs):
        w = wave.read_wrdata(ctx.folder / f"{tag}_{k}.txt", need=("v(o0p)", "v(o0n)", "v(xdv.ck)", "v(div)",
                                                                   "i(vdd4)", "i(vdd6)", "v(inp)", "v(inn)"))
        if w["time"][-1] < t_stop - 0.5 / f_in / STEPS:
            raise wave.WaveformError(f"{tag}_{k}: the waveform ends at {w['time'][-1]:g} s, before {t_stop:g} s")
        out.append((w, sched, *check_div(w, f_in, sched, ctx.vdd)))
    return out


# ---- outbuf and refbuf, typ only -------------------------------------------
def outbuf_deck(vdd, source, f=3.2e9, t_stop=20e-9, steps=100):
    return f"""
Vddb vddb 0 {vdd}
Vdd vdd 0 {vdd}
{thevenin(*source, f)}
Xb vddb ib_dco ib_div ib_ob ib_tdc vddb vddb 0 bias
XMl1 ib_dco ib_dco 0 0 sg13_lv_nmos w=2u l=1u
XMl2 ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u
XMl3 ib_tdc ib_tdc 0 0 sg13_lv_nmos w=2u l=1u
Xo inp inn ib_ob out vdd 0 outbuf
Cl out 0 100f
.tran {1 / f / steps:.4g} {t_stop:.6g} 0 {1 / f / steps:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata outbuf.txt v(out) v(vdd) i(vdd)
.endc
"""


def outbuf_measure(path, vdd, t_from=10e-9):
    """(duty %, power mW) over whole cycles after t_from."""
    w = wave.read_wrdata(path, need=("v(out)", "i(vdd)"))
    t = w["time"]
    d = wave.duty(t, w["v(out)"], vdd / 2, t_from=t_from, min_cycles=10)
    lo, hi = np.min(w["v(out)"][t > t_from]), np.max(w["v(out)"][t > t_from])
    if lo > 0.1 * vdd or hi < 0.9 * vdd:
        raise wave.WaveformError(f"outbuf swings {lo:.3f}..{hi:.3f} V, not rail to rail")
    r = wave.crossings(t, w["v(out)"], vdd / 2, "rise")
    r = r[r >= t_from]
    p = wave.mean_power(t, w["v(vdd)"], w["i(vdd)"], r[0], r[-1])
    return 100 * d, p * 1e3


def refbuf_deck(vdd, edge=0.5e-9, t_stop=40e-9):
    return f"""
Vdd vdd 0 {vdd}
Vr ref_in 0 PULSE(0 {vdd} 2n {edge:.4g} {edge:.4g} {5e-9 - edge:.4g} 10n)
Xr ref_in ref vdd 0 refbuf
Cl ref 0 30f
.tran 2p {t_stop:.6g} 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata refbuf.txt v(ref) v(vdd) i(vdd)
.endc
"""


def edge_time(t, y, lo, hi, edge):
    """10-90% times of every edge of y between lo and hi."""
    a = wave.crossings(t, y, lo + 0.1 * (hi - lo), edge)
    b = wave.crossings(t, y, lo + 0.9 * (hi - lo), edge)
    if edge == "fall":
        a, b = b, a
    out = []
    for x in a:
        nb = b[b > x]
        if len(nb):
            out.append(nb[0] - x)
    if not out:
        raise wave.WaveformError(f"no {edge} edge to time")
    return np.array(out)


def refbuf_measure(path, vdd, t_from=10e-9):
    """(worst 10-90% edge ps, power mW) after t_from."""
    w = wave.read_wrdata(path, need=("v(ref)", "i(vdd)"))
    t = w["time"]
    m = t >= t_from
    tr = edge_time(t[m], w["v(ref)"][m], 0, vdd, "rise")
    tf = edge_time(t[m], w["v(ref)"][m], 0, vdd, "fall")
    if len(tr) < 2 or len(tf) < 2:
        raise wave.WaveformError("refbuf: fewer than two edges of each kind")
    p = wave.mean_power(t, w["v(vdd)"], w["i(vdd)"], 10e-9, 40e-9)
    return max(tr.max(), tf.max()) * 1e12, p * 1e3


def run_outbuf(ctx, source):
    ctx.run("outbuf", "outbuf at 3.2 GHz into 100 fF", outbuf_deck(ctx.vdd, source),
            includes=leaf_includes(ctx, ["outbuf"]))
    return outbuf_measure(ctx.folder / "outbuf.txt", ctx.vdd)


def run_refbuf(ctx):
    ctx.run("refbuf", "refbuf at 100 MHz into 30 fF", refbuf_deck(ctx.vdd), includes=leaf_includes(ctx, ["refbuf"]))
    return refbuf_measure(ctx.folder / "refbuf.txt", ctx.vdd)


# ---- plan ------------------------------------------------------------------
# release phases by input frequency, with power and delay at 3.2 GHz
PLAN = {3.2e9: 3, 2.4e9: 2, 2.8e9: 2, 1.85e9: 1, 4.1e9: 1}


def main():
    ctx = ngspice.Context("div", CELLS)
    log(f"corner {ctx.corner}, folder {ctx.folder}")
    lo, hi, p, ts = run_bias(ctx)
    source = run_source(ctx)
    for pair, (cm, swing) in source.items():
        log(f"{pair}p, {pair}n unloaded: common mode {cm:.4f} V, least swing {swing * 1e3:.0f} mV peak to peak")
    errors, p4, p678, delay = 0, None, None, None
    for f_in, (w, sched, e, delays, windows, notes) in zip(PLAN, run_counts(ctx, PLAN, source["buf"])):
        t = w["time"]
        at_input = min(np.ptp(w["v(inp)"][t > t[-1] / 2]), np.ptp(w["v(inn)"][t > t[-1] / 2]))
        log(f"{f_in / 1e9:.2f} GHz: {at_input * 1e3:.0f} mV peak to peak at inp, inn; "
            f"{e} errors over {len(sched)} restarts" + "".join("\n  " + n for n in notes))
        errors += e
        if f_in == 3.2e9:
            if not windows or windows[-1][2] != 8:
                raise wave.WaveformError("no steady N = 32 window at 3.2 GHz for power")
            t0, t1 = windows[-1][0], windows[-1][1]
            p4 = wave.mean_power(t, w["v(vdd4)"], w["i(vdd4)"], t0, t1)
            p678 = wave.mean_power(t, w["v(vdd6)"], w["i(vdd6)"], t0, t1)
            d32 = [d for m, d in delays if m == 8]
            if not d32:
                raise wave.WaveformError("no N = 32 first edge where stated at 3.2 GHz: no delay")
            delay = float(np.mean(d32))
    wave.figure("count_errors", errors)
    wave.figure("power_div4_mw", p4 * 1e3)
    wave.figure("power_div678_mw", p678 * 1e3)
    wave.figure("div_delay_ps", delay * 1e12)
    wave.figure("bias_ua_min", lo)
    wave.figure("bias_ua_max", hi)
    wave.figure("bias_power_mw", p)
    wave.figure("bias_start_us", ts)
    if ctx.corner == "typ":
        duty, pob = run_outbuf(ctx, source["out"])
        wave.figure("outbuf_duty_pct", duty)
        wave.figure("outbuf_power_mw", pob)
        edge, prb = run_refbuf(ctx)
        wave.figure("refbuf_edge_ps", edge)
        wave.figure("refbuf_power_mw", prb)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimError, wave.WaveformError) as e:
        log(f"div bench failed: {e}")
        sys.exit(1)

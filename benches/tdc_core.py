# ============================================================================
# tdc_core.py  TDC level conversions, word decode and ring step
# ============================================================================
import os
import re
import sys

import numpy as np

from millv import ngspice, wave

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CELLS = ["prelogic", "arbiter_a", "arbiter_b", "arbiter_c", "ring_slow", "ring_fast", "ring_start",
         "ring_counter", "tdc_ctl", "time_amp", "ta_replica", "bias"]

# ---- TDC word ------------------------------------------------------------------
WORD = ([f"{b}{i}" for b in ("nca", "ncb", "nfa", "nfb") for i in range(5)]
        + [f"th{i}" for i in range(14)] + ["sgn", "maxf"])
PHASE = ["nfb0", "nfb1", "nfb2", "nfb3", "nfb4", "ncb0", "ncb1"]   # slow ring node buffers 1-7 (u = NOT n) at the lag sample
LINE_STAGES = 4              # the fast ring starts four slow stages after lag
LAP_EDGE = 6                 # the slow lap count steps at the slow ring's stage-edges 6, 20, 34
PAIR_OFFSET = 3              # window of sample pair {P0, P0 + 1}: the fast ring's first edge races slow edge P0 + 4
LATE_EDGE = 29               # lag sampled at or past this slow stage-edge reads maxf, as does a third lap count

# ---- bench settings -------------------------------------------------------------
EDGE_PS = 30.0               # 0-100% edge of ref and div
SOURCE_OHM = 200             # bench source impedance of ref and div
PERIOD_NS = 10.0
T0_NS = 2.0
OUTPUT_LOAD_F = "2f"         # one capture flop input a bit
TMAX_PS = 20                 # largest time step; the solver refines every edge below it


def log(*a):
    print(*a, file=sys.stderr, flush=True)


# ---- codes ---------------------------------------------------------------------
def gray_to_bin(g):
    b = 0
    while g:
        b ^= g
        g >>= 1
    return b


def bits(word, name, n):
    return sum(word[f"{name}{i}"] << i for i in range(n))


def phase_position(levels):
    """Slow ring stage-edges since its start, modulo 14, from its seven node levels (node 1
    first; odd nodes rest high); None for a pattern no ring state gives."""
    flipped = [lvl ^ ((k + 1) % 2) for k, lvl in enumerate(levels)]   # node k + 1 rests at (k + 1) % 2
    ones = sum(flipped)
    if flipped == [1] * ones + [0] * (7 - ones):
        return ones
    if flipped == [0] * (7 - ones) + [1] * ones:
        return (14 - ones) % 14
    return None


def sample_position(levels, laps):
    """Absolute slow stage-edge count P at the lag sample from the phase and the lap count."""
    p = phase_position(levels)
    if p is None:
        return None
    return p + 14 * (laps - 1 if p >= LAP_EDGE else laps)


def word_laps(word):
    """Slow lap count of a captured word."""
    return gray_to_bin(bits(word, "nfa", 2))


def word_position(word):
    """Sample position P of a captured word, from its node buffers (u = NOT n) and lap count."""
    return sample_position([1 - word[b] for b in PHASE], word_laps(word))


def race_offset(position):
    """q: the fast ring's stage-edge e races the slow ring's stage-edge e + q."""
    return position - (0 if position % 2 else 1) + PAIR_OFFSET


def first_flag(th_bits):
    """Fast stage-edge (1-14) of the first catch-up flag; None without one."""
    for e in range(1, 15):
        if (th_bits >> (e - 1)) & 1:
            return e
    return None


def decode(word, r, lap_f):
    """|t_in| in seconds from one captured word, as rtl/tdc_calc.sv decodes it before rounding
    (the top of the catch-up step), with R and the fast lap T_f; None for no conversion. maxf
    gives +inf."""
    if word["maxf"]:
        return float("inf")
    n = first_flag(bits(word, "th", 14))
    position = word_position(word)
    if n is None or position is None or position < 0:
        return None
    q = race_offset(position)
    return (n + q - LINE_STAGES - 1) * r + (q - LINE_STAGES) * lap_f / 14.0


# ---- level deck ------------------------------------------------------------------
def level_text():
    return open(os.path.join(ROOT, "spice", "tdc.sp")).read() + "\n"


def level_ports():
    return (["ref", "div", "rst_n", "cal", "ta_en", "chop", "rep_en"] + [f"tc{i}" for i in range(6)] + ["ib"]
            + WORD[:34] + ["sgn", "maxf", "tdc_en"] + [f"ls{i}" for i in range(5)] + [f"lf{i}" for i in range(5)]
            + ["ta_up", "vdd", "0"])


def nodesets(vdd, prefix=""):
    """Operating-point guesses for the level at rest: rings, line, samplers, arbiters and latches."""
    p = prefix
    ns = []
    ports = set(level_ports())

    def v(node, high):
        ns.append(f"v({'' if node in ports else p}{node})={vdd if high else 0}")

    rest = {k: k % 2 == 1 for k in range(1, 8)}            # ring node n_k at rest: odd nodes high
    window = 5                                              # positions 13 and 0 at rest
    for r in ("xrs", "xrf"):
        for k in range(1, 8):
            src = (k - 1 - window) % 7 + 1 if r == "xrs" else k
            v(f"{r}.n{k}", rest[k])
            v(f"{r}.b{k}", rest[k])
            v(f"{r}.u{k}", not rest[k])
            if r == "xrf" and k in (1, 3, 7):
                v(f"fu{k}", not rest[k])
            v(f"{r}.m{k}", not rest[src])
            v(f"{'s' if r == 'xrs' else 'f'}t{k}", rest[src])
    for j in range(7):
        v(f"sel{j}", j == window)
        v(f"xrs.sb{j}", j != window)
    for k in range(1, 8):                                   # samplers open: v = u, a = n, r = u
        v(f"sv{k}", not rest[k])
        v(f"xctl.a{k}", rest[k])
        v(f"xctl.r{k}", not rest[k])
    for k in range(1, 15):                                  # tap arbiters disarmed
        rising = k % 2 == 0
        for n in ("g1", "g2") if rising else ("h1", "h2"):
            v(f"xa{k}.{n}", rising)
        for n in ("ya", "yb") if rising else ("za", "zb"):
            v(f"xa{k}.{n}", not rising)
    for n in ("l3", "l4", "l5"):
        v(f"xctl.{n}", True)
    for n in ("arm3", "arm4", "fgo", "xst.fgn", "xctl.ed", "maxf", "lc", "lead_s", "lag_s"):
        v(n, False)
    for n in ("edb", "lcb", "srst", "fgob", "xst.fgc", "arm3b", "arm4b"):
        v(n, True)
    line = {"xst.sa": 1, "xst.sn": 0, "xst.sc": 1, "xst.fa": 1, "xst.fn": 0, "xst.ca": 1,
            "xst.cn": 0, "xst.cc": 1, "xst.cd": 0, "xst.fc": 1, "lx": 0, "xcnt.maxb": 1,
            "xpre.rgen": 0, "xpre.rgm": 1, "xpre.rgd": 0, "xpre.rpl": 0, "done": 0, "tdc_en": 0}
    for k in range(1, 5):
        line[f"xst.f{k}"] = k % 2
        line[f"xst.fb{k}"] = k % 2
        line[f"xst.fu{k}"] = 1 - k % 2
    for n, hi in line.items():
        v(n, hi)
    for c in ("s", "f"):                                     # lap counts cleared
        for st in "abcde":
            v(f"xcnt.{c}{st}s", False)
            v(f"xcnt.{c}{st}m", False)
            v(f"xcnt.{c}{st}x", True)
    ns += [f"v({p}xsgn.n1)={vdd}", f"v({p}xsgn.n2)={vdd}"]
    # sampling latches cleared: the whole deck's operating point fails without these
    for n, val in (("clr", vdd), ("clr_n", 0), ("rpw", 0), ("dpw", 0), ("rx", vdd), ("dx", vdd),
                   ("rxp", vdd), ("dxp", vdd), ("qr", 0), ("qd", 0)):
        ns.append(f"v({p}xpre.{n})={val}")
    return ".nodeset " + " ".join(ns)


def device_count():
    """MOSFETs of the level spice/tdc.sp, kit cells expanded to their MOSFETs."""
    lib = open(ngspice.STDCELL.format(pdk=ngspice.pdk_root())).read()
    kit = {m.group(1): sum(1 for ln in m.group(2).splitlines() if ln.strip()[:1] in "MmXx")
           for m in re.finditer(r"\.subckt (\S+)(.*?)\.ends", lib, re.S)}

    def cards(path):
        out = []
        for ln in open(path):
            ln = ln.split(";")[0].rstrip()
            if ln.startswith("+") and out:
                out[-1] += " " + ln[1:]
            elif ln and not ln.startswith("*"):
                out.append(ln)
        return out

    def subckt_of(tokens):
        return [x for x in tokens[1:] if "=" not in x][-1]

    def leaf(name):
        n = 0
        for ln in cards(os.path.join(ROOT, "spice", f"{name}.sp")):
            t = ln.split()
            if t[0][0] in "Xx":
                n += 1 if any(x.startswith("sg13_lv") for x in t[1:]) else kit.get(subckt_of(t), 0)
        return n

    total = 0
    for ln in cards(os.path.join(ROOT, "spice", "tdc.sp")):
        t = ln.split()
        if t[0][0] not in "Xx":
            continue
        name = subckt_of(t)
        if name.startswith("sg13_lv"):
            total += 1
        elif name in kit:
            total += kit[name]
        elif name.startswith(("rsil", "rppd", "rhigh", "cap_cmim")):
            continue
        else:
            total += leaf(name)
    return total


def clock_pwl(edges_ps, period_ns=PERIOD_NS, vdd="{vdd}"):
    """Square pulses rising at each time in edges_ps, high for half a period."""
    pts = ["0 0"]
    half = period_ns * 500.0
    for t in edges_ps:
        pts += [f"{t:.3f}p 0", f"{t + EDGE_PS:.3f}p {vdd}", f"{t + half:.3f}p {vdd}", f"{t + half + EDGE_PS:.3f}p 0"]
    return "PWL(" + " ".join(pts) + ")"


PROBES = ["xtdc.lead_t", "xtdc.lag_t", "xtdc.edb", "xtdc.done", "xtdc.fgo", "xtdc.xrs.n1", "xtdc.xrf.n1"]


def level_deck(ctx, dts_ps, name, cal="0", ta_en="0", extra_vectors=(), period_ns=PERIOD_NS, t_stop_ns=None):
    """One conversion a reference period: ref rises at T0 + k period, div dt later (dt < 0: div
    first; None: no div edge that period). Returns the waveform."""
    v = "{vdd}"
    t_ref = [(T0_NS + k * period_ns) * 1e3 for k in range(len(dts_ps))]
    t_div = [t + dt for t, dt in zip(t_ref, dts_ps) if dt is not None]
    t_stop = t_stop_ns * 1e3 if t_stop_ns else (T0_NS + len(dts_ps) * period_ns) * 1e3
    vecs = ([f"v({n})" for n in WORD + ["tdc_en"] + [f"ls{i}" for i in range(5)] + [f"lf{i}" for i in range(5)]]
            + [f"v({n})" for n in PROBES] + list(extra_vectors))
    ports = level_ports()
    loads = [f"Cld_{n} {n} 0 {OUTPUT_LOAD_F}" for n in ports[14:-3]]
    body = [level_text(), "Vdd vdd 0 {vdd}", "Iib vdd ib 50u",
            f"Vref refs 0 {clock_pwl(t_ref, period_ns)}", f"Rref refs ref {SOURCE_OHM}",
            f"Vdiv divs 0 {clock_pwl(t_div, period_ns)}", f"Rdiv divs div {SOURCE_OHM}",
            f"Vrstn rst_n 0 PWL(0 0 200p 0 230p {v})", f"Vcal cal 0 {cal}", f"Vtaen ta_en 0 {ta_en}",
            "Vz z 0 0", "Rtaup ta_up 0 1meg",
            "Xtdc " + " ".join(ports).replace(" cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ",
                                              " cal ta_en z z z z z z z vdd ") + " tdc",
            *loads,
            ".option rshunt=1e8", ".options klu", nodesets(ctx.vdd, "xtdc."),
            ".save " + " ".join(vecs), f".tran 10p {t_stop:.0f}p 0 {TMAX_PS}p",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(vecs), ".endc"]
    ctx.run(name, f"tdc level: {name}", "\n".join(body))
    return wave.read_wrdata(ctx.folder / f"{name}.txt", need=vecs), t_ref


def captures(w, vdd, t_ref, period_ns=PERIOD_NS, strict=True):
    """For each reference period: (word at tdc_en's rise, time of that rise after ref, hold in s:
    time from tdc_en's rise to the first change of any word bit). None when tdc_en did not rise
    exactly once in the period. A bit between 25% and 75% of vdd at the capture raises, or with
    strict=False leaves the word with "undecided" naming the bits (a capture that decides nothing)."""
    t = w["time"]
    en = wave.crossings(t, w["v(tdc_en)"], vdd / 2, "rise")
    out = []
    for tr in t_ref:
        e = en[(en > tr * 1e-12) & (en < tr * 1e-12 + period_ns * 1e-9)]
        if len(e) != 1:
            out.append(None)
            continue
        te = e[0]
        word = {}
        undecided = []
        hold = np.inf
        for n in WORD:
            y = w[f"v({n})"]
            yv = float(np.interp(te, t, y))
            if 0.25 * vdd < yv < 0.75 * vdd:
                if strict:
                    raise wave.WaveformError(f"{n} = {yv:.2f} V at tdc_en's rise ({te * 1e9:.3f} ns)")
                undecided.append(n)
            word[n] = int(yv > vdd / 2)
            c = wave.crossings(t, y, vdd / 2, "both")
            c = c[c > te]
            if len(c):
                hold = min(hold, c[0] - te)
        if undecided:
            word["undecided"] = undecided
        out.append((word, te - tr * 1e-12, hold))
    return out


# ---- ring step -------------------------------------------------------------------
def free_run(ctx, name="free", window_ns=60.0):
    """Both rings free-running in cal for window_ns: node crossings of n1 and the lap counts ls, lf."""
    w, _ = level_deck(ctx, [0.0], name, cal="{vdd}", t_stop_ns=T0_NS + 2.0 + window_ns)
    return w


def lap_times(w, node, vdd, t_from):
    c = wave.crossings(w["time"], w[f"v({node})"], vdd / 2, "fall")
    c = c[c > t_from]
    if len(c) < 4:
        raise wave.WaveformError(f"{node}: {len(c)} laps after {t_from:g} s")
    return c


def r_direct(w, vdd, t_from):
    """R = (T_s - T_f) / 14 and both laps, from whole laps of the free-running rings."""
    cs = lap_times(w, "xtdc.xrs.n1", vdd, t_from)
    cf = lap_times(w, "xtdc.xrf.n1", vdd, t_from)
    t_s = (cs[-1] - cs[0]) / (len(cs) - 1)
    t_f = (cf[-1] - cf[0]) / (len(cf) - 1)
    return (t_s - t_f) / 14.0, t_s, t_f


def measure_r(ctx):
    """(R in s, T_f / R) at ctx's corner, from the free-running rings."""
    w = free_run(ctx, "measure_r", window_ns=12.0)
    r, t_s, t_f = r_direct(w, ctx.vdd, (T0_NS + 2.0) * 1e-9)
    return r, t_f / r


def sign_of(ctx, dt_ps, name):
    """The sign arbiter's verdict for div dt_ps after ref (1 = ref first), on prelogic and the
    sign arbiter with the level's loads on lead and lag."""
    v = "{vdd}"
    t_ref = 1500.0
    body = [f"Vref refs 0 PWL(0 0 {t_ref}p 0 {t_ref + EDGE_PS}p {v})", f"Rref refs ref {SOURCE_OHM}",
            f"Vdiv divs 0 PWL(0 0 {t_ref + dt_ps:.4f}p 0 {t_ref + dt_ps + EDGE_PS:.4f}p {v})",
            f"Rdiv divs div {SOURCE_OHM}", "Vdd vdd 0 {vdd}", f"Vrstn rst_n 0 PWL(0 0 200p 0 230p {v})",
            "Xpre ref div rst_n sgn 0 0 s_ref s_div lead lag rst_tdc vdd 0 prelogic",
            "Xsgn s_ref s_div sgn sgn_b vdd 0 arbiter_a",
            "Clead lead 0 15f", "Clag lag 0 15f",
            f".tran 2p {t_ref + 2200:.0f}p 0 10p", ".control", "run",
            "meas tran vq find v(sgn) at=" + f"{(t_ref + 2150) * 1e-12:.4e}",
            "meas tran vqb find v(sgn_b) at=" + f"{(t_ref + 2150) * 1e-12:.4e}", ".endc"]
    text = ctx.run(name, "tdc front end: sign", "\n".join(body))
    vals = {}
    for ln in text.splitlines():
        p = ln.split()
        if len(p) >= 3 and p[0] in ("vq", "vqb") and p[1] == "=":
            vals[p[0]] = float(p[2])
    if set(vals) != {"vq", "vqb"}:
        raise wave.WaveformError(f"{name}: sign not measured")
    q, qb = vals["vq"] > ctx.vdd / 2, vals["vqb"] > ctx.vdd / 2
    if q == qb:
        raise wave.WaveformError(f"{name}: sign arbiter undecided (q {vals['vq']:.2f} V, qb {vals['vqb']:.2f} V)")
    return 1 if q else 0


def zero_offset_ps(ctx, span_ps=20.0, steps=7):
    """Input time at which the sign verdict flips, by a bisection of fixed count from +/-span: the
    point where the loop's dead zone sits (one sample's offset under a mismatch header)."""
    lo, hi = -span_ps, span_ps
    if sign_of(ctx, lo, "zero_lo") != 0 or sign_of(ctx, hi, "zero_hi") != 1:
        raise wave.WaveformError(f"zero: no sign flip within +/-{span_ps} ps")
    for k in range(steps):
        mid = 0.5 * (lo + hi)
        if sign_of(ctx, mid, f"zero_{k}"):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)

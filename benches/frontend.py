# ============================================================================
# frontend.py  block bench of the arbiters and the prelogic
# ============================================================================
import os
import sys
import time

import numpy as np

from millv import ngspice, wave

BENCH = "frontend"
CELLS = ["arbiter_a", "arbiter_b", "arbiter_c", "prelogic"]


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def supplies():
    return "Vdd vdd 0 {vdd}\n"


def edge_pwl(t0_ps, rising, vdd_expr="{vdd}", tr_ps=30.0, t_back_ps=None):
    """A PWL from 0 with one edge at t0 (0-100% in tr), optionally returning at t_back."""
    lo, hi = ("0", vdd_expr) if rising else (vdd_expr, "0")
    pts = [("0", lo), (f"{t0_ps:.6f}p", lo), (f"{t0_ps + tr_ps:.6f}p", hi)]
    if t_back_ps is not None:
        pts += [(f"{t_back_ps:.6f}p", hi), (f"{t_back_ps + tr_ps:.6f}p", lo)]
    return "PWL(" + " ".join(f"{t} {v}" for t, v in pts) + ")"


# ---------------------------------------------------------------------------------------------
# Arbiters
# ---------------------------------------------------------------------------------------------
ARB_T0_PS = 100.0      # first edge
ARB_ARM_PS = 50.0      # tap arbiters armed before the edges, after the operating point
ARB_EDGE_PS = 30.0     # 0-100% input edge, about a ring tap's edge
ARB_STOP_PS = 700.0    # 600 ps after the edges: far beyond a resolved decision
ARB_LOAD_FF = 5.0      # each output loads an OR input and a hold flop's D

# grant nodes and the sign of g2 - g1 when a won (n1 and g1 fall, h1 rises); tap arbiters' q when
# undecided
GRANT = {"a": ("n1", "n2", 1), "b": ("h1", "h2", -1), "c": ("g1", "g2", 1)}
IDLE_Q = {"b": 0, "c": 1}


def arbiter_body(kind, dt_ps, wr=None, stop_ps=ARB_STOP_PS):
    """One arbiter; a's edge at ARB_T0, b's edge dt later (dt > 0: a first). kind 'a' (sign,
    rising), 'b' (tap, falling, armed by armb low) or 'c' (tap, rising, armed by arm high)."""
    rising = kind != "b"
    g1, g2, _ = GRANT[kind]
    lines = [supplies(),
             f"Va a 0 {edge_pwl(ARB_T0_PS, rising)}",
             f"Vb b 0 {edge_pwl(ARB_T0_PS + dt_ps, rising)}"]
    if kind == "a":
        lines += ["X1 a b q qb vdd 0 arbiter_a", f"Cqb qb 0 {ARB_LOAD_FF}f"]
    else:
        lines += [f"Varm arm 0 {edge_pwl(ARB_ARM_PS, kind == 'c', tr_ps=20.0)}",
                  f"X1 a b arm q vdd 0 arbiter_{kind}"]
    lines += [f"Cq q 0 {ARB_LOAD_FF}f",
              f".tran 0.2p {stop_ps}p 0 0.5p",
              f".meas tran vq find v(q) at={stop_ps - 1}p",
              f".meas tran vg1 find v(x1.{g1}) at={stop_ps - 1}p",
              f".meas tran vg2 find v(x1.{g2}) at={stop_ps - 1}p"]
    if kind == "a":
        lines.append(f".meas tran vqb find v(qb) at={stop_ps - 1}p")
    if wr:
        lines += [".control", "run", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {wr} v(a) v(b) v(q)", ".endc"]
    return "\n".join(lines) + "\n"


def meas_values(text, names):
    """Values of .meas lines `name = value` from an ngspice log; a missing one is an error."""
    out = {}
    for ln in text.splitlines():
        parts = ln.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            try:
                out[parts[0].lower()] = float(parts[2])
            except ValueError:
                pass
    missing = [n for n in names if n not in out]
    if missing:
        raise wave.WaveformError(f"measurements failed: {missing}")
    return out


def arbiter_decision(ctx, kind, dt_ps, name="arb"):
    """+1 when the arbiter granted a, -1 when it granted b, 0 when still balanced at the end.

    The outputs must agree with the grant nodes. A symmetric latch driven by exactly equal edges
    stays balanced in a simulation without noise: that is the balance point itself and reads 0
    (grant nodes within 0.1 mV, the sign arbiter's outputs both low, a tap arbiter's q at its
    undecided level). A latch still resolving at the end (skews of a few fs) is read from its
    grant nodes. Outputs that disagree with the grant nodes are an error.
    """
    names = ["vq", "vg1", "vg2"] + (["vqb"] if kind == "a" else [])
    m = meas_values(ctx.run(name, f"* arbiter_{kind} dt={dt_ps} ps", arbiter_body(kind, dt_ps)), names)
    vdd = ctx.vdd
    q = m["vq"] > vdd / 2
    grant_a = GRANT[kind][2] * (m["vg2"] - m["vg1"]) > 0
    balanced = abs(m["vg2"] - m["vg1"]) < 1e-4
    if kind == "a":
        qb = m["vqb"] > vdd / 2
        if not q and not qb:
            # still resolving 600 ps on (skews of a few fs): the grant nodes show the way it goes
            return 0 if balanced else (1 if grant_a else -1)
        if q == qb:
            raise wave.WaveformError(f"arbiter_a dt={dt_ps} ps: q={m['vq']:.3f} qb={m['vqb']:.3f}, not one grant")
        if grant_a != q:
            raise wave.WaveformError(f"arbiter_a dt={dt_ps} ps: outputs disagree with the grant nodes")
        return 1 if q else -1
    if balanced:
        return 0
    # q is 1 when b won; a q still at its undecided level is read from the grant nodes
    if q != (not grant_a) and int(q) != IDLE_Q[kind]:
        raise wave.WaveformError(f"arbiter_{kind} dt={dt_ps} ps: q={m['vq']:.3f} disagrees with the grant nodes")
    return 1 if grant_a else -1


def arbiter_offset(ctx, kind, span_ps=20.0, steps=12):
    """Input skew dt (ps, b's edge minus a's) at which the grant changes hands, by bisection.

    The bracket [-span, +0.81 span] must give a at its top and b at its bottom, else the arbiter
    is broken. steps bisections leave 1.8 span / 2^steps of uncertainty (9 fs for the defaults).
    """
    lo, hi = -span_ps, 0.8137 * span_ps   # unequal ends: no bisection point falls on 0 exactly
    if arbiter_decision(ctx, kind, hi, f"arb{kind}_hi") != 1 or arbiter_decision(ctx, kind, lo, f"arb{kind}_lo") != -1:
        raise wave.WaveformError(f"arbiter_{kind}: wrong grant at +/-{span_ps} ps")
    for k in range(steps):
        mid = 0.5 * (lo + hi)
        d = arbiter_decision(ctx, kind, mid, f"arb{kind}_bis")
        if d == 0:
            return mid
        if d == 1:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def arbiter_timing(ctx, kind, dts_ps=(30.0, 10.0, 3.0, 1.0, 0.3, 0.1)):
    """Delay from the later input edge's midpoint to the moving output's midpoint, per skew.

    The sign arbiter's q rises when a came first. A tap arbiter's q moves only one way from its
    undecided level: arbiter_b's rises when b fell first, arbiter_c's falls when a rose first.
    Returns (list of (dt, delay_ps)), tau_ps) where tau is the metastability time constant from a
    fit of delay = t0 - tau ln(dt) over the skews under 3 ps.
    """
    sign = -1.0 if kind == "b" else 1.0
    q_edge = "fall" if kind == "c" else "rise"
    in_edge = "fall" if kind == "b" else "rise"
    out = []
    for dt in dts_ps:
        wr = f"arb{kind}_t{dt:g}.txt"
        ctx.run(f"arb{kind}_t", f"* arbiter_{kind} timing dt={sign * dt}",
                arbiter_body(kind, sign * dt, wr=wr, stop_ps=1500.0))
        w = wave.read_wrdata(ctx.folder / wr, need=["v(a)", "v(b)", "v(q)"])
        half = ctx.vdd / 2
        later = "v(b)" if sign > 0 else "v(a)"
        tb = wave.crossings(w["time"], w[later], half, in_edge)
        tq = wave.crossings(w["time"], w["v(q)"], half, q_edge)
        tq = tq[tq > ARB_T0_PS * 1e-12 - ARB_EDGE_PS * 1e-12]
        if len(tb) != 1 or len(tq) != 1:
            raise wave.WaveformError(f"arbiter_{kind} dt={dt}: {len(tb)} input edges, {len(tq)} q edges")
        out.append((dt, (tq[0] - tb[0]) * 1e12))
    small = [(dt, d) for dt, d in out if dt <= 3.0]
    if len(small) < 2:
        raise wave.WaveformError("too few small skews for the metastability fit")
    x = np.log([dt for dt, _ in small])
    y = np.array([d for _, d in small])
    tau = -np.polyfit(x, y, 1)[0]
    return out, float(tau)


def run_arbiters(ctx, seeds=0):
    """Figures of the arbiters at the context's corner; with seeds > 0 also the mismatch spread."""
    for kind in ("a", "b", "c"):
        t = time.time()
        off = arbiter_offset(ctx, kind)
        wave.figure(f"arb_{kind}_offset_ps", off)
        table, tau = arbiter_timing(ctx, kind)
        for dt, d in table:
            log(f"arbiter_{kind}: skew {dt:g} ps -> output {d:.1f} ps after the later edge")
        wave.figure(f"arb_{kind}_clk_to_q_ps", dict(table)[30.0])
        wave.figure(f"arb_{kind}_tau_ps", tau)
        log(f"arbiter_{kind}: nominal figures in {time.time() - t:.0f} s")
    if seeds:
        for kind in ("a", "b", "c"):
            offs = []
            for s in range(1, seeds + 1):
                sub = ngspice.Context(BENCH, CELLS, corner=ctx.corner)
                sub.header = ngspice.corner_header(ctx.corner, mismatch=True, seed=s)
                sub.folder = ctx.folder / f"mm_s{s}"
                sub.folder.mkdir(parents=True, exist_ok=True)
                offs.append(arbiter_offset(sub, kind, span_ps=30.0, steps=10))
                log(f"arbiter_{kind}: seed {s}: offset {offs[-1]:+.3f} ps")
            wave.figure(f"arb_{kind}_mm_sigma_ps", float(np.std(offs, ddof=1)))
            wave.figure(f"arb_{kind}_mm_worst_ps", float(np.max(np.abs(offs))))


# ---------------------------------------------------------------------------------------------
# Prelogic (with the external sign arbiter, an arbiter_a, as in the TDC level)
# ---------------------------------------------------------------------------------------------
PRE_T0_NS = 2.0        # first reference edge (after the rst_n release at 1 ns)
PRE_PERIOD_NS = 10.0   # 100 MHz
PRE_EDGE_PS = 50.0     # input edges of a CMOS reference buffer and divider
PRE_LOAD = """Cls lead 0 10f
Clg lag 0 10f
Crs rst_tdc 0 20f
"""


def clock_pwl(t_first_ns, cycles, period_ns=PRE_PERIOD_NS, duty=0.5, tr_ps=PRE_EDGE_PS, stop_after=None):
    """A square wave at vdd from t_first; with stop_after = k only the first k edges come."""
    pts = ["0 0"]
    n = cycles if stop_after is None else min(cycles, stop_after)
    for k in range(n):
        t = t_first_ns * 1e3 + k * period_ns * 1e3
        th = t + duty * period_ns * 1e3
        pts += [f"{t:.4f}p 0", f"{t + tr_ps:.4f}p {{vdd}}", f"{th:.4f}p {{vdd}}", f"{th + tr_ps:.4f}p 0"]
    return "PWL(" + " ".join(pts) + ")"


def done_pwl(cycles, delay_ns):
    pts = ["0 0"]
    for k in range(cycles):
        t = PRE_T0_NS + k * PRE_PERIOD_NS + delay_ns
        if t + 0.05 >= PRE_T0_NS + 8.0 + k * PRE_PERIOD_NS:
            continue
        pts += [f"{t:.4f}n 0", f"{t + 0.05:.4f}n {{vdd}}",
                f"{PRE_T0_NS + 8.0 + k * PRE_PERIOD_NS:.4f}n {{vdd}}",
                f"{PRE_T0_NS + 8.05 + k * PRE_PERIOD_NS:.4f}n 0"]
    return "PWL(" + " ".join(pts) + ")" if len(pts) > 1 else "0"


def prelogic_body(t_in_ps, cycles=1, div_edges=None, cal_window_ns=None, done_delay_ns=3.0, wr=None,
                  stop_ns=None, options=""):
    """prelogic + sign arbiter; div's edges t_in after ref's (t_in < 0: div first).

    done stands in for tdc_en: it rises done_delay after each reference edge and falls 8 ns after
    it (tdc_en itself falls once the reset has stopped the rings).
    """
    # an end time off the sources' breakpoints (ngspice wrote the 11 ns end point twice once)
    stop = (stop_ns or (PRE_T0_NS + cycles * PRE_PERIOD_NS - 1.0)) + 0.0137
    cal = "0"
    if cal_window_ns:
        a, b = cal_window_ns
        cal = f"PWL(0 0 {a}n 0 {a + 0.05}n {{vdd}} {b}n {{vdd}} {b + 0.05}n 0)"
    body = [supplies(),
            f"Vref ref 0 {clock_pwl(PRE_T0_NS, cycles)}",
            f"Vdiv div 0 {clock_pwl(PRE_T0_NS + t_in_ps * 1e-3, cycles, stop_after=div_edges)}",
            # rst_n released 1.75 ns before the first edge: the flops' clear comes through the
            # reset-path delay cell, ~1.2 ns at the slow corner (a release at 1 ns missed the edge)
            "Vrst rst_n 0 PWL(0 0 0.2n 0 0.25n {vdd})",
            f"Vcal cal 0 {cal}",
            f"Vdone done 0 {done_pwl(cycles, done_delay_ns)}",
            "Xpl ref div rst_n sign cal done s_ref s_div lead lag rst_tdc vdd 0 prelogic",
            "Xsa s_ref s_div sign signq_b vdd 0 arbiter_a",
            PRE_LOAD,
            options,
            f".tran 1p {stop}n 0 4p"]
    if wr:
        body += [".control", "run", "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {wr} v(ref) v(div) v(s_ref) v(s_div) v(sign) v(lead) v(lag) v(rst_tdc) "
                 "v(done) v(cal)", ".endc"]
    return "\n".join(body) + "\n"


def prelogic_run(ctx, t_in_ps, name="pre", **kw):
    wr = f"{name}.txt"
    ctx.run(name, f"* prelogic t_in={t_in_ps} ps", prelogic_body(t_in_ps, wr=wr, **kw))
    return wave.read_wrdata(ctx.folder / wr, need=["v(lead)", "v(lag)", "v(sign)", "v(rst_tdc)"])


def first_after(t, y, level, edge, t_from, t_to=None):
    c = wave.crossings(t, y, level, edge)
    c = c[c >= t_from]
    if t_to is not None:
        c = c[c <= t_to]
    if len(c) == 0:
        raise wave.WaveformError(f"no {edge} edge after {t_from:g} s")
    return c[0]


def prelogic_conversion(ctx, t_in_ps, name="pre"):
    """One conversion: sign, lead-lag skew error, settle delay, reset timing."""
    w = prelogic_run(ctx, t_in_ps, name=name)
    t, h = w["time"], ctx.vdd / 2
    t0 = PRE_T0_NS * 1e-9
    t_ref = first_after(t, w["v(ref)"], h, "rise", t0 - 1e-10)
    t_div = first_after(t, w["v(div)"], h, "rise", t0 - 2e-9)
    t_lead = first_after(t, w["v(lead)"], h, "rise", t0 - 1e-10)
    t_lag = first_after(t, w["v(lag)"], h, "rise", t0 - 1e-10)
    sign = 1 if w["v(sign)"][np.searchsorted(t, t_lead)] > h else 0
    t_rst = first_after(t, w["v(rst_tdc)"], h, "rise", t0)
    t_rst_end = first_after(t, w["v(rst_tdc)"], h, "fall", t_rst)
    t_lead_fall = first_after(t, w["v(lead)"], h, "fall", t_lead)
    return {
        "sign": sign,
        "skew_err_ps": ((t_lag - t_lead) - abs(t_div - t_ref)) * 1e12,
        "settle_ps": (t_lead - min(t_ref, t_div)) * 1e12,
        "rst_after_ps": (t_rst - t0) * 1e12,
        "rst_width_ps": (t_rst_end - t_rst) * 1e12,
        "lead_fall_after_rst_ps": (t_lead_fall - t_rst) * 1e12,
    }


def prelogic_skew(ctx, t_in_ps, name="pre"):
    """Only the lead-lag skew error of one conversion (a short run: the edges are in by 4.5 ns)."""
    w = prelogic_run(ctx, t_in_ps, name=name, stop_ns=PRE_T0_NS + 2.5)
    t, h = w["time"], ctx.vdd / 2
    t0 = PRE_T0_NS * 1e-9
    t_ref = first_after(t, w["v(ref)"], h, "rise", t0 - 1e-10)
    t_div = first_after(t, w["v(div)"], h, "rise", t0 - 2e-9)
    t_lead = first_after(t, w["v(lead)"], h, "rise", t0 - 1e-10)
    t_lag = first_after(t, w["v(lag)"], h, "rise", t0 - 1e-10)
    return ((t_lag - t_lead) - abs(t_div - t_ref)) * 1e12


def prelogic_cal(ctx):
    """cal high over two reference cycles: lead and lag stay high, no reset, no maxf inside it."""
    a, b = 6.5, 27.0
    # gear integration: with trap the run stopped at 32 ns with "timestep too small" (typ)
    w = prelogic_run(ctx, 20.0, name="pre_cal", cycles=4, cal_window_ns=(a, b), options=".option method=gear")
    t, h = w["time"], ctx.vdd / 2
    win = (t > (a + 1.0) * 1e-9) & (t < b * 1e-9)
    ok = (np.all(w["v(lead)"][win] > h) and np.all(w["v(lag)"][win] > h)
          and np.all(w["v(rst_tdc)"][win] < h))
    # after cal: the next cycle converts normally (lead and lag edges, a reset)
    after = t > (b + 1.0) * 1e-9
    lead_edges = wave.crossings(t[after], w["v(lead)"][after], h, "rise")
    rst_edges = wave.crossings(t[after], w["v(rst_tdc)"][after], h, "rise")
    return 1 if ok and len(lead_edges) >= 1 and len(rst_edges) >= 1 else 0


def run_prelogic(ctx, seeds=0):
    res = {}
    for tin in (20.0, -20.0):
        r = prelogic_conversion(ctx, tin, name=f"pre_{'p' if tin > 0 else 'n'}")
        res[tin] = r
        log(f"prelogic t_in={tin:+g} ps: {r}")
    ok_sign = res[20.0]["sign"] == 1 and res[-20.0]["sign"] == 0
    wave.figure("pre_sign_ok", 1 if ok_sign else 0)
    wave.figure("pre_offset_ref_first_ps", res[20.0]["skew_err_ps"])
    wave.figure("pre_offset_div_first_ps", res[-20.0]["skew_err_ps"])
    wave.figure("pre_settle_ps", res[20.0]["settle_ps"])
    wave.figure("pre_rst_after_ns", res[20.0]["rst_after_ps"] * 1e-3)
    wave.figure("pre_rst_width_ps", res[20.0]["rst_width_ps"])
    run_prelogic_rest(ctx, seeds)


def run_prelogic_rest(ctx, seeds=0):
    """Calibration, and (seeds > 0) the mismatch spread of the lead/lag skew."""
    if os.environ.get("FE_PRE_CAL", "1") == "1":
        wave.figure("pre_cal_ok", prelogic_cal(ctx))
    if seeds:
        offs = []
        for s in range(1, seeds + 1):
            sub = ngspice.Context(BENCH, CELLS, corner=ctx.corner)
            sub.header = ngspice.corner_header(ctx.corner, mismatch=True, seed=s)
            sub.folder = ctx.folder / f"mm_s{s}"
            sub.folder.mkdir(parents=True, exist_ok=True)
            p = prelogic_skew(sub, 20.0, name="pre_p")
            n = prelogic_skew(sub, -20.0, name="pre_n")
            # input-referred zero offset: the reading is +(x + p) for ref first, -(x + n) for div first
            offs.append(0.5 * (p - n))
            log(f"prelogic: seed {s}: skew error ref first {p:+.3f} ps, div first {n:+.3f} ps")
        wave.figure("pre_mm_sigma_ps", float(np.std(offs, ddof=1)))
        wave.figure("pre_mm_worst_ps", float(np.max(np.abs(offs))))


# ---------------------------------------------------------------------------------------------
# Gray counts
# ---------------------------------------------------------------------------------------------
def gray_to_int(bits):
    """Binary value of a Gray count given LSB first."""
    g = sum(b << i for i, b in enumerate(bits))
    n = 0
    while g:
        n ^= g
        g >>= 1
    return n


def int_to_gray(n):
    return n ^ (n >> 1)


def main(argv):
    blocks = argv or ["arbiters"]
    ctx = ngspice.Context(BENCH, CELLS)
    seeds = int(os.environ.get("FE_SEEDS", "10"))
    for b in blocks:
        if b == "arbiters":
            run_arbiters(ctx, seeds=seeds)
        elif b == "prelogic":
            run_prelogic(ctx, seeds=seeds)
        elif b == "prelogic_rest":
            run_prelogic_rest(ctx, seeds=seeds)
        else:
            raise SystemExit(f"unknown block {b}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ngspice.SimError, wave.WaveformError) as e:
        log(f"frontend: {e}")
        sys.exit(1)

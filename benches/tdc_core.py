"""Measurements of the Vernier TDC's core: rings, tap arbiters, counters and the level's decode.

Importable (the loop bench and benches/tdc.py use it):
    measure_r(ctx)        -> (R_s, T_f/R): ring step R in seconds and the fast lap over R, at ctx's
                             corner, from one direct two-edge run of both rings with their tap loads.
    zero_offset_ps(ctx)   -> the input time (ps) at which the TDC's decoded output changes sign,
                             by a bisection of bounded count (one sample's offset under a mismatch
                             header).
    r_direct(ctx)         -> R from the decay of the lead-lag gap over the stage-edges (two-edge run).
    r_from_laps(ctx, ...) -> R from lap counts of both rings running together (ring calibration).
    lap_sweep(ctx, ...)   -> decoded t_in over inputs across three lap boundaries.
    decode(...)           -> t_in = (14 N_F - TH) R + T_f (N_C - 1), the contract's equation.

Core decks: the leaves ring_slow, ring_fast, 14 tap arbiters (arbiter_a, arbiter_b) and ring_counter,
wired as spice/tdc.sp wires them; lead and lag come from ideal sources straight into the rings'
start inputs, and edgedet is an ideal OR of the catch-up outputs (bench-only stand-ins for
prelogic, time_amp and tdc_hold's OR). TH is read from the first catch-up output, N_C and N_F from
ring_counter's Gray samples (lap_sweep) or from the taps' edges (conversion). hold_ok runs the
level itself.

Stage-edge numbering (spice/tdc.sp): after start, tap t1 RISES at stage-edge 1, t2 falls at 2, ...
t7 rises at 7, t1 falls at 8, ... t7 falls at 14; then the lap repeats. The arbiter of stage-edge e
is A-type (rising) on tap e for odd e <= 7 and for even e - 7 >= 1, B-type (falling) otherwise.
"""
import os
import sys

import numpy as np

from millv import ngspice, wave

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = ["prelogic", "arbiter_a", "arbiter_c", "arbiter_b", "ring_slow", "ring_fast", "ring_counter", "tdc_hold",
         "time_amp", "ta_replica", "bias"]
TSTEP = "10p"          # print step; the solver's own step control follows the ~40 ps edges
T0_PS = 400.0          # first edge of a run
EDGE_PS = 30.0         # 0-100% edge of the ideal lead and lag sources
BISECT_STEPS = 8       # zero_offset_ps: bracket +/-40 ps to 0.3 ps
BISECT_SPAN_PS = 40.0


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def edge_arb(e):
    """Stage-edge e (1..14) -> (tap 1..7, 'a' for a rising edge, 'b' for a falling one)."""
    k = (e - 1) % 7 + 1
    rising = (k % 2 == 1) if e <= 7 else (k % 2 == 0)
    return k, ("a" if rising else "b")


def decode(n_c, n_f, th, r, t_f):
    """The contract's equation: t_in = (14 N_F - TH) R + T_f (N_C - 1); T_f is the fast lap."""
    return (14 * n_f - th) * r + t_f * (n_c - 1)


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------
def pulse_pwl(edges, vdd="{vdd}"):
    """PWL through (t_rise, t_fall) pairs in ps, each edge EDGE_PS long, low at 0 (high at 0 when
    the first pair rises at 0: the operating point is then taken in that state)."""
    pts = [("0", vdd if edges and edges[0][0] <= 0 else "0")]
    for r, f in edges:
        if r <= 0:
            pts += [(f"{f:.4f}p", vdd), (f"{f + EDGE_PS:.4f}p", "0")]
            continue
        pts += [(f"{r:.4f}p", "0"), (f"{r + EDGE_PS:.4f}p", vdd),
                (f"{f:.4f}p", vdd), (f"{f + EDGE_PS:.4f}p", "0")]
    return "PWL(" + " ".join(f"{t} {v}" for t, v in pts) + ")"


def core_lines(lead_pwl, lag_pwl, rst_pwl="0", cal="0"):
    """Ideal lead and lag into the rings, the 14 tap arbiters and ring_counter, wired as in
    spice/tdc.sp. Stand-ins while their leaves are missing or in flux (bench only, never in
    spice/): lead and lag come from ideal sources straight into the rings' start inputs (time_amp
    and prelogic not in this deck; ring_counter's lead and lag take the same sources), edgedet is an
    ideal OR of the 14 catch-up outputs and run its complement (tdc_hold's gates), held high in cal.
    ibias: one 50 uA source shared by both rings, as the level wires the TDC's one bias output.
    """
    c_all = " ".join(f"v(ca{k})" for k in range(1, 8)) + " " + " ".join(f"v(cb{k})" for k in range(1, 8))
    out = ["Vdd vdd 0 {vdd}",
           "Iib vdd ib 50u",
           f"Vlead lead_t 0 {lead_pwl}",
           f"Vlag lag_t 0 {lag_pwl}",
           f"Vrst rst 0 {rst_pwl}",
           f"Vcal cal 0 {cal}",
           "Ven en 0 {vdd}",
           "Xrs lead_t en run lag_t ph ib s1 s2 s3 s4 s5 s6 s7 sr1 sr2 hs hfs clr clrb vdd 0 ring_slow",
           "Xrf lag_t en run lead_t 0 ib f1 f2 f3 f4 f5 f6 f7 fr1 fr2 hsf hf clrf clrbf vdd 0 ring_fast",
           "Xph hs hf ph phn vdd 0 arbiter_a"]
    for k in range(1, 8):
        out.append(f"Xa{k} s{k} f{k} clr clrb wa{k} ca{k} vdd 0 arbiter_c")
        out.append(f"Xb{k} s{k} f{k} clr clrb wb{k} cb{k} vdd 0 arbiter_b")
    # edgedet stand-in: OR of the catch-up outputs, 30 ps edges; run = NOT edge unless cal
    out.append(f"Bedge edge_i 0 V = {{vdd}} / 2 * (1 + tanh(40 * (({c_all.replace(' ', ' + ')}) - {{vdd}} / 2)))")
    out.append("Redge edge_i edge 1k")
    out.append("Cedge edge 0 20f")
    out.append("Brun run_i 0 V = max(v(cal), {vdd} - v(edge))")
    out.append("Rrun run_i run 1k")
    out.append("Crun run 0 20f")
    out.append("Xcnt sr1 sr2 fr1 fr2 edge rst cal lead_t lag_t " + " ".join(f"{b}{i}" for b in ("nca", "ncb", "nfa", "nfb")
                                                          for i in range(5))
               + " " + " ".join(f"cs{i}" for i in range(12)) + " " + " ".join(f"cf{i}" for i in range(12))
               + " vdd 0 ring_counter")
    return out


def nodesets(vdd, prefix=""):
    """Initial guesses for the operating point: both rings at rest (start low: n1 = 1, n2 = 0, ...,
    n7 = 1), their tap cells passing NOT n (ph = 0), and the tap arbiters as the clear leaves them
    (lag low holds clr high): an arbiter whose inputs both stand at its active level (A-type on the
    taps 2, 4, 6, B-type on 1, 3, 5, 7) holds the slow-first grant, the others are idle. Without the
    guesses Newton needs gmin and source stepping (whose warnings void a run)."""
    ns = []
    for r, t in (("xrs", "s"), ("xrf", "f")):
        ns += [f"v({prefix}{r}.phb)={vdd}", f"v({prefix}{r}.runb)=0", f"v({prefix}{r}.hfa)={vdd}",
               f"v({prefix}{r}.hfk)=0", f"v({prefix}{r}.stb)={vdd}"]
        for k in range(1, 8):
            hi = k % 2 == 1
            n = vdd if hi else 0
            ns += [f"v({prefix}{r}.n{k})={n}", f"v({prefix}{r}.m{k})={n}", f"v({prefix}{t}{k})={vdd - n}"]
            if k > 2:
                ns.append(f"v({prefix}{r}.u{k})={vdd - n}")
    for k in range(1, 8):
        if k % 2 == 1:      # taps low at rest: A idle, B holds the slow grant
            ns += [f"v({prefix}xa{k}.n1)={vdd}", f"v({prefix}xa{k}.n2)={vdd}",
                   f"v({prefix}xb{k}.m1)={vdd}", f"v({prefix}xb{k}.m2)=0"]
        else:               # taps high at rest: A holds the slow grant, B idle
            ns += [f"v({prefix}xa{k}.n1)=0", f"v({prefix}xa{k}.n2)={vdd}",
                   f"v({prefix}xb{k}.m1)=0", f"v({prefix}xb{k}.m2)=0"]
    ns += [f"v({prefix}xph.n1)={vdd}", f"v({prefix}xph.n2)={vdd}"]    # the half-lap race, idle at rest
    return ".nodeset " + " ".join(ns)


def core_vectors():
    v = ["v(lead_t)", "v(lag_t)", "v(edge)"] + [f"v(s{k})" for k in range(1, 8)] + [f"v(f{k})" for k in range(1, 8)]
    v += [f"v(ca{k})" for k in range(1, 8)] + [f"v(cb{k})" for k in range(1, 8)]
    v += [f"v({b}{i})" for b in ("nca", "ncb", "nfa", "nfb") for i in range(5)]
    v += [f"v(cs{i})" for i in range(12)] + [f"v(cf{i})" for i in range(12)]
    v += ["v(ph)", "v(clr)", "v(run)", "v(sr1)", "v(sr2)", "v(fr1)", "v(hs)", "v(hf)"]
    return v


def run_core(ctx, name, lead_edges, lag_edges, t_stop_ps, rst_edges=((0.0, 250.0),), cal="0"):
    body = core_lines(pulse_pwl(lead_edges), pulse_pwl(lag_edges),
                      pulse_pwl(rst_edges) if rst_edges else "0", cal)
    # Operating point: at rest every tap arbiter holds two equal inputs (a metastable solution)
    # and ring_counter's dynamic nodes float, so Newton fails without help: initial guesses for
    # the rings and arbiters (nodesets) and 1 GOhm from every node to ground (rshunt, ~1 nA a
    # node, nothing against the ~10 uA edges of the dynamic nodes over a few ns).
    body += [".option rshunt=1e8", nodesets(ctx.vdd), f".tran {TSTEP} {t_stop_ps:.1f}p",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.txt " + " ".join(core_vectors()), ".endc"]
    ctx.run(name, f"tdc core: {name}", "\n".join(body))
    w = wave.read_wrdata(ctx.folder / f"{name}.txt", need=core_vectors())
    quiet = (w["time"] > (T0_PS - 300.0) * 1e-12) & (w["time"] < (T0_PS - 5.0) * 1e-12)
    for v in core_vectors()[3:17]:
        y = w[v][quiet]
        if len(y) == 0 or np.ptp(y) > 0.2 * ctx.vdd:
            raise wave.WaveformError(f"{name}: {v} not at rest before the first edge")
    return w


# ---------------------------------------------------------------------------------------------
# Waveform reading
# ---------------------------------------------------------------------------------------------
def stage_edges(w, ring, vdd, t_from, t_to):
    """Times of the ring's stage-edges 1, 2, 3, ... after t_from (before t_to), checked in order.

    Every tap's crossings of vdd/2 in both directions are merged; a ring passes one edge at a time,
    so the merged sequence must run t1, t2, ..., t7, t1, ... with the polarity of the numbering.
    """
    p = ring[0]
    ev = []
    for k in range(1, 8):
        y = w[f"v({p}{k})"]
        for kind in ("rise", "fall"):
            for t in wave.crossings(w["time"], y, vdd / 2, kind):
                if t_from < t < t_to:
                    ev.append((t, k, kind))
    ev.sort()
    if len(ev) < 2:
        raise wave.WaveformError(f"{ring} ring: {len(ev)} stage-edges between {t_from:g} and {t_to:g} s")
    times = []
    for n, (t, k, kind) in enumerate(ev, start=1):
        e = (n - 1) % 14 + 1
        k_exp, ab = edge_arb(e)
        if k != k_exp or kind != ("rise" if ab == "a" else "fall"):
            raise wave.WaveformError(f"{ring} ring: stage-edge {n} is tap {k} {kind}, expected tap "
                                     f"{k_exp} {'rise' if ab == 'a' else 'fall'}")
        times.append(t)
    return np.array(times)


def catch_up(w, vdd, t_from, t_to):
    """The first tap arbiter whose catch-up output (qb: the fast edge came first) rises in the window.

    Returns (time, stage-edge e in 1..14)."""
    best = None
    for e in range(1, 15):
        k, ab = edge_arb(e)
        c = wave.crossings(w["time"], w[f"v(c{ab}{k})"], vdd / 2, "rise")
        c = c[(c > t_from) & (c < t_to)]
        if len(c) and (best is None or c[0] < best[0]):
            best = (c[0], e)
    if best is None:
        raise wave.WaveformError(f"no catch-up between {t_from:g} and {t_to:g} s")
    return best


def conversion(w, vdd, t_lead, t_to):
    """N_C, N_F, TH of one conversion whose lead edge (at the ring's start) is at t_lead.

    N_C: 1 + the slow ring's lap starts (stage-edges 15, 29, ...) before the fast ring's stage-edge 1.
    N_F: the slow-ring lap of the slow stage-edge that lost to the fast one at the catch-up.
    TH = 14 - e, e the catch-up arbiter's stage-edge.
    """
    es = stage_edges(w, "slow", vdd, t_lead, t_to)
    ef = stage_edges(w, "fast", vdd, t_lead, t_to)
    n_c = 1 + int(np.sum(es[14::14] < ef[0]))
    t_c, e = catch_up(w, vdd, ef[0], t_to)
    # slow stage-edges with the same index e (mod 14); the one compared is the first after the
    # fast edge that won, i.e. the first after the fast stage-edge that preceded t_c
    idx = np.arange(1, len(es) + 1)
    same = (idx - 1) % 14 + 1 == e
    fe_idx = np.arange(1, len(ef) + 1)
    f_same = ef[((fe_idx - 1) % 14 + 1 == e) & (ef < t_c)]
    if len(f_same) == 0:
        raise wave.WaveformError(f"catch-up at stage-edge {e} with no fast edge of that index before it")
    later = idx[same & (es > f_same[-1])]
    if len(later) == 0:
        raise wave.WaveformError(f"catch-up at stage-edge {e}: the slow ring never reached it")
    n_f = int((later[0] - 1) // 14 + 1)
    return n_c, n_f, 14 - e


# ---------------------------------------------------------------------------------------------
# R two ways
# ---------------------------------------------------------------------------------------------
def two_edge(ctx, name="two_edge", dt_ps=None):
    """Lead at T0, lag dt later, both held high: returns (slow edges, fast edges, vdd)."""
    dt = 400.0 if dt_ps is None else dt_ps
    stop = T0_PS + dt + 3300.0
    # cal high keeps the taps running (no freeze at the catch-up), as in the ring calibration
    w = run_core(ctx, name, [(T0_PS, stop + 1000)], [(T0_PS + dt, stop + 1000)], stop, cal="{vdd}")
    es = stage_edges(w, "slow", ctx.vdd, T0_PS * 1e-12, stop * 1e-12)
    ef = stage_edges(w, "fast", ctx.vdd, T0_PS * 1e-12, stop * 1e-12)
    return es, ef, w


def r_direct(es, ef):
    """R from the gap between the n-th stage-edges of the two rings: its decrease over whole laps,
    skipping the first lap (the first stage's start differs from its running delay)."""
    n = min(len(es), len(ef))
    if n < 3 * 14:
        raise wave.WaveformError(f"two-edge run: {n} stage-edges of both rings, 42 needed")
    lo = 14
    hi = lo + 14 * ((n - 1 - lo) // 14)        # whole laps: the taps' small differences cancel
    gap = ef[:n] - es[:n]
    r = (gap[lo] - gap[hi]) / (hi - lo)        # the gap shrinks by R a stage-edge
    t_s = (es[hi] - es[lo]) / (hi - lo)
    t_f = (ef[hi] - ef[lo]) / (hi - lo)
    return r, t_s, t_f


def measure_r(ctx):
    """(R in s, T_f / R) at ctx's corner (and mismatch), from one direct two-edge run."""
    es, ef, _ = two_edge(ctx, "measure_r", dt_ps=0.0)
    r, t_s, t_f = r_direct(es, ef)
    log(f"tdc_core.measure_r: t_s = {t_s * 1e12:.2f} ps, t_f = {t_f * 1e12:.2f} ps, R = {r * 1e12:.3f} ps")
    return r, 14 * t_f / r


def bits(w, name, n, t, vdd):
    """Unsigned integer of bus name0..name{n-1} at time t (each bit read against vdd/2)."""
    v = 0
    for i in range(n):
        y = float(np.interp(t, w["time"], w[f"v({name}{i})"]))
        if 0.2 * vdd < y < 0.8 * vdd:
            raise wave.WaveformError(f"{name}{i} = {y:.2f} V at {t:g} s: not a logic level")
        v |= (y > vdd / 2) << i
    return v


def gray_to_bin(g):
    b = 0
    while g:
        b ^= g
        g >>= 1
    return b


def r_from_laps(ctx, window_ns=12.0):
    """R from lap counts, as the ring calibration forms it (DR-4): cal high, both rings run together
    for the window; ring_counter's cs and cf count t1's rising edges of each ring. Each count must
    equal the laps seen on the taps (no lap lost). R = (W / L_s - W / L_f) / 14 with L = count plus
    the fraction of a lap run since the last counted edge (from the taps). The fraction stands in
    for the length of the logic's calibration (M = 130 cycles), whose integer-count error is
    (T_s^2 + T_f^2) / (14 R M T_ref), about 0.5%; a bench-length window alone would read 10-20%.
    Returns (R, L_s, L_f)."""
    t_on = T0_PS
    t_off = T0_PS + window_ns * 1e3
    w = run_core(ctx, "laps", [(t_on, t_off)], [(t_on, t_off)], t_off + 300.0, cal="{vdd}")
    win = (t_off - t_on) * 1e-12
    laps = {}
    for ring, bus in (("s", "cs"), ("f", "cf")):
        rises = wave.crossings(w["time"], w[f"v({ring}1)"], ctx.vdd / 2, "rise")
        rises = rises[(rises > t_on * 1e-12) & (rises < t_off * 1e-12)]
        count = bits(w, bus, 12, (t_off + 250.0) * 1e-12, ctx.vdd)
        if count != len(rises):
            raise wave.WaveformError(f"{bus} = {count}, but the {ring} ring's t1 rose {len(rises)} times")
        if count < 5:
            raise wave.WaveformError(f"{bus} = {count}: rings not running")
        lap = (rises[-1] - rises[0]) / (len(rises) - 1)
        # whole laps between the first and the last counted edge, plus the parts of a lap before
        # the first and after the last
        laps[ring] = count - 1 + (t_off * 1e-12 - rises[-1]) / lap + (rises[0] - t_on * 1e-12) / lap
    return (win / laps["s"] - win / laps["f"]) / 14, laps["s"], laps["f"]


# ---------------------------------------------------------------------------------------------
# Lap-boundary sweep
# ---------------------------------------------------------------------------------------------
def core_word(w, t_rd, vdd):
    """The word the hold bank would take at t_rd from a core deck: th by the fast stage-edges'
    arbiters, the Gray counts and ph (on nca4), as dict of bits named as HELD."""
    word = {}
    for e in range(1, 15):
        k, ab = edge_arb(e)
        word[f"th{14 - e}"] = int(float(np.interp(t_rd, w["time"], w[f"v(c{ab}{k})"])) > vdd / 2)
    for name in ("nca", "ncb", "nfa", "nfb"):
        g = bits(w, name, 5, t_rd, vdd)
        for i in range(5):
            word[f"{name}{i}"] = (g >> i) & 1
    word["nca4"] = int(float(np.interp(t_rd, w["time"], w["v(ph)"])) > vdd / 2)
    word["sgn"], word["maxf"] = 1, 0
    return word


def lap_sweep(ctx, r, t_f_lap, t_s_lap, points=5):
    """Decoded t_in for inputs stepped by R/2 across three boundaries: N_F 1->2 (t_in ~ 14 R),
    the half-lap (ph 0->1, t_in ~ 7 t_s) and N_C 1->2 (~ T_s). Conversions follow one another in
    one core run, each given 2.6 ns after lag (the longest catch-up at the slow corner's rates is
    about half a lap of gap: 7 t_s t_f / R), then 1.3 ns of rest (the clear, the rings' collapse).
    Each word is read 300 ps after edgedet and decoded as rtl/tdc_calc.sv decodes it.
    Returns {boundary: [(t_in_ps, ph, j_run, decoded_ps)]}."""
    rp = r * 1e12
    centres = [("nf_1_2", 14 * rp), ("half_lap", t_s_lap * 1e12 / 2), ("nc_1_2", t_s_lap * 1e12)]
    plan = []
    t = T0_PS
    for label, c in centres:
        for i in range(points):
            dt = c + (i - (points - 1) / 2) * rp / 2
            busy = dt + 2600.0
            plan.append((label, dt, t, t + busy))
            t += busy + 1300.0
    lead = [(t0, t1) for _, _, t0, t1 in plan]
    lag = [(t0 + dt, t1) for _, dt, t0, t1 in plan]
    rst = [(0.0, 250.0)] + [(t1 + 100.0, t1 + 400.0) for _, _, _, t1 in plan]
    w = run_core(ctx, "lap_sweep", lead, lag, t + 100.0, rst_edges=rst)
    e_rise = wave.crossings(w["time"], w["v(edge)"], ctx.vdd / 2, "rise")
    out = {}
    for label, dt, t0, t1 in plan:
        ee = e_rise[(e_rise > t0 * 1e-12) & (e_rise < t1 * 1e-12)]
        if len(ee) != 1:
            raise wave.WaveformError(f"lap sweep: {len(ee)} edgedet rises in the slot of t_in {dt:.1f} ps")
        word = core_word(w, ee[0] + 300e-12, ctx.vdd)
        dec = decode_held(word, r, t_f_lap)
        if dec is None:
            raise wave.WaveformError(f"lap sweep: t_in {dt:.1f} ps: no run of catch-up flags")
        th = "".join(str(word[f"th{14 - e}"]) for e in range(1, 15))
        out.setdefault(label, []).append((dt, word["nca4"], th, dec * 1e12))
    return out


def jump_steps(sweep, r):
    """Largest jump of the decoded t_in between adjacent inputs of a boundary's sweep, in steps R."""
    worst = 0.0
    for rows in sweep.values():
        d = np.array([row[-1] for row in rows])
        worst = max(worst, float(np.max(np.abs(np.diff(d)))) / (r * 1e12))
    return worst


# ---------------------------------------------------------------------------------------------
# Offset of the front end
# ---------------------------------------------------------------------------------------------
def zero_offset_ps(ctx):
    """Input time (ps, lag - lead at the rings' start inputs) at which the TDC's verdict changes
    sign, by bisection (BISECT_STEPS steps over +/-BISECT_SPAN_PS). Near zero the decoded output is
    +/-(one step) and its sign is the verdict of the stage-edge-1 arbiter (A-type on t1): the fast
    (lag) ring's first edge won, or the slow ring's did. The deck holds both rings' first stages and
    tap buffers, the 14 tap arbiters and ring_counter as loads.
    First cut: prelogic's sampling flops, the sign arbiter and time_amp's gain-1 path are not in
    this deck (their offsets are the front-end and TA helpers' figures, to be added)."""
    lo, hi = -BISECT_SPAN_PS, BISECT_SPAN_PS

    def lag_won(dt):
        stop = T0_PS + abs(dt) + 700.0
        w = run_core(ctx, f"offset_{dt:+.4f}", [(T0_PS, stop + 500)], [(T0_PS + dt, stop + 500)], stop)
        t_rd = (T0_PS + abs(dt) + 650.0) * 1e-12        # taps ~180 ps, the decision ~250 ps; the freeze holds it
        return float(np.interp(t_rd, w["time"], w["v(ca1)"])) > ctx.vdd / 2

    if not lag_won(lo):
        raise wave.WaveformError(f"offset bisection: lag {lo} ps early did not win stage-edge 1")
    if lag_won(hi):
        raise wave.WaveformError(f"offset bisection: lag {hi} ps late still won stage-edge 1")
    for _ in range(BISECT_STEPS):
        mid = (lo + hi) / 2
        if lag_won(mid):
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def device_count():
    """MOSFETs of the level spice/tdc.sp: each instance's leaf, kit cells expanded to their MOSFETs."""
    import re
    lib = open(ngspice.STDCELL.format(pdk=ngspice.pdk_root())).read()
    kit = {m.group(1): sum(1 for ln in m.group(2).splitlines() if ln.strip()[:1] in "MmXx")
           for m in re.finditer(r"\.subckt (\S+)(.*?)\.ends", lib, re.S)}

    def leaf_mos(leaf):
        n = 0
        for ln in open(os.path.join(HERE, "..", "spice", f"{leaf}.sp")):
            t = ln.split(";")[0].split()
            if t and t[0][0] in "Xx":
                n += 1 if any(x.startswith("sg13_lv") for x in t[1:]) else kit.get(t[-1], 0)
        return n

    total = 0
    for ln in level_text().splitlines():
        t = ln.split(";")[0].split()
        if t and t[0][0] in "Xx":
            total += leaf_mos(t[-1])
    return total


# ---------------------------------------------------------------------------------------------
# Hold after the TDC's own reset (DR-1), on the level spice/tdc.sp
# ---------------------------------------------------------------------------------------------
LEVEL_CELLS = ["prelogic", "arbiter_a", "arbiter_c", "arbiter_b", "ring_slow", "ring_fast", "ring_counter",
               "tdc_hold", "time_amp", "ta_replica"]
HELD = ([f"{b}{i}" for b in ("nca", "ncb", "nfa", "nfb") for i in range(5)]
        + [f"th{i}" for i in range(14)] + ["sgn", "maxf"])


def level_text():
    """spice/tdc.sp; while ta_replica.sp is missing or empty, without the replica race (its three
    instances), which does not take part in a conversion."""
    text = open(os.path.join(HERE, "..", "spice", "tdc.sp")).read()
    rep = os.path.join(HERE, "..", "spice", "ta_replica.sp")
    if not os.path.exists(rep) or os.path.getsize(rep) == 0:
        log("tdc_core: ta_replica.sp missing: the level runs without its replica race")
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith(("Xtarep ", "Xtacpy ", "Xtaarb ")))
    return text + "\n"


def level_ports():
    return (["ref", "div", "rst_n", "cal", "ta_en", "chop", "rep_en"] + [f"tc{i}" for i in range(6)]
            + ["ib"] + HELD[:34] + ["sgn", "maxf", "valid"] + [f"cs{i}" for i in range(12)]
            + [f"cf{i}" for i in range(12)] + ["ta_up", "vdd", "0"])


def hold_ok(ctx, lead_ps=100.0):
    """1 when, after the TDC's reset has cleared rings, arbiters and counters, tdc_hold's outputs
    still carry the conversion's values; else 0. One conversion on the level: ref rises at 1 ns,
    div lead_ps later (ref first), both fall at 6 ns (the NOR x PFD x done reset follows). The
    held bits are read 0.6 ns after tdc_en and again at 10.8 ns; the reset must have come between
    (rst_tdc pulsed, edgedet low, both rings at rest over 9.5-10.8 ns), sgn must be 1, valid must
    have toggled, and the held bits must be equal."""
    v = "{vdd}"
    body = [level_text(),
            "Vdd vdd 0 {vdd}", "Iib vdd ib 50u",
            f"Vref ref 0 PWL(0 0 1n 0 1.03n {v} 6n {v} 6.03n 0)",
            f"Vdiv div 0 PWL(0 0 {1000 + lead_ps:.3f}p 0 {1030 + lead_ps:.3f}p {v} {6000 + lead_ps:.3f}p {v} "
            f"{6030 + lead_ps:.3f}p 0)",
            f"Vrstn rst_n 0 PWL(0 0 200p 0 230p {v})",
            "Vz z 0 0", "Rtaup ta_up 0 1meg",
            "Xtdc " + " ".join(level_ports()).replace(" cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ",
                                                       " z z z z z z z z z z ") + " tdc",
            ".option rshunt=1e8", nodesets(ctx.vdd, "xtdc."),
            ".tran 10p 11n",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata hold.txt " + " ".join(f"v({n})" for n in HELD + ["valid"])
            + " v(xtdc.tdc_en) v(xtdc.rst_tdc) v(xtdc.edgedet) "
            + " ".join(f"v(xtdc.s{k}) v(xtdc.f{k})" for k in range(1, 8)),
            ".endc"]
    ctx.run("hold", "tdc level: hold after reset", "\n".join(body))
    w = wave.read_wrdata(ctx.folder / "hold.txt", need=[f"v({n})" for n in HELD])
    vdd = ctx.vdd
    en = wave.crossings(w["time"], w["v(xtdc.tdc_en)"], vdd / 2, "rise")
    en = en[en > 1e-9]
    if len(en) == 0:
        raise wave.WaveformError("hold: tdc_en never rose")
    t1, t2 = en[0] + 0.6e-9, 10.8e-9
    h1 = [float(np.interp(t1, w["time"], w[f"v({n})"])) > vdd / 2 for n in HELD]
    h2 = [float(np.interp(t2, w["time"], w[f"v({n})"])) > vdd / 2 for n in HELD]
    rst = wave.crossings(w["time"], w["v(xtdc.rst_tdc)"], vdd / 2, "rise")
    checks = {
        "reset after tdc_en": bool(np.any(rst > en[0])),
        "edgedet low at the end": float(np.interp(t2, w["time"], w["v(xtdc.edgedet)"])) < vdd / 2,
        "rings at rest at the end": all(
            np.ptp(w[f"v(xtdc.{r}{k})"][w["time"] > 9.5e-9]) < 0.2 * vdd for r in "sf" for k in range(1, 8)),
        "sgn = 1 (ref first)": h1[HELD.index("sgn")],
        "valid toggled": (w["v(valid)"][-1] > vdd / 2) != (float(np.interp(0.5e-9, w["time"], w["v(valid)"])) > vdd / 2),
        "held bits unchanged": h1 == h2,
    }
    th = sum(h1[HELD.index(f"th{i}")] for i in range(14))
    nf = [gray_to_bin(sum(h1[HELD.index(f"nf{s}{i}")] << i for i in range(5))) for s in "ab"]
    nc = [gray_to_bin(sum(h1[HELD.index(f"nc{s}{i}")] << i for i in range(5))) for s in "ab"]
    log(f"hold: tdc_en at {en[0] * 1e9:.3f} ns; held TH (ones) {th}, N_F a/b {nf}, N_C a/b {nc}; "
        + "; ".join(f"{k}: {'yes' if c else 'NO'}" for k, c in checks.items()))
    return 1.0 if all(checks.values()) else 0.0


# ---------------------------------------------------------------------------------------------
# Conversions on the level, and the held word decoded as rtl/tdc_calc.sv decodes it
# ---------------------------------------------------------------------------------------------
def decode_held(word, r, t_f_lap):
    """|t_in| in seconds from one held word (dict of 0/1 bits named as HELD), exactly as
    rtl/tdc_calc.sv forms raw (before its rounding to R/2): None when th holds no run of flags.
    nca4 is the half-lap bit ph."""
    f = [word[f"th{14 - e}"] for e in range(1, 15)]            # f[e - 1]: flag of fast stage-edge e
    starts = [e for e in range(1, 15) if f[e - 1] and not f[(e - 2) % 14]]
    if not starts:
        return None
    two = [e for e in starts if f[e % 14]]
    j = (two or starts)[0]
    ph = word["nca4"]
    j_s = j + 7 * ph
    j_s = j_s - 14 if j_s > 14 else j_s
    length = sum(f)

    def count(name, n):
        return gray_to_bin(sum(word[f"{name}{i}"] << i for i in range(n)))

    nf_a, nf_b = count("nfa", 5), count("nfb", 5)
    nc_a, nc_b = count("nca", 4), count("ncb", 5)
    n_f = nf_a if (j_s >= 2 and j_s + length <= 13) else nf_b - (1 if j_s >= 9 else 0)
    n_c = nc_a if ph else nc_b
    return (14 * n_f - 14 + j_s) * r + t_f_lap * (n_c - 1) + ph * t_f_lap / 2


def tf_code(r, t_f_lap):
    """T_f / R as the logic's 8.8 register (hex)."""
    return f"{int(round(t_f_lap / r * 256)) & 0xffff:04x}"


def level_convert(ctx, name, dts_ps, period_ns=10.0, t0_ns=2.0):
    """One conversion a reference cycle on the level spice/tdc.sp: ref rises at t0 + k period, div
    dt later (dt < 0: div first), both fall half a period later (the NOR x PFD x done reset
    follows). Middle mode (ta_en low), no calibration. Returns, per conversion, the held word
    (dict of bits, read 0.1 ns before the next ref edge) and whether valid toggled for it."""
    v = "{vdd}"
    ref, div = ["0 0"], ["0 0"]
    for k, dt in enumerate(dts_ps):
        tr = (t0_ns + k * period_ns) * 1e3
        for pts, t in ((ref, tr), (div, tr + dt)):
            pts += [f"{t:.3f}p 0", f"{t + 30:.3f}p {v}", f"{t + period_ns * 500:.3f}p {v}",
                    f"{t + period_ns * 500 + 30:.3f}p 0"]
    t_stop = (t0_ns + len(dts_ps) * period_ns) * 1e3
    vecs = [f"v({n})" for n in HELD + ["valid"]] + ["v(xtdc.tdc_en)", "v(xtdc.edgedet)", "v(xtdc.clr)",
                                                    "v(xtdc.run)", "v(xtdc.lead_t)", "v(xtdc.lag_t)"]
    body = [level_text(), "Vdd vdd 0 {vdd}", "Iib vdd ib 50u",
            f"Vref ref 0 PWL({' '.join(ref)})", f"Vdiv div 0 PWL({' '.join(div)})",
            f"Vrstn rst_n 0 PWL(0 0 200p 0 230p {v})", "Vz z 0 0", "Rtaup ta_up 0 1meg",
            "Xtdc " + " ".join(level_ports()).replace(" cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ",
                                                       " z z z z z z z z z z ") + " tdc",
            ".option rshunt=1e8", nodesets(ctx.vdd, "xtdc."), f".tran 10p {t_stop:.0f}p",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(vecs), ".endc"]
    ctx.run(name, "tdc level: conversions", "\n".join(body))
    w = wave.read_wrdata(ctx.folder / f"{name}.txt", need=vecs)
    vdd = ctx.vdd
    out = []
    for k, dt in enumerate(dts_ps):
        t_rd = (t0_ns + (k + 1) * period_ns - 0.1) * 1e-9
        t_prev = (t0_ns + k * period_ns - 0.1) * 1e-9
        word = {n: int(float(np.interp(t_rd, w["time"], w[f"v({n})"])) > vdd / 2) for n in HELD}
        for n in HELD:
            y = float(np.interp(t_rd, w["time"], w[f"v({n})"]))
            if 0.2 * vdd < y < 0.8 * vdd:
                raise wave.WaveformError(f"{name}: {n} = {y:.2f} V at the read of conversion {k}")
        toggled = ((float(np.interp(t_rd, w["time"], w["v(valid)"])) > vdd / 2)
                   != (float(np.interp(t_prev, w["time"], w["v(valid)"])) > vdd / 2))
        out.append((dt, word, toggled))
    return out


def stim_line(word, valid, r, t_f_lap, rst_n=1):
    """One line of tests/cases/rtl_tb_tdc_calc.sv's stimulus from a held word."""
    def g(name, n):
        return "".join(str(word[f"{name}{i}"]) for i in range(n - 1, -1, -1))
    th = "".join(str(word[f"th{i}"]) for i in range(13, -1, -1))
    return (f"{rst_n} {valid} {word['sgn']} {word['maxf']} 0 {word['nca4']} 0{g('nca', 4)} {g('ncb', 5)} "
            f"{g('nfa', 5)} {g('nfb', 5)} {th} {tf_code(r, t_f_lap)}")

# ============================================================================
# dco_noise.py  ISF transient and .noise runs of the DCO
# ============================================================================
from concurrent.futures import ThreadPoolExecutor
import sys
import time

import numpy as np

from millv import ngspice, wave
from millv.ngspice import deck_sections as sections
from model import isf

LEVEL = ["spice/dco.sp"]
RING  = "xdco.xring."

# ---- ISF transient -------------------------------------------------------------
KICKS     = 20
SPACING   = 8                  # periods between kicks
KICK_Q    = 1e-15              # C; 2 fC read 20% low at fast, where a kick moved the phase 0.2 rad
KICK_W    = 10e-12             # s, triangle base
T_START   = 5e-9               # s, start-up ahead of the first kick
STEPS     = 200                # time steps a cycle, for phase

# ---- noise at the bias points ----------------------------------------------------
BIAS_POINTS = 12
F_NOISE     = 200e6            # above the devices' flicker corners, below the ring's node poles


def log(*a):
    print(*a, file=sys.stderr, flush=True)


# ============================================================================
# decks
# ============================================================================
ISF_DECK   = ngspice.ROOT / "benches" / "model_isf.sp"
NOISE_DECK = ngspice.ROOT / "benches" / "model_noise.sp"


def deck_text(ctx, path, band, fine, replace):
    """A model deck with the corner's header, netlist and DCO code, and sections replaced."""
    part = sections(path.read_text())
    for need in ("corner", "leaves", "code", *replace):
        if need not in part:
            raise ngspice.SimError(f"{path.name}: no section '{need}'")
    bits = [f"Vb{k} b{k} 0 dc {ctx.vdd * ((band >> k) & 1):.4g}" for k in range(6)]
    bits += [f"Vf{k} f{k} 0 dc {ctx.vdd * ((fine >> k) & 1):.4g}" for k in range(8)]
    part["corner"] = part["corner"][:1] + [ctx.header]
    part["leaves"] = part["leaves"][:1] + [ctx.netlist] + [f".include {ngspice.ROOT / p}" for p in LEVEL]
    part["code"] = part["code"][:1] + [f"* band {band}, fine {fine}"] + bits
    for name, lines in replace.items():
        part[name] = part[name][:1] + lines
    return "\n".join("\n".join(lines) for lines in part.values()) + "\n"


def kick_pwl(times):
    """Triangles of charge KICK_Q at times."""
    peak = 2 * KICK_Q / KICK_W
    pts = [(0.0, 0.0)]
    for tk in times:
        pts += [(tk - KICK_W / 2, 0.0), (tk, peak), (tk + KICK_W / 2, 0.0)]
    return "pwl(" + " ".join(f"{a:.6e} {b:.6g}" for a, b in pts) + ")"


NODES = ["p1", "n1", "p2", "n2", "p3", "n3"]
SEEDS = ["p1", "n1", "p2", "n2", "e1", "x1", "e2", "x2", "e3", "x3", "eb", "eo"]

# Near the latch's balance (stage 3's output held within a few mV of zero) the op has a balanced and
# two latched solutions, and gmin and source stepping failed from one seed or the other: at slow from
# p1, n1, p2 and n2 alone, at typ from every moving node. A point tries each seed in turn.
SEED_SETS = (SEEDS[:4], SEEDS)


def isf_text(ctx, band, fine, period, kicks=True):
    """The DCO with differential kicks on stage 1, or without them up to the first kick's place."""
    times = isf.kick_times(T_START + 6 * period, period, KICKS, SPACING)
    t_stop = times[-1] + (SPACING + 1) * period if kicks else times[0]
    dt = period / STEPS
    vecs = " ".join(f"v({RING}{n})" for n in dict.fromkeys(NODES + SEEDS))
    name = "isf" if kicks else "isf_period"
    sources = [f"Ikp 0 {RING}p1 {kick_pwl(times)}", f"Ikn {RING}n1 0 {kick_pwl(times)}"] if kicks else \
        ["* none in the period run"]
    run = [f".ic v({RING}p1)={ctx.vcc - 0.05:.4g} v({RING}n1)={ctx.vcc - 0.3:.4g}", ".options method=trap",
           ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"save {vecs}",
           f"tran {dt:.4g} {t_stop:.6g} 0 {dt:.4g}", f"wrdata {name}.txt {vecs}", ".endc", ".end"]
    return deck_text(ctx, ISF_DECK, band, fine, {"kicks": sources, "run": run}), times


def noise_text(ctx, band, fine, point, seeds=SEEDS[:4]):
    """Stage 1 held at one bias point of the cycle: its input (stage 3's output) by sources, its own
    nodes from nodesets on the seeds; .noise at its output, referred to a unit current across it."""
    nodeset = " ".join(f"v({RING}{n})={point[n]:.6f}" for n in seeds)
    held = [f"Vh3p {RING}p3 0 dc {point['p3']:.6f}", f"Vh3n {RING}n3 0 dc {point['n3']:.6f}",
            f"Iz {RING}n1 {RING}p1 dc 0 ac 1", f".nodeset {nodeset}"]
    ctl = [".control", f"noise v({RING}p1,{RING}n1) iz lin 1 {F_NOISE:g} {F_NOISE:g}",
           "print onoise_spectrum inoise_spectrum", ".endc", ".end"]
    return deck_text(ctx, NOISE_DECK, band, fine, {"held stage": held, "point": ctl})


def value_of(text, name):
    """The number printed as 'name = value' by ngspice's print, once."""
    key = name.lower()
    hits = []
    for ln in text.splitlines():
        parts = ln.strip().split("=")
        if len(parts) == 2 and parts[0].strip().lower() == key:
            try:
                hits.append(float(parts[1].split()[0]))
            except (ValueError, IndexError):
                raise wave.WaveformError(f"{name}: unreadable value in '{ln.strip()}'") from None
    if len(hits) != 1:
        raise wave.WaveformError(f"{name}: {len(hits)} printed values")
    return hits[0]


# ============================================================================
# runs
# ============================================================================

def isf_stage(ctx, band, fine, f_dco):
    """Period from a run without kicks, then the kicked run placed on that period."""
    folder = ctx.folder / "isf"
    t0 = time.time()
    text, _ = isf_text(ctx, band, fine, 1 / f_dco, kicks=False)
    ngspice.run(text, folder, "isf_period", nice=ctx.nice)
    w = wave.read_wrdata(folder / "isf_period.txt", need=[f"v({RING}p1)", f"v({RING}n1)"])
    c = wave.crossings(w["time"], w[f"v({RING}p1)"] - w[f"v({RING}n1)"], 0.0, "rise")
    if len(c) < 10:
        raise wave.WaveformError(f"ISF period run: {len(c)} rising crossings")
    period = float(np.mean(np.diff(c[-5:])))

    text, kicks = isf_text(ctx, band, fine, period)
    ngspice.run(text, folder, "isf", nice=ctx.nice)
    w = wave.read_wrdata(folder / "isf.txt", need=[f"v({RING}{n})" for n in dict.fromkeys(NODES + SEEDS)])
    v = w[f"v({RING}p1)"] - w[f"v({RING}n1)"]
    x, h, period = isf.isf(w["time"], v, kicks, KICK_Q)
    log(f"model: ISF from {len(x)} kicks, {time.time() - t0:.0f} s, period {period * 1e12:.2f} ps, "
        f"largest gap {isf.largest_gap(x):.3f} of a cycle")
    return w, v, x, h, period, kicks


def bias_points(w, v, kicks, period):
    """Node voltages at BIAS_POINTS phases of one clean cycle ahead of the first kick."""
    c = wave.crossings(w["time"], v, 0.0, "rise")
    c = c[c < kicks[0] - period]
    if len(c) < 2:
        raise wave.WaveformError("no clean cycle ahead of the first kick")
    t0 = c[-2]
    out = []
    for j in range(BIAS_POINTS):
        x = j / BIAS_POINTS
        tj = t0 + x * (c[-1] - c[-2])
        out.append({"x": x, **{n: float(np.interp(tj, w["time"], w[f"v({RING}{n})"]))
                                for n in dict.fromkeys(NODES + SEEDS)}})
    return out


def noise_point(ctx, band, fine, j, p):
    """Differential noise current density (A^2/Hz) at stage 1's output at one bias point."""
    for k, seeds in enumerate(SEED_SETS):
        try:
            text = ngspice.run(noise_text(ctx, band, fine, p, seeds), ctx.folder / "noise", f"noise{j:02d}_{k}",
                               nice=ctx.nice)
            break
        except ngspice.SimError as e:
            if k == len(SEED_SETS) - 1:
                raise
            log(f"model: bias point {j}: no operating point from {len(seeds)} seeds, trying {len(SEED_SETS[k + 1])} "
                f"({str(e).splitlines()[0]})")
    vn = value_of(text, "onoise_spectrum")
    i_n = value_of(text, "inoise_spectrum")
    if vn <= 0 or i_n <= 0:
        raise wave.WaveformError(f"bias point {j}: noise {vn:g} V/rtHz, {i_n:g} A/rtHz")
    log(f"model: bias point {j}: x {p['x']:.3f}, v(p3,n3) {p['p3'] - p['n3']:+.3f} V, "
        f"noise {vn * 1e9:.3f} nV/rtHz, |Z| {vn / i_n:.1f} ohm, i_n {i_n * 1e12:.3f} pA/rtHz")
    return i_n ** 2


def noise_stage(ctx, band, fine, points, workers=1):
    """Noise current densities at the bias points, workers ngspice runs at a time."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        s_i = list(pool.map(lambda jp: noise_point(ctx, band, fine, *jp), enumerate(points)))
    return np.array([p["x"] for p in points]), np.array(s_i)


def noise_from_isf(ctx, band, fine, isf_run, workers=1):
    """.noise at the bias points of an ISF run and the DCO's a of L(f) = a / f^2 (an estimate)."""
    w, v, x, h, period, kicks = isf_run
    xn, s_i = noise_stage(ctx, band, fine, bias_points(w, v, kicks, period), workers)
    a = isf.dco_coefficient(x, h, xn, s_i)
    np.savez(ctx.folder / "dco_noise.npz", x=x, h=h, x_noise=xn, s_i=s_i, a=a, period=period)
    log(f"model: DCO L(1 MHz) = {10 * np.log10(a / 1e12):.2f} dBc/Hz free-running (estimate)")
    return {"a_dco": a, "x": x, "h": h, "x_noise": xn, "s_i": s_i, "period": period}


def dco_noise(ctx, band, fine, f_dco=3.2e9, workers=1):
    """The noise stage alone: ISF transient, then .noise at the cycle's bias points, workers
    ngspice runs at a time."""
    return noise_from_isf(ctx, band, fine, isf_stage(ctx, band, fine, f_dco), workers)

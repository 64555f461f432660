# ============================================================================
# tdc_ta.py  time amplifier gain and offset after replica trim
# ============================================================================
import json
import sys
import time

import numpy as np

from millv import ngspice, wave

BENCH     = "tdc_ta"
CELLS     = ["time_amp", "ta_replica", "arbiter_a"]
POINTS_PS = [-100.0, -60.0, -30.0, -10.0, 10.0, 30.0, 60.0, 100.0]
CODE_BITS = 6

EDGE_PS         = 30.0      # 0-100% input edges, as the front end's lead and lag
GAIN_PERIOD_PS  = 2600.0
GAIN_T0_PS      = 400.0
GAIN_HIGH_PS    = 1400.0    # inputs held past the slow corner's latency
GAIN_MAXSTEP_PS = 4.0
RACE_T_PS       = 300.0
LOAD_FF         = 5.0       # a ring start input on each output

# A race run stops ~0.5 ns after the verdict latch clocks (ref + ~2.1 / 2.7 / 4 ns at fast / typ / slow).
RACE_STOP_PS = {"fast": 2900.0, "typ": 3500.0, "slow": 4600.0}


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def pwl(edges, vdd, tr_ps=EDGE_PS):
    pts = ["0 0"]
    for tr, tf in edges:
        pts += [f"{tr:.4f}p 0", f"{tr + tr_ps:.4f}p {vdd}", f"{tf:.4f}p {vdd}", f"{tf + tr_ps:.4f}p 0"]
    return "PWL(" + " ".join(pts) + ")"


def circuit(code, chop, rep_en, ta_en, vdd):
    # Keep the instance order and names: a mismatch seed then gives each instance the same draws
    # in every deck of the bench.
    bits = [(code >> k) & 1 for k in range(CODE_BITS)]
    lines = [f"Vdd vdd 0 {vdd}",
             f"Vtaen ta_en 0 {vdd * ta_en}",
             f"Vrepen rep_en 0 {vdd * rep_en}",
             f"Vchop chop 0 {vdd * chop}"]
    lines += [f"Vtc{k} tc{k} 0 {vdd * b}" for k, b in enumerate(bits)]
    lines += ["Xtamain lead lag ta_en tc0 tc1 tc2 tc3 tc4 tc5 outp outn vdd 0 time_amp",
              f"Cop outp 0 {LOAD_FF}f",
              f"Con outn 0 {LOAD_FF}f",
              "Xtarep ref rep_en chop rep_ya rep_yb rep_q rep_xa rep_xb rep_ra rep_rb ta_up vdd 0 ta_replica",
              "Xtacpy rep_xa rep_xb vdd tc0 tc1 tc2 tc3 tc4 tc5 rep_ya rep_yb vdd 0 time_amp",
              "Xtaarb rep_ra rep_rb rep_q rep_qb vdd 0 arbiter_a"]
    return "\n".join(lines) + "\n"


def wr(file, vecs):
    return [".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {file} " + " ".join(vecs), ".endc"]


# ---- replica race and trim ---------------------------------------------------
def race(ctx, code, chop):
    vdd = ctx.vdd
    name = f"race_c{code}_h{chop}"
    body = circuit(code, chop, 1, 0, vdd)
    body += "Vlead lead 0 0\nVlag lag 0 0\n"
    stop = RACE_STOP_PS.get(ctx.corner, max(RACE_STOP_PS.values()))
    body += f"Vref ref 0 {pwl([(RACE_T_PS, stop + 1000)], vdd)}\n"
    body += "\n".join([f".tran 5p {stop}p 0 5p"] +
                      wr(f"{name}.txt", ["v(ref)", "v(rep_ra)", "v(rep_rb)", "v(rep_q)", "v(ta_up)",
                                         "v(xtarep.rl8)"]))
    ctx.run(name, f"ta replica race code {code} chop {chop}", body)
    w = wave.read_wrdata(ctx.folder / f"{name}.txt",
                         need=["v(rep_ra)", "v(rep_rb)", "v(ta_up)", "v(xtarep.rl8)"])
    h = vdd / 2
    clk_latch = wave.crossings(w["time"], w["v(xtarep.rl8)"], h, "rise")
    if len(clk_latch) != 1 or clk_latch[0] > w["time"][-1] - 100e-12:
        raise wave.WaveformError(f"{name}: the verdict latch did not clock within the run "
                                 f"({len(clk_latch)} clock edges)")
    ra = wave.crossings(w["time"], w["v(rep_ra)"], h, "rise")
    rb = wave.crossings(w["time"], w["v(rep_rb)"], h, "rise")
    if len(ra) != 1 or len(rb) != 1:
        raise wave.WaveformError(f"{name}: race edges ra {len(ra)}, rb {len(rb)}; one each needed")
    up_end = w["v(ta_up)"][-1]
    if 0.2 * vdd < up_end < 0.8 * vdd:
        raise wave.WaveformError(f"{name}: ta_up at {up_end:.3f} V, neither 0 nor 1")
    # Before its clock the flop holds its operating-point state, so ta_up is judged from the clock
    # on, where it may change once and must then hold.
    moves = wave.crossings(w["time"], w["v(ta_up)"], h, "both")
    after = moves[moves > clk_latch[0]]
    if len(after) > 1:
        raise wave.WaveformError(f"{name}: ta_up toggled {len(after)} times after its clock")
    return int(up_end > h), float(ra[0] - rb[0])


def trim(ctx, chop):
    # chop 0: ta_up = 1 is gain too low, so the bit stays; chop 1 swaps the arbiter's inputs.
    code, steps = 0, []
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        up, skew = race(ctx, trial, chop)
        steps.append((trial, up, skew))
        log(f"  chop {chop} trial {trial:2d}: ta_up {up}, t_ra - t_rb {skew * 1e12:+.2f} ps")
        if up ^ chop:
            code = trial
    return code, steps


# ---- main amplifier ------------------------------------------------------------
def spacings(ctx, code, ta_en, points_ps, name):
    # dt > 0: inp first
    vdd = ctx.vdd
    lead_edges, lag_edges = [], []
    for k, dt in enumerate(points_ps):
        base = GAIN_T0_PS + k * GAIN_PERIOD_PS
        lead_edges.append((base + max(0.0, -dt), base + GAIN_HIGH_PS))
        lag_edges.append((base + max(0.0, dt), base + GAIN_HIGH_PS))
    stop = GAIN_T0_PS + len(points_ps) * GAIN_PERIOD_PS
    body = circuit(code, 0, 0, ta_en, vdd)
    body += f"Vlead lead 0 {pwl(lead_edges, vdd)}\nVlag lag 0 {pwl(lag_edges, vdd)}\nVref ref 0 0\n"
    body += "\n".join([f".tran 1p {stop}p 0 {GAIN_MAXSTEP_PS}p"] +
                      wr(f"{name}.txt", ["v(lead)", "v(lag)", "v(outp)", "v(outn)"]))
    ctx.run(name, f"ta gain code {code} en {ta_en}", body)
    w = wave.read_wrdata(ctx.folder / f"{name}.txt", need=["v(lead)", "v(lag)", "v(outp)", "v(outn)"])
    return spacings_from_wave(w, vdd, len(points_ps))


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


def ta_figures(ctx, points_ps=POINTS_PS):
    # trim with chop 0, then chop 1, apply the mean code
    t0 = time.time()
    c0, s0 = trim(ctx, 0)
    c1, s1 = trim(ctx, 1)
    code = int(np.floor((c0 + c1) / 2 + 0.5))
    log(f"tdc_ta: {ctx.corner} seed {ctx.seed}: codes chop0 {c0}, chop1 {c1}, applied {code}")
    din, dout = spacings(ctx, code, 1, points_ps, f"gain_c{code}")
    g = segment_gains(din, dout)
    off = offset_ps(din, dout)
    for dt, a, b in zip(points_ps, din, dout):
        log(f"  dt {dt:+6.1f} ps: in {a * 1e12:+8.3f} ps, out {b * 1e12:+9.3f} ps")
    log(f"  segment gains {' '.join(f'{x:.4f}' for x in g)}; offset {off:+.3f} ps (input-referred)")
    summary = {"corner": ctx.corner, "seed": ctx.seed, "code_chop0": c0, "code_chop1": c1,
               "code": code, "points_ps": list(points_ps), "din_ps": [x * 1e12 for x in din],
               "dout_ps": [x * 1e12 for x in dout], "segment_gain": g, "offset_ps": off,
               "race_chop0": s0, "race_chop1": s1, "seconds": time.time() - t0}
    (ctx.folder / "ta_summary.json").write_text(json.dumps(summary, indent=1))
    return g, off


# ---- power at 100 MHz ------------------------------------------------------------
POWER_PERIOD_PS = 10000.0
POWER_CYCLES    = 3


def ta_power_mw(ctx, code=32):
    # main converting and replica racing every cycle; the first cycle is dropped
    vdd = ctx.vdd
    P = POWER_PERIOD_PS
    lead = [(500 + k * P, 500 + k * P + P / 2) for k in range(POWER_CYCLES)]
    lag = [(550 + k * P, 500 + k * P + P / 2) for k in range(POWER_CYCLES)]
    ref = [(RACE_T_PS + k * P, RACE_T_PS + k * P + P / 2) for k in range(POWER_CYCLES)]
    body = circuit(code, 0, 1, 1, vdd)
    body += (f"Vlead lead 0 {pwl(lead, vdd)}\nVlag lag 0 {pwl(lag, vdd)}\n"
             f"Vref ref 0 {pwl(ref, vdd)}\n")
    stop = POWER_CYCLES * P
    body += "\n".join([f".tran 2p {stop}p 0 5p"] + wr("power.txt", ["v(vdd)", "i(vdd)"]))
    ctx.run("power", "ta power", body)
    w = wave.read_wrdata(ctx.folder / "power.txt", need=["v(vdd)", "i(vdd)"])
    return 1e3 * wave.mean_power(w["time"], w["v(vdd)"], w["i(vdd)"], P * 1e-12, stop * 1e-12)


def main():
    ctx = ngspice.Context(BENCH, CELLS)
    t0 = time.time()
    try:
        g, off = ta_figures(ctx)
        p = ta_power_mw(ctx) if not ctx.seed else None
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

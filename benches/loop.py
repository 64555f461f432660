"""Bench `loop`: the whole transistor loop at N = 32 (3.2 GHz), 40 reference cycles from near lock.

Steps, at the corner signoff names (or $CORNER standalone):
  1. measure the TDC step R and T_f/R (tdc_core.measure_r) and the DCO's tuning at 3.2 GHz
     (dco.tune: band, fine code, K_DCO) on the corner's transistors;
  2. preset the logic: band, integrator (Q8.8, within 1/256 LSB of the needed fine code), and the
     loop gains for the RTL's delay d = 4 (Kp = 0.118, Ki = 0.0016 per cycle: 3.9 MHz, 0.9 dB;
     see rtl/adpll_logic.sv), converted to fine-code LSB per R/2
     code of e:  alpha = Kp (R/2) N f_ref^2 / K_DCO,  beta = Ki (R/2) N f_ref^2 / K_DCO
     (a phase error e R/2 seconds moves the next divider edge by Kp e R/2 when the DCO frequency
     moves by Kp e (R/2) f_out f_ref);
  3. an open-loop run of the whole deck (logic held in reset, DCO at the preset's integer code,
     ~4 reference cycles) measures the DCO's frequency through the divider in the loop's own
     deck and where the divider's edge falls near cycle 0; the integrator preset is refined from
     that frequency and the reference edges are placed on that divider edge (near lock); then the
     full run: 40 reference cycles, ref_in's edges 100 ps later from cycle 20 on;
  4. prints locked, static_phase_error_ps, power_mw, power_analog_mw, power_logic_mw and
     pe_cycle_NN (ps) for every cycle.

Cycles: cycle k (k = 0..39) is the k-th reference edge of the run at the TDC's inputs, its phase
error t_div - t_ref of the nearest divider edge (positive: div lags ref, the DCO is slow). The
windows "cycles 10-20" and "35-40" are the half-open spans [10, 20) and [35, 40), i.e. cycles
10..19 and 35..39: the step moves edge 20 and every later edge, so the static window ends
where the step begins. Power is the mean over the same span (edge 10 to edge 20).
"""
import pathlib
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

from millv import ngspice, wave  # noqa: E402

T_REF = 10e-9           # reference period
N_DIV = 32              # 3.2 GHz
F_REF = 100e6
N_CYCLES = 40
STEP_CYCLE = 20         # first reference edge moved by the step
STEP_S = 100e-12        # reference phase step
KP, KI = 0.118, 0.0016  # gains for the RTL's loop delay d = 4 (rtl/adpll_logic.sv)
LOCK_S = 20e-12         # lock window
WIN_STATIC = (10, 20)   # half-open cycle spans
WIN_LATE = (35, 40)
N_SEEDS = 10            # front-end mismatch samples for the static error

# Timeline of a run (s). Two preamble reference edges reset the logic (rst_n low) so that its
# outputs are defined early (in Icarus the dither's fraction register takes the filter's output at
# the first reset edge, which is still unknown then; the second edge clears it); rst_n rises
# before cycle 0; restart holds the divider until T_RESTART.
T_PRE = (0.5e-9, 3e-9)  # preamble reference edges (each high for 1 ns)
T_RSTN = 5e-9           # rst_n rises
T_RESTART = 1.5e-9      # restart falls
T0 = 12e-9              # nominal time of cycle 0's ref_in edge, before alignment
T_EDGE = 100e-12        # ref_in 10-90 edge
DCO_STEPS = 100         # time steps a DCO cycle (DR-10): max step 1 / (100 * 3.2 GHz)

# Logic bridges: levels at vdd/2, edges 25 ps, the logic's clock-to-output.
BRIDGE_RISE = 25e-12
BRIDGE_ADC_DELAY = 1e-12
COSIM_DELAY = 50e-12

BUS = {
    "band": [f"b{i}" for i in range(6)],
    "fine": [f"f{i}" for i in range(8)],
    "tc": [f"tc{i}" for i in range(6)],
    "nca": [f"nca{i}" for i in range(5)], "ncb": [f"ncb{i}" for i in range(5)],
    "nfa": [f"nfa{i}" for i in range(5)], "nfb": [f"nfb{i}" for i in range(5)],
    "th": [f"th{i}" for i in range(14)],
    "cs": [f"cs{i}" for i in range(12)], "cf": [f"cf{i}" for i in range(12)],
    "e": [f"e{i}" for i in range(11)],
}


# ---------------------------------------------------------------- measurements (pure functions)

def cycle_phase_errors(t, v_ref, v_div, level, t_first, n_cycles=N_CYCLES):
    """Phase error (s) of cycles 0..n_cycles-1: the first n_cycles ref rising edges from t_first.

    Too few reference edges, or a reference edge with no divider edge within half a period,
    is a WaveformError (never a figure).
    """
    r = wave.crossings(t, v_ref, level, "rise")
    r = r[r >= t_first]
    if len(r) < n_cycles:
        raise wave.WaveformError(f"{len(r)} reference edges after {t_first:g} s; {n_cycles} needed")
    d = wave.crossings(t, v_div, level, "rise")
    return wave.phase_errors(r[:n_cycles], d, T_REF), r[:n_cycles]


def window(pe, span):
    a, b = span
    if len(pe) < b:
        raise wave.WaveformError(f"{len(pe)} cycles; window {a}-{b} needs {b}")
    return np.asarray(pe[a:b], float)


def is_locked(pe, limit=LOCK_S):
    """1 when |phase error| <= limit over cycles [10, 20) and again over [35, 40), else 0."""
    ok = all(np.all(np.abs(window(pe, w)) <= limit) for w in (WIN_STATIC, WIN_LATE))
    return 1 if ok else 0


def static_error(mean_s, offsets_s):
    """Second review, case 4: add the loop's mean error to each seed's signed front-end offset
    and keep the sum of largest magnitude, with its sign."""
    if len(offsets_s) == 0:
        raise ValueError("no front-end offsets")
    sums = [mean_s + o for o in offsets_s]
    return max(sums, key=abs)


def code_of(bits):
    """Unsigned code from a list of 0/1 arrays, LSB first."""
    return sum((np.asarray(b) > 0.5).astype(int) << i for i, b in enumerate(bits))


def sample_at(t, y, times):
    return np.interp(times, t, y)


def gain_words(kp, ki, r_s, k_dco, n=N_DIV, f_ref=F_REF):
    """alpha, beta (fine LSB per R/2 code) and their 8-bit mantissa / shift forms."""
    scale = (r_s / 2) * n * f_ref ** 2 / k_dco
    out = {}
    for name, g in (("ALPHA", kp * scale), ("BETA", ki * scale)):
        if g <= 0:
            raise ValueError(f"{name} = {g}")
        s = int(np.floor(np.log2(255.0 / g)))
        s = max(0, min(s, 20))
        m = int(round(g * 2 ** s))
        if not 1 <= m <= 255:
            raise ValueError(f"{name} = {g} does not fit an 8-bit mantissa and shift")
        out[name + "_M"], out[name + "_S"] = m, s
        out[name.lower()] = g
    return out


# ---------------------------------------------------------------- deck pieces

def ref_edges(shift, step=STEP_S):
    """ref_in rising edges: the preamble edge, then cycles 0..N_CYCLES (one spare) from T0+shift."""
    k = np.arange(N_CYCLES + 1)
    edges = T0 + shift + k * T_REF + np.where(k >= STEP_CYCLE, step, 0.0)
    return np.concatenate([T_PRE, edges])


def ref_pwl(edges, vdd, invert=False, t_edge=T_EDGE):
    """A PWL square wave whose 50% rising crossings sit at edges; high for half a period
    (1 ns for the preamble edges). invert: the complement (falling crossings at edges), for a
    reference buffer that inverts."""
    h = t_edge / 0.8 / 2          # half of the 0-100% ramp for a 10-90 edge of t_edge
    lo, hi_v = (vdd, 0.0) if invert else (0.0, vdd)
    pts = [(0.0, lo)]
    for i, te in enumerate(edges):
        hi = 1e-9 if i < len(T_PRE) else T_REF / 2
        pts += [(te - h, lo), (te + h, hi_v), (te + hi - h, hi_v), (te + hi + h, lo)]
    ts = [p[0] for p in pts]
    if any(b <= a for a, b in zip(ts, ts[1:])):
        raise ValueError("reference edges overlap")
    return "PWL(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in pts) + ")"


def din_map(ref="ref", rst_n="rst_n", tdc=True):
    """adpll_cosim's input bits (index -> analog node, None = held low)."""
    m = {0: ref, 1: rst_n}
    if tdc:
        for name, lo in (("nca", 2), ("ncb", 7), ("nfa", 12), ("nfb", 17), ("th", 22),
                         ("cs", 39), ("cf", 51)):
            for i, n in enumerate(BUS[name]):
                m[lo + i] = n
        m.update({36: "sgn", 37: "maxf", 38: "valid", 63: "ta_up"})
    return m


def dout_map():
    """adpll_cosim's output bits (index -> analog node); restart and locked are observed only."""
    m = {}
    for i, n in enumerate(BUS["band"]):
        m[i] = n
    for i, n in enumerate(BUS["fine"]):
        m[6 + i] = n
    m[14] = "ta_en"
    for i, n in enumerate(BUS["tc"]):
        m[15 + i] = n
    m.update({21: "cal", 22: "chop", 23: "rep_en", 24: "nsel0", 25: "nsel1",
              26: "lg_restart", 27: "lg_locked"})
    for i, n in enumerate(BUS["e"]):
        m[28 + i] = n
    return m


def cosim_lines(din, dout, n_in, n_out, vvp, vdd, delay=COSIM_DELAY):
    """d_cosim instance with its bridges. d_cosim takes each vector's nodes MSB first (found by a
    probe run: the first node listed is the vector's highest bit)."""
    lines = [f".model lg_adc adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
             f"rise_delay={BRIDGE_ADC_DELAY:g} fall_delay={BRIDGE_ADC_DELAY:g})",
             f".model lg_dac dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
             f"t_rise={BRIDGE_RISE:g} t_fall={BRIDGE_RISE:g})",
             f".model lg_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={delay:g}",
             "Vlg_lo lg_lo 0 0"]
    ins = [din.get(i) or "lg_lo" for i in range(n_in)]
    uniq = sorted(set(ins))
    lines.append("Alg_adc [" + " ".join(uniq) + "] [" + " ".join(f"dg_{n}" for n in uniq) + "] lg_adc")
    outs = [dout.get(i) for i in range(n_out)]
    dnodes = [f"dq_{n}" if n else f"dq_nc{i}" for i, n in enumerate(outs)]
    lines.append("Alg [" + " ".join(f"dg_{ins[i]}" for i in reversed(range(n_in))) + "] ["
                 + " ".join(dnodes[i] for i in reversed(range(n_out))) + "] lg_cosim")
    real = [(d, n) for d, n in zip(dnodes, outs) if n]
    lines.append("Alg_dac [" + " ".join(d for d, _ in real) + "] [" + " ".join(n for _, n in real)
                 + "] lg_dac")
    return "\n".join(lines) + "\n"


def compile_logic(folder, params, top="adpll_cosim", extra=()):
    """iverilog image of the logic with its presets; returns the image's file name."""
    rtl = ROOT / "rtl"
    files = [str(rtl / f) for f in ("adpll_cosim.sv", "adpll_logic.sv", "tdc_calc.sv", "dlf.sv",
                                    "dsm2.sv")] + [str(p) for p in extra]
    args = ["iverilog", "-g2012", "-s", top, "-o", str(folder / "logic.vvp")]
    args += [f"-P{top}.{k}={v}" for k, v in params.items()]
    p = subprocess.run(args + files, capture_output=True, text=True)
    if p.returncode != 0:
        raise ngspice.SimError(f"iverilog: {p.stderr or p.stdout}")
    return "logic.vvp"


REF_INVERT = False      # ref_in as driven: refbuf follows ref_in (four stages, spice/refbuf.sp)


def stimulus(vdd, shift, step=STEP_S, invert=None, hold_reset=False):
    """Supplies, enable, ref_in, rst_n (held low throughout with hold_reset: the loop open at the
    preset code) and the divider's restart. invert drives ref_in as the complement (the
    reference's rising edges then come half a period after `edges`), default REF_INVERT."""
    invert = REF_INVERT if invert is None else invert
    rst = (f"Vrstn rst_n 0 0\n" if hold_reset else
           f"Vrstn rst_n 0 PWL(0 0 {T_RSTN:g} 0 {T_RSTN + 50e-12:g} {vdd:.4g})\n")
    return (f"Vvdd vdd 0 {vdd:.4g}\nVvcc vcc 0 {{vcc}}\nVen en 0 {vdd:.4g}\n"
            f"Vrefin ref_in 0 {ref_pwl(ref_edges(shift, step), vdd, invert)}\n" + rst +
            f"Vrestart restart 0 PWL(0 {vdd:.4g} {T_RESTART:g} {vdd:.4g} {T_RESTART + 50e-12:g} 0)\n")


T_KICK = 0.2e-9


def dco_start_kick(path="xadpll.xdco"):
    """Start the ring off its metastable point with a 100 ps, 300 uA current pulse into one
    stage's output at T_KICK. (benches/dco.py sets .ic on the same nodes instead; in the whole
    deck that operating point failed: timestep too small at the ring's first transistor.)"""
    return f"Ikick 0 {path}.xring.p1 PULSE(0 300u {T_KICK:g} 20p 20p 100p)\n"


def adpll_instance():
    """The transistor loop (spice/adpll.sp) with the logic's ports on nodes of the same names."""
    ports = (["ref_in", "clk_out", "en", "rst_n", "restart", "ref", "div"] + BUS["band"] + BUS["fine"]
             + ["nsel1", "nsel0", "cal", "ta_en", "chop", "rep_en"] + BUS["tc"]
             + BUS["nca"] + BUS["ncb"] + BUS["nfa"] + BUS["nfb"] + BUS["th"]
             + ["sgn", "maxf", "valid"] + BUS["cs"] + BUS["cf"] + ["ta_up", "vdd", "vcc", "0"])
    return "Xadpll " + " ".join(ports) + " adpll\nCclk_out clk_out 0 100f\n"


def probes(extra=()):
    """Vectors written for the measurements."""
    return (["v(ref)", "v(div)"] + [f"v({n})" for n in BUS["fine"] + BUS["e"]]
            + ["i(vvdd)", "i(vvcc)"] + list(extra))


DCO_PROBE = ("v(xadpll.bufp)", "v(xadpll.bufn)")


def tran_lines(t_stop, wrfile, vecs, max_step):
    return (f".options method=trap\n"
            f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"tran {max_step:.4g} {t_stop:.6g} 0 {max_step:.4g}\n"
            f"wrdata {wrfile} " + " ".join(vecs) + "\n.endc\n")


# ---------------------------------------------------------------- analysis of a run

def read_run(path, need=()):
    """A run's wrdata file through millv.wave.read_wrdata, after dropping repeated time points.

    With XSPICE event nodes in the deck, ngspice writes a time point once more when events at
    that instant call for another analog solution; of rows with equal times the last one stands.
    Only an exact repeat of the previous row's time is dropped; anything else garbled still
    fails in read_wrdata.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise wave.WaveformError(f"{path}: no such waveform")
    lines = path.read_text(errors="replace").splitlines()
    keep = lines[:1]
    prev = None
    for ln in lines[1:]:
        tok = ln.split(maxsplit=1)[0] if ln.strip() else None
        if tok is not None and tok == prev:
            keep[-1] = ln
        else:
            keep.append(ln)
        prev = tok
    clean = path.with_suffix(".clean" + path.suffix)
    clean.write_text("\n".join(keep) + "\n")
    return wave.read_wrdata(clean, need=need)


def analyse(w, vdd, vcc, shift):
    """Per-cycle phase error, lock, static mean, power and fine code from a run's waveform."""
    t = w["time"]
    pe, r = cycle_phase_errors(t, w["v(ref)"], w["v(div)"], vdd / 2, T0 + shift - T_REF / 2)
    t10, t20 = r[WIN_STATIC[0]], r[WIN_STATIC[1]]
    p_vdd = wave.mean_power(t, np.full_like(t, vdd), w["i(vvdd)"], t10, t20)
    p_vcc = wave.mean_power(t, np.full_like(t, vcc), w["i(vvcc)"], t10, t20)
    # fine code and e just before each reference edge (both settle well before the next edge)
    ts = r - 0.5e-9
    fine = code_of([sample_at(t, w[f"v({n})"], ts) / vdd for n in BUS["fine"]])
    e = code_of([sample_at(t, w[f"v({n})"], ts) / vdd for n in BUS["e"]])
    e = np.where(e >= 1024, e - 2048, e)
    return {"pe": pe, "ref_edges": r, "locked": is_locked(pe),
            "mean_static": float(np.mean(window(pe, WIN_STATIC))),
            "power_vdd": p_vdd, "power_vcc": p_vcc, "fine": fine, "e": e}


def print_figures(res, static_s, p_logic_mw):
    wave.figure("locked", res["locked"], "{:d}")
    wave.figure("static_phase_error_ps", static_s * 1e12, "{:.3f}")
    p_analog = (res["power_vdd"] + res["power_vcc"]) * 1e3
    wave.figure("power_mw", p_analog + p_logic_mw, "{:.4f}")
    wave.figure("power_analog_mw", p_analog, "{:.4f}")
    wave.figure("power_logic_mw", p_logic_mw, "{:.4f}")
    for k, e in enumerate(res["pe"]):
        wave.figure(f"pe_cycle_{k:02d}", e * 1e12, "{:.3f}")


def log(*a):
    print(*a, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- the transistor bench

CELLS = ["refbuf", "prelogic", "arbiter_a", "arbiter_b", "arbiter_c", "ring_slow", "ring_fast", "ring_counter",
         "tdc_hold", "time_amp", "ta_replica", "dco_ring", "band_dac", "fine_dac", "cml_div4",
         "cmos_div678", "bias", "outbuf"]
LEVELS = ["spice/tdc.sp", "spice/dco.sp", "spice/adpll.sp"]


def presets(r_s, tf_over_r, band, fine_real, k_dco):
    g = gain_words(KP, KI, r_s, k_dco)
    p = {"BAND": int(band), "INTEG_PRESET": int(round(fine_real * 256)),
         "ALPHA_M": g["ALPHA_M"], "ALPHA_S": g["ALPHA_S"], "BETA_M": g["BETA_M"],
         "BETA_S": g["BETA_S"], "SIGN_STEP": 0, "TF_OVER_R": int(round(tf_over_r * 256)),
         "NARROW": 0, "NSEL": 2, "TC": 32}
    return p, g


def run_deck(ctx, name, shift, t_stop, vvp, step=STEP_S, hold_reset=False):
    vecs = probes(DCO_PROBE)
    body = (stimulus(ctx.vdd, shift, step, hold_reset=hold_reset) + adpll_instance()
            + dco_start_kick()
            + cosim_lines(din_map(), dout_map(), 64, 39, vvp, ctx.vdd)
            + tran_lines(t_stop, f"{name}.txt", vecs, 1.0 / (DCO_STEPS * N_DIV * F_REF)))
    t = time.time()
    ctx.run(name, f"* loop: {name}", body, includes=LEVELS)
    dt = time.time() - t
    log(f"{name}: {dt:.0f} s")
    return read_run(ctx.folder / f"{name}.txt", need=vecs), dt


ALIGN_CYCLES = 3        # divider periods the open-loop pre-run measures after the first edge


def align_from(w, vdd):
    """From the open-loop pre-run (logic held in reset, so the DCO sits at the preset's integer
    code): the DCO frequency from the divider's period, and the shift that puts cycle 0's ref
    edge (at the TDC) on the divider's edge nearest to cycle 0."""
    t = w["time"]
    d = wave.crossings(t, w["v(div)"], vdd / 2, "rise")
    r = wave.crossings(t, w["v(ref)"], vdd / 2, "rise")
    r0 = r[(r > T0 - 1e-9) & (r < T0 + 1e-9)]
    if len(r0) != 1:
        raise wave.WaveformError(f"align: {len(r0)} reference edges at cycle 0")
    d0 = d[(d > T0 - 5e-9) & (d < T0 + 5e-9)]
    if len(d0) != 1:
        raise wave.WaveformError(f"align: {len(d0)} divider edges within 5 ns of cycle 0")
    later = d[d > d0[0] + 1e-9]
    if len(later) < ALIGN_CYCLES:
        raise wave.WaveformError(f"align: {len(later)} divider edges after cycle 0; "
                                 f"{ALIGN_CYCLES} needed")
    f_dco = N_DIV * ALIGN_CYCLES / (later[ALIGN_CYCLES - 1] - d0[0])
    return d0[0] - r0[0], f_dco


def align_stop():
    return T0 + (ALIGN_CYCLES + 0.7) * T_REF


def refine_preset(p, f_meas, k_dco, f_target=N_DIV * F_REF):
    """The integrator preset for f_target from the frequency measured in the loop's own deck at
    the preset's integer code (loads and supplies as in the run; Q8.8, within 1/256 LSB)."""
    c0 = p["INTEG_PRESET"] // 256
    fine = c0 + (f_target - f_meas) / k_dco
    q = dict(p, INTEG_PRESET=int(round(min(max(fine, 1.0), 253.0) * 256)))
    return q, fine


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="the loop bench (signoff runs it with no options)")
    ap.add_argument("--cycles", type=int, default=N_CYCLES,
                    help="working runs: a shorter lock run, timed only (no figures)")
    ap.add_argument("--measured", default=None,
                    help="working runs: 'R_s,tf_over_r,band,fine,k_dco' instead of measuring them")
    ap.add_argument("--aligned", default=None,
                    help="working runs: 'shift_s,f_hz' from an earlier align run (skips it)")
    ap.add_argument("--ref-inverted", action="store_true",
                    help="working runs: drive ref_in inverted (as an earlier align run did)")
    ap.add_argument("--stage", choices=["measure", "full"], default="full",
                    help="measure: stop after measuring R, T_f/R and the DCO's tuning at the corner and "
                         "print them (no lock figures); full: the whole run")
    a = ap.parse_args(argv)
    import dco
    import tdc_core
    ctx = ngspice.Context("loop", CELLS)
    log(f"loop: corner {ctx.corner}, folder {ctx.folder}")
    t_meas = time.time()
    if a.measured:
        r_s, tf_over_r, band, fine_real, k_dco = (float(x) for x in a.measured.split(","))
    else:
        r_s, tf_over_r = tdc_core.measure_r(ctx)
        band, fine_real, k_dco, _ = dco.tune(ctx, N_DIV * F_REF)
    t_meas = time.time() - t_meas
    p, g = presets(r_s, tf_over_r, band, fine_real, k_dco)
    log(f"loop: measured R = {r_s * 1e12:.3f} ps, T_f/R = {tf_over_r:.3f}, band {band}, fine {fine_real:.3f}, "
        f"K_DCO = {k_dco / 1e3:.1f} kHz/LSB, alpha = {g['alpha']:.4f}, beta = {g['beta']:.5f}, "
        f"{p} ({t_meas:.0f} s)")
    log(f"measured: {r_s:.6e},{tf_over_r:.6f},{int(band)},{fine_real:.4f},{k_dco:.6e}")
    if a.stage == "measure":
        wave.figure("r_ps", r_s * 1e12)
        wave.figure("tf_over_r", tf_over_r)
        wave.figure("dco_band", band)
        wave.figure("dco_fine", fine_real)
        wave.figure("kdco_khz", k_dco / 1e3)
        log("loop: --stage measure: the whole-deck align and lock runs were not started, so no lock, "
            "static phase error or power figure is printed (signoff/pending says why)")
        return
    global REF_INVERT
    REF_INVERT = a.ref_inverted
    half = T_REF / 2 if REF_INVERT else 0.0   # where the reference's rising edges fall
    vvp = compile_logic(ctx.folder, p)
    if a.aligned:
        shift, f_meas = (float(x) for x in a.aligned.split(","))
        t_align = 0.0
    else:
        w, t_align = run_deck(ctx, "align", 0.0, align_stop(), vvp, hold_reset=True)
        shift, f_meas = align_from(w, ctx.vdd)
        f_buf = wave.frequency(w["time"], w[DCO_PROBE[0]] - w[DCO_PROBE[1]], 0.0, t_from=T0)
        log(f"align: DCO at its divider buffer {f_buf / 1e9:.6f} GHz after {T0 * 1e9:g} ns")
    p, fine_loop = refine_preset(p, f_meas, k_dco)
    log(f"align: shift {shift * 1e12:.1f} ps; f = {f_meas / 1e9:.6f} GHz at fine "
        f"{p['INTEG_PRESET'] // 256} in the loop's deck: preset {fine_loop:.3f} "
        f"(dco.tune {fine_real:.3f}) ({t_align:.0f} s)")
    vvp = compile_logic(ctx.folder, p)
    if a.cycles < N_CYCLES:
        t_stop = T0 + shift + half + (a.cycles - 1) * T_REF + 1.5e-9
        w, t_run = run_deck(ctx, f"short{a.cycles}", shift, t_stop, vvp)
        pe, _ = cycle_phase_errors(w["time"], w["v(ref)"], w["v(div)"], ctx.vdd / 2,
                                   T0 + shift + half - T_REF / 2, a.cycles)
        log(f"short run: {a.cycles} cycles ({t_stop * 1e9:.1f} ns) in {t_run:.0f} s; "
            f"phase errors {np.round(pe * 1e12, 2)} ps")
        return
    t_stop = T0 + shift + half + (N_CYCLES - 1) * T_REF + STEP_S + 1.5e-9
    w, t_run = run_deck(ctx, "lock", shift, t_stop, vvp)
    res = analyse(w, ctx.vdd, ctx.vcc, shift + half)
    np.savez(ctx.folder / "lock_summary.npz", pe=res["pe"], fine=res["fine"], e=res["e"],
             ref_edges=res["ref_edges"])
    for k, (pe, fc, e) in enumerate(zip(res["pe"], res["fine"], res["e"])):
        log(f"cycle {k:2d}: {pe * 1e12:8.2f} ps, fine {fc:3d}, e {e:5d}")
    offsets = []
    for k in range(1, N_SEEDS + 1):
        mctx = ngspice.Context("loop", CELLS)
        mctx.header = ngspice.corner_header(ctx.corner, mismatch=True, seed=k)
        if ctx.under_signoff:
            mctx.header = mctx.header.replace(f".temp {ngspice.corners()[ctx.corner]['temp']}",
                                              f".temp {ctx.temp:g}")
        mctx.folder = ctx.folder / f"offset_s{k}"
        mctx.folder.mkdir(parents=True, exist_ok=True)
        offsets.append(tdc_core.zero_offset_ps(mctx) * 1e-12)
        log(f"front-end offset, seed {k}: {offsets[-1] * 1e12:.2f} ps")
    static = static_error(res["mean_static"], offsets)
    import logic_power
    p_logic = logic_power.logic_power_mw()
    log(f"runs: measure {t_meas:.0f} s, align {t_align:.0f} s, lock {t_run:.0f} s")
    print_figures(res, static, p_logic)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimError, wave.WaveformError) as exc:
        log(f"loop: {exc}")
        sys.exit(1)

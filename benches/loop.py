# ============================================================================
# loop.py  loop bench: measuring stage, settling and transistor runs
# ============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor, wait
import pathlib
import subprocess
import sys
import tempfile
import time
import types

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

from millv import ngspice, wave  # noqa: E402
from model import figures as model_figures  # noqa: E402

# ---- loop -------------------------------------------------------------------
T_REF   = 10e-9
F_REF   = 100e6
N_DIV   = 32
D_LOOP  = 4                  # ref edges from a sample to the first div edge it moves
KP, KI  = 0.118, 0.0016      # per cycle, for d = 4
# typical figures for a deck whose logic is held in reset, where the gains play no part
NOMINAL = {"r_s": 9.3e-12, "tf_over_r": 68.6, "band": 32, "fine": 128.0, "k_dco": 6.5e5, "band_step": 0.013}
STEP_S  = 100e-12
BAND_STEP_MAX = 0.07         # largest band step seen (band 0 to 1, typ), sets the band-step deck's time step
LOCK_S  = 20e-12
N_SEEDS = 10
TC_MIDDLE = 32               # trim code held where the amplifier is out of the path

# ---- timeline ---------------------------------------------------------------
# Two reset edges ahead of rst_n define every logic output before cycle 0.
T_PRE     = (0.5e-9, 3e-9)
T_RSTN    = 5e-9
T_RESTART = 1.5e-9
T0        = 12e-9            # cycle 0 at ref_in
T_EDGE    = 100e-12          # ref_in 10-90

# ---- bridges ----------------------------------------------------------------
BRIDGE_RISE      = 25e-12
BRIDGE_ADC_DELAY = 1e-12
COSIM_DELAY      = 50e-12

BUS = {
    "band": [f"b{i}" for i in range(6)],
    "fine": [f"f{i}" for i in range(8)],
    "tc":   [f"tc{i}" for i in range(6)],
    "nca":  [f"nca{i}" for i in range(5)],
    "ncb":  [f"ncb{i}" for i in range(5)],
    "nfa":  [f"nfa{i}" for i in range(5)],
    "nfb":  [f"nfb{i}" for i in range(5)],
    "th":   [f"th{i}" for i in range(14)],
    "ls":   [f"ls{i}" for i in range(5)],
    "lf":   [f"lf{i}" for i in range(5)],
    "e":    [f"e{i}" for i in range(11)],
    "y":    [f"y{i}" for i in range(16)],
}

RTL = ["adpll_cosim.sv"] + (ROOT / "rtl" / "sources.f").read_text().split()

# the bits tdc_calc decodes outside cal, probed so that each cycle's reading can be traced
WORD_PROBED = (["sgn", "maxf"] + BUS["nfa"][:2] + BUS["nfb"] + BUS["ncb"][:2] + BUS["th"])
WORD_READ   = 20e-12         # after tdc_en, inside the word's hold


# ============================================================================
# measurements
# ============================================================================

def cycle_phase_errors(t, v_ref, v_div, level, t_first, n_cycles):
    """t_div - t_ref (s) of the first n_cycles ref edges after t_first."""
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


def is_locked(pe, span, limit=LOCK_S):
    return 1 if np.all(np.abs(window(pe, span)) <= limit) else 0


def static_error(mean_s, offsets_s):
    """Mean plus each seed's offset; the sum of largest magnitude, signed."""
    if len(offsets_s) == 0:
        raise ValueError("no front-end offsets")
    return max((mean_s + o for o in offsets_s), key=abs)


def code_of(bits):
    """Unsigned code of 0/1 arrays, LSB first."""
    return sum((np.asarray(b) > 0.5).astype(int) << i for i, b in enumerate(bits))


def signed_of(code, bits):
    code = np.asarray(code)
    return np.where(code >= 1 << (bits - 1), code - (1 << bits), code)


def divider_counts(t, v_dco, v_div, level_div):
    """DCO rising zero crossings in each divider period, one count a period."""
    d = wave.crossings(t, v_div, level_div, "rise")
    if len(d) < 2:
        raise wave.WaveformError(f"{len(d)} divider edges; two or more needed")
    c = wave.crossings(t, v_dco, 0.0, "rise")
    if len(c) == 0:
        raise wave.WaveformError("the DCO never crosses zero")
    if c[0] > d[0] or c[-1] < d[-1]:
        raise wave.WaveformError("the DCO waveform does not span the divider edges")
    return np.diff(np.searchsorted(c, d)), d


def sign_check(pe, y, periods, step_cycle, d=D_LOOP):
    """1 when the filter output and the divider period both correct the step at step_cycle.

    pe[k] is cycle k's phase error, y[k] the filter output just before ref edge k and periods[k]
    the divider period that ends at the div edge of cycle k. The step moves pe by dpe; y must move
    with the sign of dpe at cycle step_cycle + d, and the period that ends there must change
    against it, both measured from the cycles before the step took effect.
    """
    k = step_cycle + d
    if min(len(pe), len(y), len(periods)) <= k or step_cycle < 1:
        raise wave.WaveformError(f"sign check needs cycles up to {k}")
    dpe = pe[step_cycle] - pe[step_cycle - 1]
    dy = float(y[k]) - float(y[step_cycle])
    dp = periods[k] - np.mean(periods[1:k])
    if dpe == 0 or dy == 0 or dp == 0:
        return 0
    return 1 if (np.sign(dy) == np.sign(dpe) and np.sign(dp) == -np.sign(dpe)) else 0


def gain_words(kp, ki, r_s, k_dco, n=N_DIV, f_ref=F_REF):
    """alpha, beta in fine LSB per R/2 code, with 8-bit mantissa and shift."""
    scale = (r_s / 2) * n * f_ref ** 2 / k_dco
    out = {}
    for name, g in (("ALPHA", kp * scale), ("BETA", ki * scale)):
        if g <= 0:
            raise ValueError(f"{name} = {g}")
        s = max(0, min(int(np.floor(np.log2(255.0 / g))), 16))     # dlf reads a shift above 16 as 16
        m = int(round(g * 2 ** s))
        if not 1 <= m <= 255:
            raise ValueError(f"{name} = {g} does not fit an 8-bit mantissa and shift")
        out[name + "_M"], out[name + "_S"] = m, s
        out[name.lower()] = g
    return out


def presets(r_s, tf_over_r, band, fine_real, k_dco, narrow=0, tc=TC_MIDDLE):
    """Preset words of the logic. In narrow mode the RTL keeps the gain words it uses in middle
    mode: tdc_calc counts the doubled input in steps of R, so e stays in R/2 of the input."""
    if narrow and not 0 <= int(tc) < 64:
        raise ValueError(f"trim code {tc} is not a six-bit code")
    g = gain_words(KP, KI, r_s, k_dco)
    p = {"BAND": int(band), "INTEG_PRESET": int(round(fine_real * 256)),
         "ALPHA_M": g["ALPHA_M"], "ALPHA_S": g["ALPHA_S"], "BETA_M": g["BETA_M"],
         "BETA_S": g["BETA_S"], "SIGN_STEP": 0, "TF_OVER_R": int(round(tf_over_r * 256)),
         "NARROW": int(bool(narrow)), "NSEL": 2, "TC": int(tc)}
    return p, g


def mode_of(p):
    return "narrow" if p.get("NARROW") else "middle"


# ============================================================================
# deck pieces
# ============================================================================

def ref_edges(shift, n_cycles, step_cycle, step=STEP_S):
    """ref_in rising edges: the reset edges, then cycles 0..n_cycles (one spare)."""
    k = np.arange(n_cycles + 1)
    edges = T0 + shift + k * T_REF + np.where(k >= step_cycle, step, 0.0)
    return np.concatenate([T_PRE, edges])


def ref_pwl(edges, vdd, t_edge=T_EDGE):
    """PWL square wave with 50% rising crossings at edges, high 1 ns (reset edges) or T/2."""
    h = t_edge / 0.8 / 2
    pts = [(0.0, 0.0)]
    for i, te in enumerate(edges):
        hi = 1e-9 if i < len(T_PRE) else T_REF / 2
        pts += [(te - h, 0.0), (te + h, vdd), (te + hi - h, vdd), (te + hi + h, 0.0)]
    ts = [p[0] for p in pts]
    if any(b <= a for a, b in zip(ts, ts[1:])):
        raise ValueError("reference edges overlap")
    return "PWL(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in pts) + ")"


def stimulus(vdd, edges):
    rst = f"Vrstn rst_n 0 PWL(0 0 {T_RSTN:g} 0 {T_RSTN + 50e-12:g} {vdd:.4g})\n"
    return (f"Vvdd vdd 0 {vdd:.4g}\nVvcc vcc 0 {{vcc}}\nVen en 0 {vdd:.4g}\n"
            f"Vrefin ref_in 0 {ref_pwl(edges, vdd)}\n" + rst +
            f"Vrestart restart 0 PWL(0 {vdd:.4g} {T_RESTART:g} {vdd:.4g} {T_RESTART + 50e-12:g} 0)\n")


def tdc_word_nodes():
    return (["tdc_en"] + BUS["nca"] + BUS["ncb"] + BUS["nfa"] + BUS["nfb"] + BUS["th"]
            + ["sgn", "maxf"] + BUS["ls"] + BUS["lf"] + ["ta_up"])


def din_map(tdc=True):
    """adpll_cosim's input bits: index -> node."""
    m = {0: "ref", 1: "rst_n"}
    if tdc:
        for i, n in enumerate(tdc_word_nodes()):
            m[2 + i] = n
    return m


def dout_map():
    """adpll_cosim's output bits: index -> node."""
    m = {}
    for lo, name in ((0, "band"), (6, "fine"), (15, "tc"), (28, "e"), (39, "y")):
        for i, n in enumerate(BUS[name]):
            m[lo + i] = n
    m.update({14: "ta_en", 21: "cal", 22: "chop", 23: "rep_en", 24: "nsel0", 25: "nsel1",
              26: "lg_restart", 27: "lg_locked"})
    return m


def cosim_lines(din, dout, n_in, n_out, vvp, vdd, delay=COSIM_DELAY):
    """d_cosim and its bridges; each vector is listed MSB first."""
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
    """iverilog image of the logic with its presets."""
    files = [str(ROOT / "rtl" / f) for f in RTL] + [str(p) for p in extra]
    args = ["iverilog", "-g2012", "-s", top, "-o", str(pathlib.Path(folder) / "logic.vvp")]
    args += [f"-P{top}.{k}={v}" for k, v in params.items()]
    p = subprocess.run(args + files, capture_output=True, text=True)
    if p.returncode != 0:
        raise ngspice.SimError(f"iverilog: {p.stderr or p.stdout}")
    return "logic.vvp"


def tran_lines(t_stop, wrfile, vecs, max_step, klu=False, stop_when=None):
    """KLU goes with the TDC level, as does rshunt, which its latches need for the operating point.
    KLU has no absolute pivot tolerance, and at slow it found the DCO's operating point singular
    (an off band switch's plate, a mirror's noise node) where the default solver did not, so the
    junctions' gmin is raised from 1e-12 to 1e-11 S.
    stop_when ends the run at the first time point that meets it, for example
    'v(div) > 0.6 when time > 7e-9'."""
    return ((".options klu\n.option rshunt=1e8\n.option gmin=1e-11\n" if klu else "")
            + ".options method=trap noinit\n"
            "* d_cosim and the bridges would force trtol to 1 for the whole deck; they hold no analog state\n"
            ".control\nset xtrtol=7\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"save {' '.join(vecs)}\n"
            + (f"stop when {stop_when}\n" if stop_when else "")
            + f"tran {max_step:.4g} {t_stop:.6g} 0 {max_step:.4g}\n"
            "rusage all\n"
            f"wrdata {wrfile} " + " ".join(vecs) + "\n.endc\n")


def read_run(path, need=()):
    """wrdata file with exact repeats of a time point collapsed to the last row.

    With event nodes in the deck ngspice writes a time point again when events at that instant
    call for another analog solution. Anything else garbled still fails in read_wrdata.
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
    with tempfile.TemporaryDirectory() as tmp:
        clean = pathlib.Path(tmp) / path.name
        clean.write_text("\n".join(keep) + "\n")
        return wave.read_wrdata(clean, need=need)


def bus_at(w, name, times, vdd):
    return code_of([np.interp(times, w["time"], w[f"v({n})"]) / vdd for n in BUS[name]])


def captured_words(w, vdd, ref_edges):
    """The word a cycle's conversion hands the logic, read WORD_READ after its tdc_en rises; None
    where no tdc_en rose. A conversion can start at div up to 1 ns ahead of ref."""
    t = w["time"]
    en = wave.crossings(t, w["v(tdc_en)"], vdd / 2, "rise")
    out = []
    for r in ref_edges:
        hit = en[(en > r - 1e-9) & (en < r + T_REF - 1e-9)]
        if len(hit) == 0:
            out.append(None)
            continue
        word = {n: int(np.interp(hit[0] + WORD_READ, t, w[f"v({n})"]) > vdd / 2) for n in WORD_PROBED}
        word["tdc_en_s"] = float(hit[0] - r)
        out.append(word)
    return out


def word_reading(word, r_s, lap_f):
    """Signed input (s) that tdc_core.decode reads from a captured word: inf for maxf, None for none.
    A size below zero, which tdc_calc takes as zero, comes out with the other sign."""
    import tdc_core
    if word is None:
        return None
    size = tdc_core.decode(word, r_s, lap_f)
    return None if size is None else size if word["sgn"] else -size


def log_words(words, r_s, lap_f):
    for k, wd in enumerate(words):
        if wd is None:
            log(f"word {k:2d}: no tdc_en")
            continue
        read = word_reading(wd, r_s, lap_f)
        text = "none" if read is None else "saturated" if np.isinf(read) else f"{read * 1e12:.1f} ps"
        log(f"word {k:2d}: tdc_en {wd['tdc_en_s'] * 1e9:5.2f} ns, sgn {wd['sgn']}, maxf {wd['maxf']}, "
            f"nfa {wd['nfa1']}{wd['nfa0']}, phase {''.join(str(wd[n]) for n in BUS['nfb'] + BUS['ncb'][:2])}, "
            f"th {''.join(str(wd[n]) for n in BUS['th'])}, reads {text}")


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def log_cycles(res):
    """One stderr line a reference cycle: phase error, codes, and the divider period where measured."""
    for k in range(len(res["pe"])):
        period = f", period {res['periods'][k] * 1e12:10.2f} ps" if "periods" in res else ""
        log(f"cycle {k:2d}: {res['pe'][k] * 1e12:8.2f} ps, fine {res['fine'][k]:3d}, "
            f"e {res['e'][k]:5d}, y {res['y'][k]:8.3f}{period}")


# ============================================================================
# bench
# ============================================================================

TDC_CELLS = ["prelogic", "arbiter_a", "arbiter_b", "arbiter_c", "ring_slow", "ring_fast", "ring_start",
             "ring_counter", "tdc_ctl", "time_amp", "ta_replica"]
CELLS = (["refbuf", "bias"] + TDC_CELLS
         + ["dco_ring", "band_dac", "fine_dac", "cml_div4", "cmos_div678", "outbuf"])


def measure(ctx, on_band=None):
    """R, T_f/R, and the DCO at 3.2 GHz: band, fine code, K_fine and band step.

    on_band(band, f0) is called as soon as the band and its nearest fine code are known, so that a
    run needing only those starts while K_fine, the band step and R are still being measured."""
    import dco
    import tdc_core
    f_target = N_DIV * F_REF

    def dco_side():
        band, f0 = dco.tune_band(ctx, f_target, workers=3)
        if on_band:
            on_band(band, f0)
        with ThreadPoolExecutor(max_workers=1) as side:
            step = side.submit(dco.sweep, ctx, [(band, f0), (band + 1, f0)], tag="band_step",
                               f_est=[f_target, f_target * (1 + BAND_STEP_MAX)])
            fine_real, k_dco, _ = dco.tune_gain(ctx, band, f0, f_target)
            return band, fine_real, k_dco, step.result()

    # one ngspice thread each, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        tdc_job = pool.submit(tdc_core.measure_r, ctx)
        dco_job = pool.submit(dco_side)
        r_s, tf_over_r = tdc_job.result()
        band, fine_real, k_dco, rows = dco_job.result()
    band_step = rows[1]["f_hz"] / rows[0]["f_hz"] - 1.0
    return {"r_s": r_s, "tf_over_r": tf_over_r, "band": int(band), "fine": fine_real,
            "k_dco": k_dco, "band_step": band_step}


MEASURED = ("r_s", "tf_over_r", "band", "fine", "k_dco", "band_step")


def measured(text, ctx, on_band=None):
    """The measuring stage's figures from 'r_s,tf_over_r,band,fine,k_dco,band_step', or measured."""
    if not text:
        return measure(ctx, on_band)
    values = [float(x) for x in text.split(",")]
    if len(values) != len(MEASURED):
        raise ValueError(f"--measured needs {len(MEASURED)} values: {','.join(MEASURED)}")
    m = dict(zip(MEASURED, values))
    m["band"] = int(m["band"])
    if on_band:
        on_band(m["band"], int(m["fine"]))
    return m


# ---- front-end offsets ------------------------------------------------------
# The deck of tdc_core.sign_of (prelogic and the sign arbiter, ref and div through 200 ohm with
# 30 ps edges, the verdict read 2.15 ns after ref) and the bisection of tdc_core.zero_offset_ps,
# run as one ngspice process a seed: alter moves the div edge between runs, so nothing is parsed
# again and the seed's mismatch draws stay. A seed cannot change inside one process. The runs at
# both ends of the span are left out: a flip outside it drives the bisection to an end, which fails.
SIGN_T_REF   = 1500e-12
SIGN_EDGE    = 30e-12
SIGN_READ    = 2150e-12
SIGN_SOURCE  = 200
OFFSET_SPAN  = 20e-12
OFFSET_STEPS = 7


def offset_deck(vdd):
    """A bisection of OFFSET_STEPS sign runs over +/-OFFSET_SPAN, one 'sign k dt_ps q qb' line each."""
    t_ref, edge, read = SIGN_T_REF * 1e12, SIGN_EDGE * 1e12, (SIGN_T_REF + SIGN_READ)
    span = OFFSET_SPAN * 1e12
    v = "{vdd}"
    return f"""Vref refs 0 PWL(0 0 {t_ref}p 0 {t_ref + edge}p {v})
Rref refs ref {SIGN_SOURCE}
Vdiv divs 0 PWL(0 0 {t_ref}p 0 {t_ref + edge}p {v})
Rdiv divs div {SIGN_SOURCE}
Vdd vdd 0 {v}
Vrstn rst_n 0 PWL(0 0 200p 0 230p {v})
Xpre ref div rst_n sgn 0 0 s_ref s_div lead lag rst_tdc vdd 0 prelogic
Xsgn s_ref s_div sgn sgn_b vdd 0 arbiter_a
Clead lead 0 15f
Clag lag 0 15f
.control
let lo = {-span:g}
let hi = {span:g}
let k = 0
repeat {OFFSET_STEPS}
  let dt = 0.5 * (lo + hi)
  let ta = {SIGN_T_REF:g} + dt * 1e-12
  let tb = ta + {SIGN_EDGE:g}
  alter @vdiv[pwl] = [ 0 0 $&ta 0 $&tb {vdd:.4g} ]
  tran 2p {t_ref + 2200:.0f}p 0 10p
  meas tran vq find v(sgn) at={read:.4e}
  meas tran vqb find v(sgn_b) at={read:.4e}
  echo sign $&k $&dt $&vq $&vqb
  if vq > vqb
    let hi = dt
  else
    let lo = dt
  end
  let k = k + 1
end
.endc
"""


def offset_of(log_text, vdd, name="offset"):
    """Offset (s) from an offset deck's log: the bisection redone from its verdicts and checked
    against the inputs the deck ran; an undecided, missing or unparsed verdict fails, and so does a
    bisection that ends at either end of the span."""
    rows = {}
    for ln in log_text.splitlines():
        p = ln.split()
        if p[:1] == ["sign"]:
            try:
                rows[int(p[1])] = (float(p[2]), float(p[3]), float(p[4]))
            except (IndexError, ValueError) as e:
                raise wave.WaveformError(f"{name}: unparsed line '{ln.strip()}'") from e
    if sorted(rows) != list(range(OFFSET_STEPS)):
        raise wave.WaveformError(f"{name}: {len(rows)} sign runs, {OFFSET_STEPS} needed")
    span = OFFSET_SPAN * 1e12
    lo, hi = -span, span
    for k in range(OFFSET_STEPS):
        dt, q, qb = rows[k]
        if abs(dt - 0.5 * (lo + hi)) > 1e-3:
            raise wave.WaveformError(f"{name}: run {k} at {dt:g} ps, the bisection needs {0.5 * (lo + hi):g} ps")
        if (q > vdd / 2) == (qb > vdd / 2):
            raise wave.WaveformError(f"{name}: sign arbiter undecided at {dt:g} ps (q {q:.2f} V, qb {qb:.2f} V)")
        hi, lo = (dt, lo) if q > vdd / 2 else (hi, dt)
    if lo == -span or hi == span:
        raise wave.WaveformError(f"{name}: no sign flip within +/-{span:g} ps")
    return 0.5 * (lo + hi) * 1e-12


def seed_header(ctx, k):
    temp = ngspice.corners()[ctx.corner]["temp"]
    header = ngspice.corner_header(ctx.corner, mismatch=True, seed=k)
    return header.replace(f".temp {temp}", f".temp {ctx.temp:g}")


def front_end_offset(ctx, k):
    deck = f"* front-end offset, seed {k}\n{seed_header(ctx, k)}\n{ctx.netlist}\n{offset_deck(ctx.vdd)}\n.end\n"
    t = time.time()
    text = ngspice.run(deck, ctx.folder / "offsets", f"seed{k}", nice=ngspice.NICE_BACKGROUND)
    off = offset_of(text, ctx.vdd, f"seed {k}")
    log(f"loop: front-end offset, seed {k}: {off * 1e12:.2f} ps ({time.time() - t:.1f} s)")
    return off


# ---- time amplifier -----------------------------------------------------------
# tdc_ta's trim search and gain sweep, one ngspice process a run, each in a folder of its own.
# At the corner without mismatch the run gives the settling run's trim code and the model's
# transfer, swept on the side the TDC uses (lead first) up to the narrow range's edge. A seed's
# run is the tdc bench's own, so its offset is that bench's ta_offset_ps.
TA_POINTS_PS = [5.0, 10.0, 20.0, 35.0, 50.0, 65.0, 80.0, 100.0]


def ta_context(ctx, name, header, seed=None, nice=ngspice.NICE_BACKGROUND):
    folder = ctx.folder / "ta" / name
    folder.mkdir(parents=True, exist_ok=True)
    return types.SimpleNamespace(corner=ctx.corner, seed=seed, header=header, netlist=ctx.netlist,
                                 vdd=ctx.vdd, folder=folder, nice=nice)


def ta_trim(ctx):
    """Trim code, transfer and offset of the amplifier at the corner without mismatch."""
    import tdc_ta
    t = time.time()
    s = tdc_ta.trim_summary(ta_context(ctx, "corner", ctx.header, nice=ctx.nice), TA_POINTS_PS)
    log(f"loop: amplifier trim at {ctx.corner}: code {s['code']} (chop 0 {s['code_chop0']}, chop 1 "
        f"{s['code_chop1']}), {time.time() - t:.1f} s")
    return s


def ta_offset(ctx, k):
    """Input-referred offset (s) of the amplifier after seed k's own trim."""
    import tdc_ta
    t = time.time()
    s = tdc_ta.trim_summary(ta_context(ctx, f"seed{k}", seed_header(ctx, k), seed=k))
    log(f"loop: amplifier offset, seed {k}: {s['offset_ps']:+.3f} ps at code {s['code']} "
        f"({time.time() - t:.1f} s)")
    return s["offset_ps"] * 1e-12, s["code"]


def seed_offsets(ctx, amplifier=True):
    """[(front-end offset, amplifier offset)] (s) of seeds 1..N_SEEDS, two processes a seed."""
    out = []
    for k in range(1, N_SEEDS + 1):
        fe = front_end_offset(ctx, k)
        ta = ta_offset(ctx, k)[0] if amplifier else 0.0
        out.append((fe, ta))
    return out


def settle_mode(trim=None):
    """loop_settle.run's mode arguments: narrow at the code and transfer of a trim summary, or
    middle without one."""
    if trim is None:
        return {"narrow": 0, "tc": TC_MIDDLE, "transfer": None}
    return {"narrow": 1, "tc": trim["code"], "transfer": ta_transfer(trim)}


def ta_transfer(summary):
    """(input, output) in s of the trimmed amplifier, lead first, in input order."""
    pts = sorted((a * 1e-12, b * 1e-12) for a, b in zip(summary["din_ps"], summary["dout_ps"]) if a > 0)
    if len(pts) < 2:
        raise wave.WaveformError(f"amplifier transfer: {len(pts)} points with lead first, two needed")
    return tuple(np.array(x) for x in zip(*pts))


def main(argv=None):
    ap = argparse.ArgumentParser(description="loop bench")
    ap.add_argument("--runs", default="settle,trans",
                    help="runs after the measuring stage: settle, trans, or both")
    ap.add_argument("--measured", default=None,
                    help="'r_s,tf_over_r,band,fine,k_dco,band_step' from an earlier measuring stage")
    ap.add_argument("--tdc", choices=["transistor", "behav"], default="transistor",
                    help="TDC of the settling run")
    ap.add_argument("--model", default=None, help="another tdc_behav source (working runs)")
    ap.add_argument("--no-offsets", action="store_true",
                    help="skip the mismatch seeds (no static_phase_error_ps)")
    ap.add_argument("--settle-mode", choices=["narrow", "middle"], default="narrow",
                    help="logic mode of the settling run; the transistor run stays in middle mode")
    a = ap.parse_args(argv)
    runs = {x for x in a.runs.split(",") if x}
    narrow = a.settle_mode == "narrow"

    import loop_settle
    import loop_trans

    ctx = ngspice.Context("loop", CELLS)
    ctx.nice = 0                    # the long path of sign-off; the offsets have slack and yield
    log(f"loop: corner {ctx.corner}, folder {ctx.folder}")

    figures = {}
    ok = {}

    def show(items):
        for name, (value, fmt) in items.items():
            figures[name] = (value, fmt)
            wave.figure(name, value, fmt)

    # Each job runs one ngspice thread. The settling run's align, the offsets and the logic's power
    # start at once, the DCO's frequency for the transistor run's preset as soon as the band is known.
    pool = ThreadPoolExecutor(max_workers=7)
    jobs = {}
    m = {}

    def on_band(band, code):
        if "trans" in runs:
            jobs["frequency"] = pool.submit(loop_trans.frequency, ctx, band, code)

    def settle_job():
        mode = settle_mode(jobs["ta_trim"].result() if narrow else None)
        t = time.time()
        res = loop_settle.run(ctx, m, tdc=a.tdc, model=a.model, al=jobs["settle_align"].result(), **mode)
        log(f"loop: settling run {time.time() - t:.0f} s")
        return res

    def trans_job():
        t = time.time()
        res = loop_trans.run(ctx, m, jobs["frequency"].result(), jobs["ref_align"].result()["ref_delay"])
        log(f"loop: transistor run {time.time() - t:.0f} s with its align run")
        return res

    def offsets_job():
        # the seeds have slack: they yield the cores to the corner's trim, which the settling run waits for
        if "ta_trim" in jobs:
            wait([jobs["ta_trim"]])
        return seed_offsets(ctx, amplifier=narrow)

    def logic_power_job():
        import logic_power
        p = logic_power.logic_power_mw(ctx.folder / "logic_power")
        log(f"loop: logic power at activity {logic_power.ACTIVITY} (transitions a net a clock period)")
        return p

    with pool:
        # the settling run waits for the corner's trim code
        if "settle" in runs and narrow:
            jobs["ta_trim"] = pool.submit(ta_trim, ctx)
        if "settle" in runs:
            jobs["settle_align"] = pool.submit(loop_settle.align, ctx, a.tdc, a.model)
        if "trans" in runs:
            jobs["logic_power"] = pool.submit(logic_power_job)
            jobs["ref_align"] = (jobs["settle_align"] if "settle" in runs and a.tdc == "transistor"
                                 else pool.submit(loop_settle.align, ctx, "transistor"))
        if "settle" in runs and not a.no_offsets:
            jobs["offsets"] = pool.submit(offsets_job)

        # ---- measuring stage ------------------------------------------------
        t = time.time()
        m.update(measured(a.measured, ctx, on_band))
        t_meas = time.time() - t
        log(f"loop: measured R = {m['r_s'] * 1e12:.3f} ps, T_f/R = {m['tf_over_r']:.3f}, band "
            f"{m['band']}, fine {m['fine']:.3f}, K_fine = {m['k_dco'] / 1e3:.1f} kHz/LSB, band step "
            f"{m['band_step'] * 100:.3f} % ({t_meas:.0f} s)")
        log("measured: " + ",".join(f"{m[k]:.6e}" for k in MEASURED))

        # ---- settling run and transistor run, side by side --------------------
        if "settle" in runs:
            jobs["settle"] = pool.submit(settle_job)
        if "trans" in runs:
            jobs["trans"] = pool.submit(trans_job)

        if "settle" in jobs:
            res = jobs["settle"].result()
            ok["settle"] = res["locked"] and res["start_ok"]
            show({"settle_start_ps": (res["pe"][0] * 1e12, "{:.3f}"),
                  "settle_locked": (res["locked"], "{:d}")})
            show({f"pe_cycle_{k:02d}": (e * 1e12, "{:.3f}") for k, e in enumerate(res["pe"])})
            show({"step_error_pct": (model_figures.step_error_pct(
                res["pe"], m["r_s"], m["k_dco"], res["presets"], step_cycle=loop_settle.STEP_CYCLE,
                start_s=res["pe"][0], ta_transfer=res["ta_transfer"]), "{:.3f}")})
            log(f"loop: settling run in {mode_of(res['presets'])} mode (tc {res['presets']['TC']}), step "
                f"compared with the model in {mode_of(res['presets'])} mode")
            if narrow:
                show({"ta_trim_code": (res["presets"]["TC"], "{:d}")})
            if "offsets" in jobs:
                pairs = jobs["offsets"].result()
                for k, (fe, ta) in enumerate(pairs, start=1):
                    log(f"loop: seed {k}: front end {fe * 1e12:+.2f} ps, amplifier {ta * 1e12:+.3f} ps, "
                        f"sum {(fe + ta) * 1e12:+.3f} ps")
                static = static_error(res["mean_static"], [fe + ta for fe, ta in pairs])
                show({"static_phase_error_ps": (static * 1e12, "{:.3f}")})
        if "trans" in jobs:
            res = jobs["trans"].result()
            log(f"loop: transistor run in {mode_of(res['presets'])} mode")
            ok["counts"], ok["sign"] = res["counts_ok"], res["sign_ok"]
            show({"trans_start_ps": (res["pe"][0] * 1e12, "{:.3f}"),
                  "trans_counts_ok": (res["counts_ok"], "{:d}"), "trans_sign_ok": (res["sign_ok"], "{:d}"),
                  "power_analog_mw": (res["power_analog_mw"], "{:.4f}")})

    if {"settle", "trans"} <= runs:
        wave.figure("locked", int(ok["settle"] and ok["counts"] and ok["sign"]), "{:d}")

    # The logic's power fails the bench on its own; lock and the runs' figures stand printed.
    if "trans" in jobs:
        p_logic = jobs["logic_power"].result()
        show({"power_mw": (res["power_analog_mw"] + p_logic, "{:.4f}"),
              "power_logic_mw": (p_logic, "{:.4f}")})


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimError, wave.WaveformError, ValueError, RuntimeError) as exc:
        log(f"loop: {exc}")
        sys.exit(1)

# ============================================================================
# figures.py  model figures from measured block values
# ============================================================================
import math

import numpy as np

from model import loop, noise, plant, steps

MEASURED = ("r_s", "tf_over_r", "band", "fine", "k_dco", "band_step")


def normalised_gains(m, seed=None, logic=None):
    """(Kp, Ki, logic): the gains that the cold start's normalisation at N = 32 sets on the
    corner's plant, as realised by its 8-bit words on the plant's true R and K_DCO. A cold start
    at N = 32 already run may be given as logic."""
    if logic is None:
        logic, _ = steps.cold_start(m, 32, seed)
    s = loop.scale(m["r_s"], m["k_dco"])
    return loop.word(*logic.gain.words["alpha"]) / s, loop.word(*logic.gain.words["beta"]) / s, logic


def model_figures(m, a_dco, f0=3.2e9, seed=None):
    """bw_mhz, peaking_db, jitter_ps (and one a source) and lock_us of a corner.

    m holds the measured r_s, tf_over_r, band, fine, k_dco and band_step; a_dco is the DCO's
    free-running L(f) f^2 in Hz.
    """
    missing = [k for k in MEASURED if k not in m]
    if missing:
        raise ValueError(f"measured values missing: {', '.join(missing)}")
    runs = {n: steps.cold_start(m, n, seed, hold=0) for n in steps.COLD_STARTS}
    kp, ki, _ = normalised_gains(m, logic=runs[32][0])
    out = {"bw_mhz": loop.bandwidth(kp, ki) / 1e6, "peaking_db": loop.peaking_db(kp, ki)}
    j = noise.jitter(m["r_s"], m["k_dco"], a_dco, kp, ki, f0=f0)
    out["jitter_ps"] = j["total"] * 1e12
    for k in noise.SOURCES:
        out[f"jitter_{k}_ps"] = j[k] * 1e12
    locks = {n: steps.lock_us(cycles) for n, (_, cycles) in runs.items()}
    print("lock from cold start, step form: "
          + ", ".join(f"N {n} {t:.2f} us" for n, t in locks.items()))
    out["lock_us"] = max(locks.values())
    out["kp"], out["ki"] = kp, ki
    return out


# ---- TDC as the logic's mode reads it ----------------------------------------
def amplified(t_s, transfer):
    """Output spacing (s) of the amplifier for an input spacing t_s >= 0, from its (input, output)
    points with the end segments carried on past them."""
    din, dout = (np.asarray(x, float) for x in transfer)
    if din.size < 2 or np.any(np.diff(din) <= 0):
        raise ValueError("amplifier transfer needs two or more points in rising input order")
    if t_s < din[0]:
        return float(dout[0] + (t_s - din[0]) * (dout[1] - dout[0]) / (din[1] - din[0]))
    if t_s > din[-1]:
        return float(dout[-1] + (t_s - din[-1]) * (dout[-1] - dout[-2]) / (din[-1] - din[-2]))
    return float(np.interp(t_s, din, dout))


def tdc_view(r_s, presets, ta_transfer=None):
    """Phase error (s) to the time the filter sees in the logic's mode (the NARROW preset), or
    None in middle mode, where the model stays linear. Narrow mode counts the amplified input in
    steps of R and reports the top of the step, so the step is R/2 of the input with the same gain
    words; the amplifier follows its measured transfer, or the plant's ideal gain without one."""
    if not presets.get("NARROW"):
        return None
    tdc = plant.Tdc(r_s=r_s, ta_gain=1.0)
    gain = plant.Tdc().ta_gain

    def seen(t_s):
        out = amplified(abs(t_s), ta_transfer) if ta_transfer is not None else gain * abs(t_s)
        return tdc.code(math.copysign(max(out, 0.0), t_s), narrow=True)[0] * r_s / 2
    return seen


def settle_response(r_s, k_dco, presets, n_cycles=40, step_cycle=20, step_s=loop.STEP_S, start_s=0.0,
                    ta_transfer=None):
    """The model's phase errors (s) of a settling run with these gain words (ALPHA_M, ALPHA_S,
    BETA_M, BETA_S) on a plant of R and K_DCO, from the start phase start_s, read by the TDC in
    the presets' mode."""
    kp, ki = loop.preset_gains(presets, r_s, k_dco)
    return loop.step_response(kp, ki, n_cycles=n_cycles, step_cycle=step_cycle, step_s=step_s,
                              start_s=start_s, code=tdc_view(r_s, presets, ta_transfer))


def step_error_pct(pe_measured, r_s, k_dco, presets, step_cycle=20, step_s=loop.STEP_S, start_s=0.0,
                   ta_transfer=None):
    """The settling run's phase errors (s, one a cycle from cycle 0) against the model's
    response to the same start and step with the same gain words and mode."""
    pe_model = settle_response(r_s, k_dco, presets, len(pe_measured), step_cycle, step_s, start_s,
                               ta_transfer)
    return loop.step_error_pct(pe_measured, pe_model, step_s=step_s)

# ============================================================================
# figures.py  model figures from measured block values
# ============================================================================
from model import loop, noise, steps

MEASURED = ("r_s", "tf_over_r", "band", "fine", "k_dco", "band_step")


def normalised_gains(m, seed=1):
    """(Kp, Ki, sequencer): the gains that the cold start's normalisation sets on the corner's
    plant, as realised by its 8-bit words on the plant's true R and K_DCO."""
    seq, _ = steps.cold_start(m, seed)
    s = loop.scale(m["r_s"], m["k_dco"])
    return seq.alpha / s, seq.beta / s, seq


def model_figures(m, a_dco, f0=3.2e9, seed=1):
    """bw_mhz, peaking_db, jitter_ps (and one a source) and lock_us of a corner.

    m holds the measured r_s, tf_over_r, band, fine, k_dco and band_step; a_dco is the DCO's
    free-running L(f) f^2 in Hz.
    """
    missing = [k for k in MEASURED if k not in m]
    if missing:
        raise ValueError(f"measured values missing: {', '.join(missing)}")
    kp, ki, seq = normalised_gains(m, seed)
    out = {"bw_mhz": loop.bandwidth(kp, ki) / 1e6, "peaking_db": loop.peaking_db(kp, ki)}
    j = noise.jitter(m["r_s"], m["k_dco"], a_dco, kp, ki, f0=f0)
    out["jitter_ps"] = j["total"] * 1e12
    for k in noise.SOURCES:
        out[f"jitter_{k}_ps"] = j[k] * 1e12
    held = steps.held_within(seq.trace)
    if held is None:
        raise RuntimeError("the phase error does not stay within 20 ps after lock")
    out["lock_us"] = held * steps.T_CYCLE * 1e6
    out["kp"], out["ki"] = kp, ki
    return out


def settle_response(r_s, k_dco, presets, n_cycles=40, step_cycle=20, step_s=loop.STEP_S, start_s=0.0):
    """The model's phase errors (s) of a settling run with these gain words (ALPHA_M, ALPHA_S,
    BETA_M, BETA_S) on a plant of R and K_DCO, from the start phase start_s."""
    kp, ki = loop.preset_gains(presets, r_s, k_dco)
    return loop.step_response(kp, ki, n_cycles=n_cycles, step_cycle=step_cycle, step_s=step_s,
                              start_s=start_s)


def step_error_pct(pe_measured, r_s, k_dco, presets, step_cycle=20, step_s=loop.STEP_S, start_s=0.0):
    """The settling run's phase errors (s, one a cycle from cycle 0) against the model's
    response to the same start and step with the same gain words."""
    pe_model = settle_response(r_s, k_dco, presets, len(pe_measured), step_cycle, step_s, start_s)
    return loop.step_error_pct(pe_measured, pe_model, step_s=step_s)

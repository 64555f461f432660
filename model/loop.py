# ============================================================================
# loop.py  open and closed loop per reference cycle
# ============================================================================
import numpy as np
from scipy.optimize import brentq

F_REF   = 100e6
N_DIV   = 32
D_LOOP  = 4                   # ref edges from a sample to the first div edge it moves
KP, KI  = 0.118, 0.0016       # per cycle, for d = 4
STEP_S  = 100e-12
SHIFT_MAX = 16                # dlf reads larger shifts as 16


# ============================================================================
# gains
# ============================================================================
# The phase error e is counted in R/2 and the filter output in fine LSB, so one LSB held for a
# reference period moves the divider edge by K_DCO / (N f_ref^2). Kp and Ki are the per-cycle
# gains of phase error to phase correction, both in time.

def scale(r_s, k_dco, n=N_DIV, f_ref=F_REF):
    """Fine LSB per R/2 code that makes a per-cycle gain of one."""
    return (r_s / 2) * n * f_ref ** 2 / k_dco


def word(mantissa, shift):
    """Coefficient of an 8-bit mantissa and shift, as dlf applies it."""
    return mantissa * 2.0 ** -min(shift, SHIFT_MAX)


def loop_gains(alpha, beta, r_s, k_dco, n=N_DIV, f_ref=F_REF):
    """(Kp, Ki) of dlf's alpha and beta (fine LSB per R/2 code) on a plant of R and K_DCO."""
    s = scale(r_s, k_dco, n, f_ref)
    return alpha / s, beta / s


def preset_gains(presets, r_s, k_dco, n=N_DIV, f_ref=F_REF):
    """(Kp, Ki) of the ALPHA_M/_S and BETA_M/_S words of a preset set."""
    return loop_gains(word(presets["ALPHA_M"], presets["ALPHA_S"]),
                      word(presets["BETA_M"], presets["BETA_S"]), r_s, k_dco, n, f_ref)


# ============================================================================
# frequency response
# ============================================================================
#   L(z) = (Kp + Ki / (1 - z^-1)) z^-d / (1 - z^-1),   G = L / (1 + L)

def open_loop(f, kp=KP, ki=KI, d=D_LOOP, f_ref=F_REF):
    zi = np.exp(-2j * np.pi * np.asarray(f, float) / f_ref)
    acc = 1 / (1 - zi)
    return (kp + ki * acc) * zi ** d * acc


def closed_loop(f, kp=KP, ki=KI, d=D_LOOP, f_ref=F_REF):
    """G(f), reference phase to output phase."""
    a = open_loop(f, kp, ki, d, f_ref)
    return a / (1 + a)


def error_transfer(f, kp=KP, ki=KI, d=D_LOOP, f_ref=F_REF):
    """1 - G(f), DCO phase to output phase."""
    return 1 / (1 + open_loop(f, kp, ki, d, f_ref))


def is_stable(kp, ki, d=D_LOOP):
    """Roots of the characteristic polynomial inside the unit circle."""
    # (z - 1)^2 z^d + (Kp + Ki) z^2 - Kp z = 0; without Ki the pole at z = 1 cancels
    char = np.zeros(d + 3)
    char[:3] = [1.0, -2.0, 1.0]
    char[d] += kp + ki
    char[d + 1] -= kp
    if ki == 0:
        char = np.polydiv(char, [1.0, -1.0])[0]
    return bool(np.all(np.abs(np.roots(char)) < 1))


def grid(f_ref=F_REF, points=4000):
    return np.logspace(3, np.log10(0.5 * f_ref), points)


def bandwidth(kp=KP, ki=KI, d=D_LOOP, f_ref=F_REF):
    """Closed-loop -3 dB frequency in Hz: the last fall of |G| through 1/sqrt(2) below f_ref/2."""
    if not is_stable(kp, ki, d):
        raise ValueError(f"loop with Kp {kp:g}, Ki {ki:g}, d {d} is unstable")
    f = grid(f_ref)
    level = 20 * np.log10(np.abs(closed_loop(f, kp, ki, d, f_ref))) + 10 * np.log10(2)
    above = np.nonzero(level >= 0)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ValueError("no -3 dB point below half the reference")
    i = above[-1]

    def excess(x):
        return 20 * np.log10(abs(closed_loop(x, kp, ki, d, f_ref))) + 10 * np.log10(2)
    return brentq(excess, f[i], f[i + 1], xtol=1.0)


def peaking_db(kp=KP, ki=KI, d=D_LOOP, f_ref=F_REF):
    f = grid(f_ref)
    return float(np.max(20 * np.log10(np.abs(closed_loop(f, kp, ki, d, f_ref)))))


# ============================================================================
# step response, cycle by cycle
# ============================================================================
#   pe[k] = pe[k-1] - v[k-d] - step (k = step_cycle),  pe[-1] = start,  v[j] = Kp pe[j] + Ki sum(pe[..j])

def step_response(kp=KP, ki=KI, d=D_LOOP, n_cycles=40, step_cycle=20, step_s=STEP_S, code=None,
                  sign_gain=0.0, start_s=0.0):
    """t_div - t_ref (s) of cycles 0..n_cycles-1 after the reference moves later by step_s.

    The loop starts at the right frequency with the phase error start_s and no correction under
    way, so cycles 0..d-1 keep it. code, when given, maps a phase error to the time the filter
    sees (the TDC's quantiser times its step), and sign_gain adds a correction of that size from
    the sign alone.
    """
    pe = np.zeros(n_cycles)
    v = np.zeros(n_cycles)
    integ = 0.0
    for k in range(n_cycles):
        prev = pe[k - 1] if k else start_s
        pe[k] = prev - (v[k - d] if k >= d else 0.0) - (step_s if k == step_cycle else 0.0)
        seen = code(pe[k]) if code else pe[k]
        integ += ki * seen
        v[k] = kp * seen + integ + sign_gain * np.sign(seen)
    return pe


def step_error_pct(pe_measured, pe_model, window=(20, 40), base=(10, 20), step_s=STEP_S):
    """Largest difference over window as a share of the step, each response taken from its own
    mean over base, so that the static error before the step is not counted."""
    pm = np.asarray(pe_measured, float)
    po = np.asarray(pe_model, float)
    a, b = window
    if len(pm) < b or len(po) < b or len(pm) < base[1]:
        raise ValueError(f"step comparison needs {b} cycles: {len(pm)} measured, {len(po)} model")
    if not (np.all(np.isfinite(pm[:b])) and np.all(np.isfinite(po[:b]))):
        raise ValueError("step comparison: a phase error is not finite")
    offset = np.mean(pm[base[0]:base[1]]) - np.mean(po[base[0]:base[1]])
    return float(100 * np.max(np.abs(pm[a:b] - offset - po[a:b])) / abs(step_s))

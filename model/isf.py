# ============================================================================
# isf.py  impulse sensitivity and 1/f^2 noise of the DCO
# ============================================================================
import numpy as np

from millv import wave

FIT_BEFORE = 4                # crossings fitted ahead of a kick
SETTLE     = 3                # crossings left out after a kick
FIT_AFTER  = 4
GUARD      = 0.05             # periods ahead of a kick that a crossing must keep to count as before it
GOLDEN     = (np.sqrt(5) - 1) / 2
GAP_MAX    = 0.15             # cycles between adjacent kick phases


def kick_times(t_first, period, count, spacing):
    """count kicks, spacing periods apart, at cycle positions k x 0.618 (mod 1).

    The positions follow the golden ratio rather than a steady 1/count step, because the kicks'
    own phase shifts and the period's offset from its estimate add up over the run and would
    bunch a steady sweep into part of the cycle.
    """
    k = np.arange(count)
    return t_first + (k * spacing + (k * GOLDEN) % 1.0) * period


def _line_pair(before, after, k_before, k_after):
    """Fit t = t0 + k T before and t = t0 + dt + k T after with one T; returns (T, dt)."""
    k = np.concatenate([k_before, k_after]).astype(float)
    side = np.concatenate([np.zeros(len(k_before)), np.ones(len(k_after))])
    a = np.column_stack([np.ones_like(k), k, side])
    sol, *_ = np.linalg.lstsq(a, np.concatenate([before, after]), rcond=None)
    return sol[1], sol[2]


def isf(t, v, kicks, charge, gap_max=GAP_MAX):
    """(x, h, period): kick phase in cycles (0..1 from the rising zero crossing of v), phase shift
    per charge h in rad/C (positive: the kick advances the oscillator), and the mean period."""
    if charge == 0:
        raise ValueError("kick charge is zero")
    c = wave.crossings(t, v, 0.0, "rise")
    if len(c) < FIT_BEFORE + SETTLE + FIT_AFTER:
        raise wave.WaveformError(f"{len(c)} rising crossings: the oscillator does not run")
    guard = GUARD * np.median(np.diff(c))
    kicks = np.asarray(kicks, float)
    xs, hs, periods = [], [], []
    for i, tk in enumerate(kicks):
        nxt = kicks[i + 1] if i + 1 < len(kicks) else np.inf
        k0 = np.searchsorted(c, tk - guard)           # first crossing the kick may move
        ib = np.arange(k0 - FIT_BEFORE, k0)
        ia = np.arange(k0 + SETTLE, k0 + SETTLE + FIT_AFTER)
        prev = kicks[i - 1] if i else -np.inf
        if ib[0] < 0 or ia[-1] >= len(c) or c[ib[0]] <= prev or c[ia[-1]] >= nxt:
            raise wave.WaveformError(f"kick {i} at {tk:g} s: too few clean crossings around it")
        period, shift = _line_pair(c[ib], c[ia], ib, ia)
        if not 0 < period < np.inf:
            raise wave.WaveformError(f"kick {i}: no period")
        xs.append(((tk - c[k0 - 1]) / period) % 1.0)
        hs.append(-2 * np.pi * shift / period / charge)
        periods.append(period)
    order = np.argsort(xs)
    per = np.array(periods)
    if np.ptp(per) > 0.01 * np.mean(per):
        raise wave.WaveformError("the period moves by more than 1% between kicks")
    x = np.array(xs)[order]
    if largest_gap(x) > gap_max:
        raise wave.WaveformError(f"the kicks leave {largest_gap(x):.3f} of the cycle unsampled")
    return x, np.array(hs)[order], float(np.mean(per))


def largest_gap(x):
    """Largest distance between adjacent phases on the cycle."""
    x = np.sort(np.asarray(x, float) % 1.0)
    return float(np.max(np.diff(np.concatenate([x, [x[0] + 1]]))))


def periodic(x, y, grid):
    """Linear interpolation of samples y(x), x in cycles, on grid, wrapping at 1."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    return np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.concatenate([y, y, y]))


def dco_coefficient(x_isf, h, x_noise, s_i, stages=3, points=512):
    """a in L(f) = a / f^2 (1/f^2 region, single sideband) from the ISF h (rad/C) of one stage's
    differential output and the white noise current density s_i (A^2/Hz, single-sided) at that
    output over the cycle; every stage is taken alike and uncorrelated."""
    if len(x_isf) < 4 or len(x_noise) < 2:
        raise ValueError("too few ISF or noise samples")
    g = (np.arange(points) + 0.5) / points
    effective = periodic(x_isf, h, g) ** 2 * periodic(x_noise, s_i, g)
    return float(stages * np.mean(effective) / (8 * np.pi ** 2))


def gamma_rms(h, q_max):
    """rms of the normalised ISF, h q_max, for a charge swing q_max."""
    return float(np.sqrt(np.mean((np.asarray(h) * q_max) ** 2)))

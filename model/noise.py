# ============================================================================
# noise.py  output phase noise by source and jitter
# ============================================================================
# Every term is a single-sideband phase noise L(f) in 1/Hz at the DCO output, f the offset.
import numpy as np

from model import loop

F_REF     = loop.F_REF
F0        = 3.2e9
FRAC_BITS = 8                 # dsm2 input fraction
DSM_ORDER = 2
BAND      = (10e3, 50e6)      # jitter integration
SOURCES   = ("tdc", "dco_quant", "dither", "dco")


def sinc2(f, f_ref=F_REF):
    return np.sinc(np.asarray(f, float) / f_ref) ** 2


# ---- free-running terms -------------------------------------------------------
def tdc_free(f, step_s, f0=F0, f_ref=F_REF):
    """White quantisation of the TDC, step^2/12 a sample, seen as output phase."""
    return (2 * np.pi * f0) ** 2 * step_s ** 2 / 12 / f_ref * np.ones_like(np.asarray(f, float))


def fm_quant_free(f, step_hz, f_ref=F_REF):
    """White frequency quantisation of step_hz held for a reference period."""
    f = np.asarray(f, float)
    return step_hz ** 2 / 12 / f ** 2 / f_ref * sinc2(f, f_ref)


def dither_free(f, k_dco, order=DSM_ORDER, f_ref=F_REF):
    """One fine LSB of error shaped by (1 - z^-1)^order, held for a reference period."""
    f = np.asarray(f, float)
    return fm_quant_free(f, k_dco, f_ref) * (2 * np.sin(np.pi * f / f_ref)) ** (2 * order)


def dco_free(f, a_dco):
    """1/f^2 phase noise of the free-running DCO, L(f) = a_dco / f^2."""
    return a_dco / np.asarray(f, float) ** 2


# ---- through the loop ------------------------------------------------------------
def terms(f, r_s, k_dco, a_dco, kp=loop.KP, ki=loop.KI, d=loop.D_LOOP, f0=F0, f_ref=F_REF,
          tdc_step=None):
    """{source: L(f)} at the output; the TDC step defaults to R."""
    g2 = np.abs(loop.closed_loop(f, kp, ki, d, f_ref)) ** 2
    e2 = np.abs(loop.error_transfer(f, kp, ki, d, f_ref)) ** 2
    step = r_s if tdc_step is None else tdc_step
    return {"tdc": tdc_free(f, step, f0, f_ref) * g2,
            "dco_quant": fm_quant_free(f, k_dco / 2 ** FRAC_BITS, f_ref) * e2,
            "dither": dither_free(f, k_dco, DSM_ORDER, f_ref) * e2,
            "dco": dco_free(f, a_dco) * e2}


def jitter_s(f, ssb, f0=F0, band=BAND):
    """rms jitter (s) of L(f) integrated over band, both sidebands."""
    f = np.asarray(f, float)
    ssb = np.asarray(ssb, float)
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"phase noise from {f[0]:g} to {f[-1]:g} Hz does not cover {band}")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise ValueError("phase noise is not finite and positive")
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    phase_var = 2 * np.trapezoid(ssb[m], f[m])
    return float(np.sqrt(phase_var) / (2 * np.pi * f0))


def offsets(band=BAND, points=2000):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def jitter(r_s, k_dco, a_dco, kp=loop.KP, ki=loop.KI, d=loop.D_LOOP, f0=F0, tdc_step=None):
    """{source: rms jitter in s} and 'total' from the power sum of the terms."""
    f = offsets()
    t = terms(f, r_s, k_dco, a_dco, kp, ki, d, f0, tdc_step=tdc_step)
    out = {k: jitter_s(f, v, f0) for k, v in t.items()}
    out["total"] = jitter_s(f, sum(t.values()), f0)
    return out

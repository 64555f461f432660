# ============================================================================
# plant.py  DCO, divider, TDC and rings per reference cycle
# ============================================================================
import json
import math
import pathlib

import numpy as np

F_REF    = 100e6
T_REF    = 1 / F_REF
BANDS    = 64
FINE_MAX = 255
N_OF     = {0: 24, 1: 28, 2: 32}   # nsel; 3 is reserved
DIV4     = 4                       # CML prescaler

# ---- measured at typ --------------------------------------------------------
# dco.tune and one band-step run at 3.2 GHz, dco.py --drift; r_s and tf_over_r at every corner from
# tdc_core.measure_r on the TDC level of commit 4c3df0b (standalone, 2026-12-21)
TYP = {
    "band":      26,
    "fine":      145.474,
    "k_fine":    652.6e3,          # Hz per fine LSB
    "band_step": 0.01331,          # relative
    "r_s":       11.973e-12,
    "tf_over_r": 54.96,
    "drift":     -0.0461,          # (f(125 C) - f(-40 C)) / f(27 C) at band 32, fine 128
}

# ---- measured at slow and fast ----------------------------------------------
# model bench at the corner, CI rehearsal of commit b5d89bb; drift measured at typ only
SLOW = {
    "band":      50,
    "fine":      92.43,
    "k_fine":    383.8e3,
    "band_step": 0.00827,
    "r_s":       12.870e-12,
    "tf_over_r": 67.81,
}
FAST = {
    "band":      10,
    "fine":      128.92,
    "k_fine":    1336.9e3,
    "band_step": 0.02577,
    "r_s":       10.826e-12,
    "tf_over_r": 47.14,
}
CORNERS = {"typ": TYP, "slow": SLOW, "fast": FAST}

T_NOM  = 27.0
T_SPAN = (-40.0, 125.0)


def figures(corner):
    """Measured figures of a corner by name."""
    if corner not in CORNERS:
        raise ValueError(f"no measured figures for corner {corner!r}")
    return CORNERS[corner]


# ============================================================================
# DCO
# ============================================================================

class Dco:
    """f(band, fine, temp) from each band's frequency at fine 0 and 255.

    f_lo and f_hi hold the 64 bands at temp_c. The fine code is linear inside a band, and
    temperature scales every code by the same linear drift.
    """

    def __init__(self, f_lo, f_hi, temp_c=T_NOM, drift=TYP["drift"]):
        self.f_lo = np.asarray(f_lo, float)
        self.f_hi = np.asarray(f_hi, float)
        if self.f_lo.shape != (BANDS,) or self.f_hi.shape != (BANDS,):
            raise ValueError("a DCO table needs 64 bands at fine 0 and 255")
        if np.any(self.f_hi <= self.f_lo) or np.any(self.f_lo <= 0):
            raise ValueError("every band must rise with the fine code")
        self.temp_c = float(temp_c)
        self.tc = drift / (T_SPAN[1] - T_SPAN[0])      # per kelvin

    @classmethod
    def parametric(cls, f_lock=3.2e9, band=TYP["band"], fine=TYP["fine"], k_fine=TYP["k_fine"],
                   band_step=TYP["band_step"], drift=TYP["drift"], temp_c=T_NOM):
        """Equal relative band steps and K_fine / f equal in every band."""
        k_rel = k_fine / f_lock
        b = np.arange(BANDS)
        f_at = f_lock * (1 + band_step) ** (b - band)      # at the locking fine code
        f_lo = f_at * (1 - k_rel * fine)
        f_hi = f_at * (1 + k_rel * (FINE_MAX - fine))
        return cls(f_lo, f_hi, temp_c, drift)

    @classmethod
    def from_tuning(cls, path, drift=TYP["drift"]):
        """The dco bench's tuning.json (every band at fine 0 and 255)."""
        d = json.loads(pathlib.Path(path).read_text())
        lo = {r["band"]: r["f_hz"] for r in d["rows"] if r["fine"] == 0}
        hi = {r["band"]: r["f_hz"] for r in d["rows"] if r["fine"] == FINE_MAX}
        if sorted(lo) != list(range(BANDS)) or sorted(hi) != list(range(BANDS)):
            raise ValueError(f"{path}: not every band at fine 0 and 255")
        return cls([lo[b] for b in range(BANDS)], [hi[b] for b in range(BANDS)], d["temp"], drift)

    def frequency(self, band, fine, temp_c=None):
        """Hz; band 0..63 and fine 0..255 (a real fine code is allowed)."""
        band = int(band)
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band}")
        fine = min(max(float(fine), 0.0), FINE_MAX)
        f = self.f_lo[band] + (self.f_hi[band] - self.f_lo[band]) * fine / FINE_MAX
        t = self.temp_c if temp_c is None else float(temp_c)
        return f * (1 + self.tc * (t - self.temp_c))

    def k_fine(self, band, temp_c=None):
        """Hz per fine LSB."""
        return (self.frequency(band, FINE_MAX, temp_c) - self.frequency(band, 0, temp_c)) / FINE_MAX

    def band_step_lsb(self, band, fine=128, temp_c=None):
        """f(band + 1) - f(band) at one fine code, in fine LSBs of band."""
        if not 0 <= band < BANDS - 1:
            raise ValueError(f"band {band} has no band above")
        return ((self.frequency(band + 1, fine, temp_c) - self.frequency(band, fine, temp_c))
                / self.k_fine(band, temp_c))

    def code_for(self, f_target, temp_c=None):
        """(band, fine_real) with f_target nearest the middle of the fine range, or None."""
        best = None
        for b in range(BANDS):
            lo, hi = self.frequency(b, 0, temp_c), self.frequency(b, FINE_MAX, temp_c)
            if lo <= f_target <= hi:
                x = (f_target - lo) / (hi - lo) * FINE_MAX
                if best is None or abs(x - 127.5) < abs(best[1] - 127.5):
                    best = (b, x)
        return best


# ============================================================================
# divider
# ============================================================================

def n_of(nsel):
    """Division ratio of an nsel code; the reserved code raises."""
    if nsel not in N_OF:
        raise ValueError(f"nsel {nsel} is reserved")
    return N_OF[nsel]


def div_period(f_dco, n):
    """Divider output period in s."""
    return n / f_dco


def restart_phase(rng):
    """Time of the first divider edge after a restart, within one divide-by-4 period, in DCO periods."""
    return rng.uniform(0.0, DIV4)


# ============================================================================
# TDC
# ============================================================================

EMAX = 1023                       # saturated magnitude, units of R/2


class Tdc:
    """Code e (units of R/2) of an input t = t_div - t_ref, as tdc_calc writes it.

    Middle mode counts steps of R and reports the middle of the step; narrow mode counts
    steps of R/2 of the amplified input and reports the top of the step.
    """

    def __init__(self, r_s=TYP["r_s"], tf_over_r=TYP["tf_over_r"], t_max=1.28e-9, ta_gain=2.0,
                 offset_s=0.0):
        if r_s <= 0 or tf_over_r <= 0:
            raise ValueError("R and T_f / R must be positive")
        self.r_s = float(r_s)
        self.tf_over_r = float(tf_over_r)
        self.t_max = float(t_max)
        self.ta_gain = float(ta_gain)
        self.offset_s = float(offset_s)

    @property
    def t_f(self):
        """Fast ring stage delay, s."""
        return self.tf_over_r * self.r_s / 14

    @property
    def t_s(self):
        """Slow ring stage delay, s."""
        return self.t_f + self.r_s

    def code(self, t_in, narrow=False):
        """(e, maxf): e signed, positive when div is late."""
        t = float(t_in) + self.offset_s
        mag_t = abs(t)
        if mag_t > self.t_max:
            return int(math.copysign(EMAX, t)), 1
        if narrow:
            mag = math.ceil(self.ta_gain * mag_t / self.r_s - 1e-12)
        else:
            mag = max(2 * math.ceil(mag_t / self.r_s - 1e-12) - 1, 0)
        mag = min(mag, EMAX)
        return (mag if t >= 0 else -mag), 0


# ============================================================================
# rings in calibration
# ============================================================================

class Rings:
    """Free-running Vernier rings: laps of 14 stage delays, counted from their start."""

    def __init__(self, tdc, start_s=0.0, phase_slow=0.0, phase_fast=0.0):
        self.lap_slow = 14 * tdc.t_s
        self.lap_fast = 14 * tdc.t_f
        self.start_s = float(start_s)
        self.phase = (float(phase_slow), float(phase_fast))

    def laps(self, t):
        """(slow, fast) whole laps completed by time t (s)."""
        dt = max(float(t) - self.start_s, 0.0)
        return (int(math.floor(dt / self.lap_slow + self.phase[0])),
                int(math.floor(dt / self.lap_fast + self.phase[1])))

    def gray(self, t):
        """(ls, lf): the 5-bit Gray lap counts at time t."""
        s, f = self.laps(t)
        return gray5(s), gray5(f)


def gray5(count):
    c = count & 31
    return c ^ (c >> 1)


# ============================================================================
# loop plant per reference cycle
# ============================================================================

class Plant:
    """Phase error at the TDC, t_div - t_ref, advanced one reference period at a time."""

    def __init__(self, dco, tdc, nsel=2, temp_c=None, pe_s=0.0):
        self.dco = dco
        self.tdc = tdc
        self.nsel = nsel
        self.temp_c = dco.temp_c if temp_c is None else float(temp_c)
        self.pe_s = float(pe_s)
        self.ref_shift_s = 0.0

    def period(self, band, fine):
        return div_period(self.dco.frequency(band, fine, self.temp_c), n_of(self.nsel))

    def advance(self, band, fine):
        """Hold (band, fine) for one divider period; returns the new phase error in s."""
        self.pe_s += self.period(band, fine) - T_REF
        return self.pe_s

    def shift_reference(self, step_s):
        """Move the reference edges later by step_s from now on."""
        self.ref_shift_s += step_s
        self.pe_s -= step_s

    def sample(self, narrow=False):
        """TDC code of the present phase error: (e, maxf).

        The error is not wrapped at a reference period. The front end's PFD reset keeps the
        sign of the error accumulated since the last restart, as a phase-frequency detector does,
        and the band search relies on that sign.
        """
        return self.tdc.code(self.pe_s, narrow)

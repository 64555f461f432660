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
# model bench at the corner and dco.py --drift, on the switched-capacitor band DCO (standalone,
# 2026-12-21); r_s and tf_over_r at every corner from tdc_core.measure_r on the TDC level of
# commit 4c3df0b
TYP = {
    "band":      40,
    "fine":      107.618,
    "k_fine":    701.3e3,          # Hz per fine LSB
    "band_step": 0.01444,          # relative
    "r_s":       11.973e-12,
    "tf_over_r": 54.96,
    "drift":     -0.000655,        # (f(125 C) - f(-40 C)) / f(27 C) at band 32, fine 128
}

# The band-tracking case ramps with the first DCO's drift, because the present DCO's drift moves
# the 3.2 GHz code by well under one band and tracking would never step.
TRACKING_DRIFT = -0.0461

# ---- measured at slow and fast ----------------------------------------------
# model bench at the corner (standalone, 2026-12-21); drift measured at typ only
SLOW = {
    "band":      55,
    "fine":      105.686,
    "k_fine":    595.6e3,
    "band_step": 0.01087,
    "r_s":       12.870e-12,
    "tf_over_r": 67.81,
}
FAST = {
    "band":      23,
    "fine":      105.823,
    "k_fine":    860.7e3,
    "band_step": 0.01369,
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
# edges: divider and behavioural TDC as the logic bench runs them
# ============================================================================

RESTART_PERIODS = 20.0            # cmos_div678: the fifth /4 edge after release is sampled low
DIV_DELAY_S     = 810e-12         # DCO edge to div, div bench at typ
DIV_LOW         = 16              # DCO periods of N that div is low

T_FRONT   = 1.7e-9                # ref or div edge to the slow ring's start
T_ENABLE  = 0.7e-9                # line's end, or slow stage-edge 34, to tdc_en
T_CLEAR   = 0.9e-9                # both inputs low to the word's clear
SAMPLE    = 0.8                   # lag sample sees the slow ring this many stages late
LATE_EDGE = 29                    # lag at or past this stage-edge: max
MAX_EDGE  = 34                    # third lap count: max without lag
LINE      = 4                     # fast ring starts this many slow stages after lag
LAP_EDGE  = 6                     # the slow lap count steps at slow stage-edges 6, 20 and 34
RANGE_S   = 1.28e-9               # linear range after the amplifier
TC_OPT    = 29.4                  # trim code of gain 2
TC_GAIN   = 0.01                  # gain a trim code
T_ALONE   = 1e-3                  # input of a conversion whose second edge never came


def ta_gain(tc):
    """Time-amplifier gain at a trim code."""
    return 2.0 + (tc - TC_OPT) * TC_GAIN


class Edges:
    """Divider and behavioural TDC edge by edge, as the logic bench runs them.

    Codes change at ref edges and a late release at the falling edge, as the logic's registers
    drive them. Each conversion leaves a word (tdc_en, t_in, sign, max, narrow) for the capture. A
    saturated word takes the sign of the bench's phase-error record, t_div - t_ref of the div
    edge within half a period of a ref edge.
    """

    def __init__(self, dco, tdc, nsel=2, temp_c=None):
        self.dco, self.tdc, self.nsel = dco, tdc, nsel
        self.temp_c = dco.temp_c if temp_c is None else float(temp_c)
        self.f = dco.frequency(32, 128, self.temp_c)   # unknown codes read as band 32, fine 128
        self.t_next = 0.0
        self.running = True
        self.div = []                          # (rise, fall)
        self.known = 0.0                       # edges known up to here
        self.free = 0.0                        # TDC idle from here
        self.words = []
        self.clearing = None                   # tdc_en of a word waiting for both inputs low
        self.gates = [(-1.0, False, False, 32)]   # (from, cal, narrow, tc)

    # ---- DCO and divider ---------------------------------------------------------
    def retune(self, t, band, fine):
        f_new = self.dco.frequency(band, fine, self.temp_c)
        if self.running and f_new != self.f and self.t_next > t:
            self.t_next = t + (self.t_next - t) * self.f / f_new
        self.f = f_new

    def hold(self):
        self.running = False

    def release(self, t_fall, phase):
        """Restart falls at t_fall; phase is the /4 clock's, in DCO periods (0-4)."""
        self.t_next = t_fall + DIV_DELAY_S + (phase + RESTART_PERIODS) / self.f
        self.running = True

    def run_to(self, t_end):
        n = n_of(self.nsel)
        while self.running and self.t_next < t_end:
            rise = self.t_next
            self.div.append((rise, rise + (n - DIV_LOW) / self.f))
            self.t_next = rise + n / self.f
        self.known = t_end

    def gate(self, t, cal, narrow, tc):
        """TDC inputs from time t on (the logic drives them at the falling edge)."""
        self.gates = self.gates[-4:] + [(t, cal, narrow, tc)]

    def inputs_at(self, t):
        now = self.gates[0][1:]
        for g in self.gates:
            if g[0] <= t:
                now = g[1:]
        return now

    # ---- conversions ----------------------------------------------------------------
    def next_edge(self):
        """(time, is_ref) of the first edge from the idle time, or None."""
        k = math.ceil(self.free / T_REF - 1e-9)
        t_ref = k * T_REF
        t_div = next((d[0] for d in self.div if d[0] >= self.free), None)
        if t_div is not None and t_div < t_ref:
            return t_div, False
        return (t_ref, True) if t_ref <= self.known else None

    def convert(self):
        """Every conversion whose edges are known."""
        t_s = self.tdc.t_s
        while True:
            if self.clearing is not None:
                low = self.both_low(self.clearing)
                if low is None:
                    break
                self.free, self.clearing = low + T_CLEAR, None
            edge = self.next_edge()
            if edge is None:
                break
            t, is_ref = edge
            cal, narrow, tc = self.inputs_at(t)
            if cal:
                self.free = t + 1e-15
                continue
            if t + T_FRONT + MAX_EDGE * t_s + T_ENABLE > self.known:
                break                                   # its tdc_en may lie past the edges known
            if is_ref:
                other = next((d[0] for d in self.div if t <= d[0] <= t + MAX_EDGE * t_s), None)
            else:
                k = math.ceil(t / T_REF - 1e-9)
                other = k * T_REF if k * T_REF <= t + MAX_EDGE * t_s else None
            both = other is not None
            t_in = abs(other - t) if both else T_ALONE
            if not both:
                sign = is_ref
            else:
                sign = other >= t if is_ref else t >= other
            if narrow:
                t_in *= ta_gain(tc)
            pos = math.floor(t_in / t_s + SAMPLE)
            maxf = not both or pos >= LATE_EDGE or t_in > RANGE_S
            if pos >= MAX_EDGE:
                t_end = MAX_EDGE * t_s + T_ENABLE
            elif maxf:
                t_end = t_in + LINE * t_s + T_ENABLE
            else:
                t_end = t_in + LINE * t_s + 14 * self.tdc.t_f + T_ENABLE
            t_en = t + T_FRONT + t_end
            if maxf:
                sign = self.record(t_en) >= 0
            self.words.append((t_en, t_in, sign, maxf, narrow))
            self.clearing = t_en
        self.div = [d for d in self.div if d[1] > self.free - 2 * T_REF]

    def both_low(self, t):
        """First time from t with ref and div both low, or None while not known."""
        while True:
            moved = False
            k = math.floor(t / T_REF + 1e-9)
            if t < (k + 0.5) * T_REF - 1e-15:
                t, moved = (k + 0.5) * T_REF, True
            for rise, fall in self.div:
                if rise <= t < fall:
                    t, moved = fall, True
            if t > self.known:
                return None
            if not moved:
                return t

    def record(self, t):
        """The bench's phase-error record at time t."""
        pe = 0.0
        k0 = math.floor(t / T_REF) - 2
        events = sorted([(k * T_REF, True) for k in range(k0, k0 + 3) if k * T_REF <= t] +
                        [(d[0], False) for d in self.div if k0 * T_REF <= d[0] <= t])
        t_ref = t_div = None
        for u, is_ref in events:
            if is_ref:
                t_ref = u
                if t_div is not None and t_ref - t_div < T_REF / 2:
                    pe = t_div - t_ref
            else:
                t_div = u
                if t_ref is not None and t_div - t_ref < T_REF / 2:
                    pe = t_div - t_ref
        return pe

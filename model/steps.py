# ============================================================================
# steps.py  sequencer, calibrations and lock, cycle by cycle
# ============================================================================
import math

import numpy as np

from model import loop, plant

T_CYCLE = plant.T_REF

# ---- state codes --------------------------------------------------------------
IDLE, BIAS, RING_CAL, BAND_SEARCH, GAIN_NORM, ACQUIRE, NARROW, LOCKED, LOST, ERROR = range(10)
NAMES = ("IDLE", "BIAS", "RING_CAL", "BAND_SEARCH", "GAIN_NORM", "ACQUIRE", "NARROW", "LOCKED", "LOST",
         "ERROR")

# ---- cycle counts ---------------------------------------------------------------
BIAS_CYCLES   = 50
LAP_PERIODS   = 128
SYNC_CYCLES   = 3              # two flip-flops and the first difference
TRIM_MAX      = 256
RESTART_HOLD  = 2
SKIP          = 3
SIGN_SEGMENT  = 3
PAIR_SEGMENT  = 6              # band b against b + 1
SEGMENT_MAX   = 10
SEGMENT_MIN   = 4
SEGMENT_TRIES = 3
DIVIDE_CYCLES = 150            # gain and window arithmetic after the drifts
LOCK_TIMER    = 1000
ACQUIRE_RUN   = 16
LOCK_RUN      = 64
FINE_EDGE     = 26             # a fine result below this, or above 255 - this, steps the band
BAND_MOVES    = 2
GAIN_SPAN     = 32             # fine LSB either side of the search result for the fine gain
LOCK_S        = 20e-12
Y_MIN, Y_MAX  = 1.0, 253.0 + 255 / 256


# ============================================================================
# loop blocks
# ============================================================================

class Filter:
    """dlf: y = alpha e + beta sum(e), integrator clamped, in fine LSB."""

    def __init__(self, alpha, beta, preset, sign_step=0.0):
        self.alpha, self.beta, self.sign_step = alpha, beta, sign_step
        self.integ = min(max(preset, Y_MIN), Y_MAX)

    def update(self, e):
        y = self.alpha * e + self.integ + self.beta * e + self.sign_step * (1 if e >= 0 else -1)
        held = (y > Y_MAX and e > 0) or (y < Y_MIN and e < 0)
        if not held:
            self.integ = min(max(self.integ + self.beta * e, Y_MIN), Y_MAX)
        return min(max(y, Y_MIN), Y_MAX)


class Dither:
    """dsm2: MASH 1-1 on the 8-bit fraction, the fraction one cycle late."""

    def __init__(self):
        self.acc1 = self.acc2 = self.c2 = self.frac = 0

    def update(self, y):
        word = int(math.floor(min(max(y, Y_MIN), Y_MAX) * 256))
        s1 = self.acc1 + self.frac
        s2 = self.acc2 + (s1 & 255)
        fine = (word >> 8) + (s1 >> 8) + (s2 >> 8) - self.c2
        self.acc1, self.acc2, self.c2, self.frac = s1 & 255, s2 & 255, s2 >> 8, word & 255
        return min(max(fine, 0), plant.FINE_MAX)


# ============================================================================
# sequencer
# ============================================================================

class Sequencer:
    """Cold start of the logic around the plant, one reference cycle a step."""

    def __init__(self, dco, tdc, nsel=2, seed=1, kp=loop.KP, ki=loop.KI, d=loop.D_LOOP,
                 narrow_en=True, div_delay_s=0.0):
        self.plant = plant.Plant(dco, tdc, nsel)
        self.rng = np.random.default_rng(seed)
        self.kp, self.ki, self.d = kp, ki, d
        self.narrow_en = narrow_en
        self.div_delay_s = div_delay_s
        self.cycle = 0
        self.band, self.fine = 32, 128
        self.trace = []                 # (cycle, state, pe_s, band, fine)
        self.entered = {}
        self.state = IDLE

    # ---- time and the plant ----------------------------------------------------
    def enter(self, state):
        self.state = state
        self.entered.setdefault(NAMES[state], self.cycle)

    def tick(self, band=None, fine=None):
        """One reference cycle with (band, fine) held; returns the new phase error."""
        if band is not None:
            self.band = band
        if fine is not None:
            self.fine = fine
        pe = self.plant.advance(self.band, self.fine)
        self.cycle += 1
        self.trace.append((self.cycle, self.state, pe, self.band, self.fine))
        return pe

    def restart(self):
        """The divider restarts at a random point of one divide-by-4 period."""
        t_dco = 1 / self.plant.dco.frequency(self.band, self.fine, self.plant.temp_c)
        self.plant.pe_s = self.div_delay_s + (plant.restart_phase(self.rng) - plant.DIV4 / 2) * t_dco

    def sample(self, narrow=False):
        return self.plant.sample(narrow)

    # ---- states -------------------------------------------------------------------
    def bias(self):
        self.enter(BIAS)
        for _ in range(BIAS_CYCLES):
            self.tick(32, 128)

    def ring_cal(self):
        """Lap sums over whole periods and the trim side by side; R and T_f/R from the sums."""
        self.enter(RING_CAL)
        tdc = self.plant.tdc
        t0 = self.cycle * T_CYCLE
        rings = plant.Rings(tdc, start_s=t0, phase_slow=self.rng.uniform(), phase_fast=self.rng.uniform())
        first = SYNC_CYCLES
        last = first + LAP_PERIODS
        for _ in range(max(last, TRIM_MAX) + 1):
            self.tick()
        s0, f0 = rings.laps(t0 + first * T_CYCLE)
        s1, f1 = rings.laps(t0 + last * T_CYCLE)
        laps_s, laps_f = s1 - s0, f1 - f0
        if laps_s <= 0 or laps_f <= laps_s:
            self.enter(ERROR)
            raise RuntimeError(f"ring calibration: {laps_s} slow and {laps_f} fast laps")
        lap_s = LAP_PERIODS * T_CYCLE / laps_s
        lap_f = LAP_PERIODS * T_CYCLE / laps_f
        self.r_meas = (lap_s - lap_f) / 14
        self.tf_over_r_meas = lap_f / self.r_meas

    def drift(self, band, fine, longest):
        """Restart, skip, then a segment from the first unsaturated sample to the last one before
        a saturated sample: (codes a cycle, cycles, sign). Without a segment of two samples the
        sign is that of the last saturated sample."""
        self.tick(band, fine)
        for _ in range(RESTART_HOLD - 1):
            self.tick()
        self.restart()
        for _ in range(SKIP):
            self.tick()
        codes = []
        sign = 0
        for _ in range(longest):
            e, maxf = self.sample()
            self.tick()
            if maxf:
                sign = 1 if e > 0 else -1
                if codes:
                    break
            else:
                codes.append(e)
        if len(codes) >= 2:
            rate = (codes[-1] - codes[0]) / (len(codes) - 1)
            return rate, len(codes) - 1, (1 if rate > 0 else -1 if rate < 0 else 0)
        return None, 0, sign

    def too_slow(self, band, fine):
        """True when the divider lags more every cycle: the DCO is below its target."""
        _, _, sign = self.drift(band, fine, SIGN_SEGMENT)
        if sign == 0:
            _, _, sign = self.drift(band, fine, SIGN_SEGMENT)
        return sign > 0

    def band_search(self):
        self.enter(BAND_SEARCH)
        for _ in range(RESTART_HOLD):
            self.tick()
        band = 0
        for bit in reversed(range(6)):
            trial = band | (1 << bit)
            if self.too_slow(trial, 128):
                band = trial
        if band < plant.BANDS - 1:
            here, _, _ = self.drift(band, 128, PAIR_SEGMENT)
            above, _, _ = self.drift(band + 1, 128, PAIR_SEGMENT)
            if here is not None and above is not None and abs(above) < abs(here):
                band += 1
        moves = 0
        while True:
            fine = 0
            for bit in reversed(range(8)):
                trial = fine | (1 << bit)
                if self.too_slow(band, trial):
                    fine = trial
            if fine < FINE_EDGE and band > 0 and moves < BAND_MOVES:
                band, moves = band - 1, moves + 1
            elif fine > plant.FINE_MAX - FINE_EDGE and band < plant.BANDS - 1 and moves < BAND_MOVES:
                band, moves = band + 1, moves + 1
            else:
                break
        self.band_found, self.fine_found = band, fine

    def gain_drift(self, band, fine):
        """Median of three segments of at least SEGMENT_MIN cycles, each tried up to three times."""
        rates = []
        for _ in range(3):
            for _ in range(SEGMENT_TRIES):
                rate, cycles, _ = self.drift(band, fine, SEGMENT_MAX)
                if rate is not None and cycles >= SEGMENT_MIN:
                    rates.append(rate)
                    break
            else:
                self.enter(ERROR)
                raise RuntimeError(f"gain normalisation: no segment of {SEGMENT_MIN} cycles at "
                                   f"band {band}, fine {fine}")
        return float(np.median(rates))

    def gain_norm(self):
        self.enter(GAIN_NORM)
        b, f = self.band_found, self.fine_found
        lo = max(f - GAIN_SPAN, 0)
        hi = min(f + GAIN_SPAN, plant.FINE_MAX)
        d_lo = self.gain_drift(b, lo)
        d_hi = self.gain_drift(b, hi)
        d_up = self.gain_drift(min(b + 1, plant.BANDS - 1), lo)
        g = (d_lo - d_hi) / (hi - lo)            # R/2 codes a cycle less per fine LSB
        if g <= 0:
            self.enter(ERROR)
            raise RuntimeError(f"gain normalisation: fine gain {g:g}")
        self.gain = g
        self.band_step_lsb = (d_lo - d_up) / g
        self.alpha = quantise(self.kp / g)
        self.beta = quantise(self.ki / g)
        for _ in range(DIVIDE_CYCLES):
            self.tick()

    def close(self, timer, hold=0):
        """ACQUIRE and NARROW to LOCKED, then hold more cycles in LOCKED; returns the cycle
        lock_detect asserts locked, or None when the lock timer runs out."""
        loss_win = min(math.floor(200e-12 / self.r_meas), 63)
        lock_win = min(math.floor(40e-12 / self.r_meas), 63)
        filt = Filter(self.alpha, self.beta, self.fine_found)
        dsm = Dither()
        self.band = self.band_found
        self.restart()
        pending = [self.fine_found] * (self.d - 1)
        self.enter(ACQUIRE)
        start = self.cycle
        run = 0
        narrow = False
        locked = None
        while True:
            if locked is None and self.cycle - start >= timer:
                return None
            if locked is not None and self.cycle - locked >= hold:
                return locked
            e, _ = self.sample(narrow)
            pending.append(dsm.update(filt.update(e)))
            self.tick(fine=pending.pop(0))
            if self.state == ACQUIRE:
                run = run + 1 if abs(e) <= loss_win else 0
                if run >= ACQUIRE_RUN:
                    self.enter(NARROW)
                    narrow, run = self.narrow_en, 0
            elif self.state == NARROW:
                run = run + 1 if abs(e) <= lock_win else 0
                if run >= LOCK_RUN:
                    self.enter(LOCKED)
                    locked = self.cycle


def quantise(g):
    """An 8-bit mantissa and a shift of at most 16, as the normalisation writes them."""
    s = max(0, min(int(math.floor(math.log2(255.0 / g))), loop.SHIFT_MAX))
    m = int(round(g * 2 ** s))
    if m == 256:
        m, s = 128, s - 1
    if not 1 <= m <= 255:
        raise RuntimeError(f"gain {g:g} does not fit an 8-bit mantissa and shift")
    return m * 2.0 ** -s


# ============================================================================
# cold start
# ============================================================================

def corner_plant(m, f_target=3.2e9):
    """DCO and TDC of a corner from its measured values."""
    dco = plant.Dco.parametric(f_lock=f_target, band=m["band"], fine=m["fine"], k_fine=m["k_dco"],
                               band_step=m["band_step"])
    tdc = plant.Tdc(m["r_s"], m["tf_over_r"])
    return dco, tdc


def cold_start(m, seed=1, nsel=2, hold=200, f_target=3.2e9):
    """The sequence from reset to LOCKED and hold cycles beyond: (sequencer, locked cycle)."""
    dco, tdc = corner_plant(m, f_target)
    seq = Sequencer(dco, tdc, nsel, seed)
    seq.bias()
    seq.ring_cal()
    for _ in range(4):
        seq.band_search()
        seq.gain_norm()
        locked = seq.close(LOCK_TIMER, hold)
        if locked is not None:
            return seq, locked
    seq.enter(ERROR)
    raise RuntimeError("no lock after four lock timers")


def mode_change(seq, nsel, hold=200):
    """A new N in LOCKED: back to BAND_SEARCH with the ring calibration kept. Returns the cycles
    from the change to LOCKED."""
    start = seq.cycle
    seq.plant.nsel = nsel
    for _ in range(4):
        seq.band_search()
        seq.gain_norm()
        locked = seq.close(LOCK_TIMER, hold)
        if locked is not None:
            return locked - start
    seq.enter(ERROR)
    raise RuntimeError("no lock after four lock timers")


def lock_time_us(m, seed=1, nsel=2):
    """Cold start to a phase error held within 20 ps, in us."""
    seq, _ = cold_start(m, seed, nsel)
    k = held_within(seq.trace)
    if k is None:
        raise RuntimeError("the phase error does not stay within 20 ps after lock")
    return k * T_CYCLE * 1e6


def held_within(trace, limit=LOCK_S):
    """First cycle from which |phase error| stays within limit to the end of the trace."""
    pe = np.array([row[2] for row in trace])
    outside = np.nonzero(np.abs(pe) > limit)[0]
    if len(outside) == 0:
        return trace[0][0]
    if outside[-1] == len(pe) - 1:
        return None
    return trace[outside[-1] + 1][0]

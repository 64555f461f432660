# ============================================================================
# steps.py  start-up sequence of the logic, cycle by cycle
# ============================================================================
import math

import numpy as np

from model import plant

T_CYCLE = plant.T_REF
EMAX    = plant.EMAX

# ---- tdc_calc.sv ------------------------------------------------------------------
PAIR_OFFSET = 3                   # fast edge e races slow edge e + P0 + 3
FOURTEENTH  = 4681                # 1/14 in 2^-16

# ---- adpll_logic.sv ---------------------------------------------------------------
CAL_BAND   = 32                   # band and preset while BIAS and RING_CAL run open loop
CAL_PRESET = 0x8000

# ---- sequencer.sv ---------------------------------------------------------------
IDLE, BIAS, RING_CAL, BAND_SEARCH, GAIN_NORM, ACQUIRE, NARROW, LOCKED, LOST, ERROR = range(10)
NAMES = ("IDLE", "BIAS", "RING_CAL", "BAND_SEARCH", "GAIN_NORM", "ACQUIRE", "NARROW", "LOCKED", "LOST",
         "ERROR")

BIAS_CYCLES    = 50
CAL_PERIODS    = 128
RING_LIMIT     = 400
SEARCH_LIMIT   = 600
GAIN_LIMIT     = 800
LOCK_LIMIT     = 1000
NARROW_SAMPLES = 16
LOCK_TRIES     = 4
SETTLE         = 4
TIMER_MAX      = 0x7FF

# ---- ta_trim.sv and the replica -------------------------------------------------
TC_START      = 32
PHASE_CYCLES  = 128
TOGGLE_CYCLES = 16
TAU_S         = 75e-12
REPLICA_S     = 3e-12             # replica arbiter offset

# ---- drift_meter.sv ---------------------------------------------------------------
HOLD         = 2
SKIP         = 3
STEER        = 24
STEER_SETTLE = 4

# ---- band_search.sv ---------------------------------------------------------------
SIGN_CYCLES    = 3
COMPARE_CYCLES = 6
COARSE_CYCLES  = 15
FINE_LOW       = 26
FINE_HIGH      = 229
SEARCH_TRIES   = 3
BAND_MOVES     = 2
READ_SETTLE    = 5
READ_SPAN      = 4
FIRST_BAND     = {0: 14, 1: 27, 2: 38}

# ---- gain_norm.sv -----------------------------------------------------------------
SEGMENT       = 15
SHORT         = 4
SHORT_A       = 3
GAIN_TRIES    = 6
POINT_LSB     = 64
PERIOD_Q8     = 2560000           # 10 ns in ps, Q8.8
KP_Q30        = 126701535         # 0.118 2^30
KI_Q30        = 1717987           # 0.0016 2^30
LOCK_Q8       = 10240             # 40 ps
LOSS_Q8       = 51200             # 200 ps
EDGE_HALF     = 16777             # 1.28 ns / 5 ns, 2^-16
DIVIDE        = 18                # cycles from a division's start to the next start
MULTIPLY      = 10                # the same for a multiplication
RING_ARITH    = 6 * DIVIDE + MULTIPLY
LOOP_ARITH    = 1 + 7 * DIVIDE + 6 * MULTIPLY

# ---- lock_detect.sv ---------------------------------------------------------------
LOCK_COUNT = 64
MAX_COUNT  = 4
WIDE_COUNT = 16

# ---- dlf.sv and dsm2.sv -----------------------------------------------------------
Y_MIN = 0x0100
Y_MAX = 0xFDFF
FRAC  = 16

# ---- cold start ----------------------------------------------------------------------
COLD_STARTS = (24, 28, 32)
BUS_CYCLES  = 7                   # bring-up code: ID read, STATUS and CTRL writes, the poll
                                  # that sees LOCKED and three reads after it


# ============================================================================
# phase error: tdc_calc after the capture
# ============================================================================

class TdcCalc:
    """tdc_calc: the captured word read at the next ref edge, e registered one edge later."""

    def __init__(self, tdc):
        self.tdc = tdc
        self.e, self.e_new, self.e_sat = 0, False, False
        self.edge_code = 256
        self.tf_over_r = 0                # Q8.8, from the ring calibration

    def clock(self, words, t_read):
        """Words whose tdc_en came by t_read toggle valid; the last one is decoded."""
        toggles, word = 0, None
        while words and words[0][0] <= t_read:
            word = words.pop(0)
            toggles += 1
        self.e_new = False
        if toggles % 2 == 0:
            return
        _, t_in, sign, maxf, narrow = word
        edge = self.edge_code >> 1 if narrow else self.edge_code
        code = None if maxf else self.decode(t_in, narrow)
        if not maxf and code is None:
            return                        # no fast-ring run or a bad phase: no sample
        self.e_new = True
        self.e_sat = maxf or code > edge
        mag = edge if self.e_sat else code
        self.e = mag if sign else -mag

    def decode(self, t_in, narrow):
        """Magnitude in R/2 of the behavioural word of t_in, as the race offset and T_f / R give it
        (middle of the step, or the top of the amplified step in narrow mode)."""
        t_s, t_f = self.tdc.t_s, self.tdc.t_f
        pos = math.floor(t_in / t_s + plant.SAMPLE)
        first = pos if pos % 2 else pos - 1
        k = first + PAIR_OFFSET - plant.LINE
        n = max(math.ceil((t_in - k * t_s) / (t_s - t_f)) + 1, 1)
        if n > 14:
            return None
        value = ((n + k - 1) << 24) - (0 if narrow else 1 << 22) + k * self.tf_over_r * FOURTEENTH
        if value < 0:
            return 0
        return min(value >> (24 if narrow else 23), EMAX)

    @property
    def e_meter(self):
        """The drift meters tell a saturated sample by full scale."""
        return (EMAX if self.e > 0 else -EMAX) if self.e_sat else self.e


# ============================================================================
# loop filter and dither
# ============================================================================

class Filter:
    """dlf: y = alpha e + beta sum(e), Q8.16 integrator inside the clamp."""

    LO = Y_MIN << 8
    HI = (Y_MAX << 8) + 255

    def __init__(self, preset=CAL_PRESET):
        self.integ = self.clamp_preset(preset)
        self.alpha = self.beta = 0          # coefficients, 2^16

    @staticmethod
    def clamp_preset(preset):
        return min(max(preset, Y_MIN), Y_MAX) << 8

    @staticmethod
    def coefficient(mantissa, shift):
        return mantissa << (FRAC - min(shift, FRAC))

    def output(self, e, step):
        """y (Q8.8) and whether the clamp holds the integrator."""
        full = e * (self.alpha + (self.beta if step else 0)) + self.integ
        low, high = full < self.LO, full > self.HI
        y = (self.LO if low else self.HI if high else full) >> 8
        return y, (high and e > 0) or (low and e < 0)

    def clock(self, e, step, load, preset):
        _, hold = self.output(e, step)
        if load:
            self.integ = self.clamp_preset(preset)
        elif step and not hold:
            self.integ = min(max(e * self.beta + self.integ, self.LO), self.HI)


class Dither:
    """dsm2: MASH 1-1 on the 8-bit fraction, the fraction one cycle late."""

    def __init__(self):
        self.acc1 = self.acc2 = self.c2 = self.frac = 0
        self.fine = 128

    def clock(self, y):
        """One edge with y in Q8.8; returns the fine code."""
        x = min(max(int(y), Y_MIN), Y_MAX)
        s1 = self.acc1 + self.frac
        s2 = self.acc2 + (s1 & 255)
        fine = (x >> 8) + (s1 >> 8) + (s2 >> 8) - self.c2
        self.acc1, self.acc2, self.c2, self.frac = s1 & 255, s2 & 255, s2 >> 8, x & 255
        self.fine = min(max(fine, 0), plant.FINE_MAX)
        return self.fine

    def update(self, y):
        """One edge with y in fine LSB."""
        return self.clock(math.floor(min(max(y, Y_MIN / 256), Y_MAX / 256) * 256))


# ============================================================================
# calibration blocks
# ============================================================================

class TaTrim:
    """Up/down on the replica race, chop 0 then chop 1, the mean applied."""

    def __init__(self):
        self.tc, self.chop, self.rep_en, self.done = TC_START, False, False, False
        self.tc_chop0, self.tick, self.last_up, self.moved = 0, False, False, False
        self.cycle, self.toggles = 0, 0

    @staticmethod
    def race(tc, chop, rep_en):
        """Replica answer latched after ref: the amplified tau against 2 tau."""
        if not rep_en:
            return False
        g = plant.ta_gain(tc) * TAU_S
        return (g - 2 * TAU_S + REPLICA_S > 0) if chop else (2 * TAU_S - g + REPLICA_S > 0)

    def clock(self, start, ta_up):
        if start:
            self.__init__()
            self.rep_en = True
            return
        if not self.rep_en:
            return
        up = ta_up != self.chop
        phase_end = self.cycle == PHASE_CYCLES - 1 or self.toggles >= TOGGLE_CYCLES
        tc = self.tc
        self.cycle += 1
        if self.tick:
            self.tc = min(tc + 1, 63) if up else max(tc - 1, 0)
            self.toggles = self.toggles + 2 if self.moved and up != self.last_up else 0
            self.moved, self.last_up = True, up
        self.tick = not self.tick
        if phase_end:
            self.cycle, self.tick, self.moved, self.toggles = 0, False, False, 0
            if not self.chop:
                self.tc_chop0, self.chop = tc, True
            else:
                self.tc = (self.tc_chop0 + tc + 1) >> 1
                self.chop, self.rep_en, self.done = False, False, True


class LapCount:
    """Lap sums over whole reference periods while cal is high at both edges."""

    def __init__(self):
        self.cal = [False, False, False]
        self.periods = 0
        self.first = self.last = None      # ref edges that bound the sums

    def clock(self, cal, edge_time):
        cal_2, cal_3 = self.cal[1], self.cal[2]
        if cal_2 and not cal_3:
            self.periods, self.first = 0, edge_time - 2 * T_CYCLE
        elif cal_2 and cal_3:
            self.periods += 1
            self.last = edge_time - 2 * T_CYCLE
        self.cal = [cal, self.cal[0], self.cal[1]]


class DriftMeter:
    """drift_meter: restart, skip, search, steer, settle, segment."""

    def __init__(self):
        self.state = "idle"
        self.restart_q = self.hold = False
        self.timer = 0
        self.first = self.last = self.sum = self.cycles = 0
        self.partial = self.seen = self.done = False
        self.steer_up = self.steer_down = self.steered = False
        self.parked, self.parked_high = 0, False

    @property
    def restart(self):
        return self.restart_q or self.hold

    def clock(self, start, steer, seg_max, min_cycles, wrap, e, e_new):
        self.done = False
        good = e_new and abs(e) != EMAX
        getattr(self, self.state)(start, steer, seg_max, min_cycles, wrap, e, e_new, good)

    def falling(self, late):
        self.hold = late and self.restart_q

    def idle(self, start, *_):
        if start:
            self.state, self.restart_q, self.timer = "restarting", True, HOLD
            self.sum = self.cycles = 0
            self.partial = self.seen = self.steered = False
            self.parked = 0

    def restarting(self, *_):
        self.timer -= 1
        if self.timer == 0:
            self.state, self.restart_q, self.timer = "skipping", False, SKIP

    def skipping(self, start, steer, seg_max, *_):
        self.timer -= 1
        if self.timer == 0:
            self.state, self.timer = "search", seg_max + 4

    def search(self, start, steer, seg_max, min_cycles, wrap, e, e_new, good):
        timer, parked, parked_high = self.timer, self.parked, self.parked_high
        if e_new:
            self.seen = True
        self.timer = timer - 1
        if e_new and not good:
            self.parked = 1 if parked and (e > 0) != parked_high else min(parked + 1, 3)
            self.parked_high = e > 0
        if good:
            self.first = self.last = e
            self.state = "segment"
        elif steer and not self.steered and e_new and parked == 2 and (e > 0) == parked_high:
            self.state, self.timer = "steering", STEER
            self.steer_up, self.steer_down = e > 0, e < 0
        elif timer == 1:
            self.state, self.done = "idle", True

    def steering(self, start, steer, seg_max, min_cycles, wrap, e, e_new, good):
        self.timer -= 1
        if good or self.timer == 0:
            self.steer_up = self.steer_down = False
            self.steered = True
            self.state, self.timer = "settling", STEER_SETTLE

    def settling(self, start, steer, seg_max, *_):
        self.timer -= 1
        if self.timer == 0:
            self.state, self.timer = "search", seg_max + 4

    def segment(self, start, steer, seg_max, min_cycles, wrap, e, e_new, good):
        timer, cycles = self.timer, self.cycles
        diff = e - self.last
        wrapped = abs(diff) > wrap
        self.seen = True
        self.timer = max(timer - 1, 0)
        if good and not wrapped:
            self.last, self.sum, self.cycles = e, e - self.first, cycles + 1
            if cycles + 1 == seg_max:
                self.state, self.done = "idle", True
        elif cycles < min_cycles and timer > 1:
            self.state, self.sum, self.cycles = "search", 0, 0
        else:
            if good and cycles == 0:
                self.sum, self.cycles = (diff - 2 * wrap if diff > 0 else diff + 2 * wrap), 1
            elif e_new and cycles == 0:
                outward = (e > 0) == (self.first >= 0)
                self.sum = (wrap if e > 0 else -wrap) * (1 if outward else -1)
                self.cycles, self.partial = 1, True
            self.state, self.done = "idle", True


def steered(band, meter):
    """The band a drift meter's steering drives: one up or down while it steers."""
    if meter.steer_up:
        return min(band + 1, 63)
    if meter.steer_down:
        return max(band - 1, 0)
    return band


class BandSearch:
    """band_search: bisection at fine 128, b against b + 1, then the 8-bit fine search."""

    def __init__(self):
        self.meter = DriftMeter()
        self.state, self.after = "idle", "idle"
        self.band, self.fine = CAL_BAND, CAL_PRESET >> 8
        self.done = self.error = self.meter_start = False
        self.bit_index, self.low_band, self.high_band, self.fine_acc = 0, 0, 63, 0
        self.tries = self.moves = 0
        self.mag_low = self.cycles_low = 0
        self.valid_low = self.late = self.exit_high = False
        self.res_sum = self.res_cycles = 0
        self.res_partial = self.res_high = False
        self.read_timer, self.read_have, self.read_first, self.read_last, self.read_steps = 0, False, 0, 0, 0
        self.phase_in = False

    # ---- combinational ------------------------------------------------------------
    @property
    def low(self):
        return self.res_high if self.res_partial else self.res_sum > 0

    @property
    def coarse_step(self):
        return self.state == "coarse" or self.after == "coarse"

    @property
    def seg_max(self):
        if {self.state, self.after} & {"near_low", "near_high"}:
            return COMPARE_CYCLES
        return COARSE_CYCLES if self.coarse_step else SIGN_CYCLES

    @property
    def band_drive(self):
        return steered(self.band, self.meter)

    def meter_inputs(self, wrap):
        return (self.meter_start, not self.coarse_step or self.tries != 0, self.seg_max,
                0 if self.coarse_step else 1, wrap)

    # ---- edge -----------------------------------------------------------------------
    def clock(self, start, nsel, wrap, e, e_new):
        m = self.meter
        in_range = e_new and abs(e) != EMAX
        phase_in = self.phase_in
        if e_new:
            self.phase_in = in_range
        self.meter_start = False
        if self.state == "wait" and not m.done and e_new and abs(e) == EMAX:
            self.exit_high = e > 0
        if start:
            self.state, self.after = "wait", "coarse"
            self.done = self.error = False
            self.low_band, self.high_band = 0, 63
            self.band, self.fine = FIRST_BAND[nsel], 128
            self.tries = self.moves = 0
            self.meter_start = True
            return
        getattr(self, self.state)(wrap, e, e_new, in_range, phase_in)

    def read_in_place(self, after, phase_in):
        self.after = after
        self.read_timer, self.read_have, self.read_steps = 0, False, 0
        if phase_in:
            self.state = "read"
        else:
            self.state, self.meter_start = "wait", True

    def idle(self, *_):
        pass

    def wait(self, wrap, *_):
        m = self.meter
        if not m.done:
            return
        first_mag = abs(m.first)
        crossed = m.partial and self.exit_high == (m.first < 0) and first_mag >= (wrap >> 2) - (wrap >> 4)
        no_result = m.cycles == 0 or crossed
        if no_result and m.seen and self.tries != SEARCH_TRIES - 1:
            self.late = not self.late
            self.tries += 1
            self.meter_start = True
        elif no_result and self.after in ("coarse", "fine_search"):
            self.state, self.error = "idle", True
        else:
            self.tries = 0
            self.state = self.after
            self.res_sum, self.res_cycles = m.sum, m.cycles
            self.res_partial, self.res_high = m.partial, self.exit_high

    def read(self, wrap, e, e_new, in_range, phase_in):
        read_len = SIGN_CYCLES if self.after == "coarse" else self.seg_max
        timer = self.read_timer
        self.read_timer += 1
        if timer == READ_SETTLE + read_len + READ_SPAN:
            self.state, self.meter_start = "wait", True
        elif timer >= READ_SETTLE and e_new:
            if in_range and self.read_have and abs(e - self.read_last) <= wrap:
                self.read_last = e
                self.read_steps += 1
                if self.read_steps == read_len:
                    self.res_sum, self.res_cycles, self.res_partial = e - self.read_first, read_len, False
                    self.state = self.after
            elif self.read_steps != 0:
                self.res_sum = self.read_last - self.read_first
                self.res_cycles, self.res_partial = self.read_steps, False
                self.state = self.after
            else:
                self.read_have, self.read_first, self.read_last = in_range, e, e

    def coarse(self, wrap, e, e_new, in_range, phase_in):
        low_next = self.band if self.low else self.low_band
        high_next = self.high_band if self.low else self.band - 1
        self.low_band, self.high_band = low_next, high_next
        if low_next == high_next:
            self.band = low_next
            self.read_in_place("near_low", phase_in)
        else:
            self.band = (low_next + high_next + 1) >> 1
            self.read_in_place("coarse", phase_in)

    def near_low(self, wrap, e, e_new, in_range, phase_in):
        self.mag_low = abs(self.res_sum)
        self.cycles_low = self.meter.cycles
        self.valid_low = self.res_cycles != 0 and not self.res_partial
        if self.band == 63:
            self.state = "fine_search"
        else:
            self.band += 1
            self.read_in_place("near_high", phase_in)

    def near_high(self, wrap, e, e_new, in_range, phase_in):
        measured = self.res_cycles != 0 and not self.res_partial
        if not measured and not self.valid_low:
            self.state, self.error = "idle", True
            return
        if not measured or (self.valid_low and
                            self.mag_low * self.res_cycles <= abs(self.res_sum) * self.cycles_low):
            self.band -= 1
        self.fine_acc, self.bit_index, self.fine = 0, 7, 128
        self.read_in_place("fine_search", phase_in)

    def fine_search(self, wrap, e, e_new, in_range, phase_in):
        low = self.low
        final = self.fine if low else self.fine_acc
        if low:
            self.fine_acc = self.fine
        if self.bit_index != 0:
            self.fine = final | (1 << (self.bit_index - 1))
            self.bit_index -= 1
            self.read_in_place("fine_search", phase_in)
        elif self.moves != BAND_MOVES and ((final < FINE_LOW and self.band != 0) or
                                           (final > FINE_HIGH and self.band != 63)):
            self.band += -1 if final < FINE_LOW else 1
            self.moves += 1
            self.fine_acc, self.bit_index, self.fine = 0, 7, 128
            self.read_in_place("fine_search", phase_in)
        else:
            self.fine, self.state, self.done = final, "idle", True


def recip(n):
    """gain_norm's 2^15 / n table."""
    return {1: 32768, 2: 16384, 3: 10923, 4: 8192, 5: 6554, 6: 5461, 7: 4681, 8: 4096, 9: 3641,
            10: 3277, 11: 2979, 12: 2731, 13: 2521, 14: 2341, 15: 2185}.get(n, 0)


def median3(a, b, c):
    return sorted((a, b, c))[1]


def mantissa_shift(q):
    """(ok, shift, mantissa) of a gain held as gain 2^16."""
    k = 0
    for i in range(25):
        if (q >> i) >= 256:
            k = i + 1
    m = q if k == 0 else ((q >> (k - 1)) + 1) >> 1
    if m == 256:
        m, k = 128, k + 1
    return k <= 16 and q >= 10, (16 - k) & 31, m & 255


def ring_figures(laps_s, laps_f, periods):
    """R, T_f / R, half period and windows from the lap sums, as the divider chain forms them."""
    if laps_s == 0 or laps_f <= laps_s or periods == 0:
        raise RuntimeError(f"ring calibration: {laps_s} slow and {laps_f} fast laps")
    t_slow = min(PERIOD_Q8 * periods // laps_s, 0xFFFFFF)
    t_fast = min(PERIOD_Q8 * periods // laps_f, 0xFFFFFF)
    tf_over_r = 3584 * laps_s // (laps_f - laps_s)
    r_step = ((t_slow - t_fast) * FOURTEENTH) >> 16
    if not 256 <= r_step <= 0xFFFF or not 256 <= tf_over_r <= 0xFFFF:
        raise RuntimeError(f"ring calibration: R {r_step / 256:g} ps, T_f/R {tf_over_r / 256:g}")
    wrap = min(PERIOD_Q8 // r_step, 2047)
    return {"r_step": r_step, "tf_over_r": tf_over_r, "wrap": wrap,
            "edge": ((wrap * EDGE_HALF + 32768) >> 16) & 0x3FF,
            "lock_win": min(LOCK_Q8 // r_step, 63), "loss_win": min(LOSS_Q8 // r_step, 63)}


def loop_words(drift_a, drift_b, drift_c, r_step, dir_above):
    """alpha, beta and the band step from the drifts at A, B and C (R/2 codes a cycle, Q.8)."""
    gain_drift = drift_b - drift_a if dir_above else drift_a - drift_b
    step_drift = drift_c - drift_a if dir_above else drift_a - drift_c
    if gain_drift < 256 or not 0 < step_drift < 131072:
        raise RuntimeError(f"gain normalisation: drifts {drift_a}, {drift_b}, {drift_c}")
    step_raw = min((step_drift << 14) // gain_drift, 0xFFFF)

    def period(d):
        return 20000 + (1 if d >= 0 else -1) * ((abs(d) * r_step) >> 16)

    period_a, period_b, period_c = period(drift_a), period(drift_b), period(drift_c)
    band_step = min(min(period_b * step_raw, 0xFFFFFFFF) // period_c, 0xFFFF)
    mid = min((gain_drift * 20000 & 0xFFFFFFFF) // period_a, 0xFFFFFF)
    slope = min(min(mid * 20000, 0xFFFFFFFF) // period_b, 0xFFFFFF)
    if slope < 256:
        raise RuntimeError(f"gain normalisation: slope {slope}")
    alpha_ok, alpha_s, alpha_m = mantissa_shift(KP_Q30 // slope)
    beta_ok, beta_s, beta_m = mantissa_shift(KI_Q30 // slope)
    if not (alpha_ok and beta_ok):
        raise RuntimeError("gain normalisation: a gain word out of range")
    return {"alpha": (alpha_m, alpha_s), "beta": (beta_m, beta_s), "band_step": band_step / 256,
            "gain": slope / (256.0 * 64)}


class GainNorm:
    """gain_norm: ring figures from the lap sums, then drifts at A, B and C and the gain words."""

    def __init__(self):
        self.meter = DriftMeter()
        self.state = "idle"
        self.wait_cycles = 0
        self.ring = {"r_step": 0x0A00, "tf_over_r": 0, "wrap": 1000, "edge": 256, "lock_win": 4,
                     "loss_win": 20}
        self.ring_next = None
        self.ring_done = self.done = self.meter_start = False
        self.band_code, self.fine = 0, 0
        self.band_found, self.fine_found = 0, 0
        self.point = self.slot = self.tries = 0
        self.late = self.reading = self.read_done = self.read_have = self.phase_in = False
        self.read_ended = False
        self.read_first = self.read_last = self.read_sum = self.read_n = self.read_timer = 0
        self.segments = [0, 0]
        self.drifts = []
        self.drift_q = 0
        self.words = None

    # ---- combinational ------------------------------------------------------------
    @property
    def dir_above(self):
        return self.below()[0] == 63

    def below(self):
        b, f = self.band_found, self.fine_found
        if f >= POINT_LSB:
            return b, f - POINT_LSB
        return (b, 0) if b == 0 else (b - 1, f)

    def above(self):
        b, f = self.band_found, self.fine_found
        if f <= 255 - POINT_LSB:
            return b, f + POINT_LSB
        return (b, 255) if b == 63 else (b + 1, f)

    @property
    def point_a(self):
        return self.above() if self.dir_above else self.below()

    @property
    def short_now(self):
        return SHORT_A if self.point == 0 else SHORT

    @property
    def band(self):
        return steered(self.band_code, self.meter)

    def segment(self):
        """(sum, cycles) of the segment read in place or measured."""
        return (self.read_sum, self.read_n) if self.reading else (self.meter.sum, self.meter.cycles)

    def drift(self):
        total, cycles = self.segment()
        q = (abs(total) * recip(cycles)) >> 7
        return -q if total < 0 else q

    def meter_inputs(self):
        steer = self.point != 0 or (self.tries != 0 and not self.late)
        return self.meter_start, steer, SEGMENT, self.short_now, self.ring["wrap"]

    # ---- edge -----------------------------------------------------------------------
    def clock(self, start_ring, laps, start_loop, band_found, fine_found, e, e_new):
        drift = self.drift()
        in_range = e_new and abs(e) != EMAX
        phase_in = self.phase_in
        self.read_ended, self.read_done = self.read_done, False
        self.meter_start = False
        if e_new:
            self.phase_in = in_range
        if start_ring:
            self.ring_done = False
            self.ring_next = ring_figures(*laps)
            self.state, self.wait_cycles = "ring_arith", RING_ARITH
        elif start_loop:
            self.done = False
            self.point = self.slot = self.tries = 0
            self.late = False
            self.band_found, self.fine_found = band_found, fine_found
            self.band_code, self.fine = band_found, fine_found
            self.drifts = []
            self.state = "loop_point"
        else:
            getattr(self, self.state)(e, e_new, in_range, phase_in)
        self.drift_q = drift

    def idle(self, *_):
        pass

    def ring_arith(self, *_):
        self.wait_cycles -= 1
        if self.wait_cycles == 0:
            self.ring, self.ring_done, self.state = self.ring_next, True, "idle"

    def loop_point(self, *_):
        self.band_code, self.fine = self.point_a
        self.reading, self.meter_start, self.state = False, True, "loop_wait"

    def loop_set(self, *_):
        self.reading, self.meter_start, self.state = False, True, "loop_wait"

    def loop_wait(self, *_):
        if self.meter.done or self.read_ended:
            self.state = "loop_take"

    def loop_read(self, e, e_new, in_range, phase_in):
        timer = self.read_timer
        self.read_timer += 1
        if in_range and (not self.read_have or abs(e - self.read_last) <= self.ring["wrap"]):
            if self.read_have:
                self.read_n += 1
                self.read_sum = e - self.read_first
                if self.read_n == SEGMENT:
                    self.read_done, self.state = True, "loop_wait"
            else:
                self.read_first = e
            self.read_have, self.read_last = True, e
        elif (e_new and self.read_have) or timer == SEGMENT + 4:
            if self.read_n >= self.short_now:
                self.read_done, self.state = True, "loop_wait"
            else:
                self.reading, self.state = False, "loop_set"

    def loop_take(self, e, e_new, in_range, phase_in):
        total, cycles = self.segment()
        if cycles < self.short_now:
            if not self.meter.seen or self.tries == GAIN_TRIES - 1:
                raise RuntimeError(f"gain normalisation: no segment at point {self.point}")
            self.tries += 1
            self.late = not self.late
            self.state = "loop_set"
            return
        self.tries = 0
        self.slot += 1
        if self.slot <= 2:
            self.segments[self.slot - 1] = self.drift_q
        if self.slot == 3:
            self.state = "loop_next"
        elif cycles == SEGMENT and phase_in:
            self.reading, self.read_have = True, False
            self.read_n = self.read_sum = self.read_timer = 0
            self.state = "loop_read"
        else:
            self.state = "loop_set"

    def loop_next(self, *_):
        self.slot = 0
        self.drifts.append(median3(*self.segments, self.drift_q))
        band_a, fine_a = self.point_a
        step = -1 if self.dir_above else 1
        if self.point == 0:
            self.fine, self.state = fine_a + step * POINT_LSB, "loop_set"
        elif self.point == 1:
            self.band_code, self.fine, self.state = band_a + step, fine_a, "loop_set"
        else:
            self.band_code, self.fine = self.band_found, self.fine_found
            self.words = loop_words(*self.drifts, self.ring["r_step"], self.dir_above)
            self.state, self.wait_cycles = "loop_arith", LOOP_ARITH
        self.point += 1

    def loop_arith(self, *_):
        self.wait_cycles -= 1
        if self.wait_cycles == 0:
            self.state = "loop_words"

    def loop_words(self, *_):
        self.done, self.state = True, "idle"


class LockDetect:
    """Locked after LOCK_COUNT samples within the lock window; sticky loss."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.locked = self.loss = False
        self.in_count = self.max_count = self.wide_count = 0

    def clock(self, clear, e, e_sat, e_new, lock_win, loss_win):
        if clear:
            self.clear()
            return
        near = e_new and not e_sat and abs(e) <= lock_win
        beyond = e_new and (e_sat or abs(e) > loss_win)
        lost = not e_new or e_sat
        in_count, max_count, wide_count = self.in_count, self.max_count, self.wide_count
        self.in_count = 0 if not near else min(in_count + 1, LOCK_COUNT)
        if not self.locked and not self.loss and near and in_count == LOCK_COUNT - 1:
            self.locked = True
        self.max_count = 0 if not lost else min(max_count + 1, MAX_COUNT)
        if beyond and wide_count != WIDE_COUNT:
            self.wide_count = wide_count + 1
        elif not beyond and e_new:
            self.wide_count = 0
        if self.locked and ((lost and max_count == MAX_COUNT - 1) or
                            (beyond and wide_count == WIDE_COUNT - 1)):
            self.locked, self.loss = False, True


# ============================================================================
# sequencer
# ============================================================================

class Sequencer:
    """sequencer.sv's states and timers; each block's start and done as registered pulses."""

    def __init__(self, narrow_en=True, relock=True):
        self.narrow_en, self.relock = narrow_en, relock
        self.state = IDLE
        self.timer = self.lock_timer = self.tries = self.settle = self.near_count = 0
        self.laps_taken = self.ring_armed = self.ring_ok = False
        self.cal = self.restart = self.narrow = False
        self.trim_start = self.ring_start = self.search_start = self.gain_start = False
        self.acquire_start = False
        self.lock_clear = True

    def enter(self, state):
        self.state, self.timer = state, 0

    def fail(self, what):
        self.state = ERROR
        raise RuntimeError(what)

    def clock(self, start, nsel_changed, i):
        state, timer, lock_timer = self.state, self.timer, self.lock_timer
        self.trim_start = self.ring_start = self.search_start = False
        self.gain_start = self.acquire_start = False
        self.lock_clear = state not in (IDLE, ACQUIRE, NARROW, LOCKED, LOST)
        self.timer = min(timer + 1, TIMER_MAX)
        self.lock_timer = min(lock_timer + 1, TIMER_MAX)
        if timer != 0:
            self.restart = False
        if start:
            self.enter(BIAS)
            self.cal = self.narrow = False
            self.tries, self.lock_clear = 0, True
        elif nsel_changed and BAND_SEARCH <= state <= LOST:
            self.to_band_search()
            self.lock_clear = True
        else:
            getattr(self, "on_" + NAMES[state].lower())(timer, lock_timer, i)

    def to_band_search(self):
        self.enter(BAND_SEARCH)
        self.search_start = self.restart = True
        self.narrow = False

    def on_idle(self, *_):
        pass

    def on_error(self, *_):
        pass

    def on_bias(self, timer, lock_timer, i):
        if timer == BIAS_CYCLES - 1:
            self.enter(RING_CAL)
            self.cal = self.trim_start = True
            self.laps_taken = self.ring_armed = self.ring_ok = False
            self.settle = 0

    def on_ring_cal(self, timer, lock_timer, i):
        cal, laps_taken, ring_armed, ring_ok = self.cal, self.laps_taken, self.ring_armed, self.ring_ok
        if cal and timer > 8 and i["lap_periods"] >= CAL_PERIODS:
            self.cal = False
        if not cal and not laps_taken and timer > 2:
            self.settle += 1
            if self.settle == SETTLE:
                self.ring_start = self.laps_taken = True
        self.ring_armed = laps_taken
        if i["ring_done"] and ring_armed:
            self.ring_ok = True
        if ring_ok and i["trim_done"]:
            self.to_band_search()
        elif timer == RING_LIMIT:
            self.fail("ring calibration timed out")

    def on_band_search(self, timer, lock_timer, i):
        if timer == SEARCH_LIMIT or (i["search_error"] and timer != 0):
            self.fail("band search failed")
        elif i["search_done"] and timer != 0:
            self.enter(GAIN_NORM)
            self.gain_start = True

    def on_gain_norm(self, timer, lock_timer, i):
        if timer == GAIN_LIMIT:
            self.fail("gain normalisation timed out")
        elif i["gain_done"] and timer != 0:
            self.enter(ACQUIRE)
            self.acquire_start = self.lock_clear = True
            self.lock_timer = self.near_count = 0

    def on_acquire(self, timer, lock_timer, i):
        if lock_timer == LOCK_LIMIT:
            self.timeout()
            return
        near = i["e_new"] and not i["e_sat"] and abs(i["e"]) <= i["loss_win"]
        if near:
            self.near_count += 1
        elif i["e_new"]:
            self.near_count = 0
        if near and self.near_count == NARROW_SAMPLES:
            self.enter(NARROW)
            self.narrow, self.lock_clear = self.narrow_en, True

    def on_narrow(self, timer, lock_timer, i):
        self.narrow = self.narrow_en
        if i["lock_locked"]:
            self.enter(LOCKED)
            self.tries = 0
        elif lock_timer == LOCK_LIMIT:
            self.narrow = False
            self.timeout()

    def timeout(self):
        if self.tries == LOCK_TRIES - 1:
            self.fail("no lock after four lock timers")
        self.tries += 1
        self.to_band_search()

    def on_locked(self, timer, lock_timer, i):
        self.narrow = self.narrow_en
        if i["lock_loss"]:
            if self.relock:
                self.to_band_search()
            else:
                self.enter(LOST)

    def on_lost(self, *_):
        self.narrow = self.narrow_en


# ============================================================================
# logic around the plant
# ============================================================================

class Logic:
    """adpll_logic around the DCO, divider and TDC of the logic bench, one ref edge a step.

    The restart phases come from a generator seeded with N unless a seed is given.
    """

    def __init__(self, dco, tdc, nsel=2, seed=None, narrow_en=True):
        self.edges = plant.Edges(dco, tdc, nsel)
        self.rng = np.random.default_rng(plant.N_OF[nsel] if seed is None else seed)
        self.nsel = nsel
        self.calc = TdcCalc(tdc)
        self.seq = Sequencer(narrow_en)
        self.trim = TaTrim()
        self.laps = LapCount()
        self.search = BandSearch()
        self.gain = GainNorm()
        self.filter = Filter()
        self.dither = Dither()
        self.lock = LockDetect()
        self.cycle = 0
        self.band, self.fine, self.restart = CAL_BAND, CAL_PRESET >> 8, False
        self.phase = 0.0
        self.phases = []
        self.trim_out = [(TC_START, False, False)] * 2
        self.trace = []                  # (cycle, state, phase error, band, fine)
        self.entered = {}
        self.start, self.nsel_changed = True, False
        self.cal_out, self.cal_rise = False, 0.0

    @property
    def state(self):
        return self.seq.state

    # ---- ring laps ------------------------------------------------------------------
    def lap_sums(self):
        """Slow and fast laps between the ref edges that bound the sums, and the periods. The slow
        count steps first at stage-edge LAP_EDGE after cal rises."""
        rings = plant.Rings(self.edges.tdc, start_s=self.cal_rise, phase_slow=1 - plant.LAP_EDGE / 14)
        (s0, f0), (s1, f1) = rings.laps(self.laps.first), rings.laps(self.laps.last)
        return s1 - s0, f1 - f0, self.laps.periods

    # ---- one edge ---------------------------------------------------------------------
    def step(self):
        j, c, s, g = self.cycle, self.calc, self.seq, self.gain
        t = j * T_CYCLE
        e, e_new, e_sat, e_meter = c.e, c.e_new, c.e_sat, c.e_meter
        tc, chop, rep_en = self.trim_out[-2]
        inputs = {"lap_periods": self.laps.periods, "trim_done": self.trim.done,
                  "ring_done": g.ring_done, "search_done": self.search.done,
                  "search_error": self.search.error, "gain_done": g.done,
                  "lock_locked": self.lock.locked, "lock_loss": self.lock.loss,
                  "e": e, "e_sat": e_sat, "e_new": e_new, "loss_win": g.ring["loss_win"]}
        closed = ACQUIRE <= s.state < ERROR
        y, _ = self.filter.output(e, e_new and closed)
        if s.state in (BIAS, RING_CAL):
            preset = CAL_PRESET
        elif s.state == BAND_SEARCH:
            preset = self.search.fine << 8
        elif s.state == GAIN_NORM:
            preset = g.fine << 8
        else:
            preset = self.search.fine << 8
        load = (BIAS <= s.state <= GAIN_NORM) or (closed and s.acquire_start)
        search_meter = self.search.meter_inputs(g.ring["wrap"])
        gain_meter = g.meter_inputs()
        laps = self.lap_sums() if s.ring_start else None
        pulses = (s.trim_start, s.ring_start, s.search_start, s.gain_start, s.lock_clear)
        band_found, fine_found = self.search.band, self.search.fine
        lock_win, loss_win = g.ring["lock_win"], g.ring["loss_win"]

        s.clock(self.start, self.nsel_changed, inputs)
        self.start = self.nsel_changed = False
        self.trim.clock(pulses[0], TaTrim.race(tc, chop, rep_en))
        self.laps.clock(self.cal_out, t)
        self.search.clock(pulses[2], self.nsel, g.ring["wrap"], e_meter, e_new)
        self.search.meter.clock(*search_meter, e_meter, e_new)
        g.clock(pulses[1], laps, pulses[3], band_found, fine_found, e_meter, e_new)
        g.meter.clock(*gain_meter, e_meter, e_new)
        self.filter.clock(e, e_new and closed, load, preset)
        alpha, beta = (g.words["alpha"], g.words["beta"]) if closed else ((0, 0), (0, 0))
        self.filter.alpha, self.filter.beta = Filter.coefficient(*alpha), Filter.coefficient(*beta)
        self.dither.clock(y)
        self.lock.clock(pulses[4], e, e_sat, e_new, lock_win, loss_win)
        c.edge_code, c.tf_over_r = g.ring["edge"], g.ring["tf_over_r"]
        c.clock(self.edges.words, t - T_CYCLE)
        self.trim_out.append((self.trim.tc, self.trim.chop, self.trim.rep_en))
        self.trim_out = self.trim_out[-2:]
        self.drive(t)
        self.cycle += 1
        self.entered.setdefault(NAMES[s.state], self.cycle)
        self.trace.append((self.cycle, s.state, self.edges.record(t + T_CYCLE), self.band, self.fine))

    # ---- outputs to the plant over one period -------------------------------------
    def drive(self, t):
        s = self.seq
        if s.state in (BIAS, RING_CAL):
            self.band = CAL_BAND
        elif s.state == BAND_SEARCH:
            self.band = self.search.band_drive
        elif s.state == GAIN_NORM:
            self.band = self.gain.band
        elif s.state != ERROR:
            self.band = self.search.band
        self.fine = self.dither.fine
        meters = (self.search, self.gain)
        edges = self.edges
        edges.retune(t, self.band, self.fine)
        self.restart_edge(t, s.restart or any(m.meter.restart for m in meters))
        for m in meters:
            m.meter.falling(m.late)
        half = t + T_CYCLE / 2
        edges.run_to(half)
        edges.gate(half, s.cal, s.narrow, self.trim.tc)
        if s.cal and not self.cal_out:
            self.cal_rise = half
        self.cal_out = s.cal
        self.restart_edge(half, s.restart or any(m.meter.restart for m in meters))
        edges.run_to(t + T_CYCLE)
        edges.convert()

    def draw(self):
        """The /4 phase of the next release, as the bench writes it (16 bits of a /4 period)."""
        phase = plant.restart_phase(self.rng) / plant.DIV4
        self.phase = plant.DIV4 * min(int(phase * 65536), 65535) / 65536
        self.phases.append(self.phase)

    def restart_edge(self, t, level):
        if level and not self.restart:
            self.edges.hold()
            self.draw()
        elif self.restart and not level:
            self.edges.release(t, self.phase)
        self.restart = level

    # ---- runs -----------------------------------------------------------------------
    def run_to_lock(self, limit=6000):
        """Cycles from START to LOCKED."""
        while self.seq.state != LOCKED:
            if self.cycle >= limit:
                raise RuntimeError(f"no lock in {limit} cycles, state {NAMES[self.seq.state]}")
            self.step()
        return self.cycle

    def hold(self, cycles):
        for _ in range(cycles):
            self.step()


# ============================================================================
# cold start
# ============================================================================

def corner_plant(m, f_target=3.2e9):
    """DCO and TDC of a corner from its measured values (k_fine or k_dco in Hz per LSB)."""
    dco = plant.Dco.parametric(f_lock=f_target, band=m["band"], fine=m["fine"],
                               k_fine=m.get("k_fine", m.get("k_dco")), band_step=m["band_step"])
    tdc = plant.Tdc(m["r_s"], m["tf_over_r"])
    return dco, tdc


def cold_start(m, n=32, seed=None, hold=64):
    """START to LOCKED at N, then hold cycles: (logic, cycles to LOCKED). The restart phases
    come from the generator seeded with N, as in the logic bench."""
    dco, tdc = corner_plant(m)
    nsel = {v: k for k, v in plant.N_OF.items()}[n]
    logic = Logic(dco, tdc, nsel, seed)
    cycles = logic.run_to_lock()
    logic.hold(hold)
    return logic, cycles


def lock_us(cycles):
    """Cycles from START to LOCKED with the bring-up code's bus cycles, in us."""
    return (cycles + BUS_CYCLES) * T_CYCLE * 1e6


def lock_time_us(m, n=32, seed=None):
    """Cold start to LOCKED with the bring-up code's bus cycles, in us."""
    return lock_us(cold_start(m, n, seed, hold=0)[1])


def mode_change(logic, n, hold=64):
    """A new N in LOCKED: back to BAND_SEARCH with the ring figures kept. Returns the cycles
    from the change to LOCKED."""
    start = logic.cycle
    logic.nsel = {v: k for k, v in plant.N_OF.items()}[n]
    logic.edges.nsel = logic.nsel
    logic.nsel_changed = True
    logic.step()
    cycles = logic.run_to_lock(start + 6000) - start
    logic.hold(hold)
    return cycles

# ============================================================================
# tdc_calc_make.py  writes rtl_tdc_calc_cases.txt (known answers by hand)
# ============================================================================
import math
import pathlib

TFR = 64.0            # T_f / R of every case (tf = 4000 hex)
LAG = 3               # the first flag comes three stage-edges after the catch-up


def gray(n):
    return n ^ (n >> 1)


def johnson(n):
    return ["00", "01", "11", "10"][n % 4]


def word(j, length, shift, lap_f, lap_s, bump_a_f=0, bump_b_f=0, bump_a_s=0, bump_b_s=0):
    """Counts as the TDC freezes them."""
    phi_f = j + length
    p_s = (j + shift - 1) % 14 + 1
    phi_s = p_s + length - 3
    ca_f = lap_f + (phi_f - 1) // 14 + bump_a_f
    cb_f = lap_f + (phi_f - 8) // 14 + bump_b_f
    ca_s = lap_s + (phi_s - 1) // 14 + bump_a_s
    cb_s = lap_s + (phi_s - 8) // 14 + bump_b_s
    th = ["0"] * 14
    for k in range(length):
        th[13 - ((j - 1 + k) % 14)] = "1"
    sel = {0: "001", 6: "010", 12: "100"}[shift]
    return (f"{gray(ca_f):05b}", sel + johnson(cb_f), f"{gray(ca_s):05b}", "000" + johnson(cb_s), "".join(th))


def t_over_r(j, shift, lap_f, lap_s):
    n = 14 * (lap_f - 1) + j
    m = 14 * (lap_s - 1) + (j + shift - 1) % 14 + 1
    c = (m - n - shift) // 14
    return (m - 8 - LAG) + (c + (shift - 8) / 14) * TFR


def e_of(t, narrow, sgn):
    mag = math.floor(t) if narrow else math.floor((256 * t - 64) / 128)
    mag = max(0, min(1023, mag))
    return mag if sgn else -mag


TS = 1.0 + TFR / 14.0   # stage delays in units of R: T_f / R = 14 TF / (TS - TF) = 64
TF = TFR / 14.0


def catch_up(t):
    """Shift, catch-up edges and laps for an input t (units of R), as the level converts it."""
    pos = (t / TS) % 14.0
    shift = 12 if 4.5 <= pos < 8.5 else 0 if 8.5 <= pos < 12.5 else 6
    gap = t + 8 * TS - shift * TS
    coarse = math.floor(gap / (14 * TS))
    gap -= coarse * 14 * TS
    n = max(1, math.ceil(gap / 1.0)) + LAG
    m = n + shift + 14 * coarse
    return shift, (n - 1) % 14 + 1, (n + 13) // 14, (m + 13) // 14


rows = []
valid = 0


def case(note, t, length, sgn=1, narrow=0, **bumps):
    global valid
    valid ^= 1
    shift, j, lap_f, lap_s = catch_up(t)
    nca, ncb, nfa, nfb, th = word(j, length, shift, lap_f, lap_s, **bumps)
    tr = t_over_r(j, shift, lap_f, lap_s)
    rows.append(f"1 {valid} {sgn} 0 {narrow} {nca} {ncb} {nfa} {nfb} {th} 4000 | {e_of(tr, narrow, sgn):<5} 1   "
                f"# {note}: t {t:.2f} R, j {j}, L {length}, shift {shift}, laps {lap_f}/{lap_s}")


head = """# tdc_calc known answers, one line a clock cycle, written by tdc_calc_make.py.
# Fields: rst_n valid sgn maxf narrow nca ncb nfa nfb th tf | e e_new ('-' is don't care).
# nca, nfa: 5-bit Gray lap counts (fast, slow) stepping at position 1 of a lap; ncb[1:0], nfb[1:0]:
# 2-bit Johnson counts (00 01 11 10) stepping at position 8; ncb[4:2]: shift 12, 6, 0 (one-hot).
# th13..th0: catch-up flags, th[e - 1] for fast stage-edge e. The fast counts freeze at j + L, the
# slow counts at p_s + L - 3 (positions into the catch-up's lap). The run starts three stage-edges
# after the catch-up: t/R = (m - 11) + (c + (s - 8) / 14) T_f / R with T_f / R = 64 (tf 4000).
"""
rows += ["0 0 1 0 0 00000 01000 00000 00000 00000000000000 4000 | 0     0   # reset",
         "1 0 1 0 0 00000 01000 00000 00000 00000000000000 4000 | 0     0   # no toggle since reset: no sample"]

# shift 6: lag in the slow lap's last stages or first four
case("smallest input", 0.3, 4)
case("lead and lag swapped", 0.3, 4, sgn=0)
case("one step more", 1.3, 4)
case("two steps more", 2.3, 4)
case("below the shift 12 window", 4.4 * TS, 4)
# shift 12 window (lag at slow stages 4.5 to 8.5) on both sides of its edges
case("shift 12, just in", 4.6 * TS, 4)
case("shift 12, just before shift 0", 8.4 * TS, 4)
# shift 0 window (stages 8.5 to 12.5)
case("shift 0, just in", 8.6 * TS, 4)
case("shift 0, just before shift 6", 12.4 * TS, 4)
case("shift 6, second slow lap", 12.6 * TS, 4)
# one slow lap and one more on both sides of the lap boundary
case("one lap less a step", 14 * TS - 0.5, 4)
case("one lap and a step", 14 * TS + 0.5, 4)
case("two laps", 28 * TS + 3.2, 4)
# the fast count frozen on its Gray step (position 15 = the next lap's 1): b decides
case("fast Gray step, stepped", 4.6 * TS, 8)
case("fast Gray step, not yet", 4.6 * TS, 8, bump_a_f=-1)
# the fast count frozen on its Johnson step (position 8): a decides
case("fast Johnson step, stepped", 8.6 * TS, 4)
case("fast Johnson step, not yet", 8.6 * TS, 4, bump_b_f=-1)
# the slow count frozen on its Gray step
case("slow Gray step, stepped", 2.3, 9)
case("slow Gray step, not yet", 2.3, 9, bump_a_s=-1)
# runs that wrap past stage-edge 14 and long runs
case("long run", 8.6 * TS, 11)
# narrow mode takes the doubled input
case("narrow", 0.3 + 20, 4, narrow=1)
case("narrow, swapped", 0.3 + 20, 4, narrow=1, sgn=0)

tail = ["1 1 1 0 0 00011 01011 00011 00011 00000000000000 4000 | -     0   # th empty: no sample",
        "1 0 1 0 0 00011 00011 00011 00011 00000111100000 4000 | -     0   # no shift selected: no sample",
        "1 1 1 0 0 00011 11011 00011 00011 00000111100000 4000 | -     0   # two shifts selected: no sample",
        "1 0 1 1 0 00000 01000 00000 00000 00000000000000 4000 | 1023  1   # maxf, ref first",
        "1 1 0 1 0 00000 01000 00000 00000 00000000000000 4000 | -1023 1   # maxf, div first",
        "1 1 0 1 0 00000 01000 00000 00000 00000000000000 4000 | -1023 0   # no toggle: e holds"]
pathlib.Path(__file__).with_name("rtl_tdc_calc_cases.txt").write_text(head + "\n".join(rows + tail) + "\n")

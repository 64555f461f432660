# ============================================================================
# tdc_calc_make.py  writes rtl_tdc_calc_cases.txt (known answers by hand)
# ============================================================================
import math
import pathlib

TF_HEX = 0x3600       # T_f / R = 54 in 8.8 for every case
LINE_STAGES = 4       # the fast ring starts four slow stages after lag
LAP_EDGE = 6          # the slow lap count steps at slow stage-edges 6, 20 and 34
PAIR_OFFSET = 3       # pair {P0, P0 + 1}: fast edge e races slow edge e + P0 + 3
SAMPLE = 0.6          # the lag sample sees the slow ring 0.6 stage-edges late
TF = TF_HEX / 256 / 14            # t_f in units of R
TS = 1.0 + TF                     # t_s in units of R


def gray(n):
    return n ^ (n >> 1)


def levels(p):
    """u1..u7 (u = NOT n) of the slow ring p stage-edges after its start (odd nodes rest high)."""
    flipped = [(k < p) if p <= 7 else (k >= p - 7) for k in range(7)]
    return [int(f) ^ (k % 2) for k, f in enumerate(flipped)]


def catch_up(t):
    """Sample position P and first flag n for an input t (units of R), as the level converts it."""
    pos = math.floor(t / TS + SAMPLE)
    pos0 = pos if pos % 2 else pos - 1
    q = pos0 + PAIR_OFFSET
    n = max(1, math.ceil(t - (q - LINE_STAGES) * TS) + 1)
    return pos, n


def word(pos, n):
    laps = (pos >= LAP_EDGE) + (pos >= LAP_EDGE + 14)
    u = levels(pos % 14)
    th = "".join("1" if e >= n else "0" for e in range(14, 0, -1))
    nfb = "".join(str(b) for b in reversed(u[:5]))
    ncb = "000" + "".join(str(b) for b in reversed(u[5:]))
    return "00101", ncb, f"{gray(laps):05b}", nfb, th


def e_of(pos, n, narrow, sgn):
    """e as tdc_calc forms it: t/R scaled by 2^24 = 2^24 (n + q - 5) + (q - 4) tf 4681."""
    pos0 = pos if pos % 2 else pos - 1
    q = pos0 + PAIR_OFFSET
    s = ((n + q - LINE_STAGES - 1) << 24) + (q - LINE_STAGES) * TF_HEX * 4681 - (0 if narrow else 1 << 22)
    mag = max(0, min(1023, s >> (24 if narrow else 23)))
    return mag if sgn else -mag


rows = []
valid = 0


def case(note, t, sgn=1, narrow=0, n=None):
    global valid
    valid ^= 1
    pos, n_ideal = catch_up(t)
    n = n_ideal if n is None else n
    nca, ncb, nfa, nfb, th = word(pos, n)
    rows.append(f"1 {valid} {sgn} 0 {narrow} {nca} {ncb} {nfa} {nfb} {th} {TF_HEX:04x} | "
                f"{e_of(pos, n, narrow, sgn):<5} 1   # {note}: t {t:.2f} R, n {n}, P {pos}")


head = """# tdc_calc known answers, one line a clock cycle, written by tdc_calc_make.py.
# Fields: rst_n valid sgn maxf narrow nca ncb nfa nfb th tf | e e_new ('-' is don't care).
# nfb[4:0], ncb[1:0]: the slow ring's node buffers u1..u7 at the lag sample (u = NOT n, odd nodes
# rest high), giving the position p (0-13); nfa: 5-bit Gray slow lap count, stepping at slow
# stage-edges 6 and 20; P = p + 14 (laps - [p >= 6]). nca (fast count) and ncb[4:2] are unused.
# th13..th0: catch-up flags, th[e - 1] for fast stage-edge e, n the first. With P0 = P rounded
# down to odd and q = P0 + 3: t/R = (n + q - 5) + (q - 4) (T_f / R) / 14, T_f / R = 54 (tf 3600).
# Inputs are converted with the slow ring sampled 0.6 stage-edges late, t_s = R + t_f.
"""
rows += ["0 0 1 0 0 00000 00001 00000 01010 00000000000000 3600 | 0     0   # reset",
         "1 0 1 0 0 00000 00001 00000 01010 00000000000000 3600 | 0     0   # no toggle since reset: no sample"]

# pair {13, 0}: small inputs, no lap count
case("smallest input", 0.3)
case("lead and lag swapped", 0.3, sgn=0)
case("one step more", 1.3)
case("two steps more", 2.3)
case("last of pair {13, 0}", (1 - SAMPLE) * TS - 0.2)
# the following pairs, both members
case("pair {1, 2}, first", (1 - SAMPLE) * TS + 0.2)
case("pair {1, 2}, second", (3 - SAMPLE) * TS - 0.2)
case("pair {3, 4}, first", (3 - SAMPLE) * TS + 0.2)
case("pair {5, 6}, before the lap count", (6 - SAMPLE) * TS - 0.2)
case("pair {5, 6}, after the lap count", (6 - SAMPLE) * TS + 0.2)
case("pair {7, 8}", (8 - SAMPLE) * TS)
case("pair {13, 14}, one slow lap", (14 - SAMPLE) * TS - 0.2)
case("pair {13, 14}, one slow lap and a step", (14 - SAMPLE) * TS + 0.8)
case("pair {19, 20}, before the second count", (20 - SAMPLE) * TS - 0.2)
case("pair {19, 20}, after the second count", (20 - SAMPLE) * TS + 0.2)
case("pair {27, 28}, last valid position", (29 - SAMPLE) * TS - 0.2)
# flags at both ends of the taps
case("first flag at 1", (5 - SAMPLE) * TS + 0.1, n=1)
case("first flag at 14", (5 - SAMPLE) * TS + 0.1, n=14)
# narrow mode takes the doubled input
case("narrow", 20.3, narrow=1)
case("narrow, swapped", 20.3, narrow=1, sgn=0)

tail = ["1 1 1 0 0 00101 00001 00000 01010 00000000000000 3600 | -     0   # th empty: no sample",
        "1 0 1 0 0 00101 00001 00000 01110 00000011111111 3600 | -     0   # no ring state: no sample",
        "1 1 1 0 0 00101 00010 00000 10101 00000011111111 3600 | -     0   # p 7 without a lap count: no sample",
        "1 0 1 1 0 00000 00001 00000 01010 00000000000000 3600 | 1023  1   # maxf, ref first",
        "1 1 0 1 0 00000 00001 00000 01010 00000000000000 3600 | -1023 1   # maxf, div first",
        "1 1 0 1 0 00000 00001 00000 01010 00000000000000 3600 | -1023 0   # no toggle: e holds"]
pathlib.Path(__file__).with_name("rtl_tdc_calc_cases.txt").write_text(head + "\n".join(rows + tail) + "\n")

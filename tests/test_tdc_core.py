# ============================================================================
# test_tdc_core.py  TDC word decode, captures and ring step, known answers
# ============================================================================
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tdc_core  # noqa: E402
from millv import wave  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


# ---- codes ---------------------------------------------------------------------
@pytest.mark.parametrize("n", range(32))
def test_gray_round_trip(n):
    assert tdc_core.gray_to_bin(n ^ (n >> 1)) == n


def levels(p):
    """Node levels n1..n7 of a slow ring p stage-edges after its start (odd nodes rest high)."""
    flipped = [(k < p) if p <= 7 else (k >= p - 7) for k in range(7)]
    return [int(f) ^ ((k + 1) % 2) for k, f in enumerate(flipped)]


@pytest.mark.parametrize("p", range(14))
def test_phase_position_of_every_ring_state(p):
    assert tdc_core.phase_position(levels(p)) == p


def test_phase_position_of_no_ring_state_is_none():
    assert tdc_core.phase_position([1, 0, 0, 0, 1, 0, 1]) is None
    assert tdc_core.phase_position([0, 0, 1, 0, 1, 0, 0]) is None


@pytest.mark.parametrize("p, laps, pos", [
    (5, 0, 5),        # before the first count
    (6, 1, 6),        # on it
    (13, 1, 13),
    (0, 1, 14),       # a slow lap, counted at stage-edge 6
    (5, 1, 19),
    (6, 2, 20),
    (0, 2, 28),
    (6, 0, -8),       # a phase past the count without it: no such sample
])
def test_sample_position_counts_at_stage_edge_six(p, laps, pos):
    assert tdc_core.sample_position(levels(p), laps) == pos


@pytest.mark.parametrize("pos, q", [(0, 2), (1, 4), (2, 4), (5, 8), (6, 8), (27, 30), (28, 30)])
def test_race_offset_pairs(pos, q):
    assert tdc_core.race_offset(pos) == q


def test_first_flag():
    assert tdc_core.first_flag(0b11111111111000) == 4
    assert tdc_core.first_flag(0b10000000000000) == 14
    assert tdc_core.first_flag(0b11111111111111) == 1
    assert tdc_core.first_flag(0) is None


# ---- the Python decode against the RTL's known answers -------------------------------
def rtl_rows():
    rows = []
    for ln in (CASES / "rtl_tdc_calc_cases.txt").read_text().splitlines():
        body = ln.split("#", 1)[0].strip()
        if not body:
            continue
        ins, exp = body.split("|")
        f = ins.split()
        if exp.split()[1] != "1" or f[3] == "1":
            continue
        word = {"sgn": int(f[2]), "maxf": 0}
        for name, bitstr in zip(("nca", "ncb", "nfa", "nfb"), f[5:9]):
            for i, c in enumerate(reversed(bitstr)):
                word[f"{name}{i}"] = int(c)
        for i, c in enumerate(reversed(f[9])):
            word[f"th{i}"] = int(c)
        rows.append((word, int(f[4]), int(f[10], 16) / 256.0, int(exp.split()[0])))
    return rows


def test_decode_matches_rtl_known_answers():
    rows = rtl_rows()
    assert len(rows) >= 20
    for word, narrow, tfr, e in rows:
        raw = tdc_core.decode(word, 1.0, tfr)
        mag = math.floor(raw) if narrow else math.floor((256 * raw - 64) / 128)
        mag = max(0, min(1023, mag))
        assert (mag if word["sgn"] else -mag) == e, (word, raw, e)


def test_decode_no_flag_and_no_ring_state_are_no_sample():
    word, _, tfr, _ = rtl_rows()[0]
    empty = dict(word, **{f"th{i}": 0 for i in range(14)})
    assert tdc_core.decode(empty, 1.0, tfr) is None
    garbled = dict(word, nfb0=1 - word["nfb0"], nfb2=1 - word["nfb2"])
    assert tdc_core.decode(garbled, 1.0, tfr) is None
    assert tdc_core.decode(dict(word, maxf=1), 1.0, tfr) == float("inf")


def test_decode_step_is_r():
    """One more catch-up stage-edge adds exactly R."""
    a, b = rtl_rows()[0][0], rtl_rows()[2][0]      # smallest input and one step more
    assert tdc_core.decode(b, 10e-12, 560e-12) - tdc_core.decode(a, 10e-12, 560e-12) == pytest.approx(10e-12)


def test_decode_window_step_is_two_slow_stages():
    """The next sample pair races slow edges two stage-edges later: the same flag reads 2 t_s more."""
    a = rtl_rows()[3][0]                            # two steps more: P = 1
    b = dict(a, nfb1=1 - a["nfb1"], nfb2=1 - a["nfb2"])   # P = 3: nodes 2 and 3 flipped too
    assert tdc_core.decode(b, 10e-12, 560e-12) - tdc_core.decode(a, 10e-12, 560e-12) == pytest.approx(100e-12)


# ---- captures from a waveform ---------------------------------------------------------
def write_wave(path, t_en_ns, word, change_ns=None, mid=None):
    """A wrdata file with tdc_en rising at t_en_ns and the word steady from 0; change_ns flips th0
    there; mid leaves one bit at vdd/2 at the capture."""
    t = np.arange(0.0, 10e-9, 5e-12)
    cols = {"v(tdc_en)": np.where(t > t_en_ns * 1e-9, VDD, 0.0)}
    for n in tdc_core.WORD:
        y = np.full_like(t, VDD * word.get(n, 0))
        if n == "th0" and change_ns is not None:
            y = np.where(t > change_ns * 1e-9, VDD - y, y)
        if n == mid:
            y = np.full_like(t, VDD / 2)
        cols[f"v({n})"] = y
    names = ["time"] + list(cols)
    rows = np.column_stack([t] + list(cols.values()))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in rows) + "\n")
    return wave.read_wrdata(path)


def test_capture_reads_the_word_and_hold(tmp_path):
    word = {"th3": 1, "th4": 1, "nca0": 1, "nfb1": 1, "sgn": 1}
    w = write_wave(tmp_path / "w.txt", 4.0, word, change_ns=4.5)
    got, t_en, hold = tdc_core.captures(w, VDD, [0.0], period_ns=10.0)[0]
    assert t_en == pytest.approx(4.0e-9, abs=6e-12)
    assert all(got[n] == word.get(n, 0) for n in tdc_core.WORD)
    assert hold == pytest.approx(0.5e-9, abs=10e-12)


def test_capture_mid_level_bit_fails(tmp_path):
    w = write_wave(tmp_path / "w.txt", 4.0, {"th3": 1}, mid="nfa2")
    with pytest.raises(wave.WaveformError):
        tdc_core.captures(w, VDD, [0.0], period_ns=10.0)


def test_capture_without_tdc_en_is_none(tmp_path):
    w = write_wave(tmp_path / "w.txt", 20.0, {"th3": 1})
    assert tdc_core.captures(w, VDD, [0.0], period_ns=10.0) == [None]


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(tdc_en)\n0 0\n1e-9 x\n2e-9 1.2\n")
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(bad)


# ---- ring step ---------------------------------------------------------------------------
def ring_wave(path, t_s, t_f, laps=8):
    t = np.arange(0.0, laps * 14 * t_s, 1e-12)
    slow = VDD / 2 * (1 + np.sign(np.sin(2 * np.pi * t / (14 * t_s))))
    fast = VDD / 2 * (1 + np.sign(np.sin(2 * np.pi * t / (14 * t_f))))
    path.write_text("time v(xtdc.xrs.n1) v(xtdc.xrf.n1)\n"
                    + "\n".join(f"{a:.6e} {b:.4f} {c:.4f}" for a, b, c in zip(t[::3], slow[::3], fast[::3])) + "\n")
    return wave.read_wrdata(path)


def test_r_direct_known_rings(tmp_path):
    w = ring_wave(tmp_path / "r.txt", 60e-12, 50e-12)
    r, lap_s, lap_f = tdc_core.r_direct(w, VDD, 0.0)
    assert r == pytest.approx(10e-12, rel=0.01)
    assert lap_s == pytest.approx(840e-12, rel=0.002) and lap_f == pytest.approx(700e-12, rel=0.002)


def test_r_direct_swapped_rings_is_negative(tmp_path):
    """Rings swapped (fast on the slow ring's node) give R < 0, which the bench refuses."""
    w = ring_wave(tmp_path / "r.txt", 50e-12, 60e-12)
    r, _, _ = tdc_core.r_direct(w, VDD, 0.0)
    assert r == pytest.approx(-10e-12, rel=0.01)


def test_r_direct_too_few_laps(tmp_path):
    w = ring_wave(tmp_path / "r.txt", 60e-12, 50e-12, laps=2)
    with pytest.raises(wave.WaveformError):
        tdc_core.r_direct(w, VDD, 0.0)


# ---- the level --------------------------------------------------------------------------
def test_level_ports_follow_the_contract():
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "tdc.sp").read_text())
    ports = re.search(r"^\.subckt tdc (.*)$", text, re.M).group(1).split()
    expect = ("ref div rst_n cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ibias".split()
              + [f"{b}{i}" for b in ("nca", "ncb", "nfa", "nfb") for i in range(5)]
              + [f"th{i}" for i in range(14)] + ["sgn", "maxf", "tdc_en"]
              + [f"ls{i}" for i in range(5)] + [f"lf{i}" for i in range(5)] + ["ta_up", "vdd", "gnd"])
    assert ports == expect
    assert len(tdc_core.level_ports()) == len(expect)


def test_level_holds_only_leaf_instances():
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "tdc.sp").read_text())
    for ln in text.splitlines():
        t = ln.split(";")[0].split()
        if t and not t[0].startswith(("*", ".")):
            assert t[0][0] in "Xx", ln
            name = [x for x in t[1:] if "=" not in x][-1]
            assert (ROOT / "spice" / f"{name}.sp").exists(), ln
            assert name in tdc_core.CELLS, ln


def test_device_count_under_budget():
    n = tdc_core.device_count()
    assert 1000 < n <= 1500

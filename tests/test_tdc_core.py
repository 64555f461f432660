"""Known answers for the TDC core's measurements and decode (benches/tdc_core.py) and the level's
port contract (spice/tdc.sp). No ngspice: waveforms are written here from known edge times."""
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import tdc_core  # noqa: E402
from millv import wave  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2

CONTRACT_PORTS = (
    "ref div rst_n cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ibias "
    "nca0 nca1 nca2 nca3 nca4 ncb0 ncb1 ncb2 ncb3 ncb4 nfa0 nfa1 nfa2 nfa3 nfa4 nfb0 nfb1 nfb2 nfb3 nfb4 "
    "th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 sgn maxf valid "
    "cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 "
    "ta_up vdd gnd").split()


# ---- the equation, by hand ----------------------------------------------------------------
@pytest.mark.parametrize("n_c, n_f, th, r, t_f, expect", [
    (1, 1, 13, 10.0, 560.0, 10.0),       # catch-up at the first stage-edge: one step
    (1, 1, 0, 10.0, 560.0, 140.0),       # at the lap's last stage-edge (j = 14): 14 steps
    (1, 2, 13, 10.0, 560.0, 150.0),      # first stage-edge of lap 2: 15 steps
    (1, 3, 4, 10.0, 560.0, 380.0),       # (42 - 4) x 10
    (2, 2, 10, 10.0, 560.0, 740.0),      # (28 - 10) x 10 + 560
    (3, 4, 7, 12.5, 700.0, 2012.5),      # (56 - 7) x 12.5 + 2 x 700
])
def test_decode_by_hand(n_c, n_f, th, r, t_f, expect):
    assert tdc_core.decode(n_c, n_f, th, r, t_f) == pytest.approx(expect)


def test_stage_edge_to_arbiter():
    # t1 rises at 1, t2 falls at 2, ..., t7 rises at 7; t1 falls at 8, t2 rises at 9, ... t7 falls at 14
    got = [tdc_core.edge_arb(e) for e in range(1, 15)]
    assert got == [(1, "a"), (2, "b"), (3, "a"), (4, "b"), (5, "a"), (6, "b"), (7, "a"),
                   (1, "b"), (2, "a"), (3, "b"), (4, "a"), (5, "b"), (6, "a"), (7, "b")]


@pytest.mark.parametrize("n", range(32))
def test_gray_round_trip(n):
    assert tdc_core.gray_to_bin(n ^ (n >> 1)) == n


def test_r_direct_known_rings():
    n = np.arange(1, 60)
    es = 100e-12 + n * 50e-12
    ef = 130e-12 + n * 40e-12
    r, t_s, t_f = tdc_core.r_direct(es, ef)
    assert r == pytest.approx(10e-12)
    assert t_s == pytest.approx(50e-12) and t_f == pytest.approx(40e-12)


def test_r_direct_too_few_edges():
    n = np.arange(1, 30)
    with pytest.raises(wave.WaveformError):
        tdc_core.r_direct(n * 50e-12, n * 40e-12)


def test_jump_steps():
    sweep = {"x": [(0, 1, 1, 0, 100.0), (5, 1, 1, 0, 110.0), (10, 1, 2, 13, 110.0)],
             "y": [(0, 1, 1, 0, 200.0), (5, 1, 1, 0, 340.0)]}
    assert tdc_core.jump_steps(sweep, 10e-12) == pytest.approx(14.0)


# ---- waveforms written from known edge times ------------------------------------------------
def ring_levels(t, t_start, delay, n_edges):
    """Tap voltages of a ring started at t_start with stage-edge delay `delay` (numbering of
    spice/tdc.sp: t1 rises at stage-edge 1, t2 falls at 2, ...)."""
    taps = np.zeros((7, len(t)))
    rest = np.array([0, 1, 0, 1, 0, 1, 0], float) * VDD
    for k in range(7):
        taps[k] = rest[k]
    for n in range(1, n_edges + 1):
        te = t_start + n * delay
        k, ab = tdc_core.edge_arb((n - 1) % 14 + 1)
        lvl = VDD if ab == "a" else 0.0
        ramp = np.clip((t - (te - 10e-12)) / 20e-12, 0, 1)
        taps[k - 1] = taps[k - 1] * (1 - ramp) + lvl * ramp
    return taps


def write_conversion(path, dt, t_s=50e-12, t_f=40e-12, t_end=2.5e-9):
    """Both rings' taps and the tap arbiters' catch-up outputs for lead at 100 ps, lag dt later."""
    t = np.arange(0, t_end, 2e-12)
    t0 = 100e-12
    s = ring_levels(t, t0, t_s, int((t_end - t0) / t_s) - 1)
    f = ring_levels(t, t0 + dt, t_f, int((t_end - t0 - dt) / t_f) - 1)
    # first fast stage-edge n that beats the slow stage-edge n of the same index
    n = 1
    while t0 + dt + n * t_f >= t0 + n * t_s:
        n += 1
    k, ab = tdc_core.edge_arb((n - 1) % 14 + 1)
    c = {f"c{x}{i}": np.zeros(len(t)) for x in "ab" for i in range(1, 8)}
    c[f"c{ab}{k}"] = VDD * np.clip((t - (t0 + dt + n * t_f + 20e-12)) / 20e-12, 0, 1)
    names = ["time"] + [f"v(s{i})" for i in range(1, 8)] + [f"v(f{i})" for i in range(1, 8)] + \
        [f"v({x})" for x in c]
    cols = [t] + list(s) + list(f) + list(c.values())
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in np.array(cols).T:
            fh.write(" ".join(f"{x:.6e}" for x in row) + "\n")
    return n


@pytest.mark.parametrize("dt, expect", [
    (95e-12, (1, 1, 4)),     # catch-up at stage-edge 10 of lap 1: TH = 4
    (135e-12, (1, 1, 0)),    # at stage-edge 14: TH = 0
    (145e-12, (1, 2, 13)),   # at stage-edge 15 = lap 2, stage-edge 1: TH = 13
    (305e-12, (1, 3, 11)),   # stage-edge 31 = lap 3, stage-edge 3
])
def test_conversion_counts(tmp_path, dt, expect):
    p = tmp_path / "conv.txt"
    write_conversion(p, dt)
    w = wave.read_wrdata(p)
    got = tdc_core.conversion(w, VDD, 50e-12, 2.4e-9)
    assert got == expect
    n_c, n_f, th = got
    # and the equation gives back the input to within one step
    assert tdc_core.decode(n_c, n_f, th, 10e-12, 14 * 40e-12) == pytest.approx(dt, abs=10e-12)


def test_swapped_taps_fail():
    w = wave.read_wrdata(CASES / "tdc_ring_swapped.txt")
    with pytest.raises(wave.WaveformError):
        tdc_core.stage_edges(w, "slow", VDD, 0.0, 1e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(tmp_path / "nothing.txt")


def test_garbled_waveform_fails(tmp_path):
    p = tmp_path / "conv.txt"
    write_conversion(p, 95e-12)
    lines = p.read_text().splitlines()
    lines[50] = lines[50].rsplit(" ", 3)[0]          # a short row
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(p)


def test_no_catch_up_fails(tmp_path):
    p = tmp_path / "conv.txt"
    write_conversion(p, 95e-12)
    w = wave.read_wrdata(p)
    for x in "ab":
        for i in range(1, 8):
            w[f"v(c{x}{i})"] = np.zeros_like(w["time"])
    with pytest.raises(wave.WaveformError):
        tdc_core.conversion(w, VDD, 50e-12, 2.4e-9)


# ---- the level and the rings as files -------------------------------------------------------
def subckt_ports(path, name):
    lines = (ROOT / "spice" / path).read_text().splitlines()
    for i, ln in enumerate(lines):
        if ln.lower().startswith(f".subckt {name} "):
            ports = ln.split()[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            return ports
    raise AssertionError(f"no .subckt {name} in {path}")


def test_level_ports_follow_the_contract():
    assert subckt_ports("tdc.sp", "tdc") == CONTRACT_PORTS


def test_level_holds_only_leaf_instances():
    leaves = {"prelogic", "arbiter_a", "arbiter_b", "arbiter_c", "ring_slow", "ring_fast", "ring_counter",
              "tdc_hold", "time_amp", "ta_replica"}
    body = False
    for ln in (ROOT / "spice" / "tdc.sp").read_text().splitlines():
        s = ln.split(";")[0].strip()
        if s.lower().startswith(".subckt"):
            body = True
            continue
        if not body or not s or s.startswith(("*", "+")) or s.lower().startswith(".ends"):
            continue
        assert s[0] in "Xx", f"device in the level: {s}"
        assert s.split()[-1] in leaves, f"not a leaf: {s}"


@pytest.mark.parametrize("ring", ["ring_slow", "ring_fast"])
def test_ring_ports_and_stages(ring):
    assert subckt_ports(f"{ring}.sp", ring) == ("start en run smp ph ibias t1 t2 t3 t4 t5 t6 t7 r1 r2 hs hf "
                                                "clr clrb vdd gnd").split()
    text = (ROOT / "spice" / f"{ring}.sp").read_text()
    for k in range(1, 8):
        # every tap: the mux on n (ph = 0) and on NOT n (ph = 1), a tri-state driver gated by run
        assert f"XMni{k} n{k} " in text and f"XMt0n{k} m{k} phb n{k} " in text
        assert f"XMon{k} xo{k} b2{k} " in text and f"XMoe{k} t{k} run xo{k} " in text
    assert "XMng1 x1 start " in text           # stage 1 is gated by start


# ---- the held word's decode (tdc_core.decode_held) against the RTL's known answers ----------
def case_words():
    """(word, tf, expected e) from tests/cases/rtl_tdc_calc_cases.txt: middle-mode lines that take a
    sample without maxf (the lines the Python decode must reproduce)."""
    rows = []
    for ln in (CASES / "rtl_tdc_calc_cases.txt").read_text().splitlines():
        body = ln.split("#", 1)[0].strip()
        if not body:
            continue
        ins, exp = body.split("|")
        rst_n, valid, sgn, maxf, narrow, ph, nca, ncb, nfa, nfb, th, tf = ins.split()
        e, new = exp.split()
        if rst_n != "1" or maxf != "0" or narrow != "0" or new != "1":
            continue
        word = {"sgn": int(sgn), "maxf": 0}
        for name, val in (("nca", nca), ("ncb", ncb), ("nfa", nfa), ("nfb", nfb)):
            for i in range(5):
                word[f"{name}{i}"] = int(val[4 - i])
        word["nca4"] = int(ph)
        for i in range(14):
            word[f"th{i}"] = int(th[13 - i])
        rows.append((word, int(tf, 16) / 256.0, int(e)))
    return rows


def test_decode_held_matches_rtl_known_answers():
    rows = case_words()
    assert len(rows) >= 12
    for word, tf, e in rows:
        raw = tdc_core.decode_held(word, 1.0, tf)        # in units of R (r = 1)
        mag = min(1023, int(np.floor(2 * raw - 0.5)))
        assert (mag if word["sgn"] else -mag) == e, (word, tf, e, raw)


def test_decode_held_no_run_is_no_sample():
    word = {f"th{i}": 0 for i in range(14)}
    word.update({f"{n}{i}": 0 for n in ("nca", "ncb", "nfa", "nfb") for i in range(5)})
    assert tdc_core.decode_held(word, 10e-12, 600e-12) is None
    word.update({f"th{i}": 1 for i in range(14)})
    assert tdc_core.decode_held(word, 10e-12, 600e-12) is None

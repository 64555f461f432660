"""Known answers for the loop bench's measurements (benches/loop.py) on made-up waveforms, and for
the behavioural TDC that closes the loop before the transistor TDC is in.

Waveforms are written here or kept in tests/cases/loop_*; a garbled or missing waveform must fail.
"""
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from millv import wave  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def square(t, edges, high=5e-9, edge=20e-12, vhi=VDD):
    """Trapezoids whose rising 50% crossings sit at edges, each high for `high`."""
    y = np.zeros_like(t)
    for te in edges:
        up = np.clip((t - te) / edge + 0.5, 0, 1)
        down = np.clip((t - te - high) / edge + 0.5, 0, 1)
        y = np.maximum(y, up - down)
    return vhi * y


def made_up_run(pe, t0=12e-9, i_vdd=-5e-3, i_vcc=-2e-3, fine=130, e=-3):
    """A run's waveform: ref edges every 10 ns from t0, div edges pe[k] after them, constant
    supply currents, the fine code and e as bits at vdd."""
    n = len(pe)
    t = np.linspace(0, t0 + n * 10e-9, 400001)
    ref_edges = t0 + 10e-9 * np.arange(n)
    w = {"time": t, "v(ref)": square(t, ref_edges), "v(div)": square(t, ref_edges + np.asarray(pe))}
    for i in range(8):
        w[f"v(f{i})"] = np.full_like(t, VDD * ((fine >> i) & 1))
    ec = e & 0x7FF
    for i in range(11):
        w[f"v(e{i})"] = np.full_like(t, VDD * ((ec >> i) & 1))
    w["i(vvdd)"] = np.full_like(t, i_vdd)
    w["i(vvcc)"] = np.full_like(t, i_vcc)
    return w


def test_phase_error_per_cycle():
    pe = np.linspace(-30e-12, 30e-12, 40)
    w = made_up_run(pe)
    got, r = loop.cycle_phase_errors(w["time"], w["v(ref)"], w["v(div)"], VDD / 2, 7e-9)
    assert len(got) == 40
    assert got == pytest.approx(pe, abs=0.05e-12)
    assert r[0] == pytest.approx(12e-9, abs=1e-14)


def test_phase_error_needs_every_cycle():
    pe = np.zeros(30)
    w = made_up_run(pe)
    with pytest.raises(wave.WaveformError):
        loop.cycle_phase_errors(w["time"], w["v(ref)"], w["v(div)"], VDD / 2, 7e-9)


def test_missing_divider_edge_fails():
    pe = np.zeros(40)
    w = made_up_run(pe)
    t = w["time"]
    w["v(div)"] = np.where((t > 100e-9) & (t < 110e-9), 0.0, w["v(div)"])   # one div pulse gone
    with pytest.raises(wave.WaveformError):
        loop.cycle_phase_errors(t, w["v(ref)"], w["v(div)"], VDD / 2, 7e-9)


def test_lock_decision():
    pe = np.zeros(40)
    assert loop.is_locked(pe) == 1
    pe[20:35] = -100e-12                 # the step's transient is outside both windows
    assert loop.is_locked(pe) == 1
    pe[19] = 20.5e-12                    # last cycle of the static window
    assert loop.is_locked(pe) == 0
    pe[19] = -20e-12                     # on the limit counts as within
    assert loop.is_locked(pe) == 1
    pe[39] = 25e-12                      # last cycle of the run
    assert loop.is_locked(pe) == 0
    pe[39] = 0.0
    pe[10] = 21e-12                      # first cycle of the static window
    assert loop.is_locked(pe) == 0
    pe[10] = 0.0
    pe[9] = 50e-12                       # before the window: not judged
    pe[34] = 50e-12
    assert loop.is_locked(pe) == 1


def test_lock_needs_forty_cycles():
    with pytest.raises(wave.WaveformError):
        loop.is_locked(np.zeros(38))


def test_static_error_case_4():
    # second review, case 4: mean -8 ps, ten seeds' offsets from -8 to +9 ps -> -16 ps
    offsets = np.linspace(-8e-12, 9e-12, 10)
    assert loop.static_error(-8e-12, offsets) == pytest.approx(-16e-12)
    # the sign is kept: a positive mean and offsets that reach further up
    assert loop.static_error(4e-12, [-3e-12, 6e-12]) == pytest.approx(10e-12)
    with pytest.raises(ValueError):
        loop.static_error(0.0, [])


def test_analyse_power_window_and_codes():
    pe = np.full(40, 3e-12)
    pe[20:] = -97e-12                    # after the step
    w = made_up_run(pe, i_vdd=-5e-3, i_vcc=-2e-3, fine=130, e=-3)
    # a current burst outside cycles 10-20 must not count
    t = w["time"]
    w["i(vvdd)"] = np.where(t > 12e-9 + 20 * 10e-9 + 1e-9, -50e-3, w["i(vvdd)"])
    res = loop.analyse(w, VDD, 1.5, shift=0.0)
    assert res["locked"] == 0            # cycles 35-39 sit at -97 ps
    assert res["mean_static"] == pytest.approx(3e-12, abs=0.05e-12)
    assert res["power_vdd"] == pytest.approx(6e-3, rel=1e-6)
    assert res["power_vcc"] == pytest.approx(3e-3, rel=1e-6)
    assert np.all(res["fine"] == 130)
    assert np.all(res["e"] == -3)


def test_mean_power_over_a_window():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, -1e-3, -3e-3)
    assert loop.wave.mean_power(t, np.full_like(t, 1.2), i, 5e-9, 10e-9) == pytest.approx(3.6e-3)
    # half the window at 1.2 mW, half at 3.6 mW, plus the 10 ps ramp between the samples at
    # 4.99 and 5.00 ns (trapezoid: 2.4 mW there instead of 1.2): 2.4 + 1.2 * 0.01 / 5 = 2.4024 mW
    assert loop.wave.mean_power(t, np.full_like(t, 1.2), i, 2.5e-9, 7.5e-9) == pytest.approx(2.4024e-3,
                                                                                          rel=1e-9)


def test_gain_words():
    # R = 10 ps, K_DCO = 480 kHz/LSB, N = 32: alpha = 0.135 * 5e-12 * 32 * 1e16 / 4.8e5 = 0.45
    g = loop.gain_words(0.135, 0.002, 10e-12, 480e3)
    assert g["alpha"] == pytest.approx(0.45)
    assert g["beta"] == pytest.approx(0.0066667, rel=1e-4)
    assert g["ALPHA_M"] / 2 ** g["ALPHA_S"] == pytest.approx(0.45, rel=0.005)
    assert g["BETA_M"] / 2 ** g["BETA_S"] == pytest.approx(0.0066667, rel=0.005)
    assert 128 <= g["ALPHA_M"] <= 255 and 128 <= g["BETA_M"] <= 255


def test_reference_pwl_edges_and_step():
    shift = -1.234e-9
    edges = loop.ref_edges(shift)
    assert len(edges) == len(loop.T_PRE) + loop.N_CYCLES + 1
    main = edges[len(loop.T_PRE):]
    assert main[19] == pytest.approx(loop.T0 + shift + 19 * 10e-9)
    assert main[20] == pytest.approx(loop.T0 + shift + 20 * 10e-9 + 100e-12)
    for invert in (False, True):
        pwl = loop.ref_pwl(edges, VDD, invert=invert)
        nums = np.array([float(x) for x in pwl[4:-1].split()])
        tp, vp = nums[0::2], nums[1::2]
        t = np.linspace(0, main[-1] + 1e-9, 2000001)
        v = np.interp(t, tp, vp)
        if invert:
            v = VDD - v
        r = wave.crossings(t, v, VDD / 2, "rise")
        assert r == pytest.approx(edges, abs=0.5e-12)


def test_read_run_drops_repeated_time_points():
    w = loop.read_run(CASES / "loop_dup_time.txt")
    assert list(w["time"]) == pytest.approx([0.0, 1e-9, 2e-9])
    assert w["v(ref)"][1] == pytest.approx(1.2)          # the last of the repeated rows stands
    assert w["v(div)"][1] == pytest.approx(0.4)


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_time_back.txt", "no_such_file.txt"])
def test_read_run_fails_on_bad_waveforms(name):
    with pytest.raises(wave.WaveformError):
        loop.read_run(CASES / name)


def test_cosim_lines_list_vectors_msb_first():
    din = {0: "ref", 1: "rst_n", 2: "nca0"}
    dout = {0: "b0", 5: "b5"}
    text = loop.cosim_lines(din, dout, 4, 6, "x.vvp", VDD)
    inst = [ln for ln in text.splitlines() if ln.startswith("Alg ")][0]
    ins, outs = re.findall(r"\[([^\]]*)\]", inst)
    assert ins.split() == ["dg_lg_lo", "dg_nca0", "dg_rst_n", "dg_ref"]
    assert outs.split() == ["dq_b5", "dq_nc4", "dq_nc3", "dq_nc2", "dq_nc1", "dq_b0"]

"""Known answers for the time-amplifier bench (benches/tdc_ta.py) and two short transistor runs.

- spacings_from_wave on a waveform the project wrote (tests/cases/ta_gain_wave.txt): two
  conversions with hand-placed edges, +50 ps in to +100 ps out and -20 ps in to -40 ps out.
- segment gains and offset on eight-point waveforms the project wrote (the bench's points
  -100, -60, -30, -10, +10, +30, +60, +100 ps): the line out = 2 in + 6 ps
  (tests/cases/ta_line_wave.txt) gives seven gains of 2 and an offset of -3 ps; a bent transfer
  (tests/cases/ta_bent_wave.txt: slope 2 within +/-30 ps, 1.5 above +30, 1.8 below -30) gives
  the hand-computed segment slopes 1.8 1.8 2 2 2 1.5 1.5.
- a missing output edge, a garbled row, a missing file and inputs too close for a segment are errors.
- the trim's successive approximation against a model race with a known arbiter offset: each chop
  state lands on its own side of G = 2 and the mean code cancels the offset.
- transistors at typ: gain 1 with en low (equal delays), and the sign kept with en high when lead
  and lag are swapped.
"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc_ta  # noqa: E402
from millv import ngspice, wave  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_spacings_known_answer():
    w = wave.read_wrdata(CASES / "ta_gain_wave.txt")
    din, dout = tdc_ta.spacings_from_wave(w, 1.2, 2)
    assert din * 1e12 == pytest.approx([50.0, -20.0], abs=1e-6)
    assert dout * 1e12 == pytest.approx([100.0, -40.0], abs=1e-6)
    assert tdc_ta.segment_gains(din, dout) == pytest.approx([2.0], abs=1e-9)


def test_line_gives_gain_two_and_offset():
    w = wave.read_wrdata(CASES / "ta_line_wave.txt")
    din, dout = tdc_ta.spacings_from_wave(w, 1.2, 8)
    assert din * 1e12 == pytest.approx(tdc_ta.POINTS_PS, abs=1e-6)
    assert tdc_ta.segment_gains(din, dout) == pytest.approx([2.0] * 7, abs=1e-9)
    assert tdc_ta.offset_ps(din, dout) == pytest.approx(-3.0, abs=1e-9)


def test_bent_transfer_segment_slopes():
    # out(in): -186 -114 -60 -20 +20 +60 +105 +165 ps at the eight points, by hand:
    # (-114 + 186)/40 = 1.8, (-60 + 114)/30 = 1.8, 40/20 = 2 (three times), 45/30 = 1.5, 60/40 = 1.5
    w = wave.read_wrdata(CASES / "ta_bent_wave.txt")
    din, dout = tdc_ta.spacings_from_wave(w, 1.2, 8)
    assert dout * 1e12 == pytest.approx([-186, -114, -60, -20, 20, 60, 105, 165], abs=1e-6)
    assert tdc_ta.segment_gains(din, dout) == pytest.approx([1.8, 1.8, 2, 2, 2, 1.5, 1.5], abs=1e-9)


def test_segments_follow_input_order():
    # points given out of order are sorted by their input spacing first
    g = tdc_ta.segment_gains([30e-12, -10e-12, 10e-12], [60e-12, -20e-12, 20e-12])
    assert g == pytest.approx([2.0, 2.0], abs=1e-9)


def test_offset_needs_a_rising_line():
    with pytest.raises(wave.WaveformError):
        tdc_ta.offset_ps([-10e-12, 10e-12], [20e-12, -20e-12])
    with pytest.raises(wave.WaveformError):
        tdc_ta.offset_ps([10e-12], [20e-12])


def test_missing_output_edge_fails():
    w = wave.read_wrdata(CASES / "ta_gain_wave_missing_edge.txt")
    with pytest.raises(wave.WaveformError):
        tdc_ta.spacings_from_wave(w, 1.2, 2)


def test_garbled_and_missing_waveforms_fail():
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(CASES / "ta_gain_wave_garbled.txt")
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(CASES / "ta_no_such_wave.txt")


def test_too_many_edges_fail():
    w = wave.read_wrdata(CASES / "ta_gain_wave.txt")
    with pytest.raises(wave.WaveformError):
        tdc_ta.spacings_from_wave(w, 1.2, 1)


def test_coincident_inputs_are_no_segment():
    with pytest.raises(wave.WaveformError):
        tdc_ta.segment_gains([10e-12, 10.5e-12], [20e-12, 21e-12])
    with pytest.raises(wave.WaveformError):
        tdc_ta.segment_gains([10e-12], [20e-12])


def test_trim_sar_cancels_arbiter_offset(monkeypatch):
    """Model: G(c) = 1.5 + c/63; the arbiter adds +0.1 to the threshold it sees in chop 0 and, its
    inputs being swapped, -0.1 in chop 1. Chop 0 keeps a bit while G(trial) < 2.1 (code 37), chop 1
    while G(trial) <= 1.9 (code 25); the applied mean is 31, where G = 1.99."""
    def race(ctx, code, chop):
        g = 1.5 + code / 63.0
        up = int(g < 2.1) if chop == 0 else int(g > 1.9)
        return up, 0.0
    monkeypatch.setattr(tdc_ta, "race", race)
    c0, _ = tdc_ta.trim(None, 0)
    c1, _ = tdc_ta.trim(None, 1)
    assert (c0, c1) == (37, 25)
    assert int(np.floor((c0 + c1) / 2 + 0.5)) == 31


@pytest.fixture(scope="module")
def ctx(tmp_path_factory):
    c = ngspice.Context("tdc_ta_test", tdc_ta.CELLS, corner="typ")
    return c


def test_gain_one_mode_equal_delays(ctx):
    din, dout = tdc_ta.spacings(ctx, 32, 0, [30.0, -30.0], "test_en0")
    assert tdc_ta.segment_gains(din, dout) == pytest.approx([1.0], abs=0.03)
    assert abs(tdc_ta.offset_ps(din, dout)) < 1.0


def test_sign_kept_when_lead_and_lag_swap(ctx):
    din, dout = tdc_ta.spacings(ctx, 32, 1, [60.0, -60.0], "test_en1")
    assert dout[0] > 0 > dout[1]
    assert dout[0] / din[0] == pytest.approx(dout[1] / din[1], rel=0.02)
    assert tdc_ta.segment_gains(din, dout)[0] > 1.4

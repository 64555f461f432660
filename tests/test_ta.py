# ============================================================================
# test_ta.py  known answers of the time-amplifier bench
# ============================================================================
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
    # by hand: (-114 + 186)/40 = 1.8, (-60 + 114)/30 = 1.8, 40/20 = 2 three times, 45/30 = 1.5, 60/40 = 1.5
    w = wave.read_wrdata(CASES / "ta_bent_wave.txt")
    din, dout = tdc_ta.spacings_from_wave(w, 1.2, 8)
    assert dout * 1e12 == pytest.approx([-186, -114, -60, -20, 20, 60, 105, 165], abs=1e-6)
    assert tdc_ta.segment_gains(din, dout) == pytest.approx([1.8, 1.8, 2, 2, 2, 1.5, 1.5], abs=1e-9)


def test_segments_follow_input_order():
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
    # G(c) = 1.5 + c/63 and an arbiter offset of +0.1 in G, which the chop swap turns into -0.1:
    # chop 0 settles at 37, chop 1 at 25, and the mean 31 gives G = 1.99
    def race(ctx, code, chop):
        g = 1.5 + code / 63.0
        up = int(g < 2.1) if chop == 0 else int(g > 1.9)
        return up, 0.0
    monkeypatch.setattr(tdc_ta, "race", race)
    c0, _ = tdc_ta.trim(None, 0)
    c1, _ = tdc_ta.trim(None, 1)
    assert (c0, c1) == (37, 25)
    assert int(np.floor((c0 + c1) / 2 + 0.5)) == 31


def test_cases_match_their_generator(tmp_path, monkeypatch):
    sys.path.insert(0, str(CASES))
    import ta_make
    monkeypatch.setattr(ta_make, "HERE", tmp_path)
    ta_make.main()
    for made in sorted(tmp_path.glob("ta_*.txt")):
        assert made.read_text() == (CASES / made.name).read_text(), made.name


# ---- transistors at typ -------------------------------------------------------
@pytest.fixture(scope="module")
def ctx(tmp_path_factory):
    c = ngspice.Context("tdc_ta_test", tdc_ta.CELLS, corner="typ")
    c.folder = tmp_path_factory.mktemp("tdc_ta")
    return c


def test_gain_one_mode_equal_delays(ctx):
    din, dout = tdc_ta.spacings(ctx, 32, 0, [30.0, -30.0], "test_en0")
    assert tdc_ta.segment_gains(din, dout) == pytest.approx([1.0], abs=0.01)
    assert abs(tdc_ta.offset_ps(din, dout)) < 1.0


def test_sign_kept_when_lead_and_lag_swap(ctx):
    din, dout = tdc_ta.spacings(ctx, 32, 1, [60.0, -60.0], "test_en1")
    assert dout[0] > 0 > dout[1]
    assert dout[0] / din[0] == pytest.approx(dout[1] / din[1], rel=0.02)
    assert tdc_ta.segment_gains(din, dout)[0] > 1.4

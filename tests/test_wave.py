"""Known answers for the shared waveform measures (millv.wave) on made-up waveforms.

The inputs are written here or in tests/cases/; a garbled or missing waveform must raise.
"""
import pathlib

import numpy as np
import pytest

from millv import wave

CASES = pathlib.Path(__file__).parent / "cases"


def square(t, f, t0=0.0, duty=0.5, vhi=1.2, edge=20e-12):
    """A trapezoidal square wave of frequency f whose rising 50% crossings sit at t0 + k/f."""
    ph = ((t - t0) * f) % 1.0
    tr = edge * f
    y = np.clip(np.minimum(ph + tr / 2, duty + tr / 2 - ph) / tr, 0, 1)
    return vhi * y


def test_frequency_of_a_sine():
    t = np.linspace(0, 20e-9, 40001)
    y = 0.6 + 0.5 * np.sin(2 * np.pi * 3.2e9 * t)
    assert wave.frequency(t, y, 0.6, t_from=1e-9) == pytest.approx(3.2e9, rel=1e-6)


def test_frequency_needs_enough_edges():
    t = np.linspace(0, 1e-9, 1001)
    y = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(wave.WaveformError):
        wave.frequency(t, y, 0.6, min_cycles=3)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 0.0, 1.0])
    assert wave.crossings(t, y, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert wave.crossings(t, y, 0.25, "fall") == pytest.approx([1.75])


def test_duty_of_a_40_percent_square():
    t = np.linspace(0, 10e-9, 100001)
    y = square(t, 1e9, duty=0.4)
    assert wave.duty(t, y, 0.6, t_from=0.5e-9) == pytest.approx(0.4, abs=1e-3)


def test_delay_between_two_edges():
    t = np.linspace(0, 10e-9, 100001)
    a = square(t, 100e6, t0=1e-9)
    b = square(t, 100e6, t0=1.237e-9)
    assert wave.delay(t, a, b, 0.6) == pytest.approx(237e-12, abs=0.2e-12)


def test_phase_errors_pair_nearest_edges_and_keep_sign():
    ref = np.arange(10) * 10e-9
    div = ref + np.array([5, -3, 0, 12, -20, 1, 2, 3, 4, 5]) * 1e-12
    pe = wave.phase_errors(ref, div, 10e-9)
    assert pe * 1e12 == pytest.approx([5, -3, 0, 12, -20, 1, 2, 3, 4, 5])


def test_phase_errors_fail_on_a_slip():
    ref = np.arange(4) * 10e-9
    div = ref[:2]
    with pytest.raises(wave.WaveformError):
        wave.phase_errors(ref, div, 10e-9)


def test_mean_power_over_a_window():
    t = np.linspace(0, 10e-9, 1001)
    v = np.full_like(t, 1.2)
    i = np.where(t < 5e-9, -1e-3, -3e-3)          # current into the source's + node: negative
    assert wave.mean_power(t, v, i, 5e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert wave.mean_power(t, v, i, 0, 10e-9) == pytest.approx(2.4e-3, rel=1e-2)
    with pytest.raises(wave.WaveformError):
        wave.mean_power(t, v, i, 5e-9, 11e-9)


def test_read_wrdata_known_file():
    d = wave.read_wrdata(CASES / "wave_good.txt", need=["v(a)"])
    assert d["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert d["v(a)"] == pytest.approx([0, 0.6, 1.2])


@pytest.mark.parametrize("name", ["wave_short_row.txt", "wave_text.txt", "wave_time_back.txt",
                                  "wave_empty.txt", "wave_absent.txt"])
def test_read_wrdata_rejects_garbled_or_missing(name):
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(CASES / name)


def test_read_wrdata_rejects_missing_vector():
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(CASES / "wave_good.txt", need=["v(b)"])


def test_figure_refuses_non_finite(capsys):
    wave.figure("x", 1.5)
    assert capsys.readouterr().out == "x = 1.5\n"
    with pytest.raises(wave.WaveformError):
        wave.figure("x", float("nan"))

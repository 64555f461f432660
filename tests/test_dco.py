# ============================================================================
# test_dco.py  dco bench measurements, known answers
# ============================================================================
import json
import pathlib
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
from millv import wave  # noqa: E402

CASES = ROOT / "tests" / "cases"


def geometric(step, span):
    """Rows with f(b, 0) = 2 GHz * (1 + step)^b and f(b, 255) = f(b, 0) * (1 + span)."""
    rows = []
    for b in range(64):
        lo = 2e9 * (1 + step) ** b
        rows += [{"band": b, "fine": 0, "f_hz": lo, "power_mw": 4.0, "swing_mv": 300.0},
                 {"band": b, "fine": 255, "f_hz": lo * (1 + span), "power_mw": 4.5, "swing_mv": 280.0}]
    return rows


def test_figures_overlapping_bands():
    # step 2 %, span 6 %: adjacent bands share 4 % of the 6 % span, 66.7 %
    fig = dco.figures(geometric(0.02, 0.06))
    assert fig["f_low_ghz"] == pytest.approx(2.0)
    assert fig["f_high_ghz"] == pytest.approx(2.0 * 1.02 ** 63 * 1.06)
    assert fig["overlap_pct"] == pytest.approx(100 * 0.04 / 0.06)
    assert fig["band_step_pct_min"] == pytest.approx(2.0)
    assert fig["band_step_pct_max"] == pytest.approx(2.0)
    assert fig["kfine_ppm_min"] == pytest.approx(0.06 / 255 / 1.03 * 1e6)
    assert fig["kfine_ppm_max"] == pytest.approx(0.06 / 255 / 1.03 * 1e6)
    assert fig["power_mw"] == pytest.approx(4.5)
    assert fig["buf_swing_mv_min"] == pytest.approx(280.0)


def test_figures_gap_is_negative():
    # step 2 %, span 1 %: a gap of 1 % of f against a 1 % band, -100 %
    fig = dco.figures(geometric(0.02, 0.01))
    assert fig["overlap_pct"] == pytest.approx(-100.0)


def test_figures_non_monotonic_band_shows():
    rows = geometric(0.02, 0.06)
    rows[2 * 10]["f_hz"] = rows[2 * 9]["f_hz"] * 0.99      # band 10 below band 9 at fine 0
    assert dco.figures(rows)["band_step_pct_min"] == pytest.approx(-1.0)


def test_figures_need_every_band():
    with pytest.raises(ValueError):
        dco.figures(geometric(0.02, 0.06)[:-2])


def test_pick_band_nearest_mid_range():
    lo = {4: 1.00e9, 5: 1.02e9, 6: 1.04e9}
    hi = {4: 1.06e9, 5: 1.08e9, 6: 1.10e9}
    # 1.05 GHz: band 4 at 5/6 of its range, band 5 at 1/2, band 6 at 1/6
    b, x = dco.pick_band(lo, hi, 1.05e9)
    assert b == 5 and x == pytest.approx(0.5)
    assert dco.pick_band(lo, hi, 1.2e9) is None


def test_measure_known_waveform():
    r = dco.measure(CASES / "dco_wave_2ghz.txt", 7, 100, vcc=1.5, vdd=1.2)
    assert r["f_hz"] == pytest.approx(2e9, rel=1e-4)
    assert r["power_mw"] == pytest.approx(1.5 * 2.0 + 1.2 * 0.5)   # 3.6 mW
    assert r["swing_mv"] == pytest.approx(300.0, rel=1e-3)          # bufp 0.3 V pk-pk < outp 0.4 V


@pytest.mark.parametrize("name", ["dco_wave_garbled.txt", "dco_wave_stopped.txt", "dco_wave_missing.txt"])
def test_measure_bad_waveform_fails(name):
    with pytest.raises(wave.WaveformError):
        dco.measure(CASES / name, 0, 0, vcc=1.5, vdd=1.2)


def test_body_steps_codes_by_pwl():
    class Ctx:
        vdd, vcc = 1.2, 1.5
    codes = [(5, 0), (40, 255)]
    text = dco.body(Ctx(), codes, "t", f_est=[2e9, 4e9])
    segs = dco.segments(codes, [2e9, 4e9])
    t1 = segs[1][0]
    assert segs[0][0] == pytest.approx(dco.T_START)
    assert t1 == pytest.approx(dco.T_START + dco.T_SETTLE + 1.1 * dco.CYCLES / 2e9)
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith(("Vb", "Vf"))}
    # band 5 = 0b000101 -> 40 = 0b101000: b0 falls, b3 rises at t1; b1 stays low throughout
    assert f"pwl(0 1.2 {t1:.6g} 1.2 {t1 + dco.T_EDGE:.6g} 0)" in lines["Vb0"]
    assert f"pwl(0 0 {t1:.6g} 0 {t1 + dco.T_EDGE:.6g} 1.2)" in lines["Vb3"]
    assert "pwl(0 0)" in lines["Vb1"]
    # fine 0 -> 255: every fine bit rises at t1
    assert all(f"pwl(0 0 {t1:.6g} 0 {t1 + dco.T_EDGE:.6g} 1.2)" in lines[f"Vf{k}"] for k in range(8))
    # one transient, its step a STEPS-th of the cycle at MARGIN x the fastest estimate
    assert f"tran {1 / (dco.STEPS * dco.MARGIN * 4e9):.4g} {segs[1][1]:.9g} " in text
    assert text.count("wrdata") == 1 and text.count("tran ") == 1


def test_full_codes_snake_every_band_both_ends():
    codes = dco.full_codes()
    assert sorted(codes) == [(b, f) for b in range(64) for f in (0, 255)]
    assert codes[:4] == [(0, 0), (0, 255), (1, 255), (1, 0)]


def test_measure_windows_of_a_stepped_waveform(monkeypatch):
    # dco_wave_steps.txt from dco_make.py, segments at 2.0, 2.5 and 3.2 GHz
    sys.path.insert(0, str(CASES))
    import dco_make
    for k, v in dco_make.TIMING.items():
        monkeypatch.setattr(dco, k, v)
    w = wave.read_wrdata(CASES / "dco_wave_steps.txt", need=dco.NEED)
    codes = dco_make.CODES
    segs = dco.segments(codes, [2.0e9, 2.5e9, 3.2e9])
    got = [dco.measure_window(w, b, f, s0, s1, 1.5, 1.2)["f_hz"] for (b, f), (s0, s1) in zip(codes, segs)]
    assert got == pytest.approx([2.0e9, 2.5e9, 3.2e9], rel=1e-4)


def test_measure_window_stopped_ring_fails():
    w = wave.read_wrdata(CASES / "dco_wave_stopped.txt", need=dco.NEED)
    with pytest.raises(wave.WaveformError):
        dco.measure_window(w, 0, 0, 0.0, w["time"][-1], 1.5, 1.2)


def test_decks_whole_bands_within_spread():
    est = [2e9 * 1.02 ** (i // 2) for i in range(128)]
    ranges = dco.decks(est)
    assert ranges[0][0] == 0 and ranges[-1][1] == 128
    assert all(a % 2 == 0 and z % 2 == 0 for a, z in ranges)
    assert all(ranges[k][1] == ranges[k + 1][0] for k in range(len(ranges) - 1))
    assert all(max(est[a:z]) <= dco.SPREAD * min(est[a:z]) for a, z in ranges)


# ---- band search --------------------------------------------------------------
CTX = types.SimpleNamespace(corner="typ")


def fake_dco(monkeypatch, calls):
    """A made-up DCO: 2.0 GHz at band 0, 2.2% a band, fine span 3% of f."""
    def f_of(band, fine):
        return 2.0e9 * 1.022 ** band * (1 + 0.03 * (fine / 255 - 0.5))

    def sweep(ctx, codes, tag="sweep", f_est=None):
        calls.append(tag)
        return [{"band": b, "fine": f, "f_hz": f_of(b, f), "power_mw": 1.0} for b, f in codes]

    monkeypatch.setattr(dco, "sweep", sweep)
    return f_of


@pytest.mark.parametrize("workers", [1, 3])
def test_tune_band_finds_band_and_code(monkeypatch, workers):
    calls = []
    f_of = fake_dco(monkeypatch, calls)
    band, f0 = dco.tune_band(CTX, 3.2e9, workers=workers)
    # 3.2 GHz sits 0.4 band below band 22's mid-range and 0.6 above band 21's
    assert band == 22
    assert abs(f_of(band, f0) - 3.2e9) < 0.5 * (f_of(band, 1) - f_of(band, 0))
    mids = [c for c in calls if c.startswith("tune_mid")]
    assert len(mids) == (6 if workers == 1 else 9)


def test_tune_band_same_answer_either_way(monkeypatch):
    fake_dco(monkeypatch, [])
    for f in (2.45e9, 2.8e9, 3.2e9, 3.9e9):
        assert dco.tune_band(CTX, f, workers=1) == dco.tune_band(CTX, f, workers=3)


def test_tune_band_outside_every_band_fails(monkeypatch):
    fake_dco(monkeypatch, [])
    with pytest.raises(ValueError):
        dco.tune_band(CTX, 9e9, workers=3)

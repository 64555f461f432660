# ============================================================================
# test_dco.py  dco bench measurements, known answers
# ============================================================================
import itertools
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))  # after the root, so that model/ stays the package
import dco  # noqa: E402
from millv import ngspice, wave  # noqa: E402

CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import dco_make  # noqa: E402


def geometric(step, span):
    """Rows with f(b, 0) = 2 GHz * (1 + step)^b and f(b, 255) = f(b, 0) * (1 + span)."""
    rows = []
    for b in range(64):
        lo = 2e9 * (1 + step) ** b
        rows += [{"band": b, "fine": 0, "f_hz": lo, "power_mw": 4.0, "swing_mv": 300.0},
                 {"band": b, "fine": 255, "f_hz": lo * (1 + span), "power_mw": 4.5, "swing_mv": 280.0}]
    return rows


# ---- figures -------------------------------------------------------------------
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


# ---- crossings and windows -------------------------------------------------------
def test_crossings_cubic_on_a_bent_edge():
    w = wave.read_wrdata(CASES / "dco_wave_bent.txt", need=dco.NEED)
    y = w["v(outp)"] - w["v(outn)"]
    c = dco.crossings(w["time"], y)
    period = 1 / dco_make.F_BENT
    # rising edges only: one a period, at whole periods
    k = np.round(c / period)
    assert np.array_equal(k, np.arange(1, dco_make.BENT_PERIODS))
    assert np.max(np.abs(c - k * period)) < 2e-4 * period
    # a chord across the same samples reads the bend ~10x further off: the case has teeth
    chord = wave.crossings(w["time"], y, 0.0, "rise")
    assert np.max(np.abs(chord - k * period)) > 1e-3 * period
    # the inverted signal rises where this one falls, half a period away
    inverted = dco.crossings(w["time"], -y) / period
    assert len(inverted) >= len(c)
    assert np.all(np.abs(inverted - np.floor(inverted) - 0.5) < 0.01)


def test_crossings_flat_signal_has_none():
    assert len(dco.crossings(np.arange(10.0), np.ones(10))) == 0


def test_measure_known_waveform():
    r = dco.measure(CASES / "dco_wave_2ghz.txt", 7, 100, vcc=1.5, vdd=1.2)
    assert r["f_hz"] == pytest.approx(2e9, rel=1e-4)
    assert r["power_mw"] == pytest.approx(1.5 * 2.0 + 1.2 * 0.5)   # 3.6 mW
    assert r["swing_mv"] == pytest.approx(300.0, rel=1e-3)          # bufp 0.3 V pk-pk < outp 0.4 V


@pytest.mark.parametrize("name", ["dco_wave_garbled.txt", "dco_wave_stopped.txt", "dco_wave_missing.txt"])
def test_measure_bad_waveform_fails(name):
    with pytest.raises(wave.WaveformError):
        dco.measure(CASES / name, 0, 0, vcc=1.5, vdd=1.2)


def test_measure_window_takes_the_last_whole_period():
    late = dco_make.LATE
    w = wave.read_wrdata(CASES / "dco_wave_late_step.txt", need=dco.NEED)
    timing = dco.Timing(start=0.0, settle=0.0, window=6.0, cycles=1, steps=50)
    r = dco.measure_window(w, 0, 0, late["t0"], late["t1"], 1.5, 1.2, timing)
    assert r["f_hz"] == pytest.approx(late["f_after"], rel=1e-4)
    # two periods: the last two, both after the step
    two = dco.measure_window(w, 0, 0, late["t0"], late["t1"], 1.5, 1.2, timing._replace(cycles=2))
    assert two["f_hz"] == pytest.approx(late["f_after"], rel=1e-4)


def test_measure_windows_of_a_stepped_waveform():
    timing = dco.Timing(**dco_make.TIMING)
    w = wave.read_wrdata(CASES / "dco_wave_steps.txt", need=dco.NEED)
    codes = dco_make.CODES
    segs = dco.segments(codes, dco_make.FREQS, timing)
    got = [dco.measure_window(w, b, f, s0, s1, 1.5, 1.2, timing)["f_hz"] for (b, f), (s0, s1) in zip(codes, segs)]
    assert got == pytest.approx(dco_make.FREQS, rel=1e-4)


def test_measure_window_stopped_ring_fails():
    w = wave.read_wrdata(CASES / "dco_wave_stopped.txt", need=dco.NEED)
    with pytest.raises(wave.WaveformError):
        dco.measure_window(w, 0, 0, 0.0, w["time"][-1], 1.5, 1.2)


def test_window_too_short_for_its_periods_fails():
    # 1.5 periods at 2 GHz hold one rising edge at most after the settle: no whole period
    w = wave.read_wrdata(CASES / "dco_wave_2ghz.txt", need=dco.NEED)
    with pytest.raises(wave.WaveformError):
        dco.measure_window(w, 0, 0, 2.0e-9, 2.0e-9 + dco.SWEEP.settle + 0.75e-9, 1.5, 1.2)


# ---- deck ------------------------------------------------------------------------
CTX = types.SimpleNamespace(vdd=1.2, vcc=1.5, corner="typ", header="* corner under test\n.temp 27\n",
                            netlist="* leaves under test\n")


def pwl_levels(text):
    nums = [float(x) for x in text.split()]
    return np.array(nums[0::2]), np.array(nums[1::2])


def test_deck_text_holds_each_code_in_its_window():
    codes = [(5, 0), (40, 255), (63, 17)]
    est = [2e9, 4e9, 5e9]
    segs = dco.segments(codes, est)
    dt = dco.step_of(est)
    text = dco.deck_text(CTX, [(codes, segs, dt)], "t")
    part = dco.sections(text)
    assert "* corner under test" in part["corner"][1] and "* leaves under test" in part["leaves"][1]
    assert any(ln.endswith("spice/dco.sp") for ln in part["leaves"])
    assert not any("pre_osdi" in ln or "/opt/" in ln and ".lib" in ln for ln in part["corner"])
    src = {ln.split()[1]: pwl_levels(ln[ln.index("pwl(") + 4:-1]) for ln in part["codes"] if ln.startswith("V")}
    assert len(src) == 14
    for (band, fine), (s0, s1) in zip(codes, segs):
        mid = (s0 + s1) / 2
        level = {n: np.interp(mid, *pts) for n, pts in src.items()}
        assert sum(round(level[f"b{k}"] / 1.2) << k for k in range(6)) == band
        assert sum(round(level[f"f{k}"] / 1.2) << k for k in range(8)) == fine
    # one transient, stepping STEPS times a period of MARGIN x the fastest estimate, to the last window
    assert dt == pytest.approx(1 / (dco.SWEEP.steps * dco.MARGIN * 5e9))
    assert f"tran {dt:.4g} {segs[-1][1]:.9g} 0 {dt:.4g}" in text
    assert text.count("tran ") == 1 and text.count("wrdata t_0.txt") == 1 and "alter" not in text


def test_deck_text_second_deck_alters_the_codes():
    first, second = [(0, 0), (0, 255)], [(33, 255), (33, 0)]
    plans = [(c, dco.segments(c, [2e9, 2e9]), 1e-11) for c in (first, second)]
    text = dco.deck_text(CTX, plans, "t")
    alters = [ln for ln in text.splitlines() if ln.startswith("alter @")]
    assert len(alters) == 14
    b5 = next(ln for ln in alters if ln.startswith("alter @vb5[pwl]"))
    assert "[ 0 1.2 ]" in b5                          # band 33 holds b5 high from the start
    f0 = next(ln for ln in alters if ln.startswith("alter @vf0[pwl]"))
    t, v = pwl_levels(f0[f0.index("= [") + 3:f0.rindex("]")])
    assert v[0] == 1.2 and v[-1] == 0.0               # fine 255 first, then 0
    order = [ln.split()[0] for ln in text.splitlines() if ln.split()[:1] in (["tran"], ["wrdata"], ["alter"])]
    assert order.index("tran") < order.index("alter") < len(order) - 2
    assert text.count("wrdata t_1.txt") == 1


def test_deck_without_its_sections_fails(tmp_path, monkeypatch):
    bad = tmp_path / "dco_sweep.sp"
    bad.write_text(dco.DECK.read_text().replace("* ---- codes", "* codes"))
    monkeypatch.setattr(dco, "DECK", bad)
    with pytest.raises(ngspice.SimError):
        dco.deck_text(CTX, [([(0, 0)], dco.segments([(0, 0)]), 1e-11)], "t")


def test_full_codes_snake_every_band_both_ends():
    codes = dco.full_codes()
    assert sorted(codes) == [(b, f) for b in range(64) for f in (0, 255)]
    assert codes[:4] == [(0, 0), (0, 255), (1, 255), (1, 0)]


def test_estimates_linear_between_plan_bands():
    plan = {0: 1.0e9, 10: 2.0e9, 63: 4.0e9}
    est = dco.estimates(plan, [(5, 255), (5, 0), (10, 255), (63, 0)])
    assert est == pytest.approx([1.5e9, 1.5e9 * dco.FINE0, 2.0e9, 4.0e9 * dco.FINE0])


# ---- deck split ------------------------------------------------------------------
def points_of(est, ranges):
    return sum((dco.segments(est[a:z], est[a:z])[-1][1]) / dco.step_of(est[a:z]) + dco.OP_POINTS
               for a, z in ranges)


def test_decks_whole_bands_fewest_points():
    est = [f for b in range(6) for f in (1.5e9 * 1.25 ** b * dco.FINE0, 1.5e9 * 1.25 ** b)]
    ranges = dco.decks(est)
    assert ranges[0][0] == 0 and ranges[-1][1] == len(est)
    assert all(a % 2 == 0 and z % 2 == 0 for a, z in ranges)
    assert all(ranges[k][1] == ranges[k + 1][0] for k in range(len(ranges) - 1))
    # every split of six bands into whole-band decks, by brute force
    best = min(points_of(est, [(2 * a, 2 * z) for a, z in zip((0,) + cuts, cuts + (6,))])
               for n in range(6) for cuts in itertools.combinations(range(1, 6), n))
    assert points_of(est, ranges) == pytest.approx(best)


def test_decks_split_where_the_frequency_jumps():
    est = [1e9] * 8 + [4e9] * 8
    assert dco.decks(est) == [(0, 8), (8, 16)]


# ---- band search -----------------------------------------------------------------
def fake_dco(monkeypatch, calls, coarse_scale=1.0):
    """A made-up DCO: 2.0 GHz at band 0, 2.2% a band, fine span 3% of f."""
    def f_of(band, fine):
        return 2.0e9 * 1.022 ** band * (1 + 0.03 * (fine / 255 - 0.5))

    def run_decks(ctx, decks, tag="sweep", timing=dco.SWEEP):
        calls.append(tag)
        scale = coarse_scale if tag == "tune_coarse" else 1.0
        return [[{"band": b, "fine": f, "f_hz": f_of(b, f) * scale, "power_mw": 1.0} for b, f in deck[0]]
                for deck in decks]

    monkeypatch.setattr(dco, "run_decks", run_decks)
    return f_of


def old_search(f_of, f_target):
    """The bisection on fine 128 with the neighbours' ends that tune_band replaced."""
    lo_b, hi_b = 0, 63
    while hi_b - lo_b > 1:
        m = (lo_b + hi_b) // 2
        if f_of(m, 128) < f_target:
            lo_b = m
        else:
            hi_b = m
    cand = sorted({max(0, lo_b - 1), lo_b, hi_b, min(63, hi_b + 1)})
    b, x = dco.pick_band({b: f_of(b, 0) for b in cand}, {b: f_of(b, 255) for b in cand}, f_target)
    return b, int(round(min(max(x * 255, 16), 239)))


@pytest.mark.parametrize("workers", [1, 3])
def test_tune_band_finds_band_and_code(monkeypatch, workers):
    calls = []
    f_of = fake_dco(monkeypatch, calls)
    band, f0 = dco.tune_band(CTX, 3.2e9, workers=workers)
    # 3.2 GHz sits 0.4 band below band 22's mid-range and 0.6 above band 21's
    assert band == 22
    assert abs(f_of(band, f0) - 3.2e9) < 0.5 * (f_of(band, 1) - f_of(band, 0))
    assert calls[0] == "tune_coarse"
    assert len(calls) == (2 if workers == 1 else 3)


def test_tune_band_same_answer_as_the_bisection(monkeypatch):
    f_of = fake_dco(monkeypatch, [])
    for f in (2.01e9, 2.45e9, 2.8e9, 3.2e9, 3.9e9, 7.6e9):
        assert dco.tune_band(CTX, f, workers=1) == old_search(f_of, f)
        assert dco.tune_band(CTX, f, workers=3) == old_search(f_of, f)


@pytest.mark.parametrize("scale", [0.93, 1.08])
def test_tune_band_window_moves_after_a_wrong_coarse_pass(monkeypatch, scale):
    # a coarse pass 7% off places the window 3 bands away; the ends move it onto the band
    calls = []
    f_of = fake_dco(monkeypatch, calls, coarse_scale=scale)
    assert dco.tune_band(CTX, 3.2e9) == old_search(f_of, 3.2e9)
    assert len(calls) >= 3


def test_tune_band_outside_every_band_fails(monkeypatch):
    fake_dco(monkeypatch, [])
    with pytest.raises(ValueError):
        dco.tune_band(CTX, 9e9, workers=3)
    with pytest.raises(ValueError):
        dco.tune_band(CTX, 1.5e9, workers=1)


def test_tune_gain_from_the_three_codes_after_the_lead(monkeypatch):
    seen = []

    def run_decks(ctx, decks, tag="sweep", timing=dco.SWEEP):
        codes, f_est, step = decks[0]
        seen.append((codes, f_est, step))
        # 650 kHz an LSB around 3.2 GHz at code 140; the lead code reads 1 MHz off, as after the start-up
        rows = [{"band": b, "fine": f, "f_hz": 3.2e9 + 650e3 * (f - 140), "power_mw": 5.0 + k}
                for k, (b, f) in enumerate(codes)]
        rows[0]["f_hz"] += 1e6
        return [rows]

    monkeypatch.setattr(dco, "run_decks", run_decks)
    fine, k, p = dco.tune_gain(CTX, 26, 150, 3.2e9 + 650e3 * 2.5)
    assert k == pytest.approx(650e3)
    assert fine == pytest.approx(142.5)
    assert p == pytest.approx(7.0)                        # the second code at f0, not the lead
    codes, f_est, step = seen[0]
    assert codes == [(26, 150), (26, 134), (26, 150), (26, 166)]
    assert min(f_est) > 3.2e9
    assert step == pytest.approx(1 / (dco.SWEEP.steps * dco.F_PRE))


def test_tune_gain_falling_code_fails(monkeypatch):
    def run_decks(ctx, decks, tag="sweep", timing=dco.SWEEP):
        return [[{"band": b, "fine": f, "f_hz": 3.2e9 - 1e5 * f, "power_mw": 5.0} for b, f in decks[0][0]]]

    monkeypatch.setattr(dco, "run_decks", run_decks)
    with pytest.raises(ValueError):
        dco.tune_gain(CTX, 26, 150, 3.2e9)


@pytest.mark.parametrize("write", ["short", "none"])
def test_run_decks_short_or_missing_waveform_fails(tmp_path, monkeypatch, write):
    ctx = types.SimpleNamespace(**vars(CTX), folder=tmp_path, nice=0)
    wave_text = (CASES / "dco_wave_2ghz.txt").read_text()      # 8.5 ns, short of a 3-code deck

    def fake_run(deck, folder, name="run", timeout_s=None, nice=0):
        if write == "short":
            for k in range(deck.count("tran ")):
                (folder / f"{name}_{k}.txt").write_text(wave_text)
        return ""

    monkeypatch.setattr(dco.ngspice, "run", fake_run)
    with pytest.raises(wave.WaveformError):
        dco.run_decks(ctx, [([(0, 0), (0, 255), (1, 255)], [2e9, 2e9, 2e9])], tag="t")

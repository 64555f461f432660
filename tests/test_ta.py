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


def test_search_replayed_from_the_race_table():
    # the model of ta_make.py: chop 0 settles at 37, chop 1 at 25, the mean 31 gives G = 1.99
    rows, trim, gain = tdc_ta.read_races(CASES / "ta_races.txt")
    assert [r[2] for r in rows[:6]] == [32, 48, 40, 36, 38, 37]
    assert tdc_ta.replay_trim(rows) == (37, 25, 31) == trim
    assert gain == 31
    assert tdc_ta.check_repeat(rows) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name", ["ta_races_garbled.txt", "ta_races_unfinished.txt", "ta_no_such_table.txt"])
def test_garbled_unfinished_or_missing_table_fails(name):
    with pytest.raises(wave.WaveformError):
        tdc_ta.read_races(CASES / name)


def test_race_off_the_search_fails():
    rows, _, _ = tdc_ta.read_races(CASES / "ta_races_wrong_trial.txt")
    with pytest.raises(wave.WaveformError):
        tdc_ta.replay_trim(rows)


def test_moved_repeat_fails():
    rows, _, _ = tdc_ta.read_races(CASES / "ta_races_repeat_moved.txt")
    with pytest.raises(wave.WaveformError):
        tdc_ta.check_repeat(rows)


def test_race_verdict_known_answer():
    # ra 2 ps ahead of rb, clock at 2.8 ns, ta_up up at 2.9 ns
    w = wave.read_wrdata(CASES / "ta_race_wave.txt", need=tdc_ta.RACE_WAVES)
    up, skew, clk = tdc_ta.race_verdict(w, 1.2)
    assert up == 1
    assert skew * 1e12 == pytest.approx(-2.0, abs=1e-6)
    assert clk * 1e9 == pytest.approx(2.8, abs=1e-9)


@pytest.mark.parametrize("name", ["ta_race_wave_no_clock.txt", "ta_race_wave_midrail.txt",
                                  "ta_race_wave_late_race.txt"])
def test_race_without_clock_verdict_or_in_time_fails(name):
    w = wave.read_wrdata(CASES / name, need=tdc_ta.RACE_WAVES)
    with pytest.raises(wave.WaveformError):
        tdc_ta.race_verdict(w, 1.2)


def test_power_known_answer(tmp_path):
    (tmp_path / "power.txt").write_text((CASES / "ta_power_wave.txt").read_text())
    assert tdc_ta.power_mw(tmp_path) == pytest.approx(0.12, rel=1e-9)
    with pytest.raises(wave.WaveformError):
        tdc_ta.power_mw(tmp_path / "none")


def test_deck_takes_the_corner_cells_and_settings():
    text = tdc_ta.DECK.read_text()
    out = tdc_ta.deck_text(text, "* corner nokit\n.param vdd=1.1\n", "* cells of the run\n",
                           {"out": ".", "power": 0})
    assert "mos_tt" not in out and "../spice/" not in out
    assert "* corner nokit\n" in out and "* cells of the run\n" in out
    assert "set out = .\n" in out and "set power = 0\n" in out and "set trim = 1\n" in out
    assert out.splitlines()[0] == text.splitlines()[0]
    with pytest.raises(wave.WaveformError):
        tdc_ta.deck_text(text, "", "", {"nokit": 1})
    with pytest.raises(wave.WaveformError):
        tdc_ta.deck_text(text.replace("* ---- cells", "* cells"), "", "", {})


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


def gain_run(ctx, ta_en, points):
    tdc_ta.run_deck(ctx, trim=0, code=32, repeat=0, gain_en=ta_en, points=points, power=0)
    return tdc_ta.gain_spacings(ctx.folder, ctx.vdd, len(points))


def test_gain_one_mode_equal_delays(ctx):
    din, dout = gain_run(ctx, 0, [30.0, -30.0])
    assert tdc_ta.segment_gains(din, dout) == pytest.approx([1.0], abs=0.01)
    assert abs(tdc_ta.offset_ps(din, dout)) < 1.0


def test_sign_kept_when_lead_and_lag_swap(ctx):
    din, dout = gain_run(ctx, 1, [60.0, -60.0])
    assert dout[0] > 0 > dout[1]
    assert dout[0] / din[0] == pytest.approx(dout[1] / din[1], rel=0.02)
    assert tdc_ta.segment_gains(din, dout)[0] > 1.4


# ---- replica with an ideal copy ---------------------------------------------------
# Four 10 ns cycles; ya and yb stand in for the copy's outputs, d = t_yb - t_ya. A cell is
# about 0.1 ns, so the race (1 cell against 3 after the copy) turns near d = +/-0.2 ns.
REPLICA_CYCLES = [  # chop, en, d in ns, ta_up expected after the cycle's verdict clock
    (0, 1, -0.2, 1),    # lag side far ahead: gain low
    (0, 1, +0.6, 0),
    (1, 1, -0.6, 1),    # chop 1 reads the other way round
    (1, 0, +0.6, 1),    # en low: nothing moves, ta_up holds
]


def replica_deck(ctx):
    vdd, period = ctx.vdd, 10e-9

    def pwl(points):
        return "PWL(" + " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points) + ")"

    def steps(levels):
        # chop and en move 1 ns after ref falls, as the logic sets them on the falling edge
        pts = [(0.0, levels[0] * vdd)]
        for k, (a, b) in enumerate(zip(levels, levels[1:]), start=1):
            pts += [(k * period - 4e-9, a * vdd), (k * period - 3.97e-9, b * vdd)]
        return pwl(pts)

    ya, yb = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, (_, en, d, _) in enumerate(REPLICA_CYCLES):
        t0 = k * period + 1.0e-9
        if en:
            for w, t in ((ya, t0 + max(0.0, -d) * 1e-9), (yb, t0 + max(0.0, d) * 1e-9)):
                w += [(t, 0), (t + 30e-12, vdd), (t0 + 4.6e-9, vdd), (t0 + 4.63e-9, 0)]
    body = [f"Vdd vdd 0 {vdd}",
            f"Vref ref 0 PULSE(0 {vdd} 300p 30p 30p 4970p {period * 1e12:.0f}p)",
            f"Vchop chop 0 {steps([c[0] for c in REPLICA_CYCLES])}",
            f"Ven en 0 {steps([c[1] for c in REPLICA_CYCLES])}",
            f"Vya ya 0 {pwl(ya)}", f"Vyb yb 0 {pwl(yb)}",
            "Xtarep ref en chop ya yb q xa xb ra rb ta_up vdd 0 ta_replica",
            "Cxa xa 0 15f", "Cxb xb 0 15f",                      # the copy's inputs
            "Xtaarb ra rb q qb vdd 0 arbiter_a",
            ".ic v(xtarep.keep)=0",
            f".tran 2p {len(REPLICA_CYCLES) * period * 1e12:.0f}p 0 10p",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata replica.txt v(ref) v(xa) v(xb) v(ra) v(rb) v(q) v(ta_up) v(xtarep.clk)", ".endc"]
    return "\n".join(body) + "\n"


def test_replica_verdicts_chop_and_silence(ctx):
    rctx = ngspice.Context("tdc_ta_test", ["ta_replica", "arbiter_a"], corner="typ")
    rctx.folder = ctx.folder
    rctx.run("replica", "ta_replica with an ideal copy", replica_deck(rctx))
    w = wave.read_wrdata(rctx.folder / "replica.txt")
    t, h = w["time"], rctx.vdd / 2
    edges = {s: wave.crossings(t, w[f"v({s})"], h, "rise") for s in ("xa", "xb", "ra", "rb", "xtarep.clk")}
    for k, (chop, en, d, up) in enumerate(REPLICA_CYCLES):
        t0, t1 = k * 10e-9, (k + 1) * 10e-9
        got = {s: e[(e > t0) & (e < t1)] for s, e in edges.items()}
        if not en:
            assert all(len(e) == 0 for e in got.values()), f"cycle {k}: edges with en low"
            assert np.all((w["v(ta_up)"][t > t0] > h) == bool(up))
            continue
        assert all(len(e) == 1 for e in got.values()), f"cycle {k}: {got}"
        # chop 0: xa leads by tau; chop 1: xb leads
        tau = (got["xb"][0] - got["xa"][0]) * (1 if chop == 0 else -1)
        assert 50e-12 < tau < 150e-12
        clk = got["xtarep.clk"][0]
        assert max(got["ra"][0], got["rb"][0]) + 0.3e-9 < clk < t0 + 5.3e-9
        # ta_up from 0.5 ns after the clock to the next cycle's clock, ref's fall included
        held = (t > clk + 0.5e-9) & (t < t1 + clk - t0)
        assert np.all((w["v(ta_up)"][held] > h) == bool(up)), f"cycle {k}"

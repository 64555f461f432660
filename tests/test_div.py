# ============================================================================
# test_div.py  div bench measurements, known answers
# ============================================================================
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import div  # noqa: E402
from millv import ngspice, wave  # noqa: E402

CASES = ROOT / "tests" / "cases"      # div_*.txt written by div_make.py
F = 3.2e9
T_IN = 1 / F


def check(name, path=None):
    w = wave.read_wrdata(path or CASES / name)
    sched, _ = div.schedule(F, phases=1)
    return div.check_div(w, F, sched, 1.2)


def test_schedule_releases_at_different_phases():
    sched, t_stop = div.schedule(F, phases=3)
    assert [m for _, _, m in sched] == [6, 6, 6, 7, 7, 7, 8, 8, 8]
    t4 = 4 * T_IN
    ph = sorted({round(((b - a) % t4) / t4, 3) for a, b, _ in sched})
    assert len(ph) == 3
    assert all(b - a >= 5 * t4 for a, b, _ in sched)
    assert t_stop > sched[-1][1] + (div.FIRST_EDGE + 1 + 8) * t4


def test_right_divider_counts_no_error_and_its_delay():
    errors, delays, windows, notes = check("div_ok.txt")
    assert errors == 0, notes
    # 0.3 T_in (o0 after the input edge) + 150 ps + 300 ps + 5 ps (half of each 10 ps edge)
    assert [m for m, _ in delays] == [6, 7, 8]
    for _, d in delays:
        assert d == pytest.approx(0.3 * T_IN + 455e-12, abs=0.5e-12)
    assert [m for _, _, m in windows] == [6, 7, 8]


def test_late_first_edge_counts_the_edge_and_the_short_period():
    errors, _, _, notes = check("div_late.txt")
    assert errors == 2, notes
    assert any("first div edge" in n for n in notes)
    assert any("periods [24.]" in n for n in notes)


def test_edge_while_restart_held_is_an_error():
    errors, _, _, notes = check("div_held.txt")
    assert errors == 1, notes
    assert "while restart held" in notes[0]


def test_divider_that_never_rises_counts_every_release(tmp_path):
    w = wave.read_wrdata(CASES / "div_ok.txt")
    p = tmp_path / "flat.txt"
    names = ["v(o0p)", "v(o0n)", "v(xdv.ck)", "v(div)"]
    with open(p, "w") as f:
        f.write("time " + " ".join(names) + "\n")
        for i in range(len(w["time"])):
            vals = [w[n][i] if n != "v(div)" else 0.0 for n in names]
            f.write(" ".join(f"{x:.9e}" for x in [w["time"][i]] + vals) + "\n")
    errors, _, _, notes = check(None, p)
    assert errors == 3
    assert all("no div edge" in n for n in notes)


def test_stopped_divider_is_not_a_pass(tmp_path):
    w = wave.read_wrdata(CASES / "div_ok.txt")
    p = tmp_path / "stopped.txt"
    names = ["v(o0p)", "v(o0n)", "v(xdv.ck)", "v(div)"]
    with open(p, "w") as f:
        f.write("time " + " ".join(names) + "\n")
        for i in range(len(w["time"])):
            f.write(" ".join(f"{x:.9e}" for x in [w["time"][i], 1.0, 1.0, 0.0, 0.0]) + "\n")
    with pytest.raises(wave.WaveformError):
        check(None, p)


def test_garbled_or_missing_waveform_fails(tmp_path):
    lines = [ln for ln in (CASES / "div_ok.txt").read_text().splitlines() if not ln.startswith("#")]
    lines[100] = " ".join(lines[100].split()[:-1])
    p = tmp_path / "garbled.txt"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.WaveformError):
        check(None, p)
    with pytest.raises(wave.WaveformError):
        check(None, tmp_path / "missing.txt")
    with pytest.raises(wave.WaveformError):
        div.bias_measure(tmp_path / "missing.txt", 1.2)


def test_bias_measure():
    lo, hi, p, ts = div.bias_measure(CASES / "div_bias.txt", 1.2)
    assert (lo, hi) == pytest.approx((45.0, 55.0))
    assert p == pytest.approx(0.3)
    assert ts == pytest.approx(0.3)     # outputs step up at 0.5 us, the ramp ends at 0.2 us


def test_bias_that_does_not_start_fails(tmp_path):
    lines = [ln for ln in (CASES / "div_bias.txt").read_text().splitlines() if not ln.startswith("#")]
    head = lines[0].split()
    k = head.index("i(vs_ob)")
    out = [lines[0]]
    for ln in lines[1:]:
        parts = ln.split()
        parts[k] = "0"
        out.append(" ".join(parts))
    p = tmp_path / "dead.txt"
    p.write_text("\n".join(out) + "\n")
    with pytest.raises(wave.WaveformError):
        div.bias_measure(p, 1.2)


def test_outbuf_measure():
    d, p = div.outbuf_measure(CASES / "div_outbuf.txt", 1.2)
    assert d == pytest.approx(45.0, abs=0.01)
    assert p == pytest.approx(1.2)


def test_refbuf_measure():
    e, p = div.refbuf_measure(CASES / "div_refbuf.txt", 1.2)
    assert e == pytest.approx(32.0, abs=0.01)     # 80 % of a 40 ps linear edge
    assert p == pytest.approx(0.024)


def test_edge_time_known_ramp():
    t = np.array([0, 1e-9, 1.1e-9, 3e-9])
    y = np.array([0, 0, 1.2, 1.2])
    assert div.edge_time(t, y, 0, 1.2, "rise")[0] == pytest.approx(80e-12)


# ---- clock source ----------------------------------------------------------
SOURCE_WINDOWS = [(0.6e-9, 2.8e-9), (3.6e-9, 5.8e-9), (6.6e-9, 8.8e-9)]   # within div_make.SOURCE_SEGMENTS


def test_source_measure_picks_the_least_swing_of_either_side_and_the_mean():
    r = div.source_measure(CASES / "div_source.txt", SOURCE_WINDOWS)
    # bufp smallest in the last window, outn smallest in the first
    assert r["buf"] == pytest.approx((1.36, 0.34), abs=1e-5)
    assert r["out"] == pytest.approx((1.33, 0.28), abs=1e-5)


def test_source_measure_stopped_ring_fails(tmp_path):
    w = wave.read_wrdata(CASES / "div_source.txt")
    names = ["v(bufp)", "v(bufn)", "v(outp)", "v(outn)"]
    p = tmp_path / "stopped.txt"
    with open(p, "w") as f:
        f.write("time " + " ".join(names) + "\n")
        for i, t in enumerate(w["time"]):
            held = 3e-9 <= t < 6e-9
            vals = [1.36 if held else w[n][i] for n in names]
            f.write(" ".join(f"{x:.9e}" for x in [t] + vals) + "\n")
    with pytest.raises(wave.WaveformError, match="does not run"):
        div.source_measure(p, SOURCE_WINDOWS)


def test_source_measure_garbled_or_missing_fails(tmp_path):
    lines = [ln for ln in (CASES / "div_source.txt").read_text().splitlines() if not ln.startswith("#")]
    lines[200] = lines[200].replace("e+00", "e+0x", 1)
    p = tmp_path / "garbled.txt"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.WaveformError):
        div.source_measure(p, SOURCE_WINDOWS)
    with pytest.raises(wave.WaveformError):
        div.source_measure(tmp_path / "missing.txt", SOURCE_WINDOWS)


def test_thevenin_source_is_half_the_swing_behind_the_buffer_resistor():
    text = div.thevenin(1.36, 0.34, 3.2e9)
    assert "Vsp vsp 0 SIN(1.3600 0.1700 3.2e+09 0 0 0)" in text
    assert "Vsn vsn 0 SIN(1.3600 0.1700 3.2e+09 0 0 180)" in text
    assert "XRsp vsp inp 0 rppd w=1u l=2.8u" in text
    assert "XRsn vsn inn 0 rppd w=1u l=2.8u" in text
    assert "Ccw_inp inp 0 1.5e-14" in text


def test_code_sources_hold_each_code_in_its_window():
    sources = {}
    for line in div.code_sources(1.2).splitlines():
        name, node, _, text = line.split(" ", 3)
        nums = [float(x) for x in text[4:-1].split()]
        sources[node] = (np.array(nums[0::2]), np.array(nums[1::2]))
    assert len(sources) == 14
    for (t0, t1), (band, fine) in zip(div.source_windows(), div.SOURCE_CODES):
        mid = (t0 + t1) / 2
        level = {n: np.interp(mid, *pts) for n, pts in sources.items()}
        assert sum(round(level[f"b{k}"] / 1.2) << k for k in range(6)) == band
        assert sum(round(level[f"f{k}"] / 1.2) << k for k in range(8)) == fine


# ---- count deck ------------------------------------------------------------
CTX = types.SimpleNamespace(vdd=1.2, vcc=1.5, corner="typ", header="* corner under test\n.temp 27\n",
                            netlist="* leaves under test\n", nice=0)


def pwl_of(text):
    nums = [float(x) for x in text.split()]
    return np.array(nums[0::2]), np.array(nums[1::2])


def test_controls_hold_restart_and_ratio():
    sched, _ = div.schedule(F, phases=2)
    src = {n: pwl_of(p) for n, p in div.controls(1.2, sched).items()}
    for t_rise, t_fall, m in sched:
        held, counting = (t_rise + t_fall) / 2, t_fall + 1e-9
        assert np.interp(held, *src["vrs"]) == pytest.approx(1.2)
        assert np.interp(counting, *src["vrs"]) == pytest.approx(0.0)
        n1, n0 = (round(np.interp(counting, *src[n]) / 1.2) for n in ("vn1", "vn0"))
        assert (n1, n0) == div.NSEL[m]
    # nsel moves only while restart is high
    for name in ("vn1", "vn0"):
        t, v = src[name]
        moves = t[1:][np.diff(v) != 0]
        assert all(np.interp(x, *src["vrs"]) == pytest.approx(1.2) for x in moves)


def test_count_deck_one_transient_a_frequency():
    runs = [(f, *div.schedule(f, phases=1)) for f in (3.2e9, 1.85e9)]
    text = div.count_deck(CTX, runs, (1.36, 0.34), tag="t")
    part = div.sections(text)
    assert "* corner under test" in part["corner"][1] and "* leaves under test" in part["leaves"][1]
    assert "Vsp vsp 0 SIN(1.3600 0.1700 3.2e+09 0 0 0)" in text
    assert "alter @vsp[sin] = [ 1.3600 0.1700 1.85e+09 0 0 0 ]" in text
    assert "alter @vsn[sin] = [ 1.3600 0.1700 1.85e+09 0 0 180 ]" in text
    for k, (f, _, t_stop) in enumerate(runs):
        dt = 1 / f / div.STEPS
        assert f"tran {dt:.4g} {t_stop:.9g} 0 {dt:.4g}" in text
        assert text.count(f"wrdata t_{k}.txt") == 1
    assert text.count("tran ") == 2
    # the second frequency's controls come by alter, after the first transient
    lines = text.splitlines()
    first_tran = next(i for i, ln in enumerate(lines) if ln.startswith("tran "))
    alters = [i for i, ln in enumerate(lines) if ln.startswith("alter @vrs[pwl]")]
    assert len(alters) == 1 and alters[0] > first_tran
    restart = lines[alters[0]]
    t, v = pwl_of(restart[restart.index("= [") + 3:restart.rindex("]")])
    assert np.interp(runs[1][1][0][1] + 1e-9, t, v) == pytest.approx(0.0)


def test_count_deck_without_its_sections_fails(tmp_path, monkeypatch):
    bad = tmp_path / "div_count.sp"
    bad.write_text(div.DECK.read_text().replace("* ---- controls", "* controls"))
    monkeypatch.setattr(div, "DECK", bad)
    with pytest.raises(ngspice.SimError):
        div.count_deck(CTX, [(F, *div.schedule(F, phases=1))], (1.36, 0.34))


def test_run_counts_short_waveform_fails(tmp_path, monkeypatch):
    # a run that stopped early leaves a waveform short of its last restart
    ctx = types.SimpleNamespace(**vars(CTX), folder=tmp_path)
    w = wave.read_wrdata(CASES / "div_ok.txt")
    names = ["v(o0p)", "v(o0n)", "v(xdv.ck)", "v(div)", "v(restart)", "v(vdd4)", "i(vdd4)", "v(vdd6)", "i(vdd6)",
             "v(inp)", "v(inn)"]
    half = len(w["time"]) // 2
    cols = [w["time"][:half]] + [w[n][:half] if n in w else np.zeros(half) for n in names]
    text = "time " + " ".join(names) + "\n" + "".join(" ".join(f"{x:.9e}" for x in row) + "\n"
                                                      for row in zip(*cols))

    def fake_run(deck, folder, name="run", timeout_s=None, nice=0):
        for k in range(deck.count("tran ")):
            (folder / f"{name}_{k}.txt").write_text(text)
        return ""

    monkeypatch.setattr(div.ngspice, "run", fake_run)
    with pytest.raises(wave.WaveformError, match="ends"):
        div.run_counts(ctx, {F: 1}, (1.36, 0.34))

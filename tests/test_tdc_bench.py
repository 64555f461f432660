# ============================================================================
# test_tdc_bench.py  tdc bench measures and decks, known answers
# ============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tdc  # noqa: E402
import tdc_core  # noqa: E402
from millv import wave  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
R_PS, T_F_PS = 11.97, 658.0         # the typ corner's figures
T_REF = [2000.0, 12000.0, 22000.0]


def row(dt, got, t_en=5e-9, hold=1e-9):
    return {"dt": dt, "got": got, "t_en": t_en, "hold": hold, "word": None, "wrong": tdc.verdict(dt, got, R_PS)}


# ---- readings of captured words ------------------------------------------------------
def conv_rows(name, dts=(-68.0, -53.0, None)):
    w = wave.read_wrdata(CASES / name)
    return tdc.rows_from_wave(w, VDD, T_REF, list(dts), R_PS, T_F_PS)


def test_word_read_one_slow_lap_off():
    # first flag 7 at P 15 (lap count 1 with phase 1): q 18, (7 + 18 - 5) R + 14 T_f / 14 less R/2
    rows = conv_rows("tdc_bench_conv.txt")
    assert rows[0]["got"] == pytest.approx(-(20 * R_PS + T_F_PS - R_PS / 2), abs=1e-6)
    assert rows[0]["wrong"].startswith("off by -68.79 R")


def test_word_read_right_on_the_first_pair():
    # first flag 6 at P 1: q 4, 5 R less R/2
    rows = conv_rows("tdc_bench_conv.txt")
    assert rows[1]["got"] == pytest.approx(-(5 * R_PS - R_PS / 2), abs=1e-6)
    assert rows[1]["wrong"] is None


def test_phase_of_no_ring_state_is_no_conversion():
    word = dict(conv_rows("tdc_bench_conv.txt")[1]["word"])
    word["nfb2"] = 1 - word["nfb2"]
    assert tdc.reading(word, R_PS, T_F_PS) is None


def test_phase_past_the_count_without_it_is_no_conversion():
    word = dict(conv_rows("tdc_bench_conv.txt")[1]["word"], nfb0=1, nfb1=0, nfb2=1, nfb3=0, nfb4=1, ncb0=0, ncb1=1)
    assert tdc_core.phase_position([1 - word[b] for b in tdc_core.PHASE]) == 7
    assert tdc.reading(word, R_PS, T_F_PS) is None


def test_catch_up_below_a_quarter_step_reads_zero():
    # P 0, first flag 9: q 2, (9 + 2 - 5) R - 2 T_f / 14 = -22.2 ps, which tdc_calc reads as 0
    phase = dict(nfb0=0, nfb1=1, nfb2=0, nfb3=1, nfb4=0, ncb0=1, ncb1=0)
    flags = {f"th{i}": int(i >= 8) for i in range(14)}
    word = dict(conv_rows("tdc_bench_conv.txt")[1]["word"], **phase, **flags)
    assert tdc_core.decode(word, R_PS * 1e-12, T_F_PS * 1e-12) < 0
    assert tdc.reading(word, R_PS, T_F_PS) == 0.0
    assert tdc.verdict(-5.0, 0.0, R_PS) is None


def test_period_without_div_reads_saturated_ref_first():
    rows = conv_rows("tdc_bench_conv.txt")
    assert rows[2]["got"] == math.inf and rows[2]["wrong"] is None


def test_figures_from_the_captured_words():
    figures, notes = tdc.conversion_figures(conv_rows("tdc_bench_conv.txt"), [(0, 1)], R_PS)
    assert figures["wrong_conversions"] == 1
    assert figures["tdc_en_ns"] == pytest.approx(6.4, abs=1e-3)
    assert figures["capture_hold_ps"] == pytest.approx(300.0, abs=0.5)     # th4 late in the second period
    jump = abs((-(4.5 * R_PS)) - (-(19.5 * R_PS + T_F_PS)) - 15.0) / R_PS
    assert figures["lap_jump_max_steps"] == pytest.approx(jump, abs=1e-6)
    assert notes == []


def test_missing_tdc_en_is_a_wrong_conversion_and_no_latest_tdc_en():
    rows = conv_rows("tdc_bench_conv_no_en.txt")
    assert rows[1]["got"] is None and rows[1]["wrong"] == "no conversion" and rows[1]["rises"] == []
    assert rows[0]["rises"] == [pytest.approx(5.65e-9, abs=1e-13)]
    figures, notes = tdc.conversion_figures(rows, [(0, 1)], R_PS)
    assert figures["tdc_en_ns"] is None and figures["lap_jump_max_steps"] is None
    assert figures["wrong_conversions"] == 2 and len(notes) == 2


def test_garbled_conversion_waveform_fails():
    with pytest.raises(wave.WaveformError):
        conv_rows("tdc_bench_conv_garbled.txt")


def test_missing_conversion_waveform_fails():
    with pytest.raises(wave.WaveformError):
        conv_rows("tdc_bench_no_such_file.txt")


def test_swapped_sign_bit_reads_the_other_sign():
    rows = conv_rows("tdc_bench_conv.txt", dts=(68.0, 53.0, None))
    assert rows[1]["got"] < 0 and rows[1]["wrong"].startswith("off by")


# ---- verdicts ----------------------------------------------------------------------
@pytest.mark.parametrize("dt, got, right", [
    (100.0, 100.0 + 0.99 * R_PS, True),
    (100.0, 100.0 + 1.01 * R_PS, False),
    (-100.0, -100.0 - 1.01 * R_PS, False),
    (100.0, -100.0, False),                       # sign swapped
    (1280.0, math.inf, True),                     # saturated: tdc_calc gives the range's edge
    (1000.0, math.inf, False),                    # saturated inside the range: 280 ps off
    (1280.0 - 2 * R_PS, math.inf, False),
    (1280.0, None, False),
    (1280.0 + R_PS, math.inf, True),
    (1280.0 + R_PS, 1280.0, False),               # beyond the range, read unsaturated
    (-2000.0, -math.inf, True),
    (-2000.0, math.inf, False),                   # saturated with the wrong sign
    (None, math.inf, True),                       # no div edge: ref first
    (None, -math.inf, False),
    (None, None, False),
])
def test_verdict(dt, got, right):
    assert (tdc.verdict(dt, got, R_PS) is None) == right


# ---- worst values, in both orders ----------------------------------------------------------
def test_worst_values_in_both_orders():
    a = [row(763.0, 760.0, t_en=5.1e-9, hold=0.4e-9), row(776.0, 772.0, t_en=6.2e-9, hold=1.9e-9),
         row(-763.0, -762.0, t_en=4.0e-9, hold=0.9e-9), row(-776.0, -810.0, t_en=5.5e-9, hold=0.25e-9)]
    for rows in (a, a[::-1]):
        pairs = [(0, 1), (2, 3)] if rows is a else [(3, 2), (1, 0)]
        figures, notes = tdc.conversion_figures(rows, pairs, R_PS)
        assert figures["lap_jump_max_steps"] == pytest.approx((48.0 - 13.0) / R_PS)
        assert figures["capture_hold_ps"] == pytest.approx(250.0)
        assert figures["tdc_en_ns"] == pytest.approx(6.2)
        assert figures["wrong_conversions"] == 1 and notes == []


def test_jump_of_a_lap_error_and_of_a_right_pair():
    assert tdc.jump_steps((763.0, 760.0), (776.0, 772.0), R_PS) == pytest.approx(1.0 / R_PS)
    assert tdc.jump_steps((763.0, 760.0), (776.0, 772.0 + 1072.0), R_PS) == pytest.approx(1071.0 / R_PS)
    assert tdc.jump_steps((763.0, 760.0), (776.0, math.inf), R_PS) is None
    assert tdc.jump_steps((763.0, None), (776.0, 772.0), R_PS) is None


def test_no_pairs_is_no_lap_jump():
    figures, notes = tdc.conversion_figures([row(5.0, 5.0)], [], R_PS)
    assert figures["lap_jump_max_steps"] is None and notes


# ---- ring step from the lap counts ---------------------------------------------------------
def count_laps(name, lap_s, lap_f):
    w = wave.read_wrdata(CASES / name)
    out = []
    for ring, pins, lap in (("slow", "ls", lap_s), ("fast", "lf", lap_f)):
        ts, counts = tdc.laps_from_counts(w, VDD, [f"{pins}{i}" for i in range(5)], 0.0)
        out.append(tdc.lap_from_counts(ring, ts, counts, lap))
    return out


def test_r_from_the_lap_counts():
    lap_s, lap_f = count_laps("tdc_bench_counts.txt", 1000e-12, 870e-12)
    assert lap_s == pytest.approx(1000e-12, rel=1e-6) and lap_f == pytest.approx(870e-12, rel=1e-6)
    assert (lap_s - lap_f) / 14 == pytest.approx(9.2857e-12, rel=1e-4)


def test_latency_of_one_gray_bit_is_no_lap_error():
    lap_s, lap_f = count_laps("tdc_bench_counts_late.txt", 1000e-12, 870e-12)
    assert lap_s == pytest.approx(1000e-12, rel=1e-6) and lap_f == pytest.approx(870e-12, rel=1e-6)


def test_a_bit_dwelling_at_mid_level_is_one_step():
    w = wave.read_wrdata(CASES / "tdc_bench_counts_dwell.txt")
    raw = np.array([w[f"v(lf{i})"] > VDD / 2 for i in range(5)]).astype(int)
    ts, counts = tdc.laps_from_counts(w, VDD, [f"lf{i}" for i in range(5)], 0.0)
    assert np.count_nonzero(np.diff(sum(raw[i] << i for i in range(5)))) == len(counts) + 4
    assert counts == list(range(1, len(counts) + 1))
    assert tdc.lap_from_counts("fast", ts, counts, 870e-12) == pytest.approx(870e-12, rel=1e-6)


@pytest.mark.parametrize("count, bit", [(1, 0), (2, 1), (4, 2), (8, 3), (16, 4), (0, 4), (31, 0)])
def test_changed_bit_of_a_gray_step(count, bit):
    assert tdc.changed_bit(count) == bit


def test_a_skipped_count_fails():
    with pytest.raises(wave.WaveformError, match="skip"):
        count_laps("tdc_bench_counts_skip.txt", 1000e-12, 870e-12)


def test_counts_at_twice_the_ring_lap_fail():
    with pytest.raises(wave.WaveformError, match="against a lap"):
        count_laps("tdc_bench_counts.txt", 500e-12, 870e-12)


# ---- front-end zero ----------------------------------------------------------------------
def test_sign_zero_known_flip():
    assert tdc.sign_zero((CASES / "tdc_bench_sign.log").read_text()) == pytest.approx(3.28125)


@pytest.mark.parametrize("name, match", [
    ("tdc_bench_sign_undecided.log", "undecided"),
    ("tdc_bench_sign_short.log", "runs"),
    ("tdc_bench_sign_garbled.log", "not a number"),
    ("tdc_bench_sign_swapped.log", "read ref first"),
    ("tdc_bench_sign_off_path.log", "bisection gives"),
])
def test_sign_zero_bad_logs_fail(name, match):
    with pytest.raises(wave.WaveformError, match=match):
        tdc.sign_zero((CASES / name).read_text())


def test_sign_zero_empty_log_fails():
    with pytest.raises(wave.WaveformError):
        tdc.sign_zero("")


# ---- the fixed set -----------------------------------------------------------------------
def test_lap_boundaries_at_stage_edges_six_and_twenty():
    t_s = 600.0 / 14
    assert tdc.lap_boundaries(600.0) == pytest.approx([(6 - tdc.SAMPLE_EDGES) * t_s, (20 - tdc.SAMPLE_EDGES) * t_s])
    assert tdc.lap_boundaries(1000.0) == pytest.approx([(6 - tdc.SAMPLE_EDGES) * 1000.0 / 14])


def test_set_b_boundaries_halves_and_saturation_edge():
    t_s = 600.0 / 14
    b, pairs = tdc.set_b(10.0, 600.0)
    first, second = tdc.lap_boundaries(600.0)
    for k, (edge, sign) in enumerate([(first, 1), (first, -1), (second, 1), (second, -1)]):
        want = [sign * x for x in (edge - t_s / 2, edge - 5.0, edge + 5.0, edge + t_s / 2)]
        assert b[4 * k:4 * k + 4] == pytest.approx(want)
    assert pairs == [(i, i + 1) for k in range(4) for i in range(4 * k, 4 * k + 3)]
    assert [sorted(run) for run in tdc.ladders(pairs)] == [list(range(4 * k, 4 * k + 4)) for k in range(4)]
    assert b[16:20] == [150.0, -150.0, 450.0, -450.0]
    assert b[20:] == [1270.0, 1290.0, -1280.0, -1270.0, -1290.0, 1280.0]


def test_set_b_leaves_out_a_boundary_input_beyond_the_range():
    b, pairs = tdc.set_b(10.0, 14 * 1290.0 / 19.8)      # second boundary 12.6 ps under the range's end
    assert max(abs(x) for x in b[:14]) <= tdc.RANGE_PS
    assert len(b) == 14 + 10 and len(pairs) == 3 + 3 + 2 + 2


def test_inputs_after_a_saturated_one_of_the_other_sign():
    a = tdc.set_a()
    b, _ = tdc.set_b(10.0, 600.0)
    after = [(x, y) for seq in (a, b) for x, y in zip(seq, seq[1:])
             if x is not None and abs(x) > tdc.RANGE_PS and y is not None and y * x < 0]
    assert sorted(y for _, y in after) == [-1280.0, -5.0, 5.0, 1280.0]


def test_set_a_holds_the_slow_loop_sequence_and_small_inputs_both_signs():
    a = tdc.set_a()
    assert a[:8] == [-5.0, -5.0, -5.0, -99.0, -68.0, -53.0, -40.0, -30.0]
    assert a[-1] is None
    for x in tdc.SMALL_PS:
        assert x in a and -x in a


# ---- decks ----------------------------------------------------------------------------
def test_div_pulses_must_not_overlap():
    tdc.inputs_text([2000.0, -5.0])
    with pytest.raises(ValueError):
        tdc.inputs_text([2000.0, -4000.0])


def test_deck_sections_are_replaced_and_a_missing_one_fails():
    text = tdc.set_sections(tdc.CONV_DECK.read_text(), {"inputs": "Vref refs 0 0"})
    assert "Vref refs 0 0" in text and "Vdiv" not in text and "Xtdc" in text
    with pytest.raises(ValueError, match="no section"):
        tdc.set_sections(tdc.CONV_DECK.read_text(), {"nokit": ""})


def deck_cards(text):
    cards = []
    for ln in text.splitlines():
        if ln.startswith("+") and cards:
            cards[-1] += " " + ln[1:].strip()
        elif ln.strip() and not ln.startswith("*"):
            cards.append(ln.strip())
    return cards


def test_conversion_deck_follows_the_port_list():
    x = [c for c in deck_cards(tdc.CONV_DECK.read_text()) if c.startswith("Xtdc")]
    assert len(x) == 1
    ports = tdc_core.level_ports()
    want = " ".join(ports).replace(" cal ta_en chop rep_en tc0 tc1 tc2 tc3 tc4 tc5 ", " cal ta_en z z z z z z z vdd ")
    assert x[0].split() == ["Xtdc"] + want.split() + ["tdc"]


def test_conversion_deck_defaults_are_the_benchs_at_typ():
    cards = deck_cards(tdc.CONV_DECK.read_text())
    nodeset = [c for c in cards if c.startswith(".nodeset")]
    assert nodeset and nodeset[0].split() == tdc_core.nodesets(1.2, "xtdc.").split()
    inputs, _ = tdc.inputs_text(list(tdc.LOOP_PS))
    for card in deck_cards(inputs):
        assert " ".join(card.replace("PWL(", "PWL( ").split()) in [" ".join(c.replace("PWL(", "PWL( ").split())
                                                                    for c in cards]

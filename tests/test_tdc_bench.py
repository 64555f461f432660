# ============================================================================
# test_tdc_bench.py  tdc bench measures and decks, known answers
# ============================================================================
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tdc  # noqa: E402
import tdc_core  # noqa: E402
from millv import wave  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
R_PS, T_F_PS = 13.18, 887.0          # the slow corner's figures the misread was decoded with
T_REF = [2000.0, 12000.0, 22000.0]


def row(dt, got, t_en=5e-9, hold=1e-9):
    return {"dt": dt, "got": got, "t_en": t_en, "hold": hold, "word": None, "wrong": tdc.verdict(dt, got, R_PS)}


# ---- readings of captured words ------------------------------------------------------
def conv_rows(name, dts=(-68.0, -53.0, None)):
    w = wave.read_wrdata(CASES / name)
    return tdc.rows_from_wave(w, VDD, T_REF, list(dts), R_PS, T_F_PS)


def test_word_read_one_slow_lap_off():
    # m = 14 (3 - 1) + 11 = 39, n = 14 (2 - 1) + 5 = 19, c = 1: 28 R + (6/7) T_f less R/2
    rows = conv_rows("tdc_bench_conv.txt")
    assert rows[0]["got"] == pytest.approx(-(28 * R_PS + 6 / 7 * T_F_PS - R_PS / 2), abs=1e-6)
    assert rows[0]["wrong"].startswith("off by -8")


def test_word_read_right_through_the_half_lap_count():
    # phi 13 takes the Johnson count: lap 2, m = 25, c = 0: 14 R - T_f / 7 less R/2
    rows = conv_rows("tdc_bench_conv.txt")
    assert rows[1]["got"] == pytest.approx(-(14 * R_PS - T_F_PS / 7 - R_PS / 2), abs=1e-6)
    assert rows[1]["wrong"] is None


def test_lap_counts_that_disagree_are_no_conversion():
    word = dict(conv_rows("tdc_bench_conv.txt")[1]["word"], nfb1=0, nfb0=1)
    assert tdc.reading(word, R_PS, T_F_PS) is None


def test_period_without_div_reads_saturated_ref_first():
    rows = conv_rows("tdc_bench_conv.txt")
    assert rows[2]["got"] == math.inf and rows[2]["wrong"] is None


def test_figures_from_the_captured_words():
    figures, notes = tdc.conversion_figures(conv_rows("tdc_bench_conv.txt"), [(0, 1)], R_PS)
    assert figures["wrong_conversions"] == 1
    assert figures["tdc_en_ns"] == pytest.approx(6.4, abs=1e-3)
    assert figures["capture_hold_ps"] == pytest.approx(300.0, abs=0.5)     # th12 late in the second period
    assert figures["lap_jump_max_steps"] == pytest.approx(abs((-51.216 + 1122.7357) - 15.0) / R_PS, abs=1e-3)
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
    (1280.0, math.inf, False),                    # the range's end must convert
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
def test_set_b_boundaries_halves_and_saturation_edge():
    b, pairs = tdc.set_b(10.0, 600.0)
    assert b[:8] == [595.0, 605.0, -595.0, -605.0, 1195.0, 1205.0, -1195.0, -1205.0]
    assert pairs == [(0, 1), (2, 3), (4, 5), (6, 7)]
    assert b[8:12] == [150.0, -150.0, 450.0, -450.0]
    assert b[12:] == [1270.0, 1290.0, -1280.0, -1270.0, -1290.0, 1280.0]
    b, pairs = tdc.set_b(13.0, 1070.0)
    assert len(pairs) == 2 and b[:4] == [1063.5, 1076.5, -1063.5, -1076.5]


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

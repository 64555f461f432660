# ============================================================================
# test_frontend.py  arbiter and prelogic bench helpers, known answers
# ============================================================================
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import frontend as fe  # noqa: E402
from millv import ngspice, wave  # noqa: E402

CASES = ROOT / "tests" / "cases"


def table(name):
    rows = []
    for ln in (CASES / name).read_text().splitlines():
        if ln.strip() and not ln.startswith("#"):
            rows.append(ln.split())
    return rows


def test_gray_code_hand_written():
    for n, g in table("fe_gray_cases.txt"):
        bits = [int(c) for c in reversed(g)]          # LSB first, as the ports nfa0..nfa4
        assert fe.gray_to_int(bits) == int(n)
        assert fe.int_to_gray(int(n)) == int(g, 2)


def test_gray_counts_change_one_bit():
    for n in range(30):
        assert bin(fe.int_to_gray(n) ^ fe.int_to_gray(n + 1)).count("1") == 1


def test_garbled_waveform_fails():
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(CASES / "fe_garbled_wrdata.txt")
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(CASES / "fe_time_not_rising.txt")
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(CASES / "fe_no_such_file.txt")


def test_failed_measurement_fails():
    text = (CASES / "fe_failed_meas.log").read_text()
    with pytest.raises(wave.WaveformError):
        fe.meas_values(text, ["vq", "vqb"])


def test_tap_arbiters_take_the_arm_port():
    for kind, arm in (("b", "armb"), ("c", "arm")):
        line = next(ln for ln in (ROOT / "spice" / f"arbiter_{kind}.sp").read_text().splitlines()
                    if ln.startswith(".subckt"))
        assert line.split()[1:] == [f"arbiter_{kind}", "a", "b", arm, "q", "vdd", "gnd"]
        body = fe.arbiter_body(kind, 10.0)
        assert f"X1 a b arm q vdd 0 arbiter_{kind}" in body
        assert "qb" not in body


@pytest.mark.parametrize("kind", ["a", "b", "c"])
def test_arbiter_grant_flips_with_swapped_inputs(kind, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    ctx = ngspice.Context("frontend_test", ["arbiter_a", "arbiter_b", "arbiter_c"], corner="typ")
    ctx.folder = tmp_path
    assert fe.arbiter_decision(ctx, kind, +20.0, "p") == 1     # a first
    assert fe.arbiter_decision(ctx, kind, -20.0, "n") == -1    # b first

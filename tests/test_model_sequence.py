# ============================================================================
# test_model_sequence.py  step form against the logic bench's cold starts
# ============================================================================
import os
import pathlib
import re
import subprocess
import sys

import pytest

from model import plant, steps

ROOT      = pathlib.Path(__file__).resolve().parent.parent
PLANTS    = ("typ", "slow", "fast")
TOLERANCE = 0.10
CASE_LINE = re.compile(r"^case cold_start_n(\d+) at (\w+): (?:pass|fail) \((.*)\)$")
LOCK_TIME = re.compile(r"\block ([0-9.]+) us\b")


@pytest.fixture(scope="module")
def logic_bench(tmp_path_factory):
    """Lock times (us) of the logic bench's cold starts by (plant, N), and its output."""
    work = tmp_path_factory.mktemp("logic")
    cases = ",".join(f"cold_start_n{n}" for n in steps.COLD_STARTS)
    env = {**os.environ, "SIGNOFF_DIR": str(work), "PYTHONPATH": str(ROOT)}
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--cases", cases,
                          "--plants", ",".join(PLANTS)], cwd=ROOT, env=env, capture_output=True, text=True)
    times = {}
    for line in out.stdout.splitlines():
        case = CASE_LINE.match(line)
        if case:
            lock = LOCK_TIME.search(case.group(3))
            times[(case.group(2), int(case.group(1)))] = float(lock.group(1)) if lock else None
    return times, out.stdout + out.stderr


@pytest.mark.parametrize("corner", PLANTS)
@pytest.mark.parametrize("n", steps.COLD_STARTS)
def test_cold_start_within_ten_percent(logic_bench, corner, n):
    times, log = logic_bench
    rtl_us = times.get((corner, n))
    assert rtl_us is not None, f"logic bench gave no lock time for N {n} at {corner}:\n{log[-3000:]}"
    model_us = steps.lock_time_us(plant.figures(corner), n)
    assert abs(model_us / rtl_us - 1) <= TOLERANCE, \
        f"N {n} at {corner}: step form {model_us:.2f} us, logic bench {rtl_us:.2f} us"

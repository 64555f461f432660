# ============================================================================
# test_logic_bench.py  bring-up code and the logic bench's harness
# ============================================================================
import ctypes
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

READ = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_uint8)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_uint8, ctypes.c_uint16)

ID, CTRL, STATUS = 0x0, 0x1, 0x2
LOCKED, N_REFUSED, ERROR = 1 << 4, 1 << 6, 1 << 7


@pytest.fixture(scope="module")
def lib():
    logic.build_c()
    lib = ctypes.CDLL(str(logic.LIBC))
    lib.mv_message.restype = ctypes.c_char_p
    return lib


class Device:
    """Register file that locks after a number of STATUS reads, or fails with an error code."""

    def __init__(self, lock_after=5, error=0, ident=0x4D01):
        self.regs = {ID: ident, CTRL: 0x0058, STATUS: 0}
        self.lock_after, self.error, self.reads, self.writes = lock_after, error, 0, []

    def read(self, addr):
        if addr == STATUS:
            self.reads += 1
            if self.error and self.reads >= 3:
                self.regs[STATUS] = ERROR | (self.error << 8) | 9
            elif not self.error and self.reads >= self.lock_after:
                self.regs[STATUS] = LOCKED | 7
        return self.regs.get(addr, 0)

    def write(self, addr, data):
        self.writes.append((addr, data))
        if addr == CTRL:
            if (data >> 2) & 3 == 3:
                self.regs[STATUS] |= N_REFUSED
                data = (data & ~0xC) | (self.regs[CTRL] & 0xC)
            self.regs[CTRL] = data & ~1
        elif addr == STATUS:
            self.regs[STATUS] &= ~(data & 0x2060)

    def callbacks(self):
        return READ(self.read), WRITE(self.write)


def test_bringup_locks_and_writes_nsel(lib):
    dev = Device(lock_after=7)
    assert lib.mv_bringup(*dev.callbacks(), 28, 100) == 0
    assert (CTRL, 0x0071 | (1 << 2)) in dev.writes
    assert b"locked at N 28" in lib.mv_message()


def test_bringup_reports_calibration_error(lib):
    dev = Device(error=1)
    assert lib.mv_bringup(*dev.callbacks(), 32, 100) == 4
    assert b"ring calibration" in lib.mv_message()


def test_bringup_gives_up_after_polls(lib):
    dev = Device(lock_after=1000)
    assert lib.mv_bringup(*dev.callbacks(), 24, 50) == 5
    assert dev.reads == 50


def test_bringup_refuses_bad_n_and_id(lib):
    dev = Device()
    assert lib.mv_bringup(*dev.callbacks(), 30, 100) == 2
    assert not dev.writes
    dev = Device(ident=0x1234)
    assert lib.mv_bringup(*dev.callbacks(), 32, 100) == 1


def test_reserved_nsel_is_reported(lib):
    dev = Device()
    dev.regs[CTRL] = 0x0078
    assert lib.mv_write_nsel(*dev.callbacks(), 3) == 3
    assert dev.regs[CTRL] & 0xC == 0x8
    assert lib.mv_write_nsel(*dev.callbacks(), 1) == 0


def test_missing_case_counts_as_failure():
    got = {"reset": {"ok": True, "detail": "d"}, "cal_error": {"ok": False, "detail": "d"}}
    lines, failures = logic.tally(["reset", "cal_error", "reserved_n"], got, "log", "slow")
    assert failures == 2
    assert lines[0] == "case reset at slow: pass (d)"
    assert lines[2].startswith("case reserved_n at slow: fail (no result")


def test_cases_run_by_plant_in_the_bench_order():
    assert list(logic.CASES) == ["typ", "slow", "fast"]
    for corner in ("slow", "fast"):
        assert logic.CASES[corner] == ["cold_start_n24", "cold_start_n28", "cold_start_n32", "acquire_phases"]
    assert logic.CASES["typ"][-1] == "acquire_phases" and len(logic.CASES["typ"]) == 19
    plan = logic.select(["acquire_phases", "reset", "cold_start_n28"], ["fast", "typ"])
    assert plan == {"typ": ["reset", "cold_start_n28", "acquire_phases"],
                    "fast": ["cold_start_n28", "acquire_phases"]}


@pytest.mark.parametrize("cases, corners", [(["reset"], ["nocorner"]), (["no_such_case"], ["typ"]),
                                            (["reset"], ["slow"]), ([], ["typ"])],
                         ids=["unknown_plant", "unknown_case", "case_not_at_plant", "nothing"])
def test_bench_plan_refuses_what_cannot_run(cases, corners):
    with pytest.raises(ValueError):
        logic.select(cases, corners)


def test_reset_case_in_icarus(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--cases", "reset"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "case reset at typ: pass" in out.stdout
    assert "failures = 0" in out.stdout


# ---- per-cycle measures -------------------------------------------------------

def test_loop_delay_counts_from_the_step():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import measure
    before = [2.0, -1.0, 1.5, -2.0, 0.5] * 4
    after = [0.0, -300.0, -299.0, -301.0, -300.5, -265.0, -230.0]
    d, moves, _ = measure.loop_delay(before, after, 300.0)
    assert d == 4 and moves[0] == pytest.approx(-300.0)
    after = [0.0, -300.0, -299.0, -260.0, -225.0]
    assert measure.loop_delay(before, after, 300.0)[0] == 2
    assert measure.loop_delay(before, [0.0, 1.0, 2.0, 40.0], 300.0)[0] is None
    assert measure.loop_delay(before, [0.0, -300.0, -299.0, -301.0], 300.0)[0] is None
    with pytest.raises(ValueError):
        measure.loop_delay([], after, 300.0)


def test_loss_latency_from_first_saturated_sample():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import measure
    sat = [0, 0, 1, 1, 1, 1, 1, 1]
    assert measure.loss_latency(sat, [1, 1, 1, 1, 1, 1, 0, 0]) == 4
    assert measure.loss_latency([False, True, True], [1, 1, 0]) == 1
    assert measure.loss_latency([0, 0, 0], [1, 1, 0]) is None
    assert measure.loss_latency(sat, [1] * 8) is None


def test_start_phases_span_the_period_and_both_sides_of_the_range():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import measure
    phases = measure.start_phases(20)
    assert phases[0] == -4750.0 and phases[-1] == 4750.0 and len(phases) == 20
    assert np.allclose(np.diff(phases), 500.0)
    assert sum(p > 1280.0 for p in phases) == 7 and sum(p < -1280.0 for p in phases) == 7
    assert measure.start_phases(16)[:2] == [-4687.5, -4062.5]
    with pytest.raises(ValueError):
        measure.start_phases(1)


def test_phase_step_moves_the_error_to_the_target():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import measure
    # delaying ref by the step lowers the error by it, modulo one period
    assert measure.phase_step(-2300.0, 4750.0) == pytest.approx(2950.0)
    assert measure.phase_step(250.0, -250.0) == pytest.approx(500.0)
    assert measure.phase_step(-250.0, 250.0) == pytest.approx(9500.0)
    for now, target in ((-2300.0, 4750.0), (1200.0, -4750.0), (0.0, 0.0)):
        moved = (now - measure.phase_step(now, target) + 5000.0) % 10000.0 - 5000.0
        assert moved == pytest.approx(target)


# ---- plants ------------------------------------------------------------------------

def plant_modules():
    """plant_hook and model.plant, with the model package ahead of benches/model.py."""
    sys.path[:0] = [str(ROOT / "tests" / "logic"), str(ROOT)]
    import plant_hook
    from model import plant
    return plant_hook, plant


def test_corner_figures_as_measured():
    _, plant = plant_modules()
    assert plant.figures("typ") is plant.TYP
    assert (plant.SLOW["r_s"], plant.SLOW["tf_over_r"], plant.SLOW["band"], plant.SLOW["fine"]) == \
        (12.870e-12, 67.81, 55, 105.686)
    assert (plant.SLOW["k_fine"], plant.SLOW["band_step"]) == (595.6e3, 0.01087)
    assert (plant.FAST["r_s"], plant.FAST["tf_over_r"], plant.FAST["band"], plant.FAST["fine"]) == \
        (10.826e-12, 47.14, 23, 105.823)
    assert (plant.FAST["k_fine"], plant.FAST["band_step"]) == (860.7e3, 0.01369)
    with pytest.raises(ValueError):
        plant.figures("nocorner")


@pytest.mark.parametrize("corner, t_s, t_f", [("typ", 58.976, 47.003), ("slow", 75.207, 62.337),
                                              ("fast", 47.279, 36.453)])
def test_stage_delays_by_corner(corner, t_s, t_f):
    plant_hook, _ = plant_modules()
    ts, tf = plant_hook.stage_delays(corner)
    assert (ts * 1e12, tf * 1e12) == (pytest.approx(t_s, abs=1e-3), pytest.approx(t_f, abs=1e-3))
    assert plant_hook.r_s(corner) == pytest.approx(ts - tf)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_dco_table_by_corner(corner, tmp_path):
    plant_hook, plant = plant_modules()
    fig = plant.figures(corner)
    dco = plant_hook.dco(corner)
    band, fine = fig["band"], fig["fine"]
    assert dco.frequency(band, fine) == pytest.approx(3.2e9, rel=1e-12)
    assert dco.k_fine(band) == pytest.approx(fig["k_fine"], rel=1e-9)
    assert dco.frequency(band + 1, fine) / dco.frequency(band, fine) == pytest.approx(1 + fig["band_step"])
    table = tmp_path / "table.hex"
    plant_hook.write_table(table, dco)
    rows = table.read_text().split()
    assert len(rows) == 64 * 256
    assert int(rows[band * 256 + 128], 16) == round(dco.frequency(band, 128))
    # the target sits half a band step above the band that holds 2.4 GHz, 20 bands below at typ
    shifted = plant_hook.dco(corner, 0.5, 2.4e9)
    low = band + round(np.log(0.75) / np.log1p(fig["band_step"]))
    assert band - low == {"typ": 20, "slow": 27, "fast": 21}[corner]
    assert shifted.frequency(low, 128) * (1 + fig["band_step"]) ** 0.5 == pytest.approx(2.4e9, rel=1e-12)


def test_register_map_from_the_header(tmp_path):
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import regmap
    mv = regmap.header_values()
    assert (mv["ID"], mv["REG_CTRL"], mv["REG_STATUS"], mv["REG_BAND_STEP"]) == (0x4D01, 0x1, 0x2, 0xC)
    assert (mv["CTRL_NSEL_MASK"], mv["STATUS_ERR_MASK"], mv["STATUS_STICKY"]) == (0xC, 0x700, 0x2060)
    assert (mv["LOCKED"], mv["ERROR"], mv["CAL_ERROR"]) == (7, 9, 4)
    garbled = tmp_path / "garbled.h"
    garbled.write_text("#define NOTHING 1\n")
    with pytest.raises(ValueError):
        regmap.header_values(garbled)


# ---- behavioural plant ---------------------------------------------------------

CASES = ROOT / "tests" / "cases"


def icarus(tmp_path, top, sources, *plusargs):
    vvp = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(vvp), *map(str, sources)], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, timeout=60).stdout
    assert "END" in out
    return out.splitlines()


def test_dco_plant_restart_period_and_high_time(tmp_path):
    table = tmp_path / "table.hex"
    table.write_text("".join(f"{int(3.2e9 + 1e6 * (i % 256)):09x}\n" for i in range(64 * 256)))
    lines = icarus(tmp_path, "logic_tb_dco_plant",
                   [CASES / "logic_tb_dco_plant.sv", ROOT / "tests" / "logic" / "dco_plant.sv"],
                   f"+dco_table={table}")
    rises = [float(x.split()[1]) for x in lines if x.startswith("R ")]
    falls = [float(x.split()[1]) for x in lines if x.startswith("F ")]
    # 810 ps + 21 periods of 312.5 ps; N 28 from 31 ns; 3.3 GHz from 41 ns; stopped at 60 ns
    assert rises == pytest.approx([9372.5, 19372.5, 29372.5, 38325.938, 46891.818, 55376.667], abs=1e-2)
    assert [f - r for r, f in zip(rises, falls)] == pytest.approx([5000.0] * 3 + [3750.0] + [3636.364] * 2,
                                                                  abs=1e-2)


def test_dco_plant_needs_its_table(tmp_path):
    lines = icarus(tmp_path, "logic_tb_dco_plant",
                   [CASES / "logic_tb_dco_plant.sv", ROOT / "tests" / "logic" / "dco_plant.sv"],
                   f"+dco_table={tmp_path / 'missing.hex'}")
    assert not [x for x in lines if x.startswith("R ")]


def test_replica_race_follows_code_and_chop(tmp_path):
    lines = icarus(tmp_path, "logic_tb_replica", [CASES / "logic_tb_replica.sv", ROOT / "benches/behav/tdc_behav.sv"])
    rows = [tuple(map(int, x.split()[1:])) for x in lines if x.startswith("U ")]
    up = {(chop, tc): bit for rep_en, chop, tc, bit in rows[2:-2]}
    # gain 2 + (tc - 29.4) / 100 against 2 tau with a 3 ps offset at tau 75 ps: 33.4 and 25.4
    assert [up[0, tc] for tc in range(20, 41, 2)] == [1] * 7 + [0] * 4
    assert [up[1, tc] for tc in range(20, 41, 2)] == [0] * 3 + [1] * 8
    assert rows[0][0] == 0 and rows[0][3] == 0 and rows[-1][:1] == (0,) and rows[-1][3] == 0

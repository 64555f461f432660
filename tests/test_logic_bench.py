# ============================================================================
# test_logic_bench.py  bring-up code and the logic bench's harness
# ============================================================================
import ctypes
import os
import pathlib
import subprocess
import sys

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
    lines, failures = logic.tally(["reset", "cal_error", "reserved_n"], got, "log")
    assert failures == 2
    assert lines[2].startswith("case reserved_n: fail (no result")


def test_reset_case_in_icarus(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--cases", "reset"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "case reset: pass" in out.stdout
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
    e = [3, -2, 1023, 1023, 1023, 1023, 1023, 1023]
    assert measure.loss_latency(e, [1, 1, 1, 1, 1, 1, 0, 0]) == 4
    assert measure.loss_latency([-v for v in e], [1, 1, 1, 1, 1, 1, 1, 0]) == 5
    assert measure.loss_latency([3, -2, 5], [1, 1, 0]) is None
    assert measure.loss_latency(e, [1] * 8) is None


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

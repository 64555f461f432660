# ============================================================================
# test_logic_power.py  known answers for the logic's power from a replayed lock
# ============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_power as lp  # noqa: E402

PowerError = lp.PowerError
CYCLES = 48
LOCK_CYCLE = 8

# A toggle flop of kit cells with the logic's name and its two clock ports; the record runs
# tdc_en with clk
TOGGLE = """module adpll_logic (clk, rst_n, tdc_en, q);
  input clk;
  input rst_n;
  input tdc_en;
  output q;
  wire d;
  sg13g2_inv_1 u_inv (.A(q), .Y(d));
  sg13g2_dfrbpq_1 u_flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
endmodule
"""


def toggle_record(cycles=CYCLES, lock=LOCK_CYCLE, end=True, flip=None):
    """Record of the toggle flop: reset for two cycles, then q toggles at every rising edge.
    flip names a rising edge whose expected q is inverted."""
    lines = ["in clk:1 rst_n:1 tdc_en:1", "out q:1"]
    q, rst = "x", "0"
    for k in range(cycles):
        t_rise, t_fall = 5000 + 10000 * k, 10000 + 10000 * k
        if k == lock:
            lines.append(f"lock {t_rise:.3f}")
        seen = q if rst == "1" or k > 0 else "x"
        if flip == k:
            seen = "1" if seen == "0" else "0"
        lines.append(f"{t_rise:.3f} 1{rst}1 {seen}")
        if rst == "1":
            q = "1" if q == "0" else "0"
        else:
            q = "0"
        if k == 2:
            rst = "1"
        lines.append(f"{t_fall:.3f} 0{rst}0 {q}")
    if end:
        lines.append(f"end {10000 * cycles + 1000:.3f}")
    return "\n".join(lines) + "\n"


def write(tmp, text, name="ports.rec"):
    path = tmp / name
    path.write_text(text)
    return path


# ---- record ------------------------------------------------------------------

def test_record_reads_fields_events_and_lock(tmp_path):
    rec = lp.read_record(write(tmp_path, toggle_record()))
    assert rec.inputs == [("clk", 1), ("rst_n", 1), ("tdc_en", 1)] and rec.outputs == [("q", 1)]
    assert len(rec.events) == 2 * CYCLES
    assert rec.lock_ps == 5000 + 10000 * LOCK_CYCLE and rec.end_ps == 10000 * CYCLES + 1000
    assert rec.events[0] == (5000.0, "101", "x")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("end ", "stop "), "unreadable"),
    (lambda t: t.rsplit("end ", 1)[0], "no end line"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("lock")), "never showed"),
    (lambda t: t.replace(" 111 ", " 11 ", 1), "unreadable"),
    (lambda t: t.replace(" 111 ", " 1q1 ", 1), "unreadable"),
    (lambda t: t.replace("in clk:1", "in clk:one"), "bad field"),
    (lambda t: t.replace("out q:1", "outputs q:1"), "'out' field"),
    (lambda t: t.replace("25000.000 1", "2500.000 1", 1), "time goes back"),
    (lambda t: t.replace("25000.000 1", "2.5e4x 1", 1), "bad time"),
    (lambda t: t + "15.000 111 1\n", "after the end"),
    (lambda t: t.split("\n", 1)[0], "lines"),
])
def test_record_flaws_fail(tmp_path, change, message):
    path = write(tmp_path, change(toggle_record()))
    with pytest.raises(PowerError, match=message):
        lp.read_record(path)


def test_record_too_short_after_lock_fails(tmp_path):
    path = write(tmp_path, toggle_record(lock=CYCLES - 10))
    with pytest.raises(PowerError, match="cycles after lock"):
        lp.read_record(path)


def test_record_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lp.read_record(tmp_path / "none.rec")


def test_stimulus_flags(tmp_path):
    rec = lp.read_record(write(tmp_path, toggle_record()))
    checks = lp.write_stimulus(rec, tmp_path / "s.stim")
    rows = [ln.split() for ln in (tmp_path / "s.stim").read_text().splitlines()]
    assert checks == CYCLES - 1                        # the first rise has no level before it
    assert rows[0] == ["5000000", "0", "0", "101", "0", "0"]
    assert rows[2] == ["15000000", "0", "1", "101", "0", "1"]
    dumps = [k for k, r in enumerate(rows) if r[1] == "1"]
    assert dumps == [2 * LOCK_CYCLE]


# ---- replay and OpenSTA on a toggle flop ----------------------------------------

@pytest.fixture(scope="module")
def replayed(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("replay")
    net = write(tmp, TOGGLE, "toggle.v")
    rec = lp.read_record(write(tmp, toggle_record()))
    edges = lp.replay(tmp, rec, net)
    return tmp, net, edges


def test_replay_agrees_and_dumps_from_lock(replayed):
    tmp, _, edges = replayed
    assert edges == CYCLES - 1
    toggles, span = lp.vcd_transitions(tmp / "lock.vcd", "tb_replay.u_dut", ("clk", "q"))
    cycles = CYCLES - LOCK_CYCLE
    assert span == (10000 * CYCLES - (5000 + 10000 * LOCK_CYCLE)) * 1000
    assert toggles == {"clk": 2 * cycles - 1, "q": cycles - 1}


def test_replay_mismatch_fails(tmp_path):
    net = write(tmp_path, TOGGLE, "toggle.v")
    rec = lp.read_record(write(tmp_path, toggle_record(flip=20)))
    with pytest.raises(PowerError, match="disagrees with the RTL at 1 of"):
        lp.replay(tmp_path, rec, net)


def test_power_from_the_vcd(replayed):
    tmp, net, _ = replayed
    log = lp.run_sta(tmp, "power", lp.sta_script(net, tmp / "lock.vcd"))
    annotated, from_vcd, none = lp.check_annotation(log)
    assert annotated == from_vcd > 0 and none == 0
    assert 0.0 < lp.total_mw(log) < 0.05


# ---- logs ----------------------------------------------------------------------

REPLAY_OK = "DUMP 85000.000\nREPLAYED 47 checks 0 mismatches at 480000.000 ps\n"


def test_replay_log(tmp_path):
    vcd = write(tmp_path, "$date\n", "lock.vcd")
    assert lp.check_replay(REPLAY_OK, 47, vcd) == 47
    with pytest.raises(PowerError, match="did not finish"):
        lp.check_replay("DUMP 85000.000\n", 47, vcd)
    with pytest.raises(PowerError, match="checked 47 edges of 48"):
        lp.check_replay(REPLAY_OK, 48, vcd)
    with pytest.raises(PowerError, match="disagrees"):
        lp.check_replay(REPLAY_OK.replace(" 0 mismatches", " 2 mismatches"), 47, vcd)
    with pytest.raises(PowerError, match="no VCD"):
        lp.check_replay(REPLAY_OK, 47, tmp_path / "none.vcd")


ANNOTATION = """Annotated 1000 pin activities.
Not
vcd               1000
unannotated          0
"""


def test_annotation_log():
    assert lp.check_annotation(ANNOTATION) == (1000, 1000, 0)
    with pytest.raises(PowerError, match="no annotation count"):
        lp.check_annotation(ANNOTATION.replace("Annotated", "Read"))
    with pytest.raises(PowerError, match="unannotated against"):
        lp.check_annotation(ANNOTATION.replace("unannotated          0", "unannotated          2"))
    with pytest.raises(PowerError, match="no pin"):
        lp.check_annotation(ANNOTATION.replace("1000", "0"))
    with pytest.raises(PowerError, match="no vcd or unannotated row"):
        lp.check_annotation(ANNOTATION.replace("vcd ", "saif "))
    with pytest.raises(PowerError, match="clock or the time span"):
        lp.check_annotation("Warning 1452: clock clk vcd period 20.0 differs from SDC clock period 10.0\n"
                            + ANNOTATION)


REPORT = """Group                    Internal    Switching      Leakage        Total
------------------------------------------------------------------------
Sequential           3.000000e-03 1.000000e-04 1.000000e-06 3.101000e-03  80.0%
Combinational        5.000000e-04 2.000000e-04 2.000000e-06 7.020000e-04  19.0%
------------------------------------------------------------------------
Total                3.500000e-03 3.000000e-04 3.000000e-06 3.803000e-03 100.0%
"""


def test_power_report():
    assert lp.total_mw(REPORT) == pytest.approx(3.803)
    assert lp.power_groups(REPORT) == pytest.approx({"Sequential": 3.101, "Combinational": 0.702})
    with pytest.raises(PowerError, match="no Total row"):
        lp.total_mw(REPORT.replace("Total ", "Sum "))
    with pytest.raises(PowerError, match="unreadable Total row"):
        lp.total_mw(REPORT.replace("3.803000e-03", "-nan(x)"))
    assert lp.clock_net("Net clk\n Pin capacitance: 1.5-2.0\n Total capacitance: 1.6091-2.0111\n") == (
        1.6091, 2.0111)


def test_instance_power(tmp_path):
    path = write(tmp_path, "     Internal ...\n 1.0e-06 2.0e-07 1.0e-09 1.201e-06 _123_\n"
                           " 3.0e-06 0.0e+00 1.0e-09 3.001e-06 u_gain_gate.u_cell\n", "inst.txt")
    assert lp.instance_power(path) == {"_123_": 1.201e-06, "u_gain_gate.u_cell": 3.001e-06}
    with pytest.raises(PowerError, match="no instance rows"):
        lp.instance_power(write(tmp_path, "Internal Switching\n", "empty.txt"))


def test_blocks_follow_the_registers(tmp_path):
    net = write(tmp_path, """module adpll_logic (clk, gain_clk, a, e);
  input clk; input gain_clk; input a; output [1:0] e;
  wire _1_; wire _2_; wire \\u_gain.state[0] ;
  sg13g2_inv_1 _10_ (.A(a), .Y(_1_));
  sg13g2_dfrbpq_1 _11_ (.CLK(gain_clk), .D(_1_), .RESET_B(a), .Q(\\u_gain.state[0] ));
  sg13g2_nand2_1 _12_ (.A(a), .B(\\u_gain.state[0] ), .Y(_2_));
  sg13g2_dfrbpq_1 _13_ (.CLK(clk), .D(_2_), .RESET_B(a), .Q(e[0]));
  sg13g2_inv_1 _14_ (.A(a), .Y(_3_));
  sg13g2_dfrbpq_1 _15_ (.CLK(clk), .D(_3_), .RESET_B(a), .Q(e[1]));
  sg13g2_dfrbpq_1 _16_ (.CLK(gain_clk), .D(_3_), .RESET_B(a), .Q(\\u_gain.state[1] ));
  sg13g2_lgcp_1 \\u_gain_gate.u_cell  (.CLK(clk), .GATE(a), .GCLK(gain_clk));
endmodule
""", "blocks.v")
    label = lp.blocks(net)
    assert label["_11_"] == label["_10_"] == "u_gain"
    assert label["_13_"] == label["_12_"] == "u_calc"       # e is tdc_calc's output
    assert label["_14_"] == "shared"
    assert label["u_gain_gate.u_cell"] == "gates"
    rows = dict(lp.by_block({"_10_": 1e-6, "_12_": 2e-6, "_14_": 4e-6, "u_gain_gate.u_cell": 8e-6}, label))
    assert rows["gated calibration"] == pytest.approx(1e-3)
    assert rows["tdc_calc and capture"] == pytest.approx(2e-3)
    assert rows["shared logic"] == pytest.approx(4e-3)
    assert rows["clock gates"] == pytest.approx(8e-3)

# ============================================================================
# test_loop.py  known answers for the loop bench's measurements
# ============================================================================
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import loop_settle  # noqa: E402
import loop_trans  # noqa: E402
from millv import wave  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
F_DCO = 3.2e9


def square(t, edges, high=5e-9, edge=20e-12, vhi=VDD):
    """Trapezoids with rising 50% crossings at edges, each high for `high`."""
    y = np.zeros_like(t)
    for te in edges:
        up = np.clip((t - te) / edge + 0.5, 0, 1)
        down = np.clip((t - te - high) / edge + 0.5, 0, 1)
        y = np.maximum(y, up - down)
    return vhi * y


def put_bus(w, name, values, t, edges):
    """Bus bits at vdd, each value set 1 ns after its ref edge and held."""
    values = np.asarray(values)
    idx = np.clip(np.searchsorted(edges + 1e-9, t, side="right") - 1, 0, len(values) - 1)
    code = values[idx] & ((1 << len(loop.BUS[name])) - 1)
    for i, n in enumerate(loop.BUS[name]):
        w[f"v({n})"] = VDD * ((code >> i) & 1).astype(float)


def made_up_run(pe, t0=loop.T0, fine=130, e=-3, y=None, points=400001):
    """ref edges every 10 ns from t0, div edges pe[k] after them, codes a cycle."""
    n = len(pe)
    t = np.linspace(0, t0 + n * 10e-9, points)
    ref = t0 + 10e-9 * np.arange(n)
    w = {"time": t, "v(ref)": square(t, ref), "v(div)": square(t, ref + np.asarray(pe))}
    put_bus(w, "fine", np.broadcast_to(fine, n), t, ref)
    put_bus(w, "e", np.broadcast_to(e, n), t, ref)
    put_bus(w, "y", np.broadcast_to(128 * 256 if y is None else y, n), t, ref)
    return w


# ---- phase error ---------------------------------------------------------------

def test_phase_error_per_cycle():
    pe = np.linspace(-30e-12, 30e-12, 40)
    w = made_up_run(pe)
    got, r = loop.cycle_phase_errors(w["time"], w["v(ref)"], w["v(div)"], VDD / 2, 7e-9, 40)
    assert got == pytest.approx(pe, abs=0.05e-12)
    assert r[0] == pytest.approx(loop.T0, abs=1e-14)


def test_phase_error_sign_div_late_is_positive():
    w = made_up_run(np.full(12, 40e-12))
    got, _ = loop.cycle_phase_errors(w["time"], w["v(ref)"], w["v(div)"], VDD / 2, 7e-9, 10)
    assert np.all(got > 39e-12)
    w["v(ref)"], w["v(div)"] = w["v(div)"], w["v(ref)"]
    got, _ = loop.cycle_phase_errors(w["time"], w["v(ref)"], w["v(div)"], VDD / 2, 7e-9, 10)
    assert np.all(got < -39e-12)


def test_phase_error_needs_every_cycle():
    w = made_up_run(np.zeros(30))
    with pytest.raises(wave.WaveformError):
        loop.cycle_phase_errors(w["time"], w["v(ref)"], w["v(div)"], VDD / 2, 7e-9, 40)


def test_missing_divider_edge_fails():
    w = made_up_run(np.zeros(40))
    t = w["time"]
    w["v(div)"] = np.where((t > 100e-9) & (t < 110e-9), 0.0, w["v(div)"])
    with pytest.raises(wave.WaveformError):
        loop.cycle_phase_errors(t, w["v(ref)"], w["v(div)"], VDD / 2, 7e-9, 40)


# ---- lock and static error ------------------------------------------------------

def test_lock_decision_before_the_step():
    span = loop_settle.WIN_LOCK
    pe = np.zeros(40)
    pe[20:] = -100e-12                   # after the step: not judged
    assert loop.is_locked(pe, span) == 1
    pe[19] = 20.5e-12
    assert loop.is_locked(pe, span) == 0
    pe[19] = -20e-12                     # on the limit counts as within
    assert loop.is_locked(pe, span) == 1
    pe[10] = -21e-12
    assert loop.is_locked(pe, span) == 0
    pe[10] = 0.0
    pe[9] = 50e-12                       # before the window
    assert loop.is_locked(pe, span) == 1


def test_lock_needs_the_whole_window():
    with pytest.raises(wave.WaveformError):
        loop.is_locked(np.zeros(18), (10, 20))


def test_static_error_keeps_the_largest_sum_with_its_sign():
    offsets = np.linspace(-8e-12, 9e-12, 10)
    assert loop.static_error(-8e-12, offsets) == pytest.approx(-16e-12)
    assert loop.static_error(4e-12, [-3e-12, 6e-12]) == pytest.approx(10e-12)
    assert loop.static_error(4e-12, [6e-12, -3e-12]) == pytest.approx(10e-12)
    assert loop.static_error(-4e-12, [3e-12, -6e-12]) == pytest.approx(-10e-12)
    with pytest.raises(ValueError):
        loop.static_error(0.0, [])


def test_settle_analysis():
    pe = np.full(40, 3e-12)
    pe[20:] = -97e-12
    fine = np.arange(40) + 100
    e = np.where(np.arange(40) % 2, 5, -7)
    y = 120 * 256 + np.arange(40) * 3
    w = made_up_run(pe, fine=fine, e=e, y=y)
    res = loop_settle.analyse(w, VDD)
    assert res["locked"] == 1
    assert res["mean_static"] == pytest.approx(3e-12, abs=0.05e-12)
    assert list(res["fine"]) == list(np.concatenate([[100], fine[:-1]]))
    assert list(res["e"][1:]) == list(e[:-1])
    assert res["y"][5] == pytest.approx((120 * 256 + 12) / 256)
    w = made_up_run(np.where(np.arange(40) == 15, 25e-12, 3e-12))
    assert loop_settle.analyse(w, VDD)["locked"] == 0


# ---- divider counts ---------------------------------------------------------------

def dco_run(n_periods=4, drop=None, extra=None, n=32):
    """A 3.2 GHz sine and a divider edge every n DCO rising crossings; drop removes one DCO
    cycle (a missing edge), extra adds one."""
    t_dco = 1 / F_DCO
    t = np.arange(0, (n_periods * n + 20) * t_dco, t_dco / 50)
    ph = t / t_dco
    if drop is not None:
        ph = ph - np.clip((t - drop) / t_dco, 0, 1)
    if extra is not None:
        ph = ph + np.clip((t - extra) / t_dco, 0, 1)
    v = np.sin(2 * np.pi * (ph - 0.25))
    d = (5.5 + n * np.arange(n_periods + 1)) * t_dco
    return t, v, square(t, d, high=2e-9, edge=10e-12)


def test_divider_counts_n():
    t, v, div = dco_run()
    counts, d = loop.divider_counts(t, v, div, VDD / 2)
    assert list(counts) == [32] * 4 and len(d) == 5


def test_divider_counts_missing_and_extra_dco_edge():
    t, v, div = dco_run(drop=50.2 / F_DCO)
    counts, _ = loop.divider_counts(t, v, div, VDD / 2)
    assert list(counts) == [32, 31, 32, 32]
    t, v, div = dco_run(extra=80.2 / F_DCO)
    counts, _ = loop.divider_counts(t, v, div, VDD / 2)
    assert list(counts) == [32, 32, 33, 32]


def test_divider_counts_need_dco_and_div():
    t, v, div = dco_run()
    with pytest.raises(wave.WaveformError):
        loop.divider_counts(t, np.full_like(t, 0.3), div, VDD / 2)
    with pytest.raises(wave.WaveformError):
        loop.divider_counts(t, v, np.zeros_like(t), VDD / 2)
    with pytest.raises(wave.WaveformError):
        loop.divider_counts(t, np.where(t > 100 / F_DCO, 0.3, v), div, VDD / 2)


# ---- sign of the correction ---------------------------------------------------------

def step_case(dy, dp, dpe=-100e-12):
    pe = np.array([0.0, 0.0] + [dpe] * 8)
    y = np.full(10, 120.0)
    y[5:] += dy                        # e at edge 4, read before edge 5
    periods = np.array([np.nan] + [10e-9] * 9)
    periods[6:] += dp
    return pe, y, periods


def test_sign_check_both_signs():
    # reference later: div leads, the DCO must slow: y down, period up
    assert loop.sign_check(*step_case(-9.0, +1.5e-12), 2) == 1
    assert loop.sign_check(*step_case(+9.0, -1.5e-12), 2) == 0
    # reference earlier: div lags, the DCO must speed up: y up, period down
    assert loop.sign_check(*step_case(+9.0, -1.5e-12, dpe=+100e-12), 2) == 1
    assert loop.sign_check(*step_case(-9.0, +1.5e-12, dpe=+100e-12), 2) == 0
    # y right but the divider moves the wrong way, and the reverse
    assert loop.sign_check(*step_case(-9.0, -1.5e-12), 2) == 0
    assert loop.sign_check(*step_case(+9.0, +1.5e-12), 2) == 0
    # no movement is no correction
    assert loop.sign_check(*step_case(0.0, +1.5e-12), 2) == 0


def test_sign_check_reads_cycle_step_plus_d():
    pe, y, periods = step_case(-9.0, +1.5e-12)
    y[6:] = 130.0                      # too late to count: y at cycle 6 is the one judged
    assert loop.sign_check(pe, y, periods, 2) == 0
    with pytest.raises(wave.WaveformError):
        loop.sign_check(pe[:6], y[:6], periods[:6], 2)


def trans_run(dp, dy, n=10):
    """The transistor run's vectors: ref moved 100 ps later from cycle 2, div edges on the
    10 ns grid until the period ending at cycle 6 changes by dp, y moving by dy after edge 4,
    and a DCO of 32 cycles in every divider period."""
    k = np.arange(n)
    ref = loop.T0 + 10e-9 * k + np.where(k >= 2, 100e-12, 0.0)
    div = loop.T0 + 10e-9 * k + np.where(k >= 6, dp * (k - 5), 0.0)
    t = np.linspace(0, ref[-1] + 1e-9, 200001)
    w = {"time": t, "v(ref)": square(t, ref), "v(div)": square(t, div)}
    y = np.where(k >= 4, 120 * 256 + dy * 256, 120 * 256)
    put_bus(w, "y", y, t, ref)
    put_bus(w, "fine", np.full(n, 120), t, ref)
    put_bus(w, "e", np.zeros(n, int), t, ref)
    grid = np.concatenate([[0.0], div, [t[-1] + 1e-9]])
    cycles = np.concatenate([[-32 * loop.T0 / 10e-9], 32 * k, [32 * n]])
    ph = np.interp(t, grid, cycles)
    w["v(xadpll.bufp)"] = 0.2 * np.sin(2 * np.pi * (ph - 0.25))
    w["v(xadpll.bufn)"] = -w["v(xadpll.bufp)"]
    w["i(vvdd)"] = np.full_like(t, -5e-3)
    w["i(vvcc)"] = np.full_like(t, -2e-3)
    return w


def test_transistor_analysis_correcting_loop():
    res = loop_trans.analyse(trans_run(+1.5e-12, -9), VDD, 1.5, 10, 2, 0.0)
    assert res["counts_ok"] == 1 and list(res["counts"]) == [32] * 9
    assert res["pe"][1] == pytest.approx(0.0, abs=0.1e-12)
    assert res["pe"][3] == pytest.approx(-100e-12, abs=0.1e-12)
    assert res["sign_ok"] == 1
    assert res["power_analog_mw"] == pytest.approx(9.0, rel=1e-6)


def test_transistor_analysis_wrong_sign_and_no_move():
    assert loop_trans.analyse(trans_run(-1.5e-12, +9), VDD, 1.5, 10, 2, 0.0)["sign_ok"] == 0
    assert loop_trans.analyse(trans_run(+1.5e-12, +9), VDD, 1.5, 10, 2, 0.0)["sign_ok"] == 0
    assert loop_trans.analyse(trans_run(0.0, 0), VDD, 1.5, 10, 2, 0.0)["sign_ok"] == 0


# ---- filter gains and stimulus ------------------------------------------------------

def test_gain_words():
    # R = 10 ps, K = 480 kHz/LSB, N = 32: alpha = 0.135 * 5e-12 * 32 * 1e16 / 4.8e5 = 0.45
    g = loop.gain_words(0.135, 0.002, 10e-12, 480e3)
    assert g["alpha"] == pytest.approx(0.45)
    assert g["beta"] == pytest.approx(0.0066667, rel=1e-4)
    assert g["ALPHA_M"] / 2 ** g["ALPHA_S"] == pytest.approx(0.45, rel=0.005)
    assert g["BETA_M"] / 2 ** g["BETA_S"] == pytest.approx(0.0066667, rel=0.005)
    assert 128 <= g["ALPHA_M"] <= 255 and 128 <= g["BETA_M"] <= 255


def test_gain_words_shift_stays_within_what_dlf_reads():
    # fast corner: R = 6.55 ps, K = 1336.9 kHz/LSB gives beta = 0.00125, whose best shift (17) dlf reads as 16
    g = loop.gain_words(0.118, 0.0016, 6.55e-12, 1336.9e3)
    assert g["BETA_S"] <= 16 and g["ALPHA_S"] <= 16
    assert g["BETA_M"] / 2 ** g["BETA_S"] == pytest.approx(g["beta"], rel=0.01)


def test_reference_pwl_edges_and_step():
    shift = -1.234e-9
    edges = loop.ref_edges(shift, 40, 20)
    assert len(edges) == len(loop.T_PRE) + 41
    main = edges[len(loop.T_PRE):]
    assert main[19] == pytest.approx(loop.T0 + shift + 19 * 10e-9)
    assert main[20] == pytest.approx(loop.T0 + shift + 20 * 10e-9 + 100e-12)
    pwl = loop.ref_pwl(edges, VDD)
    nums = np.array([float(x) for x in pwl[4:-1].split()])
    t = np.linspace(0, main[-1] + 1e-9, 2000001)
    r = wave.crossings(t, np.interp(t, nums[0::2], nums[1::2]), VDD / 2, "rise")
    assert r == pytest.approx(edges, abs=0.5e-12)


# ---- waveform files and deck ----------------------------------------------------------

def test_read_run_drops_repeated_time_points():
    w = loop.read_run(CASES / "loop_dup_time.txt")
    assert list(w["time"]) == pytest.approx([0.0, 1e-9, 2e-9])
    assert w["v(ref)"][1] == pytest.approx(1.2)
    assert w["v(div)"][1] == pytest.approx(0.4)


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_time_back.txt", "no_such_file.txt"])
def test_read_run_fails_on_bad_waveforms(name):
    with pytest.raises(wave.WaveformError):
        loop.read_run(CASES / name)


def test_cosim_lines_list_vectors_msb_first():
    text = loop.cosim_lines({0: "ref", 1: "rst_n", 2: "nca0"}, {0: "b0", 5: "b5"}, 4, 6, "x.vvp", VDD)
    inst = [ln for ln in text.splitlines() if ln.startswith("Alg ")][0]
    ins, outs = re.findall(r"\[([^\]]*)\]", inst)
    assert ins.split() == ["dg_lg_lo", "dg_nca0", "dg_rst_n", "dg_ref"]
    assert outs.split() == ["dq_b5", "dq_nc4", "dq_nc3", "dq_nc2", "dq_nc1", "dq_b0"]


def test_cosim_maps_follow_adpll_cosim():
    din, dout = loop.din_map(), loop.dout_map()
    assert (din[0], din[1], din[2], din[3], din[22], din[23], din[36]) == \
        ("ref", "rst_n", "tdc_en", "nca0", "nfb4", "th0", "th13")
    assert (din[37], din[38], din[39], din[48], din[49]) == ("sgn", "maxf", "ls0", "lf4", "ta_up")
    assert (dout[6], dout[13], dout[14], dout[28], dout[38], dout[39], dout[54]) == \
        ("f0", "f7", "ta_en", "e0", "e10", "y0", "y15")
    assert len(din) == 50 and max(dout) == 54


# ---- behavioural DCO and divider ------------------------------------------------------

def test_dco_div_behav_phase_carries_over_a_code_change(tmp_path):
    vvp = tmp_path / "dd.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "loop_tb_dco_div", "-o", str(vvp),
                    str(CASES / "loop_tb_dco_div.sv"), str(ROOT / "benches/behav/dco_div_behav.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60).stdout
    assert "END" in out
    edges = [float(x.split()[1]) for x in out.splitlines() if x.startswith("D ")]
    # half a period at 100 MHz, then half a cycle at 3.232 GHz / 32 = 101 MHz
    assert edges == pytest.approx([1000.0, 11000.0, 20950.495, 30851.485, 40752.475], abs=1e-3)


# ---- align deck from the levels ------------------------------------------------
def test_level_instances_join_and_ground(tmp_path):
    level = tmp_path / "level.sp"
    level.write_text("* title\n.subckt lv a b gnd\nXone a b\n+ c gnd leaf ; comment\nR1 a gnd 1k\n"
                     "Xtwo b gnd leaf\n.ends lv\n")
    assert loop_trans.level_instances(level) == {"Xone": "Xone a b c 0 leaf", "Xtwo": "Xtwo b 0 leaf"}


def test_front_end_deck_takes_the_levels_instances():
    deck = loop_trans.front_end_instance().splitlines()
    assert deck[0] == "Xbias en ib_dco ib_div ib_ob ib_tdc vdd vcc 0 bias"
    names = [ln.split()[0] for ln in deck if ln[0] in "XCVI"]
    assert names == ["Xbias", "XMl_tdc", "Xrefbuf", "Xdco", "Xdiv4", "Xdiv678", "Xoutbuf", "Cclk_out", "Xpre",
                     "Xsgn", "Xtarep", "Xtacpy", "Xtaarb", "Vdone", "Ccw_lead", "Ccw_lag", "Ccw_rst", "Ikick"]
    assert not any(" gnd" in ln for ln in deck)

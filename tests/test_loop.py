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
import tdc_core  # noqa: E402
from millv import wave  # noqa: E402
from model import figures as model_figures  # noqa: E402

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


def test_transistor_analysis_skips_the_start_up():
    # div released high at time zero, ahead of the ring's first crossing
    w = trans_run(+1.5e-12, -9)
    t = w["time"]
    w["v(div)"] = np.maximum(w["v(div)"], square(t, [0.02e-9], high=2e-9))
    quiet = t < 0.3e-9
    w["v(xadpll.bufp)"][quiet], w["v(xadpll.bufn)"][quiet] = 0.01, -0.01
    res = loop_trans.analyse(w, VDD, 1.5, 10, 2, 0.0)
    assert res["counts_ok"] == 1 and res["sign_ok"] == 1


def test_transistor_analysis_wrong_sign_and_no_move():
    assert loop_trans.analyse(trans_run(-1.5e-12, +9), VDD, 1.5, 10, 2, 0.0)["sign_ok"] == 0
    assert loop_trans.analyse(trans_run(+1.5e-12, +9), VDD, 1.5, 10, 2, 0.0)["sign_ok"] == 0
    assert loop_trans.analyse(trans_run(0.0, 0), VDD, 1.5, 10, 2, 0.0)["sign_ok"] == 0


# ---- captured TDC words ---------------------------------------------------------------

def word_run(en_after, words):
    """A run whose tdc_en rises en_after[k] after ref edge k (None: no rise) with words[k] on the
    word's pins from 0.1 ns before it to 1 ns after."""
    n = len(words)
    t = np.linspace(0, loop.T0 + n * 10e-9, 200001)
    ref = loop.T0 + 10e-9 * np.arange(n)
    w = {"time": t, "v(ref)": square(t, ref)}
    rises = [r + d for r, d in zip(ref, en_after) if d is not None]
    w["v(tdc_en)"] = square(t, rises, high=1e-9)
    for name in loop.WORD_PROBED:
        y = np.zeros_like(t)
        for r, d, wd in zip(ref, en_after, words):
            if d is not None and wd.get(name):
                y[(t > r + d - 0.1e-9) & (t < r + d + 1e-9)] = VDD
        w[f"v({name})"] = y
    return w, ref


def test_captured_words_at_tdc_en():
    first = {n: 0 for n in loop.WORD_PROBED} | {"sgn": 1, "th3": 1, "nfb0": 1, "nfa0": 1}
    second = {n: 0 for n in loop.WORD_PROBED} | {"maxf": 1}
    w, ref = word_run([3e-9, None, -0.2e-9], [first, {}, second])
    words = loop.captured_words(w, VDD, ref)
    assert words[1] is None
    assert {n: words[0][n] for n in loop.WORD_PROBED} == first
    assert {n: words[2][n] for n in loop.WORD_PROBED} == second
    assert words[0]["tdc_en_s"] == pytest.approx(3e-9, abs=2e-12)
    assert words[2]["tdc_en_s"] == pytest.approx(-0.2e-9, abs=2e-12)


def test_word_reading_takes_the_sign_and_the_level_decode():
    # slow ring two stage-edges in (node buffers 1 0 0 1 0 1 0), one lap counted, first flag at 5
    word = {n: 0 for n in loop.WORD_PROBED} | {"nfb0": 1, "nfb3": 1, "ncb0": 1, "nfa0": 1, "th4": 1}
    size = tdc_core.decode(word, 10e-12, 700e-12)
    assert size == pytest.approx(880e-12)
    assert loop.word_reading(word, 10e-12, 700e-12) == pytest.approx(-size)
    assert loop.word_reading(word | {"sgn": 1}, 10e-12, 700e-12) == pytest.approx(size)
    assert loop.word_reading(word | {"maxf": 1}, 10e-12, 700e-12) == -np.inf
    assert loop.word_reading(None, 10e-12, 700e-12) is None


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
    assert names == ["Xbias", "Xrefbuf", "Xdco", "Xdiv4", "Xdiv678", "Xoutbuf", "XMl_tdc", "Cclk_out", "Ikick",
                     "Xpre", "Xsgn", "Vdone", "Ccw_lead", "Ccw_lag", "Ccw_rst"]
    assert not any(" gnd" in ln for ln in deck)
    # the DCO deck drops the divider's CMOS part, the settling run's cut keeps the replica race on ref
    names = [ln.split()[0] for ln in loop_trans.oscillator_lines(divider=False)]
    assert "Xdiv678" not in names and "Xdiv4" in names and "Xoutbuf" in names
    names = [ln.split()[0] for ln in loop_trans.front_end_lines()]
    assert names[:3] == ["Xpre", "Xsgn", "Xtarep"] and "Xtacpy" not in names


def test_front_end_nodesets_only_on_the_front_end():
    ns = loop_trans.front_end_nodesets(VDD).split()
    assert ns[0] == ".nodeset" and len(ns) > 5
    assert all(x.startswith(("v(xpre.", "v(xsgn.")) for x in ns[1:])
    assert "v(xpre.clr)=1.2" in ns and "v(xsgn.n1)=1.2" in ns


# ---- settling run's start ---------------------------------------------------------

# the corners' figures from the last CI's measuring stage (README Table 2)
CORNERS = {"typ": (9.301e-12, 68.61, 26, 145.474, 6.526e5, 0.01331),
           "slow": (13.183e-12, 67.30, 50, 92.43, 3.838e5, 0.00827),
           "fast": (6.549e-12, 71.21, 10, 128.92, 1.3369e6, 0.02577)}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_start_locks_by_cycle_10_in_the_model(corner):
    m = dict(zip(loop.MEASURED, CORNERS[corner]))
    p, _ = loop_settle.params(m, "transistor", 2000.0)
    pe, worst = loop_settle.expected(m, p)
    assert pe[0] == pytest.approx(loop_settle.START_S)
    assert abs(loop_settle.START_S) >= loop_settle.START_MIN
    assert worst < 12e-12                      # within 20 ps with 8 ps for offsets and dither
    assert worst == pytest.approx(abs(pe[10]))  # the largest error of the window is its first cycle


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_start_and_step_tails_add(corner):
    # after the step the start's slow tail has the sign of the step's own, so neither hides the other
    m = dict(zip(loop.MEASURED, CORNERS[corner]))
    p, _ = loop_settle.params(m, "transistor", 2000.0)
    both = model_figures.settle_response(m["r_s"], m["k_dco"], p, start_s=loop_settle.START_S)
    step = model_figures.settle_response(m["r_s"], m["k_dco"], p, start_s=0.0)
    start = model_figures.settle_response(m["r_s"], m["k_dco"], p, step_s=0.0, start_s=loop_settle.START_S)
    assert np.all(np.sign(start[35:40]) == np.sign(step[35:40]))
    assert np.all(np.abs(both[35:40]) > np.abs(step[35:40]))
    assert both == pytest.approx(start + step, abs=1e-18)


def test_settle_start_of_either_sign():
    for start, ok in ((-52e-12, 1), (55e-12, 1), (-49e-12, 0), (45e-12, 0)):
        pe = np.full(40, 3e-12)
        pe[0] = start
        pe[20:] = -97e-12
        assert loop_settle.analyse(made_up_run(pe), VDD)["start_ok"] == ok


def test_behav_period_at_the_presets_integer_code():
    p = {"INTEG_PRESET": int(145.7 * 256), "F_LOCK": "3.200000e+09", "FINE_LOCK": "145.474000",
         "K_FINE": "6.526000e+05"}
    # fine 145 in reset: f = 3.2 GHz - 0.474 x 652.6 kHz
    assert loop_settle.behav_period(p) == pytest.approx(32 / (3.2e9 - 0.474 * 6.526e5), rel=1e-12)


def test_first_div_edge_known_answers():
    al = {"ref_delay": 150e-12, "div_delay": 190e-12, "t_code": 3.151e-9}
    nominal = {"INTEG_PRESET": 128 * 256, "F_LOCK": "3.200000e+09", "FINE_LOCK": "128.000000",
               "K_FINE": "6.500000e+05"}
    # no rate change: the logic's edge of cycle 0 is one period after T_FIRST
    t = loop_settle.first_div_edge(nominal, al, -52e-12)
    assert t == pytest.approx(loop.T0 + 150e-12 - 52e-12 - 190e-12 - 10e-9, abs=1e-18)
    # the code 1 LSB above the lock code from t_code on: the time left to the first edge and the
    # second period both run at f_c; T_FIRST + P_nom = t_code + (t_logic - t_code) f_c / F_LOCK
    fast = dict(nominal, INTEG_PRESET=129 * 256)
    f_c = 3.2e9 + 6.5e5
    t_logic = loop.T0 + 150e-12 + 40e-12 - 190e-12
    t = loop_settle.first_div_edge(fast, al, 40e-12)
    assert t == pytest.approx(3.151e-9 + (t_logic - 3.151e-9) * f_c / 3.2e9 - 10e-9, abs=1e-18)


def fine_bits_run(t_known, t_end=12.6e-9, code=128):
    """Fine bits at 0 V at t = 0, unknown (vdd/2) from 56 ps, the code from t_known."""
    t = np.linspace(0, t_end, 20001)
    w = {"time": t}
    for i, n in enumerate(loop.BUS["fine"]):
        bit = VDD * ((code >> i) & 1)
        w[f"v({n})"] = np.where(t < 56e-12, 0.0, np.where(t < t_known, VDD / 2, bit))
    return w


def test_code_edge_picks_the_reset_edge_that_defines_the_code():
    w = fine_bits_run(3.2e-9)
    assert loop_settle.code_edge(w, VDD, 150e-12) == pytest.approx(3.0e-9 + 150e-12 + loop.BRIDGE_ADC_DELAY)
    w = fine_bits_run(0.72e-9)
    assert loop_settle.code_edge(w, VDD, 150e-12) == pytest.approx(0.5e-9 + 150e-12 + loop.BRIDGE_ADC_DELAY)


def test_code_edge_fails_when_the_code_stays_unknown_or_comes_first():
    with pytest.raises(wave.WaveformError):
        loop_settle.code_edge(fine_bits_run(20e-9), VDD, 150e-12)
    with pytest.raises(wave.WaveformError):
        loop_settle.code_edge(fine_bits_run(0.3e-9), VDD, 150e-12)


# ---- transistor run's align -----------------------------------------------------------

def test_lock_code_and_preset_word():
    assert loop_trans.lock_code(145, 3.207144e9, 652.6e3) == pytest.approx(145 - 7.144e6 / 652.6e3)
    assert loop_trans.lock_code(100, 3.19e9, 1e6) == pytest.approx(110.0)
    assert loop_trans.preset_word(133.893) == round(133.893 * 256)
    assert loop_trans.preset_word(0.2) == 256 and loop_trans.preset_word(255.0) == 253 * 256


def align_wave(code, c_true=133.9, k=6.5e5, d0=10.6e-9, t_end=10.7e-9):
    """An align deck's waveform: the DCO at f(code) = 3.2 GHz + K (code - c_true), div at d0."""
    t = np.arange(0, t_end, 1 / (50 * 3.2e9))
    f = 3.2e9 + k * (code - c_true)
    w = {"time": t, "v(bufp)": 0.2 * np.sin(2 * np.pi * f * t), "v(div)": square(t, [d0], high=3e-9)}
    w["v(bufn)"] = -w["v(bufp)"]
    return w


@pytest.mark.parametrize("c_true, first, codes", [(133.9, 133.95, [133]), (133.9, 134.1, [134]),
                                                  (133.6, 134.3, [134, 133])])
def test_align_runs_at_the_runs_own_code(monkeypatch, c_true, first, codes):
    # the deck's lock code is c_true, the DCO run's estimate first: the align deck runs at the
    # estimate's code, and again at the lock code's own when that lies over 0.25 LSB outside
    runs = []

    def fake(ctx, name, edges, p, t_stop, cut=None, stop_when=None):
        runs.append(p["INTEG_PRESET"] >> 8)
        return align_wave(p["INTEG_PRESET"] >> 8, c_true), 1.0

    monkeypatch.setattr(loop_trans, "simulate", fake)
    ctx = type("ctx", (), {"vdd": VDD})()
    m = {"r_s": 9.3e-12, "tf_over_r": 68.6, "band": 26, "k_dco": 6.5e5}
    al = loop_trans.align(ctx, m, {"band": 26, "code": 145, "f": 3.2e9 + 6.5e5 * (145 - first)}, 150e-12)
    assert runs == codes and al["code"] == codes[-1]
    assert al["first"] == pytest.approx(first)
    assert al["preset"] == pytest.approx(min(max(c_true, codes[-1]), codes[-1] + 255 / 256), abs=0.002)
    assert loop_trans.preset_word(al["preset"]) >> 8 == al["code"]
    assert al["shift"] == pytest.approx(10.6e-9 - loop.T0 - 150e-12, abs=0.05e-12)


def test_align_fails_without_div_edge_or_a_short_waveform():
    with pytest.raises(wave.WaveformError):
        loop_trans.align_from(align_wave(134, d0=20e-9, t_end=12e-9), VDD)
    with pytest.raises(wave.WaveformError):
        loop_trans.dco_frequency(align_wave(134, t_end=9e-9))
    f = loop_trans.dco_frequency(align_wave(134))
    assert f == pytest.approx(3.2e9 + 6.5e5 * 0.1, abs=2e3)


# ---- front-end offsets ------------------------------------------------------------------

def test_offset_from_a_bisection_log():
    text = (CASES / "loop_offset_good.log").read_text()
    assert loop.offset_of(text, VDD) == pytest.approx(-1.71875e-12)


@pytest.mark.parametrize("name", ["loop_offset_undecided.log", "loop_offset_short.log", "loop_offset_garbled.log",
                                  "loop_offset_no_flip.log", "loop_offset_wrong_input.log"])
def test_offset_log_faults_fail(name):
    with pytest.raises(wave.WaveformError):
        loop.offset_of((CASES / name).read_text(), VDD, name)


def test_offset_deck_is_the_sign_deck_of_tdc_core():
    class Recorder:
        vdd = VDD
        deck = None

        def run(self, name, title, body, includes=(), timeout_s=None):
            Recorder.deck = body
            return "vq = 1.2\nvqb = 0.0\n"

    assert tdc_core.sign_of(Recorder(), -20.0, "zero_lo") == 1
    def circuit(text):
        return [ln for ln in text.splitlines() if ln and not ln.startswith((".", "V", "meas", "+"))]
    ours = loop.offset_deck(VDD).split(".control")[0]
    assert circuit(ours) == circuit(Recorder.deck.split(".control")[0])
    sources = {ln.split()[0]: ln for ln in Recorder.deck.splitlines() if ln.startswith("V")}
    assert sources["Vref"] in ours and sources["Vrstn"] in ours and sources["Vdd"] in ours
    assert "tran 2p 3700p 0 10p" in ours + loop.offset_deck(VDD) and "at=3.6500e-09" in loop.offset_deck(VDD)


# ---- narrow mode ------------------------------------------------------------------------

def test_narrow_presets_keep_the_gain_words():
    m = dict(zip(loop.MEASURED, CORNERS["typ"]))
    middle, g_middle = loop_settle.params(m, "transistor", 2000.0)
    narrow, g_narrow = loop_settle.params(m, "transistor", 2000.0, narrow=1, tc=21)
    assert (middle["NARROW"], middle["TC"]) == (0, loop.TC_MIDDLE)
    assert (narrow["NARROW"], narrow["TC"]) == (1, 21)
    words = ("ALPHA_M", "ALPHA_S", "BETA_M", "BETA_S")
    assert [narrow[k] for k in words] == [middle[k] for k in words]
    assert (loop.mode_of(middle), loop.mode_of(narrow)) == ("middle", "narrow")
    with pytest.raises(ValueError):
        loop.presets(m["r_s"], m["tf_over_r"], 26, 145.5, m["k_dco"], narrow=1, tc=64)


def test_narrow_tdc_reads_the_doubled_input_in_steps_of_r():
    r = 12e-12
    assert model_figures.tdc_view(r, {"NARROW": 0}) is None
    seen = model_figures.tdc_view(r, {"NARROW": 1})
    # ideal gain of 2: the top of the R/2 step of the input
    assert seen(3e-12) == pytest.approx(6e-12)
    assert seen(6e-12) == pytest.approx(6e-12)
    assert seen(-13e-12) == pytest.approx(-18e-12)
    assert seen(0.0) == 0.0
    # a measured gain of 1.8 reads 100 ps as 180 ps, 15 steps R
    transfer = (np.array([10e-12, 50e-12, 100e-12]), np.array([18e-12, 90e-12, 180e-12]))
    seen = model_figures.tdc_view(r, {"NARROW": 1}, transfer)
    assert seen(100e-12) == pytest.approx(15 * r / 2)
    assert seen(-100e-12) == pytest.approx(-15 * r / 2)


def test_amplifier_transfer_carries_its_end_segments():
    transfer = ([10e-12, 50e-12, 100e-12], [22e-12, 100e-12, 190e-12])
    assert model_figures.amplified(30e-12, transfer) == pytest.approx(61e-12)
    assert model_figures.amplified(120e-12, transfer) == pytest.approx(226e-12)
    assert model_figures.amplified(5e-12, transfer) == pytest.approx(12.25e-12)
    for bad in (([10e-12], [20e-12]), ([50e-12, 10e-12], [100e-12, 20e-12])):
        with pytest.raises(ValueError):
            model_figures.amplified(30e-12, bad)


def test_transfer_from_a_trim_summary_keeps_lead_first_points():
    summary = {"din_ps": [-99.0, 100.2, 10.1, -10.0, 50.3], "dout_ps": [-201.0, 198.0, 20.5, -19.0, 100.1]}
    din, dout = loop.ta_transfer(summary)
    assert din == pytest.approx([10.1e-12, 50.3e-12, 100.2e-12])
    assert dout == pytest.approx([20.5e-12, 100.1e-12, 198.0e-12])
    with pytest.raises(wave.WaveformError):
        loop.ta_transfer({"din_ps": [-10.0, 10.0], "dout_ps": [-20.0, 20.0]})


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_narrow_start_locks_by_cycle_10_in_the_model(corner):
    m = dict(zip(loop.MEASURED, CORNERS[corner]))
    p, _ = loop_settle.params(m, "transistor", 2000.0, narrow=1, tc=32)
    pe, worst = loop_settle.expected(m, p)
    assert pe[0] == pytest.approx(loop_settle.START_S)
    assert worst < 12e-12
    # the step lands at the amplifier's edge and the model reads it through the narrow TDC
    middle, _ = loop_settle.params(m, "transistor", 2000.0)
    assert not np.allclose(pe, loop_settle.expected(m, middle)[0], atol=1e-13)


def test_step_comparison_follows_the_mode():
    m = dict(zip(loop.MEASURED, CORNERS["typ"]))
    p, _ = loop_settle.params(m, "transistor", 2000.0, narrow=1, tc=32)
    transfer = (np.array([10e-12, 100e-12]), np.array([19e-12, 190e-12]))
    pe = model_figures.settle_response(m["r_s"], m["k_dco"], p, start_s=-52e-12, ta_transfer=transfer)
    args = (m["r_s"], m["k_dco"])
    assert model_figures.step_error_pct(pe - 2e-12, *args, p, start_s=-52e-12, ta_transfer=transfer) == \
        pytest.approx(0.0, abs=1e-9)
    middle = dict(p, NARROW=0)
    assert model_figures.step_error_pct(pe, *args, middle, start_s=-52e-12) > 0.5


def test_seed_offsets_pair_front_end_and_amplifier(monkeypatch):
    fe = {k: (-1.4 + 0.3 * k) * 1e-12 for k in range(1, loop.N_SEEDS + 1)}
    ta = {k: (0.9 - 0.25 * k) * 1e-12 for k in range(1, loop.N_SEEDS + 1)}
    monkeypatch.setattr(loop, "front_end_offset", lambda ctx, k: fe[k])
    monkeypatch.setattr(loop, "ta_offset", lambda ctx, k: (ta[k], 30))
    pairs = loop.seed_offsets(None)
    assert pairs == [(fe[k], ta[k]) for k in range(1, loop.N_SEEDS + 1)]
    sums = [a + b for a, b in pairs]
    assert loop.static_error(1e-12, sums) == pytest.approx(max((1e-12 + x for x in sums), key=abs))
    assert loop.static_error(1e-12, sums) == pytest.approx(1e-12 + fe[10] + ta[10])
    assert loop.seed_offsets(None, amplifier=False) == [(fe[k], 0.0) for k in range(1, loop.N_SEEDS + 1)]


def test_trim_summary_is_what_measure_wrote(monkeypatch, tmp_path):
    import json
    import tdc_ta
    ctx = loop.ta_context(type("Ctx", (), {"folder": tmp_path, "corner": "typ", "netlist": "", "vdd": VDD})(),
                          "corner", "* header")
    assert ctx.folder == tmp_path / "ta" / "corner" and ctx.folder.is_dir()

    def measure(c, power, points_ps):
        assert not power
        (c.folder / "ta_summary.json").write_text(json.dumps({"code": 21, "points_ps": points_ps}))
    monkeypatch.setattr(tdc_ta, "measure", measure)
    assert tdc_ta.trim_summary(ctx, loop.TA_POINTS_PS) == {"code": 21, "points_ps": loop.TA_POINTS_PS}

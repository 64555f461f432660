# ============================================================================
# test_logic_cal.py  calibration, lock and register logic, known answers
# ============================================================================
import importlib.util
import math
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
LOGIC = [RTL / f for f in (RTL / "sources.f").read_text().split()]

# model/plant.py by its path: benches/model.py may stand first on sys.path
_spec = importlib.util.spec_from_file_location("plant_figures", ROOT / "model" / "plant.py")
model_plant = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_plant)

KP, KI = 0.118, 0.0016
F_TARGET = 3.2e9
N_DIV = 32
T_REF = 10e-9


def run(tmp, bench, sources, args=(), stim_lines=None):
    """Lines the bench printed before END."""
    vvp = tmp / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(vvp), str(CASES / f"{bench}.sv"),
                    *map(str, sources)], check=True, capture_output=True)
    plus = list(args)
    if stim_lines is not None:
        stim = tmp / f"{bench}.stim"
        stim.write_text("".join(ln + "\n" for ln in stim_lines))
        plus.append(f"+stim={stim}")
    p = subprocess.run(["vvp", "-n", str(vvp), *plus], capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    out = p.stdout.splitlines()
    assert "END" in out, f"{bench}: no END\n{p.stdout}{p.stderr}"
    return out[:out.index("END")]


def rows(out, tag):
    return [[int(v) for v in ln.split()[1:]] for ln in out if ln.startswith(tag + " ")]


def test_run_fails_on_a_missing_argument(tmp_path):
    with pytest.raises(AssertionError):
        run(tmp_path, "rtl_tb_ta_trim", [RTL / "ta_trim.sv"], ["+t0=40"])


# ---------------------------------------------------------------- plant

def plant(k_rel, step_lsb, band=28, fine=128):
    """Linear DCO with f = 3.2 GHz at (band, fine): f0, band step and K_fine in Hz."""
    kf = k_rel * F_TARGET
    bstep = step_lsb * kf
    return F_TARGET - band * bstep - fine * kf, bstep, kf


def plant_args(f0, bstep, kf, r_ps):
    return [f"+f0={f0!r}", f"+bstep={bstep!r}", f"+kf={kf!r}", f"+r={r_ps!r}"]


# ---------------------------------------------------------------- divider, multiplier

def test_divider_and_multiplier_known_answers(tmp_path):
    rng = np.random.default_rng(7)
    cases = [(2560000 * 128, 1536, 23405, 4681), (3584 * 1536, 384, 16777215, 65535),
             (126701535, 32768, 0, 1), (12345, 1, 1, 0), (2 ** 32 - 1, 16777215, 5, 3),
             (2 ** 32 - 1, 3, 20000, 20000)]
    cases += [(int(rng.integers(0, 2 ** 32)), int(rng.integers(1, 2 ** 24)),
               int(rng.integers(0, 2 ** 24)), int(rng.integers(0, 2 ** 16))) for _ in range(40)]
    out = run(tmp_path, "rtl_tb_divider", [RTL / "divider.sv", RTL / "multiplier.sv"],
              stim_lines=[" ".join(map(str, c)) for c in cases])
    got = rows(out, "Q")
    assert len(got) == len(cases)
    for (num, den, a, b), (q, n_div, p, n_mul) in zip(cases, got):
        assert q == num // den, (num, den, q)
        assert p == a * b, (a, b, p)
        assert n_div == 16 and n_mul == 8


# ---------------------------------------------------------------- gain_norm

GAIN_SOURCES = [RTL / f for f in ("gain_norm.sv", "drift_meter.sv", "divider.sv", "multiplier.sv")]


def gain_run(tmp, ls, lf, periods, extra=()):
    out = run(tmp, "rtl_tb_gain_norm", GAIN_SOURCES,
              [f"+ls={ls}", f"+lf={lf}", f"+periods={periods}", *extra])
    ring = rows(out, "R")
    assert len(ring) == 1
    loop = rows(out, "G")
    return ring[0], (loop[0] if loop else None)


def laps_for(r_ps, ts_ps, periods=128):
    """Lap sums of free rings with slow stage ts_ps and fast stage ts_ps - r_ps."""
    return (round(periods * 10000 / (14 * ts_ps)), round(periods * 10000 / (14 * (ts_ps - r_ps))))


def test_gain_norm_ring_by_hand(tmp_path):
    # T_s = 1280 ns / 1536 = 833.33 ps, T_f = 1280 ns / 1920 = 666.67 ps, R = 11.905 ps
    # (Q8.8: floor((213333 - 170666) 4681 / 2^16) = 3047), T_f / R = 14 1536 / 384 = 56,
    # half a period in R/2 codes = 2560000 / 3047 = 840
    # 1.28 ns in R/2 codes from the half period: round(840 x 16777 / 2^16) = 215
    ring, _ = gain_run(tmp_path, 1536, 1920, 128, ["+stuck=1"])
    assert ring == [3047, 56 * 256, 840, 0, 215]


def test_gain_norm_edge_code_at_fast_rings(tmp_path):
    # T_s = 1280 ns / 2296 = 557.49 ps, T_f = 1280 ns / 2730 = 468.86 ps: R 6.330 ps (Q8.8 1620,
    # floor((142717 - 120029) 4681 / 2^16)), T_f / R = 14 2296 / 434 = 74.06 (18960), half period
    # 2560000 / 1620 = 1580 codes, edge round(1580 x 16777 / 2^16) = 404 codes
    ring, _ = gain_run(tmp_path, 2296, 2730, 128, ["+stuck=1"])
    assert ring == [1620, 18960, 1580, 0, 404]


@pytest.mark.parametrize("ls,lf", [(0, 1920), (1536, 1536), (1920, 1536)])
def test_gain_norm_ring_refuses_stopped_or_equal_rings(tmp_path, ls, lf):
    ring, loop = gain_run(tmp_path, ls, lf, 128)
    assert ring[3] == 1 and loop is None


def expected_gains(k_rel, r_ps):
    g = N_DIV * k_rel * F_TARGET / F_TARGET ** 2 / (r_ps * 0.5e-12)   # R/2 codes a cycle a LSB
    return KP / g, KI / g


@pytest.mark.parametrize("k_rel,r_ps,step_lsb,fine,release", [
    (3.0e-4, 11.902, 65.0, 128, -2.5e-9),     # middle
    (1.07e-4, 14.0, 74.0, 128, 0.5e-9),       # least fine gain, slow rings
    (4.92e-4, 7.0, 59.0, 128, -3.5e-9),       # most fine gain, fast rings
    (4.92e-4, 7.0, 59.0, 40, -2.5e-9),        # lock point low in the band
    (2.0e-4, 11.902, 65.0, 220, -2.5e-9),     # lock point high in the band
])
def test_gain_norm_gains_and_band_step(tmp_path, k_rel, r_ps, step_lsb, fine, release):
    f0, bstep, kf = plant(k_rel, step_lsb, fine=fine)
    ls, lf = laps_for(r_ps, 60.0)
    ring, loop = gain_run(tmp_path, ls, lf, 128,
                          ["+band=28", f"+fine={fine}", f"+release={release!r}",
                           *plant_args(f0, bstep, kf, r_ps)])
    r_meas = ring[0] / 256
    assert abs(r_meas / r_ps - 1) < 0.03
    assert loop is not None
    am, as_, bm, bs, step_q8, lock_win, loss_win, err, _ = loop
    assert err == 0
    alpha, beta = am / 2 ** as_, bm / 2 ** bs
    a_exp, b_exp = expected_gains(k_rel, r_ps)
    assert abs(alpha / a_exp - 1) <= 0.05, (alpha, a_exp)
    assert abs(beta / b_exp - 1) <= 0.05, (beta, b_exp)
    assert 128 <= am <= 255 and as_ <= 16
    assert abs(step_q8 / 256 - step_lsb) <= 1.0, step_q8 / 256
    assert lock_win == math.floor(40 * 256 / ring[0])
    assert loss_win == min(63, math.floor(200 * 256 / ring[0]))


# A TDC that saturates beyond +/-1.28 ns, on each corner's measured figures; the release phases
# span the divider's /4 phase at N = 32 (2.94 to 1.69 ns ahead of ref).
NARROW = "+tmax=1.28e-9"


def corner_figures(corner):
    """K_fine / f, band step in LSB and R (ps) of a corner."""
    fig = model_plant.figures(corner)
    k_rel = fig["k_fine"] / F_TARGET
    return k_rel, fig["band_step"] / k_rel, fig["r_s"] * 1e12


@pytest.mark.parametrize("corner", ["slow", "typ", "fast"])
@pytest.mark.parametrize("fine,release", [(40, -2.94e-9), (220, -1.69e-9), (128, -2.3e-9)])
def test_gain_norm_with_a_narrow_range(tmp_path, corner, fine, release):
    k_rel, step_lsb, r_ps = corner_figures(corner)
    f0, bstep, kf = plant(k_rel, step_lsb, fine=fine)
    ls, lf = laps_for(r_ps, 60.0)
    ring, loop = gain_run(tmp_path, ls, lf, 128,
                          ["+band=28", f"+fine={fine}", f"+release={release!r}", NARROW,
                           *plant_args(f0, bstep, kf, r_ps)])
    assert loop is not None and loop[7] == 0
    am, as_, bm, bs, step_q8 = loop[:5]
    a_exp, b_exp = expected_gains(k_rel, r_ps)
    assert abs(am / 2 ** as_ / a_exp - 1) <= 0.05
    assert abs(bm / 2 ** bs / b_exp - 1) <= 0.05
    assert abs(step_q8 / 256 - step_lsb) <= 1.0


def test_gain_norm_near_the_top_band(tmp_path):
    # band 63 has no upper neighbour: the step is read against band 62
    f0, bstep, kf = plant(3.0e-4, 65.0, band=63, fine=150)
    ring, loop = gain_run(tmp_path, 1536, 1920, 128,
                          ["+band=63", "+fine=150", *plant_args(f0, bstep, kf, 11.902)])
    assert loop is not None and loop[7] == 0
    assert abs(loop[4] / 256 - 65.0) <= 1.0


def test_gain_norm_every_sample_at_max_fails(tmp_path):
    f0, bstep, kf = plant(3.0e-4, 65.0)
    _, loop = gain_run(tmp_path, 1536, 1920, 128,
                       ["+band=28", "+stuck=1", *plant_args(f0, bstep, kf, 11.902)])
    assert loop is not None and loop[7] == 1


def test_gain_norm_short_segments_fail_after_retries(tmp_path):
    # every second sample is missing: no segment reaches four cycles
    f0, bstep, kf = plant(3.0e-4, 65.0)
    _, loop = gain_run(tmp_path, 1536, 1920, 128,
                       ["+band=28", "+drop=2", *plant_args(f0, bstep, kf, 11.902)])
    assert loop is not None and loop[7] == 1


def test_gain_norm_divides_by_the_cycles_counted(tmp_path):
    # every seventh sample is missing, so segments end early at varying lengths; a fixed
    # divisor would read the drift short
    f0, bstep, kf = plant(3.0e-4, 65.0)
    _, loop = gain_run(tmp_path, 1536, 1920, 128,
                       ["+band=28", "+drop=7", *plant_args(f0, bstep, kf, 11.902)])
    assert loop is not None and loop[7] == 0
    a_exp, _ = expected_gains(3.0e-4, 11.902)
    assert abs(loop[0] / 2 ** loop[1] / a_exp - 1) <= 0.05


# ---------------------------------------------------------------- band_search

SEARCH_SOURCES = [RTL / "band_search.sv", RTL / "drift_meter.sv"]
BAND_REL = 0.013                 # band step, share of f


def search_plant(band, above=0.0, k_rel=2.0e-4):
    """Bands in steps of 1.3%, 65 LSB of 2e-4; the target sits 'above' band steps over
    (band, 128)."""
    kf = k_rel * F_TARGET
    f0 = (F_TARGET / (1 + BAND_REL) ** above - 128 * kf) / (1 + BAND_REL) ** band
    return f0, kf


def search_run(tmp, band, above=0.0, r_ps=11.9, extra=()):
    f0, kf = search_plant(band, above)
    out = run(tmp, "rtl_tb_band_search", SEARCH_SOURCES,
              plant_args(f0, BAND_REL, kf, r_ps) + list(extra))
    got, fine, err, cycles = rows(out, "S")[0]
    return got, fine, err, cycles, (f0 * (1 + BAND_REL) ** got + fine * kf - F_TARGET) / kf


@pytest.mark.parametrize("above", [0.0, 0.5, 0.9, 1.0])
def test_band_search_targets_between_bands(tmp_path, above):
    """Targets 0, 0.5, 0.9 and 1.0 band steps above band 28 end with the fine code inside
    10-90% of its span and within 2 LSB of the target."""
    band, fine, err, cycles, off = search_run(tmp_path, 28, above)
    assert err == 0 and cycles < 600
    assert 26 <= fine <= 229
    assert abs(off) <= 2.0, (band, fine, off)
    assert band in (28, 29)


@pytest.mark.parametrize("band,r_ps,release", [
    (28, 7.0, -3.5e-9), (28, 14.0, 0.5e-9), (5, 11.9, -2.5e-9), (60, 11.9, -2.5e-9),
    (60, 7.0, -3.5e-9)])
def test_band_search_across_the_table(tmp_path, band, r_ps, release):
    """Targets near either end of the table, both ring speeds and divider release phases from
    3.5 ns ahead of ref to 0.5 ns behind it."""
    _, fine, err, _, off = search_run(tmp_path, band, 0.3, r_ps, [f"+release={release!r}"])
    assert err == 0
    assert abs(off) <= 2.0, (fine, off)


def corner_search_run(tmp, corner, above, release):
    """A table of the corner's band step and K_fine with the 3.2 GHz target `above` band steps over
    (band, 128), read by a TDC that saturates beyond +/-1.28 ns; returns (band, fine, error,
    cycles, LSB off the target)."""
    k_rel, _, r_ps = corner_figures(corner)
    band = model_plant.figures(corner)["band"]
    step = model_plant.figures(corner)["band_step"]
    kf = k_rel * F_TARGET
    f0 = (F_TARGET / (1 + step) ** above - 128 * kf) / (1 + step) ** band
    out = run(tmp, "rtl_tb_band_search", SEARCH_SOURCES,
              plant_args(f0, step, kf, r_ps) + [f"+release={release!r}", NARROW])
    got, fine, err, cycles = rows(out, "S")[0]
    return got, fine, err, cycles, (f0 * (1 + step) ** got + fine * kf - F_TARGET) / kf


@pytest.mark.parametrize("corner,above,release", [
    ("typ", 0.0, -2.3e-9), ("typ", 0.5, -2.94e-9), ("typ", 1.0, -1.69e-9),
    ("fast", 0.0, -2.3e-9), ("fast", 0.5, -2.94e-9), ("fast", 1.0, -1.69e-9),
    ("slow", 0.0, -2.3e-9), ("slow", 0.5, -1.69e-9), ("slow", 0.75, -2.94e-9),
    ("slow", 0.25, -2.3e-9),
])
def test_band_search_with_a_narrow_range(tmp_path, corner, above, release):
    """The search on each corner's figures with a TDC that saturates beyond +/-1.28 ns: the fine
    code inside 10-90% of its span, within 2 LSB of the target, in the 600 cycles the sequencer
    allows."""
    band, fine, err, cycles, off = corner_search_run(tmp_path, corner, above, release)
    assert err == 0 and cycles < 600
    assert 26 <= fine <= 229
    assert abs(off) <= 2.0, (band, fine, off)


def test_band_search_without_samples_fails(tmp_path):
    assert search_run(tmp_path, 28, extra=["+silent=1"])[2] == 1


# ---------------------------------------------------------------- lock_detect

def lock_run(tmp, seq, lock_win=4, loss_win=20):
    """seq: (e, e_new[, clear[, e_sat]]) a cycle after two reset cycles; returns (locked, loss) a
    cycle."""
    lines = [f"0 0 0 0 0 {lock_win} {loss_win}"] * 2
    for item in seq:
        e, new, clear, sat = (tuple(item) + (0, 0))[:4]
        lines.append(f"1 {clear} {e} {sat} {new} {lock_win} {loss_win}")
    out = rows(run(tmp, "rtl_tb_lock_detect", [RTL / "lock_detect.sv"], stim_lines=lines), "K")
    return [tuple(r) for r in out[2:]]


def test_lock_after_exactly_64_samples(tmp_path):
    k = lock_run(tmp_path, [(3, 1)] * 64 + [(-4, 1)] * 3)
    assert all(v == (0, 0) for v in k[:63])
    assert k[63] == (1, 0) and k[64:] == [(1, 0)] * 3


def test_lock_count_restarts_outside_the_window(tmp_path):
    # |e| = lock_win + 1 breaks the run; 64 more are then needed
    k = lock_run(tmp_path, [(4, 1)] * 40 + [(-5, 1)] + [(0, 1)] * 64)
    assert k[40 + 63] == (0, 0) and k[40 + 64] == (1, 0)


def test_lock_ignores_cycles_without_a_sample_before_lock(tmp_path):
    k = lock_run(tmp_path, [(1, 1)] * 30 + [(0, 0)] + [(1, 1)] * 64)
    assert k[30 + 63] == (0, 0) and k[30 + 64] == (1, 0)


# saturated samples at the range's edge of R = 9.301 ps and 6.551 ps, and at full scale
@pytest.mark.parametrize("bad", [(0, 0), (275, 1, 0, 1), (-275, 1, 0, 1), (-391, 1, 0, 1), (1023, 1, 0, 1)])
def test_loss_after_four_cycles_of_max_or_no_sample(tmp_path, bad):
    locked = [(0, 1)] * 64
    k = lock_run(tmp_path, locked + [bad] * 3 + [(0, 1)] + [bad] * 4 + [(0, 1)] * 70)
    assert k[63:68] == [(1, 0)] * 5                  # three bad cycles are tolerated
    assert k[67 + 3] == (1, 0) and k[67 + 4] == (0, 1)
    assert k[-1] == (0, 1)                           # sticky through good samples


def test_large_samples_without_the_flag_are_not_saturated(tmp_path):
    # the edge's value without e_sat is a sample beyond the loss window, not a lost one
    k = lock_run(tmp_path, [(0, 1)] * 64 + [(275, 1)] * 8 + [(0, 1)] * 4)
    assert k[63:] == [(1, 0)] * 13


def test_saturated_sample_inside_the_window_breaks_the_lock_count(tmp_path):
    # a flagged sample whose value lies inside the lock window still restarts the count
    k = lock_run(tmp_path, [(1, 1)] * 40 + [(3, 1, 0, 1)] + [(1, 1)] * 64)
    assert k[40 + 63] == (0, 0) and k[40 + 64] == (1, 0)


def test_loss_after_sixteen_samples_beyond_the_window(tmp_path):
    locked = [(0, 1)] * 64
    k = lock_run(tmp_path, locked + [(21, 1)] * 15 + [(20, 1)] + [(-21, 1)] * 16, loss_win=20)
    assert k[64 + 15] == (1, 0)                      # 15 beyond, then one at the edge of it
    assert k[64 + 16 + 14] == (1, 0) and k[64 + 16 + 15] == (0, 1)


def test_loss_cleared_by_clear(tmp_path):
    seq = [(0, 1)] * 64 + [(0, 0)] * 4 + [(0, 1, 1)] + [(0, 1)] * 64
    k = lock_run(tmp_path, seq)
    assert k[67] == (0, 1) and k[68] == (0, 0)
    assert k[68 + 63] == (0, 0) and k[68 + 64] == (1, 0)


# ---------------------------------------------------------------- regs

def reg_line(addr=2, wdata=0, we=0, loss=0, load=0, rst=1):
    return f"{rst} {addr} {wdata} {we} {loss} {load}"


def reg_run(tmp, lines):
    out = rows(run(tmp, "rtl_tb_regs", [RTL / "regs.sv"], stim_lines=[reg_line(rst=0)] * 2 + lines),
               "Q")
    return out[2:]


def test_regs_reset_values_and_reads(tmp_path):
    q = reg_run(tmp_path, [reg_line(addr=a) for a in range(16)])
    rd = [r[0] for r in q]
    assert rd[0] == 0x4D01                                  # ID
    assert rd[1] == 0x0078                                  # N = 32, narrow, relock, track
    assert rd[2] == (7 | 1 << 4 | 1 << 12)                  # LOCKED state, locked, narrow
    assert rd[3] == (32 << 8 | 33) and rd[4] == (128 << 8 | 130)
    assert rd[5] == 0x0BE7 and rd[6] == (9 << 8 | 187) and rd[10] == (15 << 8 | 163)
    assert rd[7] == (1 << 15 | 40 << 8 | 38)
    assert rd[8] == (20 << 8 | 4)
    assert rd[9] == 0xFFFB                                  # e = -5, sign-extended
    assert rd[11] == 14336 and rd[12] == 16630
    assert rd[13:] == [0, 0, 0]
    assert q[0][1:] == [0, 0, 2, 0, 1, 1, 1, 4, 20]


def test_regs_reserved_n_refused_and_flagged(tmp_path):
    q = reg_run(tmp_path, [
        reg_line(addr=1, wdata=0x0040 | 1 << 2, we=1),      # N = 28, track only
        reg_line(addr=1, wdata=0x0070 | 3 << 2, we=1),      # reserved N with other fields
        reg_line(addr=2),
        reg_line(addr=2, wdata=1 << 6, we=1),               # write 1 to clear
        reg_line(addr=2)])
    assert q[0][3] == 1 and q[0][4] == 1                    # accepted, changed
    assert q[1][3] == 1 and q[1][4] == 0                    # refused: N kept, no change
    assert q[1][5:8] == [1, 1, 1]                           # the other fields still written
    assert q[2][0] >> 6 & 1 == 1
    assert q[4][0] >> 6 & 1 == 0


def test_regs_start_pulse_and_manual(tmp_path):
    q = reg_run(tmp_path, [
        reg_line(addr=1, wdata=0x0079, we=1), reg_line(addr=1),
        reg_line(addr=1, wdata=0x007B, we=1), reg_line(addr=1),
        reg_line(addr=1, wdata=0x0079, we=1)])
    assert [r[1] for r in q] == [1, 0, 0, 0, 1]             # START ignored with MANUAL
    assert [r[2] for r in q] == [0, 0, 1, 1, 0]
    assert q[0][4] == 0                                     # same N: no change pulse


def test_regs_sticky_loss_and_windows(tmp_path):
    q = reg_run(tmp_path, [
        reg_line(addr=2, loss=1), reg_line(addr=2), reg_line(addr=2, wdata=1 << 5, we=1),
        reg_line(addr=8, wdata=9 << 8 | 2, we=1), reg_line(addr=8, load=1), reg_line(addr=8)])
    assert q[0][0] >> 5 & 1 == 1 and q[1][0] >> 5 & 1 == 1 and q[2][0] >> 5 & 1 == 0
    assert q[3][8:] == [2, 9]
    assert q[4][8:] == [3, 16] and q[5][0] == (16 << 8 | 3)


# ---------------------------------------------------------------- ta_trim

def trim_run(tmp, t0, t1):
    out = run(tmp, "rtl_tb_ta_trim", [RTL / "ta_trim.sv"], [f"+t0={t0}", f"+t1={t1}"])
    return rows(out, "T"), rows(out, "D")[0]


@pytest.mark.parametrize("t0,t1", [(40, 36), (36, 40)])
def test_ta_trim_applies_the_mean_of_both_chop_states(tmp_path, t0, t1):
    trace, (tc, tc0, clamped, cycles, rep_en) = trim_run(tmp_path, t0, t1)
    assert tc == 38 and abs(tc0 - t0) <= 1
    assert clamped == 0 and rep_en == 0
    assert cycles < 256                                     # LSB toggling ends each state early
    chops = [r[1] for r in trace]
    assert chops[0] == 0 and 1 in chops
    assert all(r[2] == 1 for r in trace[1:])


def test_ta_trim_flags_a_clamped_code_and_stops(tmp_path):
    trace, (tc, tc0, clamped, cycles, rep_en) = trim_run(tmp_path, 80, 80)
    assert tc0 == 63 and clamped == 1 and rep_en == 0
    assert 250 <= cycles <= 260


# ---------------------------------------------------------------- band_track

def test_band_track_steps_without_a_jump(tmp_path):
    """A ramp of the integrator by 1/16 LSB a cycle for 5600 cycles, then back: the band steps
    up five times and down four, the integrator moves by the band step each time (within the
    1 LSB that one correction may add), and the DCO's code (band step x band + fine) never
    jumps."""
    step_q8 = 16630
    out = run(tmp_path, "rtl_tb_band_track",
              [RTL / "band_track.sv", RTL / "dlf.sv", RTL / "dsm2.sv"],
              ["+e=16", f"+preset={150 * 256}", f"+step={step_q8}", "+cycles=5600"])
    b = rows([ln for ln in out if ln.startswith("B ")][3:], "B")
    band = np.array([r[0] for r in b])
    fine = np.array([r[1] for r in b])
    y = np.array([r[2] for r in b])
    code = band * step_q8 / 256 + fine
    flip = 5600
    d = np.abs(np.diff(code))
    d[flip - 6:flip + 6] = 0                     # the proportional path reverses at the flip
    assert d.max() <= 4, d.max()
    up = np.flatnonzero(np.diff(band) > 0)
    down = np.flatnonzero(np.diff(band) < 0)
    assert len(up) == 5 and len(down) == 4 and band[0] == 30 and band[-1] == 31
    for i in up:
        assert abs((y[i + 1] - y[i - 1]) + step_q8) <= 256 + 32, (i, y[i - 1:i + 2])
    for i in down:
        assert abs((y[i + 1] - y[i - 1]) - step_q8) <= 256 + 32, (i, y[i - 1:i + 2])
    assert fine.min() >= 26 and fine.max() <= 229


# ---------------------------------------------------------------- sequencer

def seq_run(tmp, args):
    out = run(tmp, "rtl_tb_logic_seq", LOGIC, args)
    status = [(r[0], r[1]) for r in rows(out, "S")]
    return status, rows(out, "F")[0]


def state_of(s):
    return s & 15, s >> 8 & 7


@pytest.mark.parametrize("args,code", [
    (["+stopped=1"], 1),          # rings that never run
    (["+tdc=0"], 2),              # no valid toggle
    (["+tdc=1"], 2),              # rings that never stop: every conversion at max
])
def test_sequencer_ends_a_failed_calibration_in_error(tmp_path, args, code):
    status, final = seq_run(tmp_path, ["+ctrl=121", *args])
    states = [state_of(s)[0] for _, s in status]
    assert states[0] == 1 and 2 in states
    assert state_of(final[0]) == (9, code)
    assert final[0] >> 7 & 1 == 1 and final[0] >> 4 & 1 == 0
    assert status[-1][0] < 1000                             # no hang
    assert final[0] >> 11 & 1 == 1                          # ta_up stuck low clamps the trim


def test_sequencer_stays_idle_in_manual(tmp_path):
    status, final = seq_run(tmp_path, ["+ctrl=123"])
    assert state_of(final[0])[0] == 0 and final[1:] == [32, 128, 32]


# ---------------------------------------------------------------- cold start

LOCK_SOURCES = [ROOT / "benches" / "behav" / "tdc_behav.sv", *LOGIC]
LOCK_K_REL   = 2.0e-4            # K_fine / f of model/plant.py's DCO at typ, per LSB


def cold_start(tmp, n_div, band, extra=()):
    f0 = (n_div * 1e8 - 128 * 640e3) / 1.013 ** band
    ctrl = 0x71 | {24: 0, 28: 1, 32: 2}[n_div] << 2
    out = run(tmp, "rtl_tb_logic_lock", LOCK_SOURCES, [f"+f0={f0!r}", f"+ctrl={ctrl}", *extra])
    status = [(r[0], r[1] & 15) for r in rows(out, "S")]
    phase = np.array([float(ln.split()[2]) for ln in out if ln.startswith("P ")])
    return status, rows(out, "F")[0], phase


# N = 28 at band 62 failed with ERROR 2 while the search opened at band 32 (0.68 of the target, a
# drift of 4.7 ns a cycle). N = 28 at band 40 locked at 15.01 us while the search opened at band 20;
# it opens at band 27 for N = 28 since the switched-capacitor DCO.
@pytest.mark.parametrize("n_div,band", [(24, 3), (28, 40), (32, 62), (28, 62)])
def test_cold_start_locks(tmp_path, n_div, band):
    """Register start, ring calibration with the trim, band search, gain normalisation and
    acquisition around the behavioural TDC and a DCO of 1.3% bands: locked within 15 us, then
    within 20 ps for 200 cycles, on codes within 3 LSB of the target."""
    status, final, phase = cold_start(tmp_path, n_div, band)
    states = [s for _, s in status]
    assert states[:4] == [1, 2, 3, 4] and 5 in states and 6 in states
    assert final[0] & 15 == 7 and final[0] >> 4 & 1 == 1 and final[0] >> 7 & 1 == 0
    locked_cycle = [c for c, s in status if s == 7][0]
    assert locked_cycle * 10e-9 < 15e-6
    f0 = (n_div * 1e8 - 128 * 640e3) / 1.013 ** band
    f = f0 * 1.013 ** final[1] + 640e3 * final[2]
    assert abs(f - n_div * 1e8) / 640e3 <= 3.0
    assert 26 <= final[2] <= 229
    assert len(phase) > 150 and np.abs(phase).max() <= 20.0


def test_stopped_divider_loses_lock_and_relock_fails_flagged(tmp_path):
    """The divider stops 50 cycles after lock: four cycles of max after the loop delay raise
    LOSS and send the sequencer back to the band search, which cannot succeed without div
    edges and ends in ERROR 2. LOCKED falls with LOSS, a cycle before the state leaves LOCKED."""
    status, final, _ = cold_start(tmp_path, 32, 40, ["+stop=50"])
    locked = [c for c, s in status if s == 7][0]
    after = [(c, s) for c, s in status if c > locked and s != 7]
    assert after[0][1] == 3 and locked + 50 < after[0][0] <= locked + 50 + 10
    assert final[0] & 15 == 9 and final[0] >> 8 & 7 == 2
    assert final[0] >> 5 & 1 == 1 and final[0] >> 4 & 1 == 0


@pytest.mark.parametrize("ramp", [-0.0461, 0.0461])
def test_band_tracking_holds_lock_through_the_temperature_drift(tmp_path, ramp):
    """The DCO drifts by the measured -4.61% of f (heating) or back (cooling) over 24,000
    cycles after lock, 230 fine LSB against bands of 63-65 LSB: the band steps three times,
    lock is never lost and the phase error stays inside the 100 ps loss window."""
    status, final, phase = cold_start(tmp_path, 32, 40,
                                      [f"+ramp={ramp!r}", "+ramp_cycles=24000"])
    assert final[0] & 15 == 7 and final[0] >> 5 & 1 == 0
    assert [s for _, s in status][-1] == 7
    assert final[1] == (43 if ramp < 0 else 37)
    assert 20 <= final[2] <= 235
    assert len(phase) > 24000 and np.abs(phase).max() <= 100.0


def step_hits(phase_rows):
    """Largest move of the phase error in the 40 cycles after each band step, from its mean
    over the 20 cycles before it."""
    cycles, pe, band = (np.array(v) for v in zip(*phase_rows))
    hits = []
    for i in np.flatnonzero(np.diff(band) != 0) + 1:
        before = pe[i - 20:i].mean()
        hits.append(np.abs(pe[i:i + 40] - before).max())
    return hits


def ramp_phase_rows(tmp, ramp):
    """Phase rows of a ramp with a fine LSB in proportion to f, as in model/plant.py's DCO, on
    which a band step in LSB depends on the code it is taken from."""
    f0 = 32e8 / (1.013 ** 40 * (1 + LOCK_K_REL * 128))
    out = run(tmp, "rtl_tb_logic_lock", LOCK_SOURCES,
              [f"+f0={f0!r}", f"+k_rel={LOCK_K_REL!r}", "+ctrl=121", f"+ramp={ramp!r}",
               "+ramp_cycles=24000"])
    return [(int(ln.split()[1]), float(ln.split()[2]), int(ln.split()[3]))
            for ln in out if ln.startswith("P ")]


def test_band_steps_on_cooling_stay_inside_the_lock_window(tmp_path):
    hits = step_hits(ramp_phase_rows(tmp_path, 0.0461))
    assert len(hits) == 3 and max(hits) <= 20.0, hits


def test_band_steps_on_heating_stay_inside_the_lock_window(tmp_path):
    hits = step_hits(ramp_phase_rows(tmp_path, -0.0461))
    assert len(hits) == 3 and max(hits) <= 20.0, hits


# The same ramps on the bench's first DCO law, a fixed 640 kHz LSB in every band. The DCO's K_fine/f
# spreads 1.07-4.92e-4 across bands, so neither law is the DCO's; both stay in.
def fixed_lsb_phase_rows(tmp, ramp):
    f0 = (32e8 - 128 * 640e3) / 1.013 ** 40
    out = run(tmp, "rtl_tb_logic_lock", LOCK_SOURCES,
              [f"+f0={f0!r}", "+ctrl=121", f"+ramp={ramp!r}", "+ramp_cycles=24000"])
    return [(int(ln.split()[1]), float(ln.split()[2]), int(ln.split()[3]))
            for ln in out if ln.startswith("P ")]


def test_band_steps_on_cooling_fixed_lsb(tmp_path):
    hits = step_hits(fixed_lsb_phase_rows(tmp_path, 0.0461))
    assert len(hits) == 3 and max(hits) <= 20.0, hits


# The first heating step moved 27.4 ps while the band step was measured with A 96 LSB below the
# lock point; with A 64 LSB below and C about one LSB from it (fourth loop) it stays inside.
def test_band_steps_on_heating_fixed_lsb(tmp_path):
    hits = step_hits(fixed_lsb_phase_rows(tmp_path, -0.0461))
    assert len(hits) == 3 and max(hits) <= 20.0, hits

# ============================================================================
# test_model.py  known answers of the phase-domain model
# ============================================================================
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import model_make  # noqa: E402
from millv import ngspice, wave  # noqa: E402
from model import dco_noise, figures, isf, loop, noise, plant, steps  # noqa: E402

FS = 100e6
F0 = 3.2e9
TYP = {"r_s": 9.301e-12, "tf_over_r": 68.61, "band": 26, "fine": 145.474, "k_dco": 652.6e3,
       "band_step": 0.01331}


def first_order(kp):
    """G = b / (1 - a z^-1) of the loop Kp / (1 - z^-1) with no delay."""
    return 1 / (1 + kp), kp / (1 + kp)


# ---- loop --------------------------------------------------------------------
def test_bandwidth_first_order_by_hand():
    kp = 0.2
    a, b = first_order(kp)
    # |G|^2 = b^2 / (1 - 2 a cos w + a^2) = 1/2
    w = np.arccos((1 + a * a - 2 * b * b) / (2 * a))
    assert loop.bandwidth(kp, 0.0, d=0) == pytest.approx(w / (2 * np.pi) * FS, rel=1e-4)
    assert loop.peaking_db(kp, 0.0, d=0) == pytest.approx(0.0, abs=1e-3)


def test_bandwidth_nominal_and_gain_spread():
    assert loop.bandwidth() / 1e6 == pytest.approx(3.93, abs=0.02)
    assert loop.peaking_db() == pytest.approx(0.88, abs=0.02)
    for g in (0.875, 1.125):
        assert 3e6 <= loop.bandwidth(loop.KP * g, loop.KI * g) <= 5e6
    # one more cycle of delay raises it: the delay must not be dropped
    assert loop.bandwidth(d=5) / 1e6 == pytest.approx(4.48, abs=0.03)


def test_unstable_loop_raises():
    assert not loop.is_stable(0.5, 0.01)
    with pytest.raises(ValueError):
        loop.bandwidth(0.5, 0.01)


def test_step_response_first_order():
    kp, step = 0.25, 100e-12
    pe = loop.step_response(kp, 0.0, d=1, n_cycles=20, step_cycle=5, step_s=step)
    assert np.all(pe[:5] == 0)
    n = np.arange(15)
    assert np.allclose(pe[5:], -step * (1 - kp) ** n, rtol=1e-12, atol=1e-18)


def test_step_response_delay():
    pe = loop.step_response(n_cycles=40, step_cycle=20)
    assert np.all(pe[20:24] == pytest.approx(-100e-12))
    assert pe[24] > pe[23]


def test_step_response_from_a_start_phase_by_hand():
    # Kp 0.5, Ki 0.25, d 2, start 8 ps, step 4 ps at cycle 3, in ps:
    #   k 0: pe 8 (the start),        integ 2,      v 6
    #   k 1: pe 8 (no correction yet), integ 4,      v 8
    #   k 2: pe 8 - v0 = 2,            integ 4.5,    v 5.5
    #   k 3: pe 2 - v1 - 4 = -10,      integ 2,      v -3
    #   k 4: pe -10 - v2 = -15.5,      integ -1.875, v -9.625
    #   k 5: pe -15.5 - v3 = -12.5
    want = np.array([8.0, 8.0, 2.0, -10.0, -15.5, -12.5]) * 1e-12
    pe = loop.step_response(0.5, 0.25, d=2, n_cycles=6, step_cycle=3, step_s=4e-12, start_s=8e-12)
    assert pe == pytest.approx(want, abs=1e-24)
    # both signs of the start: the loop is linear
    pe = loop.step_response(0.5, 0.25, d=2, n_cycles=6, step_cycle=3, step_s=-4e-12, start_s=-8e-12)
    assert pe == pytest.approx(-want, abs=1e-24)


def test_start_phase_first_order_decay():
    # Kp 0.25, no Ki, d 1: pe[k] = start 0.75^k, for either sign of the start
    for start in (40e-12, -40e-12):
        pe = loop.step_response(0.25, 0.0, d=1, n_cycles=12, step_cycle=99, start_s=start)
        assert np.allclose(pe, start * 0.75 ** np.arange(12), rtol=1e-12, atol=1e-20)


def test_step_error_pct_takes_each_response_from_its_own_base():
    # a model started off lock has its own mean over cycles 10-19; the measured run is that
    # response plus a static offset, so only the injected deviation counts
    model = loop.step_response(start_s=-52e-12)
    assert abs(np.mean(model[10:20])) > 0.5e-12
    measured = model - 4e-12
    assert loop.step_error_pct(measured, model) == pytest.approx(0.0, abs=1e-9)
    measured[33] += 9e-12
    assert loop.step_error_pct(measured, model) == pytest.approx(9.0)


def test_settle_response_uses_the_gain_words_and_start():
    words = {"ALPHA_M": 137, "ALPHA_S": 9, "BETA_M": 238, "BETA_S": 16}
    kp, ki = loop.preset_gains(words, TYP["r_s"], TYP["k_dco"])
    pe = figures.settle_response(TYP["r_s"], TYP["k_dco"], words, start_s=-52e-12)
    assert pe == pytest.approx(loop.step_response(kp, ki, start_s=-52e-12), abs=1e-24)
    assert pe[0] == pytest.approx(-52e-12)
    assert figures.step_error_pct(pe - 3e-12, TYP["r_s"], TYP["k_dco"], words, start_s=-52e-12) == \
        pytest.approx(0.0, abs=1e-9)


def test_preset_gains_match_words():
    s = loop.scale(TYP["r_s"], TYP["k_dco"])
    kp, ki = loop.preset_gains({"ALPHA_M": 137, "ALPHA_S": 9, "BETA_M": 238, "BETA_S": 16},
                               TYP["r_s"], TYP["k_dco"])
    assert kp == pytest.approx(137 / 512 / s)
    assert ki == pytest.approx(238 / 65536 / s)
    assert kp == pytest.approx(0.118, rel=0.01)


def test_step_error_pct_known():
    model = loop.step_response()
    measured = model + 7e-12
    measured[30] += 12e-12
    assert loop.step_error_pct(measured, model) == pytest.approx(12.0)
    measured[31] -= 15e-12
    assert loop.step_error_pct(measured, model) == pytest.approx(15.0)
    assert loop.step_error_pct(model, measured - 7e-12) == pytest.approx(15.0)


def test_step_error_pct_short_or_bad_fails():
    model = loop.step_response()
    with pytest.raises(ValueError):
        loop.step_error_pct(model[:30], model)
    bad = model.copy()
    bad[25] = np.nan
    with pytest.raises(ValueError):
        loop.step_error_pct(bad, model)


# ---- noise ---------------------------------------------------------------------
def test_tdc_noise_through_g_closed_form():
    kp, step = 0.2, 10e-12
    a, b = first_order(kp)
    f = np.logspace(0, np.log10(FS / 2), 200000)
    ssb = noise.tdc_free(f, step, F0) * np.abs(loop.closed_loop(f, kp, 0.0, d=0)) ** 2
    # Parseval: the output's variance is the input's times sum(h^2) = b^2 / (1 - a^2)
    expected = step / np.sqrt(12) * np.sqrt(b * b / (1 - a * a))
    assert noise.jitter_s(f, ssb, F0, band=(1.0, FS / 2)) == pytest.approx(expected, rel=1e-3)


def test_dco_noise_through_one_minus_g():
    kp, a_dco = 0.1, 100.0
    low, high = 1e3, FS / 2
    out = noise.dco_free([low, high], a_dco) * np.abs(loop.error_transfer([low, high], kp, 0.0, d=0)) ** 2
    # below the band the first-order loop flattens 1/f^2; at f_ref/2, |1 - G|^2 = 4 / (2 + Kp)^2
    assert out[0] == pytest.approx(a_dco * (2 * np.pi / FS) ** 2 / kp ** 2, rel=1e-3)
    assert out[1] == pytest.approx(a_dco / high ** 2 * 4 / (2 + kp) ** 2, rel=1e-9)


def test_flat_noise_jitter():
    f = np.linspace(1e4, 5e7, 1001)
    c = 1e-12
    assert noise.jitter_s(f, np.full_like(f, c), F0) == pytest.approx(
        np.sqrt(2 * c * (5e7 - 1e4)) / (2 * np.pi * F0), rel=1e-9)


def test_jitter_band_not_covered_fails():
    f = np.linspace(1e5, 5e7, 100)
    with pytest.raises(ValueError):
        noise.jitter_s(f, np.ones_like(f), F0)


def test_dither_shape_second_order():
    f = np.array([1e5, 1e6, 2.5e7])
    ratio = noise.dither_free(f, 1e6) / noise.fm_quant_free(f, 1e6)
    assert np.allclose(ratio, (2 * np.sin(np.pi * f / FS)) ** 4)
    # 40 dB a decade at low offsets
    assert 10 * np.log10(ratio[1] / ratio[0]) == pytest.approx(40.0, abs=0.01)


def test_dsm2_error_is_second_order():
    rng = np.random.default_rng(5)
    dsm = steps.Dither()
    n = 1 << 16
    y = 100 + rng.uniform(0, 1, n)
    fine = np.array([dsm.update(v) for v in y])
    # the fraction enters one cycle late
    err = fine[1:] - np.floor(y[:-1] * 256) / 256
    assert abs(np.mean(err)) < 1e-3
    spec = np.abs(np.fft.rfft(err * np.hanning(len(err)))) ** 2
    fr = np.fft.rfftfreq(len(err))
    low = np.mean(spec[(fr > 0.005) & (fr < 0.01)])
    mid = np.mean(spec[(fr > 0.05) & (fr < 0.1)])
    shape = lambda a, b: np.mean((2 * np.sin(np.pi * fr[(fr > a) & (fr < b)])) ** 4)
    assert 10 * np.log10(mid / low) == pytest.approx(10 * np.log10(shape(0.05, 0.1) / shape(0.005, 0.01)),
                                                      abs=3.0)


# ---- ISF -----------------------------------------------------------------------
def test_isf_known_waveform():
    w = wave.read_wrdata(CASES / "model_isf_wave.txt")
    _, _, kicks = model_make.waveform()
    x, h, period = isf.isf(w["time"], w["v(p1,n1)"], kicks, model_make.CHARGE, gap_max=0.2)
    assert period == pytest.approx(1 / model_make.F, rel=1e-6)
    assert len(x) == model_make.KICKS
    assert np.allclose(h, model_make.h_true(x), rtol=0.01, atol=0.01 * model_make.H_PEAK)
    # the kick that advances the phase most sits at the crossing
    assert h[np.argmin(np.minimum(x, 1 - x))] > 0.9 * model_make.H_PEAK


def test_isf_sign_of_charge():
    w = wave.read_wrdata(CASES / "model_isf_wave.txt")
    _, _, kicks = model_make.waveform()
    _, h, _ = isf.isf(w["time"], w["v(p1,n1)"], kicks, -model_make.CHARGE, gap_max=0.2)
    _, h2, _ = isf.isf(w["time"], w["v(p1,n1)"], kicks, model_make.CHARGE, gap_max=0.2)
    assert np.allclose(h, -h2)


def test_isf_bunched_kicks_fail():
    w = wave.read_wrdata(CASES / "model_isf_wave.txt")
    _, _, kicks = model_make.waveform()
    assert isf.largest_gap([0.9, 0.1, 0.5]) == pytest.approx(0.4)
    with pytest.raises(wave.WaveformError):
        isf.isf(w["time"], w["v(p1,n1)"], kicks[:3], model_make.CHARGE)


def test_isf_garbled_waveform_fails():
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(CASES / "model_isf_garbled.txt")


def test_isf_missing_waveform_fails():
    with pytest.raises(wave.WaveformError):
        wave.read_wrdata(CASES / "model_isf_none.txt")


def test_isf_stopped_oscillator_fails():
    w = wave.read_wrdata(CASES / "model_isf_stopped.txt")
    _, _, kicks = model_make.waveform()
    with pytest.raises(wave.WaveformError):
        isf.isf(w["time"], w["v(p1,n1)"], kicks, model_make.CHARGE)


def test_dco_coefficient_constant_case():
    x = np.linspace(0, 1, 8, endpoint=False)
    h, s_i = 3e13, 1e-22
    a = isf.dco_coefficient(x, np.full(8, h), x[:4], np.full(4, s_i))
    assert a == pytest.approx(3 * h * h * s_i / (8 * np.pi ** 2))


def test_noise_print_parse():
    text = "frequency = 2e8\nonoise_spectrum = 1.1e-08\nvm(a,b) = 9.9e+02\n"
    assert dco_noise.value_of(text, "onoise_spectrum") == pytest.approx(1.1e-8)
    with pytest.raises(wave.WaveformError):
        dco_noise.value_of(text + "onoise_spectrum = 2e-8\n", "onoise_spectrum")
    with pytest.raises(wave.WaveformError):
        dco_noise.value_of("Error: no such plot named noise1\n", "onoise_spectrum")


# ---- plant ---------------------------------------------------------------------
def test_plant_dco():
    dco = plant.Dco.parametric()
    assert dco.frequency(40, 107.618) == pytest.approx(3.2e9)
    assert dco.k_fine(40) == pytest.approx(701.3e3)
    assert dco.frequency(41, 107.618) / dco.frequency(40, 107.618) == pytest.approx(1.01444)
    drift = dco.frequency(32, 128, 125) / dco.frequency(32, 128, -40) - 1
    assert drift == pytest.approx(-0.000655 / (1 + 0.000655 * 67 / 165), rel=1e-9)
    assert dco.code_for(3.2e9)[0] == 40


def test_plant_tdc_codes():
    tdc = plant.Tdc(r_s=10e-12)
    assert tdc.code(25e-12) == (5, 0)       # third step of R, its middle in R/2
    assert tdc.code(-25e-12) == (-5, 0)     # swapped inputs flip the sign
    assert tdc.code(25e-12, narrow=True) == (5, 0)
    assert tdc.code(26e-12, narrow=True) == (6, 0)
    assert tdc.code(2e-9) == (plant.EMAX, 1)
    assert tdc.code(-2e-9) == (-plant.EMAX, 1)


def test_plant_rings_and_divider():
    tdc = plant.Tdc(r_s=10e-12, tf_over_r=70.0)
    rings = plant.Rings(tdc)
    assert rings.laps(10e-9) == (int(10e-9 // (14 * 60e-12)), int(10e-9 // (14 * 50e-12)))
    assert [plant.gray5(k) for k in range(4)] == [0, 1, 3, 2]
    assert plant.n_of(1) == 28
    with pytest.raises(ValueError):
        plant.n_of(3)


# ---- step form -------------------------------------------------------------------
def run_meter(samples, seg_max=15, min_cycles=0, wrap=833):
    """Clock a drift meter from its start with one sample an edge; returns (meter, restart
    levels, edge at which done rose)."""
    meter = steps.DriftMeter()
    levels, done_at = [], None
    for k, e in enumerate([None] + list(samples)):
        meter.clock(k == 0, True, seg_max, min_cycles, wrap, 0 if e is None else e, e is not None)
        meter.falling(False)
        levels.append(meter.restart)
        if meter.done and done_at is None:
            done_at = k
    return meter, levels, done_at


def test_drift_meter_ramp():
    meter, levels, done_at = run_meter([10 * k for k in range(40)])
    assert levels[:4] == [True, True, False, False]
    # restart 2, skip 3, the first good sample, then 15 steps
    assert done_at == steps.HOLD + steps.SKIP + 1 + 15
    assert (meter.sum, meter.cycles, meter.partial) == (150, 15, False)


def test_drift_meter_first_step_out_of_range_is_half_a_period():
    meter, _, _ = run_meter([0] * 5 + [700, steps.EMAX] + [0] * 20)
    assert (meter.sum, meter.cycles, meter.partial) == (833, 1, True)
    # max on the far side: the phase wrapped and kept rising
    meter, _, _ = run_meter([0] * 5 + [700, -steps.EMAX] + [0] * 20)
    assert (meter.sum, meter.cycles, meter.partial) == (833, 1, True)
    meter, _, _ = run_meter([0] * 5 + [-700, -steps.EMAX] + [0] * 20)
    assert (meter.sum, meter.cycles, meter.partial) == (-833, 1, True)


def test_drift_meter_first_step_wrapped_is_one_period_less():
    meter, _, _ = run_meter([0] * 5 + [-700, 500] + [0] * 20)
    assert (meter.sum, meter.cycles) == (1200 - 2 * 833, 1)


def test_tdc_calc_decode_by_hand():
    calc = steps.TdcCalc(plant.Tdc(r_s=12e-12, tf_over_r=56.0))      # T_s 60 ps, T_f 48 ps
    calc.tf_over_r = 56 * 256
    assert calc.decode(30e-12, narrow=False) == 5          # third step of R, its middle in R/2
    assert calc.decode(59e-12, narrow=True) == 5           # amplified 59 ps: top of the fifth step
    # lag at stage-edge 4, pair 3: hi 9 and k T_f / R = 8, less a quarter, in R/2
    assert calc.decode(200e-12, narrow=False) == 33


def test_tdc_calc_saturated_and_missing_words():
    calc = steps.TdcCalc(plant.Tdc(r_s=12e-12, tf_over_r=56.0))
    calc.tf_over_r, calc.edge_code = 56 * 256, 213
    words = [(1e-9, 3e-9, False, True, False)]
    calc.clock(words, 2e-9)
    assert (calc.e, calc.e_sat, calc.e_new, calc.e_meter) == (-213, True, True, -steps.EMAX)
    calc.clock(words, 12e-9)
    assert not calc.e_new                                  # no toggle, no sample
    words += [(13e-9, 10e-12, True, False, False), (14e-9, 20e-12, True, False, False)]
    calc.clock(words, 22e-9)
    assert not calc.e_new                                  # two toggles in one period read as none


def test_ring_figures_by_hand():
    # 131 periods of rings with T_s 60 ps and T_f 48 ps: 1,560 and 1,950 laps
    ring = steps.ring_figures(1560, 1950, 131)
    assert ring["tf_over_r"] == 56 * 256
    assert ring["r_step"] == 3070                          # 11.99 ps, Q8.8
    assert (ring["wrap"], ring["edge"], ring["lock_win"], ring["loss_win"]) == (833, 213, 3, 16)
    with pytest.raises(RuntimeError):
        steps.ring_figures(1560, 1500, 131)


def test_loop_words_by_hand():
    # 0.5 R/2 codes a cycle per LSB; A 64 LSB below the lock point, B at it, C 6 LSB above it
    words = steps.loop_words(8192, 0, -768, 3072, dir_above=False)
    assert words["band_step"] == pytest.approx(70.125)    # 70 LSB, scaled by the periods
    assert words["gain"] == pytest.approx(8037 / 16384)     # slope taken back to the lock point
    assert words["alpha"] == (246, 10) and words["beta"] == (213, 16)
    with pytest.raises(RuntimeError):
        steps.loop_words(100, 0, -768, 3072, dir_above=False)


def test_mantissa_shift_rounds_and_caps():
    assert steps.mantissa_shift(15764) == (True, 10, 246)
    assert steps.mantissa_shift(511) == (True, 14, 128)   # 255.5 rounds to 256: next shift
    assert not steps.mantissa_shift(9)[0]


def test_filter_and_dither_words():
    f = steps.Filter()
    f.alpha, f.beta = steps.Filter.coefficient(128, 8), steps.Filter.coefficient(128, 16)
    assert f.output(10, True) == (34053, False)            # 128 + 10 (0.5 + 2^-9), Q8.8
    f.clock(10, True, False, 0)
    assert f.integ == 0x800000 + 1280
    assert f.output(10, False)[0] == (0x800000 + 1280 + 327680) >> 8
    d = steps.Dither()
    # half an LSB: the fraction enters a cycle late, then the second stage carries
    assert [d.clock(0x8080) for _ in range(6)] == [128, 128, 129, 129, 128, 128]


def test_lock_detect_counts():
    lock = steps.LockDetect()
    for k in range(steps.LOCK_COUNT):
        assert not lock.locked
        lock.clock(False, 2, False, True, 3, 16)
    assert lock.locked
    for _ in range(steps.MAX_COUNT):
        assert lock.locked
        lock.clock(False, 213, True, True, 3, 16)
    assert lock.loss and not lock.locked


def test_ta_trim_settles_on_the_mean():
    # ta_up answers the code and chop of two edges before
    trim, out = steps.TaTrim(), [(steps.TC_START, False, False)] * 2
    trim.clock(True, False)
    out.append((trim.tc, trim.chop, trim.rep_en))
    cycles = 1
    while not trim.done:
        trim.clock(False, steps.TaTrim.race(*out[-2]))
        out.append((trim.tc, trim.chop, trim.rep_en))
        cycles += 1
    assert trim.tc_chop0 in (33, 34) and trim.tc == 30
    # each chop state ends on its toggling, as in the logic bench's trace at typ
    assert cycles == 57


def test_edges_release_and_saturated_sign():
    dco = plant.Dco.parametric()
    edges = plant.Edges(dco, plant.Tdc(), nsel=2)
    edges.retune(0.0, 40, 107.618)
    edges.hold()
    edges.release(0.0, 0.0)
    edges.run_to(30e-9)
    first = plant.DIV_DELAY_S + plant.RESTART_PERIODS / 3.2e9
    assert edges.div[0][0] == pytest.approx(first, abs=1e-15)
    assert edges.div[0][1] - edges.div[0][0] == pytest.approx(16 / 3.2e9)
    edges.convert()
    # the ref edge at 0 sees no div within the window; the div edge 2.94 ns ahead of the next
    # ref edge starts its own conversion, saturated, with the record's sign (div early)
    assert [w[2:4] for w in edges.words[:2]] == [(True, True), (False, True)]


def test_cold_start_typ():
    logic, cycles = steps.cold_start(plant.figures("typ"), 32)
    assert list(logic.entered) == ["BIAS", "RING_CAL", "BAND_SEARCH", "GAIN_NORM", "ACQUIRE", "NARROW",
                                   "LOCKED"]
    assert logic.entered["RING_CAL"] - logic.entered["BIAS"] == steps.BIAS_CYCLES
    # the lap sums and the ring arithmetic, not the trim, set the calibration's length
    assert logic.entered["BAND_SEARCH"] - logic.entered["RING_CAL"] == 257
    assert logic.search.band == 40
    assert logic.gain.ring["r_step"] / 256 == pytest.approx(plant.TYP["r_s"] * 1e12, rel=0.01)
    kp, ki = loop.loop_gains(loop.word(*logic.gain.words["alpha"]), loop.word(*logic.gain.words["beta"]),
                             plant.TYP["r_s"], logic.edges.dco.k_fine(40))
    assert kp == pytest.approx(loop.KP, rel=0.05) and ki == pytest.approx(loop.KI, rel=0.05)
    assert logic.edges.dco.frequency(logic.band, logic.fine) == pytest.approx(3.2e9, rel=2e-3)
    assert (cycles + steps.BUS_CYCLES) * steps.T_CYCLE < 15e-6


def test_cold_start_restart_phases_from_the_seed():
    first, _ = steps.cold_start(plant.figures("typ"), 28, hold=0)
    again, _ = steps.cold_start(plant.figures("typ"), 28, hold=0)
    rng = np.random.default_rng(28)
    drawn = [plant.DIV4 * min(int(plant.restart_phase(rng) / plant.DIV4 * 65536), 65535) / 65536
             for _ in first.phases]
    assert first.phases == again.phases == drawn


def test_mantissa_shift_caps_the_shift_at_16():
    # beta at the fast corner: 0.0016 x 0.784 needs shift 17 for a mantissa of 128-255, but dlf
    # reads shifts above 16 as 16, so the word must be 82 / 2^16 and never 164 / 2^17
    assert steps.mantissa_shift(int(0.0016 * 0.784 * 65536)) == (True, 16, 82)
    assert steps.mantissa_shift(int(0.118 * 0.784 * 65536)) == (True, 11, 189)


def test_model_figures_typ():
    fig = figures.model_figures(TYP, 100.0)
    assert 3 <= fig["bw_mhz"] <= 5 and fig["peaking_db"] < 2
    assert fig["kp"] == pytest.approx(loop.KP, rel=0.05) and fig["ki"] == pytest.approx(loop.KI, rel=0.05)
    assert fig["lock_us"] == pytest.approx(max(steps.lock_time_us(TYP, n) for n in steps.COLD_STARTS),
                                           abs=1e-9)
    parts = np.sqrt(sum(fig[f"jitter_{k}_ps"] ** 2 for k in noise.SOURCES))
    assert fig["jitter_ps"] == pytest.approx(parts, rel=1e-3)
    with pytest.raises(ValueError):
        figures.model_figures({"r_s": 1e-11}, 100.0)


def test_mode_change_relocks():
    logic, _ = steps.cold_start(plant.figures("typ"), 32)
    cycles = steps.mode_change(logic, 24)
    assert logic.edges.nsel == 0
    assert logic.edges.dco.frequency(logic.band, logic.fine) == pytest.approx(2.4e9, rel=2e-3)
    assert cycles * steps.T_CYCLE < 15e-6


# ---- DCO noise decks -------------------------------------------------------------
NOISE_CTX = types.SimpleNamespace(vdd=1.2, vcc=1.5, corner="typ", header="* corner under test\n.temp 27\n",
                                  netlist="* leaves under test\n", nice=0)
POINT = {"x": 0.25, "p1": 1.49, "n1": 1.23, "p2": 1.33, "n2": 1.19, "p3": 1.248705, "n3": 1.380933,
         "e1": 0.51, "x1": 0.42, "e2": 0.52, "x2": 0.43, "e3": 0.53, "x3": 0.44, "eb": 0.45, "eo": 0.46}


def test_noise_text_holds_the_point_and_refers_noise_to_a_current():
    text = dco_noise.noise_text(NOISE_CTX, 26, 145, POINT)
    part = dco_noise.sections(text)
    assert "* corner under test" in part["corner"][1] and "* leaves under test" in part["leaves"][1]
    # band 26 = 011010, fine 145 = 10010001
    code = {ln.split()[0]: float(ln.split()[-1]) for ln in part["code"] if ln.startswith("V")}
    assert [round(code[f"Vb{k}"] / 1.2) for k in range(6)] == [0, 1, 0, 1, 1, 0]
    assert [round(code[f"Vf{k}"] / 1.2) for k in range(8)] == [1, 0, 0, 0, 1, 0, 0, 1]
    assert "Vh3p xdco.xring.p3 0 dc 1.248705" in text
    assert "Vh3n xdco.xring.n3 0 dc 1.380933" in text
    assert ".nodeset v(xdco.xring.p1)=1.490000 v(xdco.xring.n1)=1.230000 v(xdco.xring.p2)=1.330000 " \
           "v(xdco.xring.n2)=1.190000\n" in text
    every = dco_noise.noise_text(NOISE_CTX, 26, 145, POINT, dco_noise.SEEDS)
    assert "v(xdco.xring.x3)=0.440000 v(xdco.xring.eb)=0.450000 v(xdco.xring.eo)=0.460000" in every
    assert "v(xdco.xring.p3)=" not in every                # held, not seeded
    # one unit current across stage 1's output, from n1 into p1, and the noise referred to it
    assert "Iz xdco.xring.n1 xdco.xring.p1 dc 0 ac 1" in text
    lines = text.splitlines()
    order = [ln.split()[0] for ln in lines if ln.split()[:1] in (["noise"], ["ac"], ["op"])]
    assert order == ["noise"]
    assert "noise v(xdco.xring.p1,xdco.xring.n1) iz " in text


def test_isf_text_kicks_on_the_period():
    period = 312.5e-12
    text, times = dco_noise.isf_text(NOISE_CTX, 26, 145, period)
    assert len(times) == dco_noise.KICKS
    assert np.all(np.diff(times) > 7 * period)
    kick = next(ln for ln in text.splitlines() if ln.startswith("Ikp"))
    nums = [float(x) for x in kick[kick.index("pwl(") + 4:-1].split()]
    t, i = np.array(nums[0::2]), np.array(nums[1::2])
    assert np.trapezoid(i, t) == pytest.approx(dco_noise.KICKS * dco_noise.KICK_Q, rel=1e-6)
    assert t[np.argmax(i)] == pytest.approx(times[0])
    dt = period / dco_noise.STEPS
    assert f"tran {dt:.4g} " in text and text.count("tran ") == 1
    # the period run has no kick and stops at the first kick's place
    quiet, _ = dco_noise.isf_text(NOISE_CTX, 26, 145, period, kicks=False)
    assert "Ikp" not in quiet and f" {times[0]:.6g} 0 " in quiet


def test_model_deck_without_its_sections_fails(tmp_path, monkeypatch):
    bad = tmp_path / "model_noise.sp"
    bad.write_text(dco_noise.NOISE_DECK.read_text().replace("* ---- held stage", "* held stage"))
    monkeypatch.setattr(dco_noise, "NOISE_DECK", bad)
    with pytest.raises(ngspice.SimError):
        dco_noise.noise_text(NOISE_CTX, 26, 145, POINT)


def test_noise_value_unreadable_fails():
    with pytest.raises(wave.WaveformError):
        dco_noise.value_of("onoise_spectrum = nan-ish\n", "onoise_spectrum")


@pytest.mark.parametrize("log_text, expected", [
    ("onoise_spectrum = 1.10e-08\ninoise_spectrum = 1.00e-11\n", 1.0e-22),
    ("inoise_spectrum = 2.00e-11\nonoise_spectrum = 1.10e-08\n", 4.0e-22),
])
def test_noise_point_is_the_referred_current_squared(tmp_path, monkeypatch, log_text, expected):
    ctx = types.SimpleNamespace(**vars(NOISE_CTX), folder=tmp_path)
    monkeypatch.setattr(dco_noise.ngspice, "run", lambda deck, folder, name, nice=0: log_text)
    assert dco_noise.noise_point(ctx, 26, 145, 0, POINT) == pytest.approx(expected)


def test_noise_point_tries_every_seed_then_fails(tmp_path, monkeypatch):
    ctx = types.SimpleNamespace(**vars(NOISE_CTX), folder=tmp_path)
    decks = []

    def no_op_at_first(deck, folder, name, nice=0):
        decks.append(deck)
        if len(decks) == 1:
            raise ngspice.SimError("noise simulation(s) aborted")
        return "onoise_spectrum = 1.1e-08\ninoise_spectrum = 1.0e-11\n"

    monkeypatch.setattr(dco_noise.ngspice, "run", no_op_at_first)
    assert dco_noise.noise_point(ctx, 26, 145, 4, POINT) == pytest.approx(1.0e-22)
    assert "v(xdco.xring.e1)" not in decks[0] and "v(xdco.xring.e1)=0.510000" in decks[1]

    def never(deck, folder, name, nice=0):
        raise ngspice.SimError("noise simulation(s) aborted")

    monkeypatch.setattr(dco_noise.ngspice, "run", never)
    with pytest.raises(ngspice.SimError):
        dco_noise.noise_point(ctx, 26, 145, 4, POINT)


@pytest.mark.parametrize("log_text", [
    "onoise_spectrum = 1.10e-08\n",                                          # no referred noise
    "onoise_spectrum = 1.10e-08\ninoise_spectrum = 0\n",                     # a zero is no noise figure
    "onoise_spectrum = 1.10e-08\ninoise_spectrum = 1e-11\ninoise_spectrum = 2e-11\n",   # two points
])
def test_noise_point_bad_log_fails(tmp_path, monkeypatch, log_text):
    ctx = types.SimpleNamespace(**vars(NOISE_CTX), folder=tmp_path)
    monkeypatch.setattr(dco_noise.ngspice, "run", lambda deck, folder, name, nice=0: log_text)
    with pytest.raises(wave.WaveformError):
        dco_noise.noise_point(ctx, 26, 145, 0, POINT)

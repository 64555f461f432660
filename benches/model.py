# ============================================================================
# model.py  model bench: block figures on transistors, then the model
# ============================================================================
import argparse
from concurrent.futures import ThreadPoolExecutor
import json
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
# the package model/ must win over this file's own name
sys.path[:0] = [str(ROOT), str(HERE)]

from millv import ngspice, wave  # noqa: E402
from model import dco_noise, figures, noise  # noqa: E402

CELLS = ["refbuf", "prelogic", "arbiter_a", "arbiter_b", "arbiter_c", "ring_start", "ring_slow",
         "ring_fast", "ring_counter", "tdc_ctl", "time_amp", "ta_replica", "dco_ring", "band_dac",
         "fine_dac", "cml_div4", "cmos_div678", "bias", "outbuf"]
BAND_STEP_MAX = 0.07     # largest band step seen (band 0 to 1, typ), sets the band-step deck's time step


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def measure_and_noise(ctx, f0=3.2e9):
    """R and T_f/R, the DCO's code, gain and band step at f0, and its noise, with at most two
    ngspice runs at a time: the band-step run waits for a free slot beside the ISF run, and the
    .noise runs go two at a time once the rest is done."""
    import dco
    import tdc_core

    with ThreadPoolExecutor(max_workers=2) as pool:
        tdc_job = pool.submit(tdc_core.measure_r, ctx)
        band, fine_real, k_dco, _ = pool.submit(dco.tune, ctx, f0).result()
        f_code = int(round(fine_real))
        isf_job = pool.submit(dco_noise.isf_stage, ctx, band, f_code, f0)
        step_job = pool.submit(dco.sweep, ctx, [(band, f_code), (band + 1, f_code)], "band_step",
                               [f0, f0 * (1 + BAND_STEP_MAX)])
        isf_run = isf_job.result()
        r_s, tf_over_r = tdc_job.result()
        rows = step_job.result()
    dn = dco_noise.noise_from_isf(ctx, band, f_code, isf_run, workers=2)
    m = {"r_s": r_s, "tf_over_r": tf_over_r, "band": int(band), "fine": fine_real, "k_dco": k_dco,
         "band_step": rows[1]["f_hz"] / rows[0]["f_hz"] - 1.0}
    return m, dn


# ============================================================================
# bench
# ============================================================================

def main(argv=None):
    ap = argparse.ArgumentParser(description="model bench")
    ap.add_argument("--measured", default=None,
                    help="'r_s,tf_over_r,band,fine,k_dco,band_step' from an earlier measuring stage; "
                         "the noise stage still runs")
    a = ap.parse_args(argv)
    import loop as loop_bench
    ctx = ngspice.Context("model", CELLS)
    log(f"model: corner {ctx.corner}, folder {ctx.folder}")

    # ---- blocks on transistors --------------------------------------------------
    t = time.time()
    if a.measured:
        m = loop_bench.measured(a.measured, ctx)
        dn = dco_noise.dco_noise(ctx, m["band"], int(round(m["fine"])), 3.2e9, workers=2)
    else:
        m, dn = measure_and_noise(ctx)
    log(f"model: R = {m['r_s'] * 1e12:.3f} ps, T_f/R = {m['tf_over_r']:.3f}, band {m['band']}, "
        f"fine {m['fine']:.3f}, K_fine = {m['k_dco'] / 1e3:.1f} kHz/LSB, band step "
        f"{m['band_step'] * 100:.3f} %, DCO a = {dn['a_dco']:.4g} Hz ({time.time() - t:.0f} s)")
    log("measured: " + ",".join(f"{m[k]:.6e}" for k in figures.MEASURED))

    # ---- model --------------------------------------------------------------------
    fig = figures.model_figures(m, dn["a_dco"])
    (ctx.folder / "figures.json").write_text(json.dumps(
        {"corner": ctx.corner, "measured": m, "a_dco": dn["a_dco"], "figures": fig}, indent=1))
    for name in ("bw_mhz", "peaking_db", "jitter_ps", "lock_us"):
        wave.figure(name, fig[name], "{:.4f}")
    for k in noise.SOURCES:
        wave.figure(f"jitter_{k}_ps", fig[f"jitter_{k}_ps"], "{:.4f}")
    log(f"model: done in {time.time() - t:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, wave.WaveformError, ValueError, RuntimeError) as exc:
        log(f"model: {exc}")
        sys.exit(1)

# ============================================================================
# loop_settle.py  settling run: transistor TDC, behavioural DCO and divider
# ============================================================================
import pathlib
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import loop  # noqa: E402
from millv import ngspice, wave  # noqa: E402

BEHAV = HERE / "behav"

N_CYCLES   = 40
STEP_CYCLE = 20
WIN_LOCK   = (10, 20)

# The adc_bridge reads an edge at the first time point past vdd/2, so with the behavioural TDC
# the step is held at 2 ps. The transistor TDC resolves its own edges under the step control.
MAX_STEP = {"behav": 2e-12, "transistor": 20e-12}

N_IN, N_OUT = 51, 56
DIN_DIV, DOUT_DIV = 50, 55


def params(m, tdc, t_first_ps):
    p, g = loop.presets(m["r_s"], m["tf_over_r"], m["band"], m["fine"], m["k_dco"])
    t_f = m["tf_over_r"] * m["r_s"] / 14
    p.update({"TDC_BEHAV": int(tdc == "behav"), "TS": f"{(t_f + m['r_s']) * 1e12:.4f}",
              "TF": f"{t_f * 1e12:.4f}", "F_LOCK": f"{loop.N_DIV * loop.F_REF:.6e}",
              "FINE_LOCK": f"{m['fine']:.6f}", "K_FINE": f"{m['k_dco']:.6e}",
              "BAND_STEP": f"{m['band_step']:.6e}", "T_FIRST": f"{t_first_ps:.4f}"})
    return p, g


def body(ctx, edges, tdc, vvp, t_stop, name, hold_reset=False):
    lines = [loop.stimulus(ctx.vdd, edges, hold_reset=hold_reset),
             "Xrefbuf ref_in ref vdd 0 refbuf",
             "Xbias en ib_dco ib_div ib_ob ib_tdc vdd vcc 0 bias",
             "* ---- bias loads: the consumers' input diodes ----",
             "XMl_dco ib_dco ib_dco 0 0 sg13_lv_nmos w=10u l=1u",
             "XMl_div ib_div ib_div 0 0 sg13_lv_nmos w=10u l=1u",
             "XMl_ob ib_ob ib_ob 0 0 sg13_lv_nmos w=10u l=1u"]
    if tdc == "transistor":
        ports = (["ref", "div", "rst_n", "cal", "ta_en", "chop", "rep_en"] + loop.BUS["tc"] + ["ib_tdc"]
                 + loop.BUS["nca"] + loop.BUS["ncb"] + loop.BUS["nfa"] + loop.BUS["nfb"] + loop.BUS["th"]
                 + ["sgn", "maxf", "tdc_en"] + loop.BUS["ls"] + loop.BUS["lf"] + ["ta_up", "vdd", "0"])
        lines.append("Xtdc " + " ".join(ports) + " tdc")
        import tdc_core
        lines.append(tdc_core.nodesets(ctx.vdd, "xtdc."))
    else:
        lines.append("XMl_tdc ib_tdc ib_tdc 0 0 sg13_lv_nmos w=10u l=1u")
    lines += ["* ---- divider output stage, as cmos_div678's ----",
              "Xdiv_b2 div_b div_d vdd 0 sg13g2_buf_2",
              "Xdiv_b8 div div_b vdd 0 sg13g2_buf_8",
              "Ccw_div div 0 15f"]
    din = loop.din_map(tdc=(tdc == "transistor"))
    din[DIN_DIV] = "div"
    dout = loop.dout_map()
    dout[DOUT_DIV] = "div_d"
    text = "\n".join(lines) + "\n" + loop.cosim_lines(din, dout, N_IN, N_OUT, vvp, ctx.vdd)
    vecs = probes()
    text += loop.tran_lines(t_stop, f"{name}.txt", vecs, MAX_STEP[tdc],
                            klu=(tdc == "transistor"))
    return text, vecs


def probes():
    return (["v(ref)", "v(div)"] + [f"v({n})" for n in loop.BUS["fine"] + loop.BUS["e"]
                                    + loop.BUS["y"]])


def includes(tdc):
    return ["spice/tdc.sp"] if tdc == "transistor" else []


def sources(tdc, model=None):
    extra = [BEHAV / "loop_behav_top.sv", BEHAV / "dco_div_behav.sv"]
    if tdc == "behav":
        extra.append(pathlib.Path(model) if model else BEHAV / "tdc_behav.sv")
    return extra


def folder_of(ctx, tdc):
    return ctx.folder / ("settle" if tdc == "transistor" else f"settle_{tdc}")


def simulate(ctx, name, edges, p, tdc, t_stop, hold_reset=False, model=None):
    folder = folder_of(ctx, tdc)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = loop.compile_logic(folder, p, top="loop_behav_top", extra=sources(tdc, model))
    text, vecs = body(ctx, edges, tdc, vvp, t_stop, name, hold_reset)
    t = time.time()
    ngspice.run(ctx.deck(f"* settling run: {name}, {tdc} TDC", text, includes(tdc)), folder, name,
                nice=ctx.nice)
    dt = time.time() - t
    loop.log(f"loop_settle: {name} {dt:.0f} s")
    return loop.read_run(folder / f"{name}.txt", need=vecs), dt


def align(ctx, m, tdc, model=None):
    """(first div edge, run time): T_FIRST at which div meets ref at the TDC at cycle 0.

    With the logic in reset the behavioural DCO runs at F_LOCK whatever m holds, up to the preset's
    fraction of an LSB (about 1 ps over the first period), so nominal figures serve before the
    measuring stage ends."""
    t_first = loop.T0 - loop.T_REF
    p, _ = params(m, tdc, t_first * 1e12)
    edges = loop.ref_edges(0.0, 2, 99)
    w, dt = simulate(ctx, "align", edges, p, tdc, loop.T0 + 1.5e-9, hold_reset=True, model=model)
    t = w["time"]
    r = wave.crossings(t, w["v(ref)"], ctx.vdd / 2, "rise")
    d = wave.crossings(t, w["v(div)"], ctx.vdd / 2, "rise")
    r0 = r[np.abs(r - loop.T0) < 1e-9]
    d0 = d[np.abs(d - loop.T0) < 2e-9]
    if len(r0) != 1 or len(d0) != 1:
        raise wave.WaveformError(f"align: {len(r0)} ref and {len(d0)} div edges at cycle 0")
    return t_first + (r0[0] - d0[0]), dt


def analyse(w, vdd):
    t = w["time"]
    pe, r = loop.cycle_phase_errors(t, w["v(ref)"], w["v(div)"], vdd / 2, loop.T0 - loop.T_REF / 2,
                                    N_CYCLES)
    ts = r - 0.5e-9
    return {"pe": pe, "ref_edges": r, "locked": loop.is_locked(pe, WIN_LOCK),
            "mean_static": float(np.mean(loop.window(pe, WIN_LOCK))),
            "fine": loop.bus_at(w, "fine", ts, vdd),
            "e": loop.signed_of(loop.bus_at(w, "e", ts, vdd), 11),
            "y": loop.bus_at(w, "y", ts, vdd) / 256.0}


def run(ctx, m, tdc="transistor", model=None, al=None):
    t_first, t_al = al or align(ctx, m, tdc, model)
    p, g = params(m, tdc, t_first * 1e12)
    loop.log(f"loop_settle: alpha {g['alpha']:.4f}, beta {g['beta']:.6f}, preset "
             f"{p['INTEG_PRESET'] / 256:.4f}, first div edge {t_first * 1e9:.4f} ns")
    edges = loop.ref_edges(0.0, N_CYCLES, STEP_CYCLE)
    t_stop = loop.T0 + (N_CYCLES - 1) * loop.T_REF + loop.STEP_S + 1.5e-9
    w, t_run = simulate(ctx, "settle", edges, p, tdc, t_stop, model=model)
    res = analyse(w, ctx.vdd)
    res.update({"t_align_s": t_al, "t_run_s": t_run, "tdc": tdc})
    np.savez(folder_of(ctx, tdc) / "lock_summary.npz", pe=res["pe"], fine=res["fine"], e=res["e"],
             y=res["y"], ref_edges=res["ref_edges"])
    loop.log_cycles(res)
    return res


def main():
    import argparse
    ap = argparse.ArgumentParser(description="the settling run alone")
    ap.add_argument("--measured", default=None,
                    help="'r_s,tf_over_r,band,fine,k_dco,band_step' from loop.py's measuring stage")
    ap.add_argument("--tdc", choices=["transistor", "behav"], default="transistor")
    ap.add_argument("--model", default=None, help="another tdc_behav source (working runs)")
    a = ap.parse_args()
    ctx = ngspice.Context("loop", loop.CELLS)
    m = loop.measured(a.measured, ctx)
    res = run(ctx, m, a.tdc, a.model)
    wave.figure("settle_locked", res["locked"], "{:d}")
    wave.figure("settle_mean_ps", res["mean_static"] * 1e12, "{:.3f}")
    wave.figure("settle_run_s", res["t_run_s"], "{:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimError, wave.WaveformError, ValueError, RuntimeError) as exc:
        loop.log(f"loop_settle: {exc}")
        sys.exit(1)

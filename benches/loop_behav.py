"""The loop on behavioural blocks with the real logic, and block-by-block swaps to transistors.

    PYTHONPATH=. python3 benches/loop_behav.py [--trans dco,div,tdc,refbuf,bias,outbuf] [--cycles N]

Blocks not named in --trans are the stand-ins of benches/behav/: dco_behav (phase integrator) with
div_behav on its phase (so a behavioural divider needs the behavioural DCO), and tdc_behav (in
Icarus beside the logic, loop_behav_top; it takes ref and div through the same input bridges as
the logic's clock). The run, the windows and the figures are those of benches/loop.py. Prints the
loop's lock figures (static phase error without the front end's mismatch: the mean over cycles
10-20), to stdout.
Folder: build/loop_behav/<corner>_<transistor blocks>.
"""
import argparse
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
BLOCKS = ("refbuf", "bias", "dco", "div", "outbuf", "tdc")
LEAVES = {"refbuf": ["refbuf"], "bias": ["bias"], "dco": ["dco_ring", "band_dac", "fine_dac"],
          "div": ["cml_div4", "cmos_div678"], "outbuf": ["outbuf"],
          "tdc": ["prelogic", "arbiter_a", "arbiter_b", "arbiter_c", "ring_slow", "ring_fast", "ring_counter",
                  "tdc_hold", "time_amp", "ta_replica"]}
LEVELS = {"dco": "spice/dco.sp", "tdc": "spice/tdc.sp"}

# The stand-ins' parameters: the plan's first-cut targets.
# Buffer levels as spice/dco.sp states them at typ (common mode vcc - 0.17 V, ~0.35 V pp).
DCO_BEHAV = {"f_mid": 3.2e9, "b_mid": 32, "step": 0.013, "kf": 1.5e-4, "vcm": 1.33, "amp": 0.18}
TDC_BEHAV = {"TS": 50.0, "TF": 40.0}


def block_lines(trans):
    """Instance lines of every block, transistor or stand-in, on the adpll's node names."""
    out = []
    b = " ".join(loop.BUS["band"])
    f = " ".join(loop.BUS["fine"])
    out.append("Xrefbuf ref_in ref vdd 0 refbuf" if "refbuf" in trans
               else "Eref ref 0 ref_in 0 1")
    if "bias" in trans:
        out.append("Xbias en ib_dco ib_div ib_ob ib_tdc vdd vcc 0 bias")
    else:
        out += [f"Iib_{n} vdd ib_{n} 50u" for n in ("dco", "div", "ob", "tdc")]
    if "dco" in trans:
        out.append(f"Xdco {b} {f} ib_dco outp outn bufp bufn vcc vdd 0 dco")
    else:
        prm = " ".join(f"{k}={v:g}" for k, v in DCO_BEHAV.items())
        out.append(f"Xdco {b} {f} ib_dco outp outn bufp bufn phase vcc vdd 0 dco_behav {prm}")
    if "div" in trans:
        out.append("Xdiv4 bufp bufn ib_div d4p d4n d4qp d4qn vdd 0 cml_div4")
        out.append("Xdiv678 d4p d4n nsel1 nsel0 restart div vdd 0 cmos_div678")
    else:
        out.append("Xdiv phase nsel1 nsel0 restart div vdd 0 div_behav")
    if "outbuf" in trans:
        out.append("Xoutbuf outp outn ib_ob clk_out vdd 0 outbuf")
        out.append("Cclk_out clk_out 0 100f")
    if "tdc" in trans:
        ports = (["ref", "div", "rst_n", "cal", "ta_en", "chop", "rep_en"] + loop.BUS["tc"]
                 + ["ib_tdc"] + loop.BUS["nca"] + loop.BUS["ncb"] + loop.BUS["nfa"]
                 + loop.BUS["nfb"] + loop.BUS["th"] + ["sgn", "maxf", "valid"] + loop.BUS["cs"]
                 + loop.BUS["cf"] + ["ta_up", "vdd", "0"])
        out.append("Xtdc " + " ".join(ports) + " tdc")
    return "\n".join(out) + "\n"


def maps(trans):
    din = loop.din_map(tdc="tdc" in trans)
    din[64] = "div"
    return din, loop.dout_map()


def context(trans, corner=None):
    cells = [c for blk in BLOCKS if blk in trans for c in LEAVES[blk]]
    ctx = ngspice.Context("loop_behav", cells, corner=corner)
    tag = "_".join(sorted(trans)) or "behav"
    ctx.folder = ctx.folder.parent / f"{ctx.corner}_{tag}"
    ctx.folder.mkdir(parents=True, exist_ok=True)
    return ctx


def presets(ctx, trans):
    if "tdc" in trans:
        import tdc_core
        r_s, tf_over_r = tdc_core.measure_r(ctx)
    else:
        r_s = (TDC_BEHAV["TS"] - TDC_BEHAV["TF"]) * 1e-12
        tf_over_r = 14 * TDC_BEHAV["TF"] / (TDC_BEHAV["TS"] - TDC_BEHAV["TF"])   # T_f = 14 t_f
    if "dco" in trans:
        import dco
        band, fine_real, k_dco, _ = dco.tune(ctx, loop.N_DIV * loop.F_REF)
    else:
        d = DCO_BEHAV
        band, fine_real = d["b_mid"], 128.0
        k_dco = d["kf"] * d["f_mid"]
    p, g = loop.presets(r_s, tf_over_r, band, fine_real, k_dco)
    p.update({k: v for k, v in TDC_BEHAV.items()})
    p["TDC_BEHAV"] = 0 if "tdc" in trans else 1
    return p, g, (r_s, tf_over_r, band, fine_real, k_dco)


def run(ctx, trans, name, shift, t_stop, vvp, max_step, step=loop.STEP_S, hold_reset=False):
    din, dout = maps(trans)
    body = (loop.stimulus(ctx.vdd, shift, step, hold_reset=hold_reset)
            + block_lines(trans) + (loop.dco_start_kick("xdco") if "dco" in trans else "")
            + loop.cosim_lines(din, dout, 65, 39, vvp, ctx.vdd)
            + loop.tran_lines(t_stop, f"{name}.txt", loop.probes(), max_step))
    inc = [str(BEHAV / "dco_behav.sp")] if "dco" not in trans else []
    inc += [LEVELS[b] for b in ("dco", "tdc") if b in trans]
    t = time.time()
    ctx.run(name, f"* loop_behav: {name}, transistors: {sorted(trans)}", body, includes=inc)
    dt = time.time() - t
    loop.log(f"{name}: {dt:.0f} s")
    return loop.read_run(ctx.folder / f"{name}.txt", need=loop.probes()), dt


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--trans", default="", help="blocks on transistors: " + ",".join(BLOCKS))
    ap.add_argument("--verbose", action="store_true", help="the Icarus side prints each cycle")
    ap.add_argument("--max-step", type=float, default=None, help="s; default 1 ps behavioural, "
                    "else 100 steps a DCO cycle")
    a = ap.parse_args()
    trans = {x for x in a.trans.split(",") if x}
    if trans - set(BLOCKS):
        ap.error(f"unknown blocks {trans - set(BLOCKS)}")
    ctx = context(trans)
    max_step = a.max_step or (1e-12 if not trans else 1.0 / (loop.DCO_STEPS * loop.N_DIV * loop.F_REF))
    p, g, meas = presets(ctx, trans)
    if a.verbose:
        p["VERBOSE"] = 1
    loop.log(f"loop_behav: {sorted(trans) or 'all behavioural'}; R = {meas[0] * 1e12:.3f} ps, "
             f"T_f/R = {meas[1]:.3f}, band {meas[2]}, fine {meas[3]:.3f}, "
             f"K_DCO = {meas[4] / 1e3:.1f} kHz/LSB, alpha = {g['alpha']:.4f}, beta = {g['beta']:.5f}")
    extra = [BEHAV / "loop_behav_top.sv", BEHAV / "tdc_behav.sv"]
    vvp = loop.compile_logic(ctx.folder, p, top="loop_behav_top", extra=extra)
    w, t_al = run(ctx, trans, "align", 0.0, loop.align_stop(), vvp, max_step, hold_reset=True)
    shift, f_meas = loop.align_from(w, ctx.vdd)
    p, fine_loop = loop.refine_preset(p, f_meas, meas[4])
    loop.log(f"align: shift {shift * 1e12:.1f} ps; f = {f_meas / 1e9:.6f} GHz at fine "
             f"{p['INTEG_PRESET'] // 256}: preset {fine_loop:.3f} (from tuning {meas[3]:.3f})")
    vvp = loop.compile_logic(ctx.folder, p, top="loop_behav_top", extra=extra)
    t_stop = loop.T0 + shift + (loop.N_CYCLES - 1) * loop.T_REF + loop.STEP_S + 1.5e-9
    w, t_run = run(ctx, trans, "lock", shift, t_stop, vvp, max_step)
    res = loop.analyse(w, ctx.vdd, ctx.vcc, shift)
    loop.log(f"runs: align {t_al:.0f} s, lock {t_run:.0f} s")
    np.savez(ctx.folder / "lock_summary.npz", pe=res["pe"], fine=res["fine"], e=res["e"],
             ref_edges=res["ref_edges"])
    loop.log("cycle  pe_ps  fine  e")
    for k, (pe, fc, e) in enumerate(zip(res["pe"], res["fine"], res["e"])):
        loop.log(f"{k:5d} {pe * 1e12:7.2f} {fc:5d} {e:4d}")
    wave.figure("locked", res["locked"], "{:d}")
    wave.figure("static_mean_ps", res["mean_static"] * 1e12, "{:.3f}")
    wave.figure("power_analog_mw", (res["power_vdd"] + res["power_vcc"]) * 1e3, "{:.4f}")
    wave.figure("run_s", t_run, "{:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimError, wave.WaveformError) as exc:
        loop.log(f"loop_behav: {exc}")
        sys.exit(1)

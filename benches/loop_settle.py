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
import loop_trans  # noqa: E402
from millv import ngspice, wave  # noqa: E402
from model import figures as model_figures  # noqa: E402

BEHAV = HERE / "behav"

N_CYCLES   = 40
STEP_CYCLE = 20
WIN_LOCK   = (10, 20)

# The run starts 52 ps off in phase alone (div early, the step's sign), so that the start's slow
# tail adds to the step's after cycle 20 instead of cancelling it. From 52 ps a correct loop is
# within 11.4 ps by cycle 10 at every corner's gains.
START_S   = -52e-12          # t_div - t_ref at cycle 0
START_MIN = 50e-12

# The align deck puts the logic's div edge of cycle 0 about where the run will, so that the front
# end sees the two edges in the run's order.
ALIGN_LEAD = 40e-12          # logic's div edge to div at the TDC, less ref_in to ref (typ)
ALIGN_STOP = loop.T0 + 0.5e-9

# The adc_bridge reads an edge at the first time point past vdd/2, so with the behavioural TDC
# the step is held at 2 ps. The transistor TDC resolves its own edges under the step control.
MAX_STEP = {"behav": 2e-12, "transistor": 20e-12}

# The align deck steps as the transistor run does. At 20 ps a step ref's edge falls between two
# points and its crossing reads 2.3 ps late, while the difference of the two delays that the
# settling run needs moves by 0.15 ps, so the ref delay serves the transistor run too.
ALIGN_STEP = {"behav": MAX_STEP["behav"], "transistor": loop_trans.tran_step()}

N_IN, N_OUT = 51, 56
DIN_DIV, DOUT_DIV = 50, 55


def params(m, tdc, t_first_ps, narrow=0, tc=loop.TC_MIDDLE):
    p, g = loop.presets(m["r_s"], m["tf_over_r"], m["band"], m["fine"], m["k_dco"], narrow, tc)
    t_f = m["tf_over_r"] * m["r_s"] / 14
    p.update({"TDC_BEHAV": int(tdc == "behav"), "TS": f"{(t_f + m['r_s']) * 1e12:.4f}",
              "TF": f"{t_f * 1e12:.4f}", "F_LOCK": f"{loop.N_DIV * loop.F_REF:.6e}",
              "FINE_LOCK": f"{m['fine']:.6f}", "K_FINE": f"{m['k_dco']:.6e}",
              "BAND_STEP": f"{m['band_step']:.6e}", "T_FIRST": f"{t_first_ps:.4f}"})
    return p, g


def body(ctx, edges, tdc, vvp, t_stop, name, cut=False, max_step=None):
    """The settling deck; cut keeps the transistor TDC's front end alone (the align deck)."""
    lines = [loop.stimulus(ctx.vdd, edges),
             "Xrefbuf ref_in ref vdd 0 refbuf",
             "Xbias en ib_dco ib_div ib_ob ib_tdc vdd vcc 0 bias",
             "* ---- bias loads: the consumers' input diodes ----",
             "XMl_dco ib_dco ib_dco 0 0 sg13_lv_nmos w=10u l=1u",
             "XMl_div ib_div ib_div 0 0 sg13_lv_nmos w=10u l=1u",
             "XMl_ob ib_ob ib_ob 0 0 sg13_lv_nmos w=10u l=1u"]
    word = tdc == "transistor" and not cut
    if word:
        ports = (["ref", "div", "rst_n", "cal", "ta_en", "chop", "rep_en"] + loop.BUS["tc"] + ["ib_tdc"]
                 + loop.BUS["nca"] + loop.BUS["ncb"] + loop.BUS["nfa"] + loop.BUS["nfb"] + loop.BUS["th"]
                 + ["sgn", "maxf", "tdc_en"] + loop.BUS["ls"] + loop.BUS["lf"] + ["ta_up", "vdd", "0"])
        lines.append("Xtdc " + " ".join(ports) + " tdc")
        import tdc_core
        lines.append(tdc_core.nodesets(ctx.vdd, "xtdc."))
    else:
        lines.append("XMl_tdc ib_tdc ib_tdc 0 0 sg13_lv_nmos w=10u l=1u")
    if tdc == "transistor" and cut:
        lines += ["* ---- TDC front end ----"] + loop_trans.front_end_lines()
        lines.append(loop_trans.front_end_nodesets(ctx.vdd))
    lines += ["* ---- divider output stage, as cmos_div678's ----",
              "Xdiv_b2 div_b div_d vdd 0 sg13g2_buf_2",
              "Xdiv_b8 div div_b vdd 0 sg13g2_buf_8",
              "Ccw_div div 0 15f"]
    din = loop.din_map(tdc=word)
    din[DIN_DIV] = "div"
    dout = loop.dout_map()
    dout[DOUT_DIV] = "div_d"
    text = "\n".join(lines) + "\n" + loop.cosim_lines(din, dout, N_IN, N_OUT, vvp, ctx.vdd)
    vecs = probes(word)
    text += loop.tran_lines(t_stop, f"{name}.txt", vecs, max_step or MAX_STEP[tdc], klu=(tdc == "transistor"))
    return text, vecs


def probes(word=False):
    return (["v(ref)", "v(div)"] + [f"v({n})" for n in loop.BUS["fine"] + loop.BUS["e"] + loop.BUS["y"]]
            + ([f"v({n})" for n in ["tdc_en"] + loop.WORD_PROBED] if word else []))


def includes(tdc, cut=False):
    return ["spice/tdc.sp"] if tdc == "transistor" and not cut else []


def sources(tdc, model=None):
    extra = [BEHAV / "loop_behav_top.sv", BEHAV / "dco_div_behav.sv"]
    if tdc == "behav":
        extra.append(pathlib.Path(model) if model else BEHAV / "tdc_behav.sv")
    return extra


def folder_of(ctx, tdc):
    return ctx.folder / ("settle" if tdc == "transistor" else f"settle_{tdc}")


def simulate(ctx, name, edges, p, tdc, t_stop, model=None, cut=False, max_step=None):
    folder = folder_of(ctx, tdc)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = loop.compile_logic(folder, p, top="loop_behav_top", extra=sources(tdc, model))
    text, vecs = body(ctx, edges, tdc, vvp, t_stop, name, cut, max_step)
    t = time.time()
    ngspice.run(ctx.deck(f"* settling run: {name}, {tdc} TDC", text, includes(tdc, cut)), folder, name,
                nice=ctx.nice)
    dt = time.time() - t
    loop.log(f"loop_settle: {name} {dt:.0f} s")
    return loop.read_run(folder / f"{name}.txt", need=vecs), dt


def align(ctx, tdc, model=None):
    """Delays (s) at cycle 0 from ref_in to ref and from the logic's div edge to div at the TDC.

    The deck is the run's own up to cycle 0 with the TDC cut behind its front end. With nominal
    figures the behavioural DCO runs at F_LOCK, so the logic's div edge of cycle 0 comes exactly
    one reference period after T_FIRST, and the deck can run before the measuring stage ends."""
    t_logic = loop.T0 + START_S - ALIGN_LEAD
    p, _ = params(loop.NOMINAL, tdc, (t_logic - loop.T_REF) * 1e12)
    if abs(behav_period(p) - loop.T_REF) > 1e-15:
        raise ValueError("align: the nominal preset does not run the DCO at F_LOCK")
    w, dt = simulate(ctx, "align", loop.ref_edges(0.0, 1, 99), p, tdc, ALIGN_STOP, model=model, cut=True,
                     max_step=ALIGN_STEP[tdc])
    t = w["time"]
    r = wave.crossings(t, w["v(ref)"], ctx.vdd / 2, "rise")
    d = wave.crossings(t, w["v(div)"], ctx.vdd / 2, "rise")
    r0 = r[np.abs(r - loop.T0) < 1e-9]
    d0 = d[np.abs(d - t_logic) < 1e-9]
    if len(r0) != 1 or len(d0) != 1:
        raise wave.WaveformError(f"align: {len(r0)} ref and {len(d0)} div edges at cycle 0")
    ref_delay = r0[0] - loop.T0
    return {"ref_delay": ref_delay, "div_delay": d0[0] - t_logic, "t_align_s": dt,
            "t_code": code_edge(w, ctx.vdd, ref_delay)}


def code_edge(w, vdd, ref_delay):
    """Time (s) at which the logic's fine code leaves unknown: the reset edge that defines it."""
    t = w["time"]
    near_rail = np.all([np.abs(w[f"v({n})"] - vdd / 2) > 0.4 * vdd for n in loop.BUS["fine"]], axis=0)
    unknown = np.nonzero(~near_rail)[0]
    if len(unknown) == 0 or unknown[-1] == len(t) - 1:
        raise wave.WaveformError("align: the fine code never leaves unknown")
    t_known = t[unknown[-1] + 1]
    edges = [te + ref_delay for te in loop.T_PRE if te + ref_delay < t_known]
    if not edges:
        raise wave.WaveformError(f"align: the fine code is known at {t_known:g} s, before any reset edge")
    return max(edges) + loop.BRIDGE_ADC_DELAY


def behav_period(p):
    """Period (s) of the behavioural divider at the preset's integer code, the code the logic holds
    from reset to cycle 0, as dco_div_behav computes it from the parameter strings."""
    code = p["INTEG_PRESET"] >> 8
    f = float(p["F_LOCK"]) + float(p["K_FINE"]) * (code - float(p["FINE_LOCK"]))
    return loop.N_DIV / f


def first_div_edge(p, al, start_s=START_S):
    """T_FIRST (s) that puts div start_s after ref at the TDC at cycle 0.

    Until a reset edge defines the fine code (at al["t_code"]) the divider runs at F_LOCK, and the
    time left to its next edge then scales by F_LOCK over the rate at the preset's code."""
    t_code = al["t_code"]
    t_logic = loop.T0 + al["ref_delay"] + start_s - al["div_delay"]
    period, nominal = behav_period(p), loop.N_DIV / float(p["F_LOCK"])
    return t_code + (t_logic - period - t_code) * nominal / period


def analyse(w, vdd):
    t = w["time"]
    pe, r = loop.cycle_phase_errors(t, w["v(ref)"], w["v(div)"], vdd / 2, loop.T0 - loop.T_REF / 2,
                                    N_CYCLES)
    ts = r - 0.5e-9
    words = loop.captured_words(w, vdd, r) if "v(tdc_en)" in w else None
    return {"pe": pe, "ref_edges": r, "locked": loop.is_locked(pe, WIN_LOCK), "words": words,
            "start_ok": int(abs(pe[0]) >= START_MIN),
            "mean_static": float(np.mean(loop.window(pe, WIN_LOCK))),
            "fine": loop.bus_at(w, "fine", ts, vdd),
            "e": loop.signed_of(loop.bus_at(w, "e", ts, vdd), 11),
            "y": loop.bus_at(w, "y", ts, vdd) / 256.0}


def expected(m, p, start_s=START_S, ta_transfer=None):
    """The model's response from start_s and the largest phase error it leaves over the lock window."""
    pe = model_figures.settle_response(m["r_s"], m["k_dco"], p, N_CYCLES, STEP_CYCLE, start_s=start_s,
                                       ta_transfer=ta_transfer)
    return pe, float(np.max(np.abs(loop.window(pe, WIN_LOCK))))


def run(ctx, m, tdc="transistor", model=None, al=None, narrow=0, tc=loop.TC_MIDDLE, transfer=None):
    """The settling run with the logic preset to narrow or middle mode. In narrow mode ta_en is
    low through reset and rises at the first falling ref edge after rst_n, so cycle 0 converts in
    middle mode and every later cycle through the amplifier at trim code tc."""
    al = al or align(ctx, tdc, model)
    p, g = params(m, tdc, 0.0, narrow, tc)
    t_first = first_div_edge(p, al)
    p, g = params(m, tdc, t_first * 1e12, narrow, tc)
    loop.log(f"loop_settle: logic in {loop.mode_of(p)} mode, tc {p['TC']}")
    pe_plan, worst = expected(m, p, ta_transfer=transfer)
    loop.log(f"loop_settle: alpha {g['alpha']:.4f}, beta {g['beta']:.6f}, preset {p['INTEG_PRESET'] / 256:.4f}, "
             f"ref {al['ref_delay'] * 1e12:.2f} ps after ref_in, div {al['div_delay'] * 1e12:.2f} ps after "
             f"the logic's edge, first div edge {t_first * 1e9:.6f} ns for a start of {START_S * 1e12:.0f} ps; "
             f"the model from there: {pe_plan[WIN_LOCK[0]] * 1e12:.2f} ps at cycle {WIN_LOCK[0]}, "
             f"within {worst * 1e12:.2f} ps over cycles {WIN_LOCK[0]}-{WIN_LOCK[1] - 1}")
    edges = loop.ref_edges(0.0, N_CYCLES, STEP_CYCLE)
    t_stop = loop.T0 + (N_CYCLES - 1) * loop.T_REF + loop.STEP_S + 1.5e-9
    w, t_run = simulate(ctx, "settle", edges, p, tdc, t_stop, model=model)
    res = analyse(w, ctx.vdd)
    pe_model = model_figures.settle_response(m["r_s"], m["k_dco"], p, N_CYCLES, STEP_CYCLE,
                                             start_s=res["pe"][0], ta_transfer=transfer)
    res.update({"t_align_s": al["t_align_s"], "t_run_s": t_run, "tdc": tdc, "presets": p,
                "pe_model": pe_model, "ta_transfer": transfer})
    np.savez(folder_of(ctx, tdc) / "lock_summary.npz", pe=res["pe"], fine=res["fine"], e=res["e"],
             y=res["y"], ref_edges=res["ref_edges"], pe_model=pe_model, step_cycle=STEP_CYCLE,
             mode=loop.mode_of(p), tc=p["TC"])
    loop.log_cycles(res)
    if res["words"] is not None:
        if narrow:
            loop.log("loop_settle: the words read the rings' input, twice the phase error from cycle 1 on "
                     "(cycle 0 converts before ta_en rises)")
        loop.log_words(res["words"], m["r_s"], m["tf_over_r"] * m["r_s"])
    if not res["start_ok"]:
        loop.log(f"loop_settle: the run started {res['pe'][0] * 1e12:.2f} ps off, less than "
                 f"{START_MIN * 1e12:.0f} ps")
    return res


def main():
    import argparse
    ap = argparse.ArgumentParser(description="the settling run alone")
    ap.add_argument("--measured", default=None,
                    help="'r_s,tf_over_r,band,fine,k_dco,band_step' from loop.py's measuring stage")
    ap.add_argument("--tdc", choices=["transistor", "behav"], default="transistor")
    ap.add_argument("--model", default=None, help="another tdc_behav source (working runs)")
    ap.add_argument("--mode", choices=["narrow", "middle"], default="narrow")
    a = ap.parse_args()
    ctx = ngspice.Context("loop", loop.CELLS)
    m = loop.measured(a.measured, ctx)
    mode = loop.settle_mode(loop.ta_trim(ctx) if a.mode == "narrow" else None)
    res = run(ctx, m, a.tdc, a.model, **mode)
    wave.figure("settle_start_ps", res["pe"][0] * 1e12, "{:.3f}")
    wave.figure("settle_locked", res["locked"], "{:d}")
    wave.figure("settle_mean_ps", res["mean_static"] * 1e12, "{:.3f}")
    wave.figure("step_error_pct", model_figures.step_error_pct(res["pe"], m["r_s"], m["k_dco"], res["presets"],
                                                               STEP_CYCLE, start_s=res["pe"][0],
                                                               ta_transfer=res["ta_transfer"]), "{:.3f}")
    wave.figure("settle_run_s", res["t_run_s"], "{:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimError, wave.WaveformError, ValueError, RuntimeError) as exc:
        loop.log(f"loop_settle: {exc}")
        sys.exit(1)

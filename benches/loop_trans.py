# ============================================================================
# loop_trans.py  transistor run: every block on transistors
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

N_CYCLES   = 10
STEP_CYCLE = 2
DCO_STEPS  = 50              # time steps a DCO cycle
N_IN, N_OUT = 50, 55
LEVELS = ["spice/tdc.sp", "spice/dco.sp", "spice/adpll.sp"]
DCO = ("v(xadpll.bufp)", "v(xadpll.bufn)")
DCO_FRONT_END = ("v(bufp)", "v(bufn)")

# The ring starts from a 100 ps, 300 uA kick into one stage at T_KICK: in the whole deck an
# .ic on the ring's nodes ended in "timestep too small" at its first transistor.
T_KICK = 0.2e-9


def adpll_instance():
    ports = (["ref_in", "clk_out", "en", "rst_n", "restart", "ref", "div"] + loop.BUS["band"]
             + loop.BUS["fine"] + ["nsel1", "nsel0", "cal", "ta_en", "chop", "rep_en"] + loop.BUS["tc"]
             + loop.BUS["nca"] + loop.BUS["ncb"] + loop.BUS["nfa"] + loop.BUS["nfb"] + loop.BUS["th"]
             + ["sgn", "maxf", "tdc_en"] + loop.BUS["ls"] + loop.BUS["lf"] + ["ta_up", "vdd", "vcc", "0"])
    return ("Xadpll " + " ".join(ports) + " adpll\nCclk_out clk_out 0 100f\n"
            f"Ikick 0 xadpll.xdco.xring.p1 PULSE(0 300u {T_KICK:g} 20p 20p 100p)\n")


def level_instances(path):
    """Instance lines of a level file by name, continuations joined, gnd as the deck's 0."""
    lines = []
    for ln in (HERE.parent / path).read_text().splitlines():
        ln = ln.split(";")[0].rstrip()
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        elif ln:
            lines.append(ln)
    return {ln.split()[0]: " ".join("0" if t == "gnd" else t for t in ln.split())
            for ln in lines if ln[0] in "Xx"}


def front_end_instance():
    """The loop with the TDC cut behind the blocks on ref and div, for the align run. The align
    needs only the edges at the TDC's inputs and the DCO's frequency, with the logic and the TDC
    held in reset; the whole level costs about six times as much a time point."""
    adpll, tdc = level_instances("spice/adpll.sp"), level_instances("spice/tdc.sp")
    lines = [adpll["Xbias"], "XMl_tdc ib_tdc ib_tdc 0 0 sg13_lv_nmos w=10u l=1u"]
    lines += [adpll[name] for name in ("Xrefbuf", "Xdco", "Xdiv4", "Xdiv678", "Xoutbuf")]
    lines += ["Cclk_out clk_out 0 100f", "* ---- TDC front end ----"]
    lines += [tdc[name] for name in ("Xpre", "Xsgn", "Xtarep", "Xtacpy", "Xtaarb")]
    lines += ["Vdone done 0 0", "Ccw_lead lead 0 12f", "Ccw_lag lag 0 12f", "Ccw_rst rst_tdc 0 10f",
              f"Ikick 0 xdco.xring.p1 PULSE(0 300u {T_KICK:g} 20p 20p 100p)"]
    return "\n".join(lines) + "\n"


def probes(dco=DCO, tdc=True):
    return (["v(ref)", "v(div)", *dco] + (["v(tdc_en)"] if tdc else [])
            + [f"v({n})" for n in loop.BUS["fine"] + loop.BUS["e"] + loop.BUS["y"]] + ["i(vvdd)", "i(vvcc)"])


def simulate(ctx, name, edges, p, t_stop, hold_reset=False, front_end=False):
    folder = ctx.folder / "trans"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = loop.compile_logic(folder, p)
    import tdc_core
    if front_end:
        vecs, levels = probes(DCO_FRONT_END, tdc=False), ["spice/dco.sp"]
        deck = front_end_instance() + tdc_core.nodesets(ctx.vdd, "") + "\n"
    else:
        vecs, levels = probes(), LEVELS
        deck = adpll_instance() + tdc_core.nodesets(ctx.vdd, "xadpll.xtdc.") + "\n"
    body = (loop.stimulus(ctx.vdd, edges, hold_reset=hold_reset) + deck
            + loop.cosim_lines(loop.din_map(tdc=not front_end), loop.dout_map(), N_IN, N_OUT, vvp, ctx.vdd)
            + loop.tran_lines(t_stop, f"{name}.txt", vecs, 1.0 / (DCO_STEPS * loop.N_DIV * loop.F_REF),
                              klu=True))
    t = time.time()
    ngspice.run(ctx.deck(f"* transistor run: {name}", body, levels), folder, name, nice=ctx.nice)
    dt = time.time() - t
    loop.log(f"loop_trans: {name} {dt:.0f} s")
    return loop.read_run(folder / f"{name}.txt", need=vecs), dt


def align_from(w, vdd, dco=DCO):
    """(div edge - ref edge at cycle 0, DCO frequency) with the logic held in reset."""
    t = w["time"]
    r = wave.crossings(t, w["v(ref)"], vdd / 2, "rise")
    d = wave.crossings(t, w["v(div)"], vdd / 2, "rise")
    r0 = r[np.abs(r - loop.T0) < 1e-9]
    d0 = d[np.abs(d - loop.T0) < loop.T_REF / 2]
    if len(r0) != 1 or len(d0) != 1:
        raise wave.WaveformError(f"align: {len(r0)} ref and {len(d0)} div edges at cycle 0")
    f = wave.frequency(t, w[dco[0]] - w[dco[1]], 0.0, t_from=loop.T0 - 6e-9)
    return d0[0] - r0[0], f


def analyse(w, vdd, vcc, n_cycles, step_cycle, shift):
    t = w["time"]
    pe, r = loop.cycle_phase_errors(t, w["v(ref)"], w["v(div)"], vdd / 2,
                                    loop.T0 + shift - loop.T_REF / 2, n_cycles)
    counts, d = loop.divider_counts(t, w[DCO[0]] - w[DCO[1]], w["v(div)"], vdd / 2)
    d_cycle = r + pe
    k0 = int(np.argmin(np.abs(d - d_cycle[0])))
    counts = counts[k0:k0 + n_cycles - 1]
    periods = np.concatenate([[np.nan], np.diff(d_cycle)])
    y = loop.bus_at(w, "y", r - 0.5e-9, vdd) / 256.0
    p_vdd = wave.mean_power(t, np.full_like(t, vdd), w["i(vvdd)"], r[0], r[-1])
    p_vcc = wave.mean_power(t, np.full_like(t, vcc), w["i(vvcc)"], r[0], r[-1])
    return {"pe": pe, "ref_edges": r, "counts": counts,
            "counts_ok": int(len(counts) == n_cycles - 1 and np.all(counts == loop.N_DIV)),
            "sign_ok": loop.sign_check(pe, y, periods, step_cycle), "y": y, "periods": periods,
            "fine": loop.bus_at(w, "fine", r - 0.5e-9, vdd),
            "e": loop.signed_of(loop.bus_at(w, "e", r - 0.5e-9, vdd), 11),
            "power_analog_mw": (p_vdd + p_vcc) * 1e3}


def align(ctx, band, code):
    """Div edge against the ref edge of cycle 0 and the DCO's frequency, logic held in reset at
    band and fine code. It needs only the band and a code, so it starts before K_DCO and R are in."""
    nom = loop.NOMINAL
    p, _ = loop.presets(nom["r_s"], nom["tf_over_r"], band, code, nom["k_dco"])
    edges = loop.ref_edges(0.0, 1, 99)
    w, t_al = simulate(ctx, "align", edges, p, loop.T0 + 1.5e-9, hold_reset=True, front_end=True)
    shift, f = align_from(w, ctx.vdd, DCO_FRONT_END)
    return {"band": int(band), "code": int(code), "shift": shift, "f": f, "t_align_s": t_al}


def run(ctx, m, al=None, n_cycles=N_CYCLES, step_cycle=STEP_CYCLE):
    if al is None:
        al = align(ctx, m["band"], int(m["fine"]))
    if al["band"] != m["band"]:
        raise ValueError(f"align run in band {al['band']}, measuring stage in band {m['band']}")
    p, g = loop.presets(m["r_s"], m["tf_over_r"], m["band"], m["fine"], m["k_dco"])

    # ---- fine preset from the deck's own frequency at the align code ----
    shift, f, code = al["shift"], al["f"], al["code"]
    fine = code + (loop.N_DIV * loop.F_REF - f) / m["k_dco"]
    p["INTEG_PRESET"] = int(round(min(max(fine, 1.0), 253.0) * 256))
    loop.log(f"loop_trans: align: div - ref {shift * 1e12:.1f} ps, f = {f / 1e9:.6f} GHz at fine {code}, "
             f"preset {fine:.3f} (dco bench {m['fine']:.3f}), alpha {g['alpha']:.4f}, beta {g['beta']:.6f}")

    # ---- run ----
    edges = loop.ref_edges(shift, n_cycles, step_cycle)
    t_stop = loop.T0 + shift + (n_cycles - 1) * loop.T_REF + loop.STEP_S + 1.5e-9
    w, t_run = simulate(ctx, f"run{n_cycles}", edges, p, t_stop)
    res = analyse(w, ctx.vdd, ctx.vcc, n_cycles, step_cycle, shift)
    res.update({"t_align_s": al["t_align_s"], "t_run_s": t_run})
    np.savez(ctx.folder / "trans" / f"run{n_cycles}_summary.npz", pe=res["pe"], fine=res["fine"],
             e=res["e"], y=res["y"], counts=res["counts"], ref_edges=res["ref_edges"])
    loop.log_cycles(res)
    loop.log(f"loop_trans: divider counts {[int(c) for c in res['counts']]}, tdc_en rising at "
             f"{np.round(wave.crossings(w['time'], w['v(tdc_en)'], ctx.vdd / 2, 'rise') * 1e9, 2)} ns")
    return res


def main():
    import argparse
    ap = argparse.ArgumentParser(description="the transistor run alone, or the whole 40-cycle run")
    ap.add_argument("--measured", default=None,
                    help="'r_s,tf_over_r,band,fine,k_dco,band_step' from loop.py's measuring stage")
    ap.add_argument("--full", action="store_true", help="40 cycles, step at cycle 20")
    a = ap.parse_args()
    ctx = ngspice.Context("loop", loop.CELLS)
    m = loop.measured(a.measured, ctx)
    if a.full:
        res = run(ctx, m, n_cycles=40, step_cycle=20)
        wave.figure("full_locked", loop.is_locked(res["pe"], (10, 20)), "{:d}")
        wave.figure("full_mean_ps", float(np.mean(res["pe"][10:20])) * 1e12, "{:.3f}")
        for k, e in enumerate(res["pe"]):
            wave.figure(f"full_pe_cycle_{k:02d}", e * 1e12, "{:.3f}")
    else:
        res = run(ctx, m)
    wave.figure("trans_counts_ok", res["counts_ok"], "{:d}")
    wave.figure("trans_sign_ok", res["sign_ok"], "{:d}")
    wave.figure("power_analog_mw", res["power_analog_mw"], "{:.4f}")
    wave.figure("trans_run_s", res["t_run_s"], "{:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimError, wave.WaveformError, ValueError, RuntimeError) as exc:
        loop.log(f"loop_trans: {exc}")
        sys.exit(1)

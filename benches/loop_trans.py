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
import tdc_core  # noqa: E402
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
T_KICK  = 0.2e-9

# The divider's flops leave div high at the operating point, before the DCO has clocked the
# restart in, and with div high the whole deck's operating point failed (gmin and source
# stepping). div therefore starts at its restart level, low; it is released at time zero.
DIV_AT_OP = ".ic v(div)=0\n"

# ---- align decks --------------------------------------------------------------
# Both decks take the DCO's frequency over the same window, past the start-up. The align deck
# ends at cycle 0's div edge or at the window's end, whichever comes later.
T_FREQ      = (loop.T0 - 6e-9, loop.T0 - 1.5e-9)
T_ALIGN     = loop.T0 + loop.T_REF / 2
ALIGN_SLACK = 0.25           # fine LSB; a lock code further outside the align code takes it again
ALIGN_TRIES = 2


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


# ============================================================================
# align decks
# ============================================================================
# The decks are the loop cut behind the blocks that set the DCO's frequency and the edges at the
# TDC's inputs, with the logic as in the run up to cycle 0. Nothing clocks the logic between the
# release of reset and the first reference edge, so the DCO runs at the preset's integer code
# until then, in the run as in its align deck.

def front_end_lines(replica=True):
    """The TDC's front end, which loads ref and div. The replica race loads ref only, at its own
    leaf's input, so its time-amplifier copy and arbiter stay out."""
    tdc = level_instances("spice/tdc.sp")
    names = ["Xpre", "Xsgn"] + (["Xtarep"] if replica else [])
    return [tdc[n] for n in names] + ["Vdone done 0 0", "Ccw_lead lead 0 12f", "Ccw_lag lag 0 12f",
                                      "Ccw_rst rst_tdc 0 10f"]


def front_end_nodesets(vdd):
    """The level's operating-point guesses that fall on the front end."""
    keep = [x for x in tdc_core.nodesets(vdd, "").split()[1:] if x.startswith(("v(xpre.", "v(xsgn."))]
    return ".nodeset " + " ".join(keep)


def oscillator_lines(divider=True):
    """Bias, reference buffer, DCO and the blocks on its outputs, from spice/adpll.sp."""
    adpll = level_instances("spice/adpll.sp")
    names = ["Xbias", "Xrefbuf", "Xdco", "Xdiv4"] + (["Xdiv678"] if divider else []) + ["Xoutbuf"]
    return ([adpll[n] for n in names]
            + ["XMl_tdc ib_tdc ib_tdc 0 0 sg13_lv_nmos w=10u l=1u", "Cclk_out clk_out 0 100f",
               f"Ikick 0 xdco.xring.p1 PULSE(0 300u {T_KICK:g} 20p 20p 100p)"])


def front_end_instance():
    """The align deck: oscillator, divider and the TDC's front end without the replica race, whose
    load on ref leaves div and the DCO alone (ref's delay comes from loop_settle.align)."""
    return "\n".join(oscillator_lines() + ["* ---- TDC front end ----"] + front_end_lines(replica=False)) + "\n"


def probes(dco=DCO, tdc=True):
    word = [f"v({n})" for n in ["tdc_en"] + loop.WORD_PROBED] if tdc else []
    return (["v(ref)", "v(div)", *dco] + word
            + [f"v({n})" for n in loop.BUS["fine"] + loop.BUS["e"] + loop.BUS["y"]] + ["i(vvdd)", "i(vvcc)"])


def tran_step():
    return 1.0 / (DCO_STEPS * loop.N_DIV * loop.F_REF)


def simulate(ctx, name, edges, p, t_stop, cut=None, stop_when=None):
    """The whole deck, or with cut "align" or "dco" one of the align decks."""
    folder = ctx.folder / "trans"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = loop.compile_logic(folder, p)
    if cut == "align":
        vecs, levels = ["v(div)", *DCO_FRONT_END], ["spice/dco.sp"]
        deck = front_end_instance() + front_end_nodesets(ctx.vdd) + "\n" + DIV_AT_OP
    elif cut == "dco":
        vecs, levels = list(DCO_FRONT_END), ["spice/dco.sp"]
        deck = "\n".join(oscillator_lines(divider=False)) + "\n"
    else:
        vecs, levels = probes(), LEVELS
        deck = adpll_instance() + tdc_core.nodesets(ctx.vdd, "xadpll.xtdc.") + "\n" + DIV_AT_OP
    body = (loop.stimulus(ctx.vdd, edges) + deck
            + loop.cosim_lines(loop.din_map(tdc=cut is None), loop.dout_map(), N_IN, N_OUT, vvp, ctx.vdd)
            + loop.tran_lines(t_stop, f"{name}.txt", vecs, tran_step(), klu=True, stop_when=stop_when))
    t = time.time()
    ngspice.run(ctx.deck(f"* transistor run: {name}", body, levels), folder, name, nice=ctx.nice)
    dt = time.time() - t
    loop.log(f"loop_trans: {name} {dt:.0f} s")
    return loop.read_run(folder / f"{name}.txt", need=vecs), dt


def frequency(ctx, band, code):
    """The DCO's frequency at band and fine code in the loop's deck, the logic presetting the code
    as in the run, without the divider's CMOS part or the TDC. It needs only the band and a code,
    so it starts before K_DCO and R are in."""
    p, _ = loop.presets(loop.NOMINAL["r_s"], loop.NOMINAL["tf_over_r"], band, code, loop.NOMINAL["k_dco"])
    w, dt = simulate(ctx, "frequency", loop.ref_edges(0.0, 1, 99), p, T_FREQ[1] + 0.1e-9, cut="dco")
    f = dco_frequency(w)
    loop.log(f"loop_trans: DCO at band {band}, fine {code}: {f / 1e9:.6f} GHz ({dt:.0f} s)")
    return {"band": int(band), "code": int(code), "f": f, "t_s": dt}


def lock_code(code, f, k_dco, f_lock=loop.N_DIV * loop.F_REF):
    """Fine code (real) at f_lock from the frequency f at code and the fine gain."""
    return code + (f_lock - f) / k_dco


def preset_word(fine):
    """INTEG_PRESET of a fine code, inside the integrator's clamp."""
    return int(round(min(max(fine, 1.0), 253.0) * 256))


def dco_frequency(w, dco=DCO_FRONT_END):
    """The DCO's frequency over the window T_FREQ."""
    t = w["time"]
    if t[-1] < T_FREQ[1]:
        raise wave.WaveformError(f"the DCO waveform ends at {t[-1]:g} s, before {T_FREQ[1]:g} s")
    keep = t <= T_FREQ[1]
    return wave.frequency(t[keep], (w[dco[0]] - w[dco[1]])[keep], 0.0, t_from=T_FREQ[0])


def align_from(w, vdd, dco=DCO_FRONT_END):
    """(div edge at the TDC at cycle 0, DCO frequency)."""
    d = wave.crossings(w["time"], w["v(div)"], vdd / 2, "rise")
    d0 = d[np.abs(d - loop.T0) < loop.T_REF / 2]
    if len(d0) != 1:
        raise wave.WaveformError(f"align: {len(d0)} div edges at cycle 0")
    return d0[0], dco_frequency(w, dco)


def align(ctx, m, freq, ref_delay):
    """The run's preset and reference shift: the align deck runs at the run's own preset code.

    freq is the DCO's frequency at another code (frequency()). The preset from it sets the code of
    the align deck, whose own frequency then places the preset within that code's LSB; a lock code
    more than ALIGN_SLACK outside that LSB takes the align deck once more at the code it points to."""
    fine, t_total = lock_code(freq["code"], freq["f"], m["k_dco"]), freq.get("t_s", 0.0)
    first = fine
    for _ in range(ALIGN_TRIES):
        word = preset_word(fine)
        code = word >> 8
        p, _ = loop.presets(m["r_s"], m["tf_over_r"], m["band"], word / 256, m["k_dco"])
        p["INTEG_PRESET"] = word
        w, t_al = simulate(ctx, f"align{code}", loop.ref_edges(0.0, 1, 99), p, T_ALIGN, cut="align",
                           stop_when=f"v(div) > {ctx.vdd / 2:.4g} when time > {T_FREQ[1]:.4g}")
        t_total += t_al
        d0, f = align_from(w, ctx.vdd, DCO_FRONT_END)

        # the code in reset is the preset's integer part; the fraction comes from this deck's own f
        fine = lock_code(code, f, m["k_dco"])
        if code - ALIGN_SLACK <= fine < code + 1 + ALIGN_SLACK:
            break
    fraction = min(max(fine - code, 0.0), 255 / 256)
    return {"band": int(m["band"]), "code": code, "preset": code + fraction, "first": first,
            "refined": fine, "f": f, "div_edge": d0, "shift": d0 - (loop.T0 + ref_delay),
            "t_align_s": t_total}


def analyse(w, vdd, vcc, n_cycles, step_cycle, shift):
    t = w["time"]
    pe, r = loop.cycle_phase_errors(t, w["v(ref)"], w["v(div)"], vdd / 2,
                                    loop.T0 + shift - loop.T_REF / 2, n_cycles)
    # counted from the frequency window on: div's release from DIV_AT_OP at time zero is an edge
    # ahead of the ring's first crossing
    late = t >= T_FREQ[0]
    counts, d = loop.divider_counts(t[late], (w[DCO[0]] - w[DCO[1]])[late], w["v(div)"][late], vdd / 2)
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
            "words": loop.captured_words(w, vdd, r) if "v(tdc_en)" in w else None,
            "power_analog_mw": (p_vdd + p_vcc) * 1e3}


def run(ctx, m, freq=None, ref_delay=None, n_cycles=N_CYCLES, step_cycle=STEP_CYCLE, start_s=0.0):
    """The run from the preset and the reference shift of its own align deck; start_s moves the
    reference so that cycle 0 starts that far off (t_div - t_ref)."""
    if freq is None:
        freq = frequency(ctx, m["band"], int(m["fine"]))
    if freq["band"] != m["band"]:
        raise ValueError(f"DCO run in band {freq['band']}, measuring stage in band {m['band']}")
    if ref_delay is None:
        import loop_settle
        ref_delay = loop_settle.align(ctx, "transistor")["ref_delay"]
    al = align(ctx, m, freq, ref_delay)
    p, g = loop.presets(m["r_s"], m["tf_over_r"], m["band"], al["preset"], m["k_dco"])
    loop.log(f"loop_trans: logic in {loop.mode_of(p)} mode")
    p["INTEG_PRESET"] = preset_word(al["preset"])
    loop.log(f"loop_trans: DCO {freq['f'] / 1e9:.6f} GHz at fine {freq['code']}, so {al['first']:.3f}; "
             f"align at fine {al['code']}: {al['f'] / 1e9:.6f} GHz, lock code {al['refined']:.3f}, "
             f"preset {p['INTEG_PRESET'] / 256:.4f} (dco bench {m['fine']:.3f}); div at the TDC "
             f"{al['div_edge'] * 1e9:.4f} ns, ref {ref_delay * 1e12:.2f} ps after ref_in, shift "
             f"{al['shift'] * 1e12:.2f} ps; alpha {g['alpha']:.4f}, beta {g['beta']:.6f}")

    # ---- run ----
    shift = al["shift"] - start_s
    edges = loop.ref_edges(shift, n_cycles, step_cycle)
    t_stop = loop.T0 + shift + (n_cycles - 1) * loop.T_REF + loop.STEP_S + 1.5e-9
    w, t_run = simulate(ctx, f"run{n_cycles}", edges, p, t_stop)
    res = analyse(w, ctx.vdd, ctx.vcc, n_cycles, step_cycle, shift)
    res.update({"t_align_s": al["t_align_s"], "t_run_s": t_run, "presets": p, "preset": al["preset"]})
    np.savez(ctx.folder / "trans" / f"run{n_cycles}_summary.npz", pe=res["pe"], fine=res["fine"],
             e=res["e"], y=res["y"], counts=res["counts"], ref_edges=res["ref_edges"])
    loop.log_cycles(res)
    if res["words"] is not None:
        loop.log_words(res["words"], m["r_s"], m["tf_over_r"] * m["r_s"])
    loop.log(f"loop_trans: divider counts {[int(c) for c in res['counts']]}, tdc_en rising at "
             f"{np.round(wave.crossings(w['time'], w['v(tdc_en)'], ctx.vdd / 2, 'rise') * 1e9, 2)} ns")
    return res


def main():
    import argparse
    import loop_settle
    from model import figures as model_figures
    ap = argparse.ArgumentParser(description="the transistor run alone, or the whole 40-cycle run")
    ap.add_argument("--measured", default=None,
                    help="'r_s,tf_over_r,band,fine,k_dco,band_step' from loop.py's measuring stage")
    ap.add_argument("--full", action="store_true",
                    help="40 cycles from the settling run's start phase, step at cycle 20")
    a = ap.parse_args()
    ctx = ngspice.Context("loop", loop.CELLS)
    if a.full:
        # a folder of its own: the full run's align decks and logic image would overwrite the bench's
        ctx.folder = ctx.folder / "full"
        ctx.folder.mkdir(parents=True, exist_ok=True)
    m = loop.measured(a.measured, ctx)
    if a.full:
        n, k, start = loop_settle.N_CYCLES, loop_settle.STEP_CYCLE, loop_settle.START_S
        res = run(ctx, m, n_cycles=n, step_cycle=k, start_s=start)
        wave.figure("full_start_ps", res["pe"][0] * 1e12, "{:.3f}")
        wave.figure("full_locked", loop.is_locked(res["pe"], loop_settle.WIN_LOCK), "{:d}")
        wave.figure("full_mean_ps", float(np.mean(loop.window(res["pe"], loop_settle.WIN_LOCK))) * 1e12,
                    "{:.3f}")
        wave.figure("full_step_error_pct", model_figures.step_error_pct(
            res["pe"], m["r_s"], m["k_dco"], res["presets"], step_cycle=k, start_s=res["pe"][0]), "{:.3f}")
        for c, e in enumerate(res["pe"]):
            wave.figure(f"full_pe_cycle_{c:02d}", e * 1e12, "{:.3f}")
    else:
        res = run(ctx, m)
    wave.figure("trans_start_ps", res["pe"][0] * 1e12, "{:.3f}")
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

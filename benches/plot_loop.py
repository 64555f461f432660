# ============================================================================
# plot_loop.py  lock transient plot of a loop run
# ============================================================================
import argparse
import pathlib
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    ap = argparse.ArgumentParser(description="phase error and DCO code per reference cycle")
    ap.add_argument("summary", nargs="?", default=str(ROOT / "build/loop/typ/settle/lock_summary.npz"))
    ap.add_argument("out", nargs="?", default=str(ROOT / "doc/plots/lock_typ.png"))
    ap.add_argument("--title", default="settling run, typ (benches/loop.py)")
    ap.add_argument("--step-cycle", type=int, default=20)
    a = ap.parse_args()

    s = np.load(a.summary)
    pe, fine, y = s["pe"] * 1e12, s["fine"], s["y"]
    k = np.arange(len(pe))
    step_cycle = int(s["step_cycle"]) if "step_cycle" in s else a.step_cycle
    title = a.title
    if "mode" in s:
        title += f", logic in {s['mode']} mode" + (f" (tc {int(s['tc'])})" if str(s["mode"]) == "narrow" else "")

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=80)
    top.plot(k, pe, "o-", ms=3, label="run")
    if "pe_model" in s:
        top.plot(k, s["pe_model"] * 1e12, "--", color="tab:orange", lw=1.2, label="model, same start")
    top.annotate(f"start {pe[0]:.1f} ps", (0, pe[0]), xytext=(6, -4), textcoords="offset points",
                 fontsize=8, va="top")
    top.axhspan(-20, 20, color="0.9", zorder=0, label="+/-20 ps")
    top.axvspan(10, 19, color="tab:green", alpha=0.08, zorder=0, label="lock judged")
    top.axvline(step_cycle, color="0.5", ls="--", lw=0.8, label="100 ps reference step")
    top.set_ylabel("t_div - t_ref (ps)")
    lo, hi = top.get_ylim()
    top.set_ylim(lo, hi + 0.3 * (hi - lo))         # room for the legend above the traces
    top.legend(loc="upper left", fontsize=7, ncol=3)
    top.grid(alpha=0.3)

    bottom.step(k, fine, where="mid", label="fine code (dithered)")
    bottom.plot(k, y, "-", lw=1.2, label="filter output y")
    bottom.set_ylabel("fine code (LSB)")
    bottom.set_xlabel("reference cycle")
    bottom.legend(loc="best", fontsize=8)
    bottom.grid(alpha=0.3)

    fig.suptitle(textwrap.fill(title, 90), fontsize=9)
    fig.tight_layout()
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"{out}: {out.stat().st_size} bytes", file=sys.stderr)


if __name__ == "__main__":
    main()

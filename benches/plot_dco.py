# ============================================================================
# plot_dco.py  DCO tuning curves from a dco bench run
# ============================================================================
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dco  # noqa: E402


def main(src="build/dco/typ/tuning.json", dst="doc/plots/dco_tuning_typ.png"):
    run = json.loads(pathlib.Path(src).read_text())
    rows = run["rows"]
    fig_ = dco.figures(rows)
    lo = {r["band"]: r["f_hz"] / 1e9 for r in rows if r["fine"] == 0}
    hi = {r["band"]: r["f_hz"] / 1e9 for r in rows if r["fine"] == 255}
    bands = sorted(lo)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    ax.vlines(bands, [lo[b] for b in bands], [hi[b] for b in bands], color="0.6", lw=2.5,
              label="fine span of a band")
    ax.plot(bands, [lo[b] for b in bands], "v", ms=3, color="tab:blue", label="fine 0")
    ax.plot(bands, [hi[b] for b in bands], "^", ms=3, color="tab:red", label="fine 255")
    for f in (2.4, 2.8, 3.2):
        ax.axhline(f, color="k", lw=0.6, ls=":")
    ax.set_xlabel("band code")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"dco bench, {src}: {run['corner']}, {run['temp']:g} C\n"
                 f"{fig_['f_low_ghz']:.2f}-{fig_['f_high_ghz']:.2f} GHz, least overlap "
                 f"{fig_['overlap_pct']:.0f} %, {fig_['power_mw']:.1f} mW", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(dst)
    print(f"plot_dco: wrote {dst}", file=sys.stderr)


if __name__ == "__main__":
    main(*sys.argv[1:])

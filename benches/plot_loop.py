"""Plot a loop run's lock transient: phase error and fine code per reference cycle.

    PYTHONPATH=. python3 benches/plot_loop.py [RUN_FOLDER] [OUT_PNG] [TITLE]

RUN_FOLDER holds lock_summary.npz written by benches/loop.py (default build/loop/typ);
OUT_PNG defaults to docs/plots/lock_typ.png. The title names the run that made the data.
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "loop" / "typ"
    out = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "docs" / "plots" / "lock_typ.png"
    title = sys.argv[3] if len(sys.argv) > 3 else f"benches/loop.py, {folder.name}"
    s = np.load(folder / "lock_summary.npz")
    pe, fine = s["pe"] * 1e12, s["fine"]
    k = np.arange(len(pe))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=80)
    a1.plot(k, pe, "o-", ms=3)
    a1.axhspan(-20, 20, color="0.9", zorder=0, label="lock window +/-20 ps")
    a1.axvline(20, color="0.5", ls="--", lw=0.8, label="100 ps reference step")
    a1.set_ylabel("phase error (ps)\nt_div - t_ref")
    a1.legend(loc="lower left", fontsize=8)
    a1.grid(alpha=0.3)
    a2.step(k, fine, where="mid")
    a2.set_ylabel("fine code (LSB)")
    a2.set_xlabel("reference cycle")
    a2.grid(alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"{out}: {out.stat().st_size} bytes", file=sys.stderr)


if __name__ == "__main__":
    main()

# ============================================================================
# plot_noise.py  phase noise by source from a model bench run
# ============================================================================
import argparse
import json
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import loop, noise  # noqa: E402

LABELS = {"tdc": "TDC quantisation", "dco_quant": "DCO quantisation", "dither": "dither (dsm2)",
          "dco": "DCO noise (ISF estimate)"}


def main():
    ap = argparse.ArgumentParser(description="phase noise by source")
    ap.add_argument("run", help="figures.json of a model bench run")
    ap.add_argument("png")
    ap.add_argument("--title", default=None)
    a = ap.parse_args()
    run = json.loads(pathlib.Path(a.run).read_text())
    m, a_dco = run["measured"], run["a_dco"]
    kp, ki = run["figures"]["kp"], run["figures"]["ki"]
    f = np.logspace(4, np.log10(5e7), 600)
    terms = noise.terms(f, m["r_s"], m["k_dco"], a_dco, kp, ki)

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for k in noise.SOURCES:
        ax.semilogx(f, 10 * np.log10(terms[k]), label=LABELS[k])
    ax.semilogx(f, 10 * np.log10(sum(terms.values())), "k", lw=2,
                label=f"total, {run['figures']['jitter_ps']:.2f} ps rms")
    ax.semilogx(f, 10 * np.log10(noise.dco_free(f, a_dco)), "k:", label="DCO free-running")
    ax.set_xlabel("offset from 3.2 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-160, -60)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    bw = loop.bandwidth(kp, ki) / 1e6
    ax.set_title(a.title or f"model at {run['corner']}, {bw:.2f} MHz loop (benches/model.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(a.png)


if __name__ == "__main__":
    main()

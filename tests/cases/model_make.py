# ============================================================================
# model_make.py  generator of the model's ISF test waveforms
# ============================================================================
# Writes model_isf_wave.txt, model_isf_garbled.txt and model_isf_stopped.txt:
#   PYTHONPATH=. python3 tests/cases/model_make.py
import pathlib

import numpy as np

from model import isf

HERE = pathlib.Path(__file__).resolve().parent

F       = 1e9                 # Hz
KICKS   = 8
SPACING = 8                   # periods
CHARGE  = 2e-15               # C
H_PEAK  = 5e13                # rad/C
POINTS  = 30                  # a period
T_FIRST = 5.3e-9


def h_true(x):
    """Known ISF of the made-up oscillator, rad/C."""
    return H_PEAK * np.cos(2 * np.pi * x)


def waveform():
    period = 1 / F
    kicks = isf.kick_times(T_FIRST, period, KICKS, SPACING)
    t = np.arange(int((kicks[-1] + 10 * period) / period * POINTS)) * period / POINTS
    phase = np.zeros_like(t)
    shift = 0.0
    for tk in kicks:
        x = (tk * F + shift / (2 * np.pi)) % 1.0
        shift += h_true(x) * CHARGE
        phase += np.where(t >= tk, h_true(x) * CHARGE, 0.0)
    return t, 0.3 * np.sin(2 * np.pi * F * t + phase), kicks


def write(name, t, v):
    rows = "\n".join(f"{a:.8e} {b:.6e}" for a, b in zip(t, v))
    (HERE / name).write_text("# tests/cases/model_make.py\ntime v(p1,n1)\n" + rows + "\n")


def main():
    t, v, _ = waveform()
    write("model_isf_wave.txt", t, v)
    lines = (HERE / "model_isf_wave.txt").read_text().splitlines()
    lines[500] = lines[500].split()[0] + " 0.1x3"
    (HERE / "model_isf_garbled.txt").write_text("\n".join(lines) + "\n")
    stopped = np.where(t > t[len(t) // 2], 0.3, v)
    write("model_isf_stopped.txt", t, stopped)


if __name__ == "__main__":
    main()

"""Writes the dco bench's stepped known-answer waveform (tests/cases/dco_wave_steps.txt).

Run from the repository root: PYTHONPATH=.:benches python3 tests/cases/dco_make.py
Three codes held over dco.segments() with estimates 2.0, 2.5 and 3.2 GHz; the ring's output is a
sine of 0.3 V at exactly that frequency in each segment, its phase continuous across the steps;
supplies draw 2 mA (vcc) and 0.5 mA (vdd); the grid is 10 ps.
"""
import pathlib

import numpy as np

import dco

FREQS = [2.0e9, 2.5e9, 3.2e9]
CODES = [(1, 0), (1, 255), (2, 255)]
TIMING = {"T_START": 5.0e-9, "T_SETTLE": 1.5e-9, "CYCLES": 5}   # the bench's, as the file was written


def main():
    for k, v in TIMING.items():
        setattr(dco, k, v)
    segs = dco.segments(CODES, FREQS)
    t = np.arange(0.0, segs[-1][1] + 1e-12, 10e-12)
    f = np.full_like(t, FREQS[0])
    for (s0, _), fr in zip(segs, FREQS):
        f[t >= s0] = fr
    phase = np.concatenate([[0.0], np.cumsum(2 * np.pi * f[:-1] * np.diff(t))])
    d = 0.15 * np.sin(phase)
    cols = [t, 1.33 + d, 1.33 - d, 1.374 + d, 1.286 - d, np.full_like(t, -2e-3), np.full_like(t, -5e-4)]
    out = pathlib.Path(__file__).with_name("dco_wave_steps.txt")
    with out.open("w") as fh:
        fh.write("time v(outp) v(outn) v(bufp) v(bufn) i(vccd) i(vddd)\n")
        for row in zip(*cols):
            fh.write(" ".join(f"{x:.5e}" for x in row) + "\n")


if __name__ == "__main__":
    main()

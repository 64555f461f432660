"""Writes the div bench's known-answer waveforms (tests/cases/div_*.txt) from the dividers' stated behaviour.

Run from the repository root: PYTHONPATH=.:benches python3 tests/cases/div_make.py
Each file is a wrdata table (one time column, then vectors) on a grid that holds every transition.
"""
import pathlib

import numpy as np

import div

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2
F_IN = 3.2e9
T_IN = 1 / F_IN
T4 = 4 * T_IN
D_CK = 150e-12      # o0 crossing to ck crossing
D_DIV = 300e-12     # ck edge to div crossing
EDGE = 10e-12       # 0-100 % transition time of every synthetic edge


def counter_edges(sched, ck, t_stop, late_first=None):
    """div rising and falling times from the cmos_div678 behaviour its header states."""
    rs1 = rs = 1
    state = 4
    div_hi = False
    rises, falls = [], []
    for k, tc in enumerate(ck):
        restart = any(a <= tc < b for a, b, _ in sched)
        m = [mm for a, _, mm in sched if a + 0.5e-9 < tc][-1] if any(a + 0.5e-9 < tc for a, _, _ in sched) else sched[0][2]
        new = 4 if rs else (8 - m if state == 7 else state + 1)
        rs, rs1 = rs1, int(restart)
        state = new
        hi = state < 4
        if hi and not div_hi:
            rises.append(tc + D_DIV)
        if div_hi and not hi:
            falls.append(tc + D_DIV)
        div_hi = hi
    if late_first is not None:
        # planted fault: the first edge after release `late_first` one /4 period late
        t_fall = sched[late_first][1]
        i = next(i for i, r in enumerate(rises) if r > t_fall)
        rises[i] += T4
    return rises, falls


def square(times_up, times_down, t_grid, lo=0.0, hi=VDD):
    """Piecewise-linear logic waveform on t_grid from its rising and falling start times."""
    ev = sorted([(t, 1) for t in times_up] + [(t, 0) for t in times_down])
    val = np.zeros(len(t_grid))
    cur = 0.0
    j = 0
    for i, tt in enumerate(t_grid):
        while j < len(ev) and ev[j][0] + EDGE <= tt:
            cur = float(ev[j][1])
            j += 1
        if j < len(ev) and ev[j][0] <= tt < ev[j][0] + EDGE:
            frac = (tt - ev[j][0]) / EDGE
            val[i] = cur + (ev[j][1] - cur) * frac
        else:
            val[i] = cur
    return lo + (hi - lo) * val


def write(name, cols, t):
    path = HERE / name
    with open(path, "w") as f:
        f.write(" ".join(["time"] + list(cols)) + "\n")
        for i in range(len(t)):
            f.write(" ".join([f"{t[i]:.9e}"] + [f"{cols[c][i]:.6e}" for c in cols]) + "\n")


def divider_case(name, late_first=None, extra_rise=None):
    sched, t_stop = div.schedule(F_IN, phases=1)
    e = np.arange(0.3 * T_IN, t_stop, T4)
    ck = e + D_CK
    rises, falls = counter_edges(sched, ck, t_stop, late_first)
    if extra_rise is not None:
        # planted fault: a div pulse while restart holds the counter
        a, b, _ = sched[extra_rise]
        rises.append(b - 0.8 * T4)
        falls.append(b - 0.6 * T4)
        rises.sort()
        falls.sort()
    edges = np.concatenate([e, e + T4 / 2, ck, ck + T4 / 2, rises, falls])
    grid = np.unique(np.concatenate([[0.0, t_stop], edges - 1e-12, edges + EDGE / 2, edges + EDGE + 1e-12]))
    grid = grid[(grid >= 0) & (grid <= t_stop)]
    o0 = square(e, e + T4 / 2, grid, 0.8, 1.2)
    o0n = 2.0 - o0
    ckw = square(ck, ck + T4 / 2, grid)
    divw = square(rises, falls, grid)
    write(name, {"v(o0p)": o0, "v(o0n)": o0n, "v(xdv.ck)": ckw, "v(div)": divw}, grid)


def bias_case():
    t = np.linspace(0, 2e-6, 401)
    cols = {"v(vdd)": np.minimum(t / 200e-9, 1) * VDD,
            "i(vdd)": -250e-6 * (t >= 0.5e-6)}
    for n, i in (("dco", 45e-6), ("div", 50e-6), ("ob", 52e-6), ("tdc", 55e-6)):
        cols[f"i(vs_{n})"] = i * (t >= 0.5e-6)
    write("div_bias.txt", cols, t)


def outbuf_case():
    f = 3.2e9
    t_per = 1 / f
    up = np.arange(0, 20e-9, t_per)
    down = up + 0.45 * t_per
    edges = np.concatenate([up, down])
    grid = np.unique(np.concatenate([[0.0, 20e-9], edges, edges + EDGE, edges + EDGE / 2]))
    grid = grid[grid <= 20e-9]
    out = square(up, down, grid)
    write("div_outbuf.txt", {"v(out)": out, "v(vdd)": np.full(len(grid), VDD),
                             "i(vdd)": np.full(len(grid), -1e-3)}, grid)


def refbuf_case():
    # 100 MHz, 40 ps full-swing linear edges: 10-90 % takes 32 ps
    up = np.arange(2e-9, 40e-9, 10e-9)
    down = up + 5e-9
    ramp = 40e-12
    edges = np.concatenate([up, down])
    grid = np.unique(np.concatenate([[0.0, 40e-9], edges, edges + ramp, edges + ramp / 2]))
    grid = grid[grid <= 40e-9]
    y = np.zeros(len(grid))
    for i, tt in enumerate(grid):
        ph = (tt - 2e-9) % 10e-9 if tt >= 2e-9 else None
        if ph is None:
            y[i] = 0
        elif ph < ramp:
            y[i] = VDD * ph / ramp
        elif ph < 5e-9:
            y[i] = VDD
        elif ph < 5e-9 + ramp:
            y[i] = VDD * (1 - (ph - 5e-9) / ramp)
        else:
            y[i] = 0
    write("div_refbuf.txt", {"v(ref)": y, "v(vdd)": np.full(len(grid), VDD),
                             "i(vdd)": np.full(len(grid), -20e-6)}, grid)


if __name__ == "__main__":
    divider_case("div_ok.txt")
    divider_case("div_late.txt", late_first=1)
    divider_case("div_held.txt", extra_rise=2)
    bias_case()
    outbuf_case()
    refbuf_case()

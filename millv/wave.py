# ============================================================================
# wave.py  wrdata reader and shared waveform measures
# ============================================================================
import math
import pathlib

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short to measure."""


def read_wrdata(path, need=()):
    """{name: array} from wrdata with wr_singlescale and wr_vecnames; need names required vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    lines = path.read_text(errors="replace").splitlines()
    # '#' lines are allowed above the header only, where a generated case names its generator
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines ({len(lines)})")
    names = lines[0].split()
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise WaveformError(f"{path}:{k}: {len(parts)} columns, header has {len(names)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as e:
            raise WaveformError(f"{path}:{k}: not a number") from e
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    out = {names[0]: t, "time": t}
    for i, n in enumerate(names[1:], start=1):
        out[n.lower()] = data[:, i]
    for n in need:
        if n.lower() not in out:
            raise WaveformError(f"{path}: no vector {n}")
    return out


def crossings(t, y, level, edge="rise"):
    """Interpolated times where y crosses level; edge is rise, fall or both."""
    t = np.asarray(t, float)
    y = np.asarray(y, float) - level
    s = np.signbit(y)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    if edge == "rise":
        idx = idx[s[idx] & ~s[idx + 1]]
    elif edge == "fall":
        idx = idx[~s[idx] & s[idx + 1]]
    elif edge != "both":
        raise ValueError(f"edge {edge!r}")
    y0, y1 = y[idx], y[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-y0) / (y1 - y0)


def frequency(t, y, level, t_from=0.0, min_cycles=3):
    """Mean frequency from rising crossings after t_from."""
    c = crossings(t, y, level, "rise")
    c = c[c >= t_from]
    if len(c) < min_cycles + 1:
        raise WaveformError(f"{len(c)} rising edges after {t_from:g} s; {min_cycles + 1} needed")
    return (len(c) - 1) / (c[-1] - c[0])


def duty(t, y, level, t_from=0.0, min_cycles=3):
    """Fraction of each whole cycle after t_from spent above level, averaged."""
    r = crossings(t, y, level, "rise")
    f = crossings(t, y, level, "fall")
    r = r[r >= t_from]
    if len(r) < min_cycles + 1:
        raise WaveformError(f"{len(r)} rising edges after {t_from:g} s; {min_cycles + 1} needed")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        ff = f[(f > a) & (f < b)]
        if len(ff) != 1:
            raise WaveformError(f"cycle at {a:g} s has {len(ff)} falling edges")
        highs.append((ff[0] - a) / (b - a))
    return float(np.mean(highs))


def delay(t, a, b, level_a, level_b=None, edge_a="rise", edge_b="rise", t_from=0.0):
    """First edge of a after t_from to the next edge of b."""
    level_b = level_a if level_b is None else level_b
    ca = crossings(t, a, level_a, edge_a)
    ca = ca[ca >= t_from]
    if len(ca) == 0:
        raise WaveformError(f"no {edge_a} edge of a after {t_from:g} s")
    cb = crossings(t, b, level_b, edge_b)
    cb = cb[cb >= ca[0]]
    if len(cb) == 0:
        raise WaveformError(f"no {edge_b} edge of b after {ca[0]:g} s")
    return cb[0] - ca[0]


def phase_errors(t_ref, t_div, period):
    """t_div - t_ref for each reference edge, from the nearest divider edge (a slip raises)."""
    t_div = np.asarray(t_div, float)
    out = []
    for r in np.asarray(t_ref, float):
        if len(t_div) == 0:
            raise WaveformError("no divider edges")
        k = int(np.argmin(np.abs(t_div - r)))
        e = t_div[k] - r
        if abs(e) > period / 2:
            raise WaveformError(f"reference edge at {r:g} s has no divider edge within half a period")
        out.append(e)
    return np.array(out)


def mean_power(t, v, i, t0, t1):
    """Mean of -v*i over [t0, t1], for a source whose current is read into its + node."""
    t = np.asarray(t, float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise WaveformError(f"window {t0:g}..{t1:g} s outside the waveform {t[0]:g}..{t[-1]:g} s")
    p = -np.asarray(v, float) * np.asarray(i, float)
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    pg = np.interp(grid, t, p)
    return float(np.trapezoid(pg, grid) / (t1 - t0))


def figure(name, value, fmt="{:.6g}"):
    """Print `name = number` for signoff; a non-finite value raises."""
    if value is None or not math.isfinite(value):
        raise WaveformError(f"figure {name} has no finite value ({value})")
    print(f"{name} = {fmt.format(value)}", flush=True)

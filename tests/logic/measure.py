# ============================================================================
# measure.py  loop delay, loss latency and start phases from per-cycle records
# ============================================================================
import numpy as np

T_REF_PS = 10000.0


def loop_delay(before, after, step_ps, threshold_ps=10.0):
    """Cycles from the reference step to the first divider edge that moves, or None.

    before and after hold t_div - t_ref (ps) a cycle, before the step was set and from then on.
    The step must show as a fall of at least 80% of step_ps (ref later, so div reads early).
    """
    before = np.asarray(before, float)
    after = np.asarray(after, float)
    if len(before) < 2 or len(after) < 2:
        raise ValueError("too few cycles")
    floor = float(np.max(np.abs(np.diff(before))))
    moves = np.diff(np.concatenate([before[-1:], after]))
    step_at = int(np.argmin(moves))
    if moves[step_at] > -0.8 * step_ps:
        return None, moves, floor
    threshold = max(3 * floor, threshold_ps)
    later = np.nonzero(np.abs(moves[step_at + 1:]) > threshold)[0]
    return (int(later[0]) + 1 if len(later) else None), moves[step_at:], floor


def loss_latency(saturated, locked):
    """Cycles from the first saturated sample (its flag beside e) to locked low, or None when
    either never comes."""
    first = next((k for k, v in enumerate(saturated) if v), None)
    low = next((k for k, v in enumerate(locked) if not v), None)
    if first is None or low is None or low < first:
        return None
    return low - first


def start_phases(count):
    """count phase errors (ps) spread evenly over one reference period, half a spacing in from
    +/-5 ns."""
    if count < 2:
        raise ValueError("at least two start phases")
    return [-T_REF_PS / 2 + (k + 0.5) * T_REF_PS / count for k in range(count)]


def phase_step(pe_now, target):
    """Delay of the reference edges (ps, 0 to one period) that moves a phase error of pe_now to
    target: the divider's edges keep their times, so the error falls by the delay."""
    return (pe_now - target) % T_REF_PS

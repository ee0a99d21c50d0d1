"""Frequency by counting edges in time windows, and the settling of a clock's
frequency after a code step.

A window's frequency is (n - 1) / (e[n-1] - e[0]) over the n rising edges
inside it, so a window needs at least three edges (two whole periods).  The
settling time constant is read from the phase the clock loses against an
instant step (see settling).
"""

import numpy as np

from . import _check
from .errors import MeasError

def window_frequencies(edges, windows, need=3):
    """Frequency in each (t0, t1) window from the edges inside it, in Hz."""
    e = _check.edge_times(edges, "edges", need=need)
    if need < 2:
        raise MeasError(f"need {need}: at least two edges make a period")
    out = []
    for k, w in enumerate(windows):
        try:
            t0, t1 = w
        except (TypeError, ValueError):
            raise MeasError(f"window {k}: expected (start, end), got {w!r}") from None
        a, b = _check.window(t0, t1)
        sel = e[(e >= a) & (e <= b)]
        if sel.size < need:
            raise MeasError(f"window {k} [{a:.6g}, {b:.6g}]: {sel.size} edges, need {need}")
        out.append((sel.size - 1) / (sel[-1] - sel[0]))
    return np.array(out)


def cycle_frequencies(edges):
    """(period midpoints, 1 / period) of successive edges."""
    e = _check.edge_times(edges, "edges", need=2)
    return 0.5 * (e[1:] + e[:-1]), 1.0 / np.diff(e)


def settling(edges, t_step, cycles=4):
    """Frequency step after a code change at t_step.

    The edges before the step and the last `cycles` + 1 edges are each fitted
    by a line (edge index against time).  A first-order step of size D and time
    constant tau leaves the late edges D * tau cycles behind an instant step,
    so tau = (phase lag at t_step) / D; a pure delay reads as tau.  Returns dict
    f_before, f_after, tau (s) and the per-cycle frequencies after the step.
    Raises MeasError when the step is not seen or too few edges lie on either
    side."""
    e = _check.edge_times(edges, "edges", need=2)
    t_step = _check.scalar(t_step, "step time")
    k = np.arange(e.size)
    before = e <= t_step
    if np.sum(before) < cycles + 1:
        raise MeasError(f"{int(np.sum(before))} edges before the step, need {cycles + 1}")
    if np.sum(~before) < 2 * cycles + 2:
        raise MeasError(f"{int(np.sum(~before))} edges after the step, need {2 * cycles + 2}")
    kb, eb = k[before][-cycles - 1:], e[before][-cycles - 1:]
    ka, ea = k[-cycles - 1:], e[-cycles - 1:]
    pb = np.polyfit(eb, kb, 1)
    pa = np.polyfit(ea, ka, 1)
    f_before, f_after = pb[0], pa[0]
    step = f_after - f_before
    spread = max(np.ptp(1.0 / np.diff(eb)), np.ptp(1.0 / np.diff(ea)))
    if abs(step) <= 10 * max(spread, 1e-9 * f_after):
        raise MeasError(f"no frequency step seen ({f_before:.6g} -> {f_after:.6g} Hz)")
    lag = np.polyval(pb, t_step) - np.polyval(pa, t_step)
    tau = lag / step
    if tau < -0.01 / f_after:
        raise MeasError(f"the frequency leads its code step ({tau:.3g} s)")
    mid, f = cycle_frequencies(e[~before])
    return dict(f_before=f_before, f_after=f_after, tau=tau, t=mid, f=f)

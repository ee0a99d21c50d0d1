"""Lock check from reference edges, output edges and the per-cycle error.

Reference cycle k spans [r[k], r[k+1]) and carries the phase error e[k]
measured at its opening edge r[k].

  locked     = 1 when, over the last `hold` (32) reference cycles in the window,
               every cycle holds exactly N output edges and e stays within
               tol (2) TDC steps of its mean over those cycles; else 0.
  lock_cycle = the first cycle k in the window from which the same holds for the
               `hold` cycles k .. k+hold-1: each holds exactly N output edges and
               e stays within tol steps of their mean (None if no such k).
               So the lock cycle and the locked flag are one criterion: a loop
               with a steady static offset is locked from where it settles.
"""

from dataclasses import dataclass

import numpy as np

from . import _check
from .errors import MeasError

HOLD = 32
TOL_STEPS = 2


@dataclass
class LockResult:
    locked: int                # 1 or 0
    lock_cycle: object         # reference cycle index (into ref_edges) or None
    lock_time: object          # r[lock_cycle] in s, or None
    counts: np.ndarray         # output edges per reference cycle in the window
    cycles: np.ndarray         # reference cycle indices of the window
    spread: float              # max |e - mean e| over the last `hold` cycles, s


def lock_state(ref_edges, out_edges, errors, n, step, t0=None, t1=None,
               hold=HOLD, tol_steps=TOL_STEPS):
    """Locked flag and lock cycle.  errors: one per reference edge, in s.

    n: division ratio (output edges per reference cycle); step: TDC step in s.
    Raises MeasError if fewer than `hold` whole reference cycles lie in
    [t0, t1], or on bad inputs.
    """
    r = _check.edge_times(ref_edges, "reference edges", need=2)
    o = _check.edge_times(out_edges, "output edges")
    e = _check.as_float(errors, "phase errors")
    if e.ndim != 1 or e.size != r.size:
        raise MeasError(f"{e.size} phase errors for {r.size} reference edges")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasError(f"division ratio {n!r} is not a positive integer")
    step = _check.scalar(step, "TDC step")
    if step <= 0:
        raise MeasError(f"TDC step {step} is not positive")
    a, b = _check.window(t0, t1)
    k = np.flatnonzero((r[:-1] >= a) & (r[1:] <= b))    # whole cycles only
    if k.size < hold:
        raise MeasError(f"{k.size} reference cycles in the window, need {hold}")
    idx = np.searchsorted(o, r, side="left")
    counts = (idx[k + 1] - idx[k]).astype(int)
    tol = tol_steps * step
    last = k[-hold:]
    el = e[last]
    spread = float(np.max(np.abs(el - el.mean())))
    locked = int(bool(np.all(counts[-hold:] == n)) and spread <= tol)
    ek = e[k]
    good = counts == n
    for j in range(k.size - hold + 1):
        seg = ek[j:j + hold]
        if np.all(good[j:j + hold]) and np.max(np.abs(seg - seg.mean())) <= tol:
            lc = int(k[j])
            return LockResult(locked, lc, float(r[lc]), counts, k, spread)
    return LockResult(locked, None, None, counts, k, spread)


def clock_running(edges, t0, t1, period, slack=1.5):
    """A clock runs over [t0, t1] when no interval between its edges there, nor from t0 to
    the first or from the last to t1, exceeds `slack` periods. Returns (flag, edge count)."""
    period = _check.scalar(period, "clock period")
    a, b = _check.window(t0, t1)
    if period <= 0 or not np.isfinite(a) or not np.isfinite(b) or b <= a:
        raise MeasError("a positive period and a finite window are needed")
    e = np.asarray(edges, dtype=float).ravel()
    if e.size:
        e = _check.edge_times(e, "clock edges")
    e = e[(e >= a) & (e <= b)]
    if e.size == 0:
        return False, 0
    gaps = np.diff(np.concatenate(([a], e, [b])))
    return bool(np.max(gaps) <= slack * period), int(e.size)

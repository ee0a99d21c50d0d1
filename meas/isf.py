"""Impulse sensitivity of an oscillator from charge kicks in one transient.

Every kick of charge q shifts all later edges of the oscillator by the same
time, once the amplitude has settled.  With edges e_k (one a cycle, none
missing) and the kicks between them, the edges are fitted by least squares as

    e_k = t0 + k T + D_j(k)

where D_j is the total shift after the j-th kick and j(k) the number of kicks
before edge k; the `skip` edges after each kick are left out of the fit, as
the amplitude is still settling there.  The shift of kick j is D_j - D_(j-1),
and its sensitivity h_j = shift / q in s/C: positive when the charge delays
the edges.
"""

import numpy as np

from . import _check
from .errors import MeasError


def kick_shifts(edges, kick_times, skip=2, need=2):
    """(shifts, period, rms residual) from the oscillator's edges and the kick
    instants.  `skip` is one count for every kick or one a kick; `need` clean
    edges must lie between two kicks, before the first and after the last."""
    e = _check.edge_times(edges, "oscillator edges", need=4)
    kt = _check.edge_times(kick_times, "kick times")
    sk = np.broadcast_to(np.asarray(skip), kt.shape)
    if np.any(sk < 0) or np.any(sk != np.round(sk)):
        raise MeasError("skip counts must be whole and not negative")
    if kt[0] <= e[0] or kt[-1] >= e[-1]:
        raise MeasError("every kick must fall between the first and the last edge")
    j = np.searchsorted(kt, e)              # kicks before each edge
    k = np.arange(e.size)
    first = np.searchsorted(e, kt)          # first edge after each kick
    since = k - first[np.clip(j - 1, 0, None)]
    clean = (j == 0) | (since >= sk[np.clip(j - 1, 0, None)])
    for m in range(kt.size + 1):
        n = int(np.sum(clean & (j == m)))
        if n < need:
            where = "before the first kick" if m == 0 else f"after kick {m - 1}"
            raise MeasError(f"{n} clean edges {where}, need {need}")
    rows = np.flatnonzero(clean)
    a = np.zeros((rows.size, 2 + kt.size))
    a[:, 0] = 1.0
    a[:, 1] = k[rows]
    for r, kk in enumerate(rows):
        if j[kk] > 0:
            a[r, 1 + j[kk]] = 1.0
    x, *_ = np.linalg.lstsq(a, e[rows], rcond=None)
    resid = e[rows] - a @ x
    d = np.concatenate(([0.0], x[2:]))
    return np.diff(d), float(x[1]), float(np.sqrt(np.mean(resid ** 2)))


def phases(times, ref_edges):
    """Phase in [0, 1) of each time within the reference cycle holding it."""
    r = _check.edge_times(ref_edges, "reference edges", need=2)
    t = _check.as_float(times, "times")
    if t.ndim != 1:
        raise MeasError("times must be 1-D")
    i = np.searchsorted(r, t, side="right") - 1
    if np.any(i < 0) or np.any(i >= r.size - 1):
        raise MeasError("a time lies outside the reference edges")
    return (t - r[i]) / (r[i + 1] - r[i])


def periodic(x, y, grid):
    """Values of a periodic function known at phases x, on the phases grid
    (linear between the samples, wrapping at 1)."""
    x = _check.as_float(x, "phases")
    y = _check.as_float(y, "values")
    g = _check.as_float(grid, "grid")
    if x.shape != y.shape or x.ndim != 1 or x.size < 2:
        raise MeasError("phases and values must be 1-D, equal in length, at least 2")
    if np.any((x < 0) | (x >= 1)):
        raise MeasError("phases must lie in [0, 1)")
    o = np.argsort(x)
    xs, ys = x[o], y[o]
    if np.any(np.diff(xs) <= 0):
        raise MeasError("two samples at the same phase")
    return np.interp(np.mod(g, 1.0), np.concatenate((xs - 1, xs, xs + 1)),
                     np.concatenate((ys, ys, ys)))

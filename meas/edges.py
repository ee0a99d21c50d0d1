"""Threshold crossings of a sampled waveform.

A rising crossing lies between samples k and k+1 with v[k] < level <= v[k+1]
(falling: v[k] > level >= v[k+1]); its time is interpolated linearly, which is
exact for ngspice's piecewise-linear output between time points.
"""

import numpy as np

from . import _check
from .errors import MeasError

EDGES = ("rise", "fall")


def crossings(t, v, level, edge="rise", t0=None, t1=None):
    """Times where v crosses `level` in direction `edge`, within [t0, t1].

    Raises MeasError on a bad trace or edge name, or when no crossing is found.
    """
    if edge not in EDGES:
        raise MeasError(f"edge must be one of {EDGES}, got {edge!r}")
    t, v = _check.trace(t, v)
    level = _check.scalar(level, "level")
    a, b = _check.window(t0, t1)
    if edge == "rise":
        k = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        k = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    # v[k+1] != v[k] is guaranteed by the strict inequality above
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    tc = tc[(tc >= a) & (tc <= b)]
    if tc.size == 0:
        raise MeasError(f"trace never crosses {level:.6g} ({edge}) in "
                        f"[{a:.6g}, {b:.6g}]; range {v.min():.6g}..{v.max():.6g}")
    # equal times (a vertical step) can give repeated crossings; keep one
    keep = np.concatenate(([True], np.diff(tc) > 0))
    return tc[keep]


def in_window(edges, t0=None, t1=None, need=1):
    """Edges inside [t0, t1]; MeasError when fewer than `need` remain."""
    e = _check.edge_times(edges)
    a, b = _check.window(t0, t1)
    sel = e[(e >= a) & (e <= b)]
    if sel.size < need:
        raise MeasError(f"{sel.size} edges in [{a:.6g}, {b:.6g}], need {need}")
    return sel

"""Frequency counter: clock frequency, periods and per-cycle edge counts."""

import numpy as np

from . import _check
from .edges import crossings, in_window
from .errors import MeasError


def frequency(edges, t0=None, t1=None):
    """Cycles over time between the first and last edge in [t0, t1], in Hz.

    f = (n - 1) / (e[n-1] - e[0]) for the n edges in the window (n >= 2).
    """
    e = in_window(edges, t0, t1, need=2)
    return (e.size - 1) / (e[-1] - e[0])


def periods(edges, t0=None, t1=None):
    """Successive edge-to-edge periods in [t0, t1] (at least one), in s."""
    return np.diff(in_window(edges, t0, t1, need=2))


def counts_between(ref_edges, clk_edges, t0=None, t1=None):
    """Edges of clk in each reference cycle [r[k], r[k+1]) within [t0, t1].

    Returns an int array, one entry per reference cycle whose both ends lie in
    the window.  The lock check reads it as output cycles per reference cycle.
    """
    r = in_window(ref_edges, t0, t1, need=2)
    c = _check.edge_times(clk_edges, "clock edges")
    idx = np.searchsorted(c, r, side="left")
    return np.diff(idx).astype(int)


def clock_frequency(t, v, level, edge="rise", t0=None, t1=None):
    """Frequency of a clock waveform from its `edge` crossings of `level`."""
    return frequency(crossings(t, v, level, edge, t0, t1))

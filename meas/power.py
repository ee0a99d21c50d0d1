"""Mean supply power from ngspice voltage and current traces.

ngspice reports a voltage source's current as flowing into its + terminal, so
a supply that delivers power shows negative current: P = -v * i.  The mean is
time-weighted (trapezoidal over ngspice's uneven time steps), over [t0, t1]
with the trace interpolated at the window ends.
"""

import numpy as np

from . import _check
from .io import column


def mean_power_mw(t, v, i, t0=None, t1=None):
    """Mean power delivered by a supply over [t0, t1], in mW (P = mean(-v*i))."""
    t, v = _check.trace(t, v, "supply voltage")
    _, i = _check.trace(t, i, "supply current")
    a, b = _check.window_on(t, t0, t1)
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    p = -np.interp(tt, t, v) * np.interp(tt, t, i)
    energy = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tt))
    return float(energy / (b - a) * 1e3)


def supply_power_mw(data, vnode, source, t0=None, t1=None):
    """mean_power_mw from a read_wrdata dict: v(vnode) and i(source)."""
    return mean_power_mw(data["time"] if "time" in data else None,
                         column(data, vnode), column(data, f"i({source})"),
                         t0, t1)

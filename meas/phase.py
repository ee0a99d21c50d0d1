"""Phase error at the detector: e = t(fb) - t(ref), positive when fb is late.

Each reference rising edge is paired with the nearest feedback rising edge
(the earlier one on a tie).  A pair further apart than a quarter of the
reference period (median of the reference periods) is refused: it is a slipped
or missing edge, not a phase error.
"""

import numpy as np

from . import _check
from .edges import in_window
from .errors import MeasError


def error_trajectory(ref_edges, fb_edges, t0=None, t1=None, limit="quarter"):
    """Per-cycle error: (reference edge times, t_fb - t_ref) over [t0, t1].

    limit: "quarter" refuses pairs further apart than T_ref / 4; a number (s)
    sets that bound; None pairs without a bound.
    """
    r_all = _check.edge_times(ref_edges, "reference edges", need=2)
    f = _check.edge_times(fb_edges, "feedback edges")
    r = in_window(r_all, t0, t1)
    t_ref = float(np.median(np.diff(r_all)))
    if limit == "quarter":
        bound = t_ref / 4
    elif limit is None:
        bound = np.inf
    else:
        bound = _check.scalar(limit, "pairing limit")
    j = np.searchsorted(f, r)                  # f[j-1] < r <= f[j]
    lo = f[np.clip(j - 1, 0, f.size - 1)]
    hi = f[np.clip(j, 0, f.size - 1)]
    d_lo, d_hi = lo - r, hi - r
    err = np.where(np.abs(d_lo) <= np.abs(d_hi), d_lo, d_hi)
    far = np.abs(err) > bound
    if far.any():
        k = int(np.argmax(far))
        raise MeasError(f"reference edge at {r[k]:.6g} s has no feedback edge "
                        f"within {bound:.3g} s (nearest {err[k]:+.3g} s)")
    return r, err


def static_error(ref_edges, fb_edges, t0=None, t1=None):
    """Static phase error: mean of t_fb - t_ref over paired edges in [t0, t1]."""
    _, err = error_trajectory(ref_edges, fb_edges, t0, t1)
    return float(np.mean(err))

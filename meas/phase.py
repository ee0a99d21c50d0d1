"""Phase error at the detector: e = t(fb) - t(ref), positive when fb is late.

Each reference rising edge is paired with the nearest feedback rising edge
(the earlier one on a tie).  A pair further apart than a quarter of the
reference period (median of the reference periods) is refused: it is a slipped
or missing edge, not a phase error.
"""

from pathlib import Path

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


def largest_excursion(errors, start=0, stop=None):
    """Largest |e| over errors[start:stop]: (e with its sign, index into errors)."""
    e = _check.as_float(errors, "phase errors")
    if e.ndim != 1:
        raise MeasError("phase errors must be 1-D")
    stop = e.size if stop is None else stop
    if not 0 <= start < stop <= e.size:
        raise MeasError(f"cycles {start}..{stop - 1} are not inside 0..{e.size - 1}")
    k = start + int(np.argmax(np.abs(e[start:stop])))
    return float(e[k]), k


def step_cycle(errors, step, start=1):
    """First cycle k >= start at which the error falls by more than 0.6 x step from
    cycle k - 1: a reference phase step of +step (ref later) lowers e = t(fb) - t(ref)
    by the step at once, while the loop moves it by a fraction of that a cycle.
    Returns None when no cycle does."""
    e = _check.as_float(errors, "phase errors")
    step = _check.scalar(step, "step")
    if e.ndim != 1 or step <= 0:
        raise MeasError("a 1-D error trajectory and a positive step are needed")
    d = np.diff(e)
    k = np.flatnonzero(d[max(start, 1) - 1:] < -0.6 * step)
    return None if k.size == 0 else int(k[0]) + max(start, 1)


def step_agreement_pct(e_a, step_a, e_b, step_b, step, cycles=40):
    """RMS difference of two error trajectories over `cycles` cycles, each from its
    own step cycle, as a percentage of the step."""
    a = _check.as_float(e_a, "first trajectory")
    b = _check.as_float(e_b, "second trajectory")
    step = _check.scalar(step, "step")
    if step <= 0:
        raise MeasError(f"step {step} is not positive")
    for name, e, k in (("first", a, step_a), ("second", b, step_b)):
        if e.ndim != 1 or k is None or k < 0 or k + cycles > e.size:
            raise MeasError(f"the {name} trajectory holds {0 if e.ndim != 1 else e.size} "
                            f"cycles, {cycles} from its step at {k} needed")
    d = a[step_a:step_a + cycles] - b[step_b:step_b + cycles]
    return float(np.sqrt(np.mean(d ** 2)) / step * 100.0)


def read_trajectory(path):
    """The loop model's trajectory file, one line a reference cycle:
    `cycle error_ps fine code` ('#' lines are comments). Returns a dict of arrays
    (cycle, error_ps, fine, code); cycles must count up by one."""
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    rows = []
    for n, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        f = s.split()
        try:
            if len(f) != 4:
                raise ValueError
            row = (int(f[0]), float(f[1]), int(f[2]), int(f[3]))
        except ValueError:
            raise MeasError(f"{p}:{n}: expected 'cycle error_ps fine code', got {s!r}") from None
        if not np.isfinite(row[1]):
            raise MeasError(f"{p}:{n}: error {f[1]} is not finite")
        rows.append(row)
    if not rows:
        raise MeasError(f"{p}: no trajectory lines")
    cyc = np.array([r[0] for r in rows])
    if np.any(np.diff(cyc) != 1):
        raise MeasError(f"{p}: cycles do not count up by one")
    return dict(cycle=cyc, error_ps=np.array([r[1] for r in rows]),
                fine=np.array([r[2] for r in rows]), code=np.array([r[3] for r in rows]))

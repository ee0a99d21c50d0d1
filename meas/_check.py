"""Input checks shared by the measurement modules (internal)."""

import numpy as np

from .errors import MeasError


def trace(t, v, what="trace"):
    """Return (t, v) as float arrays after checking they form a usable trace.

    Refuses: unequal or zero length, fewer than two samples, non-numeric or
    non-finite values, and time that ever decreases.  Equal successive times
    are allowed (a step in a piecewise-linear source).
    """
    t = as_float(t, f"{what}: time")
    v = as_float(v, f"{what}: value")
    if t.ndim != 1 or v.ndim != 1:
        raise MeasError(f"{what}: time and value must be 1-D")
    if t.size != v.size:
        raise MeasError(f"{what}: {t.size} times but {v.size} values")
    if t.size < 2:
        raise MeasError(f"{what}: {t.size} samples, need at least 2")
    if np.any(np.diff(t) < 0):
        k = int(np.argmax(np.diff(t) < 0))
        raise MeasError(f"{what}: time decreases after sample {k} "
                        f"({t[k]:.6g} -> {t[k + 1]:.6g})")
    if t[-1] <= t[0]:
        raise MeasError(f"{what}: zero time span")
    return t, v


def as_float(x, what):
    """Return x as a finite float array or raise MeasError."""
    if x is None:
        raise MeasError(f"{what}: missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasError(f"{what}: not numeric ({exc})") from None
    if a.size == 0:
        raise MeasError(f"{what}: empty")
    if not np.all(np.isfinite(a)):
        raise MeasError(f"{what}: holds NaN or infinite values")
    return a


def scalar(x, what):
    a = as_float(x, what)
    if a.ndim != 0 and a.size != 1:
        raise MeasError(f"{what}: expected one number")
    return float(a.reshape(()))


def edge_times(e, what="edges", need=1):
    """Return edge times as a strictly increasing finite float array."""
    a = as_float(e, what)
    if a.ndim != 1:
        raise MeasError(f"{what}: must be 1-D")
    if a.size < need:
        raise MeasError(f"{what}: {a.size} edges, need at least {need}")
    if np.any(np.diff(a) <= 0):
        raise MeasError(f"{what}: edge times not strictly increasing")
    return a


def window(t0, t1):
    """Return (t0, t1) as floats with None meaning unbounded; refuse t1 <= t0."""
    a = -np.inf if t0 is None else scalar(t0, "window start")
    b = np.inf if t1 is None else scalar(t1, "window end")
    if b <= a:
        raise MeasError(f"window end {b:.6g} not after start {a:.6g}")
    return a, b


def window_on(t, t0, t1):
    """The window [t0, t1] on trace times t (None: the trace's own end), refused if it
    reaches outside the trace."""
    a, b = window(t0, t1)
    a = t[0] if a == -np.inf else a
    b = t[-1] if b == np.inf else b
    if a < t[0] or b > t[-1]:
        raise MeasError(f"window [{a:.6g}, {b:.6g}] outside the trace "
                        f"[{t[0]:.6g}, {t[-1]:.6g}]")
    return a, b

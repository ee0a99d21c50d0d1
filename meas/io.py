"""Read ngspice `wrdata` output.

The benches write with `set wr_singlescale` and `set wr_vecnames`, so a file is
one header line of vector names, then whitespace-separated numeric rows whose
first column is the scale (`time` for a transient):

     time            v(a)            v(clk)          i(v1)
     0.00000000e+00  1.80000000e+00  0.00000000e+00  2.16840434e-19

Without wr_singlescale ngspice repeats the scale before each vector, which
shows here as duplicate names and is refused, as is a file without the header.
Lines starting with '#' ahead of the header (ngspice writes none; the
project's generated test inputs carry one saying where they come from) are
skipped; anywhere else a '#' is a non-numeric field.
"""

from pathlib import Path

import numpy as np

from .errors import MeasError


def read_wrdata(path, scale="time"):
    """Read a wrdata file; return dict name -> float array (scale under `scale`).

    Raises MeasError on a missing or unreadable file, no header, no data rows,
    a ragged row, text or NaN/inf in a number column, duplicate names, a first
    column not named `scale`, or a scale that ever decreases.
    """
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    try:
        text = p.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasError(f"{p}: unreadable ({exc})") from None
    lines = [(n + 1, ln.split()) for n, ln in enumerate(text.splitlines())
             if ln.strip()]
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)                # provenance comment ahead of the header
    if not lines:
        raise MeasError(f"{p}: empty file")
    _, names = lines[0]
    if _is_number(names[0]):
        raise MeasError(f"{p}: no header of vector names (set wr_vecnames)")
    names = [n.lower() for n in names]
    if len(set(names)) != len(names):
        raise MeasError(f"{p}: duplicate column names {names} "
                        "(set wr_singlescale)")
    if names[0] != scale:
        raise MeasError(f"{p}: first column is '{names[0]}', expected '{scale}'")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasError(f"{p}: {len(rows)} data rows, need at least 2")
    data = np.empty((len(rows), len(names)))
    for r, (lineno, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasError(f"{p}:{lineno}: {len(fields)} fields, header has "
                            f"{len(names)}")
        try:
            data[r] = [float(f) for f in fields]
        except ValueError:
            raise MeasError(f"{p}:{lineno}: non-numeric field in {fields}") \
                from None
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise MeasError(f"{p}:{rows[r][0]}: non-finite value in column "
                        f"'{names[c]}'")
    t = data[:, 0]
    d = np.diff(t)
    if np.any(d < 0):
        r = int(np.argmax(d < 0))
        raise MeasError(f"{p}:{rows[r + 1][0]}: {scale} decreases "
                        f"({t[r]:.6g} -> {t[r + 1]:.6g})")
    if t[-1] <= t[0]:
        raise MeasError(f"{p}: {scale} does not advance")
    return {n: data[:, k].copy() for k, n in enumerate(names)}


def column(data, name):
    """Return data[name]; `x` also finds `v(x)`.  MeasError if absent."""
    key = name.lower()
    for k in (key, f"v({key})"):
        if k in data:
            return data[k]
    raise MeasError(f"no column '{name}' (have {sorted(data)})")


def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True

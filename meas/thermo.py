"""TDC thermometer decoding, as the logic does it (rtl/tdc_decode.sv).

Bit i is comparator i's output, index 0 the lowest threshold, so a clean code
c is c ones followed by 32 - c zeros.  Bubbles are removed by a 3-input
majority over each bit and its two neighbours, with q[-1] = 1 and q[32] = 0
beyond the ends, all from the raw bits at once; the code is then the number
of ones (0..32).
"""

import numpy as np

from . import _check
from .errors import MeasError

NBITS = 32
MID2 = 31          # 2 * 15.5: e = 0 lies between codes 15 and 16
SAT = 32           # saturated error in half codes (E_sat = 16 codes)


def _bits(bits):
    if bits is None:
        raise MeasError("thermometer bits: missing")
    if isinstance(bits, str):
        bits = list(bits)
    try:
        seq = list(bits)
    except TypeError:
        raise MeasError(f"thermometer bits: not a sequence ({bits!r})") from None
    if len(seq) != NBITS:
        raise MeasError(f"thermometer bits: {len(seq)} bits, need {NBITS}")
    out = []
    for i, b in enumerate(seq):
        if isinstance(b, (bool, np.bool_)):
            out.append(int(b))
        elif isinstance(b, str) and b in ("0", "1"):
            out.append(int(b))
        elif isinstance(b, (int, np.integer, float, np.floating)) \
                and not isinstance(b, bool) and b in (0, 1):
            out.append(int(b))
        else:
            raise MeasError(f"thermometer bit {i} is {b!r}, not 0 or 1")
    return np.array(out, dtype=int)


def correct(bits):
    """Bubble-corrected bits: q'[i] = maj(q[i-1], q[i], q[i+1])."""
    q = _bits(bits)
    ext = np.concatenate(([1], q, [0]))
    s = ext[:-2] + ext[1:-1] + ext[2:]
    return (s >= 2).astype(int)


def decode(bits):
    """Code 0..32 from 32 comparator bits (majority bubble fix, count of ones)."""
    return int(correct(bits).sum())


def error_half_codes(c, lead):
    """Filter input in half codes: 2c - 31 for 1 <= c <= 31; +-32 saturated.

    Saturated (c = 0 or 32) the sign is the PFD's: lead = 1 -> +32, 0 -> -32.
    """
    if isinstance(c, bool) or not isinstance(c, (int, np.integer)):
        raise MeasError(f"code {c!r} is not an integer")
    if not 0 <= c <= NBITS:
        raise MeasError(f"code {c} outside 0..{NBITS}")
    if isinstance(lead, bool):
        lead = int(lead)
    if not isinstance(lead, (int, np.integer)) or lead not in (0, 1):
        raise MeasError(f"lead {lead!r} is not 0 or 1")
    if 1 <= c <= NBITS - 1:
        return int(2 * c - MID2)
    return SAT if lead == 1 else -SAT


def sample_bits(t, traces, when, level):
    """Comparator bits read from waveforms at time `when` against `level`.

    traces: 32 arrays (index 0 = lowest threshold) sampled on time t.
    """
    if traces is None or len(traces) != NBITS:
        raise MeasError(f"need {NBITS} comparator traces")
    when = _check.scalar(when, "sample time")
    level = _check.scalar(level, "level")
    bits = []
    for i, v in enumerate(traces):
        tt, vv = _check.trace(t, v, f"comparator {i}")
        if not tt[0] <= when <= tt[-1]:
            raise MeasError(f"sample time {when:.6g} outside the trace")
        bits.append(int(np.interp(when, tt, vv) > level))
    return bits

"""Spectrum of a clock waveform and its spurs, in dBc.

The waveform (ngspice's uneven time points, piecewise linear between them) is
resampled uniformly at fs over [t0, t1) by linear interpolation, its mean is
removed, a 4-term Blackman-Harris window is applied and an FFT taken.  Each
bin holds 2 |X_k|^2 / (n * sum w^2), so the bins of one tone's main lobe
(+-LOBE bins) sum to that tone's power A^2/2 wherever it falls between bins.
Carrier and spur powers are those lobe sums.

fs defaults to 1 THz (at most 2^22 points): a piecewise-linear clock's
harmonics fall as 1/f^2 above its edge corner, so their aliases stay far
below the -35 dBc row.  A window of a whole number of reference cycles
(coherent_window) holds a whole number of output cycles when locked.
"""

from dataclasses import dataclass

import numpy as np

from . import _check
from .errors import MeasError

LOBE = 4                    # Blackman-Harris main lobe half-width, bins
EXCL = 2 * LOBE             # carrier exclusion (lobe + skirt), bins
FS_DEFAULT = 1e12
NMAX = 1 << 22
BH = (0.35875, 0.48829, 0.14128, 0.01168)


@dataclass
class Spectrum:
    freq: np.ndarray        # Hz, bin centres 0 .. fs/2
    power: np.ndarray       # per-bin power (V^2); a tone's lobe sums to A^2/2
    df: float               # bin spacing, Hz (= 1 / window length)
    fs: float


def blackman_harris(n):
    x = 2 * np.pi * np.arange(n) / n          # periodic form
    a0, a1, a2, a3 = BH
    return a0 - a1 * np.cos(x) + a2 * np.cos(2 * x) - a3 * np.cos(3 * x)


def coherent_window(t_end, f_ref, cycles):
    """(t_end - cycles / f_ref, t_end): a whole number of reference cycles."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) \
            or cycles < 1:
        raise MeasError(f"cycles {cycles!r} is not a positive integer")
    f_ref = _check.scalar(f_ref, "f_ref")
    t_end = _check.scalar(t_end, "t_end")
    if f_ref <= 0:
        raise MeasError("f_ref must be positive")
    return t_end - cycles / f_ref, t_end


def coherent_window_from_edges(ref_edges, cycles, t_end=None):
    """Window between reference edges spanning `cycles` cycles, ending at the
    last reference edge at or before t_end."""
    r = _check.edge_times(ref_edges, "reference edges", need=2)
    if t_end is not None:
        r = r[r <= _check.scalar(t_end, "t_end")]
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) \
            or cycles < 1:
        raise MeasError(f"cycles {cycles!r} is not a positive integer")
    if r.size < cycles + 1:
        raise MeasError(f"{r.size} reference edges, need {cycles + 1}")
    return float(r[-cycles - 1]), float(r[-1])


def spectrum(t, v, t0=None, t1=None, fs=None):
    """Single-sided spectrum of v over [t0, t1) (whole trace by default)."""
    t, v = _check.trace(t, v, "clock waveform")
    a, b = _check.window_on(t, t0, t1)
    span = b - a
    if fs is None:
        n = int(min(NMAX, round(span * FS_DEFAULT)))
    else:
        n = int(round(span * _check.scalar(fs, "fs")))
    if n < 64:
        raise MeasError(f"{n} samples in the window, need at least 64")
    fs_eff = n / span
    tu = a + np.arange(n) / fs_eff
    x = np.interp(tu, t, v)
    x = x - x.mean()
    w = blackman_harris(n)
    X = np.fft.rfft(x * w)
    p = 2.0 * np.abs(X) ** 2 / (n * np.sum(w ** 2))
    p[0] *= 0.5
    return Spectrum(np.arange(p.size) / span, p, 1.0 / span, fs_eff)


def _lobe_power(spec, k):
    lo, hi = max(k - LOBE, 1), min(k + LOBE, spec.power.size - 1)
    return float(np.sum(spec.power[lo:hi + 1]))


def carrier(spec, f_expected=None, f_min=None):
    """(frequency, power) of the carrier: the largest bin above DC, or within
    +-5 % of f_expected.  The frequency is the lobe's power centroid."""
    k0 = max(EXCL + 1, 1)
    if f_expected is not None:
        fe = _check.scalar(f_expected, "f_expected")
        lo, hi = 0.95 * fe, 1.05 * fe
    else:
        lo = max(k0 * spec.df, 0.0 if f_min is None else f_min)
        hi = spec.freq[-1]
    sel = np.flatnonzero((spec.freq >= lo) & (spec.freq <= hi)
                         & (np.arange(spec.freq.size) >= k0))
    if sel.size == 0:
        raise MeasError(f"no bins in the carrier search range {lo:.4g}..{hi:.4g} Hz")
    k = int(sel[np.argmax(spec.power[sel])])
    pc = _lobe_power(spec, k)
    total = float(np.sum(spec.power[1:]))
    # a clock's fundamental holds ~80 % of its AC power; a flat or noise-only
    # trace has no lobe standing out
    if total < 1e-12 or pc < 1e-2 * total:
        raise MeasError(f"no carrier: lobe {pc:.3g} of total AC power {total:.3g}")
    lo_k, hi_k = max(k - LOBE, 1), min(k + LOBE, spec.power.size - 1)
    pw = spec.power[lo_k:hi_k + 1]
    fc = float(np.sum(spec.freq[lo_k:hi_k + 1] * pw) / np.sum(pw))
    return fc, pc


def tone_power(spec, f):
    """Power of the lobe around the bin nearest f."""
    k = int(round(_check.scalar(f, "tone frequency") / spec.df))
    if not 1 <= k < spec.power.size:
        raise MeasError(f"{f:.6g} Hz outside the spectrum")
    return _lobe_power(spec, k)


def _db(x, ref):
    return float(10 * np.log10(max(x, 1e-300) / ref))


def ref_spur(t, v, f_ref, t0=None, t1=None, f_carrier=None, fs=None):
    """Reference spur: the larger of the lobes at f_c - f_ref and f_c + f_ref.

    Returns dict: dbc (the larger), lower, upper (dBc each), side
    ('lower'|'upper'), fc (Hz), carrier_power.
    """
    spec = spectrum(t, v, t0, t1, fs)
    f_ref = _check.scalar(f_ref, "f_ref")
    if f_ref < (EXCL + 1) * spec.df:
        raise MeasError(f"window too short: f_ref = {f_ref:.4g} Hz is within "
                        f"{EXCL} bins ({spec.df:.4g} Hz) of the carrier")
    fc, pc = carrier(spec, f_carrier)
    kc = int(round(fc / spec.df))
    dk = int(round(f_ref / spec.df))
    if kc - dk - LOBE < 1 or kc + dk + LOBE >= spec.power.size:
        raise MeasError("reference sidebands fall outside the spectrum")
    lower = _db(_lobe_power(spec, kc - dk), pc)
    upper = _db(_lobe_power(spec, kc + dk), pc)
    side = "upper" if upper > lower else "lower"
    return {"dbc": max(lower, upper), "lower": lower, "upper": upper,
            "side": side, "fc": fc, "carrier_power": pc}


def worst_spur(t, v, t0=None, t1=None, max_offset=100e6, f_carrier=None,
               fs=None, min_offset=None):
    """Largest spur within +-max_offset of the carrier, outside the carrier's
    lobe and skirt (EXCL bins).  Returns (signed offset in Hz, dBc).

    Spurs at (EXCL + 1) / window length or further out are measured in full;
    closer ones are not seen (at most 5 bins: 12.5 MHz in 400 ns).  Pass
    min_offset to have a window too short to reach it refused.
    """
    spec = spectrum(t, v, t0, t1, fs)
    if min_offset is not None and \
            _check.scalar(min_offset, "min_offset") < (EXCL + 1) * spec.df:
        raise MeasError(f"window too short: spurs resolved from "
                        f"{(EXCL + 1) * spec.df:.4g} Hz, asked {min_offset:.4g} Hz")
    fc, pc = carrier(spec, f_carrier)
    kc = int(round(fc / spec.df))
    m = int(np.floor(_check.scalar(max_offset, "max_offset") / spec.df))
    ks = np.arange(max(kc - m, LOBE + 1), min(kc + m, spec.power.size - LOBE - 1) + 1)
    ks = ks[np.abs(ks - kc) > EXCL]
    if ks.size == 0:
        raise MeasError("no spur bins between the carrier skirt and max_offset "
                        f"(bin {spec.df:.4g} Hz): window too short")
    csum = np.concatenate(([0.0], np.cumsum(spec.power)))
    lobes = csum[ks + LOBE + 1] - csum[ks - LOBE]
    # the largest lobe sum is flat over a few bins; centre on its peak bin
    j = int(np.argmax(lobes))
    near = ks[np.abs(ks - ks[j]) <= LOBE]
    k = int(near[np.argmax(spec.power[near])])
    lo, hi = k - LOBE, k + LOBE
    pw = spec.power[lo:hi + 1]
    f = float(np.sum(spec.freq[lo:hi + 1] * pw) / np.sum(pw))
    return f - fc, _db(csum[hi + 1] - csum[lo], pc)

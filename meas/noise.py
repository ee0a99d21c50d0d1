"""Phase noise and crossing jitter from ngspice .noise spectra.

Oscillator.  The edges' excess time x obeys dx/dt = sum_n h_n(t) i_n(t), with
h_n the impulse sensitivity of node n (s/C, from meas.isf) and i_n the noise
current into it.  At M phases of the cycle the nodes are held at their bias
and .noise gives the one-sided PSD S(f, x) of g = sum_n h_n(x) i_n (1/Hz).
Near the carrier (offset fm), noise at baseband passes through the cycle's
mean of g, and noise near the harmonics folds down:

    S_dxdt(fm) = (mean_x sqrt S(fm, x))^2
                 + mean_x S(fw, x) - (mean_x sqrt S(fw, x))^2

where fw is a frequency where the noise is white.  The first term takes each
phase's noise as one process scaled by the bias, so it is an upper bound when
devices of opposite sensitivity share a node.  Then S_x = S_dxdt / (2 pi fm)^2
and L(fm) = (f0 / fm)^2 S_dxdt(fm) / 2, in dBc/Hz.

By source.  Each device's noise is its own process, so with P_d(f, x) its share
of S(f, x) and s_d(x) = +-1 the sign of its path to g at phase x, the
baseband term is summed over the devices instead:

    S_dxdt(fm) = sum_d (mean_x s_d sqrt P_d(fm, x))^2
                 + mean_x P_d(fw, x) - (mean_x s_d sqrt P_d(fw, x))^2

A ring device that pulls a node up on one edge and down on the other then
cancels in part, and independent devices add in power.

Crossing.  A threshold circuit with input-referred noise v_n(f) at its trip
point, crossed at slew SR, moves its output edge by sigma_t = sigma_v / SR,
with sigma_v^2 the integral of v_n^2 over the circuit's noise bandwidth
(pi/2 times its -3 dB frequency).
"""

from pathlib import Path

import numpy as np

from . import _check
from .errors import MeasError
from .io import read_wrdata, column


def read_spectrum(path, name="onoise_spectrum"):
    """(frequency, spectrum) from a wrdata file of a noise analysis."""
    d = read_wrdata(Path(path), scale="frequency")
    f, s = d["frequency"], column(d, name)
    if np.any(f <= 0):
        raise MeasError(f"{path}: frequencies must be positive")
    if np.any(np.diff(f) <= 0):
        raise MeasError(f"{path}: frequencies must rise")
    if np.any(s < 0):
        raise MeasError(f"{path}: negative noise density in {name}")
    return f, s


def _read_whole(p):
    """read_wrdata for `wrdata file all`, which repeats the frequency among the
    vectors: a second frequency column equal to the first is dropped."""
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    lines = [ln.split() for ln in p.read_text(encoding="ascii", errors="replace").splitlines()
             if ln.strip()]
    if len(lines) < 3:
        raise MeasError(f"{p}: {max(len(lines) - 1, 0)} data rows, need at least 2")
    names = [n.lower() for n in lines[0]]
    if names[0] != "frequency":
        raise MeasError(f"{p}: first column is '{names[0]}', expected 'frequency'")
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise MeasError(f"{p}: non-numeric field") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasError(f"{p}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{p}: non-finite value")
    out = {}
    for k, n in enumerate(names):
        if n in out:
            if n != "frequency" or not np.array_equal(out[n], data[:, k]):
                raise MeasError(f"{p}: duplicate column '{n}'")
            continue
        out[n] = data[:, k]
    if np.any(np.diff(out["frequency"]) <= 0):
        raise MeasError(f"{p}: frequencies must rise")
    return out


def read_sources(path, tol=0.02):
    """(frequency, {source: spectrum}) from a wrdata file of a whole noise plot
    (`noise ... 1`, `wrdata file all`).  A source is a vector named onoise...
    that is no other vector's component (its name and a suffix after '.' or
    '_'); the sources' powers must add up to onoise_spectrum's within tol."""
    d = _read_whole(Path(path))
    f = d["frequency"]
    if np.any(f <= 0):
        raise MeasError(f"{path}: frequencies must be positive")
    total = column(d, "onoise_spectrum") ** 2
    names = {k for k in d if k.startswith("onoise") and k != "onoise_spectrum"}
    out = {}
    for k in names:
        if not any(k[:i] in names for i, ch in enumerate(k) if ch in "._"):
            out[k] = d[k]
    if not out:
        raise MeasError(f"{path}: no noise source beside onoise_spectrum")
    if any(np.any(v < 0) for v in out.values()):
        raise MeasError(f"{path}: negative noise density in a source")
    parts = sum(v ** 2 for v in out.values())
    if np.any(np.abs(parts - total) > tol * total):
        raise MeasError(f"{path}: the sources' powers do not add up to onoise_spectrum")
    return f, out


def _loglog(f, s, x):
    if x < f[0] or x > f[-1]:
        raise MeasError(f"{x:.4g} Hz lies outside the spectrum ({f[0]:.4g}-{f[-1]:.4g} Hz)")
    return float(np.exp(np.interp(np.log(x), np.log(f), np.log(np.maximum(s, 1e-300)))))


def dxdt_psd(f, psd, fm, fw):
    """S_dxdt at offset fm (1/Hz) from psd[m, :], the PSD of g at phase m."""
    f = _check.as_float(f, "frequencies")
    p = _check.as_float(psd, "noise PSD")
    if p.ndim != 2 or p.shape[1] != f.size or p.shape[0] < 2:
        raise MeasError(f"noise PSD must be phases x {f.size} frequencies, got {p.shape}")
    if np.any(p < 0):
        raise MeasError("negative noise PSD")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasError("frequencies must be positive and rising")
    at_m = np.array([_loglog(f, row, fm) for row in p])
    at_w = np.array([_loglog(f, row, fw) for row in p])
    low = np.mean(np.sqrt(at_m)) ** 2
    folded = np.mean(at_w) - np.mean(np.sqrt(at_w)) ** 2
    return low + folded


def dxdt_psd_sources(f, psd, sign, fm, fw):
    """S_dxdt at offset fm (1/Hz) from psd[d, m, :], the share of g's PSD from
    source d at phase m, and sign[d, m], the sign of that source's path to g."""
    f = _check.as_float(f, "frequencies")
    p = _check.as_float(psd, "noise PSD")
    s = _check.as_float(sign, "signs")
    if p.ndim != 3 or p.shape[2] != f.size or p.shape[1] < 2:
        raise MeasError(f"noise PSD must be sources x phases x {f.size} frequencies, got {p.shape}")
    if s.shape != p.shape[:2]:
        raise MeasError(f"signs must be sources x phases {p.shape[:2]}, got {s.shape}")
    if np.any(np.abs(s) != 1):
        raise MeasError("every sign must be +1 or -1")
    if np.any(p < 0):
        raise MeasError("negative noise PSD")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasError("frequencies must be positive and rising")
    total = 0.0
    for rows, signs in zip(p, s):
        at_m = np.array([_loglog(f, row, fm) for row in rows])
        at_w = np.array([_loglog(f, row, fw) for row in rows])
        total += np.mean(signs * np.sqrt(at_m)) ** 2
        total += np.mean(at_w) - np.mean(signs * np.sqrt(at_w)) ** 2
    return float(total)


def phase_noise(f, psd, f0, offsets, fw, sign=None):
    """L(fm) in dBc/Hz at each offset: from g's PSD a phase, or with sign given
    from each source's share of it (dxdt_psd_sources)."""
    f0 = _check.scalar(f0, "carrier")
    if f0 <= 0:
        raise MeasError("carrier must be positive")
    out = []
    for fm in _check.as_float(offsets, "offsets").ravel():
        if fm <= 0:
            raise MeasError("offsets must be positive")
        if sign is None:
            s = dxdt_psd(f, psd, fm, fw)
        else:
            s = dxdt_psd_sources(f, psd, sign, fm, fw)
        out.append(10 * np.log10(max((f0 / fm) ** 2 * s / 2, 1e-300)))
    return np.array(out)


def noise_bandwidth(f, gain):
    """pi/2 times the -3 dB frequency of a gain curve |H(f)|, from its lowest point."""
    f = _check.as_float(f, "frequencies")
    g = _check.as_float(gain, "gain")
    if g.shape != f.shape or f.ndim != 1 or f.size < 3:
        raise MeasError("gain and frequencies must be 1-D and equal in length")
    if g[0] <= 0:
        raise MeasError("gain at the lowest frequency must be positive")
    below = np.flatnonzero(g < g[0] / np.sqrt(2))
    if below.size == 0:
        raise MeasError("the gain never falls 3 dB within the spectrum")
    i = below[0]
    if i == 0:
        raise MeasError("the gain is already 3 dB down at the lowest frequency")
    x = np.interp(np.log(g[0] / np.sqrt(2)), np.log(g[[i, i - 1]]), np.log(f[[i, i - 1]]))
    return float(np.pi / 2 * np.exp(x))


def crossing_jitter(f, vin, gain, slew, f_low=None):
    """sigma_t (s) of an edge crossing a threshold circuit: input-referred noise
    density vin (V/rtHz) integrated from f_low (default the lowest frequency)
    to the noise bandwidth of gain, over the input slew (V/s)."""
    f = _check.as_float(f, "frequencies")
    v = _check.as_float(vin, "input noise")
    slew = _check.scalar(slew, "slew")
    if slew <= 0:
        raise MeasError("slew must be positive")
    if v.shape != f.shape or np.any(v < 0):
        raise MeasError("input noise must match the frequencies and be non-negative")
    fb = noise_bandwidth(f, gain)
    lo = f[0] if f_low is None else _check.scalar(f_low, "f_low")
    if fb > f[-1] or lo < f[0] or lo >= fb:
        raise MeasError(f"band {lo:.4g}-{fb:.4g} Hz not inside the spectrum")
    grid = np.exp(np.linspace(np.log(lo), np.log(fb), 2000))
    s = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(v, 1e-300) ** 2)))
    var = np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(grid))
    return float(np.sqrt(var) / slew)

"""Known-answer tests for meas.isf (edge shifts from charge kicks)."""

import numpy as np
import pytest

from meas import MeasError
from meas.isf import kick_shifts, periodic, phases

T = 1 / 750e6


def kicked_edges(shifts, kick_cycles, n, t0=2e-9, settle=None):
    """Edges of a clean clock; kick j (between edges kick_cycles[j] and the next)
    delays every later edge by shifts[j].  `settle` puts a decaying extra
    error on the first edges after each kick (the amplitude settling)."""
    e = t0 + np.arange(n) * T
    kt = t0 + (np.asarray(kick_cycles) + 0.37) * T
    for s, c in zip(shifts, kick_cycles):
        e[c + 1:] += s
        if settle is not None:
            e[c + 1] += settle
            e[c + 2] += settle / 4
    return e, kt


def test_shifts_recovered_with_sign():
    shifts = [1.5e-12, -0.7e-12, 2.2e-12, 0.0, -3.1e-12]
    e, kt = kicked_edges(shifts, [4, 9, 14, 19, 24], 30)
    got, period, rms = kick_shifts(e, kt)
    np.testing.assert_allclose(got, shifts, atol=1e-18)
    assert period == pytest.approx(T, rel=1e-12, abs=0)
    assert rms < 1e-18


def test_settling_edges_left_out():
    shifts = [1e-12, -2e-12, 0.5e-12]
    e, kt = kicked_edges(shifts, [4, 9, 14], 20, settle=0.8e-12)
    got, _, _ = kick_shifts(e, kt, skip=2)
    np.testing.assert_allclose(got, shifts, atol=1e-18)
    # counting the settling edges in would take the error into the shifts
    bad, _, rms = kick_shifts(e, kt, skip=0, need=2)
    assert np.max(np.abs(bad - shifts)) > 0.1e-12
    assert rms > 0.1e-12


def test_skip_per_kick():
    # the second kick's settling lasts longer: its own skip count leaves it out
    e, kt = kicked_edges([1e-12, -2e-12], [4, 9], 20)
    e[12] += 0.5e-12
    got, _, _ = kick_shifts(e, kt, skip=[2, 3])
    np.testing.assert_allclose(got, [1e-12, -2e-12], atol=1e-18)
    got, _, _ = kick_shifts(e, kt, skip=[3, 2])
    assert abs(got[1] + 2e-12) > 0.05e-12
    with pytest.raises(MeasError, match="whole"):
        kick_shifts(e, kt, skip=[2, -1])


def test_refusals():
    e, kt = kicked_edges([1e-12, 1e-12], [4, 6], 12)
    with pytest.raises(MeasError, match="clean edges after kick 0"):
        kick_shifts(e, kt, skip=2, need=2)
    with pytest.raises(MeasError, match="between the first and the last"):
        kick_shifts(e, [e[-1] + 1e-9])
    with pytest.raises(MeasError, match="strictly increasing"):
        kick_shifts(e[::-1], kt)
    with pytest.raises(MeasError):
        kick_shifts(e, [])
    bad = e.copy()
    bad[3] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        kick_shifts(bad, kt)


def test_phases():
    r = np.array([0.0, 1.0, 3.0])
    np.testing.assert_allclose(phases([0.25, 1.5, 2.5], r), [0.25, 0.25, 0.75])
    with pytest.raises(MeasError, match="outside"):
        phases([3.5], r)


def test_periodic_wraps():
    x = np.array([0.1, 0.6])
    y = np.array([1.0, 3.0])
    np.testing.assert_allclose(periodic(x, y, [0.1, 0.35, 0.6, 0.85, 0.0]),
                               [1.0, 2.0, 3.0, 2.0, 1.4])
    # the order of the samples does not matter
    np.testing.assert_allclose(periodic(x[::-1], y[::-1], [0.35]), [2.0])
    with pytest.raises(MeasError, match="same phase"):
        periodic([0.1, 0.1], [1, 2], [0.2])
    with pytest.raises(MeasError, match="in \\[0, 1\\)"):
        periodic([0.1, 1.2], [1, 2], [0.2])

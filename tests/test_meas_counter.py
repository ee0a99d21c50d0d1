"""Known-answer tests for meas.counter (window frequencies, settling)."""

import numpy as np
import pytest

import make_cases as mc
from meas import MeasError
from meas.counter import cycle_frequencies, settling, window_frequencies
from meas.edges import crossings


def chirp_edges(f1, f2, t_step, tau, t_stop):
    """Rising edges of a clock whose frequency moves from f1 to f2 after t_step
    as f2 + (f1 - f2) exp(-(t - t_step) / tau): phase integrated exactly."""
    t = np.linspace(0.0, t_stop, 400001)
    dt = np.clip(t - t_step, 0.0, None)
    phase = f1 * t + np.where(t > t_step, (f2 - f1) * (dt - tau * (1 - np.exp(-dt / tau))), 0.0)
    k = np.arange(np.ceil(phase[0] + 1e-9), np.floor(phase[-1]))
    return np.interp(k, phase, t)


def test_window_frequencies_segments():
    # 400 MHz to 10 ns, then 750 MHz: one window in each
    r1 = 0.3e-9 + np.arange(4) / 400e6
    r2 = 10e-9 + 0.2e-9 + np.arange(9) / 750e6
    e = np.concatenate([r1, r2])
    f = window_frequencies(e, [(0, 10e-9), (10e-9, 25e-9)])
    np.testing.assert_allclose(f, [400e6, 750e6], rtol=1e-12)
    # order of windows is kept
    f = window_frequencies(e, [(10e-9, 25e-9), (0, 10e-9)])
    np.testing.assert_allclose(f, [750e6, 400e6], rtol=1e-12)


def test_window_frequencies_from_waveform():
    r, fl = mc.clock_edges(600e6, 0.45, 0.4e-9, 20e-9)
    t, v = mc.pwl_clock(r, fl, t_stop=20e-9)
    e = crossings(t, v, mc.VDD / 2, "rise")
    f = window_frequencies(e, [(1e-9, 19e-9)])
    assert f[0] == pytest.approx(600e6, rel=1e-9)


def test_window_frequencies_refusals():
    e = 1e-9 * np.arange(1, 20)
    with pytest.raises(MeasError, match="need 3"):
        window_frequencies(e, [(0.5e-9, 2.5e-9)])
    with pytest.raises(MeasError, match="not after start"):
        window_frequencies(e, [(5e-9, 3e-9)])
    with pytest.raises(MeasError, match="expected"):
        window_frequencies(e, [5e-9])
    with pytest.raises(MeasError, match="strictly increasing"):
        window_frequencies(e[::-1], [(0, 1)])
    bad = e.copy()
    bad[4] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        window_frequencies(bad, [(0, 1)])
    with pytest.raises(MeasError):
        window_frequencies(None, [(0, 1)])


def test_cycle_frequencies():
    mid, f = cycle_frequencies([0.0, 2e-9, 3e-9])
    np.testing.assert_allclose(mid, [1e-9, 2.5e-9])
    np.testing.assert_allclose(f, [500e6, 1e9])


@pytest.mark.parametrize("f1,f2", [(720e6, 745e6), (745e6, 720e6)])
def test_settling_time_constant(f1, f2):
    tau = 0.6e-9
    e = chirp_edges(f1, f2, 15e-9, tau, 34e-9)
    s = settling(e, 15e-9)
    assert s["f_before"] == pytest.approx(f1, rel=1e-6)
    assert s["f_after"] == pytest.approx(f2, rel=1e-5)
    assert s["tau"] == pytest.approx(tau, rel=0.02)


def test_settling_slow_and_fast_differ():
    slow = settling(chirp_edges(700e6, 750e6, 10e-9, 2e-9, 40e-9), 10e-9)["tau"]
    fast = settling(chirp_edges(700e6, 750e6, 10e-9, 1e-9, 40e-9), 10e-9)["tau"]
    assert slow == pytest.approx(2e-9, rel=0.02)
    assert fast == pytest.approx(1e-9, rel=0.02)


def test_settling_pure_delay():
    # the code's effect arrives 0.8 ns late, all at once
    t_code = 10e-9
    r1 = 1e-9 + np.arange(20) / 700e6
    r1 = r1[r1 < t_code + 0.8e-9]
    r2 = r1[-1] + np.arange(1, 25) / 750e6
    # the period that straddles the change takes the old rate up to 10.8 ns
    frac = (t_code + 0.8e-9 - r1[-1]) * 700e6
    r2 = r1[-1] + (frac / 700e6 + (1 - frac) / 750e6) + np.arange(24) / 750e6
    s = settling(np.concatenate([r1, r2]), t_code)
    assert s["tau"] == pytest.approx(0.8e-9, rel=0.01)


def test_settling_refusals():
    flat = 1e-9 + np.arange(40) / 750e6
    with pytest.raises(MeasError, match="no frequency step"):
        settling(flat, 20e-9)
    e = chirp_edges(700e6, 750e6, 10e-9, 1e-9, 40e-9)
    with pytest.raises(MeasError, match="before the step"):
        settling(e, 1e-9)
    with pytest.raises(MeasError, match="after the step"):
        settling(e, 39e-9)
    # an instant step reads as no lag; a step the clock takes before its code is refused
    t0 = 1e-9 + 9 / 700e6
    inst = np.concatenate([1e-9 + np.arange(10) / 700e6, t0 + np.arange(1, 21) / 750e6])
    assert settling(inst, t0)["tau"] == pytest.approx(0.0, abs=1e-13)
    with pytest.raises(MeasError, match="leads"):
        settling(inst, t0 + 0.5e-9)
    with pytest.raises(MeasError):
        settling(e, float("nan"))

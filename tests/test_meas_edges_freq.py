"""Known-answer tests for meas.edges and meas.freq (the frequency counter)."""

from pathlib import Path

import numpy as np
import pytest

import make_cases as mc
from meas import MeasError
from meas.edges import crossings, in_window
from meas.freq import clock_frequency, counts_between, frequency, periods
from meas.io import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
MID = mc.VDD / 2


def clock(f, duty, delay, t_stop, **kw):
    r, fl = mc.clock_edges(f, duty, delay, t_stop)
    t, v = mc.pwl_clock(r, fl, t_stop=t_stop, **kw)
    return t, v, r, fl


def test_crossings_rise_and_fall_exact():
    t, v, r, fl = clock(750e6, 0.4, 0.5e-9, 40e-9)
    np.testing.assert_allclose(crossings(t, v, MID, "rise"), r, rtol=0, atol=1e-16)
    np.testing.assert_allclose(crossings(t, v, MID, "fall"), fl, rtol=0, atol=1e-16)
    # a swapped edge would be 0.4 T off; an inverted clock swaps them
    np.testing.assert_allclose(crossings(t, mc.VDD - v, MID, "fall"), r, atol=1e-16)


def test_crossings_off_mid_level_interpolated():
    # ramp 0 -> 1.8 V over 40 ps centred on the crossing: 0.45 V is 10 ps early
    t, v, r, _ = clock(750e6, 0.5, 1e-9, 10e-9)
    np.testing.assert_allclose(crossings(t, v, 0.45, "rise"), r - 10e-12, atol=1e-16)


def test_crossings_window():
    t, v, r, _ = clock(750e6, 0.5, 1e-9, 20e-9)
    got = crossings(t, v, MID, "rise", t0=r[2], t1=r[5])
    np.testing.assert_allclose(got, r[2:6], atol=1e-16)


def test_crossings_refusals():
    t, v, _, _ = clock(750e6, 0.5, 1e-9, 10e-9)
    with pytest.raises(MeasError, match="never crosses"):
        crossings(t, v, 2.0)
    with pytest.raises(MeasError, match="edge"):
        crossings(t, v, MID, "both")
    bad = v.copy(); bad[7] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        crossings(t, bad, MID)
    tb = t.copy(); tb[[5, 6]] = tb[[6, 5]]
    with pytest.raises(MeasError, match="decreases"):
        crossings(tb, v, MID)
    with pytest.raises(MeasError, match="not numeric"):
        crossings(t, ["x"] * t.size, MID)
    with pytest.raises(MeasError):
        crossings(t[:-1], v, MID)
    with pytest.raises(MeasError, match="empty"):
        crossings([], [], MID)
    with pytest.raises(MeasError, match="never crosses"):
        crossings(t, v, MID, t0=20e-9, t1=30e-9)


def test_frequency_known_answer():
    t, v, r, fl = clock(750e6, 0.4, 0.3e-9, 100e-9)
    assert frequency(crossings(t, v, MID, "rise")) == pytest.approx(750e6, rel=1e-9)
    assert frequency(crossings(t, v, MID, "fall")) == pytest.approx(750e6, rel=1e-9)
    assert clock_frequency(t, v, MID) == pytest.approx(750e6, rel=1e-9)
    # 400 MHz, the bottom level, and a window
    t, v, r, _ = clock(400e6, 0.5, 0.3e-9, 100e-9)
    assert clock_frequency(t, v, MID, t0=10e-9, t1=60e-9) == pytest.approx(400e6, rel=1e-9)


def test_frequency_from_case_file():
    d = read_wrdata(CASES / "clock_ok.txt")
    assert clock_frequency(d["time"], d["v(ref)"], MID) == pytest.approx(50e6, rel=1e-9)
    assert clock_frequency(d["time"], d["v(out)"], MID) == pytest.approx(750e6, rel=1e-9)
    out = crossings(d["time"], d["v(out)"], MID)
    ref = crossings(d["time"], d["v(ref)"], MID)
    assert out[0] - ref[0] == pytest.approx(mc.DELAY_OUT, abs=1e-15)
    fall = crossings(d["time"], d["v(out)"], MID, "fall")
    assert fall[0] - out[0] == pytest.approx(mc.DUTY_OUT / mc.F_OUT, abs=1e-15)
    assert counts_between(ref, out).tolist() == [mc.N_OUT] * mc.REF_CYCLES


def test_stuck_case_refused():
    d = read_wrdata(CASES / "stuck_low.txt")
    with pytest.raises(MeasError, match="never crosses"):
        clock_frequency(d["time"], d["v(out)"], MID)


def test_periods():
    t, v, r, _ = clock(600e6, 0.5, 0.3e-9, 20e-9)
    p = periods(crossings(t, v, MID))
    np.testing.assert_allclose(p, 1 / 600e6, rtol=1e-9)
    assert p.size == r.size - 1


def test_too_few_edges():
    with pytest.raises(MeasError, match="need 2"):
        frequency([1e-9])
    with pytest.raises(MeasError, match="need 2"):
        frequency([1e-9, 2e-9, 3e-9], t0=1.5e-9, t1=2.5e-9)
    with pytest.raises(MeasError, match="strictly increasing"):
        frequency([2e-9, 1e-9])
    with pytest.raises(MeasError, match="NaN"):
        frequency([1e-9, np.nan, 3e-9])
    with pytest.raises(MeasError):
        in_window(None)


def test_counts_known_pattern():
    ref = np.arange(9) * 20e-9
    # 750 MHz: 15 output cycles in every reference cycle
    out = 0.1e-9 + np.arange(200) / 750e6
    assert counts_between(ref, out).tolist() == [15] * 8
    # 725 MHz = 14.5 per reference cycle, first edge 0.1 ns in: 15, 14, 15, 14 ...
    out = 0.1e-9 + np.arange(200) / 725e6
    assert counts_between(ref, out).tolist() == [15, 14] * 4
    # an edge exactly on a reference edge belongs to the cycle it opens
    assert counts_between([0.0, 1.0, 2.0], [0.0, 0.5, 1.0]).tolist() == [2, 1]
    # a clock that stops is counted as stopped, not refused
    assert counts_between([0.0, 1.0, 2.0], [0.25, 0.5]).tolist() == [2, 0]
    with pytest.raises(MeasError):
        counts_between([0.0], [0.5])
    with pytest.raises(MeasError):
        counts_between([0.0, 1.0], [])

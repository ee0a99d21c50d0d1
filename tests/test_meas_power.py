"""Known-answer tests for meas.power: time-weighted mean, source sign."""

from pathlib import Path

import numpy as np
import pytest

import make_cases as mc
from meas import MeasError
from meas.io import read_wrdata
from meas.power import mean_power_mw, supply_power_mw

CASES = Path(__file__).resolve().parent / "cases"
T = 1 / 750e6


def pulsed_supply(n=30, base=5e-3, peak=20e-3, width=100e-12):
    """1.8 V supply: 5 mA plus a 20 mA triangle 100 ps wide each 750 MHz cycle,
    sampled densely in the pulses and sparsely between them (as a transient
    steps).  Mean current 5 + 0.5 * 20 * 0.1 / 1.333 = 5.75 mA."""
    t, i = [0.0], [base]
    for k in range(n):
        a = k * T + 0.3e-9
        for x in np.linspace(0, 1, 21):
            t.append(a + x * width)
            i.append(base + peak * (1 - abs(2 * x - 1)))
    t.append(n * T); i.append(base)
    t = np.array(t)
    return t, np.full_like(t, 1.8), -np.array(i)       # delivered: i < 0


def test_pulsed_known_answer():
    t, v, i = pulsed_supply()
    want = 1.8 * (5e-3 + 0.5 * 20e-3 * 100e-12 / T) * 1e3    # 10.35 mW
    assert mean_power_mw(t, v, i) == pytest.approx(want, rel=1e-9)
    # the sample mean would be far off on these uneven steps
    assert abs(np.mean(-v * i) * 1e3 - want) > 5


def test_sign_of_source_current():
    t, v, i = pulsed_supply()
    assert mean_power_mw(t, v, i) > 0
    assert mean_power_mw(t, v, -i) == pytest.approx(-mean_power_mw(t, v, i))


def test_window_inside_trace():
    t, v, i = pulsed_supply()
    # 10 whole cycles from cycle 5: the same mean; half a window of pulse-free time
    want = 1.8 * (5e-3 + 0.5 * 20e-3 * 100e-12 / T) * 1e3
    assert mean_power_mw(t, v, i, 5 * T, 15 * T) == pytest.approx(want, rel=1e-9)
    assert mean_power_mw(t, v, i, 5 * T + 0.5e-9, 6 * T) == pytest.approx(9.0, rel=1e-9)


def test_varying_supply_voltage():
    # v ramps 1.7 -> 1.9 V, i = -10 mA: mean(v * i) = 1.8 V * 10 mA
    t = np.linspace(0, 1e-6, 1001)
    v = 1.7 + 0.2 * t / 1e-6
    assert mean_power_mw(t, v, np.full_like(t, -10e-3)) == pytest.approx(18.0, rel=1e-9)


def test_from_case_file():
    d = read_wrdata(CASES / "clock_ok.txt")
    assert supply_power_mw(d, "vdd", "vdd") == pytest.approx(1.8 * 5.0, rel=1e-9)
    with pytest.raises(MeasError, match="no column"):
        supply_power_mw(d, "vdd", "vdda")


def test_power_refusals():
    t, v, i = pulsed_supply()
    with pytest.raises(MeasError, match="outside"):
        mean_power_mw(t, v, i, 0, 2 * t[-1])
    bad = i.copy(); bad[3] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        mean_power_mw(t, v, bad)
    with pytest.raises(MeasError):
        mean_power_mw(t, v, i[:-1])
    tb = t.copy(); tb[[4, 5]] = tb[[5, 4]]
    with pytest.raises(MeasError, match="decreases"):
        mean_power_mw(tb, v, i)
    with pytest.raises(MeasError, match="not after"):
        mean_power_mw(t, v, i, 10e-9, 5e-9)

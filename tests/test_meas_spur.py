"""Known-answer tests for meas.spur: spectrum scale, carrier, reference spur
and worst spur, on clocks with spurs of known level built from their phase."""

import numpy as np
import pytest

import make_cases as mc
from meas import MeasError
from meas.spur import (carrier, coherent_window, coherent_window_from_edges, tone_power,
                       ref_spur, spectrum, worst_spur)

F_C = 750e6
F_REF = 50e6
T_WIN = 400e-9                     # 20 reference cycles, as over cycles 140-160


def uneven_time(t_stop, seed=1, lo=1e-12, hi=3e-12):
    """Uneven time points like a transient's, 1-3 ps apart."""
    dt = np.random.default_rng(seed).uniform(lo, hi, int(t_stop / lo) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[: np.searchsorted(t, t_stop) + 1]


def square(phi, vdd=mc.VDD):
    """Clipped sine: a clock with ~40 ps edges at 750 MHz.  A periodic
    function of the phase, so its fundamental carries exactly the phase's
    Bessel sidebands."""
    return vdd / 2 + vdd / 2 * np.clip(8 * np.sin(phi), -1, 1)


def bessel_j(n, x, terms=12):
    from math import factorial
    return sum((-1) ** m / (factorial(m) * factorial(m + n)) * (x / 2) ** (2 * m + n)
               for m in range(terms))


def beta_for_dbc(dbc):
    """Sine-PM index whose first sidebands are `dbc` below the carrier."""
    target = 10 ** (dbc / 20)
    b = 2 * target
    for _ in range(20):                      # fixed point on J1/J0 = target
        b *= target / (bessel_j(1, b) / bessel_j(0, b))
    return b


def pm_clock(dbc, f_m=F_REF, t_stop=T_WIN + 2e-9):
    t = uneven_time(t_stop)
    beta = beta_for_dbc(dbc)
    return t, square(2 * np.pi * F_C * t + beta * np.sin(2 * np.pi * f_m * t))


def tone_clock(tones, f_c=F_C, amp=0.9, t_stop=T_WIN + 2e-9, seed=2):
    """Sine carrier plus tones {offset Hz: dBc} (amplitude ratios)."""
    t = uneven_time(t_stop, seed)
    v = amp * np.cos(2 * np.pi * f_c * t)
    for off, dbc in tones.items():
        v += amp * 10 ** (dbc / 20) * np.cos(2 * np.pi * (f_c + off) * t + 0.7)
    return t, 0.9 + v


def test_spectrum_scale_sine_power():
    t, v = tone_clock({})
    s = spectrum(t, v, 0, T_WIN)
    fc, pc = carrier(s)
    assert pc == pytest.approx(0.9 ** 2 / 2, rel=0.01)          # A^2 / 2
    assert fc == pytest.approx(F_C, abs=1e3)
    assert s.df == pytest.approx(1 / T_WIN)


def test_carrier_off_bin_keeps_power():
    t, v = tone_clock({}, f_c=751.3e6)
    fc, pc = carrier(spectrum(t, v, 0, T_WIN))
    assert pc == pytest.approx(0.405, rel=0.01)
    assert fc == pytest.approx(751.3e6, abs=0.1e6)


@pytest.mark.parametrize("dbc", [-40.0, -30.0, -55.0])
def test_ref_spur_pm_square_known_level(dbc):
    t, v = pm_clock(dbc)
    r = ref_spur(t, v, F_REF, 0, T_WIN)
    assert r["dbc"] == pytest.approx(dbc, abs=0.5)
    assert r["lower"] == pytest.approx(dbc, abs=0.5)
    assert r["upper"] == pytest.approx(dbc, abs=0.5)
    assert r["fc"] == pytest.approx(F_C, abs=1e3)


def test_ref_spur_at_400_mhz_and_10_cycle_window():
    t = uneven_time(202e-9)
    beta = beta_for_dbc(-40)
    v = square(2 * np.pi * 400e6 * t + beta * np.sin(2 * np.pi * F_REF * t))
    r = ref_spur(t, v, F_REF, 0, 200e-9)           # tran10: 10 reference cycles
    assert r["dbc"] == pytest.approx(-40, abs=0.5)
    assert r["fc"] == pytest.approx(400e6, abs=1e3)


@pytest.mark.parametrize("lo, hi, side", [(-38, -45, "lower"), (-45, -38, "upper")])
def test_ref_spur_picks_larger_side(lo, hi, side):
    t, v = tone_clock({-F_REF: lo, +F_REF: hi})
    r = ref_spur(t, v, F_REF, 0, T_WIN)
    assert r["side"] == side
    assert r["dbc"] == pytest.approx(-38, abs=0.3)
    assert r["lower"] == pytest.approx(lo, abs=0.3)
    assert r["upper"] == pytest.approx(hi, abs=0.3)


def test_ref_spur_ignores_other_offsets():
    t, v = tone_clock({30e6: -30, -70e6: -30})
    assert ref_spur(t, v, F_REF, 0, T_WIN)["dbc"] < -80


@pytest.mark.parametrize("tones, want", [
    ({30e6: -42, -70e6: -36}, (-70e6, -36)),
    ({30e6: -36, -70e6: -42}, (30e6, -36)),
    ({-30e6: -36, 70e6: -42}, (-30e6, -36)),
    ({-30e6: -42, 70e6: -36}, (70e6, -36)),
])
def test_worst_spur_both_orders(tones, want):
    t, v = tone_clock({**tones, 120e6: -20})      # beyond 100 MHz: not counted
    off, dbc = worst_spur(t, v, 0, T_WIN)
    assert off == pytest.approx(want[0], abs=0.3e6)
    assert dbc == pytest.approx(want[1], abs=0.3)


def test_worst_spur_pm_square():
    t, v = pm_clock(-40, f_m=25e6)
    off, dbc = worst_spur(t, v, 0, T_WIN)
    assert abs(off) == pytest.approx(25e6, abs=0.3e6)
    assert dbc == pytest.approx(-40, abs=0.5)


def test_coherent_windows():
    assert coherent_window(3.2e-6, F_REF, 20) == pytest.approx((2.8e-6, 3.2e-6))
    ref = 1e-9 + np.arange(200) * 20e-9
    assert coherent_window_from_edges(ref, 20, t_end=3.1e-6) == \
        pytest.approx((ref[134], ref[154]))
    with pytest.raises(MeasError):
        coherent_window(3.2e-6, F_REF, 0)
    with pytest.raises(MeasError, match="need 21"):
        coherent_window_from_edges(ref[:20], 20)


def test_spur_refusals():
    t, v = pm_clock(-40)
    with pytest.raises(MeasError, match="window too short"):
        ref_spur(t, v, F_REF, 0, 100e-9)             # 5 cycles: f_ref in the skirt
    with pytest.raises(MeasError, match="outside the trace"):
        ref_spur(t, v, F_REF, 0, 1e-6)
    bad = v.copy(); bad[1000] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        ref_spur(t, bad, F_REF, 0, T_WIN)
    tb = t.copy(); tb[[100, 101]] = tb[[101, 100]]
    with pytest.raises(MeasError, match="decreases"):
        worst_spur(tb, v, 0, T_WIN)
    with pytest.raises(MeasError, match="no carrier"):
        ref_spur(t, np.full_like(t, 0.9), F_REF, 0, T_WIN)
    with pytest.raises(MeasError, match="not numeric"):
        spectrum(t, ["a"] * t.size)


@pytest.mark.xfail(strict=False, reason="limit of the method: a spur within "
                   "5 bins of the carrier (12.5 MHz in a 400 ns window) lies in "
                   "the carrier's lobe and skirt and is not seen; a longer "
                   "window resolves it, and min_offset refuses a short one")
def test_worst_spur_close_in_listed_miss():
    t, v = tone_clock({12.5e6: -30})
    off, dbc = worst_spur(t, v, 0, T_WIN)
    assert off == pytest.approx(12.5e6, abs=0.3e6)
    assert dbc == pytest.approx(-30, abs=0.3)


def test_worst_spur_close_in_refused_or_resolved():
    t, v = tone_clock({12.5e6: -30}, t_stop=1.602e-6)
    with pytest.raises(MeasError, match="window too short"):
        worst_spur(t, v, 0, T_WIN, min_offset=12.5e6)
    # the same spur in a 1.6 us window: 8 bins = 5 MHz
    off, dbc = worst_spur(t, v, 0, 1.6e-6, fs=200e9, min_offset=12.5e6)
    assert off == pytest.approx(12.5e6, abs=0.1e6)
    assert dbc == pytest.approx(-30, abs=0.3)


def test_tone_power_and_expected_carrier():
    t, v = tone_clock({-F_REF: -40, 30e6: -20})
    s = spectrum(t, v, 0, T_WIN)
    assert tone_power(s, F_C - F_REF) == pytest.approx(0.405e-4, rel=0.02)
    assert tone_power(s, F_C + 30e6) == pytest.approx(0.405e-2, rel=0.02)
    # the carrier search looks within +-5 % of the expected frequency
    fc, pc = carrier(s, f_expected=750e6)
    assert fc == pytest.approx(750e6, abs=1e3) and pc == pytest.approx(0.405, rel=0.01)
    # expected at 700 MHz (665-735 MHz holds only the -40 dBc tone): refused
    with pytest.raises(MeasError, match="no carrier"):
        carrier(s, f_expected=700e6)
    with pytest.raises(MeasError, match="outside"):
        tone_power(s, 2e12)

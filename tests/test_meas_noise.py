"""Known-answer tests for meas.noise (phase noise, crossing jitter)."""

import numpy as np
import pytest

import make_cases as mc
from meas import MeasError
from meas.noise import crossing_jitter, dxdt_psd, noise_bandwidth, phase_noise, read_spectrum

F = np.logspace(3, 10, 71)
F0 = 750e6


def test_white_noise_phase_noise():
    # S_dxdt = 1e-20 /Hz at every phase: L = (f0/fm)^2 S / 2
    psd = np.full((8, F.size), 1e-20)
    got = phase_noise(F, psd, F0, [1e6, 1e7], fw=1e9)
    want = 10 * np.log10((F0 / np.array([1e6, 1e7])) ** 2 * 1e-20 / 2)
    np.testing.assert_allclose(got, want, atol=1e-9)
    # -20 dB a decade
    assert got[0] - got[1] == pytest.approx(20.0, abs=1e-9)


def test_flicker_slope_and_level():
    psd = np.tile(1e-14 / F + 1e-22, (4, 1))
    got = phase_noise(F, psd, F0, [1e4, 1e5], fw=5e9)
    # 1/f upconverted: -30 dB a decade where flicker dominates
    assert got[0] - got[1] == pytest.approx(30.0, abs=0.05)
    want = 10 * np.log10((F0 / 1e4) ** 2 * (1e-14 / 1e4 + 1e-22) / 2)
    assert got[0] == pytest.approx(want, abs=0.01)


def test_cycle_mean_and_folding():
    # g's amplitude on at half the cycle: baseband sees the mean amplitude (1/2)^2,
    # the harmonics fold the rest back: total mean power 1/2 at white offsets
    on = np.array([1.0, 1.0, 0.0, 0.0])
    psd = np.outer(on, np.full(F.size, 4e-20))
    s = dxdt_psd(F, psd, 1e6, 1e9)
    assert s == pytest.approx(0.5 * 4e-20, rel=1e-12)
    # with the white level only at high frequency, baseband takes (mean amplitude)^2
    low = np.outer(on, np.where(F < 1e8, 4e-20, 1e-30))
    s = dxdt_psd(F, low, 1e6, 1e9)
    assert s == pytest.approx(0.25 * 4e-20, rel=1e-6)


def test_noise_refusals():
    with pytest.raises(MeasError, match="negative"):
        dxdt_psd(F, -np.ones((2, F.size)), 1e6, 1e9)
    with pytest.raises(MeasError, match="phases x"):
        dxdt_psd(F, np.ones((2, 5)), 1e6, 1e9)
    with pytest.raises(MeasError, match="outside the spectrum"):
        dxdt_psd(F, np.ones((2, F.size)), 10.0, 1e9)
    with pytest.raises(MeasError, match="positive"):
        phase_noise(F, np.ones((2, F.size)), F0, [-1e6], 1e9)
    bad = np.ones((2, F.size))
    bad[1, 3] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        dxdt_psd(F, bad, 1e6, 1e9)


def test_noise_bandwidth_single_pole():
    g = 10 / np.sqrt(1 + (F / 2e8) ** 2)
    assert noise_bandwidth(F, g) == pytest.approx(np.pi / 2 * 2e8, rel=0.01)
    with pytest.raises(MeasError, match="never falls"):
        noise_bandwidth(F, np.ones(F.size))


def test_crossing_jitter():
    # 10 nV/rtHz white over pi/2 x 1 GHz, crossed at 4 V/ns
    g = 5 / np.sqrt(1 + (F / 1e9) ** 2)
    vin = np.full(F.size, 10e-9)
    fb = np.pi / 2 * 1e9
    want = 10e-9 * np.sqrt(fb - F[0]) / 4e9
    assert crossing_jitter(F, vin, g, 4e9) == pytest.approx(want, rel=0.01)
    # twice the slew halves it
    assert crossing_jitter(F, vin, g, 8e9) == pytest.approx(want / 2, rel=0.01)
    with pytest.raises(MeasError, match="slew"):
        crossing_jitter(F, vin, g, -4e9)


def test_read_spectrum(tmp_path):
    p = tmp_path / "n.txt"
    f = np.logspace(3, 6, 4)
    p.write_text(mc.wrdata_text({"frequency": f, "onoise_spectrum": [1e-9, 2e-9, 3e-9, 4e-9]}))
    ff, s = read_spectrum(p)
    np.testing.assert_allclose(ff, f)
    np.testing.assert_allclose(s, [1e-9, 2e-9, 3e-9, 4e-9])
    p.write_text(mc.wrdata_text({"frequency": f, "onoise_spectrum": [1e-9, -2e-9, 3e-9, 4e-9]}))
    with pytest.raises(MeasError, match="negative"):
        read_spectrum(p)
    p.write_text(mc.wrdata_text({"frequency": f, "other": [1, 2, 3, 4]}))
    with pytest.raises(MeasError, match="no column"):
        read_spectrum(p)
    with pytest.raises(MeasError, match="no such file"):
        read_spectrum(tmp_path / "missing.txt")

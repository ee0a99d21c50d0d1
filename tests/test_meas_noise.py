"""Known-answer tests for meas.noise (phase noise, crossing jitter)."""

import numpy as np
import pytest

import make_cases as mc
from meas import MeasError
from meas.noise import (crossing_jitter, dxdt_psd, dxdt_psd_sources, noise_bandwidth,
                        phase_noise, read_sources, read_spectrum)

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
    assert s == pytest.approx(0.5 * 4e-20, rel=1e-12, abs=0)
    # with the white level only at high frequency, baseband takes (mean amplitude)^2
    low = np.outer(on, np.where(F < 1e8, 4e-20, 1e-30))
    s = dxdt_psd(F, low, 1e6, 1e9)
    assert s == pytest.approx(0.25 * 4e-20, rel=1e-6, abs=0)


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


def test_sources_add_in_power():
    # two devices, each on for half the cycle at baseband only: each brings
    # (1/2)^2 of its level, so 1/2 in all, where the phase-blind sum gives 1
    low = np.where(F < 1e8, 4e-20, 1e-30)
    a = np.outer([1.0, 1.0, 0.0, 0.0], low)
    b = np.outer([0.0, 0.0, 1.0, 1.0], low)
    sign = np.ones((2, 4))
    s = dxdt_psd_sources(F, np.array([a, b]), sign, 1e6, 1e9)
    assert s == pytest.approx(0.5 * 4e-20, rel=1e-6, abs=0)
    assert dxdt_psd(F, a + b, 1e6, 1e9) == pytest.approx(4e-20, rel=1e-6, abs=0)
    # either order
    assert dxdt_psd_sources(F, np.array([b, a]), sign, 1e6, 1e9) == pytest.approx(s, rel=1e-12, abs=0)
    # white noise keeps its power: the harmonics fold back what the baseband loses
    white = np.full(F.size, 4e-20)
    a, b = np.outer([1.0, 1.0, 0.0, 0.0], white), np.outer([0.0, 0.0, 1.0, 1.0], white)
    s = dxdt_psd_sources(F, np.array([a, b]), sign, 1e6, 1e9)
    assert s == pytest.approx(4e-20, rel=1e-9, abs=0)


def test_sources_sign():
    low = np.where(F < 1e8, 4e-20, 1e-30)
    one = np.tile(low, (4, 1))[None]
    # a device whose path to g changes sign half way round cancels at baseband
    s = dxdt_psd_sources(F, one, np.array([[1, 1, -1, -1]]), 1e6, 1e9)
    assert s < 1e-3 * 4e-20
    # with one sign it is the phase-blind figure, in both sign conventions
    for sg in (1, -1):
        s = dxdt_psd_sources(F, one, np.full((1, 4), sg), 1e6, 1e9)
        assert s == pytest.approx(dxdt_psd(F, one[0], 1e6, 1e9), rel=1e-12, abs=0)
    got = phase_noise(F, one, F0, [1e6], 1e9, sign=np.ones((1, 4)))
    assert got[0] == pytest.approx(phase_noise(F, one[0], F0, [1e6], 1e9)[0], abs=1e-9)


def test_sources_refusals():
    p = np.ones((2, 4, F.size))
    with pytest.raises(MeasError, match="[+]1 or -1"):
        dxdt_psd_sources(F, p, np.full((2, 4), 0.5), 1e6, 1e9)
    with pytest.raises(MeasError, match="signs must be"):
        dxdt_psd_sources(F, p, np.ones((2, 3)), 1e6, 1e9)
    with pytest.raises(MeasError, match="sources x phases"):
        dxdt_psd_sources(F, p[0], np.ones((2, 4)), 1e6, 1e9)
    with pytest.raises(MeasError, match="negative"):
        dxdt_psd_sources(F, -p, np.ones((2, 4)), 1e6, 1e9)
    bad = p.copy()
    bad[1, 2, 5] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        dxdt_psd_sources(F, bad, np.ones((2, 4)), 1e6, 1e9)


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
    assert crossing_jitter(F, vin, g, 4e9) == pytest.approx(want, rel=0.01, abs=0)
    # twice the slew halves it
    assert crossing_jitter(F, vin, g, 8e9) == pytest.approx(want / 2, rel=0.01, abs=0)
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


def whole_plot(n_thermal, n_flicker, r_total, total=None):
    f = np.logspace(3, 6, 4)
    m = np.sqrt(n_thermal ** 2 + n_flicker ** 2)
    # `wrdata file all` writes the frequency a second time among the vectors
    cols = {"frequency": f, "frequency ": f,
            "inoise_spectrum": np.ones(4),
            "onoise.m.x1.mn1.msky130_fd_pr__nfet_01v8": m,
            "onoise.m.x1.mn1.msky130_fd_pr__nfet_01v8.1overf": n_flicker,
            "onoise.m.x1.mn1.msky130_fd_pr__nfet_01v8.id": n_thermal,
            "onoise_r.x1.xr1.x0.rbody": r_total,
            "onoise_r.x1.xr1.x0.rbody_thermal": r_total,
            "onoise_r_vdda": np.zeros(4),
            "onoise_spectrum": np.sqrt(m ** 2 + r_total ** 2) if total is None else total}
    return f, cols


def test_read_sources(tmp_path):
    p = tmp_path / "all.txt"
    nt, nf, r = np.full(4, 3e-12), np.array([4e-11, 4e-12, 4e-13, 4e-14]), np.full(4, 2e-12)
    f, cols = whole_plot(nt, nf, r)
    p.write_text(mc.wrdata_text(cols))
    ff, src = read_sources(p)
    np.testing.assert_allclose(ff, f)
    # totals only: the device's flicker and thermal parts and the body's thermal part are not sources
    assert sorted(src) == ["onoise.m.x1.mn1.msky130_fd_pr__nfet_01v8", "onoise_r.x1.xr1.x0.rbody",
                           "onoise_r_vdda"]
    np.testing.assert_allclose(src["onoise.m.x1.mn1.msky130_fd_pr__nfet_01v8"], np.sqrt(nt ** 2 + nf ** 2))
    np.testing.assert_allclose(src["onoise_r.x1.xr1.x0.rbody"], r)
    # a total that the sources do not make up (a source missed or counted twice)
    _, cols = whole_plot(nt, nf, r, total=2 * np.sqrt(nt ** 2 + nf ** 2 + r ** 2))
    p.write_text(mc.wrdata_text(cols))
    with pytest.raises(MeasError, match="do not add up"):
        read_sources(p)
    _, cols = whole_plot(nt, nf, r)
    del cols["onoise_spectrum"]
    p.write_text(mc.wrdata_text(cols))
    with pytest.raises(MeasError, match="no column"):
        read_sources(p)
    _, cols = whole_plot(nt, nf, r)
    cols = {k: v for k, v in cols.items() if not k.startswith("onoise") or k == "onoise_spectrum"}
    p.write_text(mc.wrdata_text(cols))
    with pytest.raises(MeasError, match="no noise source"):
        read_sources(p)
    # a repeated frequency that differs, and a repeated source, are refused
    _, cols = whole_plot(nt, nf, r)
    cols["frequency "] = f * 1.01
    p.write_text(mc.wrdata_text(cols))
    with pytest.raises(MeasError, match="duplicate"):
        read_sources(p)
    _, cols = whole_plot(nt, nf, r)
    cols["onoise_r_vdda "] = np.zeros(4)
    p.write_text(mc.wrdata_text(cols))
    with pytest.raises(MeasError, match="duplicate"):
        read_sources(p)
    with pytest.raises(MeasError, match="no such file"):
        read_sources(tmp_path / "missing.txt")

"""Known-answer tests for meas.phase (static error, trajectory) and meas.lock."""

import numpy as np
import pytest

from meas import MeasError
from meas.lock import lock_state
from meas.phase import error_trajectory, static_error

T_REF = 20e-9
STEP = 14e-12
REF = 1e-9 + np.arange(80) * T_REF


def test_static_error_sign():
    assert static_error(REF, REF + 40e-12) == pytest.approx(40e-12, abs=1e-18)   # fb late
    assert static_error(REF, REF - 40e-12) == pytest.approx(-40e-12, abs=1e-18)  # fb early


def test_trajectory_known_answer_and_window():
    e = 300e-12 * 0.8 ** np.arange(REF.size)
    r, err = error_trajectory(REF, REF + e)
    np.testing.assert_allclose(err, e, atol=1e-18)
    r, err = error_trajectory(REF, REF + e, t0=REF[10], t1=REF[19])
    np.testing.assert_allclose(r, REF[10:20])
    np.testing.assert_allclose(err, e[10:20], atol=1e-18)
    assert static_error(REF, REF + e, REF[10], REF[19]) == pytest.approx(e[10:20].mean(), abs=1e-18)


def test_pairs_nearest_edge_both_orders():
    # two feedback edges around each reference edge; the nearer one counts
    fb = np.sort(np.concatenate((REF - 3e-9, REF + 2e-9)))
    assert static_error(REF, fb) == pytest.approx(2e-9, abs=1e-15)
    fb = np.sort(np.concatenate((REF - 2e-9, REF + 3e-9)))
    assert static_error(REF, fb) == pytest.approx(-2e-9, abs=1e-15)


def test_quarter_period_bound():
    assert static_error(REF, REF + 4.9e-9) == pytest.approx(4.9e-9, abs=1e-15)
    assert static_error(REF, REF - 4.9e-9) == pytest.approx(-4.9e-9, abs=1e-15)
    with pytest.raises(MeasError, match="no feedback edge"):
        static_error(REF, REF + 5.1e-9)
    with pytest.raises(MeasError, match="no feedback edge"):
        static_error(REF, REF - 5.1e-9)
    # one missing feedback edge is refused, not averaged over
    fb = np.delete(REF + 10e-12, 40)
    with pytest.raises(MeasError, match="no feedback edge"):
        static_error(REF, fb)
    r, err = error_trajectory(REF, fb, limit=None)
    assert abs(err[40]) > 19e-9


def test_phase_refusals():
    with pytest.raises(MeasError):
        static_error(REF, [])
    with pytest.raises(MeasError):
        static_error(REF[:1], REF)
    with pytest.raises(MeasError):
        static_error(REF, np.where(np.arange(REF.size) == 3, np.nan, REF))
    with pytest.raises(MeasError, match="need 1"):
        static_error(REF, REF, t0=2e-6, t1=3e-6)


def out_edges(ref, n, skip=()):
    """n output edges per reference cycle; cycles in `skip` get n - 1."""
    e = []
    for k in range(ref.size - 1):
        m = n - 1 if k in skip else n
        e.extend(ref[k] + 5e-12 + np.arange(m) * (ref[k + 1] - ref[k]) / n)
    return np.array(e)


def settling(n_edges=REF.size, sign=1):
    return sign * (300e-12 * 0.8 ** np.arange(n_edges) + 3e-12)


def test_lock_cycle_known_answer():
    # 32 cycles from k of 300 ps * 0.8^j + 3 ps: the largest departure from their mean is
    # the first, 300 ps * 0.8^k * (1 - (1 - 0.8^32) / 6.4) = 253.1 ps * 0.8^k, which is
    # 27.2 ps <= 28 ps at k = 10 and 34.0 ps at k = 9
    for sign in (1, -1):
        res = lock_state(REF, out_edges(REF, 15), settling(sign=sign), 15, STEP)
        assert res.locked == 1
        assert res.lock_cycle == 10
        assert res.lock_time == pytest.approx(REF[10])
        assert res.counts.tolist() == [15] * (REF.size - 1)


def test_lock_wrong_count():
    e = settling()
    last = REF.size - 2                       # index of the last whole cycle
    # a short cycle inside the last 32: not locked
    assert lock_state(REF, out_edges(REF, 15, {last - 5}), e, 15, STEP).locked == 0
    # the same just before the last 32: locked
    assert lock_state(REF, out_edges(REF, 15, {last - 32}), e, 15, STEP).locked == 1
    # the right count for another N is not lock at this N
    assert lock_state(REF, out_edges(REF, 15), e, 14, STEP).locked == 0


def test_lock_error_spread_around_mean():
    n = REF.size
    # a constant 100 ps offset is steady: locked, and from the first cycle
    res = lock_state(REF, out_edges(REF, 15), np.full(n, 100e-12), 15, STEP)
    assert res.locked == 1 and res.lock_cycle == 0
    # +-30 ps alternation in the last cycles: spread 30 ps > 28 ps
    e = np.zeros(n); e[-20::2] = 30e-12; e[-19::2] = -30e-12
    assert lock_state(REF, out_edges(REF, 15), e, 15, STEP).locked == 0
    # +-26 ps: within 28 ps
    e = np.zeros(n); e[-20::2] = 26e-12; e[-19::2] = -26e-12
    assert lock_state(REF, out_edges(REF, 15), e, 15, STEP).locked == 1
    # step size matters: the same +-26 ps with a 12 ps step is out
    assert lock_state(REF, out_edges(REF, 15), e, 15, 12e-12).locked == 0


def test_lock_cycle_first_of_32():
    e = np.full(REF.size, 10e-12)
    e[:5] = 200e-12
    e[30] = 40e-12                            # breaks the run that began at 5
    res = lock_state(REF, out_edges(REF, 15), e, 15, STEP)
    assert res.lock_cycle == 31
    e[30] = -40e-12                           # the other sign too
    assert lock_state(REF, out_edges(REF, 15), e, 15, STEP).lock_cycle == 31


def test_lock_window_and_refusals():
    e = settling()
    res = lock_state(REF, out_edges(REF, 15), e, 15, STEP, t0=REF[20], t1=REF[60])
    assert res.cycles[0] == 20 and res.cycles[-1] == 59 and res.lock_cycle == 20
    with pytest.raises(MeasError, match="need 32"):
        lock_state(REF, out_edges(REF, 15), e, 15, STEP, t0=REF[20], t1=REF[51])
    with pytest.raises(MeasError, match="phase errors"):
        lock_state(REF, out_edges(REF, 15), e[:-1], 15, STEP)
    bad = e.copy(); bad[50] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        lock_state(REF, out_edges(REF, 15), bad, 15, STEP)
    with pytest.raises(MeasError):
        lock_state(REF, out_edges(REF, 15), e, 15, 0.0)
    with pytest.raises(MeasError):
        lock_state(REF, out_edges(REF, 15), e, 15.0, STEP)
    with pytest.raises(MeasError):
        lock_state(REF, [], e, 15, STEP)


def test_lock_from_trajectory():
    # fb is the divided output: its edges lag ref by the settling error
    e = settling()
    _, err = error_trajectory(REF, REF + e)
    res = lock_state(REF, out_edges(REF, 15), err, 15, STEP)
    assert res.locked == 1 and res.lock_cycle == 10


def test_lock_cycle_needs_the_count():
    # steady error, but cycle 20 holds 14 output edges: no 32-cycle run through it
    e = np.full(REF.size, 5e-12)
    res = lock_state(REF, out_edges(REF, 15, {20}), e, 15, STEP)
    assert res.lock_cycle == 21 and res.locked == 1


# excursion, step detection and the model comparison

from meas.phase import largest_excursion, read_trajectory, step_agreement_pct, step_cycle  # noqa: E402


def test_largest_excursion_both_signs():
    e = np.array([300e-12, 120e-12, -437e-12, -200e-12, 50e-12])
    assert largest_excursion(e, 1) == (pytest.approx(-437e-12), 2)
    assert largest_excursion(-e, 1) == (pytest.approx(437e-12), 2)
    # the first comparison is left out when start = 1
    assert largest_excursion(np.array([900e-12, 10e-12, -20e-12]), 1) == (pytest.approx(-20e-12), 2)
    assert largest_excursion(e, 0, 2) == (pytest.approx(300e-12), 0)
    with pytest.raises(MeasError):
        largest_excursion(e, 3, 3)
    with pytest.raises(MeasError):
        largest_excursion(e, 0, 9)
    with pytest.raises(MeasError):
        largest_excursion([1e-12, np.nan], 0)


def locked_then_step(k_step, n=120, step=100e-12, offset=20e-12, wobble=3e-12):
    # steady offset with 3 ps wobble, then the reference 100 ps later: e falls by the
    # step and decays as a damped 0.85^j
    k = np.arange(n)
    e = offset + wobble * np.sin(k)
    after = k >= k_step
    e[after] -= step * 0.85 ** (k[after] - k_step)
    return e


def test_step_cycle_known_answer():
    assert step_cycle(locked_then_step(70), 100e-12) == 70
    assert step_cycle(locked_then_step(41), 100e-12) == 41
    # a reference step the other way is not this step
    assert step_cycle(-locked_then_step(70) + 40e-12, 100e-12) is None
    assert step_cycle(locked_then_step(70), 100e-12, start=71) is None
    with pytest.raises(MeasError):
        step_cycle(locked_then_step(70), 0.0)


def test_step_agreement_known_answer():
    a = locked_then_step(60)
    # the same response 10 cycles later agrees exactly when each is read from its own step
    assert step_agreement_pct(locked_then_step(60, wobble=0), 60, locked_then_step(70, wobble=0), 70,
                              100e-12) == pytest.approx(0, abs=1e-9)
    # a constant 10 ps apart over the 40 cycles: 10 % of the step, whichever comes first
    assert step_agreement_pct(a, 60, a + 10e-12, 60, 100e-12) == pytest.approx(10.0)
    assert step_agreement_pct(a + 10e-12, 60, a, 60, 100e-12) == pytest.approx(10.0)
    # a halved step response: RMS of 0.5 x 100 ps x 0.85^j over 40 cycles
    b = a.copy(); b[60:] = a[60:] + 0.5 * 100e-12 * 0.85 ** np.arange(a.size - 60)
    want = np.sqrt(np.mean((0.5 * 100 * 0.85 ** np.arange(40)) ** 2))
    assert step_agreement_pct(a, 60, b, 60, 100e-12) == pytest.approx(want, rel=1e-9)
    # too few cycles after a step, or no step
    with pytest.raises(MeasError, match="40 from its step"):
        step_agreement_pct(a, 100, a, 60, 100e-12)
    with pytest.raises(MeasError):
        step_agreement_pct(a, None, a, 60, 100e-12)


def test_read_trajectory(tmp_path):
    p = tmp_path / "traj.txt"
    p.write_text("# model trajectory\n0 300.0 171 32\n1 180.5 184 32\n2 -12.25 182 15\n")
    t = read_trajectory(p)
    assert t["cycle"].tolist() == [0, 1, 2]
    np.testing.assert_allclose(t["error_ps"], [300.0, 180.5, -12.25])
    assert t["fine"].tolist() == [171, 184, 182] and t["code"].tolist() == [32, 32, 15]
    for bad in ("0 300.0 171\n", "0 300.0 171 32\n2 1.0 171 16\n", "0 nan 171 32\n",
                "0 abc 171 32\n", "# only a comment\n"):
        p.write_text(bad)
        with pytest.raises(MeasError):
            read_trajectory(p)
    with pytest.raises(MeasError, match="no such file"):
        read_trajectory(tmp_path / "missing.txt")


from meas.lock import clock_running  # noqa: E402


def test_clock_running():
    t_dco = 1 / 750e6
    edges = 0.3e-9 + np.arange(200) * t_dco
    assert clock_running(edges, 10e-9, 210e-9, t_dco) == (True, 150)
    # one missing edge leaves a gap of two periods
    assert clock_running(np.delete(edges, 60), 10e-9, 210e-9, t_dco) == (False, 149)
    # stopped before the window ends, or started after it began
    assert clock_running(edges[:120], 10e-9, 210e-9, t_dco)[0] is False
    assert clock_running(edges[30:], 10e-9, 210e-9, t_dco)[0] is False
    # a clock at half the rate is not running at this period; none at all gives 0 edges
    assert clock_running(edges[::2], 10e-9, 210e-9, t_dco)[0] is False
    assert clock_running([], 10e-9, 210e-9, t_dco) == (False, 0)
    with pytest.raises(MeasError):
        clock_running(edges, 210e-9, 10e-9, t_dco)
    with pytest.raises(MeasError):
        clock_running(edges, 10e-9, 210e-9, 0.0)
    with pytest.raises(MeasError):
        clock_running(edges[::-1], 10e-9, 210e-9, t_dco)

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402


class FakeTdc(blocks.Tdc):
    """The search on a known transfer: the drivers add 7 ps to the source delay,
    and a comparator within 0.05 ps of its threshold is undecided."""

    def __init__(self, th):
        self.tag, self.th = "kat", np.asarray(th)
        self.conversions, self.sources = [], []

    def convert(self, e_src):
        e = e_src + 7e-12
        und = np.abs(e - self.th) < 0.05e-12
        q = (e >= self.th).astype(int)
        self.conversions.append((e, q, und))
        self.sources.append(e_src)
        return e, q, und


def thresholds(step, zero, jitter, seed):
    rng = np.random.default_rng(seed)
    th = zero + step * (np.arange(32) - 15) + rng.uniform(-jitter, jitter, 32)
    return np.sort(th)


@pytest.mark.parametrize("step,zero", [(14e-12, -19e-12), (18.4e-12, -37e-12), (10.8e-12, -5e-12)])
def test_every_threshold_within_its_tolerance(step, zero):
    th = thresholds(step, zero, 0.3 * step, 1)
    t = FakeTdc(th)
    lo, hi, got_step, _ = blocks.tdc_search(t, 2e-12, 0.55, 1.1)
    err = np.abs(0.5 * (lo + hi) - th)
    assert abs(got_step - (th[31] - th[0]) / 31) < 0.05e-12
    assert np.all(err[list(blocks.ANCHORS)] <= 1e-12 + 1e-15)
    assert np.all(err[list(blocks.NEAR)] <= 0.275 * got_step + 1e-15)
    assert np.all(err <= 0.55 * got_step + 1e-15)
    assert len(t.conversions) < 70


def test_a_missing_code_still_brackets_both_thresholds():
    th = thresholds(14e-12, -10e-12, 0, 2)
    th[17] = th[16] + 0.2e-12      # a 0.2 ps bin: code 17 counts as missing
    t = FakeTdc(th)
    t.codes()
    seen = {int(q.sum()) for _, q, u in t.conversions if not u.any()}
    assert 17 not in seen and len(seen) == 32
    lo, hi = t.refine(8e-12)
    assert abs(0.5 * (lo[16] + hi[16]) - th[16]) < 4e-12


def test_half_the_step_is_not_a_factor_of_two_off():
    th = thresholds(14e-12, 0, 0, 3)
    t = FakeTdc(th)
    t.codes()
    lo, hi = t.refine(2e-12)
    got = 0.5 * (lo + hi)
    assert abs((got[31] - got[0]) / 31 - 14e-12) < 0.1e-12


def test_a_code_out_of_reach_fails():
    th = thresholds(14e-12, 0, 0, 4)
    th[31] = 600e-12
    t = FakeTdc(np.sort(th))
    with pytest.raises(blocks.BenchError):
        t.codes()


@pytest.mark.parametrize("step,zero", [(14e-12, -19e-12), (10.8e-12, -5e-12)])
def test_far_none_keeps_the_anchors_and_near_and_leaves_the_rest_within_a_step(step, zero):
    th = thresholds(step, zero, 0.3 * step, 4)
    full = FakeTdc(th)
    blocks.tdc_search(full, 2e-12, 0.55, 1.1)
    t = FakeTdc(th)
    lo, hi, got_step, _ = blocks.tdc_search(t, 2e-12, 0.55, None)
    err = np.abs(0.5 * (lo + hi) - th)
    assert np.all(err[list(blocks.ANCHORS)] <= 1e-12 + 1e-15)
    assert np.all(err[list(blocks.NEAR)] <= 0.275 * got_step + 1e-15)
    assert np.all(err <= got_step)
    assert len(t.conversions) < len(full.conversions)


def test_far_none_refuses_a_threshold_with_no_bracket():
    th = thresholds(14e-12, 0, 0, 5)
    t = FakeTdc(th)
    blocks.tdc_search(t, 2e-12, 0.55, None)
    # a converter whose conversions never read code 0: threshold 1 has no lower bracket, which
    # the anchors' halving refuses before the brackets are read (only the end thresholds can
    # lack a bracket once every code has been aimed at)
    t.conversions = [(e, q, u) for e, q, u in t.conversions if q.sum() > 0]
    t.codes = lambda: None
    with pytest.raises(blocks.BenchError):
        blocks.tdc_search(t, 2e-12, 0.55, None)


@pytest.mark.parametrize("step,zero", [(14e-12, -19e-12), (18.4e-12, -37e-12), (10.8e-12, -5e-12)])
def test_the_zero_alone_as_anchor_keeps_it_and_near(step, zero):
    th = thresholds(step, zero, 0.3 * step, 6)
    all_three = FakeTdc(th)
    blocks.tdc_search(all_three, 2e-12, 0.55, None)
    t = FakeTdc(th)
    lo, hi, got_step, _ = blocks.tdc_search(t, 2e-12, 0.55, None, anchors=(15,))
    err = np.abs(0.5 * (lo + hi) - th)
    assert err[15] <= 1e-12 + 1e-15
    assert np.all(err[list(blocks.NEAR)] <= 0.275 * got_step + 1e-15)
    # the end thresholds keep the brackets of the codes' search, which reach past code 0 and 32
    assert np.all(err[1:31] <= got_step)
    assert np.all(err[[0, 31]] <= 2 * got_step)
    assert abs(got_step - (th[31] - th[0]) / 31) < 0.1 * step
    assert len(t.conversions) < len(all_three.conversions)

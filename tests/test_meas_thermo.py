"""Known-answer tests for meas.thermo: bubble-corrected thermometer decoding
and the filter's error in half codes."""

import numpy as np
import pytest

from meas import MeasError
from meas.thermo import correct, decode, error_half_codes, sample_bits


def therm(c):
    return [1] * c + [0] * (32 - c)


@pytest.mark.parametrize("c", range(33))
def test_clean_codes(c):
    assert decode(therm(c)) == c


def test_bubbles_corrected():
    b = therm(20); b[10] = 0                 # a zero among the ones
    assert decode(b) == 20
    b = therm(20); b[25] = 1                 # a one among the zeros
    assert decode(b) == 20
    b = therm(20); b[19], b[20] = 0, 1       # swapped pair at the transition
    assert decode(b) == 20
    b = therm(5); b[0] = 0                   # low end: q[-1] = 1 restores it
    assert decode(b) == 5
    b = therm(0); b[0] = 1                   # lone one at bit 0 survives: maj(1,1,0)
    assert decode(b) == 1
    b = therm(32); b[31] = 0                 # top end: q[32] = 0 keeps it off
    assert decode(b) == 31
    b = therm(0); b[31] = 1                  # lone one at the top is removed
    assert decode(b) == 0
    # majority over the raw bits at once, not a running correction
    # (a running fix would give 1 1 1 1 0, code 4)
    assert correct([0, 1, 0, 1, 0] + [0] * 27)[:5].tolist() == [1, 0, 1, 0, 0]
    assert decode([0, 1, 0, 1, 0] + [0] * 27) == 2


def test_bits_as_string_and_bools():
    assert decode("1" * 17 + "0" * 15) == 17
    assert decode([True] * 3 + [False] * 29) == 3
    assert decode(np.array(therm(9))) == 9


@pytest.mark.parametrize("bad", [therm(5)[:31], therm(5) + [0], None, 5,
                                 therm(5)[:-1] + [2], therm(5)[:-1] + ["x"],
                                 therm(5)[:-1] + [np.nan], "1" * 31 + "z"])
def test_garbled_bits_refused(bad):
    with pytest.raises(MeasError):
        decode(bad)


@pytest.mark.parametrize("c, lead, e", [
    (16, 0, 1), (15, 1, -1), (1, 0, -29), (31, 1, 31), (24, 0, 17), (7, 1, -17),
    (0, 1, 32), (0, 0, -32), (32, 1, 32), (32, 0, -32),
])
def test_error_half_codes(c, lead, e):
    assert error_half_codes(c, lead) == e


@pytest.mark.parametrize("c, lead", [(33, 0), (-1, 1), (16.0, 0), (16, 2),
                                     (0, None), (None, 1)])
def test_error_half_codes_refused(c, lead):
    with pytest.raises(MeasError):
        error_half_codes(c, lead)


def test_sample_bits_from_traces():
    t = np.array([0.0, 1e-9, 2e-9])
    code = 12
    traces = [np.array([0.0, 1.8, 1.8]) if i < code else np.array([0.0, 0.1, 0.0])
              for i in range(32)]
    assert decode(sample_bits(t, traces, 1.5e-9, 0.9)) == code
    assert decode(sample_bits(t, traces, 0.0, 0.9)) == 0
    with pytest.raises(MeasError):
        sample_bits(t, traces[:31], 1e-9, 0.9)
    with pytest.raises(MeasError, match="outside"):
        sample_bits(t, traces, 3e-9, 0.9)

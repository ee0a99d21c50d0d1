"""Known-answer and refusal tests for meas.io.read_wrdata."""

from pathlib import Path

import numpy as np
import pytest

import make_cases as mc
from meas import MeasError
from meas.io import column, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_cases_match_their_generator():
    for name, text in mc.cases().items():
        assert (CASES / name).read_text() == text, f"{name}: rerun make_cases.py"


def test_reads_clock_case():
    d = read_wrdata(CASES / "clock_ok.txt")
    assert list(d) == ["time", "v(ref)", "v(out)", "v(vdd)", "i(vdd)"]
    ok = mc.ok_case()
    for k in d:
        assert d[k].shape == ok[k].shape
        np.testing.assert_allclose(d[k], ok[k], rtol=1e-8, atol=1e-20)
    assert d["i(vdd)"][0] == pytest.approx(-5e-3)        # sign kept


def test_column_alias_and_missing():
    d = read_wrdata(CASES / "clock_ok.txt")
    assert column(d, "out") is d["v(out)"]
    assert column(d, "V(OUT)") is d["v(out)"]
    with pytest.raises(MeasError, match="no column"):
        column(d, "fb")


@pytest.mark.parametrize("name, why", [
    ("garbled_text.txt", "non-numeric"),
    ("garbled_nonmonotonic.txt", "decreases"),
    ("garbled_nan.txt", "non-finite"),
    ("garbled_ragged.txt", "fields"),
    ("garbled_noheader.txt", "no header"),
    ("garbled_multiscale.txt", "duplicate"),
    ("garbled_headeronly.txt", "data rows"),
])
def test_garbled_files_refused(name, why):
    with pytest.raises(MeasError, match=why):
        read_wrdata(CASES / name)


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(MeasError, match="no such file"):
        read_wrdata(tmp_path)                       # a directory
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasError, match="empty"):
        read_wrdata(tmp_path / "empty.txt")


def test_scale_name_checked(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text(" frequency v(a)\n 1 2\n 2 3\n")
    with pytest.raises(MeasError, match="expected 'time'"):
        read_wrdata(p)
    assert read_wrdata(p, scale="frequency")["v(a)"].tolist() == [2.0, 3.0]

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402

CURVE = "dco 9 0 686.71\ndco 9 128 711.86\ndco 9 256 736.28\ndco 9 384 760.10\ndco 9 511 783.08\n"


def test_a_band_curve_reads_back_and_gives_its_750_mhz_code(tmp_path):
    p = tmp_path / "curve.txt"
    p.write_text(CURVE)
    tab = blocks.read_curve(p)
    assert list(tab) == [9]
    assert tab[9][384] == pytest.approx(760.10e6)
    band, fine, kf = blocks.band_for(tab, 750e6)
    assert band == 9 and 327 <= fine <= 331
    assert kf == pytest.approx(186e3, rel=0.05)


@pytest.mark.parametrize("text", [
    CURVE.replace("dco 9 384 760.10\n", ""),                 # a code missing
    CURVE + "dco 10 0 720.0\n",                               # a second band
    CURVE.replace("760.10", "760.1x"),                        # a garbled number
    CURVE.replace("dco 9 511", "dco 9 511 0"),                # a line too long
    "",                                                        # nothing
])
def test_a_garbled_curve_fails(tmp_path, text):
    p = tmp_path / "curve.txt"
    p.write_text(text)
    with pytest.raises(blocks.BenchError):
        blocks.read_curve(p)


def test_a_missing_curve_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        blocks.read_curve(tmp_path / "none.txt")

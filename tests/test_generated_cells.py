"""The TDC netlists in cells/ are what their generators in cells/gen/ write."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GEN = ROOT / "cells" / "gen"


def test_tdc_cells_match_generators(tmp_path):
    subprocess.run([sys.executable, str(GEN / "line.py"), str(tmp_path / "tdc_line.spice")], check=True)
    subprocess.run([sys.executable, str(GEN / "comp.py"), str(tmp_path / "tdc_comp.spice")], check=True)
    subprocess.run([sys.executable, str(GEN / "blocks.py"), str(tmp_path)], check=True)
    names = ["tdc_line", "tdc_comp", "tdc_split", "tdc_stop", "tdc"]
    for n in names:
        made = (tmp_path / f"{n}.spice").read_text()
        assert made == (ROOT / "cells" / f"{n}.spice").read_text(), f"cells/{n}.spice differs from its generator's output"

"""pytest setup for the meas tests: the package from the work tree, and the
signal builders of tests/cases/make_cases.py importable as make_cases."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for p in (ROOT, ROOT / "tests" / "cases"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

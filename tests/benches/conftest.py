"""Test set-up of the bench scripts."""

import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parents[2] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

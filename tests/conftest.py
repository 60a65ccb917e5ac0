"""Shared fixtures of the Python tests."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def sized():
    """One sizing run for every test that reads it."""
    from sizing import design
    return design.size()

# ==============================================================================
# conftest.py : import path and case folder for the tool tests
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"

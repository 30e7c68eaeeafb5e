import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402,F401  (the model package sets one BLAS thread before numpy loads)


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"

# ==============================================================================
# conftest.py  import paths of meas and the test helpers, and the garbled raw files
# ==============================================================================
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE / "cases"))

import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def garbled_cases(tmp_path_factory):
    """Folder of the garbled raw files, written by tests/cases/make_cases.py."""
    out_dir = tmp_path_factory.mktemp("garbled_cases")
    make_cases.write_cases(out_dir)
    return out_dir

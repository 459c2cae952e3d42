# ------------------------------------------------------------------------------
# conftest.py  shared fixtures of the unit tests
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(CASES)]


@pytest.fixture(scope="session")
def tone_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tone")
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(folder)], check=True)
    return folder

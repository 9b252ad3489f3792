# ---------------------------------------------------------------------------
#  conftest.py : helpers shared by the test files
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]


@pytest.fixture
def run_checks():
    """The layout checks' command line, run from the project's root."""
    def run(*args):
        return subprocess.run([sys.executable, "-m", "llampsizer.checks", *map(str, args)],
                              cwd=ROOT, capture_output=True, text=True)
    return run

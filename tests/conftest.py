import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice_raw(tmp_path):
    """Run a deck of tests/cases in a scratch folder and return that folder."""

    def run(deck):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed, so the raw-file tests cannot run")
        shutil.copy(CASES / deck, tmp_path / deck)
        done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path

    return run

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Raw files of a 1 us RC step, written by ngspice itself."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    deck = folder / "rc_step.cir"
    shutil.copy(CASES / "rc_step.cir", deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder

# ==============================================================================
# conftest.py  shared test setup for the hakro package
# ==============================================================================
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def run_deck():
    """Run a deck from tests/cases in batch mode inside a given folder."""
    # A missing simulator fails the test rather than skipping it.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    def run(name, folder):
        deck = folder / name
        shutil.copy(CASES / name, deck)
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        return folder

    return run

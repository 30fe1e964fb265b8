import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def ngspice_run(tmp_path_factory):
    """Runs a deck from tests/cases in a folder of its own and returns that folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck):
        folder = tmp_path_factory.mktemp(Path(deck).stem)
        result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
        return folder

    return run

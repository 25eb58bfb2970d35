import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def blockrun():
    def run(deck, corner="tt"):
        # a missing ngspice is a failure, never a skip
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        result = subprocess.run([sys.executable, "tools/blockrun.py", str(CASES / deck), "--corner", corner],
                                cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, f"blockrun failed on {deck}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
        return ROOT / "build" / "blocks" / pathlib.Path(deck).stem / corner
    return run

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def spice(tmp_path):
    """Run a case deck in a fresh folder, with an optional .temp line, and give the folder."""

    def run(case, temp=None):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        text = (CASES / case).read_text()
        if temp is not None:
            title, rest = text.split("\n", 1)
            text = f"{title}\n.temp {temp}\n{rest}"
        (tmp_path / case).write_text(text)
        done = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path

    return run

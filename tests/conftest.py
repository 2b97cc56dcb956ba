"""Test setup."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "channel"))


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in batch mode in the test's own folder and return that folder."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH, so this check cannot run"

    def run(deck, name="deck"):
        path = tmp_path / f"{name}.cir"
        path.write_text(deck)
        print(f"running ngspice on {path.name}")
        result = subprocess.run([program, "-b", path.name], cwd=tmp_path,
                                capture_output=True, text=True)
        (tmp_path / f"{name}.log").write_text(result.stdout + result.stderr)
        assert result.returncode == 0, f"ngspice failed:\n{result.stderr[-2000:]}"
        for line in (result.stdout + result.stderr).splitlines():
            # a figure may be named errors_...
            assert not re.match(r"error\b", line.lower()), f"ngspice reported: {line}"
        return tmp_path

    return run

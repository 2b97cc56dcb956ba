"""Tests of the benches' own CPU time."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from hilock.spicerun import cpu_minutes

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/ngspice_cpu.py"
BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"


@pytest.mark.parametrize("seconds", [0.3, 0.6])
def test_children_counted(seconds):
    print(f"a child that spins for {seconds} s of CPU adds that much")
    before = cpu_minutes()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=seconds)], check=True)
    added = (cpu_minutes() - before) * 60
    assert seconds <= added < seconds + 0.25


def test_ngspice_cpu_outside_ngspice():
    print("the deck helper run from a plain shell fails instead of printing a figure")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cpu_minutes" not in result.stdout


def test_ngspice_cpu_in_a_deck(tmp_path):
    print("a deck that spends about a second of CPU prints it through the helper")
    deck = tmp_path / "cpu.sp"
    deck.write_text("* cpu\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 sin(0 1 1meg)\n.control\nset num_threads=1\n"
                    f"tran 1n 150u\nshell {sys.executable} {SCRIPT}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^cpu_minutes = (\S+)$", result.stdout, re.M)
    assert len(found) == 1
    assert 0.1 / 60 < float(found[0]) < 30 / 60

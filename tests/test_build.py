"""Build tests."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def makefile_cells():
    match = re.search(r"^CELLS\s*:=\s*(.*)$", (ROOT / "Makefile").read_text(), re.M)
    assert match, "no CELLS line in the Makefile"
    return match.group(1).split()


def copy_project(target):
    shutil.copy2(ROOT / "Makefile", target / "Makefile")
    shutil.copytree(ROOT / "cells", target / "cells")


def test_every_cell_has_a_schematic_and_a_library_entry():
    cells = makefile_cells()
    config = tomllib.loads((ROOT / "signoff/hilock.toml").read_text())
    print(f"{len(cells)} cells in the Makefile")
    assert sorted(cells) == sorted(config["library"]["cells"])
    for cell in cells:
        assert (ROOT / "cells" / f"{cell}.sch").is_file(), cell


def test_make_plans_every_netlist(tmp_path):
    copy_project(tmp_path)
    result = subprocess.run(["make", "-n", "netlists"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for cell in makefile_cells():
        assert f"cells/{cell}.sch" in result.stdout, cell


@pytest.mark.parametrize("cell", ["dly_line", "ck_replica"])
def test_make_fails_on_a_missing_schematic(tmp_path, cell):
    print(f"removing cells/{cell}.sch from a copy")
    copy_project(tmp_path)
    (tmp_path / "cells" / f"{cell}.sch").unlink()
    result = subprocess.run(["make", "-n", "netlists"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"no schematic cells/{cell}.sch" in result.stderr

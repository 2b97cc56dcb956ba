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


# Instances of the project's cells in the benches and the levels above

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_ports(text):
    # xschem comments out the top cell's header, continuation lines included
    text = re.sub(r"^\*\+", "+", text, flags=re.M)
    ports = {}
    for line in logical_lines(text):
        match = re.match(r"^\*{0,2}\.subckt\s+(\S+)\s*(.*)$", line, re.I)
        if match:
            ports[match.group(1)] = [net for net in match.group(2).split() if "=" not in net]
    return ports


def port_mismatches(deck, ports):
    """Instances in a deck whose net count differs from their subcircuit's ports"""
    found = []
    for line in logical_lines(deck):
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if plain and plain[-1] in ports and len(plain) - 1 != len(ports[plain[-1]]):
            found.append(f"{tokens[0]} has {len(plain) - 1} nets, {plain[-1]} has {len(ports[plain[-1]])} ports")
    return found


def test_port_check_flags_a_wrong_count():
    print("an instance with one net too many and one with the right count")
    ports = subckt_ports("**.subckt bias vbg vbn ibup ibref\n*+ vdd vss\n.ends\n")
    assert port_mismatches("xbias vbg vbn ibup ibdn ibref vdd 0 bias\n", ports) == \
        ["xbias has 7 nets, bias has 6 ports"]
    assert port_mismatches("xbias vbg vbn ibup\n+ ibref vdd 0 bias\n", ports) == []
    assert port_mismatches("xother a b c other_cell\n", ports) == []


def test_every_instance_matches_its_cell():
    ports = {}
    for cell in makefile_cells():
        netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
        assert netlist.is_file(), f"no netlist {netlist}: run make netlists first"
        ports.update(subckt_ports(netlist.read_text()))
    for level in sorted((ROOT / "spice").glob("*.spice")):
        ports.update(subckt_ports(level.read_text()))
    decks = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "spice").glob("*.spice"))
    print(f"{len(decks)} decks against {len(ports)} subcircuits")
    mismatches = [f"{deck.relative_to(ROOT)}: {text}" for deck in decks
                  for text in port_mismatches(deck.read_text(), ports)]
    assert mismatches == []


def test_generated_instances_match_their_cells():
    print("the margin and sense benches' circuit and the lane bench's instance against the cells")
    import importlib.util

    from hilock import datapath

    ports = {}
    for cell in makefile_cells():
        netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
        assert netlist.is_file(), f"no netlist {netlist}: run make netlists first"
        ports.update(subckt_ports(netlist.read_text()))
    for level in sorted((ROOT / "spice").glob("*.spice")):
        ports.update(subckt_ports(level.read_text()))
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    lane = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lane)
    decks = {"datapath": datapath.circuit(1.8), "lane": lane.lane_instance(3, 32, 1.8)}
    mismatches = [f"{name}: {text}" for name, deck in decks.items() for text in port_mismatches(deck, ports)]
    assert mismatches == []
    assert "xdlydec" in decks["datapath"] and "rx_lane" in decks["lane"]

"""Register header of the training against the logic's register map."""

import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "train"))
from gen_regs import header, read_svh  # noqa: E402


def read_header(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^#define HILOCK_(\w+) (0x[0-9A-F]+|\d+)$", line)
        if match:
            values[match.group(1)] = int(match.group(2), 0)
    return values


def test_header_agrees_with_the_rtl():
    rtl = dict(read_svh(ROOT / "rtl" / "hilock_regs.svh"))
    c = read_header(ROOT / "train" / "hilock_regs.h")
    print(f"comparing {len(rtl)} parameters")
    assert len(rtl) > 40
    assert rtl == c


def test_header_is_the_generated_one():
    text = header(read_svh(ROOT / "rtl" / "hilock_regs.svh"), "rtl/hilock_regs.svh")
    assert text == (ROOT / "train" / "hilock_regs.h").read_text()


def test_known_addresses_and_codes():
    rtl = dict(read_svh(ROOT / "rtl" / "hilock_regs.svh"))
    assert rtl["REG_CONTROL"] == 0 and rtl["REG_STATUS"] == 1
    assert rtl["RESULT_LOCKED"] == 2 and rtl["RESULT_NO_ERROR_FREE"] == 5
    assert rtl["RESET_PRESET_WORDS"] >= 1024


def test_garbled_parameter_fails(tmp_path):
    path = tmp_path / "regs.svh"
    path.write_text("package p;\n  localparam logic [4:0] REG_X = 5'hZZ;\nendpackage\n")
    with pytest.raises(ValueError):
        read_svh(path)


def test_changed_value_is_seen(tmp_path):
    text = (ROOT / "rtl" / "hilock_regs.svh").read_text().replace("5'h0E;", "5'h1E;")
    path = tmp_path / "regs.svh"
    path.write_text(text)
    assert dict(read_svh(path)) != read_header(ROOT / "train" / "hilock_regs.h")


def test_new_registers_follow_the_old_map():
    rtl = dict(read_svh(ROOT / "rtl" / "hilock_regs.svh"))
    addresses = [value for name, value in rtl.items() if name.startswith("REG_")]
    print(f"{len(addresses)} addresses, the last {max(addresses):#x}")
    assert len(set(addresses)) == len(addresses), "two registers share an address"
    assert max(addresses) <= 0x1D, "0x1E and 0x1F stay unmapped for the bus error cases"
    for name in ("REG_CLEAN_2", "REG_CLEAN_3", "REG_CENTRE", "REG_WATCH", "REG_WATCH_WINDOW", "REG_WATCH_TARGET",
                 "REG_WATCH_OFFSET"):
        assert rtl[name] > rtl["REG_RATE"], f"{name} must follow the first lane's map"
    assert rtl["CODES"] == 64 and rtl["COARSE_STEP"] == 4
    assert rtl["MIN_DISCARD"] == 1 and rtl["MIN_WATCH_OFFSET"] == 2
    assert rtl["RESET_WATCH_TARGET"] == 8 * rtl["RESET_WATCH_WINDOW"], "the watch target is 8 words a reference tick"
    status_bits = [rtl[name] for name in ("STATUS_EDGE", "STATUS_BUS_ERROR", "STATUS_SYNCED", "STATUS_LOST_LOCK",
                                          "STATUS_LOST_SIGNAL", "STATUS_SIGNAL")]
    assert len(set(status_bits)) == len(status_bits) and max(status_bits) < 16

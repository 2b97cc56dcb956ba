"""Replay of lane bytes through the RTL gearbox and checker."""

import shutil

import pytest

from conftest import CASES
from hilock.replay import read_bytes, replay, write_prbs7_bytes


def need_icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH, so this check cannot run"


def test_prbs7_in_order_has_no_errors():
    need_icarus()
    figures = replay(CASES / "replay_prbs7.txt")
    print(figures)
    assert figures["replay_words"] >= 95
    assert figures["replay_errors"] == 0
    assert figures["replay_unsynced_words"] == 0
    assert figures["rtl_latency_byte_clks"] == pytest.approx(1.5, abs=0.01)


def test_reversed_bytes_have_errors():
    need_icarus()
    figures = replay(CASES / "replay_prbs7_reversed.txt")
    print(figures)
    assert figures["replay_words"] >= 95
    assert figures["replay_errors"] > 100


def test_swapped_bytes_have_errors(tmp_path):
    need_icarus()
    lines = read_bytes(CASES / "replay_prbs7.txt")
    for index in range(0, len(lines) - 1, 2):
        lines[index], lines[index + 1] = lines[index + 1], lines[index]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(lines) + "\n")
    assert replay(path)["replay_errors"] > 100


def test_one_flipped_bit_is_counted(tmp_path):
    need_icarus()
    lines = read_bytes(CASES / "replay_prbs7.txt")
    flipped = lines[120]
    lines[120] = flipped[:3] + ("1" if flipped[3] == "0" else "0") + flipped[4:]
    path = tmp_path / "flipped.txt"
    path.write_text("\n".join(lines) + "\n")
    figures = replay(path)
    print(figures)
    assert 1 <= figures["replay_errors"] <= 3


def test_generator_matches_the_case_file(tmp_path):
    path = tmp_path / "prbs7.txt"
    write_prbs7_bytes(path, 200)
    assert path.read_text() == (CASES / "replay_prbs7.txt").read_text()


@pytest.mark.parametrize("text", ["0101010\n" * 20, "01010102\n" * 20, "01010101 1\n" * 20, "01010101\n" * 3])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_bytes(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        replay(tmp_path / "absent.txt")

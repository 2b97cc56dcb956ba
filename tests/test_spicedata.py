"""wrdata reader tests."""

import numpy as np
import pytest

from conftest import CASES
from hilock.spicedata import read_wrdata


def test_ngspice_file_by_name(ngspice):
    deck = "\n".join([
        "* wrdata check",
        "Vramp ramp 0 PWL(0 0 1n 1)",
        "Vfixed fixed 0 0.75",
        "Rramp ramp 0 1k",
        "Rfixed fixed 0 1k",
        ".control",
        "set num_threads=1",
        "tran 10p 1n",
        "wrdata plain.txt v(ramp) v(fixed)",
        "set wr_vecnames",
        "wrdata named.txt v(fixed) v(ramp)",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    folder = ngspice(deck, "wrdata")
    for name, order in (("plain.txt", ["ramp", "fixed"]), ("named.txt", ["fixed", "ramp"])):
        print(f"reading {name}")
        data = read_wrdata(folder / name, order)
        time, ramp = data["ramp"]
        assert time[-1] == pytest.approx(1e-9)
        assert np.allclose(ramp, time * 1e9, atol=1e-9)
        assert np.allclose(data["fixed"][1], 0.75)


def test_header_is_skipped():
    data = read_wrdata(CASES / "wrdata_header.txt", ["a", "b"])
    assert data["a"][1].tolist() == [0.0, 0.5, 1.0]
    assert data["b"][1].tolist() == [1.8, 1.8, 1.7]
    assert data["b"][0].tolist() == [0.0, 1e-10, 2e-10]


@pytest.mark.parametrize("name", ["wrdata_short_line.txt", "wrdata_garbled.txt",
                                  "wrdata_nan.txt", "wrdata_backward.txt"])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ["a", "b"])


def test_wrong_signal_count_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_header.txt", ["a"])
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_header.txt", ["a", "b", "c"])
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_header.txt", ["a", "a"])


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(ValueError):
        read_wrdata(empty, ["a"])
    single = tmp_path / "single.txt"
    single.write_text(" 0.0 1.0\n")
    with pytest.raises(ValueError):
        read_wrdata(single, ["a"])


def test_garbled_first_line_is_not_a_header(tmp_path):
    path = tmp_path / "first.txt"
    path.write_text("abc 1.0\n 1e-10 2.0\n 2e-10 3.0\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["a"])

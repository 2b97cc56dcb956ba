"""Clock phase scan plot tests."""

import struct

import pytest

from hilock import margin
from hilock.margin import Point
from hilock.marginplot import corner_of, main

UI = 800e-12


def write(path, early, late):
    points = [Point(phase=index * 80e-12, errors=0 if early <= index * 80e-12 <= late else 12, bits=254, lag=3)
              for index in range(10)]
    margin.write_scan(path, points)


def test_three_corners_give_a_png(tmp_path, capsys):
    paths = []
    for corner, (early, late) in {"tt_27C_1v80": (160e-12, 640e-12), "ss_95C_1v71": (240e-12, 560e-12),
                                  "ff_n40C_1v89": (80e-12, 640e-12)}.items():
        path = tmp_path / f"margin_scan_{corner}.csv"
        write(path, early, late)
        paths.append(str(path))
    output = tmp_path / "scan.png"
    print("plotting three corners")
    assert main(paths + ["-o", str(output)]) == 0
    header = output.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (640, 360)
    printed = capsys.readouterr().out
    assert "ss_95C_1v71: window 240.0 to 560.0 ps, 0.400 UI" in printed
    assert "ff_n40C_1v89: window 80.0 to 640.0 ps, 0.700 UI" in printed


def test_badly_named_or_garbled_scan_fails(tmp_path):
    with pytest.raises(ValueError):
        corner_of(tmp_path / "scan.csv")
    path = tmp_path / "margin_scan_tt_27C_1v80.csv"
    path.write_text("phase_ps,errors,bits,lag\n0,1,254,3\n80,zero,254,3\n")
    assert main([str(path), "-o", str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()

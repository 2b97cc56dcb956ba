"""Eye plot tests."""

import struct

import numpy as np
import pytest

from hilock.eye import crossings
from hilock.eyeplot import write_eye
from hilock.prbs import prbs7

UI = 800e-12


def test_writes_png(tmp_path):
    bits = prbs7(127, 0x5A)
    time = np.arange(0, 127 * UI, 5e-12)
    levels = np.array([0.2 if bit else -0.2 for bit in bits])
    value = np.convolve(levels[(time // UI).astype(int)], np.ones(30) / 30, mode="same")
    clock = np.sin(np.pi * (time - 0.5 * UI) / UI)
    instants = crossings(time, clock)
    path = tmp_path / "eye.png"

    print(f"writing an eye of {len(instants)} instants")
    count = write_eye(path, time, value, instants, UI, title="test eye")
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (640, 400)
    assert len(instants) - 2 <= count <= len(instants)


def test_no_instants_fails(tmp_path):
    time = np.arange(0, 10 * UI, 5e-12)
    value = np.sin(time / UI)
    with pytest.raises(ValueError):
        write_eye(tmp_path / "eye.png", time, value, [], UI)
    with pytest.raises(ValueError):
        write_eye(tmp_path / "eye.png", time, value, [20 * UI], UI)
    with pytest.raises(ValueError):
        write_eye(tmp_path / "eye.png", time, value * np.nan, [5 * UI], UI)

"""Sampling margin of the lane model against the eye measurement."""

import re
import subprocess

import numpy as np
import pytest

from hilock.eye import sampling_margin
from hilock.prbs import prbs7

from conftest import CASES, ROOT
from waves import wave_through

MODEL = ROOT / "build" / "model" / "hilock_model"
UI = 800e-12


def test_model_margin_is_the_eye_measurement(tmp_path):
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    eye_file = tmp_path / "eye.csv"
    print("training the model on the reader's test parameters")
    result = subprocess.run([str(MODEL), f"+params={CASES / 'model_params_valid.txt'}", f"+eye={eye_file}",
                             "+skip_jitter"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(model_margin_\w+) = (\S+)$", result.stdout, re.M))
    early, late = float(figures["model_margin_early_ui"]), float(figures["model_margin_late_ui"])
    decisions, errors = map(int, re.search(r"margin window: (\d+) decisions, (\d+) errors", result.stdout).groups())
    assert (decisions, errors) == (1270, 0)

    # Rebuild both waveforms through the model's own crossings and measure them
    rows = [line.split(",") for line in eye_file.read_text().splitlines()[1:]]
    instants = np.array([float(time) for kind, time in rows if kind == "instant"])
    data = np.array([float(time) for kind, time in rows if kind == "crossing"])
    print(f"{len(instants)} instants, {len(data)} data crossings")
    assert len(instants) > 1000
    measured = sampling_margin(*wave_through(data), *wave_through(instants), UI)

    # Check that the data is the lane's PRBS7: its run lengths repeat those of the pattern
    runs = [int(r) for r in np.round(np.diff(data) / UI)]
    bits = prbs7(254, 0x5A)
    edges = [k for k in range(1, 254) if bits[k] != bits[k - 1]]
    pattern = [b - a for a, b in zip(edges, edges[1:])][:64]
    assert any(runs[start:start + 64] == pattern for start in range(64))
    assert measured.instants == len(instants)
    assert measured.early / UI == pytest.approx(early, abs=1e-5)
    assert measured.late / UI == pytest.approx(late, abs=1e-5)
    assert measured.margin_ui == pytest.approx(float(figures["model_margin_ui"]), abs=1e-5)

"""Loop figures of the lane model against the linear loop."""

import re
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT

MODEL = ROOT / "build" / "model" / "hilock_model"
PARAMS = CASES / "model_params_valid.txt"
UI = 800e-12
F_LOCK = 625e6
Q_1E12 = 7.034


@pytest.fixture(scope="module")
def run():
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    print("running the model with jitter on the reader's test parameters")
    result = subprocess.run([str(MODEL), f"+params={PARAMS}"], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    kvco = float(re.search(r"Kvco ([0-9.]+) MHz/V in band", result.stdout).group(1)) * 1e6
    return figures, kvco


def value(key):
    line = next(text for text in PARAMS.read_text().splitlines() if text.startswith(key + " "))
    return float(line.split()[1])


def closed_loop(frequency, kvco):
    """Data-to-clock transfer of the linear loop: detector and pump (pd_gain), filter, ring and delay."""
    s = 2j * np.pi * frequency
    impedance = 1 / (1 / (value("lpf_r") + 1 / (s * value("lpf_c1"))) + s * value("lpf_c2"))
    gain = value("pd_gain") * impedance * kvco * np.exp(-s * value("loop_delay")) / (F_LOCK * s)
    return gain / (1 + gain)


def test_bandwidth_and_peaking(run):
    figures, kvco = run
    frequency = np.logspace(4, 8, 4000)
    transfer = 20 * np.log10(np.abs(closed_loop(frequency, kvco)))
    bandwidth = frequency[np.argmax(transfer < -3)]
    print(f"linear loop: {bandwidth / 1e6:.3f} MHz, {transfer.max():.3f} dB; "
          f"model: {figures['jtf_bw_mhz']:.3f} MHz, {figures['jtf_peak_db']:.3f} dB")
    assert figures["jtf_bw_mhz"] * 1e6 == pytest.approx(bandwidth, rel=0.08)
    assert figures["jtf_peak_db"] == pytest.approx(transfer.max(), abs=0.1)


def test_tolerance_from_the_margin(run):
    figures, kvco = run
    error_gain = abs(1 - closed_loop(np.array([figures["sj_mhz"] * 1e6]), kvco)[0])
    aperture = value("latch_aperture") / UI
    expected = 2 * (figures["model_margin_ui"] - aperture / 2 - Q_1E12 * figures["rj_ui_rms"]) / error_gain
    print(f"tolerance from the margin {expected:.3f} UIpp, model {figures['jtol_uipp']:.3f} UIpp")
    assert figures["jtol_uipp"] == pytest.approx(expected, rel=0.15)
    assert figures["ber_target"] == 1e-12
    assert figures["rj_ui_rms"] == 0.01

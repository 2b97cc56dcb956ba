"""Phase noise of the lane model's ring."""

import re
import subprocess

import numpy as np
import pytest

from hilock import jitter_budget, params, phasenoise

from conftest import CASES, ROOT

MODEL = ROOT / "build" / "model" / "hilock_model"
UI = 800e-12
DIFFUSION = 4e-15


def test_jitter_generation_follows_the_loop(tmp_path):
    print(f"a ring walk of {DIFFUSION:g} s through the model's loop against the linear loop's |1 - H|^2 integral")
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    text, count = re.subn(r"(?m)^vco_noise .*$", f"vco_noise {DIFFUSION}", (CASES / "model_params_valid.txt").read_text())
    assert count == 1
    path = tmp_path / "params.txt"
    path.write_text(text)
    noisy, quiet = tmp_path / "generation.csv", tmp_path / "quiet.csv"
    result = subprocess.run([str(MODEL), f"+params={path}", f"+generation={noisy}", f"+generation_quiet={quiet}"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    kvco = float(re.findall(r"Kvco\s+(\S+)\s+MHz/V in band \d+ at the settled vctrl", result.stdout)[-1]) * 1e6

    # Integrate the walk's density through the linear loop's error transfer
    values = params.read(path)
    frequency = np.logspace(4, np.log10(20e6), 4000)
    gain = jitter_budget.open_loop(frequency, values["pd_gain"][0], values["lpf_r"][0], values["lpf_c1"][0],
                                   values["lpf_c2"][0], kvco, values["loop_delay"][0])
    density = DIFFUSION / (2 * np.pi ** 2 * frequency ** 2) * np.abs(jitter_budget.error_transfer(gain)) ** 2
    expected = np.sqrt(np.trapezoid(density, frequency)) / UI

    measured = phasenoise.jitter_generation(noisy, UI)
    floor = phasenoise.jitter_generation(quiet, UI)
    print(f"model {measured * 1e3:.2f} mUI, linear loop {expected * 1e3:.2f} mUI, noise off {floor * 1e3:.2f} mUI")
    assert measured == pytest.approx(expected, rel=0.12)
    assert floor < 0.2 * measured

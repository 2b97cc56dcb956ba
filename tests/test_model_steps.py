"""Supply step and temperature ramp of the lane model."""

import re
import subprocess

import pytest

from conftest import CASES, ROOT

MODEL = ROOT / "build" / "model" / "hilock_model"
VALID = (CASES / "model_params_valid.txt").read_text()
UI = 800e-12


def run(tmp_path, changes, *extra):
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    text = VALID
    for key, value in changes.items():
        text, count = re.subn(rf"(?m)^{key} .*$", f"{key} {value}", text)
        assert count == 1, key
    path = tmp_path / "params.txt"
    path.write_text(text)
    print(f"running the model with {changes} {' '.join(extra)}")
    result = subprocess.run([str(MODEL), f"+params={path}", "+skip_jitter", *extra], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.mark.parametrize("clk_supply", [-200e-12, 120e-12])
def test_clock_path_alone_moves_the_sampling_point(tmp_path, clk_supply):
    figures = run(tmp_path, {"vco_supply": 0, "clk_supply": clk_supply})
    expected = abs(clk_supply) * 0.05 / UI
    print(f"sampling point {figures['supply_step_down_ui']:.5f} / {figures['supply_step_up_ui']:.5f} UI, "
          f"{expected:.5f} UI expected")
    assert figures["supply_step_down_ui"] == pytest.approx(expected, rel=0.05)
    assert figures["supply_step_up_ui"] == pytest.approx(expected, rel=0.05)


def test_ring_step_held_by_the_proportional_path(tmp_path):
    figures = run(tmp_path, {"vco_supply": 24e6, "clk_supply": 0})
    # dF / (Kvco K R): 1.2 MHz against 165 MHz/V, 6250 A/s over a UI and 8.2 kohm
    expected = 1.2e6 / (165e6 * 6250 * UI * 8.2e3)
    print(f"sampling point {figures['supply_step_ui']:.4f} UI, {expected:.4f} UI from the proportional path")
    assert 0.8 * expected < figures["supply_step_down_ui"] < 1.3 * expected
    assert figures["supply_step_up_ui"] == pytest.approx(figures["supply_step_down_ui"], rel=0.05)
    assert figures["supply_step_ui"] == max(figures["supply_step_down_ui"], figures["supply_step_up_ui"])


@pytest.mark.parametrize("side, start, end", [("cold", 0.975, 1.025), ("hot", 1.025, 0.975)])
def test_temperature_ramp_moves_vctrl_to_the_other_end(tmp_path, side, start, end):
    # Band 0 of the test set runs 470 MHz + 165 MHz/V
    figures = run(tmp_path, {}, f"+track={side}", "+track_ramp_us=200")
    trained, final = [(625e6 / ratio - 470e6) / 165e6 for ratio in (start, end)]
    print(f"trained {side}: vctrl {figures['track_vctrl_min_v']:.4f} to {figures['track_vctrl_max_v']:.4f} V, "
          f"{figures['track_vctrl_end_v']:.4f} V at the end; {trained:.4f} V trained and {final:.4f} V at the end expected")
    assert figures["band"] == 0
    assert figures["track_vctrl_end_v"] == pytest.approx(final, abs=0.01)
    assert figures["track_vctrl_min_v"] == pytest.approx(min(trained, final), abs=0.015)
    assert figures["track_vctrl_max_v"] == pytest.approx(max(trained, final), abs=0.015)


def test_temperature_ratio_of_one_keeps_vctrl(tmp_path):
    figures = run(tmp_path, {"vco_temp_cold": 1, "vco_temp_hot": 1}, "+track=cold", "+track_ramp_us=200")
    assert figures["track_vctrl_max_v"] - figures["track_vctrl_min_v"] < 0.015
    assert figures["track_vctrl_end_v"] == pytest.approx((625e6 - 470e6) / 165e6, abs=0.01)


def test_ramp_time_must_be_positive(tmp_path):
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    result = subprocess.run([str(MODEL), f"+params={CASES / 'model_params_valid.txt'}", "+track=hot", "+track_ramp_us=-5"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "+track_ramp_us must be positive" in result.stdout + result.stderr

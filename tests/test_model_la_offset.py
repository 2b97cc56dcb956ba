"""Amplifier offset in the lane model."""

import re
import subprocess

import pytest

from conftest import CASES, ROOT

MODEL = ROOT / "build" / "model" / "hilock_model"


def eye_width(tmp_path, offset):
    """Early plus late margin of the trained model (UI) with the given residual offset"""
    text = (CASES / "model_params_valid.txt").read_text()
    assert text.count("\nla_offset 0\n") == 1
    path = tmp_path / f"params_{offset}.txt"
    path.write_text(text.replace("\nla_offset 0\n", f"\nla_offset {offset}\n"))
    result = subprocess.run([str(MODEL), f"+params={path}", "+skip_jitter"], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(model_margin_\w+) = (\S+)$", result.stdout, re.M))
    width = float(figures["model_margin_early_ui"]) + float(figures["model_margin_late_ui"])
    print(f"la_offset {offset * 1e3:g} mV: eye {width:.4f} UI wide at FF1")
    return width


def test_offset_narrows_the_eye_in_proportion(tmp_path):
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    clean = eye_width(tmp_path, 0)
    small = clean - eye_width(tmp_path, 2e-3)
    large = clean - eye_width(tmp_path, 4e-3)
    assert small > 0.005
    assert large / small == pytest.approx(2, rel=0.25)


def test_negative_offset_is_refused(tmp_path):
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    path = tmp_path / "params.txt"
    path.write_text((CASES / "model_params_valid.txt").read_text().replace("\nla_offset 0\n", "\nla_offset -1e-3\n"))
    result = subprocess.run([str(MODEL), f"+params={path}", "+skip_jitter"], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert "la_offset must not be negative" in result.stdout + result.stderr

"""Amplifier residual offset tests."""

import math

import pytest

from hilock import laoffset
from hilock.laoffset import OffsetError


def logs(offsets, outputs=None):
    outputs = outputs or [25 * value for value in offsets]
    return {f"tt_27C_1v80_sample_{index + 1}": f"la tt: gain_db = 28.7\noffset_mv = {value}\nout_offset_mv = {out}\n"
            for index, (value, out) in enumerate(zip(offsets, outputs))}


def test_known_sigma():
    offsets = [0.3, -0.3] * 5
    figures = laoffset.summary(logs(offsets))
    sigma = math.sqrt(10 * 0.09 / 9)
    print(f"sigma {figures['offset_sigma_v'] * 1e3:.4f} mV, expected {sigma:.4f} mV")
    assert figures["samples"] == 10
    assert figures["offset_mean_v"] == pytest.approx(0, abs=1e-12)
    assert figures["offset_sigma_v"] == pytest.approx(sigma * 1e-3, rel=1e-9)
    assert figures["la_offset_v"] == pytest.approx(3 * sigma * 1e-3, rel=1e-9)
    assert figures["out_offset_sigma_v"] == pytest.approx(25 * sigma * 1e-3, rel=1e-9)


def test_sigma_scales_and_ignores_the_mean():
    base = [0.1, -0.4, 0.25, 0.05, -0.2, 0.3, -0.1, 0.0]
    one = laoffset.summary(logs(base))
    doubled = laoffset.summary(logs([2 * value + 5 for value in base]))
    assert doubled["offset_sigma_v"] == pytest.approx(2 * one["offset_sigma_v"], rel=1e-9)
    assert doubled["offset_mean_v"] > one["offset_mean_v"] + 4e-3


def test_missing_or_garbled_figure_fails():
    good = logs([0.1, -0.1] * 4)
    broken = dict(good)
    broken["tt_27C_1v80_sample_3"] = "offset_mv = 0.2\n"
    with pytest.raises(OffsetError, match="sample_3: no out_offset_mv"):
        laoffset.summary(broken)
    broken["tt_27C_1v80_sample_3"] = "offset_mv = 0.2x\nout_offset_mv = 1\n"
    with pytest.raises(OffsetError, match="not a number"):
        laoffset.summary(broken)
    broken["tt_27C_1v80_sample_3"] = "offset_mv = nan\nout_offset_mv = 1\n"
    with pytest.raises(OffsetError, match="not a number"):
        laoffset.summary(broken)
    broken["tt_27C_1v80_sample_3"] = "offset_mv = 0.1\noffset_mv = 0.2\nout_offset_mv = 1\n"
    with pytest.raises(OffsetError, match="twice"):
        laoffset.summary(broken)


def test_too_few_or_identical_samples_fail():
    with pytest.raises(OffsetError, match="at least"):
        laoffset.summary(logs([0.1, -0.1, 0.2]))
    with pytest.raises(OffsetError, match="same offset"):
        laoffset.summary(logs([0.1] * 8, [1.0, 2.0] * 4))


def test_file_round_trip_and_garbled_file(tmp_path):
    figures = laoffset.summary(logs([0.3, -0.3] * 5))
    path = tmp_path / "la_offset.txt"
    laoffset.write(path, figures, "tt_27C_1v80")
    read = laoffset.read(path)
    assert read["la_offset_v"] == pytest.approx(figures["la_offset_v"], rel=1e-6)
    path.write_text(path.read_text().replace("la_offset_v", "la_offset_v 1"))
    with pytest.raises(OffsetError, match="not a key and a number"):
        laoffset.read(path)
    path.write_text("samples 10\nla_offset_v 1e-3\n")
    with pytest.raises(OffsetError, match="generator"):
        laoffset.read(path)
    with pytest.raises(OSError):
        laoffset.read(tmp_path / "absent.txt")

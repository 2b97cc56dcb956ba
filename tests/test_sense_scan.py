"""Sensitivity scan tests."""

import pytest

from conftest import CASES
from hilock import sensescan
from hilock.sensescan import Sample, ScanError, Trial

LOG = (CASES / "sense_sample.log").read_text()


def sample(errors, eye_mv, name="s"):
    return Sample(name=name, errors=errors, bits=254, eye_mv=eye_mv, offset_mv=0.0, cpu_minutes=1.0)


def threshold_trial(threshold, calls):
    """Samples error-free at or above threshold mVppd, one of them failing below it."""
    def trial(launch_mvppd):
        calls.append(launch_mvppd)
        errors = 0 if launch_mvppd >= threshold else 3
        return Trial(launch_mvppd, (sample(0, launch_mvppd), sample(errors, launch_mvppd / 2), sample(0, 9.0)))
    return trial


@pytest.mark.parametrize("threshold", [23.7, 41.2, 11.0])
def test_bisection_brackets_the_threshold(threshold):
    calls = []
    passing, failing, trials = sensescan.bisect_launch(threshold_trial(threshold, calls), 10.0, 60.0, 5)
    print(f"threshold {threshold} mVppd: passes at {passing:.3f}, fails at {failing:.3f}")
    assert failing < threshold <= passing
    assert passing - failing == pytest.approx(50.0 / 32, abs=2e-3)
    assert all(round(value, 3) == value for value in calls)
    assert calls[:2] == [60.0, 10.0] and len(calls) == 7


def test_lower_end_passing_stops_the_search():
    calls = []
    passing, failing, _ = sensescan.bisect_launch(threshold_trial(5.0, calls), 10.0, 60.0, 5)
    assert (passing, failing) == (10.0, None)
    assert calls == [60.0, 10.0]


def test_upper_end_failing_or_bad_bracket_fails():
    with pytest.raises(ScanError, match="upper end"):
        sensescan.bisect_launch(threshold_trial(80.0, []), 10.0, 60.0, 5)
    with pytest.raises(ScanError):
        sensescan.bisect_launch(threshold_trial(20.0, []), 60.0, 10.0, 5)
    with pytest.raises(ScanError):
        sensescan.bisect_launch(threshold_trial(20.0, []), 0.0, 60.0, 5)


@pytest.mark.parametrize("order", [0, 1])
def test_one_errored_sample_fails_the_trial_in_either_order(order):
    samples = [sample(0, 30.0, "a"), sample(2, 31.0, "b")]
    if order:
        samples.reverse()
    trial = Trial(40.0, tuple(samples))
    assert not trial.passed
    assert trial.worst.name == "b"


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_eye_is_the_worst_clean_sample(order):
    samples = [sample(0, 30.0, "a"), sample(0, 12.5, "b")]
    if order:
        samples.reverse()
    trial = Trial(40.0, tuple(samples))
    assert trial.passed
    assert trial.worst.name == "b"


def test_sample_log_is_read():
    found = sensescan.read_sample("tt_27C_1v80 sample 3", LOG, 60.0)
    print(found)
    assert (found.errors, found.bits) == (0, 254)
    assert found.eye_mv == pytest.approx(602.577)
    assert found.offset_mv == pytest.approx(2.137)


def test_bad_sample_logs_fail():
    with pytest.raises(ScanError, match="not 45"):
        sensescan.read_sample("s", LOG, 45.0)
    with pytest.raises(ScanError, match="no eye_mv"):
        sensescan.read_sample("s", "\n".join(line for line in LOG.splitlines() if "eye_mv" not in line), 60.0)
    with pytest.raises(ScanError, match="twice"):
        sensescan.read_sample("s", LOG + "errors = 0\n", 60.0)
    with pytest.raises(ScanError, match="not a number"):
        sensescan.read_sample("s", (CASES / "sense_sample_garbled.log").read_text(), 60.0)
    with pytest.raises(ScanError, match="expected 8"):
        sensescan.trial_from_logs(60.0, {"a": LOG}, 8)


def test_config_gets_the_swing_once():
    text = 'x\ncommand = ".venv/bin/python benches/sense.py"\n'
    assert "--launch-mvppd 32.5\"" in sensescan.scan_config(text, 32.5)
    with pytest.raises(ScanError):
        sensescan.scan_config("x\n", 32.5)

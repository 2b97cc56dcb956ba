"""Run-length droop tests."""

import numpy as np
import pytest

from hilock import droop
from hilock.droop import Run

UI = 800e-12


def decaying_run(bit, tau, level=0.2, length=31):
    """Latch input holding one bit for a run, decaying toward 0 V with time constant tau after a 2-bit rise"""
    time = np.linspace(0, (length + 4) * UI, 20 * (length + 4) + 1)
    sign = 1.0 if bit else -1.0
    rise = np.clip(time / (2 * UI), 0, 1)
    value = sign * level * rise * np.exp(-np.maximum(time - 2 * UI, 0) / tau)
    instants = 2.5 * UI + UI * np.arange(length)
    return time, value, instants


@pytest.mark.parametrize("bit", [1, 0])
def test_known_decay(bit):
    tau = 1.6e-6
    time, value, instants = decaying_run(bit, tau)
    found = droop.run_droop(time, value, instants, Run(bit, 40, 31))
    expected = 1 - np.exp(-30 * UI / tau)
    print(f"run of {bit}s: droop {found.fraction * 100:.4f} %, expected {expected * 100:.4f} %")
    assert found.fraction == pytest.approx(expected, rel=1e-3)
    assert found.peak == pytest.approx(0.2 * np.exp(-0.5 * UI / tau), rel=1e-6)


def test_droop_doubles_with_half_the_time_constant():
    slow = droop.run_droop(*decaying_run(1, 2e-6), Run(1, 0, 31)).fraction
    fast = droop.run_droop(*decaying_run(1, 1e-6), Run(1, 0, 31)).fraction
    print(f"droop {slow * 100:.3f} % at 2 us, {fast * 100:.3f} % at 1 us")
    assert fast / slow == pytest.approx(2, rel=0.02)


def test_rising_level_is_no_droop():
    time, value, instants = decaying_run(1, -50e-6)
    assert droop.run_droop(time, value, instants, Run(1, 0, 31)).fraction == 0


def test_wrong_polarity_fails():
    time, value, instants = decaying_run(1, 1e-6)
    with pytest.raises(ValueError, match="wrong side"):
        droop.run_droop(time, value, instants, Run(0, 0, 31))


def test_instants_must_match_the_run():
    time, value, instants = decaying_run(1, 1e-6)
    with pytest.raises(ValueError, match="30 sampling instants"):
        droop.run_droop(time, value, instants[:30], Run(1, 0, 31))
    with pytest.raises(ValueError, match="outside"):
        droop.run_droop(time, value, instants + 10 * UI, Run(1, 0, 31))


def test_garbled_waveform_fails():
    time, value, instants = decaying_run(1, 1e-6)
    value[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        droop.run_droop(time, value, instants, Run(1, 0, 31))
    with pytest.raises(ValueError):
        droop.run_droop(time[:-1], value[1:] * 0 + 1, instants, Run(1, 0, 31))


def test_worst_in_both_orders():
    small = droop.Droop(Run(1, 0, 31), 0.2, 0.198)
    large = droop.Droop(Run(0, 60, 31), 0.2, 0.196)
    assert droop.worst_droop([small, large]) is large
    assert droop.worst_droop([large, small]) is large
    with pytest.raises(ValueError):
        droop.worst_droop([])


def test_inserted_runs_have_their_length():
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 1, 0]
    result, placed = droop.insert_runs(bits, [Run(0, 8, 5), Run(1, 3, 4)])
    assert result == [0, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 1, 0, 0, 0, 0, 0, 1, 0]
    assert placed == [Run(1, 3, 4), Run(0, 12, 5)]
    assert droop.find_runs(result, 4) == [Run(1, 3, 4)]
    assert droop.find_runs(result, 5) == [Run(0, 12, 5)]


def test_run_that_would_grow_fails():
    with pytest.raises(ValueError, match="join"):
        droop.insert_runs([0, 1, 1, 0], [Run(1, 2, 31)])
    with pytest.raises(ValueError, match="outside"):
        droop.insert_runs([0, 1, 1, 0], [Run(0, 4, 31)])


def test_single_pole_figures():
    print(f"100 kHz: {droop.single_pole_droop(100e3, 31 * UI) * 100:.3f} % at 1.25 GBd, "
          f"{droop.single_pole_droop(100e3, 31 / 1.0625e9) * 100:.3f} % at 1.0625 GBd")
    assert droop.single_pole_droop(100e3, 31 * UI) == pytest.approx(0.0154, abs=2e-4)
    assert droop.single_pole_droop(100e3, 31 / 1.0625e9) == pytest.approx(0.0182, abs=2e-4)
    with pytest.raises(ValueError):
        droop.single_pole_droop(-1, 1e-9)

"""Eye opening tests."""

import numpy as np
import pytest

from conftest import CASES
from hilock.eye import crossings, eye_openings, worst_opening
from hilock.prbs import prbs7
from hilock.spicedata import read_wrdata

SENT = prbs7(200, 0x21)
NAMES = ("v(latch)", "v(clock)")


def case(name="eye_latch_input.txt"):
    data = read_wrdata(CASES / name, NAMES)
    time = data["v(latch)"][0]
    return time, data["v(latch)"][1], crossings(time, data["v(clock)"][1])


def test_known_eye_in_each_phase():
    print("40 bits of PRBS7 at +-40 mV with one weak one and one weak zero in each phase")
    time, value, instants = case()
    lag, openings = eye_openings(time, value, instants, SENT)
    assert lag == 5
    assert len(instants) == 40
    assert [opening.bits for opening in openings] == [20, 20]
    assert openings[0].height == pytest.approx(0.046, abs=1e-9)
    assert openings[0].centre == pytest.approx(0.008, abs=1e-9)
    assert openings[1].height == pytest.approx(0.060, abs=1e-9)
    assert openings[1].centre == pytest.approx(-0.005, abs=1e-9)
    assert openings[0].zero_margin == pytest.approx(0.015, abs=1e-9)
    assert openings[1].zero_margin == pytest.approx(0.025, abs=1e-9)


def test_shifted_offset_moves_the_centre_only():
    time, value, instants = case()
    _, openings = eye_openings(time, value + 0.012, instants, SENT)
    assert openings[0].height == pytest.approx(0.046, abs=1e-9)
    assert openings[0].centre == pytest.approx(0.020, abs=1e-9)
    assert openings[0].zero_margin == pytest.approx(0.003, abs=1e-9)
    assert openings[1].zero_margin == pytest.approx(0.023, abs=1e-9)


def test_swapped_sign_closes_the_eye():
    time, value, instants = case()
    _, openings = eye_openings(time, -value, instants, SENT)
    print(f"inverted: {openings[0].height * 1e3:.1f} and {openings[1].height * 1e3:.1f} mV")
    assert all(opening.height < 0 for opening in openings)
    assert all(opening.zero_margin < 0 for opening in openings)


@pytest.mark.parametrize("first, worst_phase", [(0, 0), (1, 1)])
def test_worst_phase_in_both_orders(first, worst_phase):
    print(f"instants from number {first}, so the weaker eye is phase {worst_phase}")
    time, value, instants = case()
    _, openings = eye_openings(time, value, instants[first:], SENT)
    index, worst = worst_opening(openings)
    assert index == worst_phase
    assert worst.height == pytest.approx(0.046, abs=1e-9)
    assert openings[1 - worst_phase].height == pytest.approx(0.060, abs=1e-9)


def test_sampling_between_instants_is_not_read():
    time, value, instants = case()
    late = instants + 390e-12
    _, openings = eye_openings(time, value, late, SENT)
    print(f"sampled 390 ps late, on the edges: {openings[0].height * 1e3:.1f} mV")
    assert openings[0].height < 0.046


def test_worst_of_unequal_values():
    low, high = eye_openings(*case(), SENT)[1]
    assert worst_opening([high, low])[0] == 1
    assert worst_opening([low, high])[0] == 0
    with pytest.raises(ValueError):
        worst_opening([])


def test_missing_or_garbled_case_fails():
    with pytest.raises(OSError):
        case("eye_latch_input_missing.txt")
    with pytest.raises(ValueError):
        case("eye_latch_input_garbled.txt")


def test_bad_inputs_fail():
    time, value, instants = case()
    with pytest.raises(ValueError, match="outside"):
        eye_openings(time, value, instants + 10e-9, SENT)
    with pytest.raises(ValueError, match="cannot cover"):
        eye_openings(time, value, instants, SENT[:30])
    with pytest.raises(ValueError, match="only ones"):
        eye_openings(time, np.full_like(value, 0.04), instants, [1] * 60)
    with pytest.raises(ValueError, match="increasing"):
        eye_openings(time, value, instants[::-1], SENT)
    with pytest.raises(ValueError):
        eye_openings(time, np.where(time > 5e-9, np.nan, value), instants, SENT)
    with pytest.raises(ValueError, match="0 or 1"):
        eye_openings(time, value, instants, [2] * 60)

"""PRBS7 generator tests."""

import pytest

from hilock.prbs import PERIOD, prbs7


def test_known_start_from_all_ones():
    print("checking the first bits from seed 0x7f")
    assert prbs7(14, 0x7F) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_recurrence_and_period():
    bits = prbs7(3 * PERIOD, 0x5A)
    for index in range(7, len(bits)):
        assert bits[index] == bits[index - 6] ^ bits[index - 7]
    assert bits[PERIOD:2 * PERIOD] == bits[:PERIOD]
    for period in range(1, PERIOD):
        assert bits[period:period + PERIOD] != bits[:PERIOD], f"repeats after {period}"
    assert sum(bits[:PERIOD]) == 64


def test_every_nonzero_word_once():
    bits = prbs7(PERIOD + 6, 0x01)
    words = {int("".join(map(str, bits[index:index + 7])), 2) for index in range(PERIOD)}
    assert words == set(range(1, 128))


def test_seeds_give_shifts_of_one_sequence():
    reference = prbs7(2 * PERIOD, 0x7F)
    for seed in (0x01, 0x40, 0x5A):
        bits = prbs7(PERIOD, seed)
        shifts = [shift for shift in range(PERIOD) if reference[shift:shift + PERIOD] == bits]
        assert len(shifts) == 1


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_seed_out_of_range_fails(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


@pytest.mark.parametrize("seed", [1.5, "7f", None, True])
def test_seed_of_wrong_type_fails(seed):
    with pytest.raises(TypeError):
        prbs7(10, seed)


def test_bad_count_fails():
    with pytest.raises(ValueError):
        prbs7(-1)
    with pytest.raises(ValueError):
        prbs7(2.0)

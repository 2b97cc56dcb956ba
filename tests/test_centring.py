"""Trained centre tests."""

import pytest

from hilock import centring

# Steps of 20, 24 and 30 ps about code 2
TABLE = [500e-12, 520e-12, 544e-12, 574e-12, 600e-12]


def test_local_step_inside_the_table():
    print("the mean of the steps on either side of code 2")
    assert centring.local_step(TABLE, 2) == pytest.approx(27e-12)
    assert centring.local_step(TABLE, 1) == pytest.approx(22e-12)


def test_local_step_at_the_ends():
    print("the one step at either end")
    assert centring.local_step(TABLE, 0) == pytest.approx(20e-12)
    assert centring.local_step(TABLE, 4) == pytest.approx(26e-12)


def test_known_error():
    print("margins 0.30 and 0.24 UI at 800 ps: 24 ps off centre, 27 ps a step at code 2")
    error = centring.centre_error_steps(240e-12, 192e-12, TABLE, 2)
    assert error == pytest.approx(24e-12 / 27e-12)


def test_both_orders():
    print("early-heavy and late-heavy margins of the same spread give the same error")
    forward = centring.centre_error_steps(300e-12, 180e-12, TABLE, 3)
    backward = centring.centre_error_steps(180e-12, 300e-12, TABLE, 3)
    assert forward == backward == pytest.approx(60e-12 / 28e-12)


def test_centred_is_zero():
    print("equal margins sit on the centre")
    assert centring.centre_error_steps(350e-12, 350e-12, TABLE, 1) == 0


@pytest.mark.parametrize("table", [None, [], [500e-12]])
def test_missing_table_fails(table):
    print(f"table {table!r} is refused")
    with pytest.raises(ValueError):
        centring.centre_error_steps(300e-12, 200e-12, table, 0)


@pytest.mark.parametrize("table", [[500e-12, float("nan"), 540e-12], [500e-12, "x", 540e-12]])
def test_garbled_table_fails(table):
    print(f"table {table!r} is refused")
    with pytest.raises(ValueError):
        centring.local_step(table, 1)


def test_falling_table_fails():
    print("a table that falls about the code is refused")
    with pytest.raises(ValueError):
        centring.local_step([500e-12, 520e-12, 510e-12, 505e-12], 2)


@pytest.mark.parametrize("code", [-1, 5, 2.0, True, None])
def test_code_outside_the_table_fails(code):
    print(f"code {code!r} is refused")
    with pytest.raises(ValueError):
        centring.local_step(TABLE, code)


@pytest.mark.parametrize("early, late", [(None, 200e-12), (300e-12, float("inf")), (-10e-12, 200e-12)])
def test_garbled_margin_fails(early, late):
    print(f"margins {early!r} and {late!r} are refused")
    with pytest.raises(ValueError):
        centring.centre_error_steps(early, late, TABLE, 2)

"""Tests of the flow bench's report reading."""

import pytest

from hilock import flowreport

from conftest import CASES

FLOW = CASES / "flow"


def text(name):
    return (FLOW / name).read_text()


def test_known_corner():
    setup, hold = flowreport.slacks(text("timing_slow.log"), "slow")
    print(f"slow: setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(1.2345)
    assert hold == pytest.approx(0.0876)


def test_negative_slack_stays_negative():
    setup, hold = flowreport.slacks(text("timing_negative.log"), "slow")
    assert setup == pytest.approx(-0.412)
    assert hold == pytest.approx(-0.015)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    timed = {"slow": (1.2345, 0.0876), "fast": (4.5011, 0.2140), "mixed": None}
    per_corner = {corner: timed[corner] for corner in order}
    setup, setup_corner, hold, hold_corner = flowreport.worst(per_corner)
    assert (setup, setup_corner) == (1.2345, "slow")
    assert (hold, hold_corner) == (0.0876, "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_fast_corner_worse(order):
    timed = {"slow": (0.8, 0.30), "fast": (-0.2, 0.05)}
    setup, setup_corner, hold, hold_corner = flowreport.worst({corner: timed[corner] for corner in order})
    assert (setup, setup_corner) == (-0.2, "fast")
    assert (hold, hold_corner) == (0.05, "fast")


@pytest.mark.parametrize("name", ["timing_garbled.log", "timing_cut.log", "timing_no_paths.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(flowreport.ReportError):
        flowreport.slacks(text(name), "slow")


def test_no_corner_fails():
    with pytest.raises(flowreport.ReportError):
        flowreport.worst({})


def test_router_takes_last_count():
    assert flowreport.router_violations(text("route.log")) == 3
    with pytest.raises(flowreport.ReportError):
        flowreport.router_violations(text("timing_fast.log"))


def test_drc_report():
    assert flowreport.drc_entries(text("drc_two.rpt")) == 2
    assert flowreport.drc_entries("") == 0
    with pytest.raises(flowreport.ReportError):
        flowreport.drc_entries(text("drc_garbled.rpt"))


def test_antenna_counts():
    assert flowreport.antenna_violations(text("timing_slow.log")) == (0, 0)
    assert flowreport.antenna_violations("Found 3 net violations.\nFound 5 pin violations.\n") == (3, 5)
    with pytest.raises(flowreport.ReportError):
        flowreport.antenna_violations(text("timing_fast.log"))


def test_figures():
    values = flowreport.figures(text("timing_slow.log"), ("cells", "area_um2"))
    assert values == {"cells": 3512, "area_um2": pytest.approx(36120.4)}
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(text("timing_fast.log"), ("cells",))

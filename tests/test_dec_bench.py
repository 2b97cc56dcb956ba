"""Tests of the decision bench's window search."""

import re

import pytest

from conftest import ROOT

# An ideal sampler on each clock edge, read through one flop, so that the bench's latency holds. Its window is
# nearly the whole UI, but its bridges see a threshold crossing only at the next time point, so each edge can move
# by up to the bench's 20 ps step.
SAMPLER = """
.subckt dec_pair dp dn ckp ckn d0p d0n d1p d1n vbn vdd vss
bd dd vss v = v(dp) - v(dn)
bc cc vss v = v(ckp) - v(ckn)
aad [dd cc] [dig ckr] adc0
.model adc0 adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
ainv ckr ckf inv0
.model inv0 d_inverter(rise_delay=1p fall_delay=1p)
aff0 dig ckr NULL NULL q0 nq0 dff0
aff1 dig ckf NULL NULL q1 nq1 dff0
.model dff0 d_dff(clk_delay=20p set_delay=1p reset_delay=1p)
ada [q0 nq0 q1 nq1] [d0p d0n d1p d1n] dac0
.model dac0 dac_bridge(out_low=1.4 out_high=1.8 t_rise=40p t_fall=40p)
.ends dec_pair

.subckt cml2cmos inp inn out outb vdd vss
ro out vss 10k
rb outb vss 10k
.ends cml2cmos
"""

# A sampler that never follows the data
STUCK = SAMPLER.replace("aff0 dig ckr", "aff0 zero ckr").replace("aff1 dig ckf", "aff1 zero ckf").replace(
    "aad [dd cc] [dig ckr] adc0", "aad [dd cc] [dig ckr] adc0\nbzero z vss v = -1\nazero [z] [zero] adc0")


def bench_deck(sampler, clock_delay="400p"):
    """The bench with the stand-ins in place of the kit's cells and the supply that signoff gives"""
    lines = (ROOT / "benches" / "dec.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    out = [lines[0], ".param vdd=1.8", sampler]
    for line in lines[1:]:
        # the bias diode is a kit device
        if line.startswith("xbias"):
            line = "rbias vbn 0 10k"
        if line.startswith(("vclockp", "vclockn")):
            assert "{400p+phase}" in line
            line = line.replace("{400p+phase}", "{" + clock_delay + "+phase}")
        out.append(line)
    return "\n".join(out) + "\n"


def figures(folder):
    text = (folder / "deck.log").read_text()
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    passes = re.findall(r"^pass \d+: phase (\S+) ps, (\S+) mVppd, (\d+) errors", text, re.M)
    print(f"{len(passes)} passes, figures {found}")
    return {name: float(value) for name, value in found.items()}, text


def check_window(values, name, resolution, low, high):
    """The printed width must not exceed the true one, nor fall short of it by more than its resolution."""
    width = values[name]
    spread = values[name.replace("_ps", "_resolution_ps")]
    print(f"{name} {width} ps, resolution {spread} ps, {low} to {high} ps expected")
    assert 0 < spread <= resolution + 1e-6
    assert width <= high and width + spread >= low


def test_window_of_ideal_sampler(ngspice):
    print("ideal sampler, window centred on the bit centre")
    values, text = figures(ngspice(bench_deck(SAMPLER)))
    assert values["bits"] == 254
    assert values["errors_center"] == 0 and values["errors_small"] == 0
    check_window(values, "window_ps", 25, 760, 800)
    check_window(values, "window_small_ps", 12.5, 760, 800)
    assert values["window_center_ps"] == pytest.approx(0, abs=15)
    assert values["decision_window_ui"] == pytest.approx(values["window_small_ps"] / 800, abs=1e-6)
    assert values["passes"] <= 16
    assert "note:" not in text and "warning" not in text


def test_window_found_by_scan_when_start_fails(ngspice):
    print("clock 500 ps late, so the start phase fails and the scan must find the window")
    values, text = figures(ngspice(bench_deck(SAMPLER, clock_delay="900p")))
    assert "note: the start phase has errors" in text
    check_window(values, "window_ps", 25, 760, 800)
    check_window(values, "window_small_ps", 12.5, 760, 800)
    assert values["window_center_ps"] == pytest.approx(-500, abs=15)


def test_no_window_reports_zero(ngspice):
    print("sampler stuck at zero, so every phase fails")
    values, text = figures(ngspice(bench_deck(STUCK)))
    assert "warning: no clock phase of the sweep is error-free" in text
    assert values["window_ps"] == 0 and values["decision_window_ui"] == 0
    assert values["errors_center"] > 0 and values["errors_small"] > 0


def test_search_cut_by_pass_limit_prints_no_window(ngspice):
    print("pass limit of 3, so the search cannot finish and must print no window")
    deck = bench_deck(SAMPLER)
    assert "let pass_limit = 40" in deck
    values, text = figures(ngspice(deck.replace("let pass_limit = 40", "let pass_limit = 3")))
    assert "warning: the search stopped at its limit of 3 passes" in text
    assert "decision_window_ui" not in values and "window_ps" not in values

"""Tests of the jitter budget."""

import math
import shutil

import numpy as np
import pytest

from hilock import jitter_budget as budget

from conftest import CASES

UI = 800e-12
CORNER = "ss_95C_1v71"


def write_instants(path, count=1270, ripple_s=16e-12, period_error=0.0):
    """Instants one a UI with a sinusoidal ripple of ripple_s peak to peak and a small frequency error."""
    index = np.arange(count)
    instants = 5e-6 + index * (UI + period_error) + 0.5 * ripple_s * np.sin(2 * np.pi * index / 127)
    lines = ["kind,time_s"] + [f"instant,{t:.15e}" for t in instants]
    lines += [f"crossing,{t - 0.5 * UI:.15e}" for t in instants[::3]]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def runs(tmp_path):
    """A run folder as signoff leaves it: the model's log, parameters and instants, the margin's and the lane's logs."""
    model = tmp_path / "spec" / "model" / CORNER
    margin = tmp_path / "spec" / "margin" / CORNER
    lane = tmp_path / "spec" / "lane" / CORNER
    for folder in (model, margin, lane):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "jitter" / "lane.log", lane / "command.log")
    shutil.copy(CASES / "jitter" / "model.log", model / "command.log")
    shutil.copy(CASES / "jitter" / "params.txt", model / "params.txt")
    write_instants(model / "model_eye.csv")
    shutil.copy(CASES / "jitter" / "margin.log", margin / "command.log")
    return tmp_path


def replace_line(path, start, text):
    lines = path.read_text().splitlines()
    lines = [text if line.startswith(start) else line for line in lines]
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")


# Lines with known answers

def test_q_at_1e12():
    print("Q at 1e-12 is 7.03, and at 1e-9 is 6.00")
    assert budget.q_factor(1e-12) == pytest.approx(7.034, abs=0.005)
    assert budget.q_factor(1e-9) == pytest.approx(5.998, abs=0.005)
    assert 0.5 * math.erfc(budget.q_factor(1e-12) / math.sqrt(2)) == pytest.approx(1e-12, rel=1e-6)


def test_random_is_both_tails_of_the_rss():
    print("0.01 UI rms alone is 0.1407 UIpp at Q 7.034; with 0.005 of the loop 0.1573")
    assert budget.random_pp(7.034, 0.01, 0.0) == pytest.approx(0.14068, abs=1e-5)
    assert budget.random_pp(7.034, 0.01, 0.005) == pytest.approx(0.15729, abs=1e-5)
    assert budget.random_pp(7.034, 0.005, 0.01) == budget.random_pp(7.034, 0.01, 0.005)


def test_first_order_loop_error_transfer():
    print("G = K / s: |1 - H| and |H| are both 1/sqrt(2) at K / 2 pi, and |1 - H| is 2/sqrt(5) at twice that")
    pd_gain, r, kvco = 5000.0, 10e3, 100e6
    k = pd_gain * r * kvco / budget.F_LOCK
    corner = k / (2 * np.pi)
    gain = budget.open_loop(np.array([corner, 2 * corner, corner / 10]), pd_gain, r, c1=1e3, c2=1e-30, kvco=kvco,
                            delay=0.0)
    error = np.abs(budget.error_transfer(gain))
    assert error[0] == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert abs(gain[0] / (1 + gain[0])) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert error[1] == pytest.approx(2 / math.sqrt(5), rel=1e-6)
    assert error[2] == pytest.approx(0.1 / math.sqrt(1.01), rel=1e-6)


def test_loop_figures_of_a_first_order_loop():
    print("a first-order loop falls to -3.000 dB at 0.9976 K / 2 pi, and has no peaking")
    pd_gain, r, kvco = 5000.0, 10e3, 100e6
    corner = pd_gain * r * kvco / budget.F_LOCK / (2 * np.pi)
    frequency = np.logspace(4, 9, 4000)
    gain = budget.open_loop(frequency, pd_gain, r, c1=1e3, c2=1e-30, kvco=kvco, delay=0.0)
    bandwidth, peak = budget.transfer_figures(frequency, gain / (1 + gain))
    assert bandwidth == pytest.approx(corner * math.sqrt(10 ** 0.3 - 1), rel=2e-4)
    assert peak == pytest.approx(0.0, abs=1e-3)


def test_step_beside_the_code():
    print("the larger step on either side of the trained code, in both orders, and at the ends")
    delays = [0, 20e-12, 50e-12, 60e-12]
    assert budget.code_step(delays, 1) == pytest.approx(30e-12)
    assert budget.code_step(delays, 2) == pytest.approx(30e-12)
    assert budget.code_step(delays, 0) == pytest.approx(20e-12)
    assert budget.code_step(delays, 3) == pytest.approx(10e-12)
    with pytest.raises(budget.BudgetError):
        budget.code_step(delays, 4)


def test_window_offset_on_unequal_steps():
    print("codes 1 to 5 clean on steps of 10, 10, 10, 30, 30 and 30 ps: the centre at 55 ps, code 3 25 ps early")
    delays = [0, 10e-12, 20e-12, 30e-12, 60e-12, 90e-12, 120e-12]
    offset, spread = budget.window_offset(delays, 3, 1, 5)
    assert offset == pytest.approx(-25e-12)
    assert spread == pytest.approx(10e-12)
    offset, _ = budget.window_offset(delays, 4, 1, 5)
    assert offset == pytest.approx(5e-12)
    assert budget.window_offset(delays, 3, 0, 5) is None
    assert budget.window_offset(delays, 3, 1, 6) is None
    with pytest.raises(budget.BudgetError):
        budget.window_offset(delays, 0, 1, 5)


def test_ripple_against_the_data_clock(tmp_path):
    print("16 ps of ripple reads as 16 ps, and a drift of 1 fs a UI over 1269 UI adds to it in either sense")
    write_instants(tmp_path / "eye.csv", ripple_s=16e-12, period_error=0.0)
    assert budget.ripple_pp(budget.read_instants(tmp_path / "eye.csv")) == pytest.approx(16e-12, rel=1e-3)
    for error in (1e-15, -1e-15):
        write_instants(tmp_path / "eye.csv", ripple_s=16e-12, period_error=error)
        ripple = budget.ripple_pp(budget.read_instants(tmp_path / "eye.csv"))
        assert 16.5e-12 < ripple < 16e-12 + 1.27e-12


def test_ripple_refuses_a_missing_instant(tmp_path):
    write_instants(tmp_path / "eye.csv")
    instants = budget.read_instants(tmp_path / "eye.csv")
    with pytest.raises(budget.BudgetError, match="one a UI"):
        budget.ripple_pp(np.delete(instants, 500))


def test_total_of_made_up_figures():
    print("made-up figures: 0.93 UI of margin, |1 - H| 1.08, the code 31 ps off centre, 16 ps of ripple")
    assert budget.close("made_up", 0.93, 7.034, 1.08, -31e-12, 16e-12, loop_rms=0.005).code_ui == pytest.approx(0.0775)
    result = budget.close("made_up", 0.93, 7.034, 1.08, 31e-12, 16e-12, loop_rms=0.005)
    assert result.random_ui == pytest.approx(0.157285, abs=1e-5)
    assert result.sj_ui == pytest.approx(0.216, abs=1e-9)
    assert result.code_ui == pytest.approx(0.0775, abs=1e-9)
    assert result.ripple_ui == pytest.approx(0.02, abs=1e-9)
    assert result.total_ui == pytest.approx(0.470785, abs=1e-5)
    assert result.slack_ui == pytest.approx(0.459215, abs=1e-5)
    assert result.tolerated_uipp == pytest.approx(0.625199, abs=1e-5)


# Whole runs

def test_budget_of_a_run_folder(runs, capsys):
    print("a run folder with the slow corner's parameters, code 17 in the window 4 to 30, 37.7 ps late")
    assert budget.main([str(runs)]) == 0
    out = capsys.readouterr().out
    result = budget.corner_budget([runs], CORNER)
    assert result.margin_ui == 0.9313
    assert result.offset_s == pytest.approx(37.734e-12, rel=1e-4)
    assert result.code_ui == pytest.approx(0.094335, rel=1e-4)
    assert result.details["step"] == pytest.approx(9.5120882e-10 - 9.2690279e-10, rel=1e-6)
    assert result.details["window_offset"][0] == pytest.approx(38.05e-12, abs=0.1e-12)
    assert result.ripple_ui == pytest.approx(0.02, rel=1e-3)
    # The loop's line is the run's jitter_generation_mui of 5.29 mUI, where an allowance of 5 mUI stood before
    assert result.random_ui == pytest.approx(2 * 7.0344 * math.hypot(0.01, 0.00529), rel=1e-4)
    assert result.total_ui == pytest.approx(result.random_ui + result.sj_ui + result.code_ui + result.ripple_ui)
    assert result.slack_ui == pytest.approx(0.9313 - result.total_ui)
    assert 1.0 < result.loop_gain < 1.3
    assert result.details["bandwidth"] / 1e6 == pytest.approx(result.model["jtf_bw_mhz"], rel=0.15)
    assert str(runs / "spec" / "model" / CORNER / "command.log") in out
    assert str(runs / "spec" / "margin" / CORNER / "command.log") in out
    assert "budget_total_ui_ss_95C_1v71 = " in out


def test_loop_jitter_moves_the_random_line(runs):
    print("twice the jitter generation, 10.58 mUI, gives 2 Q rss(0.01, 0.01058) UI")
    replace_line(runs / "spec" / "model" / CORNER / "command.log", "jitter_generation_mui", "jitter_generation_mui = 10.58")
    result = budget.corner_budget([runs], CORNER)
    assert result.random_ui == pytest.approx(2 * 7.0344 * math.hypot(0.01, 0.01058), rel=1e-4)


def test_budget_that_does_not_close(runs, capsys):
    print("a margin of 0.3 UI leaves the budget short, which must fail")
    replace_line(runs / "spec" / "margin" / CORNER / "command.log", "cpm_ui", "cpm_ui = 0.3")
    assert budget.main([str(runs)]) == 1
    assert "does not close" in capsys.readouterr().err


@pytest.mark.parametrize("start, text", [("jtol_uipp", "jtol_uipp = 0.49x"), ("code", "code = nan"),
                                         ("status", "status = 5"),
                                         ("jitter_generation_mui", "jitter_generation_mui = 0")])
def test_garbled_model_log(runs, capsys, start, text):
    print(f"model log with {text!r} must fail")
    replace_line(runs / "spec" / "model" / CORNER / "command.log", start, text)
    assert budget.main([str(runs)]) != 0
    assert "jitter_budget:" in capsys.readouterr().err


@pytest.mark.parametrize("bench, start", [("model", "jtol_uipp"), ("model", "jitter_generation_mui"),
                                          ("model", "model: model: Kvco"),
                                          ("model", "model: model: jitter transfer at 10.00"),
                                          ("model", "model: train: band"),
                                          ("margin", "cpm_ui")])
def test_missing_figure(runs, capsys, bench, start):
    print(f"{bench} log without {start!r} must fail")
    path = runs / "spec" / bench / CORNER / "command.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(start)) + "\n")
    assert budget.main([str(runs)]) != 0
    assert "jitter_budget:" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["params.txt", "model_eye.csv", "command.log"])
def test_missing_file(runs, name):
    print(f"a model run without {name} must fail")
    (runs / "spec" / "model" / CORNER / name).unlink()
    assert budget.main([str(runs)]) != 0


def test_missing_folder_and_corner(runs, tmp_path):
    print("a run folder that does not exist, and a corner with no run, must fail")
    assert budget.main([str(tmp_path / "nowhere")]) != 0
    assert budget.main([str(runs), "--corner", "tt_27C_1v80"]) != 0


def test_two_runs_of_one_corner(runs, tmp_path):
    print("the same corner in two run folders is ambiguous, which must fail")
    other = tmp_path / "other"
    shutil.copytree(runs / "spec", other / "spec")
    assert budget.main([str(runs), str(other)]) != 0


# Lane run

def test_lane_smaller_than_the_model(runs):
    print("the lane 18.8 ps off centre and drifting 0.0012 UI: the model's 37.7 ps and ripple stand")
    result = budget.corner_budget([runs], CORNER, with_lane=True)
    assert result.details["lane_offset"] == pytest.approx(18.8e-12, rel=1e-6)
    assert result.offset_s == pytest.approx(37.734e-12, rel=1e-4)
    assert result.ripple_ui == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("early, late", [(0.370, 0.569), (0.569, 0.370)])
def test_lane_larger_than_the_model(runs, early, late):
    print(f"the lane at {early} early and {late} late, 79.6 ps off centre either way, drifting 0.0279 UI")
    path = runs / "spec" / "lane" / CORNER / "command.log"
    replace_line(path, "margin_early_ui", f"margin_early_ui = {early}")
    replace_line(path, "margin_late_ui", f"margin_late_ui = {late}")
    replace_line(path, "drift_ui", "drift_ui = -0.0279")
    result = budget.corner_budget([runs], CORNER, with_lane=True)
    assert result.code_ui == pytest.approx(0.199, rel=1e-6)
    assert result.ripple_ui == pytest.approx(0.0279, rel=1e-6)
    assert budget.corner_budget([runs], CORNER).code_ui == pytest.approx(0.094335, rel=1e-4)


@pytest.mark.parametrize("start, text", [("start_code", "start_code = 16"), ("errors", "errors = 3"),
                                         ("drift_ui", "drift_ui = ?")])
def test_lane_that_must_fail(runs, start, text):
    print(f"lane log with {text!r} must fail")
    replace_line(runs / "spec" / "lane" / CORNER / "command.log", start, text)
    assert budget.main([str(runs), "--lane"]) != 0
    assert budget.main([str(runs)]) == 0


def test_lane_asked_for_and_missing(runs):
    print("--lane without a lane run must fail")
    (runs / "spec" / "lane" / CORNER / "command.log").unlink()
    assert budget.main([str(runs), "--lane"]) != 0

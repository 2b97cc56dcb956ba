"""Tests of the CPU table of signoff's folders."""

import pytest

from hilock.cputable import main, read_minutes, runs, table


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def signoff_folder(tmp_path):
    folder = tmp_path / "hilock"
    write(folder / "spec/lane/tt_27C_1v80/command.log", "lane: compared\ncpu_minutes = 12.5\n")
    write(folder / "spec/lane/tt_27C_1v80/lane.log", "cpu_minutes = 99\n")
    write(folder / "spec/delay/ss_95C_1v71/run.log", "min_step_ps = 21\ncpu_minutes = 0.75\n")
    write(folder / "faults/lpf_resistor_half/spec/model/ff_n40C_1v89/command.log", "cpu_minutes = 3.25\n")
    write(folder / "spec/vco/tt_27C_1v80/run.log", "cover_pct = 7\n")
    return folder


def test_runs_and_total(signoff_folder):
    print("three runs with figures and one without: the total is the sum of the three")
    found = {(run.where, run.bench, run.point): run.minutes for run in runs(signoff_folder)}
    assert found == {("hilock", "lane", "tt_27C_1v80"): 12.5, ("hilock", "delay", "ss_95C_1v71"): 0.75,
                     ("hilock/faults/lpf_resistor_half", "model", "ff_n40C_1v89"): 3.25,
                     ("hilock", "vco", "tt_27C_1v80"): None}
    lines = []
    assert table([signoff_folder], lines.append) == pytest.approx(16.5)
    assert any("not printed" in line and "vco" in line for line in lines)


def test_two_folders_add(signoff_folder, tmp_path):
    print("a second folder adds its own runs")
    other = tmp_path / "hilock_dec"
    write(other / "spec/dec/tt_27C_1v80/run.log", "cpu_minutes = 4\n")
    assert table([signoff_folder, other], lambda line: None) == pytest.approx(20.5)
    assert table([other, signoff_folder], lambda line: None) == pytest.approx(20.5)


def test_last_figure_wins(tmp_path):
    print("a run that printed its CPU twice counts the last")
    log = tmp_path / "run.log"
    log.write_text("cpu_minutes = 1\ncpu_minutes = 2.5\n")
    assert read_minutes(log) == 2.5


@pytest.mark.parametrize("text", ["cpu_minutes = many\n", "cpu_minutes = nan\n", "cpu_minutes = -1\n"])
def test_garbled_figure(tmp_path, text):
    print(f"a garbled figure fails: {text.strip()}")
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        read_minutes(log)


def test_no_runs(tmp_path):
    print("a folder without bench runs fails, and so does a missing one")
    (tmp_path / "empty").mkdir()
    assert main([str(tmp_path / "empty")]) == 1
    assert main([str(tmp_path / "missing")]) == 1


def test_main_prints_total(signoff_folder, capsys):
    print("the command prints the total as a figure")
    assert main([str(signoff_folder)]) == 0
    assert "total_cpu_minutes = 16.5" in capsys.readouterr().out

"""Tests of the shared results of identical decks."""

import shutil

import pytest

from hilock import deckcache, spicerun


def divider(include, ratio_file="divider.dat"):
    return "\n".join([
        "* divider",
        f".include {include}",
        "vin in 0 1.0",
        "xtop in out part",
        "rbottom out 0 3k",
        ".control",
        "set num_threads=1",
        "op",
        "let out = v(out)",
        "echo \"out = $&out\"",
        f"wrdata {ratio_file} out",
        ".endc",
        ".end",
    ])


def part(folder, resistance):
    path = folder / "part.spice"
    path.write_text(f".subckt part a b\nr1 a b {resistance}\n.ends\n")
    return path


@pytest.fixture
def folders(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is missing, and the deck cache cannot be tested without it")
    made = {name: tmp_path / name for name in ("one", "two", "cache")}
    for folder in made.values():
        folder.mkdir()
    return made


# Keys

def test_same_content_at_another_path_gives_the_same_key(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = deckcache.deck_key(divider(part(tmp_path / "a", "1k")), "")
    second = deckcache.deck_key(divider(part(tmp_path / "b", "1k")), "")
    assert first == second


def test_comment_lines_of_an_include_do_not_change_the_key(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = part(tmp_path / "a", "1k")
    second = part(tmp_path / "b", "1k")
    first.write_text("* The cells of bench model\n" + first.read_text())
    second.write_text("* The cells of bench lane\n" + second.read_text())
    assert deckcache.deck_key(divider(first), "") == deckcache.deck_key(divider(second), "")


def test_changed_include_gives_another_key(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = deckcache.deck_key(divider(part(tmp_path / "a", "1k")), "")
    second = deckcache.deck_key(divider(part(tmp_path / "b", "2k")), "")
    assert first != second


def test_changed_start_up_file_gives_another_key(tmp_path):
    deck = divider(part(tmp_path, "1k"))
    assert deckcache.deck_key(deck, "set num_threads=1\n") != deckcache.deck_key(deck, "set num_threads=2\n")


def test_missing_include_fails(tmp_path):
    with pytest.raises(deckcache.DeckCacheError):
        deckcache.deck_key(divider(tmp_path / "absent.spice"), "")


def test_output_outside_the_work_folder_fails(tmp_path):
    with pytest.raises(deckcache.DeckCacheError):
        deckcache.outputs(divider(part(tmp_path, "1k"), ratio_file="../elsewhere.dat"))


# Runs

def test_second_identical_deck_takes_the_first_result(folders):
    messages = []
    first_logs, first_cpu = deckcache.run_all({"div": divider(part(folders["one"], "1k"))}, folders["one"],
                                              log=messages.append, cache=folders["cache"])
    second_logs, second_cpu = deckcache.run_all({"div": divider(part(folders["two"], "1k"))}, folders["two"],
                                                log=messages.append, cache=folders["cache"])
    assert spicerun.printed(first_logs["div"], "out") == pytest.approx(0.75, abs=1e-6)
    assert spicerun.printed(second_logs["div"], "out") == pytest.approx(0.75, abs=1e-6)
    assert messages[0].startswith("ran div") and messages[1].startswith("took div")
    assert second_cpu["div"] == 0.0
    assert (folders["two"] / "divider.dat").read_text() == (folders["one"] / "divider.dat").read_text()
    assert (folders["two"] / "div.log").is_file()


def test_changed_circuit_runs_again(folders):
    messages = []
    deckcache.run_all({"div": divider(part(folders["one"], "1k"))}, folders["one"], log=messages.append,
                      cache=folders["cache"])
    logs, _ = deckcache.run_all({"div": divider(part(folders["two"], "3k"))}, folders["two"], log=messages.append,
                                cache=folders["cache"])
    assert messages[1].startswith("ran div")
    assert spicerun.printed(logs["div"], "out") == pytest.approx(0.5, abs=1e-6)


def test_failed_deck_fails_and_is_not_stored(folders):
    broken = divider(part(folders["one"], "1k")).replace("let out = v(out)", "let out = v(nowhere)")
    for folder in (folders["one"], folders["two"]):
        with pytest.raises(spicerun.SimulationError):
            deckcache.run_all({"div": broken}, folder, log=lambda message: None, cache=folders["cache"])
    assert not [entry for entry in folders["cache"].iterdir() if entry.is_dir()]


def test_garbled_stored_time_fails(folders):
    deck = divider(part(folders["one"], "1k"))
    deckcache.run_all({"div": deck}, folders["one"], log=lambda message: None, cache=folders["cache"])
    entry = next(entry for entry in folders["cache"].iterdir() if entry.is_dir())
    (entry / "cpu.txt").write_text("not a time\n")
    with pytest.raises(deckcache.DeckCacheError):
        deckcache.run_all({"div": divider(part(folders["two"], "1k"))}, folders["two"], log=lambda message: None,
                          cache=folders["cache"])

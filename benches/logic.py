#!/usr/bin/env python3
"""Logic bench: the RTL and the C training closed around the lane model, and the reset test."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "hilock_model"
CORNERS = ("tt_27C_1v80", "ss_95C_1v71", "ff_n40C_1v89")
MEASURED = ROOT / "tests" / "cases"

# Result codes of the sequencer
LOCKED = 2
NO_REF_EDGES = 3
NO_ERROR_FREE = 5
LOST_LOCK = 6
LOST_SIGNAL = 7

# Ring bands and the rate-0 ring frequency
BANDS = 8
TARGET_HZ = 625e6

# Longest training of one attempt in words, from the sequencer's default time-outs, and in bits
CODES = 64
ATTEMPT_WORDS = 1024 + BANDS * (1024 + 64) + 2 * (10000 + 1024) + 256 + 22 * 134 + 3 * CODES + 1024
WORD_BITS = 16
ATTEMPTS = 3

# Words of the model's watch cases: locked before the event, most to a flag, and locked with the reference off by 100 ppm
# The quiet cases run the whole lane at bit level, 1.6 million bits each, because the model steps about 200,000 bits
# a CPU second and the six of them take under a CPU minute.
WATCH_BEFORE = 2048
WATCH_LIMIT = 8192
QUIET_WORDS = 100_000
WATCH_BITS = ATTEMPT_WORDS * WORD_BITS + (WATCH_BEFORE + WATCH_LIMIT + 64) * WORD_BITS
QUIET_BITS = ATTEMPT_WORDS * WORD_BITS + (QUIET_WORDS + 64) * WORD_BITS

# Ring tables moved so that the band search ends at one end of the range
# The lowest band already runs above 625 MHz at vmid, or the highest still runs below it. Each reaches
# 625 MHz halfway between vmid and the end of its timed points, because a band timed only about vmid
# must not be driven beyond them.
END_BANDS = {
    "band_lowest": 0,
    "band_highest": BANDS - 1,
}

# Cases: name, the model's case, expected result, corners, most model bits, expected band
CASES = [
    ("lock", "lock", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS, None),
    ("reset_in_search", "reset_in_search", LOCKED, CORNERS, 2 * ATTEMPT_WORDS * WORD_BITS, None),
    ("top_band", "top_band", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS, None),
    ("band_lowest", "lock", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS, 0),
    ("band_highest", "lock", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS, BANDS - 1),
    ("no_ref", "no_ref", NO_REF_EDGES, CORNERS, ATTEMPTS * 4096 * WORD_BITS, None),
    ("dead_zeros", "dead_zeros", NO_ERROR_FREE, CORNERS, ATTEMPTS * ATTEMPT_WORDS * WORD_BITS, None),
    ("dead_ones", "dead_ones", NO_ERROR_FREE, CORNERS, ATTEMPTS * ATTEMPT_WORDS * WORD_BITS, None),
    ("no_error_free", "no_error_free", NO_ERROR_FREE, CORNERS, ATTEMPTS * ATTEMPT_WORDS * WORD_BITS, None),
    ("bus_unmapped", "bus_unmapped", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS, None),
    ("bus_readonly", "bus_readonly", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS, None),
    ("discard_zero", "discard_zero", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS, None),
    ("both_edges", "lock", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS, None),
    ("dead_input", "dead_input", LOCKED, CORNERS, WATCH_BITS, None),
    ("ref_stop", "ref_stop", LOCKED, CORNERS, WATCH_BITS, None),
    ("ref_step", "ref_step", LOCKED, CORNERS, WATCH_BITS, None),
    ("ppm_high", "ppm_high", LOCKED, CORNERS, QUIET_BITS, None),
    ("ppm_low", "ppm_low", LOCKED, CORNERS, QUIET_BITS, None),
]

# Cases whose flag after lock is timed, with the result they must end in, and those that must raise no flag
WATCHED = {"dead_input": LOST_SIGNAL, "ref_stop": LOST_LOCK, "ref_step": LOST_LOCK}
QUIET = ("ppm_high", "ppm_low")

ENDED = re.compile(r"training ended (\w+) at ([0-9.]+) us, (\d+) model bits")
TRAINED = re.compile(r"^train: band (\d+), code (\d+), window (\d+) to (\d+)", re.MULTILINE)
READ_CORNER = re.compile(r"^model: parameters of corner (\S+) from ", re.MULTILINE)


class ParameterError(Exception):
    pass


def check_parameters(path, corner):
    """Have the model read a corner's measured set, and raise ParameterError unless it takes it."""
    if not path.is_file():
        raise ParameterError(f"{corner}: no measured parameter set, {path} is missing")
    result = subprocess.run([str(MODEL), f"+params={path}", "+check_params"], cwd=ROOT, capture_output=True,
                            text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or not re.search(r"^params_ok = 1$", text, re.MULTILINE):
        reasons = [line.split(": ", 2)[-1].strip() for line in text.splitlines() if line.startswith("params: ")]
        detail = "; ".join(reasons[:4]) or (text.strip().splitlines() or ["no output"])[-1]
        raise ParameterError(f"{corner}: the model refused {path} ({detail})")
    named = READ_CORNER.findall(text)
    if named != [corner]:
        raise ParameterError(f"{corner}: {path} names corner {named[0] if named else 'none'}")


def table_at(points, values, x):
    """Interpolate a ring table linearly at x between its timed points (a dash marks one not timed)."""
    timed = [(point, float(value)) for point, value in zip(points, values) if value != "-"]
    for (low, low_value), (high, high_value) in zip(timed, timed[1:]):
        if low <= x <= high:
            return low_value + (x - low) / (high - low) * (high_value - low_value)
    raise ParameterError(f"vmid {x} V lies outside the timed points of the ring table")


def end_band_set(source, corner, case, band, folder):
    """Write a copy of a set with every ring table scaled so that one band runs at 625 MHz halfway between
    vmid and its lowest timed point (band 0) or its highest (any other band)."""
    lines = source.read_text().splitlines()
    values = {}
    for line in lines:
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = words[1:]
    name = f"vco_freq_b{band}"
    if name not in values or "vco_vctrl" not in values or "vmid" not in values:
        raise ParameterError(f"{source} has no {name}, vco_vctrl or vmid to move")
    points = [float(value) for value in values["vco_vctrl"]]
    timed = [point for point, value in zip(points, values[name]) if value != "-"]
    vmid = float(values["vmid"][0])
    if not timed or not timed[0] < vmid < timed[-1]:
        raise ParameterError(f"{source}: {name} is not timed on both sides of vmid")
    at = (timed[0] + vmid) / 2 if band == 0 else (vmid + timed[-1]) / 2
    scale = TARGET_HZ / table_at(points, values[name], at)
    frequency = scale * table_at(points, values[name], vmid)

    written = [f"# Written by benches/logic.py for the case {case}: every ring table of {source.name} scaled by "
               f"{scale:.6f}, so band {band} runs at 625 MHz at {at:.4f} V and {frequency / 1e6:.1f} MHz at vmid"]
    for line in lines:
        words = line.split()
        if words and re.fullmatch(r"vco_freq_b\d+", words[0]):
            line = " ".join([words[0]] + [value if value == "-" else f"{float(value) * scale:.8g}"
                                          for value in words[1:]])
        written.append(line)
    path = folder / f"model_params_{case}_{corner}.txt"
    path.write_text("\n".join(written) + "\n")
    return path


def delays_of(path):
    """Return the dly_dec table of a parameter set."""
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == "dly_dec":
            return [float(word) for word in words[1:]]
    raise ParameterError(f"{path} has no dly_dec table")


def centre_in_delay(delays, first, last):
    """Code of first to last whose delay lies nearest the middle of theirs, the lower one on a tie."""
    if not 0 <= first <= last < len(delays):
        raise ValueError(f"window {first} to {last} lies outside a table of {len(delays)} codes")
    middle = (delays[first] + delays[last]) / 2
    return min(range(first, last + 1), key=lambda code: (abs(delays[code] - middle), code))


def loss_rows(watched, quiet):
    """Largest words to a flag and the count of false flags, or None when any case gave no figure."""
    if not watched or not quiet or None in watched or None in quiet:
        return None
    return max(watched), sum(quiet)


def figure(text, name):
    values = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
    return int(values[-1]) if len(values) == 1 else None


def run_case(case, params, corner, folder):
    """Run one case of the model and return (passed, reason, figures of the watch)."""
    name, model_case, expected, _, bit_limit, expected_band = case
    if name in END_BANDS:
        params = end_band_set(params, corner, name, END_BANDS[name], folder)
    log = folder / f"logic_{name}_{corner}.log"
    command = [str(MODEL), f"+params={params}", f"+case={model_case}", "+seed=1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        tail = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        return False, f"the model exited {result.returncode}: {tail[0]}", {}

    status = figure(text, "status")
    case_pass = figure(text, "case_pass")
    ended = ENDED.findall(text)
    if status is None or case_pass is None or len(ended) != 1:
        return False, "the model printed no single status, case_pass or training end", {}
    _, time_us, bits = ended[0]

    # Take the watch's figure first, so that a failed case still reports it
    figures = {}
    if name in WATCHED:
        figures["loss_words"] = figure(text, "loss_words")
        if figures["loss_words"] is None:
            return False, "the model printed no single loss_words", {}
    if name in QUIET:
        figures["false_flags"] = figure(text, "false_flags")
        if figures["false_flags"] is None:
            return False, "the model printed no single false_flags", {}
    if status != expected:
        return False, f"status {status}, expected {expected}", figures
    if case_pass != 1:
        return False, "the model's own check failed", figures
    if name in WATCHED and figure(text, "loss_result") != WATCHED[name]:
        return False, f"result {figure(text, 'loss_result')} after the event, expected {WATCHED[name]}", figures
    if int(bits) > bit_limit:
        return False, f"ended after {bits} model bits, over the time-out of {bit_limit}", figures

    # Check that a lock ends at the centre in delay of the longest error-free window, in the expected band
    detail = ""
    if expected == LOCKED:
        trained = TRAINED.findall(text)
        if not trained:
            return False, "the training reported no band, code and window", figures
        band, code, first, last = (int(value) for value in trained[-1])
        try:
            centre = centre_in_delay(delays_of(params), first, last)
        except ValueError as error:
            return False, str(error), figures
        if code != centre:
            return False, f"code {code} is not the centre in delay {centre} of the window {first} to {last}", figures
        if expected_band is not None and band != expected_band:
            return False, f"locked in band {band}, expected band {expected_band}", figures
        if name == "both_edges" and not 0 < first <= last < CODES - 1:
            return False, f"the window {first} to {last} reaches an end of the line", figures
        detail = f", band {band}, code {code} in {first} to {last}"
    for key, value in figures.items():
        detail += f", {key.replace('_', ' ')} {value}"
    return True, f"status {status} after {float(time_us):.1f} us, {bits} bits{detail}", figures


def reset_test(folder):
    """Run the Icarus reset test and return its count of unknown output bits, or None."""
    result = subprocess.run(["sh", "tests/logic/reset_test.sh", ".", str(folder / "reset")], cwd=ROOT,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "logic_reset.log").write_text(text)
    count = figure(text, "reset_unknown_bits")
    print(f"logic: reset test in Icarus, {count if count is not None else 'no'} unknown output bits", flush=True)
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=MEASURED,
                        help="folder of the measured sets model_params_CORNER.txt (default tests/cases)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0

    # Refuse to run without the model or every corner's measured set
    # A case that runs and ends in the wrong state is a counted failure, but a bench that cannot run
    # at all must not read as a count.
    if not MODEL.is_file():
        print(f"logic: {MODEL.relative_to(ROOT)} is missing; build it with make model", file=sys.stderr)
        return 1
    sets = {}
    problems = []
    for corner in CORNERS:
        path = (args.params / f"model_params_{corner}.txt").resolve()
        try:
            check_parameters(path, corner)
        except ParameterError as error:
            problems.append(str(error))
            continue
        sets[corner] = path
        print(f"logic: {corner} parameters from {path}", flush=True)
    if problems:
        for problem in problems:
            print(f"logic: {problem}", file=sys.stderr)
        print("logic: stopped, every corner needs its own measured set (make model-params)", file=sys.stderr)
        return 1

    # Run every case at its corners
    loss_words = []
    false_flags = []
    for case in CASES:
        name, _, _, corners, _, _ = case
        for corner in corners:
            try:
                passed, reason, figures = run_case(case, sets[corner], corner, folder)
            except ParameterError as error:
                passed, reason, figures = False, str(error), {}
            failures += 0 if passed else 1
            print(f"logic: {name} at {corner}: {'pass' if passed else 'FAIL'}, {reason}", flush=True)
            if name in WATCHED:
                loss_words.append(figures.get("loss_words"))
            if name in QUIET:
                false_flags.append(figures.get("false_flags"))

    unknown = reset_test(folder)
    print(f"failures = {failures}")
    if unknown is None:
        print("logic: the reset test printed no count", file=sys.stderr)
        return 1
    print(f"reset_unknown_bits = {unknown}")

    # Print the watch's rows only when every watch case gave its figure
    rows = loss_rows(loss_words, false_flags)
    if rows is None:
        print("logic: a watch case gave no figure, so the loss rows have none", file=sys.stderr)
    else:
        print(f"loss_of_lock_words = {rows[0]}")
        print(f"loss_of_lock_false_flags = {rows[1]}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Logic bench: the RTL and the C training closed around the lane model, and the reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "hilock_model"
CORNERS = ("tt_27C_1v80", "ss_95C_1v71", "ff_n40C_1v89")

# Development parameters of the model, used where a corner's measured set is missing
DEVELOPMENT_PARAMS = ROOT / "tests" / "cases" / "model_params_valid.txt"

# Result codes of the sequencer
LOCKED = 2
NO_REF_EDGES = 3
NO_ERROR_FREE = 5

# Longest training of one attempt in words, from the sequencer's default time-outs, and in bits
ATTEMPT_WORDS = 1024 + 4 * (1024 + 64) + 2 * (10000 + 1024) + 256 + 32 * 128 + 1024
WORD_BITS = 16
ATTEMPTS = 3

# Cases: expected result, corners, and the most model bits the training may take
CASES = [
    ("lock", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS),
    ("reset_in_search", LOCKED, CORNERS, 2 * ATTEMPT_WORDS * WORD_BITS),
    ("top_band", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS),
    ("no_ref", NO_REF_EDGES, CORNERS, ATTEMPTS * 4096 * WORD_BITS),
    ("dead_zeros", NO_ERROR_FREE, CORNERS, ATTEMPTS * ATTEMPT_WORDS * WORD_BITS),
    ("dead_ones", NO_ERROR_FREE, CORNERS, ATTEMPTS * ATTEMPT_WORDS * WORD_BITS),
    ("no_error_free", NO_ERROR_FREE, CORNERS, ATTEMPTS * ATTEMPT_WORDS * WORD_BITS),
    ("bus_unmapped", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS),
    ("bus_readonly", LOCKED, CORNERS, ATTEMPT_WORDS * WORD_BITS),
]

ENDED = re.compile(r"training ended (\w+) at ([0-9.]+) us, (\d+) model bits")
TRAINED = re.compile(r"^train: band (\d+), code (\d+), window (\d+) to (\d+)", re.MULTILINE)


def parameters(corner):
    """Return the parameter file for a corner and where it came from."""
    measured = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
    if measured.is_file():
        return measured, "measured"
    if DEVELOPMENT_PARAMS.is_file():
        return DEVELOPMENT_PARAMS, "development set"
    return None, "missing"


def figure(text, name):
    values = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
    return int(values[-1]) if len(values) == 1 else None


def run_case(name, expected, corner, bit_limit, folder):
    """Run one case of the model and return (passed, reason)."""
    params, source = parameters(corner)
    if params is None:
        return False, f"no parameter file for {corner}"
    log = folder / f"logic_{name}_{corner}.log"
    command = [str(MODEL), f"+params={params}", f"+case={name}", "+seed=1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        tail = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        return False, f"the model exited {result.returncode} ({source} parameters): {tail[0]}"

    status = figure(text, "status")
    case_pass = figure(text, "case_pass")
    ended = ENDED.findall(text)
    if status is None or case_pass is None or len(ended) != 1:
        return False, "the model printed no single status, case_pass or training end"
    _, time_us, bits = ended[0]
    if status != expected:
        return False, f"status {status}, expected {expected} ({source} parameters)"
    if case_pass != 1:
        return False, f"the model's own check failed ({source} parameters)"
    if int(bits) > bit_limit:
        return False, f"ended after {bits} model bits, over the time-out of {bit_limit}"

    # Check that a lock ends at the centre of the longest error-free run
    detail = ""
    if expected == LOCKED:
        trained = TRAINED.findall(text)
        if not trained:
            return False, "the training reported no band, code and window"
        band, code, first, last = (int(value) for value in trained[-1])
        if not first <= last or code != first + (last - first) // 2:
            return False, f"code {code} is not the centre of the window {first} to {last}"
        detail = f", band {band}, code {code} in {first} to {last}"
    return True, f"status {status} after {float(time_us):.1f} us, {bits} bits{detail} ({source} parameters)"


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
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0

    # Refuse to run without the model or a parameter set
    # A case that runs and ends in the wrong state is a counted failure, but a bench that cannot run
    # at all must not read as a count.
    if not MODEL.is_file():
        print(f"logic: {MODEL.relative_to(ROOT)} is missing; build it with make model", file=sys.stderr)
        return 1
    for corner in CORNERS:
        params, source = parameters(corner)
        if params is None:
            print(f"logic: no parameter file for {corner}", file=sys.stderr)
            return 1
        print(f"logic: {corner} parameters from {params.relative_to(ROOT)} ({source})", flush=True)

    # Run every case at its corners
    for name, expected, corners, bit_limit in CASES:
        for corner in corners:
            passed, reason = run_case(name, expected, corner, bit_limit, folder)
            failures += 0 if passed else 1
            print(f"logic: {name} at {corner}: {'pass' if passed else 'FAIL'}, {reason}", flush=True)

    unknown = reset_test(folder)
    print(f"failures = {failures}")
    if unknown is None:
        print("logic: the reset test printed no count", file=sys.stderr)
        return 1
    print(f"reset_unknown_bits = {unknown}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

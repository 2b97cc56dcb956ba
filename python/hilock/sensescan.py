"""Lowest launched swing with every mismatch sample error-free."""

import argparse
import csv
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^(errors|bits|eye_mv|offset_mv|launch_mvppd|cpu_minutes)\s*=\s*(\S+)\s*$", re.M)
COMMAND = '.venv/bin/python benches/sense.py"'


class ScanError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    name: str
    errors: int
    bits: int
    eye_mv: float
    offset_mv: float
    cpu_minutes: float


@dataclass(frozen=True)
class Trial:
    launch_mvppd: float
    samples: tuple

    @property
    def passed(self):
        return all(sample.errors == 0 for sample in self.samples)

    @property
    def worst(self):
        """The sample with the most errors, or else the smallest eye; the first wins a tie."""
        return min(self.samples, key=lambda sample: (-sample.errors, sample.eye_mv))


def read_sample(name, text, launch_mvppd):
    """Figures of one sample's log, each printed exactly once."""
    found = {}
    for key, value in FIGURE.findall(text):
        if key in found:
            raise ScanError(f"{name}: {key} printed twice")
        found[key] = value
    missing = {"errors", "bits", "eye_mv", "offset_mv", "launch_mvppd", "cpu_minutes"} - set(found)
    if missing:
        raise ScanError(f"{name}: no {', '.join(sorted(missing))} printed")
    try:
        sample = Sample(name=name, errors=int(found["errors"]), bits=int(found["bits"]), eye_mv=float(found["eye_mv"]),
                        offset_mv=float(found["offset_mv"]), cpu_minutes=float(found["cpu_minutes"]))
        launched = float(found["launch_mvppd"])
    except ValueError:
        raise ScanError(f"{name}: a figure is not a number") from None
    if sample.errors < 0 or sample.bits <= 0 or sample.errors > sample.bits:
        raise ScanError(f"{name}: {sample.errors} errors in {sample.bits} bits")
    if abs(launched - launch_mvppd) > 1e-9 * launch_mvppd:
        raise ScanError(f"{name}: ran at {launched} mVppd, not {launch_mvppd}")
    return sample


def trial_from_logs(launch_mvppd, logs, count):
    """Trial of exactly count samples from {name: log text}."""
    if len(logs) != count:
        raise ScanError(f"{len(logs)} sample logs at {launch_mvppd} mVppd, expected {count}")
    return Trial(launch_mvppd, tuple(read_sample(name, text, launch_mvppd) for name, text in sorted(logs.items())))


def bisect_launch(trial, low, high, steps):
    """Lowest launched swing, within [low, high], at which trial(swing).passed holds.

    high must pass. A low that passes ends the search there. Otherwise each of at most
    steps trials halves the bracket, each middle rounded to 1 uV. Returns (passing, failing, trials) with failing None
    when low passed.
    """
    if not 0 < low < high:
        raise ScanError(f"bracket {low} to {high} mVppd is not increasing from above zero")
    if steps < 0:
        raise ScanError(f"{steps} steps")
    trials = [trial(high)]
    if not trials[-1].passed:
        raise ScanError(f"{trials[-1].worst.errors} errors in {trials[-1].worst.name} at the upper end, {high} mVppd")
    trials.append(trial(low))
    if trials[-1].passed:
        return low, None, trials

    # Halve the bracket
    passing, failing = high, low
    for _ in range(steps):
        # Round to what the bench is told and prints back
        middle = round((passing + failing) / 2, 3)
        trials.append(trial(middle))
        if trials[-1].passed:
            passing = middle
        else:
            failing = middle
    return passing, failing, trials


def scan_config(config_text, launch_mvppd):
    """The configuration with the sense bench launching another swing."""
    if config_text.count(COMMAND) != 1:
        raise ScanError("the configuration does not hold the sense bench's command exactly once")
    return config_text.replace(COMMAND, f'.venv/bin/python benches/sense.py --launch-mvppd {launch_mvppd:g}"')


def run_trial(launch_mvppd, config, out, samples, cores, corner):
    """Every sample of the sense bench at one launched swing, through signoff sim."""
    folder = Path(out) / f"launch_{launch_mvppd:g}"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "hilock.toml"
    copy.write_text(scan_config(Path(config).read_text(), launch_mvppd))
    print(f"sense-scan: {launch_mvppd:g} mVppd, {samples} samples at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", str(copy), "sense", "--corner", corner, "--samples", str(samples),
                             "-j", str(cores), "--out", str(folder / "sim")], capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    logs = {path.parent.name: path.read_text() for path in (folder / "sim").glob("spec/sense/*/command.log")}
    trial = trial_from_logs(launch_mvppd, logs, samples)
    for sample in trial.samples:
        print(f"sense-scan:   {sample.name}: {sample.errors} errors in {sample.bits} bits, eye {sample.eye_mv:.2f} mV",
              flush=True)
    return trial


def write_trials(path, trials):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["launch_mvppd", "sample", "errors", "bits", "eye_mv", "offset_mv", "cpu_minutes"])
        for trial in sorted(trials, key=lambda trial: trial.launch_mvppd):
            for sample in trial.samples:
                writer.writerow([f"{trial.launch_mvppd:g}", sample.name, sample.errors, sample.bits,
                                 f"{sample.eye_mv:.3f}", f"{sample.offset_mv:.3f}", f"{sample.cpu_minutes:.2f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisect the launched swing of the sense bench.")
    parser.add_argument("--config", default="signoff/hilock.toml")
    parser.add_argument("--out", default="build/sense_scan")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--low", type=float, default=10.0, help="mVppd launched")
    parser.add_argument("--high", type=float, default=60.0, help="mVppd launched")
    parser.add_argument("--steps", type=int, default=5)
    args = parser.parse_args(argv)

    trials = []

    def trial(launch_mvppd):
        trials.append(run_trial(launch_mvppd, args.config, args.out, args.samples, args.cores, args.corner))
        write_trials(Path(args.out) / "sense_scan.csv", trials)
        return trials[-1]

    try:
        passing, failing, _ = bisect_launch(trial, args.low, args.high, args.steps)
    except ScanError as error:
        print(f"sense-scan: {error}", file=sys.stderr)
        return 1
    bits = min(sample.bits for trial in trials for sample in trial.samples)
    if failing is None:
        print(f"sense-scan: every sample is error-free down to the lower end, {passing:g} mVppd")
    else:
        print(f"sense-scan: every sample error-free at {passing:g} mVppd, errors at {failing:g} mVppd")
    print(f"lowest_launch_mvppd = {passing:g}")
    print(f"bits = {bits}")
    print(f"trials = {len(trials)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""CPU time of the bench runs of signoff's folders"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_minutes\s*=\s*(\S+)\s*$", re.M)
LOGS = ("run.log", "command.log")


@dataclass(frozen=True)
class Run:
    where: str
    bench: str
    point: str
    minutes: float | None


def read_minutes(log):
    """The last cpu_minutes that a run printed, or None if it printed none; a figure that is no number fails."""
    found = FIGURE.findall(Path(log).read_text(errors="replace"))
    if not found:
        return None
    try:
        minutes = float(found[-1])
    except ValueError:
        raise ValueError(f"{log}: cpu_minutes = {found[-1]} is not a number") from None
    if not math.isfinite(minutes) or minutes < 0:
        raise ValueError(f"{log}: cpu_minutes = {found[-1]} is not a CPU time")
    return minutes


def runs(folder):
    """Every bench run under folder (signoff's spec/BENCH/POINT layout, faults included)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder} is not a folder")
    found = []
    for log in sorted(folder.rglob("*.log")):
        parts = log.relative_to(folder).parts
        if log.name not in LOGS or len(parts) < 4 or parts[-4] != "spec":
            continue
        where = "/".join((folder.name, *parts[:-4]))
        found.append(Run(where, parts[-3], parts[-2], read_minutes(log)))
    if not found:
        raise ValueError(f"no bench run under {folder}")
    return found


def table(folders, log=print):
    """Print one line a run and the totals; return the total of the printed figures in minutes."""
    total = 0.0
    missing = 0
    for folder in folders:
        subtotal = 0.0
        for run in runs(folder):
            shown = "not printed" if run.minutes is None else f"{run.minutes:.2f}"
            log(f"{run.where:40s} {run.bench:10s} {run.point:32s} {shown}")
            subtotal += run.minutes or 0.0
            missing += run.minutes is None
        log(f"{Path(folder).name}: {subtotal:.1f} CPU minutes")
        total += subtotal
    if missing:
        log(f"{missing} runs printed no CPU time, so the total is low")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the bench runs of signoff's folders")
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/hilock")
    args = parser.parse_args(argv)
    try:
        total = table(args.folders)
    except (OSError, ValueError) as error:
        print(f"cputable: {error}", file=sys.stderr)
        return 1
    print(f"total_cpu_minutes = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""ngspice batch runs for the block measurements."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
# A failed meas keeps its old value, which later lines would use, so it fails the run
FAILURE = re.compile(r"^\s*(error|fatal)\b|doAnalyses: TRAN:  Timestep too small|simulation\(s\) aborted|"
                     r"^\s*meas\b.*\bfailed|no such vector|is not a vector", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment(workdir):
    """signoff's start-up file, or the same settings outside signoff"""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        folder = Path(workdir) / "spiceinit"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def start(deck_text, workdir, name):
    """Write a deck and start ngspice on it in the background."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = open(workdir / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                               text=True, env=environment(workdir))
    process.hilock_name = name
    process.hilock_log = log
    return process


def finish(process, workdir):
    """Wait for a run and fail on any ngspice error; return its log and CPU seconds."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    process.hilock_log.close()
    text = (Path(workdir) / f"{process.hilock_name}.log").read_text()
    if process.returncode != 0 or FAILURE.search(text):
        tail = "\n".join(text.splitlines()[-25:])
        raise SimulationError(f"ngspice failed in {process.hilock_name} (exit {process.returncode})\n{tail}")
    return text, usage.ru_utime + usage.ru_stime


def run_all(decks, workdir, parallel=2, log=print):
    """Run {name: deck} with at most `parallel` ngspice at once; return {name: log text} and
    {name: CPU seconds}."""
    pending = list(decks.items())
    running, logs, cpu = [], {}, {}
    while pending or running:
        while pending and len(running) < parallel:
            name, text = pending.pop(0)
            running.append(start(text, workdir, name))
        process = running.pop(0)
        logs[process.hilock_name], cpu[process.hilock_name] = finish(process, workdir)
        log(f"ran {process.hilock_name} in {cpu[process.hilock_name]:.1f} CPU s")
    return logs, cpu


def printed(text, name):
    """The last value an ngspice log printed as `name = value`."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise SimulationError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {found[-1]} is not a number")
    return value


def cpu_minutes():
    """CPU time of this process and of every child it has waited for, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60

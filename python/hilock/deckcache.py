"""Shared results of identical ngspice decks"""

import fcntl
import hashlib
import os
import re
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spicerun

ROOT = Path(__file__).resolve().parents[2]
CACHE = ROOT / "build" / "deck_cache"
# Raise when the stored form changes, so that older entries are never read
FORMAT = "hilock deck cache 1"
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I | re.M)
OUTPUT = re.compile(r"^\s*wrdata\s+(\S+)", re.I | re.M)
PLAIN_NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")


class DeckCacheError(RuntimeError):
    pass


def digest(data):
    return hashlib.sha256(data).hexdigest()


def spiceinit_text(env):
    """The start-up file that ngspice reads in this environment."""
    folder = env.get("SPICE_USERINIT_DIR")
    if not folder:
        return spicerun.SPICEINIT
    path = Path(folder) / ".spiceinit"
    return path.read_text() if path.is_file() else ""


def without_comments(data):
    """A netlist's text without its comment lines, which signoff writes with the bench's name in them."""
    return b"\n".join(line for line in data.splitlines() if not line.lstrip().startswith(b"*"))


def deck_key(text, spiceinit):
    """A key that is equal for two decks exactly when they run the same circuit the same way: every file
    that the deck includes enters by its content, not its path."""
    def by_content(match):
        path = Path(match.group(2).strip("\"'"))
        if not path.is_file():
            raise DeckCacheError(f"the deck includes {path}, which is not a file")
        return f"{match.group(1)}sha256:{digest(without_comments(path.read_bytes()))}{match.group(3)}"

    keyed = INCLUDE.sub(by_content, text)
    return digest("\n".join([FORMAT, spiceinit, keyed]).encode())


def outputs(text):
    """The data files that the deck writes into its work folder."""
    names = OUTPUT.findall(text)
    for name in names:
        if not PLAIN_NAME.match(name):
            raise DeckCacheError(f"the deck writes {name!r}, which is not a plain file name in its work folder")
    return names


def stored(entry, names):
    return (entry / "log.txt").is_file() and (entry / "cpu.txt").is_file() and all((entry / name).is_file() for name in names)


def take(entry, names, workdir, name):
    """Copy a stored run into the work folder as if it had run there; return its log and original CPU."""
    for output in names:
        shutil.copyfile(entry / output, workdir / output)
    text = (entry / "log.txt").read_text()
    (workdir / f"{name}.log").write_text(text)
    try:
        cpu = float((entry / "cpu.txt").read_text())
    except ValueError:
        raise DeckCacheError(f"the stored run {entry} has a garbled CPU time") from None
    return text, cpu


def store(entry, names, workdir, text, cpu):
    """Write a finished run under its key, whole or not at all."""
    partial = Path(tempfile.mkdtemp(prefix=f".{entry.name}.", dir=entry.parent))
    for output in names:
        shutil.copyfile(workdir / output, partial / output)
    (partial / "log.txt").write_text(text)
    (partial / "cpu.txt").write_text(f"{cpu:.3f}\n")
    try:
        os.rename(partial, entry)
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)


def run_one(name, text, workdir, cache):
    """Run one deck, or take its stored result; a deck that another process is running is waited for.
    Return (log text, CPU seconds spent here, CPU seconds of the stored run or None)."""
    env = spicerun.environment(workdir)
    key = deck_key(text, spiceinit_text(env))
    names = outputs(text)
    entry = cache / key
    cache.mkdir(parents=True, exist_ok=True)
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored(entry, names):
            (workdir / f"{name}.sp").write_text(text)
            log_text, cpu = take(entry, names, workdir, name)
            return log_text, 0.0, cpu
        process = spicerun.start(text, workdir, name)
        log_text, cpu = spicerun.finish(process, workdir)
        for output in names:
            if not (workdir / output).is_file():
                raise spicerun.SimulationError(f"{name} wrote no {output}")
        store(entry, names, workdir, log_text, cpu)
        return log_text, cpu, None


def run_all(decks, workdir, parallel=2, log=print, cache=CACHE):
    """Run {name: deck} with at most `parallel` at once, as spicerun.run_all does, taking the result of a
    deck that ran before with the same circuit, settings and included files; return {name: log text} and
    {name: CPU seconds spent here}."""
    workdir = Path(workdir)
    cache = Path(cache)
    logs, cpu = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, parallel)) as pool:
        futures = [(name, pool.submit(run_one, name, text, workdir, cache)) for name, text in decks.items()]
        for name, future in futures:
            logs[name], cpu[name], earlier = future.result()
            if earlier is None:
                log(f"ran {name} in {cpu[name]:.1f} CPU s")
            else:
                log(f"took {name} from an identical run ({earlier:.1f} CPU s there)")
    return logs, cpu

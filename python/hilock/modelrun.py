"""Block measurements into the real-number model."""

import os
import re
import subprocess
from pathlib import Path

from . import blocks, params

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build/model/hilock_model"
# The block measurements' decks are independent, so run up to four at once on a machine with the cores for
# them. A planted slip reruns them at each corner on one of signoff's workers, while others sit idle.
JOBS = max(1, min(4, (os.cpu_count() or 2) // 2))
REQUIRED = ["status", "band", "vctrl_v", "code", "lock_us", "model_margin_ui", "supply_step_ui", "jtf_bw_mhz",
            "jtf_peak_db", "jtol_uipp"]
TRACK_REQUIRED = ["status", "band", "code", "track_vctrl_min_v", "track_vctrl_max_v", "track_vctrl_end_v"]
TRACK_SIDES = ("cold", "hot")
TRACE_COLUMNS = ["time_us", "vctrl_v", "freq_mhz", "band", "code", "preset", "ref_en", "data_en", "errors", "state"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(RuntimeError):
    pass


def measure_blocks(generator, corner, vdd, header, netlist, workdir, jobs=JOBS, reuse=False, output=None):
    """Run the block decks at the corner and write the parameter file, its first line naming the
    generator; return its path and the figures."""
    bench = blocks.Bench(corner, vdd, header, netlist, workdir, jobs, reuse)
    blocks.log(f"corner {corner}, vdd {vdd} V, work in {bench.workdir}")
    values, figures, notes = blocks.measure_all(bench)
    path = Path(output) if output else bench.workdir / "params.txt"
    params.write(path, values, generator, notes)
    blocks.log(f"wrote {path}")
    return path, figures


def figures_from(text):
    """Every `name = number` line of a run's output; a repeated name keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def check_trace(path):
    """The model's trace must exist and hold its columns and at least two rows."""
    if not Path(path).is_file():
        raise ModelError(f"the model wrote no trace at {path}")
    with open(path) as handle:
        header = [column.strip() for column in handle.readline().split(",")]
        rows = sum(1 for line in handle if line.strip())
    missing = [column for column in TRACE_COLUMNS if column not in header]
    if missing:
        raise ModelError(f"the model's trace lacks the columns {missing}")
    if rows < 2:
        raise ModelError(f"the model's trace holds {rows} rows")


def run_model(params_path, workdir, model=MODEL, extra=(), required=REQUIRED):
    """Run the model on a parameter file; return its figures. Any failure raises ModelError."""
    model = Path(model)
    if not model.is_file():
        raise ModelError(f"no model at {model}: build it with make model")
    trace = Path(workdir) / "model_trace.csv"
    trace.unlink(missing_ok=True)
    command = [str(model), f"+params={Path(params_path).resolve()}", f"+trace={trace.resolve()}", *extra]
    print(f"model: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / "model.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if not FIGURE.match(line):
            print(f"model: {line}", flush=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise ModelError(f"the model exited with {result.returncode}\n{tail}")
    found = figures_from(result.stdout)
    missing = [name for name in required if name not in found]
    if missing:
        raise ModelError(f"the model printed no {missing}")
    check_trace(trace)
    return found


def run_tracks(params_path, workdir, model=MODEL):
    """Train at each end of the temperature range and ramp to the other, each run in its own folder; return
    each run's figures and the lowest and highest vctrl over both."""
    found = {}
    for side in TRACK_SIDES:
        folder = Path(workdir) / f"track_{side}"
        folder.mkdir(parents=True, exist_ok=True)
        print(f"model: trained {side}, then the temperature ramp to the other end", flush=True)
        figures = run_model(params_path, folder, model, extra=(f"+track={side}",), required=TRACK_REQUIRED)
        found[f"track_{side}_band"] = figures["band"]
        found[f"track_{side}_code"] = figures["code"]
        for name in ("min", "max", "end"):
            found[f"track_{side}_vctrl_{name}_v"] = figures[f"track_vctrl_{name}_v"]
    found["track_vctrl_min_v"] = min(found[f"track_{side}_vctrl_min_v"] for side in TRACK_SIDES)
    found["track_vctrl_max_v"] = max(found[f"track_{side}_vctrl_max_v"] for side in TRACK_SIDES)
    return found

"""Training trace plot."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time_us", "vctrl_v", "freq_mhz", "band", "code", "preset", "ref_en", "data_en", "errors", "state")
WHOLE = ("band", "code", "preset", "ref_en", "data_en", "errors", "state")


def read_trace(path):
    """Columns of a trace CSV as arrays, refusing a missing column, a short row or a non-number."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number} holds NaN or infinity")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows, need at least 2")

    table = np.array(rows)
    trace = {name: table[:, header.index(name)] for name in COLUMNS}
    if "synced" in header:
        trace["synced"] = table[:, header.index("synced")]
    if np.any(np.diff(trace["time_us"]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    for name in WHOLE + (("synced",) if "synced" in trace else ()):
        if np.any(trace[name] != np.round(trace[name])):
            raise ValueError(f"{path}: {name} holds a value that is not a whole number")
    return trace


def phases(trace):
    """Start and stop times of band search (preset), reference lock (ref_en) and code search (data_en)."""
    spans = []
    for name, column in (("band search", "preset"), ("reference lock", "ref_en"), ("code search", "data_en")):
        on = trace[column] > 0.5
        if not np.any(on):
            continue
        first = int(np.argmax(on))
        last = len(on) - 1 - int(np.argmax(on[::-1]))
        spans.append((name, float(trace["time_us"][first]), float(trace["time_us"][last])))
    return spans


def errors_by_code(trace):
    """Checker errors counted at each code while the data pump runs; a fall of the count is a restart."""
    counts = {}
    errors = trace["errors"]
    for index in range(1, len(errors)):
        if trace["data_en"][index] < 0.5:
            continue
        code = int(trace["code"][index])
        counts.setdefault(code, 0)
        if errors[index] > errors[index - 1]:
            counts[code] += int(errors[index] - errors[index - 1])
    return counts


def unsynced_codes(trace):
    """Codes at which the checker never synchronised while the data pump ran, which count as errored."""
    if "synced" not in trace:
        return []
    codes = []
    for code in sorted(set(int(code) for code in trace["code"][trace["data_en"] > 0.5])):
        rows = (trace["code"] == code) & (trace["data_en"] > 0.5)
        if not np.any(trace["synced"][rows] > 0.5):
            codes.append(code)
    return codes


def write_trace_plot(path, trace, title=None):
    """Write a small PNG: ring frequency, control voltage, and the code with its errors; return the errored codes."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = trace["time_us"]
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    colours = {"band search": "tab:orange", "reference lock": "tab:green", "code search": "tab:blue"}

    # Shade the phases of the training
    for name, start, stop in phases(trace):
        for axis in axes:
            axis.axvspan(start, stop, color=colours[name], alpha=0.12, label=name if axis is axes[0] else None)

    axes[0].plot(time, trace["freq_mhz"], color="black", linewidth=0.8)
    axes[0].axhline(625.0, color="gray", linestyle="--", linewidth=0.6)
    axes[0].set_ylabel("ring (MHz)")
    axes[0].legend(loc="lower right", fontsize=7)

    axes[1].plot(time, trace["vctrl_v"], color="tab:red", linewidth=0.8)
    axes[1].set_ylabel("vctrl (V)")

    # Mark the codes that saw errors
    axes[2].step(time, trace["code"], where="post", color="tab:blue", linewidth=0.8)
    counts = errors_by_code(trace)
    errored = sorted(set(code for code, count in counts.items() if count > 0) | set(unsynced_codes(trace)))
    for code in errored:
        at = time[(trace["code"] == code) & (trace["data_en"] > 0.5)]
        axes[2].plot(at, np.full(len(at), code), "x", color="tab:red", markersize=3)
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time (us)")
    axes[2].set_ylim(-1, 64)

    for axis in axes:
        axis.grid(True, alpha=0.3)
    clean = sorted(code for code, count in counts.items() if code not in errored)
    axes[0].set_title(title or f"training trace, {len(clean)} error-free codes")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return errored


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a training trace of the lane model.")
    parser.add_argument("trace", help="trace CSV written by the model (+trace=)")
    parser.add_argument("-o", "--output", required=True, help="PNG to write")
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    try:
        trace = read_trace(args.trace)
        errored = write_trace_plot(args.output, trace, args.title)
    except (OSError, ValueError) as error:
        print(f"traceplot: {error}", file=sys.stderr)
        return 1
    print(f"traceplot: {len(trace['time_us'])} rows, codes with errors {errored}, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

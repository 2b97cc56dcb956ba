#!/usr/bin/env python3
"""Clock phase margin bench"""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from hilock import datapath, eye, margin  # noqa: E402
from hilock.datapath import COMPARE_CYCLES, LAUNCH, SETTLE_BITS, UI  # noqa: E402

RESOLUTION = 5e-12
# The errored phases end within about 5 ps of the latch input's outermost crossings at the slow corner
BRACKET = 2 * RESOLUTION
WIDEST = 8 * RESOLUTION
MAX_PROBES = 48
PARALLEL = 2


def log(message):
    print(f"margin: {message}", flush=True)


def clock_figures(bench, name):
    """Swing, common mode and 20-80 % edge of the clock at dec_pair's input and of the data at the latches"""
    time, data = bench.read(name)
    keep = time > LAUNCH + SETTLE_BITS * UI
    t = time[keep]
    clock = data["v(ckdp)"][keep] - data["v(ckdn)"][keep]
    common = (data["v(ckdp)"][keep] + data["v(ckdn)"][keep]) / 2
    inner = data["v(xdec.clkp)"][keep] - data["v(xdec.clkn)"][keep]
    ring = data["v(ip)"][keep] - data["v(in)"][keep]
    latch = data["v(dp)"][keep] - data["v(dn)"][keep]
    return {
        "clock_swing_mvppd": 1e3 * (clock.max() - clock.min()),
        "clock_cm_v": float(common.mean()),
        "clock_edge_ps": 1e12 * rise_time(t, clock),
        "clock_buffer_swing_mvppd": 1e3 * (inner.max() - inner.min()),
        "ring_swing_mvppd": 1e3 * (ring.max() - ring.min()),
        "ring_edge_ps": 1e12 * rise_time(t, ring),
        "latch_input_swing_mvppd": 1e3 * (latch.max() - latch.min()),
    }


def rise_time(time, value):
    """Median 20 % to 80 % time of the rising edges of a settled clock"""
    low, high = value.min(), value.max()
    starts = eye.crossings(time, value, low + 0.2 * (high - low), "rising")
    ends = eye.crossings(time, value, low + 0.8 * (high - low), "rising")
    widths = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if not widths:
        raise SystemExit("margin: the clock has no rising edge")
    return float(np.median(widths))


def main():
    parser = argparse.ArgumentParser(description="Clock phase margin bench")
    datapath.add_arguments(parser)
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    args = parser.parse_args()
    corner, vdd, workdir, cells = datapath.setting_up(args, "margin")
    bench = datapath.Bench(Path(args.header).resolve(), cells, workdir, vdd, max(1, min(args.parallel, PARALLEL)))
    log(f"corner {corner}, vdd {vdd} V, {2 * COMPARE_CYCLES} bits a phase after {SETTLE_BITS}, work in {workdir}")

    # Predict the errored band from one run
    try:
        bench.measure([0.0])
        time, data = bench.read(f"phase{bench.runs:02d}")
        start, stop = bench.compared_span(0.0)
        band = margin.predicted_band(time, data["v(dp)"] - data["v(dn)"], data["v(xdec.clkp)"] - data["v(xdec.clkn)"],
                                     0.0, UI, start, stop)
        early = round((band.centre + band.after) / RESOLUTION) * RESOLUTION
        late = round((band.centre - band.before) / RESOLUTION) * RESOLUTION
        log(f"{band.crossings} latch input crossings put the errored band from {late * 1e12:.1f} to "
            f"{early * 1e12:.1f} ps")

        # Bracket both edges by measurement, on the resolution's grid
        bracketed, _ = margin.bracket_edges(bench.measure, list(bench.points), early, late, BRACKET, WIDEST, UI,
                                            MAX_PROBES)
        log(f"edges bracketed by {bracketed.early_bad * 1e12:.1f}/{bracketed.early * 1e12:.1f} and "
            f"{bracketed.late * 1e12:.1f}/{bracketed.late_bad * 1e12:.1f} ps")

        # Bisect both edges
        widest = max(bracketed.early - bracketed.early_bad, bracketed.late_bad - bracketed.late)
        window, _ = margin.bisect_edges(bench.measure, bracketed, RESOLUTION, margin.rounds_needed(widest, RESOLUTION))
        window = margin.shifted(window, UI)
    except margin.MarginError as error:
        margin.write_scan(workdir / f"margin_scan_{corner}.csv", bench.points)
        raise SystemExit(f"margin: {error}")

    # Check the centre
    centre = bench.measure([window.centre])[0]
    margin.write_scan(workdir / f"margin_scan_{corner}.csv", bench.points)
    figures = clock_figures(bench, f"phase{bench.runs:02d}")
    for key, value in figures.items():
        log(f"{key} {value:.3f} at the centre")

    # Hold the window to every phase measured
    width = window.width
    try:
        measured = margin.window_from_points(bench.points, UI)
    except margin.MarginError as error:
        raise SystemExit(f"margin: {error}")
    if not margin.same_window(measured, window, UI):
        log(f"the measured phases give a window of {measured.early * 1e12:.1f} to {measured.late * 1e12:.1f} ps, "
            f"not the bisected one, so the window does not count")
        width = 0.0
    if centre.errors:
        log(f"{centre.errors} errors at the window's centre, so the window does not count")
        width = 0.0
    short = [point for point in bench.points if point.bits < 2 * COMPARE_CYCLES]
    if short:
        raise SystemExit(f"margin: only {short[0].bits} bits compared at {short[0].phase * 1e12:.1f} ps")
    used = resource.getrusage(resource.RUSAGE_SELF)
    own = used.ru_utime + used.ru_stime
    print(f"cpm_ui = {width / UI:.4f}")
    print(f"window_early_ps = {window.early * 1e12:.2f}")
    print(f"window_late_ps = {window.late * 1e12:.2f}")
    print(f"window_centre_ps = {window.centre * 1e12:.2f}")
    print(f"bits = {centre.bits}")
    print(f"errors_centre = {centre.errors}")
    print(f"resolution_ps = {window.resolution * 1e12:.2f}")
    print(f"runs = {bench.runs}")
    for key, value in figures.items():
        print(f"{key} = {value:.3f}")
    print(f"cpu_minutes = {(own + bench.cpu) / 60:.2f}")


if __name__ == "__main__":
    main()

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

SCAN_STEPS = 5
SCAN_REFINEMENTS = 3
RESOLUTION = 5e-12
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

    # Scan one UI coarsely, finer while no phase fails
    step = UI / SCAN_STEPS
    try:
        points = bench.measure([index * step for index in range(SCAN_STEPS)])
        for _ in range(SCAN_REFINEMENTS):
            if not all(point.errors == 0 for point in points):
                break
            step /= 2
            log(f"every phase is error-free, so the scan goes on at {step * 1e12:.0f} ps")
            points += bench.measure([point.phase + step for point in points])
        coarse = margin.coarse_window(points, UI)
        log(f"coarse window {coarse.early * 1e12:.1f} to {coarse.late * 1e12:.1f} ps")

        # Bisect both edges
        window, _ = margin.bisect_edges(bench.measure, coarse, RESOLUTION, margin.rounds_needed(step, RESOLUTION))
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

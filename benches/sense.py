#!/usr/bin/env python3
"""Sensitivity bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from hilock import datapath, eye  # noqa: E402
from hilock.datapath import COMPARE_CYCLES  # noqa: E402

# Centre of the error-free clock window with 400 mVppd launched, margin bench at tt_27C_1v80
# with the 63-wire line at code 32 (signoff sim, window_centre_ps = 775 between edges at 400 and
# 1150 ps). The lane trains its code at the operating amplitude and the row allows no trim, so the
# phase stays here.
PHASE = 775e-12
LAUNCH_MVPPD = 60.0
LATCH_INPUT = ("v(dp)", "v(dn)")
LATCH_CLOCK = ("v(xdec.clkp)", "v(xdec.clkn)")


def log(message):
    print(f"sense: {message}", flush=True)


def sampling_instants(time, clock, start, stop):
    """Zero crossings of the latches' own clock over the compared cycles, rising first"""
    rising = eye.crossings(time, clock, 0.0, "rising")
    rising = rising[(rising >= start) & (rising < stop)]
    if len(rising) != COMPARE_CYCLES:
        raise SystemExit(f"sense: the latch clock rises {len(rising)} times in the compared cycles, "
                         f"not {COMPARE_CYCLES}")
    falling = eye.crossings(time, clock, 0.0, "falling")
    falling = falling[falling > rising[0]][:COMPARE_CYCLES]
    instants = np.empty(2 * COMPARE_CYCLES)
    instants[0::2], instants[1::2] = rising, falling
    if len(falling) != COMPARE_CYCLES or np.any(np.diff(instants) <= 0):
        raise SystemExit("sense: the latch clock's edges do not alternate over the compared cycles")
    return instants


def main():
    parser = argparse.ArgumentParser(description="Sensitivity bench")
    datapath.add_arguments(parser)
    parser.add_argument("--launch-mvppd", type=float, default=LAUNCH_MVPPD,
                        help="swing launched into a matched 100 ohm line")
    args = parser.parse_args()
    corner, vdd, workdir, cells = datapath.setting_up(args, "sense")
    if not args.launch_mvppd > 0:
        raise SystemExit(f"sense: launched swing {args.launch_mvppd} mVppd is not positive")
    seed = os.environ.get("SIGNOFF_SEED") or "none"

    # Launch into a matched line, so the source's open-circuit swing is twice the launched one.
    # The transient starts from the operating point with the source idle at 0 V, where the
    # amplifier's offset loop holds the state that it settles to with no input, so no bits go to settling it.
    amplitude = 2 * args.launch_mvppd * 1e-3
    bench = datapath.Bench(Path(args.header).resolve(), cells, workdir, vdd, 1, amplitude=amplitude, label="sense")
    log(f"corner {corner}, mismatch seed {seed}, {args.launch_mvppd:g} mVppd launched, clock phase "
        f"{PHASE * 1e12:.1f} ps, {2 * COMPARE_CYCLES} bits after {datapath.SETTLE_BITS}, work in {workdir}")

    # Compare both outputs at the fixed phase
    point = bench.measure([PHASE])[0]
    if point.bits < 2 * COMPARE_CYCLES:
        raise SystemExit(f"sense: only {point.bits} bits compared")

    # Eye at the latch input on the latches' own clock
    time, data = bench.read(f"phase{bench.runs:02d}")
    latch = data[LATCH_INPUT[0]] - data[LATCH_INPUT[1]]
    clock = data[LATCH_CLOCK[0]] - data[LATCH_CLOCK[1]]
    start, stop = bench.compared_span(PHASE)
    instants = sampling_instants(time, clock, start, stop)
    try:
        lag, openings = eye.eye_openings(time, latch, instants, bench.pattern)
        worst_index, worst = eye.worst_opening(openings)
    except ValueError as error:
        raise SystemExit(f"sense: {error}")
    edges = ("rising", "falling")
    for edge, opening in zip(edges, openings):
        log(f"eye on the {edge} clock edge: {opening.height * 1e3:.2f} mV, ones from {opening.lowest_one * 1e3:.2f} mV, "
            f"zeros up to {opening.highest_zero * 1e3:.2f} mV, {opening.bits} bits")
    log(f"worst eye on the {edges[worst_index]} edge, pattern lag {lag} at the latch input")
    zero_margin = min(opening.zero_margin for opening in openings)
    settled = time >= start
    swing = latch[settled].max() - latch[settled].min()

    used = resource.getrusage(resource.RUSAGE_SELF)
    own = used.ru_utime + used.ru_stime
    print(f"errors = {point.errors}")
    print(f"bits = {point.bits}")
    print(f"eye_mv = {worst.height * 1e3:.3f}")
    print(f"eye_rising_mv = {openings[0].height * 1e3:.3f}")
    print(f"eye_falling_mv = {openings[1].height * 1e3:.3f}")
    print(f"offset_mv = {worst.centre * 1e3:.3f}")
    print(f"zero_margin_mv = {zero_margin * 1e3:.3f}")
    print(f"latch_input_swing_mvppd = {swing * 1e3:.1f}")
    print(f"launch_mvppd = {args.launch_mvppd:g}")
    print(f"phase_ps = {PHASE * 1e12:.2f}")
    print(f"cpu_minutes = {(own + bench.cpu) / 60:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Run-length droop bench"""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from hilock import compare, datapath, droop, eye, margin, netlist, prbs, source, spicedata, spicerun  # noqa: E402
from hilock.datapath import LAUNCH, OUTPUTS, PROBES, SEED, SETTLE_BITS, TAIL_BITS  # noqa: E402

# Bench clock phase at 1.25 GBd, the sense bench's phase on the 31-wire line. It sets only the
# decision pair's clock for the error count, because the droop is read at the latch input's own
# eye centre. A slower rate moves it half the longer bit later.
PHASE = 582.5e-12
RATES = {"1g25": 800e-12, "1g0625": 1e-9 / 1.0625}
RUN = 31
LAUNCH_MVPPD = 20.0
BASE_BITS = 160
# Each run goes in after a stretch of PRBS7, between two bits of the other value
ONES_AFTER = 50
ZEROS_AFTER = 100
LATCH_INPUT = ("v(dp)", "v(dn)")
LATCH_CLOCK = ("v(xdec.clkp)", "v(xdec.clkn)")


def log(message):
    print(f"droop: {message}", flush=True)


def pattern():
    """PRBS7 with one run of 31 ones and one of 31 zeros, and the runs' places"""
    base = prbs.prbs7(BASE_BITS, SEED)
    ones = next(index for index in range(ONES_AFTER, BASE_BITS) if base[index - 1] == 0 and base[index] == 0)
    zeros = next(index for index in range(ZEROS_AFTER, BASE_BITS) if base[index - 1] == 1 and base[index] == 1)
    return droop.insert_runs(base, [droop.Run(1, ones, RUN), droop.Run(0, zeros, RUN)])


def clock_at_rate(phase, vdd, ui):
    """The margin bench's clock, retimed to the ring of the given rate in both of its legs"""
    text = datapath.clock_source(phase, vdd)
    old = f"{2 * np.pi / datapath.PERIOD:.9e}"
    if text.count(old) != 2:
        raise SystemExit("droop: the bench clock's frequency is not where it was expected")
    return text.replace(old, f"{2 * np.pi / (2 * ui):.9e}")


def deck(header, cells, with_la, bits, phase, vdd, ui, amplitude, name):
    stop = LAUNCH + len(bits) * ui
    return "\n".join([
        f"* hilock run-length droop bench, {1e-9 / ui:g} GBd",
        f".include {header}",
        f".include {cells}",
        *([f".include {ROOT / 'spice/la.spice'}"] if with_la else []),
        f".include {ROOT / 'channel/channel.spice'}",
        datapath.circuit(vdd),
        clock_at_rate(phase, vdd, ui),
        source.far_end_deck(bits, LAUNCH, amplitude=amplitude, ui=ui),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        f"option {datapath.SOLVER}",
        # The transient starts from the operating point with the source idle at 0 V, where the offset
        # loop holds the state that it settles to with no input, so no bits go to settling it.
        f"tran 10p {stop:.6e} 0 {datapath.MAX_STEP}",
        "rusage totiter traniter tranpoints",
        f"wrdata {name}.dat " + " ".join(OUTPUTS + PROBES),
        ".endc",
        ".end",
    ])


def measure_rate(workdir, name, bits, runs, phase, ui, vdd):
    """Errors over the compared bits and the droop of each run at the latch input's eye centre"""
    try:
        data = spicedata.read_wrdata(workdir / f"{name}.dat", OUTPUTS + PROBES)
    except (OSError, ValueError) as error:
        raise SystemExit(f"droop: {name} wrote no usable waveforms: {error}")
    time = data[OUTPUTS[0]][0]
    values = {key: wave for key, (_, wave) in data.items()}
    period = 2 * ui
    cycles = (len(bits) - SETTLE_BITS - TAIL_BITS) // 2

    # Decide the bits of both outputs
    try:
        received, _ = margin.received_bits(time, [values[key] for key in OUTPUTS], vdd / 2, LAUNCH + phase, period,
                                           SETTLE_BITS // 2, cycles)
        result = compare.compare_bits(received, bits)
    except ValueError as error:
        raise SystemExit(f"droop: {name}: {error}")

    # Read the latch input at its own eye centre
    latch = values[LATCH_INPUT[0]] - values[LATCH_INPUT[1]]
    start = LAUNCH + phase + (SETTLE_BITS // 2) * period
    stop = start + cycles * period
    try:
        instants = droop.centre_instants(time, latch, ui, start, stop)
    except ValueError as error:
        raise SystemExit(f"droop: {name}: {error}")
    lag = eye.best_lag(np.interp(instants, time, latch), bits)
    clock = eye.crossings(time, values[LATCH_CLOCK[0]] - values[LATCH_CLOCK[1]], 0.0)
    clock = clock[(clock >= start) & (clock < stop)]
    if len(clock) == 0:
        raise SystemExit(f"droop: {name}: the latch clock never crosses in the compared bits")
    offset = np.median(np.mod(clock - instants[0] + ui / 2, ui) - ui / 2)
    log(f"{name}: latch input's eye centre {np.mod(instants[0] - LAUNCH, ui) * 1e12:.1f} ps into the UI from "
        f"the launch, latch clock {offset * 1e12:+.1f} ps from it")
    measured = []
    for run in runs:
        first = run.start - lag
        if first < 0 or first + run.length > len(instants):
            raise SystemExit(f"droop: {name}: the run of {run.bit}s at bit {run.start} lies outside the compared bits")
        try:
            measured.append(droop.run_droop(time, latch, instants[first:first + run.length], run))
        except ValueError as error:
            raise SystemExit(f"droop: {name}: {error}")
    return result, measured


def main():
    parser = argparse.ArgumentParser(description="Run-length droop bench")
    datapath.add_arguments(parser)
    parser.add_argument("--launch-mvppd", type=float, default=LAUNCH_MVPPD,
                        help="swing launched into a matched 100 ohm line")
    args = parser.parse_args()
    corner, vdd, workdir, cells = datapath.setting_up(args, "droop")
    if not args.launch_mvppd > 0:
        raise SystemExit(f"droop: launched swing {args.launch_mvppd} mVppd is not positive")
    header = Path(args.header).resolve()
    with_la = "la" not in netlist.subckt_names(cells.read_text())
    bits, runs = pattern()
    amplitude = 2 * args.launch_mvppd * 1e-3
    log(f"corner {corner}, {args.launch_mvppd:g} mVppd launched, {len(bits)} bits with runs of {RUN} "
        f"{' and '.join(f'{run.bit}s at bit {run.start}' for run in runs)}, work in {workdir}")

    # Run both rates one after the other
    decks, phases = {}, {}
    for label, ui in RATES.items():
        phases[label] = PHASE + (ui - RATES["1g25"]) / 2
        decks[label] = deck(header, cells, with_la, bits, phases[label], vdd, ui, amplitude, label)
    try:
        _, cpu = spicerun.run_all(decks, workdir, parallel=1, log=log)
    except spicerun.SimulationError as error:
        raise SystemExit(f"droop: {error}")

    worst, errors, compared = None, 0, 0
    for label, ui in RATES.items():
        result, measured = measure_rate(workdir, label, bits, runs, phases[label], ui, vdd)
        errors += result.errors
        compared += result.bits
        for item in measured:
            log(f"{label}: run of {item.run.bit}s droops {item.fraction * 100:.3f} % from {item.peak * 1e3:.2f} "
                f"to {item.last * 1e3:.2f} mV at the latch input")
        rate_worst = droop.worst_droop(measured)
        print(f"droop_{label}_pct = {rate_worst.fraction * 100:.4f}")
        print(f"errors_{label} = {result.errors}")
        print(f"level_{label}_mv = {rate_worst.peak * 1e3:.3f}")
        if worst is None or rate_worst.fraction > worst.fraction:
            worst = rate_worst

    used = resource.getrusage(resource.RUSAGE_SELF)
    print(f"droop_pct = {worst.fraction * 100:.4f}")
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"launch_mvppd = {args.launch_mvppd:g}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime + sum(cpu.values())) / 60:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Signal detect bench"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from hilock import datapath, netlist, prbs, sigdet, source, spicedata, spicerun  # noqa: E402

# The decision pair is clocked as in the sense bench, at the centre of the 400 mVppd window
PHASE = 582.5e-12
UI = datapath.UI
LAUNCH = datapath.LAUNCH
STEP_BITS = 16
# Launched swings in mVppd. The first steps put sig_det high from the operating point, the
# falling sweep then steps down to the floor, and the rising sweep climbs back from there.
START_MVPPD = 30.0
START_STEPS = 4
FALL_FROM_MVPPD = 15.0
FLOOR_MVPPD = 3.0
RISE_TO_MVPPD = 22.0
STEP_MVPPD = 1.0
# Read sig_det this many bits before each step ends, clear of the next step's first edge,
# and follow an edge in progress there for up to one bit
READ_BEFORE_BITS = 2
SETTLE_BITS = 1
# The amplifier's output sits about this far below vdd with no signal (la bench, tt)
LA_DROP = 0.18
LOAD_FREQUENCY = 625e6
NEEDED = datapath.NEEDED | {"sigdet"}
PROBES = ("v(sig_det)", "v(xsd.rsf)", "v(xsd.rrf)", "v(dp)", "v(dn)", "v(sd_ref)")


def log(message):
    print(f"sigdet: {message}", flush=True)


def sweeps():
    """Swings of the falling and the rising sweep in mVppd; the floor step belongs to both"""
    count = int(round((FALL_FROM_MVPPD - FLOOR_MVPPD) / STEP_MVPPD))
    falling = [START_MVPPD] * START_STEPS + [FALL_FROM_MVPPD - index * STEP_MVPPD for index in range(count + 1)]
    count = int(round((RISE_TO_MVPPD - FLOOR_MVPPD) / STEP_MVPPD))
    rising = [FLOOR_MVPPD + index * STEP_MVPPD for index in range(count + 1)]
    return falling, rising


def far_end(bits, swings_mvppd):
    """Far-end source, 50 ohm a leg and coupled AC, launching the stepped swing into the channel"""
    # Launch into a matched line, so the open-circuit swing is twice the launched one
    positive, negative = sigdet.stepped_legs(bits, [2e-3 * swing for swing in swings_mvppd], STEP_BITS,
                                             ui=UI, start=LAUNCH)
    return "\n".join([
        f"* data source, PRBS7 in steps of {STEP_BITS} bits, swing stepped from {swings_mvppd[0]:g} mVppd launched",
        source.pwl_text("srcp", "farp", positive),
        source.pwl_text("srcn", "farn", negative),
        "rsrcp farp tx_p 50",
        "rsrcn farn tx_n 50",
        "* AC coupling off the die",
        "ccplp tx_p chp 10n",
        "ccpln tx_n chn 10n",
        "xchannel chp chn padp padn channel",
    ])


def deck(header, cells, with_la, bits, swings, vdd, tstop):
    return "\n".join([
        "* hilock signal detect bench",
        f".include {header}",
        f".include {cells}",
        *([f".include {ROOT / 'spice/la.spice'}"] if with_la else []),
        f".include {ROOT / 'channel/channel.spice'}",
        datapath.circuit(vdd, detect=False),
        "* signal detect on the amplifier's output, with the lane's wire loads",
        "xsd dp dn sd_ref sig_det vbn vddsd 0 sigdet",
        "* ammeter on the detector's own supply",
        "vsd vdd vddsd 0",
        "cwsd_ref sd_ref 0 10.8f",
        "cwsig_det sig_det 0 36f",
        datapath.clock_source(PHASE, vdd),
        far_end(bits, swings),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        f"option {datapath.SOLVER}",
        "op",
        "let idd_ua = -i(vsupply) * 1e6",
        "let isd_ua = i(vsd) * 1e6",
        "print idd_ua isd_ua v(sd_ref) v(xsd.vg) v(xsd.vgp) v(xsd.rs) v(xsd.rr) v(vbn) v(vcm) v(vmid)",
        f"tran 10p {tstop:.6e} 0 {datapath.MAX_STEP}",
        "rusage totiter traniter tranpoints",
        "wrdata sigdet.dat " + " ".join(PROBES),
        ".endc",
        ".end",
    ])


def load_deck(header, cells, vdd):
    """The detector alone on the lane's bias, for the capacitance it adds to dp and dn"""
    return "\n".join([
        "* hilock signal detect input load",
        f".include {header}",
        f".include {cells}",
        f"vsupply vdd 0 {vdd}",
        "vbgsrc vbg 0 1.2",
        "xbias vbg vbn ibup ibref vcm vmid sd_ref vdd 0 bias",
        "xpumpup ibup ibup vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 mult=1 m=1",
        "xpumpref ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 mult=1 m=1",
        "* inputs at the amplifier's output common mode, one side driven",
        f"vcm cm 0 {vdd - LA_DROP}",
        "vinp inp cm dc 0 ac 1",
        "vinn inn cm dc 0",
        "xsd inp inn sd_ref sig_det vbn vdd 0 sigdet",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}",
        f"let load_ff = -imag(i(vinp)) / (2 * pi * {LOAD_FREQUENCY:g}) * 1e15",
        "print load_ff",
        ".endc",
        ".end",
    ])


def main():
    parser = argparse.ArgumentParser(description="Signal detect bench")
    datapath.add_arguments(parser)
    args = parser.parse_args()
    for key in ("header", "netlist", "workdir"):
        if not getattr(args, key):
            raise SystemExit(f"sigdet: no {key} given (run it from signoff, or pass --{key})")
    corner = os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells = Path(args.netlist).resolve()
    names = netlist.subckt_names(cells.read_text())
    absent = NEEDED - names
    if absent:
        raise SystemExit(f"sigdet: the netlist has no subcircuit for {sorted(absent)}")

    # Lay out the sweep
    falling, rising = sweeps()
    swings = falling + rising[1:]
    bits = prbs.prbs7(len(swings) * STEP_BITS, datapath.SEED)
    tstop = LAUNCH + len(bits) * UI
    log(f"corner {corner}, mismatch seed {seed}, {len(swings)} steps of {STEP_BITS} bits, "
        f"{FALL_FROM_MVPPD:g} to {FLOOR_MVPPD:g} to {RISE_TO_MVPPD:g} mVppd launched in {STEP_MVPPD:g} mV steps, "
        f"work in {workdir}")

    # Run the front end
    text = deck(Path(args.header).resolve(), cells, "la" not in names, bits, swings, vdd, tstop)
    try:
        decks = {"sigdet": text, "load": load_deck(Path(args.header).resolve(), cells, vdd)}
        logs, cpu = spicerun.run_all(decks, workdir, parallel=1, log=log)
        load = spicerun.printed(logs["load"], "load_ff")
        supply = spicerun.printed(logs["sigdet"], "idd_ua")
        detect = spicerun.printed(logs["sigdet"], "isd_ua")
        reference = spicerun.printed(logs["sigdet"], "v(sd_ref)")
    except spicerun.SimulationError as error:
        raise SystemExit(f"sigdet: {error}")

    # Read sig_det at the end of every step
    try:
        data = spicedata.read_wrdata(workdir / "sigdet.dat", PROBES)
        time, output = data["v(sig_det)"]
        ends = LAUNCH + (np.arange(1, len(swings) + 1) * STEP_BITS - READ_BEFORE_BITS) * UI
        levels = sigdet.logic_levels(time, output, ends, vdd, settle=SETTLE_BITS * UI)
    except (OSError, ValueError) as error:
        raise SystemExit(f"sigdet: {error}")
    for swing, level, end in zip(swings, levels, ends):
        index = np.searchsorted(time, end)
        filtered = 1e3 * (data["v(xsd.rsf)"][1][index] - data["v(xsd.rrf)"][1][index])
        log(f"{swing:5.1f} mVppd launched: sig_det {level}, rectifier minus reference {filtered:6.2f} mV")

    # Thresholds of both sweeps
    fall_levels = levels[:len(falling)]
    rise_levels = levels[len(falling) - 1:]
    try:
        loss, present, hysteresis = sigdet.thresholds(falling[START_STEPS - 1:], fall_levels[START_STEPS - 1:],
                                                      rising, rise_levels, STEP_MVPPD)
    except ValueError as error:
        raise SystemExit(f"sigdet: {error}")

    # Differential swing at the amplifier's output at the two thresholds
    dp, dn = data["v(dp)"][1], data["v(dn)"][1]
    for name, swing in (("assert", loss), ("release", present)):
        step = swings.index(swing)
        span = (time >= ends[step] - (STEP_BITS - 8) * UI) & (time <= ends[step])
        difference = dp[span] - dn[span]
        log(f"{name} step {swing:g} mVppd: {1e3 * (difference.max() - difference.min()):.1f} mVppd at the "
            f"amplifier's output")

    print(f"sd_assert_mvppd = {loss:g}")
    print(f"sd_release_mvppd = {present:g}")
    print(f"sd_hysteresis_mv = {hysteresis:g}")
    print(f"sd_ref_v = {reference:.4f}")
    print(f"sigdet_load_ff = {load:.2f}")
    print(f"sigdet_current_ua = {detect:.2f}")
    print(f"supply_current_ua = {supply:.1f}")
    print(f"steps = {len(swings)}")
    print(f"bits = {len(bits)}")
    print(f"cpu_minutes = {spicerun.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()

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
# Launched swings in mVppd. sig_det starts low from the operating point, so the rising sweep
# comes first and the falling sweep follows from its top. Each sweep starts two or more steps
# clear of every threshold met so far and ends one step past its row's limit, and a threshold
# outside a sweep fails the bench.
RISE_FROM_MVPPD = 11.0
RISE_TO_MVPPD = 21.0
FALL_FROM_MVPPD = 13.0
FLOOR_MVPPD = 4.0
STEP_MVPPD = 1.0
# A swing reaches the amplifier's output 1.08 ns after it leaves the source (tt), so each swing
# stands there 10.1 ns before the reading at the end of its step, as in the earlier steps of
# 16 bits read 2 bits before their end
STEP_BITS = 14
# Half of the time points sat at the data path's 50 ps limit. At tt, a 100 ps limit and twice
# ngspice's default truncation error tolerance took 0.69 of the Newton iterations a bit and
# moved no step's rectifier reading by more than 0.15 mV. At the fast process the faster edges
# made a 100 ps limit cost 1.6 times the iterations of a 50 ps one, so it keeps 50 ps there.
MAX_STEP = {"ff": "50p"}
DEFAULT_MAX_STEP = "100p"
TRTOL = 14
# The amplifier's output sits about this far below vdd with no signal (la bench, tt)
LA_DROP = 0.18
LOAD_FREQUENCY = 625e6
NEEDED = datapath.NEEDED | {"sigdet"}
PROBES = ("v(sig_det)", "v(xsd.rsf)", "v(xsd.rrf)", "v(dp)", "v(dn)", "v(sd_ref)", "v(xsd.o2)")


def log(message):
    print(f"sigdet: {message}", flush=True)


def sweep(start, stop):
    count = int(round(abs(stop - start) / STEP_MVPPD))
    direction = 1 if stop > start else -1
    return [start + direction * index * STEP_MVPPD for index in range(count + 1)]


def sweeps():
    """Swings of the rising and the falling sweep in mVppd"""
    return sweep(RISE_FROM_MVPPD, RISE_TO_MVPPD), sweep(FALL_FROM_MVPPD, FLOOR_MVPPD)


def far_end(bits, swings_mvppd):
    """Far-end source, 50 ohm a leg and coupled AC, launching the stepped swing into the channel

    Bits past the last step keep its swing.
    """
    per_bit = np.repeat(swings_mvppd, STEP_BITS)
    per_bit = np.concatenate([per_bit, np.full(len(bits) - len(per_bit), swings_mvppd[-1])])

    # Launch into a matched line, so the open-circuit swing is twice the launched one
    positive, negative = sigdet.stepped_legs(bits, 2e-3 * per_bit, 1, ui=UI, start=LAUNCH)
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


def deck(header, cells, with_la, bits, swings, vdd, tstop, max_step):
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
        f"option trtol={TRTOL}",
        "op",
        "let idd_ua = -i(vsupply) * 1e6",
        "let isd_ua = i(vsd) * 1e6",
        "print idd_ua isd_ua v(sd_ref) v(xsd.vg) v(xsd.vgp) v(xsd.rs) v(xsd.rr) v(vbn) v(vcm) v(vmid)",
        f"tran 10p {tstop:.6e} 0 {max_step}",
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
    rising, falling = sweeps()
    swings = rising + falling
    ends = LAUNCH + np.arange(1, len(swings) + 1) * STEP_BITS * UI

    # Run on past the last reading for as long as an edge may take, with the floor swing held
    tail = int(np.ceil(sigdet.OUTPUT_SETTLE / UI - 1e-6))
    bits = prbs.prbs7(len(swings) * STEP_BITS + tail, datapath.SEED)
    tstop = LAUNCH + len(bits) * UI
    max_step = MAX_STEP.get(os.environ.get("SIGNOFF_PROCESS", "tt"), DEFAULT_MAX_STEP)
    log(f"corner {corner}, mismatch seed {seed}, {len(swings)} steps of {STEP_BITS} bits, step limit {max_step}, "
        f"{RISE_FROM_MVPPD:g} up to {RISE_TO_MVPPD:g}, then {FALL_FROM_MVPPD:g} down to {FLOOR_MVPPD:g} mVppd "
        f"launched in {STEP_MVPPD:g} mV steps, "
        f"work in {workdir}")

    # Run the front end
    text = deck(Path(args.header).resolve(), cells, "la" not in names, bits, swings, vdd, tstop, max_step)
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
        levels = sigdet.logic_levels(time, output, ends, vdd, settle=sigdet.OUTPUT_SETTLE)
    except (OSError, ValueError) as error:
        raise SystemExit(f"sigdet: {error}")
    for swing, level, end in zip(swings, levels, ends):
        index = np.searchsorted(time, end)
        filtered = 1e3 * (data["v(xsd.rsf)"][1][index] - data["v(xsd.rrf)"][1][index])
        log(f"{swing:5.1f} mVppd launched: sig_det {level}, rectifier minus reference {filtered:6.2f} mV")

    # Thresholds of both sweeps
    try:
        loss, present, hysteresis = sigdet.thresholds(falling, levels[len(rising):], rising, levels[:len(rising)],
                                                      STEP_MVPPD)
    except ValueError as error:
        raise SystemExit(f"sigdet: {error}")

    # Differential swing at the amplifier's output at the two thresholds
    dp, dn = data["v(dp)"][1], data["v(dn)"][1]
    for name, swing, step in (("assert", loss, len(rising) + falling.index(loss)),
                              ("release", present, rising.index(present))):
        span = (time >= ends[step] - 8 * UI) & (time <= ends[step])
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

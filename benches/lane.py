#!/usr/bin/env python3
"""Transistor lane bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from hilock import (blocks, centring, compare, drift, eye, eyeplot, freq, latency, modelrun, netlist, params, power, prbs,
                    replay, source, spicedata, spicerun, words)  # noqa: E402

UI = 800e-12
F_TARGET = 625e6
SEED = 0x5A
# A start 0.45 UI off the lock point pulled in with a time constant of about 70 bits, and 240 bits leave
# under 0.01 UI of drift over the compared bits
SETTLE_BITS = 240
COMPARE_BITS = 264
TAIL_BITS = 24
DRIFT_BLOCK_BITS = 64
LAUNCH_DELAY = 2e-9
CLOCK_RUN = 64e-9
# Kicked at the start, the ring at ss_95C_1v71 ran at 624.44 MHz over 8 to 64 ns, and at 624.66 MHz within
# 0.005 % over any span from 24 ns on, so the start is timed over the 16 periods after 32 ns
CLOCK_SETTLE = 32e-9
CLOCK_PERIODS = 16
MODEL_LOCKED = 2
CODES = 64
# A 50 ps step ran the ring up to 0.4 % off the block measurements' 20 ps figure, more than the loop pulls in
# over the settling bits, so the lane takes the same 20 ps step
MAX_STEP = "20p"
# KLU gave the same errors, margins and drift as Sparse in about 0.55 to 0.76 of its CPU time
SOLVER = "klu"
SUPPLY_STEP = 0.05
SUPPLY_STEP_RISE = 2e-9
STEP_AFTER_BITS = 64
STEP_COMPARE_BITS = STEP_AFTER_BITS + COMPARE_BITS
TRACK_BLOCK_BITS = 32
TRACK_HOP_BITS = 8
TRACK_LOG_BITS = 32

# Probes of the cells' inner nets
PROBE_CK_DEC = ("xlane.ckdp", "xlane.ckdn")
PROBE_CK_PD = ("xlane.ckpd", "xlane.ckpdb")
PROBE_SAMPLING = ("xlane.xdec.clkp", "xlane.xdec.clkn")
PROBE_DATA = ("xlane.dp", "xlane.dn")
PROBE_VCTRL = "xlane.vctrl"
PROBE_C1 = "xlane.xlpf.vz"
PROBE_RING = ("xlane.xvco.s0p", "xlane.xvco.s0n")
PROBE_PADS = ("padp", "padn")


def log(message):
    print(f"lane: {message}", flush=True)


def corner():
    """Corner name and supply from signoff's environment"""
    name = os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return name, vdd


def drop_subckts(text, names):
    """Remove the listed subcircuits from a netlist"""
    out, skip = [], False
    for line in text.splitlines():
        head = line.strip().lower().split()
        if head[:1] == [".subckt"] and len(head) > 1 and head[1] in names:
            skip = True
        if not skip:
            out.append(line)
        if skip and head[:1] == [".ends"]:
            skip = False
    return "\n".join(out) + "\n"


def cells_netlist(netlist_path, behavioural, workdir):
    """Cells of the lane: the signed-off netlist, or behavioural stand-ins for some cells"""
    text = Path(netlist_path).read_text()
    if behavioural:
        stand_in = (ROOT / "tests/cases/behavioural/blocks.spice").read_text()
        names = netlist.subckt_names(stand_in) if behavioural == ["all"] else set(behavioural)
        missing = names - netlist.subckt_names(stand_in)
        if missing:
            raise SystemExit(f"lane: no behavioural stand-in for {sorted(missing)}")
        text = drop_subckts(text, names) + drop_subckts(stand_in, netlist.subckt_names(stand_in) - names)
    needed = {"rx_term", "la_stage", "dec_pair", "ck_replica", "dly_line", "vco", "cml2cmos", "pd", "cp", "lpf", "deser",
              "bias", "pfd", "cp_ref", "div4", "sigdet"}
    absent = needed - netlist.subckt_names(text)
    if absent:
        raise SystemExit(f"lane: the netlist has no subcircuit for {sorted(absent)}")
    path = workdir / "cells_lane.spice"
    path.write_text(text)
    return path


def lane_instance(band, code, vdd, step_at=None):
    """The lane and the drivers of its static controls, with vdd stepped down at step_at if given"""
    th = " ".join(f"th{i}" for i in range(CODES - 1))
    byte = " ".join(f"byte{i}" for i in range(8))
    lines = [
        f"xlane padp padn vbg ref_clk rate band2 band1 band0 {th} preset ref_en data_en {byte} byte_clk vdd 0 sig_det rx_lane",
        "* supply and reference",
        f"vsupply vdd_src 0 {supply(vdd, step_at)}",
        "rsupply vdd_src vdd 0.05",
        "vbgsrc vbg_src 0 1.2",
        "rbg vbg_src vbg 1k",
        "cbg vbg 0 10p",
        "* reference clock, 156.25 MHz through the logic's output resistance",
        f"vref_clk ref_clk_src 0 pulse(0 {vdd} 0 100p 100p 3.1n 6.4n)",
        "rref_clk ref_clk_src ref_clk 200",
        "* static controls through the logic's output resistance",
    ]
    levels = {"rate": 0, "band2": (band >> 2) & 1, "band1": (band >> 1) & 1, "band0": band & 1, "preset": 0, "ref_en": 0, "data_en": 1}
    levels.update({f"th{i}": int(i < code) for i in range(CODES - 1)})
    for net, level in levels.items():
        lines.append(f"v{net} {net}_src 0 {vdd if level else 0}")
        lines.append(f"r{net} {net}_src {net} 200")
    lines.append("* logic load on the byte outputs")
    for net in [f"byte{i}" for i in range(8)] + ["byte_clk", "sig_det"]:
        lines.append(f"cl{net} {net} 0 5f")
    return "\n".join(lines)


def supply(vdd, step_at):
    if step_at is None:
        return f"{vdd}"
    low = vdd - SUPPLY_STEP
    return f"pwl(0 {vdd} {step_at:.4e} {vdd} {step_at + SUPPLY_STEP_RISE:.4e} {low:.4f})"


def read_run(path, names):
    """Waveforms of one run on a common time scale"""
    data = spicedata.read_wrdata(path, names)
    time = data[names[0]][0]
    return time, {name: values for name, (scale, values) in data.items()}


def deck_head(header, cells):
    levels = [] if "la" in netlist.subckt_names(cells.read_text()) else [f".include {ROOT / 'spice/la.spice'}"]
    return "\n".join([
        "* hilock lane",
        f".include {header}",
        f".include {cells}",
        *levels,
        f".include {ROOT / 'spice/rx_lane.spice'}",
        f".include {ROOT / 'channel/channel.spice'}",
    ])


def spice_environment(workdir):
    """signoff's start-up file, or the same settings outside signoff"""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        folder = workdir / "spiceinit"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def run_ngspice(deck_text, workdir, name):
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log_path = workdir / f"{name}.log"
    log(f"running {name}")

    # Wait on this child alone, so that a run beside it does not count in its CPU time
    with open(log_path, "w") as output:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=output, stderr=subprocess.STDOUT,
                                 text=True, env=spice_environment(workdir))
        _, status, used = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text()
    log(f"ran {name} in {used.ru_utime + used.ru_stime:.1f} CPU s")
    if child.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.M):
        tail = "\n".join(text.splitlines()[-30:])
        raise SystemExit(f"lane: ngspice failed in {name} (exit {child.returncode})\n{tail}")
    return log_path


def lane_deck(header, cells, band, code, vctrl, vdd, bits, launch, data_en, tstop, vectors, name, solver=SOLVER,
              step_at=None):
    """The whole lane from the far end, C1 started at vctrl"""
    instance = lane_instance(band, code, vdd, step_at)
    if not data_en:
        instance = instance.replace(f"vdata_en data_en_src 0 {vdd}", "vdata_en data_en_src 0 0")
    return "\n".join([
        deck_head(header, cells),
        instance,
        source.far_end_deck(bits, launch, amplitude=0.8, ui=UI),
        f".ic v({PROBE_VCTRL})={vctrl} v({PROBE_C1})={vctrl}",
        "* A symmetric ring rests at its balanced point in a noiseless transient, so kick one stage",
        f".ic v({PROBE_RING[0]})={vdd} v({PROBE_RING[1]})=0",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        f"option {solver}",
        f"tran 10p {tstop} 0 {MAX_STEP}",
        "rusage totiter traniter tranpoints tranaccept",
        f"wrdata {name}.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ])


def clock_run(header, cells, workdir, band, vctrl, code, vdd, name, solver=SOLVER):
    """The lane with the data pump off and C1 held at vctrl: ring frequency and data phase"""
    bits = prbs.prbs7(int(CLOCK_RUN / UI), SEED)
    vectors = ["v(xlane.ip)", "v(xlane.in)", *(f"v({n})" for n in PROBE_CK_DEC + PROBE_CK_PD + PROBE_SAMPLING + PROBE_DATA)]
    run_ngspice(lane_deck(header, cells, band, code, vctrl, vdd, bits, LAUNCH_DELAY, False, CLOCK_RUN, vectors, name,
                          solver), workdir, name)
    t, data = read_run(workdir / f"{name}.dat", vectors)
    ring = data["v(xlane.ip)"] - data["v(xlane.in)"]
    keep = t > CLOCK_SETTLE
    f = freq.frequency(t[keep], ring[keep], threshold=0.0, periods=CLOCK_PERIODS)
    ck_dec = data[f"v({PROBE_CK_DEC[0]})"] - data[f"v({PROBE_CK_DEC[1]})"]
    ck_pd = data[f"v({PROBE_CK_PD[0]})"] - data[f"v({PROBE_CK_PD[1]})"]
    skew = eye.edge_offset(t[keep], ck_dec[keep], ck_pd[keep])
    data_diff = data[f"v({PROBE_DATA[0]})"] - data[f"v({PROBE_DATA[1]})"]
    sampling = data[f"v({PROBE_SAMPLING[0]})"] - data[f"v({PROBE_SAMPLING[1]})"]
    phase = eye.crossing_phase(t[keep], data_diff[keep], t[keep], sampling[keep], UI)
    log(f"{name}: band {band}, vctrl {vctrl:.4f} V, code {code}: {f / 1e6:.3f} MHz, "
        f"decision clock {skew * 1e12:.1f} ps after detector clock, data crossings {phase / UI:.3f} UI after sampling")
    return f, phase


def model_start(name, vdd, header, netlist, workdir, jobs):
    """Block measurements at this corner, then the logic's training on the model"""
    params_path, figures = modelrun.measure_blocks("benches/lane.py", name, vdd, header, netlist, workdir, jobs)
    found = modelrun.run_model(params_path, workdir)
    if int(found["status"]) != MODEL_LOCKED:
        raise SystemExit(f"lane: the training on the model ended in status {int(found['status'])}, not locked")
    return int(found["band"]), found["vctrl_v"], int(found["code"]), found, params_path


def main():
    parser = argparse.ArgumentParser(description="Transistor lane bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural", nargs="*", default=[], help="cells replaced by behavioural stand-ins, or all")
    parser.add_argument("--code", type=int, default=None, help="with --band and --vctrl, skip the model (debugging)")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--params", default=None,
                        help="with --code, the parameter set whose decision-line table gives the step at the code")
    parser.add_argument("--compare-bits", type=int, default=None,
                        help=f"bits compared after settling, default {COMPARE_BITS} ({STEP_COMPARE_BITS} with --supply-step)")
    parser.add_argument("--settle-bits", type=int, default=SETTLE_BITS, help="bits of pull-in before the compared bits")
    parser.add_argument("--solver", choices=["klu", "sparse"], default=SOLVER)
    parser.add_argument("--jobs", type=int, default=modelrun.JOBS, help="ngspice runs at once in the block measurements")
    parser.add_argument("--launch-delay", type=float, default=LAUNCH_DELAY,
                        help="far end's first bit in s, to move the start phase (debugging)")
    parser.add_argument("--supply-step", action="store_true",
                        help=f"step vdd down by {SUPPLY_STEP * 1e3:g} mV in {SUPPLY_STEP_RISE * 1e9:g} ns, "
                             f"{STEP_AFTER_BITS} bits into the compared bits")
    parser.add_argument("--probe", nargs="*", default=[], help="more vectors to write, for debugging")
    args = parser.parse_args()
    for key in ("header", "netlist", "workdir"):
        if not getattr(args, key):
            raise SystemExit(f"lane: no {key} given (run it from signoff, or pass --{key})")
    if args.compare_bits is None:
        args.compare_bits = STEP_COMPARE_BITS if args.supply_step else COMPARE_BITS
    if args.supply_step and args.compare_bits < STEP_AFTER_BITS + 2 * TRACK_BLOCK_BITS:
        raise SystemExit(f"lane: {args.compare_bits} compared bits leave too few after the supply step")

    name, vdd = corner()
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(args.header).resolve()
    cells = cells_netlist(args.netlist, args.behavioural, workdir)
    log(f"corner {name}, vdd {vdd} V, {args.solver} solver, work in {workdir}")

    # Start from what the logic's training found on the model at this corner
    if args.band is None or args.vctrl is None or args.code is None:
        try:
            band, vctrl, code, found, params_path = model_start(name, vdd, args.header, args.netlist, workdir, args.jobs)
        except (modelrun.ModelError, spicerun.SimulationError, ValueError) as error:
            raise SystemExit(f"lane: the model's start failed: {error}")
        model_margin = found["model_margin_ui"]
        log(f"model: band {band}, vctrl {vctrl:.4f} V, code {code}, sampling margin {model_margin:.3f} UI")
    else:
        band, vctrl, code, model_margin, params_path = args.band, args.vctrl, args.code, None, args.params
        log("start given on the command line, so no model runs and no margin is compared")

    # Time the ring at the model's start with the data pump off, and start the filter's integrator where the ring
    # runs at 625 MHz, as the reference loop leaves it on a die. From the model's vctrl, a ring 0.055 % slow at
    # ss_95C_1v71 left the loop's slow tail (the filter's zero, 2.2 us there) 30 ps off its lock point over the
    # compared bits.
    f_start, _ = clock_run(header, cells, workdir, band, vctrl, code, vdd, "clock_start", args.solver)
    lane_vctrl = vctrl
    if params_path is None:
        log("no parameter set given, so the lane starts at the given vctrl with no Kvco to correct it by")
    else:
        try:
            kvco = params.read(params_path)["vco_kvco"][0]
            lane_vctrl = freq.control_for(vctrl, f_start, F_TARGET, kvco, max(abs(x) for x in blocks.FINE_OFFSETS))
        except (OSError, ValueError) as problem:
            raise SystemExit(f"lane: no start for the filter: {problem}")
        log(f"ring at {f_start / 1e6:.3f} MHz at {vctrl:.4f} V with the data pump off; the lane starts at "
            f"{lane_vctrl:.4f} V ({(lane_vctrl - vctrl) * 1e3:+.2f} mV at {kvco / 1e6:.1f} MHz/V)")

    # Launch at a phase fixed by the bench, never aligned to the lane's clock
    launch = args.launch_delay
    log(f"data launched at {launch * 1e9:.3f} ns; the loop pulls in over {args.settle_bits} bits")

    # Run the lane
    total_bits = args.settle_bits + args.compare_bits + TAIL_BITS
    step_at = None
    if args.supply_step:
        step_at = launch + (args.settle_bits + STEP_AFTER_BITS) * UI
        log(f"vdd steps down by {SUPPLY_STEP * 1e3:g} mV in {SUPPLY_STEP_RISE * 1e9:g} ns at {step_at * 1e9:.1f} ns, "
            f"bit {args.settle_bits + STEP_AFTER_BITS}")
    bits = prbs.prbs7(total_bits, SEED)
    (workdir / "sent_bits.txt").write_text("".join(str(b) for b in bits) + "\n")
    tstop = launch + total_bits * UI
    vectors = ["v(byte_clk)", *(f"v(byte{i})" for i in range(8)),
               *(f"v({n})" for n in PROBE_DATA + PROBE_SAMPLING + PROBE_PADS), f"v({PROBE_VCTRL})", "i(vsupply)",
               *args.probe]
    run_ngspice(lane_deck(header, cells, band, code, lane_vctrl, vdd, bits, launch, True, tstop, vectors, "lane",
                          args.solver, step_at), workdir, "lane")
    received, captures, result, margin, capture_wait, byte_period = analyse(
        workdir / "lane.dat", vectors, bits, vdd, launch, args.settle_bits, args.compare_bits, step_at)
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"lane_start_vctrl_v = {lane_vctrl:.4f}")
    print(f"start_band = {band}")
    print(f"start_code = {code}")
    print(f"start_freq_mhz = {f_start / 1e6:.3f}")
    print(f"start_freq_error_pct = {100 * (f_start / F_TARGET - 1):.3f}")

    # Distance of the sampling point from the eye centre, in steps of the decision line at the code
    if params_path is None:
        log("no parameter set given, so the centre error has no delay table and is not printed")
    else:
        try:
            table = params.read(params_path)["dly_dec"]
            error = centring.centre_error_steps(margin.early, margin.late, table, code)
        except (OSError, ValueError) as problem:
            raise SystemExit(f"lane: the centre error cannot be found: {problem}")
        step = centring.local_step(table, code)
        log(f"code {code}: {step * 1e12:.1f} ps a step, margins {margin.early * 1e12:.1f} and {margin.late * 1e12:.1f} ps")
        print(f"centre_error_steps = {error:.2f}")

    # Replay the lane's bytes through the logic's gearbox and checker
    byte_file = workdir / "lane_bytes.txt"
    byte_file.write_text("".join("".join(str(bit) for bit in received[index:index + 8]) + "\n"
                                 for index in range(0, len(received) - 7, 8)))
    try:
        replayed = replay.replay(byte_file, log=log)
    except (OSError, ValueError, RuntimeError) as error:
        raise SystemExit(f"lane: {error}")
    rtl_cycles = replayed["rtl_latency_byte_clks"]
    log(f"replay: {int(replayed['replay_words'])} words, {int(replayed['replay_errors'])} errors, "
        f"{rtl_cycles:g} byte clocks from capture to word")
    print(f"replay_errors = {int(replayed['replay_errors'])}")
    print(f"replay_words = {int(replayed['replay_words'])}")
    print(f"latency_ui = {latency.latency_ui(capture_wait, rtl_cycles, byte_period, UI):.2f}")

    # Sampling margin of the model against the lane's
    if model_margin is not None:
        print(f"model_margin_ui = {model_margin:.3f}")
        print(f"margin_error_pct = {100 * abs(model_margin - margin.margin_ui) / margin.margin_ui:.1f}")

    # Own CPU time, the simulations included
    print(f"cpu_minutes = {spicerun.cpu_minutes():.1f}")


def analyse(path, vectors, bits, vdd, launch, settle_bits, compare_bits, step_at=None):
    t, data = read_run(path, vectors)

    # Sample the bytes on byte_clk's falling edge, as the logic does
    t_settled = launch + settle_bits * UI
    captures = words.capture_instants(t, data["v(byte_clk)"], vdd / 2, start=t_settled)
    decoded = words.decode_bytes(t, [data[f"v(byte{i})"] for i in range(8)], data["v(byte_clk)"], vdd / 2,
                                 start=t_settled)
    if len(decoded) < compare_bits:
        raise SystemExit(f"lane: only {len(decoded)} bits decoded after settling, {compare_bits} wanted")
    received = decoded[:compare_bits]
    result = compare.compare_bits(received, bits)
    log(f"compared {result.bits} bits at lag {result.lag}: {result.errors} errors")

    # Sampling margin and drift over the compared bits
    data_diff = data[f"v({PROBE_DATA[0]})"] - data[f"v({PROBE_DATA[1]})"]
    clock_diff = data[f"v({PROBE_SAMPLING[0]})"] - data[f"v({PROBE_SAMPLING[1]})"]
    window = (t_settled, captures[compare_bits // 8 - 1])
    margin = eye.sampling_margin(t, data_diff, t, clock_diff, UI, window=window)
    moved = drift.sampling_drift(t, data_diff, t, clock_diff, UI, window, DRIFT_BLOCK_BITS)
    log(f"data crossings {moved.first:.3f} UI after sampling at the start of the compared bits, "
        f"{moved.last:.3f} UI at the end")

    # Trace the sampling point over the whole run
    track = drift.phase_track(t, data_diff, t, clock_diff, UI, launch, t[-1], TRACK_BLOCK_BITS, TRACK_HOP_BITS)
    with open(path.parent / "sampling_track.csv", "w") as handle:
        handle.write("bit,crossings_after_sampling_ui\n")
        for time, phase in zip(track.times, track.phases):
            handle.write(f"{(time - launch) / UI:.0f},{phase:.4f}\n")
    every = TRACK_LOG_BITS // TRACK_HOP_BITS
    for time, phase in zip(track.times[::every], track.phases[::every]):
        log(f"sampling point at bit {(time - launch) / UI:.0f}: data crossings {phase:.3f} UI after sampling")

    # Largest move of the sampling point after the supply step
    if step_at is not None:
        stepped = drift.step_move(t, data_diff, t, clock_diff, UI, step_at, window[1], STEP_AFTER_BITS,
                                  TRACK_BLOCK_BITS, TRACK_HOP_BITS)
        log(f"supply step: sampling point moved {stepped.largest_ui:+.3f} UI at bit {(stepped.at - launch) / UI:.0f}, "
            f"{stepped.last_ui:+.3f} UI at the end of the compared bits")
        print(f"lane_step_ui = {abs(stepped.largest_ui):.3f}")
        print(f"lane_step_last_ui = {stepped.last_ui:.3f}")

    # Plot the eye at FF1's input over the compared bits
    instants = eye.crossings(t, clock_diff)
    name, _ = corner()
    eyeplot.write_eye(path.parent / f"eye_{name}.png", t, data_diff, instants, UI, window=window,
                      title=f"FF1 input, transistor lane, {name}, folded on the decision clock")

    # Pad to byte capture, worst byte
    pads = data[f"v({PROBE_PADS[0]})"] - data[f"v({PROBE_PADS[1]})"]
    delay = latency.pad_delay(t, pads, bits, launch, UI, settle_bits, compare_bits)
    lag = latency.causal_lag(result.lag, prbs.PERIOD, captures[:compare_bits // 8], launch, delay, UI, len(bits))
    capture_wait = latency.pad_to_capture(captures[:compare_bits // 8], lag, launch, delay, UI)
    byte_period = float(np.median(np.diff(captures)))
    log(f"bits reach the pads {delay * 1e12:.1f} ps after launch; pad to byte capture {capture_wait / UI:.2f} UI")

    # Energy per bit over the compared time
    watts, joules = power.energy_per_bit(t, data["i(vsupply)"], vdd, UI, window[0], window[1])

    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"margin_early_ui = {margin.early / UI:.3f}")
    print(f"margin_late_ui = {margin.late / UI:.3f}")
    print(f"sampling_margin_ui = {margin.margin_ui:.3f}")
    print(f"drift_ui = {moved.drift_ui:.4f}")
    print(f"pad_to_capture_ui = {capture_wait / UI:.2f}")
    print(f"byte_clock_ui = {byte_period / UI:.3f}")
    print(f"power_mw = {watts * 1e3:.2f}")
    print(f"energy_pj_per_bit = {joules * 1e12:.2f}")
    return decoded, captures, result, margin, capture_wait, byte_period


if __name__ == "__main__":
    main()

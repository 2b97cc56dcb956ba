#!/usr/bin/env python3
"""Ring phase noise from its devices"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from hilock import blocks, modelrun, phasenoise, spicedata, spicerun  # noqa: E402

STAGE_OUTPUTS = ("s1p", "s1n")
STAGE_INPUTS = ("s0p", "s0n")
RING_NODES = [f"s{stage}{side}" for stage in range(4) for side in "pn"]
# Hold each noise value 40 ps, which keeps the sources flat within 1 dB to about 6.5 GHz, ten times the ring.
# Every change is a breakpoint, after which ngspice cuts its step tenfold, so a shorter hold costs CPU in
# proportion. The hold must be a whole number of maximum steps: ngspice 45 stopped drawing new values after
# the second with a 50 ps hold and a 20 ps step.
HOLD = 40e-12
MAX_STEP = "20p"
# The ring speeds up by about 0.1 % while vbn settles over the first 50 ns, so timing starts after 100 ns
SETTLE = 100e-9
PERIODS = 2000
# Fit the accumulated jitter over at most 100 periods, a twentieth of the record
FIT_PERIODS = 100
NOISE_POINTS = "dec 10 1e6 2e10"


def log(message):
    print(f"ring_noise: {message}", flush=True)


def lock_point(corner, workdir, model):
    """Band and settled vctrl that the model bench reaches on the corner's committed parameter set."""
    parameter_file = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
    if not parameter_file.is_file():
        raise SystemExit(f"ring_noise: no parameter set {parameter_file} for corner {corner}")
    folder = Path(workdir) / "lock"
    folder.mkdir(parents=True, exist_ok=True)
    figures = modelrun.run_model(parameter_file, folder, model, extra=("+skip_jitter",),
                                required=["status", "band", "vctrl_v"])
    return int(figures["band"]), figures["vctrl_v"], parameter_file


def cut_ring(cells_text):
    """The vco subcircuit as vco_cut, with the inputs of stage 1's main inverters on two new ports, so that
    the stage can be driven from the bench while every load of the ring stays in place."""
    ports, body = blocks.netlist.subckt_body(cells_text, "vco")
    cut = 0
    lines = []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "x" and len(words) > 5 and words[1].lower() in STAGE_OUTPUTS \
                and words[2].lower() in STAGE_INPUTS:
            words[2] = f"cut_{words[2].lower()}"
            cut += 1
        lines.append(" ".join(words))
    if cut != 4:
        raise spicerun.SimulationError(f"found {cut} main-inverter devices of stage 1 in the vco cell, 4 expected")
    inputs = [f"cut_{name}" for name in STAGE_INPUTS]
    return "\n".join([f".subckt vco_cut {' '.join(ports + inputs)}", *lines, ".ends vco_cut"])


def ring_setup(bench, band, vctrl, cut=False):
    """The ring with its control path and Q converter as in the lane, vctrl held at the lock point."""
    vdd = bench.vdd
    part = bench.lane_part(blocks.RING_LOADS, blocks.RING_OPTIONAL)
    if cut:
        part = [" ".join(line.split()[:-1] + ["cut_s0p", "cut_s0n", "vco_cut"]) if line.split()[0].lower() == "xvco"
                else line for line in part]
    lines = part + ["* band and rate", *blocks.band_select(band, vdd)]
    lines += ["* vctrl held through a large resistance, so C1 keeps the lane's impedance at the ring's rate",
              f"vhold hold 0 {vctrl:.6f}", f"rhold hold vctrl {blocks.HOLD_R}"]
    return lines


def balance_deck(bench, band, vctrl):
    """Operating point of the whole ring with every stage at p = n, where a stage passes its switching point."""
    lines = bench.head("ring at its balanced operating point")
    lines += ring_setup(bench, band, vctrl)
    lines += [f".nodeset {' '.join(f'v(xvco.{node})={bench.vdd / 2:.3f}' for node in RING_NODES)}"]
    body = ["op", *(f"print v(xvco.{node})" for node in RING_NODES),
            "let balance_p = v(xvco.s0p)", "let balance_n = v(xvco.s0n)", "print balance_p balance_n"]
    return "\n".join(lines + blocks.control(body))


def noise_deck(bench, band, vctrl, cells_text, balance_p, balance_n):
    """Stage 1 driven at the balanced point from the bench, loaded by the rest of the ring: output noise
    and output impedance of s1p. Runs on the default solver, because KLU breaks .noise."""
    lines = bench.head("one ring stage at its balanced point: output noise and impedance")
    lines += [cut_ring(cells_text)]
    lines += ring_setup(bench, band, vctrl, cut=True)
    lines += ["* stage 1's inputs held at the balanced ring's levels",
              f"vcutp cut_s0p 0 dc {balance_p:.6f} ac 0", f"vcutn cut_s0n 0 dc {balance_n:.6f} ac 0",
              "* test current into the stage's output, on for the impedance only",
              "iprobe 0 xvco.s1p dc 0 ac 0"]
    body = [f"noise v(xvco.s1p) vcutp {NOISE_POINTS}",
            "setplot noise1",
            "let density = onoise_spectrum",
            "wrdata noise.dat density",
            "setplot const",
            "alter @iprobe[acmag] = 1",
            f"ac {NOISE_POINTS}",
            "let impedance = mag(v(xvco.s1p))",
            "wrdata impedance.dat impedance",
            "print v(xvco.s1p)[0]"]
    return "\n".join(lines + blocks.control(body))


def ring_deck(bench, band, vctrl, sigma, stop, noisy=True):
    """The running ring with a white current source on each of its eight nodes, seeded by signoff's own seed
    in the header."""
    lines = bench.head("running ring with seeded device noise on its nodes" if noisy else "running ring, noiseless")
    lines += ring_setup(bench, band, vctrl)
    if noisy:
        lines += [f"* white noise of {sigma:.4e} A rms held {HOLD * 1e12:.0f} ps, sized from the stage's .noise run"]
        lines += [f"inoise_{node} 0 xvco.{node} dc 0 trrandom(2 {HOLD:.3e} 0 {sigma:.6e} 0)" for node in RING_NODES]
    lines += [f".ic v(xvco.s0p)={bench.vdd} v(xvco.s0n)=0"]
    # Keep only the ring's outputs, because every node over 3 us of 4 ps steps would take gigabytes
    body = ["save v(ip) v(in)" + (" @inoise_s1p[current]" if noisy else ""),
            f"tran 10p {stop:.4e} 0 {MAX_STEP}",
            "let ring = v(ip) - v(in)",
            "wrdata ring.dat ring"]
    if noisy:
        body += ["let source = @inoise_s1p[current]", "wrdata source.dat source"]
    return "\n".join(lines + blocks.control(body, blocks.SOLVER))


def main():
    parser = argparse.ArgumentParser(description="Phase noise of the ring from its devices' noise at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--model", default=str(modelrun.MODEL), help="model binary, for the lock point")
    parser.add_argument("--periods", type=int, default=PERIODS, help="ring periods timed with noise")
    parser.add_argument("--noiseless", action="store_true",
                        help="time the ring without noise instead, for the measurement's floor, and write no record")
    args = parser.parse_args()
    for key in ("corner", "vdd", "header", "netlist", "workdir"):
        if getattr(args, key) in (None, ""):
            raise SystemExit(f"ring_noise: no {key} given (run it from signoff, or pass --{key})")
    if args.periods < PERIODS:
        raise SystemExit(f"ring_noise: {args.periods} periods asked, at least {PERIODS} needed")

    try:
        bench = blocks.Bench(args.corner, args.vdd, args.header, args.netlist, args.workdir, 1)
        cells_text = Path(args.netlist).read_text()

        # Find the lock point the model bench trains to
        band, vctrl, source = lock_point(args.corner, bench.workdir, args.model)
        log(f"corner {args.corner}: band {band}, vctrl {vctrl:.4f} V from the model on {source.name}")

        # Balance the ring, then take one stage's noise there
        logs, cpu = spicerun.run_all({"balance": balance_deck(bench, band, vctrl)}, bench.workdir, 1, log)
        balance_p = spicerun.printed(logs["balance"], "balance_p")
        balance_n = spicerun.printed(logs["balance"], "balance_n")
        log(f"balanced ring: s0p {balance_p:.4f} V, s0n {balance_n:.4f} V")
        more_logs, more_cpu = spicerun.run_all({"noise": noise_deck(bench, band, vctrl, cells_text, balance_p, balance_n)},
                                               bench.workdir, 1, log)
        cpu.update(more_cpu)
        noise = spicedata.read_wrdata(bench.workdir / "noise.dat", ["density"])
        impedance = spicedata.read_wrdata(bench.workdir / "impedance.dat", ["impedance"])
        frequency = noise["density"][0]
        current = phasenoise.current_density(frequency, noise["density"][1], impedance["impedance"][0],
                                             impedance["impedance"][1])

        # Time the running ring with noise sized at its own frequency
        guess = 625e6
        density = phasenoise.value_at(frequency, current, guess)
        for probe in (guess / 10, guess, guess * 10):
            log(f"stage output noise at {probe / 1e6:.1f} MHz: {phasenoise.value_at(frequency, current, probe):.4e} A/sqrt(Hz)")
        sigma = phasenoise.held_sigma(density ** 2, HOLD)
        stop = SETTLE + (args.periods + 20) / guess
        if args.noiseless:
            decks = {"ring_quiet": ring_deck(bench, band, vctrl, 0, stop, noisy=False)}
        else:
            decks = {"ring_noise": ring_deck(bench, band, vctrl, sigma, stop)}
        for name, text in decks.items():
            folder = bench.workdir / name
            folder.mkdir(exist_ok=True)
            _, run_cpu = spicerun.run_all({name: text}, folder, 1, log)
            cpu.update(run_cpu)

        # Check that the sources drew a new value every hold at the size asked for
        if not args.noiseless:
            data = spicedata.read_wrdata(bench.workdir / "ring_noise" / "source.dat", ["source"])
            values, rms = phasenoise.held_values(*data["source"], HOLD)
            log(f"noise source on s1p: {values} values held {HOLD * 1e12:.0f} ps, {rms * 1e6:.4f} uA rms against "
                f"{sigma * 1e6:.4f} uA asked")
            if values < 0.9 * stop / HOLD or abs(rms / sigma - 1) > 0.05:
                raise spicerun.SimulationError(f"the noise source drew {values} values of {rms * 1e6:.4f} uA rms, "
                                               f"not {stop / HOLD:.0f} of {sigma * 1e6:.4f} uA")

        results = {}
        for name in decks:
            data = spicedata.read_wrdata(bench.workdir / name / "ring.dat", ["ring"])
            edges = phasenoise.rising_edges(*data["ring"], after=SETTLE)
            if len(edges) < args.periods + 1:
                raise spicerun.SimulationError(f"{name}: {len(edges) - 1} periods timed, {args.periods} wanted")
            edges = edges[:args.periods + 1]
            results[name] = phasenoise.diffusion(edges, FIT_PERIODS)
            fit = results[name]
            log(f"{name}: {fit.period * 1e12:.2f} ps period, diffusion {fit.constant:.4e} s, period jitter "
                f"{fit.period_jitter * 1e15:.1f} fs, fit r2 {fit.r2:.4f} over {fit.periods} periods")
    except (spicerun.SimulationError, ValueError) as error:
        raise SystemExit(f"ring_noise: {error}")
    except modelrun.ModelError as error:
        raise SystemExit(f"ring_noise: lock point: {error}")

    print(f"stage_noise_a2_per_hz = {density ** 2:.6g}")
    print(f"noise_sigma_ua = {sigma * 1e6:.6g}")
    if args.noiseless:
        quiet = results["ring_quiet"]
        print(f"quiet_diffusion_s = {quiet.constant:.6g}")
        print(f"quiet_period_jitter_fs = {quiet.period_jitter * 1e15:.6g}")
        print(f"quiet_fit_r2 = {quiet.r2:.6g}")
        print(f"ngspice_cpu_minutes = {sum(cpu.values()) / 60:.2f}")
        return
    fit = results["ring_noise"]
    record = phasenoise.NoiseRecord(args.corner, density ** 2, fit.constant, fit.period_jitter, fit.r2, band, vctrl,
                                    1 / fit.period, sum(cpu.values()))
    phasenoise.write_record(bench.workdir / "ring_noise.txt", record)
    print(f"ring_mhz = {1e-6 / fit.period:.6g}")
    print(f"vco_noise_s = {fit.constant:.6g}")
    print(f"period_jitter_fs = {fit.period_jitter * 1e15:.6g}")
    print(f"diffusion_fit_r2 = {fit.r2:.6g}")
    print(f"ngspice_cpu_minutes = {sum(cpu.values()) / 60:.2f}")
    print(f"cpu_minutes = {spicerun.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()

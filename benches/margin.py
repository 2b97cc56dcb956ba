#!/usr/bin/env python3
"""Clock phase margin bench"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from hilock import eye, margin, netlist, prbs, source, spicedata, spicerun  # noqa: E402

UI = 800e-12
PERIOD = 2 * UI
SEED = 0x5A
LAUNCH = 2e-9
SETTLE_BITS = 20
COMPARE_CYCLES = 127
TAIL_BITS = 14
SCAN_STEPS = 5
SCAN_REFINEMENTS = 3
RESOLUTION = 5e-12
CODE = 16
# The ring's nodes swing rail to rail and take about 210 ps from 20 % to 80 % of the
# difference at the slow corner. A clipped sine of that shape has no corners for ngspice to
# break its time step on.
RING_SHAPE = 1.5
MAX_STEP = "50p"
PARALLEL = 2

NEEDED = {"rx_term", "la_stage", "dec_pair", "dly_line", "cml2cmos", "bias"}
OUTPUTS = ("v(d0)", "v(d1)")
PROBES = ("v(dp)", "v(dn)", "v(ckdp)", "v(ckdn)", "v(xdec.clkp)", "v(xdec.clkn)", "v(ip)", "v(in)")
NFET = "sky130_fd_pr__nfet_01v8"
RES = "sky130_fd_pr__res_high_po"


def log(message):
    print(f"margin: {message}", flush=True)


def nfet(name, drain, gate, source_node, width, length, multiplier=1):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source_node} 0 {NFET} l={length} w={width} nf=1 ad={area:g} as={area:g} "
            f"pd={perimeter:g} ps={perimeter:g} nrd={0.29 / width:g} nrs={0.29 / width:g} sa=0 sb=0 sd=0 "
            f"mult={multiplier} m={multiplier}")


def clock_source(phase, vdd):
    """Bench clock: a copy of the ring's I buffer, its gates driven as the ring drives them"""
    start = LAUNCH + phase
    shape = f"tanh({RING_SHAPE}*sin({2 * np.pi / PERIOD:.9e}*(time-{start:.6e})))/tanh({RING_SHAPE})"
    return "\n".join([
        "* bench clock, rising crossing of gp - gn at the launch plus the phase",
        f"bgp gp 0 v={vdd / 2:.4f}*(1+{shape})",
        f"bgn gn 0 v={vdd / 2:.4f}*(1-{shape})",
        "* the ring's I buffer",
        nfet("clka", "in", "gp", "ctail", 4, 0.15),
        nfet("clkb", "ip", "gn", "ctail", 4, 0.15),
        nfet("clkt", "ctail", "vbn", "0", 2, 0.5, 8),
        f"xclkrp ip vdd 0 {RES} w=1.41 l=3.2 mult=1 m=1",
        f"xclkrn in vdd 0 {RES} w=1.41 l=3.2 mult=1 m=1",
        "* input stage of the detector's line, the other load on ip and in",
        nfet("pdla", "pdtn", "ip", "pdtail", 2, 0.15),
        nfet("pdlb", "pdtp", "in", "pdtail", 2, 0.15),
        nfet("pdlt", "pdtail", "vbn", "0", 2, 0.5, 4),
        f"xpdrn pdtn vdd 0 {RES} w=0.69 l=3.2 mult=1 m=1",
        f"xpdrp pdtp vdd 0 {RES} w=0.69 l=3.2 mult=1 m=1",
    ])


def circuit(vdd):
    """Bias, termination, amplifier, decision pair and their next stages, with the lane's wire loads"""
    code = " ".join(["vdd"] * CODE + ["0"] * (31 - CODE))
    return "\n".join([
        "* supply and bias",
        f"vsupply vdd_src 0 {vdd}",
        "rsupply vdd_src vdd 0.05",
        "vbgsrc vbg_src 0 1.2",
        "rbg vbg_src vbg 1k",
        "cbg vbg 0 10p",
        "xbias vbg vbn ibup ibdn ibref vcm vmid vdd 0 bias",
        "* reference diodes of the pumps on the bias outputs",
        "xpumpup ibup ibup vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 mult=1 m=1",
        f"xpumpdn ibdn ibdn 0 0 {NFET} l=1 w=2 nf=1 mult=1 m=1",
        "xpumpref ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 mult=1 m=1",
        "* data path",
        "xterm padp padn vcm 0 rx_term",
        "xla padp padn dp dn vbn vdd 0 la",
        "xdec dp dn ckdp ckdn d0p d0n d1p d1n vbn vdd 0 dec_pair",
        "xconv0 d0p d0n d0 d0b vdd 0 cml2cmos",
        "xconv1 d1p d1n d1 d1b vdd 0 cml2cmos",
        "xconvd dp dn dc dcb vdd 0 cml2cmos",
        f"* decision clock through its delay line at code {CODE}",
        f"xdlydec ip in ckdp ckdn {code} vbn vdd 0 dly_line",
        "xconvck ckdp ckdn ckc ckcb vdd 0 cml2cmos",
        "* estimated wire loads of the lane",
        "cwdp dp 0 30f",
        "cwdn dn 0 30f",
        "cwip ip 0 21f",
        "cwin in 0 21f",
        "cwckdp ckdp 0 11.7f",
        "cwckdn ckdn 0 11.7f",
        "cwd0p d0p 0 2.7f",
        "cwd0n d0n 0 2.7f",
        "cwd1p d1p 0 2.7f",
        "cwd1n d1n 0 2.7f",
        "cwdc dc 0 20f",
        "cwdcb dcb 0 20f",
        "cwd0 d0 0 2.7f",
        "cwd1 d1 0 2.7f",
        "cwckc ckc 0 16.2f",
        "cwckcb ckcb 0 16.2f",
    ])


def deck(header, cells, with_la, bits, phase, vdd, tstop, name):
    return "\n".join([
        "* hilock clock phase margin",
        f".include {header}",
        f".include {cells}",
        *([f".include {ROOT / 'spice/la.spice'}"] if with_la else []),
        f".include {ROOT / 'channel/channel.spice'}",
        circuit(vdd),
        clock_source(phase, vdd),
        source.far_end_deck(bits, LAUNCH, amplitude=0.8, ui=UI),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        f"tran 10p {tstop:.6e} 0 {MAX_STEP}",
        "rusage totiter traniter tranpoints",
        f"wrdata {name}.dat " + " ".join(OUTPUTS + PROBES),
        ".endc",
        ".end",
    ])


class Bench:
    def __init__(self, header, cells, workdir, vdd, parallel):
        self.header, self.cells, self.workdir, self.vdd, self.parallel = header, cells, workdir, vdd, parallel
        self.with_la = "la" not in netlist.subckt_names(cells.read_text())
        self.bits = prbs.prbs7(SETTLE_BITS + 2 * COMPARE_CYCLES + TAIL_BITS, SEED)
        self.pattern = prbs.prbs7(max(len(self.bits), 2 * COMPARE_CYCLES + prbs.PERIOD - 1), SEED)
        self.tstop = LAUNCH + len(self.bits) * UI
        self.runs = 0
        self.cpu = 0.0
        self.points = []

    def measure(self, phases):
        """Run every phase, at most `parallel` at once, and compare its bits"""
        decks, names = {}, []
        for phase in phases:
            self.runs += 1
            name = f"phase{self.runs:02d}"
            names.append(name)
            decks[name] = deck(self.header, self.cells, self.with_la, self.bits, phase, self.vdd, self.tstop, name)
        try:
            _, cpu = spicerun.run_all(decks, self.workdir, parallel=self.parallel, log=log)
        except spicerun.SimulationError as error:
            raise SystemExit(f"margin: {error}")
        self.cpu += sum(cpu.values())
        found = []
        for name, phase in zip(names, phases):
            point = self.compare(name, phase)
            log(f"{name}: phase {phase * 1e12:7.2f} ps, {point.errors} errors in {point.bits} bits at lag {point.lag}")
            found.append(point)
        self.points += found
        return found

    def read(self, name):
        path = self.workdir / f"{name}.dat"
        try:
            data = spicedata.read_wrdata(path, OUTPUTS + PROBES)
        except (OSError, ValueError) as error:
            raise SystemExit(f"margin: {name} wrote no usable waveforms: {error}")
        time = data[OUTPUTS[0]][0]
        return time, {key: values for key, (_, values) in data.items()}

    def compare(self, name, phase):
        time, data = self.read(name)
        first_edge = LAUNCH + phase
        try:
            received, offsets = margin.received_bits(time, [data[key] for key in OUTPUTS], self.vdd / 2, first_edge,
                                                     PERIOD, SETTLE_BITS // 2, COMPARE_CYCLES)
            return margin.compare_phase(received, self.pattern, phase)
        except ValueError as error:
            raise SystemExit(f"margin: {name}: {error}")

    def clock_figures(self, name):
        """Swing, common mode and 20-80 % edge of the clock at dec_pair's input and of the data at the latches"""
        time, data = self.read(name)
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
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--parallel", type=int, default=PARALLEL)
    args = parser.parse_args()
    for key in ("header", "netlist", "workdir"):
        if not getattr(args, key):
            raise SystemExit(f"margin: no {key} given (run it from signoff, or pass --{key})")

    corner = os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells = Path(args.netlist).resolve()
    absent = NEEDED - netlist.subckt_names(cells.read_text())
    if absent:
        raise SystemExit(f"margin: the netlist has no subcircuit for {sorted(absent)}")
    bench = Bench(Path(args.header).resolve(), cells, workdir, vdd, max(1, min(args.parallel, PARALLEL)))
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
    figures = bench.clock_figures(f"phase{bench.runs:02d}")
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

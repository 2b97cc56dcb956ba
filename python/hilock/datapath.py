"""Amplifier and decision pair bench."""

import os
from pathlib import Path

import numpy as np

from . import margin, netlist, prbs, source, spicedata, spicerun

ROOT = Path(__file__).resolve().parents[2]
UI = 800e-12
PERIOD = 2 * UI
SEED = 0x5A
LAUNCH = 2e-9
SETTLE_BITS = 20
# KLU gave the same bits and window as Sparse in less CPU time (design note on KLU in CI)
SOLVER = "klu"
COMPARE_CYCLES = 127
TAIL_BITS = 14
CODES = 64
CODE = 32
# The ring's nodes swing rail to rail and take about 210 ps from 20 % to 80 % of the
# difference at the slow corner. A clipped sine of that shape has no corners for ngspice to
# break its time step on.
RING_SHAPE = 1.5
MAX_STEP = "50p"

NEEDED = {"rx_term", "la_stage", "dec_pair", "dly_line", "cml2cmos", "bias", "sigdet"}
OUTPUTS = ("v(d0)", "v(d1)")
PROBES = ("v(dp)", "v(dn)", "v(ckdp)", "v(ckdn)", "v(xdec.clkp)", "v(xdec.clkn)", "v(ip)", "v(in)")
NFET = "sky130_fd_pr__nfet_01v8"
RES = "sky130_fd_pr__res_high_po"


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


def circuit(vdd, detect=True):
    """Bias, termination, amplifier, decision pair and their next stages, with the lane's wire loads"""
    code = " ".join(["vdd"] * CODE + ["0"] * (CODES - 1 - CODE))
    # The signal detect bench places its own detector, on an ammeter
    detector = ["* signal detect, the amplifier's third load",
                "xsd dp dn sd_ref sig_det vbn vdd 0 sigdet",
                "* estimated wire load: sd_ref from the bias, 60 um of met2",
                "cwsd_ref sd_ref 0 10.8f",
                "* estimated wire load: sig_det to the logic, 200 um of met2",
                "cwsig_det sig_det 0 36f"] if detect else []
    return "\n".join([
        "* supply and bias",
        f"vsupply vdd_src 0 {vdd}",
        "rsupply vdd_src vdd 0.05",
        "vbgsrc vbg_src 0 1.2",
        "rbg vbg_src vbg 1k",
        "cbg vbg 0 10p",
        "xbias vbg vbn ibup ibref vcm vmid sd_ref vdd 0 bias",
        "* reference diodes of the pumps on the bias outputs",
        "xpumpup ibup ibup vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 mult=1 m=1",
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
        *detector,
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


def deck(header, cells, with_la, bits, phase, vdd, tstop, name, amplitude=source.AMPLITUDE, title="clock phase margin"):
    return "\n".join([
        f"* hilock {title}",
        f".include {header}",
        f".include {cells}",
        *([f".include {ROOT / 'spice/la.spice'}"] if with_la else []),
        f".include {ROOT / 'channel/channel.spice'}",
        circuit(vdd),
        clock_source(phase, vdd),
        source.far_end_deck(bits, LAUNCH, amplitude=amplitude, ui=UI),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        f"option {SOLVER}",
        f"tran 10p {tstop:.6e} 0 {MAX_STEP}",
        "rusage totiter traniter tranpoints",
        f"wrdata {name}.dat " + " ".join(OUTPUTS + PROBES),
        ".endc",
        ".end",
    ])


def add_arguments(parser):
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))


def setting_up(args, label):
    """Corner, supply, work folder and cells of a run, from signoff's settings or the arguments"""
    for key in ("header", "netlist", "workdir"):
        if not getattr(args, key):
            raise SystemExit(f"{label}: no {key} given (run it from signoff, or pass --{key})")
    corner = os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells = Path(args.netlist).resolve()
    absent = NEEDED - netlist.subckt_names(cells.read_text())
    if absent:
        raise SystemExit(f"{label}: the netlist has no subcircuit for {sorted(absent)}")
    return corner, vdd, workdir, cells


class Bench:
    """Runs of the data path at given clock phases, with the bits of both outputs compared.

    amplitude is the source's open-circuit swing, twice what it launches into a matched line.
    """

    def __init__(self, header, cells, workdir, vdd, parallel, amplitude=source.AMPLITUDE, label="margin"):
        self.header, self.cells, self.workdir, self.vdd, self.parallel = header, cells, workdir, vdd, parallel
        self.amplitude, self.label = amplitude, label
        self.with_la = "la" not in netlist.subckt_names(cells.read_text())
        self.bits = prbs.prbs7(SETTLE_BITS + 2 * COMPARE_CYCLES + TAIL_BITS, SEED)
        self.pattern = prbs.prbs7(max(len(self.bits), 2 * COMPARE_CYCLES + prbs.PERIOD - 1), SEED)
        self.tstop = LAUNCH + len(self.bits) * UI
        self.runs = 0
        self.cpu = 0.0
        self.points = []

    def log(self, message):
        print(f"{self.label}: {message}", flush=True)

    def fail(self, message):
        raise SystemExit(f"{self.label}: {message}")

    def measure(self, phases):
        """Run every phase, at most `parallel` at once, and compare its bits"""
        decks, names = {}, []
        title = "clock phase margin" if self.label == "margin" else f"{self.label} bench"
        for phase in phases:
            self.runs += 1
            name = f"phase{self.runs:02d}"
            names.append(name)
            decks[name] = deck(self.header, self.cells, self.with_la, self.bits, phase, self.vdd, self.tstop, name,
                               amplitude=self.amplitude, title=title)
        try:
            _, cpu = spicerun.run_all(decks, self.workdir, parallel=self.parallel, log=self.log)
        except spicerun.SimulationError as error:
            self.fail(error)
        self.cpu += sum(cpu.values())
        found = []
        for name, phase in zip(names, phases):
            point = self.compare(name, phase)
            self.log(f"{name}: phase {phase * 1e12:7.2f} ps, {point.errors} errors in {point.bits} bits "
                     f"at lag {point.lag}")
            found.append(point)
        self.points += found
        return found

    def read(self, name):
        path = self.workdir / f"{name}.dat"
        try:
            data = spicedata.read_wrdata(path, OUTPUTS + PROBES)
        except (OSError, ValueError) as error:
            self.fail(f"{name} wrote no usable waveforms: {error}")
        time = data[OUTPUTS[0]][0]
        return time, {key: values for key, (_, values) in data.items()}

    def compared_span(self, phase):
        """Start and end of the compared clock cycles, from the bench clock's first rising edge"""
        start = LAUNCH + phase + (SETTLE_BITS // 2) * PERIOD
        return start, start + COMPARE_CYCLES * PERIOD

    def compare(self, name, phase):
        time, data = self.read(name)
        first_edge = LAUNCH + phase
        try:
            received, offsets = margin.received_bits(time, [data[key] for key in OUTPUTS], self.vdd / 2, first_edge,
                                                     PERIOD, SETTLE_BITS // 2, COMPARE_CYCLES)
            return margin.compare_phase(received, self.pattern, phase)
        except ValueError as error:
            self.fail(f"{name}: {error}")

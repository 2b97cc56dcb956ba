"""Block measurements for the real-number model."""

import math
import os
import re
import time as clock
from pathlib import Path

import numpy as np

from . import deckcache, laoffset, measure, netlist, params, phasenoise, prbs, source, spicedata, spicerun

ROOT = Path(__file__).resolve().parents[2]
# The amplifier's residual offset needs mismatch samples, which these runs do not draw (make la-offset)
LA_OFFSET = ROOT / "model" / "la_offset.txt"
UI = 800e-12
F_TARGET = 625e6
CODES = 64
COARSE_VCTRL = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
FINE_OFFSETS = [-0.025, 0.025]
BANDS = params.BANDS
# Every band is timed this close to vdd / 2, for the band search at vmid
VMID_SPAN = 0.35
SUPPLY_STEP = 0.05
SUPPLY_RAMP = 2e-9
STEP_PERIODS_AFTER = 8
STEP_DELAY_PERIODS = 16
TEMP_PERIODS = 32
# Period guess for the ring away from its corner's temperature, to leave room for a ring 12 % slower
TEMP_GUESS = 1.12
NEAR = 0.05
PERIODS_NEAR = 32
PERIODS_FAR = 6
SETTLE_PERIODS = 3
MAX_STEP = "20p"
PD_OFFSETS = [-120e-12, 0.0, 120e-12]
PD_SETTLE_BITS = 9
# A 20 ps step moves the detector's zero by about 2 ps against 10 ps, at two thirds of the CPU
PD_MAX_STEP = "20p"
# Each code lasts long enough for one clean rising and one falling edge, with the guard on either side of
# a switched load and one stage between adjacent loads
CODE_STEP = 2.4e-9
CODE_GUARD = 0.2e-9
CLOCK_START = 8e-9
# The longest line delay, at code 63 at the slow corner, with room
CLOCK_TAIL = 3e-9
LINE_TAPS = 9
LOADED_CODE = 32
LOADED_PERIODS = 32
# The ring speeds up by about 0.1 % over the first 50 ns while vbn settles with the clock paths switching
# (fast corner), which is more than the data loop pulls in over the lane's settling bits
LOADED_SETTLE = 50e-9
LA_BITS = 48
LA_SETTLE_BITS = 8
CHAN_DT = 25e-12
CHAN_SAMPLES = 721
CHAN_LAUNCH = 1e-9
LOGIC_R = 200
HOLD_R = "100k"


def log(message):
    print(f"blocks: {message}", flush=True)


class Bench:
    """Where and at which corner the decks run."""

    def __init__(self, corner, vdd, header, cells, workdir, parallel=2, reuse=False, temp=None):
        self.corner = corner
        self.vdd = float(vdd)
        self.temp = corner_temperature(corner, temp)
        self.header = Path(header).resolve()
        self.cells = Path(cells).resolve()
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.parallel = parallel
        self.reuse = reuse
        self.cpu = {}
        lane_text = (ROOT / "spice/rx_lane.spice").read_text()
        self.ports, self.elements = netlist.lane_elements(lane_text)
        cell_names = netlist.subckt_names(self.cells.read_text())
        needed = {netlist.element_nets(element.line)[1] for element in self.elements.values()} - {None, "la"}
        if needed - cell_names:
            raise ValueError(f"the cells netlist has no subcircuit for {sorted(needed - cell_names)}")
        self.includes = [f".include {self.header}", f".include {self.cells}"]
        if "la" not in cell_names:
            self.includes.append(f".include {ROOT / 'spice/la.spice'}")

    def head(self, title, channel=False):
        lines = [f"* {title}", *self.includes]
        if channel:
            lines.append(f".include {ROOT / 'channel/channel.spice'}")
        lines += [
            "* supply, ground and bandgap reference",
            f"vsupply vdd 0 {self.vdd}",
            "vground vss 0 0",
            "vbgsrc vbg_src 0 1.2",
            "rbg vbg_src vbg 1k",
            "cbg vbg 0 10p",
        ]
        return lines

    def present(self, names):
        """The names that the lane holds, for blocks that not every state of the lane has."""
        return [name for name in names if name in self.elements]

    def lane_part(self, names, optional=(), on=()):
        chosen = list(names) + self.present(optional)
        lines = ["* lane instances and their wire loads",
                 *(element.line for element in netlist.pick(self.elements, chosen))]
        return lines + self.controls(chosen, on)

    def controls(self, chosen, on):
        """Hold the controls of the chosen instances that no chosen instance drives: low, or high if in `on`."""
        held = [net for net in ("preset", "data_en", "ref_en") if any(net in self.elements[name].nets for name in chosen)]
        if "xcp" in chosen and "xpd" not in chosen:
            held += ["err", "ref"]
        if "xcpref" in chosen and "xpfd" not in chosen:
            held += ["refup", "refdn"]
        if "xpfd" in chosen:
            held += ["ref_clk"] + ([] if "xdiv4" in chosen else ["fbclk"])
        lines = ["* controls held by the logic or the missing stage"]
        for net in held:
            lines += static(net, net in on, self.vdd)
        return lines

    def run(self, decks):
        if self.reuse:
            log("reusing the logs and data of an earlier run")
            return {name: (self.workdir / f"{name}.log").read_text() for name in decks}
        # The lane bench measures the same blocks as the model bench at its corner, so the second takes
        # the first one's runs
        logs, cpu = deckcache.run_all(decks, self.workdir, self.parallel, log)
        self.cpu.update(cpu)
        return logs

    def data(self, name, vectors):
        return spicedata.read_wrdata(self.workdir / name, vectors)


def corner_temperature(corner, temp=None):
    """The corner's temperature in C: given, from signoff's environment, or from the corner's name."""
    if temp is None:
        temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        match = re.search(r"_(n?)(\d+(?:p\d+)?)C(_|$)", corner)
        if not match:
            raise ValueError(f"no temperature given, and the corner name {corner} holds none")
        temp = float(match.group(2).replace("p", ".")) * (-1 if match.group(1) else 1)
    try:
        temp = float(temp)
    except ValueError:
        raise ValueError(f"the corner temperature {temp!r} is not a number") from None
    if not math.isfinite(temp):
        raise ValueError(f"the corner temperature {temp!r} is not a number")
    return temp


def static(net, level, vdd, resistance=LOGIC_R):
    """A logic level through the logic's output resistance."""
    return [f"v{net} {net}_src 0 {vdd if level else 0}", f"r{net} {net}_src {net} {resistance}"]


def band_select(band, vdd):
    """The ring's band bits and the 1.25 GBd rate, through the logic's output resistance."""
    return (static("rate", 0, vdd) + static("band2", band >> 2, vdd) + static("band1", (band >> 1) & 1, vdd)
            + static("band0", band & 1, vdd))


def cml_pair(name, positive, negative, level, vdd, swing=0.4, resistance=400):
    """A static CML level from a bench source, 400 ohm a side."""
    high, low = vdd - 0.2 + swing / 4, vdd - 0.2 - swing / 4
    p, n = (high, low) if level else (low, high)
    return [f"v{name}p {name}p_src 0 {p}", f"r{name}p {name}p_src {positive} {resistance}",
            f"v{name}n {name}n_src 0 {n}", f"r{name}n {name}n_src {negative} {resistance}"]


# The two decks of the clock path with every load run on KLU, which gave the same figures in less CPU
# time; the small decks ran no faster on it (design note on KLU in CI)
SOLVER = "klu"


def control(lines, solver=None):
    options = [f"option {solver}"] if solver else []
    return [".control", "set num_threads=1", "set wr_vecnames", *options, *lines, ".endc", ".end"]


# Ring frequency against vctrl

RING_LOADS = ["xbias", "xvco", "xconvq", "xlpf", "xcp"]
RING_OPTIONAL = ["xcpref"]


def ring_deck(bench, points, title, first_period):
    """Ring with its control path and Q converter as in the lane. The delay lines on I and the divider
    behind the Q converter come in the clock deck, which times the ring with every load.

    points: (band, vctrl, supply, name, periods, period guess or None[, temperature]), in an order in which
    the frequency rises within a band. Without a guess, each run lasts long enough for the settling and the
    periods at the previous run's period, or at first_period for the first run of a band. A point with a
    temperature runs there, and so does every later point.
    """
    vdd = bench.vdd
    lines = bench.head(title)
    lines += bench.lane_part(RING_LOADS, RING_OPTIONAL)
    lines += ["* band and rate", *static("rate", 0, vdd), f"vband2 band2_src 0 0", f"rband2 band2_src band2 {LOGIC_R}",
              f"vband1 band1_src 0 0", f"rband1 band1_src band1 {LOGIC_R}",
              f"vband0 band0_src 0 0", f"rband0 band0_src band0 {LOGIC_R}"]
    lines += ["* vctrl held through a large resistance, so C1 keeps the lane's impedance at the ring's rate",
              "vhold hold 0 0.9", f"rhold hold vctrl {HOLD_R}",
              f".ic v(xvco.s0p)={vdd} v(xvco.s0n)=0"]
    body = [f"let period = {first_period:.4e}", "let stop = 0"]
    last_band = None
    for band, vctrl, supply, name, periods, guess, *temperature in points:
        if temperature:
            body.append(f"option temp={temperature[0]:g}")
        if band != last_band:
            body += [f"alter vband2 dc={vdd if band >> 2 else 0}", f"alter vband1 dc={vdd if (band >> 1) & 1 else 0}",
                     f"alter vband0 dc={vdd if band & 1 else 0}",
                     f"let period = {first_period:.4e}"]
            last_band = band
        if guess:
            body.append(f"let period = {guess:.4e}")
        body += [
            f"alter vhold dc={vctrl:.6f}",
            f"alter vsupply dc={supply:.6f}",
            f"let stop = 1e-9 * ceil(1e9 * {SETTLE_PERIODS + periods + 1} * period)",
            f"tran 10p $&stop 0 {MAX_STEP}",
            "let ring = v(ip) - v(in)",
            "meas tran tfirst when ring=0 rise=2",
            "meas tran tlast when ring=0 rise=4",
            "let const.period = (tlast - tfirst) / 2",
            f"wrdata {name}.dat ring",
            "destroy all",
            "setplot const",
        ]
    return "\n".join(lines + control(body))


def ring_frequency(bench, name, periods_needed, settle_periods=SETTLE_PERIODS):
    """Frequency of one ring run over every whole period after the settling."""
    data = bench.data(f"{name}.dat", ["ring"])
    time, value = data["ring"]
    rising = measure.crossings_rising(time, value)
    if len(rising) < settle_periods + 2:
        raise spicerun.SimulationError(f"{name}: the ring did not oscillate")
    rising = rising[settle_periods:]
    periods = len(rising) - 1
    frequency = periods / (rising[-1] - rising[0])
    if periods < periods_needed:
        raise spicerun.SimulationError(f"{name}: {frequency / 1e6:.2f} MHz timed over {periods} periods, "
                                       f"{periods_needed} wanted")
    return frequency


# Clock paths at the lock point

CLOCK_PART = RING_LOADS + ["xdlydec", "xdlypd", "xconvpd", "xconvck", "xdec", "xpd"]
CLOCK_OPTIONAL = RING_OPTIONAL + ["xreplica", "xdiv4", "xpfd"]


def clock_deck(bench, band, vctrl):
    """The lane's clock paths at the lock point with the decision line's code stepped up from 0."""
    vdd = bench.vdd
    lines = bench.head("clock paths at the lock point, decision code stepped")
    lines += bench.lane_part(CLOCK_PART, CLOCK_OPTIONAL)
    lines += band_select(band, vdd) + static("dc", 0, vdd)
    lines += ["* FF1's input held at a static one"] + cml_pair("data", "dp", "dn", 1, vdd)
    lines += ["* decision code steps up by one every step, from code 0"]
    for index in range(CODES - 1):
        at = code_switch(index)
        lines += [f"vth{index} th{index}_src 0 pwl(0 0 {at - 20e-12:.6e} 0 {at + 20e-12:.6e} {vdd})",
                  f"rth{index} th{index}_src th{index} {LOGIC_R}"]
    lines += ["vhold hold 0 {:.6f}".format(vctrl), f"rhold hold vctrl {HOLD_R}",
              f".ic v(xvco.s0p)={vdd} v(xvco.s0n)=0"]
    stop = CLOCK_START + CODES * CODE_STEP + CLOCK_TAIL
    taps = [f"{line}_tap{tap}" for line in ("dec", "pd") for tap in range(1, LINE_TAPS + 1)]
    body = [f"tran 10p {stop:.6e} 0 {MAX_STEP}",
            "let ring = v(ip) - v(in)",
            "let latch = v(xdec.clkp) - v(xdec.clkn)",
            "let pdclock = v(ckpd) - v(vdd) / 2",
            "let line = v(ckdp) - v(ckdn)",
            *(f"let {line}_tap{tap} = v(x{name}.tap{tap}p) - v(x{name}.tap{tap}n)"
              for line, name in (("dec", "dlydec"), ("pd", "dlypd")) for tap in range(1, LINE_TAPS + 1)),
            "wrdata clock.dat ring latch pdclock line " + " ".join(taps)]
    return "\n".join(lines + control(body, SOLVER))


def code_switch(index):
    """When the clock deck switches in load index, the step from code index to index + 1."""
    return CLOCK_START + (index + 1) * CODE_STEP


def clock_results(bench):
    """Decision clock and line output against the ring at every code, and the detector's clock, each edge
    followed through the lines' taps, since the longer codes delay by more than a ring period."""
    taps = {line: [f"{line}_tap{tap}" for tap in range(1, LINE_TAPS + 1)] for line in ("dec", "pd")}
    data = bench.data("clock.dat", ["ring", "latch", "pdclock", "line", *taps["dec"], *taps["pd"]])
    time, ring = data["ring"]
    dec_taps = [data[name][1] for name in taps["dec"]]
    switches = [(code_switch(index), index % LINE_TAPS) for index in range(CODES - 1)]
    dly_dec = measure.delays_by_code(time, ring, dec_taps, data["latch"][1], switches, CLOCK_START, CODE_GUARD)
    line = measure.delays_by_code(time, ring, dec_taps, data["line"][1], switches, CLOCK_START, CODE_GUARD)
    dly_pd = measure.delays_by_code(time, ring, [data[name][1] for name in taps["pd"]], data["pdclock"][1], [],
                                    CLOCK_START / 2, CODE_GUARD)[0]
    return dly_dec, dly_pd, line


SUPPLY_PART = CLOCK_PART + ["xconvd"]


def supply_times(period=1 / F_TARGET):
    """Start of the step down and the end of the run."""
    down = LOADED_SETTLE + 1.05 * (LOADED_PERIODS + 2) * period
    return down, down + SUPPLY_RAMP + 1.05 * STEP_DELAY_PERIODS * period + 3e-9


def supply_deck(bench, band, vctrl):
    """The clock paths and the detector's data converter with the decision code held, run until the bias
    has settled, then vdd stepped down by 50 mV in 2 ns. Both data sources hang from vdd, so that their
    common mode follows it as a resistor-loaded stage's does."""
    vdd = bench.vdd
    down, stop = supply_times()
    lines = bench.head(f"ring and clock paths with every clock load, decision code held at {LOADED_CODE}, vdd stepped")
    points = [(0, vdd), (down, vdd), (down + SUPPLY_RAMP, vdd - SUPPLY_STEP)]
    lines = [line for line in lines if not line.startswith("vsupply ")]
    lines.append("vsupply vdd 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")")
    lines += bench.lane_part(SUPPLY_PART, CLOCK_OPTIONAL)
    lines += band_select(band, vdd)
    lines += ["* data toggling every UI, 0.8 Vppd below vdd from 400 ohm a side, 100 ps edges",
              "vdatap dp_src vdd pulse(-0.4 0 1.3n 100p 100p 700p 1600p)",
              "vdatan dn_src vdd pulse(0 -0.4 1.3n 100p 100p 700p 1600p)",
              "rdatap dp_src dp 400", "rdatan dn_src dn 400"]
    for index in range(CODES - 1):
        lines += static(f"th{index}", index < LOADED_CODE, vdd)
    lines += ["vhold hold 0 {:.6f}".format(vctrl), f"rhold hold vctrl {HOLD_R}",
              f".ic v(xvco.s0p)={vdd} v(xvco.s0n)=0"]
    body = [f"tran 10p {stop:.6e} 0 {MAX_STEP}",
            "let ring = v(ip) - v(in)",
            "let latch = v(xdec.clkp) - v(xdec.clkn)",
            "let pdclock = v(ckpd) - v(vdd) / 2",
            "let data = v(dp) - v(dn)",
            "let dconv = v(dc) - v(vdd) / 2",
            "wrdata supply.dat ring latch pdclock data dconv"]
    return "\n".join(lines + control(body, SOLVER))


def step_frequency(time, ring, step_start, step_end, before, periods_after):
    """The ring's frequency over `before` seconds up to step_start, and over the first periods_after whole
    periods that start at or after step_end."""
    if not (step_end >= step_start and before > 0 and periods_after >= 1):
        raise ValueError("a step needs its start before its end, a window before it and a period after it")
    rising = measure.crossings_rising(time, ring)
    earlier = rising[(rising >= step_start - before) & (rising <= step_start)]
    later = rising[rising >= step_end][:periods_after + 1]
    if len(earlier) < 3:
        raise ValueError(f"{max(len(earlier) - 1, 0)} ring periods before the step at {step_start * 1e9:.1f} ns")
    if len(later) < periods_after + 1:
        raise ValueError(f"{max(len(later) - 1, 0)} ring periods after the step, {periods_after} wanted")
    return (len(earlier) - 1) / (earlier[-1] - earlier[0]), periods_after / (later[-1] - later[0])


def per_volt(move, step):
    """A move over the supply step that caused it."""
    if not (math.isfinite(step) and math.isfinite(move)) or step == 0:
        raise ValueError(f"a supply step of {step} V with a move of {move} gives no slope")
    return move / step


def clock_path_delays(time, waves, start, stop):
    """Delays from the ring to the decision latch's clock and to the detector's clock, and from the data
    to the detector's data input, over the ring's crossings in [start, stop]."""
    ring = waves["ring"]
    return {"dly_dec": measure.edge_delay(time, ring, waves["latch"], start=start, stop=stop),
            "dly_pd": measure.edge_delay(time, ring, waves["pdclock"], start=start, stop=stop),
            "data_pd": measure.edge_delay(time, waves["data"], waves["dconv"], start=start, stop=stop)}


def sampling_move(before, after):
    """How far a supply step moves the sampling instant against the data, with the detector's lock held:
    the decision clock's own change, less the detector clock's, plus the data converter's."""
    for delays in (before, after):
        for name in ("dly_dec", "dly_pd", "data_pd"):
            if not math.isfinite(delays[name]):
                raise ValueError(f"{name} of {delays[name]} is not a delay")
    return ((after["dly_dec"] - before["dly_dec"]) - (after["dly_pd"] - before["dly_pd"])
            + (after["data_pd"] - before["data_pd"]))


def supply_results(bench):
    """Loaded ring frequency before the step, and the ring's frequencies and the clock paths' delays on
    either side of it."""
    names = ["ring", "latch", "pdclock", "data", "dconv"]
    data = bench.data("supply.dat", names)
    time = data["ring"][0]
    waves = {name: data[name][1] for name in names}
    down, _ = supply_times()
    before_step = time < down
    f_loaded, periods = settled_frequency(time[before_step], waves["ring"][before_step], LOADED_SETTLE, LOADED_PERIODS,
                                          "supply")
    window = STEP_DELAY_PERIODS / f_loaded
    f_before, f_after = step_frequency(time, waves["ring"], down, down + SUPPLY_RAMP, window, STEP_PERIODS_AFTER)
    _, f_later = step_frequency(time, waves["ring"], down, down + SUPPLY_RAMP + STEP_PERIODS_AFTER / f_after, window,
                                STEP_DELAY_PERIODS - STEP_PERIODS_AFTER)
    step = {"f_before": f_before, "f_after": f_after, "f_later": f_later,
            "before": clock_path_delays(time, waves, down - window, down),
            "after": clock_path_delays(time, waves, down + SUPPLY_RAMP, down + SUPPLY_RAMP + window)}
    return f_loaded, periods, step


def settled_frequency(time, ring, settle, periods_needed, what):
    """Frequency over every whole period that starts after `settle`."""
    rising = measure.crossings_rising(time, ring)
    rising = rising[rising >= settle]
    periods = len(rising) - 1
    if periods < periods_needed:
        raise spicerun.SimulationError(f"{what}: {max(periods, 0)} periods after {settle * 1e9:.0f} ns, "
                                       f"{periods_needed} wanted")
    return periods / (rising[-1] - rising[0]), periods


def merged_table(grid, coarse, fine, fine_freq):
    """One band's table: the fine points, and the coarse points outside the fine span. A coarse point
    inside it is timed over fewer periods and bends the curve between the fine points."""
    low, high = min(fine) - 0.01, max(fine) + 0.01
    merged = {v: f for v, f in zip(grid, coarse) if not low <= v <= high}
    merged.update(zip(fine, fine_freq))
    vctrl = sorted(merged)
    return vctrl, [merged[v] for v in vctrl]


# Detector and data pump

PD_PART = ["xbias", "xconvd", "xconvpd", "xpd", "xcp"]


def pd_deck(bench, offset, vctrl, name):
    """The detector between its converters, into the data pump, PRBS7 data and a clock offset from
    the bit centres at the converters' inputs. The pump's net current upward is the hold source's current."""
    vdd = bench.vdd
    bits = prbs.prbs7(PD_SETTLE_BITS + prbs.PERIOD + 2, 0x7F)
    lines = bench.head(f"detector and data pump, clock {offset * 1e12:.0f} ps after the bit centres")
    lines += bench.lane_part(PD_PART, ["xreplica"], on=["data_en"])
    lines += ["* CML data, 0.8 Vppd around vdd - 0.2 V, 400 ohm a side, 100 ps edges"]
    lines.append(source.source_deck(bits, vdd - 0.2, "data_p", "data_n", amplitude=0.8, ui=UI, edge=100e-12,
                                    start=UI, name="bits"))
    lines += ["rdatap data_p dp 400", "rdatan data_n dn 400"]
    first_edge = UI + UI / 2 + offset
    lines += ["* CML clock at 625 MHz, edges at the bit centres plus the offset",
              f"vckp ck_p 0 pulse({vdd - 0.4} {vdd} {first_edge - 50e-12:.6e} 100p 100p 700p 1600p)",
              f"vckn ck_n 0 pulse({vdd} {vdd - 0.4} {first_edge - 50e-12:.6e} 100p 100p 700p 1600p)",
              "rckp ck_p ckfp 400", "rckn ck_n ckfn 400",
              "* vctrl held at the lock point, the source is the ammeter",
              f"vhold vctrl 0 {vctrl:.6f}"]
    stop = UI * (1 + PD_SETTLE_BITS + prbs.PERIOD) + 0.1e-9
    body = [f"tran 10p {stop:.6e} 0 {PD_MAX_STEP}", "let inet = i(vhold)", "let d = v(dc)", "let ck = v(ckpd)",
            f"wrdata {name}.dat inet d ck"]
    return "\n".join(lines + control(body))


def pd_results(bench, names):
    phases, currents = [], []
    start = UI * (1 + PD_SETTLE_BITS)
    stop = start + prbs.PERIOD * UI
    for name in names:
        data = bench.data(f"{name}.dat", ["inet", "d", "ck"])
        time, inet = data["inet"]
        half = bench.vdd / 2
        window = (time >= start) & (time <= stop)
        phases.append(measure.clock_after_centre(time[window], data["d"][1][window] - half,
                                                 time[window], data["ck"][1][window] - half, UI))
        currents.append(measure.window_mean(time, inet, start, stop))
    for phase, current in zip(phases, currents):
        log(f"detector clock {phase * 1e12:.1f} ps after the bit centre: net pump current {current * 1e6:.3f} uA")
    line = measure.linear_zero(phases, currents)
    return line.zero, line.slope


# Pump currents, control delay, filter and preset

def rename(lines, suffix, keep=("vdd", "vss", "0")):
    """Copies of element lines with every net and instance renamed."""
    out = []
    for line in lines:
        words = line.split()
        nets, model = netlist.element_nets(line)
        count = len(nets)
        renamed = [words[0] + suffix] + [word if word.lower() in keep else word + suffix for word in words[1:1 + count]]
        out.append(" ".join(renamed + words[1 + count:]))
    return out


PUMP_STATES = {"up": ["data_en", "err"], "down": ["data_en", "ref"], "ref_up": ["ref_en", "refup"],
               "ref_down": ["ref_en", "refdn"]}


def pump_deck(bench, vctrl):
    """Each pump with its own copy of the lane's bias, one state a copy, into vctrl held at the lock point."""
    states = {name: on for name, on in PUMP_STATES.items() if name.startswith("ref_") <= ("xcpref" in bench.elements)}
    lines = bench.head("pump currents at the lock point")
    body = ["op"]
    for state, on in states.items():
        part = [line for line in bench.lane_part(["xbias", "xcp"], ["xcpref"], on=on) if not line.startswith("*")]
        lines += [f"* {state.replace('_', ' ')} alone"] + rename(part, f"_{state}")
        lines += [f"rbg_{state} vbg vbg_{state} 1", f"vvctrl_{state} hold vctrl_{state} 0"]
        # Current out of a pump into vctrl flows backward through its ammeter
        sign = "-" if state.endswith("up") else ""
        body += [f"let {state} = {sign}i(vvctrl_{state})", f"echo \"pump_{state} = $&{state}\""]
    lines += [f"vhold hold 0 {vctrl:.6f}"]
    return "\n".join(lines + control(body))


def delay_deck(bench, band, vctrl):
    """Ring with a fast 20 mV step on vctrl, to time the control path."""
    vdd = bench.vdd
    lines = bench.head("ring frequency after a vctrl step")
    lines += bench.lane_part(RING_LOADS, RING_OPTIONAL)
    lines += band_select(band, vdd)
    step_at = 30e-9
    lines += ["* vctrl driven hard, so the step reaches the ring's control input at once",
              f"vstep vctrl 0 pwl(0 {vctrl - 0.01:.6f} {step_at:.6e} {vctrl - 0.01:.6f} {step_at + 10e-12:.6e} {vctrl + 0.01:.6f})",
              f".ic v(xvco.s0p)={vdd} v(xvco.s0n)=0"]
    body = [f"tran 10p {step_at + 40e-9:.6e} 0 {MAX_STEP}", "let ring = v(ip) - v(in)", "wrdata delay.dat ring"]
    return "\n".join(lines + control(body)), step_at


def filter_deck(bench, band, vctrl):
    """Admittance at vctrl with the ring and the disabled pump on it, and a preset from an empty C1."""
    vdd = bench.vdd
    lines = bench.head("loop filter admittance and preset")
    lines += bench.lane_part(["xbias", "xvco", "xlpf", "xcp"], ["xcpref"])
    lines += band_select(band, vdd)
    lines += [f"vac vctrl_ac 0 dc {vctrl:.6f} ac 1", "vacm vctrl_ac vctrl 0"]
    preset_lines = [element.line for element in netlist.pick(bench.elements, ["xbias", "xlpf"], passive=False)]
    lines += ["* preset copy: its own bias and filter, C1 empty"] + rename(preset_lines, "_p")
    lines += ["rbg_p vbg vbg_p 1", f"vpre_p pre_p_src 0 pwl(0 0 10n 0 10.1n {vdd})", f"rpre_p pre_p_src preset_p {LOGIC_R}",
              ".ic v(xlpf_p.vz)=0 v(vctrl_p)=0"]
    body = ["op", "let vmid_op = v(vmid)", "echo \"vmid = $&vmid_op\"",
            "ac lin 1 1k 1k", "let yr = real(i(vacm))", "let yi = imag(i(vacm))",
            "echo \"low_re = $&yr\"", "echo \"low_im = $&yi\"",
            "ac lin 1 100meg 100meg", "let yr = real(i(vacm))", "let yi = imag(i(vacm))",
            "echo \"high_re = $&yr\"", "echo \"high_im = $&yi\"",
            "tran 2n 40u 0 200n", "let c1 = v(xlpf_p.vz)", "let mid = v(vmid_p)", "wrdata preset.dat c1 mid"]
    return "\n".join(lines + control(body))


def admittance(text, name):
    return complex(spicerun.printed(text, f"{name}_re"), spicerun.printed(text, f"{name}_im"))


# Amplifier, latch and channel

LA_PART = ["xbias", "xterm", "xla", "xdec", "xconvd", "xpd"]


def la_deck(bench):
    """Termination and amplifier with the decision pair, the detector's converter and the signal detect on
    its output, fed through the channel, so that the converter sees the lane's edges."""
    vdd = bench.vdd
    bits = prbs.prbs7(LA_BITS, 0x5A)
    lines = bench.head("amplifier gain, bandwidth, limit and converter delay", channel=True)
    lines += bench.lane_part(LA_PART, optional=["xsd"])
    lines += ["* decision and detector clocks held static"] + cml_pair("ckd", "ckdp", "ckdn", 1, vdd)
    lines += ["vckpd ckpd_src 0 0", f"rckpd ckpd_src ckpd {LOGIC_R}", f"vckpdb ckpdb_src 0 {vdd}",
              f"rckpdb ckpdb_src ckpdb {LOGIC_R}"]
    lines += ["* far end, 50 ohm a leg, coupled AC, through the channel"]
    far = source.source_deck(bits, 0.0, "far_p", "far_n", amplitude=0.8, ui=UI, start=2e-9, name="src", idle=True)
    far = far.replace("Vsrcp far_p 0 PWL(", "Vsrcp far_p 0 dc 0 ac 0.5 PWL(")
    lines.append(far.replace("Vsrcn far_n 0 PWL(", "Vsrcn far_n 0 dc 0 ac -0.5 PWL("))
    lines += ["rsrcp far_p tx_p 50", "rsrcn far_n tx_n 50", "ccplp tx_p chp 10n", "ccpln tx_n chn 10n",
              "xchannel chp chn padp padn channel"]
    stop = 2e-9 + LA_BITS * UI
    body = ["ac dec 20 1meg 20g", "let gain = (v(dp) - v(dn)) / (v(padp) - v(padn))", "let gr = real(gain)",
            "let gi = imag(gain)", "wrdata la_ac.dat gr gi",
            f"tran 5p {stop:.6e} 0 10p", "let out = v(dp) - v(dn)", "let dconv = v(dc)", "wrdata la_tran.dat out dconv"]
    return "\n".join(lines + control(body))


def latch_deck(bench):
    """Decision pair alone: offset by bisection on a static input after a decided one and after a
    decided zero, sampling instant by a data step, aperture as the narrowest data pulse still decided."""
    vdd = bench.vdd
    common = vdd - 0.2
    lines = bench.head("decision latch offset and aperture")
    lines += bench.lane_part(["xbias", "xdec", "xconv0", "xconv1", "xconvck"])
    lines += [".param vin=0 prior=0 tstep=1n width=3n amp=0",
              "* FF1's input, 400 ohm a side: a level with a prior bit, in series with a step or pulse",
              f"vdp1 dp_lvl 0 pwl(0 {{{common} + vin/2 + prior/2}} 2.37n {{{common} + vin/2 + prior/2}}"
              f" 2.43n {{{common} + vin/2}})",
              f"vdn1 dn_lvl 0 pwl(0 {{{common} - vin/2 - prior/2}} 2.37n {{{common} - vin/2 - prior/2}}"
              f" 2.43n {{{common} - vin/2}})",
              "vdp2 dp_src dp_lvl pwl(0 {-amp/4} {tstep - 30p} {-amp/4} {tstep + 30p} {amp/4}"
              " {tstep + width - 30p} {amp/4} {tstep + width + 30p} {-amp/4})",
              "vdn2 dn_src dn_lvl pwl(0 {amp/4} {tstep - 30p} {amp/4} {tstep + 30p} {-amp/4}"
              " {tstep + width - 30p} {-amp/4} {tstep + width + 30p} {amp/4})",
              "rdp dp_src dp 400", "rdn dn_src dn 400",
              "* 625 MHz clock, 0.7 Vppd from 400 ohm a side",
              f"vckp ck_p 0 pulse({vdd - 0.375} {vdd - 0.025} 1.6n 100p 100p 700p 1600p)",
              f"vckn ck_n 0 pulse({vdd - 0.025} {vdd - 0.375} 1.6n 100p 100p 700p 1600p)",
              "rckp ck_p ckdp 400", "rckn ck_n ckdn 400"]

    def bisection(name, setup, vary, low, high, steps, read_at, stop):
        """Halve [low, high] on `vary`: a decided one moves `high` (vary = 'step': `low`)."""
        return [
            f"* bisect {name}",
            *setup,
            f"let low = {low}", f"let high = {high}", "let k = 0",
            f"while k < {steps}",
            "  let middle = (low + high) / 2",
            *[f"  {line}" for line in vary],
            "  reset",
            f"  tran 5p {stop} 0 10p",
            "  let out = v(d0p) - v(d0n)",
            f"  meas tran decided find out at={read_at}",
            "  if decided > 0",
            "    let const.high = const.middle",
            "  else",
            "    let const.low = const.middle",
            "  end",
            "  destroy all",
            "  setplot const",
            "  let k = k + 1",
            "end",
        ]

    # The first rising edge of the latches' clock is sampled by phase 0's FF1 and shows on d0 three UI
    # later. The offset runs read the second edge, so that FF1 decides after a known bit.
    body = ["let clock_edge = 0", "let low = 0", "let high = 0", "let middle = 0", "let k = 0",
            "let threshold_one = 0", "let threshold_zero = 0", "let instant = 0", "let begin = 0",
            "tran 5p 2.5n 0 10p",
            "meas tran tclk when v(xdec.clkp)=v(xdec.clkn) rise=1 td=1n",
            "let const.clock_edge = tclk",
            "let const.period = 1.6e-9",
            "destroy all", "setplot const"]
    read_second = "5.95n"
    for prior, name in ((0.4, "threshold_one"), (-0.4, "threshold_zero")):
        body += bisection(f"the threshold after a {'one' if prior > 0 else 'zero'}",
                          [f"alterparam prior = {prior}", "alterparam amp = 0"],
                          ["alterparam vin = $&middle"], -5e-3, 5e-3, 7, read_second, "6.2n")
        body.append(f"let {name} = (low + high) / 2")
    body += ["let offset = (threshold_one + threshold_zero) / 2",
             "let memory = (threshold_zero - threshold_one) / 2",
             "echo \"latch_offset = $&offset\"", "echo \"latch_memory = $&memory\""]

    # A rising step decided as one came before the sampling instant
    body += bisection("a rising step's timing", ["alterparam prior = 0", "alterparam vin = 0", "alterparam amp = 0.8",
                                                 "alterparam width = 3n"],
                      ["alterparam tstep = $&middle"], "clock_edge + 250e-12", "clock_edge - 250e-12", 6,
                      "4.6n", "5n")
    body += ["let instant = (low + high) / 2", "let sampling = instant - clock_edge",
             "echo \"latch_sampling = $&sampling\""]

    # A pulse centred on the sampling instant is decided once it is wide enough
    body += bisection("the narrowest pulse decided", ["alterparam amp = 0.8"],
                      ["let begin = instant - middle / 2", "alterparam tstep = $&begin", "alterparam width = $&middle"],
                      "0", "400e-12", 6, "4.6n", "5n")
    body += ["let aperture = (low + high) / 2", "echo \"latch_aperture = $&aperture\""]
    return "\n".join(lines + control(body))


def channel_deck(bench):
    """A one-UI, 1 V differential pulse from the far end through the channel to the pads."""
    vdd = bench.vdd
    lines = bench.head("channel pulse response at the pads", channel=True)
    lines += bench.lane_part(["xbias", "xterm", "xla"])
    edge = 150e-12
    start, end = CHAN_LAUNCH, CHAN_LAUNCH + UI
    points = [(0, 0), (start - edge / 2, 0), (start + edge / 2, 0.5), (end - edge / 2, 0.5), (end + edge / 2, 0)]
    pwl = " ".join(f"{t:.6e} {v}" for t, v in points)
    negative = " ".join(f"{t:.6e} {-v}" for t, v in points)
    lines += ["* far end: 50 ohm a leg, coupled AC off the die",
              f"vfarp far_p 0 pwl({pwl})", f"vfarn far_n 0 pwl({negative})",
              "rsrcp far_p tx_p 50", "rsrcn far_n tx_n 50", "ccplp tx_p chp 10n", "ccpln tx_n chn 10n",
              "xchannel chp chn padp padn channel",
              "* amplifier outputs carry their share of the next stages' gates",
              "cdp dp 0 30f", "cdn dn 0 30f"]
    stop = CHAN_LAUNCH + CHAN_DT * CHAN_SAMPLES + 0.1e-9
    body = [f"tran 5p {stop:.6e} 0 10p", "let pads = v(padp) - v(padn)", "wrdata channel.dat pads"]
    return "\n".join(lines + control(body))


# Whole set

def band_points(bench, band, voltages, prefix, periods=PERIODS_FAR):
    return [(band, v, bench.vdd, f"{prefix}_b{band}_{index}", periods, None) for index, v in enumerate(voltages)]


def ring_decks(bench, points, title, first_period, parts=2):
    """Split ring points into decks of whole bands, about equal in count."""
    bands = sorted({point[0] for point in points})
    groups = [bands[index::parts] for index in range(parts)]
    decks = {}
    for index, group in enumerate(groups):
        chosen = [point for point in points if point[0] in group]
        if chosen:
            decks[f"{title}_{index}"] = ring_deck(bench, chosen, f"ring frequency, bands {' '.join(map(str, group))}",
                                                  first_period)
    return decks


def estimate_lock(vctrl, freq, target):
    """Lock point in a band's table, or by the nearest secant where the table does not reach the target."""
    try:
        return measure.lock_point(vctrl, freq, target)[0], True
    except ValueError:
        low = 0 if target < freq[0] else len(vctrl) - 2
        slope = measure.secant_slope(vctrl[low], freq[low], vctrl[low + 1], freq[low + 1])
        return vctrl[low] + (target - freq[low]) / slope, False


def timed_table(points):
    """Control voltages and frequencies of a band's timed points {vctrl: frequency}, in order."""
    vctrl = sorted(points)
    return vctrl, [points[v] for v in vctrl]


def band_at(tables, band, v):
    vctrl, freq = timed_table(tables[band])
    return measure.value_at(vctrl, freq, v, f"band {band}")


def temperature_ratio(f_corner, f_other):
    """The ring's frequency at another temperature over its frequency at the corner's own."""
    for value in (f_corner, f_other):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"ring frequency {value!r} is not a frequency")
    return f_other / f_corner


def ends_bands(at_vmid, ratio_cold, ratio_hot):
    """The bands that the search at vmid picks with the ring scaled by each end's ratio."""
    return [measure.choose_band([f * ratio for f in at_vmid], F_TARGET) for ratio in (ratio_cold, ratio_hot)]


def measure_all(bench):
    """Run every deck at the bench's corner; return (parameter values, figures, notes)."""
    started = clock.time()
    figures, notes = {}, []
    # Read the ring's noise first, so that a corner without it stops before any deck runs
    vco_noise = phasenoise.vco_noise(bench.corner)
    vdd = bench.vdd
    grid = COARSE_VCTRL + [vdd]
    near = [v for v in grid if abs(v - vdd / 2) <= VMID_SPAN]
    timed = {band: {} for band in range(BANDS)}

    def take(points, periods):
        for band, v, _, name, *rest in points:
            timed[band][v] = ring_frequency(bench, name, periods)

    # Time every band about vmid, and run the blocks that need no lock point
    points = [point for band in range(BANDS) for point in band_points(bench, band, near, "near")]
    decks = ring_decks(bench, points, "ring_near", 2.5e-9)
    decks["la"] = la_deck(bench)
    decks["latch"] = latch_deck(bench)
    decks["channel"] = channel_deck(bench)
    logs = bench.run(decks)
    take(points, PERIODS_FAR)

    # Choose the band at vmid as the sequencer does, and estimate the lock point
    at_vmid = [band_at(timed, band, vdd / 2) for band in range(BANDS)]
    band = measure.choose_band(at_vmid, F_TARGET)
    vlock_coarse, bracketed = estimate_lock(*timed_table(timed[band]), F_TARGET)
    vlock_coarse = min(max(vlock_coarse, 0.1), vdd - 0.1)
    log(f"band {band} at vmid: " + ", ".join(f"{f / 1e6:.1f}" for f in at_vmid) + f" MHz; lock near {vlock_coarse:.4f} V"
        + ("" if bracketed else ", beyond the points about vmid"))

    # Time the chosen band over the whole range, band 0 from 0 V for the preset, the lock point and the loads
    full = band_points(bench, band, [v for v in grid if v not in near], "full")
    if band != 0:
        full += band_points(bench, 0, [v for v in grid if v < near[0]], "full")
    fine = [round(vlock_coarse + offset, 4) for offset in FINE_OFFSETS]
    at = round(vlock_coarse, 4)
    guess = 1.04 / band_at(timed, band, min(max(at, near[0]), near[-1]))
    fine_points = [(band, v, vdd, f"fine_{index}", PERIODS_NEAR, guess) for index, v in enumerate(fine)]
    temperatures = [("temp_corner", bench.temp, 1.0)]
    temperatures += [(name, t, TEMP_GUESS) for name, t in (("temp_cold", params.TEMP_COLD), ("temp_hot", params.TEMP_HOT))
                     if abs(t - bench.temp) > 0.01]
    temp_points = [(band, at, vdd, name, TEMP_PERIODS, guess * factor, t) for name, t, factor in temperatures]
    # The runner waits for the decks in order, so the two longest go first, side by side
    decks = {"clock": clock_deck(bench, band, at),
             "supply": supply_deck(bench, band, at),
             "ring_full": ring_deck(bench, full, "ring frequency over the whole control range", 4e-9),
             "ring_fine": ring_deck(bench, fine_points + temp_points,
                                    "ring frequency near the lock point, and there at the ends of the temperature range",
                                    4e-9)}
    for index, offset in enumerate(PD_OFFSETS):
        decks[f"pd_{index}"] = pd_deck(bench, offset, at, f"pd_{index}")
    decks["pump"] = pump_deck(bench, at)
    delay_text, step_at = delay_deck(bench, band, at)
    decks["delay"] = delay_text
    decks["filter"] = filter_deck(bench, band, at)
    logs.update(bench.run(decks))
    take(full, PERIODS_FAR)

    # Take the fine points in place of the coarse ones near them
    fine_freq = [ring_frequency(bench, f"fine_{index}", PERIODS_NEAR) for index in range(len(fine))]
    vctrl_band, freq_band = merged_table(*timed_table(timed[band]), fine, fine_freq)
    timed[band] = dict(zip(vctrl_band, freq_band))
    f_light = measure.value_at(fine, fine_freq, at, "lock point")

    # Ring over temperature at the lock point
    f_temp = {name: ring_frequency(bench, name, TEMP_PERIODS) for name, _, _ in temperatures}
    ratio_cold = temperature_ratio(f_temp["temp_corner"], f_temp.get("temp_cold", f_temp["temp_corner"]))
    ratio_hot = temperature_ratio(f_temp["temp_corner"], f_temp.get("temp_hot", f_temp["temp_corner"]))
    log(f"ring at {at:.4f} V: {f_temp['temp_corner'] / 1e6:.3f} MHz at {bench.temp:g} C, ratio {ratio_cold:.5f} at "
        f"{params.TEMP_COLD:g} C and {ratio_hot:.5f} at {params.TEMP_HOT:g} C")

    # Scale the tables by the ring's frequency with every lane load, from the supply deck before its step
    dly_dec, dly_pd, line = clock_results(bench)
    f_loaded, periods, step = supply_results(bench)
    scale = f_loaded / f_light
    log(f"ring with every clock load at code {LOADED_CODE}: {f_loaded / 1e6:.3f} MHz over {periods} periods after "
        f"{LOADED_SETTLE * 1e9:.0f} ns, {(scale - 1) * 100:+.3f} % from the ring deck at {at:.4f} V; "
        "tables scaled by that")
    vlock, bracketed = estimate_lock(fine, [f * scale for f in fine_freq], F_TARGET)

    # Time the lock point again where the coarse estimate missed it
    if not bracketed:
        log(f"the points {fine[0]:.4f} and {fine[1]:.4f} V do not bracket {F_TARGET / 1e6:.0f} MHz: timing the band "
            f"again about {vlock:.4f} V")
        refine = [round(vlock + offset, 4) for offset in FINE_OFFSETS]
        refine_points = [(band, v, vdd, f"refine_{index}", PERIODS_NEAR, 1.04 / F_TARGET) for index, v in enumerate(refine)]
        logs.update(bench.run({"ring_refine": ring_deck(bench, refine_points, "ring frequency about the lock point", 4e-9)}))
        refine_freq = [ring_frequency(bench, f"refine_{index}", PERIODS_NEAR) for index in range(len(refine))]
        vctrl_band, freq_band = merged_table(*timed_table(timed[band]), refine, refine_freq)
        timed[band] = dict(zip(vctrl_band, freq_band))
        fine, fine_freq = refine, refine_freq
        vlock, bracketed = estimate_lock(fine, [f * scale for f in fine_freq], F_TARGET)
        notes.append(f"The lock point was timed again about {vlock:.4f} V, and the other lock-point decks ran at "
                     f"{at:.4f} V, {(at - vlock) * 1e3:+.1f} mV from it")
    if not bracketed:
        log(f"the points {fine[0]:.4f} and {fine[1]:.4f} V do not bracket {F_TARGET / 1e6:.0f} MHz, so the lock point "
            f"{vlock:.4f} V is extrapolated, and the lock-point decks ran {(at - vlock) * 1e3:+.1f} mV from it")
        notes.append(f"The lock point {vlock:.4f} V lies outside the points timed about it, and the lock-point decks ran "
                     f"at {at:.4f} V")
    kvco = measure.secant_slope(fine[0], fine_freq[0], fine[1], fine_freq[1]) * scale
    notes.append(f"The ring tables are timed with the ring's control path and Q converter, and scaled by "
                 f"{scale:.6f}, the ratio that the ring shows with every lane load at {at:.4f} V in band {band}, "
                 f"settled at code {LOADED_CODE}")

    # Supply step: the ring's move over its first periods, and the sampling instant's through the CMOS paths
    change = {name: step["after"][name] - step["before"][name] for name in step["before"]}
    log(f"vdd down {SUPPLY_STEP * 1e3:.0f} mV in {SUPPLY_RAMP * 1e9:.0f} ns: ring {step['f_before'] / 1e6:.3f} to "
        f"{step['f_after'] / 1e6:.3f} MHz over the first {STEP_PERIODS_AFTER} periods and {step['f_later'] / 1e6:.3f} MHz "
        f"over the next {STEP_DELAY_PERIODS - STEP_PERIODS_AFTER}; decision clock "
        f"{change['dly_dec'] * 1e12:+.2f} ps, detector clock {change['dly_pd'] * 1e12:+.2f} ps, detector data "
        f"{change['data_pd'] * 1e12:+.2f} ps")
    supply = per_volt(step["f_after"] - step["f_before"], -SUPPLY_STEP)
    clk_supply = per_volt(sampling_move(step["before"], step["after"]), -SUPPLY_STEP)

    # Time the bands that a part trained at either end of the temperature range would choose
    vmid = spicerun.printed(logs["filter"], "vmid")
    ends = ends_bands([band_at(timed, b, vmid) for b in range(BANDS)], ratio_cold, ratio_hot)
    extra = [b for b in sorted(set(ends)) if b != band]
    extra_points = [point for b in extra
                    for point in band_points(bench, b, [v for v in grid if v not in timed[b]], "ends")]
    if extra_points:
        log(f"bands {' '.join(map(str, extra))} are chosen at an end of the temperature range: timing their whole range")
        logs.update(bench.run({"ring_ends": ring_deck(bench, extra_points, "ring frequency of the bands chosen at the "
                                                      "ends of the temperature range", 4e-9)}))
        take(extra_points, PERIODS_FAR)
    vctrl = sorted(set(grid) | set(timed[band]))
    table = {b: [timed[b][v] * scale if v in timed[b] else None for v in vctrl] for b in range(BANDS)}

    # Detector, pump, control delay, filter
    pd_zero, pd_gain = pd_results(bench, [f"pd_{index}" for index in range(len(PD_OFFSETS))])
    cp_up = spicerun.printed(logs["pump"], "pump_up")
    cp_dn = spicerun.printed(logs["pump"], "pump_down")
    if "xcpref" in bench.elements:
        ref_up = spicerun.printed(logs["pump"], "pump_ref_up")
        ref_dn = spicerun.printed(logs["pump"], "pump_ref_down")
    else:
        ref_up = ref_dn = cp_up
        notes.append("cp_ref_up and cp_ref_dn are the data pump's up current: the lane has no reference pump")
    data = bench.data("delay.dat", ["ring"])
    loop_delay, f_before, f_after = measure.phase_delay(data["ring"][0], data["ring"][1], step_at, 8e-9, 30e-9)
    lpf_r, lpf_c1, lpf_c2 = measure.rc_from_admittance(2 * math.pi * 1e3, admittance(logs["filter"], "low"),
                                                       2 * math.pi * 100e6, admittance(logs["filter"], "high"))
    at_vmid = [band_at(timed, b, vmid) * scale for b in range(BANDS)]
    if measure.choose_band(at_vmid, F_TARGET) != band:
        raise spicerun.SimulationError(f"the band chosen at the measured vmid {vmid:.4f} V is not band {band}, "
                                       f"which the lock-point runs used")
    data = bench.data("preset.dat", ["c1", "mid"])
    final = float(data["mid"][1][0])
    tau = measure.time_constant(data["c1"][0], data["c1"][1], final, 10.1e-9)
    preset_r = tau / lpf_c1

    # Amplifier and converter
    data = bench.data("la_ac.dat", ["gr", "gi"])
    frequency, real = data["gr"]
    gain = real + 1j * data["gi"][1]
    la_gain = float(abs(gain[0]))
    la_bw = measure.corner_frequency(frequency, gain)
    data = bench.data("la_tran.dat", ["out", "dconv"])
    time, out = data["out"]
    settled = time > 2e-9 + LA_SETTLE_BITS * UI
    la_limit = measure.peak(out[settled])
    data_pd = measure.edge_delay(time[settled], out[settled], data["dconv"][1][settled], 0.0, vdd / 2)
    try:
        la_offset = laoffset.read(LA_OFFSET)["la_offset_v"]
    except (OSError, laoffset.OffsetError) as error:
        raise spicerun.SimulationError(f"no residual offset of the amplifier: {error}") from None

    # Latch and channel
    latch_offset = spicerun.printed(logs["latch"], "latch_offset")
    latch_aperture = spicerun.printed(logs["latch"], "latch_aperture")
    latch_sampling = spicerun.printed(logs["latch"], "latch_sampling")
    latch_memory = spicerun.printed(logs["latch"], "latch_memory")
    data = bench.data("channel.dat", ["pads"])
    pulse = measure.pulse_samples(data["pads"][0], data["pads"][1], CHAN_LAUNCH, CHAN_DT, CHAN_SAMPLES)

    values = {
        "corner": [bench.corner], "vdd": [vdd], "temp": [bench.temp], "vco_vctrl": vctrl,
        **{f"vco_freq_b{b}": table[b] for b in range(BANDS)},
        "vco_kvco": [kvco], "vco_supply": [supply], "vco_temp_cold": [ratio_cold], "vco_temp_hot": [ratio_hot],
        "vco_noise": [vco_noise],
        "clk_supply": [clk_supply],
        "cp_data_up": [cp_up], "cp_data_dn": [cp_dn], "cp_ref_up": [ref_up], "cp_ref_dn": [ref_dn],
        "pd_zero": [pd_zero], "pd_gain": [pd_gain],
        "lpf_r": [lpf_r], "lpf_c1": [lpf_c1], "lpf_c2": [lpf_c2], "vmid": [vmid], "preset_r": [preset_r],
        "loop_delay": [loop_delay], "dly_dec": dly_dec, "dly_pd": [dly_pd], "data_pd": [data_pd],
        "la_gain": [la_gain], "la_bw": [la_bw], "la_limit": [la_limit], "la_offset": [la_offset],
        "latch_offset": [latch_offset], "latch_aperture": [latch_aperture],
        "chan_dt": [CHAN_DT], "chan_pulse": list(pulse),
    }
    params.check(values)
    whole = [b for b in range(BANDS) if table[b][0] is not None and table[b][-1] is not None]
    notes.append(f"Bands {' '.join(map(str, whole))} are timed from 0 V to vdd, "
                 + ("" if 0 in whole else "band 0 from 0 V for the preset, ")
                 + f"the others only about vmid, and '{params.UNMEASURED}' marks a point not timed")
    figures.update({
        "band_at_vmid": band, "vlock_v": vlock, "kvco_mhz_per_v": kvco / 1e6, "supply_mhz_per_v": supply / 1e6,
        "supply_kvco_ratio": abs(supply) / kvco,
        "clk_supply_ps_per_v": clk_supply * 1e12,
        "temp_cold_ratio": ratio_cold, "temp_hot_ratio": ratio_hot, "vco_noise_s": vco_noise,
        "band_trained_cold": ends[0], "band_trained_hot": ends[1],
        "loaded_ring_error_pct": (scale - 1) * 100, "cp_data_up_ua": cp_up * 1e6, "cp_data_dn_ua": cp_dn * 1e6,
        "cp_data_ratio": cp_up / cp_dn,
        "cp_ref_up_ua": ref_up * 1e6, "cp_ref_dn_ua": ref_dn * 1e6,
        "pd_zero_ps": pd_zero * 1e12, "pd_gain_ua_per_ui": pd_gain * UI * 1e6,
        "lpf_r_kohm": lpf_r / 1e3, "lpf_c1_pf": lpf_c1 * 1e12, "lpf_c2_pf": lpf_c2 * 1e12, "vmid_v": vmid,
        "preset_r_kohm": preset_r / 1e3, "loop_delay_ns": loop_delay * 1e9,
        "dly_dec_0_ps": dly_dec[0] * 1e12, f"dly_dec_{LOADED_CODE}_ps": dly_dec[LOADED_CODE] * 1e12,
        f"dly_dec_{CODES - 1}_ps": dly_dec[CODES - 1] * 1e12,
        "dly_pd_ps": dly_pd * 1e12, "data_pd_ps": data_pd * 1e12,
        f"line_{LOADED_CODE}_after_pd_clock_ps": ((line[LOADED_CODE] - dly_pd) % (1 / f_loaded)) * 1e12,
        "sampling_after_crossing_ui": ((data_pd + UI / 2 + pd_zero + dly_dec[LOADED_CODE] - dly_pd) % UI) / UI,
        "la_gain": la_gain, "la_bw_ghz": la_bw / 1e9, "la_limit_mv": la_limit * 1e3, "la_offset_mv": la_offset * 1e3,
        "latch_offset_mv": latch_offset * 1e3, "latch_aperture_ps": latch_aperture * 1e12,
        "latch_sampling_ps": latch_sampling * 1e12, "latch_memory_mv": latch_memory * 1e3, "chan_peak_mv": float(np.max(pulse)) * 1e3,
    })
    for b in range(BANDS):
        figures[f"f_b{b}_vmid_mhz"] = at_vmid[b] / 1e6
    figures["blocks_cpu_s"] = sum(bench.cpu.values())
    if "clock" in bench.cpu:
        figures["clock_deck_cpu_s"] = bench.cpu["clock"]
    figures["blocks_wall_s"] = clock.time() - started
    return values, figures, notes

"""Jitter budget at BER 1e-12."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import erfcinv

from . import params

UI = 800e-12
F_LOCK = 1 / (2 * UI)
BER = 1e-12
RJ_INPUT_UI_RMS = 0.01
SJ_FREQ = 10e6
SJ_UIPP = 0.2
DEFAULT_RUNS = "build/signoff/hilock"
DEFAULT_CORNERS = ["ss_95C_1v71"]
RESULT_LOCKED = 2

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
KVCO_LINE = re.compile(r"Kvco\s+(\S+)\s+MHz/V in band (\d+) at the settled vctrl")
TRANSFER_LINE = re.compile(r"jitter transfer at\s+(\S+)\s+MHz:\s+(\S+)\s+dB")
WINDOW_LINE = re.compile(r"train: band (\d+), code (\d+), window (\d+) to (\d+)")

MODEL_FIGURES = ["status", "band", "code", "jtf_bw_mhz", "jtf_peak_db", "jtol_uipp", "rj_ui_rms", "ber_target",
                 "sj_mhz", "model_margin_ui", "model_margin_early_ui", "model_margin_late_ui", "jitter_generation_mui"]
MARGIN_FIGURES = ["cpm_ui", "errors_centre"]
LANE_FIGURES = ["start_code", "errors", "bits", "margin_early_ui", "margin_late_ui", "drift_ui"]


class BudgetError(RuntimeError):
    pass


def log(text):
    print(f"jitter_budget: {text}", flush=True)


# Inputs

def find_log(folders, bench, corner):
    """The one command.log of the bench at the corner among the run folders."""
    for folder in folders:
        if not Path(folder).is_dir():
            raise BudgetError(f"no run folder {folder}")
    found = [Path(folder) / "spec" / bench / corner / "command.log" for folder in folders]
    found = [path for path in found if path.is_file()]
    if not found:
        raise BudgetError(f"no {bench} run at {corner} in {', '.join(str(f) for f in folders)}")
    if len(found) > 1:
        raise BudgetError(f"{len(found)} {bench} runs at {corner}: {', '.join(str(f) for f in found)}")
    return found[0]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{what} is {text!r}")
    return value


def read_figures(path, names):
    """The named `name = number` figures of a log; a name printed twice keeps its last value."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), f"{match.group(1)} in {path}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{path} holds no {', '.join(missing)}")
    return found


def read_progress(path):
    """Kvco at the settled vctrl, the measured jitter transfer and the training's window of error-free codes,
    from the model's progress lines."""
    text = Path(path).read_text(errors="replace")
    kvco = KVCO_LINE.findall(text)
    if not kvco:
        raise BudgetError(f"{path} holds no Kvco at the settled vctrl")
    transfer = {}
    for frequency, gain in TRANSFER_LINE.findall(text):
        transfer[number(frequency, f"a jitter transfer frequency in {path}")] = number(gain, f"a jitter transfer in {path}")
    if not transfer:
        raise BudgetError(f"{path} holds no jitter transfer points")
    window = WINDOW_LINE.findall(text)
    if not window:
        raise BudgetError(f"{path} holds no window of error-free codes from the training")
    return number(kvco[-1][0], f"Kvco in {path}") * 1e6, int(kvco[-1][1]), transfer, [int(v) for v in window[-1]]


def read_instants(path):
    """Sampling instants of the model's margin window, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no sampling instants at {path}")
    instants = []
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != "kind,time_s":
        raise BudgetError(f"{path} does not start with the header kind,time_s")
    for line_number, line in enumerate(lines[1:], 2):
        kind, _, value = line.partition(",")
        if kind not in ("instant", "crossing"):
            raise BudgetError(f"{path}:{line_number}: unknown kind {kind!r}")
        if kind == "instant":
            instants.append(number(value, f"{path}:{line_number}"))
    if len(instants) < 2 * 127:
        raise BudgetError(f"{path} holds {len(instants)} sampling instants, fewer than two pattern periods")
    return np.array(instants)


# Lines of the budget

def q_factor(ber):
    """Q of a Gaussian tail at the error rate: Q(x) = ber."""
    return math.sqrt(2) * erfcinv(2 * ber)


def random_pp(q, input_rms, loop_rms):
    """Peak-to-peak random jitter at Q: both tails of the root sum square."""
    return 2 * q * math.hypot(input_rms, loop_rms)


def open_loop(frequency, pd_gain, r, c1, c2, kvco, delay, f_lock=F_LOCK):
    """Data-to-clock loop gain: detector and pump in A/s, filter, ring as an integrator of time, loop delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = 1 / (1 / (r + 1 / (s * c1)) + s * c2)
    return pd_gain * impedance * kvco * np.exp(-s * delay) / (f_lock * s)


def error_transfer(gain):
    """Input jitter left between data and clock, 1 - H = 1 / (1 + G)."""
    return 1 / (1 + gain)


def transfer_figures(frequency, closed):
    """-3 dB bandwidth (log interpolated) and peaking in dB of a closed-loop transfer."""
    decibels = 20 * np.log10(np.abs(closed))
    below = np.nonzero(decibels < -3)[0]
    if not len(below) or below[0] == 0:
        raise BudgetError("the loop's transfer does not cross -3 dB in the frequencies scanned")
    i = below[0]
    fraction = (-3 - decibels[i - 1]) / (decibels[i] - decibels[i - 1])
    bandwidth = math.exp(math.log(frequency[i - 1]) + fraction * (math.log(frequency[i]) - math.log(frequency[i - 1])))
    return bandwidth, float(decibels.max())


def code_step(delays, code):
    """Larger delay step on either side of the trained code, in seconds."""
    if not 0 <= code < len(delays):
        raise BudgetError(f"trained code {code} lies outside the {len(delays)} codes")
    steps = [delays[c + 1] - delays[c] for c in (code - 1, code) if 0 <= c and c + 1 < len(delays)]
    return max(steps)


def window_offset(delays, code, first, last):
    """Delay from the centre of the window of error-free codes to the code, and the spread of that centre, in
    seconds; each edge lies within the step outside its last clean code. None where the window meets an end."""
    if not 0 <= first <= code <= last < len(delays):
        raise BudgetError(f"code {code} and its window {first} to {last} do not fit {len(delays)} codes")
    if first == 0 or last == len(delays) - 1:
        return None
    early = 0.5 * (delays[first - 1] + delays[first])
    late = 0.5 * (delays[last] + delays[last + 1])
    spread = 0.25 * (delays[first] - delays[first - 1] + delays[last + 1] - delays[last])
    return delays[code] - 0.5 * (early + late), spread


def ripple_pp(instants, ui=UI):
    """Peak-to-peak deviation of the sampling instants from the data's own clock, one UI apart."""
    index = np.round((instants - instants[0]) / ui)
    if np.any(np.diff(index) != 1):
        raise BudgetError("the sampling instants are not one a UI")
    residual = instants - instants[0] - index * ui
    return float(residual.max() - residual.min())


@dataclass
class Budget:
    corner: str
    q: float
    random_ui: float
    loop_gain: float
    sj_ui: float
    offset_s: float
    code_ui: float
    ripple_ui: float
    total_ui: float
    margin_ui: float
    slack_ui: float
    tolerated_uipp: float
    model: dict
    details: dict
    sources: dict = field(default_factory=dict)


def close(corner, cpm_ui, q, loop_gain, offset_s, ripple_s, loop_rms):
    """Sum the lines against the clock phase margin, and find the sinusoidal jitter that the margin takes."""
    random_ui = random_pp(q, RJ_INPUT_UI_RMS, loop_rms)
    sj_ui = SJ_UIPP * loop_gain

    # Charge the code's offset from the centre twice, because it narrows the nearer side of the whole window
    code_ui = 2 * abs(offset_s) / UI
    ripple_ui = ripple_s / UI
    fixed = random_ui + code_ui + ripple_ui
    total = fixed + sj_ui
    return Budget(corner=corner, q=q, random_ui=random_ui, loop_gain=loop_gain, sj_ui=sj_ui, offset_s=offset_s,
                  code_ui=code_ui, ripple_ui=ripple_ui, total_ui=total, margin_ui=cpm_ui, slack_ui=cpm_ui - total,
                  tolerated_uipp=(cpm_ui - fixed) / loop_gain, model={}, details={})


def corner_budget(folders, corner, with_lane=False):
    """Budget of one corner from the model run and the margin run, and the lane run if asked for."""
    model_log = find_log(folders, "model", corner)
    margin_log = find_log(folders, "margin", corner)
    log(f"{corner}: model figures from {model_log}")
    log(f"{corner}: margin figures from {margin_log}")
    lane_log = find_log(folders, "lane", corner) if with_lane else None
    if lane_log:
        log(f"{corner}: lane figures from {lane_log}")
    model = read_figures(model_log, MODEL_FIGURES)
    margin = read_figures(margin_log, MARGIN_FIGURES)
    kvco, kvco_band, measured, window = read_progress(model_log)
    parameters_path = model_log.parent / "params.txt"
    if not parameters_path.is_file():
        raise BudgetError(f"no parameter file {parameters_path} beside the model's log")
    try:
        values = params.read(parameters_path)
    except (OSError, ValueError) as error:
        raise BudgetError(str(error)) from None
    if values["corner"][0] != corner:
        raise BudgetError(f"{parameters_path} holds corner {values['corner'][0]}, not {corner}")
    instants_path = model_log.parent / "model_eye.csv"
    instants = read_instants(instants_path)

    # Check the run's conditions against the budget's
    if model["status"] != RESULT_LOCKED:
        raise BudgetError(f"model status {model['status']:g} in {model_log}, not locked ({RESULT_LOCKED})")
    if int(model["band"]) != kvco_band or window[:2] != [kvco_band, int(model["code"])]:
        raise BudgetError(f"Kvco in band {kvco_band} and the training's band {window[0]} and code {window[1]}, "
                          f"but the model ended in band {model['band']:g} at code {model['code']:g}")
    for name, wanted in (("ber_target", BER), ("rj_ui_rms", RJ_INPUT_UI_RMS), ("sj_mhz", SJ_FREQ / 1e6)):
        if not math.isclose(model[name], wanted, rel_tol=1e-6):
            raise BudgetError(f"the model ran with {name} = {model[name]:g}, the budget is at {wanted:g}")
    if not model["jitter_generation_mui"] > 0:
        raise BudgetError(f"the model's jitter generation is {model['jitter_generation_mui']:g} mUI in {model_log}")
    if margin["errors_centre"] != 0:
        raise BudgetError(f"the margin bench saw {margin['errors_centre']:g} errors at the window's centre")
    lane = read_figures(lane_log, LANE_FIGURES) if lane_log else None
    if lane and lane["start_code"] != model["code"]:
        raise BudgetError(f"the lane started at code {lane['start_code']:g}, the model trained code {model['code']:g}")
    if lane and lane["errors"] != 0:
        raise BudgetError(f"the lane saw {lane['errors']:g} errors in {lane['bits']:g} bits")

    # Build the loop from the parameters that the model used
    arguments = dict(pd_gain=values["pd_gain"][0], r=values["lpf_r"][0], c1=values["lpf_c1"][0],
                     c2=values["lpf_c2"][0], kvco=kvco, delay=values["loop_delay"][0])
    scan = np.logspace(4, 8.5, 2000)
    gain = open_loop(scan, **arguments)
    bandwidth, peak = transfer_figures(scan, gain / (1 + gain))
    at_sj = open_loop(np.array([SJ_FREQ]), **arguments)[0]
    loop_gain = float(abs(error_transfer(at_sj)))
    closed_db = 20 * math.log10(abs(at_sj / (1 + at_sj)))
    nearest = min(measured, key=lambda f: abs(f - SJ_FREQ / 1e6))
    if abs(nearest - SJ_FREQ / 1e6) > 1e-6:
        raise BudgetError(f"the model measured no jitter transfer at {SJ_FREQ / 1e6:g} MHz")

    # Take the code's offset from the sampling margins at the trained code, the lane's where it is larger
    offset = 0.5 * (model["model_margin_early_ui"] - model["model_margin_late_ui"]) * UI
    lane_offset = 0.5 * (lane["margin_early_ui"] - lane["margin_late_ui"]) * UI if lane else None
    charged = lane_offset if lane and abs(lane_offset) > abs(offset) else offset

    # Take the larger of the model's ripple and the lane's drift
    ripple = ripple_pp(instants)
    lane_drift = abs(lane["drift_ui"]) * UI if lane else None
    code = int(model["code"])
    budget = close(corner, margin["cpm_ui"], q_factor(BER), loop_gain, charged, max(ripple, lane_drift or 0.0),
                   model["jitter_generation_mui"] / 1e3)
    budget.model = model
    budget.details = dict(band=kvco_band, bandwidth=bandwidth, peak=peak, closed_db=closed_db,
                           measured_db=measured[nearest], largest_step=max(np.diff(values["dly_dec"])),
                           step=code_step(values["dly_dec"], code), window=window[2:],
                           window_offset=window_offset(values["dly_dec"], code, *window[2:]),
                           aperture=values["latch_aperture"][0], model_offset=offset, lane_offset=lane_offset,
                           model_ripple=ripple, lane_drift=lane_drift, **arguments)
    budget.sources = {"model": model_log, "margin": margin_log, "params": parameters_path, "instants": instants_path}
    if lane_log:
        budget.sources["lane"] = lane_log
    return budget


# Report

def model_terms(budget):
    """The model's estimate as lines: its eye at the trained code less the latch's aperture, its code offset and
    the input's random jitter alone, with the ripple inside the eye."""
    eye = budget.model["model_margin_early_ui"] + budget.model["model_margin_late_ui"]
    aperture = budget.details["aperture"] / UI
    code_ui = 2 * abs(budget.details["model_offset"]) / UI
    random_ui = 2 * budget.q * budget.model["rj_ui_rms"]
    return dict(eye=eye, aperture=aperture, code=code_ui, random=random_ui,
                tolerated=(eye - aperture - code_ui - random_ui) / budget.loop_gain)


def optional(value, scale, style):
    return "not run" if value is None else format(value * scale, style)


def window_text(budget):
    if budget.details["window_offset"] is None:
        return "at an end"
    offset, spread = budget.details["window_offset"]
    return f"{offset * 1e12:+.0f}+-{spread * 1e12:.0f}"


def table(budgets):
    rows = []

    def row(label, values, unit=""):
        rows.append(f"{label:<58s}" + "".join(f"{value:>14s}" for value in values) + (f"  {unit}" if unit else ""))

    row("", [b.corner for b in budgets])
    row(f"Q at BER {BER:g}", [f"{b.q:.3f}" for b in budgets])
    row(f"random, 2 Q rss({RJ_INPUT_UI_RMS} input, loop) UI rms", [f"{b.random_ui:.3f}" for b in budgets], "UIpp")
    row("  loop: the model's jitter_generation_mui", [f"{b.model['jitter_generation_mui']:.2f}" for b in budgets], "mUI rms")
    row(f"sinusoidal, {SJ_UIPP} UIpp at {SJ_FREQ / 1e6:g} MHz times |1 - H|", [f"{b.sj_ui:.3f}" for b in budgets], "UIpp")
    row("  |1 - H| at 10 MHz", [f"{b.loop_gain:.3f}" for b in budgets])
    row("code off the eye's centre, twice the offset", [f"{b.code_ui:.3f}" for b in budgets], "UIpp")
    row("  model's offset, (model_margin_early_ui - late) / 2", [f"{b.details['model_offset'] * 1e12:+.1f}" for b in budgets],
        "ps")
    row("  lane's offset, (margin_early_ui - late) / 2", [optional(b.details["lane_offset"], 1e12, "+.1f") for b in budgets],
        "ps")
    row("  offset from the window's centre in delay", [window_text(b) for b in budgets], "ps")
    row("  window of error-free codes, trained code",
        [f"{b.details['window'][0]}-{b.details['window'][1]}, {int(b.model['code'])}" for b in budgets])
    row("  step beside the trained code", [f"{b.details['step'] * 1e12:.1f}" for b in budgets], "ps")
    row("loop ripple at lock, the larger of", [f"{b.ripple_ui:.3f}" for b in budgets], "UIpp")
    row("  model's sampling instants, peak to peak", [f"{b.details['model_ripple'] / UI:.4f}" for b in budgets], "UI")
    row("  lane's drift_ui", [optional(b.details["lane_drift"], 1 / UI, ".4f") for b in budgets], "UI")
    row("total", [f"{b.total_ui:.3f}" for b in budgets], "UIpp")
    row("clock phase margin (margin bench, extracted pair)", [f"{b.margin_ui:.4f}" for b in budgets], "UI")
    row("slack", [f"{b.slack_ui:+.3f}" for b in budgets], "UI")
    row(f"sinusoidal jitter the margin takes at {SJ_FREQ / 1e6:g} MHz", [f"{b.tolerated_uipp:.3f}" for b in budgets],
        "UIpp")
    row("model's estimate, jtol_uipp", [f"{b.model['jtol_uipp']:.3f}" for b in budgets], "UIpp")
    rows.append("")
    terms = [model_terms(b) for b in budgets]
    row("model: eye at the trained code, early + late margin", [f"{t['eye']:.3f}" for t in terms], "UI")
    row("model: latch aperture, taken as a dead band", [f"{t['aperture']:.3f}" for t in terms], "UI")
    row("model: code off the eye's centre, twice the model's offset", [f"{t['code']:.3f}" for t in terms], "UIpp")
    row(f"model: random, 2 Q x {RJ_INPUT_UI_RMS} UI rms of the input alone", [f"{t['random']:.3f}" for t in terms],
        "UIpp")
    row("model: sinusoidal jitter the rest takes at 10 MHz", [f"{t['tolerated']:.3f}" for t in terms], "UIpp")
    row("model: jtol_uipp from its error-rate trials", [f"{b.model['jtol_uipp']:.3f}" for b in budgets], "UIpp")
    rows.append("")
    row("loop: Kvco at the settled vctrl", [f"{b.details['kvco'] / 1e6:.1f}" for b in budgets], "MHz/V")
    row("loop: -3 dB bandwidth, linear / model jtf_bw_mhz",
        [f"{b.details['bandwidth'] / 1e6:.2f}/{b.model['jtf_bw_mhz']:.2f}" for b in budgets], "MHz")
    row("loop: peaking, linear / model jtf_peak_db",
        [f"{b.details['peak']:.2f}/{b.model['jtf_peak_db']:.2f}" for b in budgets], "dB")
    row("loop: |H| at 10 MHz, linear / model", [f"{b.details['closed_db']:.2f}/{b.details['measured_db']:.2f}" for b in budgets],
        "dB")
    row("largest step of the line", [f"{b.details['largest_step'] * 1e12:.1f}" for b in budgets], "ps")
    return "\n".join(rows)


ASSUMPTIONS = [
    f"Q is the Gaussian tail at BER {BER:g}, and the random line takes both tails (2 Q sigma).",
    "The loop's own random jitter is the model's jitter generation: the recovered clock's jitter from 10 kHz to "
    "20 MHz, locked on PRBS7 with no input jitter, with the ring's phase noise from its devices' white noise. It "
    "holds the loop's pattern ripple in that band too, and no flicker noise.",
    "The input random jitter reaches the sampler in full, because nearly all of its power lies far above the loop's "
    "bandwidth.",
    "H is the linear loop of the model's parameters (pd_gain, lpf_r, lpf_c1, lpf_c2, loop_delay) with the model's "
    "Kvco at the settled vctrl; its bandwidth and peaking are printed beside the model's measured ones.",
    "The code line is the offset of the sampling instants from the eye's centre at the trained code, the model's or, "
    "where the lane was run from that code, the lane's if larger. The sequencer centres the window in codes, not in "
    "delay, so with unequal steps the code can end more than a step off; the offset from the window's centre in the "
    "delay table is printed as a check. An offset d costs 2 d against the whole window.",
    "The ripple is the peak-to-peak deviation of the model's sampling instants at lock from the data's clock, one "
    "UI apart, over ten pattern periods with no jitter applied. It holds the detector's ripple, the loop's response "
    "to the pattern, and any drift left after training. The lane's drift between its first and last 64 compared bits "
    "stands in where it is larger.",
    "The clock phase margin already holds ISI, latch offset and aperture, so these get no line.",
    "Lines add linearly, which is conservative against the model's estimate, where the sinusoid and the offset meet "
    "the random tails only at the worst instants.",
]


def report(budgets):
    print(table(budgets))
    print()
    print("Sources")
    for b in budgets:
        for what, path in b.sources.items():
            print(f"  {b.corner} {what}: {path}")
    print()
    print("Assumptions")
    for text in ASSUMPTIONS:
        print(f"  - {text}")
    print()
    for b in budgets:
        print(f"budget_total_ui_{b.corner} = {b.total_ui:.4f}")
        print(f"budget_slack_ui_{b.corner} = {b.slack_ui:.4f}")
        print(f"budget_tolerated_uipp_{b.corner} = {b.tolerated_uipp:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter budget from the model and margin runs")
    parser.add_argument("runs", nargs="*", default=[DEFAULT_RUNS],
                        help=f"run folders of signoff (the --out of signoff sim or run), default {DEFAULT_RUNS}")
    parser.add_argument("--corner", action="append", help=f"corner (repeat for a column each), default {DEFAULT_CORNERS}")
    parser.add_argument("--lane", action="store_true", help="take the lane run's offset and drift where larger")
    args = parser.parse_args(argv)
    try:
        budgets = [corner_budget(args.runs, corner, args.lane) for corner in args.corner or DEFAULT_CORNERS]
    except BudgetError as error:
        print(f"jitter_budget: {error}", file=sys.stderr)
        return 2
    report(budgets)
    short = [b.corner for b in budgets if b.slack_ui < 0]
    if short:
        print(f"jitter_budget: the budget does not close at {', '.join(short)}", file=sys.stderr)
        return 1
    log("the budget closes at " + ", ".join(b.corner for b in budgets))
    return 0


if __name__ == "__main__":
    sys.exit(main())

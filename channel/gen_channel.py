#!/usr/bin/env python3
"""Channel model generator."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, nnls

IMPEDANCE = 50.0
DELAY = 0.75e-9
DC_RESISTANCE = 2.0
LOSS_TANGENT = 0.02
TARGET_LOSS_DB = 4.0
NYQUIST = 625e6
PAD_CAPACITANCE = 200e-15
SECTIONS = 8

# Branch corners at two a decade fit sqrt(f) and f to about 0.1 % from 10 MHz to 30 GHz.
CORNERS = np.logspace(6, 11, 11)
FIT_BAND = (10e6, 30e9)


@dataclass(frozen=True)
class Channel:
    impedance: float
    delay: float
    dc_resistance: float
    skin_coefficient: float
    loss_tangent: float
    pad_capacitance: float
    sections: int
    corners: tuple
    branch_resistance: tuple
    branch_inductance: tuple


def rounded(value):
    return float(f"{value:.6g}")


def fit_branches(shape, scale):
    frequency = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)
    ratio = (frequency[:, None] / CORNERS[None, :]) ** 2
    basis = ratio / (1.0 + ratio)
    target = shape(frequency)
    weight = 1.0 / target
    solution, _ = nnls(basis * weight[:, None] * scale[None, :], target * weight)
    return solution * scale


def build(skin_coefficient, delay=DELAY, loss_tangent=LOSS_TANGENT, dc_resistance=DC_RESISTANCE):
    # Split the loss evenly between the series skin branches and their duals in the shunt,
    # so every section is distortionless, matched to Z0 and free of bulk delay.
    skin = fit_branches(lambda f: 0.5 * np.sqrt(f), np.sqrt(CORNERS))
    dielectric = fit_branches(lambda f: np.pi * f * IMPEDANCE, CORNERS)
    resistance = skin_coefficient * skin + delay * loss_tangent * dielectric

    keep = resistance > 1e-9 * max(resistance.max(), 1.0)
    corners = CORNERS[keep]
    resistance = resistance[keep]
    inductance = resistance / (2 * np.pi * corners)
    return Channel(
        impedance=IMPEDANCE,
        delay=delay,
        dc_resistance=dc_resistance,
        skin_coefficient=skin_coefficient,
        loss_tangent=loss_tangent,
        pad_capacitance=PAD_CAPACITANCE,
        sections=SECTIONS,
        corners=tuple(float(c) for c in corners),
        branch_resistance=tuple(rounded(r) for r in resistance),
        branch_inductance=tuple(rounded(x) for x in inductance),
    )


def section_elements(channel):
    """Per-section element values exactly as written to the netlist."""
    # The DC resistance gets no shunt dual, so the legs carry the common mode without a leak to ground.
    n = channel.sections
    z0 = channel.impedance
    series_dc = rounded(channel.dc_resistance / n)
    series = [(rounded(r / n), rounded(x / n)) for r, x in
              zip(channel.branch_resistance, channel.branch_inductance)]
    shunt = [(rounded(n * z0 ** 2 / r), rounded(x / (n * z0 ** 2))) for r, x in
             zip(channel.branch_resistance, channel.branch_inductance)]
    return series_dc, series, shunt


def s21(channel, frequency, pads=True, termination=50.0):
    """S21 of one leg between terminations (equal to Sdd21 of the pair)."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    jw = 1j * omega
    series_dc, series, shunt = section_elements(channel)

    # Sum the branches of one section
    z_series = np.full(frequency.shape, series_dc, dtype=complex)
    for resistance, inductance in series:
        z_series += resistance * jw * inductance / (resistance + jw * inductance)
    y_shunt = np.zeros(frequency.shape, dtype=complex)
    for resistance, capacitance in shunt:
        y_shunt += jw * capacitance / (1 + jw * resistance * capacitance)

    # Cascade ABCD matrices
    one = np.ones(frequency.shape, dtype=complex)
    zero = np.zeros(frequency.shape, dtype=complex)

    def chain(first, second):
        a1, b1, c1, d1 = first
        a2, b2, c2, d2 = second
        return (a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2)

    section = chain((one, z_series, zero, one), (one, zero, y_shunt, one))
    total = (one, zero, zero, one)
    if pads:
        total = chain(total, (one, zero, jw * channel.pad_capacitance, one))
    for _ in range(channel.sections):
        total = chain(total, section)
    theta = omega * channel.delay
    z0 = channel.impedance
    line = (np.cos(theta) + 0j, 1j * z0 * np.sin(theta), 1j * np.sin(theta) / z0, np.cos(theta) + 0j)
    total = chain(total, line)
    if pads:
        total = chain(total, (one, zero, jw * channel.pad_capacitance, one))

    a, b, c, d = total
    return 2 / (a + b / termination + c * termination + d)


def loss_db(channel, frequency, pads=False):
    return -20 * np.log10(np.abs(s21(channel, frequency, pads)))


def group_delay(channel, frequency, pads=False, step=1e6):
    phase = np.unwrap(np.angle(s21(channel, [frequency - step, frequency + step], pads)))
    return -(phase[1] - phase[0]) / (2 * np.pi * 2 * step)


def design(target_db=TARGET_LOSS_DB):
    def error(coefficient):
        return loss_db(build(coefficient), NYQUIST)[0] - target_db

    coefficient = brentq(error, 1e-6, 1e-2, xtol=1e-12)
    return build(rounded(coefficient))


def pulse_response(channel, time, width, edge, amplitude=1.0, start=1e-9, pads=True):
    """Far-end differential voltage for a trapezoidal pulse of open-circuit height amplitude.

    time must be uniform and start at 0. The pulse rises from start over edge, holds,
    and falls so that its 50 % points are width apart.
    """
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ValueError("time must be uniform")

    # Extend the record fourfold to keep the slow skin tail from wrapping round
    count = 1 << int(np.ceil(np.log2(4 * len(time))))
    grid = np.arange(count) * step
    rise = np.clip((grid - start) / edge, 0.0, 1.0)
    fall = np.clip((grid - start - width) / edge, 0.0, 1.0)
    source = amplitude * (rise - fall)

    frequency = np.fft.rfftfreq(count, step)
    response = np.fft.irfft(np.fft.rfft(source) * s21(channel, frequency, pads) / 2, count)
    return response[: len(time)]


def netlist(channel):
    series_dc, series, shunt = section_elements(channel)
    lines = [
        "* hilock channel model",
        "* Generated by channel/gen_channel.py. Do not edit, rerun the generator instead.",
        "*",
        f"* Z0 {channel.impedance:g} ohm per leg, delay {channel.delay * 1e12:g} ps,"
        f" Rdc {channel.dc_resistance:g} ohm, skin {channel.skin_coefficient:g} ohm/sqrt(Hz),"
        f" tan delta {channel.loss_tangent:g}",
        f"* line loss {loss_db(channel, NYQUIST)[0]:.3f} dB at {NYQUIST / 1e6:g} MHz,"
        f" {loss_db(channel, NYQUIST, pads=True)[0]:.3f} dB with the pads",
        "* Each leg is a loss ladder with no bulk delay followed by a lossless T line.",
        "",
        ".subckt channel_leg in out",
    ]

    # Write the loss ladder
    node = "in"
    for index in range(1, channel.sections + 1):
        lines.append(f"* section {index}")
        following = f"a{index}_0"
        lines.append(f"Rdc{index} {node} {following} {series_dc:.6g}")
        node = following
        for branch, (resistance, inductance) in enumerate(series, start=1):
            following = f"a{index}_{branch}"
            lines.append(f"Rseries{index}_{branch} {node} {following} {resistance:.6g}")
            lines.append(f"Lseries{index}_{branch} {node} {following} {inductance:.6g}")
            node = following
        for branch, (resistance, capacitance) in enumerate(shunt, start=1):
            lines.append(f"Rshunt{index}_{branch} {node} b{index}_{branch} {resistance:.6g}")
            lines.append(f"Cshunt{index}_{branch} b{index}_{branch} 0 {capacitance:.6g}")

    # Add the delay and the wrappers
    lines += [
        f"Tline {node} 0 out 0 z0={channel.impedance:g} td={channel.delay:.6g} rel=10",
        ".ends channel_leg",
        "",
        ".subckt channel_line inp inn outp outn",
        "Xlegp inp outp channel_leg",
        "Xlegn inn outn channel_leg",
        ".ends channel_line",
        "",
        ".subckt channel inp inn outp outn",
        f"Cpadinp inp 0 {channel.pad_capacitance:.6g}",
        f"Cpadinn inn 0 {channel.pad_capacitance:.6g}",
        "Xline inp inn outp outn channel_line",
        f"Cpadoutp outp 0 {channel.pad_capacitance:.6g}",
        f"Cpadoutn outn 0 {channel.pad_capacitance:.6g}",
        ".ends channel",
        "",
    ]
    return "\n".join(lines)


def plot_loss(channel, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(1e6, 3e9, 600)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency / 1e9, loss_db(channel, frequency), label="line")
    axes.plot(frequency / 1e9, loss_db(channel, frequency, pads=True), "--", label="line with 200 fF pads")
    marker = loss_db(channel, NYQUIST)[0]
    axes.axvline(NYQUIST / 1e9, color="gray", linestyle=":", linewidth=1)
    axes.plot([NYQUIST / 1e9], [marker], "o", color="black")
    axes.annotate(f"{marker:.2f} dB at 625 MHz", (NYQUIST / 1e9, marker),
                  xytext=(10, -18), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_xlim(0, 3)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel subcircuit.")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--plot", help="PNG of insertion loss to write")
    args = parser.parse_args(argv)

    channel = design()
    print(f"gen_channel: skin coefficient {channel.skin_coefficient:g} ohm/sqrt(Hz)")
    print(f"gen_channel: line loss {loss_db(channel, NYQUIST)[0]:.3f} dB at 625 MHz,"
          f" {loss_db(channel, NYQUIST, pads=True)[0]:.3f} dB with pads")
    print(f"gen_channel: group delay {group_delay(channel, NYQUIST, pads=True) * 1e12:.1f} ps at 625 MHz")

    with open(args.output, "w") as handle:
        handle.write(netlist(channel))
    print(f"gen_channel: wrote {args.output}")

    if args.plot:
        plot_loss(channel, args.plot)
        print(f"gen_channel: wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

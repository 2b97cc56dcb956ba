"""Far-end data source."""

import argparse
import sys

from .prbs import prbs7

UI = 800e-12
EDGE = 150e-12
AMPLITUDE = 0.8


def check_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    return bits


def leg_points(bits, common_mode, amplitude=AMPLITUDE, ui=UI, edge=EDGE, start=1e-9, idle=False):
    """Return the (time, voltage) corners of the positive and negative legs.

    amplitude is the open-circuit differential peak-to-peak swing. Bit k starts at
    start + k * ui, and the 50 % point of a transition lies on that boundary.
    With idle, both legs sit at the common mode until the first bit, so that an
    AC-coupled bench starts from a balanced operating point.
    """
    bits = check_bits(bits)
    if amplitude <= 0 or ui <= 0:
        raise ValueError("amplitude and ui must be positive")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must lie between 0 and the UI {ui}")
    if start < 0:
        raise ValueError(f"start {start} must not be negative")

    # Place ramps on the bit boundaries
    swing = amplitude / 4
    level = [swing if bit else -swing for bit in bits]
    times = [0.0]
    values = [level[0]]
    if idle:
        if start < edge / 2:
            raise ValueError(f"start {start} leaves no room for the first edge")
        times = [0.0, start - edge / 2, start + edge / 2]
        values = [0.0, 0.0, level[0]]
    for index in range(1, len(bits)):
        if level[index] == level[index - 1]:
            continue
        boundary = start + index * ui
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [level[index - 1], level[index]]
    end = start + len(bits) * ui
    times.append(end)
    values.append(level[-1])

    positive = [(time, common_mode + value) for time, value in zip(times, values)]
    negative = [(time, common_mode - value) for time, value in zip(times, values)]
    return positive, negative


def pwl_text(name, node, points):
    lines = [f"V{name} {node} 0 PWL("]
    for time, value in points:
        lines.append(f"+ {time:.9e} {value:.6f}")
    lines.append("+ )")
    return "\n".join(lines)


def source_deck(bits, common_mode, positive_node="srcp", negative_node="srcn",
                amplitude=AMPLITUDE, ui=UI, edge=EDGE, start=1e-9, name="data", idle=False):
    """Return two PWL voltage sources, one a leg, from the given nodes to node 0."""
    positive, negative = leg_points(bits, common_mode, amplitude, ui, edge, start, idle)
    header = (f"* data source, {len(bits)} bits at {1e-9 / ui:g} GBd, {amplitude * 1e3:g} mVppd open circuit,"
              f" common mode {common_mode:g} V")
    return "\n".join([
        header,
        pwl_text(f"{name}p", positive_node, positive),
        pwl_text(f"{name}n", negative_node, negative),
        "",
    ])


def far_end_deck(bits, launch, amplitude=AMPLITUDE, ui=UI):
    """Far-end source: 50 ohm a leg, coupled AC, into the channel"""
    return "\n".join([
        source_deck(bits, 0.0, positive_node="farp", negative_node="farn",
                    amplitude=amplitude, ui=ui, start=launch, name="src", idle=True),
        "rsrcp farp tx_p 50",
        "rsrcn farn tx_n 50",
        "* AC coupling off the die",
        "ccplp tx_p chp 10n",
        "ccpln tx_n chn 10n",
        "xchannel chp chn padp padn channel",
    ])


def write_source(path, bits, common_mode, **options):
    with open(path, "w") as handle:
        handle.write(source_deck(bits, common_mode, **options))


def write_bits(path, bits):
    bits = check_bits(bits)
    with open(path, "w") as handle:
        handle.write("".join(str(bit) for bit in bits) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PRBS7 source deck and its bit list.")
    parser.add_argument("--count", type=int, required=True, help="number of bits")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F, help="nonzero 7-bit seed")
    parser.add_argument("--common-mode", type=float, required=True, help="V")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE, help="open-circuit Vppd")
    parser.add_argument("--start", type=float, default=1e-9, help="s")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--bits", required=True, help="bit list to write")
    args = parser.parse_args(argv)

    bits = prbs7(args.count, args.seed)
    write_source(args.output, bits, args.common_mode, amplitude=args.amplitude, start=args.start)
    write_bits(args.bits, bits)
    print(f"source: wrote {args.count} bits from seed {args.seed:#04x} to {args.output} and {args.bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

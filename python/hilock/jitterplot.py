"""Jitter transfer and tolerance plots."""

import argparse
import math
import os
import sys
from pathlib import Path

COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")
CURVES = {"jtf": ("jtf_curve.csv", "freq_mhz,gain_db"), "jtol": ("jtol_curve.csv", "freq_mhz,jtol_uipp")}
# Specification: 1 to 3 MHz bandwidth with at most 0.5 dB peaking, and 0.2 UIpp tolerated at 10 MHz
JTF_BAND_MHZ = (1.0, 3.0)
JTF_PEAK_DB = 0.5
JTOL_POINT = (10.0, 0.2)


def read_curve(path, header):
    """(frequency in MHz, value) pairs of a curve the model bench wrote, rising in frequency."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no curve {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header:
        raise ValueError(f"{path}: the first line must be {header}")
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        try:
            frequency, value = (float(word) for word in words)
        except ValueError:
            raise ValueError(f"{path}:{number}: not two numbers: {line}") from None
        if not (math.isfinite(frequency) and math.isfinite(value) and frequency > 0):
            raise ValueError(f"{path}:{number}: not a finite point at a positive frequency: {line}")
        points.append((frequency, value))
    if len(points) < 3:
        raise ValueError(f"{path} holds {len(points)} points, at least 3 needed")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError(f"{path}: the frequencies do not rise")
    return points


def corner_of(folder):
    """The corner of a model run folder spec/model/CORNER."""
    folder = Path(folder)
    if folder.parent.name != "model" or not folder.name:
        raise ValueError(f"{folder} is not a model run folder (spec/model/CORNER)")
    return folder.name


def plot(curves, kind, output, runs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FormatStrFormatter

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index, (corner, points) in enumerate(curves.items()):
        axis.plot([f for f, _ in points], [v for _, v in points], "o-", color=COLOURS[index % len(COLOURS)],
                  markersize=3, linewidth=1, label=corner)
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.set_xlabel("sinusoidal jitter frequency (MHz)")
    if kind == "jtf":
        axis.axhline(-3, color="grey", linestyle=":", linewidth=0.8)
        axis.axhline(JTF_PEAK_DB, color="black", linestyle="--", linewidth=0.8, label=f"{JTF_PEAK_DB} dB peaking limit")
        axis.axvspan(*JTF_BAND_MHZ, color="grey", alpha=0.15, label="-3 dB bandwidth limits, 1 to 3 MHz")
        axis.set_ylabel("jitter transfer (dB)")
        title = "Jitter transfer, 0.2 UIpp sinusoidal and 0.01 UI rms random jitter on the source"
    else:
        axis.set_yscale("log")
        axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.plot(*JTOL_POINT, "k^", markersize=7, label="specification, 0.2 UIpp at 10 MHz")
        axis.set_ylabel("tolerated sinusoidal jitter (UIpp)")
        title = "Jitter tolerance at an estimated BER of 1e-12 with 0.01 UI rms random jitter, worst of four start phases"
    axis.set_title(f"{title}\nmodel bench: real-number model on block measurements of schematics\nruns in {runs}, "
                   f"a folder a corner", fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model bench's jitter transfer and tolerance curves")
    parser.add_argument("folders", nargs="+", help="model run folders, spec/model/CORNER of each corner's run")
    parser.add_argument("--output", required=True, help="folder for jtf.png and jtol.png")
    args = parser.parse_args(argv)
    try:
        corners = [corner_of(folder) for folder in args.folders]
        if len(set(corners)) != len(corners):
            raise ValueError(f"a corner is given twice: {corners}")
        runs = os.path.commonpath([str(Path(folder).parents[2]) for folder in args.folders])
        for kind, (name, header) in CURVES.items():
            curves = {corner: read_curve(Path(folder) / name, header) for corner, folder in zip(corners, args.folders)}
            output = Path(args.output) / f"{kind}.png"
            plot(curves, kind, output, runs)
            for corner, points in curves.items():
                print(f"jitterplot: {kind} {corner}: " + ", ".join(f"{f:g} MHz {v:.3f}" for f, v in points))
            print(f"jitterplot: wrote {output}")
    except (OSError, ValueError) as error:
        print(f"jitterplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

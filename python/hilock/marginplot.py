"""Clock phase scan plot."""

import argparse
import sys
from pathlib import Path

from .margin import MarginError, read_scan, window_from_points

UI = 800e-12
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")


def corner_of(path):
    """Corner name from a file called margin_scan_CORNER.csv"""
    stem = Path(path).stem
    prefix = "margin_scan_"
    if not stem.startswith(prefix) or stem == prefix:
        raise MarginError(f"{path}: name is not margin_scan_CORNER.csv")
    return stem[len(prefix):]


def write_scan_plot(path, scans, title):
    """Write a small PNG of errors against clock phase, one curve a corner with its window edges marked.

    The window runs from its early edge to its late edge, across the end of the axis if it wraps.

    scans maps a corner to its points. Returns {corner: window}.
    """
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    windows = {}
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for index, (corner, points) in enumerate(scans.items()):
        colour = COLOURS[index % len(COLOURS)]
        window = window_from_points(points, UI)
        windows[corner] = window

        # Fold every phase into one UI, where both half-rate outputs meet the same data timing
        folded = sorted(((point.phase % UI) * 1e12, point.errors) for point in points)
        axis.plot([phase for phase, _ in folded], [errors for _, errors in folded], "o-", color=colour, markersize=3,
                  linewidth=0.9, label=f"{corner}: {window.width / UI:.3f} UI")
        for edge in (window.early, window.late):
            axis.axvline((edge % UI) * 1e12, color=colour, linestyle="--", linewidth=0.8)

    axis.set_xlabel("bench clock phase after a data bit boundary, modulo 1 UI (ps)")
    axis.set_xlim(0, UI * 1e12)
    axis.set_ylabel("errors in the compared bits")
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return windows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the margin bench's clock phase scans.")
    parser.add_argument("scans", nargs="+", help="margin_scan_CORNER.csv files written by the margin bench")
    parser.add_argument("-o", "--output", required=True, help="PNG to write")
    parser.add_argument("--title", default="Errors against clock phase, la and schematic dec_pair")
    args = parser.parse_args(argv)
    try:
        scans = {corner_of(path): read_scan(path) for path in args.scans}
        windows = write_scan_plot(args.output, scans, args.title)
    except (OSError, ValueError) as error:
        print(f"marginplot: {error}", file=sys.stderr)
        return 1
    for corner, window in windows.items():
        print(f"marginplot: {corner}: window {window.early * 1e12:.1f} to {window.late * 1e12:.1f} ps, "
              f"{window.width / UI:.3f} UI")
    print(f"marginplot: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

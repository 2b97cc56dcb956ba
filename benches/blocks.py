#!/usr/bin/env python3
"""Block measurements for the model"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from hilock import modelrun, spicerun  # noqa: E402


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=modelrun.JOBS, help="ngspice runs at once")
    parser.add_argument("--reuse", action="store_true", help="analyse the runs already in the work folder")
    return parser


def check_arguments(args, tool):
    for key in ("corner", "vdd", "header", "netlist", "workdir"):
        if getattr(args, key) in (None, ""):
            raise SystemExit(f"{tool}: no {key} given (run it from signoff, or pass --{key})")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = arguments("Block measurements for the model")
    parser.add_argument("-o", "--output", help="parameter file (default: params.txt in the work folder)")
    args = parser.parse_args()
    check_arguments(args, "blocks")
    try:
        _, figures = modelrun.measure_blocks("benches/blocks.py", args.corner, args.vdd, args.header, args.netlist,
                                             args.workdir, args.jobs, args.reuse, args.output)
    except (spicerun.SimulationError, ValueError) as error:
        raise SystemExit(f"blocks: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Stock flow bench of the logic."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from hilock import flowreport, spicerun  # noqa: E402

CORNERS = ("slow", "fast")
COUNTS = ("cells", "area_um2", "die_width_um", "die_height_um")


def read(path):
    if not path.is_file():
        raise flowreport.ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    # Work in the bench's own folder, so that every run starts from nothing
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        folder = ROOT / "build" / "flow"
    start = time.monotonic()
    print(f"flow: running flow/run.sh in {folder}", flush=True)
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder)], cwd=ROOT)
    if result.returncode != 0:
        print(f"flow: flow/run.sh exited {result.returncode}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - start) / 60

    results = folder / "results" / "sky130hd" / "hilock" / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise flowreport.ReportError(f"the flow wrote no {name}")

    # Routing and antenna violations
    route_log = read(folder / "logs" / "sky130hd" / "hilock" / "base" / "5_2_route.log")
    router = flowreport.router_violations(route_log)
    route_report = flowreport.drc_entries(read(folder / "reports" / "sky130hd" / "hilock" / "base" / "5_route_drc.rpt"))
    final_drc = flowreport.drc_entries(read(folder / "final_drc.rpt"))

    # Slack of each corner, and the counts taken in the first corner's session
    per_corner = {}
    counts = None
    for corner in CORNERS:
        text = read(folder / f"report_{corner}.log")
        per_corner[corner] = flowreport.slacks(text, corner)
        if counts is None:
            counts = flowreport.figures(text, COUNTS)
            antenna_nets, antenna_pins = flowreport.antenna_violations(text)
    setup, setup_corner, hold, hold_corner = flowreport.worst(per_corner)

    violations = max(router, route_report) + final_drc + antenna_nets + antenna_pins
    print(f"flow: router {router} (report {route_report}), final DRC {final_drc}, "
          f"antenna nets {antenna_nets}, antenna pins {antenna_pins}")
    print(f"flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"cells = {int(counts['cells'])}")
    print(f"area_um2 = {counts['area_um2']:.1f}")
    print(f"die_width_um = {counts['die_width_um']:.2f}")
    print(f"die_height_um = {counts['die_height_um']:.2f}")
    print(f"flow_minutes = {minutes:.1f}")
    print(f"cpu_minutes = {spicerun.cpu_minutes():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except flowreport.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

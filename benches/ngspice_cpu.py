#!/usr/bin/env python3
"""CPU time of the calling ngspice"""

import os
import sys


def main():
    # Walk up from the shell that ngspice started to ngspice itself
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        with open(f"/proc/{pid}/comm") as handle:
            name = handle.read().strip()
        if name == "ngspice":
            ticks = int(fields[11]) + int(fields[12])
            print(f"cpu_minutes = {ticks / os.sysconf('SC_CLK_TCK') / 60:.2f}", flush=True)
            return 0
        pid = int(fields[1])
    print("ngspice_cpu: not started from ngspice", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())

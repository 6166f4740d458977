#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cputime.py   CPU time of every ngspice run of a sign-off
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def main(folder):
    logs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if not logs:
        print(f"cputime: no run logs under {folder}")
        return 0
    total = 0.0
    print(f"{'bench':<12} {'run':<16} {'cpu s':>9}")
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        seconds = [float(value) for value in PATTERN.findall(log.read_text(errors="replace"))]
        if not seconds:
            print(f"{bench:<12} {run:<16} {'no time':>9}")
            continue
        # notch and idle print the time of each of their analyses
        spent = sum(seconds)
        total += spent
        print(f"{bench:<12} {run:<16} {spent:9.1f}")
    print(f"{'total':<29} {total:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cputime.py   analysis time of every ngspice run of a sign-off
# ----------------------------------------------------------------------
# ngspice's "Total analysis time" is elapsed time: a run that shares its
# core with others reads longer than its CPU time (16 copies of one deck
# on eight cores read 41 s each against 23 s of CPU). The CPU time of a
# whole configuration is the one that make check takes from the kernel.
#
# Each run folder holds the log of its deck (run.log) and, for a command
# bench, the logs of the decks that the command ran itself (the model
# bench's fit, capacitance and chain decks). Every ngspice log is listed,
# those of the planted faults' reruns too (faults/NAME/run/spec/...).

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def main(folder):
    folder = Path(folder)
    runs = [path for path in folder.glob("spec/*/*") if path.is_dir()]
    runs += [path for path in folder.glob("faults/*/run/spec/*/*") if path.is_dir()]
    runs.sort()
    if not runs:
        print(f"cputime: no runs under {folder}")
        return 0
    total = 0.0
    print(f"{'bench':<24} {'run':<20} {'deck':<10} {'elapsed s':>9}")
    for run in runs:
        bench = run.parent.name
        if run.parent.parent.parent.name == "run":
            bench = f"{run.parents[3].name}:{bench}"
        found = False
        for log in sorted(run.glob("*.log")):
            seconds = [float(value) for value in PATTERN.findall(log.read_text(errors="replace"))]
            if not seconds:
                continue
            found = True
            # notch, hold and idle print the time of each of their analyses
            spent = sum(seconds)
            total += spent
            print(f"{bench:<24} {run.name:<20} {log.stem:<10} {spent:9.1f}")
        if not found:
            print(f"{bench:<24} {run.name:<20} {'-':<10} {'no time':>9}")
    print(f"{'total':<56} {total:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

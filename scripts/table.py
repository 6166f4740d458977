#!/usr/bin/env python3
# ----------------------------------------------------------------------
# table.py   figures of the chain runs at typical
# ----------------------------------------------------------------------

import csv
import sys
from pathlib import Path


def main(paths):
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            rows += list(csv.DictReader(handle))
    if not rows:
        print("table: no figures were recorded", file=sys.stderr)
        return 1
    print(f"{'row':<18} {'where':<22} {'value':>12} {'unit':<6} netlist")
    for row in rows:
        print(f"{row['row']:<18} {row['where']:<22} {row['value']:>12} {row['unit']:<6} {row['netlist']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

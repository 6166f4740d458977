#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py   waveform plots of the chain runs for the docs
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stepfir import measure  # noqa: E402

PATHS = (0, 1, 2)


def fs4_plot(record_path, out, run):
    names = ["v(rf_p)", "v(rf_n)"] + [f"v(xdut.d_{s}{p})" for p in PATHS for s in "pn"]
    record = measure.read_wrdata(record_path, names)
    time = record["time"] * 1e9
    show = time >= time[-1] - 10
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(time[show], record["v(xdut.d_p0)"][show], label="d_p0")
    axes[0].plot(time[show], record["v(xdut.d_n0)"][show], label="d_n0")
    axes[0].set_ylabel("driver output (V)")
    axes[0].legend(loc="upper right")
    axes[1].plot(time[show], record["v(rf_p)"][show] - record["v(rf_n)"][show])
    axes[1].set_ylabel("rf_p - rf_n (V)")
    axes[1].set_xlabel("time (ns)")
    figure.suptitle(f"fs/4 pattern, all taps positive ({run}, scripts/plots.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def prbs_plot(record_path, out, run):
    names = [f"v(xdut.d_{s}{p})" for p in PATHS for s in "pn"]
    record = measure.read_wrdata(record_path, names)
    time = record["time"] * 1e9
    show = (time > 40) & (time < 60)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for path in PATHS:
        axis.plot(time[show], record[f"v(xdut.d_p{path})"][show] - record[f"v(xdut.d_n{path})"][show],
                  label=f"path {path}")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("d_p - d_n (V)")
    axis.legend(loc="upper right", fontsize=8)
    figure.suptitle(f"PRBS7, differential driver outputs ({run}, scripts/plots.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description="plot the chain runs at typical")
    parser.add_argument("--fs4", default="build/signoff/stepfir.sim.fs4/spec/fs4/tt/fs4.txt")
    parser.add_argument("--prbs", default="build/signoff/stepfir.sim.prbs/spec/prbs/tt/prbs.txt")
    parser.add_argument("--run", default="signoff sim, tt, schematic")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    fs4_plot(args.fs4, out / "fs4_tt.png", args.run)
    prbs_plot(args.prbs, out / "prbs_tt.png", args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())

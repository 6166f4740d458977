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
    """Eye of the differential driver outputs over two clock periods."""
    names = ["v(vdd)", "v(xdut.clk_retime)"] + [f"v(xdut.d_{s}{p})" for p in PATHS for s in "pn"]
    record = measure.read_wrdata(record_path, names)
    time = record["time"]
    vdd = float(np.median(record["v(vdd)"]))
    edges, _ = measure.crossings(time, record["v(xdut.clk_retime)"], vdd / 2)
    period = float(np.median(np.diff(edges)))
    figure, axes = plt.subplots(1, len(PATHS), figsize=(9, 3.2), sharey=True)
    for axis, path in zip(axes, PATHS):
        output = record[f"v(xdut.d_p{path})"] - record[f"v(xdut.d_n{path})"]
        # every other edge after the preamble starts one trace
        for edge in edges[24:-3:2]:
            inside = (time >= edge) & (time <= edge + 2 * period)
            axis.plot((time[inside] - edge) * 1e12, output[inside], color="C0", linewidth=0.4, alpha=0.5)
        axis.set_title(f"path {path}", fontsize=8)
        axis.set_xlabel("time from the retime clock edge (ps)")
    axes[0].set_ylabel("d_p - d_n (V)")
    figure.suptitle(f"PRBS7 eye at the driver outputs ({run}, scripts/plots.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def combiner_plot(folder, out, run):
    """Coil current per volt of one path's drive, over its carrier value, at each corner."""
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        names = ["vm(vcoil_p0#branch)", "vm(vcoil_n0#branch)"]
        sweep = measure.read_wrdata(Path(folder) / corner / "combiner_ac_sweep_s1_p0.txt", names,
                                    scale="frequency")
        carrier = measure.read_wrdata(Path(folder) / corner / "combiner_ac_carrier_s1_p0.txt", names,
                                      scale="frequency", least=1)
        ratio = sweep["vm(vcoil_p0#branch)"] / carrier["vm(vcoil_p0#branch)"][0]
        axis.semilogx(sweep["frequency"] / 1e6, ratio, label=corner)
    axis.axhline(2.5, color="black", linestyle="--", linewidth=0.8, label="combiner_oob limit")
    axis.axvline(250, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("coil current / its value at 300 MHz")
    axis.legend(loc="upper left", fontsize=8)
    figure.suptitle(f"path 0 driven alone, coil l_p0 ({run}, scripts/plots.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description="plot the chain runs at typical")
    parser.add_argument("--fs4", default="build/signoff/stepfir.sim.fs4/spec/fs4/tt/fs4.txt")
    parser.add_argument("--prbs", default="build/signoff/stepfir.sim.prbs/spec/prbs/tt/prbs.txt")
    parser.add_argument("--combiner", default="build/signoff/stepfir.sim.combiner_ac/spec/combiner_ac")
    parser.add_argument("--run", default="signoff sim, tt, schematic")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    fs4_plot(args.fs4, out / "fs4_tt.png", args.run)
    prbs_plot(args.prbs, out / "prbs_tt.png", args.run)
    combiner_plot(args.combiner, out / "combiner_ac.png", args.run.replace("tt, ", ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# spectrum.py   long model records at every corner and sign set
# ----------------------------------------------------------------------

import argparse
import itertools
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stepfir import FS, dsm, fir, model_run, patterns  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SETS = list(itertools.product((1, -1), repeat=3))
LEAD = 2048
TONE_COUNT = 480        # whole periods of every multiple of fs/48
SETTLE = 4096


def label(signs):
    return "".join("+" if sign > 0 else "-" for sign in signs)


def tone_level(binary, fit, folder, name, ratio, signs):
    # phase pi/96 as the logic bench, so no sample sits on a zero of the cosine
    bits = patterns.tone(ratio, TONE_COUNT, math.pi / 96)
    output = model_run.run(binary, fit, model_run.circular(bits, len(bits)), folder, name,
                           signs=signs, lead=len(bits))
    return model_run.tone_dbm(output[:, 0], ratio * FS, 4)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def long_run(job):
    """In-band SNDR of the long record at one corner and sign set."""
    corner, signs, binary, fit, stream_path, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stream = np.loadtxt(stream_path, dtype=int)
    output = model_run.run(binary, fit, model_run.circular(stream, LEAD), folder, "dsm", signs=signs, lead=LEAD)
    if corner == "tt" and signs == (1, 1, 1):
        np.save(folder / "dsm_output.npy", output[:, 0])
    return corner, signs, model_run.inband_sndr(output[:, 0], len(stream), 4)


def short_run(job):
    """fs/4 output of every sign set, and each set's notch depth at its own zeros."""
    corner, binary, fit, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reference = tone_level(binary, fit, folder, "reference", 0.25, (1, 1, 1))
    rows = {}
    for signs in SETS:
        pout = tone_level(binary, fit, folder, "fs4", 0.25, signs)
        depths = [(zero, reference - tone_level(binary, fit, folder, "notch", zero / FS, signs))
                  for zero in fir.zeros(signs)]
        rows[signs] = (pout, depths)
    return corner, rows


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------
def spectrum_plot(output, count, out, run):
    spectrum = np.abs(np.fft.rfft(output)) / len(output) * 2
    frequency = np.arange(len(spectrum)) * FS / count
    level = 10 * np.log10(np.maximum(spectrum, 1e-12) ** 2 / 2 / 100 / 1e-3)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5))
    wide = (frequency > 0) & (frequency < FS / 2)
    axes[0].plot(frequency[wide] / 1e6, level[wide], linewidth=0.3)
    axes[0].set_ylabel("dBm a bin")
    near = np.abs(frequency - FS / 4) < 10e6
    axes[1].plot((frequency[near] - FS / 4) / 1e6, level[near], linewidth=0.6)
    axes[1].axvspan(-2.5, 2.5, alpha=0.15)
    axes[1].set_xlabel("offset from 300 MHz (MHz)")
    axes[1].set_ylabel("dBm a bin")
    axes[0].set_xlabel("frequency (MHz)")
    figure.suptitle(f"model output, -6 dBFS delta-sigma tone, {count} samples ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def notch_plot(binary, fit, folder, out, run):
    """|H|/3 of each sign set against the model's tone patterns.

    A tone pattern's output is |H| times the combiner's and the pattern's
    own gain at that frequency. That gain is taken from the set ++-, which
    has no zero, and divided out of every set's points.
    """
    ratios = np.arange(1, 24) / 48
    grid = np.linspace(0.001, 0.499, 500)
    levels = {signs: np.array([tone_level(binary, fit, folder, "grid", ratio, signs) for ratio in ratios])
              for signs in SETS[:4]}
    gain = levels[(1, 1, -1)] - 20 * np.log10(np.abs(fir.response((1, 1, -1), ratios * FS)))
    figure, axis = plt.subplots(figsize=(7, 4))
    for signs in SETS[:4]:
        response = 20 * np.log10(np.maximum(np.abs(fir.response(signs, grid * FS)), 1e-6) / 3)
        line, = axis.plot(grid * FS / 1e6, response, linewidth=0.8,
                          label=f"{label(signs)} and {label([-s for s in signs])}")
        points = levels[signs] - gain - 20 * math.log10(3)
        axis.plot(ratios * FS / 1e6, np.maximum(points, -80), "o", markersize=3, color=line.get_color())
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|H| / 3 (dB)")
    axis.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"sign sets: |H|/3 (lines) and the model's tone patterns (dots)\n"
                    f"floored at -80 dB, gain of set ++- divided out ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description="long model records at every corner and sign set")
    parser.add_argument("fits", help="folder holding CORNER/model_fit.txt from the model bench")
    parser.add_argument("--count", type=int, default=262144)
    parser.add_argument("--work", default="build/spectrum")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--run", default="make spectrum")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    binary = model_run.build(work / "model")
    stream = dsm.stream(args.count, settle=SETTLE)
    stream_path = work / "dsm_stream.txt"
    np.savetxt(stream_path, stream, fmt="%d")
    fits = {corner: Path(args.fits) / corner / "model_fit.txt" for corner in CORNERS}
    missing = [str(path) for path in fits.values() if not path.is_file()]
    if missing:
        print(f"spectrum: no fit file {', '.join(missing)}", file=sys.stderr)
        return 1

    # long records: every sign set at every corner
    long_jobs = [(corner, signs) for corner in CORNERS for signs in SETS]
    long_jobs = [(corner, signs, binary, fits[corner], stream_path, work / corner / label(signs))
                 for corner, signs in long_jobs]
    short_jobs = [(corner, binary, fits[corner], work / corner / "short") for corner in CORNERS]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        sndr = {(corner, signs): value for corner, signs, value in pool.map(long_run, long_jobs)}
        short = dict(pool.map(short_run, short_jobs))

    print(f"# in-band SNDR within 2.5 MHz of 300 MHz, -6 dBFS tone, {args.count} samples,")
    print("# every sign set at every corner, and the worst set of each corner")
    print("# fs/4 output with the 1100 pattern; notch depth of a tone pattern at each zero of the set,")
    print("# below the all-positive fs/4 output at the same corner. The model's three paths are")
    print("# identical, so a depth past about 150 dB is the arithmetic's floor; the transistors'")
    print("# notch figure is the notch bench's 7fs/24 row")
    print(f"{'corner':<8} {'signs':<6} {'sndr_db':>8} {'pout_dbm':>9}  notch depths (MHz: dB)")
    for corner in CORNERS:
        for signs in SETS:
            pout, depths = short[corner][signs]
            text = f"{sndr[(corner, signs)]:8.2f}"
            notches = ", ".join(f"{zero / 1e6:.0f}: {depth:.0f}" for zero, depth in depths) or "no zeros"
            print(f"{corner:<8} {label(signs):<6} {text} {pout:9.2f}  {notches}")
        worst = min(SETS, key=lambda signs: sndr[(corner, signs)])
        print(f"{corner:<8} worst  {sndr[(corner, worst)]:8.2f}  set {label(worst)}")

    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    output = np.load(work / "tt" / label((1, 1, 1)) / "dsm_output.npy")
    spectrum_plot(output, args.count, plots / "spectrum_fs4.png", f"{args.run}, tt")
    notch_plot(binary, fits["tt"], work / "tt" / "short", plots / "notches.png", f"{args.run}, tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# jitter.py   retime clock jitter and its in-band SNDR cost
# ----------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np

from stepfir import FS, dsm, model_run, stimuli
from stepfir.measure import MeasureError, crossings, read_wrdata
from stepfir.post import emit, folder

# top of the band, near that of the analysis; the density there is below 1 nV/sqrt(Hz)
TOP            = 30e9
SLOPE_SPAN     = 0.1
TRIP_TOLERANCE = 0.05
SNDR_COUNT     = 65536
POINTS         = 4
SEED           = 1


# ----------------------------------------------------------------------
# Noise and edge slope
# ----------------------------------------------------------------------
def integrated_noise(frequency, density, low, high):
    """rms voltage of a noise density (V/sqrt(Hz)) from low to high.

    The density squared is integrated over ln f, which is exact for a
    1/f power density on the logarithmic grid that .noise writes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise MeasureError("noise record is too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise record holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies must rise from above zero")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise MeasureError(f"band {low:.3g} to {high:.3g} Hz lies outside the record")
    grid = np.log(frequency)
    power = density ** 2 * frequency
    ends = np.log([low, high])
    inside = (grid > ends[0]) & (grid < ends[1])
    points = np.concatenate([[ends[0]], grid[inside], [ends[1]]])
    values = np.interp(points, grid, power)
    return math.sqrt(float(np.trapezoid(values, points)))


def edge_slopes(time, value, level, span):
    """Slopes (V/s) of the rising and falling edges through `level`, each
    taken between level - span and level + span."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if span <= 0:
        raise MeasureError("slope span must be positive")
    slopes = []
    for direction in (0, 1):
        centre = crossings(time, value, level)[direction]
        below = crossings(time, value, level - span)[direction]
        above = crossings(time, value, level + span)[direction]
        first, last = (below, above) if direction == 0 else (above, below)
        found = []
        for when in centre:
            before = first[first <= when]
            after = last[last >= when]
            if len(before) and len(after) and after[0] - before[-1] > 0:
                found.append(2 * span / (after[0] - before[-1]))
        slopes.append(np.array(found))
    return slopes[0], slopes[1]


# ----------------------------------------------------------------------
# SNDR with edges moved by the clock
# ----------------------------------------------------------------------
def jittered_output(bits, delays, signs=(1, 1, 1), points=POINTS, fs=FS):
    """Three-path sum of a circular stream in +-1 units, `points` means a
    sample, each transition at clock k moved late by delays[k] seconds.

    The clock is common to the paths, so every path's edge at clock k
    takes the same delay. Each point is the exact mean over its step."""
    bits = np.asarray(bits, dtype=int)
    delays = np.asarray(delays, dtype=float)
    count = len(bits)
    if len(delays) != count:
        raise MeasureError(f"{len(delays)} delays for {count} samples")
    step = 1 / (fs * points)
    if np.any(np.abs(delays) >= step):
        raise MeasureError("an edge moves by a whole step or more")
    total = np.zeros(count * points)
    for sign, tap in zip(signs, dsm.TAPS):
        level = sign * (2 * np.roll(bits, tap) - 1).astype(float)
        total += np.repeat(level, points)
        jump = level - np.roll(level, 1)
        edges = np.nonzero(jump)[0]
        late = delays[edges] >= 0
        # late edge: the first point of the new sample keeps part of the old level
        index = edges[late] * points
        total[index] -= jump[edges[late]] * delays[edges[late]] / step
        # early edge: the last point of the old sample takes part of the new level
        index = (edges[~late] * points - 1) % (count * points)
        total[index] -= jump[edges[~late]] * delays[edges[~late]] / step
    return total


def sndr_with_jitter(bits, rms, seed=SEED, signs=(1, 1, 1), points=POINTS):
    """In-band SNDR of the ideal three-path sum and of the same with every
    clock edge moved by a Gaussian draw of `rms` seconds."""
    count = len(bits)
    draws = np.random.default_rng(seed).normal(0.0, rms, count)
    ideal = model_run.inband_sndr(jittered_output(bits, np.zeros(count), signs, points), count, points)
    moved = model_run.inband_sndr(jittered_output(bits, draws, signs, points), count, points)
    return ideal, moved


# ----------------------------------------------------------------------
# Bench post
# ----------------------------------------------------------------------
def supply():
    value = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_VDD is '{value}'") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD is {vdd}")
    return vdd


def trip_level(path):
    """The retime clock's level at the noise analysis's operating point."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    found = re.findall(r"^trip_v\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: no trip_v") from None


def jitter_estimate(noise, clock, vdd):
    """Figures of the estimate from the noise and transient records.

    The static operating point has every stage at its trip point with the
    whole chain's gain, which an edge never sees: it passes the trip in
    about vdd/slope. Noise slower than that is taken as a level that the
    static gain overstates, and is left out. The band runs from
    1/(2 pi vdd/slope) to the top of the analysis."""
    rising, falling = edge_slopes(clock["time"], clock["v(clk_retime)"], vdd / 2, SLOPE_SPAN * vdd)
    if len(rising) < 4 or len(falling) < 4:
        raise MeasureError(f"only {len(rising)} rising and {len(falling)} falling retime clock edges")
    # the retime flops capture on the rising edge
    slope = float(np.mean(rising))
    duration = vdd / slope
    low = 1 / (2 * math.pi * duration)
    output = integrated_noise(noise["frequency"], noise["onoise_spectrum"], low, TOP)
    return {"slope_rise_v_per_ps": slope * 1e-12,
            "slope_fall_v_per_ps": float(np.mean(falling)) * 1e-12,
            "edge_duration_ps": duration * 1e12,
            "band_low_ghz": low * 1e-9,
            "noise_mv": output * 1e3,
            "jitter_ps": output / slope * 1e12}


def main(argv):
    if argv:
        print("usage: python3 -m stepfir.jitter", file=sys.stderr)
        return 2
    try:
        vdd = supply()
        where = folder()
        trip = trip_level(where / "jitter_trip.txt")
        if abs(trip - vdd / 2) > TRIP_TOLERANCE * vdd:
            raise MeasureError(f"the noise was taken with the retime clock at {trip:.4g} V, not at its trip point")
        noise = read_wrdata(where / "jitter_noise.txt", ["onoise_spectrum"], scale="frequency")
        clock = read_wrdata(where / "jitter_tran.txt", ["v(clk_retime)"])
        figures = jitter_estimate(noise, clock, vdd)
        for name, value in figures.items():
            emit(name, value)

        bits = dsm.stream(SNDR_COUNT, settle=stimuli.DSM_SETTLE)
        ideal, moved = sndr_with_jitter(bits, figures["jitter_ps"] * 1e-12)
        emit("sndr_ideal_db", ideal)
        emit("sndr_jitter_db", moved)
        emit("jitter_cost_db", ideal - moved)
    except MeasureError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ----------------------------------------------------------------------
# measure.py   tone power, bit errors, crossing skew and SNDR
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A record that cannot give the figure asked for."""


# ----------------------------------------------------------------------
# Records written by ngspice's wrdata
# ----------------------------------------------------------------------
def read_wrdata(path, names, scale="time", least=2):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    The scale column (time, or frequency for an AC analysis) is kept
    under its own name and must rise."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no wrdata header starting with '{scale}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
    if len(rows) < least:
        raise MeasureError(f"{path}: fewer than {least} samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    columns = {}
    for name in [scale] + list(names):
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}' (has {', '.join(header)})")
        columns[name] = data[:, header.index(name)]
    return columns


# ----------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------
def tone(time, value, frequency, start, stop, step=None):
    """Complex peak amplitude at one frequency over a whole number of periods."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"window of {cycles:.6f} periods is not a whole number")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError("window lies outside the record")
    step = step or min(1e-12, 1 / (frequency * 256))
    count = int(round((stop - start) / step))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def power_dbm(amplitude, load_ohm):
    """Power of a sine of this peak amplitude into a resistor, in dBm."""
    watts = abs(amplitude) ** 2 / 2 / load_ohm
    if watts <= 0:
        return -math.inf
    return 10 * math.log10(watts / 1e-3)


def mean_power_mw(time, voltage, current, start, stop):
    """Mean of v*i over a window, in mW."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("no samples in the power window")
    t = time[inside]
    p = voltage[inside] * current[inside]
    return float(np.trapezoid(p, t) / (t[-1] - t[0]) * 1e3)


# ----------------------------------------------------------------------
# Crossings and skew
# ----------------------------------------------------------------------
def crossings(time, value, level=0.0):
    """Rising and falling crossing times of a level, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = v1 > v0
    return times[rising], times[~rising]


def edge_delays(edges, clock, period):
    """Delay of each edge from the latest clock edge before it."""
    edges = np.asarray(edges, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if len(clock) < 2 or len(edges) == 0:
        raise MeasureError("no clock edges or no crossings to time")
    after = np.searchsorted(clock, edges) - 1
    valid = after >= 0
    if not valid.any():
        raise MeasureError("every crossing comes before the first clock edge")
    delay = edges[valid] - clock[after[valid]]
    return delay


def _fold(delay, centre, period):
    return centre + (delay - centre + period / 2) % period - period / 2


def _circular_mean(delay, period):
    angle = np.angle(np.mean(np.exp(2j * math.pi * delay / period)))
    return (angle % (2 * math.pi)) * period / (2 * math.pi)


def rise_fall_skew(rising, falling, clock, period, least=8):
    """Mean rising delay minus mean falling delay, both from the same clock edges."""
    if len(rising) < least or len(falling) < least:
        raise MeasureError(f"too few crossings ({len(rising)} rising, {len(falling)} falling, need {least} each)")
    rise = edge_delays(rising, clock, period)
    fall = edge_delays(falling, clock, period)
    centre = _circular_mean(np.concatenate([rise, fall]), period)
    return float(np.mean(_fold(rise, centre, period)) - np.mean(_fold(fall, centre, period)))


def worst_rise_fall_skew(paths, clock, period, least=8):
    """Largest absolute rise-to-fall skew over the paths, and its path."""
    if not paths:
        raise MeasureError("no paths to judge")
    skews = {name: rise_fall_skew(r, f, clock, period, least) for name, (r, f) in paths.items()}
    worst = max(skews, key=lambda name: abs(skews[name]))
    return abs(skews[worst]), worst, skews


def path_skew(paths, clock, period, least=8):
    """Largest difference of mean crossing delay between paths."""
    if len(paths) < 2:
        raise MeasureError("path skew needs two paths or more")
    delays = {}
    for name, (rising, falling) in paths.items():
        if len(rising) < least or len(falling) < least:
            raise MeasureError(f"path {name}: too few crossings")
        delays[name] = np.concatenate([edge_delays(rising, clock, period),
                                       edge_delays(falling, clock, period)])
    centre = _circular_mean(np.concatenate(list(delays.values())), period)
    means = {name: float(np.mean(_fold(d, centre, period))) for name, d in delays.items()}
    return max(means.values()) - min(means.values()), means


# ----------------------------------------------------------------------
# Bit errors
# ----------------------------------------------------------------------
def sample(time, value, times, threshold=0.0):
    """Bits of a waveform at given times."""
    times = np.asarray(times)
    if len(times) == 0 or times[0] < time[0] or times[-1] > time[-1]:
        raise MeasureError("sample times lie outside the record")
    return (np.interp(times, time, value) > threshold).astype(int)


def align_errors(received, sent, latencies):
    """Fewest errors of received[n] against sent[n - latency] over candidate latencies."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    best = None
    for latency in latencies:
        if latency < 0:
            raise MeasureError("latency must not be negative")
        count = min(len(received), len(sent) + latency) - latency
        if count < 1:
            continue
        errors = int(np.sum(received[latency:latency + count] != sent[:count]))
        if best is None or errors < best[1]:
            best = (latency, errors)
    if best is None:
        raise MeasureError("no latency leaves bits to compare")
    return best


# ----------------------------------------------------------------------
# In-band SNDR
# ----------------------------------------------------------------------
def inband_sndr(spectrum, tone_bin, centre_bin, half_band):
    """SNDR of a coherent tone against every other bin within the band."""
    spectrum = np.asarray(spectrum)
    low, high = centre_bin - half_band, centre_bin + half_band
    if not low <= tone_bin <= high:
        raise MeasureError("tone lies outside the band")
    if low < 0 or high >= len(spectrum):
        raise MeasureError("band runs past the spectrum")
    power = np.abs(spectrum[low:high + 1]) ** 2
    signal = np.abs(spectrum[tone_bin]) ** 2
    noise = power.sum() - signal
    if signal <= 0:
        raise MeasureError("no tone in the spectrum")
    if noise <= 0:
        return math.inf
    return 10 * math.log10(signal / noise)

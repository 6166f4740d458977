# ----------------------------------------------------------------------
# rebuilt.py   edge-timed output, noise densities and crossing spread
# ----------------------------------------------------------------------

import math

import numpy as np

from stepfir import dsm, measure
from stepfir.measure import MeasureError

HALF_BAND = 2.5e6
SIDE_OFFSET = 50e6
SIDE_WIDTH = 5e6


# ----------------------------------------------------------------------
# Crossings of one circular window
# ----------------------------------------------------------------------
def path_crossings(time, value, start, length, expected=None):
    """Rising and falling zero crossings within [start, start + length), from start.

    The window is one period of a circular record, so the crossings must
    alternate and come in equal numbers; `expected` is the number of each
    kind that the stream asks for.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("the waveform needs matching time and value columns")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasureError("the waveform holds a value that is not a number")
    if time[0] > start or time[-1] < start + length:
        raise MeasureError("the record does not cover the window")
    rising, falling = measure.crossings(time, value)
    inside = lambda times: times[(times >= start) & (times < start + length)] - start
    rising, falling = inside(rising), inside(falling)
    if len(rising) == 0 or len(rising) != len(falling):
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling crossings in the window")
    kinds = np.concatenate([np.ones(len(rising)), np.zeros(len(falling))])
    kinds = kinds[np.argsort(np.concatenate([rising, falling]), kind="stable")]
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("two crossings of one direction in a row: a crossing is missing")
    if expected is not None and len(rising) != expected:
        raise MeasureError(f"{len(rising)} crossings of each direction, the stream has {expected}")
    return rising, falling


def transitions(bits):
    """Rising transitions of a circular bit stream."""
    bits = np.asarray(bits, dtype=int)
    return int(np.sum((bits == 1) & (np.roll(bits, 1) == 0)))


# ----------------------------------------------------------------------
# Spectrum of the edge-timed square wave
# ----------------------------------------------------------------------
def square_coefficients(rising, falling, length, bins):
    """Fourier coefficients (peak amplitude) of a +-1 wave over one period.

    The wave turns to +1 at each rising time and to -1 at each falling
    time, both measured from the window's start.
    """
    rising, falling = np.sort(rising), np.sort(falling)
    bins = np.asarray(bins)
    if np.any(bins < 1):
        raise MeasureError("the square wave's coefficients start at bin 1")
    if falling[0] < rising[0]:
        falling = np.append(falling[1:], falling[0] + length)
    omega = 2j * math.pi * bins[:, None] / length
    integral = (np.exp(-omega * rising[None, :]) - np.exp(-omega * falling[None, :])) / omega
    return 4 * integral.sum(axis=1) / length


def edge_spectrum(paths, length, bins):
    """Sum of the paths' square waves at the given bins; each path is (rising, falling)."""
    if not paths:
        raise MeasureError("no paths to sum")
    return sum(square_coefficients(rising, falling, length, bins) for rising, falling in paths.values())


# ----------------------------------------------------------------------
# In-band SNDR and noise densities
# ----------------------------------------------------------------------
def band(count, fs, centre, half):
    """Bins of a `count`-sample record within half of the centre frequency."""
    step = fs / count
    low = math.ceil((centre - half) / step - 1e-9)
    high = math.floor((centre + half) / step + 1e-9)
    return np.arange(low, high + 1)


def needed_bins(count, fs):
    """Every bin that `figures` reads."""
    half = int(round(HALF_BAND / (fs / count)))
    inband = np.arange(count // 4 - half, count // 4 + half + 1)
    sides = [band(count, fs, fs / 4 + offset, SIDE_WIDTH / 2) for offset in (-SIDE_OFFSET, SIDE_OFFSET)]
    return np.unique(np.concatenate([inband, *sides]))


def figures(spectrum, count, fs):
    """In-band SNDR and the noise densities (dBc/Hz) of a circular record.

    `spectrum` holds at least the bins of `needed_bins`, bin k at index k.
    The band is +-2.5 MHz about fs/4, as the model's in-band SNDR; the
    densities are the band's error power without the tone, and the power
    within 5 MHz about fs/4 - 50 MHz and fs/4 + 50 MHz, per hertz against
    the tone.
    """
    spectrum = np.asarray(spectrum)
    step = fs / count
    half = int(round(HALF_BAND / step))
    tone = dsm.tone_bin(count)
    if len(spectrum) <= needed_bins(count, fs)[-1]:
        raise MeasureError(f"spectrum of {len(spectrum)} bins misses the side bands")
    carrier = abs(spectrum[tone]) ** 2
    if not carrier > 0:
        raise MeasureError("no tone in the spectrum")

    found = {"sndr_db": measure.inband_sndr(spectrum, tone, count // 4, half)}
    inband = np.arange(count // 4 - half, count // 4 + half + 1)
    noise = np.sum(np.abs(spectrum[inband[inband != tone]]) ** 2)
    found["density_dbc_hz"] = density(noise, carrier, 2 * half * step)
    for name, offset in (("low", -SIDE_OFFSET), ("high", SIDE_OFFSET)):
        side = band(count, fs, fs / 4 + offset, SIDE_WIDTH / 2)
        power = np.sum(np.abs(spectrum[side]) ** 2)
        found[f"density_{name}_dbc_hz"] = density(power, carrier, len(side) * step)
    return found


def density(power, carrier, width):
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / carrier / width)


def sampled_spectrum(time, value, start, period, count, points=64):
    """Spectrum of a record sampled `points` times a clock period over `count` periods."""
    grid = start + (np.arange(count * points) + 0.5) * period / points
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("the window lies outside the record")
    return np.fft.rfft(np.interp(grid, time, value))


# ----------------------------------------------------------------------
# Spread of the crossings about the clock grid
# ----------------------------------------------------------------------
def grid_spread(times, period, least=8):
    """Rms of crossing times about their clock-grid positions, and their mean delay.

    The times are folded on the clock period, so the grid's origin is the
    window's start.
    """
    times = np.asarray(times, dtype=float)
    if len(times) < least:
        raise MeasureError(f"only {len(times)} crossings to time")
    angle = np.angle(np.mean(np.exp(2j * math.pi * times / period)))
    centre = (angle % (2 * math.pi)) * period / (2 * math.pi)
    folded = centre + (times % period - centre + period / 2) % period - period / 2
    return float(np.std(folded)), float(np.mean(folded))

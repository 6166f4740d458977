# ----------------------------------------------------------------------
# dsm.py   fs/4 bandpass delta-sigma stream and edge-timed spectrum
# ----------------------------------------------------------------------

import math

import numpy as np

from stepfir import FS

ORDER = 4
OSR = 120
CENTRE = 0.25
OUT_OF_BAND_GAIN = 1.5
TAPS = (0, 8, 16)


def tone_bin(count):
    """Coherent tone bin one 512-point bin above the carrier, 2.34 MHz away."""
    if count % 512:
        raise ValueError("record length must be a multiple of 512")
    return count // 4 + count // 512


def stream(count, level_dbfs=-6.0, settle=0, lead=0):
    """Bits (0 or 1) of the modulator driven by a coherent tone near fs/4.

    The first `settle` outputs are dropped, so the record starts with the
    loop filter already settled, and `lead` bits of that settling run are
    kept ahead of the record. The tone is coherent in `count` samples.
    """
    if not 0 <= lead <= settle:
        raise ValueError("lead must lie within the settling run")
    from pydsm.delsig import simulateDSM, synthesizeNTF

    ntf = synthesizeNTF(ORDER, OSR, 1, OUT_OF_BAND_GAIN, CENTRE)
    n = np.arange(count + settle) - settle
    amplitude = 10 ** (level_dbfs / 20)
    drive = amplitude * np.cos(2 * math.pi * tone_bin(count) / count * n)
    levels, _, _, _ = simulateDSM(drive, ntf)
    return (np.asarray(levels)[settle - lead:] > 0).astype(int)


def fir_sequence(bits, signs=(1, 1, 1), taps=TAPS):
    """Sum of the signed, delayed paths in +-1 units, circular over the record."""
    symbols = 2 * np.asarray(bits) - 1
    return sum(sign * np.roll(symbols, tap) for sign, tap in zip(signs, taps))


def path_coefficients(bits, bins, rise_delay=0.0, fall_delay=0.0, fs=FS):
    """Fourier coefficients of one path's two-level waveform (+-1) at given bins.

    The record is taken as one period. Each rising edge is late by
    rise_delay and each falling edge by fall_delay, both in seconds.
    """
    bits = np.asarray(bits, dtype=int)
    count = len(bits)
    record = count / fs
    previous = np.roll(bits, 1)
    starts = np.nonzero((bits == 1) & (previous == 0))[0] / fs + rise_delay
    ends = np.nonzero((bits == 0) & (previous == 1))[0] / fs + fall_delay
    if len(starts) == 0:
        raise ValueError("the stream never changes")
    if ends[0] < starts[0]:
        ends = np.roll(ends, -1)
        ends[-1] += record
    bins = np.asarray(bins)
    omega = 2j * math.pi * bins[:, None] / record
    integral = (np.exp(-omega * starts[None, :]) - np.exp(-omega * ends[None, :])) / omega
    return 2 * integral.sum(axis=1) / record


def output_spectrum(bits, bins, signs=(1, 1, 1), rise_delay=0.0, fall_delay=0.0, fs=FS):
    """Coefficients of the three-path sum, each path carrying the same edge delays."""
    total = np.zeros(len(bins), dtype=complex)
    for sign, tap in zip(signs, TAPS):
        total += sign * path_coefficients(np.roll(bits, tap), bins, rise_delay, fall_delay, fs)
    return total

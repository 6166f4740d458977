# ----------------------------------------------------------------------
# test_measure.py   known answers of the bench measurements
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from stepfir import measure, patterns
from stepfir.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 1.2e9


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------
def test_record_columns():
    columns = measure.read_wrdata(CASES / "good_record.txt", ["v(a)", "v(b)"])
    assert columns["v(b)"].tolist() == [1.0, 0.5, 0.0]


@pytest.mark.parametrize("name", ["garbled_record.txt", "short_row_record.txt", "no_such_record.txt"])
def test_bad_record_fails(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["v(a)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        measure.read_wrdata(CASES / "good_record.txt", ["v(c)"])


# ----------------------------------------------------------------------
# Tone power
# ----------------------------------------------------------------------
def sine(amplitude, frequency, phase=0.0, stop=20e-9, step=2e-12):
    time = np.arange(0, stop, step)
    return time, amplitude * np.cos(2 * math.pi * frequency * time + phase)


def test_tone_power_known_answer():
    time, value = sine(1.0, 300e6, phase=0.7)
    amplitude = measure.tone(time, value, 300e6, 0, 10e-9)
    assert abs(abs(amplitude) - 1.0) < 1e-3
    assert measure.power_dbm(amplitude, 100) == pytest.approx(6.99, abs=0.01)


def test_tone_power_scales_with_amplitude():
    time, value = sine(2.0, 300e6)
    assert measure.power_dbm(measure.tone(time, value, 300e6, 0, 10e-9), 100) == pytest.approx(13.01, abs=0.01)


def test_tone_rejects_other_frequency():
    time, value = sine(1.0, 350e6, stop=30e-9)
    assert abs(measure.tone(time, value, 300e6, 0, 20e-9)) < 1e-3


def test_tone_window_must_be_whole_periods():
    time, value = sine(1.0, 300e6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone(time, value, 300e6, 0, 10.5e-9)


def test_mean_power():
    time = np.linspace(0, 1e-9, 101)
    assert measure.mean_power_mw(time, np.full(101, 1.8), np.full(101, 0.01), 0, 1e-9) == pytest.approx(18.0)


# ----------------------------------------------------------------------
# Crossings and skew
# ----------------------------------------------------------------------
def differential(bits, latency, rise_late=0.0, fall_late=0.0, edge=30e-12, step=1e-12):
    """A +-1 V output whose rising and falling edges are late by their own amounts."""
    time = np.arange(0, (len(bits) + 2) * PERIOD, step)
    value = np.full_like(time, -1.0 if bits[0] == 0 else 1.0)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        late = rise_late if bits[index] else fall_late
        centre = index * PERIOD + latency + late
        target = 1.0 if bits[index] else -1.0
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        after = time >= centre - edge / 2
        value[after] = (-target + 2 * target * ramp)[after]
    return time, value


def clock_edges(count):
    return np.arange(count + 2) * PERIOD


BITS = patterns.prbs7(127)


def paths_with(skews):
    paths = {}
    for name, skew in skews.items():
        rise, fall = (skew, 0.0) if skew >= 0 else (0.0, -skew)
        time, value = differential(BITS, 300e-12, rise, fall)
        paths[name] = measure.crossings(time, value)
    return paths


@pytest.mark.parametrize("rise,fall,expect", [(30e-12, 0, 30e-12), (0, 30e-12, -30e-12)])
def test_rise_fall_skew_sign(rise, fall, expect):
    time, value = differential(BITS, 300e-12, rise, fall)
    rising, falling = measure.crossings(time, value)
    skew = measure.rise_fall_skew(rising, falling, clock_edges(len(BITS)), PERIOD)
    assert skew == pytest.approx(expect, abs=0.5e-12)


def test_skew_across_clock_edge():
    # latency close to a whole period, so the edges straddle a clock edge
    time, value = differential(BITS, PERIOD - 10e-12, 30e-12, 0)
    rising, falling = measure.crossings(time, value)
    skew = measure.rise_fall_skew(rising, falling, clock_edges(len(BITS)), PERIOD)
    assert skew == pytest.approx(30e-12, abs=0.5e-12)


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_worst_path_is_largest_magnitude(order):
    values = dict(zip(order, (3e-12, -40e-12, 1e-12)))
    worst, name, _ = measure.worst_rise_fall_skew(paths_with(values), clock_edges(len(BITS)), PERIOD)
    assert worst == pytest.approx(40e-12, abs=0.5e-12)
    assert name == order[1]


@pytest.mark.parametrize("order", [(0.0, 12e-12), (12e-12, 0.0)])
def test_path_skew_both_orders(order):
    paths = {}
    for name, late in zip("ab", order):
        time, value = differential(BITS, 300e-12 + late)
        paths[name] = measure.crossings(time, value)
    skew, _ = measure.path_skew(paths, clock_edges(len(BITS)), PERIOD)
    assert skew == pytest.approx(12e-12, abs=0.5e-12)


def test_missing_crossings_fail():
    time, value = differential(BITS[:10], 300e-12)
    rising, falling = measure.crossings(time, value)
    with pytest.raises(MeasureError, match="too few crossings"):
        measure.rise_fall_skew(rising, falling, clock_edges(10), PERIOD)


def test_flat_record_fails():
    time = np.arange(0, 20e-9, 1e-12)
    rising, falling = measure.crossings(time, np.zeros_like(time) - 1)
    with pytest.raises(MeasureError):
        measure.rise_fall_skew(rising, falling, clock_edges(24), PERIOD)


# ----------------------------------------------------------------------
# Bit errors
# ----------------------------------------------------------------------
def test_errors_known_answer():
    sent = patterns.prbs7(127)
    received = np.concatenate([[0, 0, 0], sent])
    received[[10, 50, 90]] ^= 1
    assert measure.align_errors(received, sent, range(6)) == (3, 3)


def test_inverted_data_fails_every_bit():
    sent = patterns.prbs7(127)
    latency, errors = measure.align_errors(1 - sent, sent, [0])
    assert errors == 127


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.sample(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), [2e-9])

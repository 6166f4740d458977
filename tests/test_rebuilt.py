# ----------------------------------------------------------------------
# test_rebuilt.py   edge-timed SNDR, densities and crossing spread
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from stepfir import dsm, long_bench, model_run, rebuilt
from stepfir.measure import MeasureError

FS = 1.2e9
PERIOD = 1 / FS
COUNT = 512
DELAY = 300e-12
LENGTH = COUNT * PERIOD


@pytest.fixture(scope="module")
def stream():
    return dsm.stream(COUNT, settle=2000)


def path_bits(bits, path, sign):
    shifted = np.roll(bits, 8 * path)
    return shifted if sign > 0 else 1 - shifted


def path_edges(bits, rise=0.0, fall=0.0, jitter=0.0):
    """Crossing times of one path, from sample starts; rising edges alternate by +-jitter."""
    previous = np.roll(bits, 1)
    rising = np.nonzero((bits == 1) & (previous == 0))[0] * PERIOD + DELAY + rise
    falling = np.nonzero((bits == 0) & (previous == 1))[0] * PERIOD + DELAY + fall
    rising = rising + jitter * (1 - 2 * (np.arange(len(rising)) % 2))
    return rising, falling


def waveform(rising, falling, length, width=4e-12):
    """A +-1 wave with straight edges centred on the given crossings, one period and a bit."""
    points = [(t, -1, 1) for t in rising] + [(t, 1, -1) for t in falling]
    points += [(t + length, a, b) for t, a, b in points if t < 50e-12]
    points.sort()
    time, value = [0.0], [points[0][1]]
    for t, before, after in points:
        time += [t - width / 2, t + width / 2]
        value += [before, after]
    time.append(length + 60e-12)
    value.append(value[-1])
    return np.array(time), np.array(value, dtype=float)


def edge_figures(paths):
    bins = rebuilt.needed_bins(COUNT, FS)
    spectrum = np.zeros(COUNT // 2 + 1, dtype=complex)
    spectrum[bins] = rebuilt.edge_spectrum(paths, LENGTH, bins)
    return rebuilt.figures(spectrum, COUNT, FS)


def reference_figures(bits, signs, delays):
    """The same figures from the stream's own edge model, one (rise, fall) delay a path."""
    bins = rebuilt.needed_bins(COUNT, FS)
    spectrum = np.zeros(COUNT // 2 + 1, dtype=complex)
    for path, (sign, (rise, fall)) in enumerate(zip(signs, delays)):
        spectrum[bins] += sign * dsm.path_coefficients(np.roll(bits, 8 * path), bins, rise, fall, FS)
    return rebuilt.figures(spectrum, COUNT, FS)


# ----------------------------------------------------------------------
# Square waves from crossings
# ----------------------------------------------------------------------
def test_square_wave_is_twice_the_streams_high_part(stream):
    bins = rebuilt.needed_bins(COUNT, FS)
    rising, falling = path_edges(stream, rise=3e-12)
    found = rebuilt.square_coefficients(rising, falling, LENGTH, bins)
    expected = dsm.path_coefficients(stream, bins, DELAY + 3e-12, DELAY, FS)
    assert np.allclose(found, 2 * expected, rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("signs", [(1, 1, 1), (1, -1, -1)])
def test_equal_edges_read_the_streams_figures(stream, signs):
    paths = {path: path_edges(path_bits(stream, path, sign)) for path, sign in enumerate(signs)}
    found = edge_figures(paths)
    expected = reference_figures(stream, signs, [(DELAY, DELAY)] * 3)
    assert found["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-6)
    assert found["density_dbc_hz"] == pytest.approx(expected["density_dbc_hz"], abs=1e-6)
    # a common delay is no error: the ideal FIR on the stream, within the hold's droop
    ideal = dsm.fir_sequence(stream, signs)
    assert found["sndr_db"] == pytest.approx(model_run.inband_sndr(ideal, COUNT, 1), abs=0.3)


@pytest.mark.parametrize("skewed", [0, 2])
def test_rise_skew_on_one_path(stream, skewed):
    skew = 6e-12
    paths, delays = {}, []
    for path in range(3):
        late = skew if path == skewed else 0.0
        paths[path] = path_edges(np.roll(stream, 8 * path), rise=late)
        delays.append((DELAY + late, DELAY))
    found = edge_figures(paths)["sndr_db"]
    assert found == pytest.approx(reference_figures(stream, (1, 1, 1), delays)["sndr_db"], abs=1e-6)
    doubled = [(rise + (skew if path == skewed else 0.0), fall) for path, (rise, fall) in enumerate(delays)]
    assert found - reference_figures(stream, (1, 1, 1), doubled)["sndr_db"] > 4
    clean = reference_figures(stream, (1, 1, 1), [(DELAY, DELAY)] * 3)["sndr_db"]
    assert found < clean - 3


# ----------------------------------------------------------------------
# Crossings from waveforms
# ----------------------------------------------------------------------
def test_crossings_of_a_waveform(stream):
    rising, falling = path_edges(stream)
    time, value = waveform(rising, falling, LENGTH)
    found_rising, found_falling = rebuilt.path_crossings(time, value, 0.0, LENGTH, rebuilt.transitions(stream))
    assert np.allclose(found_rising, rising, atol=1e-16)
    assert np.allclose(found_falling, falling, atol=1e-16)


def test_missing_pulse_fails(stream):
    rising, falling = path_edges(stream)
    time, value = waveform(rising[1:], falling[1:], LENGTH)
    with pytest.raises(MeasureError, match="the stream has"):
        rebuilt.path_crossings(time, value, 0.0, LENGTH, rebuilt.transitions(stream))


def test_unpaired_crossing_fails():
    time = np.array([0, 1, 2, 3, 4, 5]) * PERIOD
    value = np.array([-1, 1, -1, 1, 1, 1.0])
    with pytest.raises(MeasureError, match="2 rising and 1 falling"):
        rebuilt.path_crossings(time, value, 0.0, 4.5 * PERIOD)


def test_short_record_fails(stream):
    rising, falling = path_edges(stream)
    time, value = waveform(rising, falling, LENGTH)
    keep = time < LENGTH / 2
    with pytest.raises(MeasureError, match="does not cover"):
        rebuilt.path_crossings(time[keep], value[keep], 0.0, LENGTH)


def test_garbled_waveform_fails(stream):
    rising, falling = path_edges(stream)
    time, value = waveform(rising, falling, LENGTH)
    value[len(value) // 2] = math.nan
    with pytest.raises(MeasureError, match="not a number"):
        rebuilt.path_crossings(time, value, 0.0, LENGTH)
    with pytest.raises(MeasureError, match="matching"):
        rebuilt.path_crossings(time, value[:-1], 0.0, LENGTH)


def test_transitions_count_the_circular_stream():
    assert rebuilt.transitions([1, 0, 0, 1, 1, 0]) == 2
    assert rebuilt.transitions([0, 1, 1, 0, 1, 1]) == 2
    assert rebuilt.transitions([1, 1, 1]) == 0


# ----------------------------------------------------------------------
# Spread about the clock grid
# ----------------------------------------------------------------------
@pytest.mark.parametrize("jittered", [0, 2])
def test_spread_finds_the_jittered_path(stream, jittered):
    spreads = {}
    for path in range(3):
        rising, falling = path_edges(np.roll(stream, 8 * path), jitter=2e-12 if path == jittered else 0.0)
        for kind, times in (("rise", rising), ("fall", falling)):
            spreads[path, kind] = rebuilt.grid_spread(times, PERIOD)
    for (path, kind), (spread, delay) in spreads.items():
        assert delay == pytest.approx(DELAY, abs=0.1e-12)
        if (path, kind) == (jittered, "rise"):
            assert spread == pytest.approx(2e-12, rel=0.02)
        else:
            assert spread < 1e-15


def test_spread_folds_across_the_period():
    times = np.arange(40) * PERIOD + PERIOD - 1e-12 + 2e-12 * (np.arange(40) % 2)
    spread, _ = rebuilt.grid_spread(times, PERIOD)
    assert spread == pytest.approx(1e-12, rel=1e-6)


def test_spread_needs_crossings():
    with pytest.raises(MeasureError, match="only 3"):
        rebuilt.grid_spread(np.arange(3) * PERIOD, PERIOD)


# ----------------------------------------------------------------------
# In-band SNDR and densities of a known spectrum
# ----------------------------------------------------------------------
def known_spectrum(count, low=0.0, high=0.0):
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    half = round(rebuilt.HALF_BAND / (FS / count))
    spectrum[count // 4 - half:count // 4 + half + 1] = 1e-3
    spectrum[dsm.tone_bin(count)] = 1.0
    spectrum[rebuilt.band(count, FS, FS / 4 - 50e6, 2.5e6)] = low
    spectrum[rebuilt.band(count, FS, FS / 4 + 50e6, 2.5e6)] = high
    return spectrum


@pytest.mark.parametrize("low,high", [(1e-2, 0.0), (0.0, 1e-2)])
def test_densities_of_a_known_spectrum(low, high):
    count = 2048
    step = FS / count
    found = rebuilt.figures(known_spectrum(count, low, high), count, FS)
    # eight bins of 1e-6 against the tone, over eight bins' width
    assert found["sndr_db"] == pytest.approx(10 * math.log10(1 / 8e-6), abs=1e-9)
    assert found["density_dbc_hz"] == pytest.approx(-60 - 10 * math.log10(step), abs=1e-9)
    side = -40 - 10 * math.log10(step)
    assert found["density_low_dbc_hz"] == (pytest.approx(side, abs=1e-9) if low else -math.inf)
    assert found["density_high_dbc_hz"] == (pytest.approx(side, abs=1e-9) if high else -math.inf)


def test_side_bands_are_five_megahertz_wide():
    for offset in (-50e6, 50e6):
        bins = rebuilt.band(2048, FS, FS / 4 + offset, 2.5e6)
        assert len(bins) == 8
        assert np.all(abs(bins * FS / 2048 - FS / 4 - offset) <= 2.5e6)


def test_short_spectrum_fails():
    with pytest.raises(MeasureError, match="side bands"):
        rebuilt.figures(known_spectrum(2048)[:600], 2048, FS)


def test_sampled_spectrum_of_two_tones():
    count = 2048
    time = np.arange(0, count * PERIOD + 40e-12, 20e-12)
    tone = FS / count * dsm.tone_bin(count)
    # a second tone two bins from the carrier, 40 dB down, inside the band
    spur = FS / count * (count // 4 - 2)
    value = np.cos(2 * math.pi * tone * time) + 0.01 * np.cos(2 * math.pi * spur * time + 0.4)
    found = rebuilt.figures(rebuilt.sampled_spectrum(time, value, 0.0, PERIOD, count), count, FS)
    assert found["sndr_db"] == pytest.approx(40.0, abs=0.05)
    # the spur moved just outside the band no longer counts
    outside = FS / count * (count // 4 - 5)
    value = np.cos(2 * math.pi * tone * time) + 0.01 * np.cos(2 * math.pi * outside * time)
    assert rebuilt.figures(rebuilt.sampled_spectrum(time, value, 0.0, PERIOD, count), count, FS)["sndr_db"] > 70
    with pytest.raises(MeasureError, match="outside the record"):
        rebuilt.sampled_spectrum(time, value, 10 * PERIOD, PERIOD, count)


# ----------------------------------------------------------------------
# Conditions of the long bench
# ----------------------------------------------------------------------
def test_sign_pins_from_the_corner():
    assert long_bench.sign_pins({"SIGNOFF_S0": "0.0", "SIGNOFF_S1": "1.0", "SIGNOFF_S2": "1"}) == (0, 1, 1)
    assert long_bench.sign_pins({"SIGNOFF_S0": "1"}) == (1, 0, 0)
    with pytest.raises(MeasureError, match="0 or 1"):
        long_bench.sign_pins({"SIGNOFF_S2": "0.5"})
    with pytest.raises(MeasureError, match="not a number"):
        long_bench.sign_pins({"SIGNOFF_S1": "high"})


def test_record_count():
    assert long_bench.record_count({}) == 2048
    assert long_bench.record_count({"SIGNOFF_TRIAL_COUNT": "512.0"}) == 512
    with pytest.raises(MeasureError, match="multiple of 512"):
        long_bench.record_count({"SIGNOFF_TRIAL_COUNT": "600"})

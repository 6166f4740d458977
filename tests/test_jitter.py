# ----------------------------------------------------------------------
# test_jitter.py   clock jitter estimate and its SNDR cost
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from stepfir import FS, dsm, jitter, model_run
from stepfir.measure import MeasureError

GRID = np.logspace(3, 10, 281)


def write(path, header, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


# ----------------------------------------------------------------------
# Integrated noise
# ----------------------------------------------------------------------
def test_flat_noise():
    density = np.full_like(GRID, 1e-9)
    found = jitter.integrated_noise(GRID, density, 1e4, 1e9)
    assert found == pytest.approx(1e-9 * math.sqrt(1e9 - 1e4), rel=2e-3)


def test_flicker_noise():
    # 1/f power density: K^2 ln(high/low)
    density = 1e-6 / np.sqrt(GRID)
    found = jitter.integrated_noise(GRID, density, 1e4, 1e8)
    assert found == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-6)


def test_band_edges_between_points():
    density = np.where(GRID < 1e6, 2e-9, 1e-9)
    low = jitter.integrated_noise(GRID, density, 1.3e4, 2.7e5)
    assert low == pytest.approx(2e-9 * math.sqrt(2.7e5 - 1.3e4), rel=2e-3)


@pytest.mark.parametrize("band", [(1e2, 1e9), (1e4, 1e11), (1e6, 1e5)])
def test_band_outside_the_record_fails(band):
    with pytest.raises(MeasureError):
        jitter.integrated_noise(GRID, np.full_like(GRID, 1e-9), *band)


def test_garbled_noise_fails():
    density = np.full_like(GRID, 1e-9)
    density[40] = np.nan
    with pytest.raises(MeasureError):
        jitter.integrated_noise(GRID, density, 1e4, 1e9)
    with pytest.raises(MeasureError):
        jitter.integrated_noise(GRID[::-1], np.full_like(GRID, 1e-9), 1e4, 1e9)


# ----------------------------------------------------------------------
# Edge slope
# ----------------------------------------------------------------------
def clock_wave(rise, fall, high=1.8, periods=8):
    """A 1.2 GHz clock with linear edges of the given full-swing times."""
    time = np.arange(0, periods / FS, 0.25e-12)
    phase = (time * FS) % 1
    up = np.clip(phase * (1 / FS) / rise, 0, 1)
    down = np.clip((phase - 0.5) * (1 / FS) / fall, 0, 1)
    return time, high * np.where(phase < 0.5, up, 1 - down)


@pytest.mark.parametrize("rise, fall", [(40e-12, 70e-12), (70e-12, 40e-12)])
def test_edge_slopes_keep_rise_and_fall_apart(rise, fall):
    time, value = clock_wave(rise, fall)
    rising, falling = jitter.edge_slopes(time, value, 0.9, 0.18)
    assert len(rising) >= 6 and len(falling) >= 6
    assert np.mean(rising) == pytest.approx(1.8 / rise, rel=1e-3)
    assert np.mean(falling) == pytest.approx(1.8 / fall, rel=1e-3)


def test_flat_clock_has_no_edges():
    time = np.arange(0, 5e-9, 1e-12)
    rising, falling = jitter.edge_slopes(time, np.full_like(time, 0.2), 0.9, 0.18)
    assert len(rising) == 0 and len(falling) == 0


# ----------------------------------------------------------------------
# Edges moved by the clock
# ----------------------------------------------------------------------
def test_no_delay_is_the_fir():
    bits = np.random.default_rng(3).integers(0, 2, 64)
    found = jitter.jittered_output(bits, np.zeros(64), points=4)
    assert np.allclose(found, np.repeat(dsm.fir_sequence(bits), 4))


@pytest.mark.parametrize("delay, point, value", [(+0.25, 4, 0.5), (-0.25, 3, -0.5)])
def test_late_and_early_edge(delay, point, value):
    # one path enabled, a rising edge at sample 1
    bits = np.array([0, 1, 1, 1, 1, 1, 1, 1] * 4)
    step = 1 / (FS * 4)
    delays = np.zeros(len(bits))
    delays[1] = delay * step
    found = jitter.jittered_output(bits, delays, signs=(1, 0, 0), points=4)
    assert found[point] == pytest.approx(value)
    others = np.delete(found, point)
    assert np.allclose(others, np.delete(np.repeat(2 * bits - 1, 4), point))


def test_delay_of_a_whole_step_fails():
    bits = np.array([0, 1] * 8)
    delays = np.zeros(16)
    delays[3] = 1 / (FS * 4)
    with pytest.raises(MeasureError):
        jitter.jittered_output(bits, delays)


def expected_sndr(bits, rms, points=4):
    """White edge jitter of the paths' summed steps, added to the ideal's
    in-band noise, bin by bin as a power sum."""
    count = len(bits)
    ideal = np.repeat(dsm.fir_sequence(bits), points)
    spectrum = np.fft.rfft(ideal)
    half = int(round(model_run.HALF_BAND / (FS / count)))
    centre, tone = count // 4, dsm.tone_bin(count)
    band = np.abs(spectrum[centre - half:centre + half + 1]) ** 2
    signal = np.abs(spectrum[tone]) ** 2
    steps = dsm.fir_sequence(bits) - np.roll(dsm.fir_sequence(bits), 1)
    per_bin = np.sum(steps.astype(float) ** 2) * (rms * FS * points) ** 2
    noise = band.sum() - signal + (len(band) - 1) * per_bin
    return 10 * math.log10(signal / noise)


@pytest.mark.parametrize("rms", [1e-12, 2e-12])
def test_sndr_cost_of_white_jitter(rms):
    bits = dsm.stream(8192, settle=4096)
    ideal, moved = jitter.sndr_with_jitter(bits, rms)
    assert ideal > 75
    assert moved == pytest.approx(expected_sndr(bits, rms), abs=1.0)


def test_doubled_jitter_costs_six_db():
    bits = dsm.stream(8192, settle=4096)
    _, small = jitter.sndr_with_jitter(bits, 4e-12)
    _, large = jitter.sndr_with_jitter(bits, 8e-12)
    assert small - large == pytest.approx(6.0, abs=1.0)


# ----------------------------------------------------------------------
# Bench post
# ----------------------------------------------------------------------
@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(jitter, "SNDR_COUNT", 4096)
    return tmp_path


def write_noise(folder, density):
    frequency = np.logspace(3, 11, 321)
    write(folder / "jitter_noise.txt", ["frequency", "onoise_spectrum"], [frequency, np.full(321, density)])


def write_trip(folder, level):
    (folder / "jitter_trip.txt").write_text(f"trip_v = {level}\n")


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_post_reads_noise_over_slope(bench, capsys):
    # rising edge 40 ps full swing: 45 mV/ps, band from 1/(2 pi 40 ps)
    low = 1 / (2 * math.pi * 40e-12)
    write_noise(bench, 2e-3 / math.sqrt(jitter.TOP - low))
    write_trip(bench, 0.9003)
    time, value = clock_wave(40e-12, 70e-12)
    write(bench / "jitter_tran.txt", ["time", "v(clk_retime)"], [time, value])
    assert jitter.main([]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["slope_rise_v_per_ps"] == pytest.approx(0.045, rel=1e-3)
    assert found["slope_fall_v_per_ps"] == pytest.approx(1.8 / 70, rel=1e-3)
    assert found["band_low_ghz"] == pytest.approx(low * 1e-9, rel=1e-3)
    assert found["noise_mv"] == pytest.approx(2.0, rel=2e-3)
    assert found["jitter_ps"] == pytest.approx(2.0 / 45, rel=3e-3)
    assert found["jitter_cost_db"] >= 0


@pytest.mark.parametrize("level", [0.3, 1.5])
def test_post_off_the_trip_point_fails(bench, level):
    write_noise(bench, 1e-9)
    write_trip(bench, level)
    time, value = clock_wave(40e-12, 70e-12)
    write(bench / "jitter_tran.txt", ["time", "v(clk_retime)"], [time, value])
    assert jitter.main([]) == 1


def test_post_without_noise_fails(bench):
    write_trip(bench, 0.9)
    time, value = clock_wave(40e-12, 70e-12)
    write(bench / "jitter_tran.txt", ["time", "v(clk_retime)"], [time, value])
    assert jitter.main([]) == 1


def test_post_without_trip_level_fails(bench):
    write_noise(bench, 1e-9)
    time, value = clock_wave(40e-12, 70e-12)
    write(bench / "jitter_tran.txt", ["time", "v(clk_retime)"], [time, value])
    assert jitter.main([]) == 1


def test_post_with_a_stopped_clock_fails(bench):
    write_noise(bench, 1e-9)
    write_trip(bench, 0.9)
    time = np.arange(0, 5e-9, 1e-12)
    write(bench / "jitter_tran.txt", ["time", "v(clk_retime)"], [time, np.full_like(time, 0.3)])
    assert jitter.main([]) == 1

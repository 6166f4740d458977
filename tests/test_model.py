# ----------------------------------------------------------------------
# test_model.py   real-number model on known answers
# ----------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from stepfir import dsm, edges, model_fit, model_run, patterns
from stepfir.measure import MeasureError

from test_sndr import BINS, COUNT, HALF_BAND

CASES = model_run.ROOT / "tests/cases"
LEAD = 2048

# rise-to-fall skew of the prbs bench, extracted, signoff sim at each
# corner on the working trees of 046c4dd and d219696, the design whose
# model bench wrote the fit files in tests/cases
TRANSISTOR_SKEW_PS = {"tt": 0.92, "ss_hot": 1.45, "ss_cold": 2.40, "ff_cold": 0.75}

pytestmark = pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def stream():
    return dsm.stream(COUNT, settle=2000)


def read_fit(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split()
            values[key] = float(value)
    return values


def symmetric_fit():
    """Equal edges, on-resistance and no current limit on stiff supplies,
    so only the shifts under test skew."""
    values = read_fit(CASES / "model_fit_tt.txt")
    values.update(r_up=4.0, r_dn=4.0, i_up=100.0, i_dn=100.0, ramp_up=50e-12, ramp_dn=50e-12,
                  t_up_p=500e-12, t_dn_p=500e-12, t_up_n=500e-12, t_dn_n=500e-12)
    values.update(l_vdd=1e-12, l_drv=1e-12, l_vss=1e-12, r_vdd=1e-3, r_drv=1e-3, r_vss=1e-3,
                  c_vdd=1e-6, c_drv=1e-6, rb_vdd=1e-3, rb_drv=1e-3, cb_vdd=1e-6, cb_drv=1e-6,
                  q_edge=1e-18, slope_up=0.0, slope_dn=0.0, drive_up=0.0, drive_dn=0.0,
                  v_pre=values["v_board"], pre_start=0.0, pre_stop=400e-12)
    return values


def model_sndr(binary, folder, values, bits, name):
    model_fit.write(values, folder / f"{name}.fit")
    output = model_run.run(binary, folder / f"{name}.fit", model_run.circular(bits, LEAD), folder, name,
                           lead=LEAD)
    return model_run.inband_sndr(output[:, 0], COUNT, 4)


def numpy_sndr(bits, rise):
    spectrum = dsm.output_spectrum(bits, BINS, rise_delay=rise)
    return model_run.measure.inband_sndr(spectrum, dsm.tone_bin(COUNT) - BINS[0], HALF_BAND, HALF_BAND)


# ----------------------------------------------------------------------
# Edge timing against the numpy figure
# ----------------------------------------------------------------------
def test_clean_edges(binary, tmp_path, stream):
    assert model_sndr(binary, tmp_path, symmetric_fit(), stream, "clean") >= 75


@pytest.mark.parametrize("shift", [15e-12, -15e-12])
def test_rising_edges_shifted(binary, tmp_path, stream, shift):
    # a differential rise is the p side going up and the n side coming down
    values = symmetric_fit()
    values["t_up_p"] += shift
    values["t_dn_n"] += shift
    got = model_sndr(binary, tmp_path, values, stream, "shifted")
    assert got == pytest.approx(numpy_sndr(stream, shift), abs=1.0)


def crossing_times(binary, folder, values, name):
    model_fit.write(values, folder / f"{name}.fit")
    model_run.run(binary, folder / f"{name}.fit", np.tile(patterns.prbs7(127), 2), folder, name, crossings=True)
    return edges.read_model(folder / f"{name}.crossings")


@pytest.mark.parametrize("slope,step", [(-1e-9, 0.015), (1e-9, -0.015)])
def test_edges_follow_the_supply(binary, tmp_path, slope, step):
    # every edge moves by slope x (vdd - v_pre): 15 ps late either way
    values = symmetric_fit()
    still = crossing_times(binary, tmp_path, values, "still")
    values.update(slope_up=slope, slope_dn=slope, v_pre=values["v_board"] + step)
    moved = crossing_times(binary, tmp_path, values, "moved")
    for key in still:
        assert np.mean(moved[key] - still[key]) == pytest.approx(15e-12, abs=0.5e-12), key


def test_drive_follows_its_rail(binary, tmp_path):
    # a stronger pull-up, as on a higher vdd_drv, brings the rising p side forward
    values = symmetric_fit()
    values.update(i_up=0.05, i_dn=0.05)
    still = crossing_times(binary, tmp_path, values, "still")
    values.update(drive_up=2.0, vdrv=values["v_board"] - 0.05)
    moved = crossing_times(binary, tmp_path, values, "moved")
    for path in range(3):
        assert np.mean(moved[(path, "rise")] - still[(path, "rise")]) < -0.5e-12
        assert np.mean(moved[(path, "fall")] - still[(path, "fall")]) < -0.5e-12


# ----------------------------------------------------------------------
# Driver-output crossings
# ----------------------------------------------------------------------
@pytest.mark.parametrize("shift", [12e-12, -12e-12])
def test_crossings_keep_the_edge_shift(binary, tmp_path, shift):
    values = symmetric_fit()
    values["t_up_p"] += shift
    values["t_dn_n"] += shift
    model_fit.write(values, tmp_path / "shift.fit")
    bits = np.tile(patterns.prbs7(127), 2)
    model_run.run(binary, tmp_path / "shift.fit", bits, tmp_path, "shift", crossings=True)
    found = edges.read_model(tmp_path / "shift.crossings")
    period = 1 / 1.2e9
    for path in range(3):
        rise = (found[(path, "rise")] % period).mean()
        fall = (found[(path, "fall")] % period).mean()
        assert (rise - fall) == pytest.approx(shift, abs=1.5e-12)


def test_crossings_count_every_edge(binary, tmp_path):
    model_fit.write(symmetric_fit(), tmp_path / "count.fit")
    bits = np.tile(patterns.prbs7(127), 2)
    model_run.run(binary, tmp_path / "count.fit", bits, tmp_path, "count", crossings=True)
    found = edges.read_model(tmp_path / "count.crossings")
    for path, tap in enumerate((0, 8, 16)):
        # each path starts low and sees the stream `tap` samples late
        levels = np.concatenate([np.zeros(tap + 1, dtype=int), bits])[:len(bits) + 1]
        changes = np.count_nonzero(np.diff(levels))
        assert len(found[(path, "rise")]) + len(found[(path, "fall")]) == changes


# ----------------------------------------------------------------------
# Crossings on PRBS7 against the transistors
# ----------------------------------------------------------------------
@pytest.mark.parametrize("corner", sorted(TRANSISTOR_SKEW_PS))
def test_prbs_skew_follows_transistors(binary, tmp_path, corner):
    bits = np.tile(patterns.prbs7(127), 3)
    output = model_run.run(binary, CASES / f"model_fit_{corner}.txt", bits, tmp_path, "prbs",
                           points=model_run.STEPS, lead=254, drivers=True)
    worst, _ = model_run.crossing_skew(output[:, 1:], model_run.STEPS)
    assert worst * 1e12 == pytest.approx(TRANSISTOR_SKEW_PS[corner], abs=3.0)


# ----------------------------------------------------------------------
# Output power
# ----------------------------------------------------------------------
def test_fs4_power_near_ideal(binary, tmp_path):
    # an ideal combiner gives 3 x 2 x (2/pi) x vdrv x 50/100 peak differential
    values = symmetric_fit()
    values.update(r_up=0.01, r_dn=0.01, i_up=1e6, i_dn=1e6, r_coil=0.01, c_out=1e-18, c1=5.305e-12,
                  cb=1e-6, l_coil=100 / (2 * math.pi * 300e6), c2=15.915e-12, c_pad_l=1e-18, c_pad_rf=1e-18,
                  r_bleed=1e12)
    model_fit.write(values, tmp_path / "ideal.fit")
    bits = patterns.fs4(192)
    output = model_run.run(binary, tmp_path / "ideal.fit", model_run.circular(bits, 96), tmp_path, "ideal", lead=96)
    ideal = 3 * 2 * (2 / math.pi) * values["vdrv"] * 0.5
    assert model_run.tone_dbm(output[:, 0], 300e6, 4) == pytest.approx(
        10 * math.log10(ideal ** 2 / 2 / 100 / 1e-3), abs=0.3)


def test_tone_dbm_known_answer():
    time = np.arange(400) / (4 * 1.2e9)
    output = 2.0 * np.cos(2 * math.pi * 300e6 * time + 0.3)
    assert model_run.tone_dbm(output, 300e6, 4) == pytest.approx(10 * math.log10(2.0 ** 2 / 2 / 100 / 1e-3))
    with pytest.raises(MeasureError, match="whole number"):
        model_run.tone_dbm(output[:-3], 300e6, 4)


# ----------------------------------------------------------------------
# Fit files
# ----------------------------------------------------------------------
def test_missing_fit_file(binary, tmp_path):
    with pytest.raises(MeasureError, match="cannot open fit file"):
        model_run.run(binary, tmp_path / "none.fit", [0, 1, 1, 0], tmp_path, "missing")


def test_garbled_fit_file(binary, tmp_path):
    lines = [("r_dn       x" + line.split()[1]) if line.startswith("r_dn") else line
             for line in (CASES / "model_fit_tt.txt").read_text().splitlines()]
    (tmp_path / "garbled.fit").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable line"):
        model_run.run(binary, tmp_path / "garbled.fit", [0, 1, 1, 0], tmp_path, "garbled")


def test_window_past_the_switch_fails(binary, tmp_path):
    values = symmetric_fit()
    values["pre_stop"] = 480e-12
    model_fit.write(values, tmp_path / "late.fit")
    with pytest.raises(MeasureError, match="pre-driver window"):
        model_run.run(binary, tmp_path / "late.fit", [0, 1, 1, 0], tmp_path, "late")


def test_fit_file_without_a_key(binary, tmp_path):
    lines = [line for line in (CASES / "model_fit_tt.txt").read_text().splitlines() if not line.startswith("ramp_dn")]
    (tmp_path / "short.fit").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="has no ramp_dn"):
        model_run.run(binary, tmp_path / "short.fit", [0, 1, 1, 0], tmp_path, "short")

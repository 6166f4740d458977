# ----------------------------------------------------------------------
# test_block_driver.py   driver block figures from synthetic records
# ----------------------------------------------------------------------

import numpy as np
import pytest

from stepfir import block_driver, measure, stimuli
from stepfir.measure import MeasureError

PERIOD = 1 / 1.2e9
VDD = 1.8
STEP = 10e-12
TDIN = 0.3e-9


def wave(time, times, levels, start, width=40e-12):
    """Piecewise-linear waveform that moves to levels[i] around times[i]."""
    points, values, level = [time[0]], [start], start
    for edge, target in zip(times, levels):
        if target == level:
            continue
        points += [edge - width / 2, edge + width / 2]
        values += [level, target]
        level = target
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values)


def make_record(folder, rise=480e-12, fall=450e-12, lead_rise=None, low=-0.1, high=2.0, columns=None):
    """Record of the bench: output edges rise and fall after the bit boundary that starts them."""
    bits = stimuli.driver_bits()
    time = np.arange(0, TDIN + (len(bits) + 2) * PERIOD, STEP)
    starts = TDIN + np.arange(len(bits)) * PERIOD
    din = wave(time, starts[1:], VDD * bits[1:], VDD * bits[0])

    delays = np.where(bits == 1, rise, fall)
    if lead_rise is not None:
        delays[:stimuli.DRIVER_LEAD] = np.where(bits[:stimuli.DRIVER_LEAD] == 1, lead_rise, fall)
    out = wave(time, starts[1:] + delays[1:], bits[1:].astype(float), float(bits[0]), width=120e-12)
    record = {"time": time,
              "v(din_p)": din,
              "v(din_n)": VDD - din,
              "v(d_p)": low + (high - low) * out,
              "v(d_n)": low + (high - low) * (1 - out)}
    names = columns or list(record)
    with open(folder / block_driver.RECORD, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([record[name] for name in names]), fmt="%.9e")


def figures(folder):
    return block_driver.figures(measure.read_wrdata(folder / block_driver.RECORD, block_driver.NAMES))


def test_known_skew(tmp_path):
    make_record(tmp_path, rise=480e-12, fall=450e-12)
    found = figures(tmp_path)
    assert found["skew_rf_ps"] == pytest.approx(30.0, abs=0.3)
    assert found["delay_rise_ps"] == pytest.approx(480.0, abs=0.5)
    assert found["delay_fall_ps"] == pytest.approx(450.0, abs=0.5)


def test_delays_past_one_bit(tmp_path):
    make_record(tmp_path, rise=880e-12, fall=850e-12)
    found = figures(tmp_path)
    assert found["skew_rf_ps"] == pytest.approx(30.0, abs=0.3)
    assert found["delay_rise_ps"] == pytest.approx(880.0, abs=0.5)


def test_late_fall_reads_the_same(tmp_path):
    make_record(tmp_path, rise=450e-12, fall=480e-12)
    found = figures(tmp_path)
    assert found["skew_rf_ps"] == pytest.approx(30.0, abs=0.3)
    assert found["delay_rise_ps"] < found["delay_fall_ps"]


def test_matched_edges_read_zero(tmp_path):
    make_record(tmp_path, rise=465e-12, fall=465e-12)
    assert figures(tmp_path)["skew_rf_ps"] == pytest.approx(0.0, abs=0.3)


def test_lead_is_left_out(tmp_path):
    make_record(tmp_path, rise=465e-12, fall=465e-12, lead_rise=700e-12)
    assert figures(tmp_path)["skew_rf_ps"] == pytest.approx(0.0, abs=0.3)


def test_output_extremes(tmp_path):
    make_record(tmp_path, low=-0.25, high=2.15)
    found = figures(tmp_path)
    assert found["out_min_v"] == pytest.approx(-0.25, abs=1e-6)
    assert found["out_max_v"] == pytest.approx(2.15, abs=1e-6)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    make_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert block_driver.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["skew_rf_ps"]) == pytest.approx(30.0, abs=0.3)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert block_driver.main([]) == 1
    assert "skew_rf_ps" not in capsys.readouterr().out


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    make_record(tmp_path)
    path = tmp_path / block_driver.RECORD
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert block_driver.main([]) == 1
    assert "skew_rf_ps" not in capsys.readouterr().out


def test_missing_output_column_fails(tmp_path):
    make_record(tmp_path, columns=["time", "v(din_p)", "v(din_n)", "v(d_p)"])
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_stuck_output_fails(tmp_path):
    make_record(tmp_path, low=1.0, high=1.0)
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_missing_output_edge_fails(tmp_path):
    make_record(tmp_path)
    path = tmp_path / block_driver.RECORD
    record = measure.read_wrdata(path, block_driver.NAMES)
    time = record["time"]
    hold = (time > TDIN + 30 * PERIOD) & (time < TDIN + 33 * PERIOD)
    for name in ("v(d_p)", "v(d_n)"):
        record[name][hold] = record[name][np.argmax(hold) - 1]
    with pytest.raises(MeasureError):
        block_driver.figures(record)

# ----------------------------------------------------------------------
# test_block_retime.py   retime block figures from synthetic records
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from stepfir import block_retime, stimuli

PERIOD = 1 / 1.2e9
VDD = 1.8
STEP = 10e-12
FIRST_EDGE = 0.12 * PERIOD
C_CLK = 12e-15
C_D = 9e-15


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


def outputs(time, edges, bits, rise, fall, high, low):
    times = [edge + (rise if bit else fall) for edge, bit in zip(edges, bits)]
    return wave(time, times, [high if bit else low for bit in bits], high if bits[0] else low)


def make_record(folder, rise=(110e-12, 110e-12), fall=(150e-12, 150e-12), flip=(), ignore_sign=False,
                swap=False, stuck_sign=False, periods=None, up_late=0.0):
    """Record of the bench: rise and fall hold the qp and qn delays, flip the (output, bit) to invert."""
    sent = stimuli.retime_bits()
    signs = np.zeros_like(sent) if stuck_sign else stimuli.retime_signs()
    count = periods or len(sent) + 4
    time = np.arange(0, count * PERIOD, STEP)
    edges = FIRST_EDGE + np.arange(count) * PERIOD
    clock_times = np.sort(np.concatenate([edges, edges + 0.5 * PERIOD]))
    clock_levels = [VDD if index % 2 == 0 else 0.0 for index in range(len(clock_times))]
    clock = wave(time, clock_times, clock_levels, 0.0)

    # bit i is held from FIRST_EDGE + (i + 1/2) T, so edge k captures bit k - 1
    data_times = FIRST_EDGE + (np.arange(len(sent)) + 0.5) * PERIOD
    d = wave(time, data_times[1:], VDD * sent[1:], VDD * sent[0])
    sign = wave(time, data_times[1:], VDD * signs[1:], VDD * signs[0])

    held = np.clip(np.arange(count) - 1, 0, len(sent) - 1)
    captured, level = sent[held], signs[held]
    want = captured if ignore_sign else captured ^ level
    qp_bits, qn_bits = want.copy(), 1 - want
    for output, bit in flip:
        (qp_bits if output == "qp" else qn_bits)[bit + 1] ^= 1
    late = up_late * want
    qp = outputs(time, edges + late, qp_bits, rise[0], fall[0], VDD, 0.0)
    qn = outputs(time, edges + late, qn_bits, rise[1], fall[1], VDD, 0.0)
    if swap:
        qp, qn = qn, qp

    columns = {"time": time,
               "v(vdd)": VDD + 0.005 * np.sin(2 * math.pi * 1.6e9 * time),
               "v(vss)": np.zeros_like(time),
               "v(clk)": clock,
               "v(d)": d,
               "v(din_src)": d + block_retime.DIN_OHM * C_D * np.gradient(d, time),
               "v(sign)": sign,
               "v(qp)": qp,
               "v(qn)": qn,
               "i(vprobe)": C_CLK * np.gradient(clock, time)}
    names = list(columns)
    with open(folder / block_retime.RECORD, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def bench():
        status = block_retime.main([])
        return status, figures(capsys.readouterr().out)
    return tmp_path, bench


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
def test_clean_burst(run):
    folder, bench = run
    make_record(folder)
    status, found = bench()
    assert status == 0
    assert found["errors"] == 0
    assert found["tcq_qp_rise_ps"] == pytest.approx(110, abs=0.5)
    assert found["tcq_qp_fall_ps"] == pytest.approx(150, abs=0.5)
    assert found["tcq_qn_rise_ps"] == pytest.approx(110, abs=0.5)
    assert found["tcq_qn_fall_ps"] == pytest.approx(150, abs=0.5)
    assert found["tcq_qp_ps"] == pytest.approx(130, abs=0.5)
    assert found["skew_rf_ps"] == pytest.approx(0, abs=0.5)
    assert found["cin_clk_ff"] == pytest.approx(12, abs=0.3)
    assert found["cin_d_ff"] == pytest.approx(9, abs=0.3)
    assert found["vdd_ripple_mv"] == pytest.approx(10, abs=0.2)


@pytest.mark.parametrize("output, bit, half", [("qp", 200, "high"), ("qn", 40, "low")])
def test_one_flipped_bit(run, output, bit, half):
    folder, bench = run
    make_record(folder, flip=[(output, bit)])
    status, found = bench()
    assert status == 0
    assert found["errors"] == 1
    assert found[f"errors_{output}"] == 1
    assert found[f"errors_sign_{half}"] == 1


def test_bit_in_the_lead_is_not_counted(run):
    folder, bench = run
    make_record(folder, flip=[("qp", 3)])
    status, found = bench()
    assert found["errors"] == 0


def test_ignored_sign_fails_the_high_half(run):
    folder, bench = run
    make_record(folder, ignore_sign=True)
    status, found = bench()
    assert found["errors_sign_low"] == 0
    assert found["errors_sign_high"] == 254
    assert found["errors"] == 254


def test_swapped_outputs(run):
    folder, bench = run
    make_record(folder, swap=True)
    status, found = bench()
    assert found["errors"] == 508


def test_flop_slower_than_the_sample_point(run):
    folder, bench = run
    make_record(folder, rise=(0.7 * PERIOD, 0.7 * PERIOD), fall=(0.7 * PERIOD, 0.7 * PERIOD))
    status, found = bench()
    assert found["errors"] > 100


@pytest.mark.parametrize("late", [20e-12, -20e-12])
def test_rise_to_fall_skew(run, late):
    folder, bench = run
    make_record(folder, rise=(130e-12, 130e-12), fall=(130e-12, 130e-12), up_late=late)
    status, found = bench()
    assert found["skew_rf_ps"] == pytest.approx(20, abs=0.5)


# ----------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------
def test_missing_record_fails(run):
    _, bench = run
    status, found = bench()
    assert status == 1 and not found


def test_garbled_record_fails(run):
    folder, bench = run
    make_record(folder)
    path = folder / block_retime.RECORD
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, found = bench()
    assert status == 1 and not found


def test_missing_column_fails(run):
    folder, bench = run
    make_record(folder)
    path = folder / block_retime.RECORD
    text = path.read_text().replace("i(vprobe)", "i(vother)", 1)
    path.write_text(text)
    status, _ = bench()
    assert status == 1


def test_short_record_fails(run):
    folder, bench = run
    make_record(folder, periods=180)
    status, found = bench()
    assert status == 1 and "errors" not in found


def test_sign_never_switched_fails(run):
    folder, bench = run
    make_record(folder, stuck_sign=True)
    status, found = bench()
    assert status == 1 and "errors" not in found


def test_unset_folder_fails(run, monkeypatch):
    _, bench = run
    monkeypatch.delenv("SIGNOFF_DIR")
    status, _ = bench()
    assert status == 1

# ----------------------------------------------------------------------
# test_post.py   bench figures from synthetic records
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from stepfir import post, stimuli

PERIOD = 1 / 1.2e9
VDD = 1.8
STEP = 5e-12


def ramp(time, edges, levels, start, width=30e-12):
    """A waveform that moves to levels[i] around edges[i] with a linear edge."""
    value = np.full_like(time, start)
    for edge, level in zip(edges, levels):
        before = np.interp(edge - width / 2, time, value)
        shape = np.clip((time - edge) / width + 0.5, 0, 1)
        after = time >= edge - width / 2
        value[after] = (before + (level - before) * shape)[after]
    return value


def bit_wave(time, clock, bits, delay, high, low, rise_late=0.0):
    edges, levels = [], []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edges.append(clock[index] + delay + (rise_late if bits[index] else 0.0))
            levels.append(high if bits[index] else low)
    return ramp(time, edges, levels, high if bits[0] else low)


def quiet_nodes(time, ripple=0.0, bounce=0.0, high=VDD):
    """Supply rails and output nodes: rails with a 600 MHz ripple, outputs between them."""
    wave = np.sin(2 * math.pi * 600e6 * time)
    ground = bounce / 2 * wave
    columns = {"v(vdd)": VDD + ground + ripple / 2 * wave, "v(vdd_drv)": VDD + ground,
               "v(vss)": ground, "v(rf_p)": np.zeros_like(time), "v(rf_n)": np.zeros_like(time)}
    for path in post.PATHS:
        for side, sign in (("p", 1), ("n", -1)):
            columns[f"v(l_{side}{path})"] = np.zeros_like(time)
            columns[f"v(xdut.d_{side}{path})"] = high / 2 + sign * high / 2 * np.cos(2 * math.pi * 300e6 * time)
            columns[f"v(xdut.xcomb.xsn_{side}{path}.sn)"] = columns[f"v(xdut.d_{side}{path})"]
    return columns


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def prbs_record(folder, flip=None, rise_late=(0.0, 0.0, 0.0), latency=1, gate_jitter=0.0):
    sent = stimuli.prbs_bits()
    count = len(sent) + 6
    time = np.arange(0, count * PERIOD, STEP)
    clock = (np.arange(count) + 0.3) * PERIOD
    clock_wave = np.zeros_like(time)
    for edge in clock:
        clock_wave = np.maximum(clock_wave, ramp(time, [edge, edge + PERIOD / 2], [VDD, 0.0], 0.0))
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.clk_retime)": clock_wave}
    columns.update(quiet_nodes(time))
    for path in post.PATHS:
        shift = latency + post.TAP_STEP * path
        bits = np.concatenate([np.zeros(shift, dtype=int), sent])[:count]
        if flip is not None and flip[0] == path:
            bits[flip[1]] ^= 1
        q = bit_wave(time, clock, bits, 100e-12, VDD, 0.0)
        columns[f"v(xdut.qp{path})"] = q
        columns[f"v(xdut.qn{path})"] = VDD - q
        d = bit_wave(time, clock, bits, 400e-12, VDD, 0.0, rise_late[path])
        columns[f"v(xdut.d_p{path})"] = d
        columns[f"v(xdut.d_n{path})"] = VDD - d
        if gate_jitter:
            # each gate edge late by its own seeded draw
            rng = np.random.default_rng(7 + path)
            edges, levels = [], []
            for index in range(1, len(bits)):
                if bits[index] != bits[index - 1]:
                    edges.append(clock[index] + 350e-12 + gate_jitter * rng.standard_normal())
                    levels.append(VDD if bits[index] else 0.0)
            gate = ramp(time, edges, levels, VDD if bits[0] else 0.0)
        else:
            gate = bit_wave(time, clock, bits, 350e-12, VDD, 0.0)
        columns[f"v(xdut.xdrv{path}.n3)"] = gate
        columns[f"v(xdut.xdrv{path}.p3)"] = VDD - gate
        for side in "pn":
            columns[f"i(vcoil_{side}{path})"] = 0.040 * np.sin(2 * math.pi * 300e6 * time)
    write_record(folder / "prbs.txt", columns)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def bench(name):
        status = post.main([name])
        return status, figures(capsys.readouterr().out)
    return tmp_path, bench


def test_prbs_clean(run):
    folder, bench = run
    prbs_record(folder)
    status, found = bench("prbs")
    assert status == 0
    assert found["errors"] == 0
    assert found["skew_rf_ps"] == pytest.approx(0, abs=0.5)
    assert found["coil_peak_ma"] == pytest.approx(40, abs=0.1)


def test_prbs_counts_a_flipped_bit_on_tap16(run):
    folder, bench = run
    prbs_record(folder, flip=(2, 80))
    status, found = bench("prbs")
    assert found["errors"] == 1 and found["errors_tap16"] == 1


@pytest.mark.parametrize("late", [(0.0, 20e-12, 0.0), (0.0, 0.0, 20e-12)])
def test_prbs_skew_of_the_late_path(run, late):
    folder, bench = run
    prbs_record(folder, rise_late=late)
    status, found = bench("prbs")
    assert found["skew_rf_ps"] == pytest.approx(20, abs=0.5)
    assert found["skew_rf_gate_ps"] == pytest.approx(0, abs=0.5)


def test_fs4_power(run):
    folder, bench = run
    time = np.arange(0, 40e-9, STEP)
    clock = ramp(time, [], [], 0.0)
    edges = (np.arange(48) + 0.3) * PERIOD
    for edge in edges:
        clock = np.maximum(clock, ramp(time, [edge, edge + PERIOD / 2], [VDD, 0.0], 0.0))
    amplitude = 1.0  # 1 V peak on each side, 2 V differential, 20 mW
    columns = {"time": time, **quiet_nodes(time),
               "v(vdd_pcb)": np.full_like(time, VDD), "v(vdrv_pcb)": np.full_like(time, VDD),
               "i(vdd)": np.full_like(time, -0.005), "i(vdrv)": np.full_like(time, -0.020),
               "v(xdut.clk_retime)": clock,
               "v(rf_p)": amplitude * np.cos(2 * math.pi * 300e6 * time),
               "v(rf_n)": -amplitude * np.cos(2 * math.pi * 300e6 * time)}
    for path in post.PATHS:
        for side in "pn":
            columns[f"v(l_{side}{path})"] = 0.5 * np.cos(2 * math.pi * 300e6 * time)
            columns[f"v(xdut.d_{side}{path})"] = np.full_like(time, 0.9)
    write_record(folder / "fs4.txt", columns)
    status, found = bench("fs4")
    assert status == 0
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(20), abs=0.01)
    assert found["supply_mw"] == pytest.approx(45, abs=0.01)
    assert found["drain_eff_pct"] == pytest.approx(100 * 20 / 36, abs=0.01)
    assert found["rf_min_v"] == pytest.approx(-1.0, abs=0.01)
    assert found["coil_max_v"] == pytest.approx(0.5, abs=0.01)


def block_record(time, block_p1, snubber_n2):
    """Coil pins swinging 1 V, one DC block and one snubber MIM with a larger offset."""
    columns = {"time": time, **quiet_nodes(time)}
    swing = np.cos(2 * math.pi * 300e6 * time)
    for path in post.PATHS:
        for side in "pn":
            columns[f"v(l_{side}{path})"] = swing
            columns[f"v(xdut.d_{side}{path})"] = swing + 0.9
            columns[f"v(xdut.xcomb.xsn_{side}{path}.sn)"] = swing + 0.9
    columns["v(xdut.d_p1)"] = swing + block_p1
    columns["v(xdut.xcomb.xsn_n2.sn)"] = swing + snubber_n2
    columns["v(rf_p)"] = 0.5 * swing
    columns["v(rf_n)"] = -0.7 * swing
    return columns


@pytest.mark.parametrize("block_p1, snubber_n2", [(-3.2, 2.1), (2.5, -3.4)])
def test_block_stress(capsys, block_p1, snubber_n2):
    time = np.arange(0, 10e-9, STEP)
    post.block_stress(block_record(time, block_p1, snubber_n2))
    found = figures(capsys.readouterr().out)
    assert found["block_max_v"] == pytest.approx(abs(block_p1), abs=1e-6)
    assert found["block_p1_max_v"] == pytest.approx(abs(block_p1), abs=1e-6)
    assert found["block_n1_max_v"] == pytest.approx(0.9, abs=1e-6)
    assert found["snubber_max_v"] == pytest.approx(abs(snubber_n2), abs=1e-6)
    assert found["coil_record_min_v"] == pytest.approx(-1.0, abs=1e-3)
    assert found["rf_record_max_v"] == pytest.approx(0.7, abs=1e-3)
    assert found["rf_record_min_v"] == pytest.approx(-0.7, abs=1e-3)


def test_block_stress_skips_the_first_nanosecond(capsys):
    time = np.arange(0, 10e-9, STEP)
    record = block_record(time, 0.9, 0.9)
    start = time < 0.02e-9
    record["v(l_p0)"] = np.where(start, -7.0, record["v(l_p0)"])
    record["v(xdut.d_p0)"] = np.where(start, -7.0 + 0.9, record["v(xdut.d_p0)"])
    late = (time > 5e-9) & (time < 5.02e-9)
    record["v(l_n2)"] = np.where(late, -4.0, record["v(l_n2)"])
    record["v(xdut.d_n2)"] = np.where(late, -4.0 + 0.9, record["v(xdut.d_n2)"])
    post.block_stress(record)
    found = figures(capsys.readouterr().out)
    assert found["coil_record_min_v"] == pytest.approx(-4.0, abs=1e-6)
    assert found["block_max_v"] == pytest.approx(0.9, abs=1e-6)


def test_block_stress_of_a_short_record_fails():
    time = np.arange(0, 0.9e-9, STEP)
    with pytest.raises(post.MeasureError):
        post.block_stress(block_record(time, 1.0, 1.0))


def test_block_stress_without_a_snubber_node_fails():
    time = np.arange(0, 10e-9, STEP)
    record = block_record(time, 1.0, 1.0)
    del record["v(xdut.xcomb.xsn_p0.sn)"]
    with pytest.raises(KeyError):
        post.block_stress(record)


def test_drain_efficiency():
    # 20 mW into the load from 36 mW of vdd_drv
    assert post.drain_efficiency(10 * math.log10(20), 36.0) == pytest.approx(100 * 20 / 36, rel=1e-9)
    with pytest.raises(post.MeasureError):
        post.drain_efficiency(10.0, 0.0)
    with pytest.raises(post.MeasureError):
        post.drain_efficiency(10.0, -5.0)


def test_board_power_of_each_supply():
    time = np.arange(0, 10e-9, STEP)
    record = {"time": time, "v(vdd_pcb)": np.full_like(time, 1.8), "v(vdrv_pcb)": np.full_like(time, 1.62),
              "i(vdd)": np.full_like(time, -0.005), "i(vdrv)": np.full_like(time, -0.030)}
    core, drive = post.board_power(record, 1e-9, 9e-9)
    assert core == pytest.approx(9.0, rel=1e-9)
    assert drive == pytest.approx(48.6, rel=1e-9)


@pytest.mark.parametrize("ripple, bounce", [(0.2, 0.05), (0.05, 0.2)])
def test_ripple_and_bounce(run, ripple, bounce):
    folder, bench = run
    prbs_record(folder)
    header = open(folder / "prbs.txt").readline().split()
    full = post.measure.read_wrdata(folder / "prbs.txt", header[1:])
    full.update(quiet_nodes(full["time"], ripple, bounce))
    write_record(folder / "prbs.txt", full)
    status, found = bench("prbs")
    assert status == 0
    assert found["vdd_ripple_mv"] == pytest.approx(ripple * 1e3, rel=0.01)
    assert found["vdd_drv_ripple_mv"] == pytest.approx(0, abs=0.01)
    assert found["vss_bounce_mv"] == pytest.approx(bounce * 1e3, rel=0.01)


@pytest.mark.parametrize("high, stress, forward", [(1.8, 1.8, 0.0), (2.1, 2.1, 0.3), (1.5, 1.8, 0.0)])
def test_final_stage_terminals(run, high, stress, forward):
    folder, bench = run
    prbs_record(folder)
    header = open(folder / "prbs.txt").readline().split()
    full = post.measure.read_wrdata(folder / "prbs.txt", header[1:])
    nodes = quiet_nodes(full["time"], high=high)
    full.update({name: nodes[name] for name in post.GROUPS["drv"]})
    write_record(folder / "prbs.txt", full)
    status, found = bench("prbs")
    assert found["drv_vds_max_v"] == pytest.approx(stress, abs=0.01)
    assert found["drv_forward_v"] == pytest.approx(forward, abs=0.01)
    assert found["drv_max_v"] == pytest.approx(high, abs=0.01)


def test_missing_record_fails(run):
    folder, bench = run
    status, _ = bench("dsm")
    assert status == 1


def test_unknown_bench_fails(run):
    _, bench = run
    status, _ = bench("nothing")
    assert status == 2


# ----------------------------------------------------------------------
# Per-edge spread, in-band SNDR and the combiner's AC figures
# ----------------------------------------------------------------------
def test_prbs_edge_spread_of_steady_edges(run):
    folder, bench = run
    prbs_record(folder)
    status, found = bench("prbs")
    assert status == 0
    assert found["edge_spread_ps"] == pytest.approx(0, abs=0.05)
    assert found["edge_delay_rise_path1_ps"] == pytest.approx(250, abs=0.5)


def test_prbs_edge_spread_of_jittered_gates(run):
    folder, bench = run
    prbs_record(folder, gate_jitter=2e-12)
    status, found = bench("prbs")
    assert status == 0
    # the largest of six sample deviations of about 32 draws each
    assert 1.4 < found["edge_spread_ps"] < 3.0
    assert found["edge_delay_fall_path2_ps"] == pytest.approx(250, abs=1.5)


def write_ac(path, scale, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join([scale] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_combiner_ac_ratio(run):
    folder, bench = run
    write_ac(folder / "combiner_ac_ron.txt", "frequency", ["vm(o_p)", "vm(o_n)"], [(1e4, 2.0, 1.8)])
    frequencies = np.geomspace(1e6, 600e6, 300)
    for state in (1, 0):
        for path in post.PATHS:
            coils = [f"vm(vcoil_{side}{path}#branch)" for side in "pn"]
            # a resonance of 30 mA/V at 116 MHz, 10 mA/V at the carrier
            shape = 0.010 + 0.020 * np.exp(-((frequencies - 116e6) / 10e6) ** 2)
            write_ac(folder / f"combiner_ac_sweep_s{state}_p{path}.txt", "frequency", coils,
                     [(f, v, v) for f, v in zip(frequencies, shape)])
            write_ac(folder / f"combiner_ac_carrier_s{state}_p{path}.txt", "frequency", coils,
                     [(300e6, 0.010, 0.010)])
    status, found = bench("combiner_ac")
    assert status == 0
    assert found["coil_ratio"] == pytest.approx(3.0, abs=0.02)
    assert found["coil_path1_peak_mhz"] == pytest.approx(116, abs=2)

# ----------------------------------------------------------------------
# post.py   figures of the chain benches from their records
# ----------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from stepfir import LOAD_OHM, measure, stimuli
from stepfir.measure import MeasureError

PATHS = (0, 1, 2)
TAP_STEP = 8


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(where)


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def clock(record):
    """Rising edges of the retime clock and the nominal clock frequency."""
    vdd = float(np.median(record["v(vdd)"]))
    edges, _ = measure.crossings(record["time"], record["v(xdut.clk_retime)"], vdd / 2)
    if len(edges) < 16:
        raise MeasureError(f"only {len(edges)} retime clock edges")
    period = float(np.median(np.diff(edges)))
    frequency = round(1 / period / 1e6) * 1e6
    return edges, 1 / frequency, frequency


def differential(record, path, prefix="d_"):
    return record[f"v(xdut.{prefix}p{path})"] - record[f"v(xdut.{prefix}n{path})"]


def window_paths(record, edges, start):
    time = record["time"]
    paths = {}
    for path in PATHS:
        rising, falling = measure.crossings(time, differential(record, path))
        paths[path] = (rising[rising > start], falling[falling > start])
    return paths


# supply rails on the die, as the blocks see them
SUPPLY = ["v(vdd)", "v(vdd_drv)", "v(vss)"]
GROUPS = {"rf": ["v(rf_p)", "v(rf_n)"],
          "coil": [f"v(l_{side}{path})" for path in PATHS for side in "pn"],
          "drv": [f"v(xdut.d_{side}{path})" for path in PATHS for side in "pn"]}
NODES = [name for members in GROUPS.values() for name in members]
# inner plate of each snubber's MIM, whose outer plate is the coil pin
SNUBBERS = [f"v(xdut.xcomb.xsn_{side}{path}.sn)" for path in PATHS for side in "pn"]
# retimed outputs and final-stage gates, for the per-edge timing
GATES = [f"v(xdut.q{side}{path})" for path in PATHS for side in "pn"]
GATES += [f"v(xdut.xdrv{path}.{side}3)" for path in PATHS for side in "pn"]
COILS = [f"i(vcoil_{side}{path})" for path in PATHS for side in "pn"]


def ripple(record, inside):
    """Peak-to-peak ripple of both supplies and the ground bounce on the die, in mV."""
    ground = record["v(vss)"][inside]
    core = record["v(vdd)"][inside] - ground
    drive = record["v(vdd_drv)"][inside] - ground
    return {"vdd_ripple_mv": float(np.ptp(core)) * 1e3,
            "vdd_drv_ripple_mv": float(np.ptp(drive)) * 1e3,
            "vss_bounce_mv": float(np.ptp(ground)) * 1e3}


def supply_ripple(record, inside):
    for name, value in ripple(record, inside).items():
        emit(name, value)


def node_extremes(record, inside):
    """Extremes of the output nodes, and the final-stage terminal voltages."""
    for group, members in GROUPS.items():
        emit(f"{group}_min_v", min(float(record[m][inside].min()) for m in members))
        emit(f"{group}_max_v", max(float(record[m][inside].max()) for m in members))

    # drain to source of the off device, and drain junction forward bias
    ground = record["v(vss)"][inside]
    rail = record["v(vdd_drv)"][inside]
    stress, forward = -math.inf, -math.inf
    for member in GROUPS["drv"]:
        node = record[member][inside]
        stress = max(stress, float((node - ground).max()), float((rail - node).max()))
        forward = max(forward, float((ground - node).max()), float((node - rail).max()))
    emit("drv_vds_max_v", stress)
    emit("drv_forward_v", forward)


# The solver's first points after the initial conditions throw the coil
# pins to -7 V at ff_cold for a few picoseconds, which no start-up of the
# chip does, so the record's extremes are taken from the first nanosecond on.
SETTLE_START = 1e-9


def block_stress(record):
    """Extremes of the coil pins and summing nodes over the record after
    its first nanosecond, start-up included, and the largest voltage
    across each DC-block MIM (driver node less coil pin) and each snubber
    MIM."""
    after = record["time"] >= SETTLE_START
    if not after.any():
        raise MeasureError("the record ends within its first nanosecond")
    record = {name: values[after] for name, values in record.items()}
    for group in ("coil", "rf"):
        members = GROUPS[group]
        emit(f"{group}_record_min_v", min(float(record[m].min()) for m in members))
        emit(f"{group}_record_max_v", max(float(record[m].max()) for m in members))

    worst_block, worst_snubber = 0.0, 0.0
    for path in PATHS:
        for side in "pn":
            pin = record[f"v(l_{side}{path})"]
            block = record[f"v(xdut.d_{side}{path})"] - pin
            snubber = record[f"v(xdut.xcomb.xsn_{side}{path}.sn)"] - pin
            block_peak = float(np.abs(block).max())
            snubber_peak = float(np.abs(snubber).max())
            print(f"block_{side}{path}_max_v = {block_peak:.4g}")
            print(f"snubber_{side}{path}_max_v = {snubber_peak:.4g}")
            worst_block = max(worst_block, block_peak)
            worst_snubber = max(worst_snubber, snubber_peak)
    emit("block_max_v", worst_block)
    emit("snubber_max_v", worst_snubber)


def load_dbm(record, frequency, start, stop):
    """Tone power into the differential load."""
    output = record["v(rf_p)"] - record["v(rf_n)"]
    return measure.power_dbm(measure.tone(record["time"], output, frequency, start, stop), LOAD_OHM)


# ----------------------------------------------------------------------
# prbs: bit errors at the three retimed taps, edge skew, coil current
# ----------------------------------------------------------------------
def prbs():
    names = SUPPLY + ["v(xdut.clk_retime)"] + NODES + SNUBBERS + GATES + COILS
    record = measure.read_wrdata(folder() / "prbs.txt", names)
    time = record["time"]
    edges, period, frequency = clock(record)
    sent = stimuli.prbs_bits()
    window = len(sent) - stimuli.PREAMBLE

    received = {}
    for path in PATHS:
        taps = differential(record, path, prefix="q")
        usable = edges[edges + 0.6 * period < time[-1]]
        received[path] = measure.sample(time, taps, usable + 0.6 * period)

    latency, tap0_errors = None, None
    for candidate in range(0, TAP_STEP):
        stop = stimuli.PREAMBLE + candidate + window
        if stop > len(received[0]):
            break
        errors = int(np.sum(received[0][stimuli.PREAMBLE + candidate:stop] != sent[stimuli.PREAMBLE:]))
        if tap0_errors is None or errors < tap0_errors:
            latency, tap0_errors = candidate, errors
    if latency is None:
        raise MeasureError("the record is too short for one PRBS7 period")

    total = tap0_errors
    for path in PATHS[1:]:
        delay = latency + TAP_STEP * path
        start = stimuli.PREAMBLE + latency
        got = received[path][start:start + window]
        want = sent[stimuli.PREAMBLE - TAP_STEP * path:stimuli.PREAMBLE - TAP_STEP * path + window]
        if len(got) < window:
            raise MeasureError(f"tap {TAP_STEP * path}: record too short for latency {delay}")
        errors = int(np.sum(got != want))
        print(f"errors_tap{TAP_STEP * path} = {errors}")
        total += errors
    print(f"errors_tap0 = {tap0_errors}")
    print(f"latency_cycles = {latency}")
    emit("errors", total)

    start = edges[stimuli.PREAMBLE]
    worst, _, skews = measure.worst_rise_fall_skew(window_paths(record, edges, start), edges, period)
    for path, skew in skews.items():
        print(f"skew_rf_path{path}_ps = {skew * 1e12:.4g}")
    emit("skew_rf_ps", worst * 1e12)

    # final-stage gates, where the combiner's back voltage does not reach
    gates = {}
    for path in PATHS:
        gate = record[f"v(xdut.xdrv{path}.n3)"] - record[f"v(xdut.xdrv{path}.p3)"]
        rising, falling = measure.crossings(time, gate)
        gates[path] = (rising[rising > start], falling[falling > start])
    gate_worst, _, _ = measure.worst_rise_fall_skew(gates, edges, period)
    print(f"skew_rf_gate_ps = {gate_worst * 1e12:.4g}")

    inside = time >= start
    edge_spread(record, start, period)
    coil_peak(record, inside)
    supply_ripple(record, inside)
    node_extremes(record, inside)
    block_stress(record)


def board_power(record, start, stop):
    """Mean power of vdd and vdd_drv in mW, drawn at the board, so the bond
    wires' loss counts."""
    time = record["time"]
    core = -measure.mean_power_mw(time, record["v(vdd_pcb)"], record["i(vdd)"], start, stop)
    drive = -measure.mean_power_mw(time, record["v(vdrv_pcb)"], record["i(vdrv)"], start, stop)
    return core, drive


def drain_efficiency(tone_dbm, drive_mw):
    """Tone power at the load over the vdd_drv power, in percent."""
    if not drive_mw > 0:
        raise MeasureError(f"vdd_drv delivers {drive_mw:.4g} mW")
    return 100 * 10 ** (tone_dbm / 10) / drive_mw


# ----------------------------------------------------------------------
# fs4: output power, supply power, efficiency and node extremes
# ----------------------------------------------------------------------
def fs4():
    names = SUPPLY + ["v(vdd_pcb)", "v(vdrv_pcb)", "i(vdd)", "i(vdrv)", "v(xdut.clk_retime)"] + NODES
    record = measure.read_wrdata(folder() / "fs4.txt", names)
    time = record["time"]
    _, period, frequency = clock(record)
    stop = time[-1]
    start = stop - 24 * period
    pout = load_dbm(record, frequency / 4, start, stop)
    core, drive = board_power(record, start, stop)
    emit("pout_dbm", pout)
    emit("core_mw", core)
    emit("drv_mw", drive)
    emit("supply_mw", core + drive)
    emit("drain_eff_pct", drain_efficiency(pout, drive))

    inside = time >= start
    supply_ripple(record, inside)
    node_extremes(record, inside)


# ----------------------------------------------------------------------
# notch: 7fs/24 residue against the fs/4 output
# ----------------------------------------------------------------------
def notch():
    powers, worst = {}, {}
    for name, ratio in (("notch_fs4", 1 / 4), ("notch_7fs24", 7 / 24)):
        record = measure.read_wrdata(folder() / f"{name}.txt",
                                     SUPPLY + ["v(xdut.clk_retime)", "v(rf_p)", "v(rf_n)"])
        time = record["time"]
        _, period, frequency = clock(record)
        stop = time[-1]
        # one period of the 7fs/24 pattern and six of the fs/4 pattern
        start = stop - 24 * period
        powers[name] = load_dbm(record, frequency * ratio, start, stop)
        for figure, value in ripple(record, time >= start).items():
            worst[figure] = max(worst.get(figure, 0.0), value)
    emit("fs4_dbm", powers["notch_fs4"])
    emit("residue_dbm", powers["notch_7fs24"])
    emit("rejection_db", powers["notch_fs4"] - powers["notch_7fs24"])
    # the worse of the two patterns
    for figure, value in worst.items():
        emit(figure, value)


# ----------------------------------------------------------------------
# skew: path-to-path skew of the driver outputs
# ----------------------------------------------------------------------
def skew():
    names = SUPPLY + ["v(xdut.clk_retime)"] + [f"v(xdut.d_{side}{path})" for path in PATHS for side in "pn"]
    record = measure.read_wrdata(folder() / "skew.txt", names)
    edges, period, _ = clock(record)
    # 16 periods of the 1100 pattern hold four rising and four falling
    # crossings of each path, the least that path_skew is given
    start = record["time"][-1] - 16 * period
    spread, means = measure.path_skew(window_paths(record, edges, start), edges, period, least=4)
    for path, mean in means.items():
        print(f"delay_path{path}_ps = {mean * 1e12:.5g}")
    emit("path_skew_ps", spread * 1e12)
    supply_ripple(record, record["time"] >= start)


# ----------------------------------------------------------------------
# dsm: tone power of the whole chain on a delta-sigma stream
# ----------------------------------------------------------------------
def dsm():
    names = SUPPLY + ["v(vdd_pcb)", "v(vdrv_pcb)", "i(vdd)", "i(vdrv)", "v(xdut.clk_retime)"]
    names += NODES + SNUBBERS + GATES + COILS
    record = measure.read_wrdata(folder() / "dsm.txt", names)
    time = record["time"]
    _, period, frequency = clock(record)
    count = stimuli.DSM_COUNT
    stop = time[-1]
    start = stop - count * period
    tone_frequency = frequency * (count // 4 + 1) / count
    tone = load_dbm(record, tone_frequency, start, stop)
    emit("tone_dbm", tone)
    print(f"carrier_dbm = {load_dbm(record, frequency / 4, start, stop):.6g}")

    # drawn at the board over the tone's window, as in fs4
    core, drive = board_power(record, start, stop)
    emit("core_mw", core)
    emit("drv_mw", drive)
    emit("supply_mw", core + drive)
    emit("drain_eff_pct", drain_efficiency(tone, drive))

    inside = time >= start
    edge_spread(record, start, period)
    coil_peak(record, inside)
    supply_ripple(record, inside)
    node_extremes(record, inside)
    block_stress(record)


# ----------------------------------------------------------------------
# Per-edge timing of the pre-drivers
# ----------------------------------------------------------------------


def edge_spread(record, start, period):
    """Spread (rms) of the delay from each retimed output edge to its
    final-stage gate edge, over every edge of each type of each path.

    The retimed pair qp, qn and the final-stage gates n3, p3 are taken
    differentially, so each edge of q meets the gate edge of the same
    direction that follows it within one clock period.
    """
    time = record["time"]
    worst = 0.0
    for path in PATHS:
        q = record[f"v(xdut.qp{path})"] - record[f"v(xdut.qn{path})"]
        gate = record[f"v(xdut.xdrv{path}.n3)"] - record[f"v(xdut.xdrv{path}.p3)"]
        q_edges = measure.crossings(time, q)
        gate_edges = measure.crossings(time, gate)
        for kind, q_times, gate_times in zip(("rise", "fall"), q_edges, gate_edges):
            q_times = q_times[q_times > start]
            after = np.searchsorted(gate_times, q_times)
            keep = after < len(gate_times)
            delay = gate_times[after[keep]] - q_times[keep]
            delay = delay[delay < period]
            if len(delay) < 8:
                raise MeasureError(f"path {path}: only {len(delay)} {kind} edges to time")
            spread = float(np.std(delay)) * 1e12
            print(f"edge_delay_{kind}_path{path}_ps = {np.mean(delay) * 1e12:.5g}")
            print(f"edge_spread_{kind}_path{path}_ps = {spread:.4g}")
            worst = max(worst, spread)
    emit("edge_spread_ps", worst)


def coil_peak(record, inside):
    peak = max(float(np.abs(record[name][inside]).max()) for name in COILS)
    emit("coil_peak_ma", peak * 1e3)


# ----------------------------------------------------------------------
# combiner_ac: coil current per volt of drive, in band and out of it
# ----------------------------------------------------------------------
OUT_OF_BAND = 250e6


def combiner_ac():
    ron = measure.read_wrdata(folder() / "combiner_ac_ron.txt", ["vm(o_p)", "vm(o_n)"],
                              scale="frequency", least=1)
    print(f"ron_up_ohm = {float(ron['vm(o_p)'][0]):.4g}")
    print(f"ron_dn_ohm = {float(ron['vm(o_n)'][0]):.4g}")
    worst = 0.0
    for path in PATHS:
        carriers, peaks = [], []
        for state in (1, 0):
            tag = f"s{state}_p{path}"
            coils = [f"vm(vcoil_{side}{path}#branch)" for side in "pn"]
            sweep = measure.read_wrdata(folder() / f"combiner_ac_sweep_{tag}.txt", coils, scale="frequency")
            carrier = measure.read_wrdata(folder() / f"combiner_ac_carrier_{tag}.txt", coils,
                                          scale="frequency", least=1)
            below = sweep["frequency"] < OUT_OF_BAND
            if below.sum() < 100:
                raise MeasureError("too few points of the sweep below 250 MHz")
            for coil in coils:
                index = int(np.argmax(sweep[coil][below]))
                carriers.append(float(carrier[coil][0]))
                peaks.append((float(sweep[coil][below][index]), float(sweep["frequency"][below][index])))
                worst = max(worst, peaks[-1][0] / carriers[-1])
        peak, where = max(peaks)
        print(f"coil_path{path}_carrier_ma_per_v = {min(carriers) * 1e3:.4g}")
        print(f"coil_path{path}_peak_ma_per_v = {peak * 1e3:.4g}")
        print(f"coil_path{path}_peak_mhz = {where / 1e6:.4g}")
    # largest coil current below 250 MHz over the carrier's, per volt of drive
    emit("coil_ratio", worst)


# ----------------------------------------------------------------------
# idle: driver supply current with the clock stopped
# ----------------------------------------------------------------------
def idle():
    currents = []
    for index in range(8):
        record = measure.read_wrdata(folder() / f"idle{index}.txt", ["v(vdd_drv)", "i(vdrv)", "i(vdd)"])
        time = record["time"]
        start = time[-1] - 5e-9
        drive = -measure.mean_power_mw(time, np.ones_like(time), record["i(vdrv)"], start, time[-1])
        core = -measure.mean_power_mw(time, np.ones_like(time), record["i(vdd)"], start, time[-1])
        print(f"idle_drv_set{index}_ua = {drive * 1e3:.4g}")
        print(f"idle_core_set{index}_ua = {core * 1e3:.4g}")
        currents.append(abs(drive))
    # the bleed still discharges the DC blocks, so current can flow either way
    emit("idle_drv_ua", max(currents) * 1e3)


def block_main(bench, record, names, figures, argv):
    """Entry of a block bench's post: read its record, print its figures."""
    if argv:
        print(f"usage: python3 -m stepfir.{bench}", file=sys.stderr)
        return 2
    try:
        for name, value in figures(measure.read_wrdata(folder() / record, names)).items():
            emit(name, value)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


BENCHES = {"prbs": prbs, "fs4": fs4, "notch": notch, "skew": skew, "dsm": dsm,
           "combiner_ac": combiner_ac, "idle": idle}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m stepfir.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ----------------------------------------------------------------------
# model_fit.py   switch parameters of the model from block runs
# ----------------------------------------------------------------------

import math

import numpy as np

from stepfir import measure, patterns
from stepfir.measure import MeasureError

RLOAD = 100.0
# long runs settle the levels, the rest gives edges after every history
FIT_BITS = [0] * 4 + [1] * 8 + [0] * 8 + [1, 0] * 4 + [1, 1, 0, 0] * 2 + [1] * 3 + [0] * 3 + [1, 0]
SETTLED = 1.0e-9
# the line flop takes a bit at the first clock edge, the retime flop at the second
CAPTURE = 1

# combiner parts that the model takes as drawn, from the combiner and coils
FIXED = {
    "l_coil":   62.4e-9,
    "r_coil":   7.85,
    "c_pad_l":  200e-15,
    "c_pad_rf": 300e-15,
    "c_pad_sn": 200e-15,
    "r_bleed":  10e3,
    "r_load":   100.0,
}

# every key that the model reads from a fit file, in its order
KEYS = ("vdrv", "r_up", "r_dn", "i_up", "i_dn", "c_out", "c1", "cb", "r_snub", "c_snub", "c2",
        "t_up_p", "t_dn_p", "t_up_n", "t_dn_n", "ramp_up", "ramp_dn") + tuple(FIXED)


def stimulus(period_bits=FIT_BITS):
    """PWL source of the fit's data and the run's length."""
    text = patterns.pwl(period_bits, "vdin", "din_src 0")
    return text + f".param tstop = {{tdin + {len(period_bits) + 4}*tb}}\n"


def levels(record, side, bit, tdin, fclk):
    """Settled output and supply of one side over the end of each long run of `bit`."""
    time = record["time"]
    bits = np.asarray(FIT_BITS)
    runs, start = [], 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            if index - start >= 6 and bits[start] == bit:
                runs.append(index)
            start = index
    if not runs:
        raise MeasureError("no long run in the fit pattern")
    edges = clock_edges(record)
    level = record[f"v(o{side})"] - record["v(vss)"]
    supply = record["v(vdd_drv)"] - record["v(vss)"]
    values, supplies = [], []
    for end in runs:
        # the edge that captures the bit after the run ends the settled window
        stop = edges[edges > tdin + end / fclk]
        if len(stop) == 0:
            raise MeasureError("the fit record ends inside a long run")
        inside = (time > stop[0] - SETTLED) & (time < stop[0] - 0.2e-9)
        values.append(level[inside].mean())
        supplies.append(supply[inside].mean())
    return float(np.mean(values)), float(np.mean(supplies))


def clock_edges(record):
    vdd = float(np.median(record["v(vdd_drv)"]))
    edges, _ = measure.crossings(record["time"], record["v(clk)"], vdd / 2)
    if len(edges) < 8:
        raise MeasureError(f"only {len(edges)} clock edges in the fit record")
    return edges


def switch_state(record, side, vdrv, g_up, g_dn, c_out):
    """Fraction of the way from pull-down to pull-up, from the output node.

    Solves the node's own equation, the switch's current into the load
    resistors and the drain capacitance, for the blend s of the two
    conductances that the model uses.
    """
    time = record["time"]
    level = record[f"v(o{side})"] - record["v(vss)"]
    slope = np.gradient(level, time)
    load = (2 * level - vdrv) / RLOAD + c_out * slope
    return (load + g_dn * level) / (g_up * (vdrv - level) + g_dn * level)


def next_edge(time, value, level, edges, start, upward, what):
    """The retime flop's capture edge for data changed at `start`, and the
    first crossing of `level` after it in the given direction."""
    capture = edges[edges > start][CAPTURE:]
    if len(capture) == 0:
        raise MeasureError("the fit record ends before a capture edge")
    after = time > capture[0]
    up, down = measure.crossings(time[after], value[after], level)
    found = up if upward else down
    if len(found) == 0:
        raise MeasureError(f"no {what} edge after the clock edge at {capture[0] * 1e9:.3f} ns")
    return capture[0], found[0]


def edge_times(time, state, edges, starts):
    """Delay from its capture edge and ramp length of every edge of one side.

    Each edge is tied to the clock edge at which the retime flop took its
    bit, so a latency beyond one period is kept whole.
    """
    delays, ramps = [], []
    for start, rising in starts:
        capture, cross = next_edge(time, state, 0.5, edges, start, rising, "switch")
        window = (time > cross - 0.3e-9) & (time < cross + 0.3e-9)
        local_t, local_s = time[window], state[window]
        if not rising:
            local_s = 1 - local_s
        low, _ = measure.crossings(local_t, local_s, 0.2)
        high, _ = measure.crossings(local_t, local_s, 0.8)
        if len(low) == 0 or not np.any(high > low[0]):
            raise MeasureError(f"edge at {cross * 1e9:.3f} ns has no 20 or 80 % point")
        delays.append(cross - capture)
        ramps.append((high[high > low[0]][0] - low[0]) / 0.6)
    if len(delays) < 4:
        raise MeasureError(f"only {len(delays)} edges to fit")
    return np.array(delays), np.array(ramps)


def transitions(bits, tdin, fclk, high_on_one):
    """Data change times of the fit pattern, with the output's direction."""
    found = {True: [], False: []}
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            rising = bool(bits[index]) == high_on_one
            found[rising].append((tdin + index / fclk, rising))
    return found


# ----------------------------------------------------------------------
# Final-stage gates
# ----------------------------------------------------------------------
# A side's output goes up when its final-stage gate falls.
GATE = {"p": "v(xdrv.p3)", "n": "v(xdrv.n3)"}


def gate_delays(time, gate, edges, starts, level):
    """Mean delay of one side's gate crossings from the capture edges."""
    found = {}
    for rising, pairs in starts.items():
        delays = []
        for start, _ in pairs:
            capture, cross = next_edge(time, gate, level, edges, start, not rising, "gate")
            delays.append(cross - capture)
        found[rising] = float(np.mean(delays))
    return found


def gate_offsets(record, values, tdin, fclk):
    """Switch time less gate time of each side and direction, in the fit run."""
    time = record["time"]
    edges = clock_edges(record)
    level = 0.5 * float(np.median(record["v(vdd)"] - record["v(vss)"]))
    offsets, gates = {}, {}
    for side in "pn":
        starts = transitions(FIT_BITS, tdin, fclk, side == "p")
        gate = record[GATE[side]] - record["v(vss)"]
        for rising, delay in gate_delays(time, gate, edges, starts, level).items():
            name = f"{'up' if rising else 'dn'}_{side}"
            gates[name] = delay
            offsets[name] = values[f"t_{name}"] - delay
    return offsets, gates


def chain_gate_delays(record, paths, period, near):
    """Gate crossing delays of the chain from the retime clock, one value a side and direction.

    Each crossing is folded on the clock, and the whole periods are
    chosen nearest the fit run's own gate delays (`near`), because the
    chain's latency from its retime clock is the same flop and pre-driver.
    """
    time = record["time"]
    level = 0.5 * float(np.median(record["v(vdd)"] - record["v(vss)"]))
    edges, _ = measure.crossings(time, record["v(xdut.clk_retime)"], level)
    start = time[-1] - 24 * period
    found = {}
    for side in "pn":
        for rising in (True, False):
            name = f"{'up' if rising else 'dn'}_{side}"
            delays = []
            for path in paths:
                gate = record[f"v(xdut.xdrv{path}.{side}3)"] - record["v(vss)"]
                up, down = measure.crossings(time, gate, level)
                crossing = down if rising else up
                crossing = crossing[crossing > start]
                if len(crossing) < 4:
                    raise MeasureError(f"path {path}: only {len(crossing)} gate edges on {side}3")
                folded = measure.edge_delays(crossing, edges, period)
                unwrapped = near[name] + (folded - near[name] + period / 2) % period - period / 2
                delays.append(float(np.mean(unwrapped)))
            found[name] = float(np.mean(delays))
    return found


# ----------------------------------------------------------------------
# Current into C1
# ----------------------------------------------------------------------
def device(g, i_sat, v):
    """The model's final device, g v at low voltage and at most i_sat."""
    return i_sat * np.tanh(g * v / i_sat)


def loaded_delays(record, side, edges, starts, vdrv):
    """Mean delay of the mid-rail crossings of the C1-loaded output."""
    time = record["time"]
    level = record[f"v(o{side}c)"] - record["v(vss)"]
    found = {}
    for rising, pairs in starts.items():
        delays = []
        for start, _ in pairs:
            capture, cross = next_edge(time, level, vdrv / 2, edges, start, rising, "loaded")
            delays.append(cross - capture)
        found[rising] = float(np.mean(delays))
    return found


def edge_into_c1(values, rising, scale_up, scale_dn, c_load, step=0.25e-12):
    """Delay to mid-rail of the model's switch into the loaded fit output."""
    vdrv, g_up, g_dn = values["vdrv"], 1 / values["r_up"], 1 / values["r_dn"]
    i_up, i_dn = scale_up * values["i_up"], scale_dn * values["i_dn"]
    centre = values["t_up_p"] if rising else values["t_dn_p"]
    ramp = values["ramp_up"] if rising else values["ramp_dn"]
    # start from the settled opposite level
    v = 0.0 if rising else vdrv
    for _ in range(200):
        s = 0.0 if rising else 1.0
        v = v + 0.1 * (s * device(g_up, i_up, vdrv - v) - (1 - s) * device(g_dn, i_dn, v)
                       - (2 * v - vdrv) / RLOAD) / (g_up + g_dn)
    time = centre - ramp / 2 - 50e-12
    while time < centre + 1e-9:
        s = np.clip((time - centre) / ramp + 0.5, 0, 1)
        if not rising:
            s = 1 - s
        current = s * device(g_up, i_up, vdrv - v) - (1 - s) * device(g_dn, i_dn, v) - (2 * v - vdrv) / RLOAD
        new = v + step * current / c_load
        if (new - vdrv / 2) * (v - vdrv / 2) <= 0 and new != v:
            return time + step * (vdrv / 2 - v) / (new - v)
        v, time = new, time + step
    raise MeasureError("the model's loaded edge never reaches mid-rail")


def scale_to(values, rising, target, other, c_load):
    """Scale of one device's saturation current that meets the measured delay."""
    low, high = 0.05, 4.0

    def delay(scale):
        if rising:
            return edge_into_c1(values, True, scale, other, c_load)
        return edge_into_c1(values, False, other, scale, c_load)

    if not delay(high) <= target <= delay(low):
        raise MeasureError(f"a {'rising' if rising else 'falling'} loaded delay of {target * 1e12:.1f} ps "
                           "lies outside the model's reach")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if delay(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit(record, caps, tdin, fclk, loaded=True):
    """Model parameters from the fit run and the capacitance run.

    With `loaded`, the saturation currents are scaled to the C1-loaded path.
    """
    c_out = 0.5 * (caps["cout_high"] + caps["cout_low"])
    high_p, supply_high = levels(record, "p", 1, tdin, fclk)
    low_p, supply_low = levels(record, "p", 0, tdin, fclk)
    high_n, _ = levels(record, "n", 0, tdin, fclk)
    low_n, _ = levels(record, "n", 1, tdin, fclk)
    vdrv = 0.5 * (supply_high + supply_low)
    high = 0.5 * (high_p + high_n)
    low = 0.5 * (low_p + low_n)
    if not 0 < low < vdrv / 2 < high < vdrv:
        raise MeasureError(f"driver levels {low:.3f} and {high:.3f} V do not straddle mid-rail")
    g_up = (2 * high - vdrv) / (RLOAD * (vdrv - high))
    g_dn = (vdrv - 2 * low) / (RLOAD * low)

    edges = clock_edges(record)
    values = {"vdrv": vdrv, "r_up": 1 / g_up, "r_dn": 1 / g_dn, "c_out": c_out,
              "i_up": caps["isat_up"], "i_dn": caps["isat_dn"],
              "c1": caps["c1"], "cb": caps["cb"], "r_snub": caps["r_snub"], "c_snub": caps["c_snub"],
              "c2": caps["c2"]}
    ramps = {"up": [], "dn": []}
    for side in "pn":
        state = switch_state(record, side, vdrv, g_up, g_dn, c_out)
        starts = transitions(FIT_BITS, tdin, fclk, side == "p")
        for rising, name in ((True, "up"), (False, "dn")):
            delays, ramp = edge_times(record["time"], state, edges, starts[rising])
            values[f"t_{name}_{side}"] = float(np.mean(delays))
            ramps[name] += list(ramp)
    for name in ("up", "dn"):
        ramp = np.asarray(ramps[name])
        if not np.all(np.isfinite(ramp)) or np.any(ramp <= 0):
            raise MeasureError(f"a {name} ramp has no length")
        values[f"ramp_{name}"] = float(np.mean(ramp))

    # The drain's saturation current at full gate drive overstates what
    # flows into C1 while the gate still ramps, so both currents are
    # scaled until the model's edge into C1 crosses mid-rail when the
    # loaded path's does.
    if loaded:
        c_load = caps["c1"] + c_out
        loaded = {True: [], False: []}
        for side in "pn":
            starts = transitions(FIT_BITS, tdin, fclk, side == "p")
            for rising, delay in loaded_delays(record, side, edges, starts, vdrv).items():
                loaded[rising].append(delay)
        target = {rising: float(np.mean(delays)) for rising, delays in loaded.items()}
        scale_up, scale_dn = 1.0, 1.0
        for _ in range(3):
            scale_up = scale_to(values, True, target[True], scale_dn, c_load)
            scale_dn = scale_to(values, False, target[False], scale_up, c_load)
        values["i_up"] *= scale_up
        values["i_dn"] *= scale_dn
        values["loaded_up"], values["loaded_dn"] = target[True], target[False]
    values.update(FIXED)
    return values


def write(values, path):
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasureError(f"fit lacks {', '.join(missing)}")
    lines = ["# model parameters, written by stepfir/model_fit.py"]
    lines += [f"{key:<10s} {values[key]:.9e}" for key in KEYS]
    path.write_text("\n".join(lines) + "\n")

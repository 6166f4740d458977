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
CLOCK = "v(clk_retime)"
# model steps a sample period; a switch time is settled a step before its ramp
STEPS = 32
# C1 paths with the load current into the output and out of it
LOADED = {"a": 1.0, "b": -1.0}
# line tap of each path
TAPS = {"": 0, "a": 8, "b": 16}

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
        "t_up_p", "t_dn_p", "t_up_n", "t_dn_n", "ramp_up", "ramp_dn") + tuple(FIXED) + (
        "v_pre", "slope_up", "slope_dn", "drive_up", "drive_dn", "pre_start", "pre_stop", "q_edge", "t_charge", "w_charge",
        "v_board", "l_vdd", "r_vdd", "l_drv", "r_drv", "l_vss", "r_vss",
        "c_vdd", "rb_vdd", "cb_vdd", "c_drv", "rb_drv", "cb_drv")


def stimulus(period_bits=FIT_BITS):
    """PWL source of the fit's data and the run's length."""
    text = patterns.pwl(period_bits, "vdin", "din_src 0")
    return text + f".param tstop = {{tdin + {len(period_bits) + max(TAPS.values()) + 4}*tb}}\n"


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
    vdd = float(np.median(record["v(vdd)"] - record["v(vss)"]))
    edges, _ = measure.crossings(record["time"], record[CLOCK], vdd / 2)
    if len(edges) < 8:
        raise MeasureError(f"only {len(edges)} clock edges in the fit record")
    return edges


def switch_state(record, side, g_up, g_dn, c_out):
    """Fraction of the way from pull-down to pull-up, from the output node.

    Solves the node's own equation, the switch's current into the load
    resistors and the drain capacitance, for the blend s of the two
    conductances that the model uses, on the die's own driver supply.
    """
    time = record["time"]
    vdrv = record["v(vdd_drv)"] - record["v(vss)"]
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


def transitions(bits, tdin, fclk, high_on_one, tap=0):
    """Data change times of the fit pattern at a line tap, with the output's direction."""
    found = {True: [], False: []}
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            rising = bool(bits[index]) == high_on_one
            found[rising].append((tdin + (index + tap) / fclk, rising))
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


def loaded_delays(record, node, edges, starts, vdrv):
    """Mean delay of the mid-rail crossings of a C1-loaded output."""
    time = record["time"]
    level = record[f"v({node})"] - record["v(vss)"]
    found = {}
    for rising, pairs in starts.items():
        delays = []
        for start, _ in pairs:
            capture, cross = next_edge(time, level, vdrv / 2, edges, start, rising, "loaded")
            delays.append(cross - capture)
        found[rising] = float(np.mean(delays))
    return found


def edge_into_c1(values, rising, scale_up, scale_dn, c_load, step=0.25e-12, load=0.0):
    """Delay to mid-rail of the model's switch into the loaded fit output,
    with `load` amperes driven into the output."""
    vdrv, g_up, g_dn = values["vdrv"], 1 / values["r_up"], 1 / values["r_dn"]
    i_up, i_dn = scale_up * values["i_up"], scale_dn * values["i_dn"]
    centre = values["t_up_p"] if rising else values["t_dn_p"]
    ramp = values["ramp_up"] if rising else values["ramp_dn"]
    # start from the settled opposite level
    v = 0.0 if rising else vdrv
    for _ in range(400):
        s = 0.0 if rising else 1.0
        v = v + 0.1 * (s * device(g_up, i_up, vdrv - v) - (1 - s) * device(g_dn, i_dn, v)
                       - (2 * v - vdrv) / RLOAD + load) / (g_up + g_dn)
    time = centre - ramp / 2 - 50e-12
    while time < centre + 1e-9:
        s = np.clip((time - centre) / ramp + 0.5, 0, 1)
        if not rising:
            s = 1 - s
        current = (s * device(g_up, i_up, vdrv - v) - (1 - s) * device(g_dn, i_dn, v) - (2 * v - vdrv) / RLOAD
                   + load)
        new = v + step * current / c_load
        if (new - vdrv / 2) * (v - vdrv / 2) <= 0 and new != v:
            return time + step * (vdrv / 2 - v) / (new - v)
        v, time = new, time + step
    raise MeasureError("the model's loaded edge never reaches mid-rail")


def load_spread(values, rising, scale, other, c_load, load):
    """The model's loaded crossing with the load current out of the output
    less that with it in, and their mean."""
    scales = (scale, other) if rising else (other, scale)
    late = edge_into_c1(values, rising, *scales, c_load, load=-load if rising else load)
    early = edge_into_c1(values, rising, *scales, c_load, load=load if rising else -load)
    return late - early, 0.5 * (late + early)


def scale_to(values, rising, target, other, c_load, load):
    """Scale of one device's saturation current that meets the measured
    spread of the loaded crossing between the two load currents."""
    low, high = 3 * load / values["i_up" if rising else "i_dn"], 4.0
    if not load_spread(values, rising, high, other, c_load, load)[0] <= target <= \
            load_spread(values, rising, low, other, c_load, load)[0]:
        raise MeasureError(f"a {'rising' if rising else 'falling'} load spread of {target * 1e12:.1f} ps "
                           "lies outside the model's reach")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if load_spread(values, rising, middle, other, c_load, load)[0] > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit(record, caps, tdin, fclk, loaded=True, load=0.02):
    """Model parameters from the fit run and the capacitance run.

    With `loaded`, the saturation currents are scaled so that the model's
    crossing into C1 moves with the load current (`load`, amperes, into
    the output on the `a` path and out of it on the `b` path) as the
    transistors' does, and the switch times are then moved so that the
    mean of the two crossings is the transistors'.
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
        state = switch_state(record, side, g_up, g_dn, c_out)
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
    # flows into C1 while the gate still ramps. The crossing's shift with
    # the coil current sets the current; its mean then sets the switch time.
    if loaded:
        c_load = caps["c1"] + c_out
        measured = {}
        for path, sign in LOADED.items():
            for side in "pn":
                starts = transitions(FIT_BITS, tdin, fclk, side == "p", TAPS[path])
                for rising, delay in loaded_delays(record, f"o{side}{path}", edges, starts, vdrv).items():
                    measured.setdefault((rising, sign), []).append(delay)
        measured = {key: float(np.mean(delays)) for key, delays in measured.items()}
        # out of the output is late for a rising edge, into it for a falling one
        spread = {True: measured[(True, -1.0)] - measured[(True, 1.0)],
                  False: measured[(False, 1.0)] - measured[(False, -1.0)]}
        scale_up, scale_dn = 1.0, 1.0
        for _ in range(3):
            scale_up = scale_to(values, True, spread[True], scale_dn, c_load, load)
            scale_dn = scale_to(values, False, spread[False], scale_up, c_load, load)
        for rising, name, scales in ((True, "up", (scale_up, scale_dn)), (False, "dn", (scale_dn, scale_up))):
            _, mean = load_spread(values, rising, scales[0], scales[1], c_load, load)
            shift = 0.5 * (measured[(rising, 1.0)] + measured[(rising, -1.0)]) - mean
            for side in "pn":
                values[f"t_{name}_{side}"] += shift
            values[f"shift_{name}"] = shift
            values[f"spread_{name}"] = spread[rising]
        values["i_up"] *= scale_up
        values["i_dn"] *= scale_dn
    values.update(FIXED)
    return values


# ----------------------------------------------------------------------
# Pre-driver supply and edge charge
# ----------------------------------------------------------------------
def predriver(record, values, tdin, fclk):
    """Window of the pre-drivers after the capture edge, the die's mean
    vdd over it, and the charge that each edge draws from vdd.

    The slope is fitted on the whole die's vdd, which moves the retime
    flop as well as the pre-drivers, so the window opens at the capture
    edge. It closes at the final-stage gates' crossing, or a step and a
    half of the model before the earliest switch ramp if that comes first,
    so that the model has the supply in hand before it starts the edge
    with room for the supply's own shift.
    """
    time = record["time"]
    edges = clock_edges(record)
    period = 1 / fclk
    vdd = record["v(vdd)"] - record["v(vss)"]
    level = 0.5 * float(np.median(vdd))
    q = record["v(qp)"] - record["v(qn)"]
    gate = record["v(xdrv.n3)"] - record["v(xdrv.p3)"]
    starts = transitions(FIT_BITS, tdin, fclk, True)
    pairs = [pair for rising in (True, False) for pair in starts[rising]]
    q_delays, gate_delays, captures = [], [], []
    for start, rising in pairs:
        capture, cross = next_edge(time, q, 0.0, edges, start, rising, "retimed")
        _, gate_cross = next_edge(time, gate, 0.0, edges, start, rising, "gate")
        q_delays.append(cross - capture)
        gate_delays.append(gate_cross - capture)
        captures.append(capture)
    first = min(values[f"t_{name}"] - 0.5 * values[f"ramp_{name[:2]}"]
                for name in ("up_p", "dn_p", "up_n", "dn_n"))
    if not 0 < float(np.mean(q_delays)) < float(np.mean(gate_delays)):
        raise MeasureError("the retimed outputs do not lead the final-stage gates")
    begin = 0.0
    end = min(float(np.mean(gate_delays)), first - 1.5 * period / STEPS)
    if not begin < end:
        raise MeasureError(f"pre-driver window {begin * 1e12:.1f} to {end * 1e12:.1f} ps is empty")
    means = []
    for capture in captures:
        inside = (time >= capture + begin) & (time <= capture + end)
        if inside.sum() < 2:
            raise MeasureError("the pre-driver window holds no points")
        means.append(np.trapezoid(vdd[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    # charge of each edge above the quiet current, and its centre and width
    current = record["i(vpre)"]
    # edges hold a quarter of the samples, so the median is the quiet current
    quiet = float(np.median(current))
    charges, centres, widths = [], [], []
    for capture in captures:
        inside = (time >= capture) & (time < capture + period)
        excess = current[inside] - quiet
        offset = time[inside] - capture
        charge = np.trapezoid(excess, offset)
        if not charge > 0:
            raise MeasureError(f"the edge at {capture * 1e9:.3f} ns draws no charge from vdd")
        centre = np.trapezoid(excess * offset, offset) / charge
        charges.append(charge)
        centres.append(centre)
        widths.append(math.sqrt(max(np.trapezoid(excess * (offset - centre) ** 2, offset) / charge, 0.0)))
    return {"pre_start": begin, "pre_stop": end, "v_pre": float(np.mean(means)),
            "q_edge": float(np.mean(charges)), "t_charge": float(np.mean(centres)),
            "w_charge": math.sqrt(12) * float(np.mean(widths))}


def supply_slopes(nominal, lowered):
    """Supply terms from two fits whose board supplies differ.

    The pre-drivers' slope is the final-stage gates' delay per volt of the
    die's vdd over the window. The final stage's drive scales with its
    gate-source voltage, so each saturation current is taken per volt of
    its own rail: vdd_drv for the pull-up, vdd for the pull-down.
    """
    step = lowered["v_pre"] - nominal["v_pre"]
    step_drv = lowered["vdrv"] - nominal["vdrv"]
    if abs(step) < 1e-3 or abs(step_drv) < 1e-3:
        raise MeasureError(f"the two fits' supplies differ by only {step * 1e3:.2f} and {step_drv * 1e3:.2f} mV")
    slopes = {}
    for name in ("up", "dn"):
        moved = [lowered[f"gate_{name}_{side}"] - nominal[f"gate_{name}_{side}"] for side in "pn"]
        slopes[f"slope_{name}"] = float(np.mean(moved)) / step
    slopes["drive_up"] = (lowered["i_up"] / nominal["i_up"] - 1) / step_drv
    slopes["drive_dn"] = (lowered["i_dn"] / nominal["i_dn"] - 1) / step
    return slopes


# ----------------------------------------------------------------------
# Package and decoupling
# ----------------------------------------------------------------------
def rc_branch(frequency, admittance):
    """A capacitor beside a series resistor and capacitor, fitted to an
    admittance: returns (c_direct, r_bank, c_bank)."""
    from scipy.optimize import least_squares

    w = 2 * math.pi * np.asarray(frequency)
    admittance = np.asarray(admittance)
    total = float(np.mean(admittance.imag[:2] / w[:2]))
    if not total > 0:
        raise MeasureError("the decoupling reads no capacitance")

    def model(p):
        c0, r, c1 = np.exp(p)
        return 1j * w * c0 + 1 / (r + 1 / (1j * w * c1))

    def residual(p):
        error = (model(p) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    best = None
    for share in (0.1, 0.5, 0.9):
        for r in (0.1, 1.0, 10.0):
            found = least_squares(residual, np.log([share * total, r, (1 - share) * total]))
            if best is None or found.cost < best.cost:
                best = found
    error = float(np.max(np.abs(residual(best.x))))
    if error > 0.05:
        raise MeasureError(f"decoupling fit off by {error * 100:.1f} % of the admittance")
    return tuple(float(v) for v in np.exp(best.x))


SUPPLY_AC = ["pkg_vdd_re", "pkg_vdd_im", "pkg_drv_re", "pkg_drv_im", "pkg_vss_re", "pkg_vss_im",
             "dec_vdd_re", "dec_vdd_im", "dec_drv_re", "dec_drv_im"]


def supply_network(record):
    """Package and decoupling values from the supply deck's sweep."""
    f = np.asarray(record["hz"])
    if len(f) < 8 or f[0] > 10e6 or f[-1] < 1e9:
        raise MeasureError("the supply sweep does not reach from 10 MHz to 1 GHz")
    values = {}
    for rail in ("vdd", "drv", "vss"):
        z = record[f"pkg_{rail}_re"] + 1j * record[f"pkg_{rail}_im"]
        values[f"r_{rail}"] = float(np.mean(z.real[f < 10e6]))
        values[f"l_{rail}"] = float(np.mean(z.imag / (2 * math.pi * f)))
    for rail in ("vdd", "drv"):
        y = record[f"dec_{rail}_re"] + 1j * record[f"dec_{rail}_im"]
        values[f"c_{rail}"], values[f"rb_{rail}"], values[f"cb_{rail}"] = rc_branch(f, y)
    for key, value in values.items():
        if not value > 0:
            raise MeasureError(f"supply value {key} is {value}")
    return values


def write(values, path, note=None):
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasureError(f"fit lacks {', '.join(missing)}")
    lines = ["# model parameters, written by stepfir/model_fit.py"] + ([f"# {note}"] if note else [])
    lines += [f"{key:<10s} {values[key]:.9e}" for key in KEYS]
    path.write_text("\n".join(lines) + "\n")

# ----------------------------------------------------------------------
# test_model_fit.py   switch fit on synthetic records
# ----------------------------------------------------------------------

import numpy as np
import pytest

from stepfir import model_fit
from stepfir.measure import MeasureError

FCLK = 1.2e9
PERIOD = 1 / FCLK
TDIN = 100e-12 + PERIOD / 2
CLOCK_AT = 40e-12
VDRV = 1.8
CAPS = {"cout_high": 0.0, "cout_low": 0.0, "c1": 4e-12, "cb": 30e-12, "r_snub": 55.0, "c_snub": 120e-12, "c2": 15.6e-12,
        "isat_up": 0.25, "isat_dn": 0.3}


def side_state(time, bits, delay_up, delay_dn, ramp_up, ramp_dn):
    """Blend of a side that follows `bits`, each bit out two clock edges after it arrives."""
    state = np.full_like(time, float(bits[0]))
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        edge = (index + 2) * PERIOD + CLOCK_AT
        rising = bits[index] == 1
        centre = edge + (delay_up if rising else delay_dn)
        ramp = ramp_up if rising else ramp_dn
        shape = np.clip((time - centre) / ramp + 0.5, 0, 1)
        after = time >= centre - ramp / 2
        state[after] = (shape if rising else 1 - shape)[after]
    return state


def output(state, r_up, r_dn):
    g_up, g_dn, g_load = 1 / r_up, 1 / r_dn, 1 / model_fit.RLOAD
    return (state * g_up * VDRV + g_load * VDRV) / (state * g_up + (1 - state) * g_dn + 2 * g_load)


def record(r_up=4.3, r_dn=3.5, p_times=(520e-12, 560e-12), n_times=(510e-12, 565e-12), ramps=(58e-12, 50e-12)):
    bits = np.asarray(model_fit.FIT_BITS)
    time = np.arange(0, (len(bits) + 2) * PERIOD + TDIN, 1e-12)
    phase = (time - CLOCK_AT) % PERIOD
    clock = np.where(phase < PERIOD / 2, VDRV, 0.0)
    p = side_state(time, bits, *p_times, *ramps)
    n = side_state(time, 1 - bits, *n_times, *ramps)
    return {"time": time, "v(clk)": clock, "v(op)": output(p, r_up, r_dn), "v(on)": output(n, r_up, r_dn),
            "v(vdd_drv)": np.full_like(time, VDRV), "v(vss)": np.zeros_like(time)}


def test_known_switch():
    values = model_fit.fit(record(), CAPS, TDIN, FCLK, loaded=False)
    assert values["r_up"] == pytest.approx(4.3, rel=0.01)
    assert values["r_dn"] == pytest.approx(3.5, rel=0.01)
    assert values["vdrv"] == pytest.approx(VDRV)
    for key, want in (("t_up_p", 520e-12), ("t_dn_p", 560e-12), ("t_up_n", 510e-12), ("t_dn_n", 565e-12)):
        assert values[key] == pytest.approx(want, abs=0.5e-12), key
    assert values["ramp_up"] == pytest.approx(58e-12, rel=0.03)
    assert values["ramp_dn"] == pytest.approx(50e-12, rel=0.03)


def test_resistances_in_both_orders():
    values = model_fit.fit(record(r_up=3.5, r_dn=4.3), CAPS, TDIN, FCLK, loaded=False)
    assert values["r_up"] == pytest.approx(3.5, rel=0.01)
    assert values["r_dn"] == pytest.approx(4.3, rel=0.01)


def test_swapped_sides_are_told_apart():
    values = model_fit.fit(record(p_times=(510e-12, 565e-12), n_times=(520e-12, 560e-12)), CAPS, TDIN, FCLK,
                           loaded=False)
    assert values["t_up_p"] == pytest.approx(510e-12, abs=0.5e-12)
    assert values["t_up_n"] == pytest.approx(520e-12, abs=0.5e-12)


def test_stuck_output_fails():
    stuck = record()
    stuck["v(op)"] = np.full_like(stuck["time"], 0.3)
    with pytest.raises(MeasureError):
        model_fit.fit(stuck, CAPS, TDIN, FCLK, loaded=False)


def test_short_record_fails():
    short = record()
    keep = short["time"] < 10e-9
    short = {name: value[keep] for name, value in short.items()}
    with pytest.raises(MeasureError):
        model_fit.fit(short, CAPS, TDIN, FCLK, loaded=False)


def test_fit_file_needs_every_key(tmp_path):
    values = model_fit.fit(record(), CAPS, TDIN, FCLK, loaded=False)
    del values["ramp_dn"]
    with pytest.raises(MeasureError, match="ramp_dn"):
        model_fit.write(values, tmp_path / "fit.txt")


@pytest.mark.parametrize("rising,scale", [(True, 0.6), (False, 0.8)])
def test_saturation_scale_recovered(rising, scale):
    values = model_fit.fit(record(), CAPS, TDIN, FCLK, loaded=False)
    c_load = 4e-12 + values["c_out"]
    if rising:
        target = model_fit.edge_into_c1(values, True, scale, 1.0, c_load)
    else:
        target = model_fit.edge_into_c1(values, False, 1.0, scale, c_load)
    assert model_fit.scale_to(values, rising, target, 1.0, c_load) == pytest.approx(scale, rel=0.02)


def test_unreachable_loaded_delay_fails():
    values = model_fit.fit(record(), CAPS, TDIN, FCLK, loaded=False)
    with pytest.raises(MeasureError, match="outside the model's reach"):
        model_fit.scale_to(values, True, 5e-9, 1.0, 4e-12)


def test_chain_gate_delays_keep_whole_periods():
    # 1100 pattern: each gate falls and rises every four periods, 1.3 periods after its clock edge
    time = np.arange(0, 60e-9, 1e-12)
    clock = np.where(((time - CLOCK_AT) % PERIOD) < PERIOD / 2, VDRV, 0.0)
    record = {"time": time, "v(xdut.clk_retime)": clock, "v(vdd)": np.full_like(time, VDRV),
              "v(vss)": np.zeros_like(time)}
    want = {"up_p": 1.3 * PERIOD, "dn_p": 1.3 * PERIOD + 20e-12, "up_n": 1.3 * PERIOD + 5e-12,
            "dn_n": 1.3 * PERIOD + 30e-12}
    for path in range(3):
        for side in "pn":
            # the gate falls for an output going up
            falls = np.arange(4, 72, 4) * PERIOD + CLOCK_AT + want[f"up_{side}"]
            rises = np.arange(6, 72, 4) * PERIOD + CLOCK_AT + want[f"dn_{side}"]
            gate = np.full_like(time, VDRV)
            for fall in falls:
                gate[time >= fall] = 0.0
                rise = rises[rises > fall]
                if len(rise):
                    gate[time >= rise[0]] = VDRV
            record[f"v(xdut.xdrv{path}.{side}3)"] = gate
    near = {name: value + 40e-12 for name, value in want.items()}
    got = model_fit.chain_gate_delays(record, (0, 1, 2), PERIOD, near)
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=1.5e-12), name

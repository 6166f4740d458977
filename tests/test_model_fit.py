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
    return {"time": time, "v(clk_retime)": clock, "v(vdd)": np.full_like(time, VDRV), "v(op)": output(p, r_up, r_dn), "v(on)": output(n, r_up, r_dn),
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


LOAD = 0.02


@pytest.mark.parametrize("rising,scale", [(True, 0.6), (False, 0.8), (True, 0.3), (False, 0.3)])
def test_saturation_scale_recovered_from_load_spread(rising, scale):
    values = model_fit.fit(record(), CAPS, TDIN, FCLK, loaded=False)
    c_load = 4e-12 + values["c_out"]
    target, _ = model_fit.load_spread(values, rising, scale, 1.0, c_load, LOAD)
    assert target > 0
    assert model_fit.scale_to(values, rising, target, 1.0, c_load, LOAD) == pytest.approx(scale, rel=0.02)


def test_half_current_doubles_about_the_spread():
    values = model_fit.fit(record(), CAPS, TDIN, FCLK, loaded=False)
    c_load = 4e-12 + values["c_out"]
    full, _ = model_fit.load_spread(values, True, 0.6, 1.0, c_load, LOAD)
    half, _ = model_fit.load_spread(values, True, 0.3, 1.0, c_load, LOAD)
    assert 1.5 < half / full < 6


def test_unreachable_load_spread_fails():
    values = model_fit.fit(record(), CAPS, TDIN, FCLK, loaded=False)
    with pytest.raises(MeasureError, match="outside the model's reach"):
        model_fit.scale_to(values, True, 5e-9, 1.0, 4e-12, LOAD)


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


# ----------------------------------------------------------------------
# Supply network and slopes
# ----------------------------------------------------------------------
def admittance(frequency, c_direct, r_bank, c_bank):
    w = 2 * np.pi * frequency
    return 1j * w * c_direct + 1 / (r_bank + 1 / (1j * w * c_bank))


@pytest.mark.parametrize("c_direct,r_bank,c_bank", [(5e-9, 0.8, 0.4e-9), (0.1e-9, 0.5, 1e-9)])
def test_decoupling_branch_recovered(c_direct, r_bank, c_bank):
    frequency = np.logspace(6, 10, 41)
    got = model_fit.rc_branch(frequency, admittance(frequency, c_direct, r_bank, c_bank))
    assert got == pytest.approx((c_direct, r_bank, c_bank), rel=0.01)


def test_decoupling_of_another_form_fails():
    frequency = np.logspace(6, 10, 41)
    # two damped banks far apart fit no single branch
    y = admittance(frequency, 1e-12, 10.0, 1e-9) + admittance(frequency, 1e-12, 0.01, 10e-9)
    with pytest.raises(MeasureError):
        model_fit.rc_branch(frequency, y)


def supply_record(l_vdd=0.5e-9, r_vdd=0.1, l_drv=0.25e-9, r_drv=0.05):
    frequency = np.logspace(6, 10, 41)
    record = {"hz": frequency}
    for rail, l, r in (("vdd", l_vdd, r_vdd), ("drv", l_drv, r_drv), ("vss", 0.17e-9, 0.033)):
        z = r + 2j * np.pi * frequency * l
        record[f"pkg_{rail}_re"], record[f"pkg_{rail}_im"] = z.real, z.imag
    for rail, values in (("vdd", (5e-9, 0.8, 0.4e-9)), ("drv", (0.1e-9, 0.5, 1e-9))):
        y = admittance(frequency, *values)
        record[f"dec_{rail}_re"], record[f"dec_{rail}_im"] = y.real, y.imag
    return record


def test_package_read_per_rail():
    got = model_fit.supply_network(supply_record())
    assert got["l_vdd"] == pytest.approx(0.5e-9, rel=1e-3)
    assert got["l_drv"] == pytest.approx(0.25e-9, rel=1e-3)
    assert got["r_vdd"] == pytest.approx(0.1, rel=1e-3)
    assert got["r_drv"] == pytest.approx(0.05, rel=1e-3)
    swapped = model_fit.supply_network(supply_record(l_vdd=0.25e-9, l_drv=0.5e-9))
    assert swapped["l_vdd"] == pytest.approx(0.25e-9, rel=1e-3)
    assert swapped["l_drv"] == pytest.approx(0.5e-9, rel=1e-3)


def test_short_supply_sweep_fails():
    record = {key: value[:5] for key, value in supply_record().items()}
    with pytest.raises(MeasureError):
        model_fit.supply_network(record)


def slope_runs():
    nominal = {"v_pre": 1.62, "vdrv": 1.61, "i_up": 0.09, "i_dn": 0.08,
               "gate_up_p": 500e-12, "gate_up_n": 502e-12, "gate_dn_p": 540e-12, "gate_dn_n": 538e-12}
    lowered = {"v_pre": 1.59, "vdrv": 1.57, "i_up": 0.09 * (1 - 0.04 * 0.6), "i_dn": 0.08 * (1 - 0.03 * 1.2),
               "gate_up_p": 515e-12, "gate_up_n": 517e-12, "gate_dn_p": 560e-12, "gate_dn_n": 558e-12}
    return nominal, lowered


def test_supply_slopes_known():
    got = model_fit.supply_slopes(*slope_runs())
    assert got["slope_up"] == pytest.approx(-0.5e-9, rel=1e-6)
    assert got["slope_dn"] == pytest.approx(-20e-12 / 0.03, rel=1e-6)
    # each drive on its own rail: 0.6 per volt of vdd_drv, 1.2 per volt of vdd
    assert got["drive_up"] == pytest.approx(0.6, rel=1e-6)
    assert got["drive_dn"] == pytest.approx(1.2, rel=1e-6)


def test_supply_slopes_need_a_step():
    nominal, _ = slope_runs()
    with pytest.raises(MeasureError):
        model_fit.supply_slopes(nominal, dict(nominal))

# ----------------------------------------------------------------------
# model_bench.py   fits, transistor reference and runs of the model
# ----------------------------------------------------------------------

import itertools
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from stepfir import dsm, edges, measure, model_fit, model_run, patterns, post, spice, stimuli
from stepfir.measure import MeasureError

BLOCKS = ("clock_rx", "clock_tree", "tspc_ff", "retime_ff", "driver")
FCLK = 1.2e9
TDIN = 253e-12 + 0.5 / FCLK
FS4_COUNT = 96
FS4_LEAD = 96
PRBS_PERIODS = 3
SNDR_COUNT = 65536
SNDR_LEAD = 2048
# every sign set on a shorter record, a quarter of the locked row's
SETS_COUNT = 16384
# both board supplies of the second fit run, for the supply slopes
LOWERED = -0.03
# chain reference: the fs/4 pattern for its power, then the stream edge by edge
CHAIN_FS4 = 72
CHAIN_DSM = 200
CHAIN_SKIP = 8
# The fit takes its switch times from gate crossings, whose solver
# scatter reaches the model's SNDR (1.6 dB at ff_cold between a relative
# tolerance of 2e-3 and one of 1e-4), so the model's decks keep ngspice's
# default tolerance where the chain's rows run at 2e-3.
OPTIONS = ".option reltol=1e-3"
FIT_NAMES = ["v(clk_retime)", "v(op)", "v(on)", "v(opa)", "v(ona)", "v(opb)", "v(onb)", "v(vdd_drv)", "v(vss)",
             "v(vdd)", "v(qp)", "v(qn)", "v(xdrv.p3)", "v(xdrv.n3)", "i(vpre)"]
CAPS = ("cout_high", "cout_low", "c1", "cb", "r_snub", "c_snub", "c2", "isat_up", "isat_dn")


# ----------------------------------------------------------------------
# Fits of the drawn blocks
# ----------------------------------------------------------------------
def fit_run(header, netlist, folder, dvdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.inc").write_text(model_fit.stimulus())
    spice.compose(spice.ROOT / "benches/model_fit.sp", folder / "fit.sp", header, netlist, BLOCKS, OPTIONS)
    deck = (folder / "fit.sp").read_text()
    if dvdd:
        for name in ("dvdd", "ddrv"):
            deck, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name}  = {dvdd}", deck, count=1,
                                  flags=re.MULTILINE)
            if count != 1:
                raise MeasureError(f"the fit deck sets no {name}")
        (folder / "fit.sp").write_text(deck)
    spice.run(folder / "fit.sp", folder, "fit.log")
    return measure.read_wrdata(folder / "fit.txt", FIT_NAMES)


def fits(header, netlist, folder):
    """Model parameters at this corner, the fit's switch time less its
    gate time, and its gate times."""
    spice.compose(spice.ROOT / "benches/model_caps.sp", folder / "caps.sp", header, netlist, BLOCKS, OPTIONS)
    caps = spice.printed(spice.run(folder / "caps.sp", folder, "caps.log"), CAPS)
    spice.compose(spice.ROOT / "benches/model_supply.sp", folder / "supply.sp", header, netlist, BLOCKS, OPTIONS)
    board = spice.printed(spice.run(folder / "supply.sp", folder, "supply.log"), ("v_board",))
    network = model_fit.supply_network(
        measure.read_wrdata(folder / "supply.txt", ["hz"] + model_fit.SUPPLY_AC, scale="frequency"))

    runs = []
    for where, step in ((folder, 0), (folder / "lowered", LOWERED)):
        record = fit_run(header, netlist, where, step)
        values = model_fit.fit(record, caps, TDIN, FCLK)
        values.update(model_fit.predriver(record, values, TDIN, FCLK))
        offsets, gates = model_fit.gate_offsets(record, values, TDIN, FCLK)
        values.update({f"gate_{name}": delay for name, delay in gates.items()})
        runs.append((values, offsets, gates))
    values, offsets, gates = runs[0]
    values.update(model_fit.supply_slopes(values, runs[1][0]))
    values.update(network)
    values["v_board"] = board["v_board"]
    return values, offsets, gates


# ----------------------------------------------------------------------
# Transistor reference, the whole chain
# ----------------------------------------------------------------------
def chain_bits():
    return np.concatenate([patterns.fs4(CHAIN_FS4), dsm.stream(512, settle=stimuli.DSM_SETTLE)[:CHAIN_DSM]])


CHAIN_NAMES = post.SUPPLY + ["v(xdut.clk_retime)", "v(rf_p)", "v(rf_n)"]
CHAIN_NAMES += [f"v(xdut.d_{side}{path})" for path in post.PATHS for side in "pn"]
CHAIN_NAMES += [f"v(xdut.xdrv{path}.{side}3)" for path in post.PATHS for side in "pn"]


def reference(header, netlist, folder):
    bits = chain_bits()
    text = patterns.pwl(bits, "vdin", "din_src 0")
    (folder / "chain.inc").write_text(text + f".param tstop = {{tdin + {len(bits) + 4}*tb}}\n")
    spice.compose(spice.ROOT / "benches/model_chain.sp", folder / "chain.sp", header, netlist, BLOCKS, OPTIONS)
    log = spice.run(folder / "chain.sp", folder, "chain.log")
    seconds = spice.printed(log, ("Total analysis time (seconds)",))["Total analysis time (seconds)"]
    record = measure.read_wrdata(folder / "chain.txt", CHAIN_NAMES)
    _, period, frequency = post.clock(record)
    # fs/4 power over 24 periods well inside the pattern, before the stream
    start = TDIN + 44 * period
    power = post.load_dbm(record, frequency / 4, start, start + 24 * period)
    return power, record, period, seconds


def compare(binary, fit, record, period, folder):
    """Model against transistors crossing by crossing on the chain's stream."""
    began = time.time()
    bits = chain_bits()
    model_run.run(binary, fit, bits, folder, "model_chain", crossings=True)
    model = edges.read_model(folder / "model_chain.crossings")
    timing = record["time"]
    outputs = {path: post.differential(record, path) for path in post.PATHS}
    chain = edges.from_record(timing, outputs)
    # the model takes bit 0 at time 0, the chain's retime flop at its second clock edge after the bit
    clock, _ = measure.crossings(timing, record["v(xdut.clk_retime)"], 0.5 * float(np.median(record["v(vdd)"])))
    shift = clock[clock > TDIN][model_fit.CAPTURE]
    window = (CHAIN_FS4 + CHAIN_SKIP) * period, len(bits) * period
    differences = edges.match(model, chain, shift, period, *window)
    offsets, rms = edges.agreement(differences)
    return offsets, rms, time.time() - began


# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------
SIGN_SETS = list(itertools.product((1, -1), repeat=3))


def set_name(signs):
    return "".join("p" if sign > 0 else "m" for sign in signs)


def model_figures(binary, fit, folder):
    figures = {}
    fs4 = patterns.fs4(FS4_COUNT)
    output = model_run.run(binary, fit, model_run.circular(fs4, FS4_LEAD), folder, "model_fs4", lead=FS4_LEAD)
    figures["pout"] = model_run.tone_dbm(output[:, 0], FCLK / 4, 4)

    prbs = patterns.prbs7(127)
    output = model_run.run(binary, fit, np.tile(prbs, PRBS_PERIODS), folder, "model_prbs", points=model_run.STEPS,
                           lead=127 * (PRBS_PERIODS - 1), drivers=True)
    figures["skew"], _ = model_run.crossing_skew(output[:, 1:], model_run.STEPS)

    stream = dsm.stream(SNDR_COUNT, settle=stimuli.DSM_SETTLE)
    output = model_run.run(binary, fit, model_run.circular(stream, SNDR_LEAD), folder, "model_dsm", lead=SNDR_LEAD)
    figures["sndr"] = model_run.inband_sndr(output[:, 0], SNDR_COUNT, 4)
    return figures


def sign_sets(binary, fit, folder):
    """In-band SNDR of every sign set on the shorter record."""
    stream = model_run.circular(dsm.stream(SETS_COUNT, settle=stimuli.DSM_SETTLE), SNDR_LEAD)

    def one(signs):
        output = model_run.run(binary, fit, stream, folder, f"model_set_{set_name(signs)}", signs=signs,
                               lead=SNDR_LEAD)
        return model_run.inband_sndr(output[:, 0], SETS_COUNT, 4)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(SIGN_SETS, pool.map(one, SIGN_SETS)))


def main(argv):
    header, netlist, folder = spice.environment()
    # The chain's deck does not depend on the fit decks or the model's
    # build, so it runs beside them, two processes of one thread each.
    spice.prepare(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        referred = pool.submit(reference, header, netlist, folder)
        fitted = pool.submit(fits, header, netlist, folder)
        built = pool.submit(model_run.build, folder / "model")
        values, _, fit_gates = fitted.result()
        transistors, chain, period, chain_seconds = referred.result()
        binary = built.result()
    model_fit.write(values, folder / "model_fit.txt")

    # the fit's retime flop against the chain's, on the chain's fs/4 part
    fs4_part = chain["time"] < TDIN + CHAIN_FS4 * period
    chain_gates = model_fit.chain_gate_delays({key: value[fs4_part] for key, value in chain.items()},
                                              post.PATHS, period, fit_gates)
    fit_skew = 0.5 * ((fit_gates["up_p"] + fit_gates["dn_n"]) - (fit_gates["dn_p"] + fit_gates["up_n"]))
    chain_skew = 0.5 * ((chain_gates["up_p"] + chain_gates["dn_n"]) - (chain_gates["dn_p"] + chain_gates["up_n"]))
    print(f"gate_skew_fit_ps = {fit_skew * 1e12:.4g}")
    print(f"gate_skew_chain_ps = {chain_skew * 1e12:.4g}")
    for name in ("up_p", "dn_p", "up_n", "dn_n"):
        print(f"gate_{name}_fit_less_chain_ps = {(fit_gates[name] - chain_gates[name]) * 1e12:.4g}")
    for key in ("r_up", "r_dn", "r_vdd", "r_drv", "r_vss", "rb_vdd", "rb_drv"):
        print(f"fit_{key}_ohm = {values[key]:.4g}")
    for key in ("i_up", "i_dn"):
        print(f"fit_{key}_ma = {values[key] * 1e3:.4g}")
    for key in ("c_out", "c_vdd", "cb_vdd", "c_drv", "cb_drv", "q_edge"):
        unit = "pc" if key == "q_edge" else "pf"
        print(f"fit_{key}_{unit} = {values[key] * 1e12:.4g}")
    for key in ("l_vdd", "l_drv", "l_vss"):
        print(f"fit_{key}_nh = {values[key] * 1e9:.4g}")
    for key in ("t_up_p", "t_dn_p", "t_up_n", "t_dn_n", "ramp_up", "ramp_dn", "pre_start", "pre_stop",
                "t_charge", "w_charge", "spread_up", "spread_dn"):
        print(f"fit_{key}_ps = {values[key] * 1e12:.4g}")
    for key in ("slope_up", "slope_dn"):
        print(f"fit_{key}_ps_per_mv = {values[key] * 1e9:.4g}")
    for key in ("drive_up", "drive_dn"):
        print(f"fit_{key}_per_v = {values[key]:.4g}")
    print(f"fit_v_pre_v = {values['v_pre']:.5g}")

    fit = folder / "model_fit.txt"
    figures = model_figures(binary, fit, folder)
    offsets, rms, model_seconds = compare(binary, fit, chain, period, folder)
    sets = sign_sets(binary, fit, folder)

    print("# agreement against the whole chain at this corner, fits to the extracted blocks")
    post.emit("pout_transistor_dbm", transistors)
    post.emit("pout_model_dbm", figures["pout"])
    post.emit("agreement_db", abs(figures["pout"] - transistors))
    post.emit("skew_rf_ps", figures["skew"] * 1e12)
    post.emit("sndr_db", figures["sndr"])
    print(f"# driver-output crossings of the last {CHAIN_DSM - CHAIN_SKIP} samples of the stream, "
          "transistors less model; the mean of each path and kind is removed because the model's")
    print("# time origin is its own clock edge, not the chain's receiver and tree, and is printed apart")
    common = float(np.mean(list(offsets.values())))
    for (path, kind), offset in sorted(offsets.items()):
        print(f"edge_offset_{kind}_path{path}_ps = {(offset - common) * 1e12:.4g}")
    post.emit("edge_rms_ps", rms * 1e12)
    print(f"edge_compare_chain_cpu_s = {chain_seconds:.4g}")
    print(f"edge_compare_model_s = {model_seconds:.4g}")
    print(f"# in-band SNDR of every sign set, {SETS_COUNT} samples")
    for signs, value in sets.items():
        print(f"sndr_set_{set_name(signs)}_db = {value:.6g}")
    post.emit("sndr_sets_worst_db", min(sets.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

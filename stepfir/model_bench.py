# ----------------------------------------------------------------------
# model_bench.py   fits, transistor reference and runs of the model
# ----------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from stepfir import dsm, measure, model_fit, model_run, patterns, post, spice, stimuli
from stepfir.measure import MeasureError

BLOCKS = ("clock_rx", "clock_tree", "tspc_ff", "retime_ff", "driver")
FCLK = 1.2e9
TDIN = 100e-12 + 0.5 / FCLK
FS4_COUNT = 96
FS4_LEAD = 96
PRBS_PERIODS = 3
SNDR_COUNT = 65536
SNDR_LEAD = 2048
# The fit takes its switch times from the chain's gate crossings, whose
# solver scatter reaches the model's SNDR (1.6 dB at ff_cold between a
# relative tolerance of 2e-3 and one of 1e-4), so the model's decks keep
# ngspice's default tolerance where the chain's rows run at 2e-3.
OPTIONS = ".option reltol=1e-3"


# ----------------------------------------------------------------------
# Fits of the drawn blocks
# ----------------------------------------------------------------------
def fits(header, netlist, folder):
    (folder / "fit.inc").write_text(model_fit.stimulus())
    spice.compose(spice.ROOT / "benches/model_fit.sp", folder / "fit.sp", header, netlist, BLOCKS, OPTIONS)
    spice.run(folder / "fit.sp", folder, "fit.log")
    spice.compose(spice.ROOT / "benches/model_caps.sp", folder / "caps.sp", header, netlist, BLOCKS, OPTIONS)
    text = spice.run(folder / "caps.sp", folder, "caps.log")
    caps = spice.printed(text, ("cout_high", "cout_low", "c1", "cb", "r_snub", "c_snub", "c2",
                                "isat_up", "isat_dn"))
    record = measure.read_wrdata(folder / "fit.txt", ["v(clk)", "v(op)", "v(on)", "v(opc)", "v(onc)",
                                                     "v(vdd_drv)", "v(vss)", "v(vdd)", "v(xdrv.p3)", "v(xdrv.n3)"])
    values = model_fit.fit(record, caps, TDIN, FCLK)
    offsets, gates = model_fit.gate_offsets(record, values, TDIN, FCLK)
    return values, offsets, gates


# ----------------------------------------------------------------------
# Transistor reference, the whole chain on the fs/4 pattern
# ----------------------------------------------------------------------
def reference(header, netlist, folder):
    spice.compose(spice.ROOT / "benches/fs4.sp", folder / "chain_fs4.sp", header, netlist, BLOCKS, OPTIONS)
    spice.run(folder / "chain_fs4.sp", folder, "chain_fs4.log")
    gates = [f"v(xdut.xdrv{path}.{side}3)" for path in post.PATHS for side in "pn"]
    record = measure.read_wrdata(folder / "fs4.txt", post.SUPPLY + ["v(xdut.clk_retime)", "v(rf_p)", "v(rf_n)"] + gates)
    _, period, frequency = post.clock(record)
    stop = record["time"][-1]
    return post.load_dbm(record, frequency / 4, stop - 24 * period, stop), record, period


# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------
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


def main(argv):
    header, netlist, folder = spice.environment()
    # The chain's deck does not depend on the fit decks or the model's
    # build, so it runs beside them, two processes of one thread each:
    # the fits and the build take less time than the chain, whose run
    # then sets the corner's wall time.
    spice.prepare(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        referred = pool.submit(reference, header, netlist, folder)
        fitted = pool.submit(fits, header, netlist, folder)
        built = pool.submit(model_run.build, folder / "model")
        values, offsets, fit_gates = fitted.result()
        transistors, chain, period = referred.result()
        binary = built.result()

    # The switch times follow the chain's own final-stage gates, where its
    # clock, line and retime flops have set them, and the final stage's
    # own delay from gate to switch comes from the fit run.
    chain_gates = model_fit.chain_gate_delays(chain, post.PATHS, period, fit_gates)
    for name, gate in chain_gates.items():
        values[f"t_{name}"] = gate + offsets[name]
    model_fit.write(values, folder / "model_fit.txt")
    fit_skew = 0.5 * ((fit_gates["up_p"] + fit_gates["dn_n"]) - (fit_gates["dn_p"] + fit_gates["up_n"]))
    chain_skew = 0.5 * ((chain_gates["up_p"] + chain_gates["dn_n"]) - (chain_gates["dn_p"] + chain_gates["up_n"]))
    print(f"gate_skew_fit_ps = {fit_skew * 1e12:.4g}")
    print(f"gate_skew_chain_ps = {chain_skew * 1e12:.4g}")
    for key in ("r_up", "r_dn"):
        print(f"fit_{key}_ohm = {values[key]:.4g}")
    for key in ("i_up", "i_dn"):
        print(f"fit_{key}_ma = {values[key] * 1e3:.4g}")
    print(f"fit_c_out_pf = {values['c_out'] * 1e12:.4g}")
    for key in ("t_up_p", "t_dn_p", "t_up_n", "t_dn_n", "ramp_up", "ramp_dn"):
        print(f"fit_{key}_ps = {values[key] * 1e12:.4g}")

    figures = model_figures(binary, folder / "model_fit.txt", folder)

    print("# agreement against the whole chain, fs4 deck at this corner, fits to the extracted blocks")
    post.emit("pout_transistor_dbm", transistors)
    post.emit("pout_model_dbm", figures["pout"])
    post.emit("agreement_db", abs(figures["pout"] - transistors))
    post.emit("skew_rf_ps", figures["skew"] * 1e12)
    post.emit("sndr_db", figures["sndr"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

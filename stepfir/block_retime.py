# ----------------------------------------------------------------------
# block_retime.py   figures of the retime flop block bench
# ----------------------------------------------------------------------

import sys

import numpy as np

from stepfir import measure, post, stimuli
from stepfir.measure import MeasureError

RECORD = "retime.txt"
NAMES = ["v(vdd)", "v(vss)", "v(clk)", "v(d)", "v(din_src)", "v(sign)", "v(qp)", "v(qn)", "i(vprobe)"]
SAMPLE_AT = 0.6
DIN_OHM = 200.0
LATENCIES = range(0, 4)


def charge(time, current, starts, stops):
    """Charge of a current over each window, from its running integral."""
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.interp(stops, time, running) - np.interp(starts, time, running)


def align(received, sent, what):
    """Latency at which received[k] equals sent[k - latency] over the whole of sent."""
    latency, errors = measure.align_errors(received, sent, LATENCIES)
    if errors:
        raise MeasureError(f"{what} at the flop does not carry the stimulus ({errors} bits differ)")
    if len(received) < latency + len(sent):
        raise MeasureError(f"the record holds {len(received) - latency} of the {len(sent)} bits")
    return latency


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def figures(record):
    time = record["time"]
    ground = record["v(vss)"]
    supply = record["v(vdd)"] - ground
    level = float(np.median(supply))
    half = level / 2
    wave = {name: record[f"v({name})"] - ground for name in ("clk", "d", "sign", "qp", "qn")}

    # capture edges at the flop's clock pin
    edges, falls = measure.crossings(time, wave["clk"], half)
    if len(edges) < 16:
        raise MeasureError(f"only {len(edges)} clock edges")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + SAMPLE_AT * period <= time[-1]]

    # what reached the flop, against the stimulus
    sent = stimuli.retime_bits()
    signs = stimuli.retime_signs()
    latency = align(measure.sample(time, wave["d"], edges, half), sent, "d")
    if align(measure.sample(time, wave["sign"], edges, half), signs, "sign") != latency:
        raise MeasureError("d and sign reach the flop on different edges")

    # outputs one sample point after each capture edge
    index = np.arange(stimuli.RETIME_LEAD, len(sent))
    capture = edges[latency + index]
    want = sent[index] ^ signs[index]
    qp = measure.sample(time, wave["qp"], capture + SAMPLE_AT * period, half)
    qn = measure.sample(time, wave["qn"], capture + SAMPLE_AT * period, half)
    wrong_qp = qp != want
    wrong_qn = qn != 1 - want
    wrong = wrong_qp.astype(int) + wrong_qn.astype(int)
    high = signs[index] == 1
    found = {"errors_qp": int(wrong_qp.sum()), "errors_qn": int(wrong_qn.sum()),
             "errors_sign_low": int(wrong[~high].sum()), "errors_sign_high": int(wrong[high].sum()),
             "errors": int(wrong.sum())}

    # clock-to-q and skew over the same window
    start = capture[0]
    clock = edges[edges >= start - period]
    for name in ("qp", "qn"):
        rising, falling = measure.crossings(time, wave[name], half)
        delays = {"rise": measure.edge_delays(rising[rising > start], clock, period),
                  "fall": measure.edge_delays(falling[falling > start], clock, period)}
        for edge, delay in delays.items():
            found[f"tcq_{name}_{edge}_ps"] = float(np.mean(delay)) * 1e12
        found[f"tcq_{name}_ps"] = (found[f"tcq_{name}_rise_ps"] + found[f"tcq_{name}_fall_ps"]) / 2
    rising, falling = measure.crossings(time, wave["qp"] - wave["qn"])
    skew = measure.rise_fall_skew(rising[rising > start], falling[falling > start], clock, period)
    found["skew_rf_ps"] = abs(skew) * 1e12

    # input charge per edge, clock from its probe and d across its source resistor
    rises = clock[(clock > start) & (clock < time[-1] - period)]
    drops = falls[(falls > start) & (falls < time[-1] - period)]
    quarter = period / 4
    swing = (np.mean(charge(time, record["i(vprobe)"], rises - quarter, rises + quarter))
             - np.mean(charge(time, record["i(vprobe)"], drops - quarter, drops + quarter)))
    found["cin_clk_ff"] = swing / 2 / level * 1e15
    current = (record["v(din_src)"] - record["v(d)"]) / DIN_OHM
    up, down = measure.crossings(time, wave["d"], half)
    up, down = up[up > start], down[down > start]
    if len(up) < 8 or len(down) < 8:
        raise MeasureError("too few d edges to weigh its input")
    swing = (np.mean(charge(time, current, up - quarter, up + quarter))
             - np.mean(charge(time, current, down - quarter, down + quarter)))
    found["cin_d_ff"] = swing / 2 / level * 1e15

    steady = time >= start
    found["vdd_ripple_mv"] = float(np.ptp(supply[steady])) * 1e3
    return found


def main(argv):
    return post.block_main("block_retime", RECORD, NAMES, figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

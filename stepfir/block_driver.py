# ----------------------------------------------------------------------
# block_driver.py   figures of the driver block bench
# ----------------------------------------------------------------------

import sys

import numpy as np

from stepfir import measure, post, stimuli
from stepfir.measure import MeasureError

RECORD = "driver.txt"
NAMES = ["v(din_p)", "v(din_n)", "v(d_p)", "v(d_n)"]
GRID_TOLERANCE = 1e-12


def bit_clock(time, source, bits):
    """Boundary of each bit of the stimulus, from the transitions of its source."""
    rising, falling = measure.crossings(time, source)
    edges = np.sort(np.concatenate([rising, falling]))
    changes = np.nonzero(np.diff(bits))[0] + 1
    if len(edges) != len(changes):
        raise MeasureError(f"{len(edges)} stimulus transitions, the stream has {len(changes)}")
    period = float((edges[-1] - edges[0]) / (changes[-1] - changes[0]))
    steps = (edges - edges[0]) / period
    if np.max(np.abs(steps - (changes - changes[0]))) * period > GRID_TOLERANCE:
        raise MeasureError("the stimulus transitions do not follow the stream")
    return edges[0] + period * (np.arange(len(bits) + 2) - changes[0]), period


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def figures(record):
    time = record["time"]
    bits = stimuli.driver_bits()
    clock, period = bit_clock(time, record["v(din_p)"] - record["v(din_n)"], bits)
    rising, falling = measure.crossings(time, record["v(d_p)"] - record["v(d_n)"])

    # Each output edge answers the last stimulus transition of its own
    # direction, which is two bits back at least, so delays of more than a
    # bit period are still told apart. The preamble settles the DC blocks and
    # the supplies.
    changes = np.nonzero(np.diff(bits))[0] + 1
    edges, delays = {}, {}
    for name, times, causes in (("rise", rising, changes[bits[changes] == 1]),
                                ("fall", falling, changes[bits[changes] == 0])):
        index = np.searchsorted(clock[causes], times) - 1
        times, cause = times[index >= 0], causes[index[index >= 0]]
        keep = cause >= stimuli.DRIVER_LEAD
        want = causes[(causes >= stimuli.DRIVER_LEAD) & (clock[causes] + 2 * period < time[-1])]
        if len(np.unique(cause[keep])) != len(cause[keep]) or not np.isin(want, cause[keep]).all():
            raise MeasureError(f"the output {name}s do not follow the stimulus one for one")
        edges[name] = times[keep]
        delays[name] = times[keep] - clock[cause[keep]]
    worst, _, _ = measure.worst_rise_fall_skew({"out": (edges["rise"], edges["fall"])}, clock, period)

    found = {f"delay_{name}_ps": float(np.mean(delay)) * 1e12 for name, delay in delays.items()}
    found["skew_rf_ps"] = worst * 1e12

    inside = time >= clock[stimuli.DRIVER_LEAD]
    found["out_min_v"] = min(float(record[name][inside].min()) for name in ("v(d_p)", "v(d_n)"))
    found["out_max_v"] = max(float(record[name][inside].max()) for name in ("v(d_p)", "v(d_n)"))
    return found


def main(argv):
    return post.block_main("block_driver", RECORD, NAMES, figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

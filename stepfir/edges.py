# ----------------------------------------------------------------------
# edges.py   model crossings matched with the transistors'
# ----------------------------------------------------------------------

import numpy as np

from stepfir import measure
from stepfir.measure import MeasureError

KINDS = ("rise", "fall")


def read_model(path, paths=(0, 1, 2)):
    """Crossings that the model wrote: path, 1 for rising or 0, time in seconds."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable crossings ({error})") from None
    if rows.shape[0] == 0 or rows.shape[1] != 3:
        raise MeasureError(f"{path}: no crossings")
    found = {}
    for path_index in paths:
        for kind, flag in zip(KINDS, (1, 0)):
            chosen = (rows[:, 0] == path_index) & (rows[:, 1] == flag)
            found[(path_index, kind)] = np.sort(rows[chosen, 2])
    return found


def from_record(time, outputs):
    """Crossings of each differential output, a dict path: value."""
    found = {}
    for path, value in outputs.items():
        rising, falling = measure.crossings(time, value)
        found[(path, "rise")], found[(path, "fall")] = rising, falling
    return found


def match(model, chain, shift, period, start, stop):
    """Each model crossing between `start` and `stop` (model time) with the
    transistors' crossing nearest it, once the transistors' time is moved
    back by `shift`.

    Returns the differences (transistor less model) of each path and kind.
    A crossing further than a quarter period from its partner, or a
    transistor crossing left over inside the window, fails.
    """
    differences = {}
    for key, times in model.items():
        times = np.asarray(times, dtype=float)
        times = times[(times >= start) & (times <= stop)]
        other = np.asarray(chain.get(key, []), dtype=float) - shift
        if len(times) == 0:
            raise MeasureError(f"path {key[0]} has no {key[1]} crossing of the model in the window")
        if len(other) == 0:
            raise MeasureError(f"path {key[0]} has no {key[1]} crossing of the transistors")
        nearest = np.clip(np.searchsorted(other, times), 1, len(other) - 1)
        nearest = np.where(np.abs(other[nearest - 1] - times) < np.abs(other[nearest] - times), nearest - 1, nearest)
        difference = other[nearest] - times
        lost = np.abs(difference) > period / 4
        if lost.any():
            at = times[lost][0]
            raise MeasureError(f"path {key[0]}: the model's {key[1]} crossing at {at * 1e9:.3f} ns has no partner")
        inside = (other >= start - period / 4) & (other <= stop + period / 4)
        if inside.sum() != len(times) or len(set(nearest.tolist())) != len(times):
            raise MeasureError(f"path {key[0]}: {inside.sum()} {key[1]} crossings of the transistors "
                               f"against {len(times)} of the model")
        differences[key] = difference
    return differences


def agreement(differences):
    """Mean difference of each path and kind, and the rms about those means."""
    if not differences:
        raise MeasureError("no crossings to compare")
    offsets = {key: float(np.mean(values)) for key, values in differences.items()}
    residual = np.concatenate([values - offsets[key] for key, values in differences.items()])
    return offsets, float(np.sqrt(np.mean(residual ** 2)))

# ----------------------------------------------------------------------
# merge_fingers.py   parallel fingers of an extracted netlist merged
# ----------------------------------------------------------------------

"""Merge the parallel fingers of Magic's flat netlist into one device each.

Fingers that share gate, bulk, model, length and the same pair of
source and drain nets are one transistor. Their widths and junction
areas and perimeters add up, the finger count becomes nf, and every
extracted capacitor is kept as it is.
"""

import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(RuntimeError):
    """A netlist line that this merge cannot read."""


def number(text):
    """A SPICE number with an optional scale suffix."""
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
    return float(lowered)


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        try:
            values[key.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"unreadable parameter '{field}' in: {line}") from None
    if "w" not in values or "l" not in values:
        raise NetlistError(f"device without w or l: {line}")
    if values.get("nf", 1) != 1 or values.get("m", 1) != 1 or values.get("mult", 1) != 1:
        raise NetlistError(f"device already multiplied: {line}")
    return name, drain, gate, source, bulk, model, values


def device_line(index, key, group):
    model, gate, bulk, first, second, length = key
    return (f"X{index} {first} {gate} {second} {bulk} {model} "
            f"w={group['w']:.6g} l={length:.6g} nf={group['nf']} "
            f"ad={group['area'][0]:.6g} as={group['area'][1]:.6g} "
            f"pd={group['perimeter'][0]:.6g} ps={group['perimeter'][1]:.6g}")


def merge(lines):
    """Merged netlist lines, and the device counts before and after."""
    out, groups, order = [], {}, []
    body = False
    before = 0
    for line in lines:
        text = line.strip()
        lowered = text.lower()
        if lowered.startswith(".subckt"):
            body = True
            out.append(text)
            continue
        if lowered.startswith(".ends"):
            out.extend(device_line(index, key, groups[key]) for index, key in enumerate(order))
            out.append(text)
            body = False
            continue
        if body and lowered.startswith("x") and "fet" in lowered:
            before += 1
            _, drain, gate, source, bulk, model, values = parse_device(text)
            first, second = sorted((drain, source))
            key = (model, gate, bulk, first, second, values["l"])
            group = groups.get(key)
            if group is None:
                group = {"w": 0.0, "nf": 0, "area": [0.0, 0.0], "perimeter": [0.0, 0.0]}
                groups[key] = group
                order.append(key)
            # side 0 is the first net of the sorted pair, as the merged device has it
            side = 0 if drain == first else 1
            group["w"] += values["w"]
            group["nf"] += 1
            group["area"][side] += values.get("ad", 0.0)
            group["area"][1 - side] += values.get("as", 0.0)
            group["perimeter"][side] += values.get("pd", 0.0)
            group["perimeter"][1 - side] += values.get("ps", 0.0)
            continue
        out.append(text)

    if before == 0:
        raise NetlistError("no transistors found")
    return out, before, len(order)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 scripts/merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        print(f"merge_fingers: {source}: no such netlist", file=sys.stderr)
        return 1
    try:
        lines, before, after = merge(source.read_text().splitlines())
    except NetlistError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* {source.name} with parallel fingers merged by scripts/merge_fingers.py, generated"
    target.write_text("\n".join([header] + lines) + "\n")
    print(f"merge_fingers: {before} fingers into {after} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ----------------------------------------------------------------------
# patterns.py   data patterns and PWL stimulus writer
# ----------------------------------------------------------------------

import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), one bit a sample, 0 or 1."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127")
    state = seed
    bits = np.empty(count, dtype=int)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def fs4(count, phase=0):
    """The 1100 pattern, a square wave at fs/4."""
    return np.array([1, 1, 0, 0] * (count // 4 + 2))[phase:phase + count]


def tone(ratio, count, phase=0.0):
    """1 where cos(2 pi ratio n + phase) is positive, a square wave at ratio times fs."""
    n = np.arange(count)
    return (np.cos(2 * np.pi * ratio * n + phase) > 0).astype(int)


def pattern_7fs24(count):
    """1 where cos(2 pi 7n/24 + pi/24) is positive, a square wave near 7fs/24."""
    n = np.arange(count)
    return (np.cos(2 * np.pi * 7 * n / 24 + np.pi / 24) > 0).astype(int)


def pwl(bits, name, nodes, period="tb", edge="40p", delay="tdin", level="vdd"):
    """An ngspice PWL source that holds each bit for one period.

    Times are brace expressions in the deck's own parameters, so the
    same file serves any clock frequency.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    points = [f"0 {{{level}*{bits[0]}}}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = f"{{{delay}+{index}*{period}-{edge}/2}}"
            end = f"{{{delay}+{index}*{period}+{edge}/2}}"
            points.append(f"{start} {{{level}*{bits[index - 1]}}}")
            points.append(f"{end} {{{level}*{bits[index]}}}")
    lines = [f"{name} {nodes} pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"

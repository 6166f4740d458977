# ----------------------------------------------------------------------
# fir.py   response and notches of the three-tap FIR
# ----------------------------------------------------------------------

import itertools
import math

import numpy as np

from stepfir import FS

TAP_STEP = 8
SIGN_SETS = tuple(itertools.product((1, -1), repeat=3))


def response(signs, frequency, fs=FS):
    """H(f) = s0 + s1 z^-8 + s2 z^-16 on the unit circle."""
    w = np.exp(-2j * math.pi * np.asarray(frequency) * TAP_STEP / fs)
    s0, s1, s2 = signs
    return s0 + s1 * w + s2 * w ** 2


def zeros(signs, fs=FS, tolerance=1e-9):
    """Frequencies in [0, fs/2] where H vanishes, in ascending order."""
    s0, s1, s2 = signs
    found = []
    for root in np.roots([s2, s1, s0]):
        if abs(abs(root) - 1) > tolerance:
            continue
        # z^-8 = root, so f = -arg(root) fs / (2 pi 8) + k fs / 8
        base = (-np.angle(root) / (2 * math.pi)) * fs / TAP_STEP
        for k in range(-TAP_STEP, 2 * TAP_STEP):
            frequency = base + k * fs / TAP_STEP
            if -1e-6 <= frequency <= fs / 2 + 1e-6:
                found.append(round(float(frequency), 3))
    return sorted(set(found))

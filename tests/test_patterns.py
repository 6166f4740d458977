# ----------------------------------------------------------------------
# test_patterns.py   data patterns and PWL writer
# ----------------------------------------------------------------------

import numpy as np
import pytest

from stepfir import patterns


def test_prbs7_period_and_balance():
    bits = patterns.prbs7(254)
    assert (bits[:127] == bits[127:]).all()
    assert bits[:127].sum() == 64


def test_prbs7_runs():
    bits = patterns.prbs7(127)
    text = "".join(map(str, bits)) * 2
    assert "1111111" in text and "11111111" not in text and "0000000" not in text


def test_fs4_pattern():
    assert patterns.fs4(8).tolist() == [1, 1, 0, 0, 1, 1, 0, 0]


def test_7fs24_pattern_spectrum():
    bits = 2 * patterns.pattern_7fs24(240) - 1
    spectrum = np.abs(np.fft.rfft(bits))
    assert np.argmax(spectrum) == 70  # 7/24 of 240


def test_pwl_edges():
    text = patterns.pwl([0, 1, 1, 0], "vdin", "src 0")
    assert text.count("\n+ {tdin+") == 4
    assert text.startswith("vdin src 0 pwl(")
    assert "{tdin+1*tb-40p/2} {vdd*0}" in text


def test_pwl_rejects_levels():
    with pytest.raises(ValueError):
        patterns.pwl([0, 2], "vdin", "src 0")


def test_tone_at_fs4_is_1001():
    assert list(patterns.tone(0.25, 8, np.pi / 8)) == [1, 0, 0, 1, 1, 0, 0, 1]

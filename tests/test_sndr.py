# ----------------------------------------------------------------------
# test_sndr.py   in-band SNDR against edge asymmetry
# ----------------------------------------------------------------------

import numpy as np
import pytest

from stepfir import dsm, measure
from stepfir.measure import MeasureError

COUNT = 65536
HALF_BAND = 136  # 2.5 MHz in bins of 18.3 kHz
CENTRE = COUNT // 4
BINS = np.arange(CENTRE - HALF_BAND, CENTRE + HALF_BAND + 1)


@pytest.fixture(scope="module")
def bits():
    return dsm.stream(COUNT, settle=2000)


def sndr(bits, rise=0.0, fall=0.0):
    spectrum = dsm.output_spectrum(bits, BINS, rise_delay=rise, fall_delay=fall)
    return measure.inband_sndr(spectrum, dsm.tone_bin(COUNT) - BINS[0], HALF_BAND, HALF_BAND)


def test_stream_is_single_bit(bits):
    assert set(np.unique(bits)) == {0, 1}
    assert len(bits) == COUNT


def test_clean_stream(bits):
    assert sndr(bits) >= 75


@pytest.mark.parametrize("rise,fall", [(15e-12, 0.0), (0.0, 15e-12)])
def test_fifteen_ps_asymmetry(bits, rise, fall):
    # the plan's numpy model reads 52 to 54 dB at 15 ps
    assert 51 <= sndr(bits, rise, fall) <= 55


def test_equal_edge_delay_is_harmless(bits):
    assert sndr(bits, 15e-12, 15e-12) == pytest.approx(sndr(bits), abs=0.5)


def test_tone_outside_band_fails():
    with pytest.raises(MeasureError, match="outside the band"):
        measure.inband_sndr(np.ones(11), 0, 5, 3)


def test_long_record_is_circular():
    from stepfir import stimuli
    period, bits = stimuli.long_period(), stimuli.long_bits()
    assert len(period) == stimuli.LONG_COUNT and len(bits) == stimuli.LONG_LEAD + stimuli.LONG_COUNT
    assert (bits[:stimuli.LONG_LEAD] == period[-stimuli.LONG_LEAD:]).all()
    assert (bits[stimuli.LONG_LEAD:] == period).all()

# ----------------------------------------------------------------------
# test_fir.py   notches and carrier gain of the three-tap FIR
# ----------------------------------------------------------------------

import pytest

from stepfir import fir

ALL_POSITIVE_ZEROS_MHZ = [50, 100, 200, 250, 350, 400, 500, 550]


def test_all_positive_zeros():
    assert [z / 1e6 for z in fir.zeros((1, 1, 1))] == pytest.approx(ALL_POSITIVE_ZEROS_MHZ)


@pytest.mark.parametrize("frequency", [f * 1e6 for f in ALL_POSITIVE_ZEROS_MHZ])
def test_all_positive_vanishes(frequency):
    assert abs(fir.response((1, 1, 1), frequency)) < 1e-9


def test_notches_beside_carrier():
    zeros = fir.zeros((1, 1, 1))
    assert 250e6 in zeros and 350e6 in zeros


def test_carrier_gain_of_three():
    assert abs(fir.response((1, 1, 1), 300e6)) == pytest.approx(3.0)


@pytest.mark.parametrize("signs", fir.SIGN_SETS)
def test_every_sign_set_against_its_own_zeros(signs):
    for frequency in fir.zeros(signs):
        assert abs(fir.response(signs, frequency)) < 1e-9
    assert abs(fir.response(signs, 300e6)) == pytest.approx(abs(sum(signs)))


def test_alternate_sign_notches():
    zeros = fir.zeros((1, -1, 1))
    assert 275e6 in zeros and 325e6 in zeros
    assert 250e6 not in zeros


def test_sign_sets_without_unit_circle_zeros():
    # 1 + w - w^2 has real roots off the unit circle, so no notch
    assert fir.zeros((1, 1, -1)) == []

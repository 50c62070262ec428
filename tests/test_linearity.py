# ----------------------------------------------------------------------------
# test_linearity.py  line fit, INL and gain ratio
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comwilk import linearity


CHARGES = np.array([500, 1000, 2000, 4000, 8000, 12000, 18000, 24000, 30000.0])


def test_straight_line_has_no_inl():
    held = 0.44 + 12e-6 * CHARGES
    assert linearity.inl_percent_fs(CHARGES, held) == pytest.approx(0.0, abs=1e-9)


def test_known_bow_gives_known_inl():
    # a 1.8 mV step on the last point of a 0.36 V span: the fit spreads it
    held = 0.44 + 12e-6 * CHARGES
    held[-1] -= 1.8e-3
    slope, offset = np.polyfit(CHARGES, held, 1)
    expected = 100 * np.max(np.abs(held - (slope * CHARGES + offset))) / (slope * np.ptp(CHARGES))
    inl = linearity.inl_percent_fs(CHARGES, held)
    assert inl == pytest.approx(expected, rel=1e-9)
    assert 0.2 < inl < 0.5


def test_inl_is_independent_of_sign_and_order():
    held = 0.44 + 12e-6 * CHARGES + 1e-3 * np.sin(CHARGES / 4000)
    order = np.argsort(-CHARGES)
    assert linearity.inl_percent_fs(CHARGES[order], held[order]) == pytest.approx(
        linearity.inl_percent_fs(CHARGES, held))
    assert linearity.inl_percent_fs(CHARGES, -held) == pytest.approx(
        linearity.inl_percent_fs(CHARGES, held))


def test_gain_ratio_is_high_over_low():
    low_charges = 4 * CHARGES
    high = 0.44 + 12e-6 * CHARGES
    low = 0.44 + 3e-6 * low_charges
    assert linearity.gain_ratio(CHARGES, high, low_charges, low) == pytest.approx(4.0)
    assert linearity.gain_ratio(low_charges, low, CHARGES, high) == pytest.approx(0.25)


@pytest.mark.parametrize("charges, held", [
    ([1, 2], [1, 2]),
    ([1, 2, 3], [1, 2]),
    ([1, 1, 1], [1, 2, 3]),
    ([1, 2, float("nan")], [1, 2, 3]),
])
def test_bad_inputs_fail(charges, held):
    with pytest.raises(ValueError):
        linearity.inl_percent_fs(charges, held)


def test_gain_ratio_from_two_points_a_range():
    high = [0.5 + 4e-6 * q for q in (6000, 24000)]
    low = [0.5 + 1e-6 * q for q in (24000, 96000)]
    assert linearity.gain_ratio([6000, 24000], high, [24000, 96000], low) == pytest.approx(4.0)


def test_inl_still_needs_three_points():
    with pytest.raises(ValueError):
        linearity.inl_percent_fs([6000, 24000], [0.5, 0.6])

# ----------------------------------------------------------------------------
# test_recovery.py  baseline residual and crossings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comwilk import recovery


def test_residual_of_exponential_tail():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.44 - 0.055 * np.exp(-time / 2e-6)
    expected = 0.055 * np.exp(-4) / recovery.LSB_VOLTS
    assert recovery.residual_lsb(time, value, 8e-6, 0.44) == pytest.approx(expected, rel=1e-4)


def test_residual_sign_does_not_matter():
    time = np.array([0.0, 1.0])
    assert recovery.residual_lsb(time, [0.45, 0.45], 0.5, 0.44) == pytest.approx(
        recovery.residual_lsb(time, [0.43, 0.43], 0.5, 0.44))


def test_crossings_only_rising_after_start():
    time = np.arange(8.0)
    value = np.array([0, 2, 0, 2, 2, 0, 2, 0.0])
    assert recovery.crossings_above(time, value, 1.0, 2.0) == [3.0, 6.0]


def test_instant_outside_waveform_fails():
    with pytest.raises(ValueError):
        recovery.residual_lsb([0.0, 1.0], [0.0, 0.0], 2.0, 0.0)


def test_rising_baseline_crosses_a_threshold_that_is_not_renewed():
    time = np.linspace(0, 8e-6, 8001)
    value = 0.44 - 0.02 * np.exp(-time / 3e-6)
    # renewed every 320 ns the rise per period stays under 3 LSB
    assert recovery.rearm_crossings(time, value, 0.0) == 0
    # without re-zeroing the 20 mV rise crosses once
    assert recovery.rearm_crossings(time, value, 0.0, fast_period=1.0, slow_period=1.0) == 1


def test_step_above_threshold_is_counted_once():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time > 0.1e-6, 0.45, 0.44)
    assert recovery.rearm_crossings(time, value, 0.0, fast_period=1.0, slow_period=1.0) == 1

# ----------------------------------------------------------------------------
# test_noise.py  ENC integration
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comwilk import noise


def test_flat_band_integrates_to_known_rms():
    # 100 nV/rtHz flat over 1 MHz is 100 uV rms
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 100e-9)
    assert noise.integrated_rms(frequency, density) == pytest.approx(100e-6, rel=1e-9)


def test_enc_scales_with_gain():
    frequency = np.logspace(3, 10, 141)
    density = 50e-9 / np.sqrt(1 + (frequency / 40e6) ** 2)
    rms = noise.integrated_rms(frequency, density)
    # one-pole roll-off: rms = density * sqrt(pi/2 * corner)
    assert rms == pytest.approx(50e-9 * np.sqrt(np.pi / 2 * 40e6), rel=0.02)
    gain = 12e-6
    assert noise.enc_electrons(frequency, density, gain) == pytest.approx(rms / gain)
    assert noise.enc_electrons(frequency, density, 2 * gain) == pytest.approx(rms / gain / 2)


@pytest.mark.parametrize("frequency, density, gain", [
    ([1, 2, 3], [1, 1], 1e-6),
    ([3, 2, 1], [1, 1, 1], 1e-6),
    ([1, 2, 3], [1, -1, 1], 1e-6),
    ([1, 2, 3], [1, 1, 1], 0.0),
    ([1, 2, 3], [1, 1, 1], -1e-6),
])
def test_bad_spectrum_fails(frequency, density, gain):
    with pytest.raises(ValueError):
        noise.enc_electrons(np.array(frequency, float), np.array(density, float), gain)

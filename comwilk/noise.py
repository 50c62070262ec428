# ----------------------------------------------------------------------------
# noise.py  ENC from an ngspice .noise spectrum
# ----------------------------------------------------------------------------

import numpy as np

ELECTRON = 1.602176634e-19


def integrated_rms(frequency, density):
    """RMS value of a one-sided density (unit per root hertz), trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("the spectrum needs at least two points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("non-finite value in the spectrum")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if np.any(density < 0):
        raise ValueError("negative noise density")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def enc_electrons(frequency, density, gain_v_per_electron):
    """Equivalent noise charge: integrated output noise over the peak gain per electron.

    This is an estimate from a small-signal .noise run, since ngspice has
    no periodic noise analysis.
    """
    if not gain_v_per_electron > 0:
        raise ValueError("the gain per electron must be positive")
    return integrated_rms(frequency, density) / gain_v_per_electron

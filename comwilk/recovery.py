# ----------------------------------------------------------------------------
# recovery.py  baseline residual and threshold crossings
# ----------------------------------------------------------------------------

import numpy as np

LSB_VOLTS = 0.36 / 256
RECOVERY_DELAY = 8e-6             # back within 2 LSB of baseline by then


def value_at(time, value, instant):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant:g} s lies outside the waveform")
    return float(np.interp(instant, time, value))


def residual_lsb(time, value, instant, baseline, lsb=LSB_VOLTS):
    """Distance from the baseline at an instant, in LSB."""
    return abs(value_at(time, value, instant) - baseline) / lsb


def crossings_above(time, value, threshold, start):
    """Instants after start where the waveform rises through threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= start
    above = value > threshold
    rising = np.flatnonzero(after[1:] & above[1:] & ~above[:-1]) + 1
    return [float(time[index]) for index in rising]


def rearm_crossings(time, value, rearm, lsb=LSB_VOLTS, steps=3,
                    fast_period=320e-9, fast_window=5.12e-6, slow_period=2.56e-6):
    """Threshold crossings after the channel re-arms on a recovering baseline.

    The threshold is sampled at re-arm and again at every re-zero (every
    fast_period within fast_window of re-arm, then every slow_period), each
    time steps LSB above the output.  A re-zero that finds the output above
    the old threshold counts as a crossing, as the channel would take it
    for a hit.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    threshold = value_at(time, value, rearm) + steps * lsb
    next_zero = rearm + fast_period
    above = False
    count = 0
    for instant, level in zip(time, value):
        if instant <= rearm:
            continue
        if instant >= next_zero:
            if level > threshold and not above:
                count += 1
            threshold = level + steps * lsb
            above = False
            next_zero += fast_period if next_zero - rearm < fast_window else slow_period
            continue
        if level > threshold and not above:
            count += 1
        above = level > threshold
    return count

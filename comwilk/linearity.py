# ----------------------------------------------------------------------------
# linearity.py  straight-line fit, INL and gain ratio
# ----------------------------------------------------------------------------

import numpy as np


def _checked(x, y, minimum=3):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("charge and value lists must be one-dimensional and equal in length")
    if x.size < minimum:
        raise ValueError(f"a linearity fit needs at least {minimum} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite value in a linearity fit")
    if np.ptp(x) == 0:
        raise ValueError("all charges are equal")
    return x, y


def fit_line(x, y):
    """Least-squares line y = slope * x + offset."""
    x, y = _checked(x, y)
    slope, offset = np.polyfit(x, y, 1)
    return slope, offset


def inl_percent_fs(x, y):
    """Largest deviation from the best-fit line, in percent of the fitted full scale.

    Full scale is the span of the fitted line over the charges given.
    """
    x, y = _checked(x, y)
    slope, offset = np.polyfit(x, y, 1)
    span = abs(slope) * np.ptp(x)
    if span == 0:
        raise ValueError("the fitted line is flat")
    residual = y - (slope * x + offset)
    return 100.0 * np.max(np.abs(residual)) / span


def _slope(x, y):
    x, y = _checked(x, y, minimum=2)
    return np.polyfit(x, y, 1)[0]


def gain_ratio(x_high, y_high, x_low, y_low):
    """Ratio of the high-gain slope over the low-gain slope, two points or more a range."""
    slope_high = _slope(x_high, y_high)
    slope_low = _slope(x_low, y_low)
    if slope_low == 0:
        raise ValueError("the low-gain slope is zero")
    return slope_high / slope_low

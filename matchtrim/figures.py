"""Single figures made from several measured values."""

import numpy as np


def spread_pct(values):
    """Spread of a sweep: 100 (max - min) / mean, never signed."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs two or more finite values")
    if values.mean() <= 0:
        raise ValueError("a spread is taken of positive amplitudes")
    return float(100 * (values.max() - values.min()) / values.mean())


def error_pct(value, reference):
    """Absolute difference from a reference, in percent of the reference."""
    if not (np.isfinite(value) and np.isfinite(reference)) or reference <= 0:
        raise ValueError("an error is taken against a positive, finite reference")
    return float(100 * abs(value - reference) / reference)


def farthest(values, target):
    """The value farthest from the target, with its sign kept."""
    values = np.asarray(values, float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values - target))])

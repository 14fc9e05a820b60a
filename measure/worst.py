"""Worst of several figures."""

import numpy as np

from measure import MeasureError


def _values(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is NaN or infinite")
    return values


def largest_magnitude(values):
    return float(np.max(np.abs(_values(values))))


def smallest(values):
    return float(np.min(_values(values)))


def largest(values):
    return float(np.max(_values(values)))

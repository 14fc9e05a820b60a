"""Figures of a code sweep and of the model's agreement with the transistors."""

import numpy as np

from measure import MeasureError
from measure.checks import finite_values

# the 7-bit fc code (fc6 is the range bit) and the 5-bit Q code (q4 selects the damping OTA's segments)
FC_CODES = 128
Q_CODES = 32
# centre frequencies that the fc code must reach in steps of at most 4%
FC_BAND_HZ = (1e6, 4e6)


def smallest_step_pct(values):
    """Smallest rise between neighbouring codes, in percent of the lower one; a fall is negative."""
    values = finite_values(values, "code sweep")
    if values.size < 2:
        raise MeasureError("a code sweep needs two codes or more")
    if np.any(values <= 0):
        raise MeasureError("a code sweep of f_c holds a value that is not positive")
    return float(np.min(100 * (values[1:] / values[:-1] - 1)))


def largest_step_in_band_pct(values, low, high):
    """Largest step between neighbouring codes whose span meets the band from LOW to HIGH, in percent.

    A step is the ratio of the higher of the two values to the lower, so that a fall counts as much
    as a rise. A step that straddles an edge of the band counts, since a centre inside the band
    falls between its two codes.
    """
    values = finite_values(values, "code sweep")
    if values.size < 2:
        raise MeasureError("a code sweep needs two codes or more")
    if np.any(values <= 0):
        raise MeasureError("a code sweep of f_c holds a value that is not positive")
    if not 0 < low < high:
        raise MeasureError(f"the band {low} to {high} is empty")
    lower = np.minimum(values[1:], values[:-1])
    upper = np.maximum(values[1:], values[:-1])
    inside = (upper >= low) & (lower <= high)
    if not np.any(inside):
        raise MeasureError(f"no step of the code sweep lies in the band from {low:g} to {high:g}")
    return float(np.max(100 * (upper[inside] / lower[inside] - 1)))


def smallest_rise(values):
    """Smallest rise between neighbouring codes, in the values' own unit; a fall is negative."""
    values = finite_values(values, "code sweep")
    if values.size < 2:
        raise MeasureError("a code sweep needs two codes or more")
    return float(np.min(np.diff(values)))


def error_pct(model, reference):
    """Absolute error of the model against the reference, in percent of the reference."""
    model, reference = (finite_values([value], name)[0] for value, name in ((model, "model"), (reference, "reference")))
    if reference == 0:
        raise MeasureError("the reference is zero")
    return float(100 * abs(model - reference) / abs(reference))

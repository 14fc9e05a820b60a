"""Figures of a code sweep and of the model's agreement with the transistors."""

import numpy as np

from measure import MeasureError
from measure.checks import finite_values


def smallest_step_pct(values):
    """Smallest rise between neighbouring codes, in percent of the lower one; a fall is negative."""
    values = finite_values(values, "code sweep")
    if values.size < 2:
        raise MeasureError("a code sweep needs two codes or more")
    if np.any(values <= 0):
        raise MeasureError("a code sweep of f_c holds a value that is not positive")
    return float(np.min(100 * (values[1:] / values[:-1] - 1)))


def error_pct(model, reference):
    """Absolute error of the model against the reference, in percent of the reference."""
    model, reference = (finite_values([value], name)[0] for value, name in ((model, "model"), (reference, "reference")))
    if reference == 0:
        raise MeasureError("the reference is zero")
    return float(100 * abs(model - reference) / abs(reference))

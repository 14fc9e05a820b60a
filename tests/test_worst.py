import numpy as np
import pytest

from measure import MeasureError
from measure.worst import largest, largest_magnitude, smallest


@pytest.mark.parametrize("values", [[12.5, -48.0, 31.0], [31.0, -48.0, 12.5], [-48.0, 31.0, 12.5]])
def test_largest_magnitude_in_any_order(values):
    assert largest_magnitude(values) == 48.0


@pytest.mark.parametrize("values", [[61.2, 55.4, 72.0], [72.0, 55.4, 61.2], [55.4, 72.0, 61.2]])
def test_smallest_in_any_order(values):
    assert smallest(values) == 55.4


@pytest.mark.parametrize("values", [[0.61, 0.55, 0.72], [0.72, 0.55, 0.61], [0.55, 0.72, 0.61]])
def test_largest_in_any_order(values):
    assert largest(values) == 0.72


@pytest.mark.parametrize("pick", [largest, largest_magnitude, smallest])
def test_empty_refused(pick):
    with pytest.raises(MeasureError, match="no values"):
        pick([])


@pytest.mark.parametrize("pick", [largest, largest_magnitude, smallest])
def test_nan_refused(pick):
    with pytest.raises(MeasureError, match="NaN"):
        pick([61.2, np.nan, 55.4])

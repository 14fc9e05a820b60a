import numpy as np
import pytest

from measure import MeasureError
from measure.codes import error_pct, smallest_step_pct


def test_smallest_step_of_a_power_law():
    # f_c of I^0.85 with I = 5 + code units: the last step is the smallest
    fc = (5 + np.arange(64)) ** 0.85
    assert smallest_step_pct(fc) == pytest.approx(100 * ((68 / 67) ** 0.85 - 1), rel=1e-9)


@pytest.mark.parametrize("where", [0, 31, 62])
def test_flat_step_found_anywhere(where):
    fc = np.arange(1.0, 65.0)
    fc[where + 1] = fc[where]
    assert smallest_step_pct(fc) == 0.0


def test_fall_is_negative():
    assert smallest_step_pct([1.0, 2.0, 1.8, 3.0]) == pytest.approx(-10.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan, 2.0], [1.0, 0.0, 2.0], []])
def test_bad_sweep_refused(values):
    with pytest.raises(MeasureError):
        smallest_step_pct(values)


@pytest.mark.parametrize("model, reference, error", [(2.06, 2.0, 3.0), (1.94, 2.0, 3.0), (2.0, 2.0, 0.0)])
def test_error_either_side(model, reference, error):
    assert error_pct(model, reference) == pytest.approx(error)


@pytest.mark.parametrize("model, reference", [(np.nan, 2.0), (2.0, np.inf), (2.0, 0.0)])
def test_bad_error_refused(model, reference):
    with pytest.raises(MeasureError):
        error_pct(model, reference)

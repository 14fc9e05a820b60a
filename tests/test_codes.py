import numpy as np
import pytest

from measure import MeasureError
from measure.codes import error_pct, largest_step_in_band_pct, smallest_rise, smallest_step_pct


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


def two_range_sweep():
    # f_c of I^0.9 over two ranges of a 6-bit code: (20 + code) / 2 units, then 43 + code units
    current = np.concatenate([(20 + np.arange(64)) / 2, 43 + np.arange(64)])
    return 0.1 * current ** 0.9


def test_largest_step_in_band_of_two_ranges():
    fc = two_range_sweep()
    steps = 100 * (fc[1:] / fc[:-1] - 1)
    # the first step that reaches 1 MHz, at (20 + code) / 2 units, is the largest in the band
    first = np.flatnonzero(fc[1:] >= 1.0)[0]
    assert largest_step_in_band_pct(fc, 1.0, 4.0) == pytest.approx(steps[first], rel=1e-12)
    assert steps[first] > max(steps[63], steps[first + 1])


def test_step_straddling_the_band_edge_counts():
    assert largest_step_in_band_pct([0.9, 1.1, 1.12, 1.14], 1.0, 4.0) == pytest.approx(100 * (1.1 / 0.9 - 1))
    assert largest_step_in_band_pct([3.9, 3.92, 4.4], 1.0, 4.0) == pytest.approx(100 * (4.4 / 3.92 - 1))


def test_fall_counts_as_a_step():
    assert largest_step_in_band_pct([2.0, 2.02, 1.9, 2.04], 1.0, 4.0) == pytest.approx(100 * (2.04 / 1.9 - 1))


def test_band_outside_the_sweep_refused():
    with pytest.raises(MeasureError, match="band"):
        largest_step_in_band_pct([0.5, 0.6, 0.7], 1.0, 4.0)


@pytest.mark.parametrize("values", [[2.0], [2.0, np.nan, 2.1], [2.0, 0.0, 2.1], []])
def test_bad_band_sweep_refused(values):
    with pytest.raises(MeasureError):
        largest_step_in_band_pct(values, 1.0, 4.0)


def test_smallest_rise_in_either_order():
    assert smallest_rise([1.0, 3.0, 3.5, 6.0]) == pytest.approx(0.5)
    assert smallest_rise([1.0, 1.5, 4.0, 6.0]) == pytest.approx(0.5)


def test_smallest_rise_of_a_fall_is_negative():
    assert smallest_rise([1.0, 3.0, 2.5, 6.0]) == pytest.approx(-0.5)


@pytest.mark.parametrize("values", [[1.0], [1.0, np.inf, 2.0], []])
def test_bad_rise_sweep_refused(values):
    with pytest.raises(MeasureError):
        smallest_rise(values)

import math

import pytest

from measure import MeasureError
from measure.linearity import compression_point, dynamic_range_db, first_crossing, level_point, sine_rms, small_signal

AMPLITUDES = (0.05, 0.1, 0.2, 0.4, 0.8)


def third_order(amplitude):
    # HD3 of a weak cubic, 40 dB a decade, -60 dBc at 0.1 Vpp, so -40 dBc at 0.1 sqrt(10)
    return -60 + 40 * math.log10(amplitude / 0.1)


def test_hd3_level_lands_on_the_cubic():
    curve = [(amplitude, third_order(amplitude)) for amplitude in AMPLITUDES]
    assert level_point(curve, -40) == pytest.approx(0.1 * math.sqrt(10), rel=1e-9)


def test_hd3_level_between_unevenly_spaced_points():
    curve = [(amplitude, third_order(amplitude)) for amplitude in (0.01, 0.13, 0.7)]
    assert level_point(curve, -40) == pytest.approx(0.1 * math.sqrt(10), rel=1e-9)


def test_level_on_a_grid_point():
    curve = [(0.1, -60.0), (0.2, -40.0), (0.4, -30.0)]
    assert level_point(curve, -40) == pytest.approx(0.2, rel=1e-12)


def test_first_of_several_crossings():
    # HD3 that rises through -40 dBc, dips back under it and rises again
    curve = [(0.1, -56.0), (0.2, -44.0), (0.4, -36.0), (0.6, -43.0), (1.0, -30.0)]
    assert level_point(curve, -40) == pytest.approx(math.sqrt(0.2 * 0.4), rel=1e-12)


def test_compression_after_expansion():
    # the gain rises by 2 dB before it falls, and the 1 dB point is taken against the smallest amplitude
    curve = [(0.01, 1.0), (0.1, 1.2), (0.3, 3.0), (0.6, 0.5), (1.2, -0.5), (1.6, -4.0)]
    assert compression_point(curve) == pytest.approx(math.sqrt(0.6 * 1.2), rel=1e-12)


@pytest.mark.parametrize("order", [lambda points: points, lambda points: points[::-1],
                                   lambda points: [points[index] for index in (3, 0, 4, 2, 1)]])
def test_compression_whatever_the_order_of_the_points(order):
    curve = [(0.01, 6.0), (0.1, 5.9), (0.2, 5.5), (0.4, 4.5), (0.8, 2.5)]
    assert small_signal(order(curve)) == 6.0
    assert compression_point(order(curve)) == pytest.approx(math.sqrt(0.2 * 0.4), rel=1e-12)


def test_falling_and_rising_are_not_the_same_crossing():
    curve = [(0.1, 0.0), (0.2, -2.0), (0.4, 2.0)]
    assert first_crossing(curve, -1.0, rising=False) == pytest.approx(math.sqrt(0.1 * 0.2), rel=1e-12)
    assert first_crossing(curve, 1.0, rising=True) == pytest.approx(0.4 * (0.2 / 0.4) ** 0.25, rel=1e-12)


def test_dynamic_range_of_a_known_sine():
    # 2 sqrt(2) Vpp is 1 V rms, 60 dB over 1 mV rms
    assert sine_rms(2 * math.sqrt(2)) == pytest.approx(1.0, rel=1e-12)
    assert dynamic_range_db(2 * math.sqrt(2), 1e-3) == pytest.approx(60.0, abs=1e-9)
    assert dynamic_range_db(0.4, 200e-6) == pytest.approx(20 * math.log10(0.4 / (2 * math.sqrt(2)) / 200e-6), abs=1e-9)


def test_never_reaching_the_level_fails():
    curve = [(amplitude, third_order(amplitude)) for amplitude in (0.05, 0.1, 0.2)]
    with pytest.raises(MeasureError, match="never reaches -40"):
        level_point(curve, -40)


def test_gain_that_never_compresses_fails():
    with pytest.raises(MeasureError, match="never reaches"):
        compression_point([(0.01, 6.0), (0.1, 6.0), (1.0, 5.5)])


def test_curve_already_at_the_level_fails():
    with pytest.raises(MeasureError, match="already at -40"):
        level_point([(0.1, -38.0), (0.2, -30.0)], -40)


@pytest.mark.parametrize("curve, message", [
    ([(0.1, -60.0), (0.2, None), (0.4, -30.0)], "not a finite number"),
    ([(0.1, -60.0), (0.2, "-45.0"), (0.4, -30.0)], "not a finite number"),
    ([(0.1, -60.0), (0.2, float("nan")), (0.4, -30.0)], "not a finite number"),
    ([(0.1, -60.0), (None, -45.0), (0.4, -30.0)], "not a finite number"),
    ([(0.1, -60.0), (0.0, -45.0), (0.4, -30.0)], "not positive"),
    ([(0.1, -60.0), (0.2, -45.0), (0.2, -44.0), (0.4, -30.0)], "given twice"),
    ([(0.1, -30.0)], "needs two or more"),
])
def test_missing_or_garbled_point_fails(curve, message):
    with pytest.raises(MeasureError, match=message):
        level_point(curve, -40)


@pytest.mark.parametrize("amplitude, noise", [(0.4, 0.0), (0.0, 1e-4), (0.4, float("nan")), (None, 1e-4)])
def test_dynamic_range_refuses_a_bad_figure(amplitude, noise):
    with pytest.raises(MeasureError, match="not a positive number"):
        dynamic_range_db(amplitude, noise)

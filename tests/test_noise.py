import numpy as np
import pytest

from measure import MeasureError
from measure.noise import integrated_rms

FREQ = np.logspace(5, 8, 31)


def test_flat_density():
    density = np.full(FREQ.size, 20e-9)
    expected = 20e-9 * np.sqrt(3e6)
    assert integrated_rms(FREQ, density, 1e6, 4e6) == pytest.approx(expected, rel=1e-12)


def test_flicker_density():
    # S = K^2 / f integrates to K^2 ln(f_high / f_low)
    k = 30e-6
    density = k / np.sqrt(FREQ)
    expected = k * np.sqrt(np.log(4))
    assert integrated_rms(FREQ, density, 1e6, 4e6) == pytest.approx(expected, rel=1e-9)


def test_rising_density_between_grid_points():
    # S = c f^2 integrates to c (b^3 - a^3) / 3
    c = 1e-30
    density = np.sqrt(c) * FREQ
    a, b = 1.07e6, 3.93e6
    expected = np.sqrt(c * (b**3 - a**3) / 3)
    assert integrated_rms(FREQ, density, a, b) == pytest.approx(expected, rel=1e-9)


def test_flicker_plus_flat_on_dense_grid():
    freq = np.logspace(5, 8, 301)
    density = np.sqrt((20e-9) ** 2 + (30e-6) ** 2 / freq)
    expected = np.sqrt((20e-9) ** 2 * 3e6 + (30e-6) ** 2 * np.log(4))
    assert integrated_rms(freq, density, 1e6, 4e6) == pytest.approx(expected, rel=1e-4)


def test_band_beyond_sweep_refused():
    # ngspice's dec 10 1meg 4meg stops at 3.98 MHz
    freq = 1e6 * 10 ** (np.arange(7) / 10)
    with pytest.raises(MeasureError, match="not inside the sweep"):
        integrated_rms(freq, np.full(freq.size, 20e-9), 1e6, 4e6)


def test_band_below_sweep_refused():
    with pytest.raises(MeasureError, match="not inside the sweep"):
        integrated_rms(FREQ, np.full(FREQ.size, 20e-9), 5e4, 4e6)


def test_negative_density_refused():
    density = np.full(FREQ.size, 20e-9)
    density[12] = -1e-9
    with pytest.raises(MeasureError, match="negative"):
        integrated_rms(FREQ, density, 1e6, 4e6)


def test_nan_density_refused():
    density = np.full(FREQ.size, 20e-9)
    density[12] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        integrated_rms(FREQ, density, 1e6, 4e6)


def test_empty_band_refused():
    with pytest.raises(MeasureError, match="empty"):
        integrated_rms(FREQ, np.full(FREQ.size, 20e-9), 4e6, 1e6)

import numpy as np
import pytest

from measure import MeasureError
from measure.coupler import corner

FREQ = np.logspace(-2, 8, 201)


def shelf(freq, plateau, pole):
    s = 2j * np.pi * freq
    return plateau + (1 - plateau) / (1 + s / (2 * np.pi * pole))


@pytest.mark.parametrize("plateau, pole", [(0.35, 3e3), (0.2, 12e3), (0.5, 40.0)])
def test_known_pole(plateau, pole):
    assert corner(FREQ, shelf(FREQ, plateau, pole)) == pytest.approx(pole, rel=5e-3)


def test_sweep_starting_above_pole_refused():
    freq = np.logspace(4, 8, 81)
    with pytest.raises(MeasureError, match="above the pole"):
        corner(freq, shelf(freq, 0.35, 3e3))


def test_sweep_ending_below_pole_refused():
    freq = np.logspace(-2, 2, 81)
    with pytest.raises(MeasureError, match="no pole"):
        corner(freq, shelf(freq, 0.35, 3e3))


def test_no_coupler_refused():
    with pytest.raises(MeasureError, match="no pole"):
        corner(FREQ, np.full(FREQ.size, 0.35 + 0j))


def test_pole_just_above_the_sweep_start():
    # at 0 C the pole sits a little over a decade above the 10 mHz start
    assert corner(FREQ, shelf(FREQ, 0.35, 0.27)) == pytest.approx(0.27, rel=5e-3)

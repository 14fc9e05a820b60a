"""Corner of the coupler high-pass from an input to a floating gate."""

import numpy as np

from measure import MeasureError
from measure.checks import falling_crossings, log_interpolate, sweep

STEP_MINIMUM = 0.05
FLATNESS_LIMIT = 0.05


def corner(freq, h):
    freq, h = sweep(freq, h, "h")
    h_low = h[0]
    h_top = h[-1]

    # a pole inside the sweep
    step = abs(h_low - h_top)
    if step < STEP_MINIMUM * abs(h_low):
        raise MeasureError(f"the response falls by {step / abs(h_low):.3f} of its low value, no pole in the sweep")

    # flat over the lowest decade
    if freq[-1] < 10 * freq[0]:
        raise MeasureError("the sweep spans less than a decade")
    lowest_decade = np.abs(h[freq <= 10 * freq[0]])
    if (lowest_decade.max() - lowest_decade.min()) > FLATNESS_LIMIT * abs(h_low):
        raise MeasureError("|h| is not flat over the lowest decade, the sweep starts near or above the pole")

    # the last point sits on h_top itself, at minus infinity dB
    with np.errstate(divide="ignore"):
        distance_db = 20 * np.log10(np.abs(h - h_top))
    level_db = 20 * np.log10(step / np.sqrt(2))
    crossings = falling_crossings(distance_db, level_db)
    if crossings.size == 0:
        raise MeasureError("the response never falls to the corner level")
    return log_interpolate(freq, distance_db, crossings[0], level_db)

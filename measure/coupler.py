"""Corner of the coupler high-pass from an input to a floating gate."""

import numpy as np

from measure import MeasureError
from measure.checks import falling_crossings, log_interpolate, sweep

STEP_MINIMUM = 0.05


def corner(freq, h):
    """Pole of h = a + (1 - a) / (1 + s / w_p), where the phase of h - a falls through -45 degrees.

    The phase needs no flat low end, so a pole just above the start of the sweep is still read
    exactly, as at 0 C where the pseudo-resistors are largest.
    """
    freq, h = sweep(freq, h, "h")
    h_low = h[0]
    h_top = h[-1]

    # a pole inside the sweep
    step = abs(h_low - h_top)
    if step < STEP_MINIMUM * abs(h_low):
        raise MeasureError(f"the response falls by {step / abs(h_low):.3f} of its low value, no pole in the sweep")
    if freq[-1] < 10 * freq[0]:
        raise MeasureError("the sweep spans less than a decade")

    # the last point sits on h_top itself, where the phase is undefined
    phase_deg = np.degrees(np.unwrap(np.angle(h[:-1] - h_top)))
    if phase_deg[0] <= -45:
        raise MeasureError(f"the phase of h - h_top starts at {phase_deg[0]:.1f} deg, the sweep starts above the pole")
    crossings = falling_crossings(phase_deg, -45.0)
    if crossings.size == 0:
        raise MeasureError("the response never reaches the corner")
    return log_interpolate(freq, phase_deg, crossings[0], -45.0)

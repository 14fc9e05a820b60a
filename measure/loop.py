"""Loop gain and phase margin."""

import numpy as np

from measure import MeasureError
from measure.checks import falling_crossings, finite_values, sweep

LOW_FREQUENCY_PHASE_LIMIT_DEG = 90.0


def loop_from_reference(h):
    """T = h / (1 - h), from h = T / (1 + T) seen at a reference that enters the loop's summing point."""
    h = finite_values(h, "h")
    if np.any(h == 1):
        raise MeasureError("h equals 1, the loop gain is infinite")
    return h / (1 - h)


def phase_margin(freq, t, start_limit_deg=LOW_FREQUENCY_PHASE_LIMIT_DEG):
    freq, t = sweep(freq, t, "loop gain", minimum_points=2)
    magnitude = np.abs(t)
    phase_deg = np.degrees(np.unwrap(np.angle(t)))

    # Negative feedback written as 1 + T starts near 0 deg. A start near 180 deg is
    # positive feedback, which is refused because 180 + phase would read as a margin.
    if abs(phase_deg[0]) > start_limit_deg:
        raise MeasureError(f"the loop gain starts at {phase_deg[0]:.1f} deg, not near 0 as negative feedback would")
    if magnitude[0] < 1:
        raise MeasureError("|T| is below 1 at the lowest frequency")

    crossings = falling_crossings(np.log(magnitude), 0.0)
    if crossings.size == 0:
        raise MeasureError("|T| never falls through 1 inside the sweep")

    margins = []
    for index in crossings:
        fraction = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
        phase_at_unity = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
        margins.append(180 + phase_at_unity)
    return float(min(margins))

"""Centre frequency, Q and peak gain of a second-order bandpass from an .ac sweep."""

import numpy as np

from measure import MeasureError
from measure.checks import falling_crossings, half_power_edges, log_interpolate, sweep

PEAK_PHASE_LIMIT_DEG = 45.0


def figures(freq, h):
    freq, h = sweep(freq, h, "h")
    magnitude_db = 20 * np.log10(np.abs(h))
    phase_deg = np.degrees(np.angle(h))

    # peak inside the sweep
    peak = int(np.argmax(magnitude_db))
    if peak == 0 or peak == freq.size - 1:
        raise MeasureError("the magnitude peak lies at an end of the sweep")

    # falling zero crossing of the phase, nearest the peak
    # A step of more than 90 deg is the wrap at 180 deg, which a bandpass with
    # right-half-plane poles shows in place of a zero crossing, so it is skipped.
    step = np.diff(phase_deg)
    crossings = falling_crossings(phase_deg, 0.0)
    crossings = crossings[np.abs(step[crossings]) < 90]
    if crossings.size == 0:
        raise MeasureError("the phase never falls through zero")
    if abs(phase_deg[peak]) > PEAK_PHASE_LIMIT_DEG:
        raise MeasureError(
            f"phase at the peak is {phase_deg[peak]:.1f} deg, not near 0 (inverted or unstable)"
        )
    nearest = crossings[np.argmin(np.abs(crossings - peak))]
    fc = log_interpolate(freq, phase_deg, nearest, 0.0)

    f_low, f_high = half_power_edges(freq, magnitude_db, peak)

    q = fc / (f_high - f_low)
    peak_gain_db = float(magnitude_db[peak])
    return fc, q, peak_gain_db

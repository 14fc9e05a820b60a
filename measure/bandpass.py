"""Centre frequency, Q and peak gain of a second-order bandpass from an .ac sweep."""

import numpy as np

from measure import MeasureError
from measure.checks import falling_crossings, log_interpolate, sweep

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

    # -3 dB edges on either side of the peak
    edge_db = magnitude_db[peak] - 10 * np.log10(2)
    below = np.flatnonzero(magnitude_db[:peak] < edge_db)
    above = np.flatnonzero(magnitude_db[peak:] < edge_db)
    if below.size == 0 or above.size == 0:
        raise MeasureError("a -3 dB edge lies outside the sweep")
    low = below[-1]
    high = peak + above[0] - 1
    f_low = log_interpolate(freq, magnitude_db, low, edge_db)
    f_high = log_interpolate(freq, magnitude_db, high, edge_db)

    q = fc / (f_high - f_low)
    peak_gain_db = float(magnitude_db[peak])
    return fc, q, peak_gain_db

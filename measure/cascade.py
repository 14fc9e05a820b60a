"""Centre, edges, gain, flatness and stopband of the fourth-order cascade from an .ac sweep.

The ideal is the Butterworth bandpass of order 4, the second-order Butterworth lowpass moved to
the band: |H|^2 = 1 / (1 + W^4) with W = (f^2 - f0^2) / (f B). With f0 the geometric mean of the
edges and B their difference, W is -1 and 1 at the edges, so the ideal has its -3 dB points there.
"""

import numpy as np

from measure import MeasureError
from measure.checks import half_power_edges, sweep

STOPBAND_FACTOR = 4.0
# points of the sweep between the edges, fewer of which cannot show the passband's shape
LEAST_PASSBAND_POINTS = 3


def butterworth_db(frequency_hz, centre_hz, bandwidth_hz):
    """Magnitude in dB of the fourth-order Butterworth bandpass, 0 dB at its centre."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    w = (frequency_hz**2 - centre_hz**2) / (frequency_hz * bandwidth_hz)
    return -10 * np.log10(1 + w**4)


def gain_at(frequency_hz, magnitude_db, at_hz, what):
    """Magnitude in dB at at_hz, linear in log f between the sweep's points."""
    if not frequency_hz[0] <= at_hz <= frequency_hz[-1]:
        raise MeasureError(
            f"{what} at {at_hz:g} Hz lies outside the sweep {frequency_hz[0]:g} to {frequency_hz[-1]:g} Hz"
        )
    return float(np.interp(np.log(at_hz), np.log(frequency_hz), magnitude_db))


def response_figures(frequency_hz, h):
    """Figures of the cascade's response h (differential output over differential input)."""
    frequency_hz, h = sweep(frequency_hz, h, "h")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("the response is zero at a point of the sweep")
    magnitude_db = 20 * np.log10(magnitude)

    peak = int(np.argmax(magnitude_db))
    if peak == 0 or peak == frequency_hz.size - 1:
        raise MeasureError("the response has no peak inside the sweep, its largest value lies at an end")
    low_hz, high_hz = half_power_edges(frequency_hz, magnitude_db, peak)
    centre_hz = float(np.sqrt(low_hz * high_hz))
    bandwidth_hz = high_hz - low_hz
    gain_db = gain_at(frequency_hz, magnitude_db, centre_hz, "the centre")

    inside = (frequency_hz > low_hz) & (frequency_hz < high_hz)
    if np.count_nonzero(inside) < LEAST_PASSBAND_POINTS:
        raise MeasureError(f"the sweep has fewer than {LEAST_PASSBAND_POINTS} points between the edges")
    measured = magnitude_db[inside] - gain_db
    ideal = butterworth_db(frequency_hz[inside], centre_hz, bandwidth_hz)
    deviation_db = float(np.max(np.abs(measured - ideal)))

    below = gain_at(frequency_hz, magnitude_db, centre_hz / STOPBAND_FACTOR, "a quarter of the centre")
    above = gain_at(frequency_hz, magnitude_db, centre_hz * STOPBAND_FACTOR, "four times the centre")
    attenuation_db = min(gain_db - below, gain_db - above)

    return {"centre_hz": centre_hz, "low_edge_hz": low_hz, "high_edge_hz": high_hz, "gain_db": gain_db,
            "deviation_db": deviation_db, "attenuation_db": float(attenuation_db)}

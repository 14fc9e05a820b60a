"""Input checks shared by the measurements."""

import numpy as np

from measure import MeasureError


def finite_values(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return values


def real_axis(values, name):
    # ngspice writes the scale of a complex plot as complex with a zero imaginary part
    values = finite_values(values, name)
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise MeasureError(f"{name} has a non-zero imaginary part")
        values = values.real
    return values.astype(float)


def sweep(freq, response, name="response", minimum_points=3):
    freq = real_axis(freq, "frequency")
    response = finite_values(response, name)
    if freq.size != response.size:
        raise MeasureError(f"frequency has {freq.size} points and {name} {response.size}")
    if freq.size < minimum_points:
        raise MeasureError(f"a sweep of {freq.size} points is too short")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    return freq, response


def log_interpolate(freq, values, index, level):
    """Frequency where values, linear between points index and index + 1 in log f, equal level."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    log_freq = np.log(freq[index]) + fraction * (np.log(freq[index + 1]) - np.log(freq[index]))
    return float(np.exp(log_freq))


def falling_crossings(values, level):
    """Indices i where values[i] >= level > values[i + 1]."""
    return np.flatnonzero((values[:-1] >= level) & (values[1:] < level))


def half_power_edges(freq, magnitude_db, peak):
    """Frequencies of the -3 dB points either side of the peak at index PEAK."""
    level = magnitude_db[peak] - 10 * np.log10(2)
    below = np.flatnonzero(magnitude_db[:peak] < level)
    above = np.flatnonzero(magnitude_db[peak:] < level)
    if below.size == 0:
        raise MeasureError("the low -3 dB edge lies below the sweep")
    if above.size == 0:
        raise MeasureError("the high -3 dB edge lies above the sweep")
    return log_interpolate(freq, magnitude_db, below[-1], level), log_interpolate(freq, magnitude_db, peak + above[0] - 1, level)


"""Integrated noise from a .noise density."""

import numpy as np

from measure import MeasureError
from measure.checks import sweep

BAND_EDGE_TOLERANCE = 1e-9


def _segment_integral(f1, f2, s1, s2, a, b):
    """Integral from a to b of the power density S, which passes through (f1, s1) and (f2, s2)."""
    if s1 > 0 and s2 > 0:
        # straight line in log-log: S = s1 (f / f1)^n
        n = np.log(s2 / s1) / np.log(f2 / f1)
        if np.isclose(n, -1.0, rtol=0, atol=1e-9):
            return s1 * f1 * np.log(b / a)
        return s1 * f1 / (n + 1) * ((b / f1) ** (n + 1) - (a / f1) ** (n + 1))

    # a zero density has no logarithm, so this segment is linear in S
    slope = (s2 - s1) / (f2 - f1)
    return (b - a) * (s1 + slope * ((a + b) / 2 - f1))


def integrated_rms(freq, density, f_low, f_high):
    freq, density = sweep(freq, density, "density", minimum_points=2)
    density = np.real_if_close(density)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasureError("a noise density must be real and not negative")
    if not f_low < f_high:
        raise MeasureError(f"the band {f_low} to {f_high} Hz is empty")

    # band inside the sweep, with room for the rounding of a printed sweep end
    if f_low < freq[0] * (1 - BAND_EDGE_TOLERANCE) or f_high > freq[-1] * (1 + BAND_EDGE_TOLERANCE):
        raise MeasureError(
            f"the band {f_low:g} to {f_high:g} Hz is not inside the sweep "
            f"{freq[0]:g} to {freq[-1]:g} Hz"
        )
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    power = density.astype(float) ** 2
    total = 0.0
    for index in range(freq.size - 1):
        a = max(f_low, freq[index])
        b = min(f_high, freq[index + 1])
        if a < b:
            total += _segment_integral(freq[index], freq[index + 1], power[index], power[index + 1], a, b)
    return float(np.sqrt(total))

"""Envelope of a tone and its settling time."""

import numpy as np

from measure import MeasureError
from measure.checks import finite_values
from measure.spectrum import samples_per_period


def envelope(t, v, f0):
    t = finite_values(t, "time")
    v = finite_values(v, "signal")
    if v.size != t.size:
        raise MeasureError(f"time has {t.size} samples and the signal {v.size}")
    period = samples_per_period(t, f0)
    count = (t.size - 1) // period
    if count < 1:
        raise MeasureError("the record is shorter than one period")

    # Each period ends on the sample that starts the next one, and the periods are
    # counted back from the last sample, so the last period ends on it.
    first = t.size - 1 - count * period
    periods = v[first:first + count * period].reshape(count, period)
    m = np.arange(period)
    amplitudes = 2 * np.abs(periods @ np.exp(-2j * np.pi * m / period)) / period
    end_times = t[first + period::period]
    return end_times, amplitudes


def settle_time(t, v, f0, reference, start, tolerance_db=1.0, tail_cycles=10):
    if not reference > 0:
        raise MeasureError(f"the reference amplitude must be positive, not {reference}")
    end_times, amplitudes = envelope(t, v, f0)
    if end_times[-1] < start:
        raise MeasureError("the record ends before the start time")
    if amplitudes.size < tail_cycles:
        raise MeasureError(f"the record holds {amplitudes.size} periods, fewer than the {tail_cycles} tail periods")

    with np.errstate(divide="ignore"):
        error_db = 20 * np.log10(amplitudes / reference)
    outside = np.abs(error_db) > tolerance_db
    if np.any(outside[-tail_cycles:]):
        raise MeasureError(f"the tone is not within {tolerance_db} dB of the reference over the last {tail_cycles} periods")

    late = outside & (end_times > start)
    if not np.any(late):
        return 0.0
    return float(end_times[np.flatnonzero(late)[-1]] - start)

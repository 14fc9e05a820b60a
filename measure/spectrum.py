"""Harmonics of a uniformly sampled transient record over whole periods."""

import numpy as np

from measure import MeasureError
from measure.checks import finite_values

STEP_SPREAD_LIMIT = 1e-6
PERIOD_SAMPLES_TOLERANCE = 1e-6

# ngspice's default vntol: a smaller tone is below what the transient resolves
TONE_FLOOR = 1e-6


def samples_per_period(t, f0):
    t = finite_values(t, "time")
    if t.size < 2:
        raise MeasureError("a record needs at least two samples")
    if f0 <= 0:
        raise MeasureError(f"f0 must be positive, not {f0}")

    step = np.diff(t)
    mean_step = (t[-1] - t[0]) / (t.size - 1)
    if mean_step <= 0 or (step.max() - step.min()) / mean_step > STEP_SPREAD_LIMIT:
        raise MeasureError("time steps are not uniform (linearize the record first)")

    samples = 1 / (f0 * mean_step)
    whole = round(samples)
    if whole <= 2:
        raise MeasureError(f"f0 is at or above the Nyquist frequency of a {mean_step:g} s step")
    if abs(samples - whole) > PERIOD_SAMPLES_TOLERANCE * samples:
        raise MeasureError(f"a period holds {samples:.6f} samples, not a whole number")
    return whole


def _window(t, v, f0, cycles):
    v = finite_values(v, "signal")
    if v.size != np.size(t):
        raise MeasureError(f"time has {np.size(t)} samples and the signal {v.size}")
    period = samples_per_period(t, f0)
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles}")
    length = int(cycles) * period
    if length > v.size:
        raise MeasureError(f"the record holds {v.size} samples, fewer than the {length} of the window")
    return v[-length:], period


def _amplitude(window, bin_index):
    # coherent single-bin DFT: 2/M |sum v_m exp(-j 2 pi k m / M)|
    m = np.arange(window.size)
    return 2 * abs(np.sum(window * np.exp(-2j * np.pi * bin_index * m / window.size))) / window.size


def harmonic(t, v, f0, cycles, order):
    window, period = _window(t, v, f0, cycles)
    if int(order) != order or order < 1 or 2 * order >= period:
        raise MeasureError(f"harmonic {order} is not between 1 and the Nyquist frequency")
    return _amplitude(window, int(order) * int(cycles))


def steady(t, v, f0, cycles, tolerance_db, floor=TONE_FLOOR):
    if int(cycles) != cycles or cycles < 2:
        raise MeasureError("a steadiness check needs at least two cycles")
    window, period = _window(t, v, f0, cycles)

    # whole halves, leaving out the middle period when cycles is odd
    half = int(cycles) // 2 * period
    first = _amplitude(window[:half], int(cycles) // 2)
    second = _amplitude(window[-half:], int(cycles) // 2)
    if min(first, second) < floor:
        raise MeasureError(f"no fundamental in the window (below {floor:g})")

    change_db = 20 * np.log10(second / first)
    if abs(change_db) > tolerance_db:
        raise MeasureError(f"the tone changes by {change_db:.3f} dB across the window, it is not steady")
    return change_db


def hd3_dbc(t, v, f0, cycles, tolerance_db=0.1):
    steady(t, v, f0, cycles, tolerance_db)
    first = harmonic(t, v, f0, cycles, 1)
    third = harmonic(t, v, f0, cycles, 3)
    if third <= 0:
        raise MeasureError("no third harmonic in the window")
    return float(20 * np.log10(third / first))


def gain_db(t, vin, vout, f0, cycles, tolerance_db=0.1):
    steady(t, vin, f0, cycles, tolerance_db)
    steady(t, vout, f0, cycles, tolerance_db)
    return float(20 * np.log10(harmonic(t, vout, f0, cycles, 1) / harmonic(t, vin, f0, cycles, 1)))


def rms_gain_db(t, vin, vout, f0, cycles):
    """Whole AC content of the output over that of the input, in the last whole periods.

    Unlike gain_db it asks for no steady tone, so that an output that oscillates at another
    frequency reads as a large gain and one that is dead reads as a small one.
    """
    rms_in, rms_out = (np.std(_window(t, v, f0, cycles)[0]) for v in (vin, vout))
    if rms_in < TONE_FLOOR:
        raise MeasureError(f"no input tone in the window (below {TONE_FLOOR:g} V rms)")
    if rms_out == 0:
        raise MeasureError("the output is exactly constant over the window")
    return float(20 * np.log10(rms_out / rms_in))

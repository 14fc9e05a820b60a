"""Linear range of a swept tone: the amplitude where a curve first reaches a level, and the dynamic range."""

import math

from measure import MeasureError


def curve_points(points):
    """(amplitude, value) pairs sorted by amplitude, every amplitude positive and once, every value a finite number."""
    checked = []
    for amplitude, value in points:
        for name, number in (("amplitude", amplitude), ("value", value)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise MeasureError(f"the point at amplitude {amplitude!r} has the {name} {number!r}, not a finite number")
        if amplitude <= 0:
            raise MeasureError(f"the amplitude {amplitude!r} is not positive")
        checked.append((float(amplitude), float(value)))
    checked.sort()
    if len(checked) < 2:
        raise MeasureError(f"{len(checked)} points, and a crossing needs two or more")
    repeated = sorted({first for (first, _), (second, _) in zip(checked, checked[1:]) if first == second})
    if repeated:
        raise MeasureError(f"the amplitudes {', '.join(f'{value:g}' for value in repeated)} are given twice")
    return checked


def first_crossing(points, level, rising):
    """Smallest amplitude at which the curve reaches level, going up (rising) or down through it.

    Between the last point short of the level and the first that reaches it, the value is taken as
    linear in the logarithm of the amplitude, where a harmonic or a compressing gain in dB is nearly
    straight. A curve that starts at the level or never reaches it has no crossing.
    """
    points = curve_points(points)
    reached = (lambda value: value >= level) if rising else (lambda value: value <= level)
    if reached(points[0][1]):
        raise MeasureError(f"the curve is already at {level:g} at its smallest amplitude, {points[0][0]:g}")
    for (low, below), (high, above) in zip(points, points[1:]):
        if reached(above):
            fraction = (level - below) / (above - below)
            return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
    raise MeasureError(f"the curve never reaches {level:g} up to its largest amplitude, {points[-1][0]:g}")


def small_signal(points):
    """The value at the smallest amplitude."""
    return curve_points(points)[0][1]


def compression_point(gain_db, drop_db=1.0):
    """Input amplitude where the gain has first fallen drop_db below the gain at the smallest amplitude."""
    return first_crossing(gain_db, small_signal(gain_db) - drop_db, rising=False)


def level_point(distortion_dbc, level_dbc):
    """Input amplitude where a harmonic first rises to level_dbc."""
    return first_crossing(distortion_dbc, level_dbc, rising=True)


def sine_rms(amplitude_vpp):
    return amplitude_vpp / (2 * math.sqrt(2))


def dynamic_range_db(amplitude_vpp, noise_vrms):
    """rms of a sine of amplitude_vpp peak to peak over an rms noise, in dB."""
    for name, value in (("amplitude", amplitude_vpp), ("noise", noise_vrms)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} {value!r} is not a positive number")
    return 20 * math.log10(sine_rms(amplitude_vpp) / noise_vrms)

import numpy as np
import pytest

from measure import MeasureError
from measure.settle import envelope, settle_time

F0 = 1e6
PERIOD = 1 / F0
T = np.arange(10001) * 10e-9
REFERENCE = 0.1


def tone(amplitude, t=T):
    return 0.8 + amplitude * np.sin(2 * np.pi * F0 * t + 0.4)


def test_envelope_of_steady_tone():
    end_times, amplitudes = envelope(T, tone(REFERENCE), F0)
    np.testing.assert_allclose(end_times, np.arange(1, 101) * PERIOD, rtol=1e-12)
    np.testing.assert_allclose(amplitudes, REFERENCE, rtol=1e-9)


def test_step_envelope_settles_at_known_time():
    amplitude = np.where(T < 40e-6, 0.3 * REFERENCE, REFERENCE)
    assert settle_time(T, tone(amplitude), F0, REFERENCE, start=10e-6) == pytest.approx(30e-6, rel=1e-9)


def test_overshoot_counts_as_outside():
    amplitude = np.where(T < 20e-6, 0.3, np.where(T < 35e-6, 1.5, 1.0)) * REFERENCE
    assert settle_time(T, tone(amplitude), F0, REFERENCE, start=5e-6) == pytest.approx(30e-6, rel=1e-9)


def test_exponential_growth_settles_within_one_period():
    # 1 - exp(-t / tau) reaches 1 dB below its final value at tau ln(1 / (1 - 10^(-1/20)))
    tau = 5e-6
    expected = tau * np.log(1 / (1 - 10 ** (-1 / 20)))
    measured = settle_time(T, tone(REFERENCE * (1 - np.exp(-T / tau))), F0, REFERENCE, start=0.0)
    assert abs(measured - expected) <= PERIOD


def test_never_outside_after_start():
    amplitude = np.where(T < 40e-6, 0.3 * REFERENCE, REFERENCE)
    assert settle_time(T, tone(amplitude), F0, REFERENCE, start=60e-6) == 0.0


def test_tone_still_growing_refused():
    amplitude = REFERENCE * (1 - np.exp(-T / 50e-6))
    with pytest.raises(MeasureError, match="last 10 periods"):
        settle_time(T, tone(amplitude), F0, REFERENCE, start=0.0)


def test_dying_tone_refused():
    amplitude = np.where(T < 95e-6, REFERENCE, 0.0)
    with pytest.raises(MeasureError, match="last 10 periods"):
        settle_time(T, tone(amplitude), F0, REFERENCE, start=0.0)


def test_record_ending_before_start_refused():
    with pytest.raises(MeasureError, match="before the start"):
        settle_time(T, tone(REFERENCE), F0, REFERENCE, start=200e-6)


def test_non_uniform_record_refused():
    t = T.copy()
    t[5000:] += 1e-9
    with pytest.raises(MeasureError, match="not uniform"):
        envelope(t, tone(REFERENCE, t), F0)

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import loop_from_reference, phase_margin

FREQ = np.logspace(0, 9, 901)
DC_GAIN = 1000.0
POLE_1 = 1e3
POLE_2 = 1e6


def two_pole(freq, dc_gain=DC_GAIN):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * POLE_1)) * (1 + s / (2 * np.pi * POLE_2)))


def two_pole_margin():
    # |T| = 1 solves (1 + u / p1^2)(1 + u / p2^2) = A0^2 for u = f^2
    a = 1 / (POLE_1**2 * POLE_2**2)
    b = 1 / POLE_1**2 + 1 / POLE_2**2
    c = 1 - DC_GAIN**2
    crossing = np.sqrt((-b + np.sqrt(b**2 - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossing / POLE_1) + np.arctan(crossing / POLE_2))


def test_two_pole_margin():
    expected = two_pole_margin()
    assert 45 < expected < 60
    assert phase_margin(FREQ, two_pole(FREQ)) == pytest.approx(expected, abs=0.05)


def test_reference_method_recovers_loop_gain():
    t = two_pole(FREQ)
    recovered = loop_from_reference(t / (1 + t))
    np.testing.assert_allclose(recovered, t, rtol=1e-9)
    assert phase_margin(FREQ, recovered) == pytest.approx(two_pole_margin(), abs=0.05)


def test_worst_of_two_crossings():
    # |T| falls through 1 near 200 Hz and again near 29 kHz, with the phase
    # flat at both crossings and moving between them from 2 to 4 kHz
    freq = np.logspace(0, 6, 1201)
    log_f = np.log10(freq)
    gain_db = np.interp(log_f, [0, 3, 4, 6], [20, -6, 6, -20])
    for early, late in [(-110.0, -140.0), (-140.0, -110.0)]:
        phase_deg = np.interp(log_f, [0, 2, 3.3, 3.6, 6], [0, early, early, late, late])
        t = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
        assert phase_margin(freq, t) == pytest.approx(40.0, abs=1e-9)


def test_no_crossing_in_sweep_refused():
    freq = np.logspace(0, 4, 401)
    with pytest.raises(MeasureError, match="never falls through 1"):
        phase_margin(freq, two_pole(freq))


def test_loop_gain_below_one_refused():
    with pytest.raises(MeasureError, match="below 1 at the lowest"):
        phase_margin(FREQ, two_pole(FREQ, dc_gain=0.5))


def test_positive_feedback_refused():
    with pytest.raises(MeasureError, match="not near 0"):
        phase_margin(FREQ, -two_pole(FREQ))


def test_unity_reference_transfer_refused():
    with pytest.raises(MeasureError, match="infinite"):
        loop_from_reference(np.array([0.5, 1.0 + 0j]))

import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import gain_db, harmonic, hd3_dbc, rms_gain_db, steady

F0 = 2e6
STEP = 1e-9
T = np.arange(20001) * STEP
AMPLITUDE = 0.05


def tone(t, amplitude, hd3_dbc_value=None, phase=0.3, offset=0.8):
    v = offset + amplitude * np.sin(2 * np.pi * F0 * t + phase)
    v += 0.2 * amplitude * np.sin(2 * 2 * np.pi * F0 * t)
    if hd3_dbc_value is not None:
        v += amplitude * 10 ** (hd3_dbc_value / 20) * np.sin(3 * 2 * np.pi * F0 * t + 1.1)
    return v


@pytest.mark.parametrize("expected", [-45.0, -30.0])
def test_known_hd3(expected):
    assert hd3_dbc(T, tone(T, AMPLITUDE, expected), F0, 20) == pytest.approx(expected, abs=1e-6)


def test_harmonic_amplitudes():
    v = tone(T, AMPLITUDE, -30.0)
    assert harmonic(T, v, F0, 20, 1) == pytest.approx(AMPLITUDE, rel=1e-9)
    assert harmonic(T, v, F0, 20, 2) == pytest.approx(0.2 * AMPLITUDE, rel=1e-9)
    assert harmonic(T, v, F0, 20, 3) == pytest.approx(AMPLITUDE * 10 ** (-30 / 20), rel=1e-9)


def test_only_last_periods_count():
    v = tone(T, AMPLITUDE, -45.0)
    v[: T.size // 2] = 1.7
    assert hd3_dbc(T, v, F0, 20) == pytest.approx(-45.0, abs=1e-6)


def test_known_gain():
    vin = tone(T, AMPLITUDE)
    vout = tone(T, AMPLITUDE * 10 ** (6.0 / 20), phase=-1.2, offset=0.9)
    assert gain_db(T, vin, vout, F0, 20) == pytest.approx(6.0, abs=1e-6)
    assert gain_db(T, vout, vin, F0, 20) == pytest.approx(-6.0, abs=1e-6)


def test_non_coherent_window_refused():
    with pytest.raises(MeasureError, match="whole number"):
        hd3_dbc(T, tone(T, AMPLITUDE, -45.0), 2.1e6, 20)


def test_non_uniform_grid_refused():
    rng = np.random.default_rng(1)
    t = T + rng.uniform(-1e-4, 1e-4, T.size) * STEP
    with pytest.raises(MeasureError, match="not uniform"):
        hd3_dbc(t, tone(t, AMPLITUDE, -45.0), F0, 20)


def test_growing_tone_refused():
    v = tone(T, AMPLITUDE * (1 + T / 100e-6), -45.0)
    with pytest.raises(MeasureError, match="not steady"):
        hd3_dbc(T, v, F0, 20)


def test_decaying_output_refused_in_gain():
    vout = tone(T, AMPLITUDE * np.exp(-T / 200e-6))
    with pytest.raises(MeasureError, match="not steady"):
        gain_db(T, tone(T, AMPLITUDE), vout, F0, 20)


def test_steady_tolerance():
    v = tone(T, AMPLITUDE * (1 + T / 100e-6), offset=0.0)
    # the mean amplitude grows from 1.125 over the first half to 1.175 over the second
    assert steady(T, v, F0, 20, tolerance_db=1.0) == pytest.approx(20 * np.log10(1.175 / 1.125), abs=1e-3)


def test_record_shorter_than_window_refused():
    with pytest.raises(MeasureError, match="fewer than"):
        hd3_dbc(T, tone(T, AMPLITUDE, -45.0), F0, 50)


def test_silent_output_refused():
    with pytest.raises(MeasureError, match="no fundamental"):
        hd3_dbc(T, np.full(T.size, 0.8), F0, 20)


def test_harmonic_above_nyquist_refused():
    with pytest.raises(MeasureError, match="Nyquist"):
        harmonic(T, tone(T, AMPLITUDE), F0, 20, 250)


def test_rms_gain_of_a_clean_tone():
    vin = tone(T, AMPLITUDE)
    vout = tone(T, 2 * AMPLITUDE, offset=0.75)
    assert rms_gain_db(T, vin, vout, F0, 20) == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_rms_gain_counts_an_oscillation_at_another_frequency():
    vin = 0.8 + AMPLITUDE * np.sin(2 * np.pi * F0 * T)
    vout = 0.8 + AMPLITUDE * np.sin(2 * np.pi * F0 * T) + 10 * AMPLITUDE * np.sin(2 * np.pi * 2.3e6 * T)
    assert rms_gain_db(T, vin, vout, F0, 8) > 19
    assert rms_gain_db(T, vout, vin, F0, 8) < -19


def test_rms_gain_without_input_refused():
    with pytest.raises(MeasureError):
        rms_gain_db(T, np.full(T.size, 0.8), tone(T, AMPLITUDE), F0, 20)

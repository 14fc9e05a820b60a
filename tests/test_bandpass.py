import numpy as np
import pytest

from measure import MeasureError
from measure.bandpass import figures

FREQ = np.logspace(5, 8, 601)


def biquad(freq, fc, q, gain, damping_sign=1):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * fc
    return s * (w0 / q) * gain / (s**2 + damping_sign * s * w0 / q + w0**2)


@pytest.mark.parametrize(
    "fc, q, gain",
    [(1.3e6, 2.0, 2.0), (3.7e6, 0.9, 0.5), (2.2e6, 5.5, 1.7)],
)
def test_known_biquads(fc, q, gain):
    measured_fc, measured_q, peak_gain_db = figures(FREQ, biquad(FREQ, fc, q, gain))
    assert measured_fc == pytest.approx(fc, rel=1e-3)
    assert measured_q == pytest.approx(q, rel=5e-3)
    assert peak_gain_db == pytest.approx(20 * np.log10(gain), abs=0.03)


def test_complex_frequency_scale_from_ac_plot():
    h = biquad(FREQ, 2e6, 2.0, 2.0)
    assert figures(FREQ + 0j, h) == figures(FREQ, h)


def test_right_half_plane_poles_refused():
    with pytest.raises(MeasureError, match="never falls through zero"):
        figures(FREQ, biquad(FREQ, 2e6, 2.0, 2.0, damping_sign=-1))


def test_inverted_response_refused():
    with pytest.raises(MeasureError):
        figures(FREQ, -biquad(FREQ, 2e6, 2.0, 2.0))


def test_phase_not_near_zero_at_peak_refused():
    # a delay puts a falling zero crossing away from the peak
    h = biquad(FREQ, 2e6, 2.0, 2.0) * np.exp(-2j * np.pi * FREQ * 100e-9)
    with pytest.raises(MeasureError, match="phase at the peak"):
        figures(FREQ, h)


def test_peak_at_sweep_end_refused():
    freq = np.logspace(5, np.log10(1.5e6), 200)
    with pytest.raises(MeasureError, match="end of the sweep"):
        figures(freq, biquad(freq, 2e6, 2.0, 2.0))


def test_flat_response_refused():
    with pytest.raises(MeasureError):
        figures(FREQ, np.full(FREQ.size, 1e-3 + 0j))


def test_edge_outside_sweep_refused():
    freq = np.logspace(np.log10(1.8e6), 8, 400)
    with pytest.raises(MeasureError, match="-3 dB edge"):
        figures(freq, biquad(freq, 2e6, 2.0, 2.0))


def test_nan_refused():
    h = biquad(FREQ, 2e6, 2.0, 2.0)
    h[10] = np.nan
    with pytest.raises(MeasureError):
        figures(FREQ, h)

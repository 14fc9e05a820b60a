from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, post
from measure.cascade import butterworth_db, response_figures
from raw_writer import write_plot

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(4, 8, 4001)
F0 = 2e6
# B = 0.75 f0 puts 4 f0 at W = 15 / 3 = 5, so the stopband reads 10 log10(1 + 5^4) = 27.97 dB
BANDWIDTH = 0.75 * F0
ATTENUATION_DB = 10 * np.log10(1 + 5**4)


def butterworth(freq, f0=F0, bandwidth=BANDWIDTH, gain=1.0):
    """Fourth-order Butterworth bandpass, the second-order lowpass with s -> (s^2 + w0^2) / (s B)."""
    s = 2j * np.pi * np.asarray(freq)
    w0, b = 2 * np.pi * f0, 2 * np.pi * bandwidth
    shifted = s**2 + w0**2
    return gain * (s * b) ** 2 / (shifted**2 + np.sqrt(2) * s * b * shifted + (s * b) ** 2)


def sections(f0=F0, bandwidth=BANDWIDTH):
    """Centre and Q of the two second-order sections whose cascade is the Butterworth above."""
    w0, b = 2 * np.pi * f0, 2 * np.pi * bandwidth
    denominator = np.polyadd(np.polymul([1, 0, w0**2], [1, 0, w0**2]),
                             np.polyadd(np.sqrt(2) * b * np.array([1, 0, w0**2, 0]), [b**2, 0, 0]))
    poles = [pole for pole in np.roots(denominator) if pole.imag > 0]
    return sorted((abs(pole) / (2 * np.pi), abs(pole) / (-2 * pole.real)) for pole in poles)


def biquad(freq, fc, q):
    s = 2j * np.pi * np.asarray(freq)
    w = 2 * np.pi * fc
    return s * (w / q) / (s**2 + s * w / q + w**2)


def cascade(freq, lower, upper, gain=2.0):
    return gain * biquad(freq, *lower) * biquad(freq, *upper)


def edge_pair(f0=F0, bandwidth=BANDWIDTH):
    half = bandwidth / 2
    return np.sqrt(half**2 + f0**2) - half, np.sqrt(half**2 + f0**2) + half


def test_ideal_butterworth():
    figures = response_figures(FREQ, butterworth(FREQ))
    low, high = edge_pair()
    assert figures["centre_hz"] == pytest.approx(F0, rel=1e-5)
    assert figures["low_edge_hz"] == pytest.approx(low, rel=1e-5)
    assert figures["high_edge_hz"] == pytest.approx(high, rel=1e-5)
    assert figures["gain_db"] == pytest.approx(0, abs=1e-6)
    assert figures["deviation_db"] == pytest.approx(0, abs=1e-3)
    assert figures["attenuation_db"] == pytest.approx(ATTENUATION_DB, abs=1e-3)
    assert 27.9 < ATTENUATION_DB < 28.0


def test_two_sections_at_q_2_make_the_butterworth():
    lower, upper = sections()
    # the design's sections: Q near 2, centres about 0.76 and 1.31 times the cascade's
    assert lower[1] == pytest.approx(upper[1], rel=1e-9)
    assert lower[1] == pytest.approx(1.96, abs=0.01)
    assert lower[0] / F0 == pytest.approx(F0 / upper[0], rel=1e-9)
    assert lower[0] / F0 == pytest.approx(0.763, abs=0.001)
    figures = response_figures(FREQ, cascade(FREQ, lower, upper))
    ideal = response_figures(FREQ, butterworth(FREQ))
    for name in ("centre_hz", "low_edge_hz", "high_edge_hz", "deviation_db", "attenuation_db"):
        assert figures[name] == pytest.approx(ideal[name], rel=1e-6, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2 * lower[0] * upper[0] / (lower[1] * upper[1] * BANDWIDTH**2)),
                                               abs=1e-4)


def test_the_benches_sweep_reads_the_ideal_closely():
    frequency = np.logspace(4, 8, 401)
    figures = response_figures(frequency, butterworth(frequency, gain=2.0))
    assert figures["centre_hz"] == pytest.approx(F0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert figures["deviation_db"] < 0.01
    assert figures["attenuation_db"] == pytest.approx(ATTENUATION_DB, abs=0.01)


@pytest.mark.parametrize("factor", [0.5, 0.9, 1.1, 2.0])
def test_shifted_response_moves_every_frequency(factor):
    figures = response_figures(FREQ, butterworth(FREQ, F0 * factor, BANDWIDTH * factor))
    low, high = edge_pair()
    assert figures["centre_hz"] == pytest.approx(F0 * factor, rel=1e-5)
    assert figures["low_edge_hz"] == pytest.approx(low * factor, rel=1e-5)
    assert figures["high_edge_hz"] == pytest.approx(high * factor, rel=1e-5)
    assert figures["deviation_db"] < 1e-3
    assert figures["attenuation_db"] == pytest.approx(ATTENUATION_DB, abs=1e-3)


def test_edges_are_not_swapped():
    # an upper section with more Q tilts the band: its high edge is the nearer to the centre on a log scale
    lower, upper = sections()
    h = cascade(FREQ, lower, (upper[0], 1.3 * upper[1]))
    figures = response_figures(FREQ, h)
    assert figures["low_edge_hz"] < figures["centre_hz"] < figures["high_edge_hz"]
    # the same response mirrored about f0 in log f mirrors its edges
    mirrored = response_figures(FREQ, np.conj(cascade(F0**2 / FREQ, lower, (upper[0], 1.3 * upper[1]))))
    assert mirrored["low_edge_hz"] == pytest.approx(F0**2 / figures["high_edge_hz"], rel=1e-3)
    assert mirrored["high_edge_hz"] == pytest.approx(F0**2 / figures["low_edge_hz"], rel=1e-3)
    assert mirrored["low_edge_hz"] != pytest.approx(figures["low_edge_hz"], rel=1e-2)


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_one_section_moved_shows_in_the_shape(which, factor):
    # the Butterworth is refitted to the measured edges, so a move reads as a bent passband and a
    # changed stopband as well as a moved centre
    moved = [list(section) for section in sections()]
    moved[which][0] *= factor
    figures = response_figures(FREQ, cascade(FREQ, *moved))
    assert figures["deviation_db"] > 0.25
    assert abs(figures["attenuation_db"] - ATTENUATION_DB) > 1.5
    assert figures["centre_hz"] == pytest.approx(F0 * np.sqrt(factor), rel=0.01)


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("factor", [0.75, 1.25])
def test_one_section_moved_a_quarter_fails_a_row(which, factor):
    # the rows bp4_centre (1.9 to 2.1 MHz), bp4_deviation (1 dB) and bp4_attenuation (25 dB)
    moved = [list(section) for section in sections()]
    moved[which][0] *= factor
    figures = response_figures(FREQ, cascade(FREQ, *moved))
    assert (not 1.9e6 <= figures["centre_hz"] <= 2.1e6 or figures["deviation_db"] > 1.0
            or figures["attenuation_db"] < 25)


def test_one_section_moved_a_little_stays_flat():
    lower, upper = sections()
    figures = response_figures(FREQ, cascade(FREQ, (lower[0] * 1.01, lower[1]), upper))
    assert figures["deviation_db"] < 0.05


def test_butterworth_db_is_minus_3_at_the_edges():
    low, high = edge_pair()
    assert butterworth_db([low, F0, high], F0, BANDWIDTH) == pytest.approx([-10 * np.log10(2), 0, -10 * np.log10(2)])


@pytest.mark.parametrize("start, stop, match", [
    (1.6e6, 1e8, "low -3 dB edge"),
    (1e4, 2.5e6, "high -3 dB edge"),
    (6e5, 1e8, "a quarter of the centre"),
    (1e4, 7e6, "four times the centre"),
    (2.5e6, 1e8, "no peak"),
])
def test_sweep_that_misses_a_needed_frequency_fails(start, stop, match):
    frequency = np.logspace(np.log10(start), np.log10(stop), 500)
    with pytest.raises(MeasureError, match=match):
        response_figures(frequency, butterworth(frequency))


def test_nan_fails():
    h = butterworth(FREQ)
    h[1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        response_figures(FREQ, h)


def test_frequency_not_increasing_fails():
    frequency = FREQ.copy()
    frequency[[1000, 1001]] = frequency[[1001, 1000]]
    with pytest.raises(MeasureError, match="increasing"):
        response_figures(frequency, butterworth(FREQ))


def test_no_peak_fails():
    with pytest.raises(MeasureError, match="no peak"):
        response_figures(FREQ, np.full(FREQ.size, 0.5 + 0j))
    with pytest.raises(MeasureError, match="no peak"):
        response_figures(FREQ, biquad(FREQ, 1e9, 1.0))


def test_lengths_must_agree():
    with pytest.raises(MeasureError):
        response_figures(FREQ, butterworth(FREQ)[:-1])


# the post functions, on raw files written here or by ngspice

def differential(vectors, name, values):
    vectors[f"v({name}p)"] = values / 2
    vectors[f"v({name}n)"] = -values / 2


def write_cascade_sweep(path, frequency, h, inner=0.5):
    """A sweep of the bench's vectors: the input at 1, the output at h and every inner pair at inner times h."""
    vectors = {"frequency": frequency + 0j}
    differential(vectors, "bp", h)
    differential(vectors, "in", np.ones(frequency.size, complex))
    for name in ("xdut.mid", "xdut.xa.lp", "xdut.xb.lp"):
        differential(vectors, name, inner * h)
    write_plot(path, vectors, "AC Analysis")


def test_bp4_figures(tmp_path):
    frequency = np.logspace(4, 8, 401)
    write_cascade_sweep(tmp_path / "bp4.raw", frequency, butterworth(frequency, gain=2.0), inner=0.8)
    figures = post.bp4(tmp_path)
    assert figures["centre_mhz"] == pytest.approx(2.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert figures["deviation_db"] < 0.01
    assert figures["attenuation_db"] == pytest.approx(ATTENUATION_DB, abs=0.01)
    assert figures["internal_swing_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-9)
    assert set(figures) == {"centre_mhz", "low_edge_mhz", "high_edge_mhz", "gain_db", "deviation_db",
                            "attenuation_db", "internal_swing_db"}


def test_bp4_internal_swing_is_the_largest_pair(tmp_path):
    frequency = np.logspace(4, 8, 401)
    h = butterworth(frequency, gain=2.0)
    write_cascade_sweep(tmp_path / "bp4.raw", frequency, h, inner=0.5)
    text = (tmp_path / "bp4.raw").read_text()
    # one inner pair, xb's lp, swings twice the output at every frequency
    vectors = {"frequency": frequency + 0j}
    differential(vectors, "bp", h)
    differential(vectors, "in", np.ones(frequency.size, complex))
    differential(vectors, "xdut.mid", 0.5 * h)
    differential(vectors, "xdut.xa.lp", 0.5 * h)
    differential(vectors, "xdut.xb.lp", 2 * h)
    write_plot(tmp_path / "bp4.raw", vectors, "AC Analysis")
    assert text != (tmp_path / "bp4.raw").read_text()
    assert post.bp4(tmp_path)["internal_swing_db"] == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_bp4_of_the_design_at_tt():
    # written by ngspice from benches/bp4.spice at tt, extracted leaves
    folder = CASES / "bp4_tt"
    figures = post.bp4(folder)
    assert figures["centre_mhz"] == pytest.approx(2.0117, abs=1e-4)
    assert figures["low_edge_mhz"] == pytest.approx(1.4163, abs=1e-4)
    assert figures["high_edge_mhz"] == pytest.approx(2.8573, abs=1e-4)
    assert figures["gain_db"] == pytest.approx(6.4501, abs=1e-4)
    assert figures["deviation_db"] == pytest.approx(0.021863, abs=1e-5)
    assert figures["attenuation_db"] == pytest.approx(28.639, abs=1e-3)
    assert figures["internal_swing_db"] == pytest.approx(-1.4498, abs=1e-4)


def test_bp4_truncated_raw_fails(tmp_path):
    data = (CASES / "bp4_tt" / "bp4.raw").read_bytes()
    (tmp_path / "bp4.raw").write_bytes(data[:len(data) - 1000])
    with pytest.raises(MeasureError, match="truncated"):
        post.bp4(tmp_path)


def test_bp4_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.bp4(tmp_path)


def test_bp4_sweep_that_misses_an_edge_fails(tmp_path):
    frequency = np.logspace(np.log10(1.6e6), 8, 200)
    write_cascade_sweep(tmp_path / "bp4.raw", frequency, butterworth(frequency))
    with pytest.raises(MeasureError, match="edge"):
        post.bp4(tmp_path)


def test_bp4_tune_reads_both_bands(tmp_path):
    frequency = np.logspace(5, 8, 151)
    write_cascade_sweep(tmp_path / "bp4_tune_low.raw", frequency, butterworth(frequency, 0.9e6, 0.75 * 0.9e6))
    write_cascade_sweep(tmp_path / "bp4_tune_high.raw", frequency, butterworth(frequency, 4.2e6, 0.75 * 4.2e6))
    figures = post.bp4_tune(tmp_path)
    assert figures == {"centre_low_mhz": pytest.approx(0.9, rel=2e-3), "centre_high_mhz": pytest.approx(4.2, rel=2e-3)}


def test_bp4_tune_missing_band_fails(tmp_path):
    frequency = np.logspace(5, 8, 151)
    write_cascade_sweep(tmp_path / "bp4_tune_low.raw", frequency, butterworth(frequency, 0.9e6, 0.75 * 0.9e6))
    with pytest.raises(MeasureError, match="bp4_tune_high.raw is missing"):
        post.bp4_tune(tmp_path)


def write_cascade_tone(path, mid_hd3, output_hd3, output_gain=2.0):
    # 64 points a period, 13 periods
    time = np.arange(13 * 64 + 1) * 7.8125e-9
    phase = 2 * np.pi * 2e6 * time
    source = 0.1 * np.sin(phase)
    mid = 0.15 * (np.sin(phase) + mid_hd3 * np.sin(3 * phase))
    output = 0.1 * output_gain * (np.sin(phase) + output_hd3 * np.sin(3 * phase))
    vectors = {"time": time}
    differential(vectors, "bp", output)
    differential(vectors, "in", source)
    differential(vectors, "xdut.mid", mid)
    write_plot(path, vectors, "Transient Analysis")


def test_bp4_hd3_takes_the_worse_node(tmp_path):
    write_cascade_tone(tmp_path / "bp4_hd3.raw", mid_hd3=0.01, output_hd3=0.001)
    figures = post.bp4_hd3(tmp_path)
    assert figures["hd3_mid_dbc"] == pytest.approx(-40, abs=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-60, abs=1e-3)
    assert figures["hd3_worst_dbc"] == figures["hd3_mid_dbc"]


@pytest.mark.parametrize("output_gain", [2.0, 0.5])
def test_bp4_hd3_gain_is_the_tones(tmp_path, output_gain):
    # the output's third harmonic adds to its rms, not to the tone's amplitude
    write_cascade_tone(tmp_path / "bp4_hd3.raw", mid_hd3=0.01, output_hd3=0.1, output_gain=output_gain)
    assert post.bp4_hd3(tmp_path)["gain_db"] == pytest.approx(20 * np.log10(output_gain), abs=1e-6)


def test_bp4_hd3_of_a_dead_cascade_fails(tmp_path):
    write_cascade_tone(tmp_path / "bp4_hd3.raw", mid_hd3=0.01, output_hd3=0.001, output_gain=1e-3)
    with pytest.raises(MeasureError, match="does not pass"):
        post.bp4_hd3(tmp_path)


def test_bp4_cmfb_reads_mid(tmp_path):
    frequency = np.logspace(3, 9, 301)
    s = 2j * np.pi * frequency
    loop = 3000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 5e6)))
    closed = loop / (1 + loop)
    write_plot(tmp_path / "bp4_cmfb.raw", {"frequency": frequency + 0j, "v(xdut.midp)": closed, "v(xdut.midn)": closed},
               "AC Analysis")
    assert post.bp4_cmfb(tmp_path)["pm_deg"] == pytest.approx(post.reference_loop_margin(frequency, closed))
    assert 50 < post.bp4_cmfb(tmp_path)["pm_deg"] < 80


def test_every_cascade_bench_is_known_to_post():
    for name in ("bp4", "bp4_tune", "bp4_hd3", "bp4_noise", "bp4_power", "bp4_cmfb", "bp4_startup"):
        assert name in post.BENCHES
        assert (Path(__file__).parents[1] / "benches" / f"{name}.spice").exists()


def test_main_refuses_a_missing_raw_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("")
    write_plot(tmp_path / "op.raw", {"v(bpp)": np.array([0.8]), "v(bpn)": np.array([0.8])}, "Operating Point")
    monkeypatch.setenv("SIGNOFF_VCM", "0.8")
    assert post.main(["bp4", str(tmp_path)]) == 1
    assert "bp4.raw is missing" in capsys.readouterr().err

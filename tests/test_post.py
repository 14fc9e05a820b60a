import numpy as np
import pytest

from measure import MeasureError, loop, post
from raw_writer import write_plot


def write_operating_point(path, values):
    names = list(values)
    lines = ["Title: operating point written by the test", "Date: Wed Dec 23 00:00:00  2026",
             "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[names[0]]:.15e}"] + [f"\t{values[name]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n\n")


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    return tmp_path


def test_outputs_at_vcm_pass(folder):
    write_operating_point(folder / "op.raw", {"v(bpp)": 0.83, "v(bpn)": 0.79, "v(xdut.lpp)": 0.8, "v(xdut.lpn)": 0.81})
    post.check_operating_points(folder, 0.8)


@pytest.mark.parametrize("common", [0.95, 0.65])
def test_common_mode_away_from_vcm_refused(folder, common):
    write_operating_point(folder / "op.raw", {"v(bpp)": common, "v(bpn)": common})
    with pytest.raises(MeasureError, match="common mode"):
        post.check_operating_points(folder, 0.8)


def test_every_operating_point_is_checked(folder):
    write_operating_point(folder / "op_low.raw", {"v(bpp)": 0.8, "v(bpn)": 0.8})
    write_operating_point(folder / "op_high.raw", {"v(bpp)": 1.2, "v(bpn)": 1.2})
    with pytest.raises(MeasureError, match="op_high"):
        post.check_operating_points(folder, 0.8)


def test_transient_fallback_refused(folder):
    write_operating_point(folder / "op.raw", {"v(bpp)": 0.8, "v(bpn)": 0.8})
    (folder / "run.log").write_text("Transient op started\nTransient op finished successfully\n")
    with pytest.raises(MeasureError, match="transient"):
        post.check_operating_points(folder, 0.8)


def test_missing_log_or_operating_point_refused(tmp_path):
    with pytest.raises(MeasureError, match="run.log"):
        post.check_operating_points(tmp_path, 0.8)
    (tmp_path / "run.log").write_text("")
    with pytest.raises(MeasureError, match="no operating point"):
        post.check_operating_points(tmp_path, 0.8)


FREQ = np.logspace(3, 9, 601)


def two_pole_loop(gain, first_pole, second_pole):
    s = 2j * np.pi * FREQ
    return gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def test_reference_margin_with_mismatched_reference_gain():
    # 0.3% more gain on the reference side than on the sensed side, as in the section
    t = two_pole_loop(3000, 1e3, 5e6)
    closed = 1.003 * t / (1 + t)
    exact = loop.phase_margin(FREQ, t)
    assert 50 < exact < 80
    assert post.reference_loop_margin(FREQ, closed) == pytest.approx(exact, abs=2)
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQ, loop.loop_from_reference(closed))


def test_reference_margin_needs_loop_gain():
    closed = 0.5 * np.ones(FREQ.size, complex)
    with pytest.raises(MeasureError, match="never rises above 10"):
        post.reference_loop_margin(FREQ, closed)


def write_tone_record(path, output_gain):
    time = np.arange(5121) * 1.953125e-9
    source = 0.05 * np.sin(2 * np.pi * 2e6 * time)
    output = output_gain * (source + 0.01 * 0.05 * np.sin(3 * 2 * np.pi * 2e6 * time))
    names = ["time", "v(inp)", "v(inn)", "v(bpp)", "v(bpn)"]
    columns = [time, 0.8 + source / 2, 0.8 - source / 2, 0.8 + output / 2, 0.8 - output / 2]
    lines = ["Title: tone written by the test", "Date: Wed Dec 23 00:00:00  2026",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(time.size):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n\n")


def test_hd3_of_a_passing_section(tmp_path):
    write_tone_record(tmp_path / "hd3.raw", 1.0)
    assert post.hd3(tmp_path)["hd3_dbc"] == pytest.approx(-40.0, abs=1e-3)


def test_hd3_of_a_dead_section_refused(tmp_path):
    write_tone_record(tmp_path / "hd3.raw", 1e-3)
    with pytest.raises(MeasureError, match="does not pass"):
        post.hd3(tmp_path)


def test_tone_gives_gain_and_hd3_of_one_record(tmp_path):
    write_tone_record(tmp_path / "tone.raw", 2.0)
    figures = post.tone(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2.0), abs=0.01)


def test_tone_of_a_dead_section_keeps_its_gain_and_no_hd3(tmp_path):
    write_tone_record(tmp_path / "tone.raw", 1e-3)
    figures = post.tone(tmp_path)
    assert "hd3_dbc" not in figures
    assert figures["gain_db"] == pytest.approx(-60.0, abs=0.01)


def write_sweep(path, vectors, plotname="DC transfer characteristic"):
    write_plot(path, vectors, plotname)


def dac_sweep(folder, current, codes=128):
    # the supply's current is negative while it feeds the DAC
    write_sweep(folder / "dac_fc.raw", {"v(v-sweep)": np.arange(codes) + 0.5, "i(vdac)": -np.asarray(current)})


def test_dac_rise_is_the_smallest_step(folder):
    current = 1e-6 * np.concatenate([(20 + np.arange(64)) / 2 * 0.4167, (43 + np.arange(64)) * 0.4167])
    current[40] += 0.1e-6
    dac_sweep(folder, current)
    figures = post.dac_fc(folder)
    assert figures["rise_min_na"] == pytest.approx(0.4167e3 / 2 - 100, rel=1e-6)
    assert figures["i_t_low_ua"] == pytest.approx(20 / 2 * 0.4167)
    assert figures["i_t_high_ua"] == pytest.approx(106 * 0.4167)


def test_dac_code_standing_still_reads_zero(folder):
    current = 1e-6 * (5 + np.arange(128.0))
    current[96] = current[95]
    dac_sweep(folder, current)
    assert post.dac_fc(folder)["rise_min_na"] == pytest.approx(0, abs=1e-6)


def test_dac_short_sweep_or_dead_dac_refused(folder):
    dac_sweep(folder, 1e-6 * (5 + np.arange(64.0)), codes=64)
    with pytest.raises(MeasureError, match="codes"):
        post.dac_fc(folder)
    dac_sweep(folder, np.zeros(128))
    with pytest.raises(MeasureError, match="not positive"):
        post.dac_fc(folder)


def cb_currents(folder, positive, negative, frequency=2e6):
    # each source's current flows into its positive node, and lpn is driven at -1
    omega = 2j * np.pi * frequency
    write_sweep(folder / "cb.raw", {"frequency": np.array([frequency + 0j]), "i(vlpp)": np.array([-omega * positive]),
                                    "i(vlpn)": np.array([omega * negative])}, "AC Analysis")


def test_cb_sides_and_their_match(folder):
    cb_currents(folder, 2.64e-12, 2.62e-12)
    figures = post.cb(folder)
    assert figures["cp_pf"] == pytest.approx(2.64)
    assert figures["cn_pf"] == pytest.approx(2.62)
    assert figures["side_mismatch_pct"] == pytest.approx(200 * 0.02 / 5.26)


def test_cb_side_missing_refused(folder):
    cb_currents(folder, 2.64e-12, 0.0)
    with pytest.raises(MeasureError, match="not two capacitances"):
        post.cb(folder)


def test_cb_other_frequency_refused(folder):
    cb_currents(folder, 2.64e-12, 2.64e-12, 1e6)
    with pytest.raises(MeasureError, match="one point"):
        post.cb(folder)


def ron_sweep(folder, ohms_p, ohms_n):
    bp = np.linspace(0.6, 1.0, 5)
    current = post.SEGMENT_CURRENT
    write_sweep(folder / "ron.raw", {"v(v-sweep)": bp, "v(bpp)": bp, "v(bpn)": bp,
                                     "v(segp)": bp + current * np.asarray(ohms_p), "v(segn)": bp + current * np.asarray(ohms_n)})


def test_ron_is_the_largest_over_the_swing(folder):
    ron_sweep(folder, [900, 1000, 1100, 1000, 950], [800, 1200, 900, 900, 900])
    figures = post.damping_select(folder)
    assert figures["ron_p_ohm"] == pytest.approx(1100)
    assert figures["ron_n_ohm"] == pytest.approx(1200)
    assert figures["ron_ohm"] == pytest.approx(1200)


def test_ron_below_bp_refused(folder):
    ron_sweep(folder, [900, 1000, -5, 1000, 950], [900] * 5)
    with pytest.raises(MeasureError, match="segp"):
        post.damping_select(folder)

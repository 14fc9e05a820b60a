import numpy as np
import pytest

from model import ModelError
from model.blocks import TAIL_CURRENTS, Segments
from model.fit import (LAW_SETS, binary_weights, combined, in_band, law, law_segments, ranged_weights, tanh_curve,
                       within_sweep)


def dac(base, unit, bits, missing_in=None):
    codes = np.arange(2 ** bits)
    units = np.array([[(code >> bit) & 1 for bit in range(bits)] for code in codes]) @ (2 ** np.arange(bits))
    currents = (base + units) * unit
    if missing_in is not None:
        currents = currents - unit * ((codes >> missing_in) & 1)
    return currents


def test_binary_weights_of_an_exact_dac():
    weights, misfit = binary_weights(dac(5, 0.65e-6, 6), 6)
    assert weights == pytest.approx([5 * 0.65e-6] + [0.65e-6 * 2 ** bit for bit in range(6)], rel=1e-9)
    assert misfit < 1e-9


def test_binary_weights_see_a_missing_unit():
    weights, _ = binary_weights(dac(5, 1e-6, 6, missing_in=5), 6)
    assert weights[6] == pytest.approx(31e-6)
    # codes 31 and 32 then carry the same current
    currents = dac(5, 1e-6, 6, missing_in=5)
    assert currents[31] == pytest.approx(currents[32])


def test_binary_weights_refuse_a_short_sweep():
    with pytest.raises(ModelError):
        binary_weights(dac(5, 1e-6, 6)[:63], 6)


def ranged_dac(unit=0.417e-6, missing_in=None):
    """dac_fc's two ranges: (20 + code) / 2 units with fc6 low and 43 + code units with fc6 high."""
    fine = dac(20, unit / 2, 6, missing_in)
    coarse = dac(43, unit, 6, missing_in)
    return np.concatenate([fine, coarse])


def test_ranged_weights_of_an_exact_dac():
    fine, coarse, misfit = ranged_weights(ranged_dac(), 6)
    assert fine == pytest.approx([10 * 0.417e-6] + [0.417e-6 / 2 * 2 ** bit for bit in range(6)], rel=1e-9)
    assert coarse == pytest.approx([43 * 0.417e-6] + [0.417e-6 * 2 ** bit for bit in range(6)], rel=1e-9)
    assert misfit < 1e-9


def test_ranged_weights_keep_each_range_apart():
    # one law over all seven bits misses each range by far more than its own law does
    currents = ranged_dac()
    _, single = binary_weights(currents, 7)
    assert single > 0.05
    assert ranged_weights(currents, 6)[2] < 1e-9


def test_ranged_weights_see_a_missing_unit_in_both_ranges():
    fine, coarse, _ = ranged_weights(ranged_dac(missing_in=5), 6)
    assert fine[6] == pytest.approx(31 * 0.417e-6 / 2)
    assert coarse[6] == pytest.approx(31 * 0.417e-6)


@pytest.mark.parametrize("size", [64, 127, 256])
def test_ranged_weights_refuse_another_count(size):
    with pytest.raises(ModelError):
        ranged_weights(np.linspace(1e-6, 2e-6, size), 6)


WIRING = {"xgin": Segments(("inp", "inbp")), "xg2": Segments(("inp", "inbp", "incp")),
          "xg1": Segments(("inp", "inbp", "incp")), "xgq": Segments(("inp",), ("inbp", "incp"))}


def test_law_segments_follow_q4_in_xgq():
    segments = law_segments(WIRING)
    assert set(segments) == set(LAW_SETS)
    assert segments["q"] == ("inp",)
    assert segments["q4"] == ("inp", "inbp", "incp")
    assert segments["2"] == segments["q4"]
    assert segments["in"] == ("inp", "inbp")


def test_law_segments_refuse_a_selected_segment_elsewhere():
    with pytest.raises(ModelError):
        law_segments({**WIRING, "xg1": Segments(("inp", "inbp"), ("incp",))})
    with pytest.raises(ModelError):
        law_segments({name: segments for name, segments in WIRING.items() if name != "xgq"})


def test_the_tails_of_the_codes_lie_within_the_ota_sweep():
    # the least damping tail, FC 0 and Q code 0, is 2/8 of about 4.2 uA, and the largest main tail about 44 uA
    within_sweep(2 / 8 * 4.2e-6, 44.2e-6, TAIL_CURRENTS)


@pytest.mark.parametrize("least, largest", [(0.95e-6, 44e-6), (1.05e-6, 61e-6), (50e-6, 44e-6)])
def test_a_tail_outside_the_ota_sweep_fails(least, largest):
    with pytest.raises(ModelError):
        within_sweep(least, largest, np.geomspace(1e-6, 60e-6, 17))


@pytest.mark.parametrize("v_os", [-3e-3, 0.0, 2e-3])
def test_tanh_curve_recovers_its_parameters(v_os):
    x = np.arange(-0.3, 0.3001, 0.005)
    slope, v_l = 40e-6, 0.06
    fitted = tanh_curve(x, slope * v_l * np.tanh((x - v_os) / v_l))
    assert fitted[0] == pytest.approx(slope, rel=1e-3)
    assert fitted[1] == pytest.approx(v_l, rel=1e-3)
    assert fitted[2] == pytest.approx(v_os, abs=1e-5)


def test_tanh_curve_refuses_a_falling_or_broken_curve():
    x = np.arange(-0.3, 0.3001, 0.005)
    with pytest.raises(ModelError):
        tanh_curve(x, -np.tanh(x / 0.05))
    y = np.tanh(x / 0.05)
    y[10] = np.nan
    with pytest.raises(ModelError):
        tanh_curve(x, y)


def test_law_of_a_power_law():
    currents = np.geomspace(1e-6, 60e-6, 17)
    coefficients, misfit = law(currents, 2e-5 * (currents / 10e-6) ** 0.85, 10e-6, True)
    assert coefficients[:2] == pytest.approx([np.log(2e-5), 0.85], abs=1e-9)
    assert misfit < 1e-9


def test_log_law_refuses_a_value_below_zero():
    with pytest.raises(ModelError):
        law(np.array([1e-6, 2e-6, 4e-6, 8e-6, 16e-6]), np.array([1.0, 2.0, -1.0, 4.0, 5.0]), 4e-6, True)


def segmented_ota(currents, frequency, units=(3, 1, 2), lag=0.0):
    """An ota whose segments pass G and C in proportion to their units, with a noise density of its output."""
    share = np.array(units) / sum(units)
    g = 1.5e-6 * currents / 1e-6
    omega = 2 * np.pi * frequency
    forward = np.exp(-1j * omega * lag)
    # the gate's 0.5 pF to vss and 0.3 pF of C1, split as the units
    coupling = 0.3e-12 * share
    y11 = np.array([[1j * omega * ((coupling[i] if i == j else 0) - coupling[i] * coupling[j] / 0.8e-12)
                     for j in range(len(units))] for i in range(len(units))])
    return {
        "i_t": currents, "frequency": frequency, "noise_frequency": frequency, "segments": ("inp", "inbp", "incp"),
        "y21": np.array([[value * s * forward for s in share] for value in g]),
        "y11": np.array([y11 for _ in g]),
        "y22": np.array([1e-7 * (1 - frequency / 2e6) + 2j * np.pi * frequency * 0.15e-12 for _ in g]),
        "noise": np.array([np.full(frequency.size, 4e-14 * value ** 2) for value in g]),
        "g_cm": g, "supply": 2 * currents,
    }


def test_in_band_reads_each_current_at_the_f_c_of_its_g():
    # G proportional to I, and an output conductance that falls through zero with frequency
    currents = np.array([5e-6, 10e-6, 20e-6])
    frequency = np.geomspace(1e5, 2e7, 24)
    cell, instances = in_band(segmented_ota(currents, frequency), 10e-6, {"xg2": ("inp", "inbp", "incp")})
    assert cell["frequency"] == pytest.approx([1e6, 2e6, 4e6])
    assert cell["g_o"] == pytest.approx([0.5e-7, 0.0, -1e-7], abs=2e-9)
    assert cell["c_out"] == pytest.approx([0.15e-12] * 3, rel=1e-6)
    assert instances["xg2"]["g"] == pytest.approx(1.5e-6 * currents / 1e-6, rel=1e-6)


def test_in_band_sums_the_segments_of_each_instance():
    currents = np.array([5e-6, 10e-6, 20e-6])
    frequency = np.geomspace(1e5, 2e7, 24)
    wiring = {"xgin": ("inp", "inbp"), "xg2": ("inp", "inbp", "incp"), "xgq": ("inp",)}
    _, instances = in_band(segmented_ota(currents, frequency, lag=5e-9), 10e-6, wiring)
    g = 1.5e-6 * currents / 1e-6
    # read at 1, 2 and 4 MHz, where the lag takes cos(omega tau) off the real part
    g = g * np.cos(2 * np.pi * np.array([1e6, 2e6, 4e6]) * 5e-9)
    for name, share in (("xgin", 4 / 6), ("xg2", 1.0), ("xgq", 3 / 6)):
        table = instances[name]
        assert table["g"] == pytest.approx(share * g, rel=1e-4)
        assert table["tau"] == pytest.approx([5e-9] * 3, rel=1e-3)
        # C1 taken less what the gate passes back: C_S (1 - C_S / C_T)
        c_s = 0.3e-12 * share
        assert table["c_in"] == pytest.approx([c_s * (1 - c_s / 0.8e-12)] * 3, rel=1e-4)
        # the same output noise, referred to an input of smaller G
        assert table["noise"] == pytest.approx(4e-14 / (4 * share ** 2), rel=1e-6)


def test_combined_refuses_an_unknown_segment():
    currents = np.array([5e-6, 10e-6])
    frequency = np.geomspace(1e5, 2e7, 24)
    with pytest.raises(ModelError):
        combined(segmented_ota(currents, frequency), ("inp", "indp"))

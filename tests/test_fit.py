import numpy as np
import pytest

from model import ModelError
from model.blocks import TAIL_CURRENTS, Segments, coupler_corners
from model.fit import (GAIN_SET, LAW_SETS, binary_weights, combined, in_band, law, law_segments, ranged_weights, shelf,
                       shelf_free, tanh_curve, within_sweep)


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


WIRING = {"xgin": Segments(("inp", "inbp"), (), ("incp",)), "xg2": Segments(("inp", "inbp", "incp")),
          "xg1": Segments(("inp", "inbp", "incp")), "xgq": Segments(("inp",), ("inbp", "incp"))}


def test_law_segments_follow_q4_in_xgq():
    segments = law_segments(WIRING)
    assert set(segments) == set(LAW_SETS) | {GAIN_SET}
    assert segments["q"] == ("inp",)
    assert segments["q4"] == ("inp", "inbp", "incp")
    assert segments["2"] == segments["q4"]
    assert segments["in"] == ("inp", "inbp")
    assert segments[GAIN_SET] == ("incp",)


def test_law_segments_refuse_a_selected_segment_elsewhere():
    with pytest.raises(ModelError):
        law_segments({**WIRING, "xg1": Segments(("inp", "inbp"), ("incp",))})
    with pytest.raises(ModelError):
        law_segments({name: segments for name, segments in WIRING.items() if name != "xgq"})


@pytest.mark.parametrize("changed", [{"xgin": Segments(("inp", "inbp", "incp"))},
                                     {"xg2": Segments(("inp", "inbp"), (), ("incp",))}])
def test_law_segments_refuse_gain_pins_that_the_model_does_not_draw(changed):
    with pytest.raises(ModelError):
        law_segments({**WIRING, **changed})


def test_the_shelf_passes_its_input_at_dc_and_its_share_in_band():
    assert shelf(0.0, 0.25, True) == pytest.approx(4.0)
    assert abs(shelf(1e6, 0.25, True)) == pytest.approx(1.0, rel=1e-5)
    # a set that does not return the gate passes nothing at DC
    assert shelf(0.0, 0.25, False) == 0
    assert abs(shelf(1e6, 0.25, False)) == pytest.approx(1.0, rel=1e-5)
    # at the pole the returned set sees (1 / a + j) / (1 + j), a lag
    value = shelf(1.0, 0.25, True)
    assert value == pytest.approx((4 + 1j) / (1 + 1j))
    assert np.angle(value) < 0


@pytest.mark.parametrize("returned", [True, False])
def test_shelf_free_recovers_the_share_and_the_lag(returned):
    # gate over input (d + j x a) / (1 + j x), times the ota's own lag
    x = np.array([30.0, 100.0, 1000.0])
    a, g_dc, lag = 0.3, 2e-5, np.exp(-0.05j)
    y21 = g_dc * ((1.0 if returned else 0.0) + 1j * x * a) / (1 + 1j * x) * lag
    free, share = shelf_free(y21, np.full(3, g_dc), x, returned)
    # a is read from the real part, as G is, and the model's shelf with that a gives y21 back
    assert share == pytest.approx(a * np.cos(0.05) * np.ones(3), rel=1e-4)
    assert share == pytest.approx(free.real / g_dc, rel=1e-9)
    assert free * shelf(x, share, returned) == pytest.approx(y21, rel=1e-9)
    assert np.angle(free) == pytest.approx(-0.05 * np.ones(3), rel=0.01)
    # taking the measured phase as the ota's own lag would have missed by the shelf's
    assert not np.allclose(np.angle(y21), -0.05, rtol=0.1)


def test_shelf_free_refuses_a_share_that_is_not_positive():
    with pytest.raises(ModelError):
        shelf_free(np.array([-1e-6 + 0j]), np.array([2e-5]), np.array([100.0]), True)


def test_coupler_corners_read_the_pole_of_each_current():
    frequency = np.geomspace(1e-6, 1e6, 121)
    poles = np.array([3.5, 200.0, 6e3])
    shelves = [2e-5 * (1 + 1j * frequency * 0.37 / pole) / (1 + 1j * frequency / pole) for pole in poles]
    # the sweep ends 170 times above the highest pole, where the response has not quite reached a
    assert coupler_corners(frequency, shelves) == pytest.approx(poles, rel=0.02)


def test_coupler_corners_refuse_a_flat_response():
    frequency = np.geomspace(1e-6, 1e6, 121)
    with pytest.raises(ModelError):
        coupler_corners(frequency, [np.full(frequency.size, 2e-5 + 0j)])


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


# a of all six units, and the coupler's pole, near the drawn OTA's at fs and 85 C
A_TOTAL = 0.375
POLE = 20e3


def segmented_ota(currents, frequency, units=(3, 1, 2), lag=0.0):
    """An ota whose segments pass G and C in proportion to their units, with a noise density of its output.

    Its gate follows the first segment below the coupler's pole, so each segment's y21 holds the shelf.
    """
    share = np.array(units) / sum(units)
    g = 1.5e-6 * currents / 1e-6
    omega = 2 * np.pi * frequency
    x = frequency / POLE
    returned = np.array([1.0] + [0.0] * (len(units) - 1))
    gate = np.array([(returned[k] + 1j * x * A_TOTAL * share[k]) / (1 + 1j * x) / A_TOTAL for k in range(len(units))])
    low = np.geomspace(1e-6, 1e6, 121)
    forward = np.exp(-1j * omega * lag)
    # the gate's 0.5 pF to vss and 0.3 pF of C1, split as the units
    coupling = 0.3e-12 * share
    y11 = np.array([[1j * omega * ((coupling[i] if i == j else 0) - coupling[i] * coupling[j] / 0.8e-12)
                     for j in range(len(units))] for i in range(len(units))])
    return {
        "i_t": currents, "frequency": frequency, "noise_frequency": frequency, "segments": ("inp", "inbp", "incp"),
        "y21": np.array([[value * gate[k] * forward for k in range(len(units))] for value in g]),
        "shelf": np.array([value / A_TOTAL * (1 + 1j * low / POLE * A_TOTAL * share[0]) / (1 + 1j * low / POLE) for value in g]),
        "shelf_frequency": low, "corner": np.full(currents.size, POLE),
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
        # the shelf alone would add a lag of about (1 / a - 1) / x, half the ota's own at 2 MHz
        assert table["tau"] == pytest.approx([5e-9] * 3, rel=2e-3)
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


def test_in_band_gives_the_gain_pins_their_share_and_their_coupling():
    currents = np.array([5e-6, 10e-6, 20e-6])
    frequency = np.geomspace(1e5, 2e7, 24)
    wiring = {"in": ("inp", "inbp"), GAIN_SET: ("incp",)}
    _, instances = in_band(segmented_ota(currents, frequency, lag=5e-9), 10e-6, wiring, {GAIN_SET: "in"})
    g = 1.5e-6 * currents / 1e-6 * np.cos(2 * np.pi * np.array([1e6, 2e6, 4e6]) * 5e-9)
    table = instances[GAIN_SET]
    # the gain pins pass nothing at DC, so their high-pass shelf is divided out
    assert table["g"] == pytest.approx(2 / 6 * g, rel=1e-4)
    assert table["tau"] == pytest.approx([5e-9] * 3, rel=2e-3)
    # what the gate passes from one set to the other, - C_in C_gain / C_T
    assert table["c_x"] == pytest.approx([-0.2e-12 * 0.1e-12 / 0.8e-12] * 3, rel=1e-4)
    assert "c_x" not in instances["in"]


def test_in_band_refuses_coupled_sets_that_overlap():
    currents = np.array([5e-6, 10e-6, 20e-6])
    frequency = np.geomspace(1e5, 2e7, 24)
    with pytest.raises(ModelError):
        in_band(segmented_ota(currents, frequency), 10e-6, {"in": ("inp", "inbp"), GAIN_SET: ("inbp", "incp")}, {GAIN_SET: "in"})

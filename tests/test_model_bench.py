import pytest

from model import ModelError
from model.bench import code_points, design_codes, largest_error, shift_error_pct, shift_gains

CONSTANTS = {"fc_2mhz": 40, "fc_4mhz": 90, "fc_top": 127, "q_setting1": 22, "q_setting2": 6, "q_top": 31,
             "bp4_fc_upper": 63, "bp4_fc_lower": 25}


def test_the_code_points_start_at_the_locked_point():
    points = code_points(CONSTANTS)
    assert points[0] == (40, 6)
    assert sorted(points) == sorted((fc, q) for fc in (0, 40, 127) for q in (22, 6))
    assert len(set(points)) == 6


def test_the_design_codes_put_the_upper_section_first():
    assert design_codes(CONSTANTS) == {"fca_code": 63, "qa_code": 6, "fcb_code": 25, "qb_code": 6}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_finds_the_worst_point_in_either_order(order):
    modelled = [{"q": 2.0}, {"q": 1.0}, {"q": 0.5}][::order]
    measured = [{"q": 2.0}, {"q": 1.1}, {"q": 0.5}][::order]
    assert largest_error(modelled, measured, "q") == pytest.approx(100 * 0.1 / 1.1)


def test_largest_error_refuses_a_missing_point():
    with pytest.raises(ModelError):
        largest_error([{"q": 2.0}, {"q": 1.0}], [{"q": 2.0}], "q")


def test_shift_gains_take_the_unshifted_dc_off():
    code = (0, 6)
    cases = [(code, None, {"bp": 1e-6, "lp": -2e-6}), (code, "xg1", {"bp": 1e-6 - 5e-6, "lp": -2e-6 - 5e-3})]
    base, gains = shift_gains(cases, 5e-3)
    assert base == {code: {"bp": 1e-6, "lp": -2e-6}}
    assert gains[(code, "xg1")] == pytest.approx({"bp": -1e-3, "lp": -1.0})


def test_shift_gains_refuse_a_case_without_its_unshifted_run():
    with pytest.raises(ModelError):
        shift_gains([((0, 6), "xg1", {"bp": 0.0, "lp": 1e-3})], 5e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_shift_error_reads_the_worse_node_of_the_worse_case(swap):
    measured = {"a": {"bp": -1.0, "lp": 0.01}, "b": {"bp": 0.002, "lp": 1.0}}
    modelled = {"a": {"bp": -0.99, "lp": 0.01}, "b": {"bp": 0.002, "lp": 1.03}}
    if swap:
        measured = {case: {"bp": gains["lp"], "lp": gains["bp"]} for case, gains in measured.items()}
        modelled = {case: {"bp": gains["lp"], "lp": gains["bp"]} for case, gains in modelled.items()}
    assert shift_error_pct(modelled, measured) == pytest.approx(3.0)


def test_a_model_that_ignores_the_shelf_misses_by_its_share():
    # the shift passes the gate 1:1 on the transistors, and 1 / a in a model with the in-band G at DC
    measured = {"xg1": {"bp": 0.0, "lp": -1.0}}
    assert shift_error_pct({"xg1": {"bp": 0.0, "lp": -1.0 / 0.375}}, measured) == pytest.approx(100 * (1 / 0.375 - 1))


@pytest.mark.parametrize("modelled, measured", [
    ({}, {"a": {"bp": 1.0}}),
    ({"a": {"bp": 1.0}}, {"a": {"bp": 0.0, "lp": 0.0}}),
    ({"a": {"bp": 1.0}}, {"a": {"bp": 1.0, "lp": 0.5}}),
    ({"a": {"bp": 1.0}, "b": {"bp": 1.0}}, {"a": {"bp": 1.0}}),
])
def test_shift_error_refuses_missing_or_dead_cases(modelled, measured):
    with pytest.raises(ModelError):
        shift_error_pct(modelled, measured)

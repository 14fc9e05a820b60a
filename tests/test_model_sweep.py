import copy

import pytest

from model import ModelError
from model.sweep import bench_tables

RECORD = {
    "points": [{"fc_code": 40, "q_code": 6, "model": {"fc_mhz": 2.02, "q": 2.0}, "transistors": {"fc_mhz": 2.0, "q": 1.6}}],
    "gate_shifts": {"gate_shift_v": 5e-3, "unshifted_mv": {"model": 1e-6, "transistors": 5e-5},
                    "gains": [{"fc_code": 0, "q_code": 6, "instance": "xg1", "model": {"bp": -0.001, "lp": -0.999},
                               "transistors": {"bp": -0.001, "lp": -1.0}}]},
    "fit": {"a_2": 0.375, "coupler_corner_hz_2mhz_code": 3.5},
    "figures": {"dc_shift_error_max_pct": 0.1, "bp4_centre_model_mhz": 2.01, "bp4_centre_transistor_mhz": 2.0,
                "bp4_centre_error_pct": 0.5, "bp4_bandwidth_model_mhz": 1.44, "bp4_bandwidth_transistor_mhz": 1.45,
                "bp4_bandwidth_error_pct": 0.69},
}


def test_bench_tables_of_one_corner():
    points, shifts, cascade = bench_tables({"tt": RECORD})
    assert points == [["tt", 40, 6, "2.02", "2", "1", "2", "1.6", "25"]]
    assert shifts == [["tt", 0, 6, "xg1", "-0.001", "-0.001", "-0.999", "-1"]]
    assert cascade == [["tt", "2.01", "2", "0.5", "1.44", "1.45", "0.69"]]


@pytest.mark.parametrize("path", [("points",), ("gate_shifts", "unshifted_mv"), ("fit", "a_2"), ("figures", "bp4_bandwidth_error_pct")])
def test_a_record_of_another_bench_fails(path):
    record = copy.deepcopy(RECORD)
    parent = record
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(ModelError):
        bench_tables({"tt": record})


def test_the_typical_corner_must_be_there():
    with pytest.raises(ModelError):
        bench_tables({"fs_hot": RECORD})

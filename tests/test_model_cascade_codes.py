import numpy as np
import pytest

from measure import MeasureError
from measure.cascade import butterworth_db
from model import ModelError
from model.cascade_codes import (BANDWIDTH_RATIO, CODE_KEYS, Search, best, ideal_edges, nearest_code, q_candidates, section_centres,
                                 target_deviation_db, window)

FREQUENCY = np.geomspace(1e5, 1e8, 301)


def butterworth(frequency, centre, gain=1.0):
    return gain * 10 ** (butterworth_db(frequency, centre, BANDWIDTH_RATIO * centre) / 20) + 0j


def test_the_sections_of_the_prototype():
    lower, upper, quality = section_centres(0.732)
    assert lower == pytest.approx(0.768, abs=1e-3)
    assert upper == pytest.approx(1.302, abs=1e-3)
    assert quality == pytest.approx(2.0, abs=2e-3)
    assert lower * upper == pytest.approx(1.0)


def test_the_ideal_edges():
    low, high = ideal_edges(2e6)
    assert low == pytest.approx(0.699 * 2e6, rel=1e-3)
    assert high == pytest.approx(1.431 * 2e6, rel=1e-3)
    assert high - low == pytest.approx(BANDWIDTH_RATIO * 2e6)


def test_the_ideal_has_no_deviation_whatever_its_gain():
    assert target_deviation_db(FREQUENCY, butterworth(FREQUENCY, 2e6), 2e6) < 1e-3
    assert target_deviation_db(FREQUENCY, butterworth(FREQUENCY, 2e6, gain=3.0), 2e6) < 1e-3


@pytest.mark.parametrize("centre", [1.9e6, 2.1e6])
def test_a_centre_off_the_target_deviates_either_way(centre):
    # 5% off the target the ideal's own -3 dB edge moves by more than a dB
    assert target_deviation_db(FREQUENCY, butterworth(FREQUENCY, centre), 2e6) > 1.0


def test_a_narrower_band_deviates():
    narrow = 10 ** (butterworth_db(FREQUENCY, 2e6, 0.6 * 2e6) / 20) + 0j
    assert target_deviation_db(FREQUENCY, narrow, 2e6) > 1.0


def test_a_sweep_that_misses_the_band_fails():
    short = FREQUENCY[FREQUENCY < 2.5e6]
    with pytest.raises(MeasureError):
        target_deviation_db(short, butterworth(short, 2e6), 2e6)


def test_nearest_code_goes_by_ratio():
    # 2.9 is nearer 2 in difference and nearer 4 in ratio
    assert nearest_code([1.0, 2.0, 4.0], 2.9) == 2
    assert nearest_code([1.0, 2.0, 4.0], 2.7) == 1
    with pytest.raises(ModelError):
        nearest_code([1.0, 0.0, 4.0], 2.0)


def test_window_stays_within_the_codes():
    assert list(window(1, 3)) == [0, 1, 2, 3, 4]
    assert list(window(126, 2)) == [124, 125, 126, 127]


def test_q_candidates_nearest_first():
    q = [9.3, 4.0, 2.27, 2.0, 1.79, 1.2, 1.9]
    assert q_candidates(q, 2.0, 0.25) == [3, 6, 4, 2]
    with pytest.raises(ModelError):
        q_candidates([9.3, 4.0, 1.2], 2.0, 0.25)


def candidate(codes, deviation, centre):
    return {"codes": codes, "deviation_db": deviation, "centre_hz": centre}


@pytest.mark.parametrize("order", [1, -1])
def test_best_takes_the_nearer_centre_among_equal_deviations(order):
    far = candidate((1, 6, 0, 6), 0.100, 2.06e6)
    near = candidate((2, 6, 0, 6), 0.105, 2.002e6)
    exact = candidate((3, 6, 1, 6), 0.200, 2.0e6)
    assert best([far, near, exact][::order], 2e6) is near


@pytest.mark.parametrize("order", [1, -1])
def test_best_takes_the_least_deviation_beyond_the_tie(order):
    low = candidate((1, 6, 0, 6), 0.10, 2.05e6)
    high = candidate((2, 6, 0, 6), 0.15, 2.0e6)
    assert best([low, high][::order], 2e6) is low


def test_best_of_nothing_fails():
    with pytest.raises(ModelError):
        best([], 2e6)


def section(frequency, centre, quality):
    s = 1j * frequency / centre
    return s / quality / (s**2 + s / quality + 1)


class Fake:
    """Two ideal second-order sections whose f_c and Q follow the codes' tables."""

    def __init__(self, fc, q):
        self.fc, self.q = fc, q
        self.runs = 0

    def responses(self, folder, name, points):
        self.runs += 1
        return [{"frequency": FREQUENCY, "h": 2 * section(FREQUENCY, self.fc[p["fca_code"]], self.q[p["qa_code"]])
                 * section(FREQUENCY, self.fc[p["fcb_code"]], self.q[p["qb_code"]])} for p in points]


def test_the_search_finds_the_best_code_set_near_its_start(tmp_path):
    # f_c in steps of 2.5% from 0.7 MHz, in MHz as the model's sweep gives it, and Q codes about 2
    fc = 0.7 * 1.025 ** np.arange(128)
    q = np.array([2.3, 2.0, 1.8, 1.6])
    fake = Fake(fc * 1e6, q)
    search = Search(fake, tmp_path, 2e6)
    found = search.run(list(fc), [1, 0, 2, 3])
    runs = fake.runs
    deviations = {}
    for a in range(50, 75):
        for b in range(20, 45):
            for qa in range(4):
                for qb in range(4):
                    h = fake.responses(None, None, [dict(zip(CODE_KEYS, (a, qa, b, qb)))])[0]["h"]
                    deviations[(a, qa, b, qb)] = target_deviation_db(FREQUENCY, h, 2e6)
    assert found["deviation_db"] == pytest.approx(min(deviations.values()), abs=0.011)
    assert found["codes"] in search.found
    assert abs(found["centre_hz"] / 2e6 - 1) < 0.02
    # a few batches, far fewer code sets than the neighbourhood holds
    assert runs < 10 and len(search.found) < 200

import numpy as np
import pytest

from measure import MeasureError, post
from raw_writer import write_plot

FREQ = np.logspace(-2, 7, 181)


def write_raw(path, plotname, scale, columns):
    points = len(next(iter(columns.values())))
    write_plot(path, {scale: FREQ if scale == "frequency" else np.zeros(points), **columns}, plotname)


def shelf(plateau, pole):
    s = 2j * np.pi * FREQ
    return plateau + (1 - plateau) / (1 + s / (2 * np.pi * pole))


@pytest.fixture
def folder(tmp_path):
    gate = shelf(0.35, 4e3)
    write_raw(tmp_path / "gates.raw", "Operating Point", "v(outp)", {"gate_p": [-2.5e-3], "gate_n": [1.5e-3]})
    write_raw(tmp_path / "coupler.raw", "AC Analysis", "frequency",
              {"v(inp)": 0.5 + 0 * gate, "v(inn)": -0.5 + 0 * gate, "v(xdut.gp)": gate / 2, "v(xdut.gn)": -gate / 2})
    return tmp_path


def test_known_corner_and_gate_error(folder):
    figures = post.ota_coupler(folder)
    assert figures["hp_khz"] == pytest.approx(4.0, rel=5e-3)
    assert figures["gate_dc_error_mv"] == pytest.approx(2.5)


def test_missing_sweep_refused(folder):
    (folder / "coupler.raw").unlink()
    with pytest.raises(MeasureError, match="coupler.raw is missing"):
        post.ota_coupler(folder)


def test_missing_gate_vector_refused(folder):
    write_raw(folder / "gates.raw", "Operating Point", "v(outp)", {"gate_p": [1e-3]})
    with pytest.raises(MeasureError, match="gate_n"):
        post.ota_coupler(folder)


def test_garbled_sweep_refused(folder):
    text = (folder / "coupler.raw").read_text().replace("No. Points: 181", "No. Points: many")
    (folder / "coupler.raw").write_text(text)
    with pytest.raises(MeasureError, match="not a count"):
        post.ota_coupler(folder)

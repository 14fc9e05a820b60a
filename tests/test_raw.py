from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, raw

CASES = Path(__file__).parent / "cases"
BINARY = CASES / "rc_binary.raw"
ASCII = CASES / "rc_ascii.raw"
PLOT_NAMES = ["Operating Point", "AC Analysis", "Transient Analysis (linearized)"]


def rewritten(tmp_path, source, old, new):
    data = source.read_bytes()
    assert old in data
    path = tmp_path / source.name
    path.write_bytes(data.replace(old, new, 1))
    return path


@pytest.mark.parametrize("path", [BINARY, ASCII])
def test_every_plot_is_read(path):
    plots = raw.read(path)
    assert [plot.name for plot in plots] == PLOT_NAMES
    assert [plot.scale for plot in plots] == ["v(in)", "frequency", "time"]
    assert [len(plot[plot.scale]) for plot in plots] == [1, 21, 11]
    assert plots[1]["V(OUT)"].dtype == complex
    assert plots[2]["v(out)"].dtype == float
    assert plots[0].title.startswith("* rc_raw.cir")


def test_binary_and_ascii_agree():
    for binary, ascii in zip(raw.read(BINARY), raw.read(ASCII)):
        assert binary.name == ascii.name
        assert list(binary.vectors) == list(ascii.vectors)
        for name in binary.vectors:
            np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-13, atol=1e-300)


def test_rc_values():
    operating_point, ac, transient = raw.read(BINARY)
    assert operating_point["v(out)"][0] == pytest.approx(1.0)
    assert operating_point["i(vin)"][0] == pytest.approx(0.0, abs=1e-12)

    # v(out) = 1 / (1 + j 2 pi f R C) with R = 1 k and C = 1 n
    freq = ac["frequency"].real
    np.testing.assert_allclose(ac["v(out)"], 1 / (1 + 2j * np.pi * freq * 1e-6), rtol=1e-9)

    time = transient["time"]
    np.testing.assert_allclose(np.diff(time), 0.5e-6, rtol=1e-9)
    np.testing.assert_allclose(transient["v(out)"], 1 - np.exp(-(time - 5e-9).clip(0) / 1e-6), atol=1e-3)


def test_vector_from_last_plot_holding_it():
    assert len(raw.vector(BINARY, "v(out)")) == 11
    assert len(raw.vector(ASCII, "frequency")) == 21
    with pytest.raises(MeasureError, match="no plot holds"):
        raw.vector(BINARY, "v(missing)")


def test_missing_vector_refused():
    with pytest.raises(MeasureError, match="no vector"):
        raw.read(BINARY)[1]["v(in)"]


@pytest.mark.parametrize("path", [BINARY, ASCII])
@pytest.mark.parametrize("keep", [0.97, 0.6])
def test_truncated_file_refused(tmp_path, path, keep):
    data = path.read_bytes()
    cut = tmp_path / path.name
    cut.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(MeasureError, match="truncated|ends inside"):
        raw.read(cut)


def test_binary_missing_its_last_point_refused(tmp_path):
    cut = tmp_path / BINARY.name
    cut.write_bytes(BINARY.read_bytes()[:-16])
    with pytest.raises(MeasureError, match="176 bytes of data announced and 160 present"):
        raw.read(cut)


def test_ascii_missing_its_last_point_refused(tmp_path):
    data = ASCII.read_bytes()
    cut = tmp_path / ASCII.name
    cut.write_bytes(data[: data.rindex(b"\n 10\t") + 1])
    with pytest.raises(MeasureError, match="ends inside a plot"):
        raw.read(cut)


@pytest.mark.parametrize("path", [BINARY, ASCII])
@pytest.mark.parametrize(
    "old, new",
    [
        (b"Plotname: AC Analysis", b"Plotnme: AC Analysis"),
        (b"No. Points: 21", b"No. Points: 2l"),
        (b"No. Variables: 2", b"No. Variables: two"),
        (b"Flags: complex", b"Flags: "),
        (b"Variables:\n\t0\tfrequency", b"Variables:\n\tO\tfrequency"),
        (b"Date:", b"\x00\x17\x9f~"),
    ],
)
def test_garbled_header_refused(tmp_path, path, old, new):
    with pytest.raises(MeasureError):
        raw.read(rewritten(tmp_path, path, old, new))


def test_empty_file_refused(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MeasureError, match="no plot"):
        raw.read(empty)


def test_nan_in_ascii_refused(tmp_path):
    data = ASCII.read_bytes()
    value = data[data.rindex(b"\n\t", 0, len(data) - 2) + 2 : len(data) - 2]
    with pytest.raises(MeasureError, match="NaN"):
        raw.read(rewritten(tmp_path, ASCII, b"\t" + value + b"\n", b"\tnan\n"))


def test_nan_in_binary_refused(tmp_path):
    data = bytearray(BINARY.read_bytes())
    data[-8:] = np.array([np.nan], dtype="<f8").tobytes()
    path = tmp_path / BINARY.name
    path.write_bytes(bytes(data))
    with pytest.raises(MeasureError, match="NaN"):
        raw.read(path)

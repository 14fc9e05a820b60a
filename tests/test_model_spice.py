import shutil
from pathlib import Path

import pytest

from model import ModelError
from model.spice import codes, plots, run, section_subcircuit

CASES = Path(__file__).parent / "cases"


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(ModelError):
        run(tmp_path, "broken", "broken deck\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.op\n.end\n")


def test_a_truncated_raw_file_fails(tmp_path):
    data = (CASES / "rc_binary.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[: len(data) - 17])
    with pytest.raises(ModelError):
        plots(tmp_path, "short.raw")


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        plots(tmp_path, "absent.raw")


def test_the_section_subcircuit_has_no_includes():
    text = section_subcircuit()
    assert text.lower().startswith(".subckt zarqbp ")
    assert text.rstrip().lower().endswith(".ends zarqbp")
    assert ".include" not in text.lower()


def test_the_code_constants():
    constants = codes()
    assert set(constants) >= {"fc_2mhz", "fc_4mhz", "q_setting1", "q_setting2"}
    assert all(0 <= value < 64 for value in constants.values())

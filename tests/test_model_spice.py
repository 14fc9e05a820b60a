import shutil
from pathlib import Path

import pytest

from measure.codes import FC_CODES, Q_CODES
from model import ModelError
from model.blocks import DAMPING_SELECT_PORTS, OTA_PORTS, Segments, ota_ports, section_wiring, wiring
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
    assert set(constants) >= {"fc_2mhz", "fc_4mhz", "fc_top", "q_setting1", "q_setting2", "q_top"}
    assert all(0 <= constants[name] < FC_CODES for name in ("fc_2mhz", "fc_4mhz", "fc_top"))
    assert all(0 <= constants[name] < Q_CODES for name in ("q_setting1", "q_setting2", "q_top"))


def cells_netlist(tmp_path, ota=" ".join(OTA_PORTS), select=" ".join(DAMPING_SELECT_PORTS)):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n.subckt ota {ota}\nr1 outp outn 1k\n.ends ota\n"
                    f".subckt damping_select {select}\nr1 segp bpp 1k\n.ends damping_select\n")
    return path


def test_the_section_wiring_of_ip_zarqbp(tmp_path):
    taken = section_wiring(cells_netlist(tmp_path))
    assert taken == {"xgin": Segments(("inp", "inbp")), "xg2": Segments(("inp", "inbp", "incp")),
                     "xg1": Segments(("inp", "inbp", "incp")), "xgq": Segments(("inp",), ("inbp", "incp"))}


def test_an_ota_of_other_ports_fails(tmp_path):
    with pytest.raises(ModelError, match="ports"):
        ota_ports(cells_netlist(tmp_path, ota="inp inn outp outn vcm vbt vdd vss"))


def test_a_damping_select_of_other_ports_fails(tmp_path):
    with pytest.raises(ModelError, match="ports"):
        section_wiring(cells_netlist(tmp_path, select="bpp bpn vcm q4 segp segn vss"))


SECTION = """.subckt zarqbp inp inn bpp bpn vcm iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 q0 q1 q2 q3 q4 vdd vss
xgin inp inn inp inn vss vss bpp bpn vcm vbt vdd vss ota
xg2 bpp bpn bpp bpn bpp bpn lpp lpn vcm vbt vdd vss ota
xg1 lpp lpn lpp lpn lpp lpn bpn bpp vcm vbt vdd vss ota
xgq bpp bpn qsegp qsegn qsegp qsegn bpn bpp vcm vbq vdd vss ota
xdampsel bpp bpn vcm q4 qsegp qsegn vdd vss damping_select
.ends zarqbp
"""


def test_a_segment_on_vss_is_not_taken():
    section = SECTION.replace("xgq bpp bpn qsegp qsegn qsegp qsegn", "xgq bpp bpn vss vss qsegp qsegn")
    assert wiring(section, OTA_PORTS)["xgq"] == Segments(("inp",), ("incp",))


@pytest.mark.parametrize("old, new", [
    # segments on other nets
    ("xgq bpp bpn qsegp qsegn qsegp qsegn", "xgq bpp bpn qsegp qsegn vcm vcm"),
    ("xgq bpp bpn qsegp qsegn qsegp qsegn", "xgq bpp bpn lpp lpn qsegp qsegn"),
    # damping_select outputs crossed or misplaced
    ("xgq bpp bpn qsegp qsegn qsegp qsegn", "xgq bpp bpn qsegn qsegp qsegp qsegn"),
    ("xg2 bpp bpn bpp bpn bpp bpn", "xg2 bpp bpn bpp bpn qsegp qsegn"),
    # damping_select rewired or missing
    ("xdampsel bpp bpn vcm q4", "xdampsel bpp bpn vcm q3"),
    ("xdampsel bpp bpn vcm q4", "xdampsel bpn bpp vcm q4"),
    ("xdampsel bpp bpn vcm q4", "xdampsel lpp lpn vcm q4"),
    ("xdampsel bpp bpn vcm q4 qsegp qsegn vdd vss damping_select\n", ""),
    ("xdampsel bpp bpn vcm q4 qsegp qsegn vdd vss", "xdampsel bpp bpn vcm q4 qsegp qsegn vss"),
    # ota instances
    ("xg1 lpp lpn lpp lpn lpp lpn bpn bpp", "xg1 lpp lpn lpp lpn lpp lpn bpp bpn"),
    ("bpn bpp vcm vbq vdd", "bpn bpp vcm vbt vdd"),
    ("xg2 bpp bpn", "xg3 bpp bpn"),
    ("xgin inp inn inp inn vss vss", "xgin inp inn inp inn vss"),
])
def test_a_section_that_the_model_does_not_draw_fails(old, new):
    assert wiring(SECTION, OTA_PORTS)["xgq"] == Segments(("inp",), ("inbp", "incp"))
    assert old in SECTION
    with pytest.raises(ModelError):
        wiring(SECTION.replace(old, new), OTA_PORTS)

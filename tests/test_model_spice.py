import shutil
from pathlib import Path

import pytest

from model import ModelError
from model.blocks import OTA_PORTS, ota_ports, section_wiring, wiring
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


def ota_netlist(tmp_path, ports):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n.subckt ota {ports}\nr1 outp outn 1k\n.ends ota\n")
    return path


def test_the_section_wiring_of_ip_zarqbp(tmp_path):
    taken = section_wiring(ota_netlist(tmp_path, " ".join(OTA_PORTS)))
    assert taken == {"xgin": ("inp", "inbp"), "xg2": ("inp", "inbp", "incp"),
                     "xg1": ("inp", "inbp", "incp"), "xgq": ("inp",)}


def test_an_ota_of_other_ports_fails(tmp_path):
    with pytest.raises(ModelError, match="ports"):
        ota_ports(ota_netlist(tmp_path, "inp inn outp outn vcm vbt vdd vss"))


SECTION = """.subckt zarqbp inp inn bpp bpn vcm iref fc0 fc1 fc2 fc3 fc4 fc5 q0 q1 q2 q3 vdd vss
xgin inp inn inp inn vss vss bpp bpn vcm vbt vdd vss ota
xg2 bpp bpn bpp bpn bpp bpn lpp lpn vcm vbt vdd vss ota
xg1 lpp lpn lpp lpn lpp lpn bpn bpp vcm vbt vdd vss ota
xgq bpp bpn vss vss vss vss bpn bpp vcm vbq vdd vss ota
.ends zarqbp
"""


@pytest.mark.parametrize("old, new", [
    ("xgq bpp bpn vss vss vss vss", "xgq bpp bpn vss vss vcm vcm"),
    ("xg1 lpp lpn lpp lpn lpp lpn bpn bpp", "xg1 lpp lpn lpp lpn lpp lpn bpp bpn"),
    ("bpn bpp vcm vbq vdd", "bpn bpp vcm vbt vdd"),
    ("xg2 bpp bpn", "xg3 bpp bpn"),
    ("xgin inp inn inp inn vss vss", "xgin inp inn inp inn vss"),
])
def test_a_section_that_the_model_does_not_draw_fails(old, new):
    assert wiring(SECTION, OTA_PORTS)["xgq"] == ("inp",)
    assert old in SECTION
    with pytest.raises(ModelError):
        wiring(SECTION.replace(old, new), OTA_PORTS)

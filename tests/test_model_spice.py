import shutil
from pathlib import Path

import pytest

from measure.codes import FC_CODES, Q_CODES
from model import ModelError
from model.blocks import DAMPING_SELECT_PORTS, OTA_PORTS, Segments, ota_ports, section_wiring, wiring
from model.section import SHIFTS, Cascade, Section, shifted_section
from model.spice import cascade_subcircuit, codes, plots, run, section_subcircuit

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


def test_the_cascade_subcircuit_has_no_includes():
    text = cascade_subcircuit()
    assert text.lower().startswith(".subckt zarqbp4 ")
    assert text.rstrip().lower().endswith(".ends zarqbp4")
    assert ".include" not in text.lower()
    assert " zarqbp\n" in text


def test_the_shifted_section_moves_each_first_segment_alone():
    plain, shifted = section_subcircuit().splitlines(), shifted_section().splitlines()
    sources = [line for line in shifted if line.startswith("vx")]
    assert len(sources) == 2 * len(SHIFTS)
    assert "vxgin_shiftp xgin_shiftp inp {shift_in/2}" in sources
    assert "vxgin_shiftn xgin_shiftn inn {-shift_in/2}" in sources
    assert "vxg1_shiftp xg1_shiftp lpp {shift_1/2}" in sources
    # only the first segment's pins move; the other segments and outputs stay where they were
    assert "xgin xgin_shiftp xgin_shiftn inp inn gainp gainn bpp bpn vcm vbt vdd vss ota" in shifted
    assert "xgq xgq_shiftp xgq_shiftn qsegp qsegn qsegp qsegn bpn bpp vcm vbq vdd vss ota" in shifted
    assert len(shifted) == len(plain) + len(sources)


def test_a_model_deck_with_shifts_passes_them_to_the_model(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    model = Section(header, osdi=tmp_path / "zarqbp.osdi", card=tmp_path / "card.model")
    parameters = {"fc_code": 3, "q_code": 6, **{parameter: 0 for parameter in SHIFTS.values()}}
    deck = model.deck("title", parameters, "op\n")
    line = next(line for line in deck.splitlines() if line.startswith("nsection"))
    assert "lpp lpn" in line and "gainp gainn" in line
    assert all(f"{parameter}={{{parameter}}}" in line for parameter in SHIFTS.values())
    plain = model.deck("title", {"fc_code": 3, "q_code": 6}, "op\n")
    assert "shift_" not in plain


def test_the_cascade_deck_reads_the_kit_for_the_model_as_well(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = Cascade(header, osdi=tmp_path / "zarqbp.osdi", card=tmp_path / "card.model").deck("title", {"fca_code": 1}, "op\n")
    assert f".include {header}" in deck
    assert ".subckt zarqbp4 " in deck and "cascade.spice" in deck


@pytest.mark.parametrize("point", [{"fca_code": 1, "qa_code": 6, "fcb_code": 0}, {"fc_code": 1, "q_code": 6}])
def test_a_cascade_point_without_both_sections_codes_fails(tmp_path, point):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(ModelError):
        Cascade(header, osdi=tmp_path / "zarqbp.osdi", card=tmp_path / "card.model").responses(tmp_path, "cascade", [point])


def test_the_code_constants():
    constants = codes()
    assert set(constants) >= {"fc_2mhz", "fc_4mhz", "fc_top", "q_setting1", "q_setting2", "q_top", "bp4_fc_upper", "bp4_fc_lower"}
    assert all(0 <= constants[name] < FC_CODES for name in ("fc_2mhz", "fc_4mhz", "fc_top", "bp4_fc_upper", "bp4_fc_lower"))
    assert constants["bp4_fc_upper"] > constants["bp4_fc_lower"]
    assert all(0 <= constants[name] < Q_CODES for name in ("q_setting1", "q_setting2", "q_top"))


def cells_netlist(tmp_path, ota=" ".join(OTA_PORTS), select=" ".join(DAMPING_SELECT_PORTS)):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n.subckt ota {ota}\nr1 outp outn 1k\n.ends ota\n"
                    f".subckt damping_select {select}\nr1 segp bpp 1k\n.ends damping_select\n")
    return path


def test_the_section_wiring_of_ip_zarqbp(tmp_path):
    taken = section_wiring(cells_netlist(tmp_path))
    assert taken == {"xgin": Segments(("inp", "inbp"), (), ("incp",)), "xg2": Segments(("inp", "inbp", "incp")),
                     "xg1": Segments(("inp", "inbp", "incp")), "xgq": Segments(("inp",), ("inbp", "incp"))}


def test_an_ota_of_other_ports_fails(tmp_path):
    with pytest.raises(ModelError, match="ports"):
        ota_ports(cells_netlist(tmp_path, ota="inp inn outp outn vcm vbt vdd vss"))


def test_a_damping_select_of_other_ports_fails(tmp_path):
    with pytest.raises(ModelError, match="ports"):
        section_wiring(cells_netlist(tmp_path, select="bpp bpn vcm q4 segp segn vss"))


SECTION = """.subckt zarqbp inp inn gainp gainn bpp bpn vcm iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 q0 q1 q2 q3 q4 vdd vss
xgin inp inn inp inn gainp gainn bpp bpn vcm vbt vdd vss ota
xg2 bpp bpn bpp bpn bpp bpn lpp lpn vcm vbt vdd vss ota
xg1 lpp lpn lpp lpn lpp lpn bpn bpp vcm vbt vdd vss ota
xgq bpp bpn qsegp qsegn qsegp qsegn bpn bpp vcm vbq vdd vss ota
xdampsel bpp bpn vcm q4 qsegp qsegn vdd vss damping_select
.ends zarqbp
"""


def test_a_segment_on_vss_is_not_taken():
    section = SECTION.replace("xgq bpp bpn qsegp qsegn qsegp qsegn", "xgq bpp bpn vss vss qsegp qsegn")
    assert wiring(section, OTA_PORTS)["xgq"] == Segments(("inp",), ("incp",))


def test_the_gain_pins_are_the_input_ota_own():
    assert wiring(SECTION, OTA_PORTS)["xgin"] == Segments(("inp", "inbp"), (), ("incp",))
    section = SECTION.replace("xgin inp inn inp inn gainp gainn", "xgin inp inn gainp gainn gainp gainn")
    assert wiring(section, OTA_PORTS)["xgin"] == Segments(("inp",), (), ("inbp", "incp"))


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
    ("xgin inp inn inp inn gainp gainn", "xgin inp inn inp inn gainp"),
    # gain pins swapped, on another ota, or on none
    ("xgin inp inn inp inn gainp gainn", "xgin inp inn inp inn gainn gainp"),
    ("xgin inp inn inp inn gainp gainn", "xgin inp inn inp inn vss vss"),
    ("xg2 bpp bpn bpp bpn bpp bpn", "xg2 bpp bpn bpp bpn gainp gainn"),
])
def test_a_section_that_the_model_does_not_draw_fails(old, new):
    assert wiring(SECTION, OTA_PORTS)["xgq"] == Segments(("inp",), ("inbp", "incp"))
    assert old in SECTION
    with pytest.raises(ModelError):
        wiring(SECTION.replace(old, new), OTA_PORTS)

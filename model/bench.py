"""Command bench model: fits the model at this corner and holds it against the transistor section and cascade."""

import json
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, worst
from measure.cascade import response_figures
from measure.codes import FC_BAND_HZ, FC_CODES, error_pct, largest_step_in_band_pct, smallest_step_pct
from model import ModelError
from model.fit import fit_corner
from model.section import Cascade, Section
from model.spice import ROOT, codes, environment


def compile_model(folder):
    """OpenVAF builds the model from source into FOLDER."""
    target = Path(folder) / "zarqbp.osdi"
    try:
        result = subprocess.run(["openvaf", str(ROOT / "model" / "zarqbp.va"), "-o", str(target)],
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ModelError("openvaf is not on PATH") from None
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on model/zarqbp.va:\n{result.stdout}{result.stderr}")
    return target


def fitted_model(folder, header, netlist):
    """Block runs, fit and compiled model in FOLDER, as the section that they describe, with the fit's summary."""
    folder = Path(folder)
    _, _, summary, card = fit_corner(folder / "fit", header, netlist)
    return Section(header, osdi=compile_model(folder), card=card), summary


# a mismatch offset of a few sigma at one gate, small enough that the section stays linear
GATE_SHIFT = 5e-3


def code_points(constants):
    """The (fc_code, q_code) points at which the model is held against the transistors, the 2 MHz code and
    Q setting 2 first, then FC 0, the 2 MHz code and the top code at Q settings 1 and 2."""
    first = (constants["fc_2mhz"], constants["q_setting2"])
    points = [(fc, q) for fc in (0, constants["fc_2mhz"], constants["fc_top"]) for q in (constants["q_setting1"], constants["q_setting2"])]
    return [first] + [point for point in points if point != first]


def design_codes(constants):
    """The cascade's codes at the 2 MHz design point, both sections at Q setting 2."""
    return {"fca_code": constants["bp4_fc_upper"], "qa_code": constants["q_setting2"],
            "fcb_code": constants["bp4_fc_lower"], "qb_code": constants["q_setting2"]}


def largest_error(modelled, measured, key):
    """Largest error of KEY in percent over points given in the same order for the model and the transistors."""
    if len(modelled) != len(measured):
        raise ModelError(f"the model gives {len(modelled)} points and the transistors {len(measured)}")
    return worst.largest([error_pct(m[key], t[key]) for m, t in zip(modelled, measured)])


def section_agreement(folder, header, netlist, model, constants):
    """The model against the transistor section at each code point, and the model's f_c over every fc code."""
    q2 = constants["q_setting2"]
    points = code_points(constants)
    sweep = model.responses(folder / "model", "fc_codes", [(code, q2) for code in range(FC_CODES)])
    modelled = model.responses(folder / "model", "points", points)
    measured = Section(header, netlist=netlist).responses(folder / "transistors", "points", points)

    locked = sweep[points[0][0]]
    transistors = measured[0]
    figures = {
        "fc_error_pct": error_pct(locked["fc_mhz"], transistors["fc_mhz"]),
        "q_error_pct": error_pct(locked["q"], transistors["q"]),
        "peak_gain_error_db": abs(locked["peak_db"] - transistors["peak_db"]),
        "fc_model_mhz": locked["fc_mhz"],
        "fc_transistor_mhz": transistors["fc_mhz"],
        "fc_error_max_pct": largest_error(modelled, measured, "fc_mhz"),
        "q_error_max_pct": largest_error(modelled, measured, "q"),
        "fc_step_min_pct": smallest_step_pct([result["fc_mhz"] for result in sweep]),
        "fc_step_max_pct": largest_step_in_band_pct([1e6 * result["fc_mhz"] for result in sweep], *FC_BAND_HZ),
    }

    keep = ("fc_mhz", "q", "peak_db")
    record = {
        "model": {key: locked[key] for key in keep},
        "transistors": {key: transistors[key] for key in keep},
        "points": [{"fc_code": fc, "q_code": q, "model": {key: m[key] for key in keep}, "transistors": {key: t[key] for key in keep}}
                   for (fc, q), m, t in zip(points, modelled, measured)],
    }
    return figures, record


def shift_gains(cases, shift):
    """DC at bp and lp per volt of shift at each ota's gate, by code and instance, less the DC with no shift."""
    base = {code: dc for code, instance, dc in cases if instance is None}
    gains = {}
    for code, instance, dc in cases:
        if instance is None:
            continue
        if code not in base or set(base[code]) != set(dc):
            raise ModelError(f"the shift of {instance} at codes {code} has no run without a shift to hold it against")
        gains[(code, instance)] = {node: (value - base[code][node]) / shift for node, value in dc.items()}
    return base, gains


def shift_error_pct(modelled, measured):
    """Largest error of the DC gains over every case, each the larger of its nodes' errors in percent of
    the larger of its transistor values."""
    if set(modelled) != set(measured) or not measured:
        raise ModelError(f"the model has the shift cases {sorted(map(str, modelled))} and the transistors {sorted(map(str, measured))}")
    errors = []
    for case, gains in measured.items():
        scale = worst.largest_magnitude(list(gains.values()))
        if not scale > 0:
            raise ModelError(f"the shift of case {case} moves no node of the transistors")
        if set(modelled[case]) != set(gains):
            raise ModelError(f"case {case} gives the model's nodes {sorted(modelled[case])} and the transistors' {sorted(gains)}")
        errors.append(100 * worst.largest_magnitude([modelled[case][node] - value for node, value in gains.items()]) / scale)
    return worst.largest(errors)


def offset_agreement(folder, header, netlist, model, constants):
    """DC at bp and lp with a known shift at each ota's gate in turn, the model against the transistors.

    With no mismatch the section's DC offset is microvolts, so the comparison shifts one gate at a
    time by GATE_SHIFT, as a mismatch offset would, at FC 0 and the top code at Q setting 2 (the
    offset bench's codes).
    """
    codes_ = [(0, constants["q_setting2"]), (constants["fc_top"], constants["q_setting2"])]
    found = {}
    for source, section in (("model", model), ("transistors", Section(header, netlist=netlist))):
        found[source] = shift_gains(section.gate_shifts(folder / source, "shifts", codes_, GATE_SHIFT), GATE_SHIFT)
    table = [{"fc_code": code[0], "q_code": code[1], "instance": instance, "model": found["model"][1].get((code, instance)),
              "transistors": measured} for (code, instance), measured in found["transistors"][1].items()]
    unshifted = {source: 1e3 * worst.largest_magnitude([value for dc in base.values() for value in dc.values()])
                 for source, (base, _) in found.items()}
    record = {"gate_shift_v": GATE_SHIFT, "gains": table, "unshifted_mv": unshifted}
    return {"dc_shift_error_max_pct": shift_error_pct(found["model"][1], found["transistors"][1])}, record


def cascade_agreement(folder, header, netlist, model, constants):
    """The cascade of two model sections against the transistor cascade at the 2 MHz design codes."""
    point = design_codes(constants)
    found = {}
    for source, cascade in (("model", Cascade(header, osdi=model.osdi, card=model.card)), ("transistors", Cascade(header, netlist=netlist))):
        result = cascade.responses(folder / source, "cascade", [point])[0]
        found[source] = response_figures(result["frequency"], result["h"])
    bandwidth = {source: figures["high_edge_hz"] - figures["low_edge_hz"] for source, figures in found.items()}
    figures = {
        "bp4_centre_error_pct": error_pct(found["model"]["centre_hz"], found["transistors"]["centre_hz"]),
        "bp4_bandwidth_error_pct": error_pct(bandwidth["model"], bandwidth["transistors"]),
        "bp4_centre_model_mhz": found["model"]["centre_hz"] / 1e6,
        "bp4_centre_transistor_mhz": found["transistors"]["centre_hz"] / 1e6,
        "bp4_bandwidth_model_mhz": bandwidth["model"] / 1e6,
        "bp4_bandwidth_transistor_mhz": bandwidth["transistors"] / 1e6,
    }
    return figures, {"codes": point, **found}


def main(arguments):
    if arguments not in ([], ["--gate-shifts"]):
        raise ModelError(f"the model bench takes only --gate-shifts, not {' '.join(arguments)}")
    paths = environment()
    folder, header, netlist = paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]
    constants = codes()

    model, summary = fitted_model(folder, header, netlist)
    figures, record = section_agreement(folder, header, netlist, model, constants)
    record["fit"] = summary
    # The gate shifts take a seventh of the bench and no row reads them, so only make model asks.
    if arguments:
        offset_figures, record["gate_shifts"] = offset_agreement(folder / "offsets", header, netlist, model, constants)
        figures.update(offset_figures)
    cascade_figures, record["cascade"] = cascade_agreement(folder / "cascade", header, netlist, model, constants)
    figures.update(cascade_figures)
    record["figures"] = figures
    (folder / "agreement.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, MeasureError) as error:
        sys.exit(f"model bench: {error}")

"""Command bench model: fits the model at this corner and holds it against the transistor section."""

import json
import subprocess
import sys
from pathlib import Path

from measure import MeasureError
from measure.codes import FC_BAND_HZ, FC_CODES, error_pct, largest_step_in_band_pct, smallest_step_pct
from model import ModelError
from model.fit import fit_corner
from model.section import Section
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
    """Block runs, fit and compiled model in FOLDER, as the section that they describe."""
    folder = Path(folder)
    card = fit_corner(folder / "fit", header, netlist)[-1]
    return Section(header, osdi=compile_model(folder), card=card)


def main():
    paths = environment()
    folder, header, netlist = paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]
    constants = codes()
    point = (constants["fc_2mhz"], constants["q_setting2"])

    model = fitted_model(folder, header, netlist)
    sweep = model.responses(folder / "model", "fc_codes", [(code, point[1]) for code in range(FC_CODES)])
    modelled = sweep[point[0]]
    transistors = Section(header, netlist=netlist).responses(folder / "transistors", "typ", [point])[0]

    figures = {
        "fc_error_pct": error_pct(modelled["fc_mhz"], transistors["fc_mhz"]),
        "q_error_pct": error_pct(modelled["q"], transistors["q"]),
        "peak_gain_error_db": abs(modelled["peak_db"] - transistors["peak_db"]),
        "fc_model_mhz": modelled["fc_mhz"],
        "fc_transistor_mhz": transistors["fc_mhz"],
        "fc_step_min_pct": smallest_step_pct([result["fc_mhz"] for result in sweep]),
        "fc_step_max_pct": largest_step_in_band_pct([1e6 * result["fc_mhz"] for result in sweep], *FC_BAND_HZ),
    }
    keep = ("fc_mhz", "q", "peak_db")
    record = {"model": {key: modelled[key] for key in keep}, "transistors": {key: transistors[key] for key in keep}, "figures": figures}
    (folder / "agreement.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasureError) as error:
        sys.exit(f"model bench: {error}")

"""make model: the fitted model over every code at each corner, at large signals and over a wide band."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.codes import FC_BAND_HZ, FC_CODES, Q_CODES, error_pct, largest_step_in_band_pct, smallest_step_pct
from model import ModelError
from model.fit import MODEL_NAME
from model.section import Section, in_band_noise_uvrms
from model.spice import ROOT, codes, plots

sys.path.insert(0, str(ROOT / "doc"))
from runs import RunError, configuration, provenance, sim_lines, split_where  # noqa: E402

CONFIG = "signoff/zarqbp.toml"
AMPLITUDES = (0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
RESPONSE_CODES = (0, 32, 64, 96, 127)
NOISE_BAND = (1e3, 100e6)
TYPICAL = "tt"


def fitted(sim, corner):
    """The model that the bench fitted at CORNER, and the bench's own record."""
    folder = ROOT / sim / "spec" / "model_notes" / corner
    card, osdi, header = folder / "fit" / f"{MODEL_NAME}.model", folder / "zarqbp.osdi", folder / "header.spice"
    record = folder / "agreement.json"
    for path in (card, osdi, header, record):
        if not path.is_file():
            raise ModelError(f"{path.relative_to(ROOT)} is missing, so the model bench did not finish at {corner}")
    return Section(header, osdi=osdi, card=card), json.loads(record.read_text())


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


def transistor_points(log, bench, figure):
    """Figure of BENCH at each amplitude of the signoff sim log, None where no figure came."""
    points = {amplitude: None for amplitude in AMPLITUDES}
    for name, where, _, figures in sim_lines(log, [bench]):
        corner, settings = split_where(where)
        amplitude = settings.get("amplitude")
        if corner == "tt" and amplitude is not None and isinstance(figures, dict) and figure in figures:
            for key in points:
                if abs(key - amplitude) < 1e-9:
                    points[key] = figures[figure]
    return points


def transistor_noise(folder):
    path = ROOT / folder / "spec" / "noise" / "tt" / "noise.raw"
    if not path.is_file():
        return None
    plot = plots(path.parent, path.name)[-1]
    return plot["frequency"].real, np.abs(plot["inoise_spectrum"])


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/model"))
    parser.add_argument("--sim", default="build/model/sim")
    parser.add_argument("--points-log", type=Path, default=Path("build/model/transistor.log"))
    parser.add_argument("--noise", default="build/model/transistor_noise")
    parser.add_argument("--started", required=True)
    parser.add_argument("--command", action="append", default=[], help="each run behind the tables")
    parser.add_argument("--table", type=Path, default=Path("doc/model.md"))
    options = parser.parse_args(arguments)
    out = ROOT / options.out
    constants = codes()
    fc_code, q1, q2 = constants["fc_2mhz"], constants["q_setting1"], constants["q_setting2"]
    missing = []

    # every code at each corner
    agreement, fc_rows, q_rows, models, records = [], [], [], {}, {}
    for corner in configuration(CONFIG)[0]:
        model, record = fitted(options.sim, corner)
        models[corner], records[corner] = model, record
        over_fc = model.responses(out / corner, "fc_codes", [(code, q2) for code in range(FC_CODES)])
        over_q = model.responses(out / corner, "q_codes", [(fc_code, code) for code in range(Q_CODES)])
        fc_rows += [[corner, code, number(r["fc_mhz"]), number(r["q"]), number(r["peak_db"], 4)] for code, r in enumerate(over_fc)]
        q_rows += [[corner, code, number(r["fc_mhz"]), number(r["q"]), number(r["peak_db"], 4)] for code, r in enumerate(over_q)]
        m, t, f = record["model"], record["transistors"], record["figures"]
        agreement.append([corner, number(m["fc_mhz"]), number(t["fc_mhz"]), number(f["fc_error_pct"], 4),
                          number(m["q"]), number(t["q"]), number(f["q_error_pct"], 4),
                          number(m["peak_db"], 4), number(t["peak_db"], 4), number(f["peak_gain_error_db"], 3),
                          number(smallest_step_pct([r["fc_mhz"] for r in over_fc]), 4),
                          number(largest_step_in_band_pct([1e6 * r["fc_mhz"] for r in over_fc], *FC_BAND_HZ), 4)])
    write_csv(out / "agreement.csv", ["corner", "fc_model_mhz", "fc_transistor_mhz", "fc_error_pct", "q_model", "q_transistor",
                                      "q_error_pct", "peak_model_db", "peak_transistor_db", "peak_error_db", "fc_step_min_pct",
                                      "fc_step_max_pct"], agreement)
    write_csv(out / "fc_codes.csv", ["corner", "fc_code", "fc_mhz", "q", "peak_db"], fc_rows)
    write_csv(out / "q_codes.csv", ["corner", "q_code", "fc_mhz", "q", "peak_db"], q_rows)
    points, shifts, cascade = bench_tables(records)
    write_csv(out / "code_points.csv", POINT_COLUMNS, points)
    write_csv(out / "gate_shifts.csv", SHIFT_COLUMNS, shifts)
    write_csv(out / "cascade.csv", CASCADE_COLUMNS, cascade)

    # responses at tt
    typical = models["tt"]
    responses = typical.responses(out / "tt", "response", [(code, q2) for code in RESPONSE_CODES])
    write_csv(out / "response.csv", ["fc_code", "freq_hz", "gain_db"],
              [[code, number(f, 8), number(g, 5)] for code, r in zip(RESPONSE_CODES, responses) for f, g in zip(r["frequency"], r["gain_db"])])

    # large signals at tt, the model beside the transistor points
    distortion = typical.tone(out / "tt", "hd3", fc_code, q1, AMPLITUDES)
    gain = typical.tone(out / "tt", "gain", fc_code, q2, AMPLITUDES)
    log = ROOT / options.points_log
    if not log.is_file():
        raise ModelError(f"{options.points_log} is missing, so the transistor points were not run")
    hd3_points = transistor_points(log, "hd3", "hd3_dbc")
    gain_points = transistor_points(log, "tone", "gain_db")
    missing += [f"transistor HD3 at {a:g} Vpp" for a, v in hd3_points.items() if v is None]
    missing += [f"transistor tone gain at {a:g} Vpp" for a, v in gain_points.items() if v is None]
    rows = [["model", a, number(d["hd3_dbc"], 4), number(g["gain_db"], 4)] for a, d, g in zip(AMPLITUDES, distortion, gain)]
    rows += [["extracted", a, number(hd3_points[a], 4), number(gain_points[a], 4)] for a in AMPLITUDES]
    write_csv(out / "amplitude.csv", ["source", "amplitude_vpp", "hd3_dbc", "gain_db"], rows)

    # noise density at tt
    frequency, density = typical.noise(out / "tt", "noise", fc_code, q2, *NOISE_BAND)
    rows = [["model", number(f, 8), number(1e9 * d, 5)] for f, d in zip(frequency, density)]
    measured = transistor_noise(options.noise)
    if measured is None:
        missing.append("transistor noise spectrum")
    else:
        rows += [["extracted", number(f, 8), number(1e9 * d, 5)] for f, d in zip(*measured)]
    write_csv(out / "noise.csv", ["source", "freq_hz", "density_nv_rthz"], rows)

    table = report(options, agreement, fc_rows, q_rows, distortion, gain, hd3_points, gain_points,
                   in_band_noise_uvrms(frequency, density), None if measured is None else in_band_noise_uvrms(*measured), missing,
                   (points, shifts, cascade, records))
    (ROOT / options.table).write_text(table)
    if missing:
        print("make model: no figure for " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


POINT_COLUMNS = ["corner", "fc_code", "q_code", "fc_model_mhz", "fc_transistor_mhz", "fc_error_pct", "q_model", "q_transistor", "q_error_pct"]
SHIFT_COLUMNS = ["corner", "fc_code", "q_code", "instance", "bp_model", "bp_transistor", "lp_model", "lp_transistor"]
CASCADE_COLUMNS = ["corner", "centre_model_mhz", "centre_transistor_mhz", "centre_error_pct", "bandwidth_model_mhz",
                   "bandwidth_transistor_mhz", "bandwidth_error_pct"]


def bench_tables(records):
    """Rows of the six code points, the gate shifts and the cascade, from the model bench's record at each corner."""
    points, shifts, cascade = [], [], []
    for corner, record in records.items():
        try:
            for point in record["points"]:
                m, t = point["model"], point["transistors"]
                points.append([corner, point["fc_code"], point["q_code"], number(m["fc_mhz"]), number(t["fc_mhz"]),
                               number(error_pct(m["fc_mhz"], t["fc_mhz"]), 4), number(m["q"]), number(t["q"]), number(error_pct(m["q"], t["q"]), 4)])
            for case in record["gate_shifts"]["gains"]:
                m, t = case["model"], case["transistors"]
                shifts.append([corner, case["fc_code"], case["q_code"], case["instance"], number(m["bp"], 4), number(t["bp"], 4),
                               number(m["lp"], 4), number(t["lp"], 4)])
            figures = record["figures"]
            # the text reads these, so a record without them fails here
            for value in (record["fit"]["a_2"], record["fit"]["coupler_corner_hz_2mhz_code"], record["gate_shifts"]["gate_shift_v"],
                          figures["dc_shift_error_max_pct"], *record["gate_shifts"]["unshifted_mv"].values()):
                float(value)
            cascade.append([corner] + [number(figures[f"bp4_{name}"], 5) for name in
                                       ("centre_model_mhz", "centre_transistor_mhz", "centre_error_pct", "bandwidth_model_mhz",
                                        "bandwidth_transistor_mhz", "bandwidth_error_pct")])
        except (KeyError, TypeError) as error:
            raise ModelError(f"the model bench's record at {corner} lacks {error}, so it came from another version of the bench") from None
    if TYPICAL not in records:
        raise ModelError(f"the model bench has no record at {TYPICAL}")
    return points, shifts, cascade


def bench_text(points, shifts, cascade, records):
    corners = list(records)
    lines = ["", "## Agreement over the fc and Q codes", "",
             "The model bench holds the model against the transistor section at FC 0, the 2 MHz code and the top",
             "code, each at Q settings 1 and 2. Its figures fc_error_max_pct and q_error_max_pct are the largest",
             "errors over these six points.", "",
             "| corner | fc code | Q code | f_c model (MHz) | f_c transistors (MHz) | f_c error (%) | Q model | Q transistors | Q error (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in points]
    typical = records[TYPICAL]
    share, corner_hz = typical["fit"]["a_2"], typical["fit"]["coupler_corner_hz_2mhz_code"]
    lines += ["", "## DC offsets", "",
              "Below the coupler corner the pseudo-resistors hold each OTA's gate at its input's DC, so the gate sees",
              "its input with gain 1 there and with the capacitive divider's a in band. The model draws this shelf,",
              "with the corner and a fitted from the OTA's block runs, so that an offset at a gate reaches bp and lp",
              "as it does on the transistors. A model that took the in-band G at DC would pass it 1/a times as",
              f"strongly, {1 / share:.2f} times for the integrators' a of {share:.3f} at tt, where the corner lies at {corner_hz:.3g} Hz",
              "at the 2 MHz code.", "",
              "With no mismatch the section's DC offset is microvolts, so make model runs the model bench as model_notes, which shifts one gate at a time",
              f"by {1e3 * typical['gate_shifts']['gate_shift_v']:g} mV, in both the model and the transistor section, at FC 0 and the top code",
              "at Q setting 2 (the offset bench's codes). The table gives the DC of bp and lp per volt of that shift",
              "at tt. The bench's figure dc_shift_error_max_pct is the largest error over these cases, in percent of",
              "the larger transistor value of each case.", "",
              "| fc code | Q code | gate shifted | bp model | bp transistors | lp model | lp transistors |",
              "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(str(value) for value in row[1:]) + " |" for row in shifts if row[0] == "tt"]
    lines += ["", "| corner | largest error (%) | DC without a shift, model (mV) | DC without a shift, transistors (mV) |", "|---|---|---|---|"]
    for corner in corners:
        record = records[corner]
        lines.append(f"| {corner} | {number(record['figures']['dc_shift_error_max_pct'], 3)} "
                     f"| {number(record['gate_shifts']['unshifted_mv']['model'], 2)} | {number(record['gate_shifts']['unshifted_mv']['transistors'], 2)} |")
    lines += ["", "## The cascade at the 2 MHz design codes", "",
              "The model bench runs two model sections wired as zarqbp4 (gain pins on the inputs, the first",
              "section's load trim, a reference copy each) beside the transistor cascade with every leaf extracted,",
              "at the design codes of benches/codes.spice. Centre and bandwidth are those of the -3 dB edges.", "",
              "| corner | centre model (MHz) | centre transistors (MHz) | centre error (%) | bandwidth model (MHz) "
              "| bandwidth transistors (MHz) | bandwidth error (%) |",
              "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in cascade]
    return lines


def report(options, agreement, fc_rows, q_rows, distortion, gain, hd3_points, gain_points, noise_model, noise_transistors, missing, bench):
    lines = [provenance("model/sweep.py", options.command, options.started), ""]
    lines += ["# Fitted model over every code", "",
              "The model (model/zarqbp.va) was fitted at each corner by the model bench from block runs of",
              "the netlist that signoff simulates, with every leaf extracted from its layout. The transistor",
              "figures are of the whole section on the same netlist.", "",
              "## Agreement at the 2 MHz code and Q setting 2", "",
              "| corner | f_c model (MHz) | f_c transistors (MHz) | f_c error (%) | Q model | Q transistors | Q error (%) | peak model (dB) | peak transistors (dB) | peak error (dB) | least f_c step (%) "
              f"| largest f_c step, {FC_BAND_HZ[0] / 1e6:g} to {FC_BAND_HZ[1] / 1e6:g} MHz (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in agreement]
    lines += bench_text(*bench)
    corners = [row[0] for row in agreement]
    for title, column in (("f_c (MHz)", 2), ("Q", 3), ("peak gain (dB)", 4)):
        lines += ["", f"## {title} at Q setting 2 against fc code (model)", ""] + code_table("fc code", fc_rows, column, corners)
    for title, column in (("Q", 3), ("f_c (MHz)", 2), ("peak gain (dB)", 4)):
        lines += ["", f"## {title} at the 2 MHz code against Q code (model)", ""] + code_table("Q code", q_rows, column, corners)
    lines += ["", "## Large signals at tt", "",
              "HD3 is taken at Q setting 1 and the gain at Q setting 2, for a 2 MHz tone at the 2 MHz code.",
              "The transistor points are of the section with every leaf extracted.", "",
              "| amplitude (Vpp) | HD3 model (dBc) | HD3 transistors (dBc) | gain model (dB) | gain transistors (dB) |",
              "|---|---|---|---|---|"]
    for amplitude, d, g in zip(AMPLITUDES, distortion, gain):
        lines.append(f"| {amplitude:g} | {d['hd3_dbc']:.1f} | {_text(hd3_points[amplitude], 1)} | {g['gain_db']:.2f} | {_text(gain_points[amplitude], 2)} |")
    lines += ["", "## Noise at tt", "",
              f"Input-referred noise from 1 to 4 MHz at the 2 MHz code and Q setting 2 is {noise_model:.0f} uVrms in the model"
              + (f" and {noise_transistors:.0f} uVrms on the transistors." if noise_transistors is not None else ", with no transistor run."),
              "The model's noise is white, so it holds no flicker noise below the band.", ""]
    if missing:
        lines += ["## Not measured", ""] + [f"- {item}" for item in missing] + [""]
    return "\n".join(lines)


def code_table(label, rows, column, corners):
    """One figure of a code sweep, a row per code and a column per corner."""
    values = {(row[0], row[1]): row[column] for row in rows}
    count = max(row[1] for row in rows) + 1
    lines = [f"| {label} | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    lines += [f"| {code} | " + " | ".join(values[(corner, code)] for corner in corners) + " |" for code in range(count)]
    return lines


def _text(value, digits):
    return "not measured" if value is None else f"{value:.{digits}f}"


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, MeasureError, RunError) as error:
        sys.exit(f"model/sweep.py: {error}")

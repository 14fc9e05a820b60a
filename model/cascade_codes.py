"""make cascade-codes: the codes of zarqbp4 that come nearest a fourth-order Butterworth bandpass at each target centre."""

import argparse
import csv
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.cascade import butterworth_db, gain_at, response_figures
from measure.codes import FC_CODES, Q_CODES, error_pct
from model import ModelError
from model.fit import MODEL_NAME
from model.section import Cascade, Section
from model.spice import ROOT, codes

sys.path.insert(0, str(ROOT / "doc"))
from runs import RunError, provenance  # noqa: E402

TARGETS_HZ = (1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6, 3.5e6)
TRANSISTOR_TARGETS_HZ = (1.5e6, 2.0e6, 3.0e6)
# -3 dB bandwidth over the centre of the second-order Butterworth prototype whose sections sit at Q 2.0
BANDWIDTH_RATIO = 0.732
SECTION_Q = 2.0
# Q codes tried are those whose Q at the 2 MHz code lies within this share of SECTION_Q
Q_SPAN = 0.25
# fc codes tried each side of the best pair, in the first round and in the later ones
FIRST_WINDOW = 3
WINDOW = 2
ROUNDS = 6
# deviations closer than this count as equal, and the centre nearer the target wins
DEVIATION_TIE_DB = 0.01
CODE_KEYS = ("fca_code", "qa_code", "fcb_code", "qb_code")


def section_centres(bandwidth_ratio):
    """Centres over f_0 of the two sections, and their Q, from the poles of the second-order Butterworth lowpass."""
    pole = bandwidth_ratio * (-1 + 1j) / np.sqrt(2)
    root = np.sqrt(pole**2 - 4 + 0j)
    poles = [(pole + root) / 2, (pole - root) / 2]
    centres = sorted(abs(p) for p in poles)
    quality = [abs(p) / (2 * abs(p.real)) for p in poles]
    return centres[0], centres[1], float(np.mean(quality))


def ideal_edges(target_hz, bandwidth_ratio=BANDWIDTH_RATIO):
    """-3 dB edges of the ideal at TARGET_HZ, whose geometric mean is the target and difference its bandwidth."""
    half = bandwidth_ratio / 2
    return target_hz * (np.sqrt(1 + half**2) - half), target_hz * (np.sqrt(1 + half**2) + half)


def target_deviation_db(frequency, h, target_hz, bandwidth_ratio=BANDWIDTH_RATIO):
    """Largest difference in dB, between the ideal's -3 dB edges, of the response from the ideal centred at
    TARGET_HZ, each taken relative to its own value at the target."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(h))
    low, high = ideal_edges(target_hz, bandwidth_ratio)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3 or frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the sweep does not cover the ideal's band at {target_hz / 1e6:g} MHz")
    measured = magnitude_db[inside] - gain_at(frequency, magnitude_db, target_hz, "the target")
    ideal = butterworth_db(frequency[inside], target_hz, bandwidth_ratio * target_hz)
    return float(np.max(np.abs(measured - ideal)))


def nearest_code(values, wanted):
    """The code whose value lies nearest WANTED in ratio."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(values <= 0) or not wanted > 0:
        raise ModelError("a code table must hold positive values, and the wanted value must be positive")
    return int(np.argmin(np.abs(np.log(values / wanted))))


def window(code, width, count=FC_CODES):
    return range(max(0, code - width), min(count, code + width + 1))


def q_candidates(q_values, quality=SECTION_Q, span=Q_SPAN):
    """The Q codes whose Q lies within SPAN of QUALITY, nearest first."""
    q_values = np.asarray(q_values, dtype=float)
    near = np.flatnonzero(np.abs(q_values / quality - 1) <= span)
    if near.size == 0:
        raise ModelError(f"no Q code gives a Q within {100 * span:g}% of {quality:g}")
    return [int(code) for code in near[np.argsort(np.abs(np.log(q_values[near] / quality)))]]


def best(candidates, target_hz):
    """The candidate of least deviation, of those within DEVIATION_TIE_DB of it the one centred nearest the target."""
    if not candidates:
        raise ModelError(f"no code set gave a measurable response at {target_hz / 1e6:g} MHz")
    least = min(candidate["deviation_db"] for candidate in candidates)
    tied = [candidate for candidate in candidates if candidate["deviation_db"] <= least + DEVIATION_TIE_DB]
    return min(tied, key=lambda candidate: (abs(np.log(candidate["centre_hz"] / target_hz)), candidate["deviation_db"]))


class Search:
    """Coarse-to-fine search of one target on the model's cascade, each batch of code sets in one ngspice run."""

    def __init__(self, cascade, folder, target_hz):
        self.cascade = cascade
        self.folder = Path(folder)
        self.target_hz = target_hz
        self.found = {}
        self.unmeasured = 0

    def evaluate(self, code_sets):
        fresh = [codes_ for codes_ in dict.fromkeys(code_sets) if codes_ not in self.found]
        if not fresh:
            return
        name = f"batch{len(self.found) + self.unmeasured}"
        results = self.cascade.responses(self.folder, name, [dict(zip(CODE_KEYS, codes_)) for codes_ in fresh])
        for codes_, result in zip(fresh, results):
            # a code set whose response has no -3 dB edges in the sweep is no Butterworth response
            try:
                figures = response_figures(result["frequency"], result["h"])
                figures.update(frequency=result["frequency"], h=result["h"])
                figures["deviation_db"], figures["shape_deviation_db"] = (
                    target_deviation_db(result["frequency"], result["h"], self.target_hz), figures["deviation_db"])
            except MeasureError:
                self.unmeasured += 1
                continue
            self.found[codes_] = {"codes": codes_, **figures}

    def run(self, fc_values, q_codes):
        lower_ratio, upper_ratio, _ = section_centres(BANDWIDTH_RATIO)
        upper = nearest_code(fc_values, upper_ratio * self.target_hz / 1e6)
        lower = nearest_code(fc_values, lower_ratio * self.target_hz / 1e6)
        q_upper = q_lower = q_codes[0]
        width = FIRST_WINDOW
        chosen = None
        for _ in range(ROUNDS):
            self.evaluate([(a, q_upper, b, q_lower) for a in window(upper, width) for b in window(lower, width)])
            upper, q_upper, lower, q_lower = best(list(self.found.values()), self.target_hz)["codes"]
            self.evaluate([(upper, qa, lower, qb) for qa in q_codes for qb in q_codes])
            found = best(list(self.found.values()), self.target_hz)
            if found["codes"] == chosen:
                return found
            chosen = found["codes"]
            upper, q_upper, lower, q_lower = chosen
            width = WINDOW
        raise ModelError(f"the search at {self.target_hz / 1e6:g} MHz still moved after {ROUNDS} rounds")


def search_target(arguments):
    cascade, folder, target_hz, fc_values, q_codes = arguments
    search = Search(cascade, folder, target_hz)
    result = search.run(fc_values, q_codes)
    return {"target_hz": target_hz, "tried": len(search.found), "unmeasured": search.unmeasured, **result}


def cascade_point(arguments):
    """Figures and response of one cascade, model or transistors, at one code set."""
    cascade, folder, codes_ = arguments
    result = cascade.responses(folder, "cascade", [dict(zip(CODE_KEYS, codes_))])[0]
    return {"frequency": result["frequency"], "h": result["h"], **response_figures(result["frequency"], result["h"])}


def bench_files(sim):
    """The fitted model, header and netlist that the model bench left at tt."""
    folder = ROOT / sim / "spec" / "model" / "tt"
    paths = {"card": folder / "fit" / f"{MODEL_NAME}.model", "osdi": folder / "zarqbp.osdi",
             "header": folder / "header.spice", "netlist": folder / "cells.spice"}
    for path in paths.values():
        if not path.is_file():
            raise ModelError(f"{path} is missing, so the model bench did not finish at tt")
    return paths


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def table_rows(results, checks):
    rows = []
    for result in results:
        check = checks.get(result["target_hz"])
        bandwidth = result["high_edge_hz"] - result["low_edge_hz"]
        row = [number(result["target_hz"] / 1e6), *result["codes"], number(result["centre_hz"] / 1e6, 5), number(bandwidth / 1e6, 5),
               number(bandwidth / result["centre_hz"]), number(result["deviation_db"], 3), number(result["shape_deviation_db"], 3),
               number(result["gain_db"])]
        if check:
            row += [number(check["centre_hz"] / 1e6, 5), number(check["bandwidth_hz"] / 1e6, 5),
                    number(check["centre_error_pct"], 3), number(check["bandwidth_error_pct"], 3)]
        else:
            row += [""] * 4
        rows.append(row)
    return rows


CURVE_COLUMNS = ("curve", "target_mhz", "source", *CODE_KEYS, "freq_hz", "gain_db")


def curve_rows(curve, target_hz, source, codes_, result):
    target = "" if target_hz is None else number(target_hz / 1e6)
    return [[curve, target, source, *codes_, number(frequency, 8), number(20 * np.log10(abs(h)), 6)]
            for frequency, h in zip(result["frequency"], result["h"])]


def write_csv(path, comment, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {comment}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


COLUMNS = ("target_mhz", "fca_code", "qa_code", "fcb_code", "qb_code", "centre_mhz", "bandwidth_mhz", "bandwidth_ratio",
           "deviation_db", "shape_deviation_db", "gain_db", "transistor_centre_mhz", "transistor_bandwidth_mhz",
           "centre_error_pct", "bandwidth_error_pct")


def report(options, results, checks, q_codes, q_values, status):
    lower, upper, quality = section_centres(BANDWIDTH_RATIO)
    low, high = ideal_edges(1.0)
    lines = [provenance("model/cascade_codes.py", options.command, options.started), "",
             "# Cascade codes", "",
             "zarqbp4 takes an fc code and a Q code for each of its two sections. For each target centre f_0, the table",
             "gives the codes at which the fitted model of the section at tt, two of them wired as in zarqbp4, comes",
             "nearest the fourth-order Butterworth bandpass centred at f_0. That ideal is the second-order Butterworth",
             f"lowpass moved to the band with a -3 dB bandwidth of {BANDWIDTH_RATIO:g} f_0, so its edges lie at {low:.3f} f_0 and",
             f"{high:.3f} f_0, and its sections at {lower:.3f} f_0 and {upper:.3f} f_0 with Q {quality:.2f}. `make cascade-codes`",
             f"writes this page, the same table as {options.table} and the responses behind it, with those of the",
             f"design codes of benches/codes.spice, as {options.curves}.", "",
             "## Search", "",
             "Each target starts from the fc codes whose model f_c (Q setting 2, from the model's sweep over every fc",
             f"code) lies nearest the two section centres, and from the Q code nearest Q {SECTION_Q:g}. A round then tries",
             f"every fc pair within {FIRST_WINDOW} codes of the best (within {WINDOW} after the first round) and every pair of the",
             f"Q codes {', '.join(str(code) for code in q_codes)}, whose Q at the 2 MHz code lies within {100 * Q_SPAN:g}% of {SECTION_Q:g}",
             f"({', '.join(f'{q_values[code]:.2f}' for code in q_codes)}). The rounds end when one leaves the best code set where it was.", "",
             "The deviation is the largest difference between the ideal's edges, in dB, of the cascade's response from",
             "the ideal centred at the target, each relative to its own value at the target. The code set of least",
             f"deviation is chosen, and of those within {DEVIATION_TIE_DB:g} dB of it, the one whose centre lies nearest the",
             "target. The centre is the geometric mean of the response's own -3 dB edges, the shape deviation is that",
             "of the response from the Butterworth ideal with those edges, and the gain is taken at the centre.", "",
             "## Codes at tt (model)", "",
             "| target (MHz) | upper fc code | upper Q code | lower fc code | lower Q code | centre (MHz) | bandwidth (MHz) "
             "| bandwidth / centre | deviation (dB) | shape deviation (dB) | passband gain (dB) | code sets tried |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row, result in zip(table_rows(results, checks), results):
        tried = f"{result['tried']}" + (f" ({result['unmeasured']} without edges)" if result["unmeasured"] else "")
        lines.append("| " + " | ".join(str(value) for value in row[:11]) + f" | {tried} |")
    lines += ["", "## The model against the transistors", "",
              "The transistor cascade (zarqbp4 with every leaf extracted, on the netlist that the model bench was",
              "given) was run at the codes of these targets. The errors are the model's, in percent of the",
              "transistors' figures.", "",
              "| target (MHz) | centre model (MHz) | centre transistors (MHz) | centre error (%) | bandwidth model (MHz) "
              "| bandwidth transistors (MHz) | bandwidth error (%) |",
              "|---|---|---|---|---|---|---|"]
    for row, result in zip(table_rows(results, checks), results):
        if result["target_hz"] in checks:
            lines.append(f"| {row[0]} | {row[5]} | {row[11]} | {row[13]} | {row[6]} | {row[12]} | {row[14]} |")
    if status:
        lines += ["", f"signoff sim exited {status} on the model bench, so a row of that bench missed at tt; the fit was used as it stood."]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sim", default="build/cascade_codes/sim", help="signoff sim's output folder of the model bench at tt")
    parser.add_argument("--out", type=Path, default=Path("build/cascade_codes/search"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--started", required=True)
    parser.add_argument("--command", action="append", default=[], help="each run behind the table")
    parser.add_argument("--status", type=int, default=0, help="signoff sim's exit status on the model bench")
    parser.add_argument("--output", type=Path, default=Path("doc/cascade_codes.md"))
    parser.add_argument("--table", type=Path, default=Path("doc/cascade_codes.csv"))
    parser.add_argument("--curves", type=Path, default=Path("build/cascade_codes/responses.csv"),
                        help="the responses that the datasheet draws")
    options = parser.parse_args(arguments)
    paths = bench_files(options.sim)
    out = ROOT / options.out
    constants = codes()

    # the section's f_c over every fc code and Q over every Q code
    section = Section(paths["header"], osdi=paths["osdi"], card=paths["card"])
    fc_values = [r["fc_mhz"] for r in section.responses(out / "section", "fc_codes", [(code, constants["q_setting2"]) for code in range(FC_CODES)])]
    q_values = [r["q"] for r in section.responses(out / "section", "q_codes", [(constants["fc_2mhz"], code) for code in range(Q_CODES)])]
    q_codes = q_candidates(q_values)

    model = Cascade(paths["header"], osdi=paths["osdi"], card=paths["card"])
    transistors = Cascade(paths["header"], netlist=paths["netlist"])
    design = (constants["bp4_fc_upper"], constants["q_setting2"], constants["bp4_fc_lower"], constants["q_setting2"])
    with Pool(options.jobs) as pool:
        results = pool.map(search_target, [(model, out / f"model_{target / 1e6:g}mhz", target, fc_values, q_codes) for target in TARGETS_HZ])
        chosen = {result["target_hz"]: result for result in results}
        # the design codes of benches/codes.spice on both, for the datasheet's response at 2 MHz
        *measured, design_transistors, design_model = pool.map(
            cascade_point, [*[(transistors, out / f"transistors_{target / 1e6:g}mhz", chosen[target]["codes"])
                              for target in TRANSISTOR_TARGETS_HZ],
                            (transistors, out / "transistors_design", design), (model, out / "model_design", design)])
    checks = {}
    for target, figures in zip(TRANSISTOR_TARGETS_HZ, measured):
        modelled = chosen[target]
        bandwidth = figures["high_edge_hz"] - figures["low_edge_hz"]
        checks[target] = {"centre_hz": figures["centre_hz"], "bandwidth_hz": bandwidth,
                          "centre_error_pct": error_pct(modelled["centre_hz"], figures["centre_hz"]),
                          "bandwidth_error_pct": error_pct(modelled["high_edge_hz"] - modelled["low_edge_hz"], bandwidth)}

    comment = provenance("model/cascade_codes.py", options.command, options.started)
    write_csv(ROOT / options.table, comment, COLUMNS, table_rows(results, checks))
    curves = [row for result in results for row in curve_rows("target", result["target_hz"], "model", result["codes"], result)]
    curves += [row for target, figures in zip(TRANSISTOR_TARGETS_HZ, measured)
               for row in curve_rows("target", target, "transistors", chosen[target]["codes"], figures)]
    curves += curve_rows("design", None, "transistors", design, design_transistors)
    curves += curve_rows("design", None, "model", design, design_model)
    write_csv(ROOT / options.curves, comment, CURVE_COLUMNS, curves)
    (ROOT / options.output).write_text(report(options, results, checks, q_codes, q_values, options.status))
    return 1 if options.status else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, MeasureError, RunError) as error:
        sys.exit(f"model/cascade_codes.py: {error}")

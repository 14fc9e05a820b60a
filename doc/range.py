"""Linear range and dynamic range of the section at both Q settings, from the signoff sim logs of make range."""

import argparse
import csv
import io
import math
import re
import tomllib
import sys

from runs import ROOT, RunError, cell_layouts, provenance, row_complaints, sim_lines, split_where

sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.linearity import compression_point, dynamic_range_db, level_point, small_signal  # noqa: E402

RUNS = ("amplitude", "noise_q2", "noise_q1")
HD3_LEVEL_DBC = -40.0
COMPRESSION_DB = 1.0
NETLISTS = re.compile(r"^Not a sign-off\. (.+); runs in \S+$")
COLUMNS = ("quantity", "q_setting", "amplitude_vpp", "value", "unit", "run")
AMPLITUDE_TOLERANCE = 1e-9


def code_constants():
    path = ROOT / "benches" / "codes.spice"
    if not path.is_file():
        raise RunError("benches/codes.spice is missing")
    constants = {}
    for name, value in re.findall(r"\b(\w+)=(\d+)\b", path.read_text()):
        if constants.setdefault(name, int(value)) != int(value):
            raise RunError(f"benches/codes.spice sets {name} twice")
    for name in ("fc_2mhz", "q_setting1", "q_setting2"):
        if name not in constants:
            raise RunError(f"benches/codes.spice sets no {name}")
    return constants


class Run:
    """One signoff sim call of make range: its command, exit status, result lines and netlist statement."""

    def __init__(self, name, command, log, status, benches):
        self.name, self.command, self.log = name, command, ROOT / log
        if not self.log.is_file():
            raise RunError(f"{log} is missing, so `{command}` did not run")
        if not re.fullmatch(r"\d+", status):
            raise RunError(f"the exit status {status!r} of `{command}` is not a number")
        self.status = int(status)
        self.lines = sim_lines(self.log, benches)
        statements = [match.group(1) for line in self.log.read_text(errors="replace").splitlines()
                      if (match := NETLISTS.match(line))]
        if len(statements) != 1:
            raise RunError(f"{log} holds {len(statements)} netlist lines of signoff sim, not one, so the run did not finish")
        self.netlists = statements[0]
        self.complaints = row_complaints(self.log)

    def figures(self, bench, settings):
        """The figures of the one line of BENCH at tt with exactly SETTINGS."""
        found = []
        for line_bench, where, mismatch, figures in self.lines:
            corner, line_settings = split_where(where)
            if line_bench != bench or mismatch or corner != "tt" or set(line_settings) != set(settings):
                continue
            if all(abs(line_settings[key] - value) <= AMPLITUDE_TOLERANCE for key, value in settings.items()):
                found.append(figures)
        label = f"{bench} tt" + "".join(f" {key}={value:g}" for key, value in settings.items())
        if not found:
            raise RunError(f"{shown(self.log)} has no line for {label}")
        if len(found) > 1:
            raise RunError(f"{shown(self.log)} has {len(found)} lines for {label}")
        if isinstance(found[0], str):
            raise RunError(f"{shown(self.log)}: {label} gave no figures: {found[0]}")
        return found[0]


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figure(figures, name, where):
    if name not in figures:
        raise RunError(f"{where} printed no {name}")
    return figures[name]


def amplitude_points(run, amplitudes):
    """Gain and HD3 at Q setting 2 (tone) and HD3 at Q setting 1 (hd3) at every amplitude of the sweep."""
    extra = [(bench, where) for bench, where, _, _ in run.lines
             if not any(abs(split_where(where)[1].get("amplitude", -1) - amplitude) <= AMPLITUDE_TOLERANCE
                        for amplitude in amplitudes)]
    if extra:
        raise RunError(f"{shown(run.log)} holds runs outside the sweep: {', '.join(f'{bench} {where}' for bench, where in extra)}")
    points = {"gain": [], "hd3_q2": [], "hd3_q1": []}
    for amplitude in amplitudes:
        tone = run.figures("tone", {"amplitude": amplitude})
        hd3 = run.figures("hd3", {"amplitude": amplitude})
        points["gain"].append((amplitude, figure(tone, "gain_db", f"tone at {amplitude:g} Vpp")))
        points["hd3_q2"].append((amplitude, figure(tone, "hd3_dbc", f"tone at {amplitude:g} Vpp")))
        points["hd3_q1"].append((amplitude, figure(hd3, "hd3_dbc", f"hd3 at {amplitude:g} Vpp")))
    return points


def noise_uvrms(run, settings):
    return figure(run.figures("noise", settings), "in_uvrms", f"noise in `{run.command}`")


def every_leaf_drawn(config):
    """Whether every cell of CONFIG's library has a layout, which signoff sim calls its configured netlists."""
    with open(ROOT / config, "rb") as stream:
        return all(cell_layouts(tomllib.load(stream)).values())


def ota_netlist(runs):
    """'schematic' or 'extracted', from signoff sim's own statement of what it simulated."""
    statements = {run.netlists for run in runs}
    if len(statements) != 1:
        raise RunError(f"the runs simulated different netlists: {'; '.join(sorted(statements))}")
    statement = statements.pop()
    if statement.startswith("Schematic of "):
        netlist = "schematic" if "ota" in statement.removeprefix("Schematic of ").split(", ") else "extracted"
    elif statement == "Extracted netlists":
        netlist = "extracted"
    elif statement == "Configured netlists" and every_leaf_drawn(runs[0].command.split()[2]):
        netlist = "extracted"
    else:
        raise RunError(f"signoff sim's netlist line {statement!r} is not read")
    if ("--schematic" in runs[0].command) != (netlist == "schematic"):
        raise RunError(f"signoff sim says {statement!r}, which does not follow from `{runs[0].command}`")
    return netlist, statement


def figures_of(points, noise):
    """Every derived figure as (quantity, Q setting, amplitude or None, value, unit, run names)."""
    try:
        gain_small = small_signal(points["gain"])
        compression = compression_point(points["gain"], COMPRESSION_DB)
        hd3_q2 = level_point(points["hd3_q2"], HD3_LEVEL_DBC)
        hd3_q1 = level_point(points["hd3_q1"], HD3_LEVEL_DBC)
        ranges = [dynamic_range_db(amplitude, noise[setting] * 1e-6)
                  for amplitude, setting in ((compression, 2), (hd3_q2, 2), (hd3_q1, 1))]
    except MeasureError as error:
        raise RunError(str(error)) from None
    smallest = min(amplitude for amplitude, _ in points["gain"])
    return [("small_signal_gain", 2, smallest, gain_small, "dB", "amplitude"),
            ("compression_1db", 2, None, compression, "Vpp", "amplitude"),
            ("hd3_minus_40dbc", 2, None, hd3_q2, "Vpp", "amplitude"),
            ("hd3_minus_40dbc", 1, None, hd3_q1, "Vpp", "amplitude"),
            ("noise", 2, None, noise[2], "uVrms", "noise_q2"),
            ("noise", 1, None, noise[1], "uVrms", "noise_q1"),
            ("dynamic_range_compression_1db", 2, compression, ranges[0], "dB", "amplitude noise_q2"),
            ("dynamic_range_hd3_minus_40dbc", 2, hd3_q2, ranges[1], "dB", "amplitude noise_q2"),
            ("dynamic_range_hd3_minus_40dbc", 1, hd3_q1, ranges[2], "dB", "amplitude noise_q1")]


def number(value):
    return "" if value is None else f"{value:.6g}"


def table_csv(first_line, netlist, runs, points, figures):
    stream = io.StringIO()
    stream.write(f"# {first_line}\n# ota: {netlist}\n")
    for run in runs:
        stream.write(f"# run {run.name}, exit status {run.status}: {run.command}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    for key, quantity, setting, unit in (("gain", "gain", 2, "dB"), ("hd3_q2", "hd3", 2, "dBc"), ("hd3_q1", "hd3", 1, "dBc")):
        writer.writerows([quantity, setting, number(amplitude), number(value), unit, "amplitude"] for amplitude, value in points[key])
    writer.writerows([quantity, setting, number(amplitude), number(value), unit, run] for quantity, setting, amplitude, value, unit, run in figures)
    return stream.getvalue()


def after_crossing(points, level, crossing):
    """Amplitudes past the first crossing where HD3 is back under the level."""
    return [amplitude for amplitude, value in sorted(points) if amplitude > crossing and value < level]


def page(first_line, netlist, statement, runs, codes, points, figures):
    by_key = {(quantity, setting): (amplitude, value) for quantity, setting, amplitude, value, _, _ in figures}
    gain_small = by_key[("small_signal_gain", 2)][1]
    compression = by_key[("compression_1db", 2)][1]
    ota = ("from its schematic, as `--schematic` asks" if netlist == "schematic"
           else "as signoff extracts it from build/layout/ota.gds, with every other leaf extracted too")
    text = [first_line, "", "# Linear range", "",
            f"The section was driven at tt with a 2 MHz tone at the 2 MHz code (FC {codes['fc_2mhz']}), and the "
            "differential peak-to-peak input amplitude was swept. The `tone` bench runs at Q setting 2 "
            f"(Q code {codes['q_setting2']}) and gives the gain and HD3 of one record, and the `hd3` bench runs at "
            f"Q setting 1 (Q code {codes['q_setting1']}). The `noise` bench integrates the input-referred noise from "
            "1 to 4 MHz at Q setting 2, as signed off, and at Q setting 1 with `q_code` set from benches/codes.spice. "
            f"The OTA was simulated {ota} (signoff sim: {statement}).", "",
            "## Runs", "", "| run | command | exit status |", "|---|---|---|",
            *[f"| {run.name} | `{run.command}` | {run.status} |" for run in runs], ""]
    complaints = [f"- {run.name}: {line}" for run in runs for line in run.complaints]
    if complaints:
        text += ["signoff sim holds every row of a bench at every point of its sweep, at amplitudes and Q codes that "
                 "the row was not written for too. These are the rows that it did not find met.", "",
                 *complaints, ""]

    text += ["## Points", "",
             "| amplitude (Vpp) | gain, Q setting 2 (dB) | HD3, Q setting 2 (dBc) | HD3, Q setting 1 (dBc) |",
             "|---|---|---|---|"]
    for (amplitude, gain), (_, hd3_q2), (_, hd3_q1) in zip(points["gain"], points["hd3_q2"], points["hd3_q1"]):
        text.append(f"| {amplitude:g} | {gain:.4g} | {hd3_q2:.4g} | {hd3_q1:.4g} |")

    labels = {"small_signal_gain": "small-signal gain, at the smallest amplitude",
              "compression_1db": f"input of {COMPRESSION_DB:g} dB compression",
              "hd3_minus_40dbc": f"input where HD3 reaches {HD3_LEVEL_DBC:g} dBc",
              "noise": "input-referred noise, 1 to 4 MHz",
              "dynamic_range_compression_1db": f"dynamic range, {COMPRESSION_DB:g} dB compression over the noise",
              "dynamic_range_hd3_minus_40dbc": f"dynamic range, HD3 of {HD3_LEVEL_DBC:g} dBc over the noise"}
    text += ["", "## Figures", "", "| figure | Q setting | value | unit | run |", "|---|---|---|---|---|"]
    for quantity, setting, _, value, unit, run in figures:
        text.append(f"| {labels[quantity]} | {setting} | {value:.4g} | {unit} | {', '.join(run.split())} |")
    text += ["",
             "Each amplitude is the first crossing of its level going up the sweep, taken linearly in the logarithm "
             "of the amplitude between the two points around it (measure/linearity.py). The compression is held "
             "against the gain at the smallest amplitude. A sine of A Vpp has A / (2 sqrt 2) V rms, and each dynamic "
             "range is that rms over the rms noise of its Q setting."]
    peak_amplitude, peak_gain = max(points["gain"], key=lambda point: point[1])
    if peak_gain - gain_small >= 0.1:
        text += ["", f"The gain at Q setting 2 rises by {peak_gain - gain_small:.2f} dB to {peak_gain:.4g} dB at "
                 f"{peak_amplitude:g} Vpp before it compresses, so the {COMPRESSION_DB:g} dB point at {compression:.3g} Vpp "
                 "lies past that peak."]
    for key, setting in (("hd3_q2", 2), ("hd3_q1", 1)):
        crossing = by_key[("hd3_minus_40dbc", setting)][1]
        back = after_crossing(points[key], HD3_LEVEL_DBC, crossing)
        if back:
            text += ["", f"HD3 at Q setting {setting} falls back under {HD3_LEVEL_DBC:g} dBc at "
                     f"{', '.join(f'{amplitude:g}' for amplitude in back)} Vpp, above its first crossing at "
                     f"{crossing:.3g} Vpp, and the first crossing is the figure."]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--started", required=True)
    parser.add_argument("--amplitudes", required=True, help="the sweep, in Vpp with commas between them")
    parser.add_argument("--run", nargs=4, action="append", required=True, metavar=("NAME", "COMMAND", "LOG", "STATUS"))
    parser.add_argument("--output", default="doc/range.md")
    parser.add_argument("--table", default="doc/range.csv")
    arguments = parser.parse_args(argv)

    try:
        amplitudes = [float(word) for word in arguments.amplitudes.split(",")]
        if len(set(amplitudes)) != len(amplitudes) or amplitudes != sorted(amplitudes):
            raise RunError(f"the amplitudes {arguments.amplitudes} must rise without a repeat")
        names = [name for name, *_ in arguments.run]
        if sorted(names) != sorted(RUNS):
            raise RunError(f"the runs must be {', '.join(RUNS)} once each, not {', '.join(names)}")
        given = {name: (command, log, status) for name, command, log, status in arguments.run}
        runs = [Run("amplitude", *given["amplitude"], ["tone", "hd3"]),
                Run("noise_q2", *given["noise_q2"], ["noise"]),
                Run("noise_q1", *given["noise_q1"], ["noise"])]
        codes = code_constants()
        netlist, statement = ota_netlist(runs)
        points = amplitude_points(runs[0], amplitudes)
        noise = {2: noise_uvrms(runs[1], {}), 1: noise_uvrms(runs[2], {"q_code": codes["q_setting1"]})}
        figures = figures_of(points, noise)
        first_line = provenance("doc/range.py", [run.command for run in runs], arguments.started)
        outputs = {ROOT / arguments.output: page(first_line, netlist, statement, runs, codes, points, figures),
                   ROOT / arguments.table: table_csv(first_line, netlist, runs, points, figures)}
    except (RunError, OSError, ValueError) as error:
        print(f"error: range: {error}", file=sys.stderr)
        return 1

    for path, text in outputs.items():
        path.write_text(text)
    summary = {(quantity, setting): value for quantity, setting, _, value, _, _ in figures}
    print(f"{arguments.output}, {arguments.table}: 1 dB compression at {summary[('compression_1db', 2)]:.3g} Vpp, "
          f"HD3 at -40 dBc at {summary[('hd3_minus_40dbc', 2)]:.3g} and {summary[('hd3_minus_40dbc', 1)]:.3g} Vpp "
          "(Q settings 2 and 1)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

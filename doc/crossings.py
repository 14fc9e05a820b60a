"""Table of every bench at the crossings of the specification's ranges, from one signoff sim log."""

import argparse
import sys
from pathlib import Path

from runs import ROOT, RunError, configuration, limit_text, provenance, row_complaints, sim_lines, split_where, within

MISS = "**MISS**"


def applies(row, settings):
    """A row with at = {...} holds at its reruns only, a row without it at the corner's own conditions."""
    at = row.get("at", {})
    if set(at) != set(settings):
        return False
    return all(settings[key] in [float(value) for value in (values if isinstance(values, list) else [values])] for key, values in at.items())


def verdict(row, corner, value):
    if row.get("statistic"):
        return f"reported ({row['statistic']} of {row.get('samples')} samples in the row)"
    if "min" not in row and "max" not in row:
        return "reported"
    inside = within(row, value)
    if row.get("stretch"):
        return "met (stretch)" if inside else "outside the stretch bar"
    if "corners" in row and corner not in row["corners"]:
        return f"{'inside' if inside else 'outside'}, row held at {', '.join(row['corners'])} only"
    return "met" if inside else MISS


def conditions(corner):
    mim = corner["cap"] if corner["res"] == corner["cap"] else f"res {corner['res']}, cap {corner['cap']}"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, MIM {mim}"


def tabulate(config, log, benches, corner_names):
    corners, rows = configuration(config)
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise RunError(f"corners {', '.join(unknown)} are not in {config}")
    results = {}
    for bench, where, mismatch, figures in sim_lines(log, benches):
        if not mismatch:
            results[(bench, where)] = figures

    sections, misses = [], []
    for name in corner_names:
        lines = ["| bench | conditions | figure | value | row | limit | verdict |", "|---|---|---|---|---|---|---|"]
        for bench in benches:
            bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench]
            runs = {()} if not bench_rows or any("at" not in row for row in bench_rows) else set()
            runs |= {tuple(sorted((key, float(value)) for key, values in row["at"].items()
                                  for value in (values if isinstance(values, list) else [values])))
                     for row in bench_rows if "at" in row}
            for run in sorted(runs):
                settings = dict(run)
                where = " ".join([name] + [f"{key}={value:g}" for key, value in run])
                label = ", ".join(f"{key} {value:g}" for key, value in run) or "corner"
                found = next((figures for (found_bench, found_where), figures in results.items()
                              if found_bench == bench and split_where(found_where) == (name, settings)), None)
                if found is None or isinstance(found, str):
                    reason = "no result printed" if found is None else found.replace("|", "/")
                    lines.append(f"| {bench} | {label} | | {reason} | | | {MISS} |")
                    misses.append(f"| {name} | {bench} | {label} | {reason} | {MISS} |")
                    continue
                held = [row for row in bench_rows if applies(row, settings)]
                for figure in sorted(set(found) | {row["figure"].split(".", 1)[1] for row in held}):
                    figure_rows = [row for row in held if row["figure"] == f"{bench}.{figure}"] or [None]
                    for row in figure_rows:
                        if figure not in found:
                            value, judged = "not printed", MISS
                        else:
                            value = f"{found[figure]:.5g}"
                            judged = verdict(row, name, found[figure]) if row else "reported"
                        lines.append(f"| {bench} | {label} | {figure} | {value} | {row['name'] if row else ''} "
                                     f"| {limit_text(row) if row else ''} | {judged} |")
                        if judged == MISS:
                            misses.append(f"| {name} | {bench} | {label} | {figure} = {value} against {limit_text(row)} ({row['name']}) | {MISS} |")
        sections.append(f"## {name}\n\n{conditions(corners[name])}\n\n" + "\n".join(lines))
    return sections, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--benches", required=True, help="names with spaces between them")
    parser.add_argument("--corners", required=True, help="names with commas between them")
    parser.add_argument("--command", required=True)
    parser.add_argument("--started", required=True)
    parser.add_argument("--status", required=True, type=int, help="exit status of signoff sim")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    benches = arguments.benches.split()
    corner_names = arguments.corners.split(",")
    try:
        if not Path(arguments.log).is_file():
            raise RunError(f"{arguments.log} is missing, so signoff sim did not run")
        sections, misses = tabulate(arguments.config, arguments.log, benches, corner_names)
    except (RunError, OSError, KeyError, ValueError) as error:
        print(f"error: crossings: {error}", file=sys.stderr)
        return 1

    text = [provenance("doc/crossings.py", [arguments.command], arguments.started), "",
            "# Crossings", "",
            "Each bench of the section was run once, with no mismatch, at the crossings of the specification's "
            "supply, temperature and process ranges below. Every figure is held to the rows of the locked limits "
            "and to the project's own rows. A row that names its corners (typical, or fs_hot) is shown for information "
            "at the others, and a bench that printed no figures at a crossing counts as a miss.", "",
            f"Benches: {', '.join(benches)}. signoff sim exited with status {arguments.status}"
            f"{' (124 is the time-out)' if arguments.status == 124 else ''}.", ""]
    complaints = row_complaints(arguments.log)
    if complaints:
        text += ["The rows that signoff did not find met are below. Note that --corner replaces the corners that a row "
                 "names, so these lines judge such rows at every crossing.", "", *[f"- {line}" for line in complaints], ""]
    if misses:
        text += [f"## Misses ({len(misses)})", "", "| corner | bench | conditions | figure | verdict |", "|---|---|---|---|---|", *misses, ""]
    else:
        text += ["No figure missed its row.", ""]
    text += ["\n\n".join(sections), ""]
    (ROOT / arguments.output).write_text("\n".join(text))
    print(f"{arguments.output}: {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Spread of the mismatch figures over the seeds of make mc, from the logs and run folders of signoff sim."""

import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

import numpy as np

from runs import ROOT, RunError, bench_names, configuration, limit_text, provenance, row_complaints, sim_lines, within

sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.codes import FC_BAND_HZ, FC_CODES, largest_step_in_band_pct, smallest_step_pct  # noqa: E402
from measure.post import dac_fc_current  # noqa: E402

SPAN_SIGMAS = 4.5
SIGNED_DC = ("bp_low_mv", "lp_low_mv", "bp_high_mv", "lp_high_mv")
SEED_COLUMNS = (("typ", "q"), ("offset", "diff_dc_mv")) + tuple(("offset", name) for name in SIGNED_DC)


def sample_figures(folder, bench, samples):
    """Figures of each sample's post.log, which must all be present and every line a figure."""
    runs = sorted((ROOT / folder / "spec" / bench).glob("*_sample_*"))
    prefixes = {run.name.rpartition("_sample_")[0] for run in runs}
    if len(prefixes) != 1:
        raise RunError(f"{folder}/spec/{bench} holds samples of {len(prefixes)} conditions, not one")
    prefix = prefixes.pop()
    figures = {}
    for seed in range(1, samples + 1):
        log = ROOT / folder / "spec" / bench / f"{prefix}_sample_{seed}" / "post.log"
        if not log.is_file():
            raise RunError(f"{log.relative_to(ROOT)} is missing")
        lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
        if not lines:
            raise RunError(f"{log.relative_to(ROOT)} is empty")
        for line in lines:
            name, equals, value = line.partition(" = ")
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not equals or not math.isfinite(number):
                raise RunError(f"{log.relative_to(ROOT)}: unread line {line!r}")
            figures.setdefault(name, []).append(number)
    short = [name for name, values in figures.items() if len(values) != samples]
    if short:
        raise RunError(f"{bench}: {', '.join(short)} printed in fewer than {samples} samples")
    return prefix, figures


def agrees(mine, printed, digits):
    # signoff prints the least and greatest to 5 significant digits and sigma to 3
    return math.isclose(mine, printed, rel_tol=0.6 * 10.0 ** (1 - digits), abs_tol=1e-12)


def spreads(log, folder, samples, config):
    """Per bench: the conditions, the figures of every seed, and signoff's own least, greatest and sigma."""
    results = {}
    for bench, where, mismatch, found in sim_lines(log, bench_names(config)):
        if isinstance(found, str):
            raise RunError(f"{bench} {where}: {found}")
        if not mismatch:
            continue
        prefix, figures = sample_figures(folder, bench, samples)
        for name, (least, greatest, sigma) in found.items():
            values = figures.get(name)
            if values is None:
                raise RunError(f"{bench}: {name} is in the log and in no post.log")
            mine = (min(values), max(values), statistics.stdev(values))
            if not all(agrees(a, b, digits) for a, b, digits in zip(mine, (least, greatest, sigma), (5, 5, 3))):
                raise RunError(f"{bench}: {name} over the run folders gives {mine}, and signoff printed {(least, greatest, sigma)}")
        results[bench] = (where, figures)
    if not results:
        raise RunError(f"{log} holds no mismatch line")
    return results


def model_fc(path):
    """The model's f_c at every fc code at tt, Q setting 2, from make model's table."""
    if not path.is_file():
        raise RunError(f"{path.relative_to(ROOT)} is missing, so make model has not run")
    with open(path, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row["corner"] == "tt"]
    codes = [int(row["fc_code"]) for row in rows]
    if codes != list(range(FC_CODES)):
        raise RunError(f"{path.relative_to(ROOT)} holds tt codes {codes[:3]}... and not 0 to {FC_CODES - 1}")
    return np.array([1e6 * float(row["fc_mhz"]) for row in rows])


def fc_steps(folder, samples, fc_model):
    """Smallest f_c step and largest step in the band of every seed, in percent.

    Each seed's f_c at a code is the model's f_c at tt scaled by that seed's I_T over the mean I_T
    of all seeds, raised to the local slope of ln f_c against ln I_T of the model and the mean.
    """
    currents = []
    for seed in range(1, samples + 1):
        runs = list((ROOT / folder / "spec" / "dac_fc").glob(f"*_sample_{seed}"))
        if len(runs) != 1:
            raise RunError(f"{folder}/spec/dac_fc holds {len(runs)} runs of seed {seed}, not one")
        try:
            currents.append(dac_fc_current(runs[0]))
        except MeasureError as error:
            raise RunError(f"{runs[0].relative_to(ROOT)}: {error}") from error
    currents = np.array(currents)
    mean = currents.mean(axis=0)
    slope = np.gradient(np.log(fc_model), np.log(mean))
    smallest, largest = [], []
    for current in currents:
        fc = fc_model * (current / mean) ** slope
        smallest.append(smallest_step_pct(fc))
        largest.append(largest_step_in_band_pct(fc, *FC_BAND_HZ))
    return {"fc_step_min_pct": smallest, "fc_step_max_pct": largest}


def seed_table(benches, samples, first_line):
    """Per-seed Q and differential DC, for the histograms of the datasheet."""
    missing = [f"{bench}.{name}" for bench, name in SEED_COLUMNS if bench not in benches or name not in benches[bench][1]]
    if missing:
        raise RunError(f"the seed table needs {', '.join(missing)}, which no run printed")
    columns = [benches[bench][1][name] for bench, name in SEED_COLUMNS]
    lines = [f"# {first_line}", ",".join(["seed"] + [name for _, name in SEED_COLUMNS])]
    lines += [",".join([str(seed)] + [repr(values[seed - 1]) for values in columns]) for seed in range(1, samples + 1)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", required=True, type=int)
    parser.add_argument("--started", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--seeds", required=True, help="CSV of the per-seed Q and differential DC")
    parser.add_argument("--run", nargs=4, action="append", required=True, metavar=("COMMAND", "LOG", "FOLDER", "STATUS"))
    parser.add_argument("--model", required=True, help="make model's f_c at every code, for the f_c steps of the dac_fc seeds")
    arguments = parser.parse_args()

    try:
        if arguments.samples < 2:
            raise RunError("a sigma needs two samples or more")
        _, rows = configuration("signoff/zarqbp.toml")
        q_row = next(row for row in rows if row["name"] == "q_setting_2")
        dc_row = next(row for row in rows if row["name"] == "differential_dc")
        benches, problems = {}, []
        for command, log, folder, status in arguments.run:
            if not Path(ROOT / log).is_file():
                raise RunError(f"{log} is missing, so `{command}` did not run")
            if status != "0":
                complaints = row_complaints(ROOT / log)
                problems += [f"`{command}` exited with status {status}{' (the time-out)' if status == '124' else ''}"
                             f"{'. signoff did not find these rows met:' if complaints else '.'}", ""]
                problems += [f"- {line}" for line in complaints] + ([""] if complaints else [])
            config = command.split()[2]
            found = spreads(ROOT / log, folder, arguments.samples, config)
            if "dac_fc" in found:
                steps = fc_steps(folder, arguments.samples, model_fc(ROOT / arguments.model))
                found["fc_steps"] = (found["dac_fc"][0] + ", through the model's f_c at tt", steps)
            benches.update(found)
        step_rows = {name: next(row for row in rows if row["name"] == name) for name in ("fc_step_min", "fc_step_max")}
    except (RunError, OSError, KeyError, ValueError, StopIteration) as error:
        print(f"error: mismatch: {error}", file=sys.stderr)
        return 1

    first_line = provenance("doc/mismatch.py", [command for command, *_ in arguments.run], arguments.started)
    text = [first_line, "",
            "# Mismatch", "",
            f"Each bench below was run at {arguments.samples} mismatch seeds of the typical corner (seeds 1 to "
            f"{arguments.samples}). The figures come from every seed's own run, and their least, greatest and sigma "
            "agree with what signoff printed. Sigma is the sample standard deviation.", ""]
    text += problems
    text += ["| bench | conditions | figure | mean | sigma | least | greatest |", "|---|---|---|---|---|---|---|"]
    for bench, (where, figures) in benches.items():
        for name, values in figures.items():
            text.append(f"| {bench} | {where} | {name} | {statistics.fmean(values):.4g} | {statistics.stdev(values):.4g} "
                        f"| {min(values):.4g} | {max(values):.4g} |")
    text += ["", f"## Spans of {SPAN_SIGMAS:g} sigma", "",
             f"The span, the mean plus and minus {SPAN_SIGMAS:g} sigma, is held to the limit that every sample must meet.", "",
             "| figure | mean | sigma | span | row | limit | verdict |", "|---|---|---|---|---|---|---|"]
    spans = [("typ", "q", q_row, q_row)] + [("offset", name, dc_row, {"min": -dc_row["max"], "max": dc_row["max"]}) for name in SIGNED_DC]
    spans += [("fc_steps", f"{name}_pct", row, row) for name, row in step_rows.items()]
    for bench, name, row, bounds in spans:
        if bench not in benches or name not in benches[bench][1]:
            text.append(f"| {bench}.{name} | | | not run | {row['name']} | {limit_text(row)} | **MISS** |")
            continue
        values = benches[bench][1][name]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        low, high = mean - SPAN_SIGMAS * sigma, mean + SPAN_SIGMAS * sigma
        inside = within(bounds, low) and within(bounds, high)
        limit = limit_text(row) if bounds is row else f"within plus and minus {dc_row['max']:g} {dc_row.get('unit', '')}"
        text.append(f"| {bench}.{name} | {mean:.4g} | {sigma:.4g} | {low:.4g} to {high:.4g} | {row['name']} | {limit} "
                    f"| {'met' if inside else '**MISS**'} |")
    (ROOT / arguments.output).write_text("\n".join(text) + "\n")

    # the spread table above marks what did not run, while the seed table must be whole
    try:
        (ROOT / arguments.seeds).write_text(seed_table(benches, arguments.samples, first_line))
    except (RunError, OSError) as error:
        print(f"error: mismatch: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.output}: {sum(len(figures) for _, figures in benches.values())} figures; {arguments.seeds}: {arguments.samples} seeds")
    return 0


if __name__ == "__main__":
    sys.exit(main())

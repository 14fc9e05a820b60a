"""Writes the synthetic model tables, the drawn cells' signoff runs and their layout pictures of this test case.

Every figure written here is invented for the test, plausible beside the design's but taken from no simulation.
"""

import csv
import json
import math
import struct
import sys
import tomllib
import zlib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
import numpy as np  # noqa: E402

from measure.cascade import response_figures  # noqa: E402
from measure.codes import FC_BAND_HZ, FC_CODES, Q_CODES, error_pct, largest_step_in_band_pct, smallest_step_pct  # noqa: E402
from model.cascade_codes import target_deviation_db  # noqa: E402
from runs import configuration  # noqa: E402

# f_c and Q of each corner against tt, round numbers near what the section gives
CORNERS = {"tt": (1.0, 1.972), "ss_hot": (0.88, 1.894), "ss_cold": (1.02, 1.898),
           "ff_cold": (1.09, 2.079), "fs_hot": (0.91, 2.128), "sf_cold": (1.07, 2.006)}
FC_2MHZ, Q_SETTING2 = 40, 6
FC_SCALE_MHZ = 0.1127
FC_EXPONENT = 0.84


def tail_units(code):
    half = FC_CODES // 2
    return (20 + code) / 2 if code < half else 43 + code - half


def fc_mhz(corner, code):
    return FC_SCALE_MHZ * CORNERS[corner][0] * tail_units(code) ** FC_EXPONENT


def q_of(corner, code):
    half = Q_CODES // 2
    ideal = 16 / ((2 + code % half) * (1 + code // half))
    return ideal * CORNERS[corner][1] / 2


def peak_db(q):
    return 20 * math.log10(2 * q / 3)


def number(value, digits=6):
    return f"{value:.{digits}g}"


def write(name, header, rows):
    with open(HERE / "model" / name, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


# the drawn cells' runs: each row's figure at the first of its corners and its rise from one corner to the next,
# with a second seed a few percent above the first where the row asks for seeds
CELL_CONFIGS = ("bias", "dac_fc", "dac_q", "damping_select", "cb")
ROW_FIGURES = {"unit_current": (1.004, 0.001), "fc_current_rise": (150, 10), "q_tail_ratio": (0.97, 0.01),
               "damping_select_ron": (900, 400), "cb_side_mismatch": (0.01, 0.005)}
SECOND_SEED = 1.03
AREAS_UM2 = {"ota": 11250, "bias": 2600, "dac_fc": 17000, "dac_q": 5800, "damping_select": 400, "cb": 9800}
WIRING_FF = {"bias": 97, "dac_fc": 1208, "dac_q": 309, "damping_select": 61, "cb": 86}
INPUTS = {"ip/bias.spice": "f9bfbfce29afb78796fada2004408074993b309e3d4ae10fa060f3dea2203780"}
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def margin(row, value):
    return min(([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else []))


def row_values(row, corners):
    base, rise = ROW_FIGURES[row["name"]]
    values = []
    for index, corner in enumerate(row.get("corners", corners)):
        value = float(number(base + rise * index))
        if row.get("samples"):
            values += [(f"{corner} sample 1", value), (f"{corner} sample 2", float(number(value * SECOND_SEED)))]
        else:
            values.append((corner, value))
    return values


def check(status, items):
    return {"status": status, "items": [{"name": name, "status": "pass", "text": text} for name, text in items]}


def write_run(name):
    config = f"signoff/{name}.toml"
    corners, rows = configuration(config)
    with open(ROOT / config, "rb") as stream:
        data = tomllib.load(stream)
    cells = data["library"]["cells"]
    figures = {**{f"{cell}.area_um2": float(AREAS_UM2[cell]) for cell in cells},
               **{f"{cell}.wiring_fF": float(WIRING_FF[cell]) for cell in cells}}
    values, table = [], [TABLE_HEADER, "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = row_values(row, list(corners))
        where, worst = min(found, key=lambda pair: margin(row, pair[1]))
        figures[f"spec.{row['name']}"] = worst
        values += [[row["name"], place, value, row.get("unit", ""), "layout"] for place, value in found]
        limit = ", ".join(([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else []))
        least, greatest = min(value for _, value in found), max(value for _, value in found)
        table.append(f"| {row['about']} | {limit} | {worst:.5g} | {row.get('unit', '')} | {where} | {least:.5g} | {greatest:.5g} | met |")
    faults = [(Path(fault["patch"]).stem, f"caught by {fault['fails']}: a difference invented for the test")
              for fault in data.get("fault", [])]
    report = {"verdict": "PASS", "figures": figures, "checks": {
        "drc": check("pass", [(cell, "no violation") for cell in cells]),
        "lvs": check("pass", [(cell, f"matches ip/{cell}.spice") for cell in cells]),
        "pex": check("pass", [(cell, f"{WIRING_FF[cell]} fF and 0 resistors of wiring") for cell in cells]),
        "faults": check("pass" if faults else "n/a", faults)}, "inputs": INPUTS}

    folder = HERE / "signoff" / name
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(values)


def png_chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def write_picture(cell):
    """A 4 x 4 grey PNG that names its GDS as layout/png.py does."""
    comment = f"Comment\0Drawn by layout/png.py from build/layout/{cell}.gds (make layout-png)".encode()
    pixels = b"".join(b"\0" + b"\x80" * 4 for _ in range(4))
    data = (b"\x89PNG\r\n\x1a\n" + png_chunk(b"IHDR", struct.pack(">IIBBBBB", 4, 4, 8, 0, 0, 0, 0))
            + png_chunk(b"tEXt", comment) + png_chunk(b"IDAT", zlib.compress(pixels)) + png_chunk(b"IEND", b""))
    (HERE / "pictures").mkdir(exist_ok=True)
    (HERE / "pictures" / f"{cell}_layout.png").write_bytes(data)


# the cascade: each target's codes and the two sections' f_c over the target and Q, with the transistors' sections
# 0.4% lower and their Q 2% higher than the model's, and the design codes of benches/codes.spice near 2 MHz
CASCADE_TARGETS = {1.0: ((17, 18, 0, 6), 1.300, 0.770, 2.00), 1.5: ((40, 7, 12, 18), 1.305, 0.767, 1.98),
                   2.0: ((63, 7, 24, 7), 1.298, 0.771, 2.02), 2.5: ((76, 18, 38, 18), 1.302, 0.768, 2.00),
                   3.0: ((89, 6, 51, 18), 1.306, 0.766, 1.99), 3.5: ((103, 6, 64, 6), 1.300, 0.769, 2.01)}
CASCADE_CHECKED = (1.5, 2.0, 3.0)
CASCADE_DESIGN = ((64, 6, 28, 6), 2.0, 1.304, 0.767, 2.0)
TRANSISTOR_FC, TRANSISTOR_Q = 0.996, 1.02
CASCADE_FREQUENCY = np.geomspace(1e5, 1e8, 76)
CASCADE_STARTED = "Wed Dec 23 09:00:00 UTC 2026 at commit 000000000000"
CASCADE_CODES_LINE = ("Generated by model/cascade_codes.py from `signoff sim signoff/zarqbp.toml model --corner tt --samples 0 "
                      f"--out build/cascade_codes/sim`, run on {CASCADE_STARTED}. Do not edit.")
CASCADE_AMPLITUDES = (0.02, 0.05, 0.1, 0.2, 0.4, 0.6)
CASCADE_RANGE_RUN = ("signoff sim signoff/zarqbp.toml bp4_hd3 --corner tt --samples 0 --at amplitude="
                     + ",".join(f"{a:g}" for a in CASCADE_AMPLITUDES) + " -j 3 --out build/cascade_range/sim")


def cascade_response(upper_mhz, lower_mhz, quality):
    """Two sections of peak gain 2 in cascade, at 1 V of differential input."""
    def section(centre_mhz):
        s = 1j * CASCADE_FREQUENCY / (centre_mhz * 1e6)
        return 2 * s / quality / (s**2 + s / quality + 1)
    return section(upper_mhz) * section(lower_mhz)


def write_cascade():
    curves, table = [], []

    def add(curve, target, source, codes, h):
        curves.extend([curve, "" if target is None else f"{target:g}", source, *codes, number(f, 8), number(20 * math.log10(abs(v)))]
                      for f, v in zip(CASCADE_FREQUENCY, h))
        return response_figures(CASCADE_FREQUENCY, h)

    for target, (codes, upper, lower, quality) in CASCADE_TARGETS.items():
        h = cascade_response(upper * target, lower * target, quality)
        model = add("target", target, "model", codes, h)
        width = model["high_edge_hz"] - model["low_edge_hz"]
        row = [f"{target:g}", *codes, number(model["centre_hz"] / 1e6, 5), number(width / 1e6, 5),
               number(width / model["centre_hz"], 4), number(target_deviation_db(CASCADE_FREQUENCY, h, target * 1e6), 3),
               number(model["deviation_db"], 3), number(model["gain_db"], 4)]
        if target in CASCADE_CHECKED:
            measured = add("target", target, "transistors", codes, cascade_response(
                TRANSISTOR_FC * upper * target, TRANSISTOR_FC * lower * target, TRANSISTOR_Q * quality))
            measured_width = measured["high_edge_hz"] - measured["low_edge_hz"]
            row += [number(measured["centre_hz"] / 1e6, 5), number(measured_width / 1e6, 5),
                    number(error_pct(model["centre_hz"], measured["centre_hz"]), 3), number(error_pct(width, measured_width), 3)]
        else:
            row += [""] * 4
        table.append(row)
    codes, target, upper, lower, quality = CASCADE_DESIGN
    add("design", None, "transistors", codes, cascade_response(TRANSISTOR_FC * upper * target, TRANSISTOR_FC * lower * target,
                                                               TRANSISTOR_Q * quality))
    add("design", None, "model", codes, cascade_response(upper * target, lower * target, quality))

    def write_table(path, columns, rows):
        path.parent.mkdir(exist_ok=True)
        with open(path, "w", newline="") as stream:
            stream.write(f"# {CASCADE_CODES_LINE}\n")
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(columns)
            writer.writerows(rows)

    write_table(HERE / "cascade_codes.csv", ["target_mhz", "fca_code", "qa_code", "fcb_code", "qb_code", "centre_mhz", "bandwidth_mhz",
                                             "bandwidth_ratio", "deviation_db", "shape_deviation_db", "gain_db", "transistor_centre_mhz",
                                             "transistor_bandwidth_mhz", "centre_error_pct", "bandwidth_error_pct"], table)
    write_table(HERE / "cascade_codes" / "responses.csv", ["curve", "target_mhz", "source", "fca_code", "qa_code", "fcb_code",
                                                           "qb_code", "freq_hz", "gain_db"], curves)
    (HERE / "cascade_codes.md").write_text(f"{CASCADE_CODES_LINE}\n\n# Cascade codes\n\nA made-up table for the test.\n")

    # HD3 rises 40 dB a decade of amplitude, from -52 dBc at the output and -50.07 dBc at mid at 100 mVpp
    lines = []
    for amplitude in CASCADE_AMPLITUDES:
        rise = 40 * math.log10(amplitude / 0.1)
        output, mid = -52 + rise, -50.07 + rise
        gain = 6.45 - 0.5 * (amplitude / 0.6) ** 2
        lines.append(f"bp4_hd3 tt amplitude={amplitude:g}: hd3_dbc={output:.5g}, hd3_mid_dbc={mid:.5g}, "
                     f"hd3_worst_dbc={max(output, mid):.5g}, gain_db={gain:.5g}")
    outside = sum(-50.07 + 40 * math.log10(a / 0.1) > -40 for a in CASCADE_AMPLITUDES)
    lines += [f"row bp4_hd3, missed: {-50.07 + 40 * math.log10(6):.6g} dBc (at most -40) at tt amplitude=0.6; "
              f"{len(CASCADE_AMPLITUDES)} values from {-50.07 + 40 * math.log10(0.2):.5g} to {-50.07 + 40 * math.log10(6):.5g}, "
              f"{outside} outside",
              "Not a sign-off. Configured netlists; runs in build/cascade_range/sim/spec"]
    (HERE / "cascade_range").mkdir(exist_ok=True)
    (HERE / "cascade_range" / "sim.log").write_text("\n".join(lines) + "\n")
    (HERE / "cascade_range" / "run.txt").write_text(f"command = {CASCADE_RANGE_RUN}\nstarted = {CASCADE_STARTED}\nstatus = 1\n")


def main():
    write_cascade()
    for name in CELL_CONFIGS:
        write_run(name)
    for cell in AREAS_UM2:
        write_picture(cell)

    fc_rows, q_rows, agreement = [], [], []
    for corner in CORNERS:
        q2 = q_of(corner, Q_SETTING2)
        fc = [float(number(fc_mhz(corner, code))) for code in range(FC_CODES)]
        fc_rows += [[corner, code, number(value), number(q2), number(peak_db(q2), 4)] for code, value in enumerate(fc)]
        fc2 = fc[FC_2MHZ]
        q_rows += [[corner, code, number(fc2), number(q_of(corner, code)), number(peak_db(q_of(corner, code)), 4)]
                   for code in range(Q_CODES)]
        # the transistor columns sit 0.99 % and 0.5 % above the model, and 0.05 dB below
        agreement.append([corner, number(fc2, 5), number(fc2 / (1 - 0.0099), 5), "0.99",
                          number(q2, 4), number(q2 / (1 - 0.005), 4), "0.5",
                          number(peak_db(q2), 4), number(peak_db(q2) - 0.05, 4), "0.05",
                          number(smallest_step_pct(fc), 4),
                          number(largest_step_in_band_pct(fc, *(edge / 1e6 for edge in FC_BAND_HZ)), 4)])
    write("fc_codes.csv", ["corner", "fc_code", "fc_mhz", "q", "peak_db"], fc_rows)
    write("q_codes.csv", ["corner", "q_code", "fc_mhz", "q", "peak_db"], q_rows)
    write("agreement.csv", ["corner", "fc_model_mhz", "fc_transistor_mhz", "fc_error_pct", "q_model", "q_transistor",
                            "q_error_pct", "peak_model_db", "peak_transistor_db", "peak_error_db", "fc_step_min_pct",
                            "fc_step_max_pct"], agreement)


if __name__ == "__main__":
    main()

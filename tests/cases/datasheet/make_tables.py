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
from measure.codes import FC_BAND_HZ, FC_CODES, Q_CODES, largest_step_in_band_pct, smallest_step_pct  # noqa: E402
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


def main():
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

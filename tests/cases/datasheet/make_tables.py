"""Writes the synthetic model tables fc_codes.csv, q_codes.csv and agreement.csv of this test case."""

import csv
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))
from measure.codes import FC_BAND_HZ, FC_CODES, Q_CODES, largest_step_in_band_pct, smallest_step_pct  # noqa: E402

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


def main():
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

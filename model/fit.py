"""Parameters of model/zarqbp.va, fitted from the block runs of one corner."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import ModelError, blocks
from model.spice import codes, environment

ORDER = 3
MODEL_NAME = "zarqbp_fit"

# laws against the tail current, fitted on ln I, and on ln of the value where logarithmic
# those of each instance follow the C1 segments that it ties to its input
INSTANCE_LAWS = {"g": ("g", True), "vl": ("v_l", True), "tau": ("tau", True), "sv": ("noise", True), "cin": ("c_in", False),
                 "a": ("a", True), "vos": ("v_os", False)}
# The segments on the gain pins share the input OTA's gate, and so its lag, linear range, offset
# and noise. They add their own G, their input capacitance and its coupling to the input pins.
GAIN_LAWS = {"g": ("g", True), "cin": ("c_in", False), "cx": ("c_x", False)}
# those of the cell follow its current alone
CELL_LAWS = {"gcm": ("g_cm", True), "supply": ("supply", True), "go": ("g_o", False), "cout": ("c_out", False),
             "tauc": ("tau_c", True)}
# the suffix of each set of ota laws in model/zarqbp.va, with its instance and whether q4 is high
LAW_SETS = {"in": ("xgin", False), "2": ("xg2", False), "1": ("xg1", False), "q": ("xgq", False), "q4": ("xgq", True)}
# the suffix of the laws of the gain pins' segments, and the set whose pins they couple to
GAIN_SET = "gain"
GAIN_COUPLED = "in"
# iterations of a's share of the shelf, each of which shrinks its error by about (1 / x)^2
SHELF_ITERATIONS = 4


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def binary_weights(currents, count):
    """Base and bit currents of a binary DAC by least squares over every code, and the worst misfit."""
    if currents.size != 2 ** count:
        raise ModelError(f"a {count}-bit DAC has {2 ** count} codes, not {currents.size}")
    codes_ = np.arange(currents.size)
    matrix = np.array([[1] + bits(int(code), count) for code in codes_], dtype=float)
    weights, *_ = np.linalg.lstsq(matrix, currents, rcond=None)
    misfit = np.max(np.abs(matrix @ weights - currents) / currents)
    return weights, float(misfit)


def ranged_weights(currents, count):
    """Base and bit currents of each range of a DAC whose top bit selects the range, and the worst misfit of both.

    The ranges share the COUNT lower bits but not their weights, so each is a binary DAC of its own.
    """
    size = 2 ** count
    if currents.size != 2 * size:
        raise ModelError(f"a DAC of two {count}-bit ranges has {2 * size} codes, not {currents.size}")
    fine, fine_misfit = binary_weights(currents[:size], count)
    coarse, coarse_misfit = binary_weights(currents[size:], count)
    return fine, coarse, max(fine_misfit, coarse_misfit)


# share of the largest current up to which the DC transfer is fitted
TANH_SPAN = 0.9
# half-width of the centre of the DC transfer that gives its slope
SLOPE_WINDOW = 0.02


def tanh_curve(x, y):
    """Slope, V_L and V_os of y = G V_L tanh((x - V_os) / V_L), with G the curve's own slope where it crosses zero.

    The fold's current sources limit the ota abruptly above about 90% of its largest current, which
    no tanh follows. The fit stops there, so that the tanh holds the curvature that sets HD3.
    """
    if x.size < 10 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("the DC transfer of the ota is short or not finite")
    rising = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    if rising.size != 1:
        raise ModelError(f"the DC transfer of the ota crosses zero upwards {rising.size} times, not once")
    k = rising[0]
    zero = x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    centre = np.abs(x - zero) <= SLOPE_WINDOW
    if np.count_nonzero(centre) < 5:
        raise ModelError("the DC transfer has too few points at its centre")
    slope = float(np.polynomial.polynomial.polyfit(x[centre] - zero, y[centre], 3)[1])
    span = float(np.max(np.abs(y)))
    if not span > 0 or not slope > 0:
        raise ModelError("the DC transfer of the ota does not rise")
    kept = np.abs(y) <= TANH_SPAN * span

    def residual(p):
        v_l, v_os = p
        return (slope * v_l * np.tanh((x[kept] - v_os) / v_l) - y[kept]) / span

    result = least_squares(residual, [span / slope, 0.0], bounds=([1e-3, -0.1], [1.0, 0.1]), x_scale=[0.05, 0.001])
    if not result.success:
        raise ModelError(f"the tanh fit of the DC transfer failed: {result.message}")
    v_l, v_os = result.x
    return slope, float(v_l), float(v_os)


def segment_mask(ota, taken):
    mask = np.array([segment in taken for segment in ota["segments"]])
    if not mask.any() or len(taken) != np.count_nonzero(mask):
        raise ModelError(f"segments {taken} are not all among the ota's {ota['segments']}")
    return mask


def combined(ota, taken):
    """Forward and input admittance of an ota whose segments TAKEN share its input, the rest on AC ground."""
    mask = segment_mask(ota, taken)
    return ota["y21"][:, mask].sum(axis=1), ota["y11"][:, mask][:, :, mask].sum(axis=(1, 2))


def shelf(x, share, returned):
    """Gate over input at x = f / f_p, normalised to 1 far above the coupler's pole f_p.

    The pseudo-resistors return the gate to the first segment's input, so a set that holds that
    segment passes its input at DC with gain 1 and a set without it passes none at DC. Far
    above the pole both see their share of the capacitive divider.
    """
    return ((1.0 / share if returned else 0.0) + 1j * x) / (1 + 1j * x)


def shelf_free(y21, g_dc, x, returned):
    """y21 with the coupler's shelf divided out, and the share a of the gate's DC G that it gives in band.

    a sets the shelf, and the shelf moves a by about (1 / x)^2, so a few turns settle both.
    """
    share = y21.real / g_dc
    for _ in range(SHELF_ITERATIONS):
        if np.any(share <= 0):
            raise ModelError("an ota's segments pass no positive share of its DC transconductance in band")
        free = y21 / shelf(x, share, returned)
        share = free.real / g_dc
    return free, share


def cross(ota, rows, columns):
    """Admittance between two sets of segments: current at the pins of COLUMNS with ROWS driven, both ways."""
    first, second = segment_mask(ota, rows), segment_mask(ota, columns)
    if np.any(first & second):
        raise ModelError(f"segments {rows} and {columns} overlap")
    forward = ota["y11"][:, first][:, :, second].sum(axis=(1, 2))
    backward = ota["y11"][:, second][:, :, first].sum(axis=(1, 2))
    return (forward + backward) / 2


def in_band(ota, norm, segments, coupled=None):
    """The ota's admittances and noise at each tail current, read at the f_c that its G gives.

    f_c follows G, so a tail current whose low-frequency G is x times that of the 2 MHz code
    is read at x times 2 MHz. The output conductance changes sign within the band, so a
    single frequency would misplace Q at the ends of the code range. The cell's own laws come
    first, then for each entry of SEGMENTS the laws of the segments on that input, with the
    coupler's shelf divided out, since the model draws the shelf itself. COUPLED names, for a set,
    another set whose pins its own couple to through the gate.
    """
    currents, frequency = ota["i_t"], ota["frequency"]
    low = ota["y21"].sum(axis=1)[:, 0].real
    reference = np.exp(np.interp(np.log(norm), np.log(currents), np.log(low)))
    where = blocks.FIT_FREQUENCY * low / reference
    if np.any(where < frequency[0]) or np.any(where > frequency[-1]):
        raise ModelError("a tail current's f_c falls outside the ota's AC sweep")

    def at(values, index, scale=frequency):
        x = np.log(where[index])
        return np.interp(x, np.log(scale), values.real) + 1j * np.interp(x, np.log(scale), values.imag)

    omega = 2 * np.pi * where
    # the shelf's DC G and pole, from the first segment's sweep down to where the gate follows its input
    g_dc = ota["shelf"][:, 0].real
    if np.any(g_dc <= 0):
        raise ModelError("the ota's DC transconductance from its first segment is not positive")
    pole = ota["corner"]
    x = where / pole
    y22 = np.array([at(ota["y22"][index], index) for index in range(currents.size)])
    cell = {"i_t": currents, "frequency": where, "g_cm": ota["g_cm"], "supply": ota["supply"],
            "g_o": y22.real, "c_out": y22.imag / omega, "tau_c": 1 / (2 * np.pi * pole), "g_dc": g_dc}
    instances = {}
    for name, taken in segments.items():
        forward, inward = combined(ota, taken)
        y21 = np.array([at(forward[index], index) for index in range(currents.size)])
        y11 = np.array([at(inward[index], index) for index in range(currents.size)])
        free, share = shelf_free(y21, g_dc, x, blocks.RETURN_SEGMENT in taken)
        # output noise of i(outp) - i(outn) over the squared gain of that difference, 2 y21
        output = np.array([at(ota["noise"][index], index, ota["noise_frequency"]).real for index in range(currents.size)])
        instances[name] = {"g": free.real, "tau": -np.angle(free) / omega, "c_in": y11.imag / omega,
                           "noise": output / np.abs(2 * free) ** 2, "a_ac": share}
    for name, other in (coupled or {}).items():
        between = cross(ota, segments[name], segments[other])
        instances[name]["c_x"] = np.array([at(between[index], index) for index in range(currents.size)]).imag / omega
    return cell, instances


def law_segments(wiring):
    """The segments on the input of each set of laws, by its suffix, from the section's wiring."""
    if set(wiring) != {instance for instance, _ in LAW_SETS.values()}:
        raise ModelError(f"the section's ota instances {sorted(wiring)} are not the model's")
    for instance, segments in wiring.items():
        if segments.selected and (instance, True) not in LAW_SETS.values():
            raise ModelError(f"{instance} takes segments through damping_select, which the model follows for xgq alone")
        if segments.gain and instance != LAW_SETS[GAIN_COUPLED][0]:
            raise ModelError(f"{instance} takes segments from the gain pins, which the model draws on {LAW_SETS[GAIN_COUPLED][0]} alone")
    found = {suffix: wiring[instance].taken + (wiring[instance].selected if high else ())
             for suffix, (instance, high) in LAW_SETS.items()}
    found[GAIN_SET] = wiring[LAW_SETS[GAIN_COUPLED][0]].gain
    if not found[GAIN_SET]:
        raise ModelError("the section ties no segment to the gain pins, which the model draws")
    return found


def within_sweep(least, largest, swept):
    """The least and the largest tail current must lie within the ota's sweep, so that no law is extrapolated there."""
    if not swept[0] <= least < largest <= swept[-1]:
        raise ModelError(f"the tails run from {least:.4g} A to {largest:.4g} A, outside the ota's sweep from "
                         f"{swept[0]:.4g} A to {swept[-1]:.4g} A")


def law(currents, values, norm, logarithmic):
    """Coefficients c0..c3 of value (or ln value) against L = ln(I / norm), and the worst relative misfit."""
    x = np.log(currents / norm)
    if logarithmic:
        if np.any(values <= 0):
            raise ModelError("a law fitted on its logarithm holds a value that is not positive")
        target = np.log(values)
    else:
        target = values
    coefficients = np.polynomial.polynomial.polyfit(x, target, ORDER)
    fitted = np.polynomial.polynomial.polyval(x, coefficients)
    if logarithmic:
        misfit = np.max(np.abs(np.exp(fitted - target) - 1))
    else:
        misfit = np.max(np.abs(fitted - target)) / np.max(np.abs(target))
    return [float(c) for c in coefficients], float(misfit)


def evaluate(coefficients, current, norm, logarithmic):
    value = np.polynomial.polynomial.polyval(np.log(current / norm), coefficients)
    return float(np.exp(value)) if logarithmic else float(value)


def fit(data, reference_current, code_constants):
    """Every model parameter, with the misfit of each law, from the block data of one corner."""
    fc_code, q_code = code_constants["fc_2mhz"], code_constants["q_setting2"]
    parameters, misfits = {}, {}

    # reference
    parameters["i_ref"] = reference_current
    parameters["v_ref"] = data["dac_fc"]["v_iref"]

    # dac_fc, a binary DAC in each range of fc6
    main = data["dac_fc"]["i_t"]
    fine, coarse, misfits["dac_fc"] = ranged_weights(main, blocks.FC_BITS - 1)
    for name, weights in (("fine", fine), ("coarse", coarse)):
        parameters[f"i_{name}_base"] = float(weights[0])
        for bit in range(blocks.FC_BITS - 1):
            parameters[f"i_{name}_bit{bit}"] = float(weights[bit + 1])
    norm = float(main[fc_code])
    parameters["i_norm"] = norm

    # dac_q: share of the main tail at the 2 MHz code, then its drift over the fc codes
    dac_code = q_code % blocks.DAC_Q_CODES
    q_codes = data["dac_q"]["codes"]
    share, misfits["dac_q"] = binary_weights(q_codes["i_tq"] / q_codes["i_t"], blocks.DAC_Q_BITS)
    parameters["r_q_base"] = float(share[0])
    for bit in range(blocks.DAC_Q_BITS):
        parameters[f"r_q_bit{bit}"] = float(share[bit + 1])
    over_fc = data["dac_q"]["fc"]
    drift = (over_fc["i_tq"] / over_fc["i_t"]) / (q_codes["i_tq"][dac_code] / q_codes["i_t"][dac_code])
    x = np.log(over_fc["i_t"] / norm)
    exponent = np.polyfit(x, np.log(drift), 1)
    parameters["q_exponent"] = float(exponent[0])
    misfits["dac_q_drift"] = float(np.max(np.abs(np.exp(np.polyval(exponent, x) - np.log(drift)) - 1)))
    copy = (q_codes["supply"] - q_codes["i_tq"]) / q_codes["i_t"]
    parameters["r_copy"] = float(np.mean(copy))

    # least and largest tails within the ota's sweep
    least = float(data["dac_q"]["least"]["i_tq"][0])
    largest = float(max(np.max(main), np.max(over_fc["i_tq"]), np.max(q_codes["i_tq"])))
    swept = data["ota"]["i_t"]
    within_sweep(least, largest, swept)

    # one ota against its tail current, each law read where the section uses it
    cell, instances = in_band(data["ota"], norm, law_segments(data["wiring"]), {GAIN_SET: GAIN_COUPLED})
    currents = cell["i_t"]
    for key, (name, logarithmic) in CELL_LAWS.items():
        coefficients, misfits[name] = law(currents, cell[name], norm, logarithmic)
        for index, value in enumerate(coefficients):
            parameters[f"{key}_c{index}"] = value

    # the DC sweep drives the gate through its pseudo-resistors, so it gives V_L and V_os at the gate
    curves = np.array([tanh_curve(data["ota"]["dc_input"], output) for output in data["ota"]["dc_output"]])
    g_dc, v_l_gate, v_os_gate = curves.T

    dc_index = data["ota"]["dc_index"]
    misfits["g_dc_ac"] = float(np.max(np.abs(cell["g_dc"][dc_index] / g_dc - 1)))

    # In band the gate sees a = G / G_dc of an instance's input, where G follows its own segments,
    # so its linear range and offset at the input are those at the gate over a. Below the coupler
    # corner the gate follows the input itself, which the model's shelf gives from a.
    damping = float(q_codes["i_tq"][dac_code])
    shares = {}
    for suffix, (instance, _) in LAW_SETS.items():
        table = instances[suffix]
        a = table["g"][dc_index] / g_dc
        at_gate = {"v_l": v_l_gate / a, "a": a, "v_os": v_os_gate / a}
        for key, (name, logarithmic) in INSTANCE_LAWS.items():
            if name in at_gate:
                coefficients, misfits[f"{name}_{suffix}"] = law(currents[dc_index], at_gate[name], norm, logarithmic)
            else:
                coefficients, misfits[f"{name}_{suffix}"] = law(currents, table[name], norm, logarithmic)
            for index, value in enumerate(coefficients):
                parameters[f"{key}_{suffix}_c{index}"] = value
        # a at the 2 MHz code and Q setting 2
        current = damping if instance == "xgq" else norm
        shares[suffix] = float(np.interp(np.log(current), np.log(currents[dc_index]), a))
    for key, (name, logarithmic) in GAIN_LAWS.items():
        coefficients, misfits[f"{name}_{GAIN_SET}"] = law(currents, instances[GAIN_SET][name], norm, logarithmic)
        for index, value in enumerate(coefficients):
            parameters[f"{key}_{GAIN_SET}_c{index}"] = value

    # section capacitors a side
    capacitors = data["capacitors"]
    parameters["c_bp"] = _pair(capacitors, "bp")
    parameters["c_lp"] = _pair(capacitors, "lp")

    for name, value in parameters.items():
        if not np.isfinite(value):
            raise ModelError(f"parameter {name} came out {value}")
    summary = {
        "i_t_2mhz_code": norm,
        "i_tq_setting2": damping,
        "i_tq_least": least,
        "i_tail_largest": largest,
        "i_tail_swept_low": float(swept[0]),
        "i_tail_swept_high": float(swept[-1]),
        "g_xg2_2mhz_code": evaluate([parameters[f"g_2_c{i}"] for i in range(ORDER + 1)], norm, norm, True),
        "coupler_corner_hz_2mhz_code": 1 / (2 * np.pi * evaluate([parameters[f"tauc_c{i}"] for i in range(ORDER + 1)], norm, norm, True)),
    }
    # each set's a at the current it runs at, the 2 MHz code and Q setting 2
    summary.update({f"a_{suffix}": share for suffix, share in shares.items()})
    return parameters, misfits, summary


def _pair(capacitors, net):
    positive, negative = capacitors.get(f"{net}p"), capacitors.get(f"{net}n")
    if positive is None or negative is None:
        raise ModelError(f"the section netlist holds no capacitor on {net}p and {net}n")
    if abs(positive - negative) > 0.01 * max(positive, negative):
        raise ModelError(f"{net}p and {net}n carry {positive:.4g} F and {negative:.4g} F, which the model cannot split")
    return (positive + negative) / 2


def model_card(parameters):
    lines = [f"* parameters fitted by model/fit.py", f".model {MODEL_NAME} zarqbp_model"]
    lines += [f"+ {name}={value:.10g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def run_blocks(folder, header, netlist):
    code_constants = codes()
    folder = Path(folder)
    data = {
        "wiring": blocks.section_wiring(netlist),
        "capacitors": blocks.section_capacitors(folder / "capacitors", header, netlist),
        "dac_fc": blocks.dac_fc(folder / "dac_fc", header, netlist),
        "dac_q": blocks.dac_q(folder / "dac_q", header, netlist, code_constants["fc_2mhz"],
                              code_constants["q_setting2"] % blocks.DAC_Q_CODES),
        "ota": blocks.ota(folder / "ota", header, netlist),
    }
    return data, code_constants


def reference_current(header):
    """The corner's iref, as the header sets it for the decks."""
    value = None
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("iref="):
            value = float(words[1].split("=", 1)[1])
    if value is None:
        raise ModelError(f"{header} sets no iref")
    return value


def fit_corner(folder, header, netlist):
    """Block runs and fit in FOLDER; writes params.json and the model card, and returns them."""
    folder = Path(folder)
    data, code_constants = run_blocks(folder / "blocks", header, netlist)
    parameters, misfits, summary = fit(data, reference_current(header), code_constants)
    (folder / "params.json").write_text(json.dumps({"parameters": parameters, "misfits": misfits, "summary": summary}, indent=1) + "\n")
    card = folder / f"{MODEL_NAME}.model"
    card.write_text(model_card(parameters))
    return parameters, misfits, summary, card


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="where the block runs and the fitted parameters go")
    options = parser.parse_args(arguments)
    paths = environment()
    _, misfits, summary, card = fit_corner(options.folder, paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"])
    print(f"model card {card}")
    for name, value in {**summary, **misfits}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        sys.exit(f"model/fit.py: {error}")

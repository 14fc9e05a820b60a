"""Figures of the zarqbp benches, read from the raw files that each deck writes in its run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure import bandpass, cascade, codes, coupler, loop, noise, raw, settle, spectrum, worst

COMMON_MODE_WINDOW = 0.1
TONE = 2e6
MEASURED_CYCLES = 8
LEAST_THROUGH_GAIN_DB = -20.0


def signal(plot, positive, negative):
    return plot[positive] - plot[negative]


def one_plot(folder, name):
    path = folder / name
    if not path.exists():
        raise MeasureError(f"{path} is missing, so the deck did not reach that analysis")
    return raw.read(path)[-1]


def check_operating_points(folder, vcm):
    """Refuse a bench whose operating point fell back to a transient or left the outputs away from vcm."""
    log = folder / "run.log"
    if not log.exists():
        raise MeasureError(f"{log} is missing, so a transient fallback of the operating point cannot be ruled out")
    if "transient op" in log.read_text(errors="replace").lower():
        raise MeasureError("an operating point converged only through ngspice's transient fallback")
    files = sorted(folder.glob("op*.raw"))
    if not files:
        raise MeasureError(f"no operating point was written in {folder}")
    for path in files:
        plot = raw.read(path)[-1]
        pairs = [(name, name[:-2] + "n)") for name in plot.vectors if name.endswith("p)") and name[:-2] + "n)" in plot.vectors]
        if not pairs:
            raise MeasureError(f"{path.name} holds no output pair")
        for positive, negative in pairs:
            common = (plot[positive][0].real + plot[negative][0].real) / 2
            if abs(common - vcm) > COMMON_MODE_WINDOW:
                raise MeasureError(f"{path.name}: common mode of {positive} and {negative} is {common:.3f} V, not within {COMMON_MODE_WINDOW} V of vcm")


def section_response(folder, name):
    plot = one_plot(folder, name)
    return plot["frequency"].real, signal(plot, "v(bpp)", "v(bpn)")


def typ(folder):
    fc, q, peak = bandpass.figures(*section_response(folder, "typ.raw"))
    return {"fc_mhz": fc / 1e6, "q": q, "peak_gain_db": peak}


def tune(folder):
    low, q_low = bandpass.figures(*section_response(folder, "tune_low.raw"))[:2]
    high, q_high = bandpass.figures(*section_response(folder, "tune_high.raw"))[:2]
    figures = {"fc_low_mhz": low / 1e6, "fc_high_mhz": high / 1e6, "q_low": q_low, "q_high": q_high}
    for code in ("low", "mid", "high"):
        figures[f"q_top_{code}"] = bandpass.figures(*section_response(folder, f"tune_top_{code}.raw"))[1]
    figures["q_top_max"] = worst.largest([figures[f"q_top_{code}"] for code in ("low", "mid", "high")])
    figures["q_setting1"] = bandpass.figures(*section_response(folder, "tune_setting1.raw"))[1]
    return figures


def offset(folder):
    # signed values too, so that a run of many seeds gives the sigma of each node
    signed = {}
    for code, name in (("low", "op_low.raw"), ("high", "op_high.raw")):
        plot = one_plot(folder, name)
        signed[f"bp_{code}_mv"] = 1e3 * signal(plot, "v(bpp)", "v(bpn)")[0].real
        signed[f"lp_{code}_mv"] = 1e3 * signal(plot, "v(xdut.lpp)", "v(xdut.lpn)")[0].real
    return {"diff_dc_mv": worst.largest_magnitude(list(signed.values())), **signed}


def headroom(folder):
    plot = one_plot(folder, "margin.raw")
    margins = [plot[f"margin_{name}"][0].real for name in ("gin", "g2", "g1", "gq")]
    return {"tail_margin_mv": 1e3 * worst.smallest(margins)}


def gateoffset(folder):
    plot = one_plot(folder, "follower.raw")
    return {"vos_mv": 1e3 * signal(plot, "v(outp)", "v(outn)")[0].real}


def tone_record(folder, name):
    plot = one_plot(folder, name)
    return plot["time"].real, signal(plot, "v(inp)", "v(inn)").real, signal(plot, "v(bpp)", "v(bpn)").real


def passed_hd3(time, source, output):
    # a dead section still leaks a little of the tone, whose harmonics would read as clean
    through_db = spectrum.gain_db(time, source, output, TONE, MEASURED_CYCLES)
    if through_db < LEAST_THROUGH_GAIN_DB:
        raise MeasureError(f"the tone reaches bp at {through_db:.1f} dB, so the section does not pass it")
    return spectrum.hd3_dbc(time, output, TONE, MEASURED_CYCLES)


def hd3(folder):
    return {"hd3_dbc": passed_hd3(*tone_record(folder, "hd3.raw"))}


def tone(folder):
    """rms gain of the whole output, and the HD3 of the same record (Q setting 2).

    An oscillating section has no steady tone to take harmonics of, so its HD3 is refused while
    its gain still reads, and a fault that makes it oscillate fails the gain row and not the run.
    """
    time, source, output = tone_record(folder, "tone.raw")
    figures = {"gain_db": spectrum.rms_gain_db(time, source, output, TONE, MEASURED_CYCLES)}
    try:
        figures["hd3_dbc"] = passed_hd3(time, source, output)
    except MeasureError as error:
        print(f"note: tone: no hd3_dbc, {error}", file=sys.stderr)
    return figures


def noise_figure(folder):
    plot = one_plot(folder, "noise.raw")
    density = np.abs(plot["inoise_spectrum"])
    return {"in_uvrms": 1e6 * noise.integrated_rms(plot["frequency"].real, density, 1e6, 4e6)}


def reference_loop_margin(frequency, closed):
    """Phase margin of T = H / (1 - H), judged where |T| has fallen to 10.

    The DDA's reference and sense inputs differ in gain by a fraction of a percent, and the section's
    outputs feed back into the next OTA's common mode, so 1 - H is not trusted where T is large: a 0.3%
    error there swings the phase of T at 1 kHz by 90 degrees. From |T| = 10 on the error is below 4%.
    A loop of positive feedback has no operating point at vcm, which check_operating_points refuses.
    """
    gain = loop.loop_from_reference(closed)
    below = np.flatnonzero(np.abs(gain) <= 10)
    if below.size == 0 or np.abs(gain[0]) <= 10:
        raise MeasureError("the common-mode loop gain never rises above 10 at the low end of the sweep")
    start = below[0] - 1
    return loop.phase_margin(frequency[start:], gain[start:], start_limit_deg=135)


def cmfb(folder):
    margins = []
    for path in sorted(folder.glob("cmfb_*.raw")):
        plot = raw.read(path)[-1]
        frequency = plot["frequency"].real
        for positive, negative in (("v(bpp)", "v(bpn)"), ("v(xdut.lpp)", "v(xdut.lpn)")):
            common = (plot[positive] + plot[negative]) / 2
            margins.append(reference_loop_margin(frequency, common))
    if len(margins) != 8:
        raise MeasureError(f"expected four cmfb runs with two loops each, found {len(margins)} loops")
    return {"pm_deg": worst.smallest(margins)}


def power(folder):
    plot = one_plot(folder, "power.raw")
    time = plot["time"].real
    settled = time >= time[-1] / 2
    watts = -(plot["v(vdd)"].real * plot["i(vsupply)"].real)[settled]
    if watts.size < 10:
        raise MeasureError("the power record is too short to average")
    return {"mw": 1e3 * float(np.mean(watts))}


def gate_figures(folder, errors, gate):
    gates = one_plot(folder, "gates.raw")
    plot = one_plot(folder, "coupler.raw")
    transfer = signal(plot, f"v({gate}p)", f"v({gate}n)") / signal(plot, "v(inp)", "v(inn)")
    return {"hp_khz": coupler.corner(plot["frequency"].real, transfer) / 1e3,
            "gate_dc_error_mv": 1e3 * worst.largest_magnitude([gates[name][0].real for name in errors])}


def coupler_figures(folder):
    errors = [f"{name}_{side}" for name in ("gin", "g2", "g1", "gq") for side in "pn"]
    return gate_figures(folder, errors, "xdut.xgin.g")


def ota_coupler(folder):
    return gate_figures(folder, ["gate_p", "gate_n"], "xdut.g")


def startup(folder):
    ramp_end = 10e-6
    steady = one_plot(folder, "startup_steady.raw")
    time, output = steady["time"].real, signal(steady, "v(bpp)", "v(bpn)").real
    spectrum.steady(time, output, TONE, 10, 0.1)
    reference = spectrum.harmonic(time, output, TONE, 10, 1)
    ramp = one_plot(folder, "startup_ramp.raw")
    seconds = settle.settle_time(ramp["time"].real, signal(ramp, "v(bpp)", "v(bpn)").real, TONE, reference, ramp_end)
    return {"settle_us": seconds * 1e6}


def dac_fc_current(folder):
    """Tail current of dac_fc at every fc code, from the supply of its own diode."""
    plot = one_plot(folder, "dac_fc.raw")
    sweep = plot[plot.scale].real
    if sweep.size != codes.FC_CODES or not np.allclose(sweep, np.arange(codes.FC_CODES) + 0.5):
        raise MeasureError(f"dac_fc.raw holds {sweep.size} codes, not the sweep of all {codes.FC_CODES}")
    current = -plot["i(vdac)"].real
    if np.any(current <= 0):
        raise MeasureError("dac_fc gives a tail current that is not positive")
    return current


def dac_fc(folder):
    current = dac_fc_current(folder)
    return {"rise_min_na": 1e9 * codes.smallest_rise(current), "i_t_low_ua": 1e6 * current[0],
            "i_t_high_ua": 1e6 * current[-1]}


CB_FREQUENCY = 2e6
# test current of the damping_select bench, into each segment net
SEGMENT_CURRENT = 10e-6


def cb(folder):
    """Each side's capacitance of C_B in pF and their difference over their mean, from the currents of its drive."""
    plot = one_plot(folder, "cb.raw")
    frequency = plot["frequency"].real
    if frequency.size != 1 or not math.isclose(frequency[0], CB_FREQUENCY, rel_tol=1e-6):
        raise MeasureError(f"cb.raw is not one point at {CB_FREQUENCY:g} Hz")
    omega = 2 * math.pi * CB_FREQUENCY
    # a source's current flows into its positive node, and lpn is driven at -1
    positive = float(-plot["i(vlpp)"][0].imag / omega)
    negative = float(plot["i(vlpn)"][0].imag / omega)
    if not (positive > 0 and negative > 0):
        raise MeasureError(f"cb reads {positive:.3g} F and {negative:.3g} F, not two capacitances")
    mismatch = 200 * abs(positive - negative) / (positive + negative)
    return {"cp_pf": positive * 1e12, "cn_pf": negative * 1e12, "side_mismatch_pct": mismatch}


def damping_select(folder):
    """Largest on-resistance from bp to each segment net over the swing of bp, with q4 high."""
    plot = one_plot(folder, "ron.raw")
    figures = {}
    for side in ("p", "n"):
        bp = plot[f"v(bp{side})"].real
        if bp.size < 2:
            raise MeasureError("ron.raw holds no sweep of bp")
        ohms = (plot[f"v(seg{side})"].real - bp) / SEGMENT_CURRENT
        if np.any(ohms <= 0):
            raise MeasureError(f"seg{side} does not sit above bp{side} under the test current")
        figures[f"ron_{side}_ohm"] = float(ohms.max())
    figures["ron_ohm"] = max(figures["ron_p_ohm"], figures["ron_n_ohm"])
    return figures


# the cascade zarqbp4, whose first section's bp is mid
CASCADE_PAIRS = (("v(xdut.midp)", "v(xdut.midn)"), ("v(xdut.xa.lpp)", "v(xdut.xa.lpn)"),
                 ("v(xdut.xb.lpp)", "v(xdut.xb.lpn)"))


def cascade_response(folder, name):
    plot = one_plot(folder, name)
    return plot, signal(plot, "v(bpp)", "v(bpn)") / signal(plot, "v(inp)", "v(inn)")


def bp4(folder):
    """The cascade's figures at the design codes, and its largest inner swing against the output's at the tone."""
    plot, h = cascade_response(folder, "bp4.raw")
    frequency = plot["frequency"].real
    figures = cascade.response_figures(frequency, h)
    output_db = 20 * np.log10(np.abs(signal(plot, "v(bpp)", "v(bpn)")))
    output = cascade.gain_at(frequency, output_db, TONE, "the tone")
    swings = []
    for positive, negative in CASCADE_PAIRS:
        inner_db = 20 * np.log10(np.abs(signal(plot, positive, negative)))
        swings.append(cascade.gain_at(frequency, inner_db, TONE, "the tone") - output)
    return {"centre_mhz": figures["centre_hz"] / 1e6, "low_edge_mhz": figures["low_edge_hz"] / 1e6,
            "high_edge_mhz": figures["high_edge_hz"] / 1e6, "gain_db": figures["gain_db"],
            "deviation_db": figures["deviation_db"], "attenuation_db": figures["attenuation_db"],
            "internal_swing_db": worst.largest(swings)}


def bp4_tune(folder):
    centres = {}
    for band in ("low", "high"):
        plot, h = cascade_response(folder, f"bp4_tune_{band}.raw")
        centres[f"centre_{band}_mhz"] = cascade.response_figures(plot["frequency"].real, h)["centre_hz"] / 1e6
    return centres


def bp4_hd3(folder):
    """HD3 at the output and at mid, and the gain of the tone from the input to the output."""
    plot = one_plot(folder, "bp4_hd3.raw")
    time, source = plot["time"].real, signal(plot, "v(inp)", "v(inn)").real
    output = signal(plot, "v(bpp)", "v(bpn)").real
    hd3 = passed_hd3(time, source, output)
    mid = passed_hd3(time, source, signal(plot, "v(xdut.midp)", "v(xdut.midn)").real)
    return {"hd3_dbc": hd3, "hd3_mid_dbc": mid, "hd3_worst_dbc": worst.largest([hd3, mid]),
            "gain_db": spectrum.gain_db(time, source, output, TONE, MEASURED_CYCLES)}


def bp4_cmfb(folder):
    """Margin of the first section's common-mode loop, read at mid, its bp."""
    plot = one_plot(folder, "bp4_cmfb.raw")
    common = (plot["v(xdut.midp)"] + plot["v(xdut.midn)"]) / 2
    return {"pm_deg": reference_loop_margin(plot["frequency"].real, common)}


BENCHES = {"typ": typ, "tune": tune, "offset": offset, "headroom": headroom, "gateoffset": gateoffset, "hd3": hd3, "tone": tone,
           "noise": noise_figure, "cmfb": cmfb, "power": power, "coupler": coupler_figures, "startup": startup,
           "ota_coupler": ota_coupler, "dac_fc": dac_fc, "cb": cb, "damping_select": damping_select,
           "bp4": bp4, "bp4_tune": bp4_tune, "bp4_hd3": bp4_hd3, "bp4_noise": noise_figure, "bp4_power": power,
           "bp4_cmfb": bp4_cmfb, "bp4_startup": startup}
# benches of a block with no output pair to hold at vcm
NO_OUTPUT_PAIR = {"dac_fc", "cb", "damping_select"}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {'|'.join(BENCHES)} [folder]", file=sys.stderr)
        return 2
    given = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "")
    folder = Path(given)
    try:
        if not given or not folder.is_dir():
            raise MeasureError("no run folder: give one or set SIGNOFF_DIR")
        if arguments[0] not in NO_OUTPUT_PAIR:
            if "SIGNOFF_VCM" not in os.environ:
                raise MeasureError("SIGNOFF_VCM is not set, so the common mode cannot be checked")
            check_operating_points(folder, float(os.environ["SIGNOFF_VCM"]))
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"error: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {arguments[0]}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

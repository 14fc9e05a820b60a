"""Block runs of the section's cells at one corner, through signoff's header and netlist."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import MeasureError
from measure.codes import FC_CODES, Q_CODES
from measure.coupler import corner
from model import ModelError
from model.spice import plots, run, section_subcircuit

FIT_FREQUENCY = 2e6
AC_SWEEP = "dec 10 100k 20meg"
# The coupler corner lies at a few hertz at tt and 27 C, lower in the cold and at some kHz at fs and
# 85 C, so the sweep of the shelf starts where every gate still follows its input.
SHELF_SWEEP = "dec 10 1u 1meg"
COMMON_MODE_FREQUENCY = 1e3
# from below the least damping tail, FC 0 and Q code 0, to above the largest main tail
# The damping tail reaches 17/8 of the largest main tail at the top Q codes, so the laws of xgq are
# extrapolated there, while the model's code sweeps stay within this range.
TAIL_CURRENTS = np.geomspace(0.8e-6, 60e-6, 17)
DC_SWEEP = (-0.3, 0.3, 0.005)
# The DC sweep is most of the bench's time, so it runs at every other tail current, both ends
# included, and the laws of V_L and V_os are fitted over those nine.
DC_CURRENTS = np.arange(0, TAIL_CURRENTS.size, 2)
FC_BITS = FC_CODES.bit_length() - 1
# dac_q takes q0..q3 only, since q4 goes to damping_select
DAC_Q_CODES = Q_CODES // 2
DAC_Q_BITS = DAC_Q_CODES.bit_length() - 1


OTA_PORTS = ("inp", "inn", "inbp", "inbn", "incp", "incn", "outp", "outn", "vcm", "vbt", "vdd", "vss")
# C1 segments of the ota as port pairs, the first also the return of its pseudo-resistors
SEGMENTS = (("inp", "inn"), ("inbp", "inbn"), ("incp", "incn"))
RETURN_SEGMENT = SEGMENTS[0][0]
# transresistance of the noiseless output sense
SENSE_OHMS = 1e4

# the section as model/zarqbp.va draws it: input pair, output pair and tail bias of each ota
TOPOLOGY = {
    "xgin": (("inp", "inn"), ("bpp", "bpn"), "vbt"),
    "xg2": (("bpp", "bpn"), ("lpp", "lpn"), "vbt"),
    "xg1": (("lpp", "lpn"), ("bpn", "bpp"), "vbt"),
    "xgq": (("bpp", "bpn"), ("bpn", "bpp"), "vbq"),
}

DAMPING_SELECT_PORTS = ("bpp", "bpn", "vcm", "q4", "segp", "segn", "vdd", "vss")
# the section's nets on the inputs of damping_select, as model/zarqbp.va draws it
DAMPING_SELECT_INPUTS = {"bpp": "bpp", "bpn": "bpn", "vcm": "vcm", "q4": "q4", "vdd": "vdd", "vss": "vss"}
# model/zarqbp.va follows q4 in the laws of this instance alone
SELECTED_INSTANCE = "xgq"
# the section's gain pins, which model/zarqbp.va draws on the input OTA alone
GAIN_PAIR = ("gainp", "gainn")
GAIN_INSTANCE = "xgin"

# C_B's cell: one side on each of the first two ports, the bottom plates on vss
CB_PORTS = ("lpp", "lpn", "vss")


class Segments(NamedTuple):
    """The C1 segments of an ota on its input, those that damping_select adds to them while q4 is high,
    and those on the section's gain pins."""

    taken: tuple
    selected: tuple = ()
    gain: tuple = ()


def preamble(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vvcm vcm 0 {{vcm}}
"""


def code_sources(prefix, bits, control):
    """Pins PREFIX0.. follow the integer part of v(CONTROL), which sweeps at half-integer values."""
    lines = []
    for bit in range(bits):
        weight = 2 ** bit
        lines.append(f"b{prefix}{bit} {prefix}{bit} 0 v = vdd * (floor(v({control})/{weight}) - 2*floor(v({control})/{2 * weight}))")
    return "\n".join(lines) + "\n"


def dac_fc(folder, header, netlist):
    """Tail current of dac_fc at every fc code, from the supply of its own diode."""
    deck = preamble("dac_fc output current at every fc code", header, netlist) + f"""
iiref vdd iref {{iref}}
xbias iref vdd 0 bias
vddfc vddfc 0 {{vdd}}
xdacfc iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 vbt vddfc 0 dac_fc
vfccode fccode 0 0.5
{code_sources("fc", FC_BITS, "fccode")}
.control
save i(vddfc) v(iref) v(vbt)
dc vfccode 0.5 {FC_CODES - 0.5} 1
write dac_fc.raw i(vddfc) v(iref) v(vbt)
.endc
.end
"""
    run(folder, "dac_fc", deck)
    plot = plots(folder, "dac_fc.raw")[-1]
    current = -plot["i(vddfc)"].real
    if current.size != FC_CODES or np.any(current <= 0):
        raise ModelError(f"dac_fc gave {current.size} points, or a current that is not positive")
    return {"i_t": current, "v_iref": float(np.median(plot["v(iref)"].real))}


def dac_q(folder, header, netlist, fc_code, dac_code):
    """Damping tail of dac_q over its codes at the 2 MHz code, over the fc codes at DAC_CODE, and its least, at FC 0 and code 0."""
    deck = preamble("dac_q output current at every DAC code and every fc code", header, netlist) + f"""
iiref vdd iref {{iref}}
xbias iref vdd 0 bias
vddfc vddfc 0 {{vdd}}
vddq vddq 0 {{vdd}}
xdacfc iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 vbt vddfc 0 dac_fc
xdacq vbt q0 q1 q2 q3 vbq vddq 0 dac_q
* the damping tail's copy, at the diode's V_SG and V_SD, since the drawn dac_q's devices lose their names
vddcopy vddcopy 0 {{vdd}}
xcopy copy vbq vddcopy vddcopy sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
ecopy copy 0 vbq 0 1
vfccode fccode 0 {fc_code + 0.5}
vqcode qcode 0 {dac_code + 0.5}
{code_sources("fc", FC_BITS, "fccode")}{code_sources("q", DAC_Q_BITS, "qcode")}
.control
save i(vddfc) i(vddq) i(vddcopy)
dc vqcode 0.5 {DAC_Q_CODES - 0.5} 1
write dac_q_codes.raw i(vddfc) i(vddq) i(vddcopy)
dc vfccode 0.5 {FC_CODES - 0.5} 1
write dac_q_fc.raw i(vddfc) i(vddq) i(vddcopy)
alter vfccode dc = 0.5
alter vqcode dc = 0.5
op
write dac_q_least.raw i(vddfc) i(vddq) i(vddcopy)
.endc
.end
"""
    run(folder, "dac_q", deck)
    result = {}
    for name, count in (("codes", DAC_Q_CODES), ("fc", FC_CODES), ("least", 1)):
        plot = plots(folder, f"dac_q_{name}.raw")[-1]
        diode = -plot["i(vddcopy)"].real
        main = -plot["i(vddfc)"].real
        supply = -plot["i(vddq)"].real
        if diode.size != count or np.any(diode <= 0) or np.any(main <= 0):
            raise ModelError(f"dac_q sweep over {name} gave {diode.size} points, or a current that is not positive")
        result[name] = {"i_tq": diode, "i_t": main, "supply": supply}
    return result


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports(text, name):
    """Ports of the one .subckt NAME in TEXT."""
    found = [line.split()[2:] for line in joined_lines(text) if line.lower().split()[:2] == [".subckt", name]]
    if len(found) != 1:
        raise ModelError(f"the netlist holds {len(found)} subcircuits {name}, not one")
    return tuple(word.lower() for word in found[0] if "=" not in word)


def cell_ports(netlist, name, expected):
    """The ports of cell NAME in the netlist that signoff simulates, which must be those the model expects."""
    ports = subcircuit_ports(Path(netlist).read_text(), name)
    if ports != expected:
        raise ModelError(f"the {name}'s ports are {' '.join(ports)}, not {' '.join(expected)}")
    return ports


def ota_ports(netlist):
    """The ota's ports in the netlist that signoff simulates, which must be those the block decks drive."""
    return cell_ports(netlist, "ota", OTA_PORTS)


def section_wiring(netlist):
    """The C1 segments that each ota of ip/zarqbp.spice ties to its input."""
    return wiring(section_subcircuit(), ota_ports(netlist), cell_ports(netlist, "damping_select", DAMPING_SELECT_PORTS))


def instances(section, cell):
    """Name and nets of each instance of CELL in SECTION."""
    found = []
    for line in joined_lines(section):
        words = line.lower().split()
        if words and words[0].startswith("x") and words[-1] == cell:
            found.append((words[0], words[1:-1]))
    return found


def selected_pairs(section, ports):
    """The output pairs of each damping_select in SECTION, with the input pair that q4 puts on them."""
    pairs = {}
    for name, nets in instances(section, "damping_select"):
        if len(nets) != len(ports):
            raise ModelError(f"{name} in ip/zarqbp.spice has {len(nets)} nets for the {len(ports)} ports of damping_select")
        net = dict(zip(ports, nets))
        if any(net[port] != expected for port, expected in DAMPING_SELECT_INPUTS.items()):
            raise ModelError(f"{name} in ip/zarqbp.spice is not on the section's bp pair, vcm and q4")
        outputs = (net["segp"], net["segn"])
        if outputs in pairs or set(outputs) & {"vss", "vdd", "vcm", "bpp", "bpn"}:
            raise ModelError(f"{name} in ip/zarqbp.spice drives {outputs}, which another cell or a supply holds")
        pairs[outputs] = (net["bpp"], net["bpn"])
    return pairs


def wiring(section, ports, select_ports=DAMPING_SELECT_PORTS):
    """The segments, by their positive port, that each ota instance of SECTION ties to its input, as Segments.

    Every other segment must sit on vss, for SELECTED_INSTANCE on the outputs of a damping_select
    whose inputs are its own input pair, or for GAIN_INSTANCE on the gain pins. Each instance must
    have the input, output and tail bias of TOPOLOGY, which is the section that model/zarqbp.va is
    written for. Its input is then also its first segment, which returns the gate's pseudo-resistors,
    so that the model's shelf holds each gate at its own input's DC.
    """
    selectable = selected_pairs(section, select_ports)
    found = {}
    for name, nets in instances(section, "ota"):
        if len(nets) != len(ports):
            raise ModelError(f"{name} in ip/zarqbp.spice has {len(nets)} nets for the {len(ports)} ports of the ota")
        if name in found or name not in TOPOLOGY:
            raise ModelError(f"ip/zarqbp.spice holds ota instance {name} again or out of the model's four")
        net = dict(zip(ports, nets))
        source, load, bias = TOPOLOGY[name]
        drawn = ((net["inp"], net["inn"]), (net["outp"], net["outn"]), net["vbt"])
        if drawn != (source, load, bias) or (net["vcm"], net["vdd"], net["vss"]) != ("vcm", "vdd", "vss"):
            raise ModelError(f"{name} in ip/zarqbp.spice is wired {drawn}, where the model has {(source, load, bias)}")
        taken, selected, gain = [], [], []
        for positive, negative in SEGMENTS:
            pair = (net[positive], net[negative])
            if pair == source:
                taken.append(positive)
            elif pair in selectable and name != SELECTED_INSTANCE:
                raise ModelError(f"{name} ties its segment {positive} to damping_select, which the model follows in {SELECTED_INSTANCE} alone")
            elif selectable.get(pair) == source:
                selected.append(positive)
            elif pair == GAIN_PAIR and name == GAIN_INSTANCE:
                gain.append(positive)
            elif pair != ("vss", "vss"):
                raise ModelError(f"{name} ties its segment {positive} to {pair}, neither its input, vss, its damping_select nor the gain pins")
        found[name] = Segments(tuple(taken), tuple(selected), tuple(gain))
    missing = set(TOPOLOGY) - set(found)
    if missing:
        raise ModelError(f"ip/zarqbp.spice lacks the ota instances {sorted(missing)}")
    if not found[GAIN_INSTANCE].gain:
        raise ModelError(f"{GAIN_INSTANCE} ties no segment to the gain pins, which model/zarqbp.va draws on it")
    return found


def dc_step(source, index):
    if index not in DC_CURRENTS:
        return ""
    return f"dc vd{source} {DC_SWEEP[0]} {DC_SWEEP[1]} {DC_SWEEP[2]}\nwrite dc_{index}.raw i(vsoutp) i(vsoutn)\n"


def ota(folder, header, netlist):
    """One ota against its tail current: admittances of each C1 segment over frequency, the coupler's
    shelf, DC transfer and noise.

    The tail current is set by an ideal sink on the diode of a dac_fc whose units are all off, so the
    diode carries exactly the swept current and the ota mirrors it as it does in the section. Each
    segment is driven alone with the others held at vcm, which in AC is the same ground as vss, so
    the section's instances are sums of these runs.
    """
    ota_ports(netlist)
    sources, ammeters = [], []
    for positive, negative in SEGMENTS:
        sources.append(f"""vd{positive} d{positive} 0 dc 0 ac 0
e{positive} {positive}d vcm d{positive} 0 0.5
e{negative} {negative}d vcm d{positive} 0 -0.5
vs{positive} {positive}d {positive} 0
vs{negative} {negative}d {negative} 0""")
        ammeters += [f"i(vs{positive})", f"i(vs{negative})"]
    currents = " ".join(ammeters + ["i(vsoutp)", "i(vsoutn)"])
    first = SEGMENTS[0][0]
    steps = []
    for index, current in enumerate(TAIL_CURRENTS):
        steps.append(f"alter itail dc = {current:.6e}\nop\nwrite op_{index}.raw i(vddota) v(vbt)\n")
        for positive, _ in SEGMENTS:
            steps.append(f"alter vd{positive} ac = 1\nac {AC_SWEEP}\nwrite input_{positive}_{index}.raw {currents}\nalter vd{positive} ac = 0\n")
        steps.append(f"alter vd{first} ac = 1\nac {SHELF_SWEEP}\nwrite shelf_{index}.raw i(vsoutp) i(vsoutn)\nalter vd{first} ac = 0\n")
        steps.append(f"""alter vout ac = 1
ac {AC_SWEEP}
write output_{index}.raw i(vsoutp) i(vsoutn)
alter vout ac = 0
alter vcmout ac = 1
ac lin 1 {COMMON_MODE_FREQUENCY:g} {COMMON_MODE_FREQUENCY:g}
write common_{index}.raw i(vsoutp) i(vsoutn)
alter vcmout ac = 0
{dc_step(first, index)}alter vd{first} ac = 1
noise v(sensep, sensen) vd{first} {AC_SWEEP}
setplot previous
write noise_{index}.raw onoise_spectrum
alter vd{first} ac = 0
""")
    sources = "\n".join(sources)
    deck = preamble("ota against its tail current", header, netlist) + f"""
vddota vddota 0 {{vdd}}
xdacfc 0 0 0 0 0 0 0 0 vbt vdd 0 dac_fc
itail vbt 0 10u

* differential drive of each segment and of the outputs about vcm, each pin through an ammeter
{sources}
vout dout 0 dc 0 ac 0
vcmout cmout vcm dc 0 ac 0
eoutp outpd cmout dout 0 0.5
eoutn outnd cmout dout 0 -0.5
vsoutp outpd outp 0
vsoutn outnd outn 0
xota {" ".join(port for pair in SEGMENTS for port in pair)} outp outn vcm vbt vddota 0 ota

* noiseless sense of the output currents for .noise
hsensep sensep 0 vsoutp {SENSE_OHMS:g}
hsensen sensen 0 vsoutn {SENSE_OHMS:g}

.control
{"".join(steps)}.endc
.end
"""
    run(folder, "ota", deck)

    table = {key: [] for key in ("y21", "y11", "y22", "g_cm", "supply", "dc_output", "noise", "shelf")}
    frequency = noise_frequency = shelf_frequency = sweep = None
    for index, current in enumerate(TAIL_CURRENTS):
        op = plots(folder, f"op_{index}.raw")[-1]
        forward = [plots(folder, f"input_{positive}_{index}.raw")[-1] for positive, _ in SEGMENTS]
        backward = plots(folder, f"output_{index}.raw")[-1]
        # currents into the pins, so the ota's own output current is their negative
        table["y21"].append([-(plot["i(vsoutp)"] - plot["i(vsoutn)"]) / 2 for plot in forward])
        # row: the segment driven, column: the segment whose pins carry the current
        table["y11"].append([[plot[f"i(vs{positive})"] - plot[f"i(vs{negative})"] for positive, negative in SEGMENTS] for plot in forward])
        table["y22"].append(backward["i(vsoutp)"] - backward["i(vsoutn)"])
        common = plots(folder, f"common_{index}.raw")[-1]
        table["g_cm"].append(((common["i(vsoutp)"][0] + common["i(vsoutn)"][0]) / 2).real)
        table["supply"].append(-op["i(vddota)"][0].real)
        if index in DC_CURRENTS:
            dc = plots(folder, f"dc_{index}.raw")[-1]
            table["dc_output"].append(-(dc["i(vsoutp)"].real - dc["i(vsoutn)"].real) / 2)
            sweep = dc[dc.scale].real
        shelf = plots(folder, f"shelf_{index}.raw")[-1]
        table["shelf"].append(-(shelf["i(vsoutp)"] - shelf["i(vsoutn)"]) / 2)
        spectrum = plots(folder, f"noise_{index}.raw")[-1]
        # density of the differential output current i(outp) - i(outn), in A^2/Hz
        table["noise"].append((np.abs(spectrum["onoise_spectrum"]) / SENSE_OHMS) ** 2)
        if frequency is None:
            frequency, noise_frequency, shelf_frequency = backward["frequency"].real, spectrum["frequency"].real, shelf["frequency"].real
        # .ac and .noise step a decade slightly differently, so each keeps its own scale
        scales = [plot["frequency"].real for plot in forward + [backward]]
        if not (all(scale.shape == frequency.shape and np.allclose(frequency, scale, rtol=1e-9) for scale in scales)
                and spectrum["frequency"].shape == noise_frequency.shape
                and np.allclose(noise_frequency, spectrum["frequency"].real, rtol=1e-9)
                and shelf["frequency"].shape == shelf_frequency.shape
                and np.allclose(shelf_frequency, shelf["frequency"].real, rtol=1e-9)):
            raise ModelError(f"the sweeps of tail current {current:.3g} A have other frequencies")
    result = {key: np.array(values) for key, values in table.items()}
    # The fit reads y21 at each tail current's f_c, under 6 MHz. At 0.8 uA and fs_hot the excess phase
    # reaches 90 degrees near the sweep's 20 MHz top, so the sum is held positive up to 10 MHz only.
    in_band = frequency <= 10e6
    if np.any(result["y21"].sum(axis=1)[:, in_band].real <= 0) or np.any(result["y21"][:, :, 0].real <= 0):
        raise ModelError("the ota's transconductance is not positive at every tail current and segment")
    if not all(np.all(np.isfinite(values)) for values in result.values()):
        raise ModelError("the ota's block runs hold a value that is not finite")
    result.update(i_t=TAIL_CURRENTS.copy(), dc_index=DC_CURRENTS.copy(), frequency=frequency, noise_frequency=noise_frequency, dc_input=sweep,
                  shelf_frequency=shelf_frequency, segments=tuple(positive for positive, _ in SEGMENTS))
    result["corner"] = coupler_corners(shelf_frequency, result["shelf"])
    return result


def coupler_corners(frequency, shelf):
    """Pole of the coupler's shelf at each tail current, from the first segment's forward admittance.

    Below the pole the pseudo-resistors hold the gate at that segment's input, and above it the
    gate sees the capacitive divider, so y21 falls from its DC value to a times it.
    """
    corners = []
    for values in shelf:
        try:
            corners.append(corner(frequency, values))
        except MeasureError as error:
            raise ModelError(f"the ota's coupler shelf: {error}") from None
    return np.array(corners)


def section_capacitors(folder, header, netlist):
    """Capacitance to vss of each net of the zarqbp subcircuit that carries a capacitor of its own.

    These are its capacitor elements (the wire estimates) and its cb instances, simulated with the
    cb of the netlist that signoff hands the bench, which is the extracted cell once it is drawn.
    """
    section = section_subcircuit()
    body = section.splitlines()
    ports = body[0].split()[2:]
    elements = []
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name.startswith("c") or (name.startswith("x") and any("cap_" in word for word in words[1:4])):
            nets = words[1:3]
            if "vss" not in nets or nets[0] == nets[1]:
                raise ModelError(f"capacitor {words[0]} does not sit between one net and vss")
            elements.append((words[0], nets, words[3:]))
    cells = instances(section, "cb")
    if cells:
        cell_ports(netlist, "cb", CB_PORTS)
    for name, nets in cells:
        if len(nets) != len(CB_PORTS) or nets[-1] != "vss" or len(set(nets)) != len(nets):
            raise ModelError(f"{name} in ip/zarqbp.spice is not on two nets of its own and vss")
        elements.append((name, nets, ["cb"]))
    if not elements:
        raise ModelError("the zarqbp subcircuit holds no capacitor")
    nets = sorted({net for _, terminals, _ in elements for net in terminals if net != "vss"})
    # The n net of each pair is driven in antiphase, as the filter drives it, so that a capacitance
    # between the two nets counts twice as it does in the section.
    sign = {net: -1 if net.endswith("n") and net[:-1] + "p" in nets else 1 for net in nets}
    lines = []
    for name, terminals, rest in elements:
        renamed = ["0" if net == "vss" else f"n_{net}" for net in terminals]
        lines.append(" ".join([name] + renamed + rest))
    for net in nets:
        lines.append(f"vs_{net} d_{net} n_{net} 0")
        lines.append(f"vd_{net} d_{net} 0 dc 0 ac {sign[net]}")
    deck = f"""capacitors of the zarqbp subcircuit
.include {header}
.include {netlist}
{chr(10).join(lines)}
.control
ac lin 1 {FIT_FREQUENCY:g} {FIT_FREQUENCY:g}
write capacitors.raw {" ".join(f"i(vs_{net})" for net in nets)}
.endc
.end
"""
    run(folder, "capacitors", deck)
    plot = plots(folder, "capacitors.raw")[-1]
    omega = 2 * np.pi * FIT_FREQUENCY
    values = {net: float(sign[net] * plot[f"i(vs_{net})"][0].imag / omega) for net in nets}
    for net, value in values.items():
        if not value > 0:
            raise ModelError(f"net {net} of the zarqbp subcircuit reads {value:.3g} F")
    unknown = [net for net in nets if net not in ports and not re.fullmatch(r"lp[pn]", net)]
    if unknown:
        raise ModelError(f"capacitors on nets {unknown} have no place in the model")
    return values

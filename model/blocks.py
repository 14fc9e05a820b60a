"""Block runs of the section's cells at one corner, through signoff's header and netlist."""

import re

import numpy as np

from model import ModelError
from model.spice import plots, run, section_subcircuit

FIT_FREQUENCY = 2e6
AC_SWEEP = "dec 10 100k 20meg"
COMMON_MODE_FREQUENCY = 1e3
# from below the least damping tail of the code sweeps to above the largest main tail
TAIL_CURRENTS = np.geomspace(1e-6, 60e-6, 17)
DC_SWEEP = (-0.3, 0.3, 0.005)
FC_CODES = 64
Q_CODES = 16

# the diode of dac_q that sets vbq, read as the damping tail current
DAMPING_DIODE = "@m.xdacq.xdiode.msky130_fd_pr__pfet_01v8[id]"
DAMPING_VECTOR = f"i({DAMPING_DIODE})"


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
xdacfc iref fc0 fc1 fc2 fc3 fc4 fc5 vbt vddfc 0 dac_fc
vfccode fccode 0 0.5
{code_sources("fc", 6, "fccode")}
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


def dac_q(folder, header, netlist, fc_code, q_code):
    """Damping tail current of dac_q at every Q code (the 2 MHz code) and at every fc code (Q setting 2)."""
    deck = preamble("dac_q output current at every Q code and every fc code", header, netlist) + f"""
iiref vdd iref {{iref}}
xbias iref vdd 0 bias
vddfc vddfc 0 {{vdd}}
vddq vddq 0 {{vdd}}
xdacfc iref fc0 fc1 fc2 fc3 fc4 fc5 vbt vddfc 0 dac_fc
xdacq vbt q0 q1 q2 q3 vbq vddq 0 dac_q
vfccode fccode 0 {fc_code + 0.5}
vqcode qcode 0 {q_code + 0.5}
{code_sources("fc", 6, "fccode")}{code_sources("q", 4, "qcode")}
.control
save i(vddfc) i(vddq) {DAMPING_DIODE}
dc vqcode 0.5 {Q_CODES - 0.5} 1
write dac_q_codes.raw i(vddfc) i(vddq) {DAMPING_DIODE}
dc vfccode 0.5 {FC_CODES - 0.5} 1
write dac_q_fc.raw i(vddfc) i(vddq) {DAMPING_DIODE}
.endc
.end
"""
    run(folder, "dac_q", deck)
    result = {}
    for name, count in (("codes", Q_CODES), ("fc", FC_CODES)):
        plot = plots(folder, f"dac_q_{name}.raw")[-1]
        diode = np.abs(plot[DAMPING_VECTOR].real)
        main = -plot["i(vddfc)"].real
        supply = -plot["i(vddq)"].real
        if diode.size != count or np.any(diode <= 0) or np.any(main <= 0):
            raise ModelError(f"dac_q sweep over {name} gave {diode.size} points, or a current that is not positive")
        result[name] = {"i_tq": diode, "i_t": main, "supply": supply}
    return result


def ota(folder, header, netlist):
    """One ota against its tail current: admittances over frequency, DC transfer and noise.

    The tail current is set by an ideal sink on the diode of a dac_fc whose units are all off, so the
    diode carries exactly the swept current and the ota mirrors it as it does in the section.
    """
    steps = []
    for index, current in enumerate(TAIL_CURRENTS):
        steps.append(f"""alter itail dc = {current:.6e}
op
write op_{index}.raw i(vddota) v(vbt)
alter vd ac = 1
alter vout ac = 0
ac {AC_SWEEP}
write input_{index}.raw i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
alter vd ac = 0
alter vout ac = 1
ac {AC_SWEEP}
write output_{index}.raw i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
alter vout ac = 0
alter vcmout ac = 1
ac lin 1 {COMMON_MODE_FREQUENCY:g} {COMMON_MODE_FREQUENCY:g}
write common_{index}.raw i(vsoutp) i(vsoutn)
alter vcmout ac = 0
dc vd {DC_SWEEP[0]} {DC_SWEEP[1]} {DC_SWEEP[2]}
write dc_{index}.raw i(vsoutp) i(vsoutn)
alter vd ac = 1
noise v(sensep, sensen) vd {AC_SWEEP}
setplot previous
write noise_{index}.raw inoise_spectrum
""")
    deck = preamble("ota against its tail current", header, netlist) + f"""
vddota vddota 0 {{vdd}}
xdacfc 0 0 0 0 0 0 0 vbt vdd 0 dac_fc
itail vbt 0 10u

* differential drive of the inputs and of the outputs about vcm, each pin through an ammeter
vd din 0 dc 0 ac 1
einp inpd vcm din 0 0.5
einn innd vcm din 0 -0.5
vsinp inpd inp 0
vsinn innd inn 0
vout dout 0 dc 0 ac 0
vcmout cmout vcm dc 0 ac 0
eoutp outpd cmout dout 0 0.5
eoutn outnd cmout dout 0 -0.5
vsoutp outpd outp 0
vsoutn outnd outn 0
xota inp inn outp outn vcm vbt vddota 0 ota

* noiseless sense of the output currents for .noise
hsensep sensep 0 vsoutp 1e4
hsensen sensen 0 vsoutn 1e4

.control
{"".join(steps)}.endc
.end
"""
    run(folder, "ota", deck)

    table = {key: [] for key in ("y21", "y11", "y22", "g_cm", "supply", "dc_output", "noise")}
    frequency = noise_frequency = sweep = None
    for index, current in enumerate(TAIL_CURRENTS):
        op = plots(folder, f"op_{index}.raw")[-1]
        forward = plots(folder, f"input_{index}.raw")[-1]
        backward = plots(folder, f"output_{index}.raw")[-1]
        # currents into the pins, so the ota's own output current is their negative
        table["y21"].append(-(forward["i(vsoutp)"] - forward["i(vsoutn)"]) / 2)
        table["y11"].append(forward["i(vsinp)"] - forward["i(vsinn)"])
        table["y22"].append(backward["i(vsoutp)"] - backward["i(vsoutn)"])
        common = plots(folder, f"common_{index}.raw")[-1]
        table["g_cm"].append(((common["i(vsoutp)"][0] + common["i(vsoutn)"][0]) / 2).real)
        table["supply"].append(-op["i(vddota)"][0].real)
        dc = plots(folder, f"dc_{index}.raw")[-1]
        table["dc_output"].append(-(dc["i(vsoutp)"].real - dc["i(vsoutn)"].real) / 2)
        spectrum = plots(folder, f"noise_{index}.raw")[-1]
        table["noise"].append(np.abs(spectrum["inoise_spectrum"]) ** 2)
        if frequency is None:
            frequency, noise_frequency, sweep = forward["frequency"].real, spectrum["frequency"].real, dc[dc.scale].real
        # .ac and .noise step a decade slightly differently, so each keeps its own scale
        if not (np.allclose(frequency, forward["frequency"].real, rtol=1e-9) and np.allclose(frequency, backward["frequency"].real, rtol=1e-9)
                and np.allclose(noise_frequency, spectrum["frequency"].real, rtol=1e-9)):
            raise ModelError(f"the sweeps of tail current {current:.3g} A have other frequencies")
    result = {key: np.array(values) for key, values in table.items()}
    if np.any(result["y21"].real <= 0):
        raise ModelError("the ota's transconductance is not positive at every tail current")
    result.update(i_t=TAIL_CURRENTS.copy(), frequency=frequency, noise_frequency=noise_frequency, dc_input=sweep)
    return result


def section_capacitors(folder, header):
    """Capacitance to vss of each net of the zarqbp subcircuit that carries a capacitor of its own."""
    body = section_subcircuit().splitlines()
    ports = body[0].split()[2:]
    capacitors = []
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name.startswith("c") or (name.startswith("x") and any("cap_" in word for word in words[1:4])):
            nets = words[1:3]
            if "vss" not in nets or nets[0] == nets[1]:
                raise ModelError(f"capacitor {words[0]} does not sit between one net and vss")
            capacitors.append(words)
    if not capacitors:
        raise ModelError("the zarqbp subcircuit holds no capacitor")
    nets = sorted({word for words in capacitors for word in words[1:3] if word != "vss"})
    lines = []
    for words in capacitors:
        renamed = ["0" if net == "vss" else f"n_{net}" for net in words[1:3]]
        lines.append(" ".join([words[0]] + renamed + words[3:]))
    for net in nets:
        lines.append(f"vs_{net} d_{net} n_{net} 0")
        lines.append(f"vd_{net} d_{net} 0 dc 0 ac 1")
    deck = f"""capacitors of the zarqbp subcircuit
.include {header}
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
    values = {net: float(plot[f"i(vs_{net})"][0].imag / omega) for net in nets}
    for net, value in values.items():
        if not value > 0:
            raise ModelError(f"net {net} of the zarqbp subcircuit reads {value:.3g} F")
    unknown = [net for net in nets if net not in ports and not re.fullmatch(r"lp[pn]", net)]
    if unknown:
        raise ModelError(f"capacitors on nets {unknown} have no place in the model")
    return values

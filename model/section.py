"""Decks of the whole section and of the cascade, either as transistors or as the compiled model, with the benches' source and load."""

from pathlib import Path

import numpy as np

from measure import bandpass, noise, spectrum
from measure.post import MEASURED_CYCLES, TONE, section_response, tone_record
from model import ModelError
from model.fit import MODEL_NAME
from model.spice import ROOT, cascade_subcircuit, plots, run, section_subcircuit

SWEEP = "dec 100 100k 100meg"
PORTS = "inp inn gainp gainn bpp bpn vcm iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 q0 q1 q2 q3 q4 vdd vss"
# model/zarqbp.va brings lp out, so that a deck reads xdut.lpp and xdut.lpn as on the transistors
MODEL_PORTS = PORTS.replace("bpp bpn", "bpp bpn lpp lpn")
# differential DC of the section's two integrators, as the offset bench reads them
DC_NODES = {"bp": ("v(bpp)", "v(bpn)"), "lp": ("v(xdut.lpp)", "v(xdut.lpn)")}
# the model's parameter for a DC shift at the gate of each ota instance
SHIFTS = {"xgin": "shift_in", "xg2": "shift_2", "xg1": "shift_1", "xgq": "shift_q"}
# 256 points a period, 12 periods to settle and 8 to measure, as the transistor benches
TONE_STEP = 1 / (256 * TONE)
TONE_STOP = 20 / TONE


def shifted_section():
    """The zarqbp subcircuit with a DC source in series with each ota's first segment.

    That segment's pins also return the gate's pseudo-resistors, so the source shifts the gate's DC
    by the deck's parameter of SHIFTS while every segment still couples the same signal.
    """
    lines, found = [], set()
    for line in section_subcircuit().splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in SHIFTS and words[-1].lower() == "ota":
            parameter = SHIFTS[name]
            positive, negative = words[1:3]
            words[1:3] = [f"{name}_shiftp", f"{name}_shiftn"]
            lines += [" ".join(words), f"v{name}_shiftp {name}_shiftp {positive} {{{parameter}/2}}",
                      f"v{name}_shiftn {name}_shiftn {negative} {{-{parameter}/2}}"]
            found.add(name)
        else:
            lines.append(line)
    if found != set(SHIFTS):
        raise ModelError(f"ip/zarqbp.spice has the ota instances {sorted(found)} of {sorted(SHIFTS)}")
    return "\n".join(lines) + "\n"


def corner_parameters(header):
    """The header's .param lines, repeated after the benches' defaults so that the corner's values hold."""
    return "\n".join(line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")) + "\n"


class Section:
    """The section at one corner: transistors through signoff's header and netlist, or the fitted model."""

    bench = "section.spice"

    def __init__(self, header, netlist=None, osdi=None, card=None):
        if (netlist is None) == (osdi is None):
            raise ModelError("a section is either the transistor netlist or the compiled model")
        self.header = Path(header)
        self.netlist = netlist
        self.osdi = osdi
        self.card = card
        self.source = "model" if osdi else "transistors"

    def definitions(self, shifted=False):
        """The zarqbp subcircuit, of the model or of the netlist's cells, and with SHIFTED the gate shifts."""
        if self.osdi:
            shifts = "".join(f" {parameter}={{{parameter}}}" for parameter in SHIFTS.values()) if shifted else ""
            return f""".control
pre_osdi {self.osdi}
.endc
.include {self.card}
.subckt zarqbp {PORTS}
nsection {MODEL_PORTS} {MODEL_NAME}{shifts}
.ends zarqbp
"""
        return f".include {self.header}\n.include {self.netlist}\n{shifted_section() if shifted else section_subcircuit()}"

    def deck(self, title, parameters, control):
        settings = " ".join(f"{name}={value}" for name, value in parameters.items())
        shifted = set(SHIFTS.values()) <= set(parameters)
        return f"""{title}
{self.definitions(shifted)}.include {ROOT / "benches" / self.bench}
.param {settings}
vsupply vdd 0 {{vdd}}
{corner_parameters(self.header)}
.control
set num_threads=1
{control}.endc
.end
"""

    def sweeps(self, folder, name, points, nodes, ac=True):
        """An operating point, and with AC an .ac sweep, at each parameter set of POINTS, in one ngspice run.

        Returns the differential response at bp and the differential DC of each pair in NODES.
        """
        saved = " ".join(node for pair in nodes.values() for node in pair)
        steps = []
        for index, point in enumerate(points):
            if index:
                steps.append("".join(f"alterparam {key} = {value}\n" for key, value in point.items()) + "reset\n")
            steps.append(f"save {saved}\nop\nwrite {name}_{index}_op.raw {saved}\n")
            if ac:
                steps.append(f"ac {SWEEP}\nwrite {name}_{index}.raw v(bpp) v(bpn)\n")
        run(folder, name, self.deck(f"zarqbp {self.source} response", points[0], "".join(steps)))
        results = []
        for index in range(len(points)):
            plot = plots(folder, f"{name}_{index}_op.raw")[-1]
            result = {"dc": {key: float((plot[positive][0] - plot[negative][0]).real) for key, (positive, negative) in nodes.items()}}
            if ac:
                result["frequency"], result["h"] = section_response(Path(folder), f"{name}_{index}.raw")
            results.append(result)
        return results

    def gate_shifts(self, folder, name, codes, shift):
        """Differential DC of bp and lp at each (fc_code, q_code) of CODES, with no shift and with SHIFT volts
        at the gate of each ota instance in turn, by instance (None for no shift), in one ngspice run."""
        cases = [(code, instance) for code in codes for instance in (None, *SHIFTS)]
        points = [{"fc_code": fc, "q_code": q, **{parameter: shift if name == instance else 0 for name, parameter in SHIFTS.items()}}
                  for (fc, q), instance in cases]
        results = self.sweeps(folder, name, points, DC_NODES, ac=False)
        return [(code, instance, result["dc"]) for (code, instance), result in zip(cases, results)]

    def responses(self, folder, name, points):
        """fc, Q, peak gain and the DC of bp and lp at each (fc_code, q_code) of POINTS, in one ngspice run."""
        results = []
        for result in self.sweeps(folder, name, [{"fc_code": fc, "q_code": q} for fc, q in points], DC_NODES):
            fc, q, peak = bandpass.figures(result["frequency"], result["h"])
            results.append({"fc_mhz": fc / 1e6, "q": q, "peak_db": peak, "frequency": result["frequency"],
                            "gain_db": 20 * np.log10(np.abs(result["h"])), "dc": result["dc"]})
        return results

    def tone(self, folder, name, fc_code, q_code, amplitudes):
        """HD3 and gain of a 2 MHz tone at each differential amplitude (Vpp), in one ngspice run."""
        steps = []
        for index, amplitude in enumerate(amplitudes):
            if index:
                steps.append(f"alterparam amplitude = {amplitude}\nreset\n")
            steps.append(f"op\ntran {TONE_STEP:.7g} {TONE_STOP:.7g} 0 {TONE_STEP:.7g}\n"
                         f"linearize v(bpp) v(bpn) v(inp) v(inn)\nwrite {name}_{index}.raw v(bpp) v(bpn) v(inp) v(inn)\n")
        parameters = {"fc_code": fc_code, "q_code": q_code, "amplitude": amplitudes[0], "frequency": TONE}
        run(folder, name, self.deck(f"zarqbp {self.source} tone", parameters, "".join(steps)))
        results = []
        for index in range(len(amplitudes)):
            time, source, output = tone_record(Path(folder), f"{name}_{index}.raw")
            results.append({"hd3_dbc": spectrum.hd3_dbc(time, output, TONE, MEASURED_CYCLES),
                            "gain_db": spectrum.rms_gain_db(time, source, output, TONE, MEASURED_CYCLES)})
        return results

    def noise(self, folder, name, fc_code, q_code, start, stop, points_per_decade=50):
        """Input-referred noise density, the whole differential test signal on one leg as in the noise bench."""
        parameters = {"fc_code": fc_code, "q_code": q_code, "ac_p": 1, "ac_n": 0}
        control = f"op\nnoise v(bpp,bpn) vinp dec {points_per_decade} {start:g} {stop:g}\nsetplot previous\nwrite {name}.raw inoise_spectrum\n"
        run(folder, name, self.deck(f"zarqbp {self.source} noise", parameters, control))
        plot = plots(folder, f"{name}.raw")[-1]
        return plot["frequency"].real, np.abs(plot["inoise_spectrum"])


class Cascade(Section):
    """zarqbp4 at one corner, as ip/zarqbp4.spice wires it, on transistor or model sections.

    The cascade's reference copies and the first section's load are devices of the kit, so the
    model's deck reads the header as well.
    """

    bench = "cascade.spice"

    def definitions(self, shifted=False):
        top = super().definitions(shifted)
        if self.osdi:
            top = f".include {self.header}\n{top}"
        return top + cascade_subcircuit()

    def responses(self, folder, name, points):
        """Frequency and differential response at bp at each code set of POINTS, dicts of fca_code, qa_code,
        fcb_code and qb_code, in one ngspice run."""
        for point in points:
            if set(point) != {"fca_code", "qa_code", "fcb_code", "qb_code"}:
                raise ModelError(f"a cascade point sets {sorted(point)}, not the codes of both sections")
        return self.sweeps(folder, name, points, {"bp": ("v(bpp)", "v(bpn)"), "mid": ("v(xdut.midp)", "v(xdut.midn)")})


def in_band_noise_uvrms(frequency, density):
    """The noise row's figure, 1 to 4 MHz."""
    return 1e6 * noise.integrated_rms(frequency, density, 1e6, 4e6)

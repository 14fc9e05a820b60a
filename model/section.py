"""Decks of the whole section, either as transistors or as the compiled model, with the benches' source and load."""

from pathlib import Path

import numpy as np

from measure import bandpass, noise, spectrum
from measure.post import MEASURED_CYCLES, TONE, section_response, tone_record
from model import ModelError
from model.fit import MODEL_NAME
from model.spice import ROOT, plots, run, section_subcircuit

SWEEP = "dec 100 100k 100meg"
PORTS = "inp inn bpp bpn vcm iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 q0 q1 q2 q3 q4 vdd vss"
# 256 points a period, 12 periods to settle and 8 to measure, as the transistor benches
TONE_STEP = 1 / (256 * TONE)
TONE_STOP = 20 / TONE


def corner_parameters(header):
    """The header's .param lines, repeated after the benches' defaults so that the corner's values hold."""
    return "\n".join(line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")) + "\n"


class Section:
    """The section at one corner: transistors through signoff's header and netlist, or the fitted model."""

    def __init__(self, header, netlist=None, osdi=None, card=None):
        if (netlist is None) == (osdi is None):
            raise ModelError("a section is either the transistor netlist or the compiled model")
        self.header = Path(header)
        self.netlist = netlist
        self.osdi = osdi
        self.card = card
        self.source = "model" if osdi else "transistors"

    def deck(self, title, parameters, control):
        if self.osdi:
            top = f""".control
pre_osdi {self.osdi}
.endc
.include {self.card}
.subckt zarqbp {PORTS}
nsection {PORTS} {MODEL_NAME}
.ends zarqbp
"""
        else:
            top = f".include {self.header}\n.include {self.netlist}\n{section_subcircuit()}"
        settings = " ".join(f"{name}={value}" for name, value in parameters.items())
        return f"""{title}
{top}.include {ROOT / "benches" / "section.spice"}
.param {settings}
vsupply vdd 0 {{vdd}}
{corner_parameters(self.header)}
.control
set num_threads=1
{control}.endc
.end
"""

    def responses(self, folder, name, points):
        """fc, Q and peak gain at each (fc_code, q_code) of POINTS, in one ngspice run."""
        first = points[0]
        steps = []
        for index, (fc_code, q_code) in enumerate(points):
            if index:
                steps.append(f"alterparam fc_code = {fc_code}\nalterparam q_code = {q_code}\nreset\n")
            steps.append(f"op\nac {SWEEP}\nwrite {name}_{index}.raw v(bpp) v(bpn)\n")
        text = self.deck(f"zarqbp {self.source} response", {"fc_code": first[0], "q_code": first[1]}, "".join(steps))
        run(folder, name, text)
        results = []
        for index in range(len(points)):
            frequency, h = section_response(Path(folder), f"{name}_{index}.raw")
            fc, q, peak = bandpass.figures(frequency, h)
            results.append({"fc_mhz": fc / 1e6, "q": q, "peak_db": peak, "frequency": frequency, "gain_db": 20 * np.log10(np.abs(h))})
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


def in_band_noise_uvrms(frequency, density):
    """The noise row's figure, 1 to 4 MHz."""
    return 1e6 * noise.integrated_rms(frequency, density, 1e6, 4e6)

"""ngspice runs of the model's decks, each in its own folder with the settings that signoff uses."""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError, raw
from model import ModelError

ROOT = Path(__file__).resolve().parents[1]

# the simulator settings of signoff's own runs, so that block runs read the netlist alike
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|no convergence", re.IGNORECASE | re.MULTILINE)
TIMEOUT_SECONDS = 1800


def environment():
    """The header and netlist that signoff hands a command bench, which must both exist."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise ModelError(f"{key} is not set, so this must run as signoff's command bench")
        paths[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[key].is_file():
            raise ModelError(f"{key} names {paths[key]}, which does not exist")
    return paths


def run(folder, name, text):
    """Writes deck NAME.sp in FOLDER, runs it, and returns its log; any error or fallback fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck} ran past {TIMEOUT_SECONDS} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} on {deck}, see {log}")
    match = FAILURE.search(output)
    if match:
        raise ModelError(f"{deck}: ngspice reported '{match.group(0).strip()}', see {log}")
    if "transient op" in output.lower():
        raise ModelError(f"{deck}: an operating point converged only through the transient fallback")
    return output


def plots(folder, name):
    """Every plot of raw file NAME in FOLDER."""
    path = Path(folder) / name
    if not path.is_file():
        raise ModelError(f"{path} is missing, so its deck did not reach that analysis")
    try:
        return raw.read(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def subcircuit(name):
    """The subcircuit NAME of ip/NAME.spice without its includes, since the deck brings the cells."""
    path = ROOT / "ip" / f"{name}.spice"
    lines = path.read_text().splitlines()
    start = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} ")]
    end = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(start) != 1 or not end or end[-1] < start[0]:
        raise ModelError(f"ip/{name}.spice holds no single .subckt {name} ... .ends block")
    stop = next(i for i in end if i > start[0])
    return "\n".join(lines[start[0]:stop + 1]) + "\n"


def section_subcircuit():
    return subcircuit("zarqbp")


def cascade_subcircuit():
    return subcircuit("zarqbp4")


def codes():
    """The code constants of benches/codes.spice."""
    values = {}
    for line in (ROOT / "benches" / "codes.spice").read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\d+)", line):
                values[name] = int(value)
    missing = {"fc_2mhz", "fc_4mhz", "fc_top", "q_setting1", "q_setting2", "bp4_fc_upper", "bp4_fc_lower"} - values.keys()
    if missing:
        raise ModelError(f"benches/codes.spice lacks {sorted(missing)}")
    return values

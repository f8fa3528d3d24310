import os
import sys
import re
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FATAL = (
    "error",
    "aborted",
    "timestep too small",
    "simulation interrupted",
    "no such vector",
    "is not available",
    "failed",
    "singular matrix",
)


ROOT = Path(__file__).resolve().parent.parent

# SOLVER
# ngspice here solves with Sparse 1.3 unless a deck asks for KLU (kit notes). Every transient deck asks for KLU:
# on the extracted VCO core it takes about a third less CPU on the same time points with the same counts (design
# review finding 45). KLU breaks .noise, so no noise deck asks for it, and the DC and AC decks keep Sparse 1.3.
KLU = ".option klu"
BEHAVIOURAL = ROOT / "bench" / "behavioural"


class SimulationError(RuntimeError):
    pass


class Environment:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                   "SIGNOFF_CORNER") if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def preamble(self, *includes, behavioural=()):
        """Model header, the blocks' netlist and further includes.

        Blocks named in behavioural are taken out of the netlist and their
        stand-ins from bench/behavioural are included instead.
        """
        netlist = self.netlist
        if behavioural:
            netlist = self.folder / "cells_mixed.spice"
            netlist.write_text(drop_subcircuits(self.netlist.read_text(), behavioural))
            includes = tuple(includes) + tuple(BEHAVIOURAL / f"{name}.sp" for name in behavioural)
        lines = [f".include {self.header}", f".include {netlist}"]
        for item in includes:
            path = Path(item).resolve()
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
            lines.append(f".include {path}")
        return "\n".join(lines)


# VIEW
# signoff heads every cell of the netlist with a comment line, "* NAME" for a schematic and
# "* NAME, extracted by Magic" for a layout.
CELL_HEAD = re.compile(r"^\*\s*([A-Za-z_][A-Za-z0-9_]*)(,\s*extracted by Magic)?\s*$")


def extracted_cells(text, source="netlist"):
    """Names of the netlist's cells taken from their layouts, in the netlist's order."""
    lines = text.splitlines()
    extracted, cells = [], 0
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt" or len(words) < 2:
            continue
        cells += 1
        match = CELL_HEAD.match(lines[number - 1].strip()) if number else None
        if match is None or match.group(1).lower() != words[1].lower():
            raise SimulationError(f"{source}: the cell {words[1]} has no head line that says its view")
        if match.group(2):
            extracted.append(match.group(1))
    if not cells:
        raise SimulationError(f"{source} holds no cell")
    return extracted


def view(netlist):
    """The plant's view of a netlist: schematic, or the cells that were extracted."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"{netlist} is missing")
    cells = extracted_cells(netlist.read_text(errors="replace"), str(netlist))
    return "extracted " + " and ".join(cells) if cells else "schematic"


def drop_subcircuits(text, names):
    names = {name.lower() for name in names}
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if head == ".ends" and skipping:
            skipping = False
    return "\n".join(kept) + "\n"


# SUBCIRCUIT PARTS
DEVICE_NODES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cparasitic": 2, "cap_cmim": 2}


def subcircuit_part(path, name, ports, nodes, renamed=None, required=()):
    """Devices of a one-subcircuit file whose nodes, once renamed, all lie in nodes, as a subcircuit.

    A device left between the supplies alone carries nothing and is dropped.
    """
    path = Path(path)
    renamed = renamed or {}
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    devices = []
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith(("*", ".")):
            continue
        model = next((word for word in words[1:] if word in DEVICE_NODES), None)
        if model is None or words.index(model) != 1 + DEVICE_NODES[model]:
            raise MeasurementError(f"{path}: unread device line: {line.strip()}")
        count = DEVICE_NODES[model]
        connected = [renamed.get(node, node) for node in words[1:1 + count]]
        if set(connected) <= set(nodes) and not set(connected) <= {"vdd", "vss"}:
            devices.append(" ".join([words[0], *connected, *words[1 + count:]]))
    missing = [device for device in required if not any(line.split()[0] == device for line in devices)]
    if missing:
        raise MeasurementError(f"{path} holds no {', '.join(missing)}")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *devices, f".ends {name}"])


def run(deck, folder, name):
    """Run one ngspice deck in batch mode and return its printed figures and CPU time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    error_path = folder / f"{name}.err"
    deck_path.write_text(deck)
    # Warnings go to their own file: interleaved with the buffered figures, one split a printed line.
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=errors, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    check_log(text + "\n" + error_path.read_text(errors="replace"), log_path, returncode)
    cpu = usage.ru_utime + usage.ru_stime
    return parse_figures(text), cpu, text


def check_log(text, log_path, returncode):
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode}; see {log_path}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(("warning", "note")):
            continue
        if any(word in lowered for word in FATAL) and "errors" not in lowered:
            raise SimulationError(f"ngspice reported: {line.strip()} (see {log_path})")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_waveforms(path, names, minimum_points=100):
    """Read a wrdata file written with one time column and one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error
    if data.shape[1] != len(names) + 1 or data.shape[0] < minimum_points:
        raise MeasurementError(f"{path} does not hold the {len(names)} waveforms expected")
    columns = {"time": data[:, 0]}
    columns.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return columns


def bench_main(main, name):
    """Run a command bench, turning a failed simulation or measurement into exit status 1."""
    try:
        return main()
    except (SimulationError, MeasurementError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1

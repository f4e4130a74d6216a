# ============================================================================
# soa.py  Device terminal voltages of the regulator
# ============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import waveform

CELL      = "ldo"
INSTANCE  = "xdut"
TERMINALS = Path("benches/ldo/soa_terminals.txt")
NETLIST   = "cells.spice"
SCRIPT    = "benches/ldo/soa_terminals.py"

# Kit devices by subcircuit name, and the pins of each kind in netlist order
KIT = {
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "rhigh":        "resistor",
    "rppd":         "resistor",
    "rsil":         "resistor",
    "cap_cmim":     "capacitor",
}
PINS = {
    "nmos":      ("d", "g", "s", "b"),
    "pmos":      ("d", "g", "s", "b"),
    "resistor":  ("p", "n", "b"),
    "capacitor": ("p", "n"),
}

# Terminal pairs judged by each figure. The voltage across a resistor or a
# capacitor, end to end, is counted as its VDS.
GATE  = "vg_max_v"
DRAIN = "vds_max_v"
PAIRS = {
    "nmos":      ((GATE, "g", "s"), (GATE, "g", "d"), (DRAIN, "d", "s")),
    "pmos":      ((GATE, "g", "s"), (GATE, "g", "d"), (DRAIN, "d", "s")),
    "resistor":  ((DRAIN, "p", "n"),),
    "capacitor": ((DRAIN, "p", "n"),),
}

# Nets of the soa bench on the ports of xdut, where SENSE is tied to VOUT
PORTS  = {"VIN": "vin", "VOUT": "vout", "SENSE": "vout", "VREF": "vref", "VSS": "0"}
GROUND = "0"


class SoaError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: tuple

    def node(self, pin):
        return self.nodes[PINS[self.kind].index(pin)]


@dataclass(frozen=True)
class Analysis:
    name: str
    file: str
    scale: str
    start: float
    stop: float
    unit: str
    factor: float
    what: str


ANALYSES = (
    Analysis("dc",             "soa_dc.txt",      "i-sweep", 0.0, 10e-3,                  "mA", 1e3, "load"),
    Analysis("step",           "soa_step.txt",    "time",    0.0, waveform.STEP_STOP,    "us", 1e6, "time"),
    Analysis("startup",        "soa_startup.txt", "time",    0.0, waveform.STARTUP_STOP, "us", 1e6, "time"),
    Analysis("startup_late",   "soa_late.txt",    "time",    0.0, waveform.STARTUP_STOP, "us", 1e6, "time"),
    Analysis("startup_loaded", "soa_loaded.txt",  "time",    0.0, waveform.STARTUP_STOP, "us", 1e6, "time"),
)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def statements(text):
    """Lines of a netlist with continuations joined and comments dropped, with their numbers."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SoaError(f"line {number}: continuation without a line before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {stripped[1:]}")
            continue
        joined.append((number, stripped))
    return joined


def subcircuits(text):
    """Ports and instance lines of each .subckt; any other statement is an error."""
    cells = {}
    cell = None
    for number, line in statements(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and cell is None and len(tokens) > 1:
            cell = tokens[1]
            if cell in cells:
                raise SoaError(f"line {number}: {cell} is defined twice")
            cells[cell] = ([token for token in tokens[2:] if "=" not in token], [])
        elif keyword == ".ends" and cell is not None:
            cell = None
        elif keyword.startswith("x") and cell is not None:
            cells[cell][1].append((number, tokens))
        else:
            raise SoaError(f"line {number}: not read: {line}")
    if cell is not None:
        raise SoaError(f"{cell} has no .ends")
    return cells


def devices(text, top=CELL):
    """Every kit device below the top cell, by hierarchical name.

    Nodes are named as ngspice names them inside an instance xdut of the top
    cell, and nets on the top cell's ports keep the port's name.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise SoaError(f"the netlist holds no .subckt {top}")
    found = {}

    def walk(cell, path, nets, prefix, depth):
        if depth > len(cells):
            raise SoaError(f"{path} instantiates its own cell")
        for number, tokens in cells[cell][1]:
            words = [token for token in tokens if "=" not in token]
            if len(words) < 3:
                raise SoaError(f"line {number}: not read: {' '.join(tokens)}")
            name, pins, model = words[0], words[1:-1], words[-1]
            local = [GROUND if pin == GROUND else nets.get(pin.lower(), f"{prefix}{pin.lower()}") for pin in pins]
            where = f"{path}{name}"
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(pins):
                    raise SoaError(f"line {number}: {where} has {len(pins)} pins, {model} has {len(ports)}")
                inner = dict(zip((port.lower() for port in ports), local))
                walk(model, f"{where}.", inner, f"{prefix}{name.lower()}.", depth + 1)
            elif model in KIT:
                kind = KIT[model]
                if len(pins) != len(PINS[kind]):
                    raise SoaError(f"line {number}: {where} has {len(pins)} pins, {model} has {len(PINS[kind])}")
                found[where] = Device(where, kind, tuple(local))
            else:
                raise SoaError(f"line {number}: {where} is of {model}, neither a cell nor a known kit device")

    ports = {port.lower(): port for port in cells[top][0]}
    walk(top, "", ports, f"{INSTANCE}.", 0)
    if not found:
        raise SoaError(f"{top} holds no device")
    return found


# ----------------------------------------------------------------------------
# Terminal list
# ----------------------------------------------------------------------------

def write_terminals(found, source):
    table = [[device.name, device.kind, *(f"{pin}={node}" for pin, node in zip(PINS[device.kind], device.nodes))]
             for device in found.values()]
    widths = [max(len(row[k]) for row in table if k < len(row)) for k in range(max(map(len, table)))]
    rows = ["  ".join(field.ljust(width) for field, width in zip(row, widths)).rstrip() for row in table]
    head = [
        f"# Generated by {SCRIPT} from {source}, do not edit",
        f"# Nodes as ngspice names them inside {INSTANCE}, ports of {CELL} by their own names",
    ]
    return "\n".join(head + rows) + "\n"


def read_terminals(path):
    path = Path(path)
    if not path.is_file():
        raise SoaError(f"{path}: no terminal list")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) < 2 or fields[1] not in PINS:
            raise SoaError(f"{path}, line {number}: not a device: {line.strip()!r}")
        name, kind = fields[:2]
        pins = [field.partition("=") for field in fields[2:]]
        if [pin for pin, _, _ in pins] != list(PINS[kind]) or not all(sign and node for _, sign, node in pins):
            raise SoaError(f"{path}, line {number}: a {kind} needs {' '.join(PINS[kind])}: {line.strip()!r}")
        if name in found:
            raise SoaError(f"{path}, line {number}: {name} is listed twice")
        found[name] = Device(name, kind, tuple(node for _, _, node in pins))
    if not found:
        raise SoaError(f"{path}: lists no device")
    return found


def differences(listed, drawn):
    """Devices that the list lacks, holds in excess or gives other terminals than the netlist."""
    lines = [f"{name}: in the netlist, not in the list" for name in drawn if name not in listed]
    lines += [f"{name}: in the list, not in the netlist" for name in listed if name not in drawn]
    lines += [f"{name}: listed as {listed[name].kind} {' '.join(listed[name].nodes)}, "
              f"drawn as {drawn[name].kind} {' '.join(drawn[name].nodes)}"
              for name in drawn if name in listed and listed[name] != drawn[name]]
    return lines


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read(path, analysis):
    """Columns of one wrdata file of the soa deck, by vector name."""
    try:
        columns = waveform.read(path, analysis.scale)
    except waveform.WaveformError as error:
        raise SoaError(str(error))
    scale = columns[analysis.scale]
    span = analysis.stop - analysis.start
    if abs(scale[0] - analysis.start) > 1e-9 * span or scale[-1] < analysis.stop - 1e-9 * span:
        raise SoaError(f"{path}: {analysis.scale} runs from {scale[0]:.4g} to {scale[-1]:.4g}, "
                       f"not {analysis.start:.4g} to {analysis.stop:.4g}")
    return columns


def voltage(columns, node):
    """Voltage of a listed node, with the ports of xdut read on the bench's nets."""
    net = PORTS.get(node, node)
    if net == GROUND:
        return np.zeros(len(next(iter(columns.values()))))
    try:
        return columns[f"v({net})"]
    except KeyError:
        raise SoaError(f"no column v({net}) for node {node}")


def across(device, columns):
    """Magnitude of each judged pair of terminals over the analysis: (figure, label, values)."""
    return [(figure, f"|V({first},{second})|",
             np.abs(voltage(columns, device.node(first)) - voltage(columns, device.node(second))))
            for figure, first, second in PAIRS[device.kind]]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    pair: str
    analysis: Analysis
    at: float

    def where(self):
        place = f"{self.analysis.what} {self.at * self.analysis.factor:.4g} {self.analysis.unit}"
        return f"{self.value:.4f} V as {self.pair} of {self.device} in {self.analysis.name} at {place}"


def worst(found, runs):
    """Largest gate and drain voltage over every device and run; runs are (Analysis, columns)."""
    figures = {}
    for analysis, columns in runs:
        scale = columns[analysis.scale]
        for device in found.values():
            for figure, pair, values in across(device, columns):
                k = int(np.argmax(values))
                if figure not in figures or values[k] > figures[figure].value:
                    figures[figure] = Worst(float(values[k]), device.name, pair, analysis, float(scale[k]))
    missing = [figure for figure in (GATE, DRAIN) if figure not in figures]
    if missing:
        raise SoaError(f"no pair gives {' or '.join(missing)}")
    return figures


def measure(folder, terminals=TERMINALS):
    """Worst figures of a run folder, whose netlist (cells.spice, as signoff writes it) must match the list."""
    found = read_terminals(terminals)
    netlist = Path(folder) / NETLIST
    if not netlist.is_file():
        raise SoaError(f"{netlist}: no netlist of the run to hold the terminal list to")
    stale = differences(found, devices(netlist.read_text()))
    if stale:
        raise SoaError(f"{terminals} does not match the run's netlist: " + "; ".join(stale))
    runs = [(analysis, read(Path(folder) / analysis.file, analysis)) for analysis in ANALYSES]
    return worst(found, runs)


# ----------------------------------------------------------------------------
# Post script of the soa bench
# ----------------------------------------------------------------------------

def main(arguments=None, folder=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1:
        print("usage: python -m welt.soa [TERMINAL_LIST]", file=sys.stderr)
        return 2
    terminals = Path(arguments[0]) if arguments else TERMINALS
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder, terminals)
    except SoaError as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    for name in (GATE, DRAIN):
        print(f"{name} = {figures[name].value:.6g}")
    for name in (GATE, DRAIN):
        print(f"soa: {name} is {figures[name].where()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

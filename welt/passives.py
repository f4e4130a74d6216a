# ============================================================================
# passives.py  rhigh, rppd and MIM values per corner
# ============================================================================

import functools
import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice
from .tables import FOLDER, TableError, kit_digest, workers

FORMAT = 2
RHIGH_WIDTH = 0.5e-6
RHIGH_LENGTHS = (20e-6, 100e-6)
RESISTORS = ("rhigh", "rppd")
MIM_SIDES = (10e-6, 30e-6)
BIAS = 0.1
FREQUENCY = 1e6

MODEL_FILES = ("cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib")
SECTIONS = {"": "typ", "wcs": "wcs", "bcs": "bcs"}
VALUES = tuple(f"{kind}_{value}" for kind in RESISTORS
               for value in ("ohm_per_m", "fixed_ohm", "cap_f_per_m", "cap_fixed_f")) + ("mim_f_per_m2", "mim_f_per_m")
FIGURES = tuple(f"{kind}_{value}{k}" for kind in RESISTORS for value in ("r", "c") for k in (1, 2)) + ("mim_c1", "mim_c2")


@functools.cache
def models_fingerprint():
    models = ngspice.models()
    files = [models / name for name in MODEL_FILES]
    files.append(ngspice.kit_root() / "libs.tech/ngspice/osdi/r3_cmc.osdi")
    return kit_digest(files)


def libraries(corner):
    try:
        return [f"cornerRES.lib res_{SECTIONS[corner.res]}", f"cornerCAP.lib cap_{SECTIONS[corner.cap]}"]
    except KeyError:
        raise TableError(f"corner {corner.name} names res {corner.res!r} and cap {corner.cap!r};"
                         f" known are {', '.join(repr(key) for key in SECTIONS)}")


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def _micro(value):
    return f"{value * 1e6:.6g}u"


def deck(corner):
    width = _micro(RHIGH_WIDTH)
    lines = [f"* welt passives at {corner.name}"]
    lines += [f".lib {library}" for library in libraries(corner)]
    lines.append(f".temp {corner.temp:.6g}")

    # Each resistor for DC, then both ends tied for the capacitance to bn
    for kind in RESISTORS:
        for k, length in enumerate(RHIGH_LENGTHS, 1):
            lines += [f"vdc{kind}{k} dc{kind}{k} 0 dc {BIAS:.6g}",
                      f"xdc{kind}{k} dc{kind}{k} 0 0 {kind} w={width} l={_micro(length)}",
                      f"vac{kind}{k} ac{kind}{k} 0 dc 0 ac 1",
                      f"xac{kind}{k} ac{kind}{k} ac{kind}{k} 0 {kind} w={width} l={_micro(length)}"]

    # MIM squares
    for k, side in enumerate(MIM_SIDES, 1):
        lines += [f"vmim{k} mim{k} 0 dc 0 ac 1",
                  f"xmim{k} mim{k} 0 cap_cmim w={_micro(side)} l={_micro(side)}"]

    pairs = range(1, len(RHIGH_LENGTHS) + 1)
    squares = range(1, len(MIM_SIDES) + 1)
    omega = f"(2*pi*{FREQUENCY:.6g})"
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"let {kind}_r{k} = -{BIAS:.6g}/i(vdc{kind}{k})" for kind in RESISTORS for k in pairs]
    lines.append("print " + " ".join(f"{kind}_r{k}" for kind in RESISTORS for k in pairs))
    lines.append(f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}")
    lines += [f"let {kind}_c{k} = -imag(i(vac{kind}{k}))/{omega}" for kind in RESISTORS for k in pairs]
    lines += [f"let mim_c{k} = -imag(i(vmim{k}))/{omega}" for k in squares]
    lines.append("print " + " ".join([f"{kind}_c{k}" for kind in RESISTORS for k in pairs]
                                     + [f"mim_c{k}" for k in squares]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures(output, names):
    try:
        found = ngspice.figures(output, names)
    except ngspice.NgspiceError as error:
        raise TableError(str(error))
    bad = [name for name in names if not math.isfinite(found[name]) or found[name] <= 0]
    if bad:
        raise TableError(f"figures not finite and positive: {', '.join(f'{name} = {found[name]}' for name in bad)}")
    return found


def _line(x, y):
    slope = (y[1] - y[0]) / (x[1] - x[0])
    return slope, y[0] - slope * x[0]


def measure(corner, folder):
    """rhigh, rppd and MIM values of one corner, in SI units."""
    try:
        found = figures(ngspice.run(deck(corner), folder, timeout=600), FIGURES)
    except (TableError, ngspice.NgspiceError) as error:
        raise TableError(f"passives at {corner.name}, run folder {folder}: {error}")
    fitted = []
    for kind in RESISTORS:
        fitted += _line(RHIGH_LENGTHS, [found[f"{kind}_r1"], found[f"{kind}_r2"]])
        fitted += _line(RHIGH_LENGTHS, [found[f"{kind}_c1"], found[f"{kind}_c2"]])

    # A square of side s gives C / s = area term * s + 4 * edge term
    area, edge = _line(MIM_SIDES, [found[f"mim_c{k}"] / side for k, side in enumerate(MIM_SIDES, 1)])
    values = dict(zip(VALUES, (*fitted, area, edge / 4)))
    bad = [name for name, value in values.items() if not value > 0]
    if bad:
        raise TableError(f"passives at {corner.name}, run folder {folder}: not positive:"
                         f" {', '.join(f'{name} = {values[name]}' for name in bad)}")
    return values


# ----------------------------------------------------------------------------
# Build and loading
# ----------------------------------------------------------------------------

def path_of(folder, corner_name):
    return Path(folder) / f"passives.{corner_name}.json"


def settings():
    return {
        "rhigh_width_m": RHIGH_WIDTH,
        "rhigh_lengths_m": list(RHIGH_LENGTHS),
        "mim_sides_m": list(MIM_SIDES),
        "bias_v": BIAS,
        "frequency_hz": FREQUENCY,
        "kit": ngspice.KIT,
        "models_sha256": models_fingerprint(),
        "simulator": ngspice.version(),
    }


def build(corner_list, folder=FOLDER, progress=print):
    folder = Path(folder)
    fixed = settings()
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, min(workers(), len(corner_list)))) as pool:
        runs = [pool.submit(measure, corner, folder / "runs" / f"passives.{corner.name}") for corner in corner_list]
        results = [run.result() for run in runs]
    written = []
    for corner, values in zip(corner_list, results):
        record = {
            "format": FORMAT,
            "corner": {"name": corner.name, "process": corner.process, "temp": corner.temp,
                       "res": corner.res, "cap": corner.cap},
            "libraries": libraries(corner),
            **fixed,
            "values": values,
        }
        path = path_of(folder, corner.name)
        partial = path.with_suffix(".partial")
        partial.write_text(json.dumps(record, indent=1) + "\n")
        os.replace(partial, path)
        written.append(path)
        progress(f"passives: {corner.name:<12s} rhigh {values['rhigh_ohm_per_m'] * 1e-6:7.1f} ohm/um"
                 f"  rppd {values['rppd_ohm_per_m'] * 1e-6:6.1f} ohm/um"
                 f"  MIM {values['mim_f_per_m2'] * 1e3:6.4f} fF/um2")
    progress(f"passives: {len(written)} files in {folder}, {time.monotonic() - started:.1f} s")
    return written


def load(corner_name, folder=FOLDER):
    path = path_of(folder, corner_name)
    if not path.is_file():
        raise TableError(f"no passive values {path}; build it with 'welt tables'")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path} is not readable JSON: {type(error).__name__}: {error}")
    if not isinstance(record, dict):
        raise TableError(f"{path} does not hold a JSON object")
    if record.get("format") != FORMAT:
        raise TableError(f"{path}: format {record.get('format')!r}, expected {FORMAT}")
    corner = record.get("corner")
    if not isinstance(corner, dict) or corner.get("name") != corner_name:
        raise TableError(f"{path} holds corner {corner!r}, expected {corner_name}")

    # Values
    values = record.get("values")
    if not isinstance(values, dict):
        raise TableError(f"{path} holds no values")
    missing = [name for name in VALUES if name not in values]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    for name in VALUES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TableError(f"{path}: {name} is not a number ({value!r})")
        if not math.isfinite(value) or value <= 0:
            raise TableError(f"{path}: {name} = {value} is not finite and positive")

    # Stale settings
    stale = [f"{key} {record.get(key)!r}, now {wanted!r}" for key, wanted in settings().items()
             if record.get(key) != wanted]
    if stale:
        raise TableError(f"{path} was built for other settings ({'; '.join(stale)}); rebuild it with 'welt tables'")
    return {name: float(values[name]) for name in VALUES}

# ============================================================================
# compare.py  Loop model held to the schematic's loop bench
# ============================================================================

import csv
import hashlib
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path, PurePosixPath

import numpy as np

from . import design, loop, spec
from .ngspice import NgspiceError
from . import tables as table_module

NAME       = "ldo"
ROW        = "phase_margin"
AXES       = ("cload", "iload")
FIGURES    = ("pm_deg", "ugf_hz")
AGREEMENT  = "welt:agreement"
LIMIT      = 0.20

REPORT     = Path("build/signoff/ldo")
NETLIST    = Path("build/netlist/ldo.spice")
OUT        = Path("build/compare/schematic.csv")
PENDING    = Path("signoff/pending")

REPORT_KEYS   = ("version", "name", "top", "verdict", "release", "not_run", "figures", "checks")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["corner", "iload_a", "cload_f", "pm_welt_deg", "pm_ngspice_deg", "ugf_welt_hz",
                 "ugf_ngspice_hz", "pm_deviation_pct", "ugf_deviation_pct", "outside"]

# Printed lines are read the way signoff reads them: a name, '=', a number
# (a complex one only with a zero imaginary part) and at most the key=value
# pairs that a measure adds.
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
VALUE   = re.compile(rf"({NUMBER})(?:,-?0\.0*e\+00)?")
TAIL    = re.compile(r"(?:\s+\w+\s*=\s*\S+)*\s*")

# values.csv and run.log hold the same number to eleven digits
SAME = 1e-9

# A bench may print a figure twice, once from meas (seven digits) and once
# from print. Repeats that agree to meas's digits are one figure, and the
# last one is kept.
REPEAT = 1e-6


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    iload: float
    cload: float

    def text(self):
        return f"{self.corner} cload={self.cload:g} iload={self.iload:g}"


@dataclass
class Measured:
    where: list
    pm_deg: np.ndarray
    ugf_hz: np.ndarray


# ----------------------------------------------------------------------------
# Grid of the row
# ----------------------------------------------------------------------------

def row_grid(limits=spec.LIMITS, row=ROW):
    """Bench of the row and its points, corner by corner, in the order of the limits."""
    rows = spec.rows(limits)
    if row not in rows:
        raise CompareError(f"{limits} has no row {row}")
    bench, _, figure = rows[row].figure.partition(".")
    if not bench or figure != "pm_deg":
        raise CompareError(f"row {row} measures {rows[row].figure}, not BENCH.pm_deg")
    at = rows[row].at
    if sorted(at) != sorted(AXES):
        raise CompareError(f"row {row} is taken at {', '.join(sorted(at)) or 'no at-values'}, not at cload and iload")

    names = [corner.name for corner in spec.corners(limits)]
    chosen = _row_corners(limits, row) or names
    unknown = [name for name in chosen if name not in names]
    if unknown:
        raise CompareError(f"row {row} names corner {', '.join(unknown)}, which {limits} lacks")
    points = [Point(name, iload, cload) for name in chosen for iload in at["iload"] for cload in at["cload"]]
    return bench, points


def _row_corners(limits, row):
    data = tomllib.loads(Path(limits).read_text())
    item = next(item for item in data["spec"] if item.get("name") == row)
    chosen = item.get("corners", [])
    if not isinstance(chosen, list) or not all(isinstance(name, str) for name in chosen):
        raise CompareError(f"{limits}: row {row} has corners that are not a list of names")
    return chosen


# ----------------------------------------------------------------------------
# Sign-off folder
# ----------------------------------------------------------------------------

def read_signoff(folder, netlist, bench, points, kind="schematic", row=ROW):
    """ngspice's figures at every point, from report.json, values.csv and each run.log."""
    folder = Path(folder)
    _report(folder / "report.json", netlist, kind, row)
    values = folder / "spec" / "values.csv"
    found = _values(values, points, kind, row)

    missing = [point for point in points if point not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise CompareError(f"{values} lacks {row} at {missing[0].text()}{more}")

    where, margins, frequencies = [], [], []
    for point in points:
        text, value = found[point]

        # signoff names a run's folder after its point, with spaces and '=' as '_'
        log = folder / "spec" / bench / text.replace(" ", "_").replace("=", "_") / "run.log"
        printed = _printed(log)
        if not math.isclose(printed["pm_deg"], value, rel_tol=SAME, abs_tol=1e-12):
            raise CompareError(f"{log} gives pm_deg = {printed['pm_deg']:.10g}, but {values} gives {value:.10g}"
                               f" at {text}")
        if not math.isfinite(printed["ugf_hz"]):
            raise CompareError(f"{log} gives ugf_hz = {printed['ugf_hz']}")
        where.append(text)
        margins.append(value)
        frequencies.append(printed["ugf_hz"])
    return Measured(where, np.array(margins), np.array(frequencies))


def _report(path, netlist, kind, row):
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"no sign-off report {path}; run signoff first")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CompareError(f"{path} is unreadable ({error})")
    if not isinstance(report, dict):
        raise CompareError(f"{path} holds no report")
    lacking = [key for key in REPORT_KEYS if key not in report]
    if lacking:
        raise CompareError(f"{path} is not a whole sign-off report (no {', '.join(lacking)})")
    if report.get("name") != NAME:
        raise CompareError(f"{path} is the report of {report.get('name')!r}, not {NAME}")

    try:
        items = report["checks"]["spec"]["items"]
        item = next(item for item in items if item.get("name") == f"{row}/{kind}")
    except (KeyError, TypeError, AttributeError, StopIteration):
        raise CompareError(f"{path} has no spec item {row}/{kind}")
    if item.get("status") not in ("pass", "fail"):
        raise CompareError(f"{path}: spec item {row}/{kind} is {item.get('status')!r}: {item.get('text', '')}")

    netlist = Path(netlist)
    try:
        built = netlist.stat().st_mtime
        judged = netlist.read_bytes()
    except OSError:
        raise CompareError(f"no netlist {netlist}, so the age of {path} cannot be judged")
    if path.stat().st_mtime < built:
        raise CompareError(f"{path} is older than {netlist}; run signoff again")

    # A netlist that signoff hashed must still be the same file, whatever its time stamp
    inputs = report.get("inputs")
    key = str(PurePosixPath(netlist))
    if isinstance(inputs, dict) and key in inputs:
        if hashlib.sha256(judged).hexdigest() != inputs[key]:
            raise CompareError(f"{path} judged another {netlist} than the one there now; run signoff again")


def _values(path, points, kind, row):
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise CompareError(f"no values file {path}")
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CompareError(f"{path} is unreadable ({error})")
    if not lines or lines[0] != VALUE_COLUMNS:
        raise CompareError(f"{path} does not start with the columns {','.join(VALUE_COLUMNS)}")

    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise CompareError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        name, text, value, _, netlist = fields
        if name != row:
            continue
        if netlist != kind:
            raise CompareError(f"{path}, line {number}: {row} on the {netlist or 'unnamed'} netlist, not the {kind}")
        point = _point(text, points, f"{path}, line {number}")
        try:
            figure = float(value)
        except ValueError:
            raise CompareError(f"{path}, line {number}: {row} is {value!r}, not a number")
        if not math.isfinite(figure):
            raise CompareError(f"{path}, line {number}: {row} is {value} at {text}")
        if point in found:
            raise CompareError(f"{path}, line {number}: {row} at {text} is given twice")
        found[point] = (text, figure)
    return found


def _point(text, points, place):
    corner, *pairs = text.split() or [""]
    at = {}
    for pair in pairs:
        key, equals, value = pair.partition("=")
        if not equals or key in at:
            raise CompareError(f"{place}: cannot read the point {text!r}")
        try:
            at[key] = spec.number(value)
        except spec.SpecError:
            raise CompareError(f"{place}: cannot read the point {text!r}")
    if sorted(at) != sorted(AXES):
        raise CompareError(f"{place}: the point {text!r} is not given by cload and iload")
    for point in points:
        if (point.corner == corner and math.isclose(point.iload, at["iload"], rel_tol=SAME)
                and math.isclose(point.cload, at["cload"], rel_tol=SAME)):
            return point
    raise CompareError(f"{place}: {text} is not a point of the row's grid")


def _printed(path):
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise CompareError(f"no run log {path}")
    except OSError as error:
        raise CompareError(f"{path} is unreadable ({error})")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PRINTED.match(line)
        if not match or match[1].lower() not in FIGURES:
            continue
        name = match[1].lower()
        value = VALUE.fullmatch(match[2])
        if not value or not TAIL.fullmatch(match[3]):
            raise CompareError(f"{path}, line {number}: cannot read {line.strip()!r}")
        figure = float(value[1])
        if name in found and not math.isclose(found[name], figure, rel_tol=REPEAT, abs_tol=1e-12):
            raise CompareError(f"{path}, line {number}: {name} is printed twice, as {found[name]:.10g}"
                               f" and {figure:.10g}")
        found[name] = figure
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CompareError(f"{path} prints no {' and no '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def predicted(description, points, result):
    """Welt's pm_deg and ugf_hz of the first design at the row's points."""
    grid = description.grid
    names = [corner.name for corner in grid.corners]
    shape = (len(names), grid.loads.size, grid.cloads.size)
    figures = []
    for figure in FIGURES:
        if figure not in result:
            raise CompareError(f"the loop model gave no figure {figure}")
        values = np.asarray(result[figure], dtype=float)
        if values.ndim != 4 or values.shape[1:] != shape or values.shape[0] < 1:
            raise CompareError(f"the loop model's {figure} has shape {values.shape}, not (designs,) + {shape}")
        figures.append(values[0])

    margins, frequencies = [], []
    for point in points:
        if point.corner not in names:
            raise CompareError(f"{description.path} has no corner {point.corner}")
        c = names.index(point.corner)
        l = np.flatnonzero(np.isclose(grid.loads, point.iload, rtol=SAME, atol=0.0))
        k = np.flatnonzero(np.isclose(grid.cloads, point.cload, rtol=SAME, atol=0.0))
        if not l.size or not k.size:
            raise CompareError(f"{description.path} has no grid point at {point.iload:g} A and {point.cload:g} F")
        margins.append(figures[0][c, l[0], k[0]])
        frequencies.append(figures[1][c, l[0], k[0]])
    return np.array(margins), np.array(frequencies)


def deviation(welt, ngspice):
    """welt/ngspice - 1; NaN or infinite where either is undecided or ngspice is zero."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.asarray(welt, dtype=float) / np.asarray(ngspice, dtype=float) - 1.0


def outside(*deviations):
    """Points past the limit for any figure; an undecided deviation is outside."""
    return np.any([~(np.abs(value) <= LIMIT) for value in deviations], axis=0)


def worst(deviations):
    """Index of the largest |deviation|; an undecided point is worst of all."""
    values = np.abs(np.asarray(deviations, dtype=float))
    if not values.size:
        raise CompareError("no point to compare")
    undecided = np.flatnonzero(~np.isfinite(values))
    if undecided.size:
        return int(undecided[0])
    return int(np.argmax(values))


def write_table(path, points, measured, welt_pm, welt_ugf, pm_deviation, ugf_deviation, missed):
    """The table of every point, put in place of an earlier one only once it is whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for j, point in enumerate(points):
            writer.writerow([point.corner, f"{point.iload:g}", f"{point.cload:g}",
                             _figure(welt_pm[j]), _figure(measured.pm_deg[j]),
                             _figure(welt_ugf[j]), _figure(measured.ugf_hz[j]),
                             _percent(pm_deviation[j]), _percent(ugf_deviation[j]),
                             "yes" if missed[j] else "no"])
    os.replace(partial, path)


def _kept(path):
    """Note for an error that a table of an earlier comparison stays in place."""
    return f"; {path} is left from an earlier comparison and does not hold this one" if Path(path).exists() else ""


def _figure(value):
    return f"{value:.10g}"


def _percent(value):
    return f"{100 * value:.3f}" if np.isfinite(value) else "nan"


def pending_keys(path):
    path = Path(path)
    if not path.exists():
        return set()
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path} is unreadable ({error})")
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def configure(parser):
    parser.add_argument("--schematic", action="store_true",
                        help="hold the loop model to the loop bench run on the schematic")
    parser.add_argument("--report", type=Path, default=REPORT, metavar="FOLDER",
                        help="sign-off folder holding report.json and spec/")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="netlist that the report judged")
    parser.add_argument("--out", type=Path, default=OUT, help="table of every point")
    parser.add_argument("--pending", type=Path, default=PENDING, help="pending list of open items")
    parser.add_argument("--design", type=Path, default=design.DESCRIPTION)
    parser.add_argument("--limits", type=Path, default=spec.LIMITS)
    parser.add_argument("--tables", type=Path, default=table_module.FOLDER)


def command(args, prediction=None):
    """Compare and report; prediction stands in for the loop model's result when given."""
    if not args.schematic:
        raise SystemExit("welt: compare needs --schematic, the only comparison built so far")

    try:
        description = design.read(args.design, args.limits)
        bench, points = row_grid(args.limits)
        measured = read_signoff(args.report, args.netlist, bench, points)
        if prediction is None:
            prediction = loop.evaluate(description, folder=args.tables)
        welt_pm, welt_ugf = predicted(description, points, prediction)
        open_keys = pending_keys(args.pending)
    except (CompareError, design.DesignError, spec.SpecError, table_module.TableError, loop.LoopError,
            NgspiceError) as error:
        raise SystemExit(f"welt: {error}{_kept(args.out)}")

    pm_deviation = deviation(welt_pm, measured.pm_deg)
    ugf_deviation = deviation(welt_ugf, measured.ugf_hz)
    missed = outside(pm_deviation, ugf_deviation)
    write_table(args.out, points, measured, welt_pm, welt_ugf, pm_deviation, ugf_deviation, missed)

    corners = len(dict.fromkeys(point.corner for point in points))
    print(f"welt compare: {ROW} on the schematic, {len(points)} points at {corners} corners")
    print(f"{'figure':<8s} {'worst':>10s} {'welt':>12s} {'ngspice':>12s}  where")
    for figure, welt, ngspice, deviations in (("pm_deg", welt_pm, measured.pm_deg, pm_deviation),
                                                ("ugf_hz", welt_ugf, measured.ugf_hz, ugf_deviation)):
        j = worst(deviations)
        shown = f"{100 * deviations[j]:+.1f} %" if np.isfinite(deviations[j]) else "--"
        print(f"{figure:<8s} {shown:>10s} {welt[j]:12.4g} {ngspice[j]:12.4g}  {measured.where[j]}")

    count = int(missed.sum())
    print(f"{count} of {len(points)} points outside {LIMIT * 100:.0f} %, table in {args.out}")
    if not count:
        return 0
    # the whole row or its schematic item opens the schematic points; the extracted item does not
    listed = [key for key in (AGREEMENT, f"{AGREEMENT}:schematic") if key in open_keys]
    if listed:
        print(f"OPEN: {count} of {len(points)} points outside {LIMIT * 100:.0f} %, listed under {listed[0]}")
        return 0
    raise SystemExit(f"welt: {count} of {len(points)} points outside {LIMIT * 100:.0f} % of ngspice;"
                     f" see {args.out}")

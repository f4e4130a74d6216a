# ============================================================================
# tablecheck.py  Table lookups against direct ngspice operating points
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, tables

SEED = 20261224
POINTS = 50
QUANTITIES = ("id", "gm", "gds")
MEDIAN_LIMIT = {"id": 0.02, "gm": 0.02}

# Lowest current density at which a device is counted as conducting (A/m,
# equal to uA/um); below it the drain current is femtoamperes of leakage.
CONDUCTING = 1e-4
PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class CheckError(RuntimeError):
    pass


@dataclass
class Points:
    length: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray


def draw(dev, count=POINTS, seed=SEED):
    """Biases spread over the whole table, off its grid; magnitudes.

    Lengths come from the table's list, which is all a lookup accepts.
    """
    rng = np.random.default_rng([seed, list(tables.DEVICES).index(dev.name)])
    return Points(length=rng.choice(np.array(dev.lengths), count),
                  vgs=rng.uniform(dev.vgs[0], dev.vgs[-1], count),
                  vds=rng.uniform(dev.vds[0], dev.vds[-1], count),
                  vsb=rng.uniform(dev.vsb[0], dev.vsb[-1], count))


def deck(dev, corner, points):
    p = dev.polarity
    lines = [f"* welt table check {dev.name} at {corner.name}",
             f".lib {dev.library} mos_{corner.process}",
             f".temp {corner.temp:.6g}"]
    for k in range(points.length.size):
        lines += [f"vd{k} d{k} 0 {p * points.vds[k]:.9g}",
                  f"vg{k} g{k} 0 {p * points.vgs[k]:.9g}",
                  f"vb{k} b{k} 0 {-p * points.vsb[k]:.9g}",
                  f"x{k} d{k} g{k} 0 b{k} {dev.name} w={tables.WIDTH * 1e6:.6g}u "
                  f"l={points.length[k] * 1e6:.9g}u ng=1"]
    lines += [".control", "set num_threads=1", "op"]
    for k in range(points.length.size):
        lines.append(f"print i(vd{k}) @n.x{k}.n{dev.name}[gm] @n.x{k}.n{dev.name}[gds]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_op(output, dev, count):
    """Drain current (into the drain), gm and gds of each instance from ngspice's print lines."""
    printed = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match and (match.group(1).startswith("i(vd") or match.group(1).startswith("@n.x")):
            try:
                printed[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise CheckError(f"unparsed value in ngspice output: {line.strip()!r}")
    result = {name: np.empty(count) for name in QUANTITIES}
    for k in range(count):
        keys = {"id": f"i(vd{k})", "gm": f"@n.x{k}.n{dev.name}[gm]", "gds": f"@n.x{k}.n{dev.name}[gds]"}
        for name, key in keys.items():
            if key not in printed:
                raise CheckError(f"ngspice printed no {key}")
            result[name][k] = printed[key]
    result["id"] = -result["id"]
    return result


def predict(table, points):
    dev = table.device
    p = dev.polarity
    found = table.lookup_many(points.length, p * points.vds, p * points.vsb, vgs=p * points.vgs)
    if not np.all(found["valid"]):
        raise CheckError(f"{dev.name}: drawn points fall outside the table")
    channel = np.abs(found["id_w"]) * tables.WIDTH
    return {"id": (found["id_w"] + found["ileak_w"]) * tables.WIDTH,
            "gm": found["gm_id"] * channel, "gds": found["gds_id"] * channel}


def errors(predicted, simulated):
    """Relative error of each quantity at each point; a sign error counts in full."""
    result = {}
    for name in QUANTITIES:
        reference = np.asarray(simulated[name], dtype=float)
        value = np.asarray(predicted[name], dtype=float)
        if reference.shape != value.shape or reference.size == 0:
            raise CheckError(f"{name}: {value.size} predicted against {reference.size} simulated points")
        if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(value))):
            raise CheckError(f"{name}: values that are not finite")
        if np.any(reference == 0):
            raise CheckError(f"{name}: a simulated value of zero leaves the relative error undefined")
        result[name] = np.abs(value - reference) / np.abs(reference)
    return result


def summary(error, conducting=None):
    """Median and worst relative error per quantity, with the worst point's index.

    With a mask of conducting points, the worst among them is given too.
    """
    rows = {}
    for name in QUANTITIES:
        values = np.asarray(error[name], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise CheckError(f"{name}: no errors to summarise")
        worst = int(np.argmax(values))
        rows[name] = {"median": float(np.median(values)), "worst": float(values[worst]), "at": worst}
        if conducting is not None:
            mask = np.asarray(conducting, dtype=bool)
            if mask.shape != values.shape or not mask.any():
                raise CheckError(f"{name}: no conducting points among {values.size}")
            on = np.flatnonzero(mask)
            worst = int(on[np.argmax(values[on])])
            rows[name].update(worst_conducting=float(values[worst]), at_conducting=worst)
    return rows


def misses(rows, limits=MEDIAN_LIMIT):
    return [f"{name} median {rows[name]['median'] * 100:.2f} % over {limit * 100:.0f} %"
            for name, limit in limits.items() if rows[name]["median"] > limit]


def check(device_name, corner, folder=tables.FOLDER, count=POINTS, seed=SEED):
    dev = tables.device(device_name)
    table = tables.load(device_name, corner.name, folder)
    points = draw(dev, count, seed)
    run = Path(folder) / "check" / f"{dev.name}.{corner.name}"
    try:
        output = ngspice.run(deck(dev, corner, points), run)
    except ngspice.NgspiceError as error:
        raise CheckError(str(error))
    simulated = read_op(output, dev, count)
    predicted = predict(table, points)
    error = errors(predicted, simulated)
    write_points(run / "points.csv", dev, points, predicted, simulated, error)
    conducting = np.abs(simulated["id"]) / tables.WIDTH >= CONDUCTING
    return summary(error, conducting), points


def write_points(path, dev, points, predicted, simulated, error):
    p = dev.polarity
    head = "l_um,vgs_v,vds_v,vsb_v," + ",".join(f"{name}_table,{name}_ngspice,{name}_error"
                                                for name in QUANTITIES)
    lines = [head]
    for k in range(points.length.size):
        cells = [f"{points.length[k] * 1e6:.5f}", f"{p * points.vgs[k]:.5f}",
                 f"{p * points.vds[k]:.5f}", f"{p * points.vsb[k] + 0.0:.5f}"]
        for name in QUANTITIES:
            cells += [f"{predicted[name][k]:.6e}", f"{simulated[name][k]:.6e}", f"{error[name][k]:.5f}"]
        lines.append(",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")

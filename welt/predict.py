# ============================================================================
# predict.py  Loop model figures against the rows, tables and plots
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spec

PHASE_MARGIN_GATE = "phase_margin_gate"
TOLERANCE = 1e-9


@dataclass(frozen=True)
class Check:
    name: str
    figure: str
    sense: str
    limit: float
    axes: tuple
    loads: tuple = ()
    cloads: tuple = ()
    stretch: bool = False
    supplies: tuple = ()


@dataclass
class Outcome:
    check: Check
    applies: np.ndarray
    miss: np.ndarray
    worst: float
    where: tuple


# ----------------------------------------------------------------------------
# Checks of the model's figures
# ----------------------------------------------------------------------------

def checks(description, rows):
    """Rows the loop model predicts, and the project's own limits."""
    fixed = description.fixed
    try:
        margin, supply, fall = rows["phase_margin"], rows["psrr_100k"], rows["undershoot"]
        found = [
            Check("phase_margin", "pm_deg", "min", margin.low, ("load", "cload"),
                  margin.at["iload"], margin.at["cload"]),
            Check(PHASE_MARGIN_GATE, "pm_deg_gate", "min", margin.low, ("load", "cload"),
                  margin.at["iload"], margin.at["cload"]),
            Check("psrr_100k", "psrr_100k_db", "min", supply.low, ("load", "cload"),
                  supply.at["iload"], supply.at["cload"]),
            Check("psrr_10m", "psrr_10m_db", "min", rows["psrr_10m"].low, ("load", "cload"),
                  rows["psrr_10m"].at["iload"], rows["psrr_10m"].at["cload"], stretch=True),
            Check("quiescent_current", "iq_ua", "max", rows["quiescent_current"].high, ("vdd",),
                  supplies=rows["quiescent_current"].at["vdd"]),
            Check("undershoot", "undershoot_mv", "max", fall.high, ("step_cload",), (), fall.at["cload"]),
            Check("load_regulation", "load_reg_mv", "max", rows["load_regulation"].high, ()),
        ]
    except KeyError as error:
        raise spec.SpecError(f"the limits lack row or point {error}")
    found += [
        Check("headroom", "headroom_v", "min", 0.0, ("load",)),
        Check("gate_voltage", "gate_drive_v", "max", fixed["gate_limit"], ("step_cload",)),
        Check("gate_current", "gate_current_na", "max", fixed["gate_current_limit"] * 1e9, ()),
        Check("gate_shift", "gate_shift_mv", "max", fixed["gate_shift_limit"] * 1e3, ()),
        Check("path_rest", "path_rest_ua", "max", fixed["path_rest_limit"] * 1e6, ("vdd",),
              supplies=(max(description.grid.quiescent_vdd),)),
    ]
    return found


def _applies(check, description, shape):
    grid = description.grid
    mask = np.ones(shape, bool)
    for k, axis in enumerate(check.axes, start=2):
        if axis == "load" and check.loads:
            keep = _within(grid.loads, check.loads)
        elif axis == "cload" and check.cloads:
            keep = _within(grid.cloads, check.cloads)
        elif axis == "step_cload" and check.cloads:
            keep = _within(np.asarray(grid.step_cloads), check.cloads)
        elif axis == "vdd" and check.supplies:
            keep = np.isclose(np.asarray(grid.quiescent_vdd)[:, None], np.asarray(check.supplies)[None, :],
                              rtol=TOLERANCE, atol=0.0).any(axis=1)
        else:
            continue
        index = [None] * len(shape)
        index[k] = slice(None)
        mask = mask & keep[tuple(index)]
    return mask


def _within(values, points):
    low, high = min(points), max(points)
    span = TOLERANCE * max(abs(high), 1e-30)
    return (values >= low - span) & (values <= high + span)


def judge(result, description, rows):
    """Outcome of every check for every design; a NaN figure is a miss."""
    outcomes = []
    for check in checks(description, rows):
        if check.figure not in result:
            raise KeyError(f"the loop model gave no figure {check.figure}")
        values = np.asarray(result[check.figure], dtype=float)
        applies = _applies(check, description, values.shape)
        if check.sense == "min":
            miss = applies & ~(values >= check.limit)
        elif check.sense == "max":
            miss = applies & ~(values <= check.limit)
        else:
            raise ValueError(f"check {check.name} has sense {check.sense}, neither min nor max")
        index, value = worst(values, check.sense, applies)
        outcomes.append(Outcome(check, applies, miss, value, index))
    return outcomes


def worst(values, sense, applies=None):
    """Index and value of the worst point; an undecided (NaN) point is worst of all."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense} is neither min nor max")
    values = np.asarray(values, dtype=float)
    applies = np.ones(values.shape, bool) if applies is None else np.broadcast_to(applies, values.shape)
    if not applies.any():
        raise ValueError("no point to judge")
    undecided = applies & ~np.isfinite(values)
    if undecided.any():
        flat = int(np.flatnonzero(undecided)[0])
        return np.unravel_index(flat, values.shape), float("nan")
    if sense == "min":
        flat = int(np.argmin(np.where(applies, values, np.inf)))
    else:
        flat = int(np.argmax(np.where(applies, values, -np.inf)))
    return np.unravel_index(flat, values.shape), float(values.flat[flat])


def feasible(outcomes, stretch=False):
    """Designs without a miss on any binding check (and stretch ones if asked)."""
    misses = [np.any(outcome.miss.reshape(outcome.miss.shape[0], -1), axis=1)
              for outcome in outcomes if stretch or not outcome.check.stretch]
    return ~np.any(np.stack(misses), axis=0)


# ----------------------------------------------------------------------------
# Text report
# ----------------------------------------------------------------------------

def _number(value, width, digits):
    if not np.isfinite(value):
        return f"{'--':>{width}s}"
    return f"{value:{width}.{digits}f}"


def _si(value, unit):
    for scale, prefix in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if value >= scale:
            return f"{value / scale:g}{prefix}{unit}"
    return f"0{unit}" if value == 0 else f"{value:g}{unit}"


def report(result, description, outcomes, design=0):
    grid = description.grid
    missed = {outcome.check.figure: outcome.miss[design] for outcome in outcomes}
    lines = []
    header_loads = f"{'load':>6s}"
    cloads = "/".join(_si(value, "F") for value in grid.cloads)
    for c, corner in enumerate(grid.corners):
        lines.append(f"{corner.name}: VIN {corner.vdd:g} V, {corner.temp:g} C; columns per load capacitance "
                     f"{cloads}; * misses a limit")
        lines.append(f"{header_loads}  {'pm_deg':^31s}  {'ugf_MHz':^31s}  {'pm_gate_deg':^31s}"
                     f"  {'psrr100k':>8s} {'psrr10m':>8s} {'gain_db':>8s} {'vout_mV':>8s} {'room_mV':>8s}")
        for l, load in enumerate(grid.loads):
            cells = [f"{_si(load, 'A'):>6s}"]
            for figure, scale, digits in (("pm_deg", 1, 1), ("ugf_hz", 1e-6, 2), ("pm_deg_gate", 1, 1)):
                row = []
                for k in range(grid.cloads.size):
                    mark = "*" if figure in missed and missed[figure][c, l, k] else " "
                    row.append(_number(result[figure][design, c, l, k] * scale, 6, digits) + mark)
                cells.append(" ".join(row))
            for figure in ("psrr_100k_db", "psrr_10m_db"):
                values = result[figure][design, c, l]
                low = np.nan if np.any(np.isnan(values)) else values.min()
                mark = "*" if np.any(missed[figure][c, l]) else " "
                cells.append(_number(low, 7, 1) + mark)
            cells.append(_number(np.min(result["gain_db"][design, c, l]), 8, 1))
            cells.append(_number(result["vout_dc"][design, c, l] * 1e3, 8, 1))
            mark = "*" if missed["headroom_v"][c, l] else " "
            cells.append(_number(result["headroom_v"][design, c, l] * 1e3, 7, 0) + mark)
            lines.append("  ".join(cells))
        quiescent = ", ".join(f"{_number(result['iq_ua'][design, c, v], 0, 2).strip()} uA at {vdd:g} V"
                              + ("*" if missed["iq_ua"][c, v] else "")
                              for v, vdd in enumerate(grid.quiescent_vdd))
        falls = ", ".join(f"{_number(result['undershoot_mv'][design, c, k], 0, 1).strip()} mV at "
                          f"{_si(cload, 'F')}" + ("*" if missed["undershoot_mv"][c, k] else "")
                          for k, cload in enumerate(grid.step_cloads))
        lines.append(f"  quiescent {quiescent}; load regulation "
                     f"{_number(result['load_reg_mv'][design, c], 0, 2).strip()} mV"
                     + ("*" if missed["load_reg_mv"][c] else "") + f"; undershoot {falls}")
        lines.append(f"  Ib1 {result['ib1'][design, c, 0] * 1e6:.2f} uA; VREF window "
                     f"{np.max(result['vref_low'][design, c]):.3f} V to {np.min(result['vref_high'][design, c]):.3f} V;"
                     f" largest gate drive {_number(np.max(result['gate_drive_v'][design, c]), 0, 2).strip()} V")
        rests = ", ".join(f"{_number(result['path_rest_ua'][design, c, v], 0, 2).strip()} uA at {vdd:g} V"
                          for v, vdd in enumerate(grid.quiescent_vdd))
        lines.append(f"  load-step path at rest {rests}; its net current into the gate at no load "
                     f"{_number(result['gate_current_na'][design, c], 0, 3).strip()} nA"
                     + ("*" if missed["gate_current_na"][c] else "")
                     + f", over the load sweep up to {_number(result['gate_current_sweep_na'][design, c], 0, 3).strip()}"
                     f" nA, moving VOUT by up to {_number(result['gate_shift_mv'][design, c], 0, 3).strip()} mV"
                     + ("*" if missed["gate_shift_mv"][c] else ""))
        triode = [_si(load, "A") for load, flag in zip(grid.loads, result["mo_triode"][design, c]) if flag]
        lines.append(f"  Mo in triode at {', '.join(triode)}" if triode else "  Mo in saturation at every load")
        lines.append("")

    lines.append(f"{'check':<20s} {'limit':>10s} {'worst':>10s}  {'where':<40s} {'misses':>6s}")
    for outcome in outcomes:
        check = outcome.check
        where = _where(description, check, outcome.where)
        bound = f"{'>=' if check.sense == 'min' else '<='} {check.limit:g}"
        count = int(outcome.miss[design].sum())
        total = int(outcome.applies[design].sum())
        note = " (stretch)" if check.stretch else ""
        lines.append(f"{check.name:<20s} {bound:>10s} {_number(outcome.worst, 10, 2)}  {where:<40s}"
                     f" {count:>3d}/{total:<3d}{note}")
    return "\n".join(lines)


def _where(description, check, index):
    grid = description.grid
    parts = [grid.corners[index[1]].name]
    for axis, position in zip(check.axes, index[2:]):
        if axis == "load":
            parts.append(_si(grid.loads[position], "A"))
        elif axis == "cload":
            parts.append(_si(grid.cloads[position], "F"))
        elif axis == "step_cload":
            parts.append(_si(grid.step_cloads[position], "F"))
        elif axis == "vdd":
            parts.append(f"{grid.quiescent_vdd[position]:g} V")
    return ", ".join(parts)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot(result, description, folder, margin, design=0, command="welt predict"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = description.grid
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loads = grid.loads > 0
    written = []
    for c, corner in enumerate(grid.corners):
        figure, axes = plt.subplots(1, 2, figsize=(10, 4), constrained_layout=True)
        for k, cload in enumerate(grid.cloads):
            label = f"{_si(cload, 'F')}"
            axes[0].semilogx(grid.loads[loads], result["pm_deg"][design, c, loads, k], marker="o", label=label)
            axes[1].loglog(grid.loads[loads], result["ugf_hz"][design, c, loads, k], marker="o", label=label)
        axes[0].axhline(margin, color="black", linewidth=0.8, linestyle="--")
        axes[0].set_ylabel("phase margin (deg)")
        axes[1].set_ylabel("unity-gain frequency (Hz)")
        for axis in axes:
            axis.set_xlabel("load current (A)")
            axis.grid(True, which="both", alpha=0.3)
        axes[0].legend(title="load capacitance", fontsize=8)
        figure.suptitle(f"Loop broken at SENSE, {corner.name} (VIN {corner.vdd:g} V, {corner.temp:g} C)")
        path = folder / f"loop_{corner.name}.png"
        figure.savefig(path, dpi=80, metadata={"Software": None, "Description": f"Generated by {command}"})
        plt.close(figure)
        written.append(path)
    return written

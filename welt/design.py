# ============================================================================
# design.py  Loop model input: grid, fixed choices, sizes
# ============================================================================

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spec

DESCRIPTION = Path("design/ldo/welt.toml")


class DesignError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sizes and their ranges
# ----------------------------------------------------------------------------

# name: (unit, least, greatest, whole number)
SIZES = {
    "mo_fingers":          ("",   100,    4000,   True),
    "ms_fingers":          ("",   1,      64,     True),
    "load_fingers":        ("",   1,      200,    True),
    "pair_w":              ("m",  2e-6,   2000e-6, False),
    "pair_l":              ("m",  0.45e-6, 5e-6,  False),
    "buffer_w":            ("m",  1e-6,   500e-6, False),
    "buffer_l":            ("m",  0.45e-6, 5e-6,  False),
    "unit_w":              ("m",  1e-6,   100e-6, False),
    "unit_l":              ("m",  0.45e-6, 5e-6,  False),
    "sense_units":         ("",   1,      64,     True),
    "tail_units":          ("",   1,      128,    True),
    "buffer_units":        ("",   0,      128,    True),
    "mirror_w":            ("m",  1e-6,   200e-6, False),
    "mirror_l":            ("m",  0.4e-6, 5e-6,   False),
    "bias_w":              ("m",  1e-6,   100e-6, False),
    "bias_l":              ("m",  0.45e-6, 5e-6,  False),
    "bias_r_length":       ("m",  5e-6,   5000e-6, False),
    "bias_ratio":          ("",   2,      64,     True),
    "source_w":            ("m",  1e-6,   400e-6, False),
    "source_l":            ("m",  0.5e-6, 5e-6,   False),
    "load_source_ratio":   ("",   0,      1,      False),
    "source_replica_ratio": ("",  0.05,   1,      False),
    "bleed_ratio":         ("",   0,      32,     False),
    "tail_bias_ratio":     ("",   0,      16,     False),
    "buffer_bias_ratio":   ("",   0,      16,     False),
    "sink_w":              ("m",  1e-6,   400e-6, False),
    "sink_l":              ("m",  0.45e-6, 5e-6,  False),
    "divider_top_length":  ("m",  10e-6,  5000e-6, False),
    "divider_bottom_length": ("m", 10e-6, 5000e-6, False),
    "vref":                ("V",  0.5,    1.2,    False),
    "cc_side":             ("m",  0,      80e-6,  False),
    "cx_side":             ("m",  0,      60e-6,  False),
    "gate_cap_side":       ("m",  0,      80e-6,  False),
    "law_ref_units":       ("",   0,      200,    False),
    "law_clip_ratio":      ("",   0,      20,     False),
    "law_offset_ratio":    ("",   0,      20,     False),
    "law_fade_units":      ("",   0,      64,     False),
    "law_copy":            ("",   0,      2000,   False),
    "law_supply_share":    ("",   0,      4,      False),
    "law_tail_ratio":      ("",   0,      100,    False),
    "law_gate_ratio":      ("",   0,      100,    False),
    "law_gain":            ("",   0.1,    20,     False),
    "law_lag":             ("s",  0,      10e-9,  False),
    "law_limit":           ("A",  1e-6,   2e-3,   False),
    "fast_cd_side":        ("m",  0,      80e-6,  False),
    "fast_couple_side":    ("m",  0,      80e-6,  False),
    "fast_gain_units":     ("",   1,      256,    True),
    "fast_out_units":      ("",   1,      64,     True),
    "cff_side":            ("m",  0,      40e-6,  False),
    "cb_side":             ("m",  0,      60e-6,  False),
    "boost_in_w":          ("m",  1e-6,   100e-6, False),
    "boost_in_l":          ("m",  0.4e-6, 5e-6,   False),
    "boost_gain_p":        ("",   1,      32,     True),
    "boost_out_w":         ("m",  1e-6,   100e-6, False),
    "boost_out_l":         ("m",  0.45e-6, 5e-6,  False),
    "boost_gain_n":        ("",   1,      64,     True),
    "boost_idle_ratio":    ("",   0,      4,      False),
    "dip_cap_side":        ("m",  0,      60e-6,  False),
    "dip_bias_cap_side":   ("m",  0,      60e-6,  False),
    "dip_sink_ratio":      ("",   0,      4,      False),
    "dip_detector_w":      ("m",  0.3e-6, 100e-6, False),
    "dip_detector_l":      ("m",  0.45e-6, 5e-6,  False),
    "dip_load_ratio":      ("",   0,      4,      False),
    "dip_diode_w":         ("m",  0.3e-6, 20e-6,  False),
    "dip_diode_l":         ("m",  0.4e-6, 5e-6,   False),
    "dip_copy":            ("",   1,      64,     True),
    "dip_limit_ratio":     ("",   0,      64,     False),
    "dip_cascode_w":       ("m",  0.3e-6, 100e-6, False),
    "dip_bleed_ratio":     ("",   0,      4,      False),
    "dip_keeper_ratio":    ("",   0,      1,      False),
    "dip_reset_w":         ("m",  0,      20e-6,  False),
    "dip_mirror_w":        ("m",  0.3e-6, 20e-6,  False),
    "dip_mirror_l":        ("m",  0.45e-6, 5e-6,  False),
    "dip_gain":            ("",   1,      64,     True),
    "clamp_stack":         ("",   1,      8,      True),
    "clamp_w":             ("m",  1e-6,   500e-6, False),
    "clamp_l":             ("m",  0.4e-6, 5e-6,   False),
}

FIXED = {
    "vout":             ("V",  1.0,     1.4),
    "pass_finger_w":    ("m",  1e-6,    10e-6),
    "pass_l":           ("m",  0.4e-6,  2e-6),
    "buffer_source_v":  ("V",  0.05,    0.6),
    "replica_drop":     ("V",  0.01,    0.6),
    "reference_branches": ("", 1,       4),
    "startup_rest":     ("A",  0,       2e-6),
    "saturation_margin": ("V", 0,       0.3),
    "gate_limit":       ("V",  1.0,     3.6),
    "gate_current_limit": ("A", 0,      1e-6),
    "gate_shift_limit": ("V",  0,       5e-3),
    "path_rest_limit":  ("A",  0,       10e-6),
}

TABLES = ("grid", "fixed", "sizes")
GRID_KEYS = ("loads", "cloads", "corners", "quiescent_vdd", "step_from", "step_to", "step_ramp", "step_cloads")

COMPENSATIONS = ("buffer", "miller", "none")
LOAD_STEPS = ("boost", "dip_tail", "dip_gate", "law")
BIAS_RESISTORS = ("rhigh", "rppd")
CHOICES = ("compensation", "load_step", "bias_resistor")


@dataclass
class Grid:
    loads: np.ndarray
    cloads: np.ndarray
    corners: list
    quiescent_vdd: tuple
    step_from: float
    step_to: float
    step_ramp: float
    step_cloads: tuple


@dataclass
class Description:
    grid: Grid
    fixed: dict
    sizes: dict
    compensation: str = "buffer"
    path: Path = field(default=DESCRIPTION)
    load_step: str = "boost"

    def batch(self, **changes):
        """Sizes as one-element arrays, with named sizes replaced."""
        sizes = {name: np.atleast_1d(np.asarray(value, dtype=float)) for name, value in self.sizes.items()}
        for name, value in changes.items():
            if name not in SIZES:
                raise DesignError(f"no size {name}")
            sizes[name] = np.atleast_1d(np.asarray(value, dtype=float))
        count = max(value.size for value in sizes.values())
        return {name: np.broadcast_to(value, (count,)).copy() for name, value in sizes.items()}


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path=DESCRIPTION, limits=spec.LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"no description file {path}")
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: {error}")

    for section in TABLES:
        if not isinstance(data.get(section), dict):
            raise DesignError(f"{path}: no [{section}] table")
    unknown = sorted(set(data) - set(TABLES))
    if unknown:
        raise DesignError(f"{path}: unknown table or key {', '.join(unknown)}; known are {', '.join(TABLES)}")
    grid = _grid(data["grid"], path, limits)
    fixed = _numbers({key: value for key, value in data["fixed"].items() if key not in CHOICES},
                     FIXED, path, "fixed")
    sizes = _numbers(data["sizes"], SIZES, path, "sizes")
    try:
        check_sizes(sizes)
    except DesignError as error:
        raise DesignError(f"{path}: {error}")
    compensation = data["fixed"].get("compensation", "buffer")
    if compensation not in COMPENSATIONS:
        raise DesignError(f"{path}: fixed.compensation is {compensation!r}, not one of {', '.join(COMPENSATIONS)}")
    load_step = data["fixed"].get("load_step", "boost")
    if load_step not in LOAD_STEPS:
        raise DesignError(f"{path}: fixed.load_step is {load_step!r}, not one of {', '.join(LOAD_STEPS)}")
    bias_resistor = data["fixed"].get("bias_resistor", "rhigh")
    if bias_resistor not in BIAS_RESISTORS:
        raise DesignError(f"{path}: fixed.bias_resistor is {bias_resistor!r}, not one of {', '.join(BIAS_RESISTORS)}")
    fixed.update(compensation=compensation, load_step=load_step, bias_resistor=bias_resistor)
    return Description(grid, fixed, sizes, compensation, path, load_step)


def check_sizes(sizes):
    """Arrays of sizes against their ranges; raises on the first size outside."""
    for name, (_, low, high, whole) in SIZES.items():
        if name not in sizes:
            raise DesignError(f"size {name} missing")
        value = np.asarray(sizes[name], dtype=float)
        if not np.all(np.isfinite(value)) or np.any(value < low) or np.any(value > high):
            raise DesignError(f"size {name} outside {low:g} to {high:g}")
        if whole and np.any(value != np.round(value)):
            raise DesignError(f"size {name} must be a whole number")


def _numbers(table, known, path, section):
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise DesignError(f"{path}: unknown {section} {', '.join(unknown)}")
    values = {}
    for name, limits in known.items():
        low, high = limits[1], limits[2]
        if name not in table:
            raise DesignError(f"{path}: {section}.{name} missing")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{path}: {section}.{name} is not a number: {value!r}")
        if not low <= value <= high:
            raise DesignError(f"{path}: {section}.{name} = {value:g} outside {low:g} to {high:g}")
        values[name] = float(value)
    return values


def _list(table, key, path):
    value = table.get(key)
    if not isinstance(value, list) or not value:
        raise DesignError(f"{path}: grid.{key} must be a list of numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or item < 0:
            raise DesignError(f"{path}: grid.{key} holds {item!r}, not a number of at least 0")
    return [float(item) for item in value]


def _grid(table, path, limits):
    unknown = sorted(set(table) - set(GRID_KEYS))
    if unknown:
        raise DesignError(f"{path}: unknown grid {', '.join(unknown)}")
    loads = _list(table, "loads", path)
    cloads = _list(table, "cloads", path)
    if loads != sorted(set(loads)) or cloads != sorted(set(cloads)):
        raise DesignError(f"{path}: grid.loads and grid.cloads must rise")
    if loads[0] != 0:
        raise DesignError(f"{path}: grid.loads must start at no load")
    names = table.get("corners")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise DesignError(f"{path}: grid.corners must be a list of corner names")
    try:
        known = {corner.name: corner for corner in spec.corners(limits)}
    except spec.SpecError as error:
        raise DesignError(str(error))
    missing = [name for name in names if name not in known]
    if missing:
        raise DesignError(f"{path}: grid.corners names {', '.join(missing)}, which {limits} lacks")
    quiescent = _list(table, "quiescent_vdd", path)
    step_from = _list(table, "step_from", path)
    step_to = _list(table, "step_to", path)
    ramp = _list(table, "step_ramp", path)
    step_cloads = _list(table, "step_cloads", path)
    for item in step_from + step_to:
        if item not in loads:
            raise DesignError(f"{path}: step load {item:g} A is not in grid.loads")
    if len(step_from) != 1 or len(step_to) != 1 or len(ramp) != 1 or ramp[0] <= 0:
        raise DesignError(f"{path}: grid.step_from, step_to and step_ramp take one value each")
    return Grid(np.array(loads), np.array(cloads), [known[name] for name in names], tuple(quiescent),
                step_from[0], step_to[0], ramp[0], tuple(step_cloads))

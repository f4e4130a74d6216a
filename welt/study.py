# ============================================================================
# study.py  Compensation and grid studies of the loop model
# ============================================================================

import dataclasses
import time
from pathlib import Path

import numpy as np

from . import design, loop, transient

MILLER_SIDES = np.array([10e-6, 20e-6, 30e-6, 40e-6, 45e-6, 50e-6, 58e-6])
ONE_POINT_SIDES = np.arange(10e-6, 46e-6, 2e-6)
BOOST_RATIOS = np.array([0.0003, 0.001, 0.003, 0.01])
MARGIN = 45.0
# The compensation, feed-forward, one-point and boost studies are of the starting design
STARTING_PATH = "boost"


def _index(values, value):
    found = np.flatnonzero(np.isclose(values, value, rtol=1e-9, atol=0.0))
    if found.size != 1:
        raise loop.LoopError(f"the grid holds no point at {value:g}")
    return int(found[0])


def _corner(description, name):
    names = [corner.name for corner in description.grid.corners]
    if name not in names:
        raise loop.LoopError(f"the grid holds no corner {name}")
    return names.index(name)


def _capacitance(model, corner, sides):
    return loop._mim(model[corner]["passives"], np.asarray(sides, dtype=float))


def miller_versus_buffer(description, model, corner="tt_nom", load=50e-6, cload=100e-12, sides=MILLER_SIDES):
    """Phase margin and PSRR at 100 kHz of both compensations over a range of Cc."""
    c = _corner(description, corner)
    l = _index(description.grid.loads, load)
    k = _index(description.grid.cloads, cload)
    rows = []
    for compensation in ("buffer", "miller"):
        result = loop.evaluate(description, sizes=description.batch(cc_side=sides), model=model,
                               compensation=compensation, load_step=STARTING_PATH)
        for j, side in enumerate(sides):
            rows.append({"compensation": compensation, "cc_side": side,
                         "pm_deg": result["pm_deg"][j, c, l, k],
                         "psrr_100k_db": result["psrr_100k_db"][j, c, l, k],
                         "pm_deg_gate": result["pm_deg_gate"][j, c, l, k]})
    capacitance = _capacitance(model, corner, sides)
    for row in rows:
        row["cc"] = float(capacitance[list(sides).index(row["cc_side"])])
    return rows


def feedforward(description, model, load=10e-3):
    """Phase margin at one load without and with the feed-forward capacitor."""
    l = _index(description.grid.loads, load)
    sides = np.array([0.0, description.sizes["cff_side"]])
    result = loop.evaluate(description, sizes=description.batch(cff_side=sides), model=model,
                           load_step=STARTING_PATH)
    return {"cff_side": sides, "pm_deg": result["pm_deg"][:, :, l, :],
            "fb_pole_hz": result["fb_pole_hz"][:, :, l], "ff_zero_hz": result["ff_zero_hz"][:, :, l]}


def one_point(description, model, corner="tt_nom", load=10e-3, cload=100e-12, sides=ONE_POINT_SIDES):
    """Least Cc that gives 45 degrees at one point, and its margins over the grid."""
    c = _corner(description, corner)
    l = _index(description.grid.loads, load)
    k = _index(description.grid.cloads, cload)
    result = loop.evaluate(description, sizes=description.batch(cc_side=sides), model=model,
                           load_step=STARTING_PATH)
    at_point = result["pm_deg"][:, c, l, k]
    meeting = np.flatnonzero(at_point >= MARGIN)
    if meeting.size == 0:
        raise loop.LoopError(f"no Cc in the range meets {MARGIN:g} degrees at the point")
    j = int(meeting[0])
    margins = result["pm_deg"][j]
    rated = description.grid.loads > 0
    least = np.nanmin(margins[:, rated])
    where = np.unravel_index(np.nanargmin(np.where(rated[None, :, None], margins, np.inf)), margins.shape)
    return {"cc_side": float(sides[j]), "cc": float(_capacitance(model, corner, [sides[j]])[0]),
            "pm_point": float(at_point[j]), "pm_least": float(least),
            "where": (description.grid.corners[where[0]].name, float(description.grid.loads[where[1]]),
                      float(description.grid.cloads[where[2]])),
            "pm_deg": margins}


def boost_idle(description, model, corner="tt_nom", load=50e-6, cload=100e-12, ratios=BOOST_RATIOS):
    """Margin, PSRR and undershoot against the idle current of the boost."""
    c = _corner(description, corner)
    l = _index(description.grid.loads, load)
    k = _index(description.grid.cloads, cload)
    step = _index(np.asarray(description.grid.step_cloads, dtype=float), cload)
    result = transient.evaluate(description, sizes=description.batch(boost_idle_ratio=ratios), model=model,
                                load_step=STARTING_PATH)
    ratios = np.asarray(ratios, dtype=float)
    # the rest current is the copy of the bias unit at its own drain, not the ratio times Ib1
    idle = np.concatenate([block[c]["boost_idle"][:, l] for block in result["ops"]])
    return {"ratio": ratios, "idle_a": idle, "pm_deg": result["pm_deg"][:, c, l, k],
            "pm_deg_gate": result["pm_deg_gate"][:, c, l, k], "psrr_100k_db": result["psrr_100k_db"][:, c, l, k],
            "undershoot_mv": result["undershoot_mv"][:, c, step]}


# ----------------------------------------------------------------------------
# Load-step paths
# ----------------------------------------------------------------------------

SPENT_RATIOS = np.geomspace(0.0003, 0.03, 11)


def path_candidates(description, model):
    """The load-step paths of the study, each a name, a kind and its changed sizes."""
    ratio = spent_boost(description, model)
    return [("starting boost", "boost", {}),
            ("boost at its largest rest", "boost", {"boost_idle_ratio": ratio}),
            ("dip onto the gate", "dip_gate", {}),
            ("dip onto the tail", "dip_tail", {})]


def spent_boost(description, model, corner="ff_hot_max"):
    """Largest idle ratio of the boost that balances at every corner and rests within the path's share."""
    rest = description.fixed["path_rest_limit"]
    c = _corner(description, corner)
    result = loop.evaluate(description, sizes=description.batch(boost_idle_ratio=SPENT_RATIOS), model=model,
                           load_step=STARTING_PATH)
    found = result["path_rest_ua"][:, c, int(np.argmax(description.grid.quiescent_vdd))] * 1e-6
    balanced = np.all(result["valid"], axis=(1, 2))
    usable = np.flatnonzero(balanced & (found <= rest))
    if usable.size == 0:
        raise loop.LoopError(f"no boost idle ratio from {SPENT_RATIOS[0]:g} to {SPENT_RATIOS[-1]:g} balances")
    return float(SPENT_RATIOS[usable[-1]])


def load_step_paths(description, model, candidates=None, corner="ff_hot_max", load=50e-6, least=50e-6):
    """Undershoot, PSRR, gate margin, quiescent current and gate current of each candidate path."""
    candidates = candidates or path_candidates(description, model)
    grid = description.grid
    c = _corner(description, corner)
    l = _index(grid.loads, load)
    top = int(np.argmax(grid.quiescent_vdd))
    rows = []
    for name, kind, changes in candidates:
        result = transient.evaluate(description, sizes=description.batch(**changes), model=model, load_step=kind)
        falls = result["undershoot_mv"][0]
        margins = result["pm_deg_gate"][0][:, grid.loads >= least]
        rows.append({"name": name, "kind": kind, "changes": changes,
                     "undershoot_mv": [float(np.max(falls[:, k])) for k in range(len(grid.step_cloads))],
                     "undershoot_corner": [grid.corners[int(np.argmax(falls[:, k]))].name
                                           for k in range(len(grid.step_cloads))],
                     "psrr_100k_db": float(np.min(result["psrr_100k_db"][0][:, l])),
                     "pm_gate_deg": float(np.min(margins)),
                     "iq_ua": float(result["iq_ua"][0, c, top]),
                     "path_rest_ua": float(result["path_rest_ua"][0, c, top]),
                     "gate_current_na": float(np.max(result["gate_current_na"][0])),
                     "peak_ua": [float(np.max(result["path_peak_ua"][0][:, k]))
                                 for k in range(len(grid.step_cloads))]})
    return rows


# ----------------------------------------------------------------------------
# No-load remedies
# ----------------------------------------------------------------------------

# The first revision's bias, mirror load and inner loop, against which the remedies are set
FIRST_REVISION = ({"tail_bias_ratio": 1.0, "tail_units": 10, "load_fingers": 9, "buffer_units": 4,
                   "load_source_ratio": 0.0, "bleed_ratio": 0.0, "bias_r_length": 18e-6, "cx_side": 0.0,
                   "sink_w": 20e-6, "sink_l": 1e-6, "dip_bleed_ratio": 0.6},
                  {"bias_resistor": "rhigh", "replica_drop": 0.066})


FIRST_STEP_CLOADS = (0.0, 100e-12)


def first_revision(description):
    """The description with the first revision's sizes and choices, the design of the earlier studies.

    Its ramp runs at the first revision's load capacitances, 0 and 100 pF, as its records do.
    """
    sizes, fixed = FIRST_REVISION
    grid = dataclasses.replace(description.grid, step_cloads=FIRST_STEP_CLOADS)
    return dataclasses.replace(description, grid=grid, sizes={**description.sizes, **sizes},
                               fixed={**description.fixed, **fixed})


# The second revision: the dip detector on the tail, no law path, the fixed sinks of the buffer and
# of the dip detector as copies of the 20/1 bias unit, and the bleeder at 0.6 Ib1
SECOND_REVISION = ({"law_ref_units": 0, "law_clip_ratio": 0, "law_offset_ratio": 0, "law_fade_units": 0,
                    "law_copy": 0, "law_supply_share": 0, "law_tail_ratio": 0, "law_gate_ratio": 0,
                    "sink_w": 20e-6, "sink_l": 1e-6, "dip_bleed_ratio": 0.6},
                   {"load_step": "dip_tail"})


def second_revision(description):
    """The description with the second revision's load-step path, the design of the no-load remedies, the
    undershoot bound and the second-path candidates."""
    sizes, fixed = SECOND_REVISION
    return dataclasses.replace(description, sizes={**description.sizes, **sizes},
                               fixed={**description.fixed, **fixed}, load_step=fixed["load_step"])


def no_load_candidates(description):
    """The no-load remedies of the study, each a name, its sizes changed from the description and its fixed choices.

    Each remedy but the last is set against the first revision; the last is the description itself.
    """
    first, first_fixed = FIRST_REVISION
    flat = {"bias_r_length": description.sizes["bias_r_length"]}
    bias = {key: description.fixed[key] for key in ("bias_resistor", "replica_drop")}
    sources = {"load_source_ratio": description.sizes["load_source_ratio"]}
    light = {key: description.sizes[key] for key in ("tail_bias_ratio", "tail_units", "load_fingers",
                                                     "load_source_ratio", "bleed_ratio")}
    return [("first revision", first, first_fixed),
            ("load sources", {**first, **flat, **sources}, bias),
            ("minimum load", {**first, **flat, "bleed_ratio": description.sizes["bleed_ratio"]}, bias),
            ("sources, minimum load, light tail", {**first, **flat, **light}, bias),
            ("the same with the inner loop", {}, {})]


def no_load_remedies(description, model, candidates=None, corner="ff_hot_max", least=50e-6, step=True):
    """Load regulation, margins at no load and over the grid, quiescent current, PSRR and undershoot of each remedy.

    Without step the load ramp is not run and the undershoot is NaN.
    """
    candidates = candidates or no_load_candidates(description)
    grid = description.grid
    c = _corner(description, corner)
    top = int(np.argmax(grid.quiescent_vdd))
    idle = _index(grid.loads, 0.0)
    loaded = grid.loads >= least
    names = [item.name for item in grid.corners]
    rows = []
    for name, changes, fixed in candidates:
        variant = dataclasses.replace(description, fixed=dict(description.fixed, **fixed))
        result = transient.evaluate(variant, sizes=variant.batch(**changes), model=model, step=step)
        regulation = result["load_reg_mv"][0]
        worst = lambda figure: float(np.nanmin(figure)) if np.any(np.isfinite(figure)) else float("nan")
        rows.append({
            "name": name, "changes": changes, "fixed": fixed,
            "load_reg_mv": float(np.max(regulation)), "load_reg_corner": names[int(np.argmax(regulation))],
            "pm_gate_deg": worst(result["pm_deg_gate"][0][:, loaded]),
            "pm_sense_deg": worst(result["pm_deg"][0][:, loaded]),
            "pm_no_load_deg": worst(result["pm_deg"][0][:, idle]),
            "pm_gate_no_load_deg": worst(result["pm_deg_gate"][0][:, idle]),
            "iq_ua": float(result["iq_ua"][0, c, top]),
            "psrr_100k_db": worst(result["psrr_100k_db"][0][:, loaded]),
            "undershoot_mv": float(np.nanmax(result["undershoot_mv"][0])) if step else float("nan"),
            "balanced": bool(np.all(result["valid"][0])),
        })
    return rows


# ----------------------------------------------------------------------------
# Second load-step path
# ----------------------------------------------------------------------------

# The path held at this many times its rest stands for the path conducting
CONDUCTING = 10.0
# Dip at which the gain on a dip is taken against the gain at rest (V)
DIP = 0.08


def second_path_candidates(description):
    """Name, size changes and, where the path replaces the dip detector, fixed changes of each candidate.

    They are set against the second revision. The last stands for the scratch cell ldo_fast: a fixed rest
    of 0.23 Ib1 on the tail, a gain of 11 ahead of the exponential, a lag of 3 ns and a limit of 90 uA,
    fitted to its step testbench at ss_hot_min and ff_hot_max.
    """
    tail = {"law_ref_units": 28, "law_clip_ratio": 1.8, "law_offset_ratio": 0.3, "law_fade_units": 3,
            "law_copy": 128, "law_supply_share": 0.5, "law_gain": 0.8, "law_lag": 2e-9, "law_limit": 500e-6}
    gate = {"law_gate_ratio": 2.0, "law_gain": 3.0, "law_lag": 0.5e-9, "law_limit": 500e-6}
    coupled = {"law_ref_units": 28, "law_clip_ratio": 1.8, "law_offset_ratio": 0.3, "law_fade_units": 3,
               "law_supply_share": 0.45, "law_tail_ratio": 0.23, "law_gain": 11.0, "law_lag": 3e-9,
               "law_limit": 90e-6}
    return [("second revision", {}),
            ("MIM 30 um, VOUT to gate", {"gate_cap_side": 30e-6}),
            ("MIM 60 um, VOUT to gate", {"gate_cap_side": 60e-6}),
            ("law on the tail, faded", tail),
            ("law on the gate, 2 Ib1", gate),
            ("law on the tail, coupled", coupled, {"load_step": "law"})]


def dip_gain_ratio(description, changes, temp=None, rest=None):
    """Gain of the path on a dip of DIP over its small-signal gain at rest, at the hottest corner unless
    temp is given; 1 for a plain capacitor, NaN without a path. Given the rest current of the output, the
    gain on the dip stops at law_limit."""
    sizes = {**description.sizes, **changes}
    if sizes["law_copy"] <= 0 and sizes["law_tail_ratio"] <= 0 and sizes["law_gate_ratio"] <= 0:
        return 1.0 if sizes["gate_cap_side"] > 0 else float("nan")
    temp = max(corner.temp for corner in description.grid.corners) if temp is None else temp
    thermal = loop.BOLTZMANN_OVER_Q * (temp + 273.15) * loop.LAW_SLOPE
    argument = sizes["law_gain"] * DIP / thermal
    rise = np.exp(argument) if rest is None else max(min(np.exp(argument), sizes["law_limit"] / rest), 1.0)
    return float((rise - 1) / argument)


def _law_rest(description, result, load=100e-6):
    """Rest of the law path's output at the start load and the hottest corner; None without it."""
    grid = description.grid
    c = int(np.argmax([corner.temp for corner in grid.corners]))
    l = _index(grid.loads, load)
    if not result.get("ops"):
        return None
    op = result["ops"][0][c]
    rest = float(op["law_tail_rest"][0, l] + op["law_gate_rest"][0, l])
    return rest if rest > 0 else None


def second_paths(description, model, candidates=None, corner="ff_hot_max", psrr_load=50e-6, least=50e-6):
    """Undershoot and release peak per step cload, PSRR, margins at rest and conducting, ring decay,
    quiescent current, dip-to-rest gain and the shift of VOUT by the gate current, per candidate."""
    candidates = candidates if candidates is not None else second_path_candidates(description)
    grid = description.grid
    c = _corner(description, corner)
    top = int(np.argmax(grid.quiescent_vdd))
    l = _index(grid.loads, psrr_load)
    loaded = grid.loads >= least
    worst = lambda figure: float(np.nanmin(figure)) if np.any(np.isfinite(figure)) else float("nan")
    rows = []
    for name, changes, *choice in candidates:
        fixed = {**description.fixed, **(choice[0] if choice else {})}
        variant = dataclasses.replace(description, fixed=fixed, load_step=fixed["load_step"])
        fixed = loop.fixed_inputs(variant)
        sizes = variant.batch(**changes)
        result = transient.evaluate(variant, sizes=sizes, model=model, load_step=variant.load_step)
        peaks = transient.release(variant, sizes, model, fixed)["release_peak_v"][0]
        held = {key: changes.get(key, description.sizes[key]) * CONDUCTING
                for key in ("law_copy", "law_tail_ratio", "law_gate_ratio")}
        conducting = loop.evaluate(variant, sizes=variant.batch(**{**changes, **held}), model=model,
                                   load_step=variant.load_step)
        falls = result["undershoot_mv"][0]
        decay = 1e6 / (2 * np.pi * result["damping"][0] * result["ring_hz"][0])
        rows.append({
            "name": name, "changes": changes,
            "undershoot_mv": [float(np.nanmax(falls[:, k])) for k in range(len(grid.step_cloads))],
            "release_peak_v": [float(np.nanmax(peaks[:, k])) for k in range(len(grid.step_cloads))],
            "psrr_100k_db": worst(result["psrr_100k_db"][0][:, l]),
            "pm_deg": worst(result["pm_deg"][0][:, loaded]),
            "pm_gate_deg": worst(result["pm_deg_gate"][0][:, loaded]),
            "pm_gate_conducting_deg": worst(conducting["pm_deg_gate"][0][:, loaded]),
            "ring_us": float(np.nanmax(decay)),
            "iq_ua": float(result["iq_ua"][0, c, top]),
            "gain_ratio": dip_gain_ratio(variant, changes, rest=_law_rest(variant, result)),
            "gate_shift_mv": float(np.nanmax(result["gate_shift_mv"][0])),
            "law_peak_ua": float(np.nanmax(result["law_peak_ua"][0])),
        })
    return rows


# ----------------------------------------------------------------------------
# Undershoot bound
# ----------------------------------------------------------------------------

UNDERSHOOT = 80.0
# Fixed laws of the yardstick deck: name, current and the dip at which it turns on
YARDSTICK_LAWS = (("none", 0.0), ("fixed_35u", 35e-6), ("fixed_100u", 100e-6))
YARDSTICK_THRESHOLD = 2e-3
YARDSTICK_CLOADS = (0.0, 100e-12)


def undershoot_bound(description, model, peaks=transient.BOUND_PEAKS, delays=transient.BOUND_DELAYS,
                     limit=UNDERSHOOT):
    """Worst bound over the corners and step cloads per peak and delay, where it lies, and the least peak."""
    falls = transient.bound(description, model, peaks, delays)
    grid = description.grid
    worst = np.max(falls, axis=(2, 3))
    where = []
    for p in range(len(peaks)):
        row = []
        for d in range(len(delays)):
            c, k = np.unravel_index(int(np.argmax(falls[p, d])), falls.shape[2:])
            row.append((grid.corners[c].name, float(grid.step_cloads[k])))
        where.append(row)
    return {"peaks": np.asarray(peaks, dtype=float), "delays": np.asarray(delays, dtype=float), "falls": falls,
            "worst": worst, "where": where, "least_peak": transient.least_peaks(falls, peaks, limit)}


def yardstick_laws(description, model, laws=YARDSTICK_LAWS, corner="tt_nom", cloads=YARDSTICK_CLOADS):
    """Undershoot of Welt's ramp with each fixed law of the yardstick deck, in mV by law and cload."""
    grid = description.grid
    c = _corner(description, corner)
    picks = [_index(np.asarray(grid.step_cloads, dtype=float), cload) for cload in cloads]
    falls = transient.bound(description, model, [current for _, current in laws], [0.0], YARDSTICK_THRESHOLD)
    return {name: [float(falls[j, 0, c, k]) for k in picks] for j, (name, _) in enumerate(laws)}


def read_yardstick(path):
    """Undershoot by law and cload from the table that make yardstick writes; lines from # on are notes."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}")
    if not lines or lines[0].split()[:3] != ["case", "cload", "undershoot_mv"]:
        raise ValueError(f"{path}: not a yardstick table")
    table = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            law, cload, fall = fields[0], float(fields[1].rstrip("p")) * 1e-12, float(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}: line {number} is not a yardstick row")
        if not np.isfinite(fall) or fall < 0:
            raise ValueError(f"{path}: line {number} has no undershoot")
        table[(law, cload)] = fall
    if not table:
        raise ValueError(f"{path}: the yardstick table is empty")
    return table


# ----------------------------------------------------------------------------
# Benchmark
# ----------------------------------------------------------------------------

def scattered(description, count, seed, spread=0.2):
    """Designs scattered around the described one, each size within its range.

    Channel lengths stay as described because the tables hold a few lengths only.
    """
    generator = np.random.default_rng(seed)
    sizes = {}
    for name, value in description.sizes.items():
        _, low, high, whole = design.SIZES[name]
        if name.endswith("_l"):
            sizes[name] = np.full(count, float(value))
            continue
        values = value * generator.uniform(1 - spread, 1 + spread, count)
        values = np.clip(values, low, high)
        sizes[name] = np.round(values) if whole else values
    return sizes


def benchmark(description, model, count=1000, seed=1, workers=1, clock=time.perf_counter):
    """Wall-clock seconds of one design and of a batch, AC figures and load ramp apart."""
    single = description.batch()
    batch = scattered(description, count, seed)
    timed = {}
    for label, sizes, processes in (("one", single, 1), ("batch", batch, workers)):
        started = clock()
        result = loop.evaluate(description, sizes=sizes, model=model, workers=processes)
        middle = clock()
        ramp = transient.undershoot(description, sizes, model, loop.fixed_inputs(description))
        timed[label] = {"designs": next(iter(sizes.values())).size, "ac_s": middle - started,
                        "ramp_s": clock() - middle,
                        "valid": int(np.all(result["valid"], axis=(1, 2)).sum()),
                        "ramp_valid": int(np.isfinite(ramp["undershoot_mv"]).all(axis=(1, 2)).sum())}
    return timed

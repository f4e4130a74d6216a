# ============================================================================
# transient.py  Large-signal undershoot estimate of the load ramp
# ============================================================================

import numpy as np

from . import loop, paths, tables

STEP = 0.1e-9
STOP = 1.0e-6

# Inverse gm/ID of the boost mirror node, taken as weak inversion (V)
THERMAL_SLOPE = 0.04
# Subthreshold slope factor of the pair, for its inversion level as the tail grows
SLOPE_FACTOR = 1.3
VSG = np.linspace(0.0, 2.4, 481)


class _Curve:
    """Current on a uniform voltage grid, per (corner, design) row, with slope."""

    def __init__(self, axis, values):
        self.start = axis[0]
        self.pitch = axis[1] - axis[0]
        self.values = values
        self.last = axis.size - 1

    def __call__(self, row, voltage):
        position = np.clip((voltage - self.start) / self.pitch, 0.0, self.last - 1e-9)
        index = position.astype(int)
        weight = position - index
        low = self.values[row, index]
        high = self.values[row, index + 1]
        return low + weight * (high - low), (high - low) / self.pitch


def _pass_curves(model, corners, fixed, vsd_axis):
    """Mo current per width over VSG and VSD; rows are corners."""
    rows = []
    for corner in corners:
        table = model[corner.name][loop.PMOS]
        vsg, vsd = np.meshgrid(VSG, vsd_axis, indexing="ij")
        found = table.lookup_many(fixed["pass_l"], -vsd.ravel(), 0.0, vgs=-vsg.ravel())
        current = np.nan_to_num(-found["id_w"].reshape(vsg.shape), nan=0.0)
        rows.append(np.maximum(current, 0.0))
    return np.stack(rows)


def _device_curve(table, width, length, vds, vsb):
    """Current of one device against its gate voltage, at a drain and source voltage per design."""
    p = table.device.polarity
    gate = np.broadcast_to(VSG[None, :], (width.size, VSG.size))
    lengths = np.broadcast_to(length[:, None], gate.shape)
    drains = np.broadcast_to(np.asarray(vds, dtype=float)[:, None], gate.shape)
    sources = np.broadcast_to(np.asarray(vsb, dtype=float)[:, None], gate.shape)
    found = table.lookup_many(lengths.ravel(), drains.ravel(), sources.ravel(), vgs=p * gate.ravel())
    current = np.nan_to_num(p * found["id_w"].reshape(gate.shape), nan=0.0)
    return np.maximum(current, 0.0) * width[:, None]


def _diode_curve(table, width, length, count=1):
    """Current of a stack of count diode-connected devices against the stack voltage."""
    p = table.device.polarity
    share = np.maximum(VSG[None, :] / count[:, None], 0.026)
    lengths = np.broadcast_to(length[:, None], share.shape)
    found = table.lookup_many(lengths.ravel(), p * share.ravel(), 0.0, vgs=p * share.ravel())
    current = np.nan_to_num(p * found["id_w"].reshape(share.shape), nan=0.0)
    return np.maximum(current, 0.0) * width[:, None]


def evaluate(description, sizes=None, model=None, folder=tables.FOLDER, step=True, **options):
    """Figures of loop.evaluate and of the load ramp; the ramp's are NaN without step."""
    sizes = description.batch() if sizes is None else sizes
    model = model or loop.models(description.grid.corners, folder)
    result = loop.evaluate(description, sizes, model, **options)
    if step:
        fixed = loop.fixed_inputs(description, options.get("compensation"), options.get("load_step"))
        result.update(undershoot(description, sizes, model, fixed))
    else:
        designs = next(iter(sizes.values())).size
        blank = np.full((designs, len(description.grid.corners), len(description.grid.step_cloads)), np.nan)
        result.update(undershoot_mv=blank, gate_drive_v=blank.copy(), path_peak_ua=blank.copy(),
                      law_peak_ua=blank.copy())
    return result


def undershoot(description, sizes, model, fixed, step=STEP, stop=STOP, trace=None, pull=None):
    """Largest fall of VOUT over the load ramp; arrays (designs, corners, step cloads).

    A list given as trace collects, at every step, the time, VOUT, the gate and the path's current,
    each flat over (corner, design, step cload). A pull (see bound) adds an ideal current out
    of the gate of Mo to the design's own paths.
    """
    return _ramp(description, sizes, model, fixed, "rise", step, stop, trace, pull)


def release(description, sizes, model, fixed, step=STEP, stop=STOP, trace=None):
    """Highest VOUT after the load falls back from step_to to step_from; arrays in V as undershoot's."""
    return _ramp(description, sizes, model, fixed, "fall", step, stop, trace, None)


def _ramp(description, sizes, model, fixed, edge, step, stop, trace, pull):
    grid = description.grid
    corners = grid.corners
    designs = next(iter(sizes.values())).size
    cloads = np.asarray(grid.step_cloads, dtype=float)
    s = {name: np.asarray(value, dtype=float) for name, value in sizes.items()}
    load_step = fixed["load_step"]
    Path = _DipPath if paths.uses_dip(load_step) else _BoostPath if load_step == "boost" else _NoPath

    # Operating points at both ends of the ramp, the first at the load it starts from
    first = {"rise": 0, "fall": 1}[edge]
    start, end, capacitance = [], [], []
    for corner in corners:
        op = loop.operating_point(sizes, fixed, corner, model[corner.name], [grid.step_from, grid.step_to])
        shape = op["vin"].shape
        items = loop.elements(op, np.zeros(shape), fixed.get("compensation", "buffer"), "sense")
        # the sense break leaves the divider top and Cff on the probe node, which is VOUT here
        items = [(kind, name, tuple("out" if node == "probe" else node for node in nodes), value)
                 for kind, name, nodes, value in items]
        _, matrix = loop.matrices(items, shape)
        start.append({key: op[key][:, first] for key in START_KEYS}
                     | {"left": op["left"][:, first], "gm": op["devices"]["ma1"]["gm"][:, first],
                        "rdiv": (op["r_top"] + op["r_bottom"])[:, first], "beta": op["beta"][:, first],
                        "ib1": op["ib1"][:, first]})
        end.append({"valid": op["valid"][:, 1 - first]})
        pick = [loop.INDEX[name] for name in Path.NODES]
        capacitance.append(0.5 * (matrix[:, 0][:, pick][:, :, pick] + matrix[:, 1][:, pick][:, :, pick]))
        if fixed.get("compensation", "buffer") == "buffer":
            capacitance[-1][:, 1, 0] -= op["cc"][:, first]
    collect = lambda key: np.stack([item[key] for item in start])
    shape = (len(corners), designs, cloads.size)
    widen = lambda value: np.broadcast_to(np.asarray(value)[..., None], shape).ravel()
    row_corner = widen(np.arange(len(corners))[:, None] * np.ones(designs, int))
    row_design = widen(np.ones(len(corners), int)[:, None] * np.arange(designs))
    curve_row = row_corner * designs + row_design

    # Curves of Mo and the gate clamp
    vsd_axis = np.linspace(0.025, 3.6, 144)
    pass_table = _pass_curves(model, corners, fixed, vsd_axis)
    width = s["mo_fingers"] * fixed["pass_finger_w"]
    ratio = s["mo_fingers"] / s["ms_fingers"]
    clamp_rows = []
    for corner in corners:
        pmos = model[corner.name][loop.PMOS]
        clamp_rows.append(_diode_curve(pmos, s["clamp_w"], s["clamp_l"], s["clamp_stack"]))
    clamp_curve = _Curve(VSG, np.concatenate(clamp_rows))

    # Flat views (corner, design, cload)
    w = widen(width[None, :] * np.ones((len(corners), 1)))
    vin = widen(collect("vin"))
    vout0 = widen(collect("vout"))
    gate0 = widen(collect("gate"))
    rdiv = widen(collect("rdiv"))
    # the minimum load is a saturated copy of the bias unit, taken as constant over the ramp
    bleed = widen(collect("bleed"))
    beta = widen(collect("beta"))
    slope_pair = widen(collect("gm") / collect("left"))
    thermal = widen(np.stack([np.full(designs, loop.BOLTZMANN_OVER_Q * (corner.temp + 273.15))
                              for corner in corners]))
    share = np.clip(slope_pair * SLOPE_FACTOR * thermal, 1e-3, 1.0)
    inversion_rest = np.maximum(((2 / share - 1) ** 2 - 1) / 4, 0.0)
    tail_rest = widen(collect("tail_current"))
    tail_fixed = widen(s["tail_bias_ratio"][None, :] * collect("ib1"))
    tail_share = widen(np.broadcast_to(s["tail_units"] / s["sense_units"] / ratio, (len(corners), designs)))
    sense_share = widen(np.broadcast_to(1 / ratio, (len(corners), designs)))
    count = len(Path.NODES)
    matrix = np.broadcast_to(np.stack(capacitance)[:, :, None], shape + (count, count))
    matrix = matrix.reshape(-1, count, count).copy()
    matrix[:, 0, 0] += np.broadcast_to(cloads, shape).ravel()
    sense_capacitance = matrix[:, -1, -1]
    valid = widen(np.stack([item["valid"] for item in start]) & np.stack([item["valid"] for item in end]))
    flat = {"vin": vin, "widen": widen, "collect": collect, "row": curve_row, "designs": designs,
            "corners": corners, "model": model, "sizes": s, "matrix": matrix, "thermal": thermal}
    path = Path(flat, load_step)
    if pull is not None:
        pull_peak = widen(np.broadcast_to(np.asarray(pull["peak"], dtype=float), (len(corners), designs)))
        pull_delay = widen(np.broadcast_to(np.asarray(pull["delay"], dtype=float), (len(corners), designs)))
        pull_threshold = float(pull.get("threshold", 0.0))
        detected = np.full(vin.size, np.inf)
    law = _Law(flat, widen, collect)
    # VOUT, the gate and the path's own states are integrated together; the nodes after them are not
    size = 2 + Path.STATES
    states = matrix[:, :size, :size]
    load_from, load_to, ramp = grid.step_from, grid.step_to, grid.step_ramp
    if edge == "fall":
        load_from, load_to = load_to, load_from

    # Pass and mirror currents by table rows
    def pass_current(vg, vo):
        vsg = vin - vg
        vsd = np.clip(vin - vo, vsd_axis[0], vsd_axis[-1])
        position = (vsd - vsd_axis[0]) / (vsd_axis[1] - vsd_axis[0])
        column = np.minimum(position.astype(int), vsd_axis.size - 2)
        weight = position - column
        sg = np.clip((vsg - VSG[0]) / (VSG[1] - VSG[0]), 0.0, VSG.size - 1 - 1e-9)
        index = sg.astype(int)
        fraction = sg - index
        c00, c01, c10, c11 = (pass_table[row_corner, index + a, column + b] for a in (0, 1) for b in (0, 1))
        low = c00 + weight * (c01 - c00)
        high = c10 + weight * (c11 - c10)
        current = (low + fraction * (high - low)) * w
        gm = (high - low) / (VSG[1] - VSG[0]) * w
        gds = ((1 - fraction) * (c01 - c00) + fraction * (c11 - c10)) / (vsd_axis[1] - vsd_axis[0]) * w
        return current, gm, gds

    # Initial state: the operating point at the starting load
    vo = vout0.copy()
    vg = gate0.copy()
    clamp_start, _ = clamp_curve(curve_row, vin - vg)
    lowest = vo.copy()
    highest = vo.copy()
    drive = vin - vg
    sensed, _, _ = pass_current(vg, vo)
    sensed = sensed * sense_share

    for n in range(int(round(stop / step))):
        t = (n + 1) * step
        load = load_from + (load_to - load_from) * min(t / ramp, 1.0)
        current, gm, gds = pass_current(vg, vo)
        tail = tail_fixed + tail_share / sense_share * sensed
        clamp, clamp_slope = clamp_curve(curve_row, vin - vg)
        jacobian = np.zeros((vo.size, size, size))
        forces = np.zeros((vo.size, size))
        added_tail, pulled, column, slope_out = path.drive(forces, jacobian)
        law_tail, law_gate = law.drive(vout0 - vo, sensed, step)
        added_tail = added_tail + law_tail
        pulled = pulled + law_gate
        if pull is not None:
            detected = np.where(np.isinf(detected) & (vout0 - vo >= pull_threshold), t - step, detected)
            pulled = pulled + np.where(t >= detected + pull_delay, pull_peak, 0.0)

        # The pair leaves weak inversion as the tail grows, which widens its input range
        inversion = inversion_rest * (tail + added_tail) / np.maximum(tail_rest, 1e-12)
        slope = 2 / (SLOPE_FACTOR * thermal * (1 + np.sqrt(1 + 4 * inversion)))
        argument = 0.5 * slope * beta * (vo - vout0)
        swing = np.tanh(argument)
        if column is not None:
            jacobian[:, 1, column] += slope_out * swing if path.onto_tail else -slope_out

        forces[:, 0] = current * (1 - sense_share) - load - bleed - vo / rdiv
        forces[:, 1] = (tail + added_tail) * swing + (clamp - clamp_start) - pulled
        jacobian[:, 0, 0] = -gds * (1 - sense_share) - 1 / rdiv
        jacobian[:, 0, 1] = -gm * (1 - sense_share)
        jacobian[:, 1, 0] = (tail + added_tail) * (1 - swing ** 2) * 0.5 * slope * beta
        jacobian[:, 1, 1] = -clamp_slope
        change = np.linalg.solve(states - step * jacobian, step * forces[..., None])[..., 0]
        vo = vo + change[:, 0]
        vg = vg + change[:, 1]
        path.advance(change, step)

        # The tail follows the sensed current through the diode of the sense mirror
        sense_target = current * sense_share
        sense_time = sense_capacitance * THERMAL_SLOPE / np.maximum(sensed, 1e-12)
        sensed = sense_target + (sensed - sense_target) * np.exp(-step / np.maximum(sense_time, 1e-15))

        lowest = np.minimum(lowest, vo)
        highest = np.maximum(highest, vo)
        drive = np.maximum(drive, vin - vg)
        if trace is not None:
            trace.append((t, vo.copy(), vg.copy(), path.current.copy()))

    reshape = lambda value: np.moveaxis(value.reshape(shape), 0, 1)
    if edge == "fall":
        return {"release_peak_v": reshape(np.where(valid, highest, np.nan))}
    fall = np.where(valid, 1e3 * (vout0 - lowest), np.nan)
    return {"undershoot_mv": reshape(fall), "gate_drive_v": reshape(np.where(valid, drive, np.nan)),
            "path_peak_ua": reshape(np.where(valid, path.peak * 1e6, np.nan)),
            "law_peak_ua": reshape(np.where(valid, law.peak * 1e6, np.nan))}


# ----------------------------------------------------------------------------
# Load-step paths in the ramp
# ----------------------------------------------------------------------------

START_KEYS = ("vin", "vout", "gate", "tail_current", "valid", "boost_idle", "clamp_current", "buffergate", "bleed",
              "dip_source", "dip_drain", "dip_out", "dip_load", "dip_limit", "dip_bleed", "law_tail_rest",
              "law_gate_rest")


class _NoPath:
    """No path of its own beside the law path: VOUT and the gate are the only states."""

    NODES = ("out", "gate", "sensegate")
    STATES = 0
    onto_tail = False

    def __init__(self, flat, kind):
        self.peak = np.zeros(flat["vin"].size)
        self.current = self.peak

    def drive(self, forces, jacobian):
        return 0.0, 0.0, None, 0.0

    def advance(self, change, step):
        pass


class _BoostPath:
    """Boost: its input node is a state, its output follows through the mirror node."""

    NODES = ("out", "gate", "boostin", "boostmid", "sensegate")
    STATES = 1
    onto_tail = False

    def __init__(self, flat, kind):
        s, widen, collect, designs = flat["sizes"], flat["widen"], flat["collect"], flat["designs"]
        rows = []
        for corner in flat["corners"]:
            pmos = flat["model"][corner.name][loop.PMOS]
            rows.append(_diode_curve(pmos, s["boost_in_w"], s["boost_in_l"], np.ones(designs)))
        self.curve = _Curve(VSG, np.concatenate(rows))
        self.row = flat["row"]
        self.vin = flat["vin"]
        corners = len(flat["corners"])
        self.idle = widen(collect("boost_idle"))
        self.gain = widen(np.broadcast_to(s["boost_gain_p"] * s["boost_gain_n"], (corners, designs)))
        self.gain_out = widen(np.broadcast_to(s["boost_gain_n"], (corners, designs)))
        self.mid_capacitance = flat["matrix"][:, 3, 3]
        self.vy = self.vin - _boost_voltage(self.curve, self.row, self.idle)
        self.boost = self.gain * self.idle
        self.start = self.boost.copy()
        self.peak = self.boost.copy()

    def drive(self, forces, jacobian):
        self.boost_in, slope = self.curve(self.row, self.vin - self.vy)
        forces[:, 2] = self.boost_in - self.idle
        jacobian[:, 2, 2] = -slope
        return 0.0, self.boost - self.start, None, 0.0

    def advance(self, change, step):
        self.vy = self.vy + change[:, 2]
        target = self.gain * self.boost_in
        time_constant = self.mid_capacitance * THERMAL_SLOPE / np.maximum(self.boost / self.gain_out, 1e-12)
        self.boost = target + (self.boost - target) * np.exp(-step / np.maximum(time_constant, 1e-15))
        self.peak = np.maximum(self.peak, self.boost)
        self.current = self.boost - self.start


class _DipPath:
    """Dip detector: DIPS, DIPD and DIPM are states beside VOUT and the gate."""

    NODES = ("out", "gate", "dips", "dipd", "dipm", "sensegate")
    STATES = 3

    def __init__(self, flat, kind):
        s, widen, collect, designs = flat["sizes"], flat["widen"], flat["collect"], flat["designs"]
        corners = flat["corners"]
        rows = {key: [] for key in ("detector", "diode", "copy", "mirror", "reset")}
        for c, corner in enumerate(corners):
            nmos = flat["model"][corner.name][loop.NMOS]
            pmos = flat["model"][corner.name][loop.PMOS]
            source = collect("dip_source")[c]
            drain = collect("dip_drain")[c]
            vin = collect("vin")[c]
            rows["detector"].append(_device_curve(nmos, s["dip_detector_w"], s["dip_detector_l"],
                                                  np.maximum(drain - source, 0.03), source))
            rows["diode"].append(_diode_curve(pmos, s["dip_diode_w"], s["dip_diode_l"], np.ones(designs)))
            rows["copy"].append(_device_curve(pmos, s["dip_copy"] * s["dip_diode_w"], s["dip_diode_l"],
                                              -np.maximum(vin - paths.COPY_DROP, 0.03), np.zeros(designs)))
            rows["mirror"].append(_diode_curve(nmos, s["dip_mirror_w"], s["dip_mirror_l"], np.ones(designs)))
            rows["reset"].append(_device_curve(nmos, s["dip_reset_w"], s["dip_mirror_l"],
                                               np.full(designs, paths.SINK_DRAIN), np.zeros(designs)))
        self.curves = {key: _Curve(VSG, np.concatenate(value)) for key, value in rows.items()}
        self.row = flat["row"]
        self.vin = flat["vin"]
        self.thermal = flat["thermal"]
        self.buffergate = widen(collect("buffergate"))
        self.load = widen(collect("dip_load"))
        self.limit = widen(collect("dip_limit"))
        self.bleed = widen(collect("dip_bleed"))
        self.gain = widen(np.broadcast_to(s["dip_gain"], (len(corners), designs)))
        self.onto_tail = kind == "dip_tail"
        self.vs = widen(collect("dip_source"))
        self.vd = widen(collect("dip_drain"))
        self.vm = widen(collect("dip_out"))
        self.offset = None
        self.peak = np.zeros_like(self.vs)

    def _currents(self):
        detector, detector_slope = self.curves["detector"](self.row, self.buffergate - self.vs)
        diode, diode_slope = self.curves["diode"](self.row, self.vin - self.vd)
        room = np.exp(-np.maximum(self.vin - self.vd, 0.0) / self.thermal)
        load = self.load * (1 - room)
        load_slope = -self.load * room / self.thermal
        copy, copy_slope = self.curves["copy"](self.row, self.vin - self.vd)
        limited = copy > self.limit
        copy = np.where(limited, self.limit, copy)
        copy_slope = np.where(limited, 0.0, copy_slope)
        reset, reset_slope = self.curves["reset"](self.row, self.vs)
        triode = 1 - np.exp(-np.maximum(self.vm, 0.0) / self.thermal)
        sink = (self.bleed + reset) * triode
        sink_slope = (self.bleed + reset) * (1 - triode) / self.thermal
        mirror, mirror_slope = self.curves["mirror"](self.row, np.maximum(self.vm, 0.0))
        return {"s": detector, "d": load + diode - detector, "m": copy - sink - mirror,
                "detector_slope": detector_slope, "diode_slope": diode_slope - load_slope,
                "copy_slope": copy_slope, "sink_slope": sink_slope + mirror_slope,
                "reset_slope": reset_slope * triode, "mirror": mirror, "mirror_slope": mirror_slope}

    def drive(self, forces, jacobian):
        found = self._currents()
        if self.offset is None:
            # the curves sit a little off the operating point, which is held at rest
            self.offset = {key: found[key].copy() for key in ("s", "d", "m", "mirror")}
        forces[:, 2] = found["s"] - self.offset["s"]
        forces[:, 3] = found["d"] - self.offset["d"]
        forces[:, 4] = found["m"] - self.offset["m"]
        jacobian[:, 2, 2] = -found["detector_slope"]
        jacobian[:, 3, 2] = found["detector_slope"]
        jacobian[:, 3, 3] = -found["diode_slope"]
        jacobian[:, 4, 3] = -found["copy_slope"]
        jacobian[:, 4, 4] = -found["sink_slope"]
        jacobian[:, 4, 2] = -found["reset_slope"]
        added = self.gain * (found["mirror"] - self.offset["mirror"])
        self.added = added
        slope = self.gain * found["mirror_slope"]
        if self.onto_tail:
            return added, 0.0, 4, slope
        return 0.0, added, 4, slope

    def advance(self, change, step):
        self.vs = self.vs + change[:, 2]
        self.vd = np.minimum(self.vd + change[:, 3], self.vin)
        self.vm = self.vm + change[:, 4]
        self.peak = np.maximum(self.peak, self.added)
        self.current = self.added


class _Law:
    """Law path: the fall of VOUT, amplified and lagged, drives an exponential output.

    On the tail its rest follows the sensed current through loop.law_rest; on the gate it rests at a
    fixed current that a matched source returns, so only the excess over the rest pulls.
    """

    def __init__(self, flat, widen, collect):
        s, corners, designs = flat["sizes"], flat["corners"], flat["designs"]
        spread = lambda name: widen(np.broadcast_to(s[name], (len(corners), designs)))
        self.sizes = {name: spread(name) for name in ("law_ref_units", "law_clip_ratio", "law_offset_ratio",
                                                       "law_fade_units", "law_copy", "law_tail_ratio")}
        self.units = spread("sense_units")
        self.ib1 = widen(collect("ib1"))
        self.tail_rest = widen(collect("law_tail_rest"))
        self.gate_rest = widen(collect("law_gate_rest"))
        self.gain = spread("law_gain")
        self.lag = spread("law_lag")
        self.limit = spread("law_limit")
        self.thermal = flat["thermal"] * loop.LAW_SLOPE
        self.drive_v = np.zeros_like(self.tail_rest)
        self.start = None
        self.peak = np.zeros_like(self.tail_rest)

    def drive(self, dip, sensed, step):
        target = self.gain * dip
        self.drive_v = target + (self.drive_v - target) * np.exp(-step / np.maximum(self.lag, 1e-15))
        rise = np.exp(np.minimum(self.drive_v / self.thermal, 50.0))
        rest = loop.law_rest(self.sizes, sensed / self.units, self.ib1)
        if self.start is None:
            # the ramp's sense mirror sits a little off the operating point, which holds the rest
            self.start = np.where(rest > 0, self.tail_rest / np.where(rest > 0, rest, 1.0), 1.0)
        tail = np.minimum(rest * self.start * rise, self.limit)
        gate = np.minimum(self.gate_rest * rise, self.limit) - self.gate_rest
        self.peak = np.maximum(self.peak, tail + gate)
        return tail, gate


def _boost_voltage(curve, row, current):
    """Stack voltage at which a diode curve carries current (bisection)."""
    low = np.zeros_like(current)
    high = np.full_like(current, VSG[-1])
    for _ in range(40):
        middle = 0.5 * (low + high)
        value, _ = curve(row, middle)
        above = value > current
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Undershoot bound
# ----------------------------------------------------------------------------

BOUND_PEAKS = (10e-6, 30e-6, 100e-6, 300e-6, 1e-3)
BOUND_DELAYS = (0.0, 1e-9, 2e-9, 5e-9)


def bound(description, model, peaks=BOUND_PEAKS, delays=BOUND_DELAYS, threshold=0.0, changes=None):
    """Undershoot left by an ideal pull of each peak current on the gate of Mo, after each delay.

    The pull starts once VOUT has fallen by threshold and the delay has passed, and then holds
    its peak. No path of that peak and delay can take more charge off the gate before the lowest
    point of VOUT, so the result bounds the undershoot of every such path from below. The design's
    own paths stay in. Arrays (peaks, delays, corners, step cloads) in mV.
    """
    peaks = np.asarray(peaks, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if peaks.ndim != 1 or delays.ndim != 1 or not peaks.size or not delays.size:
        raise ValueError("bound: peaks and delays must be non-empty lists")
    if np.any(peaks < 0) or np.any(delays < 0) or threshold < 0:
        raise ValueError("bound: peaks, delays and the threshold must not be negative")
    count = peaks.size * delays.size
    sizes = description.batch(**(changes or {}))
    sizes = {name: np.repeat(np.asarray(value, dtype=float)[:1], count) for name, value in sizes.items()}
    fixed = loop.fixed_inputs(description)
    pull = {"peak": np.repeat(peaks, delays.size), "delay": np.tile(delays, peaks.size), "threshold": threshold}
    falls = undershoot(description, sizes, model, fixed, pull=pull)["undershoot_mv"]
    return falls.reshape((peaks.size, delays.size) + falls.shape[1:])


def least_peaks(falls, peaks, limit):
    """Least peak current of the bound whose worst undershoot meets limit, per delay; NaN where none does."""
    worst = np.max(falls, axis=(2, 3))
    met = worst <= limit
    peaks = np.asarray(peaks, dtype=float)
    if np.isnan(worst).any():
        raise ValueError("least_peaks: the bound holds an invalid point")
    return np.array([peaks[np.flatnonzero(met[:, d])[0]] if met[:, d].any() else np.nan
                     for d in range(worst.shape[1])])

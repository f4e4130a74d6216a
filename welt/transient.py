# ============================================================================
# transient.py  Large-signal undershoot estimate of the load ramp
# ============================================================================

import numpy as np

from . import loop, tables

STEP = 0.1e-9
STOP = 1.0e-6

# Inverse gm/ID of the boost mirror node, taken as weak inversion (V)
THERMAL_SLOPE = 0.04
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
        result.update(undershoot(description, sizes, model, loop.fixed_inputs(description, options.get("compensation"))))
    else:
        designs = next(iter(sizes.values())).size
        blank = np.full((designs, len(description.grid.corners), len(description.grid.step_cloads)), np.nan)
        result.update(undershoot_mv=blank, gate_drive_v=blank.copy(), boost_peak_ua=blank.copy())
    return result


def undershoot(description, sizes, model, fixed, step=STEP, stop=STOP):
    """Largest fall of VOUT over the load ramp; arrays (designs, corners, step cloads)."""
    grid = description.grid
    corners = grid.corners
    designs = next(iter(sizes.values())).size
    cloads = np.asarray(grid.step_cloads, dtype=float)
    s = {name: np.asarray(value, dtype=float) for name, value in sizes.items()}

    # Operating points at both ends of the ramp
    start, end, capacitance = [], [], []
    for corner in corners:
        op = loop.operating_point(sizes, fixed, corner, model[corner.name], [grid.step_from, grid.step_to])
        shape = op["vin"].shape
        items = loop.elements(op, np.zeros(shape), fixed.get("compensation", "buffer"), "sense")
        # the sense break leaves the divider top and Cff on the probe node, which is VOUT here
        items = [(kind, name, tuple("out" if node == "probe" else node for node in nodes), value)
                 for kind, name, nodes, value in items]
        _, matrix = loop.matrices(items, shape)
        start.append({key: op[key][:, 0] for key in ("vin", "vout", "gate", "tail_current", "valid",
                                                      "boost_idle", "clamp_current")}
                     | {"left": op["left"][:, 0], "gm": op["devices"]["ma1"]["gm"][:, 0],
                        "rdiv": (op["r_top"] + op["r_bottom"])[:, 0], "beta": op["beta"][:, 0],
                        "ib1": op["ib1"][:, 0]})
        end.append({"valid": op["valid"][:, 1]})
        pick = [loop.INDEX[name] for name in ("out", "gate", "boostin", "boostmid", "sensegate")]
        capacitance.append(0.5 * (matrix[:, 0][:, pick][:, :, pick] + matrix[:, 1][:, pick][:, :, pick]))
        if fixed.get("compensation", "buffer") == "buffer":
            capacitance[-1][:, 1, 0] -= op["cc"][:, 0]
    collect = lambda key: np.stack([item[key] for item in start])
    shape = (len(corners), designs, cloads.size)
    widen = lambda value: np.broadcast_to(np.asarray(value)[..., None], shape).ravel()
    row_corner = widen(np.arange(len(corners))[:, None] * np.ones(designs, int))
    row_design = widen(np.ones(len(corners), int)[:, None] * np.arange(designs))

    # Curves of Mo, the boost input and the gate clamp
    vsd_axis = np.linspace(0.025, 3.6, 144)
    pass_table = _pass_curves(model, corners, fixed, vsd_axis)
    width = s["mo_fingers"] * fixed["pass_finger_w"]
    ratio = s["mo_fingers"] / s["ms_fingers"]
    boost_rows, clamp_rows = [], []
    for corner in corners:
        pmos = model[corner.name][loop.PMOS]
        boost_rows.append(_diode_curve(pmos, s["boost_in_w"], s["boost_in_l"], np.ones(designs)))
        clamp_rows.append(_diode_curve(pmos, s["clamp_w"], s["clamp_l"], s["clamp_stack"]))
    boost_curve = _Curve(VSG, np.concatenate(boost_rows))
    clamp_curve = _Curve(VSG, np.concatenate(clamp_rows))
    curve_row = row_corner * designs + row_design

    # Flat views (corner, design, cload)
    w = widen(width[None, :] * np.ones((len(corners), 1)))
    vin = widen(collect("vin"))
    vout0 = widen(collect("vout"))
    gate0 = widen(collect("gate"))
    rdiv = widen(collect("rdiv"))
    beta = widen(collect("beta"))
    slope_pair = widen(collect("gm") / collect("left"))
    tail_fixed = widen(s["tail_bias_ratio"][None, :] * collect("ib1"))
    tail_share = widen(np.broadcast_to(s["tail_units"] / s["sense_units"] / ratio, (len(corners), designs)))
    sense_share = widen(np.broadcast_to(1 / ratio, (len(corners), designs)))
    idle = widen(collect("boost_idle"))
    gain = widen(np.broadcast_to(s["boost_gain_p"] * s["boost_gain_n"], (len(corners), designs)))
    gain_out = widen(np.broadcast_to(s["boost_gain_n"], (len(corners), designs)))
    matrix = np.broadcast_to(np.stack(capacitance)[:, :, None], shape + (5, 5)).reshape(-1, 5, 5).copy()
    matrix[:, 0, 0] += np.broadcast_to(cloads, shape).ravel()
    states = matrix[:, :3, :3]
    mid_capacitance = matrix[:, 3, 3]
    sense_capacitance = matrix[:, 4, 4]
    valid = widen(np.stack([item["valid"] for item in start]) & np.stack([item["valid"] for item in end]))
    load_from, load_to, ramp = grid.step_from, grid.step_to, grid.step_ramp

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
    vy = vin - _boost_voltage(boost_curve, curve_row, idle)
    boost = gain * idle
    boost_start = boost.copy()
    lowest = vo.copy()
    drive = vin - vg
    boost_peak = boost.copy()
    sensed, _, _ = pass_current(vg, vo)
    sensed = sensed * sense_share

    for n in range(int(round(stop / step))):
        t = (n + 1) * step
        load = load_from + (load_to - load_from) * min(t / ramp, 1.0)
        current, gm, gds = pass_current(vg, vo)
        argument = 0.5 * slope_pair * beta * (vo - vout0)
        swing = np.tanh(argument)
        tail = tail_fixed + tail_share / sense_share * sensed
        clamp, clamp_slope = clamp_curve(curve_row, vin - vg)
        boost_in, boost_slope = boost_curve(curve_row, vin - vy)

        f_out = current * (1 - sense_share) - load - vo / rdiv
        f_gate = tail * swing + (clamp - clamp_start) - (boost - boost_start)
        f_in = boost_in - idle
        jacobian = np.zeros((vo.size, 3, 3))
        jacobian[:, 0, 0] = -gds * (1 - sense_share) - 1 / rdiv
        jacobian[:, 0, 1] = -gm * (1 - sense_share)
        jacobian[:, 1, 0] = tail * (1 - swing ** 2) * 0.5 * slope_pair * beta
        jacobian[:, 1, 1] = -clamp_slope
        jacobian[:, 2, 2] = -boost_slope
        change = np.linalg.solve(states - step * jacobian, step * np.stack([f_out, f_gate, f_in], axis=-1)[..., None])[..., 0]
        vo = vo + change[:, 0]
        vg = vg + change[:, 1]
        vy = vy + change[:, 2]

        # Boost output follows its input through the mirror node
        target = gain * boost_in
        time_constant = mid_capacitance * THERMAL_SLOPE / np.maximum(boost / gain_out, 1e-12)
        boost = target + (boost - target) * np.exp(-step / np.maximum(time_constant, 1e-15))

        # The tail follows the sensed current through the diode of the sense mirror
        sense_target = current * sense_share
        sense_time = sense_capacitance * THERMAL_SLOPE / np.maximum(sensed, 1e-12)
        sensed = sense_target + (sensed - sense_target) * np.exp(-step / np.maximum(sense_time, 1e-15))

        lowest = np.minimum(lowest, vo)
        drive = np.maximum(drive, vin - vg)
        boost_peak = np.maximum(boost_peak, boost)

    fall = np.where(valid, 1e3 * (vout0 - lowest), np.nan)
    reshape = lambda value: np.moveaxis(value.reshape(shape), 0, 1)
    return {"undershoot_mv": reshape(fall), "gate_drive_v": reshape(np.where(valid, drive, np.nan)),
            "boost_peak_ua": reshape(np.where(valid, boost_peak * 1e6, np.nan))}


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

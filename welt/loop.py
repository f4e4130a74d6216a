# ============================================================================
# loop.py  DCF regulator loop over load, load capacitance and corner
# ============================================================================

import multiprocessing

import numpy as np

from . import passives, paths, tables
from .design import DesignError, check_sizes
from .devices import BOLTZMANN_OVER_Q, NMOS, PMOS, diode as _diode, mos as _mos, vdsat

FREQUENCIES = np.logspace(1, 10, 73)
PSRR_FREQUENCIES = (1e5, 1e7)
CHUNK = 40000
GMIN = 1e-12
TAIL_ROUNDS = 16
BIAS_ROUNDS = 40
BUFFER_ROUNDS = 6
COPY_ROUNDS = 5
MIRROR_VSG = 0.8
# Subthreshold slope factor of the law path's output device
LAW_SLOPE = 1.3

# Small-signal nodes; bias gates and ground are AC ground (None).
NODES = ("vin", "out", "probe", "fb", "tail", "diode", "gate", "buffer", "buffer2",
         "sense", "mirror", "sensegate", "boostin", "boostmid", "buffergate", "replica",
         "dips", "dipd", "dipm", "law")
INDEX = {name: k for k, name in enumerate(NODES)}
SOURCE_VIN = len(NODES)
SOURCE_PROBE = len(NODES) + 1
SIZE = len(NODES) + 2

# Device terminals (drain, gate, source, bulk) in the closed loop
TERMINALS = {
    "mo":   (PMOS, ("out", "gate", "vin", "vin")),
    "ms":   (PMOS, ("sense", "gate", "vin", "vin")),
    "mv1":  (PMOS, ("mirror", "mirror", "out", "out")),
    "mv2":  (PMOS, ("sensegate", "mirror", "sense", "sense")),
    "mn1":  (NMOS, ("sensegate", "sensegate", None, None)),
    "mn2":  (NMOS, ("mirror", "sensegate", None, None)),
    "mt":   (NMOS, ("tail", "sensegate", None, None)),
    "mt0":  (NMOS, ("tail", None, None, None)),
    "ma1":  (NMOS, ("diode", "fb", "tail", None)),
    "ma2":  (NMOS, ("gate", None, "tail", None)),
    "ma3":  (PMOS, ("diode", "diode", "vin", "vin")),
    "ma4":  (PMOS, ("gate", "diode", "vin", "vin")),
    "mc":   (NMOS, ("gate", "buffergate", "buffer", None)),
    "mc2":  (NMOS, ("diode", "buffergate", "buffer2", None)),
    "mcb":  (NMOS, ("buffergate", "buffergate", "replica", None)),
    "mq":   (NMOS, ("buffer", "sensegate", None, None)),
    "mq2":  (NMOS, ("buffer2", "sensegate", None, None)),
    "mq0":  (NMOS, ("buffer", None, None, None)),
    "mq02": (NMOS, ("buffer2", None, None, None)),
    "mp1":  (PMOS, ("boostin", "boostin", "vin", "vin")),
    "mp2":  (PMOS, ("boostmid", "boostin", "vin", "vin")),
    "my0":  (NMOS, ("boostin", None, None, None)),
    "mw1":  (NMOS, ("boostmid", "boostmid", None, None)),
    "mw2":  (NMOS, ("gate", "boostmid", None, None)),
    "mwd":  (NMOS, ("diode", None, None, None)),
    "mds":  (NMOS, ("dips", None, None, None)),
    "mdc":  (NMOS, ("dipd", "buffergate", "dips", None)),
    "mdd":  (PMOS, ("dipd", "dipd", "vin", "vin")),
    "mdo":  (PMOS, ("dipm", "dipd", "vin", "vin")),
    "mdb":  (NMOS, ("dipm", None, None, None)),
    "mdr":  (NMOS, ("dipm", "dips", None, None)),
    "mdw":  (NMOS, ("dipm", "dipm", None, None)),
    "mdt":  (NMOS, ("tail", "dipm", None, None)),
    "mdg":  (NMOS, ("gate", "dipm", None, None)),
    "mf3":  (PMOS, ("diode", "vin", "vin", "vin")),
    "mf4":  (PMOS, ("gate", "vin", "vin", "vin")),
    "mbl":  (NMOS, ("out", None, None, None)),
}


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Tables and passives of the grid's corners
# ----------------------------------------------------------------------------

def fixed_inputs(description, compensation=None, load_step=None):
    """The description's fixed values with the compensation and load-step path in use."""
    return dict(description.fixed, compensation=compensation or description.compensation,
                load_step=load_step or description.load_step)


def models(corners, folder=tables.FOLDER):
    """Device tables and passive values per corner; raises TableError when missing."""
    found = {}
    for corner in corners:
        found[corner.name] = {
            NMOS: tables.load(NMOS, corner.name, folder),
            PMOS: tables.load(PMOS, corner.name, folder),
            "passives": passives.load(corner.name, folder),
        }
    return found


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

def _resistor(values, length, kind="rhigh"):
    return values[f"{kind}_ohm_per_m"] * length + values[f"{kind}_fixed_ohm"]


def _resistor_cap(values, length, kind="rhigh"):
    return values[f"{kind}_cap_f_per_m"] * length + values[f"{kind}_cap_fixed_f"]


def _mim(values, side):
    return np.where(side > 0, values["mim_f_per_m2"] * side ** 2 + values["mim_f_per_m"] * 4 * side, 0.0)


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def operating_point(sizes, fixed, corner, model, loads, vin=None):
    """DC solution at every design and load of one corner; arrays (designs, loads)."""
    check_sizes(sizes)
    s = {name: np.asarray(value, dtype=float)[:, None] for name, value in sizes.items()}
    kind = fixed["load_step"]
    if kind not in paths.KINDS:
        raise DesignError(f"unknown load-step path {kind}")
    if kind != "boost":
        for name in ("boost_in_w", "boost_out_w", "boost_idle_ratio", "cb_side"):
            s[name] = s[name] * 0.0
    load = np.asarray(loads, dtype=float)[None, :]
    vin = np.asarray(corner.vdd if vin is None else vin, dtype=float)
    temp = corner.temp
    nmos, pmos, values = model[NMOS], model[PMOS], model["passives"]
    shape = np.broadcast_shapes(s["vref"].shape, load.shape)
    full = lambda value: np.broadcast_to(np.asarray(value), shape).copy()
    op = {"vin": full(vin), "load": full(load), "temp": temp, "corner": corner.name}
    bad = {}

    # Divider and target
    r_top = _resistor(values, s["divider_top_length"])
    r_bottom = _resistor(values, s["divider_bottom_length"])
    beta = r_bottom / (r_top + r_bottom)
    vout = s["vref"] / beta
    op.update(r_top=full(r_top), r_bottom=full(r_bottom), beta=full(beta), vout_nominal=full(vout))
    op["c_top"] = full(_resistor_cap(values, s["divider_top_length"]))
    op["c_bottom"] = full(_resistor_cap(values, s["divider_bottom_length"]))
    op["cc"] = full(_mim(values, s["cc_side"]))
    op["cx"] = full(_mim(values, s["cx_side"]))
    op["cg"] = full(_mim(values, s["gate_cap_side"]))
    op["cff"] = full(_mim(values, s["cff_side"]))
    op["cb"] = full(_mim(values, s["cb_side"]))
    op["cd"] = full(_mim(values, s["dip_cap_side"] * paths.uses_dip(kind)))
    # the law path keeps the dip detector's CIB on the buffer gate
    op["cib"] = full(_mim(values, s["dip_bias_cap_side"] * (paths.uses_dip(kind) or kind == "law")))
    divider = vout / (r_top + r_bottom)

    # Minimum bias: beta multiplier, a unit diode against bias_ratio units over R
    r_bias = _resistor(values, s["bias_r_length"], fixed.get("bias_resistor", "rhigh"))
    wide = s["bias_ratio"] * s["bias_w"]
    # the wide side's drain sits one PMOS diode below VIN
    drain = np.maximum(vin - MIRROR_VSG, 0.3)
    ib1 = np.full(np.broadcast_shapes(s["bias_w"].shape, np.shape(drain)), 1e-6)
    for _ in range(BIAS_ROUNDS):
        unit = _diode(nmos, s["bias_w"], s["bias_l"], ib1)
        multiple = _mos(nmos, wide, s["bias_l"], np.maximum(drain - ib1 * r_bias, 0.03), ib1 * r_bias,
                        current=ib1)
        step = (unit["vgs"] - multiple["vgs"]) / r_bias
        settled = unit["valid"] & multiple["valid"] & (step > 0)
        ib1 = np.where(settled, np.sqrt(ib1 * np.where(step > 0, step, ib1)), ib1)
    bad["bias"] = full(~settled | (np.abs(step / ib1 - 1) > 1e-3))
    ib1 = full(ib1)
    op["ib1"] = ib1
    nb = _diode(nmos, s["bias_w"], s["bias_l"], ib1)["vgs"]

    # Minimum load: MBL sinks bleed_ratio Ib1 from VOUT, so Mo never runs below it
    mbl = _mos(nmos, s["bleed_ratio"] * s["bias_w"], s["bias_l"], vout, 0.0, vgs=nb)
    bleed = np.maximum(mbl["i"], 0.0)
    op["bleed"] = full(bleed)

    # Pass device and sense device
    finger = fixed["pass_finger_w"]
    w_mo = s["mo_fingers"] * finger
    ratio = s["mo_fingers"] / s["ms_fingers"]
    total = (load + divider + bleed) * ratio / (ratio - 1)
    mo = _mos(pmos, w_mo, fixed["pass_l"], vout - vin, 0.0, current=total)
    channel = total - np.maximum(mo["leak"], 0.0)
    bad["leakage"] = full(channel <= 0)
    mo = _mos(pmos, w_mo, fixed["pass_l"], vout - vin, 0.0, current=np.maximum(channel, 1e-15))
    bad["mo"] = full(~mo["valid"])
    sensed = total / ratio
    ms = _mos(pmos, s["ms_fingers"] * finger, fixed["pass_l"], vout - vin, 0.0, current=sensed)
    gate = vin + mo["vgs"]
    op.update(vout=full(vout), gate=full(gate), sensed=full(sensed), mo_total=full(total),
              divider=full(divider))
    op["mo_triode"] = full(np.abs(mo["vds"]) < np.maximum(mo["polarity"] * (mo["vgs"] - mo["vth"]), 0.0))

    # Sense mirror: MN2 copies MN1 at its own drain voltage into the diode MV1
    w_sense = s["sense_units"] * s["unit_w"]
    mn1 = _diode(nmos, w_sense, s["unit_l"], sensed)
    sensegate = mn1["vgs"]
    copied = sensed
    for _ in range(COPY_ROUNDS):
        mv1 = _diode(pmos, s["mirror_w"], s["mirror_l"], copied)
        mirror = vout + mv1["vgs"]
        mn2 = _mos(nmos, w_sense, s["unit_l"], mirror, 0.0, vgs=sensegate)
        copied = np.where(mn2["valid"] & (mn2["i"] > 0), mn2["i"], copied)
    mv2 = _mos(pmos, s["mirror_w"], s["mirror_l"], sensegate - vout, 0.0, current=sensed)

    # Tail and buffer currents at their unit ratios, a first estimate
    tail_fixed = s["tail_bias_ratio"] * ib1
    tail_adaptive = s["tail_units"] / s["sense_units"] * sensed
    tail = tail_fixed + tail_adaptive
    buffer_fixed = s["buffer_bias_ratio"] * ib1
    buffer_adaptive = s["buffer_units"] / s["sense_units"] * sensed
    if fixed.get("compensation", "buffer") != "buffer":
        buffer_fixed = buffer_fixed * 0.0
        buffer_adaptive = buffer_adaptive * 0.0
    buffer = buffer_fixed + buffer_adaptive

    # Boost at rest. MY0 copies the bias unit, MP2 copies MP1 and MW2 copies MW1, each at its own
    # drain voltage, since in weak inversion a copy at a higher drain carries several times more.
    w_idle = s["boost_idle_ratio"] * s["bias_w"]
    idle = s["boost_idle_ratio"] * ib1
    for _ in range(COPY_ROUNDS):
        mp1 = _diode(pmos, s["boost_in_w"], s["boost_in_l"], idle)
        boostin = vin + mp1["vgs"]
        my0 = _mos(nmos, w_idle, s["bias_l"], boostin, 0.0, vgs=nb)
        idle = np.where(my0["valid"] & (my0["i"] > 0), my0["i"], idle)
    mp1 = _diode(pmos, s["boost_in_w"], s["boost_in_l"], idle)
    boost_mid = s["boost_gain_p"] * idle
    for _ in range(COPY_ROUNDS):
        mw1 = _diode(nmos, s["boost_out_w"], s["boost_out_l"], boost_mid)
        mp2 = _mos(pmos, s["boost_gain_p"] * s["boost_in_w"], s["boost_in_l"], mw1["vgs"] - vin, 0.0,
                   vgs=mp1["vgs"])
        boost_mid = np.where(mp2["valid"] & (mp2["i"] > 0), mp2["i"], boost_mid)
    mw1 = _diode(nmos, s["boost_out_w"], s["boost_out_l"], boost_mid)
    mw2 = _mos(nmos, s["boost_gain_n"] * s["boost_out_w"], s["boost_out_l"], gate, 0.0, vgs=mw1["vgs"])
    boost_out = np.where(mw2["valid"], mw2["i"], s["boost_gain_n"] * boost_mid)
    # MWD holds the diode side at the rest current from a copy of the bias unit
    w_held = s["boost_idle_ratio"] * s["boost_gain_p"] * s["boost_gain_n"] * s["bias_w"]
    held = boost_out

    # Gate clamp: diode stack from VIN to the gate
    share = (gate - vin) / s["clamp_stack"]
    clamp = _mos(pmos, s["clamp_w"], s["clamp_l"], np.minimum(share, -0.026), 0.0, vgs=share)
    clamp_current = np.maximum(clamp["i"], 0.0)

    # Buffer gate: the replica MCB of MC runs Ib1 over RX, sized for buffer_source_v at tt_nom
    used = buffer > 0
    ratio_buffer = s["buffer_bias_ratio"]
    w_replica = np.where(used & (ratio_buffer > 0),
                         s["buffer_w"] / np.where(ratio_buffer > 0, ratio_buffer, 1.0), 0.0)
    x_length = s["bias_r_length"] * fixed["buffer_source_v"] / fixed["replica_drop"]
    kind_bias = fixed.get("bias_resistor", "rhigh")
    r_replica = _resistor(values, x_length, kind_bias)
    drop = ib1 * r_replica
    mcb = _diode(nmos, w_replica, s["buffer_l"], ib1, vsb=drop)
    buffergate = drop + mcb["vgs"]
    bad["replica"] = full(used & ~(ratio_buffer > 0))
    op.update(r_replica=full(r_replica), c_replica=full(_resistor_cap(values, x_length, kind_bias)),
              buffergate=full(buffergate))

    # Dip detector at rest; its tail or gate device carries leakage only
    dip = paths.dip(s, nmos, pmos, vin, ib1, nb, buffergate, gate, kind, temp)
    bad["dip"] = full(~dip["valid"])
    tail = tail + dip["tail"]

    # Mirror load, pair and buffer sources. The tail and the sinks copy MN1 and MB1 at the drain
    # voltages that the pair and the replica set, so the three are solved in turn.
    w_load = s["load_fingers"] * finger
    w_tail = s["tail_units"] * s["unit_w"]
    w_tail_fixed = s["tail_bias_ratio"] * s["bias_w"]
    w_sink = s["buffer_units"] * s["unit_w"] * used
    w_sink_fixed = s["buffer_bias_ratio"] * s["sink_w"] * used
    w_buffer = np.where(used, s["buffer_w"], 0.0)
    vref = s["vref"]
    node = np.full(shape, 0.2)
    x = np.full(shape, fixed["buffer_source_v"])
    left = tail / 2
    start = -mo["vgs"]
    # Load sources: MCR and MQR copy MC and its fixed sink at source_replica_ratio into the diode MFD,
    # and MF3 and MF4 copy MFD so that each feeds load_source_ratio of the buffer's fixed share
    on = s["load_source_ratio"] > 0
    w_source = np.where(on, s["source_w"], 0.0)
    w_replica_diode = np.where(on, s["source_w"] * s["source_replica_ratio"]
                               / np.where(on, s["load_source_ratio"], 1.0), 0.0)
    w_replica_sink = np.where(on, s["source_replica_ratio"], 0.0) * w_sink_fixed
    inner = None
    unit = law_tail = np.zeros(shape)
    for step in range(COPY_ROUNDS):
        if step:
            mt = _mos(nmos, w_tail, s["unit_l"], np.maximum(node, 0.03), 0.0, vgs=sensegate)
            mt0 = _mos(nmos, w_tail_fixed, s["bias_l"], np.maximum(node, 0.03), 0.0, vgs=nb)
            mq = _mos(nmos, w_sink, s["unit_l"], x, 0.0, vgs=sensegate)
            mq0 = _mos(nmos, w_sink_fixed, s["sink_l"], x, 0.0, vgs=nb)
            unit = np.maximum(mt["i"] / s["tail_units"], 0.0)
            law_tail = law_rest(s, unit, ib1)
            tail = np.where(mt["valid"] & mt0["valid"], mt["i"] + mt0["i"] + dip["tail"] + law_tail, tail)
            buffer = np.where(mq["valid"] & mq0["valid"], mq["i"] + mq0["i"], buffer)
        mqr = _mos(nmos, w_replica_sink, s["sink_l"], x, 0.0, vgs=nb)
        replica = np.maximum(mqr["i"], 0.0)
        mfd = _diode(pmos, w_replica_diode, s["source_l"], np.where(on, replica, 1e-9))
        mf4 = _mos(pmos, w_source, s["source_l"], gate - vin, 0.0, vgs=mfd["vgs"])
        outer = np.maximum(mf4["i"], 0.0)
        inner = outer if inner is None else inner

        # Mirror load balance. MF3 and MF4 feed the fixed share into DIODE and GATE, so the
        # mirror carries only what they leave; MF3 sits at the diode's drain voltage.
        for _ in range(4):
            carried = np.maximum(left + buffer + held - inner, 1e-3 * (left + buffer + held))
            ma3 = _diode(pmos, w_load, fixed["pass_l"], carried, start=start, rounds=2)
            start = np.where(ma3["valid"], -ma3["vgs"], start)
            ma4 = _mos(pmos, w_load, fixed["pass_l"], gate - vin, 0.0, vgs=ma3["vgs"])
            copy = ma4["i"] / np.where(ma3["i"] > 0, ma3["i"], 1.0)
            mf3 = _mos(pmos, w_source, s["source_l"], np.minimum(ma3["vgs"], -0.03), 0.0, vgs=mfd["vgs"])
            inner = np.where(mf3["valid"], np.maximum(mf3["i"], 0.0), inner)
            left = (tail - copy * (buffer + held - inner) - outer - clamp_current + buffer + boost_out
                    + dip["gate"]) / (1 + copy)
            mwd = _mos(nmos, w_held, s["bias_l"], np.maximum(vin + ma3["vgs"], 0.03), 0.0, vgs=nb)
            held = np.where(mwd["valid"], mwd["i"], held)
        right = tail - left
        balanced = (left > 0) & (right > 0) & (left + buffer + held > inner)
        left = np.clip(left, 1e-3 * tail, tail)
        right = np.clip(right, 1e-3 * tail, tail)
        diode = vin + ma3["vgs"]

        # Tail node: body effect feeds it back into VGS, and each round removes about two thirds of the error
        for _ in range(TAIL_ROUNDS):
            ma2 = _mos(nmos, s["pair_w"], s["pair_l"], np.maximum(gate - node, 0.03), node, current=right)
            node = np.clip(np.where(ma2["valid"], vref - ma2["vgs"], node), 0.0, 1.2)

        # Buffer sources one VGS of MC below the buffer gate
        for _ in range(BUFFER_ROUNDS):
            mc = _mos(nmos, w_buffer, s["buffer_l"], np.maximum(gate - x, 0.03), x, current=buffer)
            x = np.where(mc["valid"] & used, np.clip(buffergate - mc["vgs"], 0.03, 1.2), x)

    bad["balance"] = full(~balanced)
    op["source_replica"] = full(replica)
    op.update(tail_current=full(tail), buffer_current=full(buffer), left=full(left), right=full(right),
              diode=full(diode), boost_idle=full(idle), boost_middle=full(boost_mid),
              boost_out=full(boost_out), boost_held=full(held), clamp_current=full(clamp_current),
              buffer_source=full(x))
    op.update({f"dip_{key}": value for key, value in dip.items() if key not in ("devices", "valid")})
    # Law path: its output rests on the tail as law_rest sets, or on the gate at a fixed share of
    # Ib1 that a matched source returns
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15) * LAW_SLOPE
    law_gate = s["law_gate_ratio"] * ib1
    law_reference = np.minimum(s["law_ref_units"] * unit, s["law_clip_ratio"] * ib1)
    law_supply = law_reference + s["law_fade_units"] * unit + s["law_supply_share"] * law_tail + law_gate
    op.update(law_tail_rest=full(law_tail), law_gate_rest=full(law_gate), law_unit=full(unit),
              law_lag=full(s["law_lag"]),
              law_gm_tail=full(law_tail * s["law_gain"] / thermal),
              law_gm_gate=full(law_gate * s["law_gain"] / thermal))
    # Net current the path puts into the gate: the mirror returns what it takes from DIODE, and a
    # tail current splits evenly, so only its share that MA4 does not return is left
    op["path_gate_net"] = full(copy * held - boost_out - dip["gate"] + dip["tail"] * (copy - 1) / 2)

    # Pair
    ma2 = _mos(nmos, s["pair_w"], s["pair_l"], np.maximum(gate - node, 0.03), node, current=right)
    ma1 = _mos(nmos, s["pair_w"], s["pair_l"], np.maximum(diode - node, 0.03), node, current=left)
    fb = node + ma1["vgs"]
    offset = fb - vref
    op.update(tail=full(node), fb=full(fb), offset=full(offset), vout_dc=full(fb / beta))

    # Tail devices, buffer and sinks
    mt = _mos(nmos, w_tail, s["unit_l"], np.maximum(node, 0.03), 0.0, vgs=sensegate)
    mt0 = _mos(nmos, w_tail_fixed, s["bias_l"], np.maximum(node, 0.03), 0.0, vgs=nb)
    mc = _mos(nmos, w_buffer, s["buffer_l"], np.maximum(gate - x, 0.03), x, current=buffer)
    mc2 = _mos(nmos, w_buffer, s["buffer_l"], np.maximum(diode - x, 0.03), x, current=buffer)
    mq = _mos(nmos, w_sink, s["unit_l"], x, 0.0, vgs=sensegate)
    mq0 = _mos(nmos, w_sink_fixed, s["sink_l"], x, 0.0, vgs=nb)
    mwd = _mos(nmos, w_held, s["bias_l"], diode, 0.0, vgs=nb)

    devices = {"mo": mo, "ms": ms, "mv1": mv1, "mv2": mv2, "mn1": mn1, "mn2": mn2, "mt": mt, "mt0": mt0,
               "ma1": ma1, "ma2": ma2, "ma3": ma3, "ma4": ma4, "mc": mc, "mc2": mc2, "mq": mq,
               "mq2": mq, "mq0": mq0, "mq02": mq0, "mp1": mp1, "mp2": mp2, "my0": my0, "mw1": mw1,
               "mw2": mw2, "mwd": mwd, "mcb": mcb, "mf3": mf3, "mf4": mf4, "mfd": mfd, "mqr": mqr,
               "mbl": mbl, **dip["devices"]}
    op["devices"] = {name: {key: (full(value) if isinstance(value, np.ndarray) else value)
                            for key, value in device.items()} for name, device in devices.items()}
    op["clamp"] = {"g": full(clamp["gm"] / s["clamp_stack"]),
                   "c": full((clamp["cgs"] + clamp["cgb"]) / s["clamp_stack"])}
    for name, device in devices.items():
        bad[name] = bad.get(name, np.zeros(shape, bool)) | full(~device["valid"])
    bad["clamp"] = full(~clamp["valid"])

    # Headroom of the stacks: drain-source voltage less saturation voltage
    margin = fixed["saturation_margin"]
    room = {
        "ma1": np.abs(ma1["vds"]) - vdsat(ma1, temp),
        "ma2": np.abs(ma2["vds"]) - vdsat(ma2, temp),
        "mt": node - vdsat(mt, temp),
        "mt0": np.where(w_tail_fixed > 0, node - vdsat(mt0, temp), np.inf),
        "mc": np.where(buffer > 0, gate - x - vdsat(mc, temp), np.inf),
        "mq": np.where(w_sink > 0, x - vdsat(mq, temp), np.inf),
        "mq0": np.where(w_sink_fixed > 0, x - vdsat(mq0, temp), np.inf),
        "mv2": np.abs(mv2["vds"]) - vdsat(mv2, temp),
    }
    room = {name: full(value) - margin for name, value in room.items()}
    op["headroom"] = room
    op["headroom_v"] = np.min(np.stack(list(room.values())), axis=0)
    op["vref_low"] = full(vref + (vdsat(mt, temp) + margin - node))
    op["vref_high"] = full(vref + (gate - vdsat(ma2, temp) - margin - node))
    op["gate_swing_v"] = full(vin - gate)

    # Current drawn from VIN
    branches = fixed["reference_branches"] * ib1
    path = idle + boost_mid + dip["supply"] + law_supply
    supply = (total + sensed + ma3["i"] + ma4["i"] + inner + outer + replica + branches + path + clamp_current
              + fixed["startup_rest"])
    op["path_supply"] = full(path)
    op["supply"] = full(supply)
    op["iq"] = full(supply - load)
    op["bad"] = bad
    op["valid"] = ~np.any(np.stack(list(bad.values())), axis=0)
    return op


# ----------------------------------------------------------------------------
# Small-signal network
# ----------------------------------------------------------------------------

def elements(op, cload, compensation="buffer", break_at="sense"):
    """Conductances, capacitances and transconductances of the loop, as arrays.

    Each entry is (kind, name, nodes, value); kind g is a conductance, c a
    capacitance, t a transconductance from (control+, control-) to a current
    leaving nodes[0] and entering nodes[1].
    """
    if compensation not in ("buffer", "miller", "none"):
        raise DesignError(f"unknown compensation {compensation}")
    if break_at not in ("sense", "gate"):
        raise DesignError(f"unknown loop break {break_at}")
    out = []
    skip = {"mc", "mc2", "mq", "mq2", "mq0", "mq02", "mcb"} if compensation != "buffer" else set()
    for name, (_, terminals) in TERMINALS.items():
        if name in skip:
            continue
        device = op["devices"][name]
        d, g, s, b = terminals
        if break_at == "gate" and name in ("mo", "ms"):
            g = "probe"
        out += [("t", f"{name}.gm", (d, s, g, s), device["gm"]),
                ("g", f"{name}.gds", (d, s), device["gds"]),
                ("t", f"{name}.gmb", (d, s, b, s), device["gmb"]),
                ("c", f"{name}.cgs", (g, s), device["cgs"]),
                ("c", f"{name}.cgd", (g, d), device["cgd"]),
                ("c", f"{name}.cgb", (g, b), device["cgb"]),
                ("c", f"{name}.cdb", (d, b), device["cdb"])]
    top = "probe" if break_at == "sense" else "out"
    out += [("g", "clamp.g", ("vin", "gate"), op["clamp"]["g"]),
            ("c", "clamp.c", ("vin", "gate"), op["clamp"]["c"]),
            ("g", "r_top", (top, "fb"), 1 / op["r_top"]),
            ("g", "r_bottom", ("fb", None), 1 / op["r_bottom"]),
            ("c", "c_divider.top", (top, None), op["c_top"] / 2),
            ("c", "c_divider.fb", ("fb", None), op["c_top"] / 2 + op["c_bottom"] / 2),
            ("c", "cff", (top, "fb"), op["cff"]),
            ("c", "cb", ("out", "boostin"), op["cb"]),
            ("c", "cd", ("out", "dips"), op["cd"]),
            ("c", "cib", ("buffergate", None), op["cib"]),
            ("c", "cx", ("gate", "buffer"), op["cx"]),
            ("c", "cg", ("out", "gate"), op["cg"]),
            # the law node follows the fall of VOUT with the path's lag, at one ampere a volt
            ("t", "law.in", ("law", None, "out", None), np.ones(np.shape(op["vin"]))),
            ("g", "law.g", ("law", None), np.ones(np.shape(op["vin"]))),
            ("c", "law.c", ("law", None), op["law_lag"]),
            ("t", "law.tail", ("tail", None, "law", None), op["law_gm_tail"]),
            ("t", "law.gate", ("gate", None, "law", None), op["law_gm_gate"]),
            ("g", "r_replica", ("replica", None), 1 / op["r_replica"]),
            ("c", "c_replica", ("replica", None), op["c_replica"] / 2),
            ("c", "cload", ("out", None), np.broadcast_to(cload, np.shape(op["vin"])))]
    # a node whose devices carry no current would leave G singular, so each gets SPICE's gmin
    out += [("g", f"gmin.{node}", (node, None), np.full(np.shape(op["vin"]), GMIN)) for node in NODES]
    if compensation == "buffer":
        out.append(("c", "cc", ("out", "buffer"), op["cc"]))
    else:
        # the buffer's nodes are left without devices, so they are tied down to keep G invertible
        out += [("g", f"unused.{node}", (node, None), np.ones(np.shape(op["vin"])))
                for node in ("buffer", "buffer2", "buffergate")]
        if compensation == "miller":
            out.append(("c", "cc", ("out", "gate"), op["cc"]))
    return out


def law_rest(s, unit, ib1):
    """Rest of the law path's output on the tail at a sense unit current and Ib1.

    Its reference copies law_ref_units sense units, held under law_clip_ratio Ib1, less an offset of
    law_offset_ratio Ib1 and a fade of law_fade_units sense units; the output copies law_copy times
    what is left, which is nothing at no load and fades out as the load grows, and adds a fixed
    law_tail_ratio Ib1.
    """
    reference = np.minimum(s["law_ref_units"] * unit, s["law_clip_ratio"] * ib1)
    left = reference - s["law_offset_ratio"] * ib1 - s["law_fade_units"] * unit
    return s["law_copy"] * np.maximum(left, 0.0) + s["law_tail_ratio"] * ib1


def gate_transimpedance(conductance):
    """Closed-loop VOUT per ampere put into the gate of Mo at DC, from the sense break's matrix."""
    drive = np.zeros(conductance.shape[:-1] + (1,))
    drive[..., INDEX["gate"], 0] = 1.0
    return np.abs(np.linalg.solve(conductance, drive)[..., INDEX["out"], 0])


def driver(break_at):
    """Node on the driving side of the loop break."""
    return "out" if break_at == "sense" else "gate"


def matrices(items, shape, break_at="sense"):
    """Conductance and capacitance matrices (..., SIZE, SIZE) with both sources."""
    conductance = np.zeros(shape + (SIZE, SIZE))
    capacitance = np.zeros(shape + (SIZE, SIZE))
    for kind, _, nodes, value in items:
        value = np.broadcast_to(value, shape)
        target = capacitance if kind == "c" else conductance
        if kind in ("g", "c"):
            a, b = (INDEX.get(node) for node in nodes)
            _pair(target, a, b, a, b, value)
        else:
            p, q, plus, minus = (INDEX.get(node) for node in nodes)
            _pair(target, p, q, plus, minus, value)
    for row, (plus, minus) in ((SOURCE_VIN, (INDEX["vin"], None)),
                               (SOURCE_PROBE, (INDEX["probe"], INDEX[driver(break_at)]))):
        conductance[..., plus, row] += 1
        conductance[..., row, plus] += 1
        if minus is not None:
            conductance[..., minus, row] -= 1
            conductance[..., row, minus] -= 1
    return conductance, capacitance


def _pair(matrix, p, q, plus, minus, value):
    for row, sign_row in ((p, 1), (q, -1)):
        if row is None:
            continue
        for column, sign_column in ((plus, 1), (minus, -1)):
            if column is not None:
                matrix[..., row, column] += sign_row * sign_column * value


def responses(conductance, capacitance, frequencies, break_at="sense"):
    """Tian's loop gain at the probe and VIN-to-VOUT gain; arrays (..., frequencies)."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    shape = conductance.shape[:-2]
    system = conductance[..., None, :, :] + s[:, None, None] * capacitance[..., None, :, :]
    drive = np.zeros((SIZE, 3))
    drive[SOURCE_PROBE, 0] = 1.0
    drive[INDEX["probe"], 1] = 1.0
    drive[SOURCE_VIN, 2] = 1.0
    flat = system.reshape((-1, SIZE, SIZE))
    solution = np.empty((flat.shape[0], SIZE, 3), complex)
    for start in range(0, flat.shape[0], CHUNK):
        solution[start:start + CHUNK] = np.linalg.solve(flat[start:start + CHUNK], drive)
    solution = solution.reshape(shape + (s.size, SIZE, 3))
    side, probe = INDEX[driver(break_at)], INDEX["probe"]
    current = solution[..., SOURCE_PROBE, 1]
    # an out-of-table point may leave a zero probe voltage; its NaN is marked by the caller
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_gain = -solution[..., side, 0] / solution[..., probe, 0]
        current_gain = current / (1 - current)
        loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    return loop, solution[..., INDEX["out"], 2]


# ----------------------------------------------------------------------------
# Margins from the loop gain
# ----------------------------------------------------------------------------

def margins(loop, frequencies):
    """Unity-gain frequency and least phase margin over every downward crossing."""
    frequencies = np.asarray(frequencies, dtype=float)
    # a zero or infinite sample is undecided below; its warnings are not errors
    with np.errstate(divide="ignore", invalid="ignore"):
        return _margins(loop, frequencies)


def _margins(loop, frequencies):
    magnitude = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop), axis=-1))
    phase = phase - 360 * np.round(phase[..., :1] / 360)
    above = magnitude >= 0
    crossing = above[..., :-1] & ~above[..., 1:]
    lf = np.log(frequencies)
    t = magnitude[..., :-1] / np.where(crossing, magnitude[..., :-1] - magnitude[..., 1:], 1.0)
    at = np.exp(lf[:-1] + t * np.diff(lf))
    phase_at = phase[..., :-1] + t * np.diff(phase, axis=-1)
    # a phase that rises past zero (right-half-plane poles) wraps into a small or negative margin
    margin = np.where(crossing, np.mod(phase_at + 360, 360) - 180, np.inf).min(axis=-1)
    ugf = np.where(crossing, at, -np.inf).max(axis=-1)
    count = crossing.sum(axis=-1)
    undecided = (count == 0) | (np.real(loop[..., 0]) <= 0) | ~np.all(np.isfinite(loop), axis=-1)
    margin = np.where(undecided, np.nan, margin)
    ugf = np.where(undecided, np.nan, ugf)
    return margin, ugf, count


def damping(conductance, capacitance, highest=1e9):
    """Least damping ratio of the closed loop's poles below highest (Hz), and that pole's frequency.

    The poles are the inverse eigenvalues of -inv(G) C, because C is singular
    and G, the closed loop at DC, is not.
    """
    flat_g = conductance.reshape((-1, SIZE, SIZE))
    flat_c = capacitance.reshape((-1, SIZE, SIZE))
    least = np.empty(flat_g.shape[0])
    where = np.empty(flat_g.shape[0])
    for start in range(0, flat_g.shape[0], CHUNK):
        block = slice(start, start + CHUNK)
        inverse = -np.linalg.solve(flat_g[block], flat_c[block])
        values = np.linalg.eigvals(inverse)
        with np.errstate(divide="ignore", invalid="ignore"):
            poles = np.where(np.abs(values) > 0, 1 / values, np.inf)
        keep = np.isfinite(poles) & (np.abs(poles) < 2 * np.pi * highest)
        ratio = np.where(keep, -poles.real / np.abs(np.where(keep, poles, 1.0)), np.inf)
        pick = np.argmin(ratio, axis=-1)
        least[block] = np.take_along_axis(ratio, pick[:, None], axis=-1)[:, 0]
        where[block] = np.abs(np.take_along_axis(poles, pick[:, None], axis=-1)[:, 0]) / (2 * np.pi)
    shape = conductance.shape[:-2]
    least = np.where(np.isfinite(least), least, 1.0)
    return least.reshape(shape), where.reshape(shape)


# ----------------------------------------------------------------------------
# Whole grid
# ----------------------------------------------------------------------------

def evaluate(description, sizes=None, model=None, folder=tables.FOLDER, frequencies=FREQUENCIES,
             compensation=None, workers=1, load_step=None):
    """Figures of a batch of designs over the grid; arrays lead with (designs, corners).

    With more than one worker the blocks of designs go to forked processes,
    which inherit the tables, and result["ops"] is None.
    """
    grid = description.grid
    sizes = description.batch() if sizes is None else sizes
    fixed = fixed_inputs(description, compensation, load_step)
    compensation = fixed["compensation"]
    model = model or models(grid.corners, folder)
    designs = next(iter(sizes.values())).size
    block = max(1, CHUNK // (grid.loads.size * grid.cloads.size * len(frequencies)))
    blocks = [{name: np.asarray(value)[start:start + block] for name, value in sizes.items()}
              for start in range(0, designs, block)]
    if workers > 1 and len(blocks) > 1:
        global _SHARED
        _SHARED = (grid, fixed, model, frequencies, compensation)
        try:
            context = multiprocessing.get_context("fork")
            with context.Pool(min(workers, len(blocks))) as pool:
                parts = pool.map(_evaluate_shared, blocks, chunksize=1)
        finally:
            _SHARED = None
        ops = None
    else:
        parts = [_evaluate(grid, part, fixed, model, frequencies, compensation) for part in blocks]
        ops = [part["ops"] for part in parts]
    result = {key: np.concatenate([part[key] for part in parts]) for key in parts[0] if key != "ops"}
    result["ops"] = ops
    return result


_SHARED = None


def _evaluate_shared(sizes):
    result = _evaluate(*_SHARED[:1], sizes, *_SHARED[1:])
    result.pop("ops")
    return result


def _evaluate(grid, sizes, fixed, model, frequencies, compensation):
    figures = {}
    ops = []
    for corner in grid.corners:
        op = operating_point(sizes, fixed, corner, model[corner.name], grid.loads)
        ops.append(op)
        shape = op["vin"].shape + (grid.cloads.size,)
        cload = np.broadcast_to(grid.cloads, shape)
        expand = lambda value: np.broadcast_to(np.asarray(value)[..., None], shape)
        widened = {**op, "vin": expand(op["vin"]), **_expanded(op, expand)}
        found = {}
        for break_at, key in (("sense", ""), ("gate", "_gate")):
            items = elements(widened, cload, compensation, break_at)
            conductance, capacitance = matrices(items, shape, break_at)
            loop, _ = responses(conductance, capacitance, frequencies, break_at)
            found[f"pm_deg{key}"], found[f"ugf_hz{key}"], found[f"crossings{key}"] = margins(loop, frequencies)
            if break_at == "sense":
                found["damping"], found["ring_hz"] = damping(conductance, capacitance)
                found["gate_ohm"] = gate_transimpedance(conductance[..., 0, :, :])
                points, supply = responses(conductance, capacitance, (0.0,) + PSRR_FREQUENCIES)
                with np.errstate(divide="ignore", invalid="ignore"):
                    found["gain_db"] = 20 * np.log10(np.abs(points[..., 0]))
                    found["psrr_100k_db"] = -20 * np.log10(np.abs(supply[..., 1]))
                    found["psrr_10m_db"] = -20 * np.log10(np.abs(supply[..., 2]))
        found.update(paper(op, cload, expand))
        pole, zero = feedback_node(op)
        found["fb_pole_hz"], found["ff_zero_hz"] = pole, zero
        for key in ("iq", "offset", "vout_dc", "headroom_v", "vref_low", "vref_high", "gate", "tail_current",
                    "buffer_current", "ib1", "sensed", "gate_swing_v", "path_gate_net"):
            found[key] = np.where(op["valid"], op[key], np.nan)
        found["valid"] = op["valid"]
        found["mo_triode"] = op["mo_triode"] & op["valid"]
        supplies = np.asarray(grid.quiescent_vdd, dtype=float)
        rest = operating_point(sizes, fixed, corner, model[corner.name], np.zeros(supplies.size),
                               vin=supplies[None, :])
        found["iq_vdd"] = np.where(rest["valid"], rest["iq"], np.nan)
        found["path_vdd"] = np.where(rest["valid"], rest["path_supply"], np.nan)
        for key, value in found.items():
            figures.setdefault(key, []).append(value)
    result = {key: np.stack(value, axis=1) for key, value in figures.items()}
    result["iq_ua"] = result.pop("iq_vdd") * 1e6
    result["iq_load_ua"] = result.pop("iq") * 1e6
    result["path_rest_ua"] = result.pop("path_vdd") * 1e6
    # the grid starts at no load, which the loads' check in design.py holds
    result["gate_current_na"] = np.abs(result["path_gate_net"][:, :, 0]) * 1e9
    # the path's net gate current moves VOUT by its closed-loop transimpedance at every load
    result["gate_ohm"] = np.where(result["valid"], result["gate_ohm"], np.nan)
    result["gate_shift_mv"] = np.max(np.abs(result["path_gate_net"]) * result["gate_ohm"], axis=2) * 1e3
    result["gate_current_sweep_na"] = np.max(np.abs(result["path_gate_net"]), axis=2) * 1e9
    vout = result["vout_dc"]
    result["load_reg_mv"] = 1e3 * (vout.max(axis=2) - vout.min(axis=2))
    for key in [name for name in result if name.startswith(("pm_deg", "ugf_hz", "psrr", "gain_db", "damping",
                                                            "ring_hz"))]:
        result[key] = np.where(result["valid"][..., None], result[key], np.nan)

    # A closed loop with a pole in the right half plane has no margin to speak of
    stable = result["damping"] > 0
    for key in ("pm_deg", "pm_deg_gate", "ugf_hz", "ugf_hz_gate"):
        result[key] = np.where(stable, result[key], np.nan)
    result["stable"] = stable
    result["ops"] = ops
    return result


def _expanded(op, expand):
    devices = {name: {key: (expand(value) if isinstance(value, np.ndarray) else value)
                      for key, value in device.items()} for name, device in op["devices"].items()}
    plain = {key: expand(op[key]) for key in ("r_top", "r_bottom", "c_top", "c_bottom", "cc", "cx", "cg", "cff", "cb",
                                              "cd", "cib", "r_replica", "c_replica", "law_gm_tail", "law_gm_gate",
                                              "law_lag")}
    return {"devices": devices, "clamp": {key: expand(value) for key, value in op["clamp"].items()}, **plain}


def paper(op, cload, expand):
    """The paper's dominant pole, output pole and unity-gain frequency."""
    devices = op["devices"]
    mo, ms, ma1, ma2, ma4 = (devices[name] for name in ("mo", "ms", "ma1", "ma2", "ma4"))
    ca = expand(mo["cgs"] + mo["cgd"] + mo["cgb"] + ms["cgs"] + ms["cgd"] + ms["cgb"])
    ra = expand(1 / (ma2["gds"] + ma4["gds"]))
    load = expand(op["load"])
    with np.errstate(divide="ignore"):
        conductance = expand(mo["gds"]) + load / expand(op["vout"]) + 1 / expand(op["r_top"] + op["r_bottom"])
    ro = 1 / conductance
    co = cload + expand(mo["cdb"])
    with np.errstate(divide="ignore", invalid="ignore"):
        ugf = expand(op["beta"] * ma1["gm"] * mo["gm"]) * ro / ca
        return {"paper_pa_hz": 1 / (2 * np.pi * ca * ra), "paper_po_hz": 1 / (2 * np.pi * co * ro),
                "paper_ugf_hz": ugf / (2 * np.pi)}


def feedback_node(op):
    """Pole of the feedback node and zero of the feed-forward capacitor (Hz)."""
    ma1 = op["devices"]["ma1"]
    resistance = op["r_top"] * op["r_bottom"] / (op["r_top"] + op["r_bottom"])
    capacitance = ma1["cgs"] + ma1["cgd"] + ma1["cgb"] + op["c_top"] / 2 + op["c_bottom"] / 2 + op["cff"]
    pole = 1 / (2 * np.pi * resistance * capacitance)
    with np.errstate(divide="ignore"):
        zero = 1 / (2 * np.pi * op["r_top"] * op["cff"])
    return pole, zero


# ----------------------------------------------------------------------------
# Small-signal netlist for ngspice
# ----------------------------------------------------------------------------

def netlist(items, point, frequencies, break_at="sense", title="welt loop small-signal network"):
    """SPICE deck of the network at one grid point, printing Tian's loop gain."""
    name = lambda node: "0" if node is None else node
    lines = [f"* {title}", "vsupply vin 0 dc 0", f"vprobe probe {driver(break_at)} dc 0 ac 1",
             "iprobe 0 probe dc 0 ac 0"]
    for count, (kind, label, nodes, value) in enumerate(items):
        value = float(np.asarray(value)[point])
        if value == 0:
            continue
        if kind == "c":
            lines.append(f"c{count} {name(nodes[0])} {name(nodes[1])} {value:.12g}")
        elif kind == "g":
            lines.append(f"g{count} {name(nodes[0])} {name(nodes[1])} {name(nodes[0])} {name(nodes[1])} {value:.12g}")
        else:
            lines.append(f"g{count} {' '.join(name(node) for node in nodes)} {value:.12g}")
    lines += [".control", "set num_threads=1"]
    side = driver(break_at)
    for k, frequency in enumerate(frequencies):
        band = f"ac lin 1 {frequency:.12g} {frequency:.12g}"
        first = f"ac{2 * k + 1}"
        lines += ["alter vprobe ac = 1", "alter iprobe ac = 0", band,
                  f"let voltage_gain = -v({side})/v(probe)",
                  "alter vprobe ac = 0", "alter iprobe ac = 1", band,
                  "let current_gain = i(vprobe)/(1 - i(vprobe))",
                  f"let loop = ({first}.voltage_gain*current_gain - 1)/({first}.voltage_gain + current_gain + 2)",
                  f"let loop_mag_{k} = mag(loop)",
                  f"let loop_phase_{k} = ph(loop)*180/pi",
                  f"print loop_mag_{k}", f"print loop_phase_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def supply_netlist(items, point, frequencies, title="welt closed-loop supply rejection"):
    """SPICE deck of the closed loop at one grid point, printing VOUT per volt of VIN."""
    deck = netlist(items, point, (), "sense", title).splitlines()
    deck[1] = "vsupply vin 0 dc 0 ac 1"
    deck[2] = "vprobe probe out dc 0 ac 0"
    end = deck.index(".endc")
    for k, frequency in enumerate(frequencies):
        deck[end:end] = [f"ac lin 1 {frequency:.12g} {frequency:.12g}", f"let supply_mag_{k} = mag(v(out))",
                         f"print supply_mag_{k}"]
        end += 3
    return "\n".join(deck)

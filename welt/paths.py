# ============================================================================
# paths.py  Load-step paths of the regulator at rest
# ============================================================================

import numpy as np

from .design import LOAD_STEPS
from .devices import BOLTZMANN_OVER_Q, diode, mos

KINDS = LOAD_STEPS
ROUNDS = 4

# Voltage across the cascode and the copy at rest, from the copy's drain to VIN (V)
COPY_DROP = 0.8
# Drain voltage at which the bleeder, the reset and the tail device are looked up (V)
SINK_DRAIN = 0.3


def uses_dip(kind):
    return kind in ("dip_tail", "dip_gate")


def dip(s, nmos, pmos, vin, ib1, nb, buffergate, gate, kind, temp):
    """Dip detector at rest: currents, node voltages and devices; arrays (designs, loads)."""
    shape = np.broadcast_shapes(np.shape(vin), np.shape(ib1), np.shape(gate), s["dip_sink_ratio"].shape)
    on = 1.0 if uses_dip(kind) else 0.0
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)

    # Detector: MDS sinks I0 from DIPS, MDC passes it from DIPD at the buffer gate
    w_sink = on * s["dip_sink_ratio"] * s["sink_w"]
    w_detector = on * s["dip_detector_w"]
    source = np.full(shape, 0.25)
    drain = np.broadcast_to(vin - 0.5, shape).copy()
    load = on * s["dip_load_ratio"] * ib1
    for _ in range(ROUNDS):
        mds = mos(nmos, w_sink, s["sink_l"], np.maximum(source, 0.03), 0.0, vgs=nb)
        i0 = np.maximum(mds["i"], 0.0)
        mdc = mos(nmos, w_detector, s["dip_detector_l"], np.maximum(drain - source, 0.03), source, current=i0)
        source = np.where(mdc["valid"] & (i0 > 0), np.clip(buffergate - mdc["vgs"], 0.03, 1.2), source)

        # MDL carries less than I0, and the diode MDD the rest
        excess = np.maximum(i0 - load, 0.0)
        mdd = diode(pmos, on * s["dip_diode_w"], s["dip_diode_l"], excess)
        drain = np.where(excess > 0, vin + mdd["vgs"], vin)

    # Copy of MDD, held under the limit of MDM
    limit = on * s["dip_limit_ratio"] * ib1
    w_copy = on * s["dip_copy"] * s["dip_diode_w"]
    mdo = mos(pmos, w_copy, s["dip_diode_l"], -np.maximum(vin - COPY_DROP, 0.03), 0.0, vgs=mdd["vgs"])
    copied = np.minimum(np.maximum(mdo["i"], 0.0), limit)
    keeper = on * s["dip_keeper_ratio"] * ib1

    # Bleeder and reset hold DIPM down while the copy stays below them
    bleed = mos(nmos, on * s["dip_bleed_ratio"] * s["bias_w"], s["bias_l"], SINK_DRAIN, 0.0, vgs=nb)
    reset = mos(nmos, on * s["dip_reset_w"], s["dip_mirror_l"], SINK_DRAIN, 0.0, vgs=source)
    sink = np.maximum(bleed["i"], 0.0) + np.maximum(reset["i"], 0.0)
    over = np.maximum(copied + keeper - sink, 0.0)
    mdw = diode(nmos, on * s["dip_mirror_w"], s["dip_mirror_l"], over)
    # below the bleeder's capacity DIPM sits where MDB and MDR, in triode, carry the copy
    share = np.minimum((copied + keeper) / np.where(sink > 0, sink, 1.0), 1.0 - 1e-9)
    out = np.where(over > 0, mdw["vgs"], -thermal * np.log1p(-share))
    mdb = mos(nmos, on * s["dip_bleed_ratio"] * s["bias_w"], s["bias_l"], np.maximum(out, 0.03), 0.0, vgs=nb)
    mdr = mos(nmos, on * s["dip_reset_w"], s["dip_mirror_l"], np.maximum(out, 0.03), 0.0, vgs=source)

    # Tail or gate device, a copy of MDW
    w_out = on * s["dip_gain"] * s["dip_mirror_w"]
    mdt = mos(nmos, w_out * (kind == "dip_tail"), s["dip_mirror_l"], SINK_DRAIN, 0.0, vgs=out)
    mdg = mos(nmos, w_out * (kind == "dip_gate"), s["dip_mirror_l"], np.maximum(gate, 0.03), 0.0, vgs=out)
    full = lambda value: np.broadcast_to(value, shape).copy()
    valid = mds["valid"] & mdc["valid"] & mdd["valid"] & mdo["valid"] & bleed["valid"] & mdw["valid"]
    return {
        "devices": {"mds": mds, "mdc": mdc, "mdd": mdd, "mdo": mdo, "mdb": mdb, "mdr": mdr, "mdw": mdw,
                    "mdt": mdt, "mdg": mdg},
        "source": full(source), "drain": full(drain), "out": full(out),
        "i0": full(i0), "load": full(load), "copied": full(copied), "keeper": full(keeper), "limit": full(limit),
        "sink": full(sink), "bleed": full(np.maximum(bleed["i"], 0.0)),
        "tail": full(np.maximum(mdt["i"], 0.0)), "gate": full(np.maximum(mdg["i"], 0.0)),
        "supply": full(i0 + copied + keeper), "valid": full(valid),
    }

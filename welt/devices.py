# ============================================================================
# devices.py  Table lookups of one transistor or diode
# ============================================================================

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def mos(table, width, length, vds, vsb, current=None, vgs=None):
    """Small-signal values of one device; current is a magnitude (A)."""
    given = current if vgs is None else vgs
    width, length, vds, vsb, given = np.broadcast_arrays(*(np.asarray(item, dtype=float)
                                                           for item in (width, length, vds, vsb, given)))
    shape = width.shape
    p = table.device.polarity
    if vgs is None:
        current = given
        active = (width > 0) & (current > 0)
        given = {"id_w": np.where(active, p * current / np.where(width > 0, width, 1.0), p * 1e-3)}
    else:
        active = width > 0
        given = {"vgs": given}
    found = table.lookup_many(np.where(active, length, table.length[0]).ravel(), vds.ravel(), vsb.ravel(),
                              **{key: value.ravel() for key, value in given.items()})
    w = np.where(active, width, 0.0)
    i = p * found["id_w"].reshape(shape) * w
    out = {
        "vgs": found["vgs"].reshape(shape),
        "vds": vds,
        "vsb": vsb,
        "vth": found["vth"].reshape(shape),
        "i": i,
        "gm": found["gm_id"].reshape(shape) * i,
        "gds": found["gds_id"].reshape(shape) * i,
        "gmb": found["gmb_id"].reshape(shape) * i,
        "cgs": found["cgs_w"].reshape(shape) * w,
        "cgd": found["cgd_w"].reshape(shape) * w,
        "cdb": found["cdb_w"].reshape(shape) * w,
        "leak": p * found["ileak_w"].reshape(shape) * w,
    }
    out["cgb"] = np.maximum(found["cgg_w"].reshape(shape) * w - out["cgs"] - out["cgd"], 0.0)
    out["valid"] = found["valid"].reshape(shape) | ~active
    out["polarity"] = p
    for key in ("vgs", "vth", "i", "gm", "gds", "gmb", "cgs", "cgd", "cdb", "leak", "cgb"):
        out[key] = np.where(active, np.nan_to_num(out[key]), 0.0)
    return out


def diode(table, width, length, current, vsb=0.0, start=0.7, rounds=4):
    p = table.device.polarity
    shape = np.broadcast_shapes(np.shape(width), np.shape(current), np.shape(vsb), np.shape(start))
    vds = np.broadcast_to(p * np.asarray(start, dtype=float), shape).copy()
    for _ in range(rounds - 1):
        op = mos(table, width, length, np.clip(np.abs(vds), 0.03, 3.5) * p, vsb, current=current)
        vds = np.where(op["valid"] & (np.abs(op["vgs"]) > 0), op["vgs"], vds)
    return mos(table, width, length, np.clip(np.abs(vds), 0.03, 3.5) * p, vsb, current=current)


def vdsat(op, temp):
    """Saturation voltage: overdrive (never below zero) plus four thermal voltages."""
    p = op["polarity"]
    return np.maximum(p * (op["vgs"] - op["vth"]), 0.0) + 4 * BOLTZMANN_OVER_Q * (temp + 273.15)

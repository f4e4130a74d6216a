# ============================================================================
# test_operating_point.py  Loop model DC point against ngspice
# ============================================================================

import numpy as np
import pytest

from welt import loop, ngspice, passives


# Points of the comparison
CORNERS = ("tt_nom", "ff_hot_max")
LOADS = (0.0, 1e-3, 10e-3)

# Gate and offset in V, split as a share of the pair current. A model error
# must stay below the share of the ngspice value or below the floor, whichever
# is larger. The floors are well under the offset at light load, so a factor
# of 2 or a swapped sign of the offset is caught down to a few hundred uV.
GATE_TOLERANCE = 10e-3
SHARE          = 0.25
OFFSET_FLOOR   = 0.2e-3
SPLIT_FLOOR    = 5e-4

# TAIL + VGS(MA2) must give back VREF once the tail node is solved
NODE_TOLERANCE = 50e-6

# Pair current against the tail source; the rest is drain junction leakage
LEAKAGE_SHARE = 0.01

FIGURES = {
    "gate":   "v(gate)",
    "vout":   "v(out)",
    "fb":     "v(fb)",
    "left":   "i(vleft)",
    "right":  "i(vright)",
}

def label(corner, load):
    return f"{corner}-{load * 1e3:g}mA"


POINTS = [pytest.param(corner, load, id=label(corner, load)) for corner in CORNERS for load in LOADS]


# ----------------------------------------------------------------------------
# Core loop deck
# ----------------------------------------------------------------------------

def instance(name, drain, gate, source, bulk, device, width, length, fingers):
    return (f"{name} {drain} {gate} {source} {bulk} {device} w={width * 1e6:.6g}u l={length * 1e6:.6g}u "
            f"ng={int(fingers)}")


def deck(corner, sizes, fixed, op):
    """Mo, MS, the error amplifier and the divider, with one DC point per load."""
    finger = fixed["pass_finger_w"]
    pass_l = fixed["pass_l"]
    lines = [
        f"* welt core loop operating point at {corner.name}",
        f".lib {ngspice.models()}/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",

        # supply and reference
        f"vsupply vin 0 dc {corner.vdd:g}",
        f"vreference vref 0 dc {sizes['vref']:.9g}",

        # power stage
        instance("xmo", "out", "gate", "vin", "vin", loop.PMOS, sizes["mo_fingers"] * finger, pass_l,
                 sizes["mo_fingers"]),
        instance("xms", "sense", "gate", "vin", "vin", loop.PMOS, sizes["ms_fingers"] * finger, pass_l,
                 sizes["ms_fingers"]),

        # The voltage mirror is ideal: E holds the drain of MS at VOUT and
        # sinks its current, and F draws the same current from VOUT, as MV1
        # does through MN2.
        "vsense sense held 0",
        "emirror held 0 out 0 1",
        "fmirror out 0 vsense 1",

        # error amplifier
        instance("xma3", "diode", "diode", "vin", "vin", loop.PMOS, sizes["load_fingers"] * finger, pass_l,
                 sizes["load_fingers"]),
        instance("xma4", "gate", "diode", "vin", "vin", loop.PMOS, sizes["load_fingers"] * finger, pass_l,
                 sizes["load_fingers"]),
        # load sources: MF3 and MF4 copy the diode MFD, which carries the
        # model's replica current from an ideal source
        instance("xmfd", "replica", "replica", "vin", "vin", loop.PMOS,
                 sizes["source_w"] * sizes["source_replica_ratio"] / sizes["load_source_ratio"],
                 sizes["source_l"], 1),
        instance("xmf3", "diode", "replica", "vin", "vin", loop.PMOS, sizes["source_w"], sizes["source_l"], 1),
        instance("xmf4", "gate", "replica", "vin", "vin", loop.PMOS, sizes["source_w"], sizes["source_l"], 1),
        "ireplica replica 0 dc 0",
        "vleft diode left 0",
        "vright gate right 0",
        instance("xma1", "left", "fb", "tail", "0", loop.NMOS, sizes["pair_w"], sizes["pair_l"], 1),
        instance("xma2", "right", "vref", "tail", "0", loop.NMOS, sizes["pair_w"], sizes["pair_l"], 1),

        # The model takes the tail, the buffers MC and MC2, the boost sinks
        # MW2 and MWD, the gate clamp and the minimum load as currents, so each is an ideal
        # source at the model's value for the load. The tail is therefore
        # held and does not follow the sensed current of this deck.
        "itail tail 0 dc 0",
        "isink gate 0 dc 0",
        "isink2 diode 0 dc 0",
        "iclamp vin gate dc 0",

        # divider and load
        f"rtop out fb {op['r_top'][0, 0]:.9g}",
        f"rbottom fb 0 {op['r_bottom'][0, 0]:.9g}",
        "iload out 0 dc 0",
        "ibleed out 0 dc 0",

        ".control",
        "set num_threads=1",
    ]
    devices = op["devices"]
    for k, load in enumerate(op["load"][0]):
        lines += [
            f"alter iload dc = {load:.9g}",
            f"alter itail dc = {op['tail_current'][0, k]:.9g}",
            f"alter isink dc = {op['buffer_current'][0, k] + devices['mw2']['i'][0, k]:.9g}",
            f"alter isink2 dc = {op['buffer_current'][0, k] + devices['mwd']['i'][0, k]:.9g}",
            f"alter iclamp dc = {op['clamp_current'][0, k]:.9g}",
            f"alter ireplica dc = {op['source_replica'][0, k]:.9g}",
            f"alter ibleed dc = {op['bleed'][0, k]:.9g}",
            "op",
        ]
        for name, vector in FIGURES.items():
            lines += [f"let {name}_{k} = {vector}", f"print {name}_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures(output, count):
    printed = ngspice.figures(output, [f"{name}_{k}" for name in FIGURES for k in range(count)])
    return {name: np.array([printed[f"{name}_{k}"] for k in range(count)]) for name in FIGURES}


# ----------------------------------------------------------------------------
# Shared inputs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def points(description, model, tmp_path_factory):
    """Model and ngspice values per corner, each an array over LOADS."""
    found = {}
    for corner in description.grid.corners:
        if corner.name not in CORNERS:
            continue
        op = loop.operating_point(description.batch(), description.fixed, corner, model[corner.name], LOADS)
        assert op["valid"].all(), f"model point invalid at {corner.name}"
        text = deck(corner, description.sizes, description.fixed, op)
        output = ngspice.run(text, tmp_path_factory.mktemp(corner.name), timeout=120)
        found[corner.name] = (op, figures(output, len(LOADS)))
    assert sorted(found) == sorted(CORNERS)
    return found


def welt_split(op, k):
    left, right = op["left"][0, k], op["right"][0, k]
    return (left - right) / (left + right)


def spice_split(spice, k):
    left, right = spice["left"][k], spice["right"][k]
    return (left - right) / (left + right)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_pair_carries_the_tail(points, corner):
    op, spice = points[corner]
    pair = spice["left"] + spice["right"]
    assert np.all(np.abs(pair / op["tail_current"][0] - 1) < LEAKAGE_SHARE)


# ----------------------------------------------------------------------------
# Model against ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, load", POINTS)
def test_gate_matches_ngspice(points, corner, load):
    op, spice = points[corner]
    k = LOADS.index(load)
    assert op["gate"][0, k] == pytest.approx(spice["gate"][k], abs=GATE_TOLERANCE)


@pytest.mark.parametrize("corner, load", POINTS)
def test_offset_matches_ngspice(points, description, corner, load):
    """Offset at FB and VOUT, which is FB over the divider ratio."""
    op, spice = points[corner]
    k = LOADS.index(load)
    offset = spice["fb"][k] - description.sizes["vref"]
    tolerance = max(SHARE * abs(offset), OFFSET_FLOOR)
    assert op["offset"][0, k] == pytest.approx(offset, abs=tolerance)
    assert op["vout_dc"][0, k] == pytest.approx(spice["vout"][k], abs=tolerance / op["beta"][0, k])


@pytest.mark.parametrize("corner, load", POINTS)
def test_tail_split_matches_ngspice(points, corner, load):
    """Share of the pair current by which MA1 leads MA2."""
    op, spice = points[corner]
    k = LOADS.index(load)
    split = spice_split(spice, k)
    assert welt_split(op, k) == pytest.approx(split, abs=max(SHARE * abs(split), SPLIT_FLOOR))


@pytest.mark.parametrize("corner", CORNERS)
def test_load_regulation_matches_ngspice(points, corner):
    op, spice = points[corner]
    welt = np.ptp(op["vout_dc"][0])
    reference = np.ptp(spice["vout"])
    assert welt == pytest.approx(reference, rel=SHARE)


# ----------------------------------------------------------------------------
# Sense of the load regulation
# ----------------------------------------------------------------------------

# At no load Mo needs little VSG, so the gate rises toward VIN and squeezes
# the VSD of MA4. MA4 then copies less of MA3, MA1 takes the larger part of
# the tail and FB settles above VREF. At 10 mA both load devices sit near the
# same VSD and the offset nearly vanishes, so VOUT falls as the load rises.
@pytest.mark.parametrize("corner", CORNERS)
def test_output_falls_from_no_load_to_full_load(points, corner):
    op, spice = points[corner]
    assert op["vout_dc"][0, 0] > op["vout_dc"][0, -1]
    assert spice["vout"][0] > spice["vout"][-1]
    assert welt_split(op, 0) > welt_split(op, len(LOADS) - 1)
    assert spice_split(spice, 0) > spice_split(spice, len(LOADS) - 1)


# ----------------------------------------------------------------------------
# Tail node of the model
# ----------------------------------------------------------------------------

def test_tail_node_gives_back_the_reference(description, model):
    """Solved TAIL + VGS(MA2) is VREF at every corner and load of the grid."""
    for corner in description.grid.corners:
        op = loop.operating_point(description.batch(), description.fixed, corner, model[corner.name],
                                  description.grid.loads)
        vgs = op["devices"]["ma2"]["vgs"]
        assert np.abs(op["tail"] + vgs - description.sizes["vref"]).max() < NODE_TOLERANCE, corner.name


# ----------------------------------------------------------------------------
# Buffer bias and tail against the schematic
# ----------------------------------------------------------------------------

# The tables hold 2 um fingers and MCB and MC have 20 um ones, which puts the
# table's VGS up to 12 mV below the schematic's. The buffer source is the
# difference of two such VGS, so most of that error cancels there.
SCHEMATIC_CORNERS = ("tt_nom", "ss_cold_min")
BUFFER_GATE_TOLERANCE = 20e-3
BUFFER_SOURCE_TOLERANCE = 5e-3
COPY_SHARE = 0.03

BIAS = {
    "buffergate":    "v(xdut.xcore.ib)",
    "buffer_source": "v(xdut.xcore.xbuffer.buf)",
    "tail_current":  ("@n.xdut.xcore.xamp.xmt.nsg13_hv_nmos[ids] + "
                      "@n.xdut.xcore.xamp.xmt0.nsg13_hv_nmos[ids]"),
    "buffer_current": ("@n.xdut.xcore.xbuffer.xmq.nsg13_hv_nmos[ids] + "
                       "@n.xdut.xcore.xbuffer.xmq0.nsg13_hv_nmos[ids]"),
}

# Tail and buffer currents that the model misses by more than the share
TAIL_MISSES = {
    ("tt_nom", 0.0): "listed miss: the model's tail at no load is 0.449 uA against 0.426 uA, 5 % high",
    ("ss_cold_min", 0.0): "listed miss: the model's tail at no load is 0.263 uA against 0.243 uA, 8 % high",
    ("ss_cold_min", 10e-3): "listed miss: the model's tail at 10 mA is 72.1 uA against 64.1 uA, 12 % high,"
                            " where the 24 tail units run at a low drain voltage at 1.5 V",
    ("tt_nom", 1e-3): "listed miss: the model's buffer current at 1 mA is 12.45 uA against 12.95 uA, 4 % low,"
                      " since the fixed sinks at L 5 um copy the diode of NB at L 1 um through the tables",
    ("ss_cold_min", 1e-3): "listed miss: the model's buffer current at 1 mA is 10.87 uA against 11.31 uA, 4 % low,"
                           " since the fixed sinks at L 5 um copy the diode of NB at L 1 um through the tables",
}

# Buffer sources that the model misses by more than the tolerance
SOURCE_MISSES = {
    ("ss_cold_min", 0.0): "listed miss: the model's buffer source at no load is 163.1 mV against 157.9 mV,"
                          " 5.2 mV high, as the sinks at L 5 um carry less in the model",
}


def schematic_points(misses):
    return [pytest.param(corner, load, id=label(corner, load),
                         marks=[pytest.mark.xfail(strict=True, reason=misses[corner, load])]
                         if (corner, load) in misses else [])
            for corner in SCHEMATIC_CORNERS for load in LOADS]


@pytest.fixture(scope="module")
def regulator(regulator_netlist):
    return regulator_netlist


def schematic_deck(corner, netlist, vref):
    lines = [f"* welt buffer bias of the schematic at {corner.name}",
             f".lib {ngspice.models()}/cornerMOShv.lib mos_{corner.process}",
             *(f".lib {ngspice.models()}/{library}" for library in passives.libraries(corner)),
             f".temp {corner.temp:g}",
             f".include {netlist}",
             f"vin vin 0 dc {corner.vdd:g}",
             f"vref vref 0 dc {vref:.9g}",
             "iload vout 0 dc 0",
             "xdut vin vout vout vref 0 ldo",
             ".nodeset v(vout) = 1.2",
             ".options itl1=1000",
             ".control",
             "set num_threads=1"]
    for k, load in enumerate(LOADS):
        lines += [f"alter iload dc = {load:.9g}", "op"]
        for name, vector in BIAS.items():
            lines += [f"let {name}_{k} = {vector}", f"print {name}_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def bias_points(description, model, regulator, tmp_path_factory):
    found = {}
    for corner in description.grid.corners:
        if corner.name not in SCHEMATIC_CORNERS:
            continue
        op = loop.operating_point(description.batch(), description.fixed, corner, model[corner.name], LOADS)
        output = ngspice.run(schematic_deck(corner, regulator, description.sizes["vref"]),
                             tmp_path_factory.mktemp(corner.name), timeout=120)
        printed = ngspice.figures(output, [f"{name}_{k}" for name in BIAS for k in range(len(LOADS))])
        found[corner.name] = (op, {name: np.array([printed[f"{name}_{k}"] for k in range(len(LOADS))])
                                   for name in BIAS})
    assert sorted(found) == sorted(SCHEMATIC_CORNERS)
    return found


@pytest.mark.parametrize("corner, load", schematic_points(SOURCE_MISSES))
def test_buffer_bias_matches_the_schematic(bias_points, corner, load):
    op, spice = bias_points[corner]
    k = LOADS.index(load)
    assert op["buffergate"][0, k] == pytest.approx(spice["buffergate"][k], abs=BUFFER_GATE_TOLERANCE)
    assert op["buffer_source"][0, k] == pytest.approx(spice["buffer_source"][k], abs=BUFFER_SOURCE_TOLERANCE)


@pytest.mark.parametrize("corner, load", schematic_points(TAIL_MISSES))
def test_tail_and_sinks_match_the_schematic(bias_points, corner, load):
    op, spice = bias_points[corner]
    k = LOADS.index(load)
    assert op["tail_current"][0, k] == pytest.approx(spice["tail_current"][k], rel=COPY_SHARE)
    assert op["buffer_current"][0, k] == pytest.approx(spice["buffer_current"][k], rel=COPY_SHARE)

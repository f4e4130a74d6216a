# ============================================================================
# test_transient.py  Undershoot estimate against ngspice and hand figures
# ============================================================================

import ast
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT
from conftest import printed_figures as figures
from welt import design, loop, ngspice, tables, transient


CORNER      = "tt_nom"
SPICE_RTOL  = 0.10     # Welt against ngspice, same reduced regulator
HAND_RTOL   = 0.02     # Welt against the charge deficit
START_GATE  = 5e-3     # V, ngspice's DC gate against Welt's operating point
QUIET_FALL  = 0.01     # mV, largest fall without a load step

# Pass fingers at the bottom of their range, too few for the top load
FEW_FINGERS = 100

# Gate held still: tail near 36 nA at the start load, no Cc and no boost coupling
FROZEN    = {"tail_bias_ratio": 0.0, "tail_units": 1, "sense_units": 16, "cc_side": 0.0, "cb_side": 0.0}
RESERVOIR = 100e-9


# ----------------------------------------------------------------------------
# Shared inputs
# ----------------------------------------------------------------------------

# The reduced regulator in ngspice holds the boost of the starting design
@pytest.fixture(scope="module")
def fixed(description):
    return dict(description.fixed, compensation=description.compensation, load_step="boost")


def at_corner(description, name=CORNER, **changes):
    """The description cut to one corner, with grid entries replaced."""
    corner = next(corner for corner in description.grid.corners if corner.name == name)
    return replace(description, grid=replace(description.grid, corners=[corner], **changes))


def ramp_point(description, sizes, model, fixed):
    """Operating point of the first corner at both ends of the load ramp."""
    grid = description.grid
    corner = grid.corners[0]
    return loop.operating_point(sizes, fixed, corner, model[corner.name], [grid.step_from, grid.step_to])


# ----------------------------------------------------------------------------
# Reduced regulator in ngspice
# ----------------------------------------------------------------------------

def reduced(description, model, fixed):
    """Values of the reduced regulator at the starting design, as transient.py takes them."""
    sizes = description.batch()
    size = {name: float(value[0]) for name, value in sizes.items()}
    op = ramp_point(description, sizes, model, fixed)
    at_start = lambda key: float(op[key][0, 0])

    # Mo's own capacitances come from the kit model in the deck, and Cc is
    # placed there with its buffer, so both are taken out of Welt's matrix.
    shape = op["vin"].shape
    kept = [(kind, name, tuple("out" if node == "probe" else node for node in nodes), value)
            for kind, name, nodes, value in loop.elements(op, np.zeros(shape), fixed["compensation"], "sense")
            if not name.startswith("mo.c") and name != "cc"]
    _, matrix = loop.matrices(kept, shape)
    pick = [loop.INDEX[name] for name in ("out", "gate", "boostin")]
    capacitance = 0.5 * (matrix[0, 0][pick][:, pick] + matrix[0, 1][pick][:, pick])
    diagonal = lambda node: 0.5 * float(matrix[0, 0][loop.INDEX[node], loop.INDEX[node]]
                                        + matrix[0, 1][loop.INDEX[node], loop.INDEX[node]])

    # Pass device as parallel copies of the table device
    width = size["mo_fingers"] * fixed["pass_finger_w"]
    copies = width / tables.WIDTH
    assert copies == pytest.approx(round(copies), abs=1e-9)
    boost_copies = size["boost_in_w"] / tables.WIDTH
    assert boost_copies == pytest.approx(round(boost_copies), abs=1e-9)
    ratio = size["mo_fingers"] / size["ms_fingers"]

    return {
        "corner":       description.grid.corners[0],
        "vin":          at_start("vin"),
        "vout":         at_start("vout"),
        "gate":         at_start("gate"),
        "copies":       round(copies),
        "pass_l":       fixed["pass_l"],
        "sense_share":  1 / ratio,
        "divider":      at_start("r_top") + at_start("r_bottom"),
        "tail_fixed":   size["tail_bias_ratio"] * at_start("ib1"),
        "tail_share":   size["tail_units"] / size["sense_units"] / ratio,
        "pair_gain":    0.5 * float(op["devices"]["ma1"]["gm"][0, 0]) / at_start("left") * at_start("beta"),
        "cc":           at_start("cc"),
        "capacitance":  capacitance,
        "sense_cap":    diagonal("sensegate"),
        "mid_cap":      diagonal("boostmid"),
        "gain_p":       size["boost_gain_p"],
        "gain_n":       size["boost_gain_n"],
        "boost_copies": round(boost_copies),
        "boost_l":      size["boost_in_l"],
        "boost_idle":   at_start("boost_idle"),
    }


def deck(point, cload, grid):
    """Transient deck of the reduced regulator for one load capacitance."""
    corner = point["corner"]
    capacitance = point["capacitance"]
    ground = capacitance.sum(axis=1)
    models = ngspice.models()
    number = lambda value: f"{value:.9g}"
    unit = lambda value: f"{value * 1e6:.6g}u"
    sensed = f"{{isense}}*exp(v(sg)/{transient.THERMAL_SLOPE:g})"
    amplifier = (f"({number(point['tail_fixed'])} + {number(point['tail_share'] / point['sense_share'])}*{sensed})"
                 f"*tanh({number(point['pair_gain'])}*(v(out) - {number(point['vout'])}))")
    return "\n".join([
        f"* welt undershoot cross-check at {corner.name}, cload {cload * 1e12:g} pF",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        "",
        "* Supply and pass device",
        f"vsupply vin 0 {number(point['vin'])}",
        f"xmo drain gate vin vin sg13_hv_pmos w={unit(tables.WIDTH)} l={unit(point['pass_l'])} ng=1 "
        f"m={point['copies']}",
        "vpass drain out 0",
        f"fsense out 0 vpass {number(point['sense_share'])}",
        "",
        "* Output load",
        f"rdivider out 0 {number(point['divider'])}",
        f"iload out 0 pwl(0 {grid.step_from:g} {grid.step_ramp:g} {grid.step_to:g})",
        f"cout out 0 {number(ground[0] + cload)}",
        "",
        "* Sense mirror diode in weak inversion",
        f".param isense = {number(point['sense_share'] * grid.step_from)}",
        "fmirror 0 sg vpass " + number(point["sense_share"]),
        f"bmirror sg 0 i={sensed}",
        f"csg sg 0 {number(point['sense_cap'])}",
        "",
        "* Error amplifier with adaptive tail",
        f"bamp 0 gate i={amplifier}",
        f"cgate gate 0 {number(ground[1])}",
        f"cmiller out gate {number(-capacitance[0, 1])}",
        "",
        "* Cc into the buffer, whose current is passed on to the gate",
        f"ccomp out buffer {number(point['cc'])}",
        "vbuffer buffer 0 0",
        "fbuffer 0 gate vbuffer 1",
        "",
        # The gate clamp is left out. Its four diodes share at most 0.92 V of
        # gate drive at this point and carry far less than the tail.
        "* Boost, its mirror node in weak inversion",
        f"xmp1 boostdrain boostin vin vin sg13_hv_pmos w={unit(tables.WIDTH)} l={unit(point['boost_l'])} ng=1 "
        f"m={point['boost_copies']}",
        "vboostin boostdrain boostin 0",
        f"iidle boostin 0 {number(point['boost_idle'])}",
        f".param imid = {number(point['gain_p'] * point['boost_idle'])}",
        f"fmid 0 mid vboostin {number(point['gain_p'])}",
        f"bmid mid 0 i={{imid}}*exp(v(mid)/{transient.THERMAL_SLOPE:g})",
        f"cmid mid 0 {number(point['mid_cap'])}",
        f"bboost gate 0 i={number(point['gain_n'])}*{{imid}}*(exp(v(mid)/{transient.THERMAL_SLOPE:g}) - 1)",
        f"cboost out boostin {number(-capacitance[0, 2])}",
        f"cboostin boostin 0 {number(ground[2])}",
        "",
        f".nodeset v(out)={number(point['vout'])} v(gate)={number(point['gate'])}",
        "",
        ".control",
        "set num_threads=1",
        "tran 0.1n 1u 0 0.1n",
        "let undershoot_mv = 1000*(v(out)[0] - vecmin(v(out)))",
        "let gate_start_v = v(gate)[0]",
        "let out_start_v = v(out)[0]",
        "print undershoot_mv",
        "print gate_start_v",
        "print out_start_v",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def crosscheck(description, model, fixed, tmp_path_factory):
    """Welt's undershoot and ngspice's figures at every step load capacitance."""
    single = at_corner(description, step_cloads=(0.0, 100e-12))
    welt = transient.undershoot(single, single.batch(), model, fixed)
    point = reduced(single, model, fixed)
    spice = []
    for cload in single.grid.step_cloads:
        folder = tmp_path_factory.mktemp(f"transient_{cload * 1e12:.0f}p")
        spice.append(figures(ngspice.run(deck(point, cload, single.grid), folder, timeout=120)))
    return welt, spice, point


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

# Seen in this test's run at tt_nom: Welt 259.1 mV against ngspice 257.6 mV
# at 0 pF, and Welt 288.7 mV against ngspice 289.1 mV at 100 pF. Both take
# the feedback divider as instant, so the pole of the feedback node is
# outside this comparison.
@pytest.mark.parametrize("index", [0, 1], ids=["0pF", "100pF"])
def test_undershoot_matches_ngspice(crosscheck, index):
    welt, spice, _ = crosscheck
    assert welt["undershoot_mv"][0, 0, index] == pytest.approx(spice[index]["undershoot_mv"], rel=SPICE_RTOL)


def test_ngspice_starts_at_welt_operating_point(crosscheck):
    """The kit device at Mo's width carries the start load at Welt's gate voltage."""
    # Seen in this test's run: gate 2.75560 V in ngspice, 2.75549 V in Welt
    _, spice, point = crosscheck
    for found in spice:
        assert found["gate_start_v"] == pytest.approx(point["gate"], abs=START_GATE)
        assert found["out_start_v"] == pytest.approx(point["vout"], abs=1e-4)


def test_load_capacitance_sense_agrees_with_ngspice(crosscheck):
    """Both simulations fall further with 100 pF than with none."""
    # More load capacitance slows the fall of VOUT, so Cc passes less current
    # to the gate and Mo takes longer to catch up with the load.
    welt, spice, _ = crosscheck
    assert welt["undershoot_mv"][0, 0, 1] > welt["undershoot_mv"][0, 0, 0]
    assert spice[1]["undershoot_mv"] > spice[0]["undershoot_mv"]


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

# With the gate held still, Mo keeps its start current and the output capacitor
# alone supplies the ramp's deficit, so with dI the load change and tr the ramp
#   fall(t) = dI t^2 / (2 tr C)        for t <= tr
#   fall(t) = dI (t - tr/2) / C        for t >  tr
# The matrix adds under 5 pF to the 100 nF reservoir, and the divider's and
# Mo's drain conductance share of the change is below 0.1 %.
# Seen in this test's run: 1.2399, 4.9544 and 93.891 mV against 1.2375,
# 4.9500 and 94.050 mV.
@pytest.mark.parametrize("stop", [50e-9, 100e-9, 1e-6], ids=["mid_ramp", "ramp_end", "run_end"])
def test_frozen_gate_falls_by_the_charge_deficit(description, model, fixed, stop):
    single = at_corner(description, step_cloads=(RESERVOIR,))
    grid = single.grid
    sizes = single.batch(**FROZEN)
    result = transient.undershoot(single, sizes, model, fixed, stop=stop)

    change = grid.step_to - grid.step_from
    if stop <= grid.step_ramp:
        deficit = change * stop ** 2 / (2 * grid.step_ramp)
    else:
        deficit = change * (stop - grid.step_ramp / 2)
    assert result["undershoot_mv"][0, 0, 0] == pytest.approx(1e3 * deficit / RESERVOIR, rel=HAND_RTOL)

    # The gate must indeed stay put, to within 20 mV
    op = ramp_point(single, sizes, model, fixed)
    assert op["valid"].all()
    assert result["gate_drive_v"][0, 0, 0] - op["gate_swing_v"][0, 0] < 0.02


def test_no_load_step_gives_no_fall(description, model, fixed):
    """A ramp from the start load to itself leaves VOUT where it started."""
    # Seen in this test's run: at most 0.004 mV over every corner and capacitance
    grid = description.grid
    still = replace(description, grid=replace(grid, step_to=grid.step_from))
    result = transient.undershoot(still, still.batch(), model, fixed)
    assert np.all(np.isfinite(result["undershoot_mv"]))
    assert np.all(np.abs(result["undershoot_mv"]) < QUIET_FALL)


# ----------------------------------------------------------------------------
# Input handling and sense
# ----------------------------------------------------------------------------

def test_out_of_table_design_gives_nan(description, model, fixed):
    """The few-finger design is NaN where its ramp leaves the table, and its neighbour is untouched."""
    sizes = description.batch(mo_fingers=[FEW_FINGERS, description.sizes["mo_fingers"]])
    both = transient.undershoot(description, sizes, model, fixed)
    alone = transient.undershoot(description, description.batch(), model, fixed)
    grid = description.grid
    shape = (2, len(grid.corners), len(grid.step_cloads))
    for key, value in both.items():
        assert value.shape == shape, key

    # NaN exactly where either end of the ramp is invalid
    for c, corner in enumerate(grid.corners):
        op = loop.operating_point(sizes, fixed, corner, model[corner.name], [grid.step_from, grid.step_to])
        invalid = ~op["valid"].all(axis=1)
        for key, value in both.items():
            np.testing.assert_array_equal(np.isnan(value[:, c, :]), np.broadcast_to(invalid[:, None], (2, shape[2])),
                                          err_msg=f"{key} at {corner.name}")
    assert np.isnan(both["undershoot_mv"][0]).any()

    for key, value in alone.items():
        np.testing.assert_allclose(both[key][1], value[0], rtol=1e-12, atol=0, err_msg=key)


def test_size_outside_its_range_raises(description, model, fixed):
    with pytest.raises(design.DesignError, match="mo_fingers"):
        transient.undershoot(description, description.batch(mo_fingers=FEW_FINGERS - 1), model, fixed)


def test_larger_cc_falls_less(description, model, fixed):
    """The fall shrinks as Cc grows, at every corner and load capacitance."""
    # Cc passes the output's slope to the gate through the buffer and adds to
    # the output's capacitance, and both act against the fall.
    # Seen in this test's run at tt_nom, 0 pF: 346.9, 197.2 and 123.2 mV.
    sides = [30e-6, description.sizes["cc_side"], 60e-6]
    assert sides == sorted(sides)
    result = transient.undershoot(description, description.batch(cc_side=sides), model, fixed)
    fall = result["undershoot_mv"]
    assert np.all(np.isfinite(fall))
    assert np.all(fall[0] > fall[1]) and np.all(fall[1] > fall[2])


# ----------------------------------------------------------------------------
# Divider side of the output
# ----------------------------------------------------------------------------

def test_cff_loads_the_output(description, model, fixed):
    # Adding the 2.4 pF of the largest Cff to the load capacitance instead
    # gives 198.17 mV, so a fall that does not move by 0.1 mV ignores it.
    single = at_corner(description)
    result = transient.undershoot(single, single.batch(cff_side=[0.0, 40e-6]), model, fixed)
    fall = result["undershoot_mv"][:, 0, 0]
    assert abs(fall[1] - fall[0]) > 0.1


# ----------------------------------------------------------------------------
# Above the loop model
# ----------------------------------------------------------------------------

def test_evaluate_adds_the_ramp_to_the_loop_figures(description, model, fixed):
    """The ramp figures of evaluate are those of undershoot, and the rest those of the loop model."""
    single = at_corner(description)
    sizes = single.batch()
    both = transient.evaluate(single, sizes, model, load_step=fixed["load_step"])
    np.testing.assert_array_equal(both["undershoot_mv"], transient.undershoot(single, sizes, model, fixed)["undershoot_mv"])
    alone = loop.evaluate(single, sizes, model, load_step=fixed["load_step"])
    for key in ("pm_deg", "pm_deg_gate", "psrr_100k_db", "iq_ua", "load_reg_mv"):
        np.testing.assert_array_equal(both[key], alone[key], err_msg=key)


def test_evaluate_without_the_ramp_leaves_it_undecided(description, model):
    single = at_corner(description)
    result = transient.evaluate(single, single.batch(), model, step=False)
    for key in ("undershoot_mv", "gate_drive_v", "path_peak_ua"):
        assert result[key].shape == (1, 1, len(single.grid.step_cloads))
        assert np.isnan(result[key]).all(), key


def test_loop_model_does_not_import_the_ramp():
    """The small-signal model stays below the ramp estimate, which imports it."""
    tree = ast.parse((ROOT / "welt/loop.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            names |= {alias.name for alias in node.names} | {getattr(node, "module", None) or ""}
    assert not [name for name in names if "transient" in name.split(".")]

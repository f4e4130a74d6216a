# ============================================================================
# test_loop.py  Loop model pieces against hand calculations
# ============================================================================

import math
import warnings

import numpy as np
import pytest

from conftest import BUILT, LIMITS, ROOT
from welt import apply, loop, passives


# Pass device fingers at the bottom of their range, too few for the top load
FEW_FINGERS = 100

# Thermal voltage per kelvin from the SI constants. The model rounds k/q to
# seven digits, which moves 4 kT/q by 3 nV, so voltages are compared to 1 uV.
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VOLTAGE_TOLERANCE = 1e-6

# Point of the starting design checked by hand
CORNER = "tt_nom"
LOAD = 1e-3
CLOAD = 33e-12

# Linear interpolation of ln|T| and phase against ln f over one grid step h
# is off by at most h^2/8 times the curvature. Two real poles bend ln|T| by
# at most 1 and the phase by at most 1/2 rad per ln f squared, and the slope
# of ln|T| at the crossing is at least 1, so ln(ugf) is off by h^2/8 and the
# margin by 1.5 h^2/8 rad at most.
STEP = math.log(loop.FREQUENCIES[1] / loop.FREQUENCIES[0])
UGF_TOLERANCE = STEP ** 2 / 8
MARGIN_TOLERANCE_DEG = math.degrees(1.5 * STEP ** 2 / 8)


# ----------------------------------------------------------------------------
# Shared inputs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def corner(description):
    return next(corner for corner in description.grid.corners if corner.name == CORNER)


@pytest.fixture(scope="module")
def op(description, model, corner):
    return loop.operating_point(description.batch(), description.fixed, corner, model[corner.name],
                                description.grid.loads)


@pytest.fixture(scope="module")
def values(corner):
    return passives.load(corner.name, BUILT)


@pytest.fixture(scope="module")
def point(description):
    """Index of the checked load in the grid."""
    return int(np.flatnonzero(description.grid.loads == LOAD)[0])


def at(value, l):
    return float(np.asarray(value)[0, l])


def rhigh(values, length, kind="rhigh"):
    return values[f"{kind}_ohm_per_m"] * length + values[f"{kind}_fixed_ohm"]


def rhigh_cap(values, length):
    return values["rhigh_cap_f_per_m"] * length + values["rhigh_cap_fixed_f"]


def mim(values, side):
    return values["mim_f_per_m2"] * side ** 2 + values["mim_f_per_m"] * 4 * side


def gate_cap(device, l):
    return at(device["cgs"], l) + at(device["cgd"], l) + at(device["cgb"], l)


# ----------------------------------------------------------------------------
# Hand-built networks
# ----------------------------------------------------------------------------

def network(used):
    """Blank G and C with every node outside used tied down by 1 S."""
    conductance = np.zeros((loop.SIZE, loop.SIZE))
    capacitance = np.zeros((loop.SIZE, loop.SIZE))
    for name in loop.NODES:
        if name not in used:
            conductance[loop.INDEX[name], loop.INDEX[name]] = 1.0
    return conductance, capacitance


def branch(matrix, a, b, value):
    """Two-terminal element between named nodes, None being ground."""
    for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if row is not None and column is not None:
            matrix[loop.INDEX[row], loop.INDEX[column]] += sign * value


def sources(conductance, driver):
    """VIN source to ground and the probe source from probe to the driver."""
    vin, probe = loop.SOURCE_VIN, loop.SOURCE_PROBE
    for node, row, sign in (("vin", vin, 1), ("probe", probe, 1), (driver, probe, -1)):
        conductance[loop.INDEX[node], row] += sign
        conductance[row, loop.INDEX[node]] += sign


def unused(*used):
    """Items tying every node outside used to ground."""
    return [("g", f"tie.{name}", (name, None), 1.0) for name in loop.NODES if name not in used]


def two_pole(frequencies, gain, first, second):
    f = np.asarray(frequencies)
    return gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def two_pole_crossing(gain, first, second):
    """Unity-gain frequency and phase margin of a two-pole loop, closed form."""
    # |T| = 1 gives u^2/(f1 f2)^2 + u (1/f1^2 + 1/f2^2) + 1 - T0^2 = 0 in u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return ugf, 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

GM = 1e-3
G_A = 10e-6
G_B = 1e-6
C_A = 1e-12
CHECKED = np.array([1e3, 1e6, 14.6e6, 1e8])


def test_unilateral_loop_is_one_pole():
    """A transconductor from probe to out gives T0 = gm/(GA+GB) and one pole at (GA+GB)/(2 pi CA)."""
    conductance, capacitance = network({"out", "probe"})
    branch(conductance, "out", None, G_A)
    branch(capacitance, "out", None, C_A)
    branch(conductance, "probe", None, G_B)
    conductance[loop.INDEX["out"], loop.INDEX["probe"]] += GM
    sources(conductance, "out")

    gain, _ = loop.responses(conductance, capacitance, CHECKED)

    # T0 = 1e-3 / 11e-6 = 90.9, fp = 11e-6 / (2 pi 1 pF) = 1.751 MHz
    t0 = GM / (G_A + G_B)
    fp = (G_A + G_B) / (2 * math.pi * C_A)
    assert t0 == pytest.approx(90.909, rel=1e-4)
    assert fp == pytest.approx(1.7507e6, rel=1e-4)
    np.testing.assert_allclose(np.abs(gain), t0 / np.sqrt(1 + (CHECKED / fp) ** 2), rtol=1e-9)
    np.testing.assert_allclose(np.degrees(np.angle(gain)), -np.degrees(np.arctan(CHECKED / fp)),
                               rtol=0, atol=1e-7)


G_TOP = 2e-6
C_TOP = 0.2e-12
G_FB = 5e-6
C_FB = 1e-12


def divider_network():
    conductance, capacitance = network({"out", "probe", "fb"})
    branch(conductance, "out", None, G_A)
    branch(capacitance, "out", None, C_A)
    branch(conductance, "probe", "fb", G_TOP)
    branch(capacitance, "probe", "fb", C_TOP)
    branch(conductance, "fb", None, G_FB)
    branch(capacitance, "fb", None, C_FB)
    conductance[loop.INDEX["out"], loop.INDEX["fb"]] += GM
    sources(conductance, "out")
    return conductance, capacitance


def divider_return_ratio(frequencies):
    """Return ratio of gm with out and probe joined: gm YT / (YA (YT + YF) + YT YF)."""
    s = 2j * np.pi * np.asarray(frequencies)
    y_a, y_top, y_fb = G_A + s * C_A, G_TOP + s * C_TOP, G_FB + s * C_FB
    return GM * y_top / (y_a * (y_top + y_fb) + y_top * y_fb)


def test_divider_loading_enters_through_the_current_half():
    """A bilateral divider on the probe loads the driver, which only the current injection sees."""
    conductance, capacitance = divider_network()
    gain, _ = loop.responses(conductance, capacitance, CHECKED)
    np.testing.assert_allclose(gain, divider_return_ratio(CHECKED), rtol=1e-9)

    # At DC T = gm GT / (GA (GT + GF) + GT GF) = 25.0, while the voltage
    # injection alone, gm GT / (GA (GT + GF)), would give 28.6.
    dc, _ = loop.responses(conductance, capacitance, [0.0])
    assert dc[0].real == pytest.approx(25.0, rel=1e-9)
    assert abs(dc[0].imag) < 1e-9


def test_matrices_stamp_the_hand_network():
    """The item list of the divider network gives the same G and C as stamped by hand."""
    items = [("g", "ga", ("out", None), G_A),
             ("c", "ca", ("out", None), C_A),
             ("g", "gtop", ("probe", "fb"), G_TOP),
             ("c", "ctop", ("probe", "fb"), C_TOP),
             ("g", "gfb", ("fb", None), G_FB),
             ("c", "cfb", ("fb", None), C_FB),
             ("t", "gm", ("out", None, "fb", None), GM)]
    conductance, capacitance = loop.matrices(items + unused("out", "probe", "fb"), ())
    hand_g, hand_c = divider_network()
    np.testing.assert_array_equal(conductance, hand_g)
    np.testing.assert_array_equal(capacitance, hand_c)


G_OUT = 20e-6
C_OUT = 100e-12
GM_AMP = 50e-6
G_GATE = 1e-6
C_GATE = 0.5e-12
C_PASS = 2e-12


def test_gate_break_gives_both_poles():
    """Broken at the gate, T = gmA gmO / ((GO + s CO)(GG + s (CG + CP))) with the pass gate on the probe."""
    items = [("c", "pass.cgs", ("probe", None), C_PASS),
             ("t", "pass.gm", ("out", None, "probe", None), GM),
             ("g", "out.g", ("out", None), G_OUT),
             ("c", "out.c", ("out", None), C_OUT),
             ("t", "amp.gm", (None, "gate", "out", None), GM_AMP),
             ("g", "gate.g", ("gate", None), G_GATE),
             ("c", "gate.c", ("gate", None), C_GATE)]
    conductance, capacitance = loop.matrices(items + unused("out", "probe", "gate"), (), break_at="gate")
    gain, _ = loop.responses(conductance, capacitance, CHECKED, break_at="gate")

    # T0 = 1e-3 * 50e-6 / (20e-6 * 1e-6) = 2500, poles at 31.8 kHz and 63.7 kHz
    t0 = GM * GM_AMP / (G_OUT * G_GATE)
    output_pole = G_OUT / (2 * math.pi * C_OUT)
    gate_pole = G_GATE / (2 * math.pi * (C_GATE + C_PASS))
    assert t0 == pytest.approx(2500.0)
    assert (output_pole, gate_pole) == pytest.approx((31.831e3, 63.662e3), rel=1e-4)
    expected = two_pole(CHECKED, t0, output_pole, gate_pole)
    np.testing.assert_allclose(gain, expected, rtol=1e-9)


G_PASS = 30e-6


def test_supply_gain_is_the_closed_loop_divider():
    """VIN to out through the pass gds is GD / (GD + GA + GB + gm + s CA) with the loop closed."""
    items = [("g", "pass.gds", ("vin", "out"), G_PASS),
             ("g", "ga", ("out", None), G_A),
             ("c", "ca", ("out", None), C_A),
             ("g", "gb", ("probe", None), G_B),
             ("t", "gm", ("out", None, "probe", None), GM)]
    conductance, capacitance = loop.matrices(items + unused("vin", "out", "probe"), ())
    _, supply = loop.responses(conductance, capacitance, CHECKED)
    s = 2j * np.pi * CHECKED
    expected = G_PASS / (G_PASS + G_A + G_B + GM + s * C_A)

    # 30/1041 is -30.81 dB at low frequency, rising past the closed-loop pole
    assert 20 * math.log10(abs(expected[0])) == pytest.approx(-30.81, abs=0.01)
    np.testing.assert_allclose(supply, expected, rtol=1e-9)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

TWO_POLE = (100.0, 10e3, 1e6)


def test_two_pole_margin_on_the_model_grid():
    """T0 = 100 with poles at 10 kHz and 1 MHz crosses near 786 kHz with 52.6 deg."""
    ugf, margin = two_pole_crossing(*TWO_POLE)
    assert ugf == pytest.approx(786.2e3, rel=1e-3)
    assert margin == pytest.approx(52.56, abs=0.01)

    found, unity, count = loop.margins(two_pole(loop.FREQUENCIES, *TWO_POLE), loop.FREQUENCIES)
    assert count == 1
    assert float(unity) == pytest.approx(ugf, rel=UGF_TOLERANCE)
    assert float(found) == pytest.approx(margin, abs=MARGIN_TOLERANCE_DEG)


def test_two_pole_margin_on_a_fine_grid():
    """On 2000 points over nine decades the interpolation error falls below 1e-4."""
    frequencies = np.logspace(1, 10, 2001)
    ugf, margin = two_pole_crossing(*TWO_POLE)
    found, unity, _ = loop.margins(two_pole(frequencies, *TWO_POLE), frequencies)
    assert float(unity) == pytest.approx(ugf, rel=1e-4)
    assert float(found) == pytest.approx(margin, abs=1e-2)


@pytest.mark.parametrize("gain, first, second, why", [
    (0.5,   10e3,  1e6,  "below unity everywhere"),
    (10.0,  1e12,  1e12, "above unity up to 10 GHz"),
    (-100., 10e3,  1e6,  "positive feedback at DC"),
])
def test_undecided_loops_give_no_margin(gain, first, second, why):
    """A loop without a downward crossing, or with a DC gain not positive, is NaN."""
    found, unity, _ = loop.margins(two_pole(loop.FREQUENCIES, gain, first, second), loop.FREQUENCIES)
    assert np.isnan(found) and np.isnan(unity), why


def test_zero_dc_gain_is_undecided():
    """A loop gain purely imaginary at the first frequency has a DC real part of zero."""
    gain = two_pole(loop.FREQUENCIES, *TWO_POLE)
    gain[0] = 1j * abs(gain[0])
    found, unity, _ = loop.margins(gain, loop.FREQUENCIES)
    assert np.isnan(found) and np.isnan(unity)


def test_missing_sample_is_undecided():
    """A NaN anywhere in the sweep makes the margin NaN."""
    gain = two_pole(loop.FREQUENCIES, *TWO_POLE)
    gain[40] = np.nan
    found, unity, _ = loop.margins(gain, loop.FREQUENCIES)
    assert np.isnan(found) and np.isnan(unity)


def test_infinite_sample_is_undecided():
    """An infinite sample makes the margin NaN."""
    gain = two_pole(loop.FREQUENCIES, *TWO_POLE)
    gain[40] = np.inf
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        found, unity, _ = loop.margins(gain, loop.FREQUENCIES)
    assert np.isnan(found) and np.isnan(unity)


def test_infinite_sample_is_undecided_without_a_warning():
    """An infinite sample makes the margin NaN without a runtime warning."""
    gain = two_pole(loop.FREQUENCIES, *TWO_POLE)
    gain[40] = np.inf
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        found, unity, _ = loop.margins(gain, loop.FREQUENCIES)
    assert np.isnan(found) and np.isnan(unity)


# ln|T| and phase linear in the grid index between knots, so the crossings
# found by interpolation are exact. The magnitude falls through 0 at index
# 24 * 2.5/3.5, rises through it at 30.4 and falls again at 40 + 32 * 1.5/3.5.
MAGNITUDE_KNOTS = ([0, 24, 40, 72], [2.5, -1.0, 1.5, -2.0])
FIRST_DOWN = 24 * 2.5 / 3.5
SECOND_DOWN = 40 + 32 * 1.5 / 3.5


def shaped(phase_knots):
    index = np.arange(loop.FREQUENCIES.size)
    magnitude = np.interp(index, *MAGNITUDE_KNOTS)
    phase = np.interp(index, *phase_knots)
    return np.exp(magnitude + 1j * np.radians(phase))


def grid_frequency(index):
    """loop.FREQUENCIES runs from 10 Hz with eight points a decade."""
    return 10 ** (1 + index / 8)


@pytest.mark.parametrize("first, second", [(-100.0, -150.0), (-150.0, -100.0)])
def test_least_margin_of_two_crossings(first, second):
    """Margins of 80 and 30 deg at the two downward crossings give 30 deg in either order."""
    gain = shaped(([0, 8, 24, 40, 72], [0.0, first, first, second, second]))
    found, unity, count = loop.margins(gain, loop.FREQUENCIES)
    assert count == 2
    assert float(found) == pytest.approx(30.0, abs=1e-9)
    assert float(unity) == pytest.approx(grid_frequency(SECOND_DOWN), rel=1e-12)
    assert grid_frequency(FIRST_DOWN) == pytest.approx(1389.5, rel=1e-4)
    assert grid_frequency(SECOND_DOWN) == pytest.approx(51.79e6, rel=1e-3)


def test_margins_of_a_stack_are_per_row():
    """Both orders stacked in one array give each row its own result."""
    gain = np.stack([shaped(([0, 8, 24, 40, 72], [0.0, -100.0, -100.0, -150.0, -150.0])),
                     two_pole(loop.FREQUENCIES, *TWO_POLE)])
    found, unity, count = loop.margins(gain, loop.FREQUENCIES)
    ugf, margin = two_pole_crossing(*TWO_POLE)
    assert count.tolist() == [2, 1]
    assert found[0] == pytest.approx(30.0, abs=1e-9)
    assert found[1] == pytest.approx(margin, abs=MARGIN_TOLERANCE_DEG)
    assert unity[1] == pytest.approx(ugf, rel=UGF_TOLERANCE)


def test_phase_past_a_half_turn_gives_a_negative_margin():
    """A phase of -190 deg at the crossing, reached through an unwrap, is a margin of -10 deg."""
    gain = shaped(([0, 8, 72], [0.0, -190.0, -190.0]))
    found, _, _ = loop.margins(gain, loop.FREQUENCIES)
    assert float(found) == pytest.approx(-10.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Damping of the closed loop
# ----------------------------------------------------------------------------

# Two RC nodes crossed by gm both ways: (G + sC)^2 + gm^2 = 0, so the poles
# are (-G +- j gm)/C with zeta = G / sqrt(G^2 + gm^2) and |p| = G / (zeta C).
ZETA = 0.3
G_PAIR = 10e-6
C_PAIR = 1e-12
GM_PAIR = G_PAIR * math.sqrt(1 / ZETA ** 2 - 1)


def pair(conductance, capacitance, first, second, zeta):
    """Two nodes of the given damping, or of its negative with a negative conductance."""
    transconductance = abs(conductance) * math.sqrt(1 / zeta ** 2 - 1)
    return [("g", f"{first}.g", (first, None), conductance),
            ("c", f"{first}.c", (first, None), capacitance),
            ("g", f"{second}.g", (second, None), conductance),
            ("c", f"{second}.c", (second, None), capacitance),
            ("t", f"{first}.gm", (None, first, second, None), transconductance),
            ("t", f"{second}.gm", (second, None, first, None), transconductance)]


def test_damping_of_a_known_pair():
    """G = 10 uS, C = 1 pF and gm = 31.8 uS ring at 5.305 MHz with zeta 0.3."""
    items = pair(G_PAIR, C_PAIR, "gate", "out", ZETA) + unused("gate", "out", "probe")
    ratio, ring = loop.damping(*loop.matrices(items, ()))
    assert GM_PAIR == pytest.approx(31.798e-6, rel=1e-4)
    assert float(ratio) == pytest.approx(ZETA, rel=1e-9)
    assert float(ring) == pytest.approx(G_PAIR / (ZETA * C_PAIR) / (2 * math.pi), rel=1e-9)
    assert float(ring) == pytest.approx(5.3052e6, rel=1e-4)


def test_real_pole_beside_the_pair():
    """A real pole at 1 MHz has a ratio of 1, so the pair stays the least damped."""
    items = (pair(G_PAIR, C_PAIR, "gate", "out", ZETA)
             + [("g", "fb.g", ("fb", None), 2 * math.pi * 1e6 * 1e-12), ("c", "fb.c", ("fb", None), 1e-12)]
             + unused("gate", "out", "probe", "fb"))
    ratio, _ = loop.damping(*loop.matrices(items, ()))
    assert float(ratio) == pytest.approx(ZETA, rel=1e-9)

    alone = [("g", "fb.g", ("fb", None), 2 * math.pi * 1e6 * 1e-12), ("c", "fb.c", ("fb", None), 1e-12)]
    ratio, ring = loop.damping(*loop.matrices(alone + unused("fb"), ()))
    assert float(ratio) == pytest.approx(1.0, rel=1e-9)
    assert float(ring) == pytest.approx(1e6, rel=1e-9)


def test_pair_above_the_highest_frequency_is_ignored():
    """A pair with zeta 0.05 at 5 GHz counts only when highest reaches past it."""
    fast_c = 1e-15
    fast_g = 0.05 * 2 * math.pi * 5e9 * fast_c
    items = (pair(G_PAIR, C_PAIR, "gate", "out", ZETA) + pair(fast_g, fast_c, "buffer", "buffer2", 0.05)
             + unused("gate", "out", "probe", "buffer", "buffer2"))
    conductance, capacitance = loop.matrices(items, ())
    ratio, _ = loop.damping(conductance, capacitance)
    assert float(ratio) == pytest.approx(ZETA, rel=1e-9)
    ratio, ring = loop.damping(conductance, capacitance, highest=1e10)
    assert float(ratio) == pytest.approx(0.05, rel=1e-9)
    assert float(ring) == pytest.approx(5e9, rel=1e-9)


def test_negative_conductance_gives_a_growing_pair():
    """With -10 uS on both nodes the pair sits in the right half plane at zeta -0.3."""
    items = pair(-G_PAIR, C_PAIR, "gate", "out", ZETA) + unused("gate", "out", "probe")
    ratio, ring = loop.damping(*loop.matrices(items, ()))
    assert float(ratio) <= 0
    assert float(ratio) == pytest.approx(-ZETA, rel=1e-9)
    assert float(ring) == pytest.approx(G_PAIR / (ZETA * C_PAIR) / (2 * math.pi), rel=1e-9)


def test_damping_of_a_stack_is_per_point():
    """A (2,) stack of the stable and the growing pair gives both ratios."""
    stable = loop.matrices(pair(G_PAIR, C_PAIR, "gate", "out", ZETA) + unused("gate", "out", "probe"), ())
    growing = loop.matrices(pair(-G_PAIR, C_PAIR, "gate", "out", ZETA) + unused("gate", "out", "probe"), ())
    ratio, _ = loop.damping(np.stack([stable[0], growing[0]]), np.stack([stable[1], growing[1]]))
    np.testing.assert_allclose(ratio, [ZETA, -ZETA], rtol=1e-9)


# ----------------------------------------------------------------------------
# Operating point of the starting design
# ----------------------------------------------------------------------------

def test_divider_sets_the_output(description, op, values, point):
    """beta = Rb/(Rt+Rb) from the rhigh values, and VOUT = VREF/beta near 1.2 V."""
    sizes = description.sizes
    r_top = rhigh(values, sizes["divider_top_length"])
    r_bottom = rhigh(values, sizes["divider_bottom_length"])
    beta = r_bottom / (r_top + r_bottom)
    assert at(op["r_top"], point) == pytest.approx(r_top, rel=1e-12)
    assert at(op["r_bottom"], point) == pytest.approx(r_bottom, rel=1e-12)
    assert at(op["beta"], point) == pytest.approx(beta, rel=1e-12)
    assert at(op["vout_nominal"], point) == pytest.approx(sizes["vref"] / beta, rel=1e-12)
    assert at(op["vout_nominal"], point) == pytest.approx(description.fixed["vout"], abs=5e-3)


def test_reference_current_is_delta_vgs_over_r(description, model, corner, op, values, point):
    """Ib1 R_bias equals the VGS of the unit diode less that of the wide side, looked up in the NMOS table."""
    sizes = description.sizes
    r_bias = rhigh(values, sizes["bias_r_length"], description.fixed["bias_resistor"])
    ib1 = at(op["ib1"], point)
    table = model[corner.name][loop.NMOS]
    # Unit diode: VDS follows VGS
    unit = 0.7
    for _ in range(6):
        unit = table.lookup(sizes["bias_l"], unit, 0.0, id_w=ib1 / sizes["bias_w"])["vgs"]
    # Wide side: source on the resistor, drain one PMOS diode below VIN
    source = ib1 * r_bias
    drain = max(corner.vdd - loop.MIRROR_VSG, 0.3) - source
    wide = table.lookup(sizes["bias_l"], drain, source,
                        id_w=ib1 / (sizes["bias_ratio"] * sizes["bias_w"]))["vgs"]
    assert ib1 * r_bias == pytest.approx(unit - wide, rel=2e-3)
    # weak inversion: about n Vt ln 8, with n between 1 and 2
    thermal = loop.BOLTZMANN_OVER_Q * (corner.temp + 273.15)
    assert thermal * np.log(sizes["bias_ratio"]) < unit - wide < 2 * thermal * np.log(sizes["bias_ratio"])


def test_quiescent_current_returns_to_ground(description, op):
    """Supply less load equals the sum of every branch that returns to ground, by KCL."""
    # The pass device carries load, divider and the sense mirror's out branch,
    # the sense device its own branch. The mirror load feeds the pair tail, two
    # buffer followers and the boost sink on each side. The boost chain draws
    # its idle and middle currents, the dip detector its sink and its copy,
    # the load sources their replica, and the reference its branches. The
    # tail already holds the dip's share.
    sizes, fixed = description.sizes, description.fixed
    idle = op["boost_idle"]
    middle = op["boost_middle"]
    branches = ((op["mo_total"] - op["load"]) + op["sensed"] + op["tail_current"]
                + 2 * op["buffer_current"] + op["boost_out"] + op["boost_held"] + middle + idle
                + op["dip_i0"] + op["dip_copied"] + op["dip_keeper"] + op["dip_gate"]
                + op["source_replica"] + fixed["reference_branches"] * op["ib1"] + fixed["startup_rest"])
    np.testing.assert_allclose(op["iq"], branches, rtol=1e-6)

    # Pass current splits into load, divider, minimum load and the sensed copy
    np.testing.assert_allclose(op["mo_total"], op["load"] + op["divider"] + op["bleed"] + op["sensed"], rtol=1e-12)
    ratio = sizes["mo_fingers"] / sizes["ms_fingers"]
    np.testing.assert_allclose(op["sensed"], op["mo_total"] / ratio, rtol=1e-12)


def bias_gate(table, sizes, ib1):
    """Ib1 and the VGS of the diode MB1 that carries it, found along VGS in the NMOS table."""
    nb = 0.6
    for _ in range(6):
        nb = table.lookup(sizes["bias_l"], nb, 0.0, id_w=ib1 / sizes["bias_w"])["vgs"]
    return ib1, nb


def test_minimum_load_is_a_copy_of_the_bias_unit(description, model, corner, op):
    """MBL carries bleed_ratio units of MB1 at the gate voltage of MB1, with VOUT on its drain."""
    sizes = description.sizes
    table = model[corner.name][loop.NMOS]
    ib1, nb = bias_gate(table, sizes, at(op["ib1"], 0))
    drain = at(op["vout"], 0)
    expected = table.lookup(sizes["bias_l"], drain, 0.0, vgs=nb)["id_w"] * sizes["bleed_ratio"] * sizes["bias_w"]
    assert at(op["bleed"], 0) == pytest.approx(expected, rel=COPY_TOLERANCE)
    # about a tenth over bleed_ratio Ib1, since its drain sits at VOUT, above the diode
    assert sizes["bleed_ratio"] * ib1 < at(op["bleed"], 0) < 1.2 * sizes["bleed_ratio"] * ib1


def test_load_sources_balance_the_mirror_nodes(description, op):
    """At DIODE the mirror and MF3 feed the pair side, MC2 and the boost sink; at GATE MA4 and MF4 feed MA2 and MC."""
    devices = op["devices"]
    fed = devices["ma3"]["i"] + devices["mf3"]["i"]
    drawn = op["left"] + op["buffer_current"] + op["boost_held"]
    np.testing.assert_allclose(fed, drawn, rtol=1e-6)
    # the sources carry most of the fixed share at no load, so the mirror carries under half of it there
    assert at(devices["mf3"]["i"], 0) > at(devices["ma3"]["i"], 0)
    # and at 10 mA almost all of the mirror's current is its share of the load
    assert at(devices["mf3"]["i"], -1) < 0.05 * at(devices["ma3"]["i"], -1)


def test_load_sources_copy_the_buffer_sink(description, model, corner, op):
    """MQR copies MQ0 at the buffer source, and MF4 copies MFD at the gate, so MF4 feeds about 0.9 of MQ0."""
    sizes = description.sizes
    table = model[corner.name][loop.NMOS]
    ib1, nb = bias_gate(table, sizes, at(op["ib1"], 0))
    source = at(op["buffer_source"], 0)
    sink = table.lookup(sizes["sink_l"], source, 0.0, vgs=nb)["id_w"] * sizes["buffer_bias_ratio"] * sizes["sink_w"]
    assert at(op["source_replica"], 0) == pytest.approx(sizes["source_replica_ratio"] * sink, rel=COPY_TOLERANCE)
    fed = at(op["devices"]["mf4"]["i"], 0) / at(op["devices"]["mq0"]["i"], 0)
    assert fed == pytest.approx(sizes["load_source_ratio"], rel=0.05)


def test_headroom_in_weak_inversion(description, op, corner, point):
    """ma2 sits below threshold at 1 mA, so its headroom is VDS less 4 kT/q and the margin."""
    margin = description.fixed["saturation_margin"]
    thermal = 4 * BOLTZMANN / CHARGE * (corner.temp + 273.15)
    assert thermal == pytest.approx(0.10346, rel=1e-4)

    ma2 = op["devices"]["ma2"]
    assert at(ma2["vgs"], point) < at(ma2["vth"], point)
    vds = at(op["gate"], point) - at(op["tail"], point)
    assert at(op["headroom"]["ma2"], point) == pytest.approx(vds - thermal - margin, abs=VOLTAGE_TOLERANCE)


def test_headroom_in_strong_inversion(description, op, corner):
    """The PMOS mv2 at 10 mA has 0.17 V of overdrive, taken off its VDS of VOUT less the sense gate."""
    top = description.grid.loads.size - 1
    margin = description.fixed["saturation_margin"]
    thermal = 4 * BOLTZMANN / CHARGE * (corner.temp + 273.15)

    mv2 = op["devices"]["mv2"]
    overdrive = at(mv2["vth"], top) - at(mv2["vgs"], top)
    assert overdrive == pytest.approx(0.17, abs=0.01)
    vds = at(op["vout"], top) - at(op["devices"]["mn1"]["vgs"], top)
    assert at(op["headroom"]["mv2"], top) == pytest.approx(vds - overdrive - thermal - margin, abs=VOLTAGE_TOLERANCE)


@pytest.fixture(scope="module")
def hot_low(description, model):
    """Operating point at ss_hot_min, VIN 1.5 V, where the pass device has 0.30 V across it."""
    corner = next(corner for corner in description.grid.corners if corner.name == "ss_hot_min")
    return loop.operating_point(description.batch(), description.fixed, corner, model[corner.name],
                                description.grid.loads)


def test_pass_device_in_triode_at_full_load(hot_low):
    """At 10 mA the pass device has 0.33 V of overdrive against 0.30 V of VDS, so it is in triode."""
    mo = hot_low["devices"]["mo"]
    top = hot_low["load"].shape[1] - 1
    overdrive = at(mo["vth"], top) - at(mo["vgs"], top)
    assert abs(at(mo["vds"], top)) == pytest.approx(0.30, abs=1e-3)
    assert overdrive == pytest.approx(0.33, abs=0.01)
    assert bool(hot_low["mo_triode"][0, top])


def test_pass_device_below_threshold_is_not_in_triode(hot_low):
    """With only the minimum load the pass device is 0.26 V below threshold, so 0.30 V of VDS is no triode."""
    # A negative overdrive must count as zero, not by its magnitude
    mo = hot_low["devices"]["mo"]
    overdrive = at(mo["vth"], 0) - at(mo["vgs"], 0)
    thermal = 4 * BOLTZMANN / CHARGE * (hot_low["temp"] + 273.15)
    assert overdrive == pytest.approx(-0.26, abs=0.01)
    assert abs(at(mo["vds"], 0)) > thermal
    assert not bool(hot_low["mo_triode"][0, 0])


# ----------------------------------------------------------------------------
# Buffer bias from the replica
# ----------------------------------------------------------------------------

# Residual of the buffer source after the rounds of the solver, and the share
# by which a copy may differ from the current its device carries after the
# last round of the tail and sink solution
SOURCE_TOLERANCE = 0.2e-3
COPY_TOLERANCE = 1e-3


def replica_length(sizes, fixed):
    return sizes["bias_r_length"] * fixed["buffer_source_v"] / fixed["replica_drop"]


@pytest.fixture(scope="module")
def heavy(description, model, corner):
    """Operating point at tt_nom and 10 mA, where the tail and sinks sit lowest."""
    return loop.operating_point(description.batch(), description.fixed, corner, model[corner.name], [10e-3])


def test_replica_resistor_is_the_schematic_one(description, op, values, point):
    """RX of the model has the length that the schematic mapping gives it."""
    entry = apply.mapping(ROOT / "design/ldo/instances.toml")["ldo_buffer"]["RX"]
    length = apply.evaluate(entry["l"], apply.sizes(ROOT / "design/ldo/welt.toml", LIMITS))
    assert length == pytest.approx(replica_length(description.sizes, description.fixed), rel=1e-12)
    assert at(op["r_replica"], point) == pytest.approx(rhigh(values, length, description.fixed["bias_resistor"]), rel=1e-12)


def test_buffer_gate_is_the_replica_diode_on_rx(description, model, corner, op, values, point):
    """The buffer gate is Ib1 RX plus the VGS of MCB at Ib1 with its source on RX."""
    sizes, fixed = description.sizes, description.fixed
    table = model[corner.name][loop.NMOS]
    ib1 = at(op["ib1"], point)
    drop = ib1 * rhigh(values, replica_length(sizes, fixed), fixed["bias_resistor"])
    width = sizes["buffer_w"] / sizes["buffer_bias_ratio"]
    vgs = 0.7
    for _ in range(6):
        vgs = table.lookup(sizes["buffer_l"], vgs, drop, id_w=ib1 / width)["vgs"]
    assert at(op["buffergate"], point) == pytest.approx(drop + vgs, abs=VOLTAGE_TOLERANCE)
    # near buffer_source_v at no load, where MC runs at the density of MCB
    assert at(op["buffer_source"], 0) == pytest.approx(fixed["buffer_source_v"], abs=0.03)


@pytest.mark.parametrize("name", ["op", "heavy"])
def test_buffer_source_is_one_vgs_below_the_gate(description, model, corner, request, name):
    """MC carries the buffer current with its gate on the replica and its source one VGS lower."""
    state = request.getfixturevalue(name)
    sizes = description.sizes
    table = model[corner.name][loop.NMOS]
    for k in range(state["load"].shape[1]):
        source = at(state["buffer_source"], k)
        found = table.lookup(sizes["buffer_l"], at(state["gate"], k) - source, source,
                             id_w=at(state["buffer_current"], k) / sizes["buffer_w"])
        assert source + found["vgs"] == pytest.approx(at(state["buffergate"], k), abs=SOURCE_TOLERANCE)


def test_sinks_copy_at_their_own_drain_voltage(description, model, corner, heavy):
    """At 10 mA the tail and the sinks sit well below the diode MN1 and carry less than their unit ratios."""
    sizes = description.sizes
    table = model[corner.name][loop.NMOS]
    sensegate = at(heavy["devices"]["mn1"]["vgs"], 0)
    nb = 0.6
    for _ in range(6):
        nb = table.lookup(sizes["bias_l"], nb, 0.0, id_w=at(heavy["ib1"], 0) / sizes["bias_w"])["vgs"]

    def copied(width, length, vds, vgs):
        return table.lookup(length, vds, 0.0, vgs=vgs)["id_w"] * width

    node, source = at(heavy["tail"], 0), at(heavy["buffer_source"], 0)
    tail = (copied(sizes["tail_units"] * sizes["unit_w"], sizes["unit_l"], node, sensegate)
            + copied(sizes["tail_bias_ratio"] * sizes["bias_w"], sizes["bias_l"], node, nb))
    buffer = (copied(sizes["buffer_units"] * sizes["unit_w"], sizes["unit_l"], source, sensegate)
              + copied(sizes["buffer_bias_ratio"] * sizes["sink_w"], sizes["sink_l"], source, nb))
    assert at(heavy["tail_current"], 0) == pytest.approx(tail, rel=COPY_TOLERANCE)
    assert at(heavy["buffer_current"], 0) == pytest.approx(buffer, rel=COPY_TOLERANCE)

    # unit ratios of the sensed current and of Ib1
    sensed, ib1 = at(heavy["sensed"], 0), at(heavy["ib1"], 0)
    ideal_tail = sizes["tail_units"] / sizes["sense_units"] * sensed + sizes["tail_bias_ratio"] * ib1
    ideal_buffer = sizes["buffer_units"] / sizes["sense_units"] * sensed + sizes["buffer_bias_ratio"] * ib1
    assert node < sensegate and source < sensegate
    assert at(heavy["tail_current"], 0) < 0.97 * ideal_tail
    assert at(heavy["buffer_current"], 0) < 0.95 * ideal_buffer


def test_buffer_gates_sit_on_the_replica_node(op):
    """MC and MC2 are driven from the buffer gate, which MCB and RX hold to ground."""
    items = {name: nodes for kind, name, nodes, _ in loop.elements(op, np.zeros(op["vin"].shape))}
    assert items["mc.gm"] == ("gate", "buffer", "buffergate", "buffer")
    assert items["mc2.gm"] == ("diode", "buffer2", "buffergate", "buffer2")
    assert items["mc.cgs"] == ("buffergate", "buffer")
    assert items["mcb.gm"] == ("buffergate", "replica", "buffergate", "replica")
    assert items["r_replica"] == ("replica", None)


@pytest.mark.parametrize("compensation, valid", [("buffer", False), ("miller", True), ("none", True)])
def test_replica_without_width_is_marked(description, model, corner, compensation, valid):
    """A buffer bias ratio of zero leaves MCB without width; only the buffer compensation needs it."""
    sizes = description.batch(buffer_bias_ratio=[0.0, 0.5], load_source_ratio=0.0)
    fixed = dict(description.fixed, compensation=compensation)
    state = loop.operating_point(sizes, fixed, corner, model[corner.name], description.grid.loads)
    assert bool(state["valid"][0].all()) is valid
    assert not state["bad"]["replica"][1].any()
    result = loop.evaluate(description, sizes=sizes, model=model, compensation=compensation)
    assert np.isfinite(result["pm_deg"][1]).any()
    assert bool(np.isnan(result["pm_deg"][0]).all()) is not valid


# ----------------------------------------------------------------------------
# Paper formulas
# ----------------------------------------------------------------------------

def test_paper_poles_and_ugf(description, op, values, point):
    """pa = 1/(2 pi Ca Ra), po = 1/(2 pi Co Ro) and ugf = beta gm1 gmo Ro/(2 pi Ca) at 1 mA, 33 pF."""
    sizes = description.sizes
    cloads = description.grid.cloads
    k = int(np.flatnonzero(cloads == CLOAD)[0])
    # Model figures on the load and capacitance grid
    shape = op["vin"].shape + (cloads.size,)
    figures = loop.paper(op, np.broadcast_to(cloads, shape),
                         lambda value: np.broadcast_to(np.asarray(value)[..., None], shape))

    # Hand values at the point
    devices = op["devices"]
    mo, ms, ma1, ma2, ma4 = (devices[name] for name in ("mo", "ms", "ma1", "ma2", "ma4"))
    r_top = rhigh(values, sizes["divider_top_length"])
    r_bottom = rhigh(values, sizes["divider_bottom_length"])
    beta = r_bottom / (r_top + r_bottom)
    vout = sizes["vref"] / beta
    ca = gate_cap(mo, point) + gate_cap(ms, point)
    ra = 1 / (at(ma2["gds"], point) + at(ma4["gds"], point))
    ro = 1 / (at(mo["gds"], point) + LOAD / vout + 1 / (r_top + r_bottom))
    co = CLOAD + at(mo["cdb"], point)
    gm1, gmo = at(ma1["gm"], point), at(mo["gm"], point)

    pa = 1 / (2 * math.pi * ca * ra)
    po = 1 / (2 * math.pi * co * ro)
    ugf = beta * gm1 * gmo * ro / (2 * math.pi * ca)
    assert figures["paper_pa_hz"][0, point, k] == pytest.approx(pa, rel=1e-9)
    assert figures["paper_po_hz"][0, point, k] == pytest.approx(po, rel=1e-9)
    assert figures["paper_ugf_hz"][0, point, k] == pytest.approx(ugf, rel=1e-9)

    # Gain-bandwidth: the DC loop gain times the dominant pole
    assert ugf == pytest.approx(beta * gm1 * ra * gmo * ro * pa, rel=1e-12)


def test_feedback_pole_and_zero(description, op, values, point):
    """The fb node pole is 1/(2 pi (Rt||Rb) Cfb), the feed-forward zero 1/(2 pi Rt Cff)."""
    sizes = description.sizes
    r_top = rhigh(values, sizes["divider_top_length"])
    r_bottom = rhigh(values, sizes["divider_bottom_length"])
    c_top = rhigh_cap(values, sizes["divider_top_length"])
    c_bottom = rhigh_cap(values, sizes["divider_bottom_length"])
    cff = mim(values, sizes["cff_side"])
    assert at(op["cff"], point) == pytest.approx(cff, rel=1e-12)

    # fb sees half of each resistor's body, the pair gate and the whole Cff
    c_fb = gate_cap(op["devices"]["ma1"], point) + c_top / 2 + c_bottom / 2 + cff
    parallel = r_top * r_bottom / (r_top + r_bottom)
    pole, zero = loop.feedback_node(op)
    assert at(pole, point) == pytest.approx(1 / (2 * math.pi * parallel * c_fb), rel=1e-9)
    assert at(zero, point) == pytest.approx(1 / (2 * math.pi * r_top * cff), rel=1e-12)


# ----------------------------------------------------------------------------
# Batches of designs
# ----------------------------------------------------------------------------

def joined(*batches):
    return {name: np.concatenate([batch[name] for batch in batches]) for name in batches[0]}


@pytest.fixture(scope="module")
def batches(description, model):
    """Three designs evaluated in two orders, and each on its own."""
    designs = [description.batch(mo_fingers=FEW_FINGERS),
               description.batch(),
               description.batch(pair_w=100e-6, cff_side=20e-6, tail_units=14)]
    run = lambda sizes: loop.evaluate(description, sizes, model)
    forward = run(joined(*designs))
    rotated = run(joined(designs[2], designs[0], designs[1]))
    alone = [run(sizes) for sizes in designs]
    return forward, rotated, alone


def test_few_fingers_are_marked_not_raised(batches):
    """The few-finger design returns with invalid points whose figures are NaN."""
    forward, _, _ = batches
    outside = ~forward["valid"][0]
    assert outside.any()
    assert forward["valid"][1:].all()
    for key in ("pm_deg", "ugf_hz", "pm_deg_gate", "psrr_100k_db", "psrr_10m_db", "damping", "gain_db",
                "headroom_v", "vout_dc", "iq_load_ua", "offset"):
        assert np.all(np.isnan(forward[key][0][outside])), key
    assert np.isfinite(forward["pm_deg"][1:]).all()


def test_designs_of_a_batch_do_not_interact(batches):
    """Each design has the same figures wherever it stands in the batch, and on its own."""
    forward, rotated, alone = batches
    places = {0: 1, 1: 2, 2: 0}
    for key, value in forward.items():
        if key == "ops":
            continue
        for design_index, rotated_index in places.items():
            np.testing.assert_allclose(value[design_index], rotated[key][rotated_index], rtol=1e-12, atol=0,
                                       equal_nan=True, err_msg=key)
            np.testing.assert_allclose(value[design_index], alone[design_index][key][0], rtol=1e-12, atol=0,
                                       equal_nan=True, err_msg=key)


def test_other_design_differs(batches):
    """The third design is not a copy of the starting design, so the comparison above means something."""
    forward, _, _ = batches
    assert not np.allclose(forward["pm_deg"][1], forward["pm_deg"][2])
    assert not np.allclose(forward["paper_ugf_hz"][1], forward["paper_ugf_hz"][2])

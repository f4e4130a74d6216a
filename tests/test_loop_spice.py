# ============================================================================
# test_loop_spice.py  Loop gain of the model against an ngspice AC run
# ============================================================================

import numpy as np
import pytest

from conftest import BUILT, DESCRIPTION, LIMITS
from welt import design, loop, ngspice


# Point of the comparison
CORNER = "tt_nom"
LOAD = 1e-3
CLOAD = 33e-12
FREQUENCIES = (1e5, 3e6, 3e7)

# ngspice prints seven digits, so the two agree far inside this bound; a
# factor of 2 in one element or a swapped pole moves the loop gain by more.
TOLERANCE = 0.005


# ----------------------------------------------------------------------------
# Shared inputs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def point():
    description = design.read(DESCRIPTION, LIMITS)
    model = loop.models(description.grid.corners, BUILT)
    corner = next(item for item in description.grid.corners if item.name == CORNER)
    op = loop.operating_point(description.batch(), description.fixed, corner, model[CORNER], [LOAD])
    assert op["valid"].all()
    return op


def welt_gain(op, break_at, **scaled):
    shape = op["vin"].shape
    items = loop.elements(op, np.full(shape, CLOAD), "buffer", break_at)
    items = [(kind, name, nodes, value * scaled.get(name, 1.0)) for kind, name, nodes, value in items]
    conductance, capacitance = loop.matrices(items, shape, break_at)
    gain, _ = loop.responses(conductance, capacitance, FREQUENCIES, break_at)
    return items, gain[0, 0]


def loop_figures(output, count):
    names = [f"loop_{part}_{k}" for k in range(count) for part in ("mag", "phase")]
    printed = ngspice.figures(output, names)
    return np.array([printed[f"loop_mag_{k}"] * np.exp(1j * np.radians(printed[f"loop_phase_{k}"]))
                     for k in range(count)])


def spice_gain(items, break_at, folder):
    output = ngspice.run(loop.netlist(items, (0, 0), FREQUENCIES, break_at), folder, timeout=120)
    return loop_figures(output, len(FREQUENCIES))


def error(found, reference):
    return np.abs(found / reference - 1)


# ----------------------------------------------------------------------------
# One point, both loop breaks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("break_at", ["sense", "gate"])
def test_loop_gain_matches_ngspice(point, break_at, tmp_path):
    items, gain = welt_gain(point, break_at)
    reference = spice_gain(items, break_at, tmp_path)

    # Figures of this test's run at tt_nom, 1 mA, 33 pF (sense break):
    # |T| 48.2, 1.114, 0.189 at -82.5, -96.2, -162.0 degrees
    assert error(gain, reference).max() < TOLERANCE
    assert np.all(np.abs(np.angle(gain / reference, deg=True)) < 0.5)


def test_crossing_lies_between_the_frequencies(point, tmp_path):
    """The three frequencies sit below, near and above the unity-gain frequency."""
    items, _ = welt_gain(point, "sense")
    magnitude = np.abs(spice_gain(items, "sense", tmp_path))
    assert magnitude[0] > 10 and magnitude[2] < 0.5


# ----------------------------------------------------------------------------
# The comparison catches a wrong element
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, factor", [("cc", 2.0), ("cload", 2.0), ("ma1.gm", 2.0), ("cc", 0.5)])
def test_doubled_element_is_caught(point, name, factor, tmp_path):
    items, _ = welt_gain(point, "sense")
    reference = spice_gain(items, "sense", tmp_path)
    _, changed = welt_gain(point, "sense", **{name: factor})
    assert error(changed, reference).max() > 10 * TOLERANCE


def test_swapped_nodes_are_caught(point, tmp_path):
    """Cc drawn from the gate instead of the buffer source is a Miller capacitor."""
    items, _ = welt_gain(point, "sense")
    reference = spice_gain(items, "sense", tmp_path)
    swapped = [(kind, name, ("out", "gate") if name == "cc" else nodes, value)
               for kind, name, nodes, value in items]
    shape = point["vin"].shape
    conductance, capacitance = loop.matrices(swapped, shape, "sense")
    gain, _ = loop.responses(conductance, capacitance, FREQUENCIES, "sense")
    assert error(gain[0, 0], reference).max() > 10 * TOLERANCE


def test_garbled_ngspice_output_fails(point, tmp_path, monkeypatch):
    items, _ = welt_gain(point, "sense")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, timeout: "loop_mag_0 = 1.0\n")
    with pytest.raises(ngspice.NgspiceError, match="printed no loop_phase_0"):
        spice_gain(items, "sense", tmp_path)


# ----------------------------------------------------------------------------
# Closed loop: supply rejection and DC loop gain
# ----------------------------------------------------------------------------

def test_supply_rejection_matches_ngspice(point, tmp_path):
    shape = point["vin"].shape
    items = loop.elements(point, np.full(shape, CLOAD), "buffer", "sense")
    conductance, capacitance = loop.matrices(items, shape, "sense")
    frequencies = loop.PSRR_FREQUENCIES
    _, supply = loop.responses(conductance, capacitance, frequencies)
    output = ngspice.run(loop.supply_netlist(items, (0, 0), frequencies), tmp_path, timeout=120)
    names = [f"supply_mag_{k}" for k in range(len(frequencies))]
    printed = ngspice.figures(output, names)
    reference = np.array([printed[name] for name in names])

    # Figures of this test's run: 6.09 mV/V at 100 kHz and 0.233 V/V at 10 MHz
    assert np.abs(np.abs(supply[0, 0]) / reference - 1).max() < TOLERANCE


def test_dc_loop_gain_matches_ngspice(point, tmp_path):
    """The loop gain at 10 mHz stands for the DC gain that Welt takes at zero frequency.

    The dominant pole lies near 100 Hz at this point, so 10 mHz is four decades below it.
    """
    shape = point["vin"].shape
    items = loop.elements(point, np.full(shape, CLOAD), "buffer", "sense")
    conductance, capacitance = loop.matrices(items, shape, "sense")
    gain, _ = loop.responses(conductance, capacitance, (0.0,))
    output = ngspice.run(loop.netlist(items, (0, 0), (0.01,), "sense"), tmp_path, timeout=120)
    reference = loop_figures(output, 1)[0]
    assert abs(gain[0, 0, 0]) == pytest.approx(abs(reference), rel=TOLERANCE)
    assert abs(np.angle(reference, deg=True)) < 0.05

# ============================================================================
# test_ldo.py  Regulator schematic, its benches and Welt's figures
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, run_bench
from welt import loop, passives

BENCHES = ROOT / "benches/ldo"
SCHEMATICS = ROOT / "design/ldo"
CELLS = ("ldo", "ldo_core", "ldo_amp", "ldo_buffer", "ldo_boost", "ldo_clamp", "ldo_bias", "ldo_divider",
         "ldo_pass")
KIT_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim"}
INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]+)\} .*?\{name=(?P<name>\S+)", re.M)


# ----------------------------------------------------------------------------
# Netlist of the regulator
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(regulator_netlist):
    return regulator_netlist


def subcircuits(text):
    found = {}
    name = None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            name = tokens[1]
            found[name] = {"ports": tokens[2:], "lines": []}
        elif tokens[0].lower() == ".ends":
            name = None
        elif name is not None and not line.startswith("*"):
            found[name]["lines"].append(tokens)
    return found


def test_every_cell_is_in_the_netlist(netlist):
    found = subcircuits(netlist.read_text())
    assert set(found) == set(CELLS)
    assert found["ldo"]["ports"] == ["VIN", "VOUT", "SENSE", "VREF", "VSS"]
    assert found["ldo_core"]["ports"] == ["VIN", "GATE", "VSNS", "VOUT", "SENSE", "VREF", "VSS"]


def test_no_ideal_element_in_the_regulator(netlist):
    """Every element is a kit device or one of the project's cells; nothing else is drawn."""
    found = subcircuits(netlist.read_text())
    for cell, body in found.items():
        for tokens in body["lines"]:
            assert tokens[0][0].upper() == "X", f"{cell}: {' '.join(tokens)} is not a subcircuit call"
            model = [token for token in tokens[1:] if "=" not in token][-1]
            assert model in KIT_MODELS | set(CELLS), f"{cell}: {' '.join(tokens)} names no kit device or cell"


def test_no_multiplier_on_own_cells(netlist):
    found = subcircuits(netlist.read_text())
    for cell, body in found.items():
        for tokens in body["lines"]:
            if [token for token in tokens[1:] if "=" not in token][-1] in CELLS:
                assert not any(token.lower().startswith("m=") for token in tokens), f"{cell}: m= on {tokens[0]}"


def test_clamp_stack_follows_the_description(description):
    drawn = [name for symbol, name in INSTANCE.findall((SCHEMATICS / "ldo_clamp.sch").read_text())
             if symbol.endswith("sg13_hv_pmos.sym")]
    assert len(drawn) == description.sizes["clamp_stack"]


def test_bench_reference_follows_the_description(description):
    """Every regulator bench drives VREF with the one value of the description."""
    decks = [deck for deck in sorted(BENCHES.glob("*.sp")) if re.search(r"^vref\s", deck.read_text(), re.M)]
    assert len(decks) >= 7
    for deck in decks:
        match = re.search(r"^\.param vref = (\S+)$", deck.read_text(), re.M)
        assert match, f"{deck.name} sets no vref"
        assert float(match.group(1)) == description.sizes["vref"], deck.name


def test_schematics_hold_only_kit_devices_and_own_cells():
    for cell in CELLS:
        for symbol, name in INSTANCE.findall((SCHEMATICS / f"{cell}.sch").read_text()):
            stem = Path(symbol).stem
            allowed = symbol.startswith("devices/") or stem in KIT_MODELS or stem in CELLS
            assert allowed, f"{cell}.sch: {name} uses {symbol}"


# ----------------------------------------------------------------------------
# Welt against the schematic
# ----------------------------------------------------------------------------

def corner_of(description, name):
    return next(corner for corner in description.grid.corners if corner.name == name)


def simulate(deck, netlist, folder, corner, params):
    return run_bench(BENCHES / deck, netlist, folder, corner=corner.process, temp=corner.temp,
                     params={"vdd": corner.vdd, **params}, libraries=passives.libraries(corner))


@pytest.mark.parametrize("name, vdd", [("tt_nom", 3.6), ("ss_hot_min", 1.5), ("ff_hot_max", 3.6)])
def test_quiescent_current_is_the_sum_of_the_branches(description, model, netlist, tmp_path, name, vdd):
    """The iq bench against Welt's branch sum at no load, within 15 %."""
    corner = corner_of(description, name)
    op = loop.operating_point(description.batch(), dict(description.fixed), corner, model[name], [0.0], vin=vdd)
    predicted = op["iq"][0, 0] * 1e6
    figures = simulate("iq.sp", netlist, tmp_path, corner, {"vdd": vdd})
    assert figures["iq_ua"] == pytest.approx(predicted, rel=0.15)


def test_load_regulation_is_the_predicted_offset(description, model, netlist, tmp_path):
    """The dcload bench against Welt's spread of VOUT over load at ff_hot_max, within 25 %.

    MA4 leaves saturation at no load there, so the spread is dominated by one
    point and is large enough to tell a factor of two.
    """
    corner = corner_of(description, "ff_hot_max")
    loads = np.linspace(0.0, 10e-3, 21)
    op = loop.operating_point(description.batch(), dict(description.fixed), corner, model[corner.name], loads)
    vout = op["vout_dc"][0]
    predicted = 1e3 * (vout.max() - vout.min())
    figures = simulate("dcload.sp", netlist, tmp_path, corner, {})
    assert predicted > 10
    assert figures["load_reg_mv"] == pytest.approx(predicted, rel=0.25)

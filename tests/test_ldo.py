# ============================================================================
# test_ldo.py  Regulator schematic, its benches and Welt's figures
# ============================================================================

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, run_bench, spec_limit
from welt import loop, passives, transient, waveform

BENCHES = ROOT / "benches/ldo"
SCHEMATICS = ROOT / "design/ldo"
CELLS = ("ldo", "ldo_core", "ldo_amp", "ldo_buffer", "ldo_dip", "ldo_idle", "ldo_clamp", "ldo_bias", "ldo_divider",
         "ldo_pass")
KIT_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "cap_cmim"}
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
    decks = [deck for deck in sorted(BENCHES.glob("*.sp")) if re.search(r"^b?vref\s", deck.read_text(), re.M)]
    assert len(decks) >= 11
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


@pytest.fixture(scope="module")
def grid_figures(description, model):
    return loop.evaluate(description, model=model)


@pytest.mark.parametrize("name", ["tt_nom", "ff_cold_max"])
def test_margin_at_no_load_follows_the_loop_bench(description, grid_figures, netlist, tmp_path, name):
    """Welt's phase margin at 0 A with 100 pF against the loop bench, within 20 %, which 20 degrees against 45 fails."""
    corner = corner_of(description, name)
    result = grid_figures
    c = [item.name for item in description.grid.corners].index(name)
    idle = list(description.grid.loads).index(0.0)
    heavy = list(description.grid.cloads).index(100e-12)
    predicted = result["pm_deg"][0, c, idle, heavy]
    figures = simulate("loop.sp", netlist, tmp_path, corner, {"iload": 0, "cload": "100p"})
    assert figures["pm_deg"] == pytest.approx(predicted, rel=0.2)


# Seen in this test's run: Welt 158.8 mV against the step bench's 140.3 mV at
# ff_cold_max with 100 pF. The other points lie 22 % low to 6 % high (doc/ldo.rst).
UNDERSHOOT_RTOL = 0.25
UNDERSHOOT_CORNER = "ff_cold_max"


def test_undershoot_estimate_follows_the_step_bench(description, model, netlist, tmp_path):
    """Welt's ramp against the step bench at ff_cold_max with 100 pF, within 25 %, which a factor of 2 fails."""
    corner = corner_of(description, UNDERSHOOT_CORNER)
    simulate("step.sp", netlist, tmp_path, corner, {"cload": "100p"})
    columns = waveform.read(tmp_path / "step.txt")
    bench = waveform.step_figures(columns["time"], columns["v(vout)"])["undershoot_mv"]

    result = transient.undershoot(description, description.batch(), model, loop.fixed_inputs(description))
    position = [c.name for c in description.grid.corners].index(UNDERSHOOT_CORNER)
    predicted = result["undershoot_mv"][0, position, list(description.grid.step_cloads).index(100e-12)]
    assert predicted == pytest.approx(bench, rel=UNDERSHOOT_RTOL)


# Seen in this test's run: 1.7300 V from both at tt_nom with no load
# capacitance, where the held load peaks at 1.2572 V.
def test_release_peak_is_ngspice_maximum_after_the_fall(description, netlist, tmp_path):
    """The post script's release peak against ngspice's own measure over 6 us to 10 us of the same run."""
    deck = (BENCHES / "step.sp").read_text()
    written = "wrdata step.txt v(vout)\n"
    assert deck.count(written) == 1
    measures = ("meas tran release_measured max v(vout) from=6u to=10u\n"
                "meas tran held_measured max v(vout) from=2u to=6u\n"
                "print release_measured held_measured\n")
    (tmp_path / "step.sp").write_text(deck.replace(written, written + measures))
    corner = corner_of(description, "tt_nom")
    printed = simulate(tmp_path / "step.sp", netlist, tmp_path / "run", corner, {"cload": "0"})
    columns = waveform.read(tmp_path / "run/step.txt")
    peak = waveform.step_figures(columns["time"], columns["v(vout)"])["release_peak_v"]
    assert printed["release_measured"] - printed["held_measured"] > 0.1
    assert peak == pytest.approx(printed["release_measured"], abs=1e-4)


@pytest.mark.parametrize("side, fails", [("45u", False), ("6u", True)])
def test_ring_fails_a_loop_that_rings_on(description, netlist, tmp_path, side, fails):
    """Cc cut from 45 um to 6 um a side leaves about 5 degrees at 50 uA with 100 pF, and VOUT rings on."""
    drawn = "XCC VOUT BUF cap_cmim w=45u l=45u m=1"
    text = netlist.read_text()
    assert text.count(drawn) == 1
    copy = tmp_path / "ldo.spice"
    copy.write_text(text.replace(drawn, f"XCC VOUT BUF cap_cmim w={side} l={side} m=1"))

    corner = corner_of(description, "tt_nom")
    params = {"iload": "50u", "cload": "100p"}
    margin = simulate("loop.sp", copy, tmp_path / "loop", corner, params)["pm_deg"]
    simulate("ring.sp", copy, tmp_path / "ring", corner, params)
    columns = waveform.read(tmp_path / "ring/ring.txt")
    decay = waveform.ring_figures(columns["time"], columns["v(vout)"])["decay_us"]
    assert (decay > spec_limit("settling_ring")) == fails
    assert (margin < 10) == fails


@pytest.mark.xfail(strict=True, reason="listed miss: Welt gives 2.19 mV against the dcload bench's 3.35 mV at"
                                       " ff_hot_max, 35 % low; the cause is not traced yet")
def test_load_regulation_is_the_predicted_offset(description, model, netlist, tmp_path):
    """The dcload bench against Welt's spread of VOUT over load at ff_hot_max, within 25 %.

    The spread is a few millivolts there, so a factor of two still shows.
    """
    corner = corner_of(description, "ff_hot_max")
    loads = np.linspace(0.0, 10e-3, 21)
    op = loop.operating_point(description.batch(), dict(description.fixed), corner, model[corner.name], loads)
    vout = op["vout_dc"][0]
    predicted = 1e3 * (vout.max() - vout.min())
    figures = simulate("dcload.sp", netlist, tmp_path, corner, {})
    assert predicted > 1
    assert figures["load_reg_mv"] == pytest.approx(predicted, rel=0.25)


# ----------------------------------------------------------------------------
# Operating point under mismatch
# ----------------------------------------------------------------------------

CASES  = sorted((ROOT / "tests/cases/accuracy").glob("*.toml"))
WINDOW = (1.176, 1.224)
SETTLE = ROOT / "tests/cases/accuracy/settle.sp"

# The bench's operating point against the state that a power-up reaches, V
SETTLED = 0.2e-3


def mismatch_case(path):
    case = tomllib.loads(path.read_text())
    return case, {"vdd": case["vdd"], "iload": case["iload"]}


# Listed misses: with the dip detector in place of the boost these samples converge on the
# bench's first solve, so they no longer reach its second one
NO_LONGER_AFRESH = {"ff_hot_max_seed_240", "ss_hot_min_seed_191"}


@pytest.mark.parametrize("path", [
    pytest.param(path, marks=pytest.mark.xfail(strict=True, reason="listed miss: solved on the first try since "
                                               "the dip detector replaced the boost"))
    if path.stem in NO_LONGER_AFRESH else path for path in CASES], ids=[path.stem for path in CASES])
def test_mismatch_case_converges_in_the_window(description, netlist, tmp_path, path):
    """The bench's own operating point of the sample lies in the window and equals the settled power-up."""
    case, params = mismatch_case(path)
    corner = corner_of(description, case["corner"])
    options = dict(corner=corner.process, temp=corner.temp, params=params,
                   libraries=passives.libraries(corner), seed=case["seed"])
    bench = run_bench(BENCHES / case["bench"], netlist, tmp_path / "bench", **options)
    assert WINDOW[0] <= bench["vout_v"] <= WINDOW[1]
    assert bench["in_window"] == 1
    analyses = (tmp_path / "bench/run.out").read_text().count("Doing analysis")
    assert analyses == (2 if case["afresh"] else 1)

    settled = run_bench(SETTLE, netlist, tmp_path / "settle", **options)
    assert settled["vout_200u"] == pytest.approx(settled["vout_100u"], abs=SETTLED / 10)
    assert bench["vout_v"] == pytest.approx(settled["vout_200u"], abs=SETTLED)


def test_mismatch_cases_are_listed():
    assert [path.stem for path in CASES] == ["ff_hot_max_seed_240", "ss_cold_min_seed_151", "ss_hot_min_seed_191"]


# ----------------------------------------------------------------------------
# Guards of the benches
# ----------------------------------------------------------------------------

# VOUT per volt of VREF, set by the divider
DIVIDER_GAIN = 1.2 / 0.98

# Figure, parameters and netlist of each bench that prints only a regulating point
GUARDED = {
    "iq.sp":        ("iq_ua", {"vdd": 3.6}, "netlist"),
    "accuracy.sp":  ("vout_v", {"vdd": 1.5, "iload": "10m"}, "netlist"),
    "dcload.sp":    ("load_reg_mv", {}, "netlist"),
    "dcline.sp":    ("line_reg_mv_per_v", {}, "netlist"),
    "loop.sp":      ("pm_deg", {"iload": "1m", "cload": "10p"}, "netlist"),
    "loop_gate.sp": ("pm_deg", {"iload": "1m", "cload": "10p"}, "open_netlist"),
    "psrr.sp":      ("psrr_100k_db", {"iload": "1m", "cload": "10p"}, "netlist"),
}


def at_target(description, request, deck, folder, vout, params, netlist="netlist"):
    """Figures of a bench at tt_nom with VREF set for the given VOUT."""
    corner = corner_of(description, "tt_nom")
    return simulate(deck, request.getfixturevalue(netlist), folder, corner,
                    {**params, "vref": round(vout / DIVIDER_GAIN, 6)})


@pytest.mark.parametrize("deck", GUARDED)
@pytest.mark.parametrize("vout, printed", [(1.29, True), (1.31, False), (1.11, True), (1.09, False)])
def test_bench_prints_only_a_regulating_point(description, request, tmp_path, deck, vout, printed):
    """VOUT 10 mV inside and outside the 0.1 V guard around 1.2 V, on both sides."""
    figure, params, netlist = GUARDED[deck]
    found = at_target(description, request, deck, tmp_path, vout, params, netlist)
    assert (figure in found) == printed


@pytest.mark.parametrize("vout, inside", [(1.18, True), (1.17, False), (1.22, True), (1.23, False)])
def test_accuracy_window_edges(description, request, tmp_path, vout, inside):
    found = at_target(description, request, "accuracy.sp", tmp_path, vout, {"vdd": 1.5, "iload": "10m"})
    assert found["in_window"] == (1 if inside else 0)
    assert found["vout_v"] == pytest.approx(vout, abs=2e-3)


@pytest.mark.parametrize("deck, figure", [("iq.sp", "iq_ua"), ("accuracy.sp", "vout_v")])
def test_path_that_stops_short_prints_nothing(description, netlist, tmp_path, deck, figure):
    """A copy of the deck whose DC path ends before the supply is reached gives no figure."""
    text = (BENCHES / deck).read_text()
    assert text.count("dc vpath 0 1 25m") == 1
    short = tmp_path / deck
    short.write_text(text.replace("dc vpath 0 1 25m", "dc vpath 0 0.95 25m"))
    corner = corner_of(description, "tt_nom")
    params = {"vdd": 1.5, "iload": "10m"}
    assert figure in simulate(BENCHES / deck, netlist, tmp_path / "whole", corner, params)
    assert figure not in simulate(short, netlist, tmp_path / "short", corner, params)

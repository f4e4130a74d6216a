# ============================================================================
# test_study.py  Compensation and one-point studies of the loop model
# ============================================================================

import numpy as np
import pytest

from conftest import DESCRIPTION, LIMITS
from welt import cli, design, loop, study


# Every number below was printed by `welt study` on the starting design of
# design/ldo/welt.toml with the tables of `make tables`; the earlier studies
# run on the first revision's bias and mirror load, as they were made. The
# bounds are a tenth of a degree, a tenth of a decibel or a percent wide.
DEGREES = 0.1
DECIBELS = 0.1
RELATIVE = 0.01


# ----------------------------------------------------------------------------
# Shared inputs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def earlier(description):
    return study.first_revision(description)


@pytest.fixture(scope="module")
def comparison(earlier, model):
    return study.miller_versus_buffer(earlier, model)


@pytest.fixture(scope="module")
def feedforward(earlier, model):
    return study.feedforward(earlier, model)


@pytest.fixture(scope="module")
def one_point(earlier, model):
    return study.one_point(earlier, model)


def row_of(rows, compensation, cc_pf):
    found = [row for row in rows if row["compensation"] == compensation and abs(row["cc"] * 1e12 - cc_pf) < 0.005]
    assert len(found) == 1, f"no single {compensation} row at {cc_pf} pF"
    return found[0]


# ----------------------------------------------------------------------------
# Miller against current buffer at 50 uA, 100 pF
# ----------------------------------------------------------------------------

# compensation, Cc (pF), phase margin (degrees), PSRR at 100 kHz (dB)
COMPARISON = [
    ("buffer", 1.35, 33.1, 30.8),
    ("buffer", 2.41, 54.5, 30.9),
    ("buffer", 3.04, 64.2, 31.0),
    ("buffer", 5.06, 81.6, 31.3),
    ("miller", 1.35, 24.9, 24.5),
    ("miller", 3.04, 46.2, 18.9),
    ("miller", 3.76, 52.3, 17.2),
    ("miller", 5.06, 60.2, 14.8),
]


@pytest.mark.parametrize("compensation, cc_pf, margin, psrr", COMPARISON)
def test_comparison_figures(comparison, compensation, cc_pf, margin, psrr):
    row = row_of(comparison, compensation, cc_pf)
    assert row["pm_deg"] == pytest.approx(margin, abs=DEGREES)
    assert row["psrr_100k_db"] == pytest.approx(psrr, abs=DECIBELS)


def test_miller_trades_supply_rejection_for_margin(comparison, rows):
    """No Miller capacitor meets both the margin and the 100 kHz PSRR rows; a buffer one does."""
    margin, supply = rows["phase_margin"].low, rows["psrr_100k"].low
    meets = lambda row: row["pm_deg"] >= margin and row["psrr_100k_db"] >= supply
    assert not any(meets(row) for row in comparison if row["compensation"] == "miller")
    assert any(meets(row) for row in comparison if row["compensation"] == "buffer")


# Listed miss: with the replica bias of the buffer gate in the model the spread
# over Cc is 0.56 dB (30.69 dB to 31.26 dB).
@pytest.mark.xfail(strict=True, reason="buffer PSRR spreads 0.56 dB over Cc since the buffer gate is modelled")
def test_buffer_rejection_does_not_depend_on_cc(comparison):
    psrr = [row["psrr_100k_db"] for row in comparison if row["compensation"] == "buffer"]
    assert max(psrr) - min(psrr) < 0.5


def test_buffer_rejection_barely_moves_with_cc(comparison):
    """The buffer's PSRR moves a tenth as much over Cc as Miller's does."""
    spread = lambda kind: np.ptp([row["psrr_100k_db"] for row in comparison if row["compensation"] == kind])
    assert spread("buffer") < 0.1 * spread("miller")


# Listed miss: the model now finds a loop with 0.52 degrees at 0.15 pF.
@pytest.mark.xfail(strict=True, reason="0.15 pF of Miller capacitance leaves 0.52 degrees, not an unstable loop")
def test_smallest_miller_capacitor_has_no_stable_loop(comparison):
    row = row_of(comparison, "miller", 0.15)
    assert np.isnan(row["pm_deg"])


def test_smallest_miller_capacitor_has_no_margin(comparison):
    row = row_of(comparison, "miller", 0.15)
    assert row["pm_deg"] == pytest.approx(0.52, abs=DEGREES)


# ----------------------------------------------------------------------------
# Feedback-node pole with and without the feed-forward capacitor at 10 mA
# ----------------------------------------------------------------------------

# corner: pole without Cff (MHz), pole with Cff (MHz), zero (MHz),
# least margin without and with Cff over the load capacitances (degrees)
FEEDFORWARD = {
    "tt_nom":      (1.916, 1.171, 2.459, 20.4, 83.4),
    "ss_cold_min": (1.255, 0.754, 1.539, 17.1, 89.1),
    "ss_hot_min":  (1.956, 1.144, 2.252, 25.5, 87.3),
    "ff_hot_max":  (3.249, 2.057, 4.576, 22.2, 78.0),
    "ff_cold_max": (2.083, 1.349, 3.128, 15.9, 76.4),
}


@pytest.mark.parametrize("corner", sorted(FEEDFORWARD))
def test_feedforward_figures(earlier, feedforward, corner):
    c = [item.name for item in earlier.grid.corners].index(corner)
    pole, pole_with, zero, without, with_cff = FEEDFORWARD[corner]
    assert feedforward["fb_pole_hz"][0, c] == pytest.approx(pole * 1e6, rel=RELATIVE)
    assert feedforward["fb_pole_hz"][1, c] == pytest.approx(pole_with * 1e6, rel=RELATIVE)
    assert np.isinf(feedforward["ff_zero_hz"][0, c])
    assert feedforward["ff_zero_hz"][1, c] == pytest.approx(zero * 1e6, rel=RELATIVE)
    assert feedforward["pm_deg"][0, c].min() == pytest.approx(without, abs=DEGREES)
    assert feedforward["pm_deg"][1, c].min() == pytest.approx(with_cff, abs=DEGREES)


def test_feedforward_capacitor_is_needed_at_the_top_load(feedforward, rows):
    margin = rows["phase_margin"].low
    assert np.all(feedforward["pm_deg"][0] < margin)
    assert np.all(feedforward["pm_deg"][1] >= margin)


# ----------------------------------------------------------------------------
# Sizing at one point
# ----------------------------------------------------------------------------

def test_one_point_design(one_point):
    assert one_point["cc_side"] == pytest.approx(30e-6)
    assert one_point["cc"] == pytest.approx(1.35e-12, rel=RELATIVE)
    assert one_point["pm_point"] == pytest.approx(47.3, abs=DEGREES)
    assert one_point["pm_least"] == pytest.approx(21.3, abs=DEGREES)
    assert one_point["where"] == ("ff_hot_max", 50e-6, 100e-12)


# Listed miss: at ss_cold_min the one-point design keeps 48.2 degrees at 50 uA.
@pytest.mark.xfail(strict=True, reason="the one-point design keeps 48.2 degrees at ss_cold_min, 50 uA, 100 pF")
def test_one_point_design_fails_at_light_load(one_point, earlier, rows):
    """It meets the margin at its own point and misses it at 50 uA in every corner."""
    margin = rows["phase_margin"].low
    light = list(earlier.grid.loads).index(50e-6)
    heavy = list(earlier.grid.cloads).index(100e-12)
    assert np.all(one_point["pm_deg"][:, light, heavy] < margin)


def test_one_point_design_misses_at_light_load(one_point, earlier, rows):
    """It meets the margin at its own point and misses it at 50 uA and 100 pF in four corners of five."""
    margin = rows["phase_margin"].low
    light = list(earlier.grid.loads).index(50e-6)
    heavy = list(earlier.grid.cloads).index(100e-12)
    tt = [corner.name for corner in earlier.grid.corners].index("tt_nom")
    assert one_point["pm_point"] >= margin
    assert np.sum(one_point["pm_deg"][:, light, heavy] < margin) == 4
    assert one_point["pm_deg"][tt, light, heavy] < margin


def test_one_point_study_needs_a_meeting_capacitor(earlier, model):
    with pytest.raises(loop.LoopError, match="no Cc in the range"):
        study.one_point(earlier, model, sides=np.array([10e-6, 12e-6]))


def test_study_point_must_lie_on_the_grid(earlier, model):
    with pytest.raises(loop.LoopError, match="no point at 7e-05"):
        study.miller_versus_buffer(earlier, model, load=70e-6)
    with pytest.raises(loop.LoopError, match="no corner zz_nom"):
        study.one_point(earlier, model, corner="zz_nom")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_study_command_stops_on_missing_tables(tmp_path):
    with pytest.raises(SystemExit, match="welt: .*sg13_hv_nmos"):
        cli.main(["study", "--design", str(DESCRIPTION), "--limits", str(LIMITS), "--tables", str(tmp_path)])


# ----------------------------------------------------------------------------
# Benchmark batch
# ----------------------------------------------------------------------------

def test_scattered_designs_keep_ranges_and_lengths(description):
    sizes = study.scattered(description, 200, seed=3)
    for name, values in sizes.items():
        _, low, high, whole = design.SIZES[name]
        assert values.shape == (200,)
        assert np.all((values >= low) & (values <= high)), name
        if whole:
            assert np.all(values == np.round(values)), name
        if name.endswith("_l"):
            assert np.all(values == description.sizes[name]), name
    again = study.scattered(description, 200, seed=3)
    assert all(np.array_equal(sizes[name], again[name]) for name in sizes)


def test_forked_workers_give_the_same_figures(description, model):
    sizes = study.scattered(description, 30, seed=5)
    alone = loop.evaluate(description, sizes=sizes, model=model)
    shared = loop.evaluate(description, sizes=sizes, model=model, workers=2)
    assert shared["ops"] is None
    for key in ("pm_deg", "ugf_hz", "psrr_100k_db", "iq_ua", "valid"):
        assert np.array_equal(alone[key], shared[key], equal_nan=True), key


def test_design_without_bias_is_marked_not_raised(description, model):
    """A reference length off the tables zeroes every bias branch; the matrices stay solvable."""
    sizes = description.batch(bias_l=[description.sizes["bias_l"], 0.85e-6], boost_idle_ratio=0)
    result = loop.evaluate(description, sizes=sizes, model=model)
    assert np.isfinite(result["pm_deg"][0]).any()
    assert not result["valid"][1].any()
    assert np.isnan(result["pm_deg"][1]).all()


# ----------------------------------------------------------------------------
# Boost at rest
# ----------------------------------------------------------------------------

# idle ratio: idle (nA), phase margin (degrees), PSRR at 100 kHz (dB), undershoot at 100 pF (mV)
BOOST = {
    0.0003: (0.496, 64.2, 31.0, 288.8),
    0.001:  (1.642, 65.8, 20.5, 277.8),
    0.003:  (4.893, 78.9, 13.7, 260.9),
    0.01:   (16.19, 116.7, 10.2, 239.0),
}


@pytest.fixture(scope="module")
def boost(earlier, model):
    return study.boost_idle(earlier, model, ratios=np.array(sorted(BOOST)))


@pytest.mark.parametrize("j, ratio", list(enumerate(sorted(BOOST))))
def test_boost_figures(boost, j, ratio):
    idle, margin, psrr, fall = BOOST[ratio]
    assert boost["idle_a"][j] * 1e9 == pytest.approx(idle, rel=RELATIVE)
    assert boost["pm_deg"][j] == pytest.approx(margin, abs=DEGREES)
    assert boost["psrr_100k_db"][j] == pytest.approx(psrr, abs=DECIBELS)
    assert boost["undershoot_mv"][j] == pytest.approx(fall, abs=DECIBELS)


def test_idling_boost_costs_rejection_not_undershoot(boost, rows):
    """Above a few nA the boost fails the PSRR row long before it meets the undershoot row."""
    assert boost["psrr_100k_db"][0] >= rows["psrr_100k"].low
    assert np.all(boost["psrr_100k_db"][1:] < rows["psrr_100k"].low)
    assert np.all(boost["undershoot_mv"] > rows["undershoot"].high)
    assert np.all(np.diff(boost["psrr_100k_db"]) < 0)


# ----------------------------------------------------------------------------
# Load-step paths
# ----------------------------------------------------------------------------

# name: undershoot 0 and 100 pF (mV), PSRR (dB), gate margin (degrees), Iq and rest (uA), gate current (nA)
PATHS = {
    "starting boost":            (342.6, 387.1, 27.3, 29.8, 22.90, 0.006, 25.9),
    "boost at its largest rest": (246.5, 289.9, 7.8, 24.9, 28.47, 0.348, 1343.0),
    "dip onto the gate":         (173.1, 171.9, 36.4, 31.5, 24.31, 1.506, 0.275),
    "dip onto the tail":         (172.9, 171.1, 36.6, 31.5, 24.31, 1.506, 0.012),
}


@pytest.fixture(scope="module")
def paths(earlier, model):
    return {row["name"]: row for row in study.load_step_paths(earlier, model)}


@pytest.mark.parametrize("name", PATHS)
def test_path_figures(paths, name):
    fall_0, fall_100, psrr, margin, iq, rest, gate = PATHS[name]
    row = paths[name]
    assert row["undershoot_mv"] == pytest.approx([fall_0, fall_100], abs=DECIBELS)
    assert row["psrr_100k_db"] == pytest.approx(psrr, abs=DECIBELS)
    assert row["pm_gate_deg"] == pytest.approx(margin, abs=DEGREES)
    assert row["iq_ua"] == pytest.approx(iq, rel=RELATIVE)
    assert row["path_rest_ua"] == pytest.approx(rest, rel=RELATIVE, abs=1e-3)
    assert row["gate_current_na"] == pytest.approx(gate, rel=RELATIVE, abs=1e-3)


def test_only_the_dip_paths_keep_rejection_and_the_gate_current(paths, rows):
    for name, row in paths.items():
        kept = row["psrr_100k_db"] >= rows["psrr_100k"].low and row["gate_current_na"] <= 1.0
        assert kept is name.startswith("dip"), name


def test_largest_boost_rest_is_the_last_that_balances(earlier, model):
    """The next idle ratio up leaves no operating point at some corner."""
    ratio = study.spent_boost(earlier, model)
    k = int(np.flatnonzero(np.isclose(study.SPENT_RATIOS, ratio))[0])
    result = loop.evaluate(earlier, sizes=earlier.batch(boost_idle_ratio=study.SPENT_RATIOS[k:k + 2]),
                           model=model, load_step="boost")
    balanced = np.all(result["valid"], axis=(1, 2))
    assert balanced.tolist() == [True, False]


# ----------------------------------------------------------------------------
# No-load remedies
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def remedies(description, model):
    return {row["name"]: row for row in study.no_load_remedies(study.second_revision(description), model, step=False)}


# name: worst load regulation (mV) and its corner, least margin at no load at SENSE (degrees)
REMEDIES = {
    "first revision": (39.94, "ff_hot_max", 16.9),
    "load sources": (21.95, "ff_hot_max", 15.0),
    "minimum load": (9.55, "ff_hot_max", 37.4),
    "sources, minimum load, light tail": (4.06, None, 54.5),
    "the same with the inner loop": (2.75, None, 54.4),
}


@pytest.mark.parametrize("name", sorted(REMEDIES))
def test_remedy_figures(remedies, name):
    regulation, corner, margin = REMEDIES[name]
    row = remedies[name]
    assert row["balanced"]
    assert row["load_reg_mv"] == pytest.approx(regulation, rel=RELATIVE)
    if corner:
        assert row["load_reg_corner"] == corner
    assert row["pm_no_load_deg"] == pytest.approx(margin, abs=DEGREES)


def test_no_remedy_alone_meets_both_rows(remedies):
    """Sources alone leave the margin at no load, and the minimum load alone leaves the offset."""
    for name in ("load sources", "minimum load"):
        row = remedies[name]
        assert row["load_reg_mv"] > 5 and row["pm_no_load_deg"] < 45, name
    chosen = remedies["the same with the inner loop"]
    assert chosen["load_reg_mv"] < 5 and chosen["pm_no_load_deg"] > 45 and chosen["pm_gate_no_load_deg"] > 45


def test_last_remedy_is_the_second_revision(description, model, remedies):
    result = loop.evaluate(study.second_revision(description), model=model)
    row = remedies["the same with the inner loop"]
    assert row["load_reg_mv"] == pytest.approx(float(np.max(result["load_reg_mv"][0])), rel=1e-9)
    idle = list(description.grid.loads).index(0.0)
    assert row["pm_gate_no_load_deg"] == pytest.approx(float(np.nanmin(result["pm_deg_gate"][0][:, idle])), rel=1e-9)


def test_first_revision_is_the_earlier_design(description, earlier):
    for name, value in study.FIRST_REVISION[0].items():
        assert earlier.sizes[name] == value
        assert description.sizes[name] != value
    assert earlier.fixed["bias_resistor"] == "rhigh" and description.fixed["bias_resistor"] == "rppd"

# ============================================================================
# test_paths.py  Load-step paths in the loop model and the ramp
# ============================================================================

from dataclasses import replace

import numpy as np
import pytest

from conftest import DESCRIPTION, LIMITS
from welt import design, loop, predict, study, transient


# Hand figure of the dip detector's rest current: the sink I0 = 0.3 Ib1, and
# twelve copies of what MDD carries, I0 less the load of 0.27 Ib1, plus the
# keeper of 0.03 Ib1, so 0.3 + 12 x 0.03 + 0.03 = 0.69 Ib1
HAND_REST_IB1 = 0.69
REST_RTOL = 0.25

NO_BLEED = {"dip_bleed_ratio": 0.0, "dip_reset_w": 0.0}

# MDS and the bleeder of the second revision, where the hand figure holds and the path left on without
# its bleeder carries over 1 uA at rest
SECOND_DIP = {key: study.SECOND_REVISION[0][key] for key in ("sink_w", "sink_l", "dip_bleed_ratio")}


# ----------------------------------------------------------------------------
# Shared inputs
# ----------------------------------------------------------------------------

def corner_of(description, name):
    return next(corner for corner in description.grid.corners if corner.name == name)


def rest(description, model, kind, name="ff_hot_max", vin=3.6, **changes):
    fixed = loop.fixed_inputs(description, load_step=kind)
    corner = corner_of(description, name)
    return loop.operating_point(description.batch(**changes), fixed, corner, model[name], [0.0], vin=vin)


def at_corner(description, name):
    return replace(description, grid=replace(description.grid, corners=[corner_of(description, name)]))


# ----------------------------------------------------------------------------
# Rest
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt_nom", "ss_cold_min", "ss_hot_min", "ff_hot_max", "ff_cold_max"])
@pytest.mark.parametrize("kind", ["dip_tail", "dip_gate"])
def test_dip_rests_under_its_bleeder(description, model, name, kind):
    """The copy stays under the bleeder, so the tail or gate device carries leakage only."""
    for vin in (1.5, 3.6):
        op = rest(description, model, kind, name, vin)
        assert op["dip_copied"][0, 0] + op["dip_keeper"][0, 0] < op["dip_sink"][0, 0]
        assert op["dip_tail"][0, 0] + op["dip_gate"][0, 0] < 1e-9
        assert op["valid"][0, 0]


@pytest.mark.xfail(strict=True, reason="listed miss: with MDS at L 5 um Welt's rest at ff_hot_max and 3.6 V is "
                   "0.41 uA, 0.27 Ib1, since MDS carries well under 0.3 Ib1 there, and the hand figure takes it as exact")
def test_dip_rest_current_follows_the_hand_figure(description, model):
    """Welt's rest current at ff_hot_max and 3.6 V against 0.69 Ib1, within 25 %, which a factor of 2 fails."""
    op = rest(description, model, "dip_tail")
    assert op["path_supply"][0, 0] == pytest.approx(HAND_REST_IB1 * op["ib1"][0, 0], rel=REST_RTOL)


def test_second_revision_dip_rest_follows_the_hand_figure(description, model):
    """With MDS as a 6/1 copy of the bias unit, the second revision, the rest is 0.69 Ib1 within 25 %."""
    op = rest(description, model, "dip_tail", **SECOND_DIP)
    assert op["path_supply"][0, 0] == pytest.approx(HAND_REST_IB1 * op["ib1"][0, 0], rel=REST_RTOL)


def test_boost_rests_far_lower_than_the_dip(description, model):
    boost = rest(description, model, "boost")
    dip = rest(description, model, "dip_tail")
    assert boost["path_supply"][0, 0] < 0.01 * dip["path_supply"][0, 0]
    assert boost["dip_i0"][0, 0] == 0.0
    assert dip["boost_idle"][0, 0] == 0.0


def test_unknown_path_is_refused(description, model):
    with pytest.raises(design.DesignError, match="load-step path"):
        rest(description, model, "nokit_path")


# ----------------------------------------------------------------------------
# Net current into the gate
# ----------------------------------------------------------------------------

LEFT_ON = [
    pytest.param({}, id="described", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: with MDS at L 5 um the path left on carries 0.46 uA on the tail and 0.67 uA on the gate "
        "at ff_hot_max, under the 1 uA that the case asks for"))),
    pytest.param(SECOND_DIP, id="second_revision"),
]


@pytest.mark.parametrize("sizes", LEFT_ON)
def test_tail_path_returns_all_but_the_mirror_error(description, model, sizes):
    """Without the bleeder DIPM rises at rest, and only the share MA4 does not return reaches the gate."""
    op = rest(description, model, "dip_tail", **{**sizes, **NO_BLEED})
    added = op["dip_tail"][0, 0]
    assert added > 1e-6
    copy = op["devices"]["ma4"]["i"][0, 0] / op["devices"]["ma3"]["i"][0, 0]
    assert op["path_gate_net"][0, 0] == pytest.approx(added * (copy - 1) / 2, rel=1e-9)


@pytest.mark.parametrize("sizes", LEFT_ON)
def test_gate_path_pulls_its_whole_current(description, model, sizes):
    op = rest(description, model, "dip_gate", **{**sizes, **NO_BLEED})
    pulled = op["dip_gate"][0, 0]
    assert pulled > 1e-6
    assert op["path_gate_net"][0, 0] == pytest.approx(-pulled, rel=1e-9)


@pytest.mark.parametrize("changes, misses", [({}, False), (NO_BLEED, True)])
def test_gate_current_check_catches_a_path_left_on(description, model, rows, changes, misses):
    """The described path passes the 1 nA check; the same path without its bleeder fails it."""
    single = at_corner(description, "tt_nom")
    result = loop.evaluate(single, sizes=single.batch(**changes), model=model, load_step="dip_gate")
    found = result["gate_current_na"][0, 0]
    outcome = next(outcome for outcome in predict.judge(predict_figures(single, rows, result), single, rows)
                   if outcome.check.name == "gate_current")
    assert bool(outcome.miss.any()) is misses
    # a path that unbalances the amplifier leaves no operating point, which counts as a miss
    assert bool(not found <= 1.0) is misses


# Closed-loop VOUT per ampere into the gate at DC: the pair must carry the
# injected current, so with its full gm on a mirror load the feedback node
# moves by I / gm and VOUT by I / (gm beta).
# Seen in this test's run at tt_nom, no load: 1.797e5 ohm in Welt, 1.773e5 ohm by hand.
GATE_OHM_RTOL = 0.25


def test_gate_transimpedance_follows_the_pair(description, model):
    single = at_corner(description, "tt_nom")
    result = loop.evaluate(single, sizes=single.batch(), model=model)
    op = result["ops"][0][0]
    hand = 1 / (op["devices"]["ma1"]["gm"][0, 0] * op["beta"][0, 0])
    assert result["gate_ohm"][0, 0, 0] == pytest.approx(hand, rel=GATE_OHM_RTOL)


@pytest.mark.parametrize("shifts, misses", [((1.001, 0.0), True), ((0.0, 1.001), True), ((0.999, 0.2), False),
                                            ((0.2, 0.999), False)],
                         ids=["first_past", "second_past", "first_inside", "second_inside"])
def test_gate_shift_check_holds_a_fifth_of_the_row(description, model, rows, shifts, misses):
    """A shift of VOUT 1 uV past 1 mV at either corner misses; 1 uV inside passes."""
    grid = replace(description.grid, corners=[corner_of(description, "tt_nom"), corner_of(description, "ff_hot_max")])
    pair = replace(description, grid=grid)
    result = {"gate_current_na": np.zeros((1, 2))}
    figures = predict_figures(pair, rows, result)
    figures["gate_shift_mv"] = np.array([shifts])
    outcome = next(outcome for outcome in predict.judge(figures, pair, rows) if outcome.check.name == "gate_shift")
    assert outcome.check.limit == pytest.approx(1.0)
    assert bool(outcome.miss.any()) is misses


@pytest.mark.parametrize("kind", ["dip_tail", "dip_gate"])
def test_gate_path_left_on_fails_the_shift_check(description, model, kind):
    """Without its bleeder the gate path pulls at every load and misses; with it, both paths move VOUT by under 1 uV."""
    single = at_corner(description, "tt_nom")
    kept = loop.evaluate(single, sizes=single.batch(), model=model, load_step=kind)
    assert kept["gate_shift_mv"][0, 0] < 1e-3
    if kind == "dip_gate":
        # a path that unbalances the amplifier leaves no operating point, which counts as a miss
        left = loop.evaluate(single, sizes=single.batch(**NO_BLEED), model=model, load_step=kind)
        assert not left["gate_shift_mv"][0, 0] <= 1.0


def predict_figures(description, rows, result):
    """Every checked figure a unit inside its limit, but the loop model's gate current."""
    grid = description.grid
    sizes = {"load": grid.loads.size, "cload": grid.cloads.size, "vdd": len(grid.quiescent_vdd),
             "step_cload": len(grid.step_cloads)}
    figures = {}
    for check in predict.checks(description, rows):
        shape = (1, len(grid.corners)) + tuple(sizes[axis] for axis in check.axes)
        figures[check.figure] = np.full(shape, check.limit + 1 if check.sense == "min" else check.limit - 1)
    figures["gate_current_na"] = result["gate_current_na"]
    return figures


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def traced(description, model):
    single = at_corner(description, "tt_nom")
    trace = []
    result = transient.undershoot(single, single.batch(), model, loop.fixed_inputs(single, load_step="dip_tail"),
                                  trace=trace)
    return single, result, trace


def test_dip_path_rests_until_vout_falls(traced):
    single, result, trace = traced
    time = np.array([step[0] for step in trace])
    current = np.array([step[3] for step in trace])
    vout = np.array([step[1] for step in trace])
    early = time < 2e-9
    assert np.all(np.abs(current[early]) < 1e-7)
    fired = int(np.argmax(current[:, 1] > 1e-6))
    assert vout[0, 1] - vout[fired, 1] > 5e-3


def test_dip_path_peaks_under_its_limit(traced, description, model):
    single, result, trace = traced
    op = rest(single, model, "dip_tail", "tt_nom", 3.3)
    peak = result["path_peak_ua"][0, 0] * 1e-6
    assert np.all(peak > 10e-6)
    limit = op["dip_limit"][0, 0] * single.sizes["dip_gain"]
    assert np.all(peak < limit)


@pytest.mark.parametrize("kind", ["dip_tail", "dip_gate"])
def test_dip_path_falls_less_than_the_boost(description, model, kind):
    single = at_corner(description, "ss_hot_min")
    boost = transient.undershoot(single, single.batch(), model, loop.fixed_inputs(single, load_step="boost"))
    dip = transient.undershoot(single, single.batch(), model, loop.fixed_inputs(single, load_step=kind))
    assert np.all(dip["undershoot_mv"] < boost["undershoot_mv"])


@pytest.mark.parametrize("step", [
    pytest.param(0, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: at 0 pF Welt gives the weaker path the smaller fall, 134.8 mV against 136.8 mV at "
        "tt_nom, where the stronger path overshoots its correction"))),
    pytest.param(1, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: with the bleeder at 1.5 Ib1 the path barely acts at tt_nom with 10 pF in Welt's ramp, and "
        "the weaker path gives 219.1 mV against 219.7 mV"))),
], ids=["0pF", "10pF"])
def test_weaker_dip_path_falls_more(description, model, step):
    """Halving the tail device's gain gives a larger fall."""
    single = at_corner(description, "tt_nom")
    gains = [single.sizes["dip_gain"], single.sizes["dip_gain"] // 2]
    result = transient.undershoot(single, single.batch(dip_gain=gains), model,
                                  loop.fixed_inputs(single, load_step="dip_tail"))
    assert result["undershoot_mv"][1, 0, step] > result["undershoot_mv"][0, 0, step]


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ('load_step          = "dip_tail"', 'load_step          = "nokit_path"', "fixed.load_step"),
    ("dip_gain              = 10\n", "", "sizes.dip_gain missing"),
    ("dip_keeper_ratio      = 0.03", "dip_keeper_ratio      = 1.5", "dip_keeper_ratio = 1.5 outside"),
    ("gate_current_limit = 1e-9", 'gate_current_limit = "1 nA"', "not a number"),
    ("loads         = [0.0, ", "loads         = [", "start at no load"),
])
def test_garbled_description_is_refused(tmp_path, old, new, message):
    text = DESCRIPTION.read_text()
    assert text.count(old) == 1
    path = tmp_path / "welt.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(design.DesignError, match=message):
        design.read(path, LIMITS)

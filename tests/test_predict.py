# ============================================================================
# test_predict.py  Checks of the loop model's figures
# ============================================================================

import re
from dataclasses import replace

import numpy as np
import pytest

from conftest import BUILT, DESCRIPTION, LIMITS
from welt import cli, design, loop, passives, predict, tables, transient


# Offset of a point just past or just inside a limit, in the figure's unit
STEP = 0.01

# Row of the locked limits behind each check. Headroom and gate voltage take
# their limits from the loop model and the fixed choices instead.
SOURCE = {
    "phase_margin":      ("phase_margin", "min"),
    "phase_margin_gate": ("phase_margin", "min"),
    "psrr_100k":         ("psrr_100k", "min"),
    "psrr_10m":          ("psrr_10m", "min"),
    "quiescent_current": ("quiescent_current", "max"),
    "undershoot":        ("undershoot", "max"),
    "load_regulation":   ("load_regulation", "max"),
}
HEADROOM_FLOOR_V = 0.0   # welt/predict.py: no stack may leave saturation
GATE_LIMIT_KEY = "gate_limit"   # design/ldo/welt.toml [fixed]
# The load-step path's own checks, in the figures' units (nA, mV and uA), from [fixed] in amperes and volts
OWN = {"gate_current": ("gate_current_limit", 1e9), "gate_shift": ("gate_shift_limit", 1e3),
       "path_rest": ("path_rest_limit", 1e6)}

# Pass device fingers at the bottom of their range, too few to carry the top
# load at the lowest VIN (see test_small_pass_device_leaves_the_table)
FEW_FINGERS = 100


# ----------------------------------------------------------------------------
# Shared inputs
# ----------------------------------------------------------------------------

def shape_of(check, grid, designs=1):
    sizes = {"load": grid.loads.size, "cload": grid.cloads.size, "vdd": len(grid.quiescent_vdd),
             "step_cload": len(grid.step_cloads)}
    return (designs, len(grid.corners)) + tuple(sizes[axis] for axis in check.axes)


def inside(check, margin=1.0):
    return check.limit + margin if check.sense == "min" else check.limit - margin


def past(check, margin=STEP):
    return check.limit - margin if check.sense == "min" else check.limit + margin


def passing(description, rows, designs=1):
    """Figures of every check, each a whole unit inside its limit."""
    return {check.figure: np.full(shape_of(check, description.grid, designs), inside(check))
            for check in predict.checks(description, rows)}


def outcome_of(outcomes, name):
    return next(outcome for outcome in outcomes if outcome.check.name == name)


def run(argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    return str(stop.value)


def edited(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, f"no line matching {pattern} in the description"
    return changed


# ----------------------------------------------------------------------------
# Limits of the checks
# ----------------------------------------------------------------------------

def test_checks_cover_the_predicted_rows(description, rows):
    """Every row the loop model predicts has its check, plus headroom and gate voltage."""
    names = [check.name for check in predict.checks(description, rows)]
    assert sorted(names) == sorted(list(SOURCE) + ["headroom", "gate_voltage"] + list(OWN))


def test_check_limits_follow_their_sources(description, rows):
    """Limits and senses are those of the locked rows and of the fixed gate limit."""
    for check in predict.checks(description, rows):
        if check.name == "headroom":
            assert (check.sense, check.limit) == ("min", HEADROOM_FLOOR_V)
        elif check.name == "gate_voltage":
            assert (check.sense, check.limit) == ("max", description.fixed[GATE_LIMIT_KEY])
        elif check.name in OWN:
            key, scale = OWN[check.name]
            assert (check.sense, check.limit) == ("max", pytest.approx(description.fixed[key] * scale))
        else:
            row, sense = SOURCE[check.name]
            assert check.sense == sense
            assert check.limit == (rows[row].low if sense == "min" else rows[row].high)
            assert check.stretch == rows[row].stretch


def test_passing_figures_miss_nothing(description, rows):
    """Figures a unit inside every limit give no miss and a feasible design."""
    outcomes = predict.judge(passing(description, rows), description, rows)
    assert not any(outcome.miss.any() for outcome in outcomes)
    assert predict.feasible(outcomes, stretch=True).tolist() == [True]


# ----------------------------------------------------------------------------
# One point at the limit
# ----------------------------------------------------------------------------

CHECKS = list(SOURCE) + ["headroom", "gate_voltage"] + list(OWN)


@pytest.mark.parametrize("name", CHECKS)
def test_one_point_just_past_the_limit_is_the_only_miss(description, rows, name):
    """A single applicable point a hundredth past the limit is missed, and nothing else."""
    result = passing(description, rows)
    check = next(check for check in predict.checks(description, rows) if check.name == name)
    applies = outcome_of(predict.judge(result, description, rows), name).applies
    points = np.flatnonzero(applies)
    chosen = points[points.size // 2]
    result[check.figure].flat[chosen] = past(check)

    outcome = outcome_of(predict.judge(result, description, rows), name)
    assert np.flatnonzero(outcome.miss).tolist() == [chosen]
    assert outcome.worst == pytest.approx(past(check))
    assert np.ravel_multi_index(outcome.where, outcome.miss.shape) == chosen
    for other in predict.judge(result, description, rows):
        if other.check.figure != check.figure:
            assert not other.miss.any()


@pytest.mark.parametrize("name", CHECKS)
@pytest.mark.parametrize("margin", [STEP, 0.0])
def test_one_point_just_inside_or_at_the_limit_passes(description, rows, name, margin):
    """A point a hundredth inside the limit, or right on it, is no miss."""
    result = passing(description, rows)
    check = next(check for check in predict.checks(description, rows) if check.name == name)
    points = np.flatnonzero(outcome_of(predict.judge(result, description, rows), name).applies)
    result[check.figure].flat[points[points.size // 2]] = inside(check, margin)

    outcome = outcome_of(predict.judge(result, description, rows), name)
    assert not outcome.miss.any()
    assert outcome.worst == pytest.approx(inside(check, margin))


def test_path_rest_is_judged_at_the_highest_supply_only(description, rows):
    """A path resting over its share at 1.5 V is no miss; the same at 3.6 V is."""
    result = passing(description, rows)
    check = next(check for check in predict.checks(description, rows) if check.name == "path_rest")
    low, high = (int(np.argmin(description.grid.quiescent_vdd)), int(np.argmax(description.grid.quiescent_vdd)))
    result["path_rest_ua"][0, :, low] = past(check)
    assert not outcome_of(predict.judge(result, description, rows), "path_rest").miss.any()
    result["path_rest_ua"][0, 0, high] = past(check)
    assert outcome_of(predict.judge(result, description, rows), "path_rest").miss.sum() == 1


# ----------------------------------------------------------------------------
# Points outside a row's range
# ----------------------------------------------------------------------------

@pytest.fixture
def wide(description):
    """The description on a grid reaching past the rows on every side."""
    grid = replace(description.grid, loads=np.array([0.0, 20e-6, 50e-6, 1e-3, 10e-3, 20e-3]),
                   cloads=np.array([0.0, 100e-12, 220e-12]), step_cloads=(0.0, 100e-12, 220e-12))
    return replace(description, grid=grid)


@pytest.mark.parametrize("load, cload, judged", [
    (0.0,    0.0,      False),
    (20e-6,  100e-12,  False),
    (20e-3,  100e-12,  False),
    (10e-3,  220e-12,  False),
    (50e-6,  0.0,      True),
    (10e-3,  100e-12,  True),
])
def test_phase_margin_outside_the_row_is_not_judged(wide, rows, load, cload, judged):
    """A 10 deg margin is missed inside the row's loads and capacitances, and ignored outside."""
    result = passing(wide, rows)
    l = int(np.flatnonzero(wide.grid.loads == load)[0])
    k = int(np.flatnonzero(wide.grid.cloads == cload)[0])
    result["pm_deg"][0, 0, l, k] = 10.0

    outcome = outcome_of(predict.judge(result, wide, rows), "phase_margin")
    assert bool(outcome.miss.any()) is judged
    assert bool(outcome.applies[0, 0, l, k]) is judged


def test_undershoot_past_the_row_capacitance_is_not_judged(wide, rows):
    """An undershoot far over the limit at a step capacitance past the row is ignored."""
    result = passing(wide, rows)
    check = next(check for check in predict.checks(wide, rows) if check.name == "undershoot")
    result["undershoot_mv"][0, :, -1] = check.limit * 10
    assert not outcome_of(predict.judge(result, wide, rows), "undershoot").miss.any()


def test_quiescent_current_outside_the_row_supply_is_not_judged(description, rows):
    """A quiescent current over the limit at a VIN below the row's supplies is ignored."""
    supplies = rows["quiescent_current"].at["vdd"]
    below = min(supplies) - 0.3
    grid = replace(description.grid, quiescent_vdd=(below,) + tuple(supplies))
    low_supply = replace(description, grid=grid)
    result = passing(low_supply, rows)
    check = next(check for check in predict.checks(low_supply, rows) if check.name == "quiescent_current")
    result["iq_ua"][0, :, 0] = past(check, 10.0)
    assert not outcome_of(predict.judge(result, low_supply, rows), "quiescent_current").miss.any()


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sense, values, index, value", [
    ("min", [3.0, 7.0, 5.0], 0, 3.0),
    ("min", [5.0, 7.0, 3.0], 2, 3.0),
    ("max", [7.0, 3.0, 5.0], 0, 7.0),
    ("max", [5.0, 3.0, 7.0], 2, 7.0),
])
def test_worst_is_found_first_or_last(sense, values, index, value):
    """The worst point is found wherever it stands."""
    assert predict.worst(values, sense) == ((index,), value)


def test_worst_skips_excluded_points():
    """An excluded point is never the worst, however bad."""
    where, value = predict.worst([1.0, 9.0, 4.0], "min", np.array([False, True, True]))
    assert (where, value) == ((2,), 4.0)


def test_undecided_point_is_worst_and_missed(description, rows):
    """A NaN point is reported as worst, and a NaN applicable point is a miss."""
    where, value = predict.worst([40.0, np.nan, 60.0], "min")
    assert where == (1,) and np.isnan(value)

    result = passing(description, rows)
    result["pm_deg"][0, -1, -1, -1] = np.nan
    outcome = outcome_of(predict.judge(result, description, rows), "phase_margin")
    assert np.isnan(outcome.worst)
    assert outcome.where == (0, len(description.grid.corners) - 1, description.grid.loads.size - 1,
                             description.grid.cloads.size - 1)
    assert outcome.miss.sum() == 1 and outcome.miss[0, -1, -1, -1]


def test_worst_refuses_an_empty_mask():
    """A check with every point excluded raises."""
    with pytest.raises(ValueError, match="no point"):
        predict.worst([1.0, 2.0], "min", np.array([False, False]))


def test_worst_refuses_an_unknown_sense():
    """A sense other than min or max raises."""
    with pytest.raises(ValueError, match="neither min nor max"):
        predict.worst([1.0, 2.0], "mean")


def test_worst_refuses_an_unknown_sense_with_an_undecided_point():
    """A sense other than min or max raises even when a point is NaN."""
    with pytest.raises(ValueError, match="neither min nor max"):
        predict.worst([1.0, np.nan], "mean")


# ----------------------------------------------------------------------------
# Feasible designs
# ----------------------------------------------------------------------------

def test_stretch_miss_is_feasible_only_without_stretch(description, rows):
    """A design missing only psrr_10m is feasible unless the stretch rows count."""
    result = passing(description, rows, designs=2)
    checks = {check.name: check for check in predict.checks(description, rows)}
    result["pm_deg"][0, 0, -1, -1] = past(checks["phase_margin"])
    result["psrr_10m_db"][1, 0, -1, 0] = past(checks["psrr_10m"])

    outcomes = predict.judge(result, description, rows)
    assert checks["psrr_10m"].stretch and not checks["phase_margin"].stretch
    assert predict.feasible(outcomes).tolist() == [False, True]
    assert predict.feasible(outcomes, stretch=True).tolist() == [False, False]


# ----------------------------------------------------------------------------
# Errors of the command
# ----------------------------------------------------------------------------

def predict_args(design_path=DESCRIPTION, folder=BUILT):
    return ["predict", "--design", str(design_path), "--limits", str(LIMITS), "--tables", str(folder),
            "--no-step"]


def test_missing_device_table_names_it(description, tmp_path):
    """An empty tables folder stops the command with the path of the first table it needs."""
    message = run(predict_args(folder=tmp_path))
    wanted = tables.archive_path(tmp_path, loop.NMOS, description.grid.corners[0].name)
    assert message.startswith("welt: no table ")
    assert str(wanted) in message


def test_missing_passive_values_name_them(description, tmp_path):
    """Device tables without passive values stop the command with the missing file."""
    for corner in description.grid.corners:
        for device in (loop.NMOS, loop.PMOS):
            target = tables.archive_path(tmp_path, device, corner.name)
            target.symlink_to(tables.archive_path(BUILT, device, corner.name))
    message = run(predict_args(folder=tmp_path))
    wanted = passives.path_of(tmp_path, description.grid.corners[0].name)
    assert message.startswith("welt: no passive values ")
    assert str(wanted) in message


@pytest.mark.parametrize("pattern, replacement, expected", [
    (r"^\[sizes\]$",              "[sizes",                     r"line \d+"),
    (r"^pair_w\s*=.*$",           "",                           r"sizes\.pair_w missing"),
    (r"^pair_w\s*=.*$",           'pair_w = "wide"',            r"sizes\.pair_w is not a number: 'wide'"),
    (r"^corners\s*=.*$",          'corners = ["nocorner"]',     r"grid\.corners names nocorner"),
    (r"^mo_fingers\s*=.*$",       "mo_fingers = 50",            r"sizes\.mo_fingers = 50 outside"),
    (r"^mo_fingers\s*=.*$",       "mo_fingers = 1400.5",        r"size mo_fingers must be a whole number"),
    (r"^\[sizes\]$",              "[sizes]\nspare_fingers = 2", r"unknown sizes spare_fingers"),
])
def test_faulty_description_names_the_problem(tmp_path, pattern, replacement, expected):
    """A garbled or incomplete welt.toml stops the command with the fault and the file."""
    path = tmp_path / "welt.toml"
    path.write_text(edited(DESCRIPTION.read_text(), pattern, replacement))
    message = run(predict_args(design_path=path))
    assert message.startswith("welt: ")
    assert str(path) in message
    assert re.search(expected, message), message


def test_compensation_among_sizes_is_unknown(tmp_path):
    """A compensation key under [sizes] is an unknown size."""
    path = tmp_path / "welt.toml"
    path.write_text(edited(DESCRIPTION.read_text(), r"^\[sizes\]$", '[sizes]\ncompensation = "miller"'))
    with pytest.raises(design.DesignError, match="unknown sizes compensation"):
        design.read(path, LIMITS)


# ----------------------------------------------------------------------------
# Points outside the tables
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def starved(description, model):
    """A batch of the few-finger pass device and the starting design, and the latter alone."""
    assert description.sizes["mo_fingers"] != FEW_FINGERS
    sizes = description.batch(mo_fingers=[FEW_FINGERS, description.sizes["mo_fingers"]])
    both = transient.evaluate(description, sizes, model, step=False)
    alone = transient.evaluate(description, description.batch(), model, step=False)
    return both, alone


def test_small_pass_device_leaves_the_table(description, model):
    """At the lowest VIN the table's largest current per width is short of the top load."""
    # The PMOS table's current range at the pass device's L and VDS gives the
    # most a finger can carry; the top load alone already exceeds it.
    fixed = description.fixed
    width = FEW_FINGERS * fixed["pass_finger_w"]
    corner = min(description.grid.corners, key=lambda corner: (corner.vdd, -corner.temp))
    table = model[corner.name][loop.PMOS]
    _, most = table.current_range(fixed["pass_l"], fixed["vout"] - corner.vdd, 0.0)
    assert description.grid.loads.max() / width > abs(most[0])


def test_out_of_table_points_are_marked_not_raised(description, starved):
    """The few-finger design returns, with its out-of-table points invalid and without margins."""
    both, _ = starved
    outside = ~both["valid"][0]
    assert outside.any()
    assert np.all(np.isnan(both["pm_deg"][0][outside]))
    assert np.all(np.isnan(both["psrr_100k_db"][0][outside]))
    assert np.isfinite(both["pm_deg"][0][~outside]).any()

    # The pass device is the one outside at the top load of the lowest VIN
    c = min(range(len(description.grid.corners)),
            key=lambda c: (description.grid.corners[c].vdd, -description.grid.corners[c].temp))
    op = both["ops"][0][c]
    assert outside[c, -1] and op["bad"]["mo"][0, -1]


def test_other_design_of_the_batch_is_untouched(starved):
    """The starting design has the same figures in the batch as on its own."""
    both, alone = starved
    for key, value in alone.items():
        if key != "ops":
            np.testing.assert_allclose(both[key][1], value[0], rtol=1e-12, atol=0, equal_nan=True,
                                       err_msg=key)


def test_out_of_table_points_are_missed(description, rows, starved):
    """Every judged out-of-table point is a phase margin miss, and the design is not feasible."""
    both, _ = starved
    outcomes = predict.judge(both, description, rows)
    margin = outcome_of(outcomes, "phase_margin")
    outside = np.broadcast_to(~both["valid"][..., None], margin.miss.shape)
    assert (outside & margin.applies)[0].any()
    assert np.all(margin.miss[outside & margin.applies])
    assert not predict.feasible(outcomes)[0]


def test_load_figures_are_undecided_outside_the_table(starved):
    """Headroom and output voltage are NaN wherever the point leaves the table."""
    both, _ = starved
    outside = ~both["valid"]
    assert np.all(np.isnan(both["headroom_v"][outside]))
    assert np.all(np.isnan(both["vout_dc"][outside]))


@pytest.fixture(scope="module")
def bias_starved(description, model):
    """A 10 um bias resistor on a 1 um by 5 um diode, and the no-load validity per corner and VIN."""
    sizes = description.batch(bias_r_length=10e-6, bias_w=1e-6, bias_l=5e-6)
    supplies = np.asarray(description.grid.quiescent_vdd)
    valid = np.stack([loop.operating_point(sizes, dict(description.fixed), corner, model[corner.name],
                                           np.zeros(supplies.size), vin=supplies[None, :])["valid"][0]
                      for corner in description.grid.corners])
    return loop.evaluate(description, sizes, model), valid


def test_starved_bias_leaves_the_table(bias_starved):
    """The starved bias puts some no-load point of the quiescent supplies outside the tables."""
    _, valid = bias_starved
    assert not valid.all()


def test_quiescent_current_is_undecided_outside_the_table(bias_starved):
    """The quiescent current is NaN where its no-load point leaves the table."""
    result, valid = bias_starved
    assert np.all(np.isnan(result["iq_ua"][0][~valid]))


def test_rising_phase_gives_no_margin_over_half_a_turn():
    """A loop gain whose phase rises through a right-half-plane pair has no margin over 180 deg."""
    # The gain is 60 dB with a pole at 10 kHz and an unstable pair at 2 MHz (Q of
    # 5). Its phase climbs to about +80 deg at the 3.8 MHz crossing.
    s = 2j * np.pi * loop.FREQUENCIES
    pole, pair = 2 * np.pi * 1e4, 2 * np.pi * 2e6
    gain = 1e3 / ((1 + s / pole) * (1 - s / (5 * pair) + (s / pair) ** 2))
    margin, ugf, count = loop.margins(gain[None], loop.FREQUENCIES)
    assert count[0] == 1 and 3e6 < ugf[0] < 5e6
    assert not margin[0] > 180


# ----------------------------------------------------------------------------
# Report of the command
# ----------------------------------------------------------------------------

def test_command_prints_the_table_and_the_count(description, rows, capsys):
    """welt predict prints every corner, every check and the count of missed checks last."""
    assert cli.main(predict_args()) == 0
    lines = capsys.readouterr().out.rstrip("\n").splitlines()

    for corner in description.grid.corners:
        assert any(line.startswith(f"{corner.name}: VIN ") for line in lines)
    names = [check.name for check in predict.checks(description, rows)]
    for name in names:
        assert any(line.startswith(f"{name} ") for line in lines)

    # Without the step estimate undershoot and gate_voltage are NaN, so undecided and missed
    last = re.fullmatch(r"welt predict: (\d+) of (\d+) checks missed(?: \((.*)\))?", lines[-1])
    assert last, lines[-1]
    missed = (last.group(3) or "").split(", ")
    assert int(last.group(2)) == len(names)
    assert int(last.group(1)) == len(missed) >= 2
    assert {"undershoot", "gate_voltage"} <= set(missed)

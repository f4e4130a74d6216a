# ============================================================================
# test_compare.py  Loop model against the schematic's loop bench
# ============================================================================

import argparse
import csv
import json
import os
import re
import shutil

import numpy as np
import pytest

from conftest import BUILT, DESCRIPTION, LIMITS, ROOT
from welt import compare

FIXTURE = ROOT / "tests/fixtures/compare/ldo"
CASES = ROOT / "tests/cases/compare"
AGREEMENT = CASES / "agreement.pending"
OTHER = CASES / "other.pending"

# Point of the row that the cases edit, and a second one for the worst point
POINT = "ss_hot_min cload=33p iload=1m"
SECOND = "tt_nom cload=100p iload=10m"
POINTS = 100

# Modification times of the report and of the netlist it judged
JUDGED = 1_700_000_000
BUILT_BEFORE = JUDGED - 60


# ----------------------------------------------------------------------------
# Shared inputs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def grid():
    return compare.row_grid(LIMITS)


@pytest.fixture(scope="module")
def measured(grid, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pristine")
    netlist = folder / "ldo.spice"
    netlist.write_text("* netlist\n")
    os.utime(netlist, (0, 0))
    bench, points = grid
    return compare.read_signoff(FIXTURE, netlist, bench, points)


@pytest.fixture
def signoff(tmp_path):
    """A copy of the sign-off folder, with its netlist a minute older than the report."""
    folder = tmp_path / "ldo"
    shutil.copytree(FIXTURE, folder)
    netlist = tmp_path / "ldo.spice"
    netlist.write_text("* netlist\n")
    os.utime(netlist, (BUILT_BEFORE, BUILT_BEFORE))
    os.utime(folder / "report.json", (JUDGED, JUDGED))
    return folder, netlist


def arguments(signoff, tmp_path, pending=OTHER, extra=()):
    folder, netlist = signoff
    parser = argparse.ArgumentParser()
    compare.configure(parser)
    return parser.parse_args(["--schematic", "--report", str(folder), "--netlist", str(netlist),
                              "--out", str(tmp_path / "out/schematic.csv"), "--pending", str(pending),
                              "--design", str(DESCRIPTION), "--limits", str(LIMITS), "--tables", str(BUILT),
                              *extra])


def prediction(description, grid, measured, changes=None):
    """Welt's figures equal to ngspice's on the row, scaled at chosen points, and NaN off the row."""
    _, points = grid
    names = [corner.name for corner in description.grid.corners]
    shape = (1, len(names), description.grid.loads.size, description.grid.cloads.size)
    result = {"pm_deg": np.full(shape, np.nan), "ugf_hz": np.full(shape, np.nan)}
    changes = changes or {}
    for j, point in enumerate(points):
        c = names.index(point.corner)
        l = int(np.flatnonzero(np.isclose(description.grid.loads, point.iload, atol=0.0))[0])
        k = int(np.flatnonzero(np.isclose(description.grid.cloads, point.cload, atol=0.0))[0])
        pm_factor, ugf_factor = changes.get(measured.where[j], (1.0, 1.0))
        result["pm_deg"][0, c, l, k] = measured.pm_deg[j] * pm_factor
        result["ugf_hz"][0, c, l, k] = measured.ugf_hz[j] * ugf_factor
    return result


def failure(args, result):
    with pytest.raises(SystemExit) as stop:
        compare.command(args, result)
    message = str(stop.value)
    assert message.startswith("welt: ") and "\n" not in message
    return message


def table(args):
    with open(args.out, newline="") as handle:
        return list(csv.DictReader(handle))


def run_log(folder, where=POINT):
    return folder / "spec/loop" / where.replace(" ", "_").replace("=", "_") / "run.log"


def edit(path, pattern, replacement):
    text, count = re.subn(pattern, replacement, path.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1, f"no match of {pattern} in {path}"
    path.write_text(text)


# ----------------------------------------------------------------------------
# Grid and agreement
# ----------------------------------------------------------------------------

def test_row_grid_is_the_locked_row(grid, description):
    """The row's points are every corner of the limits by five loads and four capacitances."""
    bench, points = grid
    assert bench == "loop" and len(points) == POINTS
    assert list(dict.fromkeys(point.corner for point in points)) == [c.name for c in description.grid.corners]
    assert sorted({point.iload for point in points}) == pytest.approx([50e-6, 200e-6, 1e-3, 3e-3, 10e-3])
    assert sorted({point.cload for point in points}) == pytest.approx([0.0, 10e-12, 33e-12, 100e-12])


def test_equal_figures_pass_and_off_row_points_are_ignored(signoff, tmp_path, description, grid, measured, capsys):
    """Welt equal to ngspice passes, though every grid point off the row is NaN."""
    args = arguments(signoff, tmp_path)
    assert compare.command(args, prediction(description, grid, measured)) == 0
    assert f"0 of {POINTS} points outside 20 %" in capsys.readouterr().out
    rows = table(args)
    assert len(rows) == POINTS and all(row["outside"] == "no" for row in rows)
    assert list(rows[0]) == compare.TABLE_COLUMNS


@pytest.mark.parametrize("figure", ["pm", "ugf"])
@pytest.mark.parametrize("factor", [1.201, 0.799])
def test_point_just_past_the_limit_fails(signoff, tmp_path, description, grid, measured, figure, factor):
    """One point 20.1 % above or below ngspice in either figure is outside, and the command fails."""
    changes = {POINT: (factor, 1.0) if figure == "pm" else (1.0, factor)}
    args = arguments(signoff, tmp_path)
    message = failure(args, prediction(description, grid, measured, changes))
    assert f"1 of {POINTS} points outside 20 %" in message

    rows = table(args)
    index = measured.where.index(POINT)
    assert [j for j, row in enumerate(rows) if row["outside"] == "yes"] == [index]
    assert float(rows[index][f"{figure}_deviation_pct"]) == pytest.approx(100 * (factor - 1), abs=1e-3)


@pytest.mark.parametrize("figure", ["pm", "ugf"])
@pytest.mark.parametrize("factor", [1.199, 0.801])
def test_point_just_inside_the_limit_passes(signoff, tmp_path, description, grid, measured, figure, factor):
    """One point 19.9 % above or below ngspice is inside."""
    changes = {POINT: (factor, 1.0) if figure == "pm" else (1.0, factor)}
    args = arguments(signoff, tmp_path)
    assert compare.command(args, prediction(description, grid, measured, changes)) == 0
    assert all(row["outside"] == "no" for row in table(args))


def test_undecided_prediction_is_outside(signoff, tmp_path, description, grid, measured, capsys):
    """A NaN prediction at a row point is a miss and the worst point, not a skip."""
    result = prediction(description, grid, measured, {POINT: (np.nan, 1.0)})
    message = failure(arguments(signoff, tmp_path), result)
    assert f"1 of {POINTS} points outside" in message
    worst = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("pm_deg "))
    assert "--" in worst and worst.endswith(POINT)


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [
    ([0.10, -0.15, 0.05], 1),
    ([-0.15, 0.10, 0.05], 0),
    ([0.05, 0.10, -0.15], 2),
    ([0.15, -0.10, 0.05], 0),
    ([0.05, -0.10, 0.15], 2),
])
def test_worst_is_the_largest_deviation_wherever_it_stands(values, index):
    """The largest |deviation| is found first, middle or last, of either sign."""
    assert compare.worst(values) == index


def test_worst_takes_an_undecided_point_first():
    """A NaN deviation is worse than any number."""
    assert compare.worst([0.5, np.nan, -0.9]) == 1


@pytest.mark.parametrize("first, second", [((1.10, 0.95), (0.85, 1.12)), ((0.85, 1.12), (1.10, 0.95))])
def test_summary_names_the_worst_point_of_each_figure(signoff, tmp_path, description, grid, measured, capsys,
                                                      first, second):
    """Of two points off by unequal amounts, in both orders, each figure's worst is the larger."""
    changes = {POINT: first, SECOND: second}
    assert compare.command(arguments(signoff, tmp_path), prediction(description, grid, measured, changes)) == 0
    lines = capsys.readouterr().out.splitlines()
    pm = next(line for line in lines if line.startswith("pm_deg "))
    ugf = next(line for line in lines if line.startswith("ugf_hz "))
    pm_where, pm_shown = (POINT, "-15.0 %") if first[0] == 0.85 else (SECOND, "-15.0 %")
    ugf_where, ugf_shown = (SECOND, "+12.0 %") if second[1] == 1.12 else (POINT, "+12.0 %")
    assert pm.endswith(pm_where) and pm_shown in pm
    assert ugf.endswith(ugf_where) and ugf_shown in ugf


# ----------------------------------------------------------------------------
# Pending agreement
# ----------------------------------------------------------------------------

def test_agreement_row_opens_outside_points(signoff, tmp_path, description, grid, measured, capsys):
    """With welt:agreement pending, points outside give the OPEN line and exit 0."""
    changes = {POINT: (1.3, 1.0), SECOND: (1.0, 0.5)}
    args = arguments(signoff, tmp_path, pending=AGREEMENT)
    assert compare.command(args, prediction(description, grid, measured, changes)) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == f"OPEN: 2 of {POINTS} points outside 20 %, listed under welt:agreement"
    assert sum(row["outside"] == "yes" for row in table(args)) == 2


@pytest.mark.parametrize("key", ["welt:agreement:schematic", "welt:agreement"])
def test_schematic_item_opens_outside_points(signoff, tmp_path, description, grid, measured, capsys, key):
    pending = tmp_path / "pending"
    pending.write_text(f"{key:<30s} the schematic comparison misses\n")
    args = arguments(signoff, tmp_path, pending=pending)
    assert compare.command(args, prediction(description, grid, measured, {POINT: (1.3, 1.0)})) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith(f"listed under {key}")


def test_extracted_item_leaves_schematic_points_a_failure(signoff, tmp_path, description, grid, measured):
    """Only the extracted comparison is pending, so the schematic comparison gates."""
    pending = tmp_path / "pending"
    pending.write_text("welt:agreement:extracted       the extracted comparison needs the layout\n")
    message = failure(arguments(signoff, tmp_path, pending=pending),
                      prediction(description, grid, measured, {POINT: (1.3, 1.0)}))
    assert f"1 of {POINTS} points outside" in message


@pytest.mark.parametrize("pending", [OTHER, "missing"])
def test_without_agreement_row_outside_points_fail(signoff, tmp_path, description, grid, measured, pending):
    """A pending list without the row, or none at all, leaves outside points a failure."""
    pending = tmp_path / "absent" if pending == "missing" else pending
    message = failure(arguments(signoff, tmp_path, pending=pending),
                      prediction(description, grid, measured, {POINT: (1.3, 1.0)}))
    assert f"1 of {POINTS} points outside" in message


def test_agreement_row_does_not_open_a_stale_report(signoff, tmp_path, description, grid, measured):
    """A report older than its netlist fails with welt:agreement pending."""
    folder, netlist = signoff
    os.utime(netlist, (JUDGED + 1, JUDGED + 1))
    message = failure(arguments(signoff, tmp_path, pending=AGREEMENT),
                      prediction(description, grid, measured, {POINT: (1.3, 1.0)}))
    assert "older than" in message


def test_agreement_row_does_not_open_a_missing_report(signoff, tmp_path, description, grid, measured):
    """A missing report fails with welt:agreement pending."""
    (signoff[0] / "report.json").unlink()
    message = failure(arguments(signoff, tmp_path, pending=AGREEMENT), prediction(description, grid, measured))
    assert "no sign-off report" in message


# ----------------------------------------------------------------------------
# Sign-off folder
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("garble, words", [
    (lambda path: path.unlink(), "no sign-off report"),
    (lambda path: path.write_text('{"version": 1, "name": "ldo", "checks": {'), "is unreadable"),
])
def test_bad_report_fails_and_keeps_the_earlier_table(signoff, tmp_path, description, grid, measured, garble,
                                                      words):
    """A missing or garbled report fails, leaves the table of an earlier run as it was, and says so."""
    args = arguments(signoff, tmp_path)
    args.out.parent.mkdir(parents=True)
    args.out.write_text("left from an earlier run\n")
    garble(signoff[0] / "report.json")
    message = failure(args, prediction(description, grid, measured))
    assert words in message and f"{args.out} is left from an earlier comparison" in message
    assert args.out.read_text() == "left from an earlier run\n"
    assert [path.name for path in args.out.parent.iterdir()] == [args.out.name]


def test_bad_report_without_an_earlier_table_names_none(signoff, tmp_path, description, grid, measured):
    args = arguments(signoff, tmp_path)
    (signoff[0] / "report.json").unlink()
    message = failure(args, prediction(description, grid, measured))
    assert "earlier comparison" not in message and not args.out.exists()


def test_whole_comparison_replaces_the_earlier_table(signoff, tmp_path, description, grid, measured):
    args = arguments(signoff, tmp_path)
    args.out.parent.mkdir(parents=True)
    args.out.write_text("left from an earlier run\n")
    compare.command(args, prediction(description, grid, measured))
    assert len(table(args)) == POINTS
    assert [path.name for path in args.out.parent.iterdir()] == [args.out.name]


def test_missing_values_fail(signoff, tmp_path, description, grid, measured):
    (signoff[0] / "spec/values.csv").unlink()
    assert "no values file" in failure(arguments(signoff, tmp_path), prediction(description, grid, measured))


def test_missing_run_log_fails(signoff, tmp_path, description, grid, measured):
    run_log(signoff[0]).unlink()
    assert "no run log" in failure(arguments(signoff, tmp_path), prediction(description, grid, measured))


def test_missing_netlist_fails(signoff, tmp_path, description, grid, measured):
    signoff[1].unlink()
    assert "no netlist" in failure(arguments(signoff, tmp_path), prediction(description, grid, measured))


@pytest.mark.parametrize("shift, fails", [(1, True), (0, False)])
def test_report_older_than_its_netlist_fails(signoff, tmp_path, description, grid, measured, shift, fails):
    """A netlist a second newer than the report fails; one of the same time passes."""
    os.utime(signoff[1], (JUDGED + shift, JUDGED + shift))
    args = arguments(signoff, tmp_path)
    if fails:
        assert "older than" in failure(args, prediction(description, grid, measured))
    else:
        assert compare.command(args, prediction(description, grid, measured)) == 0


@pytest.mark.parametrize("text, fails", [("same", False), ("changed", True)])
def test_report_of_another_netlist_fails(signoff, tmp_path, description, grid, measured, monkeypatch, text, fails):
    """A netlist that report.json hashed must be unchanged, even when it is older than the report."""
    folder, _ = signoff
    netlist = tmp_path / "cells/ldo.spice"
    netlist.parent.mkdir()
    shutil.copy(CASES / "scratch/cells/ldo.spice", netlist)
    if text == "changed":
        netlist.write_text(netlist.read_text().replace("w=1u", "w=2u"))
    os.utime(netlist, (BUILT_BEFORE, BUILT_BEFORE))
    monkeypatch.chdir(tmp_path)
    args = arguments((folder, "cells/ldo.spice"), tmp_path)
    if fails:
        assert "judged another" in failure(args, prediction(description, grid, measured))
    else:
        assert compare.command(args, prediction(description, grid, measured)) == 0


def report_edit(key, value):
    def change(report):
        report[key] = value
    return change


def drop_item(report):
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "phase_margin/schematic"]


def error_item(report):
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "phase_margin/schematic":
            item["status"] = "error"


def drop_verdict(report):
    del report["verdict"]


@pytest.mark.parametrize("change, expected", [
    (report_edit("name", "scratch"), "report of 'scratch', not ldo"),
    (report_edit("name", "ldo-dense"), "report of 'ldo-dense', not ldo"),
    (drop_item, "no spec item phase_margin/schematic"),
    (error_item, "phase_margin/schematic is 'error'"),
    (drop_verdict, "not a whole sign-off report (no verdict)"),
    (report_edit("checks", []), "no spec item"),
])
def test_foreign_or_incomplete_report_fails(signoff, tmp_path, description, grid, measured, change, expected):
    """A report of another run, or without a measured schematic item, fails."""
    path = signoff[0] / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))
    os.utime(path, (JUDGED, JUDGED))
    assert expected in failure(arguments(signoff, tmp_path), prediction(description, grid, measured))


def test_garbled_report_fails(signoff, tmp_path, description, grid, measured):
    path = signoff[0] / "report.json"
    path.write_text(path.read_text()[:200])
    os.utime(path, (JUDGED, JUDGED))
    assert "is unreadable" in failure(arguments(signoff, tmp_path), prediction(description, grid, measured))


@pytest.mark.parametrize("pattern, replacement, expected", [
    (r"^row,where,value,unit,netlist$", "row,where,value,netlist", "does not start with the columns"),
    (rf"^phase_margin,{POINT},[^,]*,", f"phase_margin,{POINT},6x.2,", "'6x.2', not a number"),
    (rf"^phase_margin,{POINT},[^,]*,", f"phase_margin,{POINT},nan,", "is nan at"),
    (rf"^phase_margin,{POINT},[^,]*,deg,schematic$", f"phase_margin,{POINT},67.2,deg", "4 fields, not 5"),
    (rf"^(phase_margin,{POINT},.*)$", r"\1\n\1", f"at {POINT} is given twice"),
    (rf"^phase_margin,{POINT},.*\n", "", "lacks phase_margin"),
    (rf"^phase_margin,{POINT},", "phase_margin,ss_hot_min cload=33p iload=2m,", "not a point of the row's grid"),
    (rf"^phase_margin,{POINT},", "phase_margin,ss_hot_min cload=33p,", "not given by cload and iload"),
    (rf"^phase_margin,{POINT},", "phase_margin,ss_hot_min cload=33p iload=1q,", "cannot read the point"),
    (rf"^(phase_margin,{POINT},[^,]*,deg,)schematic$", r"\1layout", "on the layout netlist, not the schematic"),
])
def test_garbled_or_incomplete_values_fail(signoff, tmp_path, description, grid, measured, pattern, replacement,
                                           expected):
    """A wrong header, a garbled, NaN, short, doubled, missing, foreign or layout value fails."""
    edit(signoff[0] / "spec/values.csv", pattern, replacement)
    assert expected in failure(arguments(signoff, tmp_path), prediction(description, grid, measured))


@pytest.mark.parametrize("pattern, replacement, expected", [
    (r"^pm_deg = \S+$", "pm_deg = 6.7217658457e+0x1", "cannot read 'pm_deg = 6.7217658457e+0x1'"),
    (r"^ugf_hz = \S+$", "ugf_hz = nan", "cannot read 'ugf_hz = nan'"),
    (r"^ugf_hz = \S+$", "ugf_hz = 1.0e+06,-6.28e-06", "cannot read"),
    (r"^ugf_hz = (\S+)$", r"ugf_hz = \1 trailing words", "cannot read"),
    (r"^ugf_hz = \S+\n", "", "prints no ugf_hz"),
    (r"^pm_deg = \S+\n", "", "prints no pm_deg"),
    (r"^(pm_deg = \S+)$", r"\1\npm_deg = 6.7217858457e+01", "pm_deg is printed twice, as 67.21765846 and"),
    (r"^(ugf_hz = \S+)$", r"ugf_hz = 2.584521e+06\n\1", "ugf_hz is printed twice, as 2584521 and"),
    (r"^pm_deg = \S+$", "pm_deg = 6.8217658457e+01", "gives pm_deg = 68.21765846, but"),
    (r"^ugf_hz = \S+$", "ugf_hz = 1e999", "gives ugf_hz = inf"),
])
def test_garbled_or_disagreeing_run_log_fails(signoff, tmp_path, description, grid, measured, pattern, replacement,
                                              expected):
    """An unreadable, missing, doubled or infinite figure, or a pm_deg unlike values.csv, fails."""
    edit(run_log(signoff[0]), pattern, replacement)
    assert expected in failure(arguments(signoff, tmp_path), prediction(description, grid, measured))


@pytest.mark.parametrize("line, value", [
    ("pm_deg              =  -5.609821e-01", -0.5609821),
    ("pm_deg = 6.0e+01,0.000000e+00", 60.0),
    ("PM_DEG = 45", 45.0),
    ("pm_deg = 45 targ= 1.2e-06 trig= 1.0e-06", 45.0),
])
def test_meas_and_print_lines_are_read(tmp_path, line, value):
    """Lines as meas and print write them are read as signoff reads them."""
    path = tmp_path / "run.log"
    path.write_text(f"{line}\nugf_hz = 1e6\n")
    assert compare._printed(path)["pm_deg"] == pytest.approx(value)


def test_meas_then_print_of_one_figure_is_read_once(tmp_path):
    """A figure from meas, then printed again with all its digits, is one figure: the last."""
    path = tmp_path / "run.log"
    path.write_text("ugf_hz              =  2.584511e+06\npm_deg = 6.7217658457e+01\n"
                    "ugf_hz = 2.5845105638e+06\n")
    assert compare._printed(path) == {"pm_deg": 67.217658457, "ugf_hz": 2584510.5638}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_needs_schematic(signoff, tmp_path):
    args = arguments(signoff, tmp_path)
    args.schematic = False
    with pytest.raises(SystemExit, match="needs --schematic"):
        compare.command(args)


def test_loop_model_runs_against_the_bench(signoff, tmp_path, capsys):
    """The real loop model is compared at every point of the stand-in bench."""
    args = arguments(signoff, tmp_path, pending=AGREEMENT)
    assert compare.command(args) == 0
    rows = table(args)
    assert len(rows) == POINTS
    assert all(np.isfinite(float(row["pm_welt_deg"])) and np.isfinite(float(row["ugf_welt_hz"])) for row in rows)
    count = sum(row["outside"] == "yes" for row in rows)
    last = capsys.readouterr().out.splitlines()[-1]
    expected = f"OPEN: {count} of {POINTS} points outside 20 %, listed under welt:agreement"
    assert last == expected if count else last.startswith(f"0 of {POINTS} points outside")

# ============================================================================
# test_passives.py  rhigh and MIM values against the kit's model text
# ============================================================================

import json
import math
import shutil
from dataclasses import replace

import pytest

from conftest import ROOT
from welt import passives, spec
from welt.tables import TableError

LIMITS = ROOT / "signoff/ldo.limits.toml"

# Kit model text (cornerRES.lib, resistors_mod.lib, cornerCAP.lib, capacitors_mod.lib)
RSH_TYP = 1360.0
RSH_WCS = 1700.0
TC1 = -2300e-6
TC2 = 2.1e-6
MIM_TYP = 1.5e-15 / 1e-12
MIM_WCS_FACTOR = 1.1

# The subckt rhigh hands W = w - 0.04 um to the model, and the model card's
# xw = -0.04 um is added to that width once more inside r3_cmc.va, so the
# body is w - 0.08 um wide, not the w - 0.04 um the subckt alone suggests.
RHIGH_EFFECTIVE_WIDTH = passives.RHIGH_WIDTH - 0.08e-6

# r3_cmc.va takes tnom = 27 C by default, and neither the model card nor the
# kit's .spiceinit sets it. The OSDI model ignores ".option tnom".
REFERENCE_TEMP = 27.0


def temperature_factor(temp):
    delta = temp - REFERENCE_TEMP
    return 1 + TC1 * delta + TC2 * delta**2


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    typical = spec.corner("tt_nom", LIMITS)
    cold = spec.corner("ss_cold_min", LIMITS)
    typical_cold = replace(typical, name="tt_cold", temp=cold.temp)
    passives.build([typical, cold, typical_cold], folder, progress=lambda line: None)
    return folder


@pytest.fixture(scope="module")
def values(built):
    return {name: passives.load(name, built) for name in ("tt_nom", "ss_cold_min", "tt_cold")}


# ----------------------------------------------------------------------------
# rhigh
# ----------------------------------------------------------------------------

def test_rhigh_per_length_is_sheet_over_effective_width(values):
    assert values["tt_nom"]["rhigh_ohm_per_m"] == pytest.approx(RSH_TYP / RHIGH_EFFECTIVE_WIDTH, rel=0.01)


def test_rhigh_reference_temperature(values):
    # Temperature at which the model's factor is one, from the tt_nom value
    ratio = values["tt_nom"]["rhigh_ohm_per_m"] / (RSH_TYP / RHIGH_EFFECTIVE_WIDTH)
    delta = (-TC1 - math.sqrt(TC1**2 + 4 * TC2 * (ratio - 1))) / (2 * TC2)
    assert spec.corner("tt_nom", LIMITS).temp - delta == pytest.approx(REFERENCE_TEMP, abs=0.1)


def test_rhigh_fixed_part_is_two_contacts(values):
    # rz = rzspec / w with rzspec = 80e-6 ohm m, one contact at each end
    assert values["tt_nom"]["rhigh_fixed_ohm"] == pytest.approx(2 * 80e-6 / passives.RHIGH_WIDTH, rel=0.01)


def test_rhigh_cold_worst_case_over_typical(values):
    ratio = values["ss_cold_min"]["rhigh_ohm_per_m"] / values["tt_nom"]["rhigh_ohm_per_m"]
    assert ratio == pytest.approx(RSH_WCS / RSH_TYP * temperature_factor(-40.0), rel=0.005)


def test_rhigh_worst_case_at_equal_temperature(values):
    ratio = values["ss_cold_min"]["rhigh_ohm_per_m"] / values["tt_cold"]["rhigh_ohm_per_m"]
    assert ratio == pytest.approx(RSH_WCS / RSH_TYP, rel=0.005)


def test_rhigh_capacitance_to_body(values):
    # Both ends carry ca * a + cp * p with a = (l + lhead) * w / 2 and p = l + lhead + w
    area, edge, head, width = 90e-18 / 1e-12, 25e-18 / 1e-6, 0.86e-6, passives.RHIGH_WIDTH
    found = values["tt_nom"]
    assert found["rhigh_cap_f_per_m"] == pytest.approx(area * width + 2 * edge, rel=0.01)
    assert found["rhigh_cap_fixed_f"] == pytest.approx(area * head * width + 2 * edge * (head + width), rel=0.01)


# ----------------------------------------------------------------------------
# rppd
# ----------------------------------------------------------------------------

# The subckt rppd hands W = w + 0.006 um to the model; the model card widens it
# a little more, so the hand figure is held within 2 %.
RPPD_SHEET_TYP = 260.0
RPPD_EFFECTIVE_WIDTH = passives.RHIGH_WIDTH + 0.006e-6


def test_rppd_per_length_is_sheet_over_effective_width(values):
    assert values["tt_nom"]["rppd_ohm_per_m"] == pytest.approx(RPPD_SHEET_TYP / RPPD_EFFECTIVE_WIDTH, rel=0.02)


def test_rppd_spreads_less_than_rhigh_from_cold_worst_case_to_typical(values):
    rppd = values["ss_cold_min"]["rppd_ohm_per_m"] / values["tt_nom"]["rppd_ohm_per_m"]
    rhigh = values["ss_cold_min"]["rhigh_ohm_per_m"] / values["tt_nom"]["rhigh_ohm_per_m"]
    assert 1.0 < rppd < 1.2 < rhigh


# ----------------------------------------------------------------------------
# MIM
# ----------------------------------------------------------------------------

def test_mim_per_area(values):
    assert values["tt_nom"]["mim_f_per_m2"] == pytest.approx(MIM_TYP, rel=0.01)


def test_mim_worst_case_over_typical(values):
    ratio = values["ss_cold_min"]["mim_f_per_m2"] / values["tt_cold"]["mim_f_per_m2"]
    assert ratio == pytest.approx(MIM_WCS_FACTOR, rel=0.005)


# ----------------------------------------------------------------------------
# Reading ngspice output and stored files
# ----------------------------------------------------------------------------

def test_figures_are_parsed_strictly():
    assert passives.figures("a = 1.5e-3\nnoise\n", ["a"]) == {"a": 1.5e-3}
    with pytest.raises(TableError, match="printed no b"):
        passives.figures("a = 1.5e-3\n", ["a", "b"])
    with pytest.raises(TableError, match="not a number"):
        passives.figures("a = 1.5e-3x\n", ["a"])
    with pytest.raises(TableError, match="printed twice"):
        passives.figures("a = 1\na = 2\n", ["a"])
    with pytest.raises(TableError, match="not finite and positive"):
        passives.figures("a = 0\n", ["a"])


@pytest.fixture
def stored(built, tmp_path):
    target = tmp_path / "passives.tt_nom.json"
    shutil.copy(built / target.name, target)
    return target


def rewrite(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def test_load_reads_what_build_wrote(stored, values):
    assert passives.load("tt_nom", stored.parent) == values["tt_nom"]


def test_load_missing_file(tmp_path):
    with pytest.raises(TableError, match="no passive values .*welt tables"):
        passives.load("tt_nom", tmp_path)


def test_load_garbled_json(stored):
    stored.write_text('{"format": 1, "values": {')
    with pytest.raises(TableError, match="not readable JSON"):
        passives.load("tt_nom", stored.parent)


@pytest.mark.parametrize("value, message", [(math.nan, "rhigh_ohm_per_m = nan is not finite"),
                                            ("3.2e9", "rhigh_ohm_per_m is not a number"),
                                            (-1.0, "rhigh_ohm_per_m = -1.0 is not finite and positive")])
def test_load_bad_value(stored, value, message):
    rewrite(stored, lambda record: record["values"].update(rhigh_ohm_per_m=value))
    with pytest.raises(TableError, match=message):
        passives.load("tt_nom", stored.parent)


def test_load_missing_value(stored):
    rewrite(stored, lambda record: record["values"].pop("mim_f_per_m"))
    with pytest.raises(TableError, match="lacks mim_f_per_m"):
        passives.load("tt_nom", stored.parent)


def test_load_wrong_format(stored):
    rewrite(stored, lambda record: record.update(format=passives.FORMAT + 1))
    with pytest.raises(TableError, match="format"):
        passives.load("tt_nom", stored.parent)


def test_load_other_corner(stored):
    rewrite(stored, lambda record: record["corner"].update(name="ss_hot_min"))
    with pytest.raises(TableError, match="holds corner .*ss_hot_min.*expected tt_nom"):
        passives.load("tt_nom", stored.parent)


@pytest.mark.parametrize("key, value", [("models_sha256", "0" * 64), ("simulator", "ngspice-0"), ("kit", "nokit")])
def test_load_stale_settings(stored, key, value):
    rewrite(stored, lambda record: record.update({key: value}))
    with pytest.raises(TableError, match=f"other settings .*{key}.*rebuild"):
        passives.load("tt_nom", stored.parent)

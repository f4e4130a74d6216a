# ============================================================================
# test_tables.py  Device tables, lookups and their checks
# ============================================================================

import json
import math
import os
import stat
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT
from welt import ngspice, spec, tablecheck, tables

LIMITS = ROOT / "signoff/ldo.limits.toml"
BUILT = ROOT / "build/tables"
KT_Q_27C = 1.380649e-23 * 300.15 / 1.602176634e-19


# ----------------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------------

def exponential(polarity, vgs, vds, vsb):
    """A current whose log is linear in VGS, log VDS and VSB, so lookups are exact."""
    return 1e-3 * np.exp(20.0 * (vgs - 0.6) - 3.0 * vsb + 0.5 * np.log(vds))


def synthetic(name="sg13_hv_nmos", corner="tt_nom"):
    base = tables.device(name)
    dev = replace(base, lengths=(0.5e-6, 1e-6, 2e-6),
                  vgs=tables._steps(0.0, 1.5, 0.05), vds=np.array([0.05, 0.1, 0.4, 1.0, 2.0]),
                  vsb=np.array([0.0, 0.5, 1.0]))
    grid_vsb, grid_vds, grid_vgs = np.meshgrid(dev.vsb, dev.vds, dev.vgs, indexing="ij")
    current = exponential(dev.polarity, grid_vgs, grid_vds, grid_vsb)
    layer = np.stack([current, np.full_like(current, 20.0), 0.5 - 0.1 * np.log(grid_vds), np.full_like(current, 3.0),
                      1e-9 + 0 * current, 2e-10 + grid_vds * 1e-11, 5e-10 + 0 * current,
                      3e-10 + 0 * current, 0.6 + 0.1 * grid_vsb, 0.5 * current], axis=-1)
    values = np.stack([layer * (1.0 + 0.1 * k) ** np.array([1, 0, 0, 0, 0, 0, 0, 0, 0, 1])
                       for k in range(len(dev.lengths))])
    info = {"format": tables.FORMAT, "device": dev.name, "corner": {"name": corner},
            "outputs": list(tables.OUTPUTS), "polarity": dev.polarity, "width_m": tables.WIDTH}
    axes = [np.array(dev.lengths), dev.vsb, dev.vds, dev.vgs]
    return dev, tables.Table(dev, corner, axes, values, info, "synthetic")


def write_archive(path, dev, table_values, info):
    np.savez(path, values=table_values, length=np.array(dev.lengths), vsb=dev.vsb, vds=dev.vds,
             vgs=dev.vgs, settings=np.array(json.dumps(info)))


@pytest.fixture(params=["sg13_hv_nmos", "sg13_hv_pmos"])
def table(request):
    return synthetic(request.param)


# ----------------------------------------------------------------------------
# Lookups on a synthetic table
# ----------------------------------------------------------------------------

def test_lookup_by_vgs_is_exact_off_grid(table):
    dev, found = table
    p = dev.polarity
    result = found.lookup(1e-6, p * 0.73, p * 0.31, vgs=p * 0.777)
    expected = exponential(p, 0.777, 0.73, 0.31) * 1.1
    assert result["id_w"] == pytest.approx(p * expected, rel=1e-5)
    assert result["vgs"] == pytest.approx(p * 0.777)
    assert result["gds_id"] == pytest.approx(0.5 - 0.1 * np.log(0.73), rel=1e-6)
    assert result["vth"] == pytest.approx(p * (0.6 + 0.1 * 0.31), rel=1e-6)


def test_leakage_comes_back_in_spice_sign(table):
    dev, found = table
    p = dev.polarity
    result = found.lookup(1e-6, p * 0.4, p * 0.5, vgs=p * 0.75)
    assert result["ileak_w"] == pytest.approx(p * 0.5 * exponential(p, 0.75, 0.4, 0.5) * 1.1, rel=1e-5)


def test_lookup_by_current_finds_vgs(table):
    dev, found = table
    p = dev.polarity
    current = exponential(p, 0.4321, 1.3, 0.2) * 1.2
    result = found.lookup(2e-6, p * 1.3, p * 0.2, id_w=p * current)
    assert result["vgs"] == pytest.approx(p * 0.4321, abs=1e-6)
    assert result["id_w"] == pytest.approx(p * current, rel=1e-6)


def test_current_at_either_end_of_the_curve_is_inside(table):
    dev, found = table
    p = dev.polarity
    low, high = found.current_range(1e-6, p * 0.4, p * 0.3)
    assert found.lookup(1e-6, p * 0.4, p * 0.3, id_w=low[0])["vgs"] == pytest.approx(0.0, abs=1e-9)
    assert found.lookup(1e-6, p * 0.4, p * 0.3, id_w=high[0])["vgs"] == pytest.approx(p * 1.5)
    for beyond in (low[0] * 0.999, high[0] * 1.001):
        with pytest.raises(tables.TableRangeError):
            found.lookup(1e-6, p * 0.4, p * 0.3, id_w=beyond)


def test_check_predicts_the_terminal_current_with_leakage(table):
    dev, found = table
    p = dev.polarity
    points = tablecheck.Points(length=np.array([1e-6]), vgs=np.array([0.8]), vds=np.array([0.4]),
                               vsb=np.array([0.5]))
    predicted = tablecheck.predict(found, points)
    channel = exponential(p, 0.8, 0.4, 0.5) * 1.1 * tables.WIDTH
    assert predicted["id"][0] == pytest.approx(p * 1.5 * channel, rel=1e-5)
    assert predicted["gm"][0] == pytest.approx(20.0 * channel, rel=1e-5)


def test_last_length_and_grid_edges_are_inside(table):
    dev, found = table
    p = dev.polarity
    result = found.lookup(2e-6, p * 2.0, p * 1.0, vgs=p * 1.5)
    assert result["id_w"] == pytest.approx(p * exponential(p, 1.5, 2.0, 1.0) * 1.2, rel=1e-5)


@pytest.mark.parametrize("point, words", [
    (dict(length=1e-6, vds=2.1, vsb=0.2, vgs=0.7), "VDS 2.1 V"),
    (dict(length=1e-6, vds=0.04, vsb=0.2, vgs=0.7), "VDS 0.04 V"),
    (dict(length=1e-6, vds=1.0, vsb=-0.1, vgs=0.7), "VSB -0.1 V"),
    (dict(length=1e-6, vds=1.0, vsb=0.2, vgs=1.51), "VGS 1.51 V"),
    (dict(length=0.7e-6, vds=1.0, vsb=0.2, vgs=0.7), "L 0.7 um"),
    (dict(length=1e-6, vds=1.0, vsb=0.2, id_w=1e9), "ID/W 1e+09 A/m"),
    (dict(length=1e-6, vds=1.0, vsb=0.2, id_w=-1e-3), "ID/W -0.001 A/m"),
])
def test_out_of_range_point_raises_with_point_and_range(point, words):
    dev, found = synthetic("sg13_hv_nmos")
    with pytest.raises(tables.TableRangeError) as error:
        found.lookup(**point)
    text = str(error.value)
    assert words in text
    assert "VDS 0.05 to 2 V" in text and "VGS 0 to 1.5 V" in text and "L of 0.5, 1, 2 um" in text


def test_pmos_takes_spice_signs():
    dev, found = synthetic("sg13_hv_pmos")
    with pytest.raises(tables.TableRangeError, match="VDS 1 V"):
        found.lookup(1e-6, 1.0, 0.0, vgs=-0.7)
    with pytest.raises(tables.TableRangeError, match="ID/W 0.001 A/m"):
        found.lookup(1e-6, -1.0, 0.0, id_w=1e-3)
    assert found.lookup(1e-6, -1.0, 0.0, vgs=-0.7)["id_w"] < 0


def test_array_form_marks_out_of_range_points():
    dev, found = synthetic("sg13_hv_nmos")
    length = np.array([1e-6, 1e-6, 0.7e-6, 2e-6])
    vds = np.array([0.5, 2.5, 0.5, 0.5])
    result = found.lookup_many(length, vds, 0.1, vgs=np.array([0.6, 0.6, 0.6, 0.65]))
    assert result["valid"].tolist() == [True, False, False, True]
    assert np.all(np.isnan(result["id_w"][[1, 2]])) and np.all(np.isnan(result["vgs"][[1, 2]]))
    single = found.lookup(2e-6, 0.5, 0.1, vgs=0.65)
    assert result["id_w"][3] == pytest.approx(single["id_w"])
    assert result["cgd_w"][0] == pytest.approx(found.lookup(1e-6, 0.5, 0.1, vgs=0.6)["cgd_w"])


def test_array_form_by_current_marks_currents_beyond_the_curve():
    dev, found = synthetic("sg13_hv_nmos")
    top = exponential(1, 1.5, 1.0, 0.0) * 1.1
    result = found.lookup_many(1e-6, 1.0, 0.0, id_w=np.array([top * 0.5, top * 2.0, 0.0, np.nan]))
    assert result["valid"].tolist() == [True, False, False, False]


def test_lookup_wants_exactly_one_of_vgs_and_current():
    dev, found = synthetic()
    with pytest.raises(TypeError):
        found.lookup(1e-6, 1.0, 0.0)
    with pytest.raises(TypeError):
        found.lookup(1e-6, 1.0, 0.0, vgs=0.5, id_w=1e-3)


# ----------------------------------------------------------------------------
# Archives
# ----------------------------------------------------------------------------

def synthetic_archive(folder, **change):
    dev, found = synthetic()
    values = np.array(found.values, dtype=float)
    values[..., 0] = np.exp(values[..., 0])
    info = {"format": tables.FORMAT, "device": dev.name, "corner": {"name": "tt_nom"},
            "outputs": list(tables.OUTPUTS), "polarity": dev.polarity, "width_m": tables.WIDTH,
            "simulator": ngspice.version(), **tables.kit_fingerprint()}
    info.update(change.pop("info", {}))
    values = change.pop("values", lambda v: v)(values)
    path = tables.archive_path(folder, dev.name, "tt_nom")
    write_archive(path, dev, values, info)
    return path


def test_archive_round_trip(tmp_path):
    synthetic_archive(tmp_path)
    found = tables.load("sg13_hv_nmos", "tt_nom", tmp_path)
    assert found.lookup(1e-6, 1.0, 0.0, vgs=0.6)["id_w"] == pytest.approx(exponential(1, 0.6, 1.0, 0) * 1.1,
                                                                        rel=1e-5)


def test_missing_archive_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table .*sg13_hv_nmos.tt_nom.npz.*welt tables"):
        tables.load("sg13_hv_nmos", "tt_nom", tmp_path)


def test_garbled_archive_fails(tmp_path):
    path = synthetic_archive(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load("sg13_hv_nmos", "tt_nom", tmp_path)
    path.write_bytes(b"PK\x03\x04 not a zip archive at all")
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load("sg13_hv_nmos", "tt_nom", tmp_path)


@pytest.mark.parametrize("change, words", [
    (dict(info={"format": tables.FORMAT + 1}), "table format"),
    (dict(info={"device": "sg13_hv_pmos"}), "holds sg13_hv_pmos"),
    (dict(info={"outputs": ["id_w"]}), "outputs"),
    (dict(values=lambda v: v[:, :, :, :-1]), "shape"),
    (dict(values=lambda v: np.where(np.arange(v.shape[3])[:, None] == 5, np.nan, v)), "not finite"),
    (dict(values=lambda v: v * np.where(np.arange(v.shape[-1]) == 0, -1.0, 1.0)), "not positive"),
    (dict(values=lambda v: v[:, :, :, ::-1]), "does not rise along VGS"),
])
def test_inconsistent_archive_fails(tmp_path, change, words):
    synthetic_archive(tmp_path, **change)
    with pytest.raises(tables.TableError, match=words):
        tables.load("sg13_hv_nmos", "tt_nom", tmp_path)


@pytest.mark.parametrize("change, words", [
    (dict(models_sha256="0" * 64), "models_sha256"),
    (dict(simulator="ngspice-30"), "simulator 'ngspice-30'"),
    (dict(width_m=1e-6), "width_m 1e-06"),
    (dict(polarity=-1), "polarity -1"),
    (dict(kit="nokit"), "kit 'nokit', now 'ihp-sg13g2'"),
])
def test_archive_from_other_settings_fails(tmp_path, change, words):
    synthetic_archive(tmp_path, info=change)
    with pytest.raises(tables.TableError, match=f"built for other settings.*{words}"):
        tables.load("sg13_hv_nmos", "tt_nom", tmp_path)


def test_unknown_device_fails():
    with pytest.raises(tables.TableError, match="unknown device nokit_nmos"):
        tables.device("nokit_nmos")


# ----------------------------------------------------------------------------
# Sweep decks and their output
# ----------------------------------------------------------------------------

def small_device(name="sg13_hv_pmos"):
    return replace(tables.device(name), vgs=np.array([0.0, 0.5, 1.0]), vds=np.array([0.1, 1.0]),
                   vsb=np.array([0.0, 0.5]))


def sweep_text(dev, garble=None, drop=0, shift=0.0):
    header = " v-sweep v(d) v(b) " + " ".join(f"@{dev.instance}[{name}]" for name in tables.SAVED)
    lines = []
    p = dev.polarity
    for vsb in dev.vsb:
        lines.append(header)
        for vds in dev.vds:
            for vgs in dev.vgs:
                saved = [1e-6 * (1 + vgs), 1.1e-6 * (1 + vgs)] + [1e-15] * (len(tables.SAVED) - 2)
                row = [p * vgs + shift, p * vds, -p * vsb] + saved
                lines.append(" ".join(f"{value:.8e}" for value in row))
    if garble is not None:
        lines[garble] = lines[garble][:30] + " nan-ish junk"
    return "\n".join(lines[: len(lines) - drop]) + "\n"


def test_sweep_output_is_read(tmp_path):
    dev = small_device()
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(dev))
    data = tables.read_sweep(path, dev)
    assert data.shape == (2, 2, 3, len(tables.SAVED))
    assert data[1, 1, 2, 0] == pytest.approx(2e-6)


@pytest.mark.parametrize("kind, words", [
    (dict(garble=3), "unparsed line 4"),
    (dict(drop=1), "holds 11 points, the sweep has 12"),
    (dict(shift=0.01), "VGS column does not follow"),
])
def test_bad_sweep_output_fails(tmp_path, kind, words):
    dev = small_device()
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(dev, **kind))
    with pytest.raises(tables.TableError, match=words):
        tables.read_sweep(path, dev)


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no sweep output"):
        tables.read_sweep(tmp_path / "sweep.txt", small_device())


def test_outputs_add_overlap_and_junction_capacitance():
    saved = dict(ids=2e-6, ide=2.1e-6, gm=4e-5, gds=1e-6, gmb=1e-5, cgg=7e-15, cgd=1e-17, cgs=6e-15,
                 cdd=3e-17, cjd=1.4e-15, cgsol=9e-16, cgdol=8e-16, lp_cgbov=2.5e-16, vth=0.62)
    values = dict(zip(tables.OUTPUTS, tables.outputs_from_saved(np.array([saved[n] for n in tables.SAVED]))))
    width = tables.WIDTH
    assert values["id_w"] == pytest.approx(2e-6 / width)
    assert values["gm_id"] == pytest.approx(20.0)
    assert values["cgg_w"] == pytest.approx((7e-15 + 9e-16 + 8e-16 + 2.5e-16) / width)
    assert values["cgd_w"] == pytest.approx((1e-17 + 8e-16) / width)
    assert values["cgs_w"] == pytest.approx((6e-15 + 9e-16) / width)
    assert values["cdb_w"] == pytest.approx((3e-17 - 1e-17 + 1.4e-15) / width)
    assert values["ileak_w"] == pytest.approx(0.1e-6 / width)


def test_outputs_refuse_a_channel_current_that_is_not_positive():
    saved = np.ones(len(tables.SAVED))
    saved[0] = 0.0
    with pytest.raises(tables.TableError, match="not positive"):
        tables.outputs_from_saved(saved)
    saved[0], saved[3] = 1.0, np.inf
    with pytest.raises(tables.TableError, match="not finite"):
        tables.outputs_from_saved(saved)


def test_sweep_deck_takes_the_corner_and_the_polarity():
    corner = spec.corner("ss_cold_min", LIMITS)
    deck = tables.sweep_deck(tables.device("sg13_hv_pmos"), corner, 0.5e-6)
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp -40" in deck
    assert "set num_threads=1" in deck
    assert "alter vd dc = -$vds" in deck and "alter vb dc = $vsb" in deck
    assert "dc vg 0 -3.6 -0.025" in deck
    deck = tables.sweep_deck(tables.device("sg13_lv_nmos"), spec.corner("ff_hot_max", LIMITS), 0.13e-6)
    assert ".lib cornerMOSlv.lib mos_ff" in deck and ".temp 125" in deck
    assert "alter vd dc = $vds" in deck and "alter vb dc = -$vsb" in deck
    assert "l=0.13u" in deck


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_come_from_the_locked_limits():
    corners = spec.corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt_nom", "ss_cold_min", "ss_hot_min",
                                                  "ff_hot_max", "ff_cold_max"]
    assert spec.corner("ss_hot_min", LIMITS) == spec.Corner("ss_hot_min", "ss", 1.5, 125.0, "wcs", "wcs")


@pytest.mark.parametrize("text, words", [
    (None, "no limits file"),
    ("[[corner]\nname = 1", "limits.toml"),
    ('kind = "analog"\n', "lists no"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\ntemp = 27\n', "incomplete"),
    ('[[corner]]\nname = "a"\nprocess = "nokit"\nvdd = 1\ntemp = 27\n', "unknown process"),
    ('corner = ["tt"]\n', "not a list of"),
    ('[corner]\nname = "a"\n', "not a list of"),
])
def test_bad_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spec.SpecError, match=words):
        spec.corners(path)


# ----------------------------------------------------------------------------
# The check against direct operating points
# ----------------------------------------------------------------------------

def test_summary_picks_the_worst_in_either_order():
    first = {"id": [0.01, 0.30, 0.02], "gm": [0.5, 0.1, 0.2], "gds": [0.0, 0.0, 0.7]}
    rows = tablecheck.summary(first)
    assert (rows["id"]["worst"], rows["id"]["at"]) == (0.30, 1)
    assert (rows["gm"]["worst"], rows["gm"]["at"]) == (0.5, 0)
    assert rows["id"]["median"] == pytest.approx(0.02)
    second = {name: list(reversed(values)) for name, values in first.items()}
    rows = tablecheck.summary(second)
    assert (rows["id"]["worst"], rows["id"]["at"]) == (0.30, 1)
    assert (rows["gm"]["worst"], rows["gm"]["at"]) == (0.5, 2)


def test_worst_conducting_point_in_either_order():
    error = {"id": [0.9, 0.05, 0.01, 0.2], "gm": [0.1, 0.3, 0.2, 0.0], "gds": [0.0, 0.1, 0.2, 0.3]}
    conducting = [False, True, True, False]
    rows = tablecheck.summary(error, conducting)
    assert (rows["id"]["worst_conducting"], rows["id"]["at_conducting"]) == (0.05, 1)
    assert (rows["gm"]["worst_conducting"], rows["gm"]["at_conducting"]) == (0.3, 1)
    assert rows["id"]["worst"] == 0.9
    flipped = tablecheck.summary({name: values[::-1] for name, values in error.items()}, conducting[::-1])
    assert (flipped["id"]["worst_conducting"], flipped["id"]["at_conducting"]) == (0.05, 2)
    assert (flipped["gds"]["worst_conducting"], flipped["gds"]["at_conducting"]) == (0.2, 1)
    with pytest.raises(tablecheck.CheckError, match="no conducting points"):
        tablecheck.summary(error, [False] * 4)


def test_median_limit_is_two_percent():
    inside = {name: {"median": 0.0199, "worst": 0.5, "at": 0} for name in tablecheck.QUANTITIES}
    assert tablecheck.misses(inside) == []
    past = dict(inside, gm={"median": 0.0201, "worst": 0.5, "at": 0})
    assert tablecheck.misses(past) == ["gm median 2.01 % over 2 %"]
    past = dict(inside, id={"median": 0.0201, "worst": 0.5, "at": 0})
    assert tablecheck.misses(past) == ["id median 2.01 % over 2 %"]


def test_errors_count_a_sign_error_in_full():
    simulated = {"id": [-1e-6], "gm": [2e-5], "gds": [1e-7]}
    predicted = {"id": [1e-6], "gm": [2e-5], "gds": [2e-7]}
    error = tablecheck.errors(predicted, simulated)
    assert error["id"][0] == pytest.approx(2.0) and error["gds"][0] == pytest.approx(1.0)


@pytest.mark.parametrize("simulated", [
    {"id": [0.0], "gm": [1.0], "gds": [1.0]},
    {"id": [np.nan], "gm": [1.0], "gds": [1.0]},
    {"id": [1.0, 2.0], "gm": [1.0], "gds": [1.0]},
    {"id": [], "gm": [], "gds": []},
])
def test_errors_refuse_undefined_input(simulated):
    predicted = {"id": [1.0], "gm": [1.0], "gds": [1.0]}
    with pytest.raises(tablecheck.CheckError):
        tablecheck.errors(predicted, simulated)


def test_summary_refuses_missing_errors():
    with pytest.raises(tablecheck.CheckError):
        tablecheck.summary({"id": [], "gm": [0.1], "gds": [0.1]})
    with pytest.raises(KeyError):
        tablecheck.summary({"id": [0.1], "gm": [0.1]})


def test_operating_point_output_is_read_strictly():
    dev = tables.device("sg13_hv_nmos")
    good = "\n".join(["i(vd0) = -1.000000e-06", "@n.x0.nsg13_hv_nmos[gm] = 2.0e-05",
                      "@n.x0.nsg13_hv_nmos[gds] = 1.0e-07"])
    result = tablecheck.read_op(good, dev, 1)
    assert result["id"][0] == pytest.approx(1e-6) and result["gm"][0] == pytest.approx(2e-5)
    with pytest.raises(tablecheck.CheckError, match="printed no"):
        tablecheck.read_op(good.replace("[gds]", "[gdx]"), dev, 1)
    with pytest.raises(tablecheck.CheckError, match="unparsed value"):
        tablecheck.read_op(good.replace("2.0e-05", "2.0e-0x"), dev, 1)


def test_drawn_points_are_fixed_and_off_the_grid():
    dev = tables.device("sg13_hv_pmos")
    first, again = tablecheck.draw(dev), tablecheck.draw(dev)
    assert np.array_equal(first.vgs, again.vgs) and first.vgs.size == 50
    assert set(first.length) <= set(dev.lengths)
    for axis, values in ((dev.vgs, first.vgs), (dev.vds, first.vds), (dev.vsb, first.vsb)):
        assert np.min(np.abs(values[:, None] - axis[None, :])) > 1e-6
        assert axis[0] < values.min() and values.max() < axis[-1]


# ----------------------------------------------------------------------------
# Command line without a working ngspice
# ----------------------------------------------------------------------------

def fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + 'case "$1" in -v) echo "ngspice-45 fake"; exit 0;; esac\n' + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def run_welt(arguments, tmp_path, path_folder=None):
    """welt tables in a subprocess; path_folder takes the place of the real ngspice."""
    environment = dict(os.environ)
    if path_folder is not None:
        kept = [folder for folder in os.environ["PATH"].split(os.pathsep)
                if folder and not os.path.exists(os.path.join(folder, "ngspice"))]
        environment["PATH"] = os.pathsep.join([str(path_folder), *kept])
    return subprocess.run([sys.executable, "-m", "welt.cli", "tables", *arguments, "--out", str(tmp_path / "out")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def test_cli_without_ngspice_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_welt(["--devices", "sg13_lv_nmos", "--corners", "tt_nom"], tmp_path, empty)
    assert result.returncode != 0 and "ngspice not found" in result.stderr


def test_cli_names_the_folder_of_a_failed_run(tmp_path):
    folder = fake_ngspice(tmp_path / "bin", "echo 'Error: no such model' ; exit 1\n")
    result = run_welt(["--devices", "sg13_lv_nmos", "--corners", "tt_nom", "--jobs", "1"], tmp_path, folder)
    assert result.returncode != 0
    assert "run folder" in result.stderr and "runs/sg13_lv_nmos.tt_nom.L" in result.stderr


def test_cli_names_an_unparsed_output_line(tmp_path):
    folder = fake_ngspice(tmp_path / "bin", "echo ' 0.0 1.0 garbage' > sweep.txt\nexit 0\n")
    result = run_welt(["--devices", "sg13_lv_nmos", "--corners", "tt_nom", "--jobs", "1"], tmp_path, folder)
    assert result.returncode != 0
    assert "unparsed line 1" in result.stderr and "runs/sg13_lv_nmos.tt_nom.L" in result.stderr


def test_cli_stops_at_the_first_failed_run(tmp_path):
    folder = fake_ngspice(tmp_path / "bin", "printf '\\377\\376 not text\\n'\nsleep 0.5\nexit 0\n")
    result = run_welt(["--devices", "sg13_lv_nmos", "--corners", "tt_nom", "--jobs", "1"], tmp_path, folder)
    assert result.returncode != 0 and "no sweep output" in result.stderr
    # The one worker may have begun the second run before the first failure is seen.
    assert len(list((tmp_path / "out/runs").glob("*/run.sp"))) <= 2


def test_cli_refuses_an_unknown_corner_or_device(tmp_path):
    result = run_welt(["--corners", "nokit_typical"], tmp_path)
    assert result.returncode != 0 and "no corner nokit_typical" in result.stderr
    result = run_welt(["--devices", "nokit_nmos"], tmp_path)
    assert result.returncode != 0 and "unknown device nokit_nmos" in result.stderr


# ----------------------------------------------------------------------------
# Tables built with ngspice
# ----------------------------------------------------------------------------

def test_cli_builds_a_table_with_a_line_per_run(tmp_path):
    result = run_welt(["--devices", "sg13_lv_nmos", "--corners", "tt_nom"], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if "sg13_lv_nmos  tt_nom" in line]
    assert len(lines) == len(tables.device("sg13_lv_nmos").lengths)
    found = tables.load("sg13_lv_nmos", "tt_nom", tmp_path / "out")
    assert found.info["corner"]["temp"] == 27 and found.info["library"] == "cornerMOSlv.lib mos_tt"
    assert len(found.info["models_sha256"]) == 64 and found.info["simulator"].startswith("ngspice-")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Typical-corner HV tables: those of build/tables, else built here."""
    names = ("sg13_hv_nmos", "sg13_hv_pmos")
    try:
        return {name: tables.load(name, "tt_nom", BUILT) for name in names}
    except tables.TableError:
        folder = tmp_path_factory.mktemp("tables")
        tables.build(names, [spec.corner("tt_nom", LIMITS)], folder, progress=lambda line: None)
        return {name: tables.load(name, "tt_nom", folder) for name in names}


def operating_point(tmp_path, device_name, length, bias, printed):
    corner = spec.corner("tt_nom", LIMITS)
    dev = tables.device(device_name)
    lines = [f"* second simulation of {device_name}", f".lib {dev.library} mos_{corner.process}",
             ".temp 27"]
    for k, (vgs, vds, vsb) in enumerate(bias):
        lines += [f"vd{k} d{k} 0 {vds}", f"vg{k} g{k} 0 {vgs}", f"vb{k} b{k} 0 {-vsb}",
                  f"x{k} d{k} g{k} 0 b{k} {device_name} w=2u l={length * 1e6:g}u ng=1"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {item.format(k=k, n=dev.name)}" for k in range(len(bias)) for item in printed]
    lines += [".endc", ".end", ""]
    return printed_values(ngspice.run("\n".join(lines), tmp_path))


def printed_values(output):
    values = {}
    for line in output.splitlines():
        match = tablecheck.PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_equal_gm_id_at_two_currents_gives_two_bias_points(built, tmp_path):
    """Design review finding 4: HV PMOS, L 0.5 um, |VDS| 2.1 V, tt."""
    table = built["sg13_hv_pmos"]
    low = table.lookup(0.5e-6, -2.1, 0.0, id_w=-3e-4)
    high = table.lookup(0.5e-6, -2.1, 0.0, id_w=-3e-3)
    assert low["gm_id"] == pytest.approx(high["gm_id"], rel=0.01)
    assert 20 < low["gm_id"] < 30
    assert high["vgs"] - low["vgs"] < -0.05
    assert (low["id_w"], high["id_w"]) == (pytest.approx(-3e-4, rel=1e-6), pytest.approx(-3e-3, rel=1e-6))

    bias = [(point["vgs"], -2.1, 0.0) for point in (low, high)]
    values = operating_point(tmp_path, "sg13_hv_pmos", 0.5e-6, bias, ["@n.x{k}.n{n}[ids]"])
    for k, wanted in enumerate((3e-4, 3e-3)):
        assert values[f"@n.x{k}.nsg13_hv_pmos[ids]"] / tables.WIDTH == pytest.approx(wanted, rel=0.02)


@pytest.mark.parametrize("name, length, vds, slope_mv, window, currents", [
    # SG13G2 Process Specification, sections 2.4 and 2.5: SSNHV045 and SSPHV04
    ("sg13_hv_nmos", 0.45e-6, 0.1, 84.0, (72.0, 96.0), (0.5e-9, 5e-9)),
    ("sg13_hv_pmos", 0.4e-6, -0.1, 92.0, (82.0, 102.0), (0.1e-9, 1e-9)),
])
def test_weak_inversion_gm_id_against_the_subthreshold_slope(built, name, length, vds, slope_mv, window,
                                                             currents):
    table = built[name]
    p = table.device.polarity
    ideality = slope_mv * 1e-3 / (math.log(10) * KT_Q_27C)
    hand = 1.0 / (ideality * KT_Q_27C)
    middle = p * math.sqrt(currents[0] * currents[1]) / length
    found = table.lookup(length, vds, 0.0, id_w=middle)["gm_id"]
    assert hand == pytest.approx(math.log(10) / (slope_mv * 1e-3))
    assert math.log(10) / (window[1] * 1e-3) < found < math.log(10) / (window[0] * 1e-3)
    assert found == pytest.approx(hand, rel=0.1)
    ends = [table.lookup(length, vds, 0.0, id_w=p * current / length)["vgs"] for current in currents]
    assert window[0] < abs(ends[1] - ends[0]) * 1e3 < window[1]


@pytest.mark.parametrize("name, length, vgs, vds", [
    ("sg13_hv_nmos", 1e-6, 1.0, 1.2),
    ("sg13_hv_nmos", 1e-6, 2.0, 0.1),
    ("sg13_hv_pmos", 0.5e-6, -1.0, -1.2),
    ("sg13_hv_pmos", 0.5e-6, -2.0, -0.1),
])
def test_capacitances_against_an_ac_simulation(built, tmp_path, name, length, vgs, vds):
    """Gate, drain and source driven in turn; the other terminals held at ac ground."""
    found = built[name].lookup(length, vds, 0.0, vgs=vgs)
    omega = 2 * math.pi * 1e6
    lines = [f"* capacitances of {name} from an ac run", f".lib {tables.device(name).library} mos_tt", ".temp 27"]
    for k, driven in enumerate(("g", "d", "s")):
        ac = {terminal: " ac 1" if terminal == driven else "" for terminal in "gds"}
        lines += [f"vg{k} g{k} 0 dc {vgs}{ac['g']}", f"vd{k} d{k} 0 dc {vds}{ac['d']}",
                  f"vs{k} s{k} 0 dc 0{ac['s']}",
                  f"x{k} d{k} g{k} s{k} 0 {name} w=2u l={length * 1e6:g}u ng=1"]
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6",
              f"let cgg = -imag(i(vg0)) / {omega}", f"let cgd = imag(i(vg1)) / {omega}",
              f"let cdb = -(imag(i(vd1)) + imag(i(vg1))) / {omega}", f"let cgs = imag(i(vg2)) / {omega}",
              "print cgg cgd cdb cgs", ".endc", ".end", ""]
    measured = printed_values(ngspice.run("\n".join(lines), tmp_path))
    for key in ("cgg", "cgd", "cdb", "cgs"):
        assert measured[key] > 0
        assert found[f"{key}_w"] * tables.WIDTH == pytest.approx(measured[key], rel=0.01), key


def test_small_signal_values_against_finite_differences(built, tmp_path):
    table = built["sg13_hv_nmos"]
    step = 2e-3
    centre = (0.9, 1.4, 0.25)
    found = table.lookup(1e-6, centre[1], centre[2], vgs=centre[0])
    bias = [centre, (centre[0] + step, centre[1], centre[2]), (centre[0], centre[1] + step, centre[2]),
            (centre[0], centre[1], centre[2] - step)]
    values = operating_point(tmp_path, "sg13_hv_nmos", 1e-6, bias, ["i(vd{k})"])
    current = [-values[f"i(vd{k})"] for k in range(4)]
    channel = found["id_w"] * tables.WIDTH
    assert channel == pytest.approx(current[0], rel=0.01)
    assert found["gm_id"] * channel == pytest.approx((current[1] - current[0]) / step, rel=0.03)
    assert found["gds_id"] * channel == pytest.approx((current[2] - current[0]) / step, rel=0.05)
    assert found["gmb_id"] * channel == pytest.approx((current[3] - current[0]) / step, rel=0.03)

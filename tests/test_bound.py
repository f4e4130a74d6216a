# ============================================================================
# test_bound.py  Undershoot bound, release peak and yardstick laws
# ============================================================================

from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT
from welt import loop, study, transient


CORNER       = "tt_nom"
HAND_RTOL    = 0.02     # Welt against the charge excess
YARDSTICK    = ROOT / "tests/cases/yardstick/table.txt"
# Welt's ramp with a fixed law against the yardstick deck at tt_nom
YARDSTICK_RTOL = 0.15

# Gate held still: tail near 36 nA, no Cc and no boost coupling
FROZEN    = {"tail_bias_ratio": 0.0, "tail_units": 1, "sense_units": 16, "cc_side": 0.0, "cb_side": 0.0}
RESERVOIR = 100e-9


def at_corner(description, name=CORNER, **changes):
    corner = next(corner for corner in description.grid.corners if corner.name == name)
    return replace(description, grid=replace(description.grid, corners=[corner], **changes))


# The bound, the yardstick and the law are set against the second revision, before the path was drawn
@pytest.fixture(scope="module")
def second(description):
    return study.second_revision(description)


@pytest.fixture(scope="module")
def single(second):
    return at_corner(second, step_cloads=(0.0, 100e-12))


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def swept(single, model):
    peaks, delays = [0.0, 30e-6, 100e-6], [0.0, 2e-9]
    return peaks, delays, transient.bound(single, model, peaks, delays)


def test_bound_without_a_pull_is_the_design_alone(single, model, swept):
    _, _, falls = swept
    alone = transient.undershoot(single, single.batch(), model, loop.fixed_inputs(single))["undershoot_mv"][0]
    for d in range(falls.shape[1]):
        np.testing.assert_allclose(falls[0, d], alone, rtol=1e-9)


def test_bound_falls_with_the_peak_and_rises_with_the_delay(swept):
    """A stronger pull leaves less undershoot, and a later one more, at every corner and load capacitance."""
    # Seen in this test's run at tt_nom 0 pF: 165.1, 121.2 and 35.2 mV with no delay
    _, _, falls = swept
    assert np.all(np.isfinite(falls))
    assert np.all(np.diff(falls[:, 0], axis=0) < 0)
    assert np.all(falls[1:, 1] > falls[1:, 0])


@pytest.mark.parametrize("peaks, delays", [([-1e-6], [0.0]), ([1e-6], [-1e-9]), ([], [0.0]), ([1e-6], [])],
                         ids=["negative_peak", "negative_delay", "no_peak", "no_delay"])
def test_bound_refuses_bad_sweeps(single, model, peaks, delays):
    with pytest.raises(ValueError):
        transient.bound(single, model, peaks, delays)


# Worst falls (peaks, delays, corners, cloads) built by hand
def falls_of(worst_first, worst_second):
    falls = np.full((2, 1, 2, 1), 10.0)
    falls[0, 0, 0, 0], falls[0, 0, 1, 0] = worst_first, worst_second
    return falls


@pytest.mark.parametrize("first, second", [(80.1, 20.0), (20.0, 80.1)], ids=["first_worst", "second_worst"])
def test_least_peak_skips_a_peak_just_past_the_limit(first, second):
    """80.1 mV at either corner rules the weaker peak out."""
    found = transient.least_peaks(falls_of(first, second), [10e-6, 30e-6], 80.0)
    assert found[0] == pytest.approx(30e-6)


@pytest.mark.parametrize("first, second", [(79.9, 20.0), (20.0, 79.9)], ids=["first_worst", "second_worst"])
def test_least_peak_takes_a_peak_just_inside_the_limit(first, second):
    found = transient.least_peaks(falls_of(first, second), [10e-6, 30e-6], 80.0)
    assert found[0] == pytest.approx(10e-6)


def test_least_peak_is_none_where_no_peak_meets():
    falls = np.full((2, 1, 2, 1), 90.0)
    assert np.isnan(transient.least_peaks(falls, [10e-6, 30e-6], 80.0)[0])


def test_least_peak_refuses_an_invalid_point():
    falls = falls_of(np.nan, 20.0)
    with pytest.raises(ValueError, match="invalid"):
        transient.least_peaks(falls, [10e-6, 30e-6], 80.0)


# ----------------------------------------------------------------------------
# Release peak
# ----------------------------------------------------------------------------

# With the gate held still, Mo keeps the top load's current after the fall, so
# the output capacitor takes the excess and VOUT rises by
#   rise(t) = dI (t - tr/2) / C        for t > tr
# The fall is from 0.2 mA, where the frozen tail carries about 70 nA; from
# 10 mA it carries 3.6 uA, which moves the gate within the run.
# Seen in this test's run: 0.9405 mV hand against 0.9498 mV in Welt.
def test_frozen_gate_rises_by_the_charge_excess(second, model):
    single = at_corner(second, step_cloads=(RESERVOIR,), step_to=0.2e-3)
    grid = single.grid
    fixed = dict(loop.fixed_inputs(single), load_step="boost")
    sizes = single.batch(**FROZEN)
    peak = transient.release(single, sizes, model, fixed)["release_peak_v"][0, 0, 0]
    corner = grid.corners[0]
    op = loop.operating_point(sizes, fixed, corner, model[corner.name], [grid.step_from, grid.step_to])
    excess = (grid.step_to - grid.step_from) * (transient.STOP - grid.step_ramp / 2)
    assert peak - op["vout"][0, 1] == pytest.approx(excess / RESERVOIR, rel=HAND_RTOL)


def test_release_peak_falls_with_the_load_capacitance(single, model):
    """More output capacitance takes more of the excess charge, at tt_nom."""
    # Seen in this test's run: 1.407 V at 0 pF and 1.334 V at 100 pF
    peak = transient.release(single, single.batch(), model, loop.fixed_inputs(single))["release_peak_v"][0, 0]
    assert np.all(np.isfinite(peak))
    assert peak[0] > peak[1] > single.fixed["vout"]


# ----------------------------------------------------------------------------
# Yardstick laws
# ----------------------------------------------------------------------------

# The table in tests/cases was written by make yardstick on the schematic of
# revision 2. Seen in this test's run: fixed_35u 113.6 and 91.4 mV in Welt
# against 111.9 and 85.1 mV in the deck at 0 and 100 pF.
@pytest.mark.parametrize("k", [0, 1], ids=["0pF", "100pF"])
def test_fixed_law_agrees_with_the_yardstick(second, model, k):
    laws = study.yardstick_laws(at_corner(second, step_cloads=study.YARDSTICK_CLOADS), model,
                                laws=(("fixed_35u", 35e-6),))
    measured = study.read_yardstick(YARDSTICK)
    assert laws["fixed_35u"][k] == pytest.approx(measured[("fixed_35u", study.YARDSTICK_CLOADS[k])],
                                                  rel=YARDSTICK_RTOL)


def test_yardstick_table_is_read_by_law_and_load(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# note\ncase cload undershoot_mv settle_ns overshoot_mv\nnone 0p 195.7 130.7 180.2\n"
                    "fixed_35u 100p 85.1 125.9 98.4\n")
    assert study.read_yardstick(path) == {("none", 0.0): 195.7, ("fixed_35u", 100e-12): 85.1}


@pytest.mark.parametrize("text", ["", "law cload fall\nnone 0p 1.0\n", "case cload undershoot_mv\nnone 0p\n",
                                  "case cload undershoot_mv\nnone 0p nan\n", "case cload undershoot_mv\n"],
                         ids=["empty", "wrong_header", "short_line", "no_figure", "no_rows"])
def test_garbled_yardstick_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        study.read_yardstick(path)


def test_missing_yardstick_table_fails(tmp_path):
    with pytest.raises(ValueError):
        study.read_yardstick(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Second-path candidates
# ----------------------------------------------------------------------------

def test_dip_gain_ratio_follows_the_exponential(second):
    """(exp(x) - 1) / x with x the gained dip over the slope voltage at the hottest corner."""
    hot = max(corner.temp for corner in second.grid.corners)
    thermal = 1.380649e-23 * (hot + 273.15) / 1.602176634e-19 * loop.LAW_SLOPE
    x = 0.8 * study.DIP / thermal
    changes = {"law_copy": 128, "law_gain": 0.8}
    assert study.dip_gain_ratio(second, changes) == pytest.approx(np.expm1(x) / x, rel=1e-6)
    assert study.dip_gain_ratio(second, {"gate_cap_side": 30e-6}) == 1.0
    assert np.isnan(study.dip_gain_ratio(second, {}))


def test_dip_gain_ratio_stops_at_the_limit(second):
    """A gain of 11 would rise by e^19.7 on the dip; a limit of 90 uA over a rest of 0.25 uA holds it to 360."""
    hot = max(corner.temp for corner in second.grid.corners)
    thermal = 1.380649e-23 * (hot + 273.15) / 1.602176634e-19 * loop.LAW_SLOPE
    x = 11 * study.DIP / thermal
    changes = {"law_tail_ratio": 0.23, "law_gain": 11.0, "law_limit": 90e-6}
    assert study.dip_gain_ratio(second, changes, rest=0.25e-6) == pytest.approx((360 - 1) / x, rel=1e-6)
    assert study.dip_gain_ratio(second, changes, rest=1e-3) == pytest.approx(0.0, abs=1e-12)


@pytest.fixture(scope="module")
def capacitor(second, model):
    hot = at_corner(second, "ss_hot_min", step_cloads=(0.0,))
    return study.second_paths(hot, model, [("second revision", {}), ("MIM 30 um", {"gate_cap_side": 30e-6})],
                              corner="ss_hot_min")


def test_capacitor_to_the_gate_trades_rejection_for_undershoot(capacitor):
    """The MIM from VOUT to the gate lowers the undershoot and costs PSRR, as the scratch runs found."""
    # Seen in this test's run at ss_hot_min: 214.9 and 202.6 mV, 33.2 and 20.2 dB; the scratch step and
    # psrr testbenches gave 263.4 and 231.4 mV at 0 pF, 30.04 and 19.30 dB at 50 uA, 100 pF.
    described, mim = capacitor
    assert mim["undershoot_mv"][0] < described["undershoot_mv"][0]
    assert mim["psrr_100k_db"] < described["psrr_100k_db"] - 6
    assert mim["gain_ratio"] == 1.0 and np.isnan(described["gain_ratio"])


def test_candidate_rows_hold_every_figure(capacitor):
    for row in capacitor:
        assert len(row["undershoot_mv"]) == len(row["release_peak_v"]) == 1
        for key in ("psrr_100k_db", "pm_deg", "pm_gate_deg", "pm_gate_conducting_deg", "ring_us", "iq_ua",
                    "gate_shift_mv"):
            assert np.isfinite(row[key]), key


# ----------------------------------------------------------------------------
# Law path
# ----------------------------------------------------------------------------

LAW = {"law_ref_units": 28, "law_clip_ratio": 1.8, "law_offset_ratio": 0.3, "law_fade_units": 3, "law_copy": 128,
       "law_gain": 0.8, "law_lag": 2e-9, "law_limit": 500e-6}


@pytest.mark.parametrize("unit, ib1, rest", [(0.071e-6, 0.66e-6, 128 * (1.8 * 0.66 - 0.3 * 0.66 - 3 * 0.071) * 1e-6),
                                             (0.02e-6, 0.66e-6, 128 * (28 * 0.02 - 0.3 * 0.66 - 3 * 0.02) * 1e-6),
                                             (0.0, 0.66e-6, 0.0), (0.71e-6, 0.66e-6, 0.0)],
                         ids=["clipped", "below_the_clip", "no_load", "faded"])
def test_law_rest_follows_its_hand_figure(unit, ib1, rest):
    """Clipped by Ib1 at 0.1 mA, set by the sense units below the clip, nothing at no load and at 1 mA."""
    sizes = {key: np.asarray(float(value)) for key, value in {**LAW, "law_tail_ratio": 0}.items()}
    assert float(loop.law_rest(sizes, unit, ib1)) == pytest.approx(rest, rel=1e-9, abs=1e-15)


def test_law_rest_adds_to_the_tail(single, model):
    """The operating point's tail grows by the law's rest at 0.1 mA and not at no load."""
    corner = single.grid.corners[0]
    fixed = loop.fixed_inputs(single)
    plain = loop.operating_point(single.batch(), fixed, corner, model[corner.name], [0.0, 100e-6])
    law = loop.operating_point(single.batch(**LAW), fixed, corner, model[corner.name], [0.0, 100e-6])
    added = law["tail_current"][0] - plain["tail_current"][0]
    assert law["law_tail_rest"][0, 1] > 10e-6
    assert added[1] == pytest.approx(law["law_tail_rest"][0, 1], rel=0.05)
    assert abs(added[0]) < 1e-9


def test_gate_law_closes_a_loop_around_mo(single, model):
    """A law on the gate pulls it down as VOUT falls, a loop of its own around Mo in the sense of the main one.

    VIN ripple is then rejected better at every load, and the main loop measured at SENSE sees less
    gain, because VOUT is already held. With the law's sign turned over, the rejection fell at
    200 uA instead (30.2 dB against 58.4 dB at tt_nom), so the first check holds the sense.
    """
    result = loop.evaluate(single, sizes=single.batch(law_gate_ratio=[0.0, 0.5], law_gain=3.0), model=model)
    assert np.all(result["psrr_100k_db"][1, 0] > result["psrr_100k_db"][0, 0])
    assert np.all(result["gain_db"][1, 0] < result["gain_db"][0, 0])


def test_stronger_law_falls_less(single, model):
    fixed = loop.fixed_inputs(single)
    sizes = single.batch(**{**LAW, "law_copy": [0.0, 32.0, 128.0]})
    fall = transient.undershoot(single, sizes, model, fixed)["undershoot_mv"][:, 0]
    assert np.all(np.isfinite(fall))
    assert np.all(fall[0] > fall[1]) and np.all(fall[1] > fall[2])

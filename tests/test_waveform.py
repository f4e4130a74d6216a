# ============================================================================
# test_waveform.py  Figures of the transient benches on drawn waveforms
# ============================================================================

import math
import re

import numpy as np
import pytest

from conftest import ROOT
from welt import waveform
from welt.waveform import WaveformError

PITCH = 1e-9


def flat(stop, level=1.2):
    time = np.arange(0.0, stop + PITCH / 2, PITCH)
    return time, np.full(time.size, level)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def dip(time, values, start, depth, width=20e-9):
    """A triangular excursion of depth (negative for a rise) from start."""
    shape = np.clip(1 - np.abs(time - start - width) / width, 0, None)
    return values - depth * shape


def decay(time, values, start, size, tau):
    after = time >= start
    values = values.copy()
    values[after] -= size * np.exp(-(time[after] - start) / tau)
    return values


# ----------------------------------------------------------------------------
# Decks against the times the figures assume
# ----------------------------------------------------------------------------

SCALE = {"n": 1e-9, "u": 1e-6}


def seconds(token):
    return float(token[:-1]) * SCALE[token[-1]] if token[-1] in SCALE else float(token)


def stimulus(deck, source):
    """Times of the pwl of one source and the stop time of the deck's transient."""
    text = (ROOT / "benches/ldo" / deck).read_text()
    points = re.search(rf"^{source}\s.*pwl\(([^)]*)\)", text, re.M).group(1).split()
    stop = re.search(r"^tran \S+ (\S+)", text, re.M).group(1)
    return [seconds(token) for token in points[::2]], seconds(stop)


@pytest.mark.parametrize("deck", ["step.sp", "yardstick.sp"])
def test_step_deck_follows_the_figures(deck):
    times, stop = stimulus(deck, "iload")
    rise, fall = waveform.STEP_RISE, waveform.STEP_FALL
    assert times == pytest.approx([0, rise, rise + waveform.STEP_RAMP, fall, fall + waveform.STEP_RAMP])
    assert stop == pytest.approx(waveform.STEP_STOP)


def test_ring_deck_follows_the_figures():
    times, stop = stimulus("ring.sp", "iload")
    up, down = waveform.RING_EDGES
    assert times == pytest.approx([0, up, up + 10e-9, down, down + 10e-9])
    assert stop == pytest.approx(waveform.RING_STOP)


def test_startup_deck_follows_the_figures():
    times, stop = stimulus("startup.sp", "vlate")
    assert times[1] == pytest.approx(waveform.STARTUP_LATE)
    assert stop == pytest.approx(waveform.STARTUP_STOP)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_read_gives_columns_by_name(tmp_path):
    time, vout = flat(10e-9)
    found = waveform.read(write(tmp_path / "a.txt", {"time": time, "v(vout)": vout}))
    assert list(found) == ["time", "v(vout)"]
    assert found["v(vout)"] == pytest.approx(vout)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform"):
        waveform.read(tmp_path / "none.txt")


@pytest.mark.parametrize("text, match", [
    ("", "fewer than two"),
    ("time v(vout)\n0 1.2\n", "fewer than two"),
    ("v(vout) time\n0 1.2\n1e-9 1.2\n", "does not name"),
    ("time v(vout)\n0 1.2\n1e-9 1.2x\n", "not a number"),
    ("time v(vout)\n0 1.2\n1e-9\n", "expected 2"),
    ("time v(vout)\n0 1.2\n1e-9 nan\n", "expected 2"),
    ("time v(vout)\n0 1.2\n2e-9 1.2\n1e-9 1.2\n", "backwards"),
])
def test_garbled_file_fails(tmp_path, text, match):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=match):
        waveform.read(path)


def test_short_waveform_fails():
    time, vout = flat(5e-6)
    with pytest.raises(WaveformError, match="covers"):
        waveform.step_figures(time, vout)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_time_of_an_exponential_is_tau_times_the_log():
    """Hand figure: A exp(-t/tau) enters a band b at tau ln(A/b)."""
    time, values = flat(10e-6)
    values = decay(time, values, 2e-6, 0.1, 300e-9)
    found = waveform.settle_time(time, values, 2e-6, 10e-6, 1.2, 0.012)
    assert found == pytest.approx(300e-9 * math.log(0.1 / 0.012), rel=1e-3)


def test_waveform_inside_the_band_settles_at_once():
    time, values = flat(10e-6)
    assert waveform.settle_time(time, values, 2e-6, 10e-6, 1.2, 0.012) == 0.0


def test_waveform_outside_the_band_at_the_end_is_undecided():
    time, values = flat(10e-6)
    values[-1] += 0.02
    with pytest.raises(WaveformError, match="still"):
        waveform.settle_time(time, values, 2e-6, 10e-6, 1.2, 0.012)


# ----------------------------------------------------------------------------
# Step bench
# ----------------------------------------------------------------------------

def step_waveform(first=0.05, second=0.03, leave=500e-9):
    """Two dips in the held load, a rise after the fall, and a last exit from the band."""
    time, vout = flat(waveform.STEP_STOP)
    vout = dip(time, vout, 2.0e-6, first)
    vout = dip(time, vout, 3.0e-6, second)
    vout = dip(time, vout, 6.0e-6, -0.07)
    ramp_end = waveform.STEP_RISE + waveform.STEP_RAMP
    band = waveform.STEP_BAND * 1.2
    vout[np.abs(time - (ramp_end + leave)) < PITCH / 2] -= 2 * band
    return time, vout


@pytest.mark.parametrize("first, second", [(0.081, 0.03), (0.03, 0.081)])
def test_undershoot_is_the_deepest_dip_either_way(first, second):
    figures = waveform.step_figures(*step_waveform(first, second))
    assert figures["undershoot_mv"] == pytest.approx(81.0, abs=1e-6)


def test_overshoot_and_undershoot_keep_their_sense():
    figures = waveform.step_figures(*step_waveform(0.04, 0.01))
    assert figures["undershoot_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("leave, expected", [(1001e-9, 1001.5), (999e-9, 999.5)])
def test_settling_just_past_and_inside_the_limit(leave, expected):
    """The last point outside the band is at ramp end plus leave; the crossing follows within a point."""
    figures = waveform.step_figures(*step_waveform(leave=leave))
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.6)


@pytest.mark.parametrize("level", [1.31, 1.09])
def test_step_from_a_point_that_does_not_regulate_fails(level):
    time, vout = flat(waveform.STEP_STOP, level)
    with pytest.raises(WaveformError, match="not within"):
        waveform.step_figures(time, vout)


def test_step_that_rings_to_the_fall_settles_at_the_fall():
    """The final value is taken at the fall, so ringing up to it counts to its last exit from the band."""
    time, vout = step_waveform()
    held = (time > 2.5e-6) & (time <= waveform.STEP_FALL)
    vout[held] += 0.02 * np.sin(2 * np.pi * 20e6 * time[held])
    figures = waveform.step_figures(time, vout)
    assert figures["settle_ns"] > 3850


@pytest.mark.parametrize("first, second", [(0.121, 0.07), (0.07, 0.121)])
def test_release_peak_is_the_highest_after_the_fall_either_way(first, second):
    time, vout = step_waveform()
    vout = dip(time, vout, 6.5e-6, -first)
    vout = dip(time, vout, 7.5e-6, -second)
    assert waveform.step_figures(time, vout)["release_peak_v"] == pytest.approx(1.321, abs=1e-9)


@pytest.mark.parametrize("height, peak", [(0.1201, 1.3201), (0.1199, 1.3199)])
def test_release_peak_just_past_and_inside_the_limit(height, peak):
    """A release 0.1 mV past and inside 1.32 V is read as such; the limit itself is the row's."""
    time, vout = step_waveform()
    vout = dip(time, vout, 6.5e-6, -height)
    assert waveform.step_figures(time, vout)["release_peak_v"] == pytest.approx(peak, abs=1e-9)


def test_release_peak_ignores_the_rise_edge():
    """A peak before the fall is no release peak, whatever its height."""
    time, vout = step_waveform()
    vout = dip(time, vout, 4.0e-6, -0.3)
    figures = waveform.step_figures(time, vout)
    assert figures["release_peak_v"] == pytest.approx(1.27, abs=1e-9)


def ringing(time, vout, edge, size, frequency, halving):
    """A sinusoid from edge whose swings halve every halving swings, starting below the level."""
    after = time >= edge
    elapsed = time[after] - edge
    half = 0.5 / frequency
    vout = vout.copy()
    vout[after] -= size * np.sin(2 * np.pi * frequency * elapsed) * 0.5 ** (elapsed / (halving * half))
    return vout


# 50 mV exp(-a t) sin(w t) peaks where tan(w t) = w / a, and each later swing
# is one half period on. Halving every half period (w / a = pi / ln 2) puts the
# first peak at w t = 1.354, 0.976 exp(-0.299) 50 mV = 36.2 mV, then 18.1 and
# 9.05 mV, so two swings pass 10 mV. Halving over two half periods
# (w / a = 2 pi / ln 2) gives 42.3 mV, then 29.9, 21.2, 15.0, 10.6 and 7.5 mV,
# so five.
@pytest.mark.parametrize("halving, count", [(1, 2), (2, 5)])
def test_swings_of_a_decaying_ringing_by_hand(halving, count):
    time, vout = flat(waveform.STEP_STOP)
    vout = ringing(time, vout, waveform.STEP_RISE, 0.05, 10e6, halving)
    vout = ringing(time, vout, waveform.STEP_FALL, -0.05, 10e6, halving)
    figures = waveform.step_figures(time, vout)
    assert figures["rise_swings"] == count and figures["fall_swings"] == count


@pytest.mark.parametrize("depth, count", [(0.0101, 1), (0.0099, 0)])
def test_swing_just_past_and_inside_its_band(depth, count):
    time, vout = flat(waveform.STEP_STOP)
    vout = dip(time, vout, waveform.STEP_RISE, depth)
    figures = waveform.step_figures(time, vout)
    assert figures["rise_swings"] == count and figures["fall_swings"] == 0


def test_swings_keep_to_their_own_edge():
    """Ringing after the fall is counted there, not at the rise."""
    time, vout = flat(waveform.STEP_STOP)
    vout = ringing(time, vout, waveform.STEP_FALL, 0.05, 10e6, 1)
    figures = waveform.step_figures(time, vout)
    assert (figures["rise_swings"], figures["fall_swings"]) == (0, 2)


def test_level_held_from_the_edge_is_no_swing():
    """A held load that settles 20 mV below the level before the rise counts its dip, not the offset."""
    time, vout = flat(waveform.STEP_STOP)
    vout[time > waveform.STEP_RISE + 50e-9] -= 0.02
    vout = dip(time, vout, waveform.STEP_RISE, 0.05)
    vout[time >= waveform.STEP_FALL] = 1.2
    assert waveform.step_figures(time, vout)["rise_swings"] == 1


# ----------------------------------------------------------------------------
# Ring bench
# ----------------------------------------------------------------------------

def ring_waveform(first_tau, second_tau):
    """Load steps 10 ns after each edge, as the bench ramps, each followed by an exponential."""
    time, vout = flat(waveform.RING_STOP)
    up, down = waveform.RING_EDGES
    vout = decay(time, vout, up + 10e-9, 0.01, first_tau)
    vout = decay(time, vout, down + 10e-9, -0.01, second_tau)
    return time, vout


def test_decay_of_an_exponential_is_tau_times_the_log():
    """Hand figure: A exp(-t/tau) stays within 2 % of A from tau ln 50."""
    figures = waveform.ring_figures(*ring_waveform(200e-9, 100e-9))
    assert figures["decay_us"] == pytest.approx(0.01 + 0.2 * math.log(50), abs=2e-3)


@pytest.mark.parametrize("first, second", [(2.0 / math.log(50), 0.1), (0.1, 2.0 / math.log(50))])
def test_slower_edge_counts_either_way(first, second):
    """A decay just past the 2 us limit on either edge is reported just past it.

    The value at the end of each window is the reference, so the figure can
    read a few nanoseconds early when the window ends before the tail has gone.
    """
    figures = waveform.ring_figures(*ring_waveform(first * 1e-6, second * 1e-6))
    assert 2.0 < figures["decay_us"] < 2.02


def test_ringing_that_does_not_decay_lasts_the_window():
    time, vout = flat(waveform.RING_STOP)
    up = waveform.RING_EDGES[0]
    after = time >= up
    vout[after] += 0.005 * np.sin(2 * np.pi * 20e6 * (time[after] - up))
    figures = waveform.ring_figures(time, vout)
    assert figures["decay_us"] > 9.9


def test_each_edge_has_ten_microseconds():
    up, down = waveform.RING_EDGES
    assert down - up == pytest.approx(10e-6)
    assert waveform.RING_STOP - down == pytest.approx(10e-6)


@pytest.mark.parametrize("first, second", [(8.0 / math.log(50), 0.1), (0.1, 8.0 / math.log(50))])
def test_slow_decay_at_no_load_is_seen_on_either_edge(first, second):
    """A ringing of about 20 degrees that decays within 8 us fails on either edge.

    The value at the end of the 10 us window is the reference, and the tail
    still holds 0.75 % of the step there, so the figure reads about 7.4 us.
    """
    figures = waveform.ring_figures(*ring_waveform(first * 1e-6, second * 1e-6))
    assert 7.0 < figures["decay_us"] < 8.05


def test_step_that_moves_nothing_fails():
    time, vout = flat(waveform.RING_STOP)
    with pytest.raises(WaveformError, match="only"):
        waveform.ring_figures(time, vout)


def test_ring_from_a_point_that_does_not_regulate_fails():
    time, vout = ring_waveform(100e-9, 100e-9)
    with pytest.raises(WaveformError, match="not within"):
        waveform.ring_figures(time, vout + 0.11)


def test_ring_that_leaves_regulation_after_a_step_fails():
    time, vout = ring_waveform(100e-9, 100e-9)
    vout[time > 8e-6] -= 0.12
    with pytest.raises(WaveformError, match="not within"):
        waveform.ring_figures(time, vout)


# ----------------------------------------------------------------------------
# Startup bench
# ----------------------------------------------------------------------------

def start(peak, reach=5e-6, late_start=waveform.STARTUP_LATE):
    """VOUT rising to a peak, then settling at 1.2 V."""
    time, _ = flat(waveform.STARTUP_STOP)
    vout = np.where(time < late_start + reach, 1.2 * (time - late_start) / reach, 1.2)
    vout = np.clip(vout, 0.0, None)
    return time, dip(time, vout, late_start + reach, 1.2 - peak, width=1e-6)


@pytest.mark.parametrize("early, late", [(1.3201, 1.25), (1.25, 1.3201)])
def test_peak_is_the_higher_start_either_way(early, late):
    time, vout = start(early, late_start=0.0)
    _, delayed = start(late)
    figures = waveform.startup_figures(time, vout, delayed)
    assert figures["peak_v"] == pytest.approx(1.3201, abs=1e-9)
    assert figures["early_peak_v"] == pytest.approx(early, abs=1e-9)
    assert figures["late_peak_v"] == pytest.approx(late, abs=1e-9)


def test_start_settles_from_zero_and_late_start_from_the_reference():
    time, vout = start(1.25, late_start=0.0)
    _, delayed = start(1.25)
    figures = waveform.startup_figures(time, vout, delayed)

    # Linear rise to 1.2 V in 5 us, then a peak of 50 mV at 6 us, 1 us wide at
    # its base, which falls back into the 24 mV band at 6 + (1 - 24/50) us
    assert figures["settle_us"] == pytest.approx(6.52, abs=2e-3)
    assert figures["late_settle_us"] == pytest.approx(figures["settle_us"], abs=2e-3)


def test_late_start_that_never_reaches_the_target_is_undecided():
    time, vout = start(1.25, late_start=0.0)
    figures = waveform.startup_figures(time, vout, np.zeros_like(vout))
    assert figures["late_settle_us"] is None
    assert figures["peak_v"] == pytest.approx(1.25)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_post_prints_every_figure(tmp_path, capsys):
    time, vout = step_waveform()
    write(tmp_path / "step.txt", {"time": time, "v(vout)": vout})
    assert waveform.main(["step"], tmp_path) == 0
    printed = capsys.readouterr().out.split("\n")
    assert [line.split(" = ")[0] for line in printed if line] == ["undershoot_mv", "settle_ns", "overshoot_mv",
                                                                  "release_peak_v", "rise_swings", "fall_swings"]


def test_post_leaves_out_an_undecided_figure(tmp_path, capsys):
    time, vout = start(1.25, late_start=0.0)
    write(tmp_path / "startup.txt", {"time": time, "v(vout)": vout, "v(late)": np.zeros_like(vout)})
    assert waveform.main(["startup"], tmp_path) == 0
    captured = capsys.readouterr()
    assert "late_settle_us =" not in captured.out
    assert "peak_v = 1.25" in captured.out
    assert "late_settle_us undecided" in captured.err


@pytest.mark.parametrize("bench, columns", [("step", None), ("startup", ["time", "v(vout)"])])
def test_post_fails_on_a_missing_file_or_column(tmp_path, capsys, bench, columns):
    if columns:
        time, vout = start(1.25, late_start=0.0)
        write(tmp_path / f"{bench}.txt", {"time": time, "v(vout)": vout})
    assert waveform.main([bench], tmp_path) == 1
    assert capsys.readouterr().out == ""


def test_post_fails_on_a_garbled_file(tmp_path, capsys):
    (tmp_path / "ring.txt").write_text("time v(vout)\n0 1.2\n1e-9 garbled\n")
    assert waveform.main(["ring"], tmp_path) == 1
    assert capsys.readouterr().out == ""


def test_post_refuses_an_unknown_bench(tmp_path):
    assert waveform.main(["nokit"], tmp_path) == 2

# ============================================================================
# waveform.py  Figures of the regulator's transient benches
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

TARGET = 1.2
REGULATES = 0.1

# step bench: ramp up at 2 us, down at 6 us, stop at 10 us
STEP_RISE = 2.0e-6
STEP_RAMP = 0.1e-6
STEP_FALL = 6.0e-6
STEP_STOP = 10.0e-6
STEP_BAND = 0.01
SWING_BAND = 0.01

# ring bench: up at 1 us, down at 11 us, stop at 21 us
RING_EDGES = (1.0e-6, 11.0e-6)
RING_STOP = 21.0e-6
RING_SHARE = 0.02
RING_FLOOR = 20e-6

# startup bench: VIN ramps from 0, the late VREF rises at 20 us, stop at 80 us
STARTUP_STOP = 80.0e-6
STARTUP_LATE = 20.0e-6
STARTUP_BAND = 0.02


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path, scale="time"):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform was written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two points")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveformError(f"{path}: the first line does not name the columns with {scale} first")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column is named twice")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number: {line.strip()!r}")
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}, line {number}: expected {len(names)} finite values: {line.strip()!r}")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    return {name: data[:, k] for k, name in enumerate(names)}


def _covers(time, stop):
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise WaveformError(f"the waveform covers {time[0]:.3g} s to {time[-1]:.3g} s, not 0 to {stop:.3g} s")


def value_at(time, values, moment):
    if moment < time[0] or moment > time[-1]:
        raise WaveformError(f"{moment:.3g} s lies outside the waveform")
    return float(np.interp(moment, time, values))


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise WaveformError(f"fewer than two points between {start:.3g} s and {stop:.3g} s")
    return time[keep], values[keep]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class Figures(dict):
    def __init__(self, figures, reasons=None):
        super().__init__(figures)
        self.reasons = reasons or {}


def decided(makers):
    """Figures by name, with None for each that the waveform leaves undecided and the reason."""
    figures, reasons = {}, {}
    for name, make in makers.items():
        try:
            figures[name] = make()
        except WaveformError as error:
            figures[name] = None
            reasons[name] = str(error)
    return Figures(figures, reasons)


def settle_time(time, values, start, stop, final, band):
    """Time from start until values stay within band of final, up to stop.

    A waveform still outside the band at stop has not settled, and that is
    an error rather than a figure.
    """
    t, v = window(time, values, start, stop)
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise WaveformError(f"still {abs(v[-1] - final) * 1e3:.3g} mV from {final:.4g} V at {stop:.3g} s")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]

    # Crossing into the band, between the last point outside and the next
    step = v[last + 1] - v[last]
    edge = final + math.copysign(band, v[last] - final)
    share = (edge - v[last]) / step if step else 0.0
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def regulating(time, values, moment, name="VOUT"):
    level = value_at(time, values, moment)
    if abs(level - TARGET) >= REGULATES:
        raise WaveformError(f"{name} is {level:.4g} V at {moment:.3g} s, not within {REGULATES} V of {TARGET} V")
    return level


def swings(time, values, start, stop, band=SWING_BAND):
    """Excursions of values beyond band of their level at stop, from start on.

    Each change of side counts as a new swing. An excursion that holds from
    start itself is the level before the edge, not a swing of the response.
    """
    t, v = window(time, values, start, stop)
    deviation = v - v[-1]
    side = np.where(deviation > band, 1, np.where(deviation < -band, -1, 0))
    if side[0]:
        # the last point lies on its own level, so the run from start always ends
        side = side[np.flatnonzero(side != side[0])[0]:]
    sides = side[side != 0]
    if not sides.size:
        return 0
    return int(1 + np.count_nonzero(np.diff(sides)))


def step_figures(time, vout):
    """Undershoot, settling, overshoot, release peak and swings of the 0.1 mA to 10 mA step."""
    _covers(time, STEP_STOP)
    before = regulating(time, vout, STEP_RISE)
    final = regulating(time, vout, STEP_FALL)
    regulating(time, vout, STEP_STOP)
    _, held = window(time, vout, STEP_RISE, STEP_FALL)
    _, fallen = window(time, vout, STEP_FALL, STEP_STOP)
    return decided({
        "undershoot_mv": lambda: 1e3 * (before - held.min()),
        "settle_ns": lambda: 1e9 * settle_time(time, vout, STEP_RISE + STEP_RAMP, STEP_FALL, final,
                                               STEP_BAND * final),
        "overshoot_mv": lambda: 1e3 * (fallen.max() - final),
        "release_peak_v": lambda: float(fallen.max()),
        "rise_swings": lambda: swings(time, vout, STEP_RISE, STEP_FALL),
        "fall_swings": lambda: swings(time, vout, STEP_FALL, STEP_STOP),
    })


def decay_time(time, values, edge, stop, share=RING_SHARE, floor=RING_FLOOR):
    """Time from edge until VOUT stays within share of its largest deviation from its value at stop."""
    t, v = window(time, values, edge, stop)
    deviation = np.abs(v - v[-1])
    largest = deviation.max()
    if largest < floor:
        raise WaveformError(f"the step after {edge:.3g} s moved VOUT by only {largest * 1e6:.3g} uV")
    outside = np.flatnonzero(deviation > share * largest)
    return float(t[outside[-1]] - edge)


def ring_figures(time, vout):
    """Decay of the ringing after each small load step; the slower edge counts."""
    _covers(time, RING_STOP)
    regulating(time, vout, RING_EDGES[0])
    ends = (*RING_EDGES[1:], RING_STOP)
    for end in ends:
        regulating(time, vout, end)
    decays = [decay_time(time, vout, edge, end) for edge, end in zip(RING_EDGES, ends)]
    return Figures({"decay_us": 1e6 * max(decays)})


def startup_figures(time, vout, late):
    """Settling and peak of the start with VREF present, and of the start with VREF late."""
    _covers(time, STARTUP_STOP)
    band = STARTUP_BAND * TARGET
    return decided({
        "settle_us": lambda: 1e6 * settle_time(time, vout, 0.0, STARTUP_STOP, TARGET, band),
        "late_settle_us": lambda: 1e6 * settle_time(time, late, STARTUP_LATE, STARTUP_STOP, TARGET, band),
        "peak_v": lambda: float(max(vout.max(), late.max())),
        "early_peak_v": lambda: float(vout.max()),
        "late_peak_v": lambda: float(late.max()),
    })


# ----------------------------------------------------------------------------
# Post script of the benches
# ----------------------------------------------------------------------------

BENCHES = {
    "step": lambda columns: step_figures(columns["time"], columns["v(vout)"]),
    "ring": lambda columns: ring_figures(columns["time"], columns["v(vout)"]),
    "startup": lambda columns: startup_figures(columns["time"], columns["v(vout)"], columns["v(late)"]),
}


def main(arguments=None, folder=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m welt.waveform {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = read(folder / f"{bench}.txt")
        figures = BENCHES[bench](columns)
    except (WaveformError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    # An undecided figure is left out, so that its row fails as not measured
    for name, value in figures.items():
        if value is None:
            print(f"{bench}: {name} undecided: {figures.reasons[name]}", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# test_bode.py  Loop-gain curves of the schematic and of the model
# ============================================================================

import numpy as np
import pytest

from conftest import ROOT
from welt import bode, loop, ngspice


def corner_of(description, name):
    return next(corner for corner in description.grid.corners if corner.name == name)


# ----------------------------------------------------------------------------
# Deck and curve
# ----------------------------------------------------------------------------

def test_deck_writes_the_curve_before_the_control_ends(description):
    text = bode.deck(ROOT / "benches/ldo/loop.sp", ROOT / "build/netlist/ldo.spice",
                     corner_of(description, "ss_hot_min"), 50e-6, 100e-12)
    lines = text.splitlines()
    assert lines.index("wrdata bode.txt loop_db loop_deg") == lines.index(".endc") - 1
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert ".param vdd = 1.5 iload = 5e-05 cload = 1e-10" in lines


def test_deck_without_control_end_fails(tmp_path, description):
    bench = tmp_path / "loop.sp"
    bench.write_text("* no control\n.end\n")
    with pytest.raises(bode.BodeError, match="no .endc"):
        bode.deck(bench, tmp_path / "ldo.spice", corner_of(description, "tt_nom"), 1e-3, 0.0)


@pytest.mark.parametrize("curve", ["", "1 2\n3 4\n", "\n".join(f"{k} 1 {k + 1} 2" for k in range(20)),
                                   "1 2 1 oops\n"])
def test_missing_or_garbled_curve_fails(tmp_path, monkeypatch, description, curve):
    """No curve, two columns, unequal frequency columns and text each fail."""
    def run(deck, folder, timeout):
        if curve:
            (folder / "bode.txt").write_text(curve)
        return "pm_deg = 60\nugf_hz = 1e6\n"

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(bode.BodeError):
        bode.simulated(ROOT / "build/netlist/ldo.spice", corner_of(description, "tt_nom"), 1e-3, 0.0, tmp_path)


def test_curve_columns_are_frequency_magnitude_phase(tmp_path, monkeypatch, description):
    frequency = np.logspace(0, 9, 20)
    rows = "\n".join(f"{f} {-k} {f} {-10 * k}" for k, f in enumerate(frequency))

    def run(deck, folder, timeout):
        (folder / "bode.txt").write_text(rows)
        return "pm_deg = 60\nugf_hz = 1e6\n"

    monkeypatch.setattr(ngspice, "run", run)
    found, magnitude, phase, figures = bode.simulated(ROOT / "build/netlist/ldo.spice",
                                                      corner_of(description, "tt_nom"), 1e-3, 0.0, tmp_path)
    np.testing.assert_allclose(found, frequency)
    assert magnitude[3] == -3 and phase[3] == -30
    assert figures == {"pm_deg": 60.0, "ugf_hz": 1e6}


# ----------------------------------------------------------------------------
# Model curve
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, load, cload", [("tt_nom", 50e-6, 100e-12), ("ff_hot_max", 10e-3, 0.0)])
def test_model_curve_gives_the_margins_of_the_grid(description, model, name, load, cload):
    """The plotted prediction is the loop of welt.loop.evaluate at that point."""
    corner = corner_of(description, name)
    _, _, figures = bode.predicted(description, model, corner, load, cload, loop.FREQUENCIES)
    result = loop.evaluate(description, model=model)
    c = [item.name for item in description.grid.corners].index(name)
    l = list(description.grid.loads).index(load)
    k = list(description.grid.cloads).index(cload)
    assert figures["pm_deg"] == pytest.approx(result["pm_deg"][0, c, l, k], abs=1e-9)
    assert figures["ugf_hz"] == pytest.approx(result["ugf_hz"][0, c, l, k], rel=1e-9)

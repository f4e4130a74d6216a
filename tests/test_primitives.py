# ============================================================================
# test_primitives.py  Own layout primitives against their requests
# ============================================================================

import klayout.db as kdb
import pytest

from welt.layout import primitives as prim
from welt.layout import tech


def drawn(tmp_path, draw):
    drawing = prim.Drawing.new("sample")
    result = draw(drawing)
    path = tmp_path / "sample.gds"
    drawing.write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell(), result


def count_shapes(layout, cell, name):
    region = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
    return region.merged().count()


# ----------------------------------------------------------------------------
# Drawn sizes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, w, l, nf", [
    ("sg13_hv_pmos", 2.2, 0.5, 4),
    ("sg13_hv_pmos", 1.0, 0.4, 1),
    ("sg13_hv_nmos", 5.0, 0.6, 3),
    ("sg13_hv_nmos", 0.75, 0.45, 2),
])
def test_gate_size_read_back(tmp_path, device, w, l, nf):
    layout, cell, row = drawn(tmp_path, lambda d: prim.draw_mos(d, device, w, l, nf))
    assert prim.finger_sizes(layout, cell) == [(l, w)] * nf
    assert len(row.strips) == nf + 1


def test_mirrored_rows_share_one_strap(tmp_path):
    def draw(drawing):
        lower = prim.draw_mos(drawing, "sg13_hv_pmos", 2.2, 0.5, 4, gate_side="top")
        top = lower.strap[3] + tech.POLY_TO_ACTIV
        prim.draw_mos(drawing, "sg13_hv_pmos", 2.2, 0.5, 4, y=top / 1000, gate_side="bottom", strap=False)
    layout, cell, _ = drawn(tmp_path, draw)
    assert prim.finger_sizes(layout, cell) == [(0.5, 2.2)] * 8
    assert count_shapes(layout, cell, "GatPoly") == 1


def test_pmos_has_well_and_implant_nmos_has_neither(tmp_path):
    layout, cell, _ = drawn(tmp_path, lambda d: prim.draw_mos(d, "sg13_hv_pmos", 1.0, 0.5, 2))
    assert count_shapes(layout, cell, "NWell") == 1
    assert count_shapes(layout, cell, "pSD") == 1
    layout, cell, _ = drawn(tmp_path, lambda d: prim.draw_mos(d, "sg13_hv_nmos", 1.0, 0.5, 2))
    assert count_shapes(layout, cell, "NWell") == 0
    assert count_shapes(layout, cell, "pSD") == 0
    assert count_shapes(layout, cell, "ThickGateOx") == 1


# ----------------------------------------------------------------------------
# Refused requests
# ----------------------------------------------------------------------------

def test_off_grid_width_is_refused():
    drawing = prim.Drawing.new("sample")
    with pytest.raises(prim.LayoutError, match="w = 2.202 um is off the 5 nm manufacturing grid"):
        prim.draw_mos(drawing, "sg13_hv_pmos", 2.202, 0.5, 2)


def test_off_grid_placement_is_refused():
    drawing = prim.Drawing.new("sample")
    with pytest.raises(prim.LayoutError, match="x = 0.0012 um is off the 5 nm"):
        prim.draw_mos(drawing, "sg13_hv_pmos", 2.2, 0.5, 2, x=0.0012)


def test_pmos_length_just_under_kit_minimum_is_refused():
    drawing = prim.Drawing.new("sample")
    with pytest.raises(prim.LayoutError, match="l = 0.395 um is below the kit minimum of 0.4 um"):
        prim.draw_mos(drawing, "sg13_hv_pmos", 2.2, 0.395, 2)
    prim.draw_mos(drawing, "sg13_hv_pmos", 2.2, 0.4, 2)


def test_nmos_length_just_under_kit_minimum_is_refused():
    drawing = prim.Drawing.new("sample")
    with pytest.raises(prim.LayoutError, match="l = 0.445 um is below the kit minimum of 0.45 um"):
        prim.draw_mos(drawing, "sg13_hv_nmos", 2.2, 0.445, 2)


def test_narrow_finger_is_refused():
    drawing = prim.Drawing.new("sample")
    with pytest.raises(prim.LayoutError, match="w = 0.295 um is below the minimum finger width"):
        prim.draw_mos(drawing, "sg13_hv_pmos", 0.295, 0.5, 2)


@pytest.mark.parametrize("missing", ["device", "w", "l", "nf"])
def test_missing_parameter_is_refused(missing):
    request = {"device": "sg13_hv_pmos", "w": 2.2, "l": 0.5, "nf": 2}
    del request[missing]
    with pytest.raises(prim.LayoutError, match=f"MOS request is missing {missing}"):
        prim.mos_request(request)


def test_unknown_parameter_is_refused():
    with pytest.raises(prim.LayoutError, match="unknown parameter ng"):
        prim.mos_request({"device": "sg13_hv_pmos", "w": 2.2, "l": 0.5, "nf": 2, "ng": 2})


@pytest.mark.parametrize("nf", [0, 2.0, "4", True])
def test_bad_finger_count_is_refused(nf):
    with pytest.raises(prim.LayoutError, match="finger count"):
        prim.mos_request({"device": "sg13_hv_pmos", "w": 2.2, "l": 0.5, "nf": nf})


def test_device_of_another_kit_is_refused():
    with pytest.raises(prim.LayoutError, match="'nokit_pmos' is not drawn by Welt"):
        prim.mos_request({"device": "nokit_pmos", "w": 2.2, "l": 0.5, "nf": 2})


# ----------------------------------------------------------------------------
# Ties, vias and ports
# ----------------------------------------------------------------------------

def test_via_stack_reaches_metal5(tmp_path):
    box = (0, 0, 3000, 2000)
    layout, cell, cuts = drawn(tmp_path, lambda d: prim.draw_via_stack(d, box, "Metal1", "Metal5"))
    assert set(cuts) == {"Via1", "Via2", "Via3", "Via4"}
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        assert count_shapes(layout, cell, name) == 1
    # 2.9 um by 1.9 um of room: 6 cuts at 0.48 um pitch across, 5 at 0.41 um along
    assert cuts["Via1"] == 6 * 5


def test_via_stack_too_small_is_refused():
    drawing = prim.Drawing.new("sample")
    with pytest.raises(prim.LayoutError, match="no Via1 cut fits"):
        prim.draw_via_stack(drawing, (0, 0, 250, 250), "Metal1", "Metal2")


def test_via_stack_upside_down_is_refused():
    drawing = prim.Drawing.new("sample")
    with pytest.raises(prim.LayoutError, match="goes nowhere"):
        prim.draw_via_stack(drawing, (0, 0, 2000, 2000), "Metal3", "Metal2")


def test_tie_ring_is_closed_and_substrate_ring_has_implant(tmp_path):
    inner = (0, 0, 5000, 4000)
    layout, cell, outer = drawn(tmp_path, lambda d: prim.draw_tie_ring(d, "ptap", inner))
    assert outer == (-360, -360, 5360, 4360)
    active = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Activ"]))).merged()
    assert active.count() == 1
    assert active.holes().count() == 1
    assert count_shapes(layout, cell, "pSD") == 1
    assert count_shapes(layout, cell, "Cont") > 40


def test_unknown_tie_kind_is_refused():
    drawing = prim.Drawing.new("sample")
    with pytest.raises(prim.LayoutError, match="tie kind"):
        prim.draw_tie_strip(drawing, "xtap", (0, 0, 2000, 360))


def test_port_label_on_metal(tmp_path):
    layout, cell, _ = drawn(tmp_path, lambda d: prim.draw_port(d, "VOUT", "Metal5", (0, 0, 2000, 2000)))
    texts = [shape.text.string for shape in cell.shapes(layout.layer(67, 25)).each() if shape.is_text()]
    assert texts == ["VOUT"]
    assert count_shapes(layout, cell, "Metal5") == 0
    pins = kdb.Region(cell.shapes(layout.layer(67, 2)))
    assert pins.count() == 1

# ============================================================================
# test_ldo_pass.py  Power stage layout and benches
# ============================================================================

import importlib.util
import re

import klayout.db as kdb
import pytest

from conftest import DESCRIPTION, LIMITS, ROOT, BenchError, run_bench
from welt import design
from welt.layout import primitives as prim
from welt.layout import tech

DRIVE = ROOT / "benches/ldo/pass_drive.sp"
RATIO = ROOT / "benches/ldo/pass_ratio.sp"


def load_script():
    spec = importlib.util.spec_from_file_location("ldo_pass", ROOT / "design/ldo/ldo_pass.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "ldo_pass.gds"
    load_script().build(path)
    library = kdb.Layout()
    library.read(str(path))
    return library, library.top_cell()


def region(library, cell, name, datatype=0):
    return kdb.Region(cell.begin_shapes_rec(library.layer(tech.LAYERS[name][0], datatype)))


def sense_fingers(library, cell):
    """Gates beside drain strips that have no Via1 up to the column lines."""
    active = region(library, cell, "Activ").merged()
    contacts = region(library, cell, "Cont") & active
    vias = region(library, cell, "Via1")
    rows = [polygon.bbox() for polygon in active.each() if polygon.bbox().height() == 2200]
    lonely = []
    for row in rows:
        columns = {box.center().x for box in (contacts & kdb.Region(row)).each_merged() for box in [box.bbox()]}
        for x in columns:
            strip = kdb.Box(x - 130, row.bottom, x + 130, row.top)
            if (vias & kdb.Region(strip)).is_empty():
                lonely.append(strip)
    gates = prim.gate_areas(library, cell)
    reach = tech.CONT_TO_GATE + tech.CONT_SIZE // 2
    touching = [gate for gate in gates for strip in lonely
                if gate.bottom == strip.bottom and strip.center().x in (gate.left - reach, gate.right + reach)]
    return len(lonely), len(touching), len(gates)


@pytest.fixture(scope="module")
def drawn_fingers(layout):
    _, sense, total = sense_fingers(*layout)
    return {"mo_fingers": total - sense, "ms_fingers": sense}


def sizing_mismatch(drawn, path):
    """Drawn finger counts that differ from the sizes of a description, by name."""
    sizes = design.read(path, LIMITS).sizes
    return {name: (count, sizes[name]) for name, count in drawn.items() if count != sizes[name]}


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def test_fingers_read_back(layout):
    library, cell = layout
    assert prim.finger_sizes(library, cell) == [(0.5, 2.2)] * 1408


def test_sense_ratio_from_drawn_fingers(layout):
    library, cell = layout
    strips, sense, total = sense_fingers(library, cell)
    assert (strips, sense, total) == (4, 8, 1408)
    assert (total - sense) / sense == load_script().sense_ratio() == 175


def test_drawn_fingers_follow_the_sizing(drawn_fingers):
    assert sizing_mismatch(drawn_fingers, DESCRIPTION) == {}


@pytest.mark.parametrize("name, count", [
    ("mo_fingers", 1399), ("mo_fingers", 1401), ("ms_fingers", 7), ("ms_fingers", 9),
])
def test_sizing_one_finger_off_is_caught(drawn_fingers, tmp_path, name, count):
    text = DESCRIPTION.read_text()
    changed = re.sub(rf"^{name}\s*=\s*\d+", f"{name} = {count}", text, flags=re.MULTILINE)
    assert changed != text
    path = tmp_path / "welt.toml"
    path.write_text(changed)
    assert sizing_mismatch(drawn_fingers, path) == {name: (drawn_fingers[name], count)}


def test_sizing_without_a_readable_description_fails(drawn_fingers, tmp_path):
    with pytest.raises(design.DesignError):
        sizing_mismatch(drawn_fingers, tmp_path / "missing.toml")
    garbled = tmp_path / "welt.toml"
    garbled.write_text(DESCRIPTION.read_text().replace("mo_fingers", "mo_fingers = = ", 1))
    with pytest.raises(design.DesignError):
        sizing_mismatch(drawn_fingers, garbled)


def test_sense_strips_in_common_centroid(layout):
    script = load_script()
    rows = script.row_layout()
    centre_y = (rows[0][0] + rows[-1][0]) / 2
    sense_y = [rows[r][0] for r in script.SENSE_ROWS]
    assert sum(sense_y) / len(sense_y) == pytest.approx(centre_y)
    strips = [2 * d + 1 for d in script.SENSE_DRAINS]
    assert sum(strips) / len(strips) == script.FINGERS / 2


def test_ports_are_labelled(layout):
    library, cell = layout
    found = {}
    for name, (number, _) in tech.LAYERS.items():
        for shape in cell.shapes(library.layer(number, tech.TEXT_DATATYPE)).each():
            if shape.is_text():
                found[shape.text.string] = name
    assert found == {"VIN": "Metal5", "VOUT": "Metal5", "VG": "Metal2", "VSNS": "Metal2", "VSS": "Metal1"}


def test_supply_bands_carry_ten_milliamps(layout):
    # 2 mA/um for Metal2 to Metal5 (SG13G2 Process Specification, section 2.15)
    library, cell = layout
    for metal in ("Metal3", "Metal4", "Metal5"):
        bands = [polygon.bbox() for polygon in region(library, cell, metal).merged().each()]
        assert len(bands) == 2
        assert all(band.height() / 1000 * 2.0 >= 10.0 for band in bands)


# ----------------------------------------------------------------------------
# Benches on the schematic netlist
# ----------------------------------------------------------------------------

def scaled_netlist(source, folder, device, factor):
    lines = []
    for line in source.read_text().splitlines():
        if line.startswith(device):
            words = line.split()
            words = [f"w={float(word[2:-1]) * factor:.6g}u" if word.startswith("w=") else word for word in words]
            line = " ".join(words)
        lines.append(line)
    path = folder / "ldo_pass.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ratio_matches_drawn_fingers_in_saturation(schematic_netlist, tmp_path):
    # hand calculation: 8 of 1408 drawn fingers, so I(MS)/I(Mo) = 8/1400
    figures = run_bench(RATIO, schematic_netlist, tmp_path, params={"vdd": 3.3})
    assert figures["ratio"] == pytest.approx(8 / 1400, rel=0.005)
    assert figures["ratio_err_pct"] < 0.5


def test_ratio_holds_in_triode(schematic_netlist, tmp_path):
    figures = run_bench(RATIO, schematic_netlist, tmp_path, corner="ss", temp=-40, params={"vdd": 1.5})
    assert figures["vg_v"] < 0.5
    assert figures["ratio_err_pct"] < 0.5


@pytest.mark.parametrize("factor, low, high", [(1.025, 2.3, 2.7), (0.975, 2.3, 2.7)])
def test_ratio_error_just_past_limit(schematic_netlist, tmp_path, factor, low, high):
    netlist = scaled_netlist(schematic_netlist, tmp_path / "net", "XM2", factor)
    figures = run_bench(RATIO, netlist, tmp_path / "run", params={"vdd": 3.3})
    assert low < figures["ratio_err_pct"] < high


def test_drive_against_width(schematic_netlist, tmp_path):
    full = run_bench(DRIVE, schematic_netlist, tmp_path / "full", corner="ss", temp=-40)
    assert full["id_ma"] > 10
    narrow = scaled_netlist(schematic_netlist, tmp_path / "net", "XM1", 9.7 / full["id_ma"])
    short = run_bench(DRIVE, narrow, tmp_path / "narrow", corner="ss", temp=-40)
    assert 9.6 < short["id_ma"] < 10


def test_bench_without_the_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(BenchError):
        run_bench(DRIVE, empty, tmp_path / "run")

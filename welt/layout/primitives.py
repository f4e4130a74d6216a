# ============================================================================
# primitives.py  Own MOS, tie, via and port primitives
# ============================================================================

from dataclasses import dataclass

import klayout.db as kdb

from . import tech


class LayoutError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Units and drawing
# ----------------------------------------------------------------------------

def to_nm(value_um, name):
    nm = value_um * 1000.0
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6 or rounded % tech.GRID_NM:
        raise LayoutError(f"{name} = {value_um} um is off the {tech.GRID_NM} nm manufacturing grid")
    return int(rounded)


def snap_down(value_nm):
    return (value_nm // tech.GRID_NM) * tech.GRID_NM


class Drawing:
    """A cell of a layout with the kit's layer numbers, drawn in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    @classmethod
    def new(cls, name):
        layout = kdb.Layout()
        layout.dbu = tech.DBU_UM
        return cls(layout, layout.create_cell(name))

    def layer(self, name, datatype=None):
        number, default = tech.LAYERS[name]
        key = (number, default if datatype is None else datatype)
        if key not in self._index:
            self._index[key] = self.layout.layer(*key)
        return self._index[key]

    def box(self, layer, x1, y1, x2, y2, datatype=None):
        for value in (x1, y1, x2, y2):
            if value % tech.GRID_NM:
                raise LayoutError(f"{layer} shape edge at {value} nm is off the grid")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{layer} shape ({x1}, {y1}, {x2}, {y2}) nm is empty")
        shape = kdb.Box(x1, y1, x2, y2)
        self.cell.shapes(self.layer(layer, datatype)).insert(shape)
        return shape

    def write(self, path):
        self.layout.write(str(path))


# ----------------------------------------------------------------------------
# Cut arrays and via stacks
# ----------------------------------------------------------------------------

def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = snap_down(start + (stop - start - span) // 2)
    return [first + k * (size + space) for k in range(count)]


def draw_cuts(drawing, cut, x1, y1, x2, y2, size, space_x, space_y):
    xs = cut_positions(x1, x2, size, space_x)
    ys = cut_positions(y1, y2, size, space_y)
    for x in xs:
        for y in ys:
            drawing.box(cut, x, y, x + size, y + size)
    return len(xs) * len(ys)


def draw_via_array(drawing, via, box):
    """Cuts of one via layer inside box (nm), kept clear of its metals' edges."""
    x1, y1, x2, y2 = box
    enclosure = max(tech.VIA_BELOW_ENCLOSURE[via], tech.VIA_ABOVE_ENCLOSURE[via])
    size = tech.VIA_SIZE[via]
    space = tech.VIA_SPACE[via]
    inner = (x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)
    columns = len(cut_positions(inner[0], inner[2], size, space))
    rows = len(cut_positions(inner[1], inner[3], size, space))

    # the wider spacing is needed in one direction only, past 3 x 3 cuts
    space_x = tech.VIA_ARRAY_SPACE[via] if columns > 3 and rows > 3 else space
    count = draw_cuts(drawing, via, *inner, size, space_x, space)
    if count == 0:
        raise LayoutError(f"no {via} cut fits in {box} nm")
    return count


def draw_via_stack(drawing, box, bottom="Metal1", top="Metal5"):
    """Metal on every layer from bottom to top over box, joined by via arrays."""
    if bottom not in tech.METALS or top not in tech.METALS:
        raise LayoutError(f"via stack from {bottom} to {top}: unknown metal")
    low = tech.METALS.index(bottom)
    high = tech.METALS.index(top)
    if high <= low:
        raise LayoutError(f"via stack from {bottom} to {top} goes nowhere")
    x1, y1, x2, y2 = box
    for metal in tech.METALS[low:high + 1]:
        if min(x2 - x1, y2 - y1) < tech.METAL_MIN_WIDTH[metal]:
            raise LayoutError(f"via stack box {box} nm is narrower than {metal} allows")
        drawing.box(metal, x1, y1, x2, y2)
    return {via: draw_via_array(drawing, via, box) for via in tech.VIAS[low:high]}


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def draw_port(drawing, name, metal, box):
    """Pin shape and label of a port, on metal."""
    x1, y1, x2, y2 = box
    drawing.box(metal, x1, y1, x2, y2, datatype=tech.PIN_DATATYPE)
    text = kdb.Text(name, kdb.Trans((x1 + x2) // 2, (y1 + y2) // 2))
    drawing.cell.shapes(drawing.layer(metal, tech.TEXT_DATATYPE)).insert(text)


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

def draw_tie_strip(drawing, kind, box, contacts=True):
    """A straight substrate (ptap) or well (ntap) tie with Metal1 over it."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"tie kind {kind!r}: use ptap or ntap")
    x1, y1, x2, y2 = box
    width = min(x2 - x1, y2 - y1)
    if width < tech.CONT_SIZE + 2 * tech.ACTIV_OVER_CONT:
        raise LayoutError(f"{kind} strip {box} nm is too narrow for a contact")
    drawing.box("Activ", x1, y1, x2, y2)
    drawing.box("Metal1", x1, y1, x2, y2)
    if kind == "ptap":
        grow = tech.PSD_OVER_ACTIV_PW
        drawing.box("pSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    if contacts:
        margin = tech.ACTIV_OVER_CONT
        draw_cuts(drawing, "Cont", x1 + margin, y1 + margin, x2 - margin, y2 - margin,
                  tech.CONT_SIZE, tech.CONT_SPACE, tech.CONT_SPACE)


def draw_tie_ring(drawing, kind, inner, width=360):
    """A closed tie ring around the box inner (nm); returns its outer box."""
    x1, y1, x2, y2 = inner
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width

    # contacts of the side strips stop short of the corner rows
    draw_tie_strip(drawing, kind, (ox1, oy1, ox2, y1))
    draw_tie_strip(drawing, kind, (ox1, y2, ox2, oy2))
    draw_tie_strip(drawing, kind, (ox1, y1, x1, y2), contacts=False)
    draw_tie_strip(drawing, kind, (x2, y1, ox2, y2), contacts=False)
    gap = tech.CONT_SPACE
    margin = tech.ACTIV_OVER_CONT
    for left in (ox1, x2):
        draw_cuts(drawing, "Cont", left + margin, y1 + gap - margin, left + width - margin,
                  y2 - gap + margin, tech.CONT_SIZE, tech.CONT_SPACE, tech.CONT_SPACE)
    if kind == "ntap":
        grow = tech.NW_OVER_NTIE
        drawing.box("NWell", ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
    return (ox1, oy1, ox2, oy2)


# ----------------------------------------------------------------------------
# Multi-finger MOS
# ----------------------------------------------------------------------------

MOS_PARAMETERS = ("device", "w", "l", "nf")


@dataclass
class MosRow:
    device: str
    w: int
    l: int
    nf: int
    active: tuple
    strip_x: list
    strips: list
    gates: list
    strap: tuple = None
    gate_bus: tuple = None


def mos_request(params):
    """Checked finger width, length and count of a MOS request, in nm."""
    missing = [name for name in MOS_PARAMETERS if params.get(name) is None]
    if missing:
        raise LayoutError(f"MOS request is missing {', '.join(missing)}")
    unknown = sorted(set(params) - set(MOS_PARAMETERS))
    if unknown:
        raise LayoutError(f"MOS request has unknown parameter {', '.join(unknown)}")
    device = params["device"]
    if device not in tech.DEVICES:
        raise LayoutError(f"device {device!r} is not drawn by Welt (known: {', '.join(tech.DEVICES)})")
    rules = tech.DEVICES[device]
    w = to_nm(params["w"], f"{device} w")
    l = to_nm(params["l"], f"{device} l")
    nf = params["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise LayoutError(f"{device} nf = {nf!r}: finger count must be a whole number of at least 1")
    if l < rules["l_min"]:
        raise LayoutError(f"{device} l = {l / 1000} um is below the kit minimum of {rules['l_min'] / 1000} um")
    if w < rules["w_min"]:
        raise LayoutError(f"{device} w = {w / 1000} um is below the minimum finger width of {rules['w_min'] / 1000} um")
    return device, w, l, nf


def strip_pitch(l):
    return l + 2 * tech.CONT_TO_GATE + tech.CONT_SIZE


def draw_mos(drawing, device, w, l, nf, x=0.0, y=0.0, gate_side="top", strap=True,
             strip_width=0.26, wells=True):
    """Row of nf fingers of width w and length l (um), source strip first.

    Strip k is centred at x + k * pitch, the active starts at height y, and
    the gate strap lies on gate_side. With strap False the fingers only reach
    the strap level, so two mirrored rows can share one strap.
    """
    device, w, l, nf = mos_request({"device": device, "w": w, "l": l, "nf": nf})
    if gate_side not in ("top", "bottom"):
        raise LayoutError(f"gate_side {gate_side!r}: use top or bottom")
    x0 = to_nm(x, "x")
    y0 = to_nm(y, "y")
    strip = to_nm(strip_width, "strip_width")
    if strip < max(tech.CONT_SIZE, tech.M1_MIN_WIDTH):
        raise LayoutError(f"strip_width {strip_width} um does not cover a contact")
    rules = tech.DEVICES[device]
    pitch = strip_pitch(l)
    half_cont = tech.CONT_SIZE // 2

    # active and gates
    ax1 = x0 - half_cont - tech.ACTIV_OVER_CONT
    ax2 = x0 + nf * pitch + half_cont + tech.ACTIV_OVER_CONT
    ay1, ay2 = y0, y0 + w
    drawing.box("Activ", ax1, ay1, ax2, ay2)

    strap_reach = tech.POLY_CONT_TO_ACTIV + tech.CONT_SIZE + tech.POLY_OVER_CONT
    if gate_side == "top":
        gy1, gy2 = ay1 - tech.GATE_ENDCAP, ay2 + strap_reach
    else:
        gy1, gy2 = ay1 - strap_reach, ay2 + tech.GATE_ENDCAP
    gates = []
    for k in range(nf):
        gx1 = x0 + k * pitch + half_cont + tech.CONT_TO_GATE
        drawing.box("GatPoly", gx1, gy1, gx1 + l, gy2)
        gates.append((gx1, ay1, gx1 + l, ay2))

    # source and drain strips, contacts kept clear of the strap's Metal1
    strip_x = [x0 + k * pitch for k in range(nf + 1)]
    margin = max(tech.ACTIV_OVER_CONT,
                 tech.M1_SPACE + tech.M1_ENDCAP_CONT - tech.POLY_CONT_TO_ACTIV)
    ys = cut_positions(ay1 + margin, ay2 - margin, tech.CONT_SIZE, tech.CONT_SPACE)
    if not ys:
        raise LayoutError(f"{device} w = {w / 1000} um leaves no room for a contact")
    my1 = ys[0] - tech.M1_ENDCAP_CONT
    my2 = ys[-1] + tech.CONT_SIZE + tech.M1_ENDCAP_CONT
    strips = []
    for sx in strip_x:
        for cy in ys:
            drawing.box("Cont", sx - half_cont, cy, sx + half_cont, cy + tech.CONT_SIZE)
        box = (sx - strip // 2, my1, sx + strip // 2, my2)
        drawing.box("Metal1", *box)
        strips.append(box)

    # gate strap with one contact per finger
    strap_box = bus = None
    if strap:
        if gate_side == "top":
            cy1 = ay2 + tech.POLY_CONT_TO_ACTIV
        else:
            cy1 = ay1 - tech.POLY_CONT_TO_ACTIV - tech.CONT_SIZE
        cy2 = cy1 + tech.CONT_SIZE
        strap_box = (gates[0][0], cy1 - tech.POLY_OVER_CONT, gates[-1][2], cy2 + tech.POLY_OVER_CONT)
        drawing.box("GatPoly", *strap_box)
        for gx1, _, gx2, _ in gates:
            cx = snap_down((gx1 + gx2) // 2 - half_cont)
            drawing.box("Cont", cx, cy1, cx + tech.CONT_SIZE, cy2)
        first = snap_down((gates[0][0] + gates[0][2]) // 2 - half_cont)
        last = snap_down((gates[-1][0] + gates[-1][2]) // 2 - half_cont) + tech.CONT_SIZE
        bus = (first - tech.M1_ENDCAP_CONT, cy1, last + tech.M1_ENDCAP_CONT, cy2)
        drawing.box("Metal1", *bus)

    # implant, thick oxide and well
    if wells:
        if rules["polarity"] == "p":
            grow = max(tech.PSD_OVER_ACTIV_NW, tech.PSD_OVER_HV_GATE - (gates[0][0] - ax1))
            drawing.box("pSD", ax1 - grow, ay1 - tech.PSD_OVER_HV_GATE,
                        ax2 + grow, ay2 + tech.PSD_OVER_HV_GATE)
            grow = tech.NW_OVER_PACTIV_HV
            drawing.box("NWell", ax1 - grow, ay1 - grow, ax2 + grow, ay2 + grow)
        if rules["thick"]:
            grow = max(tech.TGO_OVER_ACTIV, tech.TGO_OVER_GATE)
            drawing.box("ThickGateOx", ax1 - grow, ay1 - grow, ax2 + grow, ay2 + grow)

    return MosRow(device=device, w=w, l=l, nf=nf, active=(ax1, ay1, ax2, ay2),
                  strip_x=strip_x, strips=strips, gates=gates, strap=strap_box, gate_bus=bus)


def draw_strip_vias(drawing, row, indices, count=None):
    """Via1 cuts on the chosen strips of a row; returns the Metal2 landing boxes."""
    size = tech.VIA_SIZE["Via1"]
    space = tech.VIA_SPACE["Via1"]
    enclosure = tech.VIA_BELOW_ENCLOSURE["Via1"]
    pads = []
    for k in indices:
        x1, y1, x2, y2 = row.strips[k]
        cx = (x1 + x2) // 2
        ys = cut_positions(y1 + enclosure, y2 - enclosure, size, space)
        if count is not None:
            trim = (len(ys) - count) // 2
            ys = ys[trim:trim + count]
        if not ys:
            raise LayoutError(f"no Via1 fits on strip {k}")
        vx = snap_down(cx - size // 2)
        for vy in ys:
            drawing.box("Via1", vx, vy, vx + size, vy + size)
        pads.append((vx - enclosure, ys[0] - enclosure, vx + size + enclosure, ys[-1] + size + enclosure))
    return pads


def gate_areas(layout, cell):
    """Gate rectangles (GatPoly over Activ) of a drawn cell, in nm."""
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["GatPoly"])))
    active = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Activ"])))
    gates = (poly & active).merged()
    return [polygon.bbox() for polygon in gates.each()]


def finger_sizes(layout, cell):
    """(length, width) in um of every gate of a drawn cell, for checks and tests."""
    scale = layout.dbu
    return [(round(box.width() * scale, 4), round(box.height() * scale, 4))
            for box in gate_areas(layout, cell)]


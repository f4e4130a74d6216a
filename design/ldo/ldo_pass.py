# ============================================================================
# ldo_pass.py  Layout of the pass device Mo with sense device MS
# ============================================================================

import argparse
from pathlib import Path

from welt.layout import primitives as prim
from welt.layout import tech

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

DEVICE        = "sg13_hv_pmos"
FINGER_W      = 2.2      # um
LENGTH        = 0.5      # um
PAIRS         = 8        # row pairs sharing a gate strap
FINGERS       = 88       # per row, source strip at both ends
SENSE_ROWS    = (5, 10)  # rows holding MS drain strips
SENSE_DRAINS  = (14, 29) # drain strip index within those rows
TIE_AFTER     = 3        # pair below the centre well tie

# ----------------------------------------------------------------------------
# Spacing (nm)
# ----------------------------------------------------------------------------

PAIR_GAP        = 540    # poly end caps of facing rows
TIE_GAP         = 1220   # pSD, tie and pSD between two pairs
COLUMN_WIDTH    = 500    # Metal2 over every strip column
STRIP_VIAS      = 3
TRACK_HEIGHT    = 290    # Metal1 sense track between pairs
TRACK_CLEARANCE = 80     # from the sense row's active
COLLECTOR_WIDTH = 500    # Metal2 gate and sense collectors
COLLECTOR_GAP   = 300    # collector to the outer column line
RING_WIDTH      = 360
RING_CLEARANCE  = 650    # NWell tie ring to the array's active
SUB_GAP         = 300    # NWell edge to the substrate ring
BAND_OFFSET     = 1000   # array edge to its supply band
BAND_HEIGHT     = 6000   # VIN and VOUT bands, Metal3 to Metal5
PIN_SIZE        = 4000


def row_layout():
    """Active bottom and gate side of each row, bottom to top."""
    rows = []
    y = 0
    for pair in range(PAIRS):
        w = prim.to_nm(FINGER_W, "finger width")
        strap = tech.POLY_CONT_TO_ACTIV + tech.CONT_SIZE + tech.POLY_OVER_CONT + tech.POLY_TO_ACTIV
        rows.append((y, "top"))
        rows.append((y + w + strap, "bottom"))
        y += 2 * w + strap
        if pair < PAIRS - 1:
            y += TIE_GAP if pair == TIE_AFTER else PAIR_GAP
    return rows


def sense_ratio():
    drains = 2 * PAIRS * (FINGERS // 2)
    sense = len(SENSE_ROWS) * len(SENSE_DRAINS)
    return (drains - sense) / sense


def build(path):
    if FINGERS % 2:
        raise prim.LayoutError("each row needs an even finger count to end on a source strip")
    drawing = prim.Drawing.new("ldo_pass")
    box = drawing.box

    # finger rows
    rows = []
    for index, (y, side) in enumerate(row_layout()):
        row = prim.draw_mos(drawing, DEVICE, FINGER_W, LENGTH, FINGERS, x=0.0, y=y / 1000,
                            gate_side=side, strap=(side == "top"))
        rows.append(row)
    x_left = rows[0].active[0]
    x_right = rows[0].active[2]
    y_bottom = rows[0].active[1]
    y_top = rows[-1].active[3]
    strip_x = rows[0].strip_x
    sense_strips = {(r, 2 * d + 1) for r in SENSE_ROWS for d in SENSE_DRAINS}

    # thick oxide over the whole array, centre tie included
    grow = tech.TGO_OVER_GATE
    box("ThickGateOx", x_left - grow, y_bottom - grow, x_right + grow, y_top + grow)

    # strip vias to the column lines
    for r, row in enumerate(rows):
        keep = [k for k in range(len(row.strips)) if (r, k) not in sense_strips]
        prim.draw_strip_vias(drawing, row, keep, count=STRIP_VIAS)

    # centre well tie
    lower = rows[2 * TIE_AFTER + 1].active[3]
    tie_y1 = lower + tech.PSD_OVER_HV_GATE + tech.PSD_TO_NACTIV_NW
    tie = (x_left, tie_y1, x_right, tie_y1 + RING_WIDTH)
    prim.draw_tie_strip(drawing, "ntap", tie)

    # gate collector on the left
    gate_x1 = strip_x[0] - COLUMN_WIDTH // 2 - COLLECTOR_GAP - COLLECTOR_WIDTH
    gate_x2 = gate_x1 + COLLECTOR_WIDTH
    pads = []
    for row in rows:
        if row.gate_bus is None:
            continue
        bx1, by1, bx2, by2 = row.gate_bus
        centre = (by1 + by2) // 2
        pad = (gate_x1, centre - 145, gate_x2, centre + 145)
        box("Metal1", gate_x1, by1, bx1 + 10, by2)
        box("Metal1", *pad)
        prim.draw_via_array(drawing, "Via1", pad)
        pads.append(pad)
    box("Metal2", gate_x1, pads[0][1], gate_x2, pads[-1][3])

    # sense tracks between pairs, collected on the right
    sense_x1 = strip_x[-1] + COLUMN_WIDTH // 2 + COLLECTOR_GAP
    sense_x2 = sense_x1 + COLLECTOR_WIDTH
    tracks = []
    for r in SENSE_ROWS:
        row = rows[r]
        if r % 2:
            ty1 = row.active[3] + TRACK_CLEARANCE
        else:
            ty1 = row.active[1] - TRACK_CLEARANCE - TRACK_HEIGHT
        track = (strip_x[2 * SENSE_DRAINS[0] + 1] - 130, ty1, sense_x2, ty1 + TRACK_HEIGHT)
        box("Metal1", *track)
        for d in SENSE_DRAINS:
            sx1, sy1, sx2, sy2 = row.strips[2 * d + 1]
            box("Metal1", sx1, min(sy1, ty1), sx2, max(sy2, ty1 + TRACK_HEIGHT))
        end = (sense_x1, ty1, sense_x2, ty1 + TRACK_HEIGHT)
        prim.draw_via_array(drawing, "Via1", end)
        tracks.append(track)
    box("Metal2", sense_x1, tracks[0][1], sense_x2, tracks[-1][3])

    # well tie ring and substrate ring
    inner = (gate_x1 - 250, y_bottom - RING_CLEARANCE, sense_x2 + 280, y_top + RING_CLEARANCE)
    well_ring = prim.draw_tie_ring(drawing, "ntap", inner, RING_WIDTH)
    well_edge = tech.NW_OVER_NTIE
    substrate_inner = (well_ring[0] - well_edge - SUB_GAP, well_ring[1] - well_edge - SUB_GAP,
                       well_ring[2] + well_edge + SUB_GAP, well_ring[3] + well_edge + SUB_GAP)
    outline = prim.draw_tie_ring(drawing, "ptap", substrate_inner, RING_WIDTH)

    # supply bands
    vout_band = (outline[0], y_top + BAND_OFFSET, outline[2], y_top + BAND_OFFSET + BAND_HEIGHT)
    vin_band = (outline[0], y_bottom - BAND_OFFSET - BAND_HEIGHT, outline[2], y_bottom - BAND_OFFSET)
    for band in (vout_band, vin_band):
        prim.draw_via_stack(drawing, band, "Metal3", "Metal5")

    # column lines: drains rise into the VOUT band, sources fall into the VIN band
    first_strip = rows[0].strips[0]
    last_strip = rows[-1].strips[0]
    for k, x in enumerate(strip_x):
        x1, x2 = x - COLUMN_WIDTH // 2, x + COLUMN_WIDTH // 2
        if k % 2:
            box("Metal2", x1, first_strip[1], x2, vout_band[3])
            prim.draw_via_array(drawing, "Via2", (x1, vout_band[1], x2, vout_band[3]))
        else:
            box("Metal2", x1, vin_band[1], x2, last_strip[3])
            prim.draw_via_array(drawing, "Via2", (x1, vin_band[1], x2, vin_band[3]))
            prim.draw_via_array(drawing, "Via1", (x1, well_ring[1], x2, well_ring[1] + RING_WIDTH))
            prim.draw_via_array(drawing, "Via1", (x1, tie[1], x2, tie[3]))

    # ports
    centre = (y_bottom + y_top) // 2
    stub = COLLECTOR_WIDTH // 2
    box("Metal2", outline[0], centre - stub, gate_x2, centre + stub)
    box("Metal2", sense_x1, centre - stub, outline[2], centre + stub)
    prim.draw_port(drawing, "VG", "Metal2", (outline[0], centre - stub, outline[0] + 2 * stub, centre + stub))
    prim.draw_port(drawing, "VSNS", "Metal2", (outline[2] - 2 * stub, centre - stub, outline[2], centre + stub))
    middle = (outline[0] + outline[2]) // 2
    middle -= middle % tech.GRID_NM
    half = PIN_SIZE // 2
    prim.draw_port(drawing, "VOUT", "Metal5", (middle - half, vout_band[3] - PIN_SIZE, middle + half, vout_band[3]))
    prim.draw_port(drawing, "VIN", "Metal5", (middle - half, vin_band[1], middle + half, vin_band[1] + PIN_SIZE))
    prim.draw_port(drawing, "VSS", "Metal1", (outline[0], outline[1] + 2 * RING_WIDTH,
                                               outline[0] + RING_WIDTH, outline[1] + 4 * RING_WIDTH))

    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(path)
    return drawing


def main():
    parser = argparse.ArgumentParser(description="Write the ldo_pass layout")
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    build(args.gds)
    print(f"ldo_pass: {2 * PAIRS} rows of {FINGERS} fingers, sense ratio N = {sense_ratio():g}, "
          f"written to {args.gds}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# ctat_core.py  Drawn layout of the CTAT core, sky130A
# ----------------------------------------------------------------------------

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from primitives import *  # noqa: E402,F401,F403
from curvature import (EDGE, M1PIN, SLOT, STUB, Row, label, route_channel,  # noqa: E402
                       units)

SCHEMATIC = os.path.join(HERE, "..", "circuits", "ctat_core.spice")


def schematic_nc(default=68):
    try:
        with open(SCHEMATIC) as deck:
            found = re.search(r"^\.param\s+nc\s*=\s*(\d+)", deck.read(), re.MULTILINE | re.IGNORECASE)
    except OSError:
        return default
    return int(found.group(1)) if found else default


# ----------------------------------------------------------------------------
# Tuned counts
# ----------------------------------------------------------------------------

NC          = schematic_nc()   # XMP units
MQ          = 19               # XMQ units
R3_SEGMENTS = 16
PMOS_ROWS   = 4                # two pairs of rows, each pair about its own channel

# ----------------------------------------------------------------------------
# Resistor and pnp values (um)
# ----------------------------------------------------------------------------

SEG_W      = 1.41
SEG_L      = 59.0      # poly_rs length, which Magic extracts as l
SEG_SPACE  = 0.48
HEAD_L     = 2.08      # poly beyond poly_rs: one 2.0 um licon slot and its 0.08 end
SLOT_W     = 0.19
SLOT_GAP   = 0.52      # as the bandgap's R1 and R2 strips
R_RING_GAP = 1.2       # rpm to the R3 guard ring centre line

POLY_RS    = (66, 13)
RPM        = (86, 20)

# The kit's GDS holds the 3.4 um pnp under its rf_ name only. Magic extracts
# it as sky130_fd_pr__pnp_05v5_W3p40L3p40, by the emitter's area.
PNP_CELL   = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_GDS    = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_pr", "gds",
                          "sky130_fd_pr.gds")
PNP_SIZE   = 6.7
PNP_PITCH  = 7.0
BASE_BAND  = 1.125     # centre of the base ring's li, from the cell edge
COLL_BAND  = 0.38      # centre of the collector ring's li
EMITTER    = 1.825     # emitter met1 edge

CHANNEL    = ["VBP", "VBPC", "VEB", "X"]
JOIN_GAP   = 1.2       # right ring to the first vertical join


def spread(count, total):
    """Indices of count items spread evenly and symmetrically through total."""
    return {int((index + 0.5) * total / count) for index in range(count)}


# ----------------------------------------------------------------------------
# Resistor segment, guard ring and pnp straps
# ----------------------------------------------------------------------------

def draw_segment(drawing, cell, x, y):
    """One res_high_po_1p41 strip, centre x, poly_rs from y to y + SEG_L, with its two heads."""
    d = drawing
    half = SEG_W / 2
    d.box(cell, POLY, x - half, y - HEAD_L, x + half, y + SEG_L + HEAD_L)
    d.box(cell, POLY_RS, x - half, y, x + half, y + SEG_L)
    for low in (y - HEAD_L + 0.08, y + SEG_L):
        for side in (-1, 1):
            middle = x + side * (SLOT_GAP + SLOT_W) / 2
            d.box(cell, LICON, middle - SLOT_W / 2, low, middle + SLOT_W / 2, low + 2.0)
        d.box(cell, LI, x - 0.535, low, x + 0.535, low + 2.0)
        d.box(cell, MET1, x - 0.55, low, x + 0.55, low + 2.0)
        for row in range(5):
            for side in (-1, 1):
                d.square(cell, MCON, x + side * 0.25, low + 0.2 + row * 0.4, 0.17)


def guard_ring(drawing, cell, x1, y1, x2, y2):
    """p-tap ring on the given centre lines, li and met1 all round."""
    d = drawing
    for a, b, c, e in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        d.box(cell, TAP, a - 0.21, b - 0.21, c + 0.21, e + 0.21)
        d.box(cell, PSDM, a - 0.335, b - 0.335, c + 0.335, e + 0.335)
        d.box(cell, LI, a - 0.165, b - 0.165, c + 0.165, e + 0.165)
        d.box(cell, MET1, a - 0.2, b - 0.2, c + 0.2, e + 0.2)
        length = max(c - a, e - b) - 1.0
        count = int(length // 0.51) + 1
        for index in range(count):
            t = (0.5 + index * 0.51 + (length - (count - 1) * 0.51) / 2) / (length + 1.0)
            for layer in (LICON, MCON):
                d.square(cell, layer, a + (c - a) * t, b + (e - b) * t, 0.17)


def pnp_straps(drawing, cell, x, y, dummy):
    """met1 on the base and collector rings of the pnp at (x, y), joined; a dummy's emitter too."""
    d = drawing
    for band in (BASE_BAND, COLL_BAND):
        far = PNP_SIZE - band
        for x1, y1, x2, y2 in ((band, band, far, band), (band, far, far, far),
                               (band, band, band, far), (far, band, far, far)):
            d.box(cell, MET1, x + x1 - 0.145, y + y1 - 0.145, x + x2 + 0.145, y + y2 + 0.145)
            length = max(x2 - x1, y2 - y1) - 0.8
            count = int(length // 0.5) + 1
            for index in range(count):
                t = (0.4 + (length - (count - 1) * 0.5) / 2 + index * 0.5) / (length + 0.8)
                d.square(cell, MCON, x + x1 + (x2 - x1) * t, y + y1 + (y2 - y1) * t, 0.17)
    middle = PNP_SIZE / 2
    inner = EMITTER + 0.1 if dummy else BASE_BAND
    for side in range(4):
        x1, x2 = COLL_BAND, inner
        if side % 2:
            x1, x2 = PNP_SIZE - inner, PNP_SIZE - COLL_BAND
        if side < 2:
            d.box(cell, MET1, x + x1, y + middle - 0.25, x + x2, y + middle + 0.25)
        else:
            d.box(cell, MET1, x + middle - 0.25, y + x1, x + middle + 0.25, y + x2)


def load_pnp(drawing):
    kit = db.Layout()
    kit.read(PNP_GDS)
    cell = drawing.layout.create_cell(PNP_CELL)
    cell.copy_tree(kit.cell(PNP_CELL))
    return cell


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
# The PMOS array fills the left column, four rows about two channels, with
# the pnp array under it; R3 stands on the right in its own guard ring.
# VBP, VBPC, VEB and X join the two channels on met1 verticals to the right
# of the array, and VEB and X go on from there to Q4 and to R3.

def pmos_rows():
    total = MQ + NC
    mq = spread(MQ, total)
    sequence = [("VEB", "VBP", "VDDA") if index in mq else ("X", "VBPC", "VDDA") for index in range(total)]
    size = -(-total // PMOS_ROWS)
    dummy = ("VDDA",) * 3
    rows = []
    for start in range(0, total, size):
        nets = [dummy] + sequence[start:start + size] + [dummy]
        rows.append([item for net in nets for item in units(1.0, 8.0, net, 1)])
    return rows


def build(path):
    drawing = Drawing()
    top = drawing.layout.create_cell("ctat_core")

    # PMOS rows: in each pair the upper row is flipped and its VDDA rail is
    # shared with the row above the pair
    items = pmos_rows()
    rows = [Row(drawing, "pmos_%d" % index, "p", row, parity=index % 2 ^ 1, rail=True, sides=True)
            for index, row in enumerate(items)]
    width = max(row.natural_width for row in rows)
    for row in rows:
        row.draw(width)

    x_join = {net: width + JOIN_GAP + index * 2 * SLOT for index, net in enumerate(CHANNEL)}
    x_edge = -EDGE - 0.2
    y = 0.0
    rails = [0.0]
    tracks = []
    for pair in range(0, len(rows), 2):
        lower, upper = rows[pair + 1], rows[pair]
        top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(0, dbu(y))))
        y_channel = y + lower.top_edge
        joins = [(x_join[net], net) for net in CHANNEL]
        height, track = route_channel(drawing, top, [(x, n) for x, n in lower.top_pins] + joins,
                                      [(x, n) for x, n in upper.top_pins], y_channel, CHANNEL, x_edge,
                                      CHANNEL if pair == len(rows) - 2 else ())
        tracks.append(track)
        y = y_channel + height + upper.top_edge
        top.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(db.Trans.M0, 0, dbu(y))))
        rails.append(y)
    for x in (0.0, width):
        drawing.box(top, MET1, x - 0.2, 0.0, x + 0.2, rails[-1])
    y_top = rails[-1]

    # pnp array under the PMOS rows, Q4 in the middle, dummies on VSSA
    pnp = load_pnp(drawing)
    block = 2 * PNP_PITCH + PNP_SIZE
    x_pnp = 0.0
    y_pnp = -EDGE - 2.0 - block
    for column in range(3):
        for row in range(3):
            x, y = x_pnp + column * PNP_PITCH, y_pnp + row * PNP_PITCH
            top.insert(db.CellInstArray(pnp.cell_index(), db.Trans(dbu(x), dbu(y))))
            pnp_straps(drawing, top, x, y, dummy=(column, row) != (1, 1))

    # collector bands joined across the gaps
    span = PNP_PITCH - PNP_SIZE + 2 * COLL_BAND
    for index in range(3):
        for step in range(2):
            middle = index * PNP_PITCH + PNP_SIZE / 2
            band = step * PNP_PITCH + PNP_SIZE - COLL_BAND
            drawing.box(top, MET1, x_pnp + band - 0.145, y_pnp + middle - 0.25,
                        x_pnp + band + span + 0.145, y_pnp + middle + 0.25)
            drawing.box(top, MET1, x_pnp + middle - 0.25, y_pnp + band - 0.145,
                        x_pnp + middle + 0.25, y_pnp + band + span + 0.145)

    # the cells' own psdm stops 0.3 um short of the next cell
    for index in range(2):
        gap = index * PNP_PITCH + PNP_SIZE
        drawing.box(top, PSDM, x_pnp + gap, y_pnp, x_pnp + gap + PNP_PITCH - PNP_SIZE, y_pnp + block)
        drawing.box(top, PSDM, x_pnp, y_pnp + gap, x_pnp + block, y_pnp + gap + PNP_PITCH - PNP_SIZE)

    # Q4's emitter out on met2 to the VEB join
    x_emitter = x_pnp + PNP_PITCH + PNP_SIZE / 2
    y_emitter = y_pnp + PNP_PITCH + PNP_SIZE / 2
    drawing.square(top, VIA1, x_emitter, y_emitter, 0.15)
    drawing.box(top, MET2, x_emitter - 0.16, y_emitter - 0.16, x_join["VEB"] + 0.16, y_emitter + 0.16)
    drawing.square(top, VIA1, x_join["VEB"], y_emitter, 0.15)
    drawing.box(top, MET1, x_join["VEB"] - 0.15, y_emitter - 0.2, x_join["VEB"] + 0.15, y_emitter + 0.2)

    # R3, strips left to right: a dummy, the segments in series, a dummy
    pitch = SEG_W + SEG_SPACE
    strips = R3_SEGMENTS + 2
    y_ring_low = y_pnp + COLL_BAND
    y_seg = y_ring_low + R_RING_GAP + 0.2 + HEAD_L
    x_ring_left = x_join["X"] + 1.5
    x_seg = x_ring_left + R_RING_GAP + 0.2 + SEG_W / 2
    centres = [x_seg + index * pitch for index in range(strips)]
    for x in centres:
        draw_segment(drawing, top, x, y_seg)
    low_head = y_seg - HEAD_L + 0.08
    high_head = y_seg + SEG_L
    x_first, x_last = centres[0] - SEG_W / 2, centres[-1] + SEG_W / 2
    y_first, y_last = y_seg - HEAD_L, y_seg + SEG_L + HEAD_L
    drawing.box(top, PSDM, x_first - 0.2, y_first - 0.2, x_last + 0.2, y_last + 0.2)
    drawing.box(top, NPC, x_first - 0.2, y_first - 0.2, x_last + 0.2, y_last + 0.2)
    drawing.box(top, RPM, x_first - 0.2, y_first - 0.2, x_last + 0.2, y_last + 0.2)

    # series joins, alternately at the bottom and the top heads
    for index in range(1, R3_SEGMENTS):
        head = low_head if index % 2 else high_head
        drawing.box(top, MET1, centres[index] - 0.55, head, centres[index + 1] + 0.55, head + 2.0)
    end_head = high_head if R3_SEGMENTS % 2 == 0 else low_head

    # guard ring, all of it on met1
    x_ring_right = x_last + 0.2 + R_RING_GAP
    y_ring_high = y_last + 0.2 + R_RING_GAP
    guard_ring(drawing, top, x_ring_left, y_ring_low, x_ring_right, y_ring_high)
    for x in (centres[0], centres[-1]):
        drawing.box(top, MET1, x - STUB / 2, y_ring_low, x + STUB / 2, low_head + 1.0)
        drawing.box(top, MET1, x - STUB / 2, high_head + 1.0, x + STUB / 2, y_ring_high)
    y_end = y_ring_high if end_head == high_head else y_ring_low
    drawing.box(top, MET1, centres[R3_SEGMENTS] - STUB / 2, min(y_end, end_head + 1.0),
                centres[R3_SEGMENTS] + STUB / 2, max(y_end, end_head + 1.0))

    # X into the first segment's upper head, on met2 over the ring
    y_x = high_head + 1.0
    drawing.box(top, MET2, x_join["X"] - 0.16, y_x - 0.16, centres[1] + 0.16, y_x + 0.16)
    drawing.square(top, VIA1, centres[1], y_x, 0.15)
    drawing.square(top, VIA1, x_join["X"], y_x, 0.15)

    # vertical joins of the channels, and on to Q4 and R3
    reach = {"VEB": y_emitter, "X": y_x}
    for net, x in x_join.items():
        ys = [track[net] for track in tracks] + ([reach[net]] if net in reach else [])
        drawing.box(top, MET1, x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)

    # VSSA strap along the bottom, from the pnp array to the R3 ring
    drawing.box(top, MET1, x_pnp + COLL_BAND - 0.145, y_ring_low - 0.25, x_ring_right, y_ring_low + 0.25)

    # ports
    for net in CHANNEL:
        y = tracks[-1][net]
        label(drawing, top, M2PIN, net, x_edge, y - 0.07, x_edge + 0.5, y + 0.07)
    label(drawing, top, M1PIN, "VDDA", width / 2 - 0.25, y_top - 0.2, width / 2 + 0.25, y_top + 0.2)
    x_vssa = (x_ring_left + x_ring_right) / 2
    label(drawing, top, M1PIN, "VSSA", x_vssa - 0.25, y_ring_low - 0.2, x_vssa + 0.25, y_ring_low + 0.2)

    drawing.layout.write(path)
    box = top.dbbox()
    print("ctat_core %.2f x %.2f um, area %.0f um2, nc %d" % (box.width(), box.height(),
                                                              box.width() * box.height(), NC))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ctat_core.gds")

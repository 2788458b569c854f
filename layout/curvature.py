# ----------------------------------------------------------------------------
# curvature.py  Drawn layout of the curvature hinges, sky130A
# ----------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import *  # noqa: E402,F401,F403

# ----------------------------------------------------------------------------
# Pitches and rule values (um)
# ----------------------------------------------------------------------------

SLOT      = 0.48     # pin grid; the rows on the two sides of a channel take alternate slots
END       = 0.30     # diffusion beyond the gate, holds the contact row
HEAD      = 0.33     # gate contact centre beyond the diffusion, see below
RING_GAP  = 0.70     # diffusion to tap ring, clears both implants
TAP_HALF  = 0.21
EDGE      = 0.40     # row edge beyond the ring centre line
TRACK     = 0.42     # met2 track pitch
TRACK_END = 0.60     # channel edge to the nearest track
STUB      = 0.14
M1PIN     = (68, 16)


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# A unit is one gate on its own diffusion, channel along y, with the drain
# row on the channel side and the gate contact on the poly beyond the
# diffusion's right edge. The drain stub and the gate stub are two slots
# apart, so every pin of a row falls on slots of one parity.
#
# The gate contact sits 0.245 um from the diffusion, not the deck's 0.19,
# because Magic adds the implant enclosure and asks for 0.235 (licon.9 with
# psdm.5a).

class Unit:
    def __init__(self, w, l, drain, gate, source):
        self.w, self.l = w, l
        self.drain, self.gate, self.source = drain, gate, source
        self.d_off = w + HEAD - 2 * SLOT
        if self.d_off < 0.2:
            self.d_off = w / 2
        self.height = l + 2 * END

    @property
    def dummy(self):
        return self.drain == self.gate == self.source

    def reach(self):
        """Poly right edge, from the drain stub."""
        return 2 * SLOT + 0.165

    def lead(self):
        """Poly left edge, back from the drain stub."""
        return self.d_off + 0.13


def units(w, l, nets, count):
    return [("unit", Unit(w, l, *nets)) for _ in range(count)]


def interleave(first, count_first, second, count_second):
    """Symmetric sequence of two unit groups, the first spread evenly through the second."""
    half = (count_first + count_second) // 2
    total = 2 * half
    left = [first if (k + 1) * count_first // total > k * count_first // total else second
            for k in range(half)]
    return left + left[::-1]


def slots_up(value, parity):
    """First slot of the given parity at or beyond value."""
    slot = math.ceil(round(value / SLOT, 6))
    return slot + (slot - parity) % 2


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A row is drawn with its channel above. Every source goes down, to a met1
# rail on the ring's lower edge or out as a pin to a channel below; drains
# and gates go up as pins. A dummy has all three terminals on one net and
# sends them all down.

class Row:
    def __init__(self, drawing, name, kind, items, parity=0, rail=True, sides=False):
        self.drawing, self.name, self.kind = drawing, name, kind
        self.items, self.rail, self.sides = items, rail, sides

        # columns, on slots of the row's parity
        self.places = []
        x_min = TAP_HALF + RING_GAP
        right = 0.0
        for item in items:
            if item[0] == "unit":
                unit = item[1]
                slot = slots_up(x_min + unit.lead(), parity)
                x = slot * SLOT
                self.places.append(x)
                x_min = x + unit.reach() + 0.21
                right = max(right, x + unit.reach(), x - unit.d_off + unit.w + RING_GAP - 0.3)
            else:
                slot = slots_up(x_min, parity)
                x = slot * SLOT
                self.places.append(x)
                x_min = x + 2 * SLOT
                right = max(right, x + 0.3)
        self.natural_width = slots_up(right + 0.3 + TAP_HALF, 0) * SLOT

        tallest = max(item[1].height for item in items if item[0] == "unit")
        self.y_top = TAP_HALF + RING_GAP + tallest
        self.y_ring = self.y_top + RING_GAP + TAP_HALF
        self.top_edge = self.y_ring + EDGE
        self.bottom_edge = -EDGE

    def draw(self, width=None):
        self.width = max(width or 0, self.natural_width)
        self.cell = self.drawing.layout.create_cell(self.name)
        self.top_pins, self.bottom_pins = [], []
        lows, highs = [], []
        for item, x in zip(self.items, self.places):
            if item[0] == "unit":
                self.draw_unit(x, item[1])
                lows.append((x - item[1].d_off, self.y_top - item[1].height))
                highs.append(x - item[1].d_off + item[1].w)
            else:
                self.drawing.box(self.cell, MET1, x - STUB / 2, self.bottom_edge, x + STUB / 2, self.top_edge)
                self.top_pins.append((x, item[1]))
                self.bottom_pins.append((x, item[1]))

        implant = PSDM if self.kind == "p" else NSDM
        self.drawing.box(self.cell, implant, min(x for x, _ in lows) - 0.125, min(y for _, y in lows) - 0.125,
                         max(highs) + 0.125, self.y_top + 0.125)
        self.draw_ring()
        return self.cell

    def draw_unit(self, x, unit):
        d, cell = self.drawing, self.cell
        left = x - unit.d_off
        top = self.y_top
        bottom = top - unit.height
        gate_top = top - END
        gate_bottom = gate_top - unit.l
        y_gate = (gate_top + gate_bottom) / 2
        x_gate = x + 2 * SLOT

        d.box(cell, DIFF, left, bottom, left + unit.w, top)
        d.box(cell, POLY, left - 0.13, gate_bottom, x + unit.reach(), gate_top)
        d.square(cell, LICON, x_gate, y_gate, 0.17)
        d.square(cell, LI, x_gate, y_gate, 0.33)
        d.square(cell, MCON, x_gate, y_gate, 0.17)
        d.square(cell, NPC, x_gate, y_gate, 0.37)
        d.box(cell, MET1, x_gate - 0.13, y_gate - 0.145, x_gate + 0.13, y_gate + 0.145)

        y_drain = top - 0.145
        y_source = bottom + 0.145
        for y in (y_drain, y_source):
            self.draw_contacts(x, left, unit.w, y)

        low = 0.0 if self.rail else self.bottom_edge
        if unit.dummy:
            d.box(cell, MET1, x - STUB / 2, low, x + STUB / 2, y_drain)
            d.box(cell, MET1, x_gate - STUB / 2, low, x_gate + STUB / 2, y_gate)
            if not self.rail:
                self.bottom_pins += [(x, unit.source), (x_gate, unit.source)]
            return
        d.box(cell, MET1, x - STUB / 2, y_drain, x + STUB / 2, self.top_edge)
        d.box(cell, MET1, x_gate - STUB / 2, y_gate, x_gate + STUB / 2, self.top_edge)
        d.box(cell, MET1, x - STUB / 2, low, x + STUB / 2, y_source)
        self.top_pins += [(x, unit.drain), (x_gate, unit.gate)]
        if not self.rail:
            self.bottom_pins.append((x, unit.source))

    def draw_contacts(self, x, left, width, y):
        """A row of licons across the diffusion, li over them, one mcon at the stub."""
        d, cell = self.drawing, self.cell
        count = max(1, int((width - 0.08 + 0.17) / 0.34 + 1e-6))
        span = count * 0.34 - 0.17
        start = left + (width - span) / 2
        for index in range(count):
            d.square(cell, LICON, start + 0.085 + index * 0.34, y, 0.17)
        d.box(cell, LI, start, y - 0.165, start + span, y + 0.165)
        d.square(cell, MCON, x, y, 0.17)
        d.box(cell, MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def draw_ring(self):
        d, cell = self.drawing, self.cell
        right, top = self.width, self.y_ring
        edges = [("bottom", 0.0, 0.0, right, 0.0), ("top", 0.0, top, right, top),
                 ("left", 0.0, 0.0, 0.0, top), ("right", right, 0.0, right, top)]
        implant = NSDM if self.kind == "p" else PSDM
        for side, x1, y1, x2, y2 in edges:
            d.box(cell, TAP, x1 - TAP_HALF, y1 - TAP_HALF, x2 + TAP_HALF, y2 + TAP_HALF)
            d.box(cell, implant, x1 - TAP_HALF - 0.125, y1 - TAP_HALF - 0.125,
                  x2 + TAP_HALF + 0.125, y2 + TAP_HALF + 0.125)
            d.box(cell, LI, x1 - 0.165, y1 - 0.165, x2 + 0.165, y2 + 0.165)
            metal = (side == "bottom" and self.rail) or (side in ("left", "right") and self.sides)
            if metal:
                d.box(cell, MET1, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

            # contacts stay 0.5 um clear of the corners, where two strips meet
            length = max(abs(x2 - x1), abs(y2 - y1)) - 1.0
            count = int(length // 0.51) + 1
            for index in range(count):
                t = (0.5 + index * 0.51 + (length - (count - 1) * 0.51) / 2) / (length + 1.0)
                x, y = x1 + (x2 - x1) * t, y1 + (y2 - y1) * t
                d.square(cell, LICON, x, y, 0.17)
                if metal:
                    d.square(cell, MCON, x, y, 0.17)
        if self.kind == "p":
            d.box(cell, NWELL, -TAP_HALF - 0.18, -TAP_HALF - 0.18, right + TAP_HALF + 0.18, top + TAP_HALF + 0.18)


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

def route_channel(drawing, top, below, above, y0, order, x_port=None, ports=()):
    """met2 tracks, one a net in the given order, between two rows' pins.

    below and above are (x, net) pins in the top cell; the lower row's stubs
    end at y0 and the upper row's at y0 plus the returned height. The tracks
    of ports run on to x_port.
    """
    nets = [net for net in order if any(n == net for _, n in below + above)]
    y_track = {net: y0 + TRACK_END + index * TRACK for index, net in enumerate(nets)}
    height = 2 * TRACK_END + (len(nets) - 1) * TRACK
    spans = {}
    for x, net in below + above:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in ports:
        spans[net] = (min(spans[net][0], x_port + 0.25), spans[net][1])
    for net, (low, high) in spans.items():
        y = y_track[net]
        drawing.box(top, MET2, low - 0.25, y - 0.07, max(high, low + 1.0) + 0.25, y + 0.07)
    for pins, edge in ((below, y0), (above, y0 + height)):
        for x, net in pins:
            y = y_track[net]
            drawing.box(top, MET1, x - STUB / 2, min(y, edge), x + STUB / 2, max(y, edge))
            drawing.box(top, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            drawing.box(top, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            drawing.square(top, VIA1, x, y, 0.15)
    return height, y_track


def label(drawing, top, layer, net, x1, y1, x2, y2):
    drawing.box(top, layer, x1, y1, x2, y2)
    top.shapes(drawing.layer(layer)).insert(db.Text(net, db.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

UNIT      = (1.0, 8.0)
MIRROR    = (2.5, 20.0)
SMALL     = (0.42, 0.5)

PMOS_NETS = {
    "XHP": ("H",  "VBP",  "VDDA"),
    "XHC": ("HR", "VBPC", "VDDA"),
    "XCC": ("C",  "VBPC", "VDDA"),
    "XCP": ("CR", "VBP",  "VDDA"),
}
MIRROR_NETS = {
    "XHR": ("HR", "HR", "VSSA"),
    "XHM": ("H",  "HR", "VSSA"),
    "XCR": ("CR", "CR", "VSSA"),
    "XCM": ("C",  "CR", "VSSA"),
}
DIODE_NETS = {
    "XHD": ("H",     "H", "VSSA"),
    "XHO": ("IHOT",  "H", "VSSA"),
    "XCD": ("C",     "C", "VSSA"),
    "XCO": ("ICOLD", "C", "VSSA"),
}

CHANNEL_A = ["EN", "ENB", "VBP", "VBPC", "IHOT", "ICOLD", "HR", "H", "C", "CR"]
CHANNEL_B = ["VSSA", "HR", "H", "C", "CR"]
PORTS_A   = ["EN", "VBP", "VBPC", "IHOT", "ICOLD"]


def group(shape, nets, sequence):
    return [item for name in sequence for item in units(*shape, nets[name], 1)]


def pmos_items():
    dummy = units(*UNIT, ("VDDA",) * 3, 1)
    hot = group(UNIT, PMOS_NETS, interleave("XHP", 10, "XHC", 14))
    cold = group(UNIT, PMOS_NETS, interleave("XCC", 8, "XCP", 8))
    return units(*SMALL, ("ENB", "EN", "VDDA"), 1) + dummy + hot + cold + dummy


def diode_items():
    dummy = units(*UNIT, ("VSSA",) * 3, 1)
    hot = group(UNIT, DIODE_NETS, ["XHD"] * 5 + ["XHO"] + ["XHD"] * 5)
    cold = group(UNIT, DIODE_NETS, ["XCD"] * 5 + ["XCO", "XCD", "XCO"] + ["XCD"] * 5)
    return ([("feed", "HR"), ("feed", "H")]
            + units(*SMALL, ("ENB", "EN", "VSSA"), 1) + units(*SMALL, ("H", "ENB", "VSSA"), 1)
            + dummy + hot + cold + dummy
            + units(*SMALL, ("C", "ENB", "VSSA"), 1) + [("feed", "C"), ("feed", "CR")])


def mirror_items():
    dummy = units(*MIRROR, ("VSSA",) * 3, 1)
    hot = group(MIRROR, MIRROR_NETS, ["XHR", "XHM"] * 4)
    cold = group(MIRROR, MIRROR_NETS, ["XCR", "XCM"] * 4)
    return dummy + hot + cold + dummy


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
# From the bottom: the current mirrors on the VSSA rail, channel B, the
# diodes and enable devices, channel A, and the PMOS array, flipped, under
# its VDDA rail. The two NMOS rings share their width, and met1 on their
# sides joins them to the rail.

def build(path):
    drawing = Drawing()
    top = drawing.layout.create_cell("curvature")

    mirror = Row(drawing, "mirror", "n", mirror_items(), parity=0, rail=True, sides=True)
    diode = Row(drawing, "diode", "n", diode_items(), parity=1, rail=False, sides=True)
    pmos = Row(drawing, "pmos", "p", pmos_items(), parity=0, rail=True)
    width = max(mirror.natural_width, diode.natural_width)
    mirror.draw(width)
    diode.draw(width)
    pmos.draw()

    # mirrors and channel B
    top.insert(db.CellInstArray(mirror.cell.cell_index(), db.Trans(0, 0)))
    y_b = mirror.top_edge
    sides = [(0.0, "VSSA"), (mirror.width, "VSSA")]
    below = [(x, net) for x, net in mirror.top_pins] + sides
    height_b, _ = route_channel(drawing, top, below, diode.bottom_pins, y_b, CHANNEL_B)
    y_diode = y_b + height_b - diode.bottom_edge
    top.insert(db.CellInstArray(diode.cell.cell_index(), db.Trans(0, dbu(y_diode))))
    for x in (0.0, mirror.width):
        drawing.box(top, MET1, x - 0.2, 0.0, x + 0.2, y_diode + diode.y_ring)

    # channel A and the PMOS array
    y_a = y_diode + diode.top_edge
    x_pmos = round((width - pmos.width) / 2 / (2 * SLOT)) * 2 * SLOT
    above = [(x_pmos + x, net) for x, net in pmos.top_pins]
    x_edge = min(0.0, x_pmos) - EDGE
    height_a, tracks = route_channel(drawing, top, diode.top_pins, above, y_a, CHANNEL_A, x_edge, PORTS_A)
    y_pmos = y_a + height_a + pmos.top_edge
    top.insert(db.CellInstArray(pmos.cell.cell_index(), db.Trans(db.Trans.M0, dbu(x_pmos), dbu(y_pmos))))

    # ports: the inputs and outputs on tracks run out to the left edge
    for net in PORTS_A:
        y = tracks[net]
        label(drawing, top, M2PIN, net, x_edge, y - 0.07, x_edge + 0.5, y + 0.07)
    label(drawing, top, M1PIN, "VSSA", width / 2 - 0.25, -0.2, width / 2 + 0.25, 0.2)
    label(drawing, top, M1PIN, "VDDA", x_pmos + pmos.width / 2 - 0.25, y_pmos - 0.2,
          x_pmos + pmos.width / 2 + 0.25, y_pmos + 0.2)

    drawing.layout.write(path)
    box = top.dbbox()
    print("curvature %.2f x %.2f um, area %.0f um2" % (box.width(), box.height(), box.width() * box.height()))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/curvature.gds")

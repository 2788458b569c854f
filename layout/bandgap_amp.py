# ----------------------------------------------------------------------------
# bandgap_amp.py  Drawn layout of the bandgap amplifier, sky130A
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import *  # noqa: E402,F401,F403

POLYRES = (66, 13)
RPM     = (86, 20)
M3PIN   = (70, 16)

# ----------------------------------------------------------------------------
# Pitches and rule values (um)
# ----------------------------------------------------------------------------

TAP_HALF   = 0.21     # half width of a tap ring strip
RING_GAP   = 0.64     # tap ring to diffusion
STRIP      = 0.34     # source or drain strip between two gates
STRIP_END  = 0.145    # diffusion past the centre of an end strip
SEG_GAP    = 0.6      # between two diffusions of a row
PAD_RISE   = 0.335    # diffusion edge to the gate contact
WIRE       = 0.23     # met1 stub and strip width
TRACK      = 0.56     # met2 track pitch
SPINE      = 0.9      # met3 spine pitch
GROUP_GAP  = 2.0      # between groups of one band
HEAD       = 2.08     # poly of a resistor head past the body
RES_GAP    = 0.48     # between two resistor strips
CAP_GAP    = 2.0
CAP_SIDE   = 28.0

PORTS = ["VDDA", "VSSA", "EN", "INP", "INN", "OUT"]


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------
# Each group is drawn in a cell of its own with its lower left corner at the
# origin. Its columns are (x, net, edge, layer): a met1 (layer 1) or met3
# (layer 3) stub that leaves the cell at its top or bottom edge for the
# tracks of the channel there.

class Group:
    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.columns = []
        self.width = 0.0
        self.height = 0.0

    def box(self, spec, x1, y1, x2, y2):
        self.drawing.box(self.cell, spec, x1, y1, x2, y2)

    def square(self, spec, x, y, size):
        self.drawing.square(self.cell, spec, x, y, size)


class MosRow(Group):
    """Diffusions side by side in one tap ring.

    A segment is (w, l, nets) with nets [strip, gate, strip, ..., strip].
    Gate contacts are on top and leave upward, strips leave downward.
    """

    def __init__(self, drawing, name, kind, segments):
        super().__init__(drawing, name)
        self.kind = kind
        ring_net = "VDDA" if kind == "p" else "VSSA"
        wmax = max(segment[0] for segment in segments)
        self.y_ring_low = 0.5
        self.y_diff = self.y_ring_low + TAP_HALF + RING_GAP
        self.y_ring_top = self.y_diff + wmax + PAD_RISE + 0.8
        self.height = self.y_ring_top + 0.5
        self.x_ring_left = 0.5
        self.columns.append((self.x_ring_left, ring_net, "bottom", 1))

        x = self.x_ring_left + TAP_HALF + RING_GAP + STRIP_END
        diffusions = []
        for width, length, nets in segments:
            x_start = x
            pitch = length + STRIP
            y_pad = self.y_diff + width + PAD_RISE
            for index, net in enumerate(nets):
                if index % 2 == 0:
                    x_strip = x_start + index // 2 * pitch
                    self.draw_strip(x_strip, width)
                    self.columns.append((x_strip, net, "bottom", 1))
                else:
                    x_gate = x_start + index // 2 * pitch + STRIP / 2 + length / 2
                    self.draw_gate(x_gate, width, length, y_pad)
                    self.columns.append((x_gate, net, "top", 1))
            x_end = x_start + (len(nets) // 2) * pitch
            diffusions.append((x_start - STRIP_END, x_end + STRIP_END))
            self.box(DIFF, x_start - STRIP_END, self.y_diff, x_end + STRIP_END, self.y_diff + width)
            self.box(NPC, x_start + STRIP / 2, y_pad - 0.185, x_end - STRIP / 2, y_pad + 0.185)
            x = x_end + 2 * STRIP_END + SEG_GAP

        left = diffusions[0][0]
        right = diffusions[-1][1]
        implant = PSDM if kind == "p" else NSDM
        self.box(implant, left - 0.125, self.y_diff - 0.125, right + 0.125, self.y_diff + wmax + 0.125)
        if kind == "nlvt":
            self.box(LVTN, left - 0.18, self.y_diff - 0.18, right + 0.18, self.y_diff + wmax + 0.18)
        self.x_ring_right = right + RING_GAP + TAP_HALF
        self.width = self.x_ring_right + 0.5
        self.draw_ring()

    def draw_strip(self, x, width):
        count = max(1, int((width - 0.12 + 0.17) // 0.34))
        span = count * 0.34 - 0.17
        y0 = self.y_diff + (width - span) / 2
        for index in range(count):
            self.square(LICON, x, y0 + 0.085 + index * 0.34, 0.17)
        self.box(LI, x - 0.085, y0 - 0.08, x + 0.085, y0 + span + 0.08)
        vias = max(1, int((span + 0.19) // 0.36))
        y_via = y0 + (span - (vias * 0.36 - 0.19)) / 2
        for index in range(vias):
            self.square(MCON, x, y_via + 0.085 + index * 0.36, 0.17)
        self.box(MET1, x - WIRE / 2, 0.0, x + WIRE / 2, y_via + vias * 0.36 - 0.19 + 0.06)

    def draw_gate(self, x, width, length, y_pad):
        self.box(POLY, x - length / 2, self.y_diff - 0.13, x + length / 2, y_pad + 0.165)
        self.square(LICON, x, y_pad, 0.17)
        self.square(LI, x, y_pad, 0.33)
        self.square(MCON, x, y_pad, 0.17)
        self.box(MET1, x - 0.13, y_pad - 0.145, x + 0.13, y_pad + 0.145)
        self.box(MET1, x - WIRE / 2, y_pad, x + WIRE / 2, self.height)

    def draw_ring(self):
        left, right = self.x_ring_left, self.x_ring_right
        low, top = self.y_ring_low, self.y_ring_top
        implant = NSDM if self.kind == "p" else PSDM
        for x1, y1, x2, y2 in ((left, low, right, low), (left, top, right, top),
                               (left, low, left, top), (right, low, right, top)):
            self.box(TAP, x1 - TAP_HALF, y1 - TAP_HALF, x2 + TAP_HALF, y2 + TAP_HALF)
            self.box(implant, x1 - TAP_HALF - 0.125, y1 - TAP_HALF - 0.125,
                     x2 + TAP_HALF + 0.125, y2 + TAP_HALF + 0.125)
            self.box(LI, x1 - 0.165, y1 - 0.165, x2 + 0.165, y2 + 0.165)
            # contacts stay 0.5 um clear of the corners, where two strips meet
            length = max(abs(x2 - x1), abs(y2 - y1)) - 1.0
            count = int(length // 0.51) + 1 if length > 0 else 0
            for index in range(count):
                t = (0.5 + index * 0.51 + (length - (count - 1) * 0.51) / 2) / (length + 1.0)
                self.square(LICON, x1 + (x2 - x1) * t, y1 + (y2 - y1) * t, 0.17)
        self.square(MCON, left, low, 0.17)
        self.box(MET1, left - 0.13, low - 0.145, left + 0.13, low + 0.145)
        self.box(MET1, left - WIRE / 2, 0.0, left + WIRE / 2, low)
        if self.kind == "p":
            self.box(NWELL, left - TAP_HALF - 0.18, low - TAP_HALF - 0.18,
                     right + TAP_HALF + 0.18, top + TAP_HALF + 0.18)


class ResistorArray(Group):
    """Horizontal res_high_po strips joined head to head into one string
    from first (lower left) to last, between two dummy strips with both
    heads on dummy_net.

    The kit's extraction adds 0.16 um to the body, which is the resistor
    marker less 0.08 um at each head, so the marker is drawn at exactly the
    segment length. Terminal heads leave at one edge over the heads of the
    other strips, which carry li only.
    """

    def __init__(self, drawing, name, width, length, first, last, segments, dummy_net, edge):
        super().__init__(drawing, name)
        pitch = width + RES_GAP
        body = 0.5 + 0.2 + HEAD
        y0 = 0.8
        count = segments + 2
        self.width = 2 * body + length
        self.height = 2 * y0 + count * pitch - RES_GAP

        # heads: (strip, end) -> net of a terminal head
        terminals = {(0, 0): dummy_net, (0, 1): dummy_net,
                     (count - 1, 0): dummy_net, (count - 1, 1): dummy_net,
                     (1, 0): first, (segments, segments % 2): last}
        for strip in range(count):
            y = y0 + strip * pitch
            self.box(POLY, body - HEAD, y, body + length + HEAD, y + width)
            self.box(POLYRES, body, y, body + length, y + width)
            slots = 1 if width < 1.0 else int((width - 0.16 + 0.52) // 0.71)
            for end, x_head in ((0, body - 2.0), (1, body + length)):
                for slot in range(slots):
                    y_slot = y + width / 2 + (slot - (slots - 1) / 2) * 0.71
                    self.box(LICON, x_head, y_slot - 0.095, x_head + 2.0, y_slot + 0.095)
                x_li = body - HEAD if end == 0 else body + length - 0.08
                self.box(LI, x_li, y, x_li + HEAD + 0.08, y + width)

        # joints between the segments of the string
        for strip in range(1, segments):
            x_li = body + length - 0.08 if strip % 2 == 1 else body - HEAD
            y = y0 + strip * pitch
            self.box(LI, x_li, y, x_li + HEAD + 0.08, y + pitch + width)

        # terminal heads; stubs at one end take separate slots
        order = sorted(terminals, key=lambda key: key[0], reverse=(edge == "top"))
        used = {0: 0, 1: 0}
        for strip, end in order:
            slot = used[end]
            used[end] += 1
            x = body - 1.75 + 0.5 * slot if end == 0 else body + length + 1.75 - 0.5 * slot
            y = y0 + strip * pitch
            vias = max(1, int((width - 0.1 + 0.19) // 0.36))
            y_via = y + (width - (vias * 0.36 - 0.19)) / 2
            for index in range(vias):
                self.square(MCON, x, y_via + 0.085 + index * 0.36, 0.17)
            y_low, y_high = y_via - 0.06, y_via + vias * 0.36 - 0.19 + 0.06
            if edge == "top":
                self.box(MET1, x - WIRE / 2, y_low, x + WIRE / 2, self.height)
            else:
                self.box(MET1, x - WIRE / 2, 0.0, x + WIRE / 2, y_high)
            self.columns.append((x, terminals[(strip, end)], edge, 1))

        top = y0 + count * pitch - RES_GAP
        x1, x2 = body - HEAD, body + length + HEAD
        self.box(PSDM, x1 - 0.11, y0 - 0.11, x2 + 0.11, top + 0.11)
        self.box(NPC, x1 - 0.095, y0 - 0.095, x2 + 0.095, top + 0.095)
        self.box(RPM, x1 - 0.2, y0 - 0.2, x2 + 0.2, top + 0.2)


class MimArray(Group):
    """cap_mim_m3_1 units in a grid over one met3 plate; the top plates are
    joined by a met4 bus below the grid. Both nets leave at the bottom."""

    def __init__(self, drawing, name, side, columns, rows, top_net, bottom_net):
        super().__init__(drawing, name)
        pitch = side + CAP_GAP
        x0, y_bus = 1.7, 0.5
        y0 = y_bus + 1.0 + 2.0 + 0.5
        width = columns * pitch - CAP_GAP
        for row in range(rows):
            for column in range(columns):
                mim_unit(drawing, self.cell, x0 + column * pitch, y0 + row * pitch, side)
        self.box(MET3, x0 - 1.2, y0 - 0.5, x0 + width + 1.2, y0 + rows * pitch - CAP_GAP + 0.5)
        middles = [x0 + column * pitch + side / 2 for column in range(columns)]
        for middle in middles:
            self.box(MET4, middle - CAP_STRAP / 2, y_bus, middle + CAP_STRAP / 2, y0 + rows * pitch - CAP_GAP)
        self.box(MET4, middles[0] - CAP_STRAP / 2, y_bus, middles[-1] + CAP_STRAP / 2, y_bus + 1.0)

        # top plate down through a met3 island, bottom plate by a met3 stub
        x_top = middles[0]
        for dx in (-0.3, 0.3):
            self.square(VIA3, x_top + dx, y_bus + 0.5, 0.2)
        self.box(MET3, x_top - 0.5, y_bus, x_top + 0.5, y_bus + 1.0)
        self.box(MET3, x_top - 0.2, 0.0, x_top + 0.2, y_bus + 1.0)
        x_bottom = x0 + side + CAP_GAP / 2 if columns > 1 else x0 + side - 1.0
        self.box(MET3, x_bottom - 0.2, 0.0, x_bottom + 0.2, y0)
        self.columns += [(x_top, top_net, "bottom", 3), (x_bottom, bottom_net, "bottom", 3)]
        self.width = x0 + width + 1.7
        self.height = y0 + rows * pitch - CAP_GAP + 1.0


# ----------------------------------------------------------------------------
# Bands, channels and spines
# ----------------------------------------------------------------------------
# Groups are placed in bands from the bottom up. Between two bands lies a
# channel of met2 tracks: the lower part takes the stubs that rise from the
# band below, the upper part those that drop from the band above, so stubs
# never meet. A net with tracks in more than one part, and every port, gets
# a met3 spine at the left, which its tracks reach.

def assemble(drawing, top, bands, ports):
    placed = []
    parts = []
    for band in bands:
        row = []
        x = 0.0
        for group in band:
            row.append([group, x, 0.0])
            x += group.width + GROUP_GAP
        placed.append(row)

    for index in range(len(bands) + 1):
        lower = [(x + c[0], c[1], c[3], group) for group, x, _ in placed[index - 1] for c in group.columns
                 if c[2] == "top"] if index > 0 else []
        upper = [(x + c[0], c[1], c[3], group) for group, x, _ in placed[index] for c in group.columns
                 if c[2] == "bottom"] if index < len(bands) else []
        parts.append((lower, upper))

    track_count = {}
    for lower, upper in parts:
        for part in (lower, upper):
            for net in {c[1] for c in part}:
                track_count[net] = track_count.get(net, 0) + 1
    spined = ports + sorted(net for net, count in track_count.items() if count > 1 and net not in ports)
    spine_x = {net: 0.6 + index * SPINE for index, net in enumerate(spined)}
    x_shift = 0.6 + len(spined) * SPINE + 0.6

    # vertical placement
    y = 0.0
    tracks = []
    for index, (lower, upper) in enumerate(parts):
        lower_nets = sorted({c[1] for c in lower})
        upper_nets = sorted({c[1] for c in upper})
        count = len(lower_nets) + len(upper_nets)
        y_track = {}
        for k, net in enumerate(lower_nets):
            y_track[("lower", net)] = y + 0.6 + k * TRACK
        for k, net in enumerate(upper_nets):
            y_track[("upper", net)] = y + 0.6 + (len(lower_nets) + k) * TRACK
        tracks.append(y_track)
        if index == 0 and count == 0:
            height = 0.0
        else:
            height = 1.2 + max(count - 1, 0) * TRACK
        y += height
        if index < len(bands):
            for item in placed[index]:
                item[1] += x_shift
                item[2] = y
            y += max(group.height for group in bands[index])
    y_top = y

    for row in placed:
        for group, x, y_group in row:
            top.insert(db.CellInstArray(group.cell.cell_index(), db.Trans(db.Vector(dbu(x), dbu(y_group)))))

    # stubs and tracks
    spine_span = {}
    for index, (lower, upper) in enumerate(parts):
        for side, part in (("lower", lower), ("upper", upper)):
            spans = {}
            for x, net, layer, group in part:
                x += x_shift
                y_track = tracks[index][(side, net)]
                if side == "lower":
                    edge = [item[2] for item in placed[index - 1] if item[0] is group][0] + group.height
                else:
                    edge = [item[2] for item in placed[index] if item[0] is group][0]
                if layer == 1:
                    drawing.box(top, MET1, x - WIRE / 2, y_track, x + WIRE / 2, edge)
                    drawing.box(top, MET1, x - 0.13, y_track - 0.16, x + 0.13, y_track + 0.16)
                    drawing.box(top, MET2, x - 0.16, y_track - 0.13, x + 0.16, y_track + 0.13)
                    drawing.square(top, VIA1, x, y_track, 0.15)
                else:
                    drawing.box(top, MET3, x - 0.2, y_track - 0.2, x + 0.2, edge)
                    drawing.box(top, MET3, x - 0.23, y_track - 0.23, x + 0.23, y_track + 0.23)
                    drawing.box(top, MET2, x - 0.23, y_track - 0.23, x + 0.23, y_track + 0.23)
                    drawing.square(top, VIA2, x, y_track, 0.2)
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            for net, (low, high) in spans.items():
                y_track = tracks[index][(side, net)]
                if net in spine_x:
                    low = spine_x[net]
                    drawing.square(top, VIA2, low, y_track, 0.2)
                    drawing.box(top, MET2, low - 0.23, y_track - 0.23, low + 0.23, y_track + 0.23)
                    lowest, highest = spine_span.get(net, (y_track, y_track))
                    spine_span[net] = (min(lowest, y_track), max(highest, y_track))
                drawing.box(top, MET2, low - 0.2, y_track - 0.1, max(high, low + 0.3) + 0.2, y_track + 0.1)

    for net, (lowest, highest) in spine_span.items():
        x = spine_x[net]
        if net in ports:
            highest = y_top
        drawing.box(top, MET3, x - 0.2, lowest - 0.23, x + 0.2, highest + 0.23)

    # port labels at the top ends of their spines
    for net in ports:
        x = spine_x[net]
        drawing.box(top, M3PIN, x - 0.2, y_top - 0.37, x + 0.2, y_top + 0.23)
        top.shapes(drawing.layer(M3PIN)).insert(db.Text(net, db.Trans(dbu(x), dbu(y_top - 0.07))))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Every terminal of a dummy is on the rail of its row, so that LVS drops it.

def dummy(width, length, rail):
    return (width, length, [rail, rail, rail])


def build(path):
    drawing = Drawing()
    top = drawing.layout.create_cell("bandgap_amp")

    # tail, output sink and bias: XM6, XMT, XM6 on each side of XMB2
    left = ["VSSA", "NB", "OUT", "NB", "VSSA", "NB", "TAIL", "NB", "VSSA", "NB", "OUT", "NB", "VSSA"]
    sink = MosRow(drawing, "sink", "n", [
        dummy(4, 4, "VSSA"),
        (4, 4, left + ["NB", "NB"]),
        (4, 4, left),
        dummy(4, 4, "VSSA"),
        (0.42, 0.5, ["ENB", "EN", "VSSA", "ENB", "ENI"]),
        (1, 0.5, ["VSSA", "ENB", "NB"]),
    ])

    # input pair, ABBA ABBA with A = XM1 (INN) and B = XM2 (INP)
    half = ["D1", "INN", "TAIL", "INP", "V1", "INP", "TAIL", "INN"]
    pair = MosRow(drawing, "pair", "nlvt", [
        dummy(6, 8, "VSSA"),
        (6, 8, half + half + ["D1"]),
        dummy(6, 8, "VSSA"),
    ])

    # load and output stage: XM5 halves around XM3 and XM4, which mirror each
    # other about the centre
    output = ["VDDA", "V1", "OUT", "V1"] * 5 + ["VDDA"]
    load = ["D1", "D1", "VDDA", "D1", "V1", "D1", "VDDA", "D1", "D1", "D1", "VDDA", "D1", "V1", "D1",
            "VDDA", "D1", "D1", "D1", "VDDA", "D1", "V1"]
    pmos = MosRow(drawing, "load", "p", [
        dummy(6, 5, "VDDA"),
        (6, 5, output),
        (6, 5, load),
        (6, 5, output),
        dummy(6, 5, "VDDA"),
        (0.42, 0.5, ["ENB", "EN", "VDDA", "ENB", "ENI"]),
        (1, 0.5, ["OUT", "ENI", "VDDA", "ENI", "V1"]),
        (1, 0.5, ["VDDA", "ENB", "RT"]),
    ])

    bias = ResistorArray(drawing, "rb", 0.35, 224, "RT", "NB", 10, "VSSA", "top")
    zero = ResistorArray(drawing, "rz", 1.41, 59, "V1", "CZ", 3, "VSSA", "bottom")
    miller = MimArray(drawing, "cc", CAP_SIDE, 4, 1, "CZ", "OUT")

    assemble(drawing, top, [[bias], [sink, pair], [pmos], [miller, zero]], PORTS)

    top.flatten(-1, True)
    drawing.layout.write(path)
    box = top.dbbox()
    print("bandgap_amp %.2f x %.2f um" % (box.width(), box.height()))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bandgap_amp.gds")

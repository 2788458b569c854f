# ----------------------------------------------------------------------------
# relax_core.py  Drawn layout of the relaxation core, sky130A
# ----------------------------------------------------------------------------

import sys

from primitives import *  # noqa: F401,F403

# ----------------------------------------------------------------------------
# Pitches and rule values (um)
# ----------------------------------------------------------------------------

PITCH      = 0.84     # column pitch; NMOS columns sit half a pitch over
STUB       = 0.14     # met1 stub width
PAD        = 0.26     # met1 pad on a contact or via
TRACK      = 0.42     # met2 track pitch
TIER_GAP   = 1.0      # between the analog PMOS row and the logic NMOS row
WMAX       = 3.0      # widest analog finger, sets the gate contact line
WMAX_LOGIC = 3.36     # widest logic finger
Y_DIFF     = 1.35     # diffusion edge, from the channel side of a group
Y_RING_LOW = 0.50     # tap ring on the channel side

CAP_GAP    = 2.0
BUS_GAP    = 2.5      # from a unit to the bus of the other capacitor
CAP_ORDER  = "DABBABAABD"   # A is XC1 (ISUM1), B is XC2 (ISUM2), D a dummy on VSSA

PORTS = ["VDDA", "VSSA", "EN", "VBP", "VTH", "ISUM1", "ISUM2", "PH1", "PH2", "CLK_OUT"]
PROBED = ["Q1", "Q2", "SW1", "SW2"]


# ----------------------------------------------------------------------------
# Device list
# ----------------------------------------------------------------------------
# Each device is (name, type, drain, gate, source, w, l, fingers), in the
# order of the schematic, with w the total over all fingers. Bodies are VSSA
# for n and nlvt, VDDA for p.

INV = [
    ("XN", "n", "Y", "A", "VSSA", 0.42, 0.15, 1),
    ("XP", "p", "Y", "A", "VDDA", 0.84, 0.15, 1),
]
INV2 = [
    ("XN", "n", "Y", "A", "VSSA", 0.84, 0.15, 1),
    ("XP", "p", "Y", "A", "VDDA", 2.52, 0.15, 1),
]
NAND2 = [
    ("XNA", "n", "Y",  "A", "NM",   0.84, 0.15, 1),
    ("XNB", "n", "NM", "B", "VSSA", 0.84, 0.15, 1),
    ("XPA", "p", "Y",  "A", "VDDA", 0.84, 0.15, 1),
    ("XPB", "p", "Y",  "B", "VDDA", 0.84, 0.15, 1),
]
NAND2_SET = [
    ("XNA", "n", "Y",  "A", "NM",   0.84, 0.15, 1),
    ("XNB", "n", "NM", "B", "VSSA", 0.84, 0.15, 1),
    ("XPA", "p", "Y",  "A", "VDDA", 2.52, 0.15, 1),
    ("XPB", "p", "Y",  "B", "VDDA", 0.84, 0.15, 1),
]
NAND3_SET = [
    ("XNA", "n", "Y",  "A", "NA",   1.26, 0.15, 1),
    ("XNB", "n", "NA", "B", "NB",   1.26, 0.15, 1),
    ("XNC", "n", "NB", "C", "VSSA", 1.26, 0.15, 1),
    ("XPA", "p", "Y",  "A", "VDDA", 0.84, 0.15, 1),
    ("XPB", "p", "Y",  "B", "VDDA", 2.52, 0.15, 1),
    ("XPC", "p", "Y",  "C", "VDDA", 0.84, 0.15, 1),
]
AOI21 = [
    ("XNA", "n", "Y",  "A1", "NM",   0.84, 0.15, 1),
    ("XNC", "n", "NM", "A2", "VSSA", 0.84, 0.15, 1),
    ("XNB", "n", "Y",  "B",  "VSSA", 0.42, 0.15, 1),
    ("XPA", "p", "PM", "A1", "VDDA", 1.68, 0.15, 1),
    ("XPC", "p", "PM", "A2", "VDDA", 1.68, 0.15, 1),
    ("XPB", "p", "Y",  "B",  "PM",   1.68, 0.15, 1),
]
OAI21 = [
    ("XNA", "n", "Y",  "A1", "NM",   1.26, 0.15, 1),
    ("XNC", "n", "Y",  "A2", "NM",   1.26, 0.15, 1),
    ("XNB", "n", "NM", "B",  "VSSA", 1.26, 0.15, 1),
    ("XPA", "p", "PM", "A1", "VDDA", 0.84, 0.15, 1),
    ("XPC", "p", "Y",  "A2", "PM",   0.84, 0.15, 1),
    ("XPB", "p", "Y",  "B",  "VDDA", 0.84, 0.15, 1),
]
AOI22 = [
    ("XNA", "n", "Y",  "A1", "NA",   1.26, 0.15, 1),
    ("XNC", "n", "NA", "A2", "VSSA", 1.26, 0.15, 1),
    ("XNB", "n", "Y",  "B1", "NB",   1.26, 0.15, 1),
    ("XND", "n", "NB", "B2", "VSSA", 1.26, 0.15, 1),
    ("XPA", "p", "PM", "A1", "VDDA", 3.36, 0.15, 1),
    ("XPC", "p", "PM", "A2", "VDDA", 0.84, 0.15, 1),
    ("XPB", "p", "Y",  "B1", "PM",   3.36, 0.15, 1),
    ("XPD", "p", "Y",  "B2", "PM",   0.84, 0.15, 1),
]
SR_LATCH = [
    ("XPQA", "p", "Q",  "SN", "VDDA", 0.84, 0.15, 1),
    ("XPQB", "p", "Q",  "QB", "VDDA", 0.84, 0.15, 1),
    ("XNQA", "n", "Q",  "SN", "NQ",   0.84, 0.15, 1),
    ("XNQB", "n", "NQ", "QB", "VSSA", 0.84, 0.15, 1),
    ("XPBA", "p", "QB", "RN", "VDDA", 0.84, 0.15, 1),
    ("XPBB", "p", "QB", "Q",  "VDDA", 0.84, 0.15, 1),
    ("XNBA", "n", "QB", "RN", "NB",   0.84, 0.15, 1),
    ("XNBB", "n", "NB", "Q",  "VSSA", 0.84, 0.15, 1),
]

# Gates of relax_core: (instance, gate, pins in the subcircuit's order)
GATE_PINS = {
    "INV": (INV, ["A", "Y"]),
    "INV2": (INV2, ["A", "Y"]),
    "NAND2": (NAND2, ["A", "B", "Y"]),
    "NAND2_SET": (NAND2_SET, ["A", "B", "Y"]),
    "NAND3_SET": (NAND3_SET, ["A", "B", "C", "Y"]),
    "AOI21": (AOI21, ["A1", "A2", "B", "Y"]),
    "OAI21": (OAI21, ["A1", "A2", "B", "Y"]),
    "AOI22": (AOI22, ["A1", "A2", "B1", "B2", "Y"]),
    "SR_LATCH": (SR_LATCH, ["SN", "RN", "Q", "QB"]),
}
# In placement order. XGR sits beside the latch to keep C1N and C2N short.
LOGIC = [
    ("XIEN",   "INV",        ["EN", "ENB"]),
    ("XGS",    "AOI21",      ["C1", "C2", "ENB", "GSN"]),
    ("XGL",    "SR_LATCH",   ["GSN", "GRN", "H", "HB"]),
    ("XIH",    "INV",        ["H", "HN"]),
    ("XIHD1",  "INV",        ["HN", "HX"]),
    ("XIHD2",  "INV",        ["HX", "HD"]),
    ("XGR",    "NAND2",      ["C1N", "C2N", "GRN"]),
    ("XL2",    "NAND2_SET",  ["C1N", "Q1", "Q2"]),
    ("XL1",    "NAND3_SET",  ["Q2", "C2N", "HN", "Q1"]),
    ("XIQ1",   "INV2",       ["Q1", "Q1N"]),
    ("XIQ2",   "INV2",       ["Q2", "Q2N"]),
    ("XSW1",   "OAI21",      ["Q1", "PH1", "HN", "SW1"]),
    ("XSW2",   "OAI21",      ["Q2", "PH2", "HN", "SW2"]),
    ("XPH1",   "AOI22",      ["SW1", "HD", "Q1N", "PH2", "PH1"]),
    ("XPH2",   "AOI22",      ["SW2", "HD", "Q2N", "PH1", "PH2"]),
]

# Output buffer, one (n, p) pair for each stage
BUFFER = [
    ("XB1N", "n", "CKA",     "Q1N", "VSSA", 0.84, 0.15, 1),
    ("XB1P", "p", "CKA",     "Q1N", "VDDA", 1.68, 0.15, 1),
    ("XB2N", "n", "CLK_OUT", "CKA", "VSSA", 3.0,  0.15, 2),
    ("XB2P", "p", "CLK_OUT", "CKA", "VDDA", 6.0,  0.15, 4),
    ("XBDN", "n", "CKD",     "Q2N", "VSSA", 0.84, 0.15, 1),
    ("XBDP", "p", "CKD",     "Q2N", "VDDA", 1.68, 0.15, 1),
]

# Comparator, in the nets of the first one; the second is its mirror image.
# The input pair is one interdigitated row, ABBA, with a dummy at each end.
# Every terminal of a dummy is on node A, so that LVS drops it.
COMPARATOR_PAIR = ("nlvt", 3.0, 0.5,
                   ["A", "A", "A", "INP", "TAIL", "INM", "D", "INM", "TAIL", "INP", "A", "A", "A"])
COMPARATOR_N = [
    ("XMT",  "n", "TAIL", "VBN",  "VSSA", 6.0,  1.0,  3),
    ("XM7",  "n", "E",    "E",    "VSSA", 1.0,  0.5,  1),
    ("XM8",  "n", "B",    "E",    "VSSA", 1.0,  0.5,  1),
    ("XM9",  "n", "OUTN", "B",    "VSSA", 1.68, 0.15, 1),
    ("XOFF", "n", "B",    "ENB",  "VSSA", 0.42, 0.15, 1),
]
COMPARATOR_P = [
    ("XM3",  "p", "A",    "A",    "VDDA", 1.0,  0.5,  1),
    ("XM4",  "p", "D",    "D",    "VDDA", 1.0,  0.5,  1),
    ("XM5",  "p", "B",    "A",    "VDDA", 2.0,  0.5,  1),
    ("XM6",  "p", "E",    "D",    "VDDA", 2.0,  0.5,  1),
    ("XM10", "p", "OUTN", "B",    "VDDA", 0.42, 0.15, 1),
]
# Reset switch and output inverter of each ramp (XR1, XIC1)
RAMP_N = [
    ("XR",   "n", "ISUM", "SW",  "VSSA", 1.0,  0.15, 1),
    ("XICN", "n", "C",    "CN",  "VSSA", 0.42, 0.15, 1),
]
RAMP_P = [
    ("XICP", "p", "C",    "CN",  "VDDA", 0.84, 0.15, 1),
]
HALF_NETS = [
    {"INP": "ISUM1", "INM": "VTH", "OUTN": "C1N", "ISUM": "ISUM1", "SW": "SW1", "C": "C1", "CN": "C1N",
     "A": "XCMP1_A", "D": "XCMP1_D", "B": "XCMP1_B", "E": "XCMP1_E", "TAIL": "XCMP1_TAIL"},
    {"INP": "ISUM2", "INM": "VTH", "OUTN": "C2N", "ISUM": "ISUM2", "SW": "SW2", "C": "C2", "CN": "C2N",
     "A": "XCMP2_A", "D": "XCMP2_D", "B": "XCMP2_B", "E": "XCMP2_E", "TAIL": "XCMP2_TAIL"},
]

BIAS_N = [
    ("XNB",   "n", "VBN", "VBN", "VSSA", 2.0,  1.0,  1),
    ("XNOFF", "n", "VBN", "ENB", "VSSA", 0.42, 0.15, 1),
]
BIAS_P = [
    ("XPB",   "p", "VBN", "VBP", "VDDA", 8.0,  1.0,  4),
]

# Nets of the two comparators that share one track each
SHARED_TRACKS = [("ISUM1", "ISUM2")] + [
    ("XCMP1_" + node, "XCMP2_" + node) for node in ("A", "D", "B", "E", "TAIL")]


# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------
# A segment is one diffusion: (type, w, l, [sd, gate, sd, gate, ..., sd]).
# Devices that share a diffusion net, width and length are joined end to end.

def fingers(device):
    name, kind, drain, gate, source, width, length, count = device
    nets = [drain]
    for index in range(count):
        nets += [gate, source if index % 2 == 0 else drain]
    return kind, round(width / count, 3), length, nets


def join_segments(devices):
    segments = []
    for device in devices:
        kind, width, length, nets = fingers(device)
        if segments:
            last = segments[-1]
            if last[0] == kind and last[1] == width and last[2] == length:
                if last[3][-1] == nets[0]:
                    last[3].extend(nets[1:])
                    continue
                if last[3][-1] == nets[-1]:
                    last[3].extend(list(reversed(nets))[1:])
                    continue
        segments.append([kind, width, length, nets])
    return segments


def rename(devices, nets):
    return [(d[0], d[1], nets.get(d[2], d[2]), nets.get(d[3], d[3]), nets.get(d[4], d[4])) + tuple(d[5:])
            for d in devices]


def logic_items(feeds):
    """Segments of the gates and the buffer, each gate's n and p parts in line.

    feeds lists (column, net) of the stubs that pass through the NMOS row to
    the analog tier below; no gate is split by one.
    """
    gates = []
    for name, gate, pins in LOGIC:
        table, order = GATE_PINS[gate]
        nets = {"VDDA": "VDDA", "VSSA": "VSSA"}
        nets.update(dict(zip(order, pins)))
        local = {net: nets.get(net, name + "_" + net) for device in table for net in device[2:5]}
        gates.append(rename(table, local))
    gates += [BUFFER[index:index + 2] for index in range(0, len(BUFFER), 2)]

    feeds = sorted(feeds)
    n_items, p_items = [], []
    column = 0
    for devices in gates + [[]]:
        n_segments = join_segments([d for d in devices if d[1] == "n"])
        p_segments = join_segments([d for d in devices if d[1] == "p"])
        n_count = sum(len(segment[3]) for segment in n_segments)
        p_count = sum(len(segment[3]) for segment in p_segments)
        count = max(n_count, p_count)
        while feeds and (feeds[0][0] < column + count or not devices):
            feed_column, net = feeds.pop(0)
            if feed_column < column:
                raise ValueError("feed %s falls inside a gate" % net)
            n_items += [("space",)] * (feed_column - column) + [("feed", net)]
            p_items += [("space",)] * (feed_column - column + 1)
            column = feed_column + 1
        n_items += n_segments + [("space",)] * (count - n_count)
        p_items += p_segments + [("space",)] * (count - p_count)
        column += count
    return n_items, p_items


def item_columns(items):
    return sum(len(item[3]) if item[0] not in ("space", "feed") else 1 for item in items)


def tie_runs(nets):
    """Runs of one net over adjacent strips and gates, as (first, last) index."""
    runs = []
    first = 0
    for index in range(1, len(nets) + 1):
        if index == len(nets) or nets[index] != nets[first]:
            if index - 1 > first:
                runs.append((first, index - 1))
            first = index
    return runs


def tied_columns(nets):
    """Columns of a run that need no stub: all but its strip nearest the middle."""
    tied = set()
    middle = (len(nets) - 1) / 2
    for first, last in tie_runs(nets):
        strips = [index for index in range(first, last + 1) if index % 2 == 0]
        keep = min(strips, key=lambda index: abs(index - middle))
        tied.update(index for index in range(first, last + 1) if index != keep)
    return tied


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------
# A group is a cell of segments inside one tap ring, drawn with the channel
# below it. Every terminal that leaves the group does so on a met1 stub at a
# column, listed as (x, net, feed); column 0 is the ring's own. A feed is a
# stub through the whole group, for the MIM array behind it.

class Group:
    def __init__(self, drawing, name, kind, items, parity=None, wmax=WMAX):
        self.wmax = wmax
        self.y_pad = Y_DIFF + wmax + 0.335
        self.y_ring_top = self.y_pad + 0.80
        self.height = self.y_ring_top + 0.60
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.kind = kind
        self.columns = []
        ring_net = "VDDA" if kind == "p" else "VSSA"
        self.columns.append((0.0, ring_net, False))

        x = 2 * PITCH
        diffusion_boxes = []
        pad_range = [None, None]
        for item in items:
            if item[0] == "space":
                x += PITCH
                continue
            if item[0] == "feed":
                self.columns.append((x, item[1], True))
                self.draw_feed(x)
                x += PITCH
                continue
            seg_kind, width, length, nets = item
            x_start = x
            tied = tied_columns(nets)
            for index, net in enumerate(nets):
                if index % 2 == 0:
                    self.draw_sd(x, width, index not in tied)
                else:
                    self.draw_gate(x, width, length, index not in tied)
                    pad_range[0] = x if pad_range[0] is None else min(pad_range[0], x)
                    pad_range[1] = x
                if index not in tied:
                    self.columns.append((x, net, False))
                x += PITCH
            for first, last in tie_runs(nets):
                strips = [x_start + index * PITCH for index in range(first, last + 1) if index % 2 == 0]
                self.draw_tie(x_start + first * PITCH, x_start + last * PITCH, strips, width)
            x_end = x - PITCH
            diffusion_boxes.append((x_start - 0.145, x_end + 0.145, width, seg_kind))
            self.drawing.box(self.cell, DIFF, x_start - 0.145, Y_DIFF, x_end + 0.145, Y_DIFF + width)

        slots = int(round(x / PITCH)) + 1
        if parity is not None:
            slots += (slots - parity) % 2
        self.width = slots * PITCH

        if diffusion_boxes:
            left = min(b[0] for b in diffusion_boxes)
            right = max(b[1] for b in diffusion_boxes)
            implant = PSDM if kind == "p" else NSDM
            self.drawing.box(self.cell, implant, left - 0.125, Y_DIFF - 0.125, right + 0.125, Y_DIFF + self.wmax + 0.125)
            if any(b[3] == "nlvt" for b in diffusion_boxes):
                self.drawing.box(self.cell, LVTN, left - 0.18, Y_DIFF - 0.18, right + 0.18, Y_DIFF + self.wmax + 0.18)
        if pad_range[0] is not None:
            self.drawing.box(self.cell, NPC, pad_range[0] - 0.4, self.y_pad - 0.185, pad_range[1] + 0.4,
                             self.y_pad + 0.185)
        self.draw_ring()

    def draw_sd(self, x, width, stub=True):
        d, cell = self.drawing, self.cell
        count = max(1, int((width - 0.12 + 0.17) // 0.34))
        span = count * 0.17 + (count - 1) * 0.17
        y0 = Y_DIFF + (width - span) / 2
        for index in range(count):
            d.box(cell, LICON, x - 0.085, y0 + index * 0.34, x + 0.085, y0 + index * 0.34 + 0.17)
        d.box(cell, LI, x - 0.085, y0 - 0.08, x + 0.085, y0 + span + 0.08)
        if stub:
            d.box(cell, MCON, x - 0.085, y0, x + 0.085, y0 + 0.17)
            d.box(cell, MET1, x - PAD / 2, y0 - 0.06, x + PAD / 2, y0 + 0.17 + 0.06)
            d.box(cell, MET1, x - STUB / 2, 0.0, x + STUB / 2, y0 + 0.17 + 0.06)

    def draw_gate(self, x, width, length, stub=True):
        d, cell = self.drawing, self.cell
        d.box(cell, POLY, x - length / 2, Y_DIFF - 0.13, x + length / 2, self.y_pad)
        half = max(0.165, length / 2)
        d.box(cell, POLY, x - half, self.y_pad - 0.165, x + half, self.y_pad + 0.165)
        d.square(cell, LICON, x, self.y_pad, 0.17)
        d.square(cell, LI, x, self.y_pad, 0.33)
        if stub:
            d.square(cell, MCON, x, self.y_pad, 0.17)
            d.box(cell, MET1, x - PAD / 2, self.y_pad - 0.145, x + PAD / 2, self.y_pad + 0.145)
            d.box(cell, MET1, x - STUB / 2, 0.0, x + STUB / 2, self.y_pad + 0.145)

    def draw_tie(self, x_first, x_last, strips, width):
        """li from the diffusion strips of a run up to its gate contacts."""
        d, cell = self.drawing, self.cell
        d.box(cell, LI, x_first - 0.085, self.y_pad - 0.085, x_last + 0.085, self.y_pad + 0.085)
        for x in strips:
            d.box(cell, LI, x - 0.085, Y_DIFF + width - 0.3, x + 0.085, self.y_pad)

    def draw_feed(self, x):
        self.drawing.box(self.cell, MET1, x - STUB / 2, 0.0, x + STUB / 2, self.height)

    def draw_ring(self):
        d, cell = self.drawing, self.cell
        right = self.width
        tap_half = 0.21
        outline = [
            (0.0, Y_RING_LOW, right, Y_RING_LOW),
            (0.0, self.y_ring_top, right, self.y_ring_top),
            (0.0, Y_RING_LOW, 0.0, self.y_ring_top),
            (right, Y_RING_LOW, right, self.y_ring_top),
        ]
        implant = NSDM if self.kind == "p" else PSDM
        for x1, y1, x2, y2 in outline:
            d.box(cell, TAP, x1 - tap_half, y1 - tap_half, x2 + tap_half, y2 + tap_half)
            d.box(cell, implant, x1 - tap_half - 0.125, y1 - tap_half - 0.125,
                  x2 + tap_half + 0.125, y2 + tap_half + 0.125)
            d.box(cell, LI, x1 - 0.165, y1 - 0.165, x2 + 0.165, y2 + 0.165)
            # contacts stay 0.5 um clear of the corners, where two strips meet
            length = max(abs(x2 - x1), abs(y2 - y1)) - 1.0
            count = int(length // 0.51) + 1 if length > 0 else 0
            for index in range(count):
                t = (0.5 + index * 0.51 + (length - (count - 1) * 0.51) / 2) / (length + 1.0)
                d.square(cell, LICON, x1 + (x2 - x1) * t, y1 + (y2 - y1) * t, 0.17)
        d.square(cell, MCON, 0.0, Y_RING_LOW, 0.17)
        d.box(cell, MET1, -PAD / 2, Y_RING_LOW - 0.145, PAD / 2, Y_RING_LOW + 0.145)
        d.box(cell, MET1, -STUB / 2, 0.0, STUB / 2, Y_RING_LOW + 0.145)
        if self.kind == "p":
            d.box(cell, NWELL, -tap_half - 0.18, Y_RING_LOW - tap_half - 0.18,
                  right + tap_half + 0.18, self.y_ring_top + tap_half + 0.18)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# The PMOS row lies above the channel and the NMOS row, flipped, below it.
# NMOS columns sit half a pitch off the PMOS ones, so the stubs of the two
# rows pass each other in the channel and never meet.

class Row:
    def __init__(self, top, flipped):
        self.top = top
        self.flipped = flipped
        self.columns = []
        self.instances = []

    def place(self, group, x, mirrored=False, nets=None):
        nets = nets or {}
        if mirrored:
            trans = db.Trans(2, not self.flipped, dbu(x + group.width), 0)
        else:
            trans = db.Trans(0, self.flipped, dbu(x), 0)
        self.instances.append(self.top.insert(db.CellInstArray(group.cell.cell_index(), trans)))
        for column_x, net, feed in group.columns:
            global_x = x + group.width - column_x if mirrored else x + column_x
            self.columns.append((round(global_x, 3), nets.get(net, net), feed))
        return x + group.width

    def move_to(self, y):
        for instance in self.instances:
            instance.transform(db.Trans(db.Vector(0, dbu(y))))


def route_channel(drawing, top, below, above, y0):
    """Tracks between a flipped row whose edge is at y0 and a row above it.

    Each net takes the lowest track that is free over its span, packed from
    the left, and the two comparators' nets go in pairs so that their tracks
    are mirror images. Returns the channel height and each net's track y.
    """
    spans = {}
    for x_col, net, _ in below.columns + above.columns:
        lo, hi = spans.get(net, (x_col, x_col))
        spans[net] = (min(lo, x_col), max(hi, x_col))
    for net, (lo, hi) in spans.items():
        spans[net] = (lo, max(hi, lo + 1.0))
    partner = {first: second for first, second in SHARED_TRACKS if first in spans and second in spans}
    requests = [[net, partner[net]] if net in partner else [net] for net in spans if net not in partner.values()]
    requests.sort(key=lambda nets: min(spans[net][0] for net in nets))
    occupied = []
    y_track = {}
    for nets in requests:
        track = 0
        while track < len(occupied) and any(spans[net][0] < hi + 1.0 and lo < spans[net][1] + 1.0
                                            for net in nets for lo, hi in occupied[track]):
            track += 1
        if track == len(occupied):
            occupied.append([])
        for net in nets:
            occupied[track].append(spans[net])
            y_track[net] = y0 + 0.5 + track * TRACK
    height = (len(occupied) + 1) * TRACK + 0.6

    for net, (lo, hi) in spans.items():
        drawing.box(top, MET2, lo - 0.25, y_track[net] - 0.07, hi + 0.25, y_track[net] + 0.07)
    for row, edge in ((below, y0), (above, y0 + height)):
        for x_col, net, _ in row.columns:
            y = y_track[net]
            drawing.box(top, MET1, x_col - STUB / 2, y, x_col + STUB / 2, edge)
            drawing.box(top, MET1, x_col - PAD / 2, y - 0.16, x_col + PAD / 2, y + 0.16)
            drawing.box(top, MET2, x_col - PAD / 2, y - 0.16, x_col + PAD / 2, y + 0.16)
            drawing.square(top, VIA1, x_col, y, 0.15)
    return height, y_track


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def build(path):
    drawing = Drawing()
    top = drawing.layout.create_cell("relax_core")

    # groups; each comparator is one set of them, the second placed mirrored
    half_n_pair = Group(drawing, "cmp_pair", "n", [list(COMPARATOR_PAIR[:3]) + [COMPARATOR_PAIR[3]]])
    half_n = Group(drawing, "cmp_n", "n", join_segments(COMPARATOR_N) + [("feed", "ISUM")]
                   + join_segments(RAMP_N))
    half_p = Group(drawing, "cmp_p", "p", join_segments(COMPARATOR_P) + join_segments(RAMP_P)
                   + [("feed", "C"), ("feed", "CN"), ("feed", "SW")])
    bias_n = Group(drawing, "bias_n", "n", join_segments(BIAS_N)[:1] + [("feed", "VSSA")]
                   + join_segments(BIAS_N)[1:], parity=1)
    bias_p = Group(drawing, "bias_p", "p", [("feed", "ENB"), ("feed", "VSSA")] + join_segments(BIAS_P)
                   + [("feed", "VDDA")], parity=0)

    # analog tier about the comparators' axis. The bias groups straddle the
    # axis: an even column count keeps the PMOS grid there and an odd one
    # the NMOS grid.
    axis = 40 * PITCH
    analog_n = Row(top, True)
    analog_p = Row(top, False)
    x = axis - bias_p.width / 2 - half_p.width
    x = analog_p.place(half_p, x, nets=HALF_NETS[0])
    x = analog_p.place(bias_p, x)
    analog_p.place(half_p, x, mirrored=True, nets=HALF_NETS[1])
    x = axis - bias_n.width / 2 - half_n.width - half_n_pair.width
    x = analog_n.place(half_n_pair, x, nets=HALF_NETS[0])
    x = analog_n.place(half_n, x, nets=HALF_NETS[0])
    x = analog_n.place(bias_n, x)
    x = analog_n.place(half_n, x, mirrored=True, nets=HALF_NETS[1])
    analog_n.place(half_n_pair, x, mirrored=True, nets=HALF_NETS[1])

    # logic tier above it, centered on the same axis, reached by the feeds
    # of the analog PMOS groups
    feeds = [(x_col, net) for x_col, net, feed in analog_p.columns if feed]
    estimate = (item_columns(logic_items([])[0]) + len(feeds) + 4) * PITCH
    x_logic = axis - round(estimate / 2 / PITCH) * PITCH
    logic_n_items, logic_p_items = logic_items([(int(round((x_col - x_logic) / PITCH)) - 2, net)
                                                for x_col, net in feeds])
    logic_n = Group(drawing, "logic_n", "n", logic_n_items, wmax=WMAX_LOGIC)
    logic_p = Group(drawing, "logic_p", "p", logic_p_items, wmax=WMAX_LOGIC)
    below = Row(top, True)
    above = Row(top, False)
    below.place(logic_n, x_logic)
    above.place(logic_p, x_logic + PITCH / 2)

    # channels, from the bottom up
    height, analog_tracks = route_channel(drawing, top, analog_n, analog_p, 0.0)
    analog_p.move_to(height)
    y_logic = height + half_p.height + TIER_GAP + logic_n.height
    below.move_to(y_logic)
    logic_height, logic_tracks = route_channel(drawing, top, below, above, y_logic)
    above.move_to(y_logic + logic_height)
    for x_col, net in feeds:
        drawing.box(top, MET1, x_col - STUB / 2, height + half_p.height, x_col + STUB / 2, y_logic - logic_n.height)

    # labels
    for net in PORTS + PROBED:
        tracks = analog_tracks if net in analog_tracks else logic_tracks
        columns = analog_n.columns + analog_p.columns if tracks is analog_tracks else below.columns + above.columns
        x_label = min(x_col for x_col, name, _ in columns if name == net)
        y = tracks[net]
        drawing.box(top, M2PIN, x_label - 0.25, y - 0.07, x_label + 0.25, y + 0.07)
        top.shapes(drawing.layer(M2PIN)).insert(db.Text(net, db.Trans(dbu(x_label), dbu(y))))

    # MIM array under the analog NMOS row
    feeds = {net: x_col for x_col, net, feed in analog_n.columns if feed}
    row_height = half_n.height
    y_stack = -row_height - 0.8
    for net in ("ISUM1", "ISUM2"):
        drawing.box(top, MET1, feeds[net] - STUB / 2, y_stack, feeds[net] + STUB / 2, -row_height)
        via_stack(drawing, top, feeds[net], y_stack, 4)
    drawing.box(top, MET1, feeds["VSSA"] - STUB / 2, y_stack, feeds["VSSA"] + STUB / 2, -row_height)
    via_stack(drawing, top, feeds["VSSA"], y_stack, 3)

    y_link = y_stack - 1.2
    bus_top = y_link - 3.5
    cap_top = bus_top - 1.0 - BUS_GAP
    cap_bottom = cap_top - CAP_UNIT
    pitch = CAP_UNIT + CAP_GAP
    array_width = len(CAP_ORDER) * pitch - CAP_GAP
    x0 = round((axis - array_width / 2) / 0.005) * 0.005
    for index, name in enumerate(CAP_ORDER):
        x = x0 + index * pitch
        mim_unit(drawing, top, x, cap_bottom)
        middle = x + CAP_UNIT / 2
        if name == "A":
            drawing.box(top, MET4, middle - 1.5, cap_top, middle + 1.5, bus_top - 1.0)
        elif name == "B":
            drawing.box(top, MET4, middle - 1.5, cap_bottom, middle + 1.5, cap_bottom - BUS_GAP)
        else:
            # dummy: top plate down to the bottom plate beside it
            x_via = x - 0.6 if index == 0 else x + CAP_UNIT + 0.6
            drawing.box(top, MET4, min(x_via - 0.4, x), cap_bottom, max(x_via + 0.4, x + CAP_UNIT), cap_top)
            for step in range(int(CAP_UNIT // 1.0)):
                drawing.square(top, VIA3, x_via, cap_bottom + 0.75 + step, 0.2)
    x_end = x0 + array_width
    drawing.box(top, MET3, x0 - 1.2, cap_bottom - 0.5, x_end + 1.2, cap_top + 0.5)
    drawing.box(top, MET3, feeds["VSSA"] - 0.3, y_stack - 0.6, feeds["VSSA"] + 0.3, cap_top + 0.5)

    # top plate buses, C1 above and C2 below; each leaves at its own end of
    # the array by a riser of full height and runs back along one line to its
    # feed, so the two nets are mirror images outside the array
    x_left = x0 - 2.0
    x_right = x_end + 2.0
    drawing.box(top, MET4, x_left - 0.5, bus_top, x_end, bus_top - 1.0)
    bus_bottom = cap_bottom - BUS_GAP - 1.0
    drawing.box(top, MET4, x0, bus_bottom + 1.0, x_right + 0.5, bus_bottom)
    for x in (x_left, x_right):
        drawing.box(top, MET4, x - 0.5, bus_bottom, x + 0.5, y_link + 0.5)
    drawing.box(top, MET4, x_left - 0.5, y_link - 0.5, feeds["ISUM1"] + 0.5, y_link + 0.5)
    drawing.box(top, MET4, feeds["ISUM2"] - 0.5, y_link - 0.5, x_right + 0.5, y_link + 0.5)

    drawing.layout.write(path)
    box = top.dbbox()
    print("relax_core %.2f x %.2f um, area %.0f um2" % (box.width(), box.height(), box.width() * box.height()))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/relax_core.gds")

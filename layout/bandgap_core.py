# ----------------------------------------------------------------------------
# bandgap_core.py  Drawn layout of the bandgap core, sky130A
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import *  # noqa: F401,F403

M1PIN = (68, 16)
POLYRES = (66, 13)
RPM = (86, 20)

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

X_RES_DIV  = 0.9      # first strip of the RA/RB array
X_ARRAY    = 36.0     # first strip of R1/R2, left dummy of the PMOS array
X_VBG      = 33.0     # met1 risers west of the PMOS array
X_VB       = 33.6
X_VA       = 104.0    # met3 riser, on the centre of the pnp array
Y_SPINE    = -4.5     # VSSA strap under the whole cell
Y_PMOS     = 69.5     # diffusion bottom of the first PMOS row
Y_SMALL    = 38.0     # channel of the start-up devices

TRACK      = 0.5      # met2 track pitch in every channel
STUB       = 0.14

# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

# R1 and R2 strips, west to east, with a dummy (D) on VSSA at each end
R12_ORDER = ["D"] + ["R2"] * 9 + ["R1", "R2", "R1"] + ["R2"] * 9 + ["D"]
R12_PITCH = 2.0

# RA and RB strips, RA spread symmetrically about the middle strip
RAB_ORDER = ["D"] + ["RA" if index in (3, 8, 14, 19) else "RB" for index in range(1, 22)] + ["D"]
RAB_PITCH = 1.3

# PMOS mirror rows, unit (row, column) being "ABC"[(row + column) % 3]
PMOS_ROWS    = 3
PMOS_UNITS   = 39
PMOS_PITCH   = 1.6
PMOS_LENGTH  = 8.0
PMOS_ROW     = 11.6
PMOS_DRAINS  = {"A": "VA", "B": "VB", "C": "VBG"}

# pnp array, 5 by 5, top row first: 1 is Q1, 2 is Q2, 3 is Q3 and D a dummy
PNP_PITCH = 6.44
PNP_MAP = ["DDDDD",
           "D222D",
           "3212D",
           "D222D",
           "DDDDD"]

# Start-up and enable devices: (name, type, drain, gate, source, w, l)
SMALL_P = [
    ("XMI2", "p", "ENB", "EN",  "VDDA", 0.42, 0.5),
    ("XS1",  "p", "SU",  "ENB", "VDDA", 0.42, 20.0),
]
SMALL_N = [
    ("XMI1", "n",    "ENB", "EN",  "VSSA", 0.42, 0.5),
    ("XS4",  "n",    "SU",  "ENB", "VSSA", 0.42, 0.5),
    ("XS5",  "n",    "VA",  "ENB", "VSSA", 0.42, 1.0),
    ("XS3",  "n",    "VBP", "SU",  "VSSA", 0.42, 4.0),
    ("XS2",  "nlvt", "SU",  "VA",  "VSSA", 2.0,  1.0),
]

CAP_SIDE = 17.0
CAP_GAP  = 2.0


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

class Canvas(Drawing):
    def __init__(self, name):
        super().__init__()
        self.top = self.layout.create_cell(name)

    def rect(self, spec, x1, y1, x2, y2):
        self.box(self.top, spec, x1, y1, x2, y2)

    def sq(self, spec, x, y, size):
        self.square(self.top, spec, x, y, size)

    def mcon(self, x, y):
        self.sq(MCON, x, y, 0.17)
        self.rect(MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via1(self, x, y):
        self.sq(VIA1, x, y, 0.15)
        self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.sq(VIA2, x, y, 0.2)
        self.sq(MET2, x, y, 0.4)
        self.sq(MET3, x, y, 0.5)

    def via3(self, x, y):
        self.sq(VIA3, x, y, 0.2)
        self.sq(MET3, x, y, 0.5)
        self.sq(MET4, x, y, 0.5)

    def hline(self, spec, x1, x2, y, width):
        self.rect(spec, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, spec, x, y1, y2, width):
        self.rect(spec, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def label(self, spec, net, x, y):
        self.sq(spec, x, y, 0.14)
        self.top.shapes(self.layer(spec)).insert(db.Text(net, db.Trans(dbu(x), dbu(y))))


def up_to_met3(canvas, x, y):
    """Via1 at (x, y) and via2 0.7 um above it."""
    canvas.via1(x, y)
    canvas.rect(MET2, x - 0.3, y - 0.3, x + 0.3, y + 1.0)
    canvas.via2(x, y + 0.7)


def channel(canvas, pins, y_edge, direction, exits=None, first=0.6):
    """Met2 tracks beside a row of pins, one net a track, each pin on a met1 stub.

    pins are (x, net, y), with y where the stub leaves the pin. Tracks start
    first um from y_edge in the given direction, and exits adds x values that
    a net's track must reach. Returns each net's track y.
    """
    exits = exits or {}
    spans = {}
    for x, net, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, points in exits.items():
        low, high = spans.get(net, (points[0], points[0]))
        spans[net] = (min([low] + points), max([high] + points))
    occupied = []
    tracks = {}
    for net in sorted(spans, key=lambda name: spans[name][0]):
        low, high = spans[net]
        index = 0
        while index < len(occupied) and any(low < other_high + 1.0 and other_low < high + 1.0
                                            for other_low, other_high in occupied[index]):
            index += 1
        if index == len(occupied):
            occupied.append([])
        occupied[index].append((low, high))
        tracks[net] = y_edge + direction * (first + index * TRACK)
    for net, (low, high) in spans.items():
        canvas.hline(MET2, low, high, tracks[net], 0.2)
    for x, net, y in pins:
        canvas.vline(MET1, x, y, tracks[net], STUB)
        canvas.via1(x, tracks[net])
    return tracks


# ----------------------------------------------------------------------------
# High-resistance poly strips
# ----------------------------------------------------------------------------
# Each strip is the kit's own segment: 2.0 um licon slots at each end, the
# poly.res marker exactly between them. Magic grows the head 0.08 um into the
# body and adds 0.16 um back, so it reports the marker's length.

HEAD = 2.08


def res_strip(canvas, x, y, width, length):
    """One strip centred on x, its bottom head's outer edge at y."""
    half = width / 2
    body = y + HEAD
    canvas.rect(POLY, x - half, y, x + half, body + length + HEAD)
    canvas.rect(POLYRES, x - half, body, x + half, body + length)
    slots = [0.0] if width < 1.0 else [-0.355, 0.355]
    columns = [-0.18, 0.18] if width < 1.0 else [-0.54, -0.18, 0.18, 0.54]
    for y_slot in (body - 2.0, body + length):
        for offset in slots:
            canvas.rect(LICON, x + offset - 0.095, y_slot, x + offset + 0.095, y_slot + 2.0)
    for y_head, outward in ((body, -1), (body + length, 1)):
        canvas.rect(LI, x - half, y_head - 0.08 * outward, x + half, y_head + 2.08 * outward)
        canvas.rect(MET1, x - half + 0.05, y_head - 0.055 * outward, x + half - 0.05, y_head + 2.05 * outward)
        for row in range(6):
            for column in columns:
                canvas.sq(MCON, x + column, y_head + outward * (1.895 - row * 0.36), 0.17)


def res_array(canvas, order, pitch, width, length, x0, chains, rail="VSSA"):
    """A row of strips with the chains drawn through them.

    chains is a list of (kind, nets, start): the strips of that kind, west to
    east, form a series string through nets, entered at the start end. The
    dummies carry met1 from head to head and sit on the rail. Neighbouring
    heads of one net are bridged in met1. Returns the pins of each end as
    (x, net, y), west to east.
    """
    top = HEAD * 2 + length
    heads = {}
    for index, kind in enumerate(order):
        x = x0 + index * pitch
        res_strip(canvas, x, 0.0, width, length)
        if kind == "D":
            canvas.rect(MET1, x - width / 2 + 0.05, 0.0, x + width / 2 - 0.05, top)
            heads[index] = {"bottom": rail, "top": rail}
    for kind, nets, start in chains:
        end = start
        strips = [index for index, name in enumerate(order) if name == kind]
        for number, index in enumerate(strips):
            other = "top" if end == "bottom" else "bottom"
            heads[index] = {end: nets[number], other: nets[number + 1]}
            end = other
    margin = 0.2
    canvas.rect(RPM, x0 - width / 2 - margin, -margin, x0 + (len(order) - 1) * pitch + width / 2 + margin, top + margin)
    canvas.rect(PSDM, x0 - width / 2 - 0.11, -0.11, x0 + (len(order) - 1) * pitch + width / 2 + 0.11, top + 0.11)
    canvas.rect(NPC, x0 - width / 2 - 0.095, -0.095, x0 + (len(order) - 1) * pitch + width / 2 + 0.095, top + 0.095)

    pins = {"bottom": [], "top": []}
    for end, y in (("bottom", 0.0), ("top", top)):
        for index in range(len(order)):
            net = heads[index][end]
            x = x0 + index * pitch
            neighbour = heads.get(index + 1, {}).get(end)
            if neighbour == net:
                y_low, y_high = (0.0, 2.0) if end == "bottom" else (top - 2.0, top)
                canvas.rect(MET1, x, y_low, x + pitch, y_high)
            pins[end].append((x, net, y))
    return pins


def connect_end(canvas, pins, y_edge, direction, exits, rail="VSSA", rail_y=None):
    """Tracks for the nets of one end that need more than their bridges."""
    runs = {}
    previous = None
    for x, net, y in pins:
        if net != previous:
            runs.setdefault(net, []).append([])
        runs[net][-1].append((x, net, y))
        previous = net
    routed = []
    for net, groups in runs.items():
        if net == rail:
            if rail_y is not None:
                for group in groups:
                    x, _, y = group[0]
                    canvas.vline(MET1, x, y, rail_y, 0.3)
            if net in exits:
                routed += [group[-1] for group in groups]
            continue
        if len(groups) == 1 and net not in exits:
            continue
        routed += [group[0] for group in groups]
    return channel(canvas, routed, y_edge, direction, {net: exits[net] for net in exits})


# ----------------------------------------------------------------------------
# pnp array
# ----------------------------------------------------------------------------
# The kit's cell abuts its neighbours' collector rings at a 6.44 um pitch,
# which also keeps their n-wells exactly 1.27 um apart. Its labels are left
# out, so that Magic names no net after them.

def pnp_cell(canvas):
    source = db.Layout()
    source.read(PNP_GDS)
    kit = source.cell(PNP_CELL)
    cell = canvas.layout.create_cell(PNP_CELL)
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype in (5, 16):
            continue
        target = canvas.layout.layer(info.layer, info.datatype)
        for shape in kit.shapes(index).each():
            if not shape.is_text():
                cell.shapes(target).insert(shape)
    return cell


def pnp_array(canvas, x0, y0):
    """Returns the emitter centre of each site, by (column, row)."""
    cell = pnp_cell(canvas)
    centres = {}
    for row in range(5):
        for column in range(5):
            x = x0 + column * PNP_PITCH
            y = y0 + row * PNP_PITCH
            canvas.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x), dbu(y))))
            centres[(column, row)] = (x + 3.35, y + 3.35)
            # base to collector, and on a dummy emitter to base too
            canvas.rect(LI, x + 3.0, y + 0.4, x + 3.7, y + 1.1)
            canvas.rect(LI, x + 3.0, y + 5.6, x + 3.7, y + 6.3)
            if PNP_MAP[4 - row][column] == "D":
                canvas.rect(LI, x + 3.0, y + 1.2, x + 3.7, y + 1.7)
                canvas.rect(LI, x + 3.0, y + 5.0, x + 3.7, y + 5.5)
    return centres


# ----------------------------------------------------------------------------
# PMOS mirror array
# ----------------------------------------------------------------------------
# Units are columns of diffusion 1 um wide under one poly sheet a row, with
# the drain at the bottom and the source at the top. The sheet is contacted
# in the gap before each end dummy and reaches VBP on met3.

def pmos_array(canvas, x0, y0):
    """Returns the gate columns, the y of their via2 in each row, and the ring."""
    c = canvas
    length = PMOS_LENGTH
    middle = 0.5 + length / 2
    first = x0 + 2.0
    last = first + (PMOS_UNITS - 1) * PMOS_PITCH
    dummies = (x0, last + 2.0)
    gates = (first - 0.95, last + 0.95)
    ring = (x0 - 1.8, dummies[1] + 1.8, y0 - 2.4, y0 + (PMOS_ROWS - 1) * PMOS_ROW + length + 1.8)
    gate_vias = []

    for row in range(PMOS_ROWS):
        y = y0 + row * PMOS_ROW
        y_drain = y + 0.25
        y_source = y + length + 0.75
        units = [(first + k * PMOS_PITCH, "ABC"[(row + k) % 3]) for k in range(PMOS_UNITS)]
        drains = []
        for x, kind in [(dummies[0], "D")] + units + [(dummies[1], "D")]:
            c.rect(DIFF, x - 0.5, y, x + 0.5, y + length + 1.0)
            for y_contact in (y_drain, y_source):
                for offset in (-0.2, 0.2):
                    c.sq(LICON, x + offset, y_contact, 0.17)
                c.rect(LI, x - 0.3, y_contact - 0.165, x + 0.3, y_contact + 0.165)
            c.sq(MCON, x, y_source, 0.17)
            if kind != "D":
                c.mcon(x, y_drain)
                drains.append((x, PMOS_DRAINS[kind], y_drain))
                continue

            # dummy: drain and gate tied to the source in li
            outward = -1 if x == dummies[0] else 1
            x_gate = x + outward * 0.85
            c.rect(POLY, x - outward * 0.63, y + 0.5, x_gate + outward * 0.165, y + 0.5 + length)
            c.sq(LICON, x_gate, y + middle, 0.17)
            c.sq(NPC, x_gate, y + middle, 0.37)
            c.sq(LI, x_gate, y + middle, 0.33)
            c.rect(LI, x - 0.085, y_drain, x + 0.085, y_source)
            c.hline(LI, x, x_gate, y + middle, 0.17)

        # gate sheet, contacted in the gap before each dummy
        c.rect(POLY, gates[0] - 0.165, y + 0.5, gates[1] + 0.165, y + 0.5 + length)
        count = int((length - 1.33) / 0.5) + 1
        y_first = y + 0.5 + (length - (count - 1) * 0.5) / 2
        y_last = y_first + (count - 1) * 0.5
        for x_gate in gates:
            for k in range(count):
                c.sq(LICON, x_gate, y_first + k * 0.5, 0.17)
            c.rect(NPC, x_gate - 0.185, y_first - 0.185, x_gate + 0.185, y_last + 0.185)
            c.rect(LI, x_gate - 0.085, y_first - 0.165, x_gate + 0.085, y_last + 0.165)
            c.mcon(x_gate, y + middle - 0.25)
            up_to_met3(c, x_gate, y + middle - 0.25)
        gate_vias.append(y + middle + 0.45)

        # source strap to the ring on both sides
        c.hline(MET1, ring[0], ring[1], y_source, 0.32)
        for x_ring in ring[:2]:
            c.mcon(x_ring, y_source)
        c.rect(PSDM, dummies[0] - 0.625, y - 0.125, dummies[1] + 0.625, y + length + 1.125)

        # drain tracks under the row: VBG and VB leave west, VA east
        exits = {"VBG": [X_VBG], "VB": [X_VB], "VA": [X_VA]}
        tracks = channel(c, drains, y, -1, exits, first=0.7)
        c.via1(X_VBG, tracks["VBG"])
        c.via1(X_VB, tracks["VB"])
        c.via2(X_VA, tracks["VA"])

    tap_ring(c, ring, "p")
    return gates, gate_vias, ring


def tap_ring(canvas, ring, kind):
    """Tap ring on the centre lines (x1, x2, y1, y2), an n-tap in n-well for kind p."""
    c = canvas
    x1, x2, y1, y2 = ring
    half = 0.21
    implant = NSDM if kind == "p" else PSDM
    sides = [(x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)]
    for a, b, e, f in sides:
        c.rect(TAP, a - half, b - half, e + half, f + half)
        c.rect(implant, a - half - 0.125, b - half - 0.125, e + half + 0.125, f + half + 0.125)
        c.rect(LI, a - 0.165, b - 0.165, e + 0.165, f + 0.165)
        length = max(e - a, f - b) - 1.0
        count = int(length // 0.51) + 1
        for k in range(count):
            t = (0.5 + k * 0.51 + (length - (count - 1) * 0.51) / 2) / (length + 1.0)
            c.sq(LICON, a + (e - a) * t, b + (f - b) * t, 0.17)
    if kind == "p":
        c.rect(NWELL, x1 - half - 0.18, y1 - half - 0.18, x2 + half + 0.18, y2 + half + 0.18)


# ----------------------------------------------------------------------------
# Start-up and enable devices
# ----------------------------------------------------------------------------
# Each device has a diffusion of its own. Drain, gate and source leave on
# met1 stubs toward the channel, and the gate contact sits on the far side.

def small_row(canvas, devices, x0, y_edge, direction):
    """Devices whose diffusion edge nearest the channel is at y_edge."""
    c = canvas
    s = direction
    pins = []
    x = x0
    for _, kind, drain, gate, source, width, length in devices:
        near = y_edge
        far = y_edge + s * width
        c.rect(DIFF, x, near, x + 1.0 + length, far)
        implant = NSDM if kind != "p" else PSDM
        c.rect(implant, x - 0.125, near - s * 0.125, x + 1.125 + length, far + s * 0.125)
        if kind == "nlvt":
            c.rect(LVTN, x - 0.18, near - s * 0.18, x + 1.18 + length, far + s * 0.7)
        x_gate = x + 0.5 + length / 2
        y_gate = far + s * 0.5
        c.rect(POLY, x + 0.5, near - s * 0.13, x + 0.5 + length, y_gate + s * 0.165)
        c.sq(LICON, x_gate, y_gate, 0.17)
        c.sq(NPC, x_gate, y_gate, 0.37)
        c.sq(LI, x_gate, y_gate, 0.33)
        c.mcon(x_gate, y_gate)
        pins.append((x_gate, gate, y_gate))
        count = max(1, int((width - 0.12 + 0.17) // 0.34))
        span = count * 0.17 + (count - 1) * 0.17
        y_first = y_edge + s * (width - span) / 2 + s * 0.085
        for x_sd, net in ((x + 0.25, source), (x + 0.75 + length, drain)):
            for k in range(count):
                c.sq(LICON, x_sd, y_first + s * k * 0.34, 0.17)
            c.rect(LI, x_sd - 0.085, y_first - s * 0.165, x_sd + 0.085, y_first + s * ((count - 1) * 0.34 + 0.165))
            c.mcon(x_sd, y_first)
            pins.append((x_sd, net, y_first))
        x += 1.0 + length + 1.2
    return pins, x - 1.2


def small_group(canvas, devices, kind, x0, y_edge, direction):
    """A row of small devices in its own tap ring, with every source on the ring."""
    c = canvas
    pins, x_end = small_row(c, devices, x0, y_edge, direction)
    width = max(device[5] for device in devices)
    y_near = y_edge - direction * 0.8
    y_far = y_edge + direction * (width + 0.5 + 0.165 + 0.8)
    tap_ring(c, (x0 - 1.0, x_end + 1.0, min(y_near, y_far), max(y_near, y_far)), kind)
    rail = "VDDA" if kind == "p" else "VSSA"
    signals = []
    for x, net, y in pins:
        if net == rail:
            c.vline(MET1, x, y, y_near, STUB)
            c.mcon(x, y_near)
        else:
            signals.append((x, net, y))
    return signals, (x0 - 1.0, x_end + 1.0, y_near, y_far)


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def build(path):
    c = Canvas("bandgap_core")

    # threshold divider, RA from VBG down to VTH, then RB on to VSSA
    rab_top = 2 * HEAD + 123.0
    rab = res_array(c, RAB_ORDER, RAB_PITCH, 0.69, 123.0, X_RES_DIV, [
        ("RA", ["VBG", "RAN1", "RAN2", "RAN3", "VTH"], "top"),
        ("RB", ["VTH"] + ["RBN%d" % k for k in range(1, 17)] + ["VSSA"], "top")])
    x_vth, x_cap_ground = 31.2, 32.1
    rab_tracks = connect_end(c, rab["top"], rab_top, 1,
                             {"VBG": [X_VBG], "VTH": [x_vth], "VSSA": [x_cap_ground]})
    connect_end(c, rab["bottom"], 0.0, -1, {}, rail_y=Y_SPINE)

    # R1 and R2
    r12_top = 2 * HEAD + 59.0
    x_e2, x_e3 = 83.0, 84.0
    r12 = res_array(c, R12_ORDER, R12_PITCH, 1.41, 59.0, X_ARRAY, [
        ("R2", ["VBG"] + ["R2N%d" % k for k in range(1, 19)] + ["E3"], "top"),
        ("R1", ["VB", "R1N1", "E2"], "top")])
    r12_tracks = connect_end(c, r12["top"], r12_top, 1, {"VBG": [X_VBG], "VB": [X_VB], "E2": [x_e2]})
    r12_low = connect_end(c, r12["bottom"], 0.0, -1, {"E3": [x_e3]}, rail_y=Y_SPINE)

    # PMOS mirror array and its risers
    gates, gate_vias, ring = pmos_array(c, X_ARRAY, Y_PMOS)
    y_top_row = Y_PMOS + (PMOS_ROWS - 1) * PMOS_ROW
    c.via1(X_VBG, r12_tracks["VBG"])
    c.via1(X_VBG, rab_tracks["VBG"])
    c.vline(MET1, X_VBG, r12_tracks["VBG"], rab_tracks["VBG"], 0.3)
    c.via1(X_VB, r12_tracks["VB"])
    c.vline(MET1, X_VB, r12_tracks["VB"], y_top_row - 1.2, 0.3)

    # pnp array on the VA riser
    y_pnp = -1.5
    pnp = pnp_array(c, X_VA - 2 * PNP_PITCH - 3.35, y_pnp)
    for row in (1, 3):
        x1, y = pnp[(1, row)]
        x3, _ = pnp[(3, row)]
        x_start = x_e2 if row == 3 else x1
        c.rect(MET2, x_start - 0.3, y - 0.3, x3 + 0.3, y + 1.0)
        for column in (1, 2, 3):
            c.via1(pnp[(column, row)][0], y)
    for column in (1, 3):
        x, y = pnp[(column, 2)]
        up_to_met3(c, x, y)
        c.via2(x, pnp[(column, 1)][1] + 0.7)
        c.via2(x, pnp[(column, 3)][1] + 0.7)
        c.vline(MET3, x, pnp[(column, 1)][1] + 0.7, pnp[(column, 3)][1] + 0.7, 0.6)
    x, y = pnp[(2, 2)]
    up_to_met3(c, x, y)
    c.vline(MET3, X_VA, y + 0.7, y_top_row - 1.7, 0.6)
    x, y = pnp[(0, 2)]
    c.via1(x, y)
    c.hline(MET2, x, x_e3, y, 0.4)
    c.via1(x_e3, y)
    c.via1(x_e3, r12_low["E3"])
    c.vline(MET1, x_e3, y, r12_low["E3"], 0.3)
    y_e2 = pnp[(1, 3)][1]
    c.via1(x_e2, y_e2)
    c.via1(x_e2, r12_tracks["E2"])
    c.vline(MET1, x_e2, y_e2, r12_tracks["E2"], 0.3)

    # pnp collectors to the east VSSA riser
    x_riser = 121.5
    x_ring = pnp[(4, 0)][0] - 3.35 + 6.35
    for row in range(5):
        c.mcon(x_ring, pnp[(4, row)][1])
    c.vline(MET1, x_ring, pnp[(4, 0)][1], pnp[(4, 4)][1], 0.3)
    c.hline(MET1, x_ring, x_riser, pnp[(4, 2)][1], 0.3)

    # start-up and enable devices: PMOS over the channel, NMOS under it
    x_small = 90.0
    p_pins, p_ring = small_group(c, SMALL_P, "p", x_small, Y_SMALL + 1.8, 1)
    n_pins, n_ring = small_group(c, SMALL_N, "n", x_small + 1.0, Y_SMALL - 1.8, -1)
    x_vbp = gates[1]
    small = channel(c, p_pins + n_pins, p_ring[2], -1, {"VA": [X_VA], "VBP": [x_vbp], "EN": [x_small - 3.0]})
    check_stubs(p_pins, n_pins, small)
    c.via2(X_VA, small["VA"])
    c.via2(x_vbp, small["VBP"])

    # VBP risers joined under the PMOS array and down to the channel
    y_join = Y_PMOS - 3.7
    for x_gate in gates:
        c.vline(MET3, x_gate, y_join, gate_vias[-1], 0.4)
    c.hline(MET3, gates[0], gates[1], y_join, 0.4)
    c.vline(MET3, x_vbp, y_join, small["VBP"], 0.4)

    # VSSA: spine under the cell, east riser, NMOS ring
    c.hline(MET1, X_RES_DIV, x_riser, Y_SPINE, 0.6)
    c.vline(MET1, x_riser, Y_SPINE, n_ring[2], 0.3)
    c.hline(MET1, n_ring[1], x_riser, n_ring[2], 0.3)
    c.mcon(n_ring[1], n_ring[2])

    # VDDA: one strap east from the PMOS ring, the small PMOS ring under it
    y_vdda = Y_PMOS + 16.5
    x_edge = x_riser + 1.0
    c.mcon(ring[1], y_vdda)
    c.hline(MET1, ring[1], x_edge, y_vdda, 0.4)
    c.mcon(p_ring[1], p_ring[3])
    c.vline(MET1, p_ring[1], p_ring[3], y_vdda, 0.3)

    # VTH capacitor over the PMOS array: four units, top plates joined on met4
    y_cap = ring[3] + 2.5
    straps = []
    for k in range(4):
        x = X_ARRAY + k * (CAP_SIDE + CAP_GAP)
        mim_unit(c, c.top, x, y_cap, side=CAP_SIDE)
        straps.append(x + CAP_SIDE / 2)
        c.rect(MET4, x + CAP_SIDE / 2 - 1.5, y_cap + CAP_SIDE, x + CAP_SIDE / 2 + 1.5, rab_tracks["VTH"] + 0.5)
    c.rect(MET3, x_cap_ground - 0.3, y_cap - 1.0, straps[-1] + CAP_SIDE / 2 + 1.0, y_cap + CAP_SIDE + 1.0)
    c.via2(x_vth, rab_tracks["VTH"])
    c.via3(x_vth, rab_tracks["VTH"])
    c.hline(MET4, x_vth, straps[-1], rab_tracks["VTH"], 1.0)
    c.via2(x_cap_ground, rab_tracks["VSSA"])
    c.vline(MET3, x_cap_ground, y_cap, rab_tracks["VSSA"], 0.6)

    # port labels
    c.label(M2PIN, "VTH", x_vth - 1.0, rab_tracks["VTH"])
    c.label(M2PIN, "VB", X_VB + 1.0, r12_tracks["VB"])
    c.label(M2PIN, "VA", X_VA - 1.0, small["VA"])
    c.label(M2PIN, "VBP", x_vbp + 0.5, small["VBP"])
    c.label(M2PIN, "EN", x_small - 3.0, small["EN"])
    c.label(M1PIN, "VDDA", x_edge - 0.5, y_vdda)
    c.label(M1PIN, "VSSA", x_riser - 0.5, Y_SPINE)

    c.layout.write(path)
    box = c.top.dbbox()
    print("bandgap_core %.2f x %.2f um" % (box.width(), box.height()))


def check_stubs(p_pins, n_pins, tracks):
    """Stubs from the two rows must not meet in the channel."""
    for xp, net_p, _ in p_pins:
        for xn, net_n, _ in n_pins:
            if net_p != net_n and abs(xp - xn) < 0.45 and tracks[net_p] < tracks[net_n] + 0.3:
                raise ValueError("stubs of %s and %s meet at x %.2f" % (net_p, net_n, xp))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bandgap_core.gds")

# ----------------------------------------------------------------------------
# primitives.py  Layers and drawing primitives shared by the layout scripts
# ----------------------------------------------------------------------------

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
M2PIN = (69, 16)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)

CAP_UNIT   = 12.33    # side of the core's cap_mim_m3_1 unit
CAP_STRAP  = 3.0      # met4 strap on each unit's top plate


def dbu(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(spec[0], spec[1])
        return self.layers[spec]

    def box(self, cell, spec, x1, y1, x2, y2):
        cell.shapes(self.layer(spec)).insert(
            db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def square(self, cell, spec, x, y, size):
        x, y = dbu(x) / 1000, dbu(y) / 1000
        self.box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------------
# MIM array and via stacks
# ----------------------------------------------------------------------------

def via_stack(drawing, cell, x, y, top):
    """met1 at (x, y) up to met3 (top=3) or met4 (top=4), stepping down 0.6."""
    d = drawing
    d.square(cell, MET1, x, y, 0.32)
    d.square(cell, VIA1, x, y, 0.15)
    d.box(cell, MET2, x - 0.25, y + 0.25, x + 0.25, y - 0.85)
    d.square(cell, VIA2, x, y - 0.6, 0.2)
    if top == 3:
        d.box(cell, MET3, x - 0.3, y - 0.3, x + 0.3, y - 0.9)
        return
    d.box(cell, MET3, x - 0.3, y - 0.3, x + 0.3, y - 1.5)
    d.square(cell, VIA3, x, y - 1.2, 0.2)
    d.box(cell, MET4, x - 0.5, y - 0.7, x + 0.5, y - 1.7)


def mim_unit(drawing, cell, x, y, side=CAP_UNIT):
    """One cap_mim_m3_1 unit at lower left (x, y): capm, and a met4 strap on three via3 columns."""
    d = drawing
    d.box(cell, CAPM, x, y, x + side, y + side)

    # Magic counts met4 over the bottom plate as wiring on top of the MIM
    # device, so the top plate is reached by a centre strap, not a full plate.
    middle = x + side / 2
    d.box(cell, MET4, middle - CAP_STRAP / 2, y, middle + CAP_STRAP / 2, y + side)
    count = int((side - 0.8) // 1.0) + 1
    start = (side - (count - 1) * 1.0) / 2
    for row in range(count):
        for column in (-1, 0, 1):
            d.square(cell, VIA3, middle + column * 1.0, y + start + row * 1.0, 0.2)

# ----------------------------------------------------------------------------
# ctat_ota.py  Drawn layout of the CTAT OTA, sky130A
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bandgap_amp import MimArray, MosRow, ResistorArray, assemble, dummy  # noqa: E402
from primitives import Drawing  # noqa: E402

CAP_SIDE = 22.0

PORTS = ["VDDA", "VSSA", "EN", "VBP", "INP", "INN", "OUT"]


def build(path):
    drawing = Drawing()
    top = drawing.layout.create_cell("ctat_ota")

    # tails and bias, A B B M A A B with A = XMT1 (S1), B = XMT2 (S2) and
    # M = XMB2; then the enable, slew boost and shutdown devices
    tail = MosRow(drawing, "tail", "n", [
        dummy(8, 8, "VSSA"),
        (8, 8, ["S1", "NB", "VSSA", "NB", "S2", "NB", "VSSA", "NB", "NB"]),
        (8, 8, ["VSSA", "NB", "S1", "NB", "VSSA", "NB", "S2"]),
        dummy(8, 8, "VSSA"),
        (0.42, 0.5, ["ENB", "EN", "VSSA", "ENB", "ENI"]),
        (0.42, 0.5, ["SU", "ENB", "VSSA"]),
        (0.42, 4, ["VSSA", "SU", "OUT"]),
        (1, 0.5, ["VSSA", "ENB", "NB"]),
    ])

    # input pair, mirror images of each other between dummies
    pair = MosRow(drawing, "pair", "nlvt", [
        dummy(8, 2, "VSSA"),
        (8, 2, ["D1", "INP", "S1"]),
        (8, 2, ["S2", "INN", "OUT"]),
        dummy(8, 2, "VSSA"),
        (4, 1, ["SU", "INP", "VSSA"]),
    ])

    # mirror load ABBA ABBA with A = XM3 (D1) and B = XM4 (OUT), then XMB1's
    # nine units and the enable, pull-up and shutdown devices
    half = ["D1", "D1", "VDDA", "D1", "OUT", "D1", "VDDA", "D1"]
    load = MosRow(drawing, "load", "p", [
        dummy(8, 8, "VDDA"),
        (8, 8, half + half + ["D1"]),
        dummy(8, 8, "VDDA"),
        (1, 8, ["VDDA", "VBP", "NB", "VBP"] * 4 + ["VDDA", "VBP", "NB"]),
        (0.42, 20, ["VDDA", "ENB", "SU"]),
        (0.42, 0.5, ["ENB", "EN", "VDDA", "ENB", "ENI"]),
        (1, 0.5, ["VDDA", "ENI", "OUT"]),
    ])

    degeneration = ResistorArray(drawing, "rs", 0.69, 181, "S1", "S2", 3, "VSSA", "top")
    compensation = MimArray(drawing, "cb", CAP_SIDE, 9, 1, "OUT", "VDDA")

    assemble(drawing, top, [[degeneration], [tail, pair], [load], [compensation]], PORTS)

    top.flatten(-1, True)
    drawing.layout.write(path)
    box = top.dbbox()
    print("ctat_ota %.2f x %.2f um" % (box.width(), box.height()))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ctat_ota.gds")

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = os.environ.get("GDS_DIR", "build/gds")

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "m1": (8, 0),
    "m1pin": (8, 2),
    "m1text": (8, 25),
    "via1": (19, 0),
    "m2": (10, 0),
    "m2pin": (10, 2),
    "m2text": (10, 25),
    "via2": (29, 0),
    "m3": (30, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
}


# PRIMITIVES
# Coordinates are in um. Every leaf is drawn in a layout of its own.
def um(value):
    return int(round(value * 1000))


# A leaf's drawing function returns only its cell, so its layout is held here
# to keep KLayout from freeing it.
LAYOUTS = []


def new_leaf(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout, layout.create_cell(name)


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def device(cell, kind, x, y, rotation=0, **params):
    """Places one of the kit's SG13_dev PCells with its origin at (x, y)."""
    layout = cell.layout()
    pcell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(rotation, False, um(x), um(y))))
    return pcell


def via1(cell, x, y):
    rect(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(cell, "m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(cell, "m3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# The Metal1 pad is 0.3 um square, the least that meets the Metal1 area rule.
def poly_contact(cell, x, y):
    rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def port(cell, metal, name, x, y, size=0.3):
    """Labels a port on metal ("m1" or "m2") of the leaf's top cell."""
    half = size / 2
    rect(cell, metal, x - half, y - half, x + half, y + half)
    rect(cell, metal + "pin", x - half, y - half, x + half, y + half)
    cell.shapes(cell.layout().layer(*LAYERS[metal + "text"])).insert(pya.Text(name, pya.Trans(um(x), um(y))))


def write(cell):
    os.makedirs(OUT, exist_ok=True)
    cell.layout().write(os.path.join(OUT, cell.name + ".gds"))


# MOS GRID
# The kit's nmos and pmos put a 0.3 um contact strip between gates, so the
# finger pitch is L + 0.38 um and strip k is centred 0.15 um + k pitches in.
def finger_pitch(length):
    return length + 0.38


def strip_x(x, length, k):
    return x + 0.15 + k * finger_pitch(length)


def gate_x(x, length, k):
    """Left edge of gate k."""
    return x + 0.34 + k * finger_pitch(length)


def strips_of(x, length, fingers):
    return [strip_x(x, length, k) for k in range(fingers + 1)]


def gates_of(x, length, fingers):
    return [gate_x(x, length, k) + length / 2 for k in range(fingers)]


def span_of(length, fingers):
    return fingers * finger_pitch(length) + 0.3


def nmos_fingers(x, length, fingers):
    return strips_of(x, length, fingers), gates_of(x, length, fingers), span_of(length, fingers)


def column(cell, x, y1, y2):
    rect(cell, "m1", x - 0.08, y1, x + 0.08, y2)


def drop(cell, x, y1, y2):
    """A Metal1 column from y1 that lands on a via at y2."""
    column(cell, x, y1, y2)
    via1(cell, x, y2)


def bus(cell, xs, y):
    rect(cell, "m2", min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)


# An rppd laid along x, with its heads 0.28 um beyond the body
def resistor(cell, left_head, y, width, length):
    right_head = left_head + length + 0.56
    device(cell, "rppd", right_head - 0.28, y, rotation=1, w=f"{width}u", l=f"{length}u", b="0")
    return right_head


def strap(cell, x1, y1, x2, y2):
    rect(cell, "m1", x1, y1, x2, y2)
    rect(cell, "m2", x1, y1, x2, y2)
    across = x2 - x1 > y2 - y1
    steps = int((x2 - x1 if across else y2 - y1) - 0.5)
    for k in range(steps):
        if across:
            via1(cell, x1 + 0.5 + k, (y1 + y2) / 2)
        else:
            via1(cell, (x1 + x2) / 2, y1 + 0.5 + k)

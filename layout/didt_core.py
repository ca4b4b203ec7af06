import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import OUT, pya  # noqa: E402

KIT_CELLS = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
LEAVES = ("didt_bias", "didt_stage1", "didt_stage2", "didt_follower", "didt_clamp", "didt_trim")

METALS = ["m1", "m2", "m3", "m4", "m5"]
METAL_LAYER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67}
CUT_ABOVE = {"m1": 19, "m2": 29, "m3": 49, "m4": 66}  # Via1 to Via4
PIN, TEXT = 2, 25
BOUNDARY = (189, 4)

CUT = 0.19
ARRAY_PITCH = 0.48  # keeps the 0.29 um cut space of arrays larger than 3 x 3
PAD = (0.4, 0.4)  # meets the 0.144 um2 area rule of Metal2 to Metal5
NARROW_PAD = (0.3, 0.5)  # for the clamp's outputs, 0.55 um apart
SIGNAL_WIDTH = 0.2
STATIC_WIDTH = 0.3
PAIR_PITCH = 1.0
COIL_PITCH = 1.5  # the coil pins have the tightest budget

# FLOORPLAN
WEST_MARGIN = 1.0
LEAF_GAP = 2.0
CLAMP_GAP = 1.5
ROW_GAP = 1.0
BIAS_BOTTOM = 0.4
BUFFER_BASE = 4.4  # origin of the flipped buffers, which puts their VDD rail on the south band
EAST_STRAP = 2.5

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("didt_core")
SOURCES = []  # the leaves' own layouts, kept alive while their cells are in use


# DRAWING
def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def metal(name, x1, y1, x2, y2):
    rect((METAL_LAYER[name], 0), x1, y1, x2, y2)


def pad(name, x, y, size=PAD):
    metal(name, x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)


def cut(lower, x, y):
    rect((CUT_ABOVE[lower], 0), x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def stack(x, y, bottom, upper, size=PAD, on_leaf=True):
    """Vias from metal bottom up to metal upper. A leaf's own port pad encloses the first cut."""
    for level in range(METALS.index(bottom), METALS.index(upper)):
        lower = METALS[level]
        cut(lower, x, y)
        if not (on_leaf and lower == bottom):
            pad(lower, x, y, size)
        pad(METALS[level + 1], x, y, size)


def path(name, points, width):
    """Manhattan wire. A jog shorter than a pad is drawn as wide as one, so no notch is left."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        half = (PAD[0] if abs(x2 - x1) + abs(y2 - y1) < 0.6 else width) / 2
        metal(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


def detour(points, difference, x, span, sign):
    """Adds difference to the length of points with a detour off the horizontal segment over x."""
    if difference <= 0:
        return points
    depth = sign * snap(difference / 2)
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
        if y1 == y2 and min(x1, x2) < x < max(x1, x2):
            step = span if x2 > x1 else -span
            loop = [(x, y1), (x, y1 + depth), (x + step, y1 + depth), (x + step, y1)]
            return points[:index + 1] + loop + points[index + 1:]
    raise ValueError(f"no horizontal segment over x = {x}")


def pin(name, layer_name, x1, y1, x2, y2):
    number = METAL_LAYER[layer_name]
    metal(layer_name, x1, y1, x2, y2)
    rect((number, PIN), x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
    top.shapes(layout.layer(number, TEXT)).insert(text)


# CELLS
# Each leaf's tree is copied into this layout and its subcells renamed at once, because reading
# several GDS files into one layout merges the same-named PCell variants of different leaves.
def copy_cell(file_name, name, prefix=True):
    source = pya.Layout()
    source.read(file_name)
    SOURCES.append(source)
    original = source.cell(name)
    cell = layout.create_cell(name)
    cell.copy_tree(original)
    if prefix:
        for index in cell.called_cells():
            layout.rename_cell(index, f"{name}_{layout.cell(index).name}".replace("$", "_"))
    return cell, original


def strap_at(cell, layer, point):
    """The largest rectangle of metal under a label, with a kit cell's polygons cut into slabs."""
    dbu = cell.layout().dbu
    probe = pya.Point(round(point.x / dbu), round(point.y / dbu))
    largest = None
    for piece in cell.begin_shapes_rec(layer).each():
        slabs = pya.Region(piece.shape().polygon.transformed(piece.trans()))
        for slab in slabs.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
            box = slab.bbox()
            if box.contains(probe) and (largest is None or box.area() > largest.area()):
                largest = box
    return largest.to_dtype(dbu)


class Block:
    """A placed cell: its outline, its port labels and the metal under each label."""

    def __init__(self, original, trans):
        source = original.layout()
        self.box = original.dbbox().transformed(trans)
        self.ports, self.straps, self.m2 = {}, {}, []
        for name in ("m1", "m2"):
            texts = source.find_layer(METAL_LAYER[name], TEXT)
            drawn = source.find_layer(METAL_LAYER[name], 0)
            if texts is None or drawn is None:
                continue
            for shape in original.shapes(texts).each():
                if shape.is_text():
                    point = pya.DPoint(shape.dtext.x, shape.dtext.y)
                    self.ports[shape.text_string] = (name, trans * point)
                    self.straps[shape.text_string] = strap_at(original, drawn, point).transformed(trans)
            if name == "m2":
                for piece in original.begin_shapes_rec(drawn).each():
                    self.m2.append(piece.shape().dbbox().transformed(piece.dtrans()).transformed(trans))

    def at(self, name):
        return self.ports[name][1]

    def metal(self, name):
        return self.ports[name][0]


def place(cell, original, rotation, left, bottom):
    frame = original.dbbox().transformed(rotation)
    trans = pya.DTrans(pya.DVector(snap(left - frame.left), snap(bottom - frame.bottom))) * rotation
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return Block(original, trans)


def land(block, name, upper, size=PAD):
    """Via stack from a port's own metal up to metal upper."""
    point = block.at(name)
    stack(point.x, point.y, block.metal(name), upper, size)
    return point


leaves = {name: copy_cell(os.path.join(OUT, name + ".gds"), name) for name in LEAVES}
buffer_cell, buffer_original = copy_cell(KIT_CELLS, "sg13g2_buf_1", prefix=False)

# PLACEMENT
# The signal row runs west to east above the reference, which is turned over so that both rows
# meet at their vss straps. Stage 1 is mirrored so that its outputs come in the order of stage 2's
# inputs, and the clamp is turned so that its outputs face the output pair and its controls face
# the buffers below. The trim DAC stands between stage 1 and stage 2, where the stage-1 pair crosses its
# outputs and reaches them by via stacks alone.
row = BIAS_BOTTOM + leaves["didt_bias"][1].dbbox().height() + ROW_GAP
stage1 = place(*leaves["didt_stage1"], pya.DTrans.M90, WEST_MARGIN, row)
trim = place(*leaves["didt_trim"], pya.DTrans.R0, stage1.box.right + LEAF_GAP, row)
stage2 = place(*leaves["didt_stage2"], pya.DTrans.R0, trim.box.right + LEAF_GAP, row)
follower = place(*leaves["didt_follower"], pya.DTrans.R0, stage2.box.right + LEAF_GAP, row)
bias = place(*leaves["didt_bias"], pya.DTrans.R180,
             stage2.box.right - leaves["didt_bias"][1].dbbox().width(), BIAS_BOTTOM)

turned = Block(leaves["didt_clamp"][1], pya.DTrans.R270)
clamp_bottom = follower.at("outp").y - 1.0 - (turned.at("outp").y - turned.box.bottom)
clamp = place(*leaves["didt_clamp"], pya.DTrans.R270, follower.box.right + CLAMP_GAP, clamp_bottom)

east = snap(clamp.box.right + 0.5)
top_edge = snap(max(stage1.box.top, stage1.at("vcm").y + PAD[1] / 2) + 0.3)

# The signal line spans the macro from edge to edge, and its one gap is inside the followers,
# between their inputs and outputs. The enable and vcm risers pass there.
enable_x = follower.at("en").x
vcm_x = enable_x + 4.0

# control buffers, east of the vcm riser
boundary = buffer_original.layout().find_layer(*BOUNDARY)
buffer_pitch = pya.Region(buffer_original.begin_shapes_rec(boundary)).bbox().to_dtype(
    buffer_original.layout().dbu).width()
buffers = {}
for index, name in enumerate(("en_bias", "en_amp", "clamp_n")):
    origin = pya.DVector(snap(vcm_x + 1.2 + index * buffer_pitch), BUFFER_BASE)
    trans = pya.DTrans(origin) * pya.DTrans.M0
    top.insert(pya.DCellInstArray(buffer_cell.cell_index(), trans))
    buffers[name] = Block(buffer_original, trans)


# TAPS
def spans(low, high, keepouts):
    pieces = [(low, high)]
    for keep_low, keep_high in keepouts:
        pieces = [part for start, stop in pieces
                  for part in ((start, min(stop, keep_low)), (max(start, keep_high), stop))
                  if part[1] > part[0]]
    return pieces


def riser(position):
    return (position - 0.6, position + 0.6)


def tap(block, name, keepouts=(), limit=None):
    """Via arrays from a supply strap up to its Metal5 band, with a strip on every metal between.
    The strips leave gaps at the keepouts, where other wires cross the strap."""
    strap, bottom = block.straps[name], block.metal(name)
    box = strap & limit if limit is not None else strap
    along_x = box.width() >= box.height()
    low, high = (box.left, box.right) if along_x else (box.bottom, box.top)
    side_low, side_high = (box.bottom, box.top) if along_x else (box.left, box.right)
    keepouts = list(keepouts)
    if bottom == "m1":
        band = strap.enlarged(0.3, 0.3)
        keepouts += [((other.left, other.right) if along_x else (other.bottom, other.top))
                     for other in block.m2 if other.overlaps(band)]
        keepouts = [(start - 0.25, stop + 0.25) for start, stop in keepouts]
    centre = (side_low + side_high) / 2
    if side_high - side_low >= ARRAY_PITCH + CUT + 0.1:
        rows = [centre - ARRAY_PITCH / 2, centre + ARRAY_PITCH / 2]
    else:
        rows = [centre]
    side = (min(min(rows) - CUT / 2 - 0.05, centre - PAD[1] / 2),
            max(max(rows) + CUT / 2 + 0.05, centre + PAD[1] / 2))
    for start, stop in spans(low + 0.3, high - 0.3, keepouts):
        count = int((stop - start - CUT - 0.1) / ARRAY_PITCH) + 1
        if count < 1:
            continue
        first = snap((start + stop) / 2 - (count - 1) * ARRAY_PITCH / 2)
        places = [first + k * ARRAY_PITCH for k in range(count)]
        along = (places[0] - PAD[0] / 2, places[-1] + PAD[0] / 2)
        for level in range(METALS.index(bottom), METALS.index("m5")):
            lower = METALS[level]
            for strip in ([lower] if lower != bottom else []) + [METALS[level + 1]]:
                if along_x:
                    metal(strip, along[0], side[0], along[1], side[1])
                else:
                    metal(strip, side[0], along[0], side[1], along[1])
            for spot in places:
                for line in rows:
                    cut(lower, *((spot, line) if along_x else (line, spot)))


# SUPPLIES
# vdd enters on the north band over the signal row and on the south band under the reference,
# which an east strap joins, and vss on the middle band. At 0.103 ohm/sq (Metal5, the kit's worst
# corner) the vss band, 9 um wide to the clamp 121 um from its pin, is 1.4 ohm, and the north vdd
# band, 7 um wide for 96 um and then 12 um wide for the 22 um along the followers, is 1.6 ohm.
# Even 2 mA drawn at the far end drops at most 3.2 mV. The followers' taps have 80 cuts a level
# (20 ohm each at worst), which adds 0.6 mV at their 0.6 mA, and the south band feeds only the
# reference and the buffers.
north_low, north_high = row + 23.5, row + 30.5
middle_low, middle_high = bias.straps["vss"].top - 5.4, row + 2.6
south_high = 3.4
buffer_low = min(block.box.left for block in buffers.values())
buffer_high = max(block.box.right for block in buffers.values())

metal("m5", 0, 0, east, south_high)
metal("m5", east - EAST_STRAP, 0, east, north_high)
metal("m5", 0, north_low, east, north_high)
metal("m5", follower.box.left + 14.0, follower.straps["vdd"].bottom - 0.3, east, north_high)
metal("m5", 0, middle_low, east - EAST_STRAP - 0.8, middle_high)
metal("m5", buffer_low - 0.3, BUFFER_BASE - 0.5, buffer_high + 0.3, middle_low)

pin("vdd", "m5", 0, north_low, 0.5, north_high)
pin("vdd", "m5", 0, 0, 0.5, south_high)
pin("vss", "m5", 0, middle_low, 0.5, middle_high)

bias_riser = bias.at("nbias").x
enable_riser = buffers["en_amp"].at("X").x
tap(stage1, "vdd")
tap(stage2, "vdd")
tap(follower, "vdd", [riser(enable_x), riser(vcm_x)],
    limit=pya.DBox(follower.box.left + 14.5, follower.box.bottom, east, follower.box.top))
tap(bias, "vdd")
tap(trim, "vdd")
tap(stage1, "vss")
tap(trim, "vss")
tap(stage2, "vss", [riser(bias_riser)])
tap(follower, "vss", [riser(vcm_x), riser(enable_riser)])
tap(bias, "vss", [riser(bias_riser)])
tap(clamp, "vss", limit=pya.DBox(0, middle_low, east, middle_high))
tap(clamp, "vdd", limit=pya.DBox(east - EAST_STRAP, 0, east, north_high))
for block in buffers.values():
    tap(block, "VDD", [riser(block.at("A").x)])
    tap(block, "VSS", [riser(block.at("X").x)])

# SIGNAL PAIRS
# Both wires of a pair have the same length, width and vias, so their capacitance and
# resistance match and a common-mode disturbance stays common mode. The shorter wire takes a
# detour for the difference. Only the output pair crosses itself, on Metal4, where its two
# clamp taps leave it.


def route(points):
    path("m3", points, SIGNAL_WIDTH)


# coil pins to stage 1
# Stage 1's inputs sit at its two ends, so the pair runs side by side to the middle and then
# splits, which makes both wires as long as the one to the far input.
inp, inn = stage1.at("inp"), stage1.at("inn")
outer = snap(max(inp.y, inn.y) + 2 * COIL_PITCH)
inner = snap(max(inp.y, inn.y) + COIL_PITCH)
turn_n = snap((inp.x + inn.x + (outer - inp.y) - (inner - inn.y)) / 2)
turn_p = turn_n + PAIR_PITCH
route([(SIGNAL_WIDTH / 2, outer), (turn_p, outer), (turn_p, inp.y), (inp.x, inp.y)])
route([(SIGNAL_WIDTH / 2, inner), (turn_n, inner), (turn_n, inn.y), (inn.x, inn.y)])
land(stage1, "inp", "m3")
land(stage1, "inn", "m3")
pin("coilp", "m3", 0, outer - SIGNAL_WIDTH / 2, 0.4, outer + SIGNAL_WIDTH / 2)
pin("coiln", "m3", 0, inner - SIGNAL_WIDTH / 2, 0.4, inner + SIGNAL_WIDTH / 2)

# stage 1 to stage 2
# The wires leave stage 1 on Metal3, cross the trim DAC on Metal4 and drop onto stage 2 on Metal3,
# so the long run sits high above the leaves' wiring.
def down_and_across(start, track, end):
    return [(start.x, start.y), (start.x, track), (end.x, track), (end.x, end.y)]


into_p, into_n = "inp", "inn"
low, high = trim.at("outp").y, trim.at("outn").y
if low < max(stage2.at("inp").y, stage2.at("inn").y) + 2.0 or high - low < 2 * PAIR_PITCH:
    raise ValueError("the trim DAC's outputs do not leave room for the stage-1 pair")
s1p = down_and_across(stage1.at("outp"), low, stage2.at(into_p))
s1n = down_and_across(stage1.at("outn"), high, stage2.at(into_n))
s1p = detour(s1p, length(s1n) - length(s1p), stage1.at("outn").x + 8.0, 2.0, -1)
for points, start, into in (s1p, "outp", into_p), (s1n, "outn", into_n):
    route(points[:2])
    path("m4", points[1:-1], SIGNAL_WIDTH)
    route(points[-2:])
    land(stage1, start, "m3")
    stack(*points[1], "m3", "m4", on_leaf=False)
    stack(*points[-2], "m3", "m4", on_leaf=False)
    land(stage2, into, "m3")
    land(trim, start, "m4")

# stage 2 to the followers
first_p, first_n = stage2.at("outp"), stage2.at("outn")
second_p, second_n = follower.at("inp"), follower.at("inn")
under = snap(min(first_n.y, second_n.y) - 0.44)
s2p = [(first_p.x, first_p.y), (second_p.x, first_p.y), (second_p.x, second_p.y)]
s2n = down_and_across(first_n, under, second_n)
s2p = detour(s2p, length(s2n) - length(s2p), stage2.box.right + 0.3, LEAF_GAP - 0.6, 1)
route(s2p)
route(s2n)
for block, name in (stage2, "outp"), (stage2, "outn"), (follower, "inp"), (follower, "inn"):
    land(block, name, "m3")

# followers to the clamp and the east edge
first_p, first_n = follower.at("outp"), follower.at("outn")
clamp_p, clamp_n = clamp.at("outp"), clamp.at("outn")
outp = [(first_p.x, first_p.y), (east - SIGNAL_WIDTH / 2, first_p.y)]
outn = [(first_n.x, first_n.y), (east - SIGNAL_WIDTH / 2, first_n.y)]
drop_p = [(clamp_p.x, first_p.y), (clamp_p.x, clamp_p.y)]
drop_n = [(clamp_n.x, first_n.y), (clamp_n.x, clamp_n.y)]
outp = detour(outp, length(outn) + length(drop_n) - length(outp) - length(drop_p),
              follower.box.right + 0.3, CLAMP_GAP - 0.6, -1)
for track, drop, name in (outp, drop_p, "outp"), (outn, drop_n, "outn"):
    route(track)
    path("m4", drop, SIGNAL_WIDTH)
    land(follower, name, "m3")
    stack(*drop[0], "m3", "m4", size=NARROW_PAD, on_leaf=False)
    land(clamp, name, "m4", size=NARROW_PAD)
pin("outp", "m3", east - 0.4, first_p.y - SIGNAL_WIDTH / 2, east, first_p.y + SIGNAL_WIDTH / 2)
pin("outn", "m3", east - 0.4, first_n.y - SIGNAL_WIDTH / 2, east, first_n.y + SIGNAL_WIDTH / 2)

# NBIAS
# One trunk under the signal row, well below every pair, with a short tap to each block.
trunk_y = snap((stage2.at("nbias").y + follower.at("nbias").y) / 2)
path("m3", [(stage1.at("nbias").x, trunk_y), (follower.at("nbias").x, trunk_y)], STATIC_WIDTH)
for block in stage2, follower:
    land(block, "nbias", "m3")
start = land(stage1, "nbias", "m3")
path("m3", [(start.x, start.y), (start.x, trunk_y)], STATIC_WIDTH)
start = land(bias, "nbias", "m4")
path("m4", [(start.x, start.y), (start.x, trunk_y)], STATIC_WIDTH)
stack(start.x, trunk_y, "m3", "m4", on_leaf=False)
start = land(trim, "nbias", "m3")
if abs(start.y - trunk_y) > 0.01:
    raise ValueError("the trim DAC's nbias port is off the trunk")

# VCM
start, end = land(bias, "vcm", "m3"), land(stage1, "vcm", "m3")
path("m3", [(start.x, start.y), (vcm_x, start.y)], STATIC_WIDTH)
path("m4", [(vcm_x, start.y), (vcm_x, end.y)], STATIC_WIDTH)
path("m3", [(vcm_x, end.y), (end.x, end.y)], STATIC_WIDTH)
for y in start.y, end.y:
    stack(vcm_x, y, "m3", "m4", on_leaf=False)

# ENABLES
# en_amp_i runs under the followers to stage 2 and the clamp, and up through the followers to
# their own switches and on over the top to stage 1. Its row crosses the vcm riser, the one
# crossing of two top-level wires, both of them static.
enable_y = row + 5.0
source = land(buffers["en_amp"], "X", "m4")
path("m4", [(source.x, source.y), (source.x, enable_y)], STATIC_WIDTH)
stage2_enable, clamp_enable = land(stage2, "en", "m3"), land(clamp, "en_amp", "m4")
path("m3", [(stage2_enable.x, enable_y), (clamp_enable.x, enable_y)], STATIC_WIDTH)
path("m3", [(stage2_enable.x, enable_y), (stage2_enable.x, stage2_enable.y)], STATIC_WIDTH)
path("m4", [(clamp_enable.x, enable_y), (clamp_enable.x, clamp_enable.y)], STATIC_WIDTH)
end = land(stage1, "en", "m3")
land(follower, "en", "m4")
path("m4", [(enable_x, enable_y), (enable_x, end.y)], STATIC_WIDTH)
path("m3", [(enable_x, end.y), (end.x, end.y)], STATIC_WIDTH)
for x, y in (source.x, enable_y), (clamp_enable.x, enable_y), (enable_x, enable_y), (enable_x, end.y):
    stack(x, y, "m3", "m4", on_leaf=False)

# The trim DAC's enable rises to stage 1's enable row over the DAC.
start = land(trim, "en", "m4")
path("m4", [(start.x, start.y), (start.x, end.y)], STATIC_WIDTH)
stack(start.x, end.y, "m3", "m4", on_leaf=False)

source, end = land(buffers["en_bias"], "X", "m4"), land(bias, "en", "m3")
path("m4", [(source.x, source.y), (source.x, end.y)], STATIC_WIDTH)
path("m3", [(source.x, end.y), (end.x, end.y)], STATIC_WIDTH)
stack(source.x, end.y, "m3", "m4", on_leaf=False)

source, end = land(buffers["clamp_n"], "X", "m3"), land(clamp, "clamp_n", "m4")
path("m3", [(source.x, source.y), (end.x, source.y)], STATIC_WIDTH)
path("m4", [(end.x, source.y), (end.x, end.y)], STATIC_WIDTH)
stack(end.x, source.y, "m3", "m4", on_leaf=False)

# CONTROL PINS
for name, block in buffers.items():
    point = land(block, "A", "m3")
    path("m3", [(point.x, STATIC_WIDTH / 2), (point.x, point.y)], STATIC_WIDTH)
    pin(name, "m3", point.x - STATIC_WIDTH / 2, 0, point.x + STATIC_WIDTH / 2, 0.4)

# TRIM PINS
# The trim pins leave the DAC northwards on Metal4, over stage 1's enable and vcm rows.
for bit in range(7):
    point = land(trim, f"trim{bit}", "m4")
    path("m4", [(point.x, point.y), (point.x, top_edge - STATIC_WIDTH / 2)], STATIC_WIDTH)
    pin(f"trim{bit}", "m4", point.x - STATIC_WIDTH / 2, top_edge - 0.4, point.x + STATIC_WIDTH / 2, top_edge)

# OUTLINE
rect(BOUNDARY, 0, 0, east, top_edge)
os.makedirs(OUT, exist_ok=True)
layout.write(os.path.join(OUT, "didt_core.gds"))

import math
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


def draw_bias():
    layout, top = new_leaf("didt_bias")

    # DEVICE SIZES
    PAIR_W, PAIR_L, PAIR_NG = 20, 1, 4  # XM1, XM2A to XM2D
    MIRROR_W, MIRROR_L, MIRROR_NG = 10, 1, 2  # XMPA, XMPB, XMPN, XMPV1 to XMPV6
    REPLICA_W, REPLICA_L, REPLICA_NG = 6, 0.3, 2  # XMR1 to XMR6
    CAP_W, CAP_L = 8, 8  # XMCA, XMCB
    UNIT_W, UNIT_L = 5, 1  # XMU
    SENSE_W, SENSE_L = 1, 1  # XMSN
    PULLUP_W, PULLUP_L = 0.3, 30  # XMSP
    KICK_W, KICK_L = 1, 0.13  # XMSU
    SWITCH_W, SWITCH_L = 2, 0.13  # XMS2
    CLAMP_W, CLAMP_L = 1, 0.13  # XMDG, XMDN, XMDV, XMDS
    RELEASE_W, RELEASE_L = 1, 0.3  # XMDP
    INV_NW, INV_NL = 0.5, 0.13  # XMIN
    INV_PW, INV_PL = 1, 0.3  # XMIP
    RS_W, RS_L = 1, 10.6  # XRS
    RG_W, RG_L = 0.5, 20  # XRG
    RH_W, RH_L = 2, 13.5  # XRH

    gap = 0.21
    taps = {}

    def tap(net, x):
        taps.setdefault(net, []).append(x)

    # FLOORPLAN
    base = 1.2
    y_rs_dummy = base + 0.7
    y_rs = y_rs_dummy + RS_W + 0.9
    y_rg = y_rs + (RS_W - RG_W) / 2
    y_ns = y_rs + RS_W + 0.6
    y_g2 = y_ns + 0.6
    y_pair = y_g2 + 1.1
    pair_top = y_pair + PAIR_W / PAIR_NG
    nets = ["d2", "ng", "pg", "nbias", "vcm", "sx", "enb", "en"]
    track = {net: pair_top + 0.6 * (k + 1) for k, net in enumerate(nets)}
    y_mirror = track["en"] + 1.1
    mirror_top = y_mirror + MIRROR_W / MIRROR_NG
    y_pullup = mirror_top + 1.1
    y_strap = y_pullup + PULLUP_W + 0.7
    strap_top = y_strap + 1.2

    # BETA MULTIPLIER
    # XM1 sits between two pairs of XM2 units (2 2 1 2 2) so that the 1:4
    # ratio, which sets gm·XRS and the gain of every stage, has one centroid.
    # A full-size dummy closes the row at each end.
    pair_span = span_of(PAIR_L, PAIR_NG)
    pattern = "D22122D"
    pair_left = -(len(pattern) * pair_span + (len(pattern) - 1) * gap) / 2
    pair_right = -pair_left
    pair_strips = []
    for index, kind in enumerate(pattern):
        x = pair_left + index * (pair_span + gap)
        device(top, "nmos", x, y_pair, w=f"{PAIR_W}u", l=f"{PAIR_L}u", ng=PAIR_NG)
        strips = strips_of(x, PAIR_L, PAIR_NG)
        gates = gates_of(x, PAIR_L, PAIR_NG)
        pair_strips.append(strips)
        rect(top, "poly", gates[0] - PAIR_L / 2, y_pair - 0.65, gates[-1] + PAIR_L / 2, y_pair - 0.18)
        for drain in strips[1::2]:
            poly_contact(top, drain, y_pair - 0.5)
        if kind == "D":
            # Each dummy drops to vss at its outer strip only, which leaves
            # room under it for the head of XRG.
            rect(top, "m1", x + 0.07, y_pair - 0.65, x + pair_span - 0.07, y_pair)
            column(top, strips[0] if index == 0 else strips[-1], base, y_pair)
        elif kind == "1":
            for drain in strips[1::2]:
                column(top, drain, y_pair - 0.5, y_pair)
                drop(top, drain, pair_top, track["ng"])
                tap("ng", drain)
            for source in strips[0::2]:
                column(top, source, base, y_pair)
        else:
            for drain in strips[1::2]:
                drop(top, drain, pair_top, track["d2"])
                drop(top, drain, y_pair - 0.5, y_g2)
                tap("d2", drain)
                tap("g2", drain)
            for source in strips[0::2]:
                drop(top, source, y_pair, y_ns)
                tap("ns", source)

    # XRG
    # Its ng head lies right under a gate contact of XM1, so ng needs no lead
    # of its own, and its g2 head drops onto the g2 lead under the left dummy.
    ng_head = pair_strips[3][3]
    g2_head = ng_head - RG_L - 0.56
    resistor(top, g2_head, y_rg, RG_W, RG_L)
    drop(top, g2_head, y_rg + RG_W / 2, y_g2)
    tap("g2", g2_head)
    column(top, ng_head, y_rg + RG_W / 2, y_pair - 0.5)

    # XRS AND ITS DUMMY
    # XRS sets the reference current, so a dummy of the same size lies along
    # it to give both long edges the same neighbours. The ns head sits under
    # the first source of XM2C.
    rs_left = pair_strips[4][0]
    rs_right = resistor(top, rs_left, y_rs, RS_W, RS_L)
    column(top, rs_left, y_rs + RS_W / 2, y_ns)
    column(top, rs_right, base, y_rs + RS_W / 2)
    resistor(top, rs_left, y_rs_dummy, RS_W, RS_L)
    column(top, rs_left, base, y_rs_dummy + RS_W / 2)
    bus(top, taps["g2"], y_g2)
    bus(top, taps["ns"], y_ns)

    # COMMON-MODE REPLICA
    # vcm is the replica's Vgs plus the drop on XRH, so XMR1 to XMR6 share one
    # row and one orientation between two dummies, right above XRH.
    replica_span = span_of(REPLICA_L, REPLICA_NG)
    replica_left = pair_right + 0.8
    y_replica = pair_top - REPLICA_W / REPLICA_NG
    y_vs = y_replica - 1.1
    vs = []
    for index, kind in enumerate("DRRRRRRD"):
        x = replica_left + index * (replica_span + gap)
        device(top, "nmos", x, y_replica, w=f"{REPLICA_W}u", l=f"{REPLICA_L}u", ng=REPLICA_NG)
        strips = strips_of(x, REPLICA_L, REPLICA_NG)
        gates = gates_of(x, REPLICA_L, REPLICA_NG)
        rect(top, "poly", gates[0] - REPLICA_L / 2, y_replica - 0.65, gates[-1] + REPLICA_L / 2, y_replica - 0.18)
        poly_contact(top, strips[1], y_replica - 0.5)
        if kind == "D":
            rect(top, "m1", x + 0.07, y_replica - 0.65, x + replica_span - 0.07, y_replica)
            column(top, strips[0], base, y_replica)
            continue
        column(top, strips[1], y_replica - 0.5, y_replica)
        drop(top, strips[1], pair_top, track["vcm"])
        tap("vcm", strips[1])
        for source in strips[0::2]:
            drop(top, source, y_replica, y_vs)
            vs.append(source)
    replica_right = x + replica_span

    # XRH AND ITS DUMMY
    # XRH sets the tail headroom through vcm, so it too has a dummy of its own
    # size along it. Both vss heads sit on the left replica dummy's drop.
    y_rh = y_vs - 0.6 - RH_W
    y_rh_dummy = y_rh - 0.9 - RH_W
    rh_left = replica_left + 0.15
    rh_right = resistor(top, rh_left, y_rh, RH_W, RH_L)
    drop(top, rh_right, y_rh + RH_W / 2, y_vs)
    vs.append(rh_right)
    resistor(top, rh_left, y_rh_dummy, RH_W, RH_L)
    column(top, rh_right, base, y_rh_dummy + RH_W / 2)
    bus(top, vs, y_vs)

    # VCM CAPACITORS
    # The gates are joined over the top and reach vcm at the outer one, clear
    # of the small devices above.
    cap_span = span_of(CAP_L, 1)
    y_cap = base + 0.6
    y_cap_gate = y_cap + CAP_W + 0.5
    cap_gates = []
    for x in pair_left - 1.2 - 2 * cap_span, pair_left - 0.6 - cap_span:
        device(top, "nmos", x, y_cap, w=f"{CAP_W}u", l=f"{CAP_L}u", ng=1)
        for strip in strips_of(x, CAP_L, 1):
            column(top, strip, base, y_cap)
        gate = gates_of(x, CAP_L, 1)[0]
        rect(top, "poly", gate - CAP_L / 2, y_cap + CAP_W + 0.18, gate + CAP_L / 2, y_cap_gate + 0.15)
        poly_contact(top, gate, y_cap_gate)
        cap_gates.append(gate)
    rect(top, "m1", cap_gates[0] - 0.15, y_cap_gate - 0.15, cap_gates[1] + 0.15, y_cap_gate + 0.15)
    drop(top, cap_gates[0], y_cap_gate, track["vcm"])
    tap("vcm", cap_gates[0])
    left = pair_left - 1.2 - 2 * cap_span - 1.8

    # PMOS MIRROR
    # The unit ratios set the loop's balance and every bias current, so all
    # nine units share one row and one NWell. XMPA and XMPB sit side by side
    # in the middle, the XMPV units three on each side, and a dummy ends the
    # row at each end.
    mirror_span = span_of(MIRROR_L, MIRROR_NG)
    pattern = "DVVVNABVVVD"
    mirror_left = -pattern.index("A") * (mirror_span + gap) - mirror_span / 2
    drains = {"A": "ng", "B": "pg", "N": "nbias", "V": "vcm"}
    gate_taps = []
    for index, kind in enumerate(pattern):
        x = mirror_left + index * (mirror_span + gap)
        device(top, "pmos", x, y_mirror, w=f"{MIRROR_W}u", l=f"{MIRROR_L}u", ng=MIRROR_NG)
        strips = strips_of(x, MIRROR_L, MIRROR_NG)
        gates = gates_of(x, MIRROR_L, MIRROR_NG)
        rect(top, "poly", gates[0] - MIRROR_L / 2, mirror_top + 0.18, gates[-1] + MIRROR_L / 2, mirror_top + 0.65)
        poly_contact(top, strips[1], mirror_top + 0.5)
        if kind == "D":
            rect(top, "m1", x + 0.07, y_mirror, x + mirror_span - 0.07, y_strap)
            continue
        via1(top, strips[1], mirror_top + 0.5)
        gate_taps.append(strips[1])
        for source in strips[0::2]:
            column(top, source, mirror_top, y_strap)
        drop(top, strips[1], y_mirror, track[drains[kind]])
        tap(drains[kind], strips[1])
        if kind == "B":
            column(top, strips[1], mirror_top, mirror_top + 0.5)
    bus(top, gate_taps, mirror_top + 0.5)
    mirror_right = x + mirror_span

    # START-UP PULL-UP
    # XMSP runs along the mirror under the vdd strap, and its gate is taken
    # out over the drain end, clear of the mirror's source leads.
    drain = mirror_right + 0.72
    x = drain - 0.15 - (PULLUP_L + 0.38)
    device(top, "pmos", x, y_pullup, w=f"{PULLUP_W}u", l=f"{PULLUP_L}u", ng=1)
    column(top, x + 0.15, y_pullup, y_strap)
    drop(top, drain, y_pullup + PULLUP_W, track["sx"])
    tap("sx", drain)
    pad = drain + 0.6
    y_pad = y_pullup + PULLUP_W + 0.33
    rect(top, "poly", x + 0.04 + PULLUP_L, y_pullup + PULLUP_W + 0.1, pad + 0.15, y_pad + 0.15)
    poly_contact(top, pad, y_pad)
    drop(top, pad, y_pad, track["enb"])
    tap("enb", pad)

    # SMALL DEVICES
    # Each hangs above the channel with its gate contact to the right. Leads
    # on the channel drop to it, and the supply lead rises to the strap.
    def hang(kind, x, w, length, fingers, leads, gate):
        device(top, kind, x, y_mirror, w=f"{w}u", l=f"{length}u", ng=fingers)
        strips = strips_of(x, length, fingers)
        pad = strips[-1] + 0.45
        rect(top, "poly", gates_of(x, length, fingers)[0] - length / 2, y_mirror - 0.65, pad + 0.15, y_mirror - 0.18)
        poly_contact(top, pad, y_mirror - 0.5)
        drop(top, pad, y_mirror - 0.5, track[gate])
        tap(gate, pad)
        # A diode's drain and gate land side by side on one lead, so the
        # notch between their vias is filled.
        if leads[-1] == gate:
            rect(top, "m1", strips[-1], track[gate] - 0.145, pad, track[gate] + 0.145)
        for strip, net in zip(strips, leads):
            if net in track:
                drop(top, strip, y_mirror, track[net])
                tap(net, strip)
            else:
                column(top, strip, y_mirror, y_strap)
        return pad + 0.15

    # pmos beside the mirror
    x = pad + 0.55
    x = hang("pmos", x, INV_PW, INV_PL, 1, ["vdd", "enb"], "en") + 0.4  # XMIP
    nwell_right = hang("pmos", x, RELEASE_W, RELEASE_L, 1, ["vdd", "pg"], "en") + 0.3  # XMDP

    # nmos left of the mirror
    # The clamps go in pairs that share one vss strip.
    right = mirror_left - 0.92
    cluster = [
        (SWITCH_W, SWITCH_L, 1, ["d2", "pg"], "en"),  # XMS2
        (KICK_W, KICK_L, 1, ["ng", "pg"], "sx"),  # XMSU
        (2 * CLAMP_W, CLAMP_L, 2, ["ng", "vss", "nbias"], "enb"),  # XMDG, XMDN
        (2 * CLAMP_W, CLAMP_L, 2, ["vcm", "vss", "sx"], "enb"),  # XMDV, XMDS
        (SENSE_W, SENSE_L, 1, ["vss", "sx"], "nbias"),  # XMSN
        (UNIT_W, UNIT_L, 1, ["vss", "nbias"], "nbias"),  # XMU
        (INV_NW, INV_NL, 1, ["vss", "enb"], "en"),  # XMIN
    ]
    for w, length, fingers, leads, gate in cluster:
        x = right - fingers * (length + 0.38) - 0.75
        hang("nmos", x, w, length, fingers, leads, gate)
        right = x - 0.4

    # CHANNEL
    for net in nets:
        bus(top, taps[net], track[net])

    # SUPPLIES
    strap(top, left, 0, replica_right + 0.3, base)
    device(top, "ptap1", left + 0.1, 0.1, w=f"{replica_right + 0.1 - left:.2f}u", l="1u")
    strap(top, left, base - 0.6, left + 1.2, strap_top)
    strap(top, left, y_strap, mirror_left - 1.3, strap_top)
    device(top, "ptap1", left + 1.4, y_strap + 0.1, w=f"{mirror_left - 2.9 - left:.2f}u", l="1u")
    strap(top, mirror_left - 0.7, y_strap, nwell_right, strap_top)
    device(top, "ntap1", mirror_left - 0.2, y_strap + 0.1, w=f"{nwell_right - 0.3 - mirror_left:.2f}u", l="1u")
    rect(top, "nwell", mirror_left - 0.31, y_mirror - 0.31, nwell_right, strap_top - 0.1 + 0.24)

    # PORTS
    port(top, "m2", "vdd", 0, y_strap + 0.6)
    port(top, "m2", "vss", 0, base / 2)
    for net in "en", "nbias", "vcm":
        port(top, "m2", net, min(taps[net]), track[net])
    return top


def draw_stage1():
    # DEVICE SIZES
    PAIR_W, PAIR_L, PAIR_NG = 72.0, 0.3, 12  # XM1, XM2
    TAIL_W, TAIL_L, TAIL_UNITS = 60.0, 1.0, 12  # XMT1, XMT2
    SWITCH_W, SWITCH_L, SWITCH_NG = 20.0, 0.13, 4  # XMS1, XMS2
    LOAD_W, LOAD_L = 2.0, 8.6  # XRLP, XRLN
    DEG_W, DEG_L = 2.0, 2.22  # XRDEG
    BIAS_W, BIAS_L = 0.5, 46.0  # XRBP, XRBN
    PASS_N_W, PASS_N_L = 1.0, 0.13  # XMBNP, XMBNN
    PASS_P_W, PASS_P_L = 1.0, 0.3  # XMBPP, XMBPN
    PULL_W, PULL_L = 0.5, 0.13  # XMGP, XMGN
    INV_N_W, INV_N_L = 0.5, 0.13  # XMI1
    INV_P_W, INV_P_L = 1.0, 0.3  # XMI2

    layout, top = new_leaf("didt_stage1")

    def size(value):
        return f"{value:g}u"

    def m1(x1, y1, x2, y2):
        rect(top, "m1", x1, y1, x2, y2)

    def m2(x1, y1, x2, y2):
        rect(top, "m2", x1, y1, x2, y2)

    def m2_line(x, y1, y2):
        m2(x - 0.145, min(y1, y2) - 0.145, x + 0.145, max(y1, y2) + 0.145)

    def nmos(x, y, w, l, ng=1):
        device(top, "nmos", x, y, w=size(w), l=size(l), ng=ng)

    # TAIL ROW
    # Every tail unit has the shape of the reference's unit diode (one finger, W and L
    # as drawn there), so the mirror ratio holds. The units alternate ABBA between the
    # sides along one row, and a shorted dummy closes each end.
    tail_h = TAIL_W / TAIL_UNITS
    tail_pitch = TAIL_L + 0.68 + 0.24
    tail_count = 2 * TAIL_UNITS + 2
    width = tail_count * tail_pitch - 0.24
    y_tail = 2.0
    tail_x = [index * tail_pitch for index in range(tail_count)]
    tail_side = ["dummy"] + ["p" if index % 4 in (0, 3) else "n" for index in range(2 * TAIL_UNITS)] + ["dummy"]
    tail_bus = {"p": y_tail + 0.9, "n": y_tail + 1.7}
    y_gate_tail = y_tail + tail_h + 0.44

    m1(0, 0, width, 1.2)
    for x in tail_x[2:-2:2]:
        device(top, "ptap1", x + 0.34, 0.1, w="1u", l="1u")

    for x, side in zip(tail_x, tail_side):
        nmos(x, y_tail, tail_h, TAIL_L)
        source, drain = strips_of(x, TAIL_L, 1)
        if side == "dummy":
            rect(top, "poly", x + 0.34, y_tail - 0.6, x + 0.34 + TAIL_L, y_tail - 0.18)
            poly_contact(top, x + 0.34 + TAIL_L / 2, y_tail - 0.45)
            m1(x + 0.07, 1.0, drain + 0.08, y_tail + 0.3)
            continue
        m1(source - 0.08, 1.0, source + 0.08, y_tail + 0.2)
        via1(top, drain, tail_bus[side])
        poly_contact(top, x + 0.34 + TAIL_L / 2, y_gate_tail)

    first, last = tail_x[1], tail_x[-2]
    for side in "pn":
        drains = [strips_of(x, TAIL_L, 1)[1] for x, s in zip(tail_x, tail_side) if s == side]
        m2(drains[0] - 0.2, tail_bus[side] - 0.19, drains[-1] + 0.2, tail_bus[side] + 0.19)
    rect(top, "poly", first + 0.34, y_tail + tail_h + 0.18, last + 0.34 + TAIL_L, y_tail + tail_h + 0.7)
    m1(first + 0.19 + TAIL_L / 2, y_gate_tail - 0.15, last + 0.49 + TAIL_L / 2, y_gate_tail + 0.15)
    port(top, "m1", "nbias", first + 0.34 + TAIL_L / 2, y_gate_tail)

    # INPUT PAIR ROW
    # XM1 (A) and XM2 (B) are split into two-finger units placed ABBA ABBA ABBA in one
    # row, so both sides share one centroid, with a shorted dummy finger at each end.
    finger_h = PAIR_W / PAIR_NG
    pair_units = PAIR_NG // 2
    unit_w = 0.3 + 2 * (PAIR_L + 0.38)
    dummy_w = 0.3 + PAIR_L + 0.38
    row_w = 2 * dummy_w + 2 * pair_units * unit_w + (2 * pair_units + 1) * 0.3
    x_pair = (width - row_w) / 2
    # The pair stands 3.5 um above the tails to keep nbias off the lower gate bus (inn).
    y_pair = y_tail + tail_h + 3.5
    y_inp, y_inn = y_pair - 1.15, y_pair - 1.75
    pair_x = [x_pair + dummy_w + 0.3 + index * (unit_w + 0.3) for index in range(2 * pair_units)]
    pair_side = ["p" if index % 4 in (0, 3) else "n" for index in range(2 * pair_units)]  # p is XM1
    source_bus = {"p": y_pair + 0.9, "n": y_pair + 1.6}
    drain_bus = {"p": y_pair + finger_h - 1.6, "n": y_pair + finger_h - 0.9}  # outn, outp
    y_exit = y_pair + finger_h - 0.25

    for x, side in zip(pair_x, pair_side):
        device(top, "nmos", x, y_pair, w=size(2 * finger_h), l=size(PAIR_L), ng=2)
        left, drain, right = strips_of(x, PAIR_L, 2)
        via1(top, left, source_bus[side])
        via1(top, right, source_bus[side])
        via1(top, drain, drain_bus[side])
        gate = x + 0.34 + PAIR_L + 0.19
        rect(top, "poly", x + 0.34, y_pair - 0.6, x + 0.34 + 2 * PAIR_L + 0.38, y_pair - 0.18)
        poly_contact(top, gate, y_pair - 0.45)
        if side == "p":
            m1(gate - 0.15, y_inp - 0.15, gate + 0.15, y_pair - 0.3)
        else:
            via1(top, gate, y_pair - 0.45)
            m2_line(gate, y_inn, y_pair - 0.45)
            via1(top, gate, y_inn)

    for x in (x_pair, pair_x[-1] + unit_w + 0.3):
        nmos(x, y_pair, finger_h, PAIR_L)
        source, drain = strips_of(x, PAIR_L, 1)
        rect(top, "poly", x + 0.34, y_pair - 0.6, x + 0.34 + PAIR_L, y_pair - 0.18)
        poly_contact(top, x + 0.34 + PAIR_L / 2, y_pair - 0.45)
        m1(x + 0.07, y_pair - 0.6, drain + 0.08, y_pair + 0.05)
        m1(source - 0.08, y_pair + finger_h, source + 0.08, y_pair + finger_h + 0.6)
        m1(drain - 0.08, y_pair + finger_h, drain + 0.08, y_pair + finger_h + 0.6)
        device(top, "ptap1", x - 0.01, y_pair + finger_h + 0.45, w="1u", l="1u")

    for side in "pn":
        drains = [strips_of(x, PAIR_L, 2)[1] for x, s in zip(pair_x, pair_side) if s == side]
        m2(drains[0] - 0.2, drain_bus[side] - 0.19, drains[-1] + 0.2, drain_bus[side] + 0.19)

    # SWITCHES
    # XMS1 stands over tail unit 4 of side p, so its outer strip meets that unit's drain.
    switch_h = SWITCH_W / SWITCH_NG
    x_switch_p = strips_of(tail_x[4], TAIL_L, 1)[1] - 0.15
    switch_w = 0.3 + SWITCH_NG * (SWITCH_L + 0.38)
    x_switch_n = width - x_switch_p - switch_w
    for x, side in ((x_switch_p, "p"), (x_switch_n, "n")):
        nmos(x, y_pair, SWITCH_W, SWITCH_L, SWITCH_NG)
        points = strips_of(x, SWITCH_L, SWITCH_NG)
        for point in points[1::2]:
            via1(top, point, source_bus[side])
        for point in points[0::2]:
            via1(top, point, y_pair + 2.4)
        m2(points[0] - 0.2, y_pair + 2.21, points[-1] + 0.2, y_pair + 2.59)
        rect(top, "poly", x + 0.34, y_pair + switch_h + 0.18, x + switch_w - 0.34, y_pair + switch_h + 0.5)
        poly_contact(top, points[2], y_pair + switch_h + 0.4)

    # Source buses run out over their own switch only, so the other side's bus is never crossed.
    sources_p = [p for x, s in zip(pair_x, pair_side) if s == "p" for p in strips_of(x, PAIR_L, 2)[0::2]]
    sources_n = [p for x, s in zip(pair_x, pair_side) if s == "n" for p in strips_of(x, PAIR_L, 2)[0::2]]
    switch_p = strips_of(x_switch_p, SWITCH_L, SWITCH_NG)
    switch_n = strips_of(x_switch_n, SWITCH_L, SWITCH_NG)
    m2(switch_p[1] - 0.2, source_bus["p"] - 0.19, sources_p[-1] + 0.2, source_bus["p"] + 0.19)
    m2(sources_n[0] - 0.2, source_bus["n"] - 0.19, switch_n[3] + 0.2, source_bus["n"] + 0.19)

    # Tail to switch, each from the outer tail strip of its switch.
    units_n = [k for k, s in enumerate(tail_side) if s == "n"]
    k_n = min(units_n, key=lambda k: abs(strips_of(tail_x[k], TAIL_L, 1)[1] - switch_n[0]))
    for k, point in ((4, switch_p[0]), (k_n, switch_n[0])):
        drain = strips_of(tail_x[k], TAIL_L, 1)[1]
        y_jog = y_tail + tail_h + 0.95
        via1(top, drain, y_tail + tail_h - 0.25)
        m2_line(drain, y_tail + tail_h - 0.25, y_jog)
        m2(min(drain, point) - 0.145, y_jog - 0.145, max(drain, point) + 0.145, y_jog + 0.145)
        via1(top, point, y_pair + 0.2)
        m2_line(point, y_jog, y_pair + 0.2)

    # RESISTOR GROUP
    # The loads and the degeneration resistor stand side by side in one orientation with a
    # dummy at each end, because the gain is a ratio of their values.
    centre = strips_of(pair_x[pair_units - 1], PAIR_L, 2)[1]
    x_outn = strips_of(pair_x[pair_units - 2], PAIR_L, 2)[1]
    x_outp = strips_of(pair_x[pair_units], PAIR_L, 2)[1]
    x_srcp = strips_of(pair_x[pair_units - 2], PAIR_L, 2)[2]
    x_srcn = strips_of(pair_x[pair_units - 1], PAIR_L, 2)[0]
    y_res = y_pair + finger_h + 1.0
    gap = 0.85  # SalBlock spacing
    x_deg = centre - DEG_W / 2
    x_loadn = x_deg - gap - LOAD_W
    x_loadp = x_deg + DEG_W + gap
    dummies = (x_loadn - gap - LOAD_W, x_loadp + LOAD_W + gap)
    for x, w, l in ((x_loadn, LOAD_W, LOAD_L), (x_deg, DEG_W, DEG_L), (x_loadp, LOAD_W, LOAD_L)):
        device(top, "rppd", x, y_res, w=size(w), l=size(l), b=0)
    for x in dummies:
        device(top, "rppd", x, y_res, w=size(LOAD_W), l=size(LOAD_L), b=0)

    y_low = y_res - 0.28
    y_vdd = y_res + LOAD_L + 0.74
    # outn and outp leave from the drains on either side of the centre unit and rise
    # straight to their loads, so both outputs stay short and alike.
    for x in (x_outn, x_outp, x_srcp, x_srcn):
        via1(top, x, y_exit)
    # The exits need not lie over their resistors, so the pads are stretched to meet them.
    for x, x_res, w in ((x_outn, x_loadn, LOAD_W), (x_outp, x_loadp, LOAD_W), (x_srcn, x_deg, DEG_W)):
        m2_line(x, y_exit, y_low)
        via1(top, x, y_low)
        m1(min(x - 0.145, x_res + 0.02), y_low - 0.15, max(x + 0.145, x_res + w - 0.02), y_low + 0.15)
    y_deg_top = y_res + DEG_L + 0.28
    m2_line(x_srcp, y_exit, y_deg_top)
    m2(x_srcp - 0.145, y_deg_top - 0.145, x_srcn + 0.145, y_deg_top + 0.145)
    via1(top, x_srcn, y_deg_top)
    m1(x_loadn + 0.02, y_res + LOAD_L + 0.13, x_loadp + LOAD_W - 0.02, y_vdd + 0.2)
    port(top, "m2", "outn", x_outn, (y_exit + y_low) / 2)
    port(top, "m2", "outp", x_outp, (y_exit + y_low) / 2)

    # Dummy resistors are tied to the substrate by a tap beside each.
    for x, tap in ((dummies[0], dummies[0] - 1.76), (dummies[1], dummies[1] + LOAD_W + 0.76)):
        edge = x + 0.02 if tap < x else x + LOAD_W - 0.32
        m1(edge, y_res - 0.43, edge + 0.3, y_res + LOAD_L + 0.43)
        device(top, "ptap1", tap, y_res + 3.4, w="1u", l="1u")
        m1(min(tap + 0.5, edge), y_res + 3.55, max(tap + 0.5, edge + 0.3), y_res + 4.25)

    # SUPPLY STRAPS
    m1(0, y_vdd, width, y_vdd + 1.2)
    port(top, "m1", "vdd", width / 2, y_vdd + 0.6)
    port(top, "m1", "vss", width / 2, 0.6)

    # BIAS RESISTORS
    # XRBN is set 0.8 um left of XRBP so that each end has a lane of its own.
    lane = {"vss": 0.7, "rb": 1.16, "in": 1.96, "vcm": 2.7, "en_b": 3.3, "en": 3.9}
    y_bias_p = y_vdd + 1.9
    y_bias_n = y_bias_p + 1.4
    x_bias_p = lane["in"] + BIAS_L + 0.28
    x_bias_n = lane["rb"] + BIAS_L + 0.28
    device(top, "rppd", x_bias_p, y_bias_p, rotation=1, w=size(BIAS_W), l=size(BIAS_L), b=0)
    device(top, "rppd", x_bias_n, y_bias_n, rotation=1, w=size(BIAS_W), l=size(BIAS_L), b=0)
    pad_p, pad_n = y_bias_p + BIAS_W / 2, y_bias_n + BIAS_W / 2

    # CONTROL TRACKS
    tracks = {"en": y_bias_n + 1.2, "en_b": y_bias_n + 1.8, "vcm": y_bias_n + 2.4}
    for name, y in tracks.items():
        m2(lane[name] - 0.145, y - 0.15, width - lane[name] + 0.145, y + 0.15)
    port(top, "m2", "vcm", width / 2, tracks["vcm"])
    port(top, "m2", "en", width / 2, tracks["en"])

    # SIDES
    # Each side hangs its small devices off vertical Metal2 lanes. Terminals reach the lanes
    # on Metal1 stubs, so the lanes are never crossed on their own layer.
    def side(mirror):
        def X(x):
            return width - x if mirror else x

        reach = {}

        def hook(name, y, x_end):
            x_lane = X(lane[name])
            reach.setdefault(name, []).append(y)
            via1(top, x_lane, y)
            m1(X(lane[name] - 0.145), y - 0.15, X(x_end), y + 0.15)

        def small(kind, x, y, w, l, outer, inner, gate):
            origin = X(x + l + 0.68) if mirror else x
            device(top, kind, origin, y, w=size(w), l=size(l), ng=1)
            x_outer, x_inner = x + 0.15, x + l + 0.53
            x_gate = x + 0.34 + l / 2
            if outer:
                hook(outer, y + w / 2, x_outer + 0.08)
            if inner:
                m1(X(x_inner - 0.08), y - 0.8, X(x_inner + 0.08), y)
                hook(inner, y - 0.65, x_inner + 0.08)
            rect(top, "poly", X(x + 0.34), y + w, X(x + 0.34 + l), y + w + 0.55)
            poly_contact(top, X(x_gate), y + w + 0.55)
            hook(gate, y + w + 0.55, x_gate + 0.15)
            return x_inner

        x_dev = 4.6
        pull = small("nmos", x_dev, y_pair - 0.4, PULL_W, PULL_L, "vss", None, "en_b")
        bus = y_inn if mirror else y_inp
        m1(X(pull - 0.08), bus - 0.15, X(pull + 0.08), y_pair - 0.4)
        m1(X(lane["in"] - 0.145), bus - 0.15, X(x_dev + 0.81), bus + 0.15)
        via1(top, X(lane["in"]), bus)
        reach.setdefault("in", []).append(bus)

        hook("en", y_pair + switch_h + 0.4, x_switch_p + switch_w / 2 + 0.15)

        small("nmos", x_dev, y_res, PASS_N_W, PASS_N_L, "vcm", "rb", "en")
        small("pmos", x_dev, y_vdd - 3.0, PASS_P_W, PASS_P_L, "vcm", "rb", "en_b")
        x_tap = x_dev + 1.6
        if mirror:
            small("nmos", x_dev, y_pair + 2.0, INV_N_W, INV_N_L, "vss", "en_b", "en")
            inverter = small("pmos", x_dev, y_vdd - 6.0, INV_P_W, INV_P_L, "en_b", None, "en")
            m1(X(inverter - 0.08), y_vdd - 5.65, X(x_tap + 0.5), y_vdd - 5.35)
            y_well = y_vdd - 6.31
        else:
            y_well = y_vdd - 3.31
        device(top, "ntap1", X(x_tap + 1.0) if mirror else x_tap, y_well + 0.31, w="1u", l=size(y_vdd - y_well - 0.8))
        m1(X(x_tap + 0.08), y_well + 0.5, X(x_tap + 0.92), y_vdd + 0.1)
        rect(top, "nwell", X(x_dev - 0.31), y_well, X(x_tap + 1.24), y_vdd + 0.2)

        # Lanes, with the bias resistor ends and the control tracks.
        reach["vss"].append(0.6)
        via1(top, X(lane["vss"]), 0.6)
        reach["rb"].append(pad_p if mirror else pad_n)
        reach["in"].append(pad_n if mirror else pad_p)
        for name in ("en", "en_b", "vcm"):
            reach[name].append(tracks[name])
        for name in ("rb", "in"):
            via1(top, X(lane[name]), reach[name][-1])
        for name, ys in reach.items():
            half = 0.5 if name == "vss" else 0.15
            m2(X(lane[name]) - half, min(ys) - 0.15, X(lane[name]) + half, max(ys) + 0.15)

    side(False)
    side(True)
    port(top, "m2", "inp", lane["in"], (y_inp + y_vdd) / 2)
    port(top, "m2", "inn", width - lane["in"], (y_inp + y_vdd) / 2)

    # The input buses are mirror images, each running under the pair to the lane on its own
    # side, because the input capacitance sets the coil's resonance.
    gates_p = [x + 0.34 + PAIR_L + 0.19 for x, s in zip(pair_x, pair_side) if s == "p"]
    gates_n = [x + 0.34 + PAIR_L + 0.19 for x, s in zip(pair_x, pair_side) if s == "n"]
    m1(lane["in"] - 0.145, y_inp - 0.15, gates_p[-1] + 0.15, y_inp + 0.15)
    m1(gates_n[0] - 0.15, y_inn - 0.15, width - lane["in"] + 0.145, y_inn + 0.15)
    return top


def draw_stage2():
    layout, top = new_leaf("didt_stage2")

    # DEVICE SIZES
    PAIR_W, PAIR_L, PAIR_NG = 30, 0.3, 6  # XM1, XM2
    TAIL_W, TAIL_L, TAIL_UNITS = 30, 1, 6  # XMT1, XMT2
    SWITCH_W, SWITCH_L, SWITCH_NG = 20, 0.13, 4  # XMS1, XMS2
    LOAD_L, DEG_L, RES_W = 7.98, 5.16, 1  # XRLP, XRLN, XRDEG

    gap = 0.21
    pair_finger = PAIR_W / PAIR_NG
    tail_finger = TAIL_W / TAIL_UNITS

    # ROW HEIGHTS
    strap_top = 1.2
    y_nbias = 1.75
    tail_bottom = 2.35
    tail_top = tail_bottom + tail_finger
    y_tail_p = tail_bottom + 2.0
    y_tail_n = tail_bottom + 3.1
    pair_bottom = tail_top + 3.15
    pair_top = pair_bottom + pair_finger
    y_gate = pair_bottom - 0.5
    y_inp = pair_bottom - 1.05
    y_inn = pair_bottom - 1.6
    y_vss = pair_bottom - 2.15  # shields the inputs from en
    y_en = pair_bottom - 2.7
    y_src_p = pair_bottom + 1.2
    y_src_n = pair_bottom + 2.0
    y_outn = pair_top + 0.6
    y_outp = pair_top + 1.15
    y_link = pair_top + 1.9
    res_bottom = y_link + 0.28

    # TAIL ROW
    # Every unit is a separate one-finger device of the reference's unit diode
    # shape, so the tails copy it with the same diffusion and edges.
    # Units are placed ABBA (XMT1 = A) for a common centroid, with a dummy at each end.
    tail_pattern = ("ABBA" * TAIL_UNITS)[: 2 * TAIL_UNITS]
    tail_cell = "D" + tail_pattern + "D"
    tail_width = nmos_fingers(0, TAIL_L, 1)[2]
    row_width = len(tail_cell) * tail_width + (len(tail_cell) - 1) * gap
    left = -row_width / 2
    right = row_width / 2
    tail_gates = []
    tail_drains = {"A": [], "B": []}
    for index, kind in enumerate(tail_cell):
        x = left + index * (tail_width + gap)
        device(top, "nmos", x, tail_bottom, w=f"{tail_finger}u", l=f"{TAIL_L}u", ng="1")
        strips, gates, _ = nmos_fingers(x, TAIL_L, 1)
        gate = gates[0]
        rect(top, "poly", gate - TAIL_L / 2, y_nbias - 0.15, gate + TAIL_L / 2, tail_bottom)
        poly_contact(top, gate, y_nbias)
        if kind == "D":
            rect(top, "m1", x + 0.07, 0, x + tail_width - 0.07, tail_bottom)
            rect(top, "m1", x + 0.07, tail_top, x + tail_width - 0.07, y_vss + 0.15)
            via1(top, gate, y_vss)
            continue
        source, drain = strips if x < 0 else strips[::-1]
        rect(top, "m1", source - 0.08, 0, source + 0.08, tail_bottom)
        via1(top, gate, y_nbias)
        via1(top, drain, y_tail_p if kind == "A" else y_tail_n)
        tail_gates.append(gate)
        tail_drains[kind].append(drain)
    rect(top, "m2", tail_gates[0] - 0.15, y_nbias - 0.15, tail_gates[-1] + 0.15, y_nbias + 0.15)

    # SUBSTRATE TIE AND VSS STRAP
    device(top, "ptap1", left + 0.1, 0.1, w=f"{row_width - 0.2:.2f}u", l="1u")
    rect(top, "m1", left - 0.3, 0, right + 0.3, strap_top)
    rect(top, "m2", left - 0.3, 0, right + 0.3, strap_top)
    for k in range(int(row_width)):
        via1(top, left + 0.5 + k, 0.6)

    # INPUT PAIR
    # Two-finger units with the drain shared in the middle, interleaved ABABAB
    # (XM1 = A). Both outputs then see the same drain area, the ad of the
    # schematic, and a dummy at each end gives every unit the same neighbours.
    unit_ng = 2
    pair_cell = "D" + "AB" * (PAIR_NG // unit_ng) + "D"
    dummy_width = nmos_fingers(0, PAIR_L, 1)[2]
    unit_width = nmos_fingers(0, PAIR_L, unit_ng)[2]
    pair_width = 2 * dummy_width + (len(pair_cell) - 2) * unit_width + (len(pair_cell) - 1) * gap
    x = -pair_width / 2
    pair_sources = {"A": [], "B": []}
    pair_drains = {"A": [], "B": []}
    pair_contacts = {"A": [], "B": []}
    for kind in pair_cell:
        if kind == "D":
            device(top, "nmos", x, pair_bottom, w=f"{pair_finger}u", l=f"{PAIR_L}u", ng="1")
            strips, gates, width = nmos_fingers(x, PAIR_L, 1)
            rect(top, "poly", gates[0] - PAIR_L / 2, y_gate - 0.15, gates[0] + PAIR_L / 2, pair_bottom)
            poly_contact(top, gates[0], y_gate)
            rect(top, "m1", x + 0.07, y_vss - 0.15, x + width - 0.07, pair_bottom)
            via1(top, gates[0], y_vss)
            x += width + gap
            continue
        device(top, "nmos", x, pair_bottom, w=f"{unit_ng * pair_finger}u", l=f"{PAIR_L}u", ng=str(unit_ng))
        strips, gates, width = nmos_fingers(x, PAIR_L, unit_ng)
        drain = strips[1]
        rect(top, "poly", gates[0] - PAIR_L / 2, y_gate - 0.15, gates[-1] + PAIR_L / 2, pair_bottom - 0.18)
        poly_contact(top, drain, y_gate)
        y_input = y_inp if kind == "A" else y_inn
        rect(top, "m1", drain - 0.15, y_input, drain + 0.15, y_gate)
        via1(top, drain, y_input)
        y_output = y_outn if kind == "A" else y_outp
        rect(top, "m1", drain - 0.08, pair_top, drain + 0.08, y_output)
        via1(top, drain, y_output)
        for source in strips[0], strips[2]:
            via1(top, source, y_src_p if kind == "A" else y_src_n)
        pair_sources[kind] += [strips[0], strips[2]]
        pair_drains[kind].append(drain)
        pair_contacts[kind].append(drain)
        x += width + gap
    for kind, y in ("A", y_inp), ("B", y_inn):
        rect(top, "m2", pair_contacts[kind][0] - 0.15, y - 0.15, pair_contacts[kind][-1] + 0.15, y + 0.15)

    # POWER-DOWN SWITCHES
    # The outer strips and the middle one go to the tail, the other two to the pair.
    _, _, switch_width = nmos_fingers(0, SWITCH_L, SWITCH_NG)
    y_bar = pair_bottom - 1.05
    switch_gates = []
    risers = []
    for side in (-1, 1):
        x = -pair_width / 2 - gap - switch_width if side < 0 else pair_width / 2 + gap
        device(top, "nmos", x, pair_bottom, w=f"{SWITCH_W}u", l=f"{SWITCH_L}u", ng=str(SWITCH_NG))
        strips, gates, _ = nmos_fingers(x, SWITCH_L, SWITCH_NG)
        gate = x - 0.4 if side < 0 else x + switch_width + 0.4
        first, last = gates[0] - SWITCH_L / 2, gates[-1] + SWITCH_L / 2
        rect(top, "poly", min(gate - 0.15, first), y_gate - 0.15, max(gate + 0.15, last), pair_bottom - 0.18)
        poly_contact(top, gate, y_gate)
        rect(top, "m1", gate - 0.15, y_en, gate + 0.15, y_gate)
        via1(top, gate, y_en)
        switch_gates.append(gate)

        centre = x + switch_width / 2
        lead = min(tail_gates, key=lambda g: abs(g - centre))
        y_tail = y_tail_p if side < 0 else y_tail_n
        for strip in strips[0::2]:
            rect(top, "m1", strip - 0.08, y_bar, strip + 0.08, pair_bottom)
        rect(top, "m1", min(strips[0], lead) - 0.15, y_bar - 0.15, max(strips[-1], lead) + 0.15, y_bar + 0.15)
        rect(top, "m1", lead - 0.15, y_tail, lead + 0.15, y_bar)
        via1(top, lead, y_tail)
        tail_drains["A" if side < 0 else "B"].append(lead)

        y_source = y_src_p if side < 0 else y_src_n
        for strip in strips[1::2]:
            via1(top, strip, y_source)
        risers.append(strips[1] if side < 0 else strips[3])
    rect(top, "m2", switch_gates[0] - 0.15, y_en - 0.15, switch_gates[1] + 0.15, y_en + 0.15)
    for kind, y in ("A", y_tail_p), ("B", y_tail_n):
        rect(top, "m2", min(tail_drains[kind]) - 0.15, y - 0.15, max(tail_drains[kind]) + 0.15, y + 0.15)

    # SOURCE BUSES
    rect(top, "m2", risers[0] - 0.15, y_src_p - 0.15, max(pair_sources["A"]) + 0.15, y_src_p + 0.15)
    rect(top, "m2", min(pair_sources["B"]) - 0.15, y_src_n - 0.15, risers[1] + 0.15, y_src_n + 0.15)
    rect(top, "m2", left, y_vss - 0.15, right, y_vss + 0.15)

    # LOADS AND DEGENERATION
    # The loads and XRDEG lie side by side in one direction between two
    # dummies, because the gain is a ratio of their values.
    # One resistor per pair unit, so the load leads fall between the drain strips.
    res_pitch = unit_width + gap
    heads = {}
    for k, name in enumerate(["left dummy", "XRLP", "XRDEG", "XRLN", "right dummy"]):
        x = (k - 2) * res_pitch - RES_W / 2
        length = DEG_L if name == "XRDEG" else LOAD_L
        device(top, "rppd", x, res_bottom, w=f"{RES_W}u", l=f"{length}u", b="0")
        heads[name] = x + RES_W / 2
    y_top_head = res_bottom + LOAD_L + 0.28

    # DUMMY RESISTORS TO VSS
    for xc in heads["left dummy"], heads["right dummy"]:
        rect(top, "m1", xc - 0.15, y_link, xc + 0.15, y_top_head)
    rect(top, "m1", left - 0.3, y_link - 0.15, heads["left dummy"], y_link + 0.15)
    rect(top, "m1", heads["right dummy"], y_link - 0.15, right + 0.3, y_link + 0.15)
    rect(top, "m1", left - 0.3, 0, left + 0.23, y_link)
    rect(top, "m1", right - 0.23, 0, right + 0.3, y_link)

    # OUTPUTS
    # Each load drops straight onto one Metal2 bus over the pair drains, and
    # the two sides mirror each other, because the output node has a budget of
    # about 85 fF with the follower's input.
    for name, y_output in ("XRLP", y_outp), ("XRLN", y_outn):
        xc = heads[name]
        rect(top, "m1", xc - 0.15, y_output, xc + 0.15, res_bottom - 0.13)
        via1(top, xc, y_output)
        pair_drains["B" if name == "XRLP" else "A"].append(xc)
    for kind, y in ("A", y_outn), ("B", y_outp):
        rect(top, "m2", min(pair_drains[kind]) - 0.15, y - 0.15, max(pair_drains[kind]) + 0.15, y + 0.15)

    # DEGENERATION TO THE PAIR SOURCES
    y_deg_top = res_bottom + DEG_L + 0.28
    via1(top, 0, y_link)
    via1(top, 0, y_deg_top)
    rect(top, "m2", risers[0] - 0.15, y_src_p, risers[0] + 0.15, y_link + 0.15)
    rect(top, "m2", risers[0] - 0.15, y_link - 0.15, 0.15, y_link + 0.15)
    rect(top, "m2", risers[1] - 0.15, y_src_n, risers[1] + 0.15, y_deg_top + 0.15)
    rect(top, "m2", -0.15, y_deg_top - 0.15, risers[1] + 0.15, y_deg_top + 0.15)

    # VDD STRAP
    rect(top, "m2", left - 0.3, y_top_head - 0.5, right + 0.3, y_top_head + 0.5)
    for name in "XRLP", "XRLN":
        for dx in -0.25, 0.25:
            via1(top, heads[name] + dx, y_top_head)

    # PORTS
    port(top, "m2", "vdd", 0, y_top_head)
    port(top, "m2", "vss", 0, 0.6)
    port(top, "m2", "inp", pair_contacts["A"][0], y_inp)
    port(top, "m2", "inn", pair_contacts["B"][-1], y_inn)
    port(top, "m2", "outp", heads["XRLP"], y_outp)
    port(top, "m2", "outn", heads["XRLN"], y_outn)
    port(top, "m2", "nbias", tail_gates[0], y_nbias)
    port(top, "m2", "en", switch_gates[0], y_en)
    return top


def draw_follower():
    FOLLOWER_W, FOLLOWER_L, FOLLOWER_NG = 30, 0.3, 6
    HEADER_W, HEADER_L, HEADER_NG = 20, 0.3, 4
    LOAD_W, LOAD_L, LOAD_UNITS = 5, 1, 12  # per unit, the reference diode's shape
    INVERTER_NW, INVERTER_PW, INVERTER_L = 0.5, 1, 0.13

    layout, cell = new_leaf("didt_follower")

    follower_finger = FOLLOWER_W / FOLLOWER_NG
    follower_span = FOLLOWER_NG * finger_pitch(FOLLOWER_L) + 0.3
    dummy_span = finger_pitch(FOLLOWER_L) + 0.3
    header_span = HEADER_NG * finger_pitch(HEADER_L) + 0.3
    inverter_span = finger_pitch(INVERTER_L) + 0.3
    load_pitch = finger_pitch(LOAD_L)
    load_fingers = 2 * LOAD_UNITS + 2
    load_span = load_fingers * load_pitch + 0.3

    # FLOORPLAN
    x_load = 0.3
    y_load = 2.2
    y_bias = y_load - 0.55
    load_top = y_load + LOAD_W
    out_low = (load_top + 0.4, load_top + 1.2)
    out_high = (load_top + 1.9, load_top + 2.7)
    y_jog = (load_top + 3.0, load_top + 3.3)
    y_row = load_top + 3.6
    row_top = y_row + max(follower_finger, HEADER_W / HEADER_NG)
    y_gate = row_top + 0.4
    drain_p = (row_top + 0.9, row_top + 1.5)
    drain_n = (row_top + 1.8, row_top + 2.4)
    vdd_rail = (row_top + 2.8, row_top + 4.0)
    width = x_load + load_span + 0.3

    def load_strip(k):
        return strip_x(x_load, LOAD_L, k)

    # Devices above the loads reach the vss rail through the nearest load
    # source strip, lifted over the output straps.
    def vss_drop(x):
        k = 2 * round((x - load_strip(1)) / (2 * load_pitch)) + 1
        column(cell, x, y_jog[0], y_row)
        rect(cell, "m1", min(x, load_strip(k)) - 0.08, y_jog[0], max(x, load_strip(k)) + 0.08, y_jog[1])
        column(cell, load_strip(k), load_top, y_jog[1])

    # RAILS
    rect(cell, "m1", 0, 0, width, 1.2)
    device(cell, "ptap1", x_load, 0.3, w=f"{round(load_span, 3)}u", l="0.6u")
    rect(cell, "m1", 0, vdd_rail[0], width, vdd_rail[1])
    port(cell, "m1", "vss", 0.3, 0.6)
    port(cell, "m1", "vdd", 0.3, sum(vdd_rail) / 2)

    # LOAD ROW
    # The units are the fingers of one diffusion, with a dummy finger at each
    # end. Two units share a drain strip and the pairs run P N N P, so both
    # sides share one centroid and mirror the reference alike.
    device(cell, "nmos", x_load, y_load, w=f"{LOAD_W * load_fingers}u", l=f"{LOAD_L}u", ng=load_fingers)
    for k in (0, *range(1, load_fingers, 2), load_fingers):
        column(cell, load_strip(k), 1.2, y_load)
    for k in range(2, load_fingers, 2):
        strap = out_low if "PNNP"[(k // 2 - 1) % 4] == "P" else out_high
        y = sum(strap) / 2
        column(cell, load_strip(k), load_top, y + 0.145)
        via1(cell, load_strip(k), y)

    # nbias strap
    rect(cell, "poly", gate_x(x_load, LOAD_L, 1), y_load - 0.4,
         gate_x(x_load, LOAD_L, load_fingers - 2) + LOAD_L, y_load - 0.1)
    poly_contact(cell, load_strip(2), y_bias)
    via1(cell, load_strip(2), y_bias)
    rect(cell, "m2", x_load, y_bias - 0.15, load_strip(2), y_bias + 0.15)
    port(cell, "m2", "nbias", x_load + 0.15, y_bias)

    # load dummy gates
    for finger in (0, load_fingers - 1):
        x = gate_x(x_load, LOAD_L, finger) + LOAD_L / 2
        rect(cell, "poly", x - LOAD_L / 2, y_load - 0.4, x + LOAD_L / 2, y_load - 0.1)
        poly_contact(cell, x, y_bias)
        rect(cell, "m1", x - 0.15, 1.2, x + 0.15, y_bias + 0.15)

    # output straps
    for name, strap in (("outp", out_low), ("outn", out_high)):
        rect(cell, "m2", x_load, strap[0], x_load + load_span, strap[1])
        port(cell, "m2", name, x_load + load_span - 0.3, sum(strap) / 2)

    # FOLLOWER ROW
    # XMFP and XMFN sit side by side in one orientation, with a dummy at each
    # end, because their Vgs mismatch is the output offset. Both are placed on
    # the load finger grid, four load pitches apart, so their source strips
    # fall between the load drain strips in the same way. That clearance holds
    # while two follower pitches stay close to one load pitch, so a change of
    # either L needs a fresh DRC run.
    x_fp = x_load + 2 * load_pitch
    x_fn = x_fp + 4 * load_pitch
    dummies = (x_fp - 0.21 - dummy_span, x_fn + follower_span + 0.21)
    for x, strap, drain in ((x_fp, out_low, drain_p), (x_fn, out_high, drain_n)):
        device(cell, "nmos", x, y_row, w=f"{FOLLOWER_W}u", l=f"{FOLLOWER_L}u", ng=FOLLOWER_NG)
        rect(cell, "poly", gate_x(x, FOLLOWER_L, 0), row_top + 0.1,
             gate_x(x, FOLLOWER_L, FOLLOWER_NG - 1) + FOLLOWER_L, row_top + 0.7)
        for k in range(1, FOLLOWER_NG, 2):
            y = sum(strap) / 2
            column(cell, strip_x(x, FOLLOWER_L, k), y - 0.145, y_row)
            via1(cell, strip_x(x, FOLLOWER_L, k), y)
            poly_contact(cell, strip_x(x, FOLLOWER_L, k), y_gate)
            via1(cell, strip_x(x, FOLLOWER_L, k), y_gate)
        for k in range(0, FOLLOWER_NG + 1, 2):
            y = sum(drain) / 2
            column(cell, strip_x(x, FOLLOWER_L, k), row_top, y + 0.145)
            via1(cell, strip_x(x, FOLLOWER_L, k), y)
        rect(cell, "m2", strip_x(x, FOLLOWER_L, 1) - 0.145, y_gate - 0.15,
             strip_x(x, FOLLOWER_L, FOLLOWER_NG - 1) + 0.145, y_gate + 0.15)
    port(cell, "m2", "inp", strip_x(x_fp, FOLLOWER_L, 1), y_gate)
    port(cell, "m2", "inn", strip_x(x_fn, FOLLOWER_L, FOLLOWER_NG - 1), y_gate)

    # follower dummies on vss
    for x in dummies:
        device(cell, "nmos", x, y_row, w=f"{follower_finger}u", l=f"{FOLLOWER_L}u", ng=1)
        gate = gate_x(x, FOLLOWER_L, 0)
        rect(cell, "poly", gate, row_top, gate + FOLLOWER_L, y_gate + 0.15)
        poly_contact(cell, gate + FOLLOWER_L / 2, y_gate)
        rect(cell, "m1", x + 0.07, row_top - 0.2, strip_x(x, FOLLOWER_L, 1) + 0.08, y_gate + 0.15)
    vss_drop(strip_x(dummies[0], FOLLOWER_L, 0))
    vss_drop(strip_x(dummies[1], FOLLOWER_L, 1))

    # HEADERS
    # XMHP and XMHN sit side by side in one NWell, in the same orientation.
    x_hp = dummies[1] + dummy_span + 0.9
    x_hn = x_hp + header_span + 0.3
    header_end = x_hn + header_span
    for x, drain in ((x_hp, drain_p), (x_hn, drain_n)):
        device(cell, "pmos", x, y_row, w=f"{HEADER_W}u", l=f"{HEADER_L}u", ng=HEADER_NG)
        for k in range(0, HEADER_NG + 1, 2):
            column(cell, strip_x(x, HEADER_L, k), row_top, vdd_rail[0])
        for k in range(1, HEADER_NG, 2):
            y = sum(drain) / 2
            column(cell, strip_x(x, HEADER_L, k), row_top, y + 0.145)
            via1(cell, strip_x(x, HEADER_L, k), y)
        poly_contact(cell, strip_x(x, HEADER_L, HEADER_NG // 2), y_row - 0.4)
    rect(cell, "poly", gate_x(x_hp, HEADER_L, 0), y_row - 0.7,
         gate_x(x_hn, HEADER_L, HEADER_NG - 1) + HEADER_L, y_row - 0.1)

    # drain straps
    for x_follower, x_header, strap in ((x_fp, x_hp, drain_p), (x_fn, x_hn, drain_n)):
        rect(cell, "m2", strip_x(x_follower, FOLLOWER_L, 0) - 0.145, strap[0],
             strip_x(x_header, HEADER_L, HEADER_NG - 1) + 0.145, strap[1])

    # ENABLE INVERTER
    # The left strips are the drains (en_b). The nmos source lands exactly on a
    # load source strip, so its vss drop needs no jog across the en_b bar.
    source = strip_x(0, INVERTER_L, 1)
    k = 2 * math.ceil((header_end + 0.62 + source - load_strip(1)) / (2 * load_pitch)) + 1
    x_inv = load_strip(k) - source
    y_p = y_row + 1.6
    y_en = y_row + INVERTER_NW + 0.4
    device(cell, "nmos", x_inv, y_row, w=f"{INVERTER_NW}u", l=f"{INVERTER_L}u", ng=1)
    device(cell, "pmos", x_inv, y_p, w=f"{INVERTER_PW}u", l=f"{INVERTER_L}u", ng=1)
    gate = gate_x(x_inv, INVERTER_L, 0)
    rect(cell, "poly", gate, y_row + INVERTER_NW, gate + INVERTER_L, y_p)
    rect(cell, "poly", gate, y_en - 0.1, x_inv + 1.35, y_en + 0.1)
    poly_contact(cell, x_inv + 1.2, y_en)
    port(cell, "m1", "en", x_inv + 1.2, y_en)
    column(cell, strip_x(x_inv, INVERTER_L, 0), y_row - 0.55, y_p + INVERTER_PW)
    column(cell, strip_x(x_inv, INVERTER_L, 1), y_p + INVERTER_PW, vdd_rail[0])
    vss_drop(strip_x(x_inv, INVERTER_L, 1))

    # en_b bar
    rect(cell, "m1", strip_x(x_hp, HEADER_L, HEADER_NG // 2) - 0.15, y_row - 0.55,
         strip_x(x_inv, INVERTER_L, 0) + 0.08, y_row - 0.25)

    # NWELL AND TIE
    nwell_top = vdd_rail[0] + 1.1 + 0.24
    rect(cell, "nwell", x_hp - 0.31, y_row - 0.31, header_end + 0.31, nwell_top)
    rect(cell, "nwell", header_end, y_p - 0.31, x_inv + inverter_span + 0.31, nwell_top)
    device(cell, "ntap1", x_hp, vdd_rail[0] + 0.1, w=f"{round(x_inv + inverter_span - x_hp, 3)}u", l="1u")
    return cell


LEAVES = (draw_bias, draw_stage1, draw_stage2, draw_follower)

if __name__ == "__main__":
    for draw in LEAVES:
        write(draw())

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (  # noqa: E402
    device, new_leaf, poly_contact, port, rect, strips_of, via1, write,
)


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


if __name__ == "__main__":
    write(draw_stage1())

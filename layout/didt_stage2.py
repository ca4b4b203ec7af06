import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (  # noqa: E402
    device, new_leaf, nmos_fingers, poly_contact, port, rect, via1, write,
)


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


if __name__ == "__main__":
    write(draw_stage2())

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (  # noqa: E402
    column, device, finger_pitch, gate_x, new_leaf, poly_contact, port, rect, strip_x, via1, write,
)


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


if __name__ == "__main__":
    write(draw_follower())

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (  # noqa: E402
    column, device, drop, new_leaf, poly_contact, port, rect, strap, via1, write,
)


def draw_clamp():
    SHORT_NW, SHORT_PW, SWITCH_L = 6, 2, 0.13  # XMSN, XMSP as two halves each
    TIE_W = 1  # XMTP, XMTN
    INVERTER_NW, INVERTER_PW = 0.5, 1  # XMC1, XMC2, XME1, XME2

    layout, cell = new_leaf("didt_clamp")

    gap = 0.3
    span = 0.81  # one finger at L = 0.13 um

    def left(x):
        return x + 0.15

    def right(x):
        return x + 0.66

    def gate(x):
        return x + 0.405

    # FLOORPLAN
    vss_top = 1.0
    y_off = vss_top + 0.4
    y_clamp = y_off + 0.55
    y_n = y_clamp + 0.45
    n_top = y_n + SHORT_NW
    y_outp = n_top + 0.25
    y_outn = y_outp + 0.55
    y_p = y_outn + 0.25
    p_top = y_p + SHORT_PW
    y_clamp_n = p_top + 0.45
    vdd_bottom = y_clamp_n + 0.4
    vdd_top = vdd_bottom + 1.0
    y_en = y_n + INVERTER_NW + 1.0

    x_tie_p = 0.4
    x_half_a = x_tie_p + span + gap
    x_half_b = x_half_a + span + gap
    x_tie_n = x_half_b + span + gap
    x_inv_clamp = x_tie_n + span + gap
    x_inv_off = x_inv_clamp + span + gap
    x_en = x_inv_off + 0.75
    width = x_en + 0.45

    # RAILS
    strap(cell, 0, 0, width, vss_top)
    device(cell, "ptap1", 0.3, 0.2, w=f"{round(width - 0.6, 3)}u", l="0.6u")
    strap(cell, 0, vdd_bottom, width, vdd_top)
    device(cell, "ntap1", 0.3, vdd_bottom, w=f"{round(width - 0.6, 3)}u", l="1u")
    rect(cell, "nwell", 0, y_p - 0.31, width, vdd_top + 0.24)

    # OUTPUT PAIR
    # outp and outn must load the followers alike. Each short is drawn as two
    # single-finger halves with outp on the west strip, so both outputs own one
    # end strip of every half, and the ties mirror each other. Both buses have
    # the same length and three vias, and both tie drains rise to the outn bus.
    for x in x_half_a, x_half_b:
        device(cell, "nmos", x, y_n, w=f"{SHORT_NW}u", l=f"{SWITCH_L}u", ng=1)
        device(cell, "pmos", x, y_p, w=f"{SHORT_PW}u", l=f"{SWITCH_L}u", ng=1)
        column(cell, left(x), n_top, y_p)
        column(cell, right(x), n_top, y_p)
        via1(cell, left(x), y_outp)
        via1(cell, right(x), y_outn)

        # clamp on the nmos halves, clamp_n on the pmos halves
        rect(cell, "poly", x + 0.34, y_clamp, x + 0.47, y_n)
        poly_contact(cell, gate(x), y_clamp)
        via1(cell, gate(x), y_clamp)
        rect(cell, "poly", x + 0.34, p_top, x + 0.47, y_clamp_n)
        poly_contact(cell, gate(x), y_clamp_n)
        via1(cell, gate(x), y_clamp_n)

    # ties to vss, gates on off
    device(cell, "nmos", x_tie_p, y_n, w=f"{TIE_W}u", l=f"{SWITCH_L}u", ng=1)
    device(cell, "nmos", x_tie_n, y_n, w=f"{TIE_W}u", l=f"{SWITCH_L}u", ng=1)
    column(cell, left(x_tie_p), vss_top, y_n)
    column(cell, right(x_tie_n), vss_top, y_n)
    column(cell, right(x_tie_p), y_n + TIE_W, y_outn + 0.145)
    via1(cell, right(x_tie_p), y_outp)
    drop(cell, left(x_tie_n), y_n + TIE_W, y_outn)
    tie_pads = (gate(x_tie_p) + 0.16, gate(x_tie_n) - 0.16)  # clear of the source strips
    for x, pad in zip((x_tie_p, x_tie_n), tie_pads):
        rect(cell, "poly", x + 0.34, y_off, x + 0.47, y_n)
        poly_contact(cell, pad, y_off)
        via1(cell, pad, y_off)

    # output buses
    bus_end = left(x_tie_n) + 0.145
    for y in y_outp, y_outn:
        rect(cell, "m2", 0.15, y - 0.15, bus_end, y + 0.15)

    # CONTROL INVERTERS
    # Drains on the west strip, sources on the east strip.
    for x in x_inv_clamp, x_inv_off:
        device(cell, "nmos", x, y_n, w=f"{INVERTER_NW}u", l=f"{SWITCH_L}u", ng=1)
        device(cell, "pmos", x, y_p, w=f"{INVERTER_PW}u", l=f"{SWITCH_L}u", ng=1)
        rect(cell, "poly", x + 0.34, y_n + INVERTER_NW, x + 0.47, y_p)
        column(cell, right(x), vss_top, y_n)
        column(cell, right(x), y_p + INVERTER_PW, vdd_bottom)

    # clamp_n also reaches the pmos halves over the top of the inverter
    rect(cell, "poly", x_inv_clamp + 0.34, y_p + INVERTER_PW, x_inv_clamp + 0.47, y_clamp_n)
    poly_contact(cell, gate(x_inv_clamp) - 0.16, y_clamp_n)
    via1(cell, gate(x_inv_clamp) - 0.16, y_clamp_n)
    drop(cell, left(x_inv_clamp), y_p + INVERTER_PW, y_clamp)

    rect(cell, "poly", x_inv_off + 0.34, y_en - 0.15, x_en, y_en + 0.15)
    poly_contact(cell, x_en, y_en)
    via1(cell, x_en, y_en)
    drop(cell, left(x_inv_off), y_p + INVERTER_PW, y_off)

    # GATE TRACKS
    rect(cell, "m2", gate(x_half_a) - 0.145, y_clamp - 0.15, left(x_inv_clamp) + 0.145, y_clamp + 0.15)
    rect(cell, "m2", tie_pads[0] - 0.145, y_off - 0.15, left(x_inv_off) + 0.145, y_off + 0.15)
    rect(cell, "m2", gate(x_half_a) - 0.145, y_clamp_n - 0.15, width - 0.15, y_clamp_n + 0.15)

    # PORTS
    port(cell, "m2", "vss", 0.3, vss_top / 2)
    port(cell, "m2", "vdd", 0.3, (vdd_bottom + vdd_top) / 2)
    port(cell, "m2", "outp", 0.3, y_outp)
    port(cell, "m2", "outn", 0.3, y_outn)
    port(cell, "m2", "clamp_n", width - 0.3, y_clamp_n)
    port(cell, "m2", "en_amp", x_en, y_en, size=0.4)  # Metal2 area rule
    return cell


if __name__ == "__main__":
    write(draw_clamp())

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (  # noqa: E402
    bus, column, device, drop, gates_of, new_leaf, poly_contact, port, rect, resistor, span_of, strap, strips_of,
    via1, write,
)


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


if __name__ == "__main__":
    write(draw_bias())

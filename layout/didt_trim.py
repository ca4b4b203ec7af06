import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (  # noqa: E402
    device, new_leaf, poly_contact, port, rect, strap, via1, via2, write,
)


def draw_trim():
    UNIT_W, UNIT_L = 0.5, 5  # XU<b>_<k>
    SWITCH_L = 0.13
    GATE_W = 0.5  # input gates and drivers
    MAGNITUDE_W = (0.5, 0.5, 0.5, 0.5, 0.5, 1)  # XM0 to XM5
    SIGN_W, SIGN_NG = 2, 2  # XSN, XSP

    layout, cell = new_leaf("didt_trim")

    width = 20.2
    centre = width / 2
    pitch = UNIT_W + 0.21
    unit_height = UNIT_L + 0.68

    # ROWS
    vss_top = 1.0
    y_nbias = 1.70
    row_pitch = unit_height + 0.21
    y_row = {"B": 9.2}
    y_row["A"] = y_row["B"] - row_pitch
    y_row["C"] = y_row["B"] + row_pitch

    def bottom_strip(row):
        return y_row[row] + 0.15

    def top_strip(row):
        return y_row[row] + unit_height - 0.15

    # UNIT PATTERN
    # Rows A and C hold the same bits column by column, mirrored about the
    # centre, and row B holds bit 0 in the middle, bit 1 beside the sign
    # switches and bit 5 elsewhere. Every bit then has its centroid on the
    # middle of row B, which is also the centre of the array, and bits 2 to 5
    # are spread along the whole row, so a gradient in x or y moves every bit alike.
    side = [4, 5, 3, 4, 5, 4, 2, 5, 3, 4, 5]
    columns = {0: 5}
    for k, bit in enumerate(side, start=1):
        columns[k] = columns[-k] = bit

    def column_x(j):
        return centre + j * pitch

    # Row B, outward from bit 0: the sign switch, bit 1, then bit 5
    row_b = {0.0: 0}
    for sign in (-1, 1):
        row_b[sign * 2.76] = 1
        for k in range(7):
            row_b[sign * (3.47 + k * pitch)] = 5

    # A column whose row-A unit lies under the sign switches joins a riser
    # further out over the row-A gates, because its own riser would cross them.
    central = 4
    jogs = {0: 11, 1: 10, 2: 8, 3: 9, 4: 6}
    jogs.update({-j: -r for j, r in jogs.items() if j})
    jog_y = {11: 4.3, 10: 4.85, 9: 5.4, 8: 5.95, 6: 6.5}

    # RAILS
    strap(cell, 0, 0, width, vss_top)
    device(cell, "ptap1", 0.3, 0.2, w=f"{round(width - 0.6, 3)}u", l="0.6u")

    # UNITS AND DUMMIES
    for row in "ABC":
        xs = [column_x(j) for j in columns] if row != "B" else [centre + x for x in row_b]
        for x in xs:
            device(cell, "nmos", x + UNIT_W / 2, y_row[row], rotation=1,
                   w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=1)

        # The dummies have their own gate tied to vss, because one on the nbias plate would be one more device.
        middle = y_row[row] + unit_height / 2
        for x, tie in ((0.88, 0.30), (width - 0.88, width - 0.30)):
            device(cell, "nmos", x + UNIT_W / 2, y_row[row], rotation=1,
                   w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=1)
            poly_contact(cell, tie, middle)

    # vss spines over the dummy columns
    for x1 in 0.15, width - 1.13:
        rect(cell, "m1", x1, 0, x1 + 0.98, top_strip("C") + 0.15)

    # Substrate ties beside the logic, which is too far from the vss strap
    for x in 0.3, width - 1.1:
        device(cell, "ptap1", x, 21.15, w="0.8u", l="0.3u")
    rect(cell, "m1", 0.15, top_strip("C"), 0.75, 21.45)
    rect(cell, "m1", width - 0.75, top_strip("C"), width - 0.15, 21.45)

    # source bars
    for y in bottom_strip("A"), bottom_strip("B"), top_strip("C"):
        rect(cell, "m1", 0.15, y - 0.15, width - 0.15, y + 0.15)

    # NBIAS
    # The three gate plates meet in one poly spine at the west end, which is
    # contacted once at the nbias pin.
    rect(cell, "poly", 1.50, y_nbias - 0.15, 1.95, y_row["C"] + 0.34 + UNIT_L)
    poly_contact(cell, 1.685, y_nbias)
    via1(cell, 1.685, y_nbias)

    # SIGN SWITCHES
    # XSN and XSP lie in a hole of the row-B plate on both sides of bit 0,
    # alike and mirrored, with their outputs on the middle strips. The plate
    # closes above and below the hole.
    y_sign = 12.7
    sign_x = {"outn": centre - 1.82, "outp": centre + 0.50}
    plate_bottom = y_row["B"] + 0.34
    plate_top = plate_bottom + UNIT_L
    rect(cell, "poly", centre - 2.6, plate_bottom, centre + 2.6, 12.04)
    rect(cell, "poly", centre - 2.6, 14.06, centre + 2.6, plate_top)
    gate_taps = {}
    for name, x in sign_x.items():
        device(cell, "nmos", x, y_sign, w=f"{SIGN_W}u", l=f"{SWITCH_L}u", ng=SIGN_NG)
        outward = -1 if name == "outn" else 1
        tap = centre + outward * 1.95
        rect(cell, "poly", min(x + 0.34, tap - 0.15), 12.22, max(x + 0.98, tap + 0.15), 12.52)
        poly_contact(cell, tap, 12.37)
        via1(cell, tap, 12.37)
        gate_taps[name] = tap
        for strip in x + 0.15, x + 1.17:
            rect(cell, "m1", strip - 0.08, y_sign + 1, strip + 0.08, 14.06)
    rect(cell, "m1", centre - 1.75, 13.9, centre + 1.75, 14.06)

    # outputs
    x_outp = sign_x["outp"] + 0.66
    x_outn = sign_x["outn"] + 0.66
    via1(cell, x_outp, 12.9)
    rect(cell, "m2", x_outp - 0.2, 12.0, x_outp + 0.2, 13.045)
    via1(cell, x_outn, 13.5)
    rect(cell, "m2", x_outn - 0.2, 13.355, x_outn + 0.2, 14.4)

    # ROW-B DRAINS
    y_b = top_strip("B")
    for x, bit in row_b.items():
        if bit != 5:
            rect(cell, "m1", centre + x - 0.25, y_b - 0.15, centre + x + 0.25, y_b + 0.15)
            via1(cell, centre + x, y_b)
    for sign in (-1, 1):
        ends = [centre + sign * 3.47, centre + sign * (3.47 + 6 * pitch)]
        rect(cell, "m1", min(ends) - 0.25, y_b - 0.15, max(ends) + 0.25, y_b + 0.15)

    # RISERS
    # Outside the middle, each column's row-A drain rises on Metal2 over row B
    # to the row-C drain of the same bit.
    y_a = top_strip("A")
    y_c = bottom_strip("C")
    for j in columns:
        x = column_x(j)
        rect(cell, "m1", x - 0.25, y_a - 0.15, x + 0.25, y_a + 0.15)
        rect(cell, "m1", x - 0.25, y_c - 0.15, x + 0.25, y_c + 0.15)
        if abs(j) <= central:
            continue
        via1(cell, x, y_a)
        via1(cell, x, y_c)
        rect(cell, "m2", x - 0.145, y_a, x + 0.145, y_c)
        if columns[j] == 5:
            via1(cell, x, y_b)

    for j, r in jogs.items():
        x, lead = column_x(j), column_x(r)
        y = jog_y[abs(r)]
        rect(cell, "m1", x - 0.08, y, x + 0.08, y_a)
        via1(cell, x, y)
        rect(cell, "m2", min(x, lead) - 0.145, y - 0.145, max(x, lead) + 0.145, y + 0.145)
        rect(cell, "m2", lead - 0.145, y, lead + 0.145, y_a)

    # ROW-C BUSES
    y_bus = {bit: 16.8 + 0.6 * bit for bit in range(6)}
    bus_x = {bit: [] for bit in range(6)}
    for j, bit in columns.items():
        x = column_x(j)
        rect(cell, "m1", x - 0.08, y_c, x + 0.08, y_bus[bit])
        via1(cell, x, y_bus[bit])
        bus_x[bit].append(x)

    # LINES FROM THE MIDDLE OF ROW B
    # They climb on Metal2 to just above the Metal3 keep-out and go on up on
    # Metal3, which crosses the row-C buses.
    y_drop = 16.2
    lines = {
        "unit0": centre,
        "unit1_west": centre - 2.76,
        "unit1_east": centre + 2.76,
        "sum": centre + 0.65,
        "on6": gate_taps["outn"],
        "off6": gate_taps["outp"],
    }
    starts = {"sum": 13.98, "on6": 12.37, "off6": 12.37}
    via1(cell, lines["sum"], starts["sum"])
    for name, x in lines.items():
        rect(cell, "m2", x - 0.145, starts.get(name, y_b), x + 0.145, y_drop)
        via2(cell, x, y_drop)
    for name, bit in ("unit0", 0), ("unit1_west", 1), ("unit1_east", 1):
        x = lines[name]
        rect(cell, "m3", x - 0.1, y_drop, x + 0.1, y_bus[bit])
        via2(cell, x, y_bus[bit])
        bus_x[bit].append(x)

    # LOGIC
    # One slice a bit, west to east: the NAND2 and the driver share one nmos
    # and one pmos of three gates (off, en, trim), and the magnitude switch
    # sits under the nmos.
    slice_pitch = 2.4
    x_slice = [0.8 + slice_pitch * bit for bit in range(7)]
    y_sum = 21.1
    y_switch = 21.6
    y_switch_gate = 23.0
    y_n = 23.6
    y_en = 24.55
    y_off = 25.0
    y_trim = 25.45
    y_p = 25.9
    vdd_bottom = 27.9
    vdd_top = vdd_bottom + 1.0
    y_pin = 29.55

    def strip(x, k):
        return x + 0.15 + 0.51 * k

    def gate(x, k):
        return x + 0.405 + 0.51 * k

    trim_taps = []
    en_taps = []
    on_lines = []
    for bit, x in enumerate(x_slice):
        device(cell, "nmos", x, y_n, w=f"{3 * GATE_W}u", l=f"{SWITCH_L}u", ng=3)
        device(cell, "pmos", x, y_p, w=f"{3 * GATE_W}u", l=f"{SWITCH_L}u", ng=3)
        for k in range(3):
            rect(cell, "poly", gate(x, k) - 0.065, y_n + GATE_W, gate(x, k) + 0.065, y_p)

        # nmos strips: on, vss, stack, off; pmos strips: on, vdd, off, vdd
        rect(cell, "m1", strip(x, 1) - 0.08, top_strip("C"), strip(x, 1) + 0.08, y_n)
        for k in 1, 3:
            rect(cell, "m1", strip(x, k) - 0.08, y_p + GATE_W, strip(x, k) + 0.08, vdd_bottom)

        # off to the driver's gate
        poly_contact(cell, gate(x, 0), y_off)
        rect(cell, "m1", gate(x, 0) - 0.15, y_off - 0.08, strip(x, 3) + 0.08, y_off + 0.08)
        rect(cell, "m1", strip(x, 3) - 0.08, y_n + GATE_W, strip(x, 3) + 0.08, y_off + 0.08)
        rect(cell, "m1", strip(x, 2) - 0.08, y_off - 0.08, strip(x, 2) + 0.08, y_p)
        rect(cell, "m1", strip(x, 2) - 0.08, y_n - 0.05, strip(x, 2) + 0.08, y_n + GATE_W + 0.05)  # Metal1 area rule

        # on between the rows
        via1(cell, strip(x, 0), y_n + GATE_W / 2)
        via1(cell, strip(x, 0), y_p + GATE_W / 2)
        on_bottom = y_switch_gate if bit < 6 else y_n + GATE_W / 2
        rect(cell, "m2", strip(x, 0) - 0.1, on_bottom, strip(x, 0) + 0.1, y_p + GATE_W / 2)
        on_lines.append(strip(x, 0))

        # en
        poly_contact(cell, gate(x, 1), y_en)
        via1(cell, gate(x, 1), y_en)
        via2(cell, gate(x, 1), y_en)
        rect(cell, "m2", gate(x, 1) - 0.15, y_en - 0.25, gate(x, 1) + 0.15, y_en + 0.25)  # Metal2 area rule
        en_taps.append(gate(x, 1))

        # trim, beside the off strip
        tap = x + 2.05
        rect(cell, "poly", gate(x, 2) - 0.065, y_trim - 0.15, tap + 0.15, y_trim + 0.15)
        poly_contact(cell, tap, y_trim)
        via1(cell, tap, y_trim)
        rect(cell, "m2", tap - 0.145, y_trim, tap + 0.145, y_pin)
        trim_taps.append(tap)

        if bit == 6:
            continue

        # MAGNITUDE SWITCH
        # The unit strip is on the west, so its Metal3 lead lands clear of the lines from row B.
        x_switch = x + 0.95
        w_switch = MAGNITUDE_W[bit]
        device(cell, "nmos", x_switch, y_switch, w=f"{w_switch}u", l=f"{SWITCH_L}u", ng=1)
        unit_strip, sum_strip, switch_gate = x_switch + 0.15, x_switch + 0.66, x_switch + 0.405
        rect(cell, "poly", switch_gate - 0.065, y_switch + w_switch, switch_gate + 0.065, y_switch_gate)
        poly_contact(cell, switch_gate, y_switch_gate)
        via1(cell, switch_gate, y_switch_gate)
        rect(cell, "m2", strip(x, 0) - 0.1, y_switch_gate - 0.145, switch_gate + 0.145, y_switch_gate + 0.145)
        rect(cell, "m1", sum_strip - 0.08, y_sum, sum_strip + 0.08, y_switch)
        via1(cell, sum_strip, y_sum)
        y_unit = y_switch + 0.25
        via1(cell, unit_strip, y_unit)
        via2(cell, unit_strip, y_unit)
        rect(cell, "m2", unit_strip - 0.15, y_unit - 0.25, unit_strip + 0.15, y_unit + 0.25)
        rect(cell, "m3", unit_strip - 0.1, y_bus[bit], unit_strip + 0.1, y_unit)
        via2(cell, unit_strip, y_bus[bit])
        bus_x[bit].append(unit_strip)

    for bit, xs in bus_x.items():
        rect(cell, "m2", min(xs) - 0.145, y_bus[bit] - 0.15, max(xs) + 0.145, y_bus[bit] + 0.15)

    # sum bus
    sum_ends = [x_slice[0] + 1.61, x_slice[5] + 1.61]
    rect(cell, "m2", sum_ends[0] - 0.145, y_sum - 0.145, sum_ends[1] + 0.145, y_sum + 0.145)
    rect(cell, "m3", lines["sum"] - 0.1, y_drop, lines["sum"] + 0.1, y_sum)
    via2(cell, lines["sum"], y_sum)

    # sign gates
    sign = x_slice[6]
    y_on6, y_off6 = 23.65, 23.15
    via2(cell, strip(sign, 0), y_on6)
    rect(cell, "m3", lines["on6"] - 0.1, y_on6 - 0.1, strip(sign, 0) + 0.1, y_on6 + 0.1)
    rect(cell, "m3", lines["on6"] - 0.1, y_drop, lines["on6"] + 0.1, y_on6)
    y_off6_tap = y_n + GATE_W + 0.35  # clear of the trim6 contact
    via1(cell, strip(sign, 3), y_off6_tap)
    rect(cell, "m2", strip(sign, 3) - 0.145, y_off6, strip(sign, 3) + 0.145, y_off6_tap)
    via2(cell, strip(sign, 3), y_off6)
    rect(cell, "m3", lines["off6"] - 0.1, y_off6 - 0.1, strip(sign, 3) + 0.1, y_off6 + 0.1)
    rect(cell, "m3", lines["off6"] - 0.1, y_drop, lines["off6"] + 0.1, y_off6)

    # en bus on Metal3, because the trim leads cross it on Metal2
    x_en = trim_taps[-1] + 1.0
    rect(cell, "m3", en_taps[0] - 0.1, y_en - 0.1, x_en + 0.1, y_en + 0.1)
    via2(cell, x_en, y_en)
    rect(cell, "m2", x_en - 0.145, y_en, x_en + 0.145, y_pin)

    # VDD STRAP
    # Metal1 only where the pin leads cross it.
    rect(cell, "m1", 0, vdd_bottom, width, vdd_top)
    rect(cell, "m2", 0, vdd_bottom, 2.4, vdd_top)
    for k in range(2):
        via1(cell, 0.5 + k * 0.8, (vdd_bottom + vdd_top) / 2)
    device(cell, "ntap1", 0.3, vdd_bottom, w=f"{round(width - 0.6, 3)}u", l="1u")
    rect(cell, "nwell", 0, y_p - 0.31, width, vdd_top + 0.24)
    rect(cell, "psd", x_slice[0] - 0.18, y_p - 0.3, x_slice[-1] + 2.01, y_p + GATE_W + 0.3)

    # PORTS
    port(cell, "m2", "vss", 0.6, vss_top / 2)
    port(cell, "m2", "vdd", 0.6, (vdd_bottom + vdd_top) / 2)
    port(cell, "m2", "nbias", 1.685, y_nbias, size=0.4)
    port(cell, "m2", "outp", x_outp, 12.2, size=0.4)
    port(cell, "m2", "outn", x_outn, 14.2, size=0.4)
    for bit, x in enumerate(trim_taps):
        port(cell, "m2", f"trim{bit}", x, y_pin, size=0.4)
    port(cell, "m2", "en", x_en, y_pin, size=0.4)
    return cell


if __name__ == "__main__":
    write(draw_trim())

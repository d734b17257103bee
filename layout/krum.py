# Krummenacher discharge layout

import math

import gdstk

from kit import box, kit_cells, pad, pads, place, port, tap, write, M1_PAD

DEVICES = {
    "krum_unit": ("nmos", {"w": "0.8u", "l": "10u", "ng": 2}),
    "krum_tail": ("nmos", {"w": "0.4u", "l": "10u", "ng": 1}),
    "krum_pair": ("nmos", {"w": "4u", "l": "8u", "ng": 2}),
    "krum_hold": ("pmos", {"w": "10u", "l": "10u", "ng": 2}),
    "krum_mirror": ("pmos", {"w": "1u", "l": "10u", "ng": 1}),
    "krum_sw23": ("nmos", {"w": "0.8u", "l": "0.13u", "ng": 2}),
    "krum_sw4": ("nmos", {"w": "0.4u", "l": "0.13u", "ng": 1}),
    "krum_invn": ("nmos", {"w": "0.15u", "l": "0.13u", "ng": 1}),
    "krum_invp": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    "krum_sub": ("ptap1", {"w": "34.52u", "l": "0.78u"}),
    "krum_gate": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "krum_via1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "krum_via2": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
    "krum_via3": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal4", "vn_columns": 1, "vn_rows": 1}),
}

WIDTH = 34.58
QUARTER = math.pi / 2

# unit mirror: upright columns of two 0.4u/10u fingers, drains at both ends, sources in the middle
ARRAY_X = 0.6
ARRAY_Y = 1.05
COLUMN_PITCH = 0.61
TAIL_GAP = 0.09
HEIGHT = 21.06
MIDDLE = 10.53
# column order, with ibias dummies at the ends and the tail finger in the middle (A is the diode)
ORDER = "-ABCDDCBACATBDABCDDCBA-"
NETS = {"A": "ibias", "B": "drain2", "C": "drain3", "D": "drain4", "T": "tail", "-": "ibias"}
LINES = {"ibias": 2.9, "drain2": 3.4, "drain3": 3.9, "drain4": 4.4, "tail": 20.0}
LOW_VIA = 1.75
GATE_X = 0.38
GATE_Y = (6.05, 17.0)
VSS_DROP = 11

# pair upright between the mirror and the hold capacitor, hold at the bottom, in at the top
PAIR = (15.33, 5.05)
PAIR_GATE_X = 15.11
SFO_Y = 9.55
BL_Y = 17.55

# range switches in the corner below the pair
SWITCH = (14.88, 1.95)
SWITCH_GATE_Y = 1.66
RANGEB_X = 14.93
RANGEB_RISER = 13.9

# hold capacitor: three upright rows of two 5u/10u fingers in one well on vss, tap on the right
HOLD_X = 18.08
HOLD_Y = 1.36
HOLD_PITCH = 5.21
HOLD_GATE_X = 17.86
HOLD_TAP_X = 33.98

# range inverter and the PMOS mirror above the unit mirror
INV_Y = 23.0
INVN_X = 0.4
INVP_X = 1.9
RANGEB_Y = 22.45
RANGE_Y = 23.65
VDD_TAP = (3.07, 22.73, 3.43, 24.94)
MIRROR = (4.43, 22.73)
MIRROR_PITCH = 1.21
VSS_RISER = 0.55


class Layout:
    def __init__(self):
        print("krum: making kit cells")
        self.kit = kit_cells(DEVICES)
        self.cell = gdstk.Cell("krum")

    def place(self, name, x, y, rotation=0):
        place(self.cell, self.kit[name], x, y, rotation=rotation)

    def via1(self, x, y):
        self.place("krum_via1", x, y)

    def via2(self, x, y, lower="Metal1"):
        """Metal1 to Metal3 with a Metal2 pad for its minimum area, or Metal2 to Metal3 on a wire."""
        if lower == "Metal1":
            self.place("krum_via1", x, y)
            box(self.cell, "Metal2", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        self.place("krum_via2", x, y)

    def via3(self, x, y, lower="Metal3"):
        """Metal3 to Metal4, from Metal1 with upright pads on Metal2 and Metal3 for their minimum areas."""
        if lower == "Metal1":
            self.via2(x, y)
            box(self.cell, "Metal3", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        self.place("krum_via3", x, y)

    def gate_contact(self, x, y, padded=True):
        self.place("krum_gate", x, y)
        if padded:
            pad(self.cell, "Metal1", x, y, M1_PAD)

    def hline(self, layer, x0, x1, y, width=0.2):
        left = max(0, min(x0, x1) - width / 2)
        right = min(WIDTH, max(x0, x1) + width / 2)
        box(self.cell, layer, left, y - width / 2, right, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.2):
        box(self.cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def column_left(index):
    """Left edge of the index-th column; the tail column has wider gaps on both sides.

    The tail finger has no lower half, so the bands of its neighbours end beside its
    source strip; the wider gaps keep their corners 0.07 um from it (Gat.d).
    """
    tail = ORDER.index("T")
    return ARRAY_X + index * COLUMN_PITCH + TAIL_GAP * ((index >= tail) + (index > tail))


def column_x(index):
    """Centre of the index-th column of the unit mirror."""
    return column_left(index) + 0.2


def rails(layout):
    cell = layout.cell

    # lay the substrate tap and supply rails along the bottom edge
    layout.place("krum_sub", 0.03, 0.03)
    box(cell, "Metal1", 0.24, 0.12, WIDTH - 0.24, 0.72)
    box(cell, "Metal2", 0, 0, WIDTH, 0.6)
    for x in (1.5, 9.0, 17.0, 25.0, 33.0):
        layout.via1(x, 0.42)
    box(cell, "Metal2", 0, 0.85, WIDTH, 1.35)
    port(cell, "vss", "Metal2", 0.2, 0.3)
    port(cell, "vdd", "Metal2", 0.2, 1.1)


def riser(layout, x, low, high):
    """A Metal4 riser from a Metal2 rail or wire at low to Metal1 at high."""
    layout.place("krum_via2", x, low)
    pads(layout.cell, x, low, ("Metal3",))
    layout.place("krum_via3", x, low)
    layout.vline("Metal4", x, low, high)
    layout.via3(x, high, lower="Metal1")


def unit_mirror(layout):
    cell = layout.cell
    y = ARRAY_Y
    top = y + HEIGHT - 0.15
    middle = y + MIDDLE

    # place the columns, the tail as the upper half of its column
    spans = {}
    for index, group in enumerate(ORDER):
        x = column_left(index)
        centre = column_x(index)
        net = NETS[group]
        if group == "T":
            layout.place("krum_tail", x + 0.4, middle - 0.15, rotation=QUARTER)
            layout.via1(centre, top)
            pad(cell, "Metal1", centre, top, M1_PAD)

            # carry the lower gate band across the empty half, clear of the tail source
            box(cell, "GatPoly", x - 0.3, y + 0.34, x + 0.7, y + 10.0)
            layout.vline("Metal2", centre, LINES[net], top)
        else:
            layout.place("krum_unit", x + 0.4, y, rotation=QUARTER)

            # lift the lower drain clear of the vdd rail and join both drains on Metal2
            box(cell, "Metal1", centre - 0.08, y + 0.07, centre + 0.08, LOW_VIA)
            layout.via1(centre, LOW_VIA)
            layout.via1(centre, top)
            pad(cell, "Metal1", centre, top, M1_PAD)
            layout.vline("Metal2", centre, LOW_VIA, top)
            if group == "-":
                layout.via1(centre, middle)
                pad(cell, "Metal1", centre, middle, M1_PAD)
        layout.place("krum_via2", centre, LINES[net])
        low, high = spans.get(net, (centre, centre))
        spans[net] = (min(low, centre), max(high, centre))

    # tie the sources on a line through the middle strips, down to the rail from the tail column
    first, last = column_left(1), column_left(len(ORDER) - 2) + 0.4
    box(cell, "Metal1", first, middle - 0.08, last, middle + 0.08)
    riser(layout, column_x(VSS_DROP), 0.3, middle)

    # contact both gate bands on the left, join them to the ibias line and the left edge
    for gate_y in GATE_Y:
        box(cell, "GatPoly", GATE_X - 0.15, gate_y - 0.4, ARRAY_X, gate_y + 0.4)
        layout.gate_contact(GATE_X, gate_y, padded=False)
        box(cell, "Metal1", 0.1, gate_y - 0.15, GATE_X + 0.15, gate_y + 0.15)
        layout.via1(0.245, gate_y)
    box(cell, "Metal2", 0, LINES["ibias"] - 0.1, 0.345, GATE_Y[1] + 0.1)
    layout.place("krum_via2", 0.245, LINES["ibias"])
    port(cell, "ibias", "Metal2", 0.1, (GATE_Y[0] + GATE_Y[1]) / 2)
    spans["ibias"] = (0.245, spans["ibias"][1])
    return spans


def pair(layout):
    cell = layout.cell
    x, y = PAIR
    centre = x + 1.0

    # place the pair upright: hold drain, sfo gate, tail source, bl gate, in drain
    layout.place("krum_pair", x + 2.0, y, rotation=QUARTER)

    # contact both gates on the left and take sfo and bl to the right edge on Metal3
    for net, gate_y in (("sfo", SFO_Y), ("bl", BL_Y)):
        box(cell, "GatPoly", PAIR_GATE_X - 0.15, gate_y - 0.15, x, gate_y + 0.15)
        layout.gate_contact(PAIR_GATE_X, gate_y)
        layout.via2(PAIR_GATE_X, gate_y)
        layout.hline("Metal3", PAIR_GATE_X, WIDTH - 0.5, gate_y)
        layout.place("krum_via2", WIDTH - 0.5, gate_y)
        layout.hline("Metal2", WIDTH - 0.5, WIDTH, gate_y, width=0.3)
        port(cell, net, "Metal2", WIDTH - 0.1, gate_y)

    # drop the tail source to the tail line
    middle = y + 8.53
    layout.via1(centre, middle)
    layout.vline("Metal2", centre, middle, LINES["tail"])
    layout.place("krum_via2", centre, LINES["tail"])

    # take hold from the lower drain to the hold column
    low = y + 0.15
    layout.via1(centre, low)
    layout.hline("Metal2", centre, HOLD_GATE_X, low)

    # lift in from the upper drain to Metal3
    layout.via2(centre, y + 16.91)


def hold_capacitor(layout):
    cell = layout.cell
    y = HOLD_Y

    # place three upright rows, gates merged across the gaps
    for index in range(3):
        layout.place("krum_hold", HOLD_X + index * HOLD_PITCH + 5.0, y, rotation=QUARTER)
    box(cell, "NWell", HOLD_X - 0.31, y - 0.31, HOLD_TAP_X + 0.6, y + HEIGHT + 0.31)

    # tap the well along its right side and tie every strip to it and the vss tap row
    tap(cell, "n", HOLD_TAP_X, y, HOLD_TAP_X + 0.36, y + HEIGHT, well=False)
    for strip in (0.15, MIDDLE, HEIGHT - 0.15):
        box(cell, "Metal1", HOLD_X, y + strip - 0.08, HOLD_TAP_X + 0.1, y + strip + 0.08)
    for index in range(3):
        x = HOLD_X + index * HOLD_PITCH + 2.5
        box(cell, "Metal1", x - 0.15, 0.5, x + 0.15, y + 0.23)

    # contact each gate band on the left and join them to the hold column
    for gate_y in (y + 5.35, y + 15.75):
        box(cell, "GatPoly", HOLD_GATE_X - 0.15, gate_y - 0.15, HOLD_X, gate_y + 0.15)
        layout.gate_contact(HOLD_GATE_X, gate_y)
        layout.via1(HOLD_GATE_X, gate_y)
    layout.vline("Metal2", HOLD_GATE_X, PAIR[1] + 0.15, MIRROR[1] + MIRROR_PITCH + 0.5)


def switches(layout, spans):
    cell = layout.cell
    x, y = SWITCH
    strips = [x + 0.15 + 0.51 * k for k in range(3)] + [x + 1.68 + 0.51 * k for k in range(2)]
    nets = ["drain2", "ibias", "drain3", "ibias", "drain4"]

    # place the three switches in a row: drain2, ibias, drain3 and then ibias, drain4
    layout.place("krum_sw23", x, y)
    layout.place("krum_sw4", x + 1.53, y)

    # run the drain lines over the lower half of the unit mirror and drop each to its strip
    for strip, net in zip(strips, nets):
        low, high = spans[net]
        spans[net] = (low, max(high, strip))
        layout.via1(strip, y + 0.2)
        layout.vline("Metal2", strip, y + 0.2, LINES[net])
        layout.place("krum_via2", strip, LINES[net])
    for net, (low, high) in spans.items():
        if net == "tail":
            high = PAIR[0] + 1.0
        layout.hline("Metal3", low, high, LINES[net])

    # join the switch gates below the row on rangeb, fed from above on Metal4
    box(cell, "GatPoly", x + 0.34, SWITCH_GATE_Y - 0.15, x + 2.0, y - 0.1)
    for finger in (0.405, 0.915, 1.935):
        layout.gate_contact(x + finger, SWITCH_GATE_Y, padded=False)
    box(cell, "Metal1", RANGEB_X - 0.145, SWITCH_GATE_Y - 0.08, x + 2.07, SWITCH_GATE_Y + 0.08)
    layout.via1(RANGEB_X, SWITCH_GATE_Y)
    box(cell, "Metal2", RANGEB_X - 0.145, SWITCH_GATE_Y - 0.1, RANGEB_X + 0.6, SWITCH_GATE_Y + 0.1)
    layout.place("krum_via2", RANGEB_X, SWITCH_GATE_Y)

    # feed rangeb down a riser that keeps clear of in
    layout.hline("Metal3", RANGEB_RISER, RANGEB_X, SWITCH_GATE_Y)
    layout.place("krum_via3", RANGEB_RISER, SWITCH_GATE_Y)
    pads(cell, RANGEB_RISER, SWITCH_GATE_Y, ("Metal4",))
    layout.vline("Metal4", RANGEB_RISER, SWITCH_GATE_Y, RANGEB_Y)


def inverter(layout):
    cell = layout.cell
    y = INV_Y

    # place the range inverter across the well edge
    layout.place("krum_invn", INVN_X, y)
    layout.place("krum_invp", INVP_X, y)

    # join both drains below the devices and take rangeb to the switches' riser on Metal2
    box(cell, "Metal1", INVN_X + 0.64, RANGEB_Y - 0.08, INVN_X + 0.8, y + 0.1)
    box(cell, "Metal1", INVP_X + 0.07, RANGEB_Y - 0.08, INVP_X + 0.23, y + 0.1)
    box(cell, "Metal1", INVN_X + 0.64, RANGEB_Y - 0.08, INVP_X + 0.23, RANGEB_Y + 0.08)
    layout.via1(INVP_X + 0.15, RANGEB_Y)
    layout.hline("Metal2", INVP_X + 0.15, RANGEB_RISER, RANGEB_Y)
    layout.place("krum_via2", RANGEB_RISER, RANGEB_Y)
    pads(cell, RANGEB_RISER, RANGEB_Y, ("Metal3",))
    layout.place("krum_via3", RANGEB_RISER, RANGEB_Y)

    # join both gates above and bring range to the left edge
    box(cell, "GatPoly", INVN_X + 0.37, y + 0.3, INVN_X + 0.5, RANGE_Y)
    box(cell, "GatPoly", INVP_X + 0.34, y + 0.3, INVP_X + 0.47, RANGE_Y)
    box(cell, "GatPoly", INVN_X + 0.37, RANGE_Y - 0.15, INVP_X + 0.47, RANGE_Y + 0.15)
    contact_x = (INVN_X + INVP_X + 0.84) / 2
    layout.gate_contact(contact_x, RANGE_Y)
    layout.via1(contact_x, RANGE_Y)
    layout.hline("Metal2", 0, contact_x, RANGE_Y, width=0.3)
    port(cell, "range", "Metal2", 0.1, RANGE_Y)

    # tie the NMOS source to the vss rail on Metal4, with a substrate tap beside it
    # The bottom tap row is more than 20 um away (LU.b), so the inverter NMOS has its own.
    source = INVN_X + 0.15
    box(cell, "Metal1", source - 0.08, y - 0.2, source + 0.08, y + 0.1)
    riser(layout, VSS_RISER, 0.3, y - 0.1)
    tap(cell, "p", 0.1, y - 0.65, 0.46, y - 0.29)
    box(cell, "Metal1", 0.12, y - 0.35, VSS_RISER, y - 0.1)


def mirror(layout):
    cell = layout.cell
    x, y = MIRROR
    upper = y + MIRROR_PITCH

    # place the compensation and diode rows, gates merged, sources on the left
    layout.place("krum_mirror", x, y)
    layout.place("krum_mirror", x, upper)
    box(cell, "NWell", INVP_X - 0.31, y - 0.31, x + 10.99, upper + 1.31)

    # tap the well and join the sources and the inverter PMOS to it
    tap(cell, "n", *VDD_TAP, well=False)
    box(cell, "Metal1", x + 0.07, y, x + 0.23, upper + 1.0)
    box(cell, "Metal1", VDD_TAP[2] - 0.1, y + 0.4, x + 0.23, y + 0.6)
    box(cell, "Metal1", INVP_X + 0.58, INV_Y + 0.05, VDD_TAP[0] + 0.1, INV_Y + 0.25)

    # feed vdd from the rail on Metal4
    riser(layout, x + 0.15, 1.1, upper + 0.5)

    # contact the gates above the diode row and tie them to its drain
    drain = x + 10.53
    gate = (x + 9.6, upper + 1.4)
    box(cell, "GatPoly", gate[0] - 0.15, upper + 1.0, gate[0] + 0.15, gate[1] + 0.15)
    layout.gate_contact(*gate)
    box(cell, "Metal1", gate[0], gate[1] - 0.15, drain + 0.08, gate[1] + 0.15)
    box(cell, "Metal1", drain - 0.08, upper + 0.9, drain + 0.08, gate[1])

    # join hold from the hold column to the diode drain
    layout.via1(drain, upper + 0.5)
    layout.hline("Metal2", drain, HOLD_GATE_X, upper + 0.5)

    # join in from the pair to the compensation drain and up to the top edge
    layout.via2(drain, y + 0.5)
    pair_x = PAIR[0] + 1.0
    pair_top = PAIR[1] + 16.91
    layout.hline("Metal3", drain, pair_x, y + 0.5)
    layout.vline("Metal3", pair_x, pair_top, gate[1] + 0.15)
    port(cell, "in", "Metal3", pair_x, gate[1] + 0.15)


def main():
    layout = Layout()
    rails(layout)
    spans = unit_mirror(layout)
    pair(layout)
    hold_capacitor(layout)
    switches(layout, spans)
    inverter(layout)
    mirror(layout)
    write(layout.cell, DEVICES, "krum")


if __name__ == "__main__":
    main()

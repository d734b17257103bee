# Charge-sensitive amplifier layout

import math

import gdstk

from kit import box, contacts, extent, kit_cells, pad, pads, place, port, tap, write, LAYER, M1_PAD

DEVICES = {
    "csa_min": ("pmos", {"w": "10u", "l": "0.4u", "ng": 4}),
    "csa_msd": ("nmos", {"w": "0.37u", "l": "4u", "ng": 1}),
    "csa_msk": ("nmos", {"w": "4.8u", "l": "2u", "ng": 2}),
    "csa_mr": ("pmos", {"w": "0.15u", "l": "2u", "ng": 1}),
    "csa_mcap": ("nmos", {"w": "5u", "l": "10u", "ng": 1}),
    "csa_mcn": ("nmos", {"w": "8u", "l": "0.5u", "ng": 4}),
    "csa_mcp": ("pmos", {"w": "8u", "l": "0.5u", "ng": 4}),
    "csa_mld": ("pmos", {"w": "10u", "l": "4u", "ng": 2}),
    "csa_cf": ("cmim", {"w": "1.5u", "l": "1.5u"}),
    "csa_cc": ("cmim", {"w": "3.8u", "l": "3.8u"}),
    "csa_sub": ("ptap1", {"w": "22.24u", "l": "0.78u"}),
    "csa_gate": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "csa_via1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "csa_via2": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
    "csa_via3": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal4", "vn_columns": 1, "vn_rows": 1}),
    "csa_via4": ("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}),
    "csa_outstack": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}),
    "csa_fbstack": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}),
}

WIDTH = 22.3

# gate capacitor row
CAP_Y = 1.3
CAP_X = (0.3, 11.32)

# input device and its rings, then the NMOS row and the cascode PMOS to its right
INPUT = (1.77, 9.0)
ROW_Y = 7.9
SINK_X = 7.3
CASN_X = 12.96
CASP_X = 17.4

# sink diode above the sink, filter wells above the input device, load above the cascodes
DIODE = (7.25, 12.4)
FILTER_X = 0.6
FILTER_PITCH = 2.72
FILTER_Y = 14.9
LOAD = (12.6, 12.2)

# Cc corner, Cf left edge, the fb stack
CC = (16.0, 12.5)
CF_X = 13.0
FB_STACK = (12.7, 15.6)

# tracks
FOLD_Y = 11.8
OUT_Y = 8.9
VCASN_Y = 7.1
VSS_X = 21.95
VDD_X = 21.4


class Layout:
    def __init__(self):
        print("csa: making kit cells")
        self.kit = kit_cells(DEVICES)
        self.cell = gdstk.Cell("csa")

    def place(self, name, x, y, rotation=0):
        place(self.cell, self.kit[name], x, y, rotation=rotation)

    def via1(self, x, y):
        self.place("csa_via1", x, y)

    def via2(self, x, y):
        """Metal1 to Metal3, with a Metal2 pad for its minimum area."""
        self.place("csa_via1", x, y)
        self.place("csa_via2", x, y)
        pads(self.cell, x, y, ("Metal2",))

    def strips(self, name):
        """Source and drain strips of a device as (x0, x1), left to right."""
        number, datatype = LAYER["Metal1"]
        found = set()
        for polygon in self.kit[name].get_polygons(depth=None, layer=number, datatype=datatype):
            (x0, _), (x1, _) = polygon.bounding_box()
            found.add((round(x0, 4), round(x1, 4)))
        return sorted(found)

    def gate_contact(self, x, y):
        self.place("csa_gate", x, y)
        pad(self.cell, "Metal1", x, y, M1_PAD)


def ring(cell, kind, x0, y0, x1, y1, width=0.36):
    """A closed tap ring whose outer Activ edge is the box given."""
    sides = [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]
    for index, (a, b, c, d) in enumerate(sides):
        box(cell, "Activ", a, b, c, d)
        box(cell, "Metal1", a + 0.02, b + 0.02 if index < 2 else b - 0.02, c - 0.02, d - 0.02 if index < 2 else d + 0.02)

        # keep the side contacts clear of the corner rows
        if index < 2:
            contacts(cell, a, b, c, d)
        else:
            contacts(cell, a, b + 0.11, c, d - 0.11)
    if kind == "p":
        grow = 0.07
        box(cell, "pSD", x0 - grow, y0 - grow, x1 + grow, y0 + width + grow)
        box(cell, "pSD", x0 - grow, y1 - width - grow, x1 + grow, y1 + grow)
        box(cell, "pSD", x0 - grow, y0 - grow, x0 + width + grow, y1 + grow)
        box(cell, "pSD", x1 - width - grow, y0 - grow, x1 + grow, y1 + grow)


def rails(layout):
    cell = layout.cell

    # lay the substrate tap and supply rails along the bottom edge
    layout.place("csa_sub", 0.03, 0.03)
    box(cell, "Metal1", 0.24, 0.12, WIDTH - 0.24, 0.72)
    box(cell, "Metal2", 0, 0, WIDTH, 0.6)
    for x in (1.5, 6.0, 11.0, 16.0, 20.5):
        layout.via1(x, 0.42)
    box(cell, "Metal2", 0, 0.85, WIDTH, 1.35)
    port(cell, "vss", "Metal2", 0.2, 0.3)
    port(cell, "vdd", "Metal2", 0.2, 1.1)


def capacitors(layout):
    cell = layout.cell
    top = CAP_Y + 5.0

    # place the two gate capacitors side by side
    for x in CAP_X:
        layout.place("csa_mcap", x, CAP_Y)

        # tie both diffusion strips down to the substrate tap
        for x0, x1 in layout.strips("csa_mcap"):
            box(cell, "Metal1", x + x0, 0.6, x + x1, CAP_Y)

        # contact the gate along its top edge
        box(cell, "GatPoly", x + 0.34, top + 0.18, x + 10.34, top + 0.56)
        contacts(cell, x + 0.5, top + 0.18, x + 10.18, top + 0.56)
    box(cell, "Metal1", CAP_X[0] + 0.5, top + 0.24, CAP_X[1] + 10.18, top + 0.5)


def input_device(layout):
    cell = layout.cell
    x, y = INPUT

    # place the input device in its well tap ring and substrate ring
    layout.place("csa_min", x, y)
    ring(cell, "n", x - 0.80, y - 1.08, x + 4.22, y + 3.51)
    box(cell, "NWell", x - 1.04, y - 1.32, x + 4.46, y + 3.75)
    ring(cell, "p", x - 1.70, y - 1.98, x + 5.12, y + 4.41)

    # join the gates below the row and take in to the left edge on Metal3
    strips = layout.strips("csa_min")
    box(cell, "GatPoly", x + 0.34, y - 0.55, x + 3.08, y - 0.18)
    gate_y = y - 0.365
    for finger in (0.93, 2.49):
        layout.gate_contact(x + finger, gate_y)
        layout.via1(x + finger, gate_y)
    box(cell, "Metal2", x + 0.78, gate_y - 0.1, x + 2.64, gate_y + 0.1)
    layout.via2(x + 0.93, gate_y)
    box(cell, "Metal3", 0, gate_y - 0.1, x + 1.08, gate_y + 0.1)
    port(cell, "in", "Metal3", 0.1, gate_y)

    # run the sources down to the ring and the drains up to a bar
    for index, (x0, x1) in enumerate(strips):
        if index % 2 == 0:
            box(cell, "Metal1", x + x0, y - 0.76, x + x1, y)
        else:
            box(cell, "Metal1", x + x0, y + 2.5, x + x1, y + 2.91)
    box(cell, "Metal1", x + strips[1][0], y + 2.69, x + strips[3][1], y + 2.91)
    layout.via1(x + 1.71, FOLD_Y)

    # drop the vdd ring to the rail, tie the substrate ring to the capacitor strip
    layout.via1(x + 1.71, y - 0.9)
    box(cell, "Metal2", x + 1.56, 0.85, x + 1.86, y - 0.8)
    box(cell, "Metal1", CAP_X[0] + 0.07, CAP_Y + 5.0, CAP_X[0] + 0.23, y - 1.7)


def sink(layout):
    cell = layout.cell
    x, y = SINK_X, ROW_Y
    strips = layout.strips("csa_msk")

    # place the sink and join its gates below the row
    layout.place("csa_msk", x, y)
    box(cell, "GatPoly", x + 0.34, y - 0.55, x + 4.72, y - 0.18)
    gate_y = y - 0.365
    for finger in (1.34, 3.72):
        layout.gate_contact(x + finger, gate_y)
    box(cell, "Metal1", x + 1.19, gate_y - 0.15, x + 3.87, gate_y + 0.15)

    # tie the gate to the capacitor gates below
    box(cell, "Metal1", x + 2.3, CAP_Y + 5.4, x + 2.6, gate_y)

    # tie both sources to the substrate ring, the drain up to the fold track
    box(cell, "Metal1", INPUT[0] + 4.8, y + 1.1, x + strips[0][1], y + 1.4)
    for x0, x1 in (strips[0], strips[2]):
        layout.via1(x + (x0 + x1) / 2, y + 0.6)
    box(cell, "Metal2", x + strips[0][0] - 0.07, y + 0.5, x + strips[2][1] + 0.07, y + 0.7)
    middle = x + (strips[1][0] + strips[1][1]) / 2
    box(cell, "Metal1", x + strips[1][0], y + 2.4, x + strips[1][1], FOLD_Y + 0.1)
    layout.via1(middle, FOLD_Y)


def cascodes(layout):
    cell = layout.cell
    y = ROW_Y
    gate_y = y - 0.365

    # place the NMOS cascode, fold on the outer and middle strips
    x = CASN_X
    strips = layout.strips("csa_mcn")
    layout.place("csa_mcn", x, y)
    box(cell, "GatPoly", x + 0.34, y - 0.55, x + 3.48, y - 0.18)
    for finger in (1.47, 2.35):
        layout.gate_contact(x + finger, gate_y)
    box(cell, "Metal1", x + 1.32, gate_y - 0.15, x + 2.5, gate_y + 0.15)
    box(cell, "Metal1", x + 1.32, VCASN_Y - 0.1, x + 1.62, gate_y)
    layout.via1(x + 1.47, VCASN_Y)
    box(cell, "Metal2", x + 1.3, VCASN_Y - 0.1, WIDTH, VCASN_Y + 0.1)
    port(cell, "vcasn", "Metal2", WIDTH - 0.1, VCASN_Y)
    for index in (0, 2, 4):
        box(cell, "Metal1", x + strips[index][0], y + 2.0, x + strips[index][1], y + 2.42)
    box(cell, "Metal1", x + strips[0][0], y + 2.2, x + strips[4][1], y + 2.42)
    box(cell, "Metal1", x + strips[0][0], y + 2.2, x + strips[0][1], FOLD_Y + 0.1)
    layout.via1(x + (strips[0][0] + strips[0][1]) / 2, FOLD_Y)
    box(cell, "Metal2", INPUT[0] + 1.56, FOLD_Y - 0.1, x + strips[0][1] + 0.07, FOLD_Y + 0.1)
    for index in (1, 3):
        layout.via1(x + (strips[index][0] + strips[index][1]) / 2, OUT_Y)

    # place the PMOS cascode, load on the outer and middle strips
    x = CASP_X
    strips = layout.strips("csa_mcp")
    layout.place("csa_mcp", x, y)
    box(cell, "GatPoly", x + 0.34, y - 0.55, x + 3.48, y - 0.18)
    for finger in (1.47, 2.35):
        layout.gate_contact(x + finger, gate_y)
    box(cell, "Metal1", x + 1.32, gate_y - 0.15, x + 2.5, gate_y + 0.15)
    layout.via1(x + 1.91, gate_y)
    box(cell, "Metal2", x + 1.76, gate_y - 0.1, WIDTH, gate_y + 0.1)
    port(cell, "vcasp", "Metal2", WIDTH - 0.1, gate_y)
    for index in (0, 2, 4):
        box(cell, "Metal1", x + strips[index][0], y + 2.0, x + strips[index][1], y + 2.42)
    box(cell, "Metal1", LOAD[0] + 4.45, y + 2.2, x + strips[4][1], y + 2.42)
    for index in (1, 3):
        layout.via1(x + (strips[index][0] + strips[index][1]) / 2, OUT_Y)
    box(cell, "NWell", x - 0.31, y - 0.31, x + 4.13, LOAD[1])

    # join the cascode drains on one out track to the right edge
    box(cell, "Metal2", CASN_X + 0.88, OUT_Y - 0.1, WIDTH, OUT_Y + 0.1)
    port(cell, "out", "Metal2", WIDTH - 0.1, OUT_Y)


def load(layout):
    cell = layout.cell
    x, y = LOAD
    strips = layout.strips("csa_mld")

    # place the load and drop its drain to the cascode bar
    layout.place("csa_mld", x, y)
    box(cell, "Metal1", x + strips[1][0], ROW_Y + 2.2, x + strips[1][1], y)

    # join the gates above the row, bring vbp to the right edge
    box(cell, "GatPoly", x + 0.34, y + 5.18, x + 8.72, y + 5.55)
    gate_y = y + 5.365
    for finger in (2.34, 6.72):
        layout.gate_contact(x + finger, gate_y)
    box(cell, "Metal1", x + 2.19, gate_y - 0.15, x + 6.87, gate_y + 0.15)
    layout.via1(x + 6.72, gate_y)
    box(cell, "Metal2", x + 6.57, gate_y - 0.1, WIDTH, gate_y + 0.1)
    port(cell, "vbp", "Metal2", WIDTH - 0.1, gate_y)

    # tap the well above the gates, sources up to the tap
    tap_y = y + 5.9
    tap(cell, "n", x, tap_y, x + 9.06, tap_y + 0.36, well=False)
    for index in (0, 2):
        box(cell, "Metal1", x + strips[index][0], y + 5.0, x + strips[index][1], tap_y + 0.1)
    box(cell, "NWell", x - 0.31, y - 0.31, x + 9.37, tap_y + 0.6)

    # drop vdd to the rail on Metal3
    stack_y = tap_y + 0.18
    layout.via2(VDD_X, stack_y)
    box(cell, "Metal3", VDD_X - 0.1, 0.95, VDD_X + 0.1, stack_y)
    layout.place("csa_via2", VDD_X, 1.1)


def filter_chain(layout):
    cell = layout.cell
    y = FILTER_Y
    nets = []

    # place four devices upright, each in its own well with a tap on the upper end
    for index in range(4):
        x = FILTER_X + index * FILTER_PITCH
        layout.place("csa_mr", x + 0.3, y, rotation=math.pi / 2)
        tap(cell, "n", x - 0.03, y + 3.1, x + 0.33, y + 3.46)
        box(cell, "NWell", x - 0.31, y - 0.31, x + 0.61, y + 3.70)
        box(cell, "Metal1", x + 0.07, y + 2.5, x + 0.23, y + 3.2)

        # contact the gate to the right of the channel
        box(cell, "GatPoly", x + 0.3, y + 1.12, x + 0.68, y + 1.62)
        layout.gate_contact(x + 0.53, y + 1.37)
        layout.via1(x + 0.53, y + 1.37)
        nets.append(x)

    # join the gates to vss on Metal2, dropping to the substrate ring
    gate_y = y + 1.37
    right = nets[-1] + 1.1
    box(cell, "Metal2", nets[0] + 0.38, gate_y - 0.1, right + 0.15, gate_y + 0.1)
    layout.via1(right, gate_y)
    box(cell, "Metal1", right - 0.15, INPUT[1] + 4.07, right + 0.15, gate_y)
    box(cell, "Metal1", INPUT[0] + 4.8, INPUT[1] + 4.07, right + 0.15, INPUT[1] + 4.39)

    # chain each lower end to the next upper end in the gap between wells
    for x, after in zip(nets, nets[1:]):
        link = x + 1.5
        box(cell, "Metal1", x + 0.02, y + 0.05, link + 0.15, y + 0.25)
        box(cell, "Metal1", link - 0.15, y + 0.05, link + 0.15, y + 3.38)
        box(cell, "Metal1", link - 0.15, y + 3.12, after + 0.31, y + 3.38)

    # take sinkgate from the last lower end down to the sink gate on Metal3
    last = nets[-1]
    column = SINK_X + 1.34
    box(cell, "Metal1", column - 0.15, y + 0.05, last + 0.28, y + 0.25)
    layout.via2(column, y + 0.15)
    box(cell, "Metal3", column - 0.1, ROW_Y - 0.365, column + 0.1, y + 0.15)
    layout.via2(column, ROW_Y - 0.365)

    # bring ibias from the first upper end to the top edge
    first = nets[0] + 0.15
    top = LOAD[1] + 6.5
    layout.via1(first, y + 3.28)
    box(cell, "Metal2", first - 0.1, y + 3.18, first + 0.1, top)
    port(cell, "ibias", "Metal2", first, top - 0.1)


def diode(layout):
    cell = layout.cell
    x, y = DIODE
    strips = layout.strips("csa_msd")

    # place the sink diode and tie its source to the substrate ring
    layout.place("csa_msd", x, y)
    box(cell, "Metal1", INPUT[0] + 4.8, y, x + strips[0][1], y + 0.37)

    # contact the gate above the drain end and join it to the drain
    box(cell, "GatPoly", x + 3.84, y + 0.55, x + 4.34, y + 1.0)
    gate_x, gate_y = x + 4.09, y + 0.8
    layout.gate_contact(gate_x, gate_y)
    box(cell, "Metal1", gate_x, gate_y - 0.15, x + strips[1][1], gate_y + 0.15)
    box(cell, "Metal1", x + strips[1][0], y + 0.37, x + strips[1][1], gate_y + 0.15)

    # run ibias to the left edge and up to the first filter well
    layout.via1(x + strips[1][0] + 0.08, gate_y)
    box(cell, "Metal2", 0.05, gate_y - 0.1, x + strips[1][1] + 0.07, gate_y + 0.1)
    first = FILTER_X + 0.15
    box(cell, "Metal2", 0.05, gate_y - 0.1, 0.25, FILTER_Y + 3.38)
    box(cell, "Metal2", 0.05, FILTER_Y + 3.18, first + 0.1, FILTER_Y + 3.38)


def feedback(layout):
    cell = layout.cell
    cf_plate = extent(layout.kit["csa_cf"], "TopMetal1")
    cc_plate = extent(layout.kit["csa_cc"], "TopMetal1")
    cc_left, cc_bottom = CC[0] + cc_plate[0], CC[1] + cc_plate[1]
    cc_right, cc_top = CC[0] + cc_plate[2], CC[1] + cc_plate[3]

    # place Cc, and Cf with its top plate level with the Cc top plate
    # Every TopMetal1 joint is drawn flush with a plate edge, because a step shorter than
    # the 1.64 um minimum width next to a corner fails TM1.a.
    layout.place("csa_cc", *CC)
    cf_y = cc_top - cf_plate[3]
    layout.place("csa_cf", CF_X, cf_y)
    box(cell, "TopMetal1", CF_X + cf_plate[0], cc_top - 1.64, cc_left + 0.6, cc_top)

    # take out up from its track to TopMetal1, flush with the right edge of the Cc plate
    stack_x = cc_right - 0.82
    layout.place("csa_outstack", stack_x, OUT_Y)
    pads(cell, stack_x, OUT_Y, ("Metal3", "Metal4"))
    box(cell, "TopMetal1", cc_right - 1.64, OUT_Y - 0.82, cc_right, cc_bottom + 0.7)

    # take fb down to Metal3 and to the left edge
    layout.place("csa_fbstack", *FB_STACK)
    pads(cell, *FB_STACK, ("Metal4",))
    box(cell, "Metal3", 0, FB_STACK[1] - 0.1, FB_STACK[0] + 0.15, FB_STACK[1] + 0.1)
    port(cell, "fb", "Metal3", 0.1, FB_STACK[1])

    # tie the Cc bottom plate to the vss rail on Metal4, from inside its Metal5
    x, y = CC[0] + extent(layout.kit["csa_cc"], "Metal5")[2] - 0.4, CC[1] + 0.5
    layout.place("csa_via4", x, y)
    box(cell, "Metal4", x - 0.15, y - 0.1, VSS_X + 0.15, y + 0.1)
    box(cell, "Metal4", VSS_X - 0.15, 0.2, VSS_X + 0.15, y + 0.1)
    layout.place("csa_via3", VSS_X, 0.3)
    layout.place("csa_via2", VSS_X, 0.3)
    pads(cell, VSS_X, 0.3, ("Metal3",))


def main():
    layout = Layout()
    rails(layout)
    capacitors(layout)
    input_device(layout)
    sink(layout)
    cascodes(layout)
    load(layout)
    filter_chain(layout)
    diode(layout)
    feedback(layout)
    write(layout.cell, DEVICES, "csa")


if __name__ == "__main__":
    main()

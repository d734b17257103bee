# Bias generator layout

import math

import gdstk

from kit import box, contacts, kit_cells, pad, pads, place, port, tap, write, M1_PAD

DEVICES = {
    "bias_res": ("pmos", {"w": "0.15u", "l": "20u", "ng": 1}),
    "bias_dio20": ("nmos", {"w": "0.15u", "l": "20u", "ng": 1}),
    "bias_dio12": ("nmos", {"w": "0.15u", "l": "12u", "ng": 1}),
    "bias_m1x4": ("pmos", {"w": "1u", "l": "4u", "ng": 1}),
    "bias_m025x4": ("pmos", {"w": "0.25u", "l": "4u", "ng": 1}),
    "bias_m02x4": ("pmos", {"w": "0.2u", "l": "4u", "ng": 1}),
    "bias_m015x6": ("pmos", {"w": "0.15u", "l": "6u", "ng": 1}),
    "bias_m04x10": ("pmos", {"w": "0.4u", "l": "10u", "ng": 1}),
    "bias_m015x16": ("pmos", {"w": "0.15u", "l": "16u", "ng": 1}),
    "bias_pcap": ("pmos", {"w": "5u", "l": "6u", "ng": 1}),
    "bias_ncap": ("nmos", {"w": "5u", "l": "6u", "ng": 1}),
    "bias_sub": ("ptap1", {"w": "49.04u", "l": "0.78u"}),
    "bias_gate": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "bias_via1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "bias_via2": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
}

WIDTH = 49.1

# mirror row: device, net of its drain, activ left edge, length and width
MIRROR_Y = 2.1
MIRRORS = [
    ("bias_m02x4", "ib_tdac", 0.31, 4.74, 0.2),
    ("bias_m02x4", "ib_comp", 5.54, 4.74, 0.2),
    ("bias_m025x4", "ib_fol", 10.78, 4.74, 0.25),
    ("bias_m1x4", "ib_csa", 16.02, 4.68, 1.0),
    ("bias_m1x4", "iref", 21.2, 4.68, 1.0),
    ("bias_m02x4", "refdiode", 26.38, 4.74, 0.2),
    ("bias_m02x4", "kneediode", 31.62, 4.74, 0.2),
    ("bias_m015x6", "vcasn", 36.86, 6.74, 0.15),
]
GATE_BAR_Y = 1.75
PORT_TRACKS = {"ib_tdac": 3.6, "ib_comp": 4.05, "ib_fol": 4.5, "ib_csa": 4.95,
               "refdiode": 3.6, "kneediode": 4.05, "vcasn": 4.5}

# second mirror row, its gates below at SECOND_GATE_Y
SECOND_Y = 5.9
SECOND_GATE_Y = 5.55
KRUM_X = 0.31
CASP_X = 26.38
BAND_TAP = (11.6, 25.7)
BAND_TOP = 6.5

# capacitor row, rotated so that the gate runs along x
CAP_Y = 9.26
SUB_TAP_Y = 7.15
VDD_JOG_Y = 7.3
NCAP_X = 0.3
REF_CAP_X = 6.1
KNEE_CAP_X = 17.5
VBP_CAP_X = 30.65
PAIR_GAP = 0.7

# tracks between the capacitor row and the filter rows
TRACK_VCASN = 17.15
TRACK_VKNEE = 17.65
TRACK_VREF = 18.15

# filter rows in two columns of ten wells, one device each
COLUMN_X = (0.0, 26.44)
WELL_LENGTH = 22.66
ROW_Y = 18.8
ROW_PITCH = 2.72
RESISTOR_GATE_X = (8.0, 14.66)
DIODE_GATE_X = (14.0, 8.66)
DIODE_X = 1.41

# vertical tracks on Metal3 in the gap between the columns, and Metal2 drops
COLUMN_TRACKS = {"iref": 22.95, "refdiode": 23.42, "vref": 23.89, "vcasn": 24.36, "vcasp": 24.83,
                 "kneediode": 25.3, "vknee": 25.77}
VBP_DROP_X = 26.15


class Layout:
    def __init__(self):
        print("bias: making kit cells")
        self.kit = kit_cells(DEVICES)
        self.cell = gdstk.Cell("bias")

    def place(self, name, x, y, rotation=0):
        place(self.cell, self.kit[name], x, y, rotation=rotation)

    def via1(self, x, y, pad=False):
        """Metal1 to Metal2; pad=True adds Metal1 for the minimum area on a short contact strip."""
        self.place("bias_via1", x, y)
        if pad:
            pads(self.cell, x, y, ("Metal1",), side=M1_PAD)

    def via2(self, x, y, lower="Metal1"):
        """Metal1 to Metal3 with a Metal2 pad for its minimum area, or Metal2 to Metal3 on a wire."""
        if lower == "Metal1":
            self.place("bias_via1", x, y)
            pads(self.cell, x, y, ("Metal2",))
        self.place("bias_via2", x, y)

    def gate_contact(self, x, y):
        self.place("bias_gate", x, y)
        pad(self.cell, "Metal1", x, y, M1_PAD)

    def hline(self, layer, x0, x1, y, width=0.2):
        left = max(0, min(x0, x1) - width / 2)
        right = min(WIDTH, max(x0, x1) + width / 2)
        box(self.cell, layer, left, y - width / 2, right, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.2):
        box(self.cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def rails(layout):
    cell = layout.cell

    # lay the substrate tap and supply rails along the bottom edge
    layout.place("bias_sub", 0.03, 0.03)
    box(cell, "Metal1", 0.24, 0.12, WIDTH - 0.24, 0.72)
    box(cell, "Metal2", 0, 0, WIDTH, 0.6)
    for x in (1.5, 12.0, 24.0, 36.0, 46.5):
        layout.via1(x, 0.42)
    box(cell, "Metal2", 0, 0.85, WIDTH, 1.35)
    port(cell, "vss", "Metal2", 0.2, 0.3)
    port(cell, "vdd", "Metal2", 0.2, 1.1)


def mirrors(layout):
    cell = layout.cell
    y = MIRROR_Y

    # place the mirror row with the diode in the middle, sources on the left
    drains = {}
    for name, net, x, length, width in MIRRORS:
        layout.place(name, x, y)
        narrow = width < 0.3
        source = x + 0.15
        drain = x + length - 0.15
        drains[net] = drain

        # contact the gate below the row, sources down to the vdd rail
        middle = x + length / 2
        poly_bottom = y + ((0.3 - width) / 2 - 0.18 if narrow else -0.18)
        box(cell, "GatPoly", middle - 0.15, GATE_BAR_Y - 0.15, middle + 0.15, poly_bottom + 0.01)
        layout.gate_contact(middle, GATE_BAR_Y)
        layout.via1(middle, GATE_BAR_Y)
        box(cell, "Metal1", source - 0.08, 1.0, source + 0.08, y + 0.1)
        layout.via1(source, 1.1)

    # cover the row with one pSD region, because the gaps between devices are narrower than pSD.b
    box(cell, "pSD", MIRRORS[0][2] - 0.18, y - 0.3, MIRRORS[-1][2] + MIRRORS[-1][3] + 0.18, y + 1.3)

    # join the gates on Metal2 and tie the diode drain to them
    layout.hline("Metal2", 0, MIRRORS[-1][2] + MIRRORS[-1][3] / 2, GATE_BAR_Y)
    port(cell, "iref", "Metal2", 0.1, GATE_BAR_Y)
    layout.via1(drains["iref"], y + 0.15)
    layout.vline("Metal2", drains["iref"], GATE_BAR_Y, y + 0.15)

    # take the block references up and to the left edge
    for net in ("ib_tdac", "ib_comp", "ib_fol", "ib_csa"):
        track = PORT_TRACKS[net]
        layout.via1(drains[net], y + 0.15, pad=True)
        layout.vline("Metal2", drains[net], y + 0.15, track)
        layout.hline("Metal2", 0, drains[net], track)
        port(cell, net, "Metal2", 0.1, track)

    # take the level sources up to their column tracks, vcasn also to the right edge
    for net in ("refdiode", "kneediode", "vcasn"):
        track = PORT_TRACKS[net]
        layout.via1(drains[net], y + 0.15, pad=True)
        layout.vline("Metal2", drains[net], y + 0.15, track)
        layout.hline("Metal2", COLUMN_TRACKS[net], drains[net], track)
        layout.via2(COLUMN_TRACKS[net], track, lower="Metal2")
    layout.hline("Metal2", drains["vcasn"], WIDTH, PORT_TRACKS["vcasn"])
    port(cell, "vcasn", "Metal2", WIDTH - 0.1, PORT_TRACKS["vcasn"])

    # bring iref up its column track
    layout.via2(COLUMN_TRACKS["iref"], GATE_BAR_Y, lower="Metal2")
    return drains


def second_row(layout):
    cell = layout.cell
    y = SECOND_Y

    # place the Krummenacher reference, drain to the left edge
    x = KRUM_X
    layout.place("bias_m04x10", x, y)
    layout.via1(x + 0.15, y + 0.2)
    layout.hline("Metal2", 0, x + 0.6, y + 0.2)
    port(cell, "ib_krum", "Metal2", 0.1, y + 0.2)
    box(cell, "Metal1", x + 10.45, MIRROR_Y + 0.02, x + 10.61, y + 0.4)

    # contact its gate below and lift iref to it on Metal3
    middle = x + 5.34
    box(cell, "GatPoly", middle - 0.15, SECOND_GATE_Y - 0.15, middle + 0.15, y - 0.17)
    layout.gate_contact(middle, SECOND_GATE_Y)
    layout.via2(middle, SECOND_GATE_Y)
    layout.vline("Metal3", middle, GATE_BAR_Y, SECOND_GATE_Y)
    layout.via2(middle, GATE_BAR_Y, lower="Metal2")

    # place the vcasp diode, source over the refdiode source
    x = CASP_X
    layout.place("bias_m015x16", x, y)
    box(cell, "Metal1", x + 0.07, MIRROR_Y + 0.02, x + 0.23, y + 0.28)
    middle = x + 8.37
    drain = x + 16.59
    box(cell, "GatPoly", middle - 0.15, SECOND_GATE_Y - 0.15, middle + 0.15, y - 0.1)
    layout.gate_contact(middle, SECOND_GATE_Y)
    box(cell, "Metal1", middle, SECOND_GATE_Y - 0.15, drain + 0.08, SECOND_GATE_Y + 0.15)
    box(cell, "Metal1", drain - 0.08, SECOND_GATE_Y, drain + 0.08, y + 0.28)

    # take vcasp to the right edge and to its column track
    layout.via1(middle, SECOND_GATE_Y)
    layout.hline("Metal2", COLUMN_TRACKS["vcasp"], WIDTH, SECOND_GATE_Y)
    port(cell, "vcasp", "Metal2", WIDTH - 0.1, SECOND_GATE_Y)
    layout.via2(COLUMN_TRACKS["vcasp"], SECOND_GATE_Y, lower="Metal2")

    # tap the band well between the two devices, tied to the ib_csa mirror source
    tap(cell, "n", BAND_TAP[0], y, BAND_TAP[1], y + 0.36, well=False)
    source = MIRRORS[3][2] + 0.15
    box(cell, "Metal1", source - 0.08, MIRROR_Y + 0.5, source + 0.08, y + 0.1)
    box(cell, "NWell", 0, MIRROR_Y - 0.31, MIRRORS[-1][2] + MIRRORS[-1][3] + 0.4, BAND_TOP)


def cap_pair(layout, x, name, gate_up):
    """Two rotated capacitors sharing their gate in the gap between them; returns the gate strip x."""
    cell = layout.cell
    y = CAP_Y
    right = x + 5.0 + PAIR_GAP
    for left in (x, right):
        layout.place(name, left + 5.0, y, rotation=math.pi / 2)

    # contact the shared gate in the gap
    strip = x + 5.0 + PAIR_GAP / 2
    box(cell, "GatPoly", x + 5.0, y + 0.34, right, y + 6.34)
    contacts(cell, strip - 0.16, y + 0.5, strip + 0.16, y + 6.18)
    if gate_up:
        box(cell, "Metal1", strip - 0.13, y + 0.4, strip + 0.13, TRACK_VKNEE + 0.1)
    else:
        box(cell, "Metal1", strip - 0.13, VDD_JOG_Y - 0.15, strip + 0.13, y + 6.28)

    # join each capacitor's two ends along its outer edge
    box(cell, "Metal1", x, y + 0.07, x + 0.2, y + 6.61)
    box(cell, "Metal1", right + 4.8, y + 0.07, right + 5.0, y + 6.61)
    return strip


def capacitors(layout):
    cell = layout.cell
    y = CAP_Y

    # place the vref and vknee capacitors in one well on vss, tapped below
    ref_strip = cap_pair(layout, REF_CAP_X, "bias_pcap", True)
    knee_strip = cap_pair(layout, KNEE_CAP_X, "bias_pcap", True)
    left, right = REF_CAP_X, KNEE_CAP_X + 10.7
    tap(cell, "n", left - 0.07, y - 0.72, right + 0.07, y - 0.36, well=False)
    box(cell, "NWell", left - 0.31, y - 0.96, right + 0.31, y + 6.99)
    box(cell, "pSD", left - 0.3, y - 0.18, right + 0.3, y + 6.86)
    for x in (left, left + 10.5, KNEE_CAP_X, right - 0.2):
        box(cell, "Metal1", x, y - 0.6, x + 0.2, y + 0.2)

    # place the vbp capacitors in their own well, tapped above, gates down to vdd
    vdd_strip = cap_pair(layout, VBP_CAP_X, "bias_pcap", False)
    left, right = VBP_CAP_X, VBP_CAP_X + 10.7
    tap(cell, "n", left - 0.07, y + 7.04, right + 0.07, y + 7.4, well=False)
    box(cell, "NWell", left - 0.31, y - 0.31, right + 0.31, y + 7.64)
    box(cell, "pSD", left - 0.3, y - 0.18, right + 0.3, y + 6.86)
    for x in (left, left + 4.8, left + 5.7, right - 0.2):
        box(cell, "Metal1", x, y + 6.5, x + 0.2, y + 7.2)
    box(cell, "Metal1", BAND_TAP[1] - 0.3, VDD_JOG_Y - 0.15, vdd_strip + 0.13, VDD_JOG_Y + 0.15)
    box(cell, "Metal1", BAND_TAP[1] - 0.3, SECOND_Y + 0.1, BAND_TAP[1], VDD_JOG_Y + 0.15)

    # place the vcasn capacitor with its gate contact on the right, tapped below
    x = NCAP_X
    layout.place("bias_ncap", x + 5.0, y, rotation=math.pi / 2)
    gate = (x + 5.22, y + 3.34)
    box(cell, "GatPoly", x + 5.0, gate[1] - 0.25, gate[0] + 0.15, gate[1] + 0.25)
    layout.gate_contact(*gate)
    layout.via1(*gate)
    box(cell, "Metal1", x, y + 0.07, x + 0.2, y + 6.61)
    tap(cell, "p", x, SUB_TAP_Y, x + 5.0, SUB_TAP_Y + 0.36)
    box(cell, "Metal1", x, SUB_TAP_Y + 0.1, x + 0.2, y + 0.2)
    box(cell, "Metal1", x + 4.6, SUB_TAP_Y + 0.08, REF_CAP_X + 0.2, SUB_TAP_Y + 0.28)
    box(cell, "Metal1", REF_CAP_X, SUB_TAP_Y + 0.08, REF_CAP_X + 0.2, y - 0.4)

    # tie the vss well to the column A spine
    layout.via2(RESISTOR_GATE_X[0], y - 0.54)

    # run vcasn to the capacitor gate, vref and vknee to their gates
    layout.vline("Metal2", gate[0], gate[1], TRACK_VCASN)
    layout.hline("Metal2", gate[0], COLUMN_TRACKS["vcasn"], TRACK_VCASN)
    layout.via2(COLUMN_TRACKS["vcasn"], TRACK_VCASN, lower="Metal2")
    box(cell, "Metal1", ref_strip - 0.13, TRACK_VKNEE, ref_strip + 0.13, TRACK_VREF + 0.1)
    layout.via1(ref_strip, TRACK_VREF)
    return knee_strip


def resistor(layout, x0, y0, tap_left, gate_x, wire_below=False):
    """One filter device in its own well, tapped at both ends; returns (upper x, lower x) of its strips.

    A tap at the upper end alone leaves the far end of the 20.74 um diffusion more than 20 um
    from a tie (LU.a), so a second tap sits beyond the lower end, wired to the first on Metal2.
    """
    cell = layout.cell
    origin = x0 + 0.96
    layout.place("bias_res", origin, y0 + 0.31)
    box(cell, "NWell", x0, y0, x0 + WELL_LENGTH, y0 + 0.92)
    near, far = (x0 + 0.24, x0 + 22.06) if tap_left else (x0 + 22.06, x0 + 0.24)
    strips = (origin + 0.15, origin + 20.59)
    upper, lower = strips if tap_left else strips[::-1]

    # tap both ends, join the upper strip to its tap, join the taps above (or below) the row
    wire_y = y0 - 0.1 if wire_below else y0 + 0.95
    for x in (near, far):
        tap(cell, "n", x, y0 + 0.28, x + 0.36, y0 + 0.64, well=False)
        box(cell, "Metal1", x + 0.02, min(wire_y, y0 + 0.3), x + 0.34, max(wire_y, y0 + 0.62))
        layout.via1(x + 0.18, wire_y)
    layout.hline("Metal2", near + 0.18, far + 0.18, wire_y)
    box(cell, "Metal1", min(near + 0.02, upper), y0 + 0.36, max(near + 0.34, upper), y0 + 0.56)

    # contact the gate on the side away from the wire and drop it to the vss spine
    gate_y = y0 + 0.765 if wire_below else y0 + 0.165
    layout.gate_contact(x0 + gate_x, gate_y)
    layout.via2(x0 + gate_x, gate_y)
    return upper, lower


def segment(layout, name, x0, gap, drain_left, gate_x):
    """One NMOS level-diode segment in the gap above a well row; returns (drain x, source x, head y)."""
    length = 20.74 if name == "bias_dio20" else 12.74
    origin = x0 + DIODE_X
    layout.place(name, origin, gap + 0.45)
    ends = (origin + 0.15, origin + length - 0.15)
    layout.gate_contact(x0 + gate_x, gap + 0.9)
    layout.via1(x0 + gate_x, gap + 0.9)
    head = gap + 0.6
    for x in ends:
        layout.via1(x, head, pad=True)
    return (ends[0], ends[1], head) if drain_left else (ends[1], ends[0], head)


def row_y(index):
    return ROW_Y + (index - 1) * ROW_PITCH


def gap_y(index):
    return row_y(index) + 0.92


def column(layout, side, chain, vbp_rows, links, stacks):
    """Draw one column: two vbp rows, eight level filter rows, the diode stacks in the gaps."""
    cell = layout.cell
    x0 = COLUMN_X[side]
    gate_x = RESISTOR_GATE_X[side]
    diode_x = DIODE_GATE_X[side]
    points = {}

    # place the rows, each with its tap side, and chain lower ends to upper ends in Metal1
    for index, tap_left in enumerate(vbp_rows + chain, start=1):
        below = side == 0 and index == 1
        points[index] = resistor(layout, x0, row_y(index), tap_left, gate_x, wire_below=below)
    for lower_row, upper_row in links:
        x = points[lower_row][1]
        y_from, y_to = row_y(lower_row) + 0.46, row_y(upper_row) + 0.46
        box(cell, "Metal1", x - 0.08, min(y_from, y_to), x + 0.08, max(y_from, y_to))

    # run the vss spine on Metal3 from the top row down to the vss rail
    layout.vline("Metal3", x0 + gate_x, 0.3, row_y(10) + 0.165)
    layout.place("bias_via2", x0 + gate_x, 0.3)

    # tie a substrate strip in the middle gap to the spine
    strip_y = gap_y(5) + 0.9
    tap(cell, "p", x0 + 1.9, strip_y - 0.18, x0 + 20.8, strip_y + 0.18)
    layout.via2(x0 + gate_x, strip_y)

    # place the diode stacks, top segment first, linked end to end on Metal3
    tops = {}
    for net, name, gaps, top_left in stacks:
        drain_left = top_left
        previous = None
        for gap in gaps:
            drain, source, head = segment(layout, name, x0, gap_y(gap), drain_left, diode_x)
            if previous is None:
                tops[net] = (drain, head)
            else:
                for y in (previous[1], head):
                    layout.place("bias_via2", drain, y)
                    pads(cell, drain, y, ("Metal2",))
                layout.vline("Metal3", drain, previous[1], head)
            previous = (source, head)
            drain_left = not drain_left
        source, head = previous
        layout.hline("Metal2", source, x0 + gate_x, head)
        layout.via2(x0 + gate_x, head, lower="Metal2")

        # join the gates of a stack on Metal3
        if len(gaps) > 1:
            for gap in gaps:
                layout.place("bias_via2", x0 + diode_x, gap_y(gap) + 0.9)
                pads(cell, x0 + diode_x, gap_y(gap) + 0.9, ("Metal2",))
            layout.vline("Metal3", x0 + diode_x, gap_y(gaps[-1]) + 0.9, gap_y(gaps[0]) + 0.9)
    return points, tops


def filters(layout, knee_strip):
    cell = layout.cell
    tracks = COLUMN_TRACKS

    # draw column A, the vbp rows below the vref filter
    down = [(index + 1, index) for index in range(3, 10)]
    a_points, a_tops = column(
        layout, 0,
        chain=[True, False, True, False, True, False, True, False],
        vbp_rows=[False, True],
        links=[(1, 2)] + down,
        stacks=[("refdiode", "bias_dio20", (9, 8, 7), False),
                ("vcasn", "bias_dio20", (3, 2, 1), False)])

    # draw column B, the vbp rows below the vknee filter
    b_points, b_tops = column(
        layout, 1,
        chain=[False, True, False, True, False, True, False, True],
        vbp_rows=[False, True],
        links=[(2, 1)] + down,
        stacks=[("kneediode", "bias_dio12", (9,), True),
                ("vcasp", "bias_dio20", (3, 2, 1), True)])

    # tie each diode gate to its drain, except the vcasp stack whose gate is vcasn
    for side, tops in ((0, a_tops), (1, b_tops)):
        diode_x = COLUMN_X[side] + DIODE_GATE_X[side]
        for net, (drain, head) in tops.items():
            if net == "vcasp":
                continue
            box(cell, "Metal2", drain - 0.145, head, drain + 0.145, head + 0.4)
            layout.hline("Metal2", drain, diode_x, head + 0.3)

    # join refdiode at the top A row and its stack, and run it down its track
    x = tracks["refdiode"]
    y = row_y(10) + 0.46
    box(cell, "Metal1", COLUMN_X[0] + 22.08, y - 0.1, x + 0.15, y + 0.1)
    layout.via2(x, y)
    drain, head = a_tops["refdiode"]
    layout.hline("Metal2", drain, x, head)
    layout.via2(x, head, lower="Metal2")
    layout.vline("Metal3", x, PORT_TRACKS["refdiode"], y)

    # join kneediode at the top B row and its diode, and run it down its track
    x = tracks["kneediode"]
    box(cell, "Metal1", x - 0.15, y - 0.1, COLUMN_X[1] + 0.58, y + 0.1)
    layout.via2(x, y)
    drain, head = b_tops["kneediode"]
    layout.hline("Metal2", x, drain, head)
    layout.via2(x, head, lower="Metal2")
    layout.vline("Metal3", x, PORT_TRACKS["kneediode"], y)

    # join both vcasn stack gates in the free gap above them and run them down their track
    x = tracks["vcasn"]
    a_gate = COLUMN_X[0] + DIODE_GATE_X[0]
    b_gate = COLUMN_X[1] + DIODE_GATE_X[1]
    free = gap_y(4) + 0.9
    for gate in (a_gate, b_gate):
        layout.vline("Metal3", gate, gap_y(3) + 0.9, free)
        layout.via2(gate, free, lower="Metal2")
    layout.hline("Metal2", a_gate, b_gate, free)
    layout.via2(x, free, lower="Metal2")
    layout.vline("Metal3", x, PORT_TRACKS["vcasn"], free)

    # run vcasp from the top of the B stack down its track
    x = tracks["vcasp"]
    drain, head = b_tops["vcasp"]
    layout.hline("Metal2", x, drain, head)
    layout.via2(x, head, lower="Metal2")
    layout.vline("Metal3", x, SECOND_GATE_Y, head)

    # run iref up its track to the first A row
    x = tracks["iref"]
    y = row_y(1) + 0.46
    box(cell, "Metal1", COLUMN_X[0] + 22.08, y - 0.1, x + 0.15, y + 0.1)
    layout.via2(x, y)
    layout.vline("Metal3", x, GATE_BAR_Y, y)

    # cross the gap with vbp2 from the second A row to the second B row
    y = row_y(2) + 0.44
    layout.via1(a_points[2][1], y, pad=True)
    layout.via1(b_points[2][0], y, pad=True)
    layout.hline("Metal2", a_points[2][1], b_points[2][0], y)

    # take vbp from the first B row down the gap to its capacitor tap and the right edge
    y = row_y(1) + 0.44
    layout.via1(b_points[1][1], y, pad=True)
    layout.hline("Metal2", VBP_DROP_X, b_points[1][1], y)
    layout.vline("Metal2", VBP_DROP_X, TRACK_VREF, y)
    layout.hline("Metal2", VBP_DROP_X, WIDTH, TRACK_VREF)
    port(cell, "vbp", "Metal2", WIDTH - 0.1, TRACK_VREF)
    for x in (VBP_CAP_X + 2.5, VBP_CAP_X + 8.2):
        box(cell, "Metal1", x - 0.15, CAP_Y + 7.1, x + 0.15, TRACK_VREF + 0.1)
        layout.via1(x, TRACK_VREF)

    # take vref from the third A row across to its track and down to the left edge
    x = tracks["vref"]
    y = row_y(3) + 0.44
    layout.via1(a_points[3][1], y, pad=True)
    layout.hline("Metal2", a_points[3][1], x, y)
    layout.via2(x, y, lower="Metal2")
    layout.vline("Metal3", x, TRACK_VREF, y)
    layout.via2(x, TRACK_VREF, lower="Metal2")
    layout.hline("Metal2", 0, x, TRACK_VREF)
    port(cell, "vref", "Metal2", 0.1, TRACK_VREF)

    # take vknee from the third B row down its track to its capacitor gate and the right edge
    x = tracks["vknee"]
    y = row_y(3) + 0.44
    layout.via1(b_points[3][1], y, pad=True)
    layout.hline("Metal2", x, b_points[3][1], y)
    layout.via2(x, y, lower="Metal2")
    layout.vline("Metal3", x, TRACK_VKNEE, y)
    layout.via2(x, TRACK_VKNEE)
    layout.hline("Metal1", knee_strip, x, TRACK_VKNEE)
    layout.hline("Metal2", x, WIDTH, TRACK_VKNEE)
    port(cell, "vknee", "Metal2", WIDTH - 0.1, TRACK_VKNEE)


def main():
    layout = Layout()
    rails(layout)
    mirrors(layout)
    second_row(layout)
    knee_strip = capacitors(layout)
    filters(layout, knee_strip)
    write(layout.cell, DEVICES, "bias")


if __name__ == "__main__":
    main()

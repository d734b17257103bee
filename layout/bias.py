# Bias generator layout

import gdstk

from kit import box, contacts, kit_cells, pad, place, port, tap, write, LAYER, M1_PAD, MN_PAD

DEVICES = {
    "bias_wide": ("pmos", {"w": "1u", "l": "4u", "ng": 1}),
    "bias_fol": ("pmos", {"w": "0.25u", "l": "4u", "ng": 1}),
    "bias_narrow": ("pmos", {"w": "0.2u", "l": "4u", "ng": 1}),
    "bias_levelcaps": ("pmos", {"w": "20u", "l": "6u", "ng": 4}),
    "bias_vbpcaps": ("pmos", {"w": "10u", "l": "6u", "ng": 2}),
    "bias_casncap": ("nmos", {"w": "5u", "l": "6u", "ng": 4}),
    "bias_casp": ("pmos", {"w": "0.15u", "l": "16u", "ng": 1}),
    "bias_casn": ("pmos", {"w": "0.15u", "l": "6u", "ng": 1}),
    "bias_krum": ("pmos", {"w": "0.4u", "l": "10u", "ng": 1}),
    "bias_knee": ("nmos", {"w": "0.15u", "l": "12u", "ng": 1}),
    "bias_subleft": ("ptap1", {"w": "7.33u", "l": "0.36u"}),
    "bias_subright": ("ptap1", {"w": "15.69u", "l": "0.36u"}),
    "bias_gate": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "bias_via1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "bias_via2": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
    "bias_via3": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal4", "vn_columns": 1, "vn_rows": 1}),
}

WIDTH = 50.0
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]

# serpentine strips: pitch, width, diffusion beyond the gate, offset of the end contacts
PITCH = 0.36
STRIP = 0.15
END = 0.38
CONTACT_OUT = 0.59

# capacitor band: diffusion from CAP_Y, wells from WELL_Y to BAND_TOP
CAP_Y = 0.94
WELL_Y = 0.63
BAND_TOP = 6.25
COMB_WELL = (0.0, 5.80)
LEVEL_WELL = (7.60, 34.04)
VBP_WELL = (36.32, WIDTH)
LEVEL_X = 7.91
VBP_X = 36.63

# comb of the L = 4 mirrors, bottom to top: device, drain net, width
COMB = [
    ("bias_wide", "ib_csa", 1.0),
    ("bias_fol", "ib_fol", 0.25),
    ("bias_narrow", "ib_comp", 0.2),
    ("bias_narrow", "ib_tdac", 0.2),
    ("bias_narrow", "refdiode", 0.2),
    ("bias_narrow", "kneediode", 0.2),
    ("bias_wide", "iref", 1.0),
]
COMB_GATE = (0.68, 4.68)
COMB_TAP = (5.26, 5.56)

# filter banks: left well edge of each column and bank size
COLUMN_X = (0.0, 24.57)
BANK_LENGTH = 22.77
GATE_OFFSET = 1.64

# lowest strips of the first diode lane, the second band, the second lane, the third band
LANE1_Y = 6.71
BANK_Y = 8.435
LANE2_Y = 11.875
CASNCAP = (23.40, 11.835)
IREF_Y = 13.675
ROW_A = 13.74

# vertical tracks on Metal3
REFDIODE_X = 0.9
CASN_X = 1.7
IREF_X = 3.0
VREF_X = 9.0
VSS_A = 23.0
KNEEDIODE_X = 23.9
CASP_X = 25.03
VKNEE_X = 25.47
VDD_X = 41.98
KRUM_GATE = 45.5
VSS_B = 47.6
VBP_X3 = 48.2
CASN_R = 48.93

# horizontal tracks on Metal2
KNEEDIODE_Y = 4.34
CASN_Y = 11.615
CASP_Y = 12.25
SINK_Y = 12.67
IREF_R = 13.35


class Layout:
    def __init__(self):
        print("bias: making kit cells")
        self.kit = kit_cells(DEVICES)
        self.cell = gdstk.Cell("bias")

    def place(self, name, x, y, rotation=0):
        place(self.cell, self.kit[name], x, y, rotation=rotation)

    def stack(self, x, y, low, high, pads=None):
        """Vias from one metal up to another at (x, y), with pads for the minimum area in between."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last):
            self.place(f"bias_via{index + 1}", x, y)
        for layer in METALS[first + 1:last] if pads is None else pads:
            pad(self.cell, layer, x, y, M1_PAD if layer == "Metal1" else MN_PAD)

    def gate_contact(self, x, y):
        self.place("bias_gate", x, y)
        pad(self.cell, "Metal1", x, y, M1_PAD)

    def hline(self, layer, x0, x1, y, width=0.2):
        left = max(0.0, min(x0, x1) - width / 2)
        right = min(WIDTH, max(x0, x1) + width / 2)
        box(self.cell, layer, left, y - width / 2, right, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.2):
        box(self.cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def edge_port(self, name, x, y, right):
        """A Metal2 run from (x, y) to a side edge, labelled at the edge."""
        edge = WIDTH if right else 0.0
        self.hline("Metal2", x, edge, y)
        port(self.cell, name, "Metal2", edge - 0.1 if right else 0.1, y)


def strips_of(device):
    """Source and drain Metal1 strips of a device as (x0, x1), left to right."""
    return spans(device, "Metal1")


def gates_of(device):
    """Gate fingers of a device as (x0, x1), left to right."""
    return spans(device, "GatPoly")


def spans(device, layer):
    number, datatype = LAYER[layer]
    found = set()
    for polygon in device.get_polygons(depth=None, layer=number, datatype=datatype):
        (x0, _), (x1, _) = polygon.bounding_box()
        found.add((round(x0, 4), round(x1, 4)))
    return sorted(found)


def serpentine(layout, x0, y0, count, pmos):
    """Strips in series under one gate from x0 to x0 + 20 um, the lowest at y0.

    The chain starts at a contact left of the lowest strip and ends at a contact left of
    the top strip for an even count, right of it for an odd one. The contacts sit beyond
    the turns of the neighbouring strips, so they widen the diffusion sideways only.
    Returns both contact centres.
    """
    cell = layout.cell
    x1 = x0 + 20.0
    strips = [y0 + k * PITCH for k in range(count)]

    # draw the strips and join neighbours at alternate ends
    for y in strips:
        box(cell, "Activ", x0 - END, y, x1 + END, y + STRIP)
    for k, y in enumerate(strips[:-1]):
        edge = x1 + END - STRIP if k % 2 == 0 else x0 - END
        box(cell, "Activ", edge, y, edge + STRIP, y + PITCH + STRIP)

    # run both end strips out to their contacts
    ends = []
    last_left = count % 2 == 0
    for y, left in ((strips[0], True), (strips[-1], last_left)):
        if left:
            a, c = x0 - CONTACT_OUT - 0.3, x0 - CONTACT_OUT
            box(cell, "Activ", c, y, x0 - END, y + STRIP)
        else:
            a, c = x1 + CONTACT_OUT, x1 + CONTACT_OUT + 0.3
            box(cell, "Activ", x1 + END, y, a, y + STRIP)
        b, d = y + STRIP / 2 - 0.15, y + STRIP / 2 + 0.15
        box(cell, "Activ", a, b, c, d)
        contacts(cell, a, b, c, d)
        box(cell, "Metal1", a, b - 0.01, c, d + 0.01)
        ends.append(((a + c) / 2, (b + d) / 2))

    # cover the strips with one gate
    top = strips[-1] + STRIP
    box(cell, "GatPoly", x0, y0 - 0.18, x1, top + 0.18)
    if pmos:
        right = CONTACT_OUT + 0.3 if not last_left else END
        box(cell, "pSD", x0 - CONTACT_OUT - 0.48, y0 - 0.33, x1 + right + 0.18, top + 0.33)
    return ends


def gate_tab(layout, x, edge, up):
    """A gate contact 0.14 um beyond a strip edge, with the poly run out to it; returns its y."""
    y = edge + 0.22 if up else edge - 0.22
    box(layout.cell, "GatPoly", x - 0.2, edge, x + 0.2, y + (0.15 if up else -0.15))
    layout.gate_contact(x, y)
    return y


def rails(layout):
    cell = layout.cell

    # lay the substrate taps beside the level capacitor well, and that well's own tie row
    layout.place("bias_subleft", 0.03, 0.03)
    layout.place("bias_subright", 34.28, 0.03)
    tap(cell, "n", LEVEL_WELL[0] + 0.24, 0.24, LEVEL_WELL[1] - 0.24, 0.54, well=False)
    box(cell, "Metal2", 0, 0, WIDTH, 0.6)
    for x in (1.5, 5.0, 10.0, 20.0, 30.0, 36.0, 44.0, 49.0):
        layout.place("bias_via1", x, 0.39 if LEVEL_WELL[0] < x < LEVEL_WELL[1] else 0.21)
    box(cell, "Metal2", 0, 0.85, WIDTH, 1.35)
    port(cell, "vss", "Metal2", 0.2, 0.3)
    port(cell, "vdd", "Metal2", 0.2, 1.1)


def comb(layout):
    """The L = 4 mirrors as strips under one gate, drains to the left edge, sources to vdd."""
    cell = layout.cell
    drains = {}
    y = CAP_Y

    # stack the strips, narrow ones 0.03 um further left, because their contact
    # squares start their gate 0.03 um later and the gates must line up
    for name, net, width in COMB:
        x = 0.34 if width >= 0.3 else 0.31
        layout.place(name, x, y)
        drains[net] = (x + 0.15, y, width)
        y += max(width, 0.3) + 0.21
    top = y - 0.21

    # join the gates, contact them above the top strip and tie the iref drain to them
    box(cell, "GatPoly", COMB_GATE[0], CAP_Y - 0.18, COMB_GATE[1], top + 0.37)
    contacts(cell, COMB_GATE[0] + 0.3, top + 0.14, COMB_GATE[1] - 0.3, top + 0.30)
    box(cell, "Metal1", 0.41, top + 0.12, COMB_GATE[1] - 0.25, top + 0.32)
    box(cell, "Metal1", 0.41, top - 0.2, 0.57, top + 0.32)

    # tie every source and the well tap to vdd, drop them on the rail
    tap(cell, "n", COMB_TAP[0], CAP_Y, COMB_TAP[1], top, well=False)
    box(cell, "Metal1", 4.79, 0.9, COMB_TAP[1] - 0.02, top)
    layout.place("bias_via1", 4.95, 1.1)
    box(cell, "NWell", COMB_WELL[0], WELL_Y, COMB_WELL[1], top + 0.31)

    # fill the gap to the substrate tap's pSD, narrower than pSD.b
    box(cell, "pSD", COMB_WELL[0], 0.4, COMB_WELL[1], CAP_Y)

    # take each drain to the left edge, refdiode and kneediode to their tracks
    for net, (x, bottom, width) in drains.items():
        y = bottom + 0.8 if width >= 0.3 else bottom + 0.15
        if net == "iref":
            y = bottom + 0.5
        layout.place("bias_via1", x, y)
        pad(cell, "Metal1", x, y, M1_PAD)
        if net == "refdiode":
            layout.hline("Metal2", x, REFDIODE_X, y)
            layout.stack(REFDIODE_X, y, "Metal2", "Metal3", pads=["Metal2"])
            drains[net] = y
        elif net == "kneediode":
            layout.hline("Metal2", x, KNEEDIODE_X, y)
            layout.stack(KNEEDIODE_X, y, "Metal2", "Metal3", pads=[])
        else:
            layout.edge_port(net, x + 0.4, y, right=False)

    # lift iref from the gate strip to its track
    layout.stack(IREF_X, top + 0.22, "Metal1", "Metal3")
    return top + 0.22, drains["refdiode"]


def level_caps(layout):
    """vref and vknee capacitors in one well on vss, gates joined above, tied below."""
    cell = layout.cell
    kit = layout.kit["bias_levelcaps"]
    layout.place("bias_levelcaps", LEVEL_X, CAP_Y)
    top = CAP_Y + 5.0

    # run every diffusion strip down to the tie row
    for x0, x1 in strips_of(kit):
        box(cell, "Metal1", LEVEL_X + x0, 0.4, LEVEL_X + x1, CAP_Y + 0.1)
    box(cell, "NWell", LEVEL_WELL[0], 0.0, LEVEL_WELL[1], BAND_TOP)

    # join each pair of gates above the diffusion and contact each gate in its middle
    fingers = gates_of(kit)
    for pair in (fingers[:2], fingers[2:]):
        box(cell, "GatPoly", LEVEL_X + pair[0][0], top + 0.07, LEVEL_X + pair[1][1], top + 0.37)
        for x0, x1 in pair:
            a, b = LEVEL_X + x0 + 0.5, LEVEL_X + x1 - 0.5
            contacts(cell, a, top + 0.14, b, top + 0.30)
            box(cell, "Metal1", a, top + 0.12, b, top + 0.32)
    return top + 0.22


def vbp_caps(layout):
    """vbp capacitors in a well on vbp, gates joined below and dropped to the vdd rail."""
    cell = layout.cell
    kit = layout.kit["bias_vbpcaps"]
    layout.place("bias_vbpcaps", VBP_X, CAP_Y)
    top = CAP_Y + 5.0

    # join the gates below the diffusion and drop each to the vdd rail
    fingers = gates_of(kit)
    box(cell, "GatPoly", VBP_X + fingers[0][0], 0.57, VBP_X + fingers[-1][1], CAP_Y - 0.07)
    for x0, x1 in fingers:
        a, b = VBP_X + x0 + 0.5, VBP_X + x1 - 0.5
        contacts(cell, a, 0.57, b, 0.87)
        box(cell, "Metal1", a, 0.62, b, 1.12)
        for x in (a + 0.5, b - 0.5):
            layout.place("bias_via1", x, 1.0)

    # join the diffusion strips above and tie the well in a tap above the right end
    strips = strips_of(kit)
    for x0, x1 in strips:
        box(cell, "Metal1", VBP_X + x0, top - 0.1, VBP_X + x1, top + 0.36)
    box(cell, "Metal1", VBP_X + strips[0][0], top + 0.16, VBP_X + strips[-1][1], top + 0.36)
    tap(cell, "n", 48.40, top + 0.33, 49.70, top + 0.63, well=False)
    box(cell, "Metal1", 48.0, top + 0.16, 49.68, top + 0.61)
    box(cell, "NWell", VBP_WELL[0], WELL_Y, VBP_WELL[1], BAND_TOP)
    box(cell, "NWell", 48.16, BAND_TOP - 0.1, VBP_WELL[1], top + 0.87)
    box(cell, "pSD", VBP_WELL[0], 0.4, VBP_WELL[1], CAP_Y)

    # take vbp to the right edge
    y = top + 0.26
    layout.place("bias_via1", 49.5, y)
    layout.edge_port("vbp", 49.2, y, right=True)
    return y


def lane(layout, x0, y0, gate_x, tie):
    """A three-segment NMOS diode; returns the drain and source contacts and the gate contact y.

    tie=True joins the gate to the drain on Metal1.
    """
    cell = layout.cell
    drain, source = serpentine(layout, x0, y0, 3, pmos=False)
    tab = gate_tab(layout, gate_x, y0 + 2 * PITCH + STRIP, up=True)
    if tie:
        box(cell, "Metal1", gate_x - 0.08, drain[1] - 0.1, gate_x + 0.08, tab)
        box(cell, "Metal1", drain[0], drain[1] - 0.1, gate_x + 0.08, drain[1] + 0.1)
    return drain, source, tab


def lanes(layout):
    """Level diodes: cnd and refdio above the capacitors, cpn below the third band."""
    # cnd: vcasn at its lower left with its gate, vss at its upper right
    drain, source, tab = lane(layout, 1.20, LANE1_Y, CASN_X, tie=True)
    layout.stack(CASN_X, tab, "Metal1", "Metal3")
    layout.place("bias_via1", *source)
    layout.hline("Metal2", source[0], VSS_A, source[1])
    layout.stack(VSS_A, source[1], "Metal2", "Metal3", pads=[])

    # refdio: refdiode at its lower left with its gate, vss at its upper right
    refdio, source, _ = lane(layout, COLUMN_X[1] + 1.03, LANE1_Y, COLUMN_X[1] + 1.60, tie=True)
    layout.place("bias_via1", *source)
    layout.hline("Metal2", source[0], VSS_B, source[1])
    layout.stack(VSS_B, source[1], "Metal2", "Metal3", pads=[])

    # cpn: vcasp at its lower left to the left edge, vss at its upper right, gate on vcasn
    drain, source, tab2 = lane(layout, 1.20, LANE2_Y, CASN_X, tie=False)
    layout.stack(CASN_X, tab2, "Metal1", "Metal3")
    layout.place("bias_via1", *drain)
    layout.vline("Metal2", drain[0], drain[1], CASP_Y, width=0.29)
    layout.edge_port("vcasp", CASP_X, CASP_Y, right=False)
    layout.stack(CASP_X, CASP_Y, "Metal2", "Metal3", pads=[])
    layout.place("bias_via1", source[0], SINK_Y)
    layout.hline("Metal2", source[0], VSS_A, SINK_Y)
    layout.stack(VSS_A, SINK_Y, "Metal2", "Metal3", pads=[])

    # run vcasn between both gates and out to the right edge
    layout.vline("Metal3", CASN_X, tab, tab2)
    layout.stack(CASN_X, CASN_Y, "Metal2", "Metal3", pads=[])
    layout.edge_port("vcasn", CASN_X, CASN_Y, right=True)
    return refdio


def casn_cap(layout):
    """vcasn capacitor in four 1.25 um fingers, gates contacted below, diffusion to vss."""
    cell = layout.cell
    kit = layout.kit["bias_casncap"]
    x, y = CASNCAP
    layout.place("bias_casncap", x, y)
    fingers = gates_of(kit)
    box(cell, "GatPoly", x + fingers[0][0], y - 0.37, x + fingers[-1][1], y - 0.07)
    for x0, x1 in fingers:
        a, b = x + x0 + 0.5, x + x1 - 0.5
        contacts(cell, a, y - 0.30, b, y - 0.14)
        box(cell, "Metal1", a, y - 0.32, b, y - 0.12)
        layout.place("bias_via1", a + 0.3, CASN_Y)
    strips = strips_of(kit)
    for x0, x1 in strips:
        layout.place("bias_via1", x + (x0 + x1) / 2, SINK_Y)
    layout.hline("Metal2", VSS_A, x + strips[-1][1], SINK_Y)
    return x + strips[2][0]


def bank(layout, x0, y0, count, spine, layer="Metal2"):
    """A filter chain in its own well, tapped at both ends, gate contacted below at the right.

    The input contact joins the left tap, the taps are joined on Metal2 across the middle,
    and the gate runs to the vss spine on the given layer. Returns the input and output contacts.
    """
    cell = layout.cell
    gate = x0 + GATE_OFFSET
    ends = serpentine(layout, gate, y0, count, pmos=True)
    top = y0 + (count - 1) * PITCH + STRIP
    low, high = y0 - 0.075, top + 0.075

    # tap both ends, the left tap on the input contact, the right tap across the middle
    middle = (low + high) / 2
    for x in (x0 + 0.24, x0 + BANK_LENGTH - 0.54):
        tap(cell, "n", x, low, x + 0.30, high, well=False)
        layout.place("bias_via1", x + 0.15, middle)
    box(cell, "Metal1", x0 + 0.26, ends[0][1] - 0.1, ends[0][0], ends[0][1] + 0.1)
    layout.hline("Metal2", x0 + 0.39, x0 + BANK_LENGTH - 0.39, middle)
    box(cell, "NWell", x0, low - 0.31, x0 + BANK_LENGTH, high + 0.31)

    # contact the gate below the lowest strip, towards the right, and drop it on the spine
    tab_x = x0 + 20.5
    tab = gate_tab(layout, tab_x, y0, up=False)
    if layer == "Metal2":
        layout.place("bias_via1", tab_x, tab)
        layout.stack(spine, tab, "Metal2", "Metal3", pads=[])
    else:
        layout.stack(tab_x, tab, "Metal1", "Metal3")
    layout.hline(layer, tab_x, spine, tab)
    return ends


def filters(layout, level_gate_y, refdio):
    cell = layout.cell

    # draw the vref and vknee chains in the second band
    ref_in, ref_out = bank(layout, COLUMN_X[0], BANK_Y, 8, VSS_A)
    knee_in, knee_out = bank(layout, COLUMN_X[1], BANK_Y, 8, VSS_B)

    # feed refdiode to the vref chain from its track, and on Metal1 from the right tap to its diode
    layout.stack(REFDIODE_X, ref_in[1], "Metal1", "Metal3")
    tap_x = COLUMN_X[0] + BANK_LENGTH - 0.39
    box(cell, "Metal1", tap_x - 0.03, refdio[1] - 0.1, tap_x + 0.13, BANK_Y)
    box(cell, "Metal1", tap_x - 0.03, refdio[1] - 0.1, refdio[0], refdio[1] + 0.1)

    # feed kneediode to the vknee chain from its track
    tap_x = COLUMN_X[1] + 0.39
    layout.stack(KNEEDIODE_X, knee_in[1], "Metal2", "Metal3", pads=[])
    layout.place("bias_via1", tap_x, knee_in[1])
    layout.hline("Metal2", KNEEDIODE_X, tap_x, knee_in[1])

    # take vref to the left edge and down to its capacitor gates
    x, y = ref_out
    layout.place("bias_via1", x, y)
    layout.edge_port("vref", VREF_X, y, right=False)
    layout.stack(VREF_X, y, "Metal2", "Metal3", pads=[])
    layout.vline("Metal3", VREF_X, level_gate_y, y)
    layout.stack(VREF_X, level_gate_y, "Metal1", "Metal3")

    # take vknee down to its capacitor gates and across to the right edge
    x, y = knee_out
    layout.place("bias_via1", x, y)
    layout.edge_port("vknee", x, y, right=True)
    layout.stack(VKNEE_X, y, "Metal2", "Metal3", pads=[])
    layout.vline("Metal3", VKNEE_X, level_gate_y, y)
    layout.stack(VKNEE_X, level_gate_y, "Metal1", "Metal3")


def third_band(layout):
    """vbp chain on the left, iref fed from its track, vbp across the top on Metal4."""
    cell = layout.cell
    iref_in, vbp_out = bank(layout, COLUMN_X[0], IREF_Y, 4, VSS_A, layer="Metal3")
    x, y = iref_in
    box(cell, "Metal1", x, y - 0.1, IREF_X + 0.15, y + 0.1)
    layout.stack(IREF_X, y, "Metal1", "Metal3", pads=[])
    box(cell, "Metal2", IREF_X - 0.3, y - 0.125, IREF_X + 0.3, y + 0.125)
    x, y = vbp_out
    layout.stack(x, y, "Metal1", "Metal4")
    layout.hline("Metal4", x, VBP_X3, y)
    layout.stack(VBP_X3, y, "Metal3", "Metal4", pads=[])

    # take iref from the right tap to the right part
    tap_x = COLUMN_X[0] + BANK_LENGTH - 0.39
    box(cell, "Metal1", tap_x - 0.13, IREF_R - 0.15, tap_x + 0.13, IREF_Y)
    layout.place("bias_via1", tap_x, IREF_R)
    layout.hline("Metal2", tap_x, KRUM_GATE, IREF_R)
    return iref_in, y


def right_band(layout, knee_strip):
    """vcasp diode and vcasn source in one row, the Krummenacher source and knee diode above."""
    cell = layout.cell
    y = ROW_A
    strip = y + 0.075
    casp_x = COLUMN_X[1] + 0.31
    casn_x = casp_x + 16.74 + 0.72

    # place the vcasp diode, a vdd tap, and the vcasn source, sources joined on the tap
    layout.place("bias_casp", casp_x, y)
    tap(cell, "n", casn_x - 0.51, y - 0.07, casn_x - 0.21, y + 0.37, well=False)
    layout.place("bias_casn", casn_x, y)
    layout.stack(VDD_X, y + 0.15, "Metal1", "Metal3")

    # tie the vcasp gate to its drain below the row and lift the drain to its track
    gate_y = strip - 0.22
    box(cell, "GatPoly", casp_x + 0.43, gate_y - 0.15, casp_x + 0.83, strip)
    layout.gate_contact(casp_x + 0.63, gate_y)
    box(cell, "Metal1", casp_x + 0.07, gate_y - 0.08, casp_x + 0.78, y + 0.28)
    layout.stack(CASP_X, y + 0.15, "Metal1", "Metal3")

    # contact the vcasn source gate below the row, drain down to the vcasn track
    box(cell, "GatPoly", KRUM_GATE - 0.2, gate_y - 0.15, KRUM_GATE + 0.2, strip)
    layout.gate_contact(KRUM_GATE, gate_y)
    layout.place("bias_via1", KRUM_GATE, gate_y)
    layout.stack(CASN_R, y + 0.15, "Metal1", "Metal3")
    pad(cell, "Metal1", CASN_R, y + 0.15, M1_PAD)
    layout.vline("Metal3", CASN_R, CASN_Y, y + 0.15)
    layout.stack(CASN_R, CASN_Y, "Metal2", "Metal3", pads=[])

    # place the Krummenacher source above with its drain at the right edge, gate contacted above
    krum_y = y + 0.405 + 0.36
    krum_x = casn_x + 6.74 - 10.68
    layout.place("bias_krum", krum_x, krum_y)
    tab_y = gate_tab(layout, KRUM_GATE, krum_y + 0.4, up=True)
    layout.place("bias_via1", KRUM_GATE, tab_y)
    layout.vline("Metal2", KRUM_GATE, IREF_R, tab_y, width=0.29)
    drain = krum_x + 10.53
    layout.place("bias_via1", drain, krum_y + 0.2)
    layout.edge_port("ib_krum", drain, krum_y + 0.2, right=True)

    # run its source down to the vdd strap of the row
    tap_x = casn_x - 0.36
    box(cell, "Metal1", krum_x + 0.07, y + 0.37, krum_x + 0.23, krum_y + 0.2)
    box(cell, "Metal1", krum_x + 0.07, y + 0.37, tap_x + 0.1, y + 0.53)
    box(cell, "Metal1", casn_x - 0.95, y + 0.02, casn_x + 0.23, y + 0.53)

    # wells: the row, and the Krummenacher source above its right part
    box(cell, "NWell", COLUMN_X[1], y - 0.31, casn_x + 7.05, y + 0.61)
    box(cell, "NWell", krum_x - 0.31, y + 0.3, casn_x + 7.05, krum_y + 0.71)

    # place the knee diode beside it, outside the well, gate tied to the drain
    knee_y = y + 0.61 + 0.31
    layout.place("bias_knee", casp_x, knee_y)
    knee_tab = gate_tab(layout, casp_x + 0.83, knee_y + 0.225, up=True)
    box(cell, "Metal1", casp_x + 0.07, knee_y + 0.02, casp_x + 0.98, knee_tab + 0.15)
    layout.place("bias_via1", casp_x + 0.15, knee_y + 0.15)
    layout.hline("Metal2", KNEEDIODE_X, casp_x + 0.15, knee_y + 0.15)
    layout.stack(KNEEDIODE_X, knee_y + 0.15, "Metal2", "Metal3", pads=[])
    layout.vline("Metal3", KNEEDIODE_X, KNEEDIODE_Y, knee_y + 0.15)

    # run the knee diode source down to a vcasn capacitor strip
    box(cell, "Metal1", knee_strip, CASNCAP[1] + 1.0, knee_strip + 0.16, knee_y + 0.25)
    box(cell, "Metal1", knee_strip, knee_y + 0.05, casp_x + 12.67, knee_y + 0.25)
    return y + 0.15


def spines(layout, comb_gate_y, refdiode_y, iref_y, vbp_y, vbp_top, row_y):
    """The long Metal3 runs between the bands."""
    # vss down both spines to the rail
    layout.stack(VSS_A, 0.3, "Metal2", "Metal3", pads=[])
    layout.vline("Metal3", VSS_A, 0.3, IREF_Y - 0.22)
    layout.stack(VSS_B, 0.3, "Metal2", "Metal3", pads=[])
    layout.vline("Metal3", VSS_B, 0.3, BANK_Y - 0.22)

    # vdd up to the right part of the third band
    layout.stack(VDD_X, 1.1, "Metal2", "Metal3", pads=[])
    layout.vline("Metal3", VDD_X, 1.1, row_y)

    # refdiode, iref and vcasp between their ends
    layout.vline("Metal3", REFDIODE_X, refdiode_y, BANK_Y + 0.075)
    layout.vline("Metal3", IREF_X, comb_gate_y, iref_y)
    layout.vline("Metal3", CASP_X, CASP_Y, row_y)

    # vbp from the Metal4 run down to its capacitors
    layout.stack(VBP_X3, vbp_y, "Metal1", "Metal3")
    layout.vline("Metal3", VBP_X3, vbp_y, vbp_top)


def main():
    layout = Layout()
    rails(layout)
    comb_gate_y, refdiode_y = comb(layout)
    level_gate_y = level_caps(layout)
    vbp_y = vbp_caps(layout)
    refdio = lanes(layout)
    knee_strip = casn_cap(layout)
    filters(layout, level_gate_y, refdio)
    iref_in, vbp_top = third_band(layout)
    row_y = right_band(layout, knee_strip)
    spines(layout, comb_gate_y, refdiode_y, iref_in[1], vbp_y, vbp_top, row_y)
    write(layout.cell, DEVICES, "bias")


if __name__ == "__main__":
    main()

# Threshold comparator layout

import gdstk

from kit import box, contacts, kit_cells, pad, pads, place, port, tap, write, M1_PAD

DEVICES = {
    "comp_mirror7": ("pmos", {"w": "3.5u", "l": "2u", "ng": 7}),
    "comp_mirror5": ("pmos", {"w": "2.5u", "l": "2u", "ng": 5}),
    "comp_physt": ("pmos", {"w": "0.7u", "l": "2u", "ng": 1}),
    "comp_phsw": ("pmos", {"w": "0.5u", "l": "1u", "ng": 1}),
    "comp_pinv2": ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "comp_nlong": ("nmos", {"w": "0.25u", "l": "16u", "ng": 1}),
    "comp_pair": ("pmos", {"w": "24u", "l": "1u", "ng": 6}),
    "comp_stage2": ("pmos", {"w": "3u", "l": "1u", "ng": 2}),
    "comp_diode": ("pmos", {"w": "0.5u", "l": "4u", "ng": 1}),
    "comp_nmirror": ("nmos", {"w": "0.3u", "l": "4u", "ng": 1}),
    "comp_ninv1": ("nmos", {"w": "0.2u", "l": "1u", "ng": 1}),
    "comp_ninv2": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    "comp_sub": ("ptap1", {"w": "21.34u", "l": "0.78u"}),
    "comp_gate": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "comp_via1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "comp_via2": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
}

WIDTH = 21.4

# mirror array on vdd: three rows of 0.5u/2u fingers, gates merged between rows
ARRAY_X = 0.5
ROW_Y = (1.36, 2.07, 2.82)
PITCH = 2.38
VDD_WELL_TOP = 3.69
VDD_TAP = (13.06, 3.05, 14.9, 3.41)
PBIAS_Y = 1.14

# hysteresis source, its switch and the output PMOS to the right of the array
PHYST = (17.7, 1.36)
PHSW = (17.7, 2.6)
PINV2 = (20.2, 2.3)
HITB_Y = 3.56

# long NMOS rows: 0.25u/16u stripes under one gate sheet, drains combed to Metal2
STACK_X = 0.3
STACK_Y = 4.0
STRIPE_PITCH = 0.51
STRIPES = ["pbias", "ibias", "left", "right", "right", "left", "left", "right", "right", "left", "ibias"]
COMB_X = {"ibias": 15.35, "right": 15.85, "left": 16.35}
VSS_BAR = (0.05, 0.25)

# input pair in its tail well, fingers A B B A A B with the tail tap on the left
PAIR = (1.02, 10.16)
PAIR_TAP_X = 0.3
PAIR_LINES = {"left": 1.0, "tail": 2.0, "right": 3.0}
SFO_GATE_Y = 14.71
THR_Y = 15.16

# second stage in its tail2 well, mirror stripes to its right
STAGE2 = (12.1, 10.4)
MIRROR = (15.9, 11.9)

# diode loads, each upright in its own well, with the vss drop in the gap between them
DIODES = {"left": 17.66, "right": 20.58}
DIODE_Y = 5.8
VSS_DROP_X = 19.7
NINV1 = (17.5, 4.3)
NINV2 = (20.2, 4.3)

# Metal3 tracks from the pair to the comb
LEFT_TRACK = (6.5, 8.5)
RIGHT_TRACK = (9.3, 9.0)
RIGHT_M2_Y = 9.7
MIRROR_Y = 11.68
OUT_Y = 12.56
OUT_X = 18.45

# input line: sfo along the top on Metal2, down to the pair's A gates on Metal3
SFO_Y = 16.6
SFO_DROP_X = 18.085


class Layout:
    def __init__(self):
        print("comp: making kit cells")
        self.kit = kit_cells(DEVICES)
        self.cell = gdstk.Cell("comp")

    def place(self, name, x, y, rotation=0):
        place(self.cell, self.kit[name], x, y, rotation=rotation)

    def via1(self, x, y):
        self.place("comp_via1", x, y)

    def via2(self, x, y, lower="Metal1"):
        """Metal1 to Metal3 with a Metal2 pad for its minimum area, or Metal2 to Metal3 on a wire."""
        if lower == "Metal1":
            self.place("comp_via1", x, y)
            pads(self.cell, x, y, ("Metal2",))
        self.place("comp_via2", x, y)

    def gate_contact(self, x, y, padded=True):
        self.place("comp_gate", x, y)
        if padded:
            pad(self.cell, "Metal1", x, y, M1_PAD)

    def hline(self, layer, x0, x1, y, width=0.2):
        left = max(0, min(x0, x1) - width / 2)
        right = min(WIDTH, max(x0, x1) + width / 2)
        box(self.cell, layer, left, y - width / 2, right, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.2):
        box(self.cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def strip(k):
    """Centre of the k-th source or drain strip of the mirror array."""
    return ARRAY_X + k * PITCH + 0.15


def rails(layout):
    cell = layout.cell

    # lay the substrate tap and supply rails along the bottom edge
    layout.place("comp_sub", 0.03, 0.03)
    box(cell, "Metal1", 0.05, 0.12, WIDTH - 0.24, 0.72)
    box(cell, "Metal2", 0, 0, WIDTH, 0.6)
    for x in (1.5, 6.0, 11.0, 16.0, 20.5):
        layout.via1(x, 0.42)
    box(cell, "Metal2", 0, 0.85, WIDTH, 1.35)
    port(cell, "vss", "Metal2", 0.2, 0.3)
    port(cell, "vdd", "Metal2", 0.2, 1.1)


def mirror_array(layout):
    cell = layout.cell
    row_a, row_b, row_c = ROW_Y

    # place two rows of seven fingers and a row of five, sources on even strips
    layout.place("comp_mirror7", ARRAY_X, row_a)
    layout.place("comp_mirror7", ARRAY_X, row_b)
    layout.place("comp_mirror5", ARRAY_X, row_c)

    # run the source columns down to the vdd rail, the drain columns through the rows
    for k in (0, 2, 4, 6):
        top = row_b + 0.5 if k == 6 else row_c + 0.5
        layout.vline("Metal1", strip(k), 1.08, top - 0.08, width=0.16)
        layout.via1(strip(k), 1.1)
    for k in (1, 3, 5):
        layout.vline("Metal1", strip(k), row_a + 0.08, row_c + 0.42, width=0.16)

    # join the tail columns and lift tail and tail2 to Metal3
    tail_y = row_b + 0.25
    layout.via1(strip(3), tail_y)
    layout.hline("Metal2", strip(1), strip(3), tail_y)
    layout.via2(strip(1), tail_y)

    # strap the gate columns below the first row, contact them and tie the pbias diode drain to them
    gate_x = ARRAY_X + 6 * PITCH + 1.34
    box(cell, "GatPoly", ARRAY_X + 0.34, PBIAS_Y - 0.15, ARRAY_X + 7 * PITCH - 0.04, row_a - 0.1)
    layout.gate_contact(gate_x, PBIAS_Y)
    box(cell, "Metal1", gate_x, PBIAS_Y - 0.15, strip(7) + 0.08, PBIAS_Y + 0.03)
    box(cell, "Metal1", strip(7) - 0.08, PBIAS_Y - 0.15, strip(7) + 0.08, row_a + 0.1)

    # tap the vdd well in the gap above the short row, tied to the last source column
    x0, y0, x1, y1 = VDD_TAP
    tap(cell, "n", x0, y0, x1, y1, well=False)
    layout.vline("Metal1", strip(6), row_b + 0.42, (y0 + y1) / 2, width=0.16)
    box(cell, "Metal1", x1 - 0.1, y0 + 0.02, strip(6) + 0.08, y1 - 0.02)
    box(cell, "NWell", 0.1, 1.05, PINV2[0] + 1.12, VDD_WELL_TOP)

    # fill the gap between the substrate tap and the rows with pSD, narrower than pSD.b
    box(cell, "pSD", ARRAY_X - 0.18, 0.8, PINV2[0] + 0.99, row_a)


def output_side(layout):
    cell = layout.cell
    row_a, row_b, _ = ROW_Y

    # place the hysteresis source with its drain on the left, the output PMOS above its source
    x, y = PHYST
    ix, iy = PINV2
    layout.place("comp_physt", x, y)
    layout.place("comp_pinv2", ix, iy)
    layout.via1(x + 2.53, 1.1)
    box(cell, "Metal1", x + 2.45, 1.08, x + 2.61, y + 0.1)
    box(cell, "Metal1", x + 2.45, y + 0.6, ix + 0.23, iy + 0.1)

    # contact the hysteresis gate below and join it to pbias
    gate_x = x + 1.34
    box(cell, "GatPoly", gate_x - 0.15, PBIAS_Y - 0.15, gate_x + 0.15, y - 0.1)
    layout.gate_contact(gate_x, PBIAS_Y)
    box(cell, "Metal1", strip(7), PBIAS_Y - 0.15, gate_x, PBIAS_Y + 0.03)

    # place the switch above, its source on the hysteresis drain
    sx, sy = PHSW
    layout.place("comp_phsw", sx, sy)
    box(cell, "Metal1", x + 0.07, y + 0.6, x + 0.23, sy + 0.1)

    # contact the switch gate above it and the output gate, both on hitb
    box(cell, "GatPoly", sx + 0.69, sy + 0.6, sx + 0.99, HITB_Y + 0.15)
    layout.gate_contact(sx + 0.84, HITB_Y)
    inv_gate = (ix + 0.405, HITB_Y)
    box(cell, "GatPoly", inv_gate[0] - 0.15, iy + 1.1, inv_gate[0] + 0.15, inv_gate[1] + 0.15)
    layout.gate_contact(*inv_gate, padded=False)

    # run hitb from the pinv1 drain over the switch to the output gate
    layout.vline("Metal1", strip(7), row_b + 0.1, HITB_Y, width=0.16)
    box(cell, "Metal1", strip(7) - 0.08, HITB_Y - 0.08, inv_gate[0] + 0.13, HITB_Y + 0.08)

    # take hit from the output drain to the right edge
    hit_x = ix + 0.66
    layout.via1(hit_x, iy + 0.5)
    box(cell, "Metal2", hit_x - 0.145, iy + 0.4, WIDTH, iy + 0.6)
    port(cell, "hit", "Metal2", WIDTH - 0.1, iy + 0.5)


def stack(layout):
    cell = layout.cell
    x = STACK_X
    top = STACK_Y + (len(STRIPES) - 1) * STRIPE_PITCH + 0.3

    # place the stripes and cover their gates with one poly sheet
    # Every stripe has its gate on ibias, so one sheet with a contact row above
    # replaces eleven gate contacts and keeps the pitch at the Activ spacing.
    for index in range(len(STRIPES)):
        layout.place("comp_nlong", x, STACK_Y + index * STRIPE_PITCH)
    contact_y = top + 0.25
    box(cell, "GatPoly", x + 0.37, STACK_Y - 0.155, x + 16.37, contact_y + 0.15)

    # tie every source head to a bar down the left edge and on to the substrate tap
    left, right = VSS_BAR
    box(cell, "Metal1", left, 0.6, right, top - 0.02)
    for index in range(len(STRIPES)):
        y = STACK_Y + index * STRIPE_PITCH
        box(cell, "Metal1", left, y + 0.02, x + 0.23, y + 0.28)

    # comb each drain head to the Metal2 column of its net
    spans = {}
    for index, net in enumerate(STRIPES):
        y = STACK_Y + index * STRIPE_PITCH + 0.15
        if net in COMB_X:
            column = COMB_X[net]
            box(cell, "Metal1", column - 0.145, y - 0.13, x + 16.67, y + 0.13)
            layout.via1(column, y)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))

    # contact the gate sheet along its top edge, tie it to the ibias column
    box(cell, "Metal1", x + 1.0, contact_y - 0.08, COMB_X["ibias"] + 0.145, contact_y + 0.08)
    contacts(cell, x + 1.0, contact_y - 0.15, x + 14.0, contact_y + 0.15)
    column = COMB_X["ibias"]
    box(cell, "Metal1", column - 0.145, spans["ibias"][1], column + 0.145, contact_y + 0.08)

    # bring ibias from the left end of the gate row to the left edge
    layout.via1(x + 1.15, contact_y)
    layout.hline("Metal2", 0, x + 1.15, contact_y)
    port(cell, "ibias", "Metal2", 0.1, contact_y)
    for net, (low, high) in spans.items():
        layout.vline("Metal2", COMB_X[net], low, high, width=0.29)

    # take the pbias drain down to the diode drain of the array
    y = STACK_Y + 0.15
    layout.via1(x + 16.59, y)
    pad(cell, "Metal1", x + 16.59, y, M1_PAD)
    layout.vline("Metal2", x + 16.59, y, ROW_Y[0] + 0.35)
    layout.hline("Metal2", x + 16.59, strip(7), ROW_Y[0] + 0.35)
    layout.via1(strip(7), ROW_Y[0] + 0.35)
    return spans


def finger(j):
    """Centre of the j-th gate finger of the pair, counted from 1."""
    return PAIR[0] + 0.84 + 1.38 * (j - 1)


def pair_strip(k):
    return PAIR[0] + 1.38 * k + 0.15


def pair(layout):
    cell = layout.cell
    x, y = PAIR

    # place the pair as one row of six fingers, drains on the outer and middle-even strips
    layout.place("comp_pair", x, y)
    box(cell, "NWell", 0.06, y - 0.31, x + 8.89, y + 4.31)

    # tap the tail well on the left
    tap(cell, "n", PAIR_TAP_X, y, PAIR_TAP_X + 0.36, y + 4.0, well=False)

    # join drains and sources on three Metal2 lines across the row
    nets = {"left": (0, 4), "tail": (1, 3, 5), "right": (2, 6)}
    for net, strips in nets.items():
        line_y = y + PAIR_LINES[net]
        for k in strips:
            layout.via1(pair_strip(k), line_y)
        start = PAIR_TAP_X + 0.18 if net == "tail" else pair_strip(strips[0])
        layout.hline("Metal2", start, pair_strip(strips[-1]), line_y)
    layout.via1(PAIR_TAP_X + 0.18, y + PAIR_LINES["tail"])

    # contact every gate above the row, A gates on the sfo line, B gates on the thr line
    contact_y = y + 4.25
    for j, group in zip(range(1, 7), "ABBAAB"):
        line_y = SFO_GATE_Y if group == "A" else THR_Y
        layout.gate_contact(finger(j), contact_y)
        box(cell, "Metal1", finger(j) - 0.15, contact_y, finger(j) + 0.15, line_y)
        layout.via1(finger(j), line_y)
    layout.hline("Metal2", finger(1), finger(5), SFO_GATE_Y)
    layout.hline("Metal2", 0, finger(6), THR_Y)
    port(cell, "thr", "Metal2", 0.1, THR_Y)

    # bring tail up from the mirror array
    layout.vline("Metal3", strip(1), ROW_Y[1] + 0.25, y + PAIR_LINES["tail"])
    layout.via2(strip(1), y + PAIR_LINES["tail"], lower="Metal2")


def second_stage(layout):
    cell = layout.cell
    x, y = STAGE2

    # place both second-stage devices as one two-finger row, mirror left, out right
    layout.place("comp_stage2", x, y)
    box(cell, "NWell", x - 0.31, y - 0.31, x + 3.37, y + 2.58)

    # contact the gates below, left from the pair's left line, right from its right line
    gate_y = y - 0.22
    for index, net in enumerate(("left", "right")):
        gate_x = x + 0.84 + 1.38 * index
        layout.gate_contact(gate_x, gate_y)
        layout.via1(gate_x, gate_y)
        line_y = PAIR[1] + PAIR_LINES[net]
        layout.hline("Metal2", pair_strip(4 if net == "left" else 6), gate_x, line_y)
        layout.vline("Metal2", gate_x, gate_y, line_y)

    # tap the tail2 well above the source strip, feed tail2 from the mirror array
    source = x + 1.53
    tap(cell, "n", source - 0.45, y + 1.98, source + 0.45, y + 2.34, well=False)
    box(cell, "Metal1", source - 0.08, y + 1.4, source + 0.08, y + 2.1)
    layout.via1(strip(5), ROW_Y[2] + 0.25)
    layout.vline("Metal2", strip(5), ROW_Y[2] + 0.25, RIGHT_M2_Y)
    layout.hline("Metal2", strip(5), source, RIGHT_M2_Y)
    layout.vline("Metal2", source, RIGHT_M2_Y, y + 0.2)
    layout.via1(source, y + 0.2)

    # place the mirror stripes, contact their gate sheet below, sources to the vss drop
    mx, my = MIRROR
    for index in range(2):
        layout.place("comp_nmirror", mx, my + index * STRIPE_PITCH)
    box(cell, "GatPoly", mx + 0.34, MIRROR_Y - 0.15, mx + 4.34, my + STRIPE_PITCH + 0.48)
    contacts(cell, mx + 0.6, MIRROR_Y - 0.15, mx + 3.4, MIRROR_Y + 0.15)
    box(cell, "Metal1", mx + 0.07, MIRROR_Y - 0.08, mx + 3.4, MIRROR_Y + 0.08)
    box(cell, "Metal1", mx + 0.07, MIRROR_Y, mx + 0.23, my + 0.1)
    box(cell, "Metal1", mx + 4.45, my, mx + 4.61, my + STRIPE_PITCH + 0.3)
    box(cell, "Metal1", VSS_DROP_X - 0.1, my + 0.05, mx + 4.61, my + 0.25)
    layout.via2(VSS_DROP_X, my + 0.15)

    # run mirror from the gate row to the left drain on Metal3
    layout.via2(mx + 0.6, MIRROR_Y)
    layout.hline("Metal3", x + 0.15, mx + 0.6, MIRROR_Y)
    layout.via2(x + 0.15, MIRROR_Y)

    # join out from the right drain and the upper stripe, down to the first inverter
    box(cell, "Metal1", x + 2.83, y + 1.4, x + 2.99, OUT_Y + 0.1)
    layout.via1(x + 2.91, OUT_Y)
    layout.via1(mx + 0.15, my + STRIPE_PITCH + 0.15)
    pad(cell, "Metal1", mx + 0.15, my + STRIPE_PITCH + 0.15, M1_PAD)
    layout.hline("Metal2", x + 2.91, OUT_X, OUT_Y)
    layout.vline("Metal2", mx + 0.15, OUT_Y, my + STRIPE_PITCH + 0.15)
    layout.via2(OUT_X, OUT_Y, lower="Metal2")


def loads(layout):
    cell = layout.cell
    y = DIODE_Y

    # place each diode upright with its drain down, its own well and a tap above its source
    for net, x in DIODES.items():
        layout.place("comp_diode", x + 0.5, y, rotation=1.5707963267948966)
        tap(cell, "n", x, y + 5.04, x + 0.5, y + 5.4, well=False)
        box(cell, "Metal1", x + 0.07, y + 4.45, x + 0.43, y + 5.1)
        box(cell, "NWell", x - 0.31, y - 0.31, x + 0.81, y + 5.64)

        # contact the gate on the side facing the gap and tie it to the drain
        gate_x = x + 0.72 if net == "left" else x - 0.22
        layout.gate_contact(gate_x, y + 1.0)
        box(cell, "Metal1", gate_x - 0.08, y + 0.07, gate_x + 0.08, y + 1.0)
    box(cell, "Metal1", DIODES["left"] + 0.07, y + 0.07, DIODES["right"] + 0.43, y + 0.23)

    # drop vss from the gap to the rail on Metal3
    layout.via2(VSS_DROP_X, y + 0.15)
    layout.vline("Metal3", VSS_DROP_X, 0.3, MIRROR[1] + 0.15)
    layout.place("comp_via2", VSS_DROP_X, 0.3)

    # feed left to its diode from the left track, right from the comb on Metal2
    source_y = y + 4.53
    left = DIODES["left"] + 0.25
    layout.hline("Metal3", LEFT_TRACK[0], left, LEFT_TRACK[1])
    layout.vline("Metal3", left, LEFT_TRACK[1], source_y)
    layout.via2(left, source_y)
    right = DIODES["right"] + 0.25
    layout.hline("Metal2", COMB_X["right"], right, RIGHT_M2_Y)
    layout.vline("Metal2", right, RIGHT_M2_Y, source_y)
    layout.via1(right, source_y)


def tracks(layout):
    # run left and right from the pair down to the comb on Metal3
    x, y = LEFT_TRACK
    layout.via2(x, PAIR[1] + PAIR_LINES["left"], lower="Metal2")
    layout.vline("Metal3", x, y, PAIR[1] + PAIR_LINES["left"])
    layout.via2(COMB_X["left"], y, lower="Metal2")
    x, y = RIGHT_TRACK
    layout.via2(x, PAIR[1] + PAIR_LINES["right"], lower="Metal2")
    layout.vline("Metal3", x, y, PAIR[1] + PAIR_LINES["right"])
    layout.hline("Metal3", x, COMB_X["right"], y)
    layout.via2(COMB_X["right"], y, lower="Metal2")
    layout.vline("Metal2", COMB_X["right"], STACK_Y + 8 * STRIPE_PITCH, RIGHT_M2_Y, width=0.29)

    # take left from the switch drain up to the comb
    sx, sy = PHSW
    drain = (sx + 1.53, sy + 0.25)
    track_y = STACK_Y + 2 * STRIPE_PITCH + 0.15
    layout.via2(*drain)
    layout.vline("Metal3", drain[0], drain[1], track_y)
    layout.hline("Metal3", COMB_X["left"], drain[0], track_y)
    layout.via2(COMB_X["left"], track_y, lower="Metal2")


def inverters(layout):
    cell = layout.cell

    # place the first inverter NMOS, drain down to hitb, gate contact above for out
    x, y = NINV1
    layout.place("comp_ninv1", x, y)
    box(cell, "Metal1", x + 0.07, HITB_Y, x + 0.23, y + 0.1)
    gate = (x + 0.87, y + 0.52)
    layout.gate_contact(*gate)
    layout.via1(*gate)
    layout.vline("Metal2", gate[0], gate[1], STACK_Y + 1.6)
    layout.hline("Metal2", gate[0], OUT_X, STACK_Y + 1.6)
    layout.via2(OUT_X, STACK_Y + 1.6, lower="Metal2")
    layout.vline("Metal3", OUT_X, STACK_Y + 1.6, OUT_Y)

    # place the second inverter NMOS under the output PMOS, gates joined in poly
    nx, ny = NINV2
    layout.place("comp_ninv2", nx, ny)
    box(cell, "GatPoly", nx + 0.34, HITB_Y, nx + 0.47, ny)

    # tie both sources to the vss drop
    box(cell, "Metal1", x + 1.51, ny + 0.15, nx + 0.23, ny + 0.35)
    layout.via2(VSS_DROP_X, ny + 0.25)

    # join the drain to hit
    layout.via1(nx + 0.66, ny + 0.25)
    layout.vline("Metal2", nx + 0.66, ny + 0.25, PINV2[1] + 0.5)


def input_line(layout):
    cell = layout.cell

    # bring sfo in along the top and drop it onto the A gates
    layout.hline("Metal2", 0, SFO_DROP_X, SFO_Y, width=0.3)
    port(cell, "sfo", "Metal2", 0.1, SFO_Y)
    layout.via2(SFO_DROP_X, SFO_Y, lower="Metal2")
    layout.vline("Metal3", SFO_DROP_X, SFO_GATE_Y, SFO_Y, width=0.29)
    layout.via2(finger(5), SFO_GATE_Y, lower="Metal2")
    layout.hline("Metal3", finger(5), SFO_DROP_X, SFO_GATE_Y)


def main():
    layout = Layout()
    rails(layout)
    mirror_array(layout)
    output_side(layout)
    stack(layout)
    pair(layout)
    second_stage(layout)
    loads(layout)
    tracks(layout)
    inverters(layout)
    input_line(layout)
    write(layout.cell, DEVICES, "comp")


if __name__ == "__main__":
    main()

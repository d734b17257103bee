# Adaptive-gain feedback layout

import gdstk

from kit import box, extent, kit_cells, pad, pads, place, port, write, M1_PAD

DEVICES = {
    "agfb_src": ("pmos", {"w": "5u", "l": "4u", "ng": 2}),
    "agfb_pair": ("pmos", {"w": "8u", "l": "0.3u", "ng": 4}),
    "agfb_cadd": ("cmim", {"w": "6.05u", "l": "6.05u"}),
    "agfb_sub": ("ptap1", {"w": "9.74u", "l": "0.78u"}),
    "agfb_xtap": ("ntap1", {"w": "1u", "l": "2u"}),
    "agfb_vddtap": ("ntap1", {"w": "1u", "l": "2u"}),
    "agfb_gate": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "agfb_via1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "agfb_xstack": ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}),
    "agfb_instack": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}),
}

WIDTH = 9.8

# origins of the follower pair and its well tap, the current source rows and their tap
XTAP_X = 0.5
PAIR_X = 2.08
PAIR_Y = 2.65
VDDTAP = (8.4, 4.35)
SOURCE_X = 0.4
SOURCE_Y = 7.4
ROW_PITCH = 2.8

# Cadd corner and the two stacks to its plates
CAP_X = 0.8
CAP_Y = 5.16
XSTACK = (6.6, 3.9)
INSTACK = (0.6, 10.0)


def rails(cell, kit):
    # lay the substrate tap and supply rails along the bottom edge
    place(cell, kit["agfb_sub"], 0.03, 0.03)
    box(cell, "Metal1", 0.24, 0.12, WIDTH - 0.24, 0.72)
    box(cell, "Metal2", 0, 0, WIDTH, 0.6)
    for x in (1.5, 5.5, 9.5):
        place(cell, kit["agfb_via1"], x, 0.42)
    box(cell, "Metal2", 0, 0.85, WIDTH, 1.35)
    port(cell, "vss", "Metal2", 0.2, 0.3)
    port(cell, "vdd", "Metal2", 0.2, 1.1)


def pair(cell, kit):
    x, y = PAIR_X, PAIR_Y
    via1 = kit["agfb_via1"]
    middle = x + 1.51

    # place the pair as one row of fingers out, vknee, vknee, out
    place(cell, kit["agfb_pair"], x, y)

    # join the inner (vknee) gates just below the row
    box(cell, "GatPoly", x + 1.02, y - 0.55, x + 2.00, y - 0.18)
    knee_y = y - 0.375
    place(cell, kit["agfb_gate"], middle, knee_y)
    pad(cell, "Metal1", middle, knee_y, M1_PAD)
    place(cell, via1, middle, knee_y)
    box(cell, "Metal2", 0, knee_y - 0.1, middle + 0.145, knee_y + 0.1)
    port(cell, "vknee", "Metal2", 0.1, knee_y)

    # join the outer (out) gates below the vknee strap
    for finger in (0.34, 2.38):
        box(cell, "GatPoly", x + finger, y - 1.1, x + finger + 0.3, y - 0.18)
    box(cell, "GatPoly", x + 0.34, y - 1.1, x + 2.68, y - 0.75)
    out_y = y - 0.925
    place(cell, kit["agfb_gate"], middle, out_y)
    pad(cell, "Metal1", middle, out_y, M1_PAD)
    place(cell, via1, middle, out_y)
    box(cell, "Metal2", 0, out_y - 0.1, middle + 0.145, out_y + 0.1)
    port(cell, "out", "Metal2", 0.1, out_y)

    # take the drains to vss, crossing under the vdd rail in Metal1
    drain_y = y + 0.75
    drop_x = x + 3.5
    for strip in (0.83, 2.19):
        place(cell, via1, x + strip, drain_y)
    box(cell, "Metal2", x + 0.6, drain_y - 0.15, drop_x + 0.15, drain_y + 0.15)
    place(cell, via1, drop_x, drain_y)
    box(cell, "Metal1", drop_x - 0.145, 0.4, drop_x + 0.145, drain_y + 0.105)

    # join the sources and the x well tap on a bus above the row, on to the x stack
    for strip in (0.07, 1.43, 2.79):
        box(cell, "Metal1", x + strip, y + 2.0, x + strip + 0.16, y + 2.5)
    place(cell, kit["agfb_xtap"], XTAP_X, y)
    box(cell, "Metal1", XTAP_X + 0.08, y + 1.9, XTAP_X + 0.92, y + 2.5)
    box(cell, "NWell", XTAP_X - 0.24, y - 0.31, x + 3.33, y + 2.31)
    box(cell, "Metal1", XTAP_X + 0.08, y + 2.2, XSTACK[0] + 0.15, y + 2.5)
    box(cell, "Metal1", XSTACK[0] - 0.15, XSTACK[1] - 0.15, XSTACK[0] + 0.15, y + 2.5)


def source(cell, kit):
    x, y = SOURCE_X, SOURCE_Y
    via1 = kit["agfb_via1"]
    top = y + ROW_PITCH + 2.5

    # place two rows of two fingers, gates merged between the rows
    place(cell, kit["agfb_src"], x, y)
    place(cell, kit["agfb_src"], x, y + ROW_PITCH)

    # run the source and drain columns through both rows, drain down to the x bus
    box(cell, "Metal1", x + 0.07, y, x + 0.23, top)
    box(cell, "Metal1", x + 8.83, y, x + 8.99, top)
    box(cell, "Metal1", x + 4.45, PAIR_Y + 2.5, x + 4.61, top)

    # strap the gates below the lower row, bring vbp to the left edge
    box(cell, "GatPoly", x + 0.34, y - 0.6, x + 8.72, y - 0.18)
    gate_y = y - 0.39
    for finger in (1.5, 3.2, 5.9, 7.6):
        place(cell, kit["agfb_gate"], x + finger, gate_y)
    box(cell, "Metal1", 0, gate_y - 0.13, x + 3.6, gate_y + 0.13)
    box(cell, "Metal1", x + 5.45, gate_y - 0.13, x + 8.0, gate_y + 0.13)
    place(cell, via1, 0.25, gate_y)
    box(cell, "Metal2", 0, gate_y - 0.15, 0.6, gate_y + 0.15)
    port(cell, "vbp", "Metal2", 0.1, gate_y)

    # tap the vdd well below the right source column and join both columns on Metal2
    # The tap sits low because the DRC deck grows nBuLay 1 um inside a wide well and
    # wants 1.5 um between that and the tap's own nBuLay (NBL.b).
    tap_x, tap_y = VDDTAP
    place(cell, kit["agfb_vddtap"], tap_x, tap_y)
    box(cell, "Metal1", x + 8.83, tap_y + 1.5, x + 8.99, y)
    box(cell, "NWell", x - 0.31, y - 0.31, x + 9.37, top + 0.31)
    box(cell, "NWell", tap_x - 0.24, tap_y - 0.24, x + 9.37, y)
    strap_y = top - 0.4
    for column in (0.15, 8.91):
        place(cell, via1, x + column, strap_y)
    box(cell, "Metal2", x, strap_y - 0.15, x + 9.06, strap_y + 0.15)

    # drop vdd to the rail
    place(cell, via1, tap_x + 0.5, tap_y + 0.3)
    box(cell, "Metal2", tap_x + 0.3, 0.85, tap_x + 0.7, tap_y + 0.5)


def capacitor(cell, kit):
    # place Cadd with x on the top plate
    place(cell, kit["agfb_cadd"], CAP_X, CAP_Y)

    # take x up to TopMetal1 and into the top plate
    # The strip runs 1.64 um into the plate, because the inner corner where it meets the
    # plate's lower edge fails TM1.a when the plate's corner beside it is any closer.
    place(cell, kit["agfb_xstack"], *XSTACK)
    pads(cell, *XSTACK, ("Metal2", "Metal3", "Metal4"))
    plate_bottom = CAP_Y + extent(kit["agfb_cadd"], "TopMetal1")[1]
    box(cell, "TopMetal1", XSTACK[0] - 0.82, XSTACK[1] - 0.82, XSTACK[0] + 0.82, plate_bottom + 1.64)

    # take the bottom plate down to Metal3 and in to the left edge
    place(cell, kit["agfb_instack"], *INSTACK)
    pads(cell, *INSTACK, ("Metal4",))
    box(cell, "Metal3", 0, INSTACK[1] - 0.2, INSTACK[0] + 0.2, INSTACK[1] + 0.2)
    port(cell, "in", "Metal3", 0.1, INSTACK[1])


def main():
    print("agfb: making kit cells")
    kit = kit_cells(DEVICES)
    cell = gdstk.Cell("agfb")
    rails(cell, kit)
    pair(cell, kit)
    source(cell, kit)
    capacitor(cell, kit)
    write(cell, DEVICES, "agfb")


if __name__ == "__main__":
    main()

# Source follower layout

import gdstk

from kit import box, kit_cells, pad, place, port, write, M1_PAD

DEVICES = {
    "follower_msf": ("nmos", {"w": "2u", "l": "1u", "ng": 1}),
    "follower_mdi": ("nmos", {"w": "0.25u", "l": "2u", "ng": 1}),
    "follower_msk": ("nmos", {"w": "1u", "l": "2u", "ng": 1}),
    "follower_tap": ("ptap1", {"w": "4.94u", "l": "0.78u"}),
    "follower_gate": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "follower_via1": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
}

WIDTH = 5.0

# origins of the mirror column and of the follower device to its right
MIRROR_X = 0.3
MIRROR_Y = 1.2
GAP = 0.6
FOLLOWER_X = 3.3
FOLLOWER_Y = 1.2


def main():
    print("follower: making kit cells")
    kit = kit_cells(DEVICES)
    cell = gdstk.Cell("follower")
    via1 = kit["follower_via1"]

    # lay the substrate tap and supply rails along the bottom edge
    place(cell, kit["follower_tap"], 0.03, 0.03)
    box(cell, "Metal1", 0.24, 0.12, WIDTH - 0.24, 0.72)
    box(cell, "Metal2", 0, 0, WIDTH, 0.6)
    for x in (0.8, 2.5, 4.2):
        place(cell, via1, x, 0.42)
    box(cell, "Metal2", 0, 0.85, WIDTH, 1.35)

    # place the sink mirror, diode below, gates joined in poly
    sink_y = MIRROR_Y + 0.3 + GAP
    place(cell, kit["follower_mdi"], MIRROR_X - 0.03, MIRROR_Y)
    place(cell, kit["follower_msk"], MIRROR_X, sink_y)
    box(cell, "GatPoly", MIRROR_X + 0.84, MIRROR_Y + 0.3, MIRROR_X + 1.84, sink_y)
    gate_y = MIRROR_Y + 0.3 + GAP / 2
    place(cell, kit["follower_gate"], MIRROR_X + 1.34, gate_y)

    # tie the mirror sources to the tap
    box(cell, "Metal1", MIRROR_X + 0.04, 0.7, MIRROR_X + 0.23, sink_y + 1.0)

    # tie the diode drain to the gates, bring ibias to the left edge
    box(cell, "Metal1", MIRROR_X + 1.21, gate_y - 0.1, MIRROR_X + 2.64, gate_y + 0.1)
    box(cell, "Metal1", MIRROR_X + 2.48, MIRROR_Y, MIRROR_X + 2.64, gate_y + 0.1)
    place(cell, via1, MIRROR_X + 1.5, gate_y)
    box(cell, "Metal2", 0, gate_y - 0.15, MIRROR_X + 1.645, gate_y + 0.15)
    port(cell, "ibias", "Metal2", 0.1, gate_y)

    # place the follower, source to the sink drain
    place(cell, kit["follower_msf"], FOLLOWER_X, FOLLOWER_Y)
    box(cell, "Metal1", MIRROR_X + 2.45, sink_y + 0.3, FOLLOWER_X + 0.23, sink_y + 0.7)

    # drop the follower drain to the vdd rail
    drain_x = FOLLOWER_X + 1.53
    box(cell, "Metal1", FOLLOWER_X + 1.45, 0.95, FOLLOWER_X + 1.61, FOLLOWER_Y + 0.5)
    place(cell, via1, drain_x, 1.1)

    # contact the follower gate above the device
    top = FOLLOWER_Y + 2.0
    gate_x = FOLLOWER_X + 0.84
    contact_y = top + 0.30
    box(cell, "GatPoly", FOLLOWER_X + 0.34, top, FOLLOWER_X + 1.34, contact_y + 0.15)
    place(cell, kit["follower_gate"], gate_x, contact_y)
    pad(cell, "Metal1", gate_x, contact_y, M1_PAD)

    # bring out and sfo to the top edge
    height = contact_y + 0.45
    place(cell, via1, gate_x, contact_y)
    box(cell, "Metal2", gate_x - 0.2, contact_y - 0.1, gate_x + 0.2, height)
    port(cell, "out", "Metal2", gate_x, height - 0.1)
    sfo_x = MIRROR_X + 2.8
    place(cell, via1, sfo_x, sink_y + 0.5)
    box(cell, "Metal2", sfo_x - 0.2, sink_y + 0.4, sfo_x + 0.2, height)
    port(cell, "sfo", "Metal2", sfo_x, height - 0.1)

    # label the supplies
    port(cell, "vss", "Metal2", 0.2, 0.3)
    port(cell, "vdd", "Metal2", 0.2, 1.1)

    write(cell, DEVICES, "follower")


if __name__ == "__main__":
    main()

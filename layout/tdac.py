# Threshold DAC layout

import gdstk

from kit import box, kit_cells, pad, pads, place, port, tap, write, LAYER, M1_PAD

VIA1 = ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1})
VIA2 = ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1})

DEVICES = {
    "tdac_unit1": ("nmos", {"w": "1u", "l": "2u", "ng": 1}),
    "tdac_unit2": ("nmos", {"w": "2u", "l": "2u", "ng": 2}),
    "tdac_unit6": ("nmos", {"w": "6u", "l": "2u", "ng": 6}),
    "tdac_unit8": ("nmos", {"w": "8u", "l": "2u", "ng": 8}),
    "tdac_unit5": ("nmos", {"w": "5u", "l": "2u", "ng": 5}),
    "tdac_cas25": ("nmos", {"w": "2.5u", "l": "0.5u", "ng": 2}),
    "tdac_cas4": ("nmos", {"w": "4u", "l": "0.5u", "ng": 2}),
    "tdac_cas3": ("nmos", {"w": "3u", "l": "0.5u", "ng": 2}),
    "tdac_cas2": ("nmos", {"w": "2u", "l": "0.5u", "ng": 1}),
    "tdac_cas1": ("nmos", {"w": "1u", "l": "0.5u", "ng": 1}),
    "tdac_cas05": ("nmos", {"w": "0.5u", "l": "0.5u", "ng": 1}),
    "tdac_mirror": ("pmos", {"w": "1.2u", "l": "3u", "ng": 4}),
    "tdac_pinj": ("pmos", {"w": "0.3u", "l": "3u", "ng": 1}),
    "tdac_taps": ("pmos", {"w": "0.6u", "l": "3u", "ng": 2}),
    "tdac_swpair": ("nmos", {"w": "1u", "l": "0.5u", "ng": 2}),
    "tdac_npair": ("nmos", {"w": "0.3u", "l": "0.8u", "ng": 2}),
    "tdac_ppair": ("pmos", {"w": "0.3u", "l": "0.8u", "ng": 2}),
    "tdac_fixed": ("nmos", {"w": "2.2u", "l": "1u", "ng": 1}),
    "tdac_follow": ("nmos", {"w": "2u", "l": "1u", "ng": 1}),
    "tdac_range": ("nmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "tdac_inj": ("nmos", {"w": "0.15u", "l": "5u", "ng": 1}),
    "tdac_res": ("rhigh", {"w": "0.5u", "l": "3.78u"}),
    "tdac_cthr": ("cmim", {"w": "8.2u", "l": "8.2u"}),
    "tdac_sub": ("ptap1", {"w": "28.6u", "l": "0.78u"}),
    "tdac_gate": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "tdac_via1": VIA1,
    "tdac_via2": VIA2,
    "tdac_via3": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal4", "vn_columns": 1, "vn_rows": 1}),
    "tdac_topstack": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}),
    "tdac_platestack": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}),
}

WIDTH = 28.8

# unit array: finger pitch, rows and the gap that parts two source nets
PITCH = 2.38
ARRAY_Y = 1.95
GAP = 0.5

# cascode row: kit device, x, and the nets of its source and drain strips
CASCODE_Y = 10.6
CASCODES = [
    ("tdac_cas25", 4.6, "ci0", "thr"),
    ("tdac_cas3", 7.2, "m2d", "pg"),
    ("tdac_cas3", 11.11, "nbank", "ncas"),
    ("tdac_cas4", 14.9, "cb3", "bit3"),
    ("tdac_cas2", 18.2, "cb2", "bit2"),
    ("tdac_cas1", 21.5, "cb1", "bit1"),
    ("tdac_cas05", 24.8, "cb0", "bit0"),
]

# PMOS rows in one well: mirror (xp2 then xp1), taps (xe1 then xe2), injection diode
MIRROR_X = 0.35
MIRROR_Y = 13.9
TAPS_Y = 15.5
PINJ_Y = 17.1

# bit slices over the bit cascodes: switch pair, inverter pair, PMOS pair, well tap
SWITCH_Y = 13.2
NPAIR_Y = 14.4
PPAIR_Y = 17.1
SLICE_TAP_Y = 17.75
TRIM_Y = {3: 15.0, 2: 15.45, 1: 15.9, 0: 16.35}

# Metal2 buses under the slices and the Metal3 columns above them
THR_Y = 12.85
BL_Y = 12.4
PG_Y = 13.3
PINJ_WIRE_Y = 18.45
THR_COLUMN = 18.91
THR_RIGHT = 28.06
BL_COLUMN = 26.73
VDD_COLUMN = 0.55

# resistor strips: body bottom, first strip and pitch; Rref is strips 2 to 18 and
# Rth 19 to 27, with a dummy at each end and strip 1 shorted to vss beside the first
RES_Y = 19.3
RES_X = 0.3
RES_PITCH = 0.68
RES_BOTTOM = RES_Y - 0.28
RES_TOP = RES_Y + 4.06

# devices beside the resistors
MISC_Y = 18.8
FIXED_X = 20.6
IBIAS_X = 22.9
FOLLOW_X = 25.2
RANGE_X = 27.4
INJ_X = 20.6
INJ_Y = (21.8, 22.6)
WIRE_Y = {"vss": 19.05, "ibias": 20.0, "bl": 20.5, "vref": 21.25, "range": 21.9, "bl_top": 24.0}
TOP = 24.3

# capacitor corner and the stack from thr to its top plate
CAP = (1.2, 1.5)
TOP_STACK = (6.2, THR_Y)


class Device:
    """A placed kit device with its Metal1 strips and gate fingers in block coordinates."""

    def __init__(self, cell, x, y, mirror):
        self.strips = []
        self.gates = []
        for layer, found in (("Metal1", self.strips), ("GatPoly", self.gates)):
            number, datatype = LAYER[layer]
            for polygon in cell.get_polygons(depth=None, layer=number, datatype=datatype):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if mirror:
                    y0, y1 = -y1, -y0
                found.append((round(x + x0, 4), round(y + y0, 4), round(x + x1, 4), round(y + y1, 4)))
        self.strips = sorted(set(self.strips))
        self.gates = sorted(set(self.gates))

    def centres(self):
        """x of each source and drain strip, left to right."""
        return [round((x0 + x1) / 2, 4) for x0, _, x1, _ in self.strips]


class Block:
    def __init__(self):
        print("tdac: making kit cells")
        self.kit = kit_cells(DEVICES)
        self.cell = gdstk.Cell("tdac")

    def device(self, name, x, y, mirror=False):
        """Place a kit device; a mirrored one is flipped upside down and ends at y."""
        place(self.cell, self.kit[name], x, y, mirror=mirror)
        return Device(self.kit[name], x, y, mirror)

    def via1(self, x, y):
        place(self.cell, self.kit["tdac_via1"], x, y)

    def via2(self, x, y, pad=True):
        """Metal2 to Metal3, with a Metal2 pad for the minimum area unless it sits on a wire."""
        place(self.cell, self.kit["tdac_via2"], x, y)
        if pad:
            pads(self.cell, x, y, ("Metal2",))

    def stack(self, x, y):
        """Metal1 to Metal3."""
        self.via1(x, y)
        self.via2(x, y)

    def gate_contact(self, x, y):
        place(self.cell, self.kit["tdac_gate"], x, y)
        pad(self.cell, "Metal1", x, y, M1_PAD)

    def hline(self, layer, x0, x1, y, width=0.2):
        box(self.cell, layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.2):
        box(self.cell, layer, x - width / 2, y0, x + width / 2, y1)


def rails(block):
    cell = block.cell

    # lay the substrate tap and supply rails along the bottom edge
    place(cell, block.kit["tdac_sub"], 0.03, 0.03)
    box(cell, "Metal1", 0.24, 0.12, WIDTH - 0.24, 0.72)
    box(cell, "Metal2", 0, 0, WIDTH, 0.6)
    for x in (2.0, 8.0, 14.0, 20.0, 26.5):
        block.via1(x, 0.42)
    box(cell, "Metal2", 0, 0.85, WIDTH, 1.35)
    port(cell, "vss", "Metal2", 0.2, 0.3)
    port(cell, "vdd", "Metal2", 0.2, 1.1)


# Rows of the unit array, bottom to top. Each entry is a kit device with the
# nets of its source and drain strips, or a gap where two nets meet. The second
# row of each pair is mirrored, so a pair shares one gate bar, and the dummies
# at the row ends line up within a pair so that their own bar ties them to vss.
ROWS = [
    [("tdac_unit1", "vss", "vss"), ("tdac_unit8", "vss", "cb3"), ("tdac_unit1", "vss", "cb0"), ("gap", 0.5),
     ("tdac_unit1", "vss", "vss")],
    [("tdac_unit1", "vss", "vss"), ("gap", 0.5), ("tdac_unit6", "rs", "m2d"), ("gap", 0.5),
     ("tdac_unit2", "vss", "cb1"), ("gap", 1.28), ("tdac_unit1", "vss", "vss")],
    [("tdac_unit1", "vss", "vss"), ("tdac_unit6", "vss", "nbank"), ("tdac_unit2", "vss", "cb2"), ("gap", 1.3),
     ("tdac_unit1", "vss", "vss")],
    [("tdac_unit1", "vss", "vss"), ("gap", 0.5), ("tdac_unit6", "rs", "m2d"), ("gap", 0.5),
     ("tdac_unit2", "vss", "cb2"), ("tdac_unit1", "vss", "vss")],
    [("tdac_unit1", "vss", "vss")] * 2 + [("tdac_unit5", "vss", "ci0"), ("gap", 0.5)]
    + [("tdac_unit1", "vss", "vss")] * 4,
]
FINGERS = {"tdac_unit1": 1, "tdac_unit2": 2, "tdac_unit5": 5, "tdac_unit6": 6, "tdac_unit8": 8}

# Metal3 columns that leave the array: x and the rows whose segment of the net
# each one drops onto
COLUMNS = {
    "vss": ((1.34, (0, 1, 2, 3, 4)), (22.95, (0, 1, 2, 3, 4))),
    "ci0": ((4.75, (4,)),),
    "m2d": ((7.35, (1, 3)),),
    "nbank": ((11.26, (2,)),),
    "rs": ((12.79, (1, 3)),),
    "cb3": ((15.05, (0,)),),
    "cb2": ((18.35, (2, 3)),),
    "cb1": ((21.65, (1,)),),
    "cb0": ((24.95, (0,)),),
}


def row_bottoms():
    """Activ bottom of each row: pairs 3.2 um apart, 1.66 um within a pair."""
    return [ARRAY_Y, ARRAY_Y + 1.66, ARRAY_Y + 3.2, ARRAY_Y + 4.86, ARRAY_Y + 6.4]


def array(block):
    cell = block.cell
    reached = set()
    dummies = [[] for _ in ROWS]
    fingers = [[] for _ in ROWS]

    for index, (row, bottom) in enumerate(zip(ROWS, row_bottoms())):
        mirror = index in (1, 3)
        x = 0.0

        # place the devices, abutting where the facing strips share a net
        strips = {}
        for item in row:
            if item[0] == "gap":
                x += 0.3 + item[1]
                continue
            name, source, drain = item
            device = block.device(name, x, bottom + 1.0 if mirror else bottom, mirror=mirror)
            if source == drain:
                dummies[index].append(round(x, 4))
            else:
                fingers[index].extend(gate[0] for gate in device.gates)
            for number, centre in enumerate(device.centres()):
                # a dummy has both strips on vss, which runs on the low track
                net = source if number % 2 == 0 else drain
                level = "low" if number % 2 == 0 or source == drain else "high"
                if strips.setdefault(centre, (net, level)) != (net, level):
                    raise ValueError(f"row {index}: strip at {centre} is both {strips[centre]} and {net}")
            x += FINGERS[name] * PITCH

        # strap every strip to its track, sources low and drains high
        levels = {"low": bottom + 0.25, "high": bottom + 0.75}
        for centre, (net, level) in strips.items():
            block.via1(centre, levels[level])

        # run one Metal2 segment over each run of strips of one net on a track
        for level, y in levels.items():
            runs = []
            for centre in sorted(c for c, (_, l) in strips.items() if l == level):
                net = strips[centre][0]
                if runs and runs[-1][0] == net:
                    runs[-1][1].append(centre)
                else:
                    runs.append((net, [centre]))
            for number, (net, centres) in enumerate(runs):
                low, high = min(centres), max(centres)
                # take in the columns that lie between this run's neighbours
                before = max(runs[number - 1][1]) if number else -1e9
                after = min(runs[number + 1][1]) if number + 1 < len(runs) else 1e9
                for column, served in COLUMNS.get(net, ()):
                    if index in served and before + 0.6 < column < after - 0.6:
                        low, high = min(low, column), max(high, column)
                        block.via2(column, y, pad=False)
                        reached.add((net, column, index))
                block.hline("Metal2", low - 0.145, high + 0.145, y)

    # every column must have met its segment in every row it serves
    for net, columns in COLUMNS.items():
        for column, served in columns:
            for index in served:
                if (net, column, index) not in reached:
                    raise ValueError(f"column {net} at {column} misses row {index}")

    # join the gates in a bar between the rows of each pair and above the last row
    bottoms = row_bottoms()
    for first, second in ((0, 1), (2, 3), (4, None)):
        rows = [first] if second is None else [first, second]
        y = bottoms[first] + 1.18
        left = min(min(fingers[index]) for index in rows)
        right = max(max(fingers[index]) for index in rows) + PITCH - 0.38
        box(cell, "GatPoly", left, y, right, y + 0.3)

        # the dummies get bars of their own, tied to their vss strips
        if second is not None and sorted(dummies[first]) != sorted(dummies[second]):
            raise ValueError(f"rows {first} and {second}: dummies do not line up")
        for x in dummies[first]:
            box(cell, "GatPoly", x + 0.34, y, x + 2.34, y + 0.3)
            block.gate_contact(x + 1.34, y + 0.15)
            block.hline("Metal1", x + 0.07, x + 1.34, y + 0.15, 0.16)
            top = bottoms[second] + 0.2 if second is not None else y + 0.15
            block.vline("Metal1", x + 0.15, bottoms[first] + 0.8, top, 0.16)


def columns(block):
    bottoms = row_bottoms()
    tops = {"vss": RES_BOTTOM, "rs": RES_BOTTOM, "m2d": 14.6, "nbank": 15.1}

    # run each column from the lowest row it serves up to its cascode
    for net, entries in COLUMNS.items():
        for x, served in entries:
            lowest = min(served)
            start = bottoms[lowest] + (0.25 if net in ("vss", "rs") else 0.75)
            if net == "vss":
                start = 0.3
                block.via2(x, 0.3, pad=False)
            if net == "nbank":
                start = bottoms[0] + 1.33
            top = tops.get(net, CASCODE_Y + 0.35)
            if net == "vss" and x > WIDTH / 2:
                top = WIRE_Y["vss"]
            block.vline("Metal3", x, start - 0.1, top + 0.1)

    # contact the three gate bars onto the nbank column
    x = COLUMNS["nbank"][0][0]
    for first in (0, 2, 4):
        y = bottoms[first] + 1.33
        block.gate_contact(x, y)
        block.stack(x, y)


def cascodes(block):
    cell = block.cell
    y = CASCODE_Y
    source_y = y + 0.25

    for name, x, source, drain in CASCODES:
        device = block.device(name, x, y)
        centres = device.centres()

        # tie the outer strips to the source column
        for centre in centres[::2]:
            block.via1(centre, source_y)
        block.via2(centres[0], source_y, pad=len(centres) <= 2)
        if len(centres) > 2:
            block.hline("Metal2", centres[0] - 0.145, centres[-1] + 0.145, source_y)
        else:
            pads(cell, centres[0], source_y, ("Metal3",))

    # join the gates in a bar below the row; the xm1cas drain is the bar's contact
    first = CASCODES[0][1] + 0.34
    last = CASCODES[-1][1] + 0.84
    box(cell, "GatPoly", first, y - 0.48, last, y - 0.18)
    diode = CASCODES[2][1] + 1.03
    block.gate_contact(diode, y - 0.33)
    box(cell, "Metal1", diode - 0.08, y - 0.33, diode + 0.08, y + 0.1)


def pmos_block(block):
    cell = block.cell
    x = MIRROR_X

    # place the mirror, the taps and the injection diode in one well
    mirror = block.device("tdac_mirror", x, MIRROR_Y)
    taps = block.device("tdac_taps", x + 3.38, TAPS_Y)
    diode = block.device("tdac_pinj", x, PINJ_Y)
    box(cell, "NWell", x - 0.31, MIRROR_Y - 0.31, x + 14.13, PINJ_Y + 0.61)

    # tap the well to the right of the diode
    tap(cell, "n", x + 4.45, PINJ_Y, x + 13.45, PINJ_Y + 0.36, well=False)

    # join the mirror gates above the row; the xp2 drain is the contact
    strips = mirror.centres()
    gate_y = MIRROR_Y + 0.63
    box(cell, "GatPoly", x + 0.34, MIRROR_Y + 0.48, x + 13.48, MIRROR_Y + 0.78)
    block.gate_contact(strips[1], gate_y)
    block.vline("Metal1", strips[1], MIRROR_Y + 0.3, gate_y, 0.16)

    # join the tap gates above their row and up into the diode gate
    pinj_y = TAPS_Y + 0.63
    box(cell, "GatPoly", x + 0.34, TAPS_Y + 0.48, x + 13.48, TAPS_Y + 0.78)
    box(cell, "GatPoly", x + 1.2, TAPS_Y + 0.78, x + 1.5, PINJ_Y - 0.18)
    contact_x = x + 1.85
    block.gate_contact(contact_x, pinj_y)
    drain = diode.centres()[1]
    block.vline("Metal1", drain, pinj_y - 0.08, PINJ_Y, 0.16)
    block.hline("Metal1", contact_x, drain + 0.08, pinj_y, 0.16)

    # strap the sources of each row to vdd on Metal2 and down the vdd column
    for row, sources, y in ((mirror, mirror.centres()[::2], MIRROR_Y + 0.15), (taps, taps.centres()[1:2], TAPS_Y + 0.15),
                            (diode, diode.centres()[:1], PINJ_Y + 0.18)):
        for centre in sources:
            block.via1(centre, y)
            pad(cell, "Metal1", centre, y, M1_PAD)
        right = {mirror: mirror.centres()[-1] + 0.145, taps: taps.centres()[1] + 0.145, diode: x + 13.4}[row]
        block.hline("Metal2", VDD_COLUMN - 0.2, right, y)
        block.via2(VDD_COLUMN, y, pad=False)
    for tap_x in (x + 5.0, x + 9.0, x + 13.0):
        block.via1(tap_x, PINJ_Y + 0.18)
    block.vline("Metal3", VDD_COLUMN, 1.0, PINJ_Y + 0.28)
    block.via2(VDD_COLUMN, 1.1, pad=False)

    # pg: xp2 drain down to the xm2cas drain
    m2cas = CASCODES[1][1] + 1.03
    block.vline("Metal1", strips[1], PG_Y - 0.1, MIRROR_Y, 0.16)
    block.via1(strips[1], PG_Y)
    block.hline("Metal2", strips[1] - 0.145, m2cas + 0.145, PG_Y)
    block.via1(m2cas, PG_Y)
    block.vline("Metal1", m2cas, CASCODE_Y + 1.5, PG_Y + 0.1, 0.16)

    # ncas: xp1 drain down to the xm1cas drain
    m1cas = CASCODES[2][1] + 1.03
    block.vline("Metal1", strips[3], PG_Y - 0.1, MIRROR_Y, 0.16)
    block.via1(strips[3], PG_Y)
    block.hline("Metal2", strips[3] - 0.145, m1cas + 0.145, PG_Y)
    block.via1(m1cas, PG_Y)
    block.vline("Metal1", m1cas, CASCODE_Y + 1.5, PG_Y + 0.1, 0.16)

    # nbank and m2d: tap drains down to their columns
    tap_strips = taps.centres()
    for strip, net, y in ((tap_strips[0], "nbank", 15.1), (tap_strips[2], "m2d", 14.6)):
        column = COLUMNS[net][0][0]
        block.via1(strip, y)
        block.vline("Metal1", strip, y - 0.1, TAPS_Y, 0.16)
        block.hline("Metal2", min(strip, column) - 0.145, max(strip, column) + 0.145, y)
        block.via2(column, y, pad=False)

    # pinj: diode drain up to the wire to the injection devices
    block.vline("Metal1", drain, PINJ_Y + 0.3, PINJ_WIRE_Y + 0.1, 0.16)
    block.via1(drain, PINJ_WIRE_Y)
    block.hline("Metal2", drain - 0.145, INJ_X + 0.295, PINJ_WIRE_Y)
    block.via2(INJ_X + 0.15, PINJ_WIRE_Y, pad=False)
    return mirror


def slice_xs():
    """Left edge of each bit slice, 0.44 um right of its bit cascode."""
    return {3: CASCODES[3][1] + 0.44, 2: CASCODES[4][1] + 0.44, 1: CASCODES[5][1] + 0.44, 0: CASCODES[6][1] + 0.44}


def slices(block):
    cell = block.cell
    lefts = slice_xs()

    for bit, x in lefts.items():
        switch = block.device("tdac_swpair", x, SWITCH_Y)
        pair = block.device("tdac_npair", x, NPAIR_Y)
        block.device("tdac_ppair", x, PPAIR_Y)
        out, mid, far = pair.centres()
        inverter, buffer = [(x0, x1) for x0, _, x1, _ in pair.gates]
        buffer_x = (buffer[0] + buffer[1]) / 2

        # join the inverter gates and the buffer gates between the rows
        for x0, x1 in (inverter, buffer):
            box(cell, "GatPoly", x0, NPAIR_Y + 0.405, x1, PPAIR_Y - 0.105)

        # trimN in from its track on the inverter gates
        trim_x = (inverter[0] + inverter[1]) / 2
        block.gate_contact(trim_x, TRIM_Y[bit])
        block.via1(trim_x, TRIM_Y[bit])
        block.hline("Metal2", trim_x - 0.145, WIDTH, TRIM_Y[bit])
        port(cell, f"trim{bit}", "Metal2", WIDTH - 0.1, TRIM_Y[bit])

        # inverter output on the buffer gates and down to the xoff gate
        block.vline("Metal1", out, NPAIR_Y, PPAIR_Y + 0.3, 0.16)
        block.gate_contact(buffer_x, 16.8)
        block.hline("Metal1", out - 0.08, buffer_x, 16.8, 0.16)
        off_gate = switch.gates[1]
        box(cell, "GatPoly", off_gate[0], SWITCH_Y + 0.68, off_gate[2], 14.1)
        box(cell, "GatPoly", off_gate[0], 13.9, buffer[1], 14.1)
        box(cell, "GatPoly", buffer[0], 13.9, buffer[1], NPAIR_Y - 0.105)

        # buffer output down to the xon gate through Metal2
        on_gate = switch.gates[0]
        on_x = (on_gate[0] + on_gate[2]) / 2
        block.vline("Metal1", far, 14.0, PPAIR_Y + 0.3, 0.16)
        block.via1(far, 14.0)
        block.gate_contact(on_x, 13.95)
        block.via1(on_x, 13.95)
        block.hline("Metal2", on_x - 0.145, far + 0.145, 14.0)

        # sources: vss below on Metal2, vdd up to the well tap
        block.via1(mid, NPAIR_Y + 0.15)
        pad(cell, "Metal1", mid, NPAIR_Y + 0.15, M1_PAD)
        block.vline("Metal1", mid, PPAIR_Y + 0.2, SLICE_TAP_Y + 0.1, 0.16)

        # switch: thr and bl down to their buses, the bit node down to its cascode
        thr, bit_node, bl = switch.centres()
        block.vline("Metal1", thr, THR_Y, SWITCH_Y, 0.16)
        block.via1(thr, THR_Y)
        block.vline("Metal1", bl, BL_Y, SWITCH_Y, 0.16)
        block.via1(bl, BL_Y)
        cascode = CASCODES[{3: 3, 2: 4, 1: 5, 0: 6}[bit]]
        drain = cascode[1] + 1.03
        height = {"tdac_cas4": 2.0, "tdac_cas2": 2.0, "tdac_cas1": 1.0, "tdac_cas05": 0.5}[cascode[0]]
        block.vline("Metal1", drain, CASCODE_Y + height, 12.78, 0.16)
        block.hline("Metal1", drain - 0.08, bit_node + 0.08, 12.7, 0.16)
        block.vline("Metal1", bit_node, 12.62, SWITCH_Y, 0.16)

    # run vss under the inverters to the right vss column
    first, last = min(lefts.values()), max(lefts.values())
    block.hline("Metal2", first + 1.245, last + 1.535, NPAIR_Y + 0.15)
    block.via2(COLUMNS["vss"][1][0], NPAIR_Y + 0.15, pad=False)

    # tap the slice well along its top and tie it to vdd
    tap(cell, "n", first, SLICE_TAP_Y, WIDTH - 0.45, SLICE_TAP_Y + 0.36, well=False)
    box(cell, "NWell", first - 0.31, PPAIR_Y - 0.31, WIDTH - 0.21, SLICE_TAP_Y + 0.6)
    box(cell, "NWell", MIRROR_X + 14.0, PPAIR_Y - 0.31, first, PINJ_Y + 0.61)
    for tap_x in (first + 0.5, first + 6.0, last + 1.0):
        block.via1(tap_x, SLICE_TAP_Y + 0.18)
    block.hline("Metal2", MIRROR_X + 13.2, last + 1.145, SLICE_TAP_Y + 0.18)
    block.vline("Metal2", MIRROR_X + 13.3, PINJ_Y + 0.08, SLICE_TAP_Y + 0.28)

    # merge the implant of the PMOS row, whose devices sit closer than its spacing
    box(cell, "pSD", first - 0.18, PPAIR_Y - 0.225, last + 2.96, PPAIR_Y + 0.525)

    # buses: thr from the I0 cascode and out to the right edge, bl under the switches
    i0 = CASCODES[0][1] + 1.03
    block.vline("Metal1", i0, CASCODE_Y + 1.0, THR_Y + 0.1, 0.16)
    block.via1(i0, THR_Y)
    block.hline("Metal2", i0 - 0.145, WIDTH, THR_Y)
    port(cell, "thr", "Metal2", WIDTH - 0.1, THR_Y)
    block.hline("Metal2", lefts[3] + 1.765, lefts[0] + 2.055, BL_Y)


def strip_x(index):
    """Centre of a resistor strip."""
    return RES_X + index * RES_PITCH + 0.25


def resistors(block):
    cell = block.cell

    # place 29 strips: a dummy, a shorted strip, Rref (2 to 18), Rth (19 to 27), a dummy
    for index in range(29):
        place(cell, block.kit["tdac_res"], RES_X + index * RES_PITCH, RES_Y)

    # link the strips in series on the heads
    def link(left, right, y):
        box(cell, "Metal1", strip_x(left) - 0.23, y - 0.13, strip_x(right) + 0.23, y + 0.13)

    for index in range(18, 1, -1):
        link(index - 1, index, RES_TOP if index % 2 == 0 else RES_BOTTOM)
    for index in range(19, 27):
        link(index, index + 1, RES_BOTTOM if index % 2 == 1 else RES_TOP)

    # Rref: rs in at strip 18, vss out at strip 2; strip 1 has both heads on the
    # dummy at strip 0
    link(0, 1, RES_TOP)
    block.stack(strip_x(18), RES_BOTTOM)
    block.stack(COLUMNS["vss"][0][0], RES_BOTTOM)

    # Rth: bl in at the top of strip 19, thr out at the bottom of strip 27
    bl_x = strip_x(19)
    block.via1(bl_x, RES_TOP)
    block.vline("Metal2", bl_x, RES_TOP - 0.1, TOP)
    port(cell, "bl", "Metal2", bl_x, TOP - 0.1)
    block.hline("Metal2", bl_x - 0.1, BL_COLUMN + 0.145, WIRE_Y["bl_top"])
    block.via2(BL_COLUMN, WIRE_Y["bl_top"], pad=False)
    block.stack(strip_x(27), RES_BOTTOM)

    # the tap between strips 25 and 26 goes to the range switch on Metal4
    tap_x = (strip_x(25) + strip_x(26)) / 2
    block.stack(tap_x, RES_BOTTOM)
    place(cell, block.kit["tdac_via3"], tap_x, RES_BOTTOM)
    pads(cell, tap_x, RES_BOTTOM, ("Metal3", "Metal4"))
    switch_x = RANGE_X + 0.15
    tap_y = 20.6
    block.hline("Metal4", tap_x - 0.2, switch_x + 0.2, RES_BOTTOM, 0.4)
    block.vline("Metal4", switch_x, RES_BOTTOM - 0.2, tap_y + 0.2, 0.4)
    place(cell, block.kit["tdac_via3"], switch_x, tap_y)
    block.stack(switch_x, tap_y)
    pads(cell, switch_x, tap_y, ("Metal3", "Metal4"))

    # tie both dummies to vss on Metal2
    for index in (0, 28):
        x = strip_x(index)
        block.via1(x, RES_BOTTOM)
        block.via1(x, RES_TOP)
        block.vline("Metal2", x, RES_BOTTOM - 0.1, RES_TOP + 0.1)
    link(0, 1, RES_BOTTOM)


def misc(block):
    cell = block.cell
    y = MISC_Y

    # place the sink, the ibias diode, the replica and the range switch in a row
    fixed = block.device("tdac_fixed", FIXED_X, y)
    diode = block.device("tdac_follow", IBIAS_X, y)
    replica = block.device("tdac_follow", FOLLOW_X, y)
    switch = block.device("tdac_range", RANGE_X, y)
    upper = block.device("tdac_inj", INJ_X, INJ_Y[0])
    lower = block.device("tdac_inj", INJ_X, INJ_Y[1])

    # join the sink and diode gates above them, the diode drain is the contact
    box(cell, "GatPoly", diode.gates[0][0], y + 2.18, diode.gates[0][2], y + 2.68)
    box(cell, "GatPoly", fixed.gates[0][0], y + 2.38, diode.gates[0][2], y + 2.68)
    bar_y = y + 2.53
    diode_x = diode.centres()[1]
    block.gate_contact(diode_x - 0.6, bar_y)
    block.vline("Metal1", diode_x, y + 2.0, bar_y + 0.08, 0.16)
    block.hline("Metal1", diode_x - 0.6, diode_x + 0.08, bar_y, 0.16)

    # join both injection gates and take them down to the bar
    box(cell, "GatPoly", upper.gates[0][0], INJ_Y[0] + 0.405, upper.gates[0][2], INJ_Y[1] - 0.105)
    inj_x = 21.5
    block.gate_contact(inj_x, (INJ_Y[0] + INJ_Y[1]) / 2 + 0.15)
    block.gate_contact(inj_x, bar_y)
    block.vline("Metal1", inj_x, bar_y, (INJ_Y[0] + INJ_Y[1]) / 2 + 0.15, 0.16)

    # ibias: the diode drain out to the right edge
    block.via1(diode_x, WIRE_Y["ibias"])
    block.hline("Metal2", diode_x - 0.145, WIDTH, WIRE_Y["ibias"])
    port(cell, "ibias", "Metal2", WIDTH - 0.1, WIRE_Y["ibias"])

    # vss: sink and diode sources, the lower injection source, down the right column
    sources = (fixed.centres()[0], diode.centres()[0])
    for x in sources:
        block.via1(x, WIRE_Y["vss"])
    block.hline("Metal2", strip_x(28) - 0.145, sources[1] + 0.145, WIRE_Y["vss"])
    block.via2(COLUMNS["vss"][1][0], WIRE_Y["vss"], pad=False)
    block.via1(lower.centres()[0], INJ_Y[1] + 0.15)
    pad(cell, "Metal1", lower.centres()[0], INJ_Y[1] + 0.15, M1_PAD)
    block.hline("Metal2", strip_x(28) - 0.1, lower.centres()[0] + 0.145, INJ_Y[1] + 0.15)

    # tap the substrate above the injection devices, which sit far from the rail tap
    tap_y = INJ_Y[1] + 0.65
    tap(cell, "p", INJ_X, tap_y, INJ_X + 5.7, tap_y + 0.36)
    block.vline("Metal1", lower.centres()[0], INJ_Y[1] + 0.2, tap_y + 0.1, 0.16)

    # inj: upper source to lower drain
    block.vline("Metal1", upper.centres()[1], INJ_Y[0] + 0.2, INJ_Y[1] + 0.1, 0.16)

    # pinj: up the column onto the upper drain
    column = upper.centres()[0]
    block.vline("Metal3", column, PINJ_WIRE_Y - 0.1, INJ_Y[0] + 0.25)
    block.stack(column, INJ_Y[0] + 0.15)
    pad(cell, "Metal1", column, INJ_Y[0] + 0.15, M1_PAD)

    # bl: sink drain and replica source, on the bl column
    sink_drain, follower_source = fixed.centres()[1], replica.centres()[1]
    for x in (sink_drain, follower_source):
        block.via1(x, WIRE_Y["bl"])
    block.hline("Metal2", sink_drain - 0.145, follower_source + 0.145, WIRE_Y["bl"])
    block.vline("Metal3", BL_COLUMN, BL_Y - 0.1, WIRE_Y["bl_top"] + 0.1)
    block.via2(BL_COLUMN, WIRE_Y["bl"], pad=False)
    block.via2(BL_COLUMN, BL_Y, pad=False)

    # vdd: replica drain down onto the slice well tap
    block.vline("Metal1", replica.centres()[0], SLICE_TAP_Y + 0.2, y + 0.1, 0.16)

    # vref: replica gate out to the right edge
    gate = replica.gates[0]
    vref_x = (gate[0] + gate[2]) / 2
    box(cell, "GatPoly", gate[0], y + 2.1, gate[2], WIRE_Y["vref"] + 0.15)
    block.gate_contact(vref_x, WIRE_Y["vref"])
    block.via1(vref_x, WIRE_Y["vref"])
    block.hline("Metal2", vref_x - 0.145, WIDTH, WIRE_Y["vref"])
    port(cell, "vref", "Metal2", WIDTH - 0.1, WIRE_Y["vref"])

    # range: switch gate out to the right edge
    gate = switch.gates[0]
    range_x = (gate[0] + gate[2]) / 2
    box(cell, "GatPoly", gate[0], y + 2.1, gate[2], 21.5)
    box(cell, "GatPoly", range_x - 0.15, 21.5, range_x + 0.15, 21.8)
    block.gate_contact(range_x, 21.65)
    block.vline("Metal1", range_x, 21.65, WIRE_Y["range"] + 0.1, 0.16)
    block.via1(range_x, WIRE_Y["range"])
    block.hline("Metal2", range_x - 0.145, WIDTH, WIRE_Y["range"])
    port(cell, "range", "Metal2", WIDTH - 0.1, WIRE_Y["range"])

    # thr: the switch drain on its own column down to the thr bus
    block.vline("Metal3", THR_RIGHT, THR_Y - 0.1, 19.4)
    block.via2(THR_RIGHT, THR_Y, pad=False)
    block.stack(THR_RIGHT, 19.3)


def thr_column(block):
    # run thr from the bus up to the end of Rth
    block.vline("Metal3", THR_COLUMN, THR_Y - 0.1, RES_BOTTOM + 0.1)
    block.via2(THR_COLUMN, THR_Y, pad=False)


def capacitor(block):
    cell = block.cell

    # place Cthr over the unit array, thr on its top plate
    place(cell, block.kit["tdac_cthr"], *CAP)
    place(cell, block.kit["tdac_topstack"], *TOP_STACK)
    pads(cell, *TOP_STACK, ("Metal3", "Metal4"))
    box(cell, "TopMetal1", TOP_STACK[0] - 0.82, CAP[1] + 7.5, TOP_STACK[0] + 0.82, TOP_STACK[1] + 0.82)

    # tie the bottom plate to the left vss column
    x = COLUMNS["vss"][0][0]
    place(cell, block.kit["tdac_platestack"], x, CAP[1] - 0.35)
    pads(cell, x, CAP[1] - 0.35, ("Metal4",))


def main():
    block = Block()
    rails(block)
    array(block)
    columns(block)
    cascodes(block)
    pmos_block(block)
    slices(block)
    resistors(block)
    misc(block)
    thr_column(block)
    capacitor(block)
    write(block.cell, DEVICES, "tdac")


if __name__ == "__main__":
    main()

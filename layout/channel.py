# Channel top cell

import gdstk

from kit import ROOT, box, extent, kit_cells, port

GDS = ROOT / "build" / "gds"

# rows from the bottom: krum, then agfb and the follower, then comp and csa, then bias, then tdac
ROW1_Y = 25.4
ROW2_Y = ROW1_Y + 13.5
BIAS_Y = ROW2_Y + 18.7 + 1.7
CSA_TOP = ROW2_Y + 18.7
TDAC_Y = BIAS_Y + 15.29 + 0.8

# DAC row: its origin, the supply column through bias, and its lanes
TDAC_X = 2.0
TDAC_TIE_X = 35.0
EDGE_M3_X = 0.3
EDGE_M4_X = 0.35
EDGE_M5_X = 0.5
DROP_X = 1.3
THR_X = 19.5
BL_X = 48.9
SMALL_PAD = 0.29
LONG_PAD = 0.52

# leaf origins in the channel; a mirrored leaf is flipped left to right within its own width
PLACES = {
    "krum": (1.2, 0.0, False),
    "agfb": (24.3, ROW1_Y, False),
    "follower": (35.9, ROW1_Y, False),
    "comp": (0.0, ROW2_Y, True),
    "csa": (24.3, ROW2_Y, False),
    "bias": (0.0, BIAS_Y, False),
    "tdac": (TDAC_X, TDAC_Y, True),
}

# Cinj corner, below comp beside the in spine
CINJ = (16.8, ROW1_Y + 9.5)

# via sizes and the minimum metal width
VIA = 0.19
WIRE = 0.2
PAD = 0.4

METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# spine lanes between comp and csa, and the lanes right of csa
SFO_X = 21.8
IN_X = 22.45
VBP_X = 23.1
OUT_X = 23.1
VKNEE_X = 23.75
RIGHT_X = {"vcasn": 46.95, "out": 47.55, "vknee": 48.15, "vcasp": 48.75, "vbp": 49.45}

# supply ties of the krum row
TIE_X = 42.0

# lanes over comp for the bias currents from the left edge of bias
LEFT_X = {"ib_fol": 1.8, "ib_tdac": 2.5, "ib_comp": 3.2, "ib_csa": 3.9}


def segment(cell, layer, x0, y0, x1, y1, width=WIRE):
    """A straight wire between two points, its ends carried half a width past them."""
    half = width / 2
    box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def path(cell, layer, points, width=WIRE):
    """A wire through a list of points, each leg horizontal or vertical."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        segment(cell, layer, x0, y0, x1, y1, width)


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stack(cell, x, y, low, high, pads=("Metal3", "Metal4", "Metal5")):
    """Vias from one metal up to another at (x, y), with square pads on the named metals.
    Metal2 gets no pad by default, because the strips it lands on run close to the rails,
    so the strip itself must reach 0.15 um past the via."""
    first, last = METALS.index(low), METALS.index(high)
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        via(cell, VIAS[(lower, upper)], x, y)
    for metal in METALS[first:last + 1]:
        if metal in pads:
            box(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def load(name):
    """Read one leaf GDS and return its top cell and every cell under it."""
    library = gdstk.read_gds(str(GDS / f"{name}.gds"))
    top = [cell for cell in library.top_level() if cell.name == name]
    if not top:
        raise RuntimeError(f"{name}.gds holds no cell named {name}")
    return top[0], library.cells


def labels(leaf):
    """Port positions of a leaf in its own frame, by name."""
    return {label.text: label.origin for label in leaf.labels if label.texttype == 25}


class Channel:
    def __init__(self):
        self.cell = gdstk.Cell("channel")
        self.cells = {}
        self.leaves = {}
        self.frames = {}

    def place(self, name, x, y, mirror):
        leaf, cells = load(name)
        for cell in cells:
            if cell.name in self.cells:
                raise RuntimeError(f"cell {cell.name} of {name} clashes with another leaf")
            self.cells[cell.name] = cell
        width = leaf.bounding_box()[1][0]
        height = leaf.bounding_box()[1][1]
        if mirror:
            self.cell.add(gdstk.Reference(leaf, (x + width, y), rotation=3.141592653589793, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(leaf, (x, y)))
        self.leaves[name] = leaf
        self.frames[name] = (x, y, width, height, mirror)
        print(f"channel: {name} at ({x:.2f}, {y:.2f}), {width:.2f} x {height:.2f} um"
              + (", mirrored" if mirror else ""))

    def pin(self, name, net):
        """A leaf port in channel coordinates."""
        x, y, width, _, mirror = self.frames[name]
        px, py = labels(self.leaves[name])[net]
        return (x + width - px if mirror else x + px, y + py)

    def write(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        target = GDS / "channel.gds"
        library.write_gds(str(target))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"wrote {target.relative_to(ROOT)}: channel, {x1 - x0:.2f} x {y1 - y0:.2f} um, "
              f"{(x1 - x0) * (y1 - y0):.1f} um2, {len(self.leaves)} leaves")


def supplies(channel):
    cell = channel.cell
    (_, _), (right, _) = cell.bounding_box()

    # run both rails across each row
    for y in (0.0, ROW1_Y, ROW2_Y):
        box(cell, "Metal2", 0, y, right, y + 0.6)
        box(cell, "Metal2", 0, y + 0.85, right, y + 1.35)

    # tie the upper rows along the left edge on Metal3
    box(cell, "Metal3", 0.1, ROW1_Y, 0.4, BIAS_Y + 0.6)
    box(cell, "Metal3", 0.8, ROW1_Y + 0.85, 1.1, BIAS_Y + 1.35)
    for y in (ROW1_Y, ROW2_Y, BIAS_Y):
        via(cell, "Via2", 0.25, y + 0.3)
        via(cell, "Via2", 0.95, y + 1.1)

    # tie the krum row beside krum, because its ibias lands at the left edge
    box(cell, "Metal3", TIE_X, 0.0, TIE_X + 0.3, ROW1_Y + 0.6)
    box(cell, "Metal3", TIE_X + 0.7, 0.85, TIE_X + 1.0, ROW1_Y + 1.35)
    for y in (0.0, ROW1_Y):
        via(cell, "Via2", TIE_X + 0.15, y + 0.3)
        via(cell, "Via2", TIE_X + 0.85, y + 1.1)


def bias_left(channel):
    """Bias currents from the left edge of bias down lanes over comp."""
    cell = channel.cell
    for net in ("ib_csa", "ib_comp", "ib_fol"):
        lane = LEFT_X[net]
        x, y = channel.pin("bias", net)
        segment(cell, "Metal2", x, y, lane + 0.15, y)
        stack(cell, lane, y, "Metal2", "Metal4")

    # ib_csa into the top edge of csa, through the gap below bias
    x, y = channel.pin("bias", "ib_csa")
    target = channel.pin("csa", "ibias")
    gap_y = CSA_TOP + 0.44
    path(cell, "Metal4", [(LEFT_X["ib_csa"], y), (LEFT_X["ib_csa"], gap_y), (target[0], gap_y)])
    stack(cell, target[0], gap_y, "Metal2", "Metal4", pads=())
    box(cell, "Metal3", target[0] - PAD / 2, gap_y - PAD / 2, target[0] + PAD / 2, gap_y + PAD / 2)
    box(cell, "Metal4", target[0] - PAD / 2, gap_y - PAD / 2, target[0] + PAD / 2, gap_y + PAD / 2)
    box(cell, "Metal2", target[0] - 0.1, target[1] - 0.15, target[0] + 0.1, gap_y + 0.15)

    # ib_comp onto the comp ibias strip, inside comp where Metal3 is free
    x, y = channel.pin("bias", "ib_comp")
    target = channel.pin("comp", "ibias")
    land_x = target[0] - 0.4
    path(cell, "Metal4", [(LEFT_X["ib_comp"], y), (LEFT_X["ib_comp"], target[1]), (land_x, target[1])])
    stack(cell, land_x, target[1], "Metal3", "Metal4")
    via(cell, "Via2", land_x, target[1])
    segment(cell, "Metal2", land_x - 0.2, target[1], target[0], target[1])

    # ib_fol down to the gap above krum, along it and up to the follower
    x, y = channel.pin("bias", "ib_fol")
    target = channel.pin("follower", "ibias")
    track_y = ROW1_Y - 0.5
    drop_x = target[0] - 0.6
    path(cell, "Metal4", [(LEFT_X["ib_fol"], y), (LEFT_X["ib_fol"], track_y), (drop_x, track_y)])
    stack(cell, drop_x, track_y, "Metal3", "Metal4")
    segment(cell, "Metal3", drop_x, track_y, drop_x, target[1])
    stack(cell, drop_x, target[1], "Metal2", "Metal3", pads=())
    box(cell, "Metal3", drop_x - 0.1, target[1] - 0.15, drop_x + 0.1, target[1] + 0.15)
    segment(cell, "Metal2", drop_x - 0.15, target[1], target[0], target[1])


def bias_right(channel):
    """Cascode, knee and vbp biases down the lanes right of csa."""
    cell = channel.cell

    # vcasn straight down its lane
    x, y = channel.pin("bias", "vcasn")
    lane = RIGHT_X["vcasn"]
    stack(cell, lane, y, "Metal2", "Metal4")
    target = channel.pin("csa", "vcasn")
    segment(cell, "Metal4", lane, y, lane, target[1])
    side(channel, "vcasn", lane)

    # vknee from beside the bias Metal3 column, then along the agfb row on Metal5; on
    # Metal4 beside the out lane it took 6.3 fF from out, which pulled Cadd into the
    # feedback of small charges through the filtered knee level
    x, y = channel.pin("bias", "vknee")
    tap_x = RIGHT_X["out"] + 0.05
    lane = RIGHT_X["vknee"]
    stack(cell, tap_x, y, "Metal2", "Metal5")
    target = channel.pin("agfb", "vknee")
    track_y = ROW1_Y + 1.9
    path(cell, "Metal5", [(tap_x, y), (lane, y), (lane, track_y), (VKNEE_X, track_y), (VKNEE_X, target[1])])
    stack(cell, VKNEE_X, target[1], "Metal2", "Metal5")
    box(cell, "Metal5", VKNEE_X - PAD / 2, track_y - WIRE / 2, VKNEE_X + PAD / 2, target[1] + PAD / 2)
    segment(cell, "Metal2", VKNEE_X - 0.15, target[1], target[0], target[1])

    # vcasp from its bias column, along the gap below bias
    x, y = channel.pin("bias", "vcasp")
    column_x, column_y = 25.03, BIAS_Y + 13.8
    gap_y = CSA_TOP + 1.14
    lane = RIGHT_X["vcasp"]

    # land on the bias column itself, because a wider Metal3 pad there leaves a notch
    stack(cell, column_x, column_y, "Metal3", "Metal4", pads=())
    box(cell, "Metal4", column_x - PAD / 2, column_y - PAD / 2, column_x + PAD / 2, column_y + PAD / 2)
    segment(cell, "Metal4", column_x, column_y, column_x, gap_y)
    stack(cell, column_x, gap_y, "Metal3", "Metal4")
    segment(cell, "Metal3", column_x, gap_y, lane, gap_y)
    stack(cell, lane, gap_y, "Metal3", "Metal4")
    target = channel.pin("csa", "vcasp")
    segment(cell, "Metal4", lane, gap_y, lane, target[1])
    side(channel, "vcasp", lane)

    # vbp to csa on the way down, then along the row gap to agfb
    x, y = channel.pin("bias", "vbp")
    lane = RIGHT_X["vbp"]
    stack(cell, lane, y, "Metal2", "Metal4")
    track_y = ROW1_Y + 11.6
    segment(cell, "Metal4", lane, y, lane, track_y)
    side(channel, "vbp", lane)
    stack(cell, lane, track_y, "Metal3", "Metal4")
    segment(cell, "Metal3", lane, track_y, VBP_X, track_y)
    stack(cell, VBP_X, track_y, "Metal3", "Metal4")
    target = channel.pin("agfb", "vbp")
    segment(cell, "Metal4", VBP_X, track_y, VBP_X, target[1])
    stack(cell, VBP_X, target[1], "Metal2", "Metal4")
    segment(cell, "Metal2", VBP_X - 0.15, target[1], target[0], target[1])


def side(channel, net, lane):
    """Join a lane right of csa to a csa side port on Metal3 and Metal2."""
    cell = channel.cell
    x, y = channel.pin("csa", net)
    join_x = RIGHT_X["vcasn"]
    stack(cell, lane, y, "Metal3", "Metal4", pads=())
    box(cell, "Metal4", lane - 0.1, y - 0.15, lane + 0.1, y + 0.15)
    box(cell, "Metal3", join_x - 0.25, y - 0.1, max(lane + 0.15, join_x + 0.6), y + 0.1)
    via(cell, "Via2", join_x, y)
    box(cell, "Metal2", x, y - 0.1, join_x + 0.15, y + 0.1)


def signal(channel):
    """Charge input, CSA output and the follower output."""
    cell = channel.cell

    # in: a Metal3 spine from agfb up to the csa feedback port, with Cinj below
    agfb_in = channel.pin("agfb", "in")
    csa_in = channel.pin("csa", "in")
    csa_fb = channel.pin("csa", "fb")
    segment(cell, "Metal3", IN_X, agfb_in[1], IN_X, csa_fb[1])
    for x, y in (agfb_in, csa_in, csa_fb):
        segment(cell, "Metal3", IN_X, y, x, y)
    cinj_x, cinj_y = CINJ[0] + 4.2 - 0.4, agfb_in[1]
    stack(cell, cinj_x, cinj_y, "Metal3", "Metal5", pads=())
    box(cell, "Metal4", cinj_x - PAD / 2, cinj_y - PAD / 2, cinj_x + PAD / 2, cinj_y + PAD / 2)
    segment(cell, "Metal3", cinj_x - 0.15, cinj_y, IN_X, cinj_y)

    # out: from the csa side down the right lane, under agfb to its side and up to the follower
    x, y = channel.pin("csa", "out")
    lane = RIGHT_X["out"]
    track_y = ROW1_Y + 3.2
    segment(cell, "Metal2", x, y, lane + 0.15, y)
    stack(cell, lane, y, "Metal2", "Metal4")
    target = channel.pin("agfb", "out")
    path(cell, "Metal4", [(lane, y), (lane, track_y), (OUT_X, track_y), (OUT_X, target[1])])
    stack(cell, OUT_X, target[1], "Metal2", "Metal4")
    box(cell, "Metal2", OUT_X - 0.36, target[1] - 0.1, target[0], target[1] + 0.1)
    top = channel.pin("follower", "out")
    rise_y = ROW1_Y + 4.5
    segment(cell, "Metal4", top[0], track_y, top[0], rise_y)
    stack(cell, top[0], rise_y, "Metal3", "Metal4")
    via(cell, "Via2", top[0], rise_y)
    segment(cell, "Metal2", top[0], top[1], top[0], rise_y + 0.1)

    # sfo: from the follower top up to the row gap and along it to the spine, up to comp
    x, y = channel.pin("follower", "sfo")
    track_y = ROW1_Y + 12.8
    target = channel.pin("comp", "sfo")
    stack(cell, x, rise_y, "Metal3", "Metal4")
    via(cell, "Via2", x, rise_y)
    segment(cell, "Metal2", x, y, x, rise_y + 0.1)
    path(cell, "Metal4", [(x, rise_y), (x, track_y), (SFO_X, track_y), (SFO_X, target[1])])
    stack(cell, SFO_X, target[1], "Metal2", "Metal4")
    segment(cell, "Metal2", SFO_X + 0.15, target[1], target[0], target[1])


def krum(channel):
    """Krummenacher input, output sense, bias current and range."""
    cell = channel.cell

    # in: from the top of krum up under Cinj to its bottom plate stack
    x, y = channel.pin("krum", "in")
    cinj_x, cinj_y = CINJ[0] + 4.2 - 0.4, channel.pin("agfb", "in")[1]
    path(cell, "Metal3", [(x, y), (x, cinj_y), (cinj_x, cinj_y)])

    # sfo: down from the follower stack past the follower to the krum side
    x, y = channel.pin("krum", "sfo")
    follower_x = channel.pin("follower", "sfo")[0]
    land_x = x + 0.52
    path(cell, "Metal3", [(follower_x, ROW1_Y + 4.5), (follower_x, y), (land_x, y)])
    stack(cell, land_x, y, "Metal2", "Metal3")
    segment(cell, "Metal2", x, y, land_x + 0.15, y)

    # ibias: from the right edge of bias down the pixel edge and across krum on Metal5
    x, y = channel.pin("bias", "ib_krum")
    target = channel.pin("krum", "ibias")
    start_x = 49.5
    land_x = 0.6
    stack(cell, start_x, y, "Metal2", "Metal5")
    path(cell, "Metal5", [(start_x, y), (start_x, target[1]), (land_x, target[1])])
    stack(cell, land_x, target[1], "Metal2", "Metal5")
    segment(cell, "Metal2", land_x - 0.15, target[1], target[0], target[1])

    # range: a channel port at the krum edge
    x, y = channel.pin("krum", "range")
    box(cell, "Metal2", x - 0.1, y - 0.1, x + 0.3, y + 0.1)
    port(cell, "range", "Metal2", x, y)


def threshold(channel):
    """DAC bias, reference, range, threshold and baseline."""
    cell = channel.cell
    _, _, width, _, _ = channel.frames["tdac"]
    right = TDAC_X + width

    # rails of the DAC row, tied to the bias rails through a Metal3 column that bias leaves free
    box(cell, "Metal2", right - 1.0, TDAC_Y, TDAC_TIE_X + 1.5, TDAC_Y + 0.6)
    box(cell, "Metal2", right - 1.0, TDAC_Y + 0.85, TDAC_TIE_X + 1.5, TDAC_Y + 1.35)
    box(cell, "Metal3", TDAC_TIE_X - 0.15, BIAS_Y + 0.15, TDAC_TIE_X + 0.15, TDAC_Y + 0.45)
    box(cell, "Metal3", TDAC_TIE_X + 1.05, BIAS_Y + 0.95, TDAC_TIE_X + 1.35, TDAC_Y + 1.25)
    for y in (BIAS_Y, TDAC_Y):
        via(cell, "Via2", TDAC_TIE_X, y + 0.3)
        via(cell, "Via2", TDAC_TIE_X + 1.2, y + 1.1)

    # ib_tdac up the left edge on Metal4, clear of the bias strip that starts at 0.76 um
    x, y = channel.pin("bias", "ib_tdac")
    target = channel.pin("tdac", "ibias")
    segment(cell, "Metal2", x, y, EDGE_M4_X, y)
    small_stack(cell, EDGE_M4_X, y, "Metal2", "Metal4")
    path(cell, "Metal4", [(EDGE_M4_X, y), (EDGE_M4_X, target[1]), (DROP_X, target[1])])
    small_stack(cell, DROP_X, target[1], "Metal2", "Metal4")
    segment(cell, "Metal2", DROP_X, target[1], target[0], target[1])

    # vref up the left edge on Metal3
    x, y = channel.pin("bias", "vref")
    target = channel.pin("tdac", "vref")
    segment(cell, "Metal2", x, y, EDGE_M3_X, y)
    small_stack(cell, EDGE_M3_X, y, "Metal2", "Metal3")
    segment(cell, "Metal3", EDGE_M3_X, y, EDGE_M3_X, target[1])
    small_stack(cell, EDGE_M3_X, target[1], "Metal2", "Metal3")
    segment(cell, "Metal2", EDGE_M3_X, target[1], target[0], target[1])

    # range from the krum edge up the left edge on Metal5
    start = channel.pin("krum", "range")
    target = channel.pin("tdac", "range")
    segment(cell, "Metal2", EDGE_M5_X, start[1], start[0], start[1])
    small_stack(cell, EDGE_M5_X, start[1], "Metal2", "Metal5")
    segment(cell, "Metal5", EDGE_M5_X, start[1], EDGE_M5_X, target[1])
    small_stack(cell, EDGE_M5_X, target[1], "Metal2", "Metal5", wide=True)
    segment(cell, "Metal2", EDGE_M5_X, target[1], target[0], target[1])

    # thr over the DAC and bias on Metal5, down to the comp port
    x, y = channel.pin("tdac", "thr")
    target = channel.pin("comp", "thr")
    land_x = target[0] - 0.4
    segment(cell, "Metal2", DROP_X, y, x, y)
    small_stack(cell, DROP_X, y, "Metal2", "Metal5")
    path(cell, "Metal5", [(DROP_X, y), (THR_X, y), (THR_X, target[1]), (land_x, target[1])])
    small_stack(cell, land_x, target[1], "Metal2", "Metal5")
    segment(cell, "Metal2", land_x, target[1], target[0], target[1])

    # bl over the top of the DAC, down the right edge on Metal5 and into the krum side
    x, y = channel.pin("tdac", "bl")
    target = channel.pin("krum", "bl")
    top_y = TDAC_Y + 24.3 + 0.5
    land_x = target[0] + 0.52
    segment(cell, "Metal2", x, y, x, top_y)
    small_stack(cell, x, top_y, "Metal2", "Metal5")
    path(cell, "Metal5", [(x, top_y), (BL_X, top_y), (BL_X, target[1])])
    small_stack(cell, BL_X, target[1], "Metal4", "Metal5", wide=True)
    segment(cell, "Metal4", BL_X, target[1], land_x, target[1])
    small_stack(cell, land_x, target[1], "Metal2", "Metal4")
    segment(cell, "Metal2", target[0], target[1], land_x, target[1])

    # trim lines out to the left edge, far from in and out
    for net in ("trim0", "trim1", "trim2", "trim3"):
        x, y = channel.pin("tdac", net)
        segment(cell, "Metal2", 0.1, y, x, y)
        port(cell, net, "Metal2", 0.1, y)


def small_stack(cell, x, y, low, high, wide=False):
    """Vias from one metal up to another with narrow pads, for lanes that run closer than a
    full pad allows. Above Metal2 a pad is 0.29 um by 0.52 um, upright unless wide, to meet
    the minimum area of 0.144 um2."""
    first, last = METALS.index(low), METALS.index(high)
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        via(cell, VIAS[(lower, upper)], x, y)
    for metal in METALS[first:last + 1]:
        across, along = (SMALL_PAD, SMALL_PAD) if metal == "Metal2" else (SMALL_PAD, LONG_PAD)
        if wide:
            across, along = along, across
        box(cell, metal, x - across / 2, y - along / 2, x + across / 2, y + along / 2)


def injection(channel, cmim):
    """Cinj below comp, bottom plate on in, top plate labelled inj."""
    channel.cell.add(gdstk.Reference(cmim, CINJ))
    x0, y0, x1, y1 = extent(cmim, "TopMetal1")
    port(channel.cell, "inj", "TopMetal1", CINJ[0] + (x0 + x1) / 2, CINJ[1] + (y0 + y1) / 2)


def ports(channel):
    cell = channel.cell
    port(cell, "vss", "Metal2", 0.2, 0.3)
    port(cell, "vdd", "Metal2", 0.2, 1.1)
    port(cell, "in", "Metal3", IN_X, ROW1_Y + 20.0)
    iref = channel.pin("bias", "iref")
    box(cell, "Metal2", iref[0] - 0.1, iref[1] - 0.1, iref[0] + 0.3, iref[1] + 0.1)
    port(cell, "iref", "Metal2", *iref)
    hit = channel.pin("comp", "hit")
    box(cell, "Metal2", hit[0] - 0.1, hit[1] - 0.1, hit[0] + 0.3, hit[1] + 0.1)
    port(cell, "hit", "Metal2", *hit)


def main():
    print("channel: reading the leaves")
    channel = Channel()
    for name, (x, y, mirror) in PLACES.items():
        channel.place(name, x, y, mirror)

    # draw Cinj from the kit's cmim PCell
    cmim = kit_cells({"channel_cinj": ("cmim", {"w": "3.6u", "l": "3.6u"})})["channel_cinj"]
    injection(channel, cmim)

    supplies(channel)
    bias_left(channel)
    bias_right(channel)
    signal(channel)
    krum(channel)
    threshold(channel)
    ports(channel)
    channel.write()


if __name__ == "__main__":
    main()

# Kit devices and drawing helpers

import os
import sys
import tempfile
from pathlib import Path

import gdstk

TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
ROOT = Path(__file__).resolve().parent.parent

LAYER = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# pad sides for the minimum areas of Metal1 (0.09 um2) and Metal2 to Metal5 (0.144 um2)
M1_PAD = 0.30
MN_PAD = 0.40


def kit_cells(devices):
    """Make {cell name: (pcell, parameters)} from the kit's SG13_dev PCells as gdstk cells."""
    os.environ.setdefault("KLAYOUT_PATH", str(TECH))
    python = TECH / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name("SG13_dev")
    layout = db.Layout()
    layout.dbu = 0.001
    holder = layout.create_cell("kit_holder")

    # make the variants one at a time
    # Each is copied into a static cell under one holder, because a GDS written
    # from the variants themselves kept only one of them.
    for name, (pcell, parameters) in devices.items():
        variant = layout.add_pcell_variant(library, library.layout().pcell_id(pcell), parameters)
        static = layout.create_cell(name)
        static.copy_tree(layout.cell(variant))
        holder.insert(db.CellInstArray(static.cell_index(), db.Trans()))

    # hand the holder to gdstk through a scratch GDS
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "kit.gds"
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(holder.cell_index())
        layout.write(str(path), options)
        cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}

    missing = [name for name in devices if name not in cells]
    if missing:
        raise RuntimeError(f"PCells not written: {', '.join(missing)}")
    return {name: cells[name] for name in devices}


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, corners in any order."""
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def pad(cell, layer, x, y, width, height=None):
    """A rectangle centred on (x, y)."""
    height = width if height is None else height
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def pads(cell, x, y, layers, side=MN_PAD):
    """Square pads on each named layer, so that a via stack's small inner plates meet the minimum area."""
    for layer in layers:
        pad(cell, layer, x, y, side)


def place(cell, device, x, y, rotation=0, mirror=False):
    """Place a device cell with its origin at (x, y)."""
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=mirror))


def port(cell, name, layer, x, y):
    """A port label on the text purpose of a metal, over drawn metal of that layer."""
    number, _ = LAYER[layer]
    cell.add(gdstk.Label(name, (x, y), layer=number, texttype=25))


def write(cell, devices, name):
    """Write the block with its device cells to build/gds/NAME.gds and say so."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    target = ROOT / "build" / "gds" / f"{name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))
    width, height = (cell.bounding_box()[1][0] - cell.bounding_box()[0][0],
                     cell.bounding_box()[1][1] - cell.bounding_box()[0][1])
    print(f"wrote {target.relative_to(ROOT)}: {name}, {width:.2f} x {height:.2f} um, "
          f"{width * height:.1f} um2, {len(devices)} kit cells")
    return target


# contact pitch, wide enough for the spacing inside large contact arrays
CONT_PITCH = 0.36


def contacts(cell, x0, y0, x1, y1):
    """Fill a box with contacts 0.07 um inside its edges, centred on it."""
    size = 0.16
    columns = max(1, int((x1 - x0 - 0.14 - size) / CONT_PITCH + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 0.14 - size) / CONT_PITCH + 1e-6) + 1)
    left = (x0 + x1) / 2 - ((columns - 1) * CONT_PITCH + size) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * CONT_PITCH + size) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * CONT_PITCH
            y = bottom + row * CONT_PITCH
            box(cell, "Cont", x, y, x + size, y + size)


def tap(cell, kind, x0, y0, x1, y1, well=True):
    """A tap drawn by hand: Activ, contacts and Metal1, in pSD for the substrate ("p")
    or in an n-well for a well tap ("n"; well=False where a larger well is drawn around it)."""
    box(cell, "Activ", x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)
    box(cell, "Metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    if kind == "p":
        # grow pSD to its minimum width of 0.31 um and area of 0.25 um2
        grow_x = max(0.03, (0.5 - (x1 - x0)) / 2)
        grow_y = max(0.03, (0.5 - (y1 - y0)) / 2)
        box(cell, "pSD", x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)
    elif well:
        box(cell, "NWell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


def extent(device, layer):
    """Bounding box (x0, y0, x1, y1) of a device cell's shapes on one named layer."""
    number, datatype = LAYER[layer]
    boxes = [polygon.bounding_box() for polygon in device.get_polygons(depth=None, layer=number, datatype=datatype)]
    if not boxes:
        raise RuntimeError(f"{device.name} has nothing on {layer}")
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))

# Layout

Each leaf block is drawn by its own gdstk script in this folder, placed and wired
by hand. The devices are the kit's SG13_dev PCells (nmos, pmos, cmim, ntap1,
ptap1, via_stack), made through KLayout's Python module by `kit.py` and handed
to gdstk as static cells. `make layout` runs every script and writes
`build/gds/CELL.gds`; each script prints the size of the cell it wrote.

You check the drawn cells with

    signoff extract signoff/channel_layout.toml follower
    signoff run signoff/channel_layout.toml --only drc,lvs,pex

The first runs the LVS match of one cell in a few seconds and writes its
extracted netlist to `build/extracted/`. The second runs the kit's KLayout DRC
deck, the LVS match and the capacitance extraction on every drawn cell.

## Floorplan rules

Every block carries both supplies along its bottom edge on Metal2, across its
full width: vss from y = 0 to 0.6 um over a substrate tap row, and vdd from
0.85 to 1.35 um. Neighbouring blocks placed at the same height have their rails
on one line, and a vertical Metal3 path can drop onto either rail anywhere. A
block keeps no margin at its sides, so the spacing rules between neighbours are
the top cell's to meet. Signal ports end on Metal2 (Metal3 for `in`) at a block
edge, so that a straight path from outside reaches them. Inside a block the
wiring is on Metal1 and Metal2, and `agfb` also uses Metal3 to TopMetal1 for
Cadd and its two via stacks.

## Cells

| cell | size | area | devices |
|---|---|---|---|
| `follower` | 5.00 x 3.95 um | 19.8 um2 | source follower 2u/1u, sink mirror 0.25u/2u and 1u/2u |
| `agfb` | 9.80 x 13.01 um | 127.5 um2 | current source 10u/4u in four fingers, knee follower pair 4u/0.3u, Cadd 80 fF |

The sink mirror of `follower` is set by width with one finger each, so its two
devices are placed one above the other with one poly gate between them. Its
offset moves only the DC level of `sfo`, which the Krummenacher loop removes.

In `agfb` the two knee followers share one row of four 2 um fingers in the order
out, vknee, vknee, out, so the pair is common-centroid and each device has one
finger in each current direction. The row sits in its own n-well on x, with its
tap on the left. The current source is drawn as two rows of two 2.5 um fingers
whose gates merge between the rows, in an n-well on vdd with its tap below the
right source column. Cadd lies above the devices on Metal5 (bottom plate, `in`)
and TopMetal1 (top plate, x).

## Ports

Positions are the label points in the cell's own coordinates.

| cell | port | layer | edge | position (um) |
|---|---|---|---|---|
| `follower` | vss | Metal2 | bottom rail | y 0 to 0.6 |
| `follower` | vdd | Metal2 | bottom rail | y 0.85 to 1.35 |
| `follower` | ibias | Metal2 | left | (0.1, 1.8) |
| `follower` | sfo | Metal2 | top | (3.1, 3.85) |
| `follower` | out | Metal2 | top | (4.14, 3.85) |
| `agfb` | vss | Metal2 | bottom rail | y 0 to 0.6 |
| `agfb` | vdd | Metal2 | bottom rail | y 0.85 to 1.35 |
| `agfb` | out | Metal2 | left | (0.1, 1.725) |
| `agfb` | vknee | Metal2 | left | (0.1, 2.275) |
| `agfb` | vbp | Metal2 | left | (0.1, 7.01) |
| `agfb` | in | Metal3 | left | (0.1, 10.0) |

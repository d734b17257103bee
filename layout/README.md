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
the top cell's to meet. Signal ports end on Metal2 (Metal3 for `in` and `fb`) at a
block edge, so that a straight path from outside reaches them. Inside a block the
wiring is on Metal1 and Metal2. `agfb` and `csa` also use Metal3 to TopMetal1 for
their MIM capacitors and via stacks, and `csa` and `bias` run a few long nets on
Metal3. `tdac` runs its array columns on Metal3 and one net (the coarse-range tap)
on Metal4.

## Cells

| cell | size | area | devices |
|---|---|---|---|
| `follower` | 5.00 x 3.95 um | 19.8 um2 | source follower 2u/1u, sink mirror 0.25u/2u and 1u/2u |
| `agfb` | 9.80 x 13.01 um | 127.5 um2 | current source 10u/4u in four fingers, knee follower pair 4u/0.3u, Cadd 80 fF |
| `csa` | 22.30 x 18.70 um | 417.0 um2 | input device 10u/0.4u in a vdd tap ring and a substrate ring, sink 4.8u/2u and its diode, cascodes 8u/0.5u, load 10u/4u, sink gate filter, Cf 4 fF and Cc 32 fF |
| `bias` | 49.10 x 44.34 um | 2176.8 um2 | iref diode and eight copies, twenty filter devices 0.15u/20u, seven gate capacitors 5u/6u, level and cascode diodes |
| `tdac` | 28.80 x 24.30 um | 699.8 um2 | unit array of 42 fingers 1u/2u with ten dummies, seven cascodes, PMOS mirror rows, four bit slices, 29 rhigh strips 0.5u/3.78u, replica and ibias devices, Cthr 100 fF above |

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

In `csa` the input device is one row of four 2.5 um fingers, its gates joined below
the row and its drains above it. An n+ tap ring on vdd closes its well, and a
substrate tap ring surrounds that. The two 5u/10u gate capacitors of the sink filter
lie side by side above the rails and are contacted along their top edge, just below
the NMOS row. Each 0.15u/2u filter device stands upright in its own well with the tap
at its upper end. Cf and Cc lie above the load, and out joins their
top plates on TopMetal1. The out lead crosses the Metal5 margin of Cf, so the
extraction shows about 0.18 fF from fb to out beside the 4 fF of Cf.

In `bias` the iref diode and seven of its copies form one row on vdd with the diode
near the middle and every source on the left, and their gates are joined on
Metal2 below the row. The Krummenacher copy and the vcasp diode form a second row in
the same well. The gate capacitors are turned so that each pair shares one column of
gate contacts. Every filter device has a well of its own, because each well sits on
the upper node of its device, so the twenty wells stand in two columns 1.8 um apart
(NW.b1). A well is tapped at both ends, because a single tap leaves the far end of
the 20.74 um diffusion more than 20 um from a tie (LU.a). The level diodes lie in the
gaps between the wells, and the nets that leave the columns run on Metal3 in the gap
between them.

In `tdac` every matched NMOS is a 1u/2u finger of one unit array: xm1 (six
fingers), xm2 (twelve, split into two rows of six above and below xm1) and the DAC
bits and I0. The array has five rows, the second row of each pair mirrored so that
the two share one gate bar, and a dummy finger at each row end. The dummies of a
pair line up and get a bar of their own, tied to vss, so lvs drops them. Each row
carries two Metal2 tracks over its fingers, sources on the lower and drains on the
upper, and Metal3 columns take each net to its cascode in the row above. Rref (18
strips) and Rth (9 strips) are one row of rhigh strips of the same width and length,
side by side with a dummy strip at each end, linked in series on their heads.
Rth's tap for the coarse range reaches the range switch on Metal4. Each trim bit has
a slice of its own above its bit cascode: the two switches share the bit node, and
the inverter and buffer are an NMOS pair and a PMOS pair whose gates are joined
between the rows. Cthr lies over the unit array, with thr on TopMetal1.

The cell is about 2.8 times its planned 250 um2. Most of it is the unit array
(84 um2 of gate in 42 matched fingers with dummies) and the 27 resistor strips,
which the matching of Iref x Rth needs.

A gate of 60 um is longer than the pixel and the DRC deck refuses bent gates (Gat.f),
so each of the three 0.15u/60u diodes of `bias` is drawn as three 0.15u/20u segments
in series with one gate net. The schematic still holds them as single devices, so the
lvs of `bias` fails until the schematic is split in the same way.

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
| `csa` | vss | Metal2 | bottom rail | y 0 to 0.6 |
| `csa` | vdd | Metal2 | bottom rail | y 0.85 to 1.35 |
| `csa` | in | Metal3 | left | (0.1, 8.635) |
| `csa` | fb | Metal3 | left | (0.1, 15.6) |
| `csa` | vcasn | Metal2 | right | (22.2, 7.1) |
| `csa` | vcasp | Metal2 | right | (22.2, 7.535) |
| `csa` | out | Metal2 | right | (22.2, 8.9) |
| `csa` | vbp | Metal2 | right | (22.2, 17.565) |
| `csa` | ibias | Metal2 | top | (0.75, 18.6) |
| `bias` | vss | Metal2 | bottom rail | y 0 to 0.6 |
| `bias` | vdd | Metal2 | bottom rail | y 0.85 to 1.35 |
| `bias` | iref | Metal2 | left | (0.1, 1.75) |
| `bias` | ib_tdac | Metal2 | left | (0.1, 3.6) |
| `bias` | ib_comp | Metal2 | left | (0.1, 4.05) |
| `bias` | ib_fol | Metal2 | left | (0.1, 4.5) |
| `bias` | ib_csa | Metal2 | left | (0.1, 4.95) |
| `bias` | ib_krum | Metal2 | left | (0.1, 6.1) |
| `bias` | vref | Metal2 | left | (0.1, 18.15) |
| `bias` | vcasn | Metal2 | right | (49.0, 4.5) |
| `bias` | vcasp | Metal2 | right | (49.0, 5.55) |
| `bias` | vknee | Metal2 | right | (49.0, 17.65) |
| `bias` | vbp | Metal2 | right | (49.0, 18.15) |
| `tdac` | vss | Metal2 | bottom rail | y 0 to 0.6 |
| `tdac` | vdd | Metal2 | bottom rail | y 0.85 to 1.35 |
| `tdac` | thr | Metal2 | right | (28.7, 12.85) |
| `tdac` | trim3 | Metal2 | right | (28.7, 15.0) |
| `tdac` | trim2 | Metal2 | right | (28.7, 15.45) |
| `tdac` | trim1 | Metal2 | right | (28.7, 15.9) |
| `tdac` | trim0 | Metal2 | right | (28.7, 16.35) |
| `tdac` | ibias | Metal2 | right | (28.7, 20.0) |
| `tdac` | vref | Metal2 | right | (28.7, 21.25) |
| `tdac` | range | Metal2 | right | (28.7, 21.9) |
| `tdac` | bl | Metal2 | top | (13.47, 24.2) |

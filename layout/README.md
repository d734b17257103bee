# Layout

Each leaf block is drawn by its own gdstk script in this folder, placed and wired
by hand. The devices are the kit's SG13_dev PCells (nmos, pmos, cmim, ntap1,
ptap1, via_stack), made through KLayout's Python module by `kit.py` and handed
to gdstk as static cells. `make layout` runs every leaf script and then
`channel.py`, which reads the leaf GDS files, so it must run last. Each script
writes `build/gds/CELL.gds` and prints the size of the cell it wrote.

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
their MIM capacitors and via stacks, `csa` runs a few long nets on Metal3, and `bias`
runs its long nets on Metal3 and vbp on Metal4.
`tdac` runs its array columns on Metal3 and the coarse-range tap on Metal4.

## Cells

| cell | size | area | devices |
|---|---|---|---|
| `follower` | 5.00 x 3.95 um | 19.8 um2 | source follower 2u/1u, sink mirror 0.25u/2u and 1u/2u |
| `agfb` | 9.80 x 13.01 um | 127.5 um2 | current source 10u/4u in four fingers, knee follower pair 4u/0.3u, Cadd 56 fF |
| `csa` | 22.30 x 18.70 um | 417.0 um2 | input device 10u/0.4u in a vdd tap ring and a substrate ring, sink 4.8u/2u and its diode, cascodes 8u/0.5u, load 10u/4u, sink gate filter, Cf 3.6 fF and Cc 22 fF |
| `bias` | 50.00 x 15.29 um | 764.5 um2 | iref diode and eight copies, twenty filter devices 0.15u/20u in three wells, seven gate capacitors 5u/6u, level diodes as 20u segments, vcasp diode |
| `comp` | 21.40 x 16.75 um | 358.5 um2 | input pair 12u/1u in one row of six fingers A B B A A B, sinks and references as 0.25u/16u stripes under one gate sheet with the sinks interleaved, mirror array of 0.5u/2u fingers on vdd, diode loads 0.5u/4u each in its own well |
| `krum` | 34.58 x 25.59 um | 884.9 um2 | unit mirror of forty 0.4u/10u fingers in upright columns, interleaved with the tail finger in the middle and an ibias dummy at each end, pair 2u/8u, hold capacitor of six 5u/10u PMOS in one well on vss, range switches and inverter, PMOS mirror 1u/10u |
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
and TopMetal1 (top plate, x). The TopMetal1 strip from the x stack runs 1.64 um into the
top plate, because a shorter overlap leaves the plate's corner too close to the inner
corner of the joint (TM1.a).

In `csa` the input device is one row of four 2.5 um fingers, its gates joined below
the row and its drains above it. An n+ tap ring on vdd closes its well, and a
substrate tap ring surrounds that. The two 5u/10u gate capacitors of the sink filter
lie side by side above the rails and are contacted along their top edge, just below
the NMOS row. Each 0.15u/2u filter device stands upright in its own well with the tap
at its upper end. Cf and Cc lie above the load, with their top plates level, and out
joins them on TopMetal1. Both TopMetal1 joints are flush with a plate edge (the strip
from Cf along the top edge of Cc, the strip from the out stack along its right edge),
and the script takes the plate edges from the PCells, so a new capacitor size keeps
them flush. The via to the Cc bottom plate must lie inside its Metal5, or it leaves a
Metal5 island that fails M5.d and lvs. The out lead crosses the Metal5 margin of Cf,
so the extraction shows about 0.18 fF from fb to out beside the 3.6 fF of Cf.

In `bias` the devices form three bands above the rails, and the NMOS level diodes fill
the gaps between them. Wells of different nets must stand 1.8 um apart (NW.b1), and a
row of 0.15 um diodes fits in exactly that gap.

- The lowest band holds the capacitors and the mirrors. The iref diode and its six L = 4
  copies stand as strips under one gate in a vdd well at the left edge, drains on the
  left edge and sources joined to the well tap on the right. The vref and vknee
  capacitors are one four-finger device in a well on vss, and the vbp capacitors a
  two-finger device in a well on vbp, with their gates dropped straight onto the vdd rail.
- The middle band holds the vref and vknee filter chains side by side.
- The top band holds the vbp chain on the left. On the right, the vcasp diode and the
  vcasn source share a row and a vdd tap, the Krummenacher source stands above the
  vcasn source, and the 12 um knee diode lies beside it outside the well.
- cnd and refdio lie between the lowest and the middle band, cpn and the vcasn
  capacitor (four 1.25 um fingers) between the middle and the top band.

Each filter chain is one well on its diode node, tapped at both ends because a tap at
one end leaves the far end of a 20 um strip more than 20 um from a tie (LU.a). Its
resistors are 0.15 um strips on a 0.36 um pitch under one gate rectangle, joined at
alternate ends by diffusion, so each device keeps a straight gate (Gat.f) and the inner
nodes need no contact. The 60u level diodes are drawn the same way as three 20u
segments. The end contacts of a chain sit beside its strips, beyond the turns of the
neighbouring strips, so they widen the chain sideways only.

The vss capacitor well reaches down under the vss rail, where an n+ row under the rail
ties it. The substrate tap of the rail is broken there, and every NMOS diode stays
within 20 um of the remaining taps (LU.b). vss reaches the diodes and the chain gates on
two Metal3 spines (x = 23.0 and 47.6 um), vdd reaches the top band on Metal3 at
x = 41.98 um, and vbp runs from its chain to its capacitors on Metal4 along the top.

Wells reach the left, right and top edges of `bias`. In a pixel array the top cell must
keep NW.b1 and NW.f to the neighbouring pixels, because the block uses the full pitch.
For the same reason its side ports lie on the pixel boundary, and the top cell reaches
them from below on Metal4, which the block leaves free except for the vbp run at
y = 14.83 um.

## Channel

`channel.py` places the drawn leaves as references, draws Cinj from the cmim PCell
and wires every net with hand-placed paths and vias. The leaves stand in five rows,
with bias and the DAC at the top and each row's rails on one line.

| leaf | origin (um) | orientation |
|---|---|---|
| `krum` | (1.20, 0.00) | as drawn |
| `agfb` | (24.30, 25.40) | as drawn |
| `follower` | (35.90, 25.40) | as drawn |
| Cinj (cmim 3.6u x 3.6u) | (16.80, 34.90) | as drawn |
| `comp` | (0.00, 38.90) | mirrored left to right, ports on the right edge |
| `csa` | (24.30, 38.90) | as drawn |
| `bias` | (0.00, 59.30) | as drawn |
| `tdac` | (2.00, 75.39) | mirrored left to right, ports on the left edge |

The cell is 50.00 x 100.45 um, so it is twice the 50 um pixel height. The gap of
1.7 um between csa and bias keeps NW.b1 between the filter wells 0.1 um below the
top edge of csa and the bias wells at its bottom edge.

`tdac` sits on top of bias, mirrored so that its ports face the left pixel edge.
Its rails tie to the bias rails through two Metal3 columns at x = 35.0 and 36.2 um,
where bias has no Metal3. Lanes of their own run along the left edge: vref on Metal3
(x = 0.3 um), ib_tdac on Metal4 (x = 0.35 um, clear of the bias Metal4 strip that
starts at 0.76 um) and range on Metal5 (x = 0.5 um) from the krum edge. Their via
stacks have pads of 0.29 x 0.52 um, because full pads do not fit beside the bias
Metal3 and a square narrow pad fails the minimum area. thr runs on Metal5 over the DAC
and bias (x = 19.5 um) down to the comp port, and bl leaves the top edge of the DAC
and runs on Metal5 down the right edge (x = 48.9 um) to the krum side. The trim lines
are ports on the left edge, far from in and out.

Wiring runs in lanes. Vertical lanes are on Metal4, and horizontal jogs that cross
another lane drop to Metal3.

- The 2.9 um spine between comp and csa carries in on Metal3 (x = 22.45 um), from the
  Cinj bottom plate and agfb up to the in and fb ports of csa, and sfo on Metal4
  (x = 21.8 um) up to comp.
- Five lanes right of csa bring vcasn, vknee and vbp down from the right edge of bias
  (vknee on Metal5, to keep it off the out lane),
  vcasp from its bias column at x = 25.03 um along the gap above csa, and out from
  csa down to the agfb row. Each joins its csa side port through a Metal3 strip and a
  Via2 at x = 46.95 um.
- The bias currents from the left edge of bias (ib_fol, ib_comp, ib_csa) drop on
  Metal4 lanes at x = 1.8, 3.2 and 3.9 um over comp, which has no Metal4. Their
  port strips are extended on Metal2 to reach the lanes.
- ib_krum runs on Metal5 from the right edge of bias down the pixel edge and across
  krum, which leaves Metal5 free, to a stack at the left edge of krum.
- krum's in port rises on Metal3 under Cinj, and sfo comes down past the follower to
  the right side of krum.

The supplies of the three upper rows are tied by two Metal3 strips along the left
edge (vss at x = 0.1 to 0.4 um, vdd at 0.8 to 1.1 um). The krum row is tied at
x = 42.0 um instead, because the ib_krum stack takes its left edge.

The channel ports are labelled in the top cell: vss and vdd on the bottom rails, in on
the spine, inj on the TopMetal1 plate of Cinj, iref and hit on the Metal2 strips where
those leaf ports meet the pixel edge, and range on the krum range port.

A via stack without a Metal2 pad lands on a 0.2 um strip that runs at least 0.15 um
past the via, because a square pad there comes within 0.21 um of the rails or of the
neighbouring port strips. Where a lane lands on an existing Metal3 column of bias, the
via sits on the column alone, because a wider pad over the end of the column leaves a
notch (M3.b).

In `tdac` every matched NMOS is a 1u/2u finger of one unit array: xm1 (six
fingers), xm2 (twelve, split into two rows of six above and below xm1) and the DAC
bits and I0. The array has five rows, the second row of each pair mirrored so that
the two share one gate bar, and a dummy finger at each row end. The dummies of a
pair line up and get a bar of their own, tied to vss, so lvs drops them. Each row
carries two Metal2 tracks over its fingers, sources on the lower and drains on the
upper, and Metal3 columns take each net to its cascode in the row above. Rref (17
strips) and Rth (9 strips) are one row of rhigh strips of the same width and length,
side by side with a dummy strip at each end, linked in series on their heads; the
strip between the first dummy and Rref has both heads on vss, so the row keeps the
pitch it had with 18 strips of Rref.
Rth's tap for the coarse range reaches the range switch on Metal4. Each trim bit has
a slice of its own above its bit cascode: the two switches share the bit node, and
the inverter and buffer are an NMOS pair and a PMOS pair whose gates are joined
between the rows. Cthr lies over the unit array, with thr on TopMetal1.

The cell is about 2.8 times its planned 250 um2. Most of it is the unit array
(84 um2 of gate in 42 matched fingers with dummies) and the 27 resistor strips,
which the matching of Iref x Rth needs.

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
| `bias` | ib_csa | Metal2 | left | (0.1, 1.74) |
| `bias` | ib_fol | Metal2 | left | (0.1, 2.3) |
| `bias` | ib_comp | Metal2 | left | (0.1, 2.81) |
| `bias` | ib_tdac | Metal2 | left | (0.1, 3.32) |
| `bias` | iref | Metal2 | left | (0.1, 5.2) |
| `bias` | vref | Metal2 | left | (0.1, 11.03) |
| `bias` | vcasp | Metal2 | left | (0.1, 12.25) |
| `bias` | vbp | Metal2 | right | (49.9, 6.2) |
| `bias` | vknee | Metal2 | right | (49.9, 11.03) |
| `bias` | vcasn | Metal2 | right | (49.9, 11.615) |
| `bias` | ib_krum | Metal2 | right | (49.9, 14.705) |
| `comp` | vss | Metal2 | bottom rail | y 0 to 0.6 |
| `comp` | vdd | Metal2 | bottom rail | y 0.85 to 1.35 |
| `comp` | hit | Metal2 | right | (21.3, 2.8) |
| `comp` | ibias | Metal2 | left | (0.1, 9.65) |
| `comp` | thr | Metal2 | left | (0.1, 15.16) |
| `comp` | sfo | Metal2 | left | (0.1, 16.6) |
| `krum` | vss | Metal2 | bottom rail | y 0 to 0.6 |
| `krum` | vdd | Metal2 | bottom rail | y 0.85 to 1.35 |
| `krum` | ibias | Metal2 | left | (0.1, 11.525) |
| `krum` | range | Metal2 | left | (0.1, 23.65) |
| `krum` | sfo | Metal2 | right | (34.48, 9.55) |
| `krum` | bl | Metal2 | right | (34.48, 17.55) |
| `krum` | in | Metal3 | top | (16.33, 25.49) |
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

# gamutpixel

gamutpixel is the analog readout channel of one 50 um pixel of a monolithic
particle-tracking sensor, designed on IHP SG13G2 with the low-voltage MOS devices.
A charge-sensitive amplifier with adaptive-gain feedback integrates the detector
charge, a Krummenacher feedback discharges it at constant current, and a
continuous-time comparator turns the amplifier output into a digital pulse. The
leading edge of the pulse is the hit time, and its width, the time over threshold
(ToT), measures the charge from 1 ke to 100 ke in two ranges. A 4-bit
current-steering DAC trims each pixel's threshold to 900 e.

The channel is built at transistor level from the kit's devices (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim, rppd and rhigh) and simulated with ngspice. Six of its
seven blocks are drawn by gdstk scripts around the kit's PCells, pass the kit's
KLayout DRC and match their schematics in LVS, and the benches simulate their
Magic extractions. The threshold DAC and the top cell `channel` are not drawn yet.

## Block diagram

```
                iref (bench sinks 0.5 uA)        range           trim[3:0]
                      |                            |                 |
   +------------------+----------------------------+-----------------+--------+
   | bias: filtered mirrors, vbp, vcasn, vcasp, vref, vknee                   |
   +----+--------------+-------------+-----------------+-------------+--------+
        |              |             |                 |             |
  inj --||-- Cinj      |             |                 |             |
  in ---+----[csa]---- out ---[follower]--- sfo ---+--------->[comp]---> hit
  (Cdet |   (Cf 4 fF)   |                          |             ^ thr
  150 fF|               |                          |             |
  leak) +--Cadd--[agfb: x = min(out, vknee) + VSG] |          [tdac] replica of the
        |                                          |             |   follower on vref,
        +------------[krum]<------ sfo, bl --------+--- bl ------+   thr = bl - I x Rth
```

## Results

Figures from the run of `signoff run signoff/channel.toml` that `make test` made on
2026-12-20, on the schematic (no layout is extracted yet), at the corners tt (1.20 V, 27 C), ss_cold (ss, 1.14 V, 0 C) and
ff_hot (ff, 1.26 V, 70 C), with 0 and 200 pA of detector leakage where the row
asks for it. Each figure is the worst over the corners and leakages.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_typical | 0 errors | 0 | tt | met |
| function_corners | 0 errors | 0 | every corner, 0 and 200 pA | met |
| tot_100ke_coarse | at most 4 us | 3.66 us | ss_cold, 200 pA | met |
| inl_fine (2 ke to 25 ke) | at most 2 % | 1.48 % | ss_cold, 0 pA | met |
| inl_coarse (2 ke to 100 ke) | at most 2 % | 1.24 % | ss_cold, 0 pA | met |
| monotonic_fine, monotonic_coarse | 0 reversals | 0 | every corner | met |
| enc_fine (an estimate from .noise) | at most 180 e rms | 173 e | ff_hot, 70 C | met |
| enc_fine_stretch | at most 120 e rms | 173 e | ff_hot, 70 C | missed (stretch, gates nothing) |
| power | at most 24 uW | 23.0 uW | tt | met |
| csa_phase_margin | at least 60 deg | 60.4 deg | ff_hot, coarse range above the knee | met |
| startup | at most 1000 us | 322 us | ss_cold | met |
| trim_spread, walk_residual, model_agreement, trim_cosim, logic rows | see the specification | | | not built yet |
| knee_leak (design review) | at most 1 % | 0.095 % | ff_hot | met |
| charge_gain (design review) | within 5 % of 1/Cf | -31.5 % | ff_hot | missed |
| out_100ke (design review) | at least 0.28 V | 0.21 V | ff_hot | missed |
| function_noise (design review) | 0 errors | 0 | every corner | met |
| comp_hysteresis | 4 to 10 mV | 6.9 to 9.8 mV | | met |
| comp_recovery | one pulse after saturation | met | | met |
| tdac_monotonic | step at least 0.8 mV | 1.19 mV | ff_hot | met |

At tt, `make run` gives the 10 ke hit 18.3 ns after the injection edge (the
leading edge includes the comparator delay) and a ToT of 1.62 us; 0.3 ke gives
no hit.

Rows not met yet, and every part of the specification that is not built yet,
are listed in `signoff/pending`, which CI prints.

## Using it

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11
with NumPy, KLayout's Python module (in `$PYTHON_EXE`) with gdstk for the layout,
and the sign-off command `signoff`, which this project needs and does not provide. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make run` | simulates the channel at tt with a 0.3 ke and a 10 ke hit, and prints the hit time and the ToT of the 10 ke hit |
| `make test` | installs pytest, runs the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws every finished block into `build/gds/` (GDS is never committed) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges and keeps the tables in `records/` |
| `make mismatch` | runs the trim bench over 40 mismatch samples at the three corners and keeps the tables in `records/` |
| `make gmid` | rebuilds the gm/ID tables in `gmid/tables/` |

`make test` is the command that CI runs, through `.ci/run`, which also installs
what the tests use.

## Ports of `channel`

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| in | analog | detector node; the bench puts 150 fF and 0 to 200 pA on it |
| inj | analog | injection step through Cinj (20 fF, 1 ke per 8 mV) |
| iref | analog | bias reference; the bench sinks 0.5 uA |
| range | digital | 0 fine (25 ke full scale), 1 coarse (100 ke full scale) |
| trim0 to trim3 | digital | threshold code, trim3 the MSB, 0 the lowest threshold |
| hit | digital | high while the signal is above threshold |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, with the reason
for each size next to the device, and one layout script in `layout/`.
`circuits/channel.spice` holds only their instances, Cinj and the estimated
loads of the wires between the blocks.

| block | function | supply current at tt | drawn size |
|---|---|---|---|
| `bias` | iref diode, filtered PMOS mirror line (one well for each filter chain), block references, vref and vknee, cascode levels | 1.8 uA, iref and the block references included | 50.00 x 15.29 um, 764.5 um2 |
| `csa` | PMOS-input folded cascode in a guard ring, Cf 4 fF, 22 fF compensation, filtered fold sink | 10 uA | 22.30 x 18.70 um, 417.0 um2 |
| `agfb` | knee follower pair with bodies on x, Cadd 56 fF | 4.5 uA | 9.80 x 13.01 um, 127.5 um2 |
| `krum` | Krummenacher pair, 2.5 pF hold capacitor, range switch on the reference side | 2.5 nA fine, 10 nA coarse | 34.58 x 25.59 um, 884.9 um2 |
| `follower` | NMOS source follower, out to sfo | 0.5 uA | 5.00 x 3.95 um, 19.8 um2 |
| `tdac` | replica follower, self-biased reference current with Iref x Rref near UT ln 2, Rth and Rref from one rhigh segment, cascoded unit DAC with a dump to bl | 0.5 uA in the replica | not drawn yet |
| `comp` | 12 um2 PMOS pair on long NMOS sinks and PMOS diodes, PMOS second stage, 8 mV of switched hysteresis, inverters | 1.1 uA | 21.40 x 16.75 um, 358.5 um2 |

The six drawn blocks take 2,572 um2, more than the 2,500 um2 of the 50 um pitch
before the DAC and the wiring; the area rows of the layout configuration stay open
(see `signoff/pending`).

## Benches

The benches are plain ngspice decks in `benches/`; those with a `_post.py`
script hand their waveforms to the measurement code in `gamutpixel/`.

| bench | what it shows |
|---|---|
| `function` | 0.3 ke gives no hit, 10 ke gives one pulse that returns to the baseline; prints the rise of out, the hit time and ToT |
| `function_noise` | eight 10 ke hits on seeded noise of 180 e rms at sfo, injected on `inj`, each give exactly one pulse |
| `tot_fine`, `tot_coarse` | 16 charges evenly from 2 ke to full scale and one at the knee; INL against the measured charge, reversals, ToT at 100 ke |
| `noise` | ENC from the noise of sfo minus thr from 1 Hz, the comparator's own noise at its trip point and the leakage shot noise, over the pulse height per electron, an estimate from `.noise`, with its parts |
| `stability` | loop gain by double injection at the input gate, out above and below the knee, both ranges |
| `startup` | 10 us supply ramp with 200 pA leakage; time until sfo is within 1 mV of its operating point |
| `power` | idle supply power from a transient |
| `levels` | operating levels, the knee gap, the share of the knee current in the out device, the capacitance on out and the baseline shift at 200 pA |
| `charge` | amplifier and adaptive feedback charge transfer with the Krummenacher off |
| `comp_block` | comparator trip points, hysteresis, delay against overdrive, recovery from saturation, also over 20 mismatch samples |
| `tdac_block` | DAC steps over all codes in both ranges, the thresholds at code 0 and 15, supply and replica current against the code, start-up of the reference |
| `trim` | a command bench: each mismatch sample's threshold at every code from one transient, and the binary search of the trim logic (`gamutpixel/trim.py`) |
| `recovery` | a 10 ke hit 10 us after a full-scale pulse against the same hit alone, in each range |

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the benches that cover them.
- `doc/design_notes.rst`: each design failure met on the way, with its cause and fix.
- `layout/README.md`: the layout scripts, the floorplan rules of the blocks and their ports.
- `gmid/`: the gm/ID tables that the devices were sized from, with their generator.
- `records/`: the configurations of the sweeps outside CI and their last tables.

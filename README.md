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
sg13_lv_pmos, cap_cmim and rhigh) and simulated with ngspice. Every block and the
top cell `channel` are drawn by gdstk scripts around the kit's PCells, pass the
kit's KLayout DRC and match their schematics in LVS, and the benches simulate the
Magic extraction of the whole channel. A SystemVerilog binary search (`logic/`)
sets the trim code from injection hits. It has a Verilator testbench, an Icarus
reset test and a run of the stock OpenROAD flow, and it runs once inside an ngspice
transient of the extracted channel through d_cosim. A Python model
(`gamutpixel/model.py`) takes its parameters from block runs at each corner and
predicts the walk, the jitter and the ToT. The datasheet for users of the IP is
`doc/datasheet.rst`.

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
  (Cdet |  (Cf 3.6 fF)  |                          |             ^ thr
  150 fF|               |                          |             |
  leak) +--Cadd--[agfb: x = min(out, vknee) + VSG] |          [tdac] replica of the
        |                                          |             |   follower on vref,
        +------------[krum]<------ sfo, bl --------+--- bl ------+   thr = bl - I x Rth
```

## Results

The table below is the one that `signoff run signoff/channel.toml` wrote in the
`.ci/run` of a clean clone with an empty HOME on 2026-12-22 (started 00:00 UTC,
73.2 minutes in all), with every bench on the flat Magic extraction of the drawn
channel; the stability and charge benches, which open the loop at block ports, ran on the
extracted blocks. Each figure is the worst over tt (1.20 V, 27 C), ss_cold (ss,
1.14 V, 0 C) and ff_hot (ff, 1.26 V, 70 C), with 0 and 200 pA of detector leakage
where the row asks for it. ENC is an estimate from `.noise`, and walk and jitter are
figures of the model. The table calls its figures "on the schematic" because the
kit inverters of the testbench have no layout, while the channel itself is the
extraction.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.3 ke gives no hit; 10 ke gives exactly one pulse that returns to baseline | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the same at every corner and at both ends of the leakage range | at most 0 | 0 |  | tt ileak=0 | 0 | 0 | met on the schematic |
| tot_100ke_coarse | at most 4 | 3.8098 | us | ss_cold ileak=200p | 3.1575 | 3.8098 | met on the schematic |
| 2 ke to 25 ke | at most 2 | 1.28 | % of full scale | ff_hot ileak=0 | 0.645 | 1.28 | met on the schematic |
| 2 ke to 100 ke | at most 2 | 1.942 | % of full scale | ss_cold ileak=0 | 0.904 | 1.942 | met on the schematic |
| monotonic_fine | at most 0 | 0 |  | tt ileak=0 | 0 | 0 | met on the schematic |
| monotonic_coarse | at most 0 | 0 |  | tt ileak=0 | 0 | 0 | met on the schematic |
| estimate from .noise, with the leakage shot noise | at most 180 | 161.65 | e rms | ff_hot ileak=0 temp=70 | 134.74 | 161.65 | met on the schematic |
| enc_fine_stretch | at most 120 | 161.65 | e rms | ff_hot ileak=0 temp=70 | 134.74 | 161.65 | missed on the schematic (stretch) |
| fine range; the model's search over transistor mismatch samples | at most 40 | 28.937 | e rms | ff_hot ileak=200p, sigma of 20 samples | 22.074 | 28.937 | met on the schematic |
| printed; fine range, before the search | no limit | 117.06 | e rms | tt ileak=0, sigma of 20 samples | 111.3 | 122.03 | measured on the schematic (stretch) |
| 1.5 ke to 100 ke, noise-free, after the exponential correction | at most 2 | 2.0223 | ns rms | ff_hot | 1.506 | 2.0223 | missed on the schematic |
| walk_residual_stretch | at most 1 | 2.0223 | ns rms | ff_hot | 1.506 | 2.0223 | missed on the schematic (stretch) |
| printed; at 1.5 ke | no limit | 3.37 | ns rms | tt | 2.6674 | 4.4255 | measured on the schematic (stretch) |
| model against transistors, ToT at 10 ke, fine range | at least -3, at most 3 | 1.4753 | % | ss_cold | 0.88147 | 1.4753 | met on the schematic |
| power | at most 24 | 22.985 | uW | tt | 22.985 | 22.985 | met on the schematic |
| csa_phase_margin | at least 60 | 64.49 | deg | ff_hot | 64.49 | 73.11 | met on the schematic |
| startup | at most 1000 | 303.44 | us | tt | 245.16 | 303.44 | met on the schematic |
| trim_cosim | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_route | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_setup_slack | at least 0 | 4.932 | ns | tt | 4.932 | 4.932 | met |
| logic_hold_slack | at least 0 | 0.115 | ns | tt | 0.115 | 0.115 | met |
| share of the knee follower current in the out device at the baseline | at most 1 | 0.17543 | % | ff_hot | 0.1163 | 0.17543 | met on the schematic |
| charge gain at 2 ke against 1/Cf | at least -5, at most 5 | -28.12 | % | ff_hot | -28.12 | -25.42 | missed on the schematic |
| out at 100 ke, charge transfer with the Krummenacher off | at least 0.28 | 0.1491 | V | ff_hot | 0.1491 | 0.252 | missed on the schematic |
| eight 10 ke hits on 180 e rms of injected noise give one pulse each | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| comp_hysteresis | at least 4, at most 10 | 8.4083 | mV | ff_hot | 7.526 | 8.4083 | met on the schematic |
| one clean pulse after sfo sat at 0.05 V for 4 us | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| spread of the trip point over fixed-seed mismatch, of which the 24 mV DAC span at sfo must hold 3 sigma besides the corner spread and the 6 mV leakage shift | at most 1.5 | 1.1916 | mV | tt, sigma of 20 samples | 1.1916 | 1.1916 | met on the schematic |
| every mismatch sample | at least 4, at most 10 | 8.7544 | mV | tt sample 18 | 7.4434 | 8.7544 | met on the schematic |
| one clean pulse after saturation in every mismatch sample | at least 2, at most 2 | 2 |  | tt sample 1 | 2 | 2 | met on the schematic |
| smallest DAC step in either range, at least half an LSB | at least 0.8 | 1.2025 | mV | ss_cold | 1.2025 | 1.6674 | met on the schematic |
| code-0 threshold 90 us after a 10 us ramp of every supply, against the operating point | at most 1 | 0.00037235 | % | ff_hot | 3.3944e-05 | 0.00037235 | met on the schematic |
| 1 where 900 e lies below code 0 or above code 15 | at most 0 | 1 |  | ss_cold ileak=200p sample 7 | 0 | 1 | missed on the schematic |
| largest excursion of sfo above its rest within 10 us after a full-scale pulse; negative only if sfo has not come back | at least -2, at most 2 | 18.094 | mV | ss_cold ileak=0 range=1 | 2.791 | 18.094 | missed on the schematic |
| ToT of 10 ke 10 us after a full-scale pulse against the same hit alone | at least -1, at most 1 | -8.325 | % | ss_cold ileak=200p range=0 | -8.325 | -4.413 | missed on the schematic |

In the same run `signoff run signoff/channel_layout.toml` passed drc, lvs and pex of
the seven blocks and the channel, caught the planted layout fault and the
Krummenacher fault by lvs, met the function row on the extracted channel and gave an
ENC of 161.7 e rms at worst (ff_hot, 70 C, 0 pA). Its pitch rows read 50.00 um wide
and 100.45 um tall. Both configurations ended SIGNOFF OPEN, every planted fault
caught. Rows not met yet are listed with their figures in `signoff/pending`, which CI
prints. Among them is the coarse INL on 33 charges evenly from 2 ke at the search's
code, which `make inl-coarse` reads as 2.191 % at ss_cold and 0 pA on the extracted
channel, against the 1.942 % of the CI bench above.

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
| `make inl-fine` | runs the fine-range ToT bench at the search's code, with 16 and 33 charges, at the three corners and the slow, hot crossings, and keeps the tables in `records/` |
| `make inl-coarse` | runs the coarse-range ToT bench at the search's code, with 33 charges evenly from 2 ke and no knee point, at the three corners, and keeps the tables in `records/` |
| `make mismatch` | runs the trim bench over 40 mismatch samples at the three corners and keeps the tables in `records/` |
| `make transfer` | records the 64-point ToT transfer curve in each range at tt in `records/` |
| `make cosim` | builds the trim search as a d_cosim library for ngspice (`build/cosim/`) |
| `make walk` | records the model's walk of the coarse range at tt in `records/` |
| `make noise-parts` | records the ENC parts of the fine range at tt in `records/` |
| `make plots` | draws the datasheet's figures into `doc/figures/` from the records |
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
`circuits/channel.spice` holds only their instances and Cinj; the wires between
the blocks come from the extraction of the drawn channel.

| block | function | supply current at tt | drawn size |
|---|---|---|---|
| `bias` | iref diode, filtered PMOS mirror line (one well for each filter chain), block references, vref and vknee, cascode levels | 1.8 uA, iref and the block references included | 50.00 x 15.29 um, 764.5 um2 |
| `csa` | PMOS-input folded cascode in a guard ring, Cf 3.6 fF, 22 fF compensation, filtered fold sink | 10 uA | 22.30 x 18.70 um, 417.0 um2 |
| `agfb` | knee follower pair with bodies on x, Cadd 56 fF | 4.5 uA | 9.80 x 13.01 um, 127.5 um2 |
| `krum` | Krummenacher pair, 2.5 pF hold capacitor, range switch on the reference side | 2.5 nA fine, 10 nA coarse | 34.58 x 25.59 um, 884.9 um2 |
| `follower` | NMOS source follower, out to sfo | 0.5 uA | 5.00 x 3.95 um, 19.8 um2 |
| `tdac` | replica follower, self-biased reference current with Iref x Rref near UT ln 2, Rth and Rref from one rhigh segment, cascoded unit DAC with a dump to bl | 0.5 uA in the replica | 28.80 x 24.30 um, 699.8 um2 |
| `comp` | 12 um2 PMOS pair on long NMOS sinks and PMOS diodes, PMOS second stage, 8 mV of switched hysteresis, inverters | 1.1 uA | 21.40 x 16.75 um, 358.5 um2 |

| `channel` | the seven blocks in five rows with Cinj, wired by explicit paths | 19.2 uA | 50.00 x 100.45 um, 5,022.5 um2 |

The seven blocks take 3,272 um2 against the 2,500 um2 of the 50 um pitch, and the
top cell is 50.00 um wide and 100.45 um tall, twice the pitch. The width meets the
pitch and the height does not (rows `pitch_width` and `pitch_height` of the layout
configuration, the height listed in `signoff/pending`). The sizes are those that
`make layout` prints.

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
| `model` | a command bench: charge transfer, Krummenacher, comparator and noise runs at the corner feed the model, which gives the walk residual, the jitter and the ToT at 10 ke against a transistor run (`doc/model.rst`) |
| `cosim` | the trim search through d_cosim and Verilator inside a transient of the whole channel at tt, in each range, then 1 ke and 0.3 ke on the code found (`doc/cosim.rst`) |
| `logic`, `reset`, `flow` | the Verilator testbench, the Icarus reset test and the stock OpenROAD flow of the trim search (`doc/trim_logic.rst`) |

## Documents

- `doc/datasheet.rst`: the datasheet of the IP.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the benches that cover them.
- `doc/model.rst`, `doc/trim_logic.rst`, `doc/cosim.rst`: the model, the trim logic and the mixed-signal run.
- `doc/design_notes.rst`: each design failure met on the way, with its cause and fix.
- `layout/README.md`: the layout scripts, the floorplan rules of the blocks and their ports.
- `gmid/`: the gm/ID tables that the devices were sized from, with their generator.
- `records/`: the configurations of the sweeps outside CI and their last tables.

gamutpixel datasheet
====================

gamutpixel is the analog readout channel of one 50 um pixel of a monolithic
particle-tracking sensor on IHP SG13G2. A PMOS-input folded-cascode
charge-sensitive amplifier with adaptive-gain feedback integrates the detector
charge, and a Krummenacher feedback discharges it at a constant current and
sinks the detector leakage. A source follower drives a two-stage
continuous-time comparator whose threshold is set by a 4-bit current-steering
DAC. The ``hit`` output rises when a hit crosses the threshold, so its leading
edge is the hit time, and its width, the time over threshold (ToT), measures
the charge from 1 ke to 100 ke in two ranges.

.. figure:: figures/channel_layout.png

   The top cell ``channel`` as drawn by ``make layout``, 50.00 x 100.45 um.

Ports
-----

============== ========= ==============================================================
port           direction description
============== ========= ==============================================================
vdd, vss       supply    one supply for the whole channel
in             analog    detector node; collected holes and the detector leakage flow in
inj            analog    test injection through Cinj (cap_cmim, 20 fF), 1 ke per 8 mV of step
iref           analog    bias reference, the gate and drain of a PMOS diode in ``bias``
range          digital   0 for the fine range (25 ke full scale), 1 for the coarse range (100 ke)
trim0 to trim3 digital   threshold code, trim3 the MSB, 0 the lowest threshold
hit            digital   high while the signal is above threshold
============== ========= ==============================================================

Operating conditions
--------------------

======================== ======================== ======================================
quantity                 range                    note
======================== ======================== ======================================
supply vdd               1.14 to 1.26 V
temperature              0 to 70 C
detector capacitance     150 fF                   on ``in``
detector leakage         0 to 200 pA              into ``in``
bias current             0.5 uA                   sunk from ``iref``
load on ``hit``          one standard-cell input  sg13g2_inv_1 in every testbench
======================== ======================== ======================================

Using the channel
-----------------

You sink 0.5 uA from ``iref`` with a current source that stays in saturation
near 0.66 V, the level of ``iref`` at tt in the tot_fine testbench on the
extracted channel. Every bias in the channel is derived from this current, and
the filtered bias levels behind it are slow. The start-up testbench ramps every
supply in 10 us with 200 pA of leakage and finds ``sfo`` within 1 mV of its
operating point after at most 303 us (see the results table), so you must
allow about 1 ms after power-up before the first hit counts.

The ``range`` pin selects the discharge current of the Krummenacher feedback,
and with it the full scale and the threshold scaling. The testbenches hold it
static during a hit.

The threshold must be trimmed to 900 e in the range in use. The ``trim_search``
block finds the code by a binary search over injections of 900 e plus half an
LSB on ``inj`` (see the Trim logic guide, sections Sequence and Hit capture). You
run it once in each range and keep the two codes outside the channel, because
the threshold in electrons differs between the ranges. Note that an untrimmed
channel at the mid code 7 does not fire at 1.4 ke in the fine range (see the
transfer curve below), so the trim is needed before a hit below about 1.8 ke
can be read.

``hit`` is asynchronous. It can be shorter than a clock period near threshold,
so you capture its rising edge with a latch as the trim logic does. At the
100 MHz clock of the readout, one count of ToT is about 75 e in the fine range
and about 310 e in the coarse range (the slopes of the transfer record). The
leading edge follows the injection by 33 ns at full scale and by 107 ns at
1.8 ke in the fine range, and this walk must be corrected from the ToT if you
need the hit time to a few nanoseconds.

For a test injection you drive ``inj`` with a step through about 1 kOhm, as the
testbenches do. The falling edge of the step injects the opposite charge, so
you ramp it down slowly or wait until the channel has recovered.

Results
-------

Each figure names the run that produced it and its netlist. The CI run of
2026-12-21 simulated the channel from its schematic with the drawn follower,
agfb, csa, bias and comparator from their Magic extractions, and the
Krummenacher and the DAC from their schematics. Its figures are the worst over
tt (1.20 V, 27 C), ss_cold (ss, 1.14 V, 0 C) and ff_hot (ff, 1.26 V, 70 C), at 0
and 200 pA of leakage where the row asks for it. The records ``make transfer``
and ``make noise-parts`` ran on the flat Magic extraction of the whole drawn
channel at tt. ENC is always an estimate from ``.noise``. No figure comes from
the model yet.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - result
     - where
     - run, netlist
   * - ToT at 100 ke, coarse range
     - at most 4 us
     - 3.752 us
     - ss_cold, 200 pA
     - CI run, schematic with extracted blocks
   * - ToT at 100 ke, coarse range
     - at most 4 us
     - 3.480 us
     - tt, 0 pA, 102.6 ke injected
     - make transfer, extracted layout
   * - INL from 2 ke, fine range
     - at most 2 % of full scale
     - 1.437 %
     - ff_hot, 0 pA
     - CI run, schematic with extracted blocks
   * - INL from 2 ke, fine range
     - at most 2 % of full scale
     - 2.779 %, missed
     - tt, 0 pA, 61 charges
     - make transfer, extracted layout
   * - INL from 2 ke, coarse range
     - at most 2 % of full scale
     - 2.096 %, missed
     - ss_cold, 0 pA
     - CI run, schematic with extracted blocks
   * - INL from 2 ke, coarse range
     - at most 2 % of full scale
     - 1.975 %
     - tt, 0 pA, 63 charges
     - make transfer, extracted layout
   * - ToT reversals, both ranges
     - none
     - none
     - every corner and leakage
     - CI run, schematic with extracted blocks
   * - ToT reversals, both ranges
     - none
     - none
     - tt, 0 pA, 64 charges a range
     - make transfer, extracted layout
   * - charges without a pulse, untrimmed
     - pulses from 1 ke
     - 1.03 and 1.42 ke fine, 1.03 ke coarse
     - tt, 0 pA, code 7
     - make transfer, extracted layout
   * - ENC, fine range
     - at most 180 e rms
     - 158.6 e rms
     - ff_hot, 0 pA, 70 C
     - CI run, schematic with extracted blocks
   * - ENC, fine range
     - at most 180 e rms
     - 155.0 e rms
     - tt, 0 pA, 27 C
     - make noise-parts, extracted layout
   * - ENC, fine range (stretch)
     - at most 120 e rms
     - 158.6 e rms, missed
     - ff_hot, 0 pA, 70 C
     - CI run, schematic with extracted blocks
   * - threshold spread after trim
     - at most 40 e rms
     - open
     -
     - no run has given a value yet
   * - walk residual after correction
     - at most 2 ns rms
     - open
     -
     - the model is not built yet
   * - model ToT at 10 ke against transistors
     - within 3 %
     - open
     -
     - the model is not built yet
   * - power
     - at most 24 uW
     - 23.0 uW
     - tt
     - CI run, schematic with extracted blocks
   * - CSA phase margin
     - at least 60 deg
     - 66.4 deg
     - ss_cold
     - CI run, schematic with extracted blocks
   * - start-up to within 1 mV of rest
     - at most 1 ms
     - 303 us
     - tt
     - CI run, schematic with extracted blocks
   * - comparator hysteresis
     - 4 to 10 mV
     - 8.41 mV
     - ff_hot
     - CI run, schematic with extracted blocks
   * - smallest DAC step
     - at least 0.8 mV
     - 1.12 mV
     - ss_cold
     - CI run, schematic with extracted blocks
   * - ToT of 10 ke after a full-scale pulse
     - within 1 %
     - -7.65 %, missed
     - ss_cold, 200 pA, fine range
     - CI run, schematic with extracted blocks
   * - size of the top cell
     - 50 x 50 um
     - 50.00 x 100.45 um, missed
     - channel
     - make layout

The missed and open rows of the CI run, with the reason for each, are listed in
``signoff/pending``. On the extracted channel the fine range misses its INL
limit at tt. In both ranges the point farthest from the line is the lowest
charge above 2 ke (2.2 ke fine, 2.6 ke coarse), which lies below it. The
charges without a pulse were taken at the untrimmed code 7. The record's own
table calls its rows "on the schematic" because the kit inverters of the
testbench have no layout, while the channel itself is the extraction.

Curves
------

.. figure:: figures/transfer.png

   ToT against the injected charge at tt on the extracted channel, 64 charges
   evenly from 1 ke to full scale in each range, trim code 7. The crosses at
   zero are charges that gave no pulse. The line is the least-squares fit from
   2 ke that the INL is taken against.

.. figure:: figures/noise_parts.png

   ENC of the fine range at tt, 27 C and no leakage on the extracted channel,
   split by block. The parts add in quadrature to the total.

The threshold spread before and after trim is drawn by ``make plots`` from the
record of ``make mismatch``, which has not been run on the drawn channel yet.
The walk before and after correction will come from the model.

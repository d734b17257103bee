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

At code 0, and at code 1 in the fine range, the threshold can lie within the
comparator's hysteresis of the rest level, so ``hit`` stays high at rest. Use the
code that the search finds. A range that has not been searched yet reads code 0
from the store, so its ``hit`` stays high until its search has run.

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
run it in each range at the operating leakage, temperature and supply, and again
whenever they change, because the threshold in electrons differs between the
ranges and falls as the leakage grows. A code found at low leakage can leave
``hit`` high at rest once the leakage has grown. Keep the two codes outside the
channel. At tt the search chose
code 7 in the fine range and code 6 in the coarse range (the cosim run), and the
untrimmed mid code already gives a pulse from 1 ke in both ranges (the transfer
record).

``hit`` is asynchronous. It can be shorter than a clock period near threshold,
so you capture its rising edge with a latch as the trim logic does. At the
100 MHz clock of the readout, one count of ToT is about 78 e in the fine range
and about 320 e in the coarse range (the slopes of the transfer record). The
leading edge follows the injection by 30 ns at full scale and by 129 ns at 1 ke
in the fine range, and this walk must be corrected from the ToT if you need the
hit time to a few nanoseconds. The model's exponential correction leaves 1.5 to
2.0 ns rms over 1.5 to 100 ke in the coarse range.

For a test injection you drive ``inj`` with a step through about 1 kOhm, as the
testbenches do. The falling edge of the step injects the opposite charge, so
you ramp it down slowly or wait until the channel has recovered.

Results
-------

Each figure names its run and its netlist. The signoff run is the ``signoff run
signoff/channel.toml`` of the CI run of 2026-12-22 (started 00:00 UTC), with every bench on
the flat Magic extraction of the drawn channel; the stability and charge benches,
which open the loop at block ports, ran on the extracted blocks. The records ``make
transfer``, ``make walk``, ``make noise-parts``, ``make inl-fine``, ``make
inl-coarse`` and ``make crossings`` ran on the same extraction. ``make mismatch`` last ran on the channel
before Cf went from 4 to 3.6 fF and Rref from 18 to 17 segments, so its 40-sample
figures are of that channel. Each figure is the worst over tt
(1.20 V, 27 C), ss_cold (ss, 1.14 V, 0 C) and ff_hot (ff, 1.26 V, 70 C), at 0 and
200 pA of leakage where the row asks for it. ENC is always an estimate from
``.noise``. Walk and jitter are figures of the model. INL is the largest distance
of the ToT from its least-squares line over charges from 2 ke to full scale, in
percent of the fitted ToT at the full-scale charge.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - result
     - where
     - run, netlist
   * - ToT at 100 ke, coarse range
     - at most 4 us
     - 3.81 us
     - ss_cold, 200 pA
     - signoff run, extracted layout
   * - INL from 2 ke, fine range
     - at most 2 % of full scale
     - 1.28 %
     - ff_hot, 0 pA, 17 charges
     - signoff run, extracted layout
   * - INL from 2 ke, coarse range
     - at most 2 % of full scale
     - 1.94 % on 17 charges (16 and the knee at code 7)
     - ss_cold, 0 pA
     - signoff run, extracted layout
   * - INL from 2 ke, coarse range, at the search's code
     - at most 2 % of full scale
     - 2.19 % on 33 charges evenly, missed
     - ss_cold, 0 pA, code 7 (2.17 % at 200 pA, code 8; 0.99 to 1.55 % at tt and ff_hot)
     - make inl-coarse, extracted layout
   * - INL from 2 ke, fine range, at the search's code
     - at most 2 % of full scale
     - 1.77 % on 17 charges, 1.88 % on 34
     - ss, 70 C, 1.26 V, 200 pA (1.20 to 1.57 % on 34 at tt, ss_cold and ff_hot)
     - make inl-fine, extracted layout
   * - INL from 2 ke, both ranges
     - at most 2 % of full scale
     - 1.21 % fine, 1.58 % coarse
     - tt, 0 pA, 64 charges a range
     - make transfer, extracted layout
   * - ToT reversals, both ranges
     - none
     - none
     - every corner and leakage
     - signoff run, extracted layout
   * - ENC, fine range
     - at most 180 e rms
     - 161.7 e rms
     - ff_hot, 0 pA, 70 C
     - signoff run, extracted layout
   * - ENC, fine range, layout configuration
     - at most 180 e rms
     - 161.7 e rms
     - ff_hot, 0 pA, 70 C
     - CI run of the layout configuration, extracted layout
   * - ENC, fine range (stretch)
     - at most 120 e rms
     - 161.7 e rms, missed
     - ff_hot, 0 pA, 70 C
     - signoff run, extracted layout
   * - threshold spread after trim
     - at most 40 e rms
     - 28.9 e rms
     - ff_hot, 200 pA, 20 samples
     - signoff run, model search over transistor samples
   * - threshold spread before trim
     - printed
     - 111 to 122 e rms
     - 20 samples at each corner
     - signoff run, transistor samples
   * - samples with 900 e outside the span
     - none
     - 1 of 120, missed
     - ss_cold, 200 pA
     - signoff run, static thresholds
   * - threshold spread after trim, 40 samples
     - at most 40 e rms
     - 43.5 e rms, missed (23 to 29 e elsewhere)
     - ss_cold, 200 pA
     - make mismatch on the channel with Cf of 4 fF and Rref of 18 segments, model
       search over transistor samples
   * - walk residual after correction
     - at most 2 ns rms
     - 1.80, 1.51 and 2.02 ns, missed at ff_hot
     - tt, ss_cold, ff_hot
     - signoff run (model bench), model fed by extracted-layout runs
   * - jitter at 1.5 ke, coarse
     - printed
     - 2.7 to 4.4 ns rms
     - tt, ss_cold, ff_hot
     - signoff run (model bench), model
   * - model ToT at 10 ke against transistors
     - within 3 %
     - +1.03, +1.48 and +0.88 %
     - tt, ss_cold, ff_hot
     - signoff run (model bench), extracted layout
   * - power
     - at most 24 uW
     - 22.98 uW
     - tt
     - signoff run, extracted layout
   * - CSA phase margin
     - at least 60 deg
     - 64.5 deg
     - ff_hot
     - signoff run (stability bench), extracted blocks
   * - start-up to within 1 mV of rest
     - at most 1 ms
     - 303 us
     - tt
     - signoff run, extracted layout
   * - charge gain at 2 ke against 1/Cf
     - within 5 %
     - -25 to -28 %, missed
     - every corner
     - signoff run (charge bench), extracted blocks
   * - trim search in the channel transient
     - no error
     - 0 errors, codes 6 and 7
     - tt
     - signoff run (cosim bench), extracted layout
   * - ToT of 10 ke after a full-scale pulse
     - within 1 %
     - -4.4 to -8.3 %, missed
     - every corner
     - signoff run, extracted layout
   * - size of the top cell
     - 50 x 50 um
     - 50.00 x 100.45 um, missed
     - channel
     - make layout

The missed and open rows, with the reason for each, are listed in
``signoff/pending``. signoff's own tables call the figures "on the schematic"
because the kit inverters of the testbench have no layout, while the channel
itself is the extraction.

Curves
------

.. figure:: figures/transfer.png

   ToT against the injected charge at tt on the extracted channel, 64 charges
   evenly from 1 ke to full scale in each range, trim code 7. Every charge gave
   one pulse. The line is the least-squares fit from
   2 ke that the INL is taken against.

.. figure:: figures/noise_parts.png

   ENC of the fine range at tt, 27 C and no leakage on the extracted channel,
   split by block. The parts add in quadrature to the total.

.. figure:: figures/walk.png

   Leading edge after the injection against the charge in the coarse range, on
   the model at tt fed by runs of the extracted channel, before and after the
   exponential correction in ToT (``make walk``).

.. figure:: figures/trim_spread.png

   Threshold spread over 40 fixed-seed mismatch samples before trim (mid code)
   and after the model's search, at each corner and leakage (``make mismatch``, on
   the channel with Cf of 4 fF and Rref of 18 segments). After trim it is 23 to 29 e rms, except 43.5 e rms at ss_cold and 200 pA, where
   5 of the 39 samples with figures find 900 e above code 15 on their static
   thresholds (one sample's transient stopped early and gave none).

Design review
=============

The plan was reviewed before any design work by reading it against the
requirements and working concrete cases by hand. The table keeps each fault that
held, its severity, the fix carried into the design, and the bench that covers it.
A later review of the plan added the cases S1 to S3, a review of the first cut
added F1 to F7, and a review of the drawn channel added F8 to F10. Where a figure is
quoted, it comes from the schematic run named in the results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the knee only 3 nUT below the baseline, several percent of the knee
       follower current flows in the out device at rest, so small charges see a
       larger feedback capacitor and the threshold span misses 900 e.
     - design-breaking
     - Knee set by two diodes to vss, 0.23 to 0.29 V below the baseline (more
       than 6 nUT at each corner); follower bodies on x.
     - ``levels`` (row ``knee_leak``, under 0.1 % at every corner); ``charge``
       (rows ``charge_gain`` and ``out_100ke``, both open: the open-loop gain
       and the lower baseline, see the design notes).
   * - R2
     - With Cadd in the feedback, the loop gain rises by Cadd/Cf and the knee
       follower and folding poles leave too little phase margin.
     - design-breaking
     - Cascode branch at 4 uA, knee follower at 4.5 uA, 35 fF on out, bias
       nodes decoupled.
     - ``stability`` with out held above and below the knee in both ranges
       (row ``csa_phase_margin``).
   * - R3
     - Near the baseline the Krummenacher pair is a resistor, so small pulses
       lose height by range, and a constant-current model misses ToT.
     - row missed
     - The range pin scales I0 in the DAC; the model will integrate the tanh
       current.
     - ``function`` and ``tot_*`` on transistors; the model and the
       mixed-signal trim are not built yet.
   * - R4
     - Leakage moves the baseline towards the threshold and lowers the
       discharge current.
     - margin lost
     - Classic Krummenacher kept; the shift is measured and the trim and
       model must take it.
     - ``levels`` prints the shift of sfo at 200 pA (-4.4 to -5.2 mV over
       the corners); ``function`` and ``tot_*`` at 0 and 200 pA print the ToT
       at 10 ke.
   * - R5
     - Matched gates on out slow the rise.
     - margin lost
     - The Krummenacher senses ``sfo`` against the replica; only the
       follower and the knee follower load out.
     - ``levels`` prints the device capacitance on out (22 fF besides Cf and
       the 32 fF compensation); ``function`` prints the 10 to 90 % rise of out
       for 0.3 ke (50 ns at tt) and the hit time.
   * - R6
     - The trim ran only at the typical corner with a span too narrow for
       the corners.
     - row missed
     - Trim rows at three corners, span 500 to 1625 e at tt.
     - Not built yet (trim bench).
   * - R7
     - A fixed injection step gives the wrong charge at the capacitor corners.
     - margin lost
     - Step scaled by the corner's MIM density; the charge is measured from
       the injection capacitor and used as the abscissa.
     - Every bench with injection prints the measured charge.
   * - R8
     - The noise budget left out the Krummenacher and the shaping time.
     - margin lost
     - Noise bench with the parts of the input device, the Krummenacher
       and the rest.
     - ``noise`` at 0 and 70 C at every corner (row ``enc_fine``).
   * - R9
     - Nothing gated the layout.
     - row missed
     - A second configuration of kind analog once the channel is drawn.
     - Not built yet (layout).
   * - S1
     - At ff_hot with 200 pA, the top code cannot reach 900 e once mismatch is
       added, and the trim rows ran without leakage.
     - row missed
     - DAC step raised to 75 e (500 to 1625 e at tt); the trim must also run
       at 200 pA.
     - ``tdac`` sizes; the trim bench is not built yet.
   * - S2
     - Without hysteresis, noise on the slow trailing edge splits one hit
       into several pulses.
     - row missed
     - Comparator hysteresis of 7 to 10 mV on the release side; 5.6 mV at
       ss_cold still let one hit in eight split.
     - ``function_noise`` (row of the same name) puts 180 e rms of noise on
       eight hits at every corner; ``comp_block`` holds the hysteresis between
       4 and 10 mV.
   * - S3
     - A 40 ns rise and 60 deg of margin cannot both be met with the
       budgeted currents.
     - design-breaking
     - Extra current in the cascode branch and the knee follower, rise
       relaxed by the compensation capacitor.
     - ``stability`` at every corner.
   * - F1
     - The comparator's 1 um2 pair and weak-inversion loads give an offset far
       above the trim range; over 20 samples some trip outside +-15 mV or never
       release.
     - design-breaking
     - 12 um2 pair, long NMOS sinks carrying most of the current, small PMOS
       diode loads, no positive feedback; hysteresis from a switched current.
     - ``comp_block`` over 20 samples (rows ``comp_offset``,
       ``comp_hysteresis_mismatch``, ``comp_recovery_mismatch``: sigma
       1.19 mV); ``trim`` (row ``trim_in_span``, open: 1 of 120 samples finds
       900 e above code 15 at ss_cold and 200 pA on its static thresholds).
   * - F2
     - The DAC currents are fixed while Rth follows the resistor corner, so the
       span moves with the corners and the leakage.
     - row missed
     - A self-biased reference sets the unit current with Iref x Rref near
       UT ln 2, Rref and Rth cut from one rhigh segment, so the threshold
       voltage is a ratio of segment counts times UT ln 2. I0 of five units
       puts a real 900 e pulse near the mid code on the extracted channel.
     - ``cosim`` (the search chose code 6 in the coarse range and 7 in the fine range at tt); ``trim`` at three corners and 0 and 200 pA (rows ``trim_spread``,
       ``trim_in_span``); ``make crossings`` with the trim samples.
   * - F3
     - The bias-line filters pass their kT/C noise above the Krummenacher
       loop corner.
     - margin lost
     - Not changed: ten times the sink-filter resistance moved the sink
       operating point through gate leakage and raised the ENC. The ENC fell
       below 150 e by the smaller Cadd and the quieter comparator instead.
     - ``noise`` prints the bias and sink-filter parts at every corner.
   * - F4
     - The noise bench left out the band below 1 kHz, the threshold, the
       leakage shot noise and the comparator.
     - accounting
     - Noise of sfo minus thr from 1 Hz with each device's density, the
       leakage shot noise in the fixture, the comparator's own noise referred
       to its input at its trip point.
     - ``noise`` (row ``enc_fine`` at 0 and 70 C, 0 and 200 pA), with the
       parts input, krummenacher, bias, sink, threshold, comparator,
       leakage and rest.
   * - F5
     - The phase margin has no room for the load of x and the fold node.
     - row missed
     - 8 fF on x and 3 fF on the fold node in the schematic; Cadd 56 fF and
       Cc 22 fF.
     - ``stability`` (row ``csa_phase_margin``, 64.1 deg at ss_cold and
       65.9 deg at ff_hot with the loads).
   * - F6
     - Eight charges miss the INL peak near the low end.
     - margin lost
     - 16 charges evenly from 2 ke to full scale and one at the knee.
     - ``tot_fine`` and ``tot_coarse`` (rows ``inl_fine``, ``inl_coarse``).
   * - F7
     - The hold node of the leakage compensation drifts during a large pulse,
       so the baseline overshoots and the next ToT is short.
     - margin lost
     - Not repaired. Linear changes trade the error for its recovery time,
       and every one-way keeper tried lost its operating point (see the
       design notes).
     - ``recovery`` (rows ``recovery_overshoot``, ``recovery_tot_change``,
       both open).
   * - F8
     - At code 0, at code 1 in the fine range, or at a code found at lower
       leakage, ``hit`` stays high at rest.
     - user trap
     - Datasheet: use the searched code and search again when leakage,
       temperature or supply change.
     - ``logic`` (case firing at rest).
   * - F9
     - At ss, 70 C and 1.14 V the 2 ke pulse peaks inside the tanh region of
       the Krummenacher pair, and the fine INL reads 2.25 %.
     - row missed
     - Cf of 3.6 fF lifts the pulse; Rref of 17 segments keeps the DAC span
       in electrons (design notes).
     - ``make inl-fine`` (rows ``inl_fine_crossing``, ``inl_fine_dense``).
   * - F10
     - On 33 even charges the hold drift bows the coarse ToT, 2.19 % at ss_cold.
     - row missed
     - Not repaired. Six attempts cut the diode's share; the two that met it
       cost the trim spread (design notes).
     - ``make inl-coarse`` (row ``inl_coarse_dense``, open).

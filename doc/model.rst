Channel model
=============

The channel model follows one hit from the injected charge to the two edges of
``hit``. It takes every parameter from block runs that its own bench makes at
the corner, and it is checked against a transistor run of the whole channel at
10 ke in the fine range. The model's figures are the walk residual and the jitter
of the specification, both stated as model figures.

Equations
---------

The charge left on the input is Q(t), the injected charge less the discharge so
far. The amplifier output does not follow Q at once. The charge that out has
seen is the convolution of every change of Q with the normalised step response
r(t) of sfo, and the swing of out is the inverse of the feedback curve Q(V) at
that charge. The swing of sfo follows from the swing of out through the
follower's own curve.

The Krummenacher pair compares sfo with bl. Settled, with the mirror at its rest
current, the in side of the pair takes Ikrum/2 (1 + tanh((dV - V0)/(2 n UT))), where
dV is the sfo swing below its rest. The settled discharge is therefore

    I(dV) = Ikrum/2 (tanh((dV - V0)/(2 n UT)) + tanh(V0/(2 n UT)))

where V0 is the offset at which the pair takes up the leakage and any imbalance
of its mirror at rest. With a matched mirror, tanh(V0/(2 n UT)) = -Ileak/Ikrum,
so the discharge at full swing is (Ikrum - Ileak)/2.

In a pulse the pair is not settled. The model carries the tail voltage as a state:
each side of the pair conducts exponentially in its gate-to-tail voltage, and the
tail capacitance Ct is charged by both sides, discharged by Ikrum and pulled by a
share Cg of it that goes to the sfo gate. The tail lags near the rest, and once the
pair is steered the gate share draws Cg dV/dt through the in side, about 0.15 nA at 150 mV/us
against 1.2 nA in the fine range. The mirror current falls slowly while sfo is
low, because its diode gets less than its rest current, by a gain times the
charge withheld from the diode. Every step of the model advances the tail by a
semi-implicit Euler step.

The comparator input is u = sfo - thr. At rest u is the threshold depth bl - thr
at the mid code plus the rest offset of sfo against bl. Each edge of ``hit``
follows u through a first-order lag and a fixed delay: ``hit`` rises when the
lagged u falls through the lower trip point and falls when it rises through the
upper one, so the hysteresis is part of the ToT. The lag and the delay of each
edge are fitted on the model's own sfo pulses played on the comparator block, so
they hold for the shapes that a hit gives. The leading edge is the time
from the start of the injection edge to the rise of ``hit``, taken from the
analog comparator edge before any 10 ns clock quantisation.

The walk is fitted as lead = a + b exp(-ToT/c) over 48 charges spaced evenly in
log from 1.5 ke to 100 ke in the coarse range, with no noise, and the rms
residual is ``walk_rms_ns``. The jitter is the rms noise of sfo - thr at rest,
from a ``.noise`` run of the channel from 1 Hz to 1 GHz, over the slope of sfo
where u crosses the lower trip point at 1.5 ke. ``jitter_ns`` is taken in the
coarse range, like the walk, and ``jitter_fine_ns`` in the fine range. The
comparator's own input noise is not in either figure.

Runs and parameters
-------------------

The ``model`` bench runs three decks at the corner that signoff gives.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Deck
     - What it simulates
     - Parameters taken
   * - ``charge``
     - the flat extraction of the whole channel in the test fixture, with its
       Krummenacher opened in a copy of the netlist (tail sink gate on vss, the
       sfo-side gate on bl) and a servo below 1 Hz that holds out at vref; a 1 ke
       step that stands 1.5 us, then a staircase to 100 ke in 0.4 us steps
     - Q(V) and sfo against out from the level 0.39 us after each step, each
       step taken against the trend before it; r(t) from the first step; the
       input level; Cf, Cadd and the knee as a fit of
       Q = Cf V + Cadd max(0, V - knee), printed only
   * - ``blocks``
     - bias, tdac, krum and comp, with in held at the input level and sfo
       driven as bl plus a source
     - threshold depth at the mid code in each range; rest offset where the
       pair takes up the leakage; in each range a ramp of sfo 0.3 V down from
       the rest in 2 us and back up in 2 us, and a 0.12 V step held 4 us; both
       trip points from a 1 mV/us ramp; lag and delay of each edge from six
       steps of 3 to 150 mV beyond the trip points, printed only
   * - ``replay_fine``, ``replay_coarse``
     - bias, tdac and comp, with sfo driven as bl plus its rest offset less the
       modelled swing of 1.5 to 25 ke (fine) and 1.5 to 100 ke (coarse)
     - lag and delay of each edge of ``hit`` in each range
   * - ``channel``
     - the flat extraction of the whole channel in the test fixture
     - ``.noise`` of sfo - thr in each range; one 10 ke hit in the fine range,
       whose ToT is compared with the model's ToT at the same measured charge
       (``tot_10ke_error_pct``)

The Krummenacher parameters come from the ramp. The drift of the mirror is the
slope of the step's last 2 us over its discharge. With the drift taken off, the
mean of the falling and the rising branch at each swing cancels the tail's lag and
the gate coupling to first order and gives Ikrum, n and V0. The tail capacitance
and its gate share are then searched on a grid, and all five are refined together
on the whole ramp with the state model above.

The charge and channel decks start from an operating point solved at 27 C first,
because at 0 C the flat channel fell back to the transient operating point from
the fixture's starts alone. The block decks take the fixture's starts under the
names of their own blocks.

The pair's gates both sit on bl in the charge deck. With the tail off and sfo on
one gate, the floating tail followed sfo down and recharged through the in side,
which took about half of a 1 ke step off the input within 1.5 us at ff_hot and
spoiled the feedback curve.

Every deck must finish without error and reach its operating point without
ngspice's transient fallback, every measure is checked before it is used, and
the bench exits non-zero otherwise. Each deck runs on one thread.

Figures
-------

The table holds the figures that ``signoff sim signoff/channel.toml model``
printed at each corner in the CI run of 2026-12-22 (Cf of 3.6 fF, Rref of 17
segments, I0 of five units),
with the whole channel and every leaf simulated from its extraction, at 0 pA of
leakage. Walk and jitter are model figures, and the ToT
error compares the model with the transistor run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - walk residual, coarse, 1.5 to 100 ke (ns rms, model)
     - 1.799
     - 1.506
     - 2.022
   * - jitter at 1.5 ke, coarse (ns rms, model)
     - 3.37
     - 2.667
     - 4.426
   * - jitter at 1.5 ke, fine (ns rms, model)
     - 3.849
     - 2.948
     - 4.865
   * - model ToT at 10 ke against transistors (%)
     - 1.035
     - 1.475
     - 0.8815
   * - ToT at 10 ke on transistors (us)
     - 1.805
     - 1.985
     - 1.536
   * - ToT at 10 ke on the model (us)
     - 1.824
     - 2.015
     - 1.549
   * - Ikrum, fine (nA)
     - 2.439
     - 2.186
     - 3.175
   * - Ikrum, coarse (nA)
     - 10.25
     - 10.17
     - 11.04
   * - n, fine
     - 1.251
     - 1.271
     - 1.204
   * - n, coarse
     - 1.253
     - 1.301
     - 1.214
   * - V0, fine (mV)
     - -0.9548
     - -0.6494
     - -4.002
   * - V0, coarse (mV)
     - -5.462
     - -9.586
     - -3.497
   * - tail capacitance, fine (fF)
     - 5.756
     - 5.894
     - 5.637
   * - gate share of it, fine (fF)
     - 1.023
     - 1.006
     - 1.03
   * - mirror drift, fine (per us)
     - 0.01333
     - 0.01812
     - 0.01277
   * - Cf of the adaptive fit (fF)
     - 6.271
     - 6.787
     - 5.815

With I0 of nine units, 1.5 ke in the coarse range gave no hit at the mid code at
ff_hot, and the walk residual missed 2 ns at tt and ss_cold, because the threshold
lay just below 1.5 ke and the leading edge climbed steeply over the lowest charges.
With five units every coarse charge from 1.5 ke fires, and the residual is 1.77 ns
at tt and 1.49 ns at ss_cold. At ff_hot it is 2.02 ns, just over the limit. The
model runs at the mid code, not at the code that a trim to 900 e in the coarse
range would give.

The flat extraction first gave about 25 % less gain at small charge than the leaf
extractions (Cf of the fit 7.76 against 6.02 fF at tt). out coupled 6.3 fF onto
vknee, whose filter holds it only through GOhm, so at small charges, where x
follows vknee, x moved with out a little and Cadd joined the feedback. With the
knee lane moved to Metal5 that coupling is 1.26 fF, and the fit gives 6.62 fF at tt.
The top-level wires between in, out and sfo add about 0.7 fF. The fine range
falling edge fits a lag at the grid's lower end (0.2 ns) with a delay near 140 ns,
which means the edge is a fixed delay on these pulses.

One corner takes about 3 minutes of CPU time, most of it in ngspice.

Planted fault
-------------

The fault ``krum_range_tied_high`` straps the Krummenacher's range input to the vdd
rail in ``channel.spice`` and in the channel's drawing alike, so the extraction
still matches. The discharge of the channel then runs at the coarse current in the
fine range, while the model's block run drives the range pin itself and keeps the
fine current. On a patched copy with its layout rebuilt, the transistor ToT at
10 ke fell from 1.766 to 0.547 us at tt and ``tot_10ke_error_pct`` rose to +227 %
(+220 % at ss_cold, +212 % at ff_hot), which fails the model row at every corner.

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

The Krummenacher pair compares sfo with bl. While a pulse lasts, the mirror
keeps its rest current and the in side of the pair takes
Ikrum/2 (1 + tanh((dV - V0)/(2 n UT))), where dV is the sfo swing below its rest.
The discharge is therefore

    dQ/dt = -Ikrum/2 (tanh((dV - V0)/(2 n UT)) + tanh(V0/(2 n UT)))

where V0 is the offset at which the pair takes up the leakage and any imbalance
of its mirror at rest. With a matched mirror, tanh(V0/(2 n UT)) = -Ileak/Ikrum,
so the discharge at full swing is (Ikrum - Ileak)/2, and the equation reduces to
-(Ikrum - Ileak)/2 tanh(dV/(2 n UT)) near the rest point. The pair's tail and
hold nodes settle in microseconds at nA, so the discharge follows this static
current through the pair's own normalised step response.

The comparator input is u = sfo - thr. At rest u is the threshold depth bl - thr
at the mid code plus the rest offset of sfo against bl. Each edge of ``hit``
follows u through a first-order lag and a fixed delay: ``hit`` rises when the
lagged u falls through the lower trip point and falls when it rises through the
upper one, so the hysteresis is part of the ToT. The leading edge is the time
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
     - bias, csa, agfb, follower, tdac and comp with the Krummenacher off and
       a servo below 1 Hz on the baseline; a 1 ke step that stands 1.5 us, then
       a staircase to 100 ke in 0.4 us steps
     - Q(V) and sfo against out from the level 0.39 us after each step, each
       step taken against the trend before it; r(t) from the first step; the
       input level; Cf, Cadd and the knee as a fit of
       Q = Cf V + Cadd max(0, V - knee), printed only
   * - ``blocks``
     - bias, tdac, krum and comp, with in held at the input level and sfo
       driven as bl plus a source
     - threshold depth at the mid code in each range; rest offset where the
       pair takes up the leakage; Ikrum, n and V0 from a 2 us ramp of sfo
       0.3 V below the rest; the pair's step response from a 0.12 V step;
       both trip points from a 1 mV/us ramp; lag and delay of each edge from
       six steps of 3 to 150 mV beyond the trip points
   * - ``channel``
     - the whole channel in the test fixture
     - ``.noise`` of sfo - thr in each range; one 10 ke hit in the fine range,
       whose ToT is compared with the model's ToT at the same measured charge
       (``tot_10ke_error_pct``)

The pair's gates both sit on bl in the charge deck. With the tail off and sfo
on one gate, the floating tail followed sfo down and recharged through the in
side, which took about half of a 1 ke step off the input within 1.5 us at
ff_hot and spoiled the feedback curve.

Every deck must finish without error and reach its operating point without
ngspice's transient fallback, every measure is checked before it is used, and
the bench exits non-zero otherwise. Each deck runs on one thread.

Figures
-------

The table holds the figures that ``signoff sim signoff/channel.toml model``
printed at each corner, with the drawn follower, agfb, csa, bias and comparator
simulated from their extractions and the Krummenacher and DAC from their
schematics, at 0 pA of leakage. Walk and jitter are model figures, and the ToT
error compares the model with the transistor run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - walk residual, coarse, 1.5 to 100 ke (ns rms, model)
     - 1.7192
     - 1.6927
     - 1.6811
   * - jitter at 1.5 ke, coarse (ns rms, model)
     - 3.9074
     - 2.9599
     - 4.9454
   * - jitter at 1.5 ke, fine (ns rms, model)
     - 4.5224
     - 3.5626
     - 4.8799
   * - model ToT at 10 ke against transistors (%)
     - -1.2127
     - 1.3749
     - -0.81291
   * - ToT at 10 ke on transistors (us)
     - 1.7446
     - 1.9106
     - 1.5231
   * - ToT at 10 ke on the model (us)
     - 1.7235
     - 1.9369
     - 1.5107
   * - walk from 1.5 to 100 ke (ns, model)
     - 59.411
     - 57.989
     - 60.063
   * - walk fit a (ns)
     - 20.066
     - 21.303
     - 19.525
   * - walk fit b (ns)
     - 195.64
     - 228.17
     - 170.98
   * - walk fit c (us)
     - 0.19132
     - 0.19957
     - 0.18761
   * - Ikrum, fine (nA)
     - 2.0687
     - 1.8836
     - 2.7501
   * - Ikrum, coarse (nA)
     - 10.14
     - 10.624
     - 10.856
   * - n, fine
     - 1.1344
     - 1.171
     - 1.1342
   * - n, coarse
     - 1.3996
     - 1.5643
     - 1.3125
   * - V0, fine (mV)
     - 21.166
     - 20.762
     - 14.381
   * - V0, coarse (mV)
     - 0.31031
     - -8.1373
     - 2.5658
   * - Cf of the adaptive fit (fF)
     - 5.8617
     - 6.3721
     - 5.3948
   * - Cadd of the adaptive fit (fF)
     - 34.573
     - 37.581
     - 36.027
   * - knee of the adaptive fit, out swing (mV)
     - 208.9
     - 184.37
     - 259.64
   * - rms misfit of the adaptive fit (% of Q)
     - 12.138
     - 12.321
     - 12.58
   * - bl - thr at the mid code, fine (mV)
     - 23.176
     - 20.367
     - 28.028
   * - lower trip point, sfo - thr (mV)
     - 1.9128
     - 1.5331
     - 2.7134
   * - upper trip point, sfo - thr (mV)
     - 8.415
     - 7.7697
     - 9.9178
   * - comparator lag, rising hit (ns)
     - 69.603
     - 76.445
     - 61.48

At ff_hot the comparator fit gave a delay of 5.7 ns after a lag of 61.5 ns for
the rising edge of ``hit`` and 28.3 ns after 83.5 ns for the falling edge, with
misfits of 2.6 and 3.1 ns over the six steps. The piecewise fit of Q(V) misses by
about 12 % rms because the knee of the drawn agfb is soft, so the model uses the
measured curve and prints Cf, Cadd and the knee only as a summary. The fitted V0
of 14 to 21 mV in the fine range is larger than the rest offset alone, because V0
and n also take up the departure of the pair's current from a pure tanh.

One corner takes 54 to 84 s of CPU time (tt 84 s, ss_cold 81 s, ff_hot 54 s,
extraction included), most of it in ngspice.

Planted fault
-------------

The fault ``channel_sfo_load_unit`` types the estimated wire load on sfo in
``channel.spice`` as 5 pF instead of 5 fF. The model's decks place the blocks
themselves and keep the 5 fF estimate, so only the transistor run sees the
fault. On a patched copy run at tt, the transistor ToT at 10 ke rose from 1.745 to 1.957 us, and
``tot_10ke_error_pct`` moved from -1.2 % to -11.9 %, which fails the model row.
The other corners were not run with the fault outside sign-off, which reruns the
row at all three.

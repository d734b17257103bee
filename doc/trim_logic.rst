Trim logic
==========

``trim_search`` (``logic/trim_search.sv``) finds the threshold code of one
pixel by a binary search over injection hits. It runs on the 100 MHz bench
clock and drives the 4-bit threshold DAC directly. The code that it finds holds
for the range in use and the leakage, temperature and supply at which it ran, so
you run it in each range and again whenever these change (see the datasheet,
section Using the channel).

Ports
-----

======== ========= ===========================================================
port     direction description
======== ========= ===========================================================
clk      input     100 MHz bench clock
rst_n    input     asynchronous reset, active low
start    input     a rising edge starts the search, or restarts it
hit      input     comparator output, asynchronous to clk
inj_req  output    high for one injection; the bench injects 900 e plus half an LSB
trim     output    threshold code, trim[3] the MSB, 0 the lowest threshold
done     output    high from the end of the search until the next start
======== ========= ===========================================================

At code 0, and at code 1 in the fine range, the threshold can lie within the
comparator's hysteresis of the rest level, so ``hit`` stays high at rest. Use the
code that the search finds. A range that has not been searched yet reads code 0
from the store, so its ``hit`` stays high until its search has run.

Sequence
--------

A rising edge of ``start`` sets the code to 1000. For each bit from the MSB
down, the block waits ``SETTLE_CYCLES`` for the DAC and the channel to settle,
then fires ``INJECTIONS`` requests. Each request holds ``inj_req`` high for
``PULSE_CYCLES`` and is followed by ``LISTEN_CYCLES`` in which a hit still
counts, and one gap cycle. The bit is kept if more than half of the injections
fired, because the threshold at the trial code then lies below the injected
charge. Otherwise it is cleared. The next lower bit is then set and tested. After
the LSB, ``done`` rises and the code stays on ``trim``.

A search takes 4 x (SETTLE_CYCLES + INJECTIONS x (PULSE_CYCLES + LISTEN_CYCLES + 1))
cycles, which is 58,528 cycles (585 us) with the default parameters. While the
search runs, ``trim`` shows the trial code, so the DAC follows it.

A new rising edge of ``start`` restarts the search from 1000 at any point.
Holding ``start`` high does not restart it again.

Hit capture
-----------

A hit near threshold can be shorter than a clock period. Its rising edge
therefore sets a hit latch, which a two-flop synchroniser reads at the end of
the listen window. The latch is held clear outside the pulse and listen states,
so a hit that arrives during settling, in the gap cycle or just after a restart
is not counted.

The level of ``hit`` goes through a second two-flop synchroniser and also counts
at the end of the window. This covers a comparator that sits above threshold at
rest (a trial code far below the target), which gives no rising edge after the
latch is released. Without it, such a code counted as a miss and the search
walked down to code 0.

Parameters
----------

=============== ======= ===============================================
parameter       default description
=============== ======= ===============================================
INJECTIONS      32      injections for each bit
SETTLE_CYCLES   200     wait after each code change
PULSE_CYCLES    50      length of ``inj_req``
LISTEN_CYCLES   400     window after the pulse in which a hit counts
=============== ======= ===============================================

The mixed-signal run uses a small ``INJECTIONS`` to keep the transient short.
With an odd count, a tie cannot occur.

Verification
------------

Three command benches of ``signoff/channel.toml`` check the block. None of them
depends on a process corner, so each runs once under the tt label.

``logic`` builds ``logic/trim_search_tb.sv`` with Verilator and runs two
searches side by side, one with the default parameters and one with 3
injections, 30 settle, 10 pulse and 60 listen cycles. A pixel model fires
on an injection when the charge exceeds the threshold at the present code. Its
threshold is given in DAC codes and may lie below code 0 or above code 15. The
ideal code is the threshold rounded to the nearest code and clamped to 0 and 15.

======================== ======================================================================== =========
case                     what is varied                                                           tolerance
======================== ======================================================================== =========
clean hits               160 thresholds from -1.94 to 17.94 codes, 150 ns hits                    exact
short hits               80 thresholds, 3 ns hits at shifting phases against clk                  exact
late hits                80 thresholds, hits after the end of ``inj_req`` up to 5 cycles          exact
                         before the window closes
majority edge            exactly half of the injections fire (bits cleared), one more             exact
                         fires (bits kept)
firing at rest           24 thresholds from 10.25 to 21.75 codes, ``hit`` held high at            exact
                         codes more than 4 below the threshold
restarts                 restart in settling, in a pulse, with a hit pending, in the last         exact
                         bit, and with ``start`` held high
noise                    80 thresholds, seeded noise of 0.3 LSB rms on each injection             one code
======================== ======================================================================== =========

Every search is also checked for its length, 4 x INJECTIONS injections, a
trial code with the bit under test set and the lower bits clear, the length of
each ``inj_req`` pulse, and quiet outputs after ``done``.

``reset`` runs ``logic/trim_search_reset_tb.sv`` in Icarus. It holds ``rst_n``
low with ``start`` unknown and ``hit`` floating and then unknown, releases it
while ``hit`` is still unknown, runs a whole search with the default parameters
and then resets in the middle of a second search. Every output is sampled 1 ns
after each clock edge, and each unknown sample (x or z) counts.

``flow`` runs the stock OpenROAD flow on sg13g2_stdcell with the configuration
in ``flow/``. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners, with a 5 % derate in the SDC. Timing is repaired again
after the clock tree, with the port budgets taken from its mean arrival.
``flow/judge.tcl`` then reads ``6_final.odb`` with both corners and the flow's
own extraction, and reports the worst setup and hold slack at each. The
routing violations are the last count of the detailed router plus the
antenna violations. The work folder lies under the run folder of the bench and
is emptied on each run.

The hit latch is clocked from the ``hit`` port in the SDC. Every path between
that domain and clk is a crossing and is bounded to one clock period without a
hold check: the latch into its synchroniser, the ``hit`` level into its own
synchroniser, and the latch clear and the reset release into the latch.

Results
-------

The figures below come from ``signoff sim signoff/channel.toml logic --corner tt``
and the same command for ``reset`` and ``flow``, each run once on the committed
RTL.

============================== ============ ===========
figure                         result       limit
============================== ============ ===========
logic.failures                 0            at most 0
reset.unknown_outputs          0            at most 0
flow.route_violations          0            at most 0
setup slack, slow corner       4.932 ns
setup slack, fast corner       6.076 ns
flow.setup_slack_ns            4.932 ns     at least 0
hold slack, slow corner        0.351 ns
hold slack, fast corner        0.115 ns
flow.hold_slack_ns             0.115 ns     at least 0
============================== ============ ===========

The routed block holds 42 flip-flops in 4,345 um2 of standard cells at 38 %
utilisation. The testbench takes about 30 s, of which about 13 s is the build,
the reset test about 1 s and the flow under 2 minutes on two cores.

The planted fault ``logic_majority_off_by_one`` keeps a bit when exactly half of
its injections fired. Applied to a copy, it left every sweep passing and failed
the majority edge case of the 32-injection search (code 15 where 0 was
expected), so the bench printed ``failures = 1``. With 3 injections the fault
cannot show, because no tie is possible.

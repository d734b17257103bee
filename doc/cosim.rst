Trim search in the channel transient
====================================

The ``cosim`` bench runs the threshold trim search (``trim_search``) as compiled
SystemVerilog inside one ngspice transient of the whole channel at tt. Verilator
turns the logic into a shared library, and ngspice's d_cosim model runs it between
XSPICE bridges. The channel is the one of every other bench, the flat Magic
extraction of the whole drawn channel.

The search runs once in the coarse range and once in the fine range. The code of
each range is kept in a small store beside the search. The fine code is then
checked with a 1 ke hit, which must give exactly one pulse, and a 0.3 ke hit, which
must give none.

Logic
-----

``trim_search_cosim`` (``logic/trim_search_cosim.sv``) holds the search and the
store, ``trim_store`` (``logic/trim_store.sv``). Verilator's port list for ngspice
does not keep the order of the ports, so the wrapper has exactly one input vector
and one output vector.

.. list-table:: Wrapper ports
   :header-rows: 1

   * - Bit
     - Signal
     - Description
   * - ``inputs[4]``
     - clk
     - 100 MHz bench clock
   * - ``inputs[3]``
     - rst_n
     - asynchronous reset, low active
   * - ``inputs[2]``
     - start
     - a rising edge starts a search
   * - ``inputs[1]``
     - range_select
     - range of the channel, 0 fine and 1 coarse
   * - ``inputs[0]``
     - hit_n
     - hit of the channel after the fixture's inverter
   * - ``outputs[5]``
     - done
     - high once the search has finished
   * - ``outputs[4]``
     - inj_req
     - high while the bench must hold an injection
   * - ``outputs[3:0]``
     - trim
     - code to the DAC, trim3 first

The store keeps one register for each range. While a search runs, the DAC follows
the search's code, and on the rising edge of done the code is written to the
register of the selected range. Otherwise the DAC gets the register of the selected
range, so a range that has not been searched yet reads code 0. The DAC output is
registered on the clock.

The search runs with short waits, set by the channel's own settling.

.. list-table:: Search parameters
   :header-rows: 1

   * - Parameter
     - Value
     - Reason
   * - INJECTIONS
     - 3
     - a bit is kept on two or three hits
   * - SETTLE_CYCLES
     - 80 (0.8 us)
     - thr settles within 0.1 mV of a code change
   * - PULSE_CYCLES
     - 25 (0.25 us)
     - the hit of a charge near threshold comes about 0.1 us after the step
   * - LISTEN_CYCLES
     - 180 (1.8 us)
     - sfo is back within 0.1 mV about 1.1 us after the falling ramp of the
       injection, and the next request follows 1.3 us after that ramp

``make cosim`` copies the three files to ``build/cosim`` and builds
``build/cosim/trim_search_cosim.so`` with ``ngspice vlnggen`` in about 10 s.
``make run`` and ``make signoff`` depend on it. The wrapper is copied to a ``.v``
name because vlnggen names the library after its first ``.v`` argument.

Testbench
---------

Every stimulus reaches the channel and the logic as an analog edge.

- The clock comes from a digital oscillator through a gate and a dac_bridge with
  1 ns edges, then 1 kOhm into the input bridge.
- Each rising edge of inj_req drives a dac_bridge that steps by 900 e plus half an
  LSB of 75 e across Cinj, with a 5 ns rise. The fixture's 1 kOhm is in series.
  The step is scaled by the corner's MIM density as in the other benches.
- The 1 ke and 0.3 ke checks come from a PWL source in series with that bridge.
- The trim bits and done leave the logic through dac_bridges with 1 ns edges, and
  the trim bits enter the channel through the fixture's kit inverters.
- Hit reaches the logic through the fixture's kit inverter and an adc_bridge at 30
  and 70 % of vdd.

The input bridge, the oscillator, the gate and d_cosim have 10 ps delays in place
of XSPICE's default of 1 ns, and the output bridges have the edge times given
above.

The falling edge of an injection injects the opposite charge. A fast fall drives
sfo 21 mV above its rest, so the bridge ramps the injection down over 0.5 us.

.. list-table:: Schedule
   :header-rows: 1

   * - Time (us)
     - Event
   * - 0
     - coarse range, reset asserted, clock running
   * - 0.2
     - reset released
   * - 0.5
     - start of the coarse search
   * - 29.5
     - coarse code and done read
   * - 30
     - clock stopped
   * - 30.5
     - range set to fine
   * - 229.5
     - clock started again
   * - 230
     - start of the fine search
   * - 259
     - fine code and done read
   * - 260
     - 1 ke
   * - 263
     - 0.3 ke
   * - 266
     - range set to coarse, stored coarse code read at 266.9

A change of range upsets the baseline for a long time. From coarse to fine, sfo
falls to about 20 mV, hit stays high for 44 us, and the baseline needs about 200 us
to come within 0.1 mV of its rest. From fine to coarse, sfo rises by about 50 mV and
settles with a time constant near 10 us. The coarse search therefore runs first
from the operating point, and the bench changes the range once, with the clock
stopped during the wait. The logic holds its latch in reset while it is idle, so
the long hit is not counted.

Results
-------

The post script (``benches/cosim_post.py``, with ``gamutpixel/cosim.py``) reads the
waveforms and prints the figures below. It counts the injection requests from the
injection node and gives each hit to the request whose 2.05 us window it falls in.
It then works out the code that these hits must give and compares it with the code
the logic drove.

``errors`` counts each of the following.

- A search that has not raised done by its read time.
- A code of 0 or 15, which means that the search ran off the span.
- A search whose code differs from the one its hits give, or whose hits cannot be
  given to 12 requests.
- A 1 ke hit without exactly one pulse, or hit high at the start or end of a check.
- A 0.3 ke hit with any pulse.
- A stored code that differs from the one found, read back in each range.

The figures of one run at tt (ngspice 45, 0 pA of leakage, ``signoff sim
signoff/channel.toml cosim --corner tt`` on the extracted channel with I0 of three
units) are listed here.

.. list-table:: Figures at tt
   :header-rows: 1

   * - Figure
     - Value
     - Description
   * - ``cosim.errors``
     - 0
     - row ``trim_cosim``, at most 0
   * - ``cosim.code_coarse``
     - 7
     - trials 8, 4, 6 and 7 fired 0, 3, 3 and 3 times
   * - ``cosim.code_fine``
     - 7
     - trials 8, 4, 6 and 7 fired 0, 3, 3 and 3 times
   * - ``cosim.code_coarse_stored``
     - 7
     - read from the store after the checks
   * - ``cosim.pulses_1ke``
     - 1
     - on the fine code
   * - ``cosim.pulses_300e``
     - 0
     - on the fine code
   * - ``cosim.tot_1ke_ns``
     - 454.0
     - ToT of the 1 ke hit
   * - ``cosim.stray_pulses``
     - 0
     - hits outside every request window of the searches
   * - ``cosim.q_search_min_e``, ``cosim.q_search_max_e``
     - 958.9, 965.0
     - charge of the 24 requests, from Cinj and the step across it
   * - ``cosim.q_1ke_e``, ``cosim.q_300e_e``
     - 1022.8, 306.9
     - charge of the checks

Run time
--------

You run the bench with ``signoff sim signoff/channel.toml cosim --corner tt``
after ``make layout`` and ``make cosim``. The run takes 4 to 5 minutes of CPU on
one core (3 min 49 s and 4 min 59 s in two runs of the same deck on a shared
machine) and 65,684 time points. While the clock runs, the transient takes about
9 points a clock period, and while it is stopped about 20 points a microsecond.
A pulse source for the clock puts four breakpoints into every period and took
about 20 points a period, and a capacitive load on the clock node took more than
60, so neither is used.

``make cosim`` fails when the library is missing after the build. The deck does not
check for it, because ngspice lowers the case of a path in a control line and its
fopen missed the library under a mixed-case folder. Without the library the searches
never raise done, and the post script counts each as an error.

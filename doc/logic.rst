Counter logic
=============

The counter (rtl/osc_counter.sv) counts rising edges of the comparator's output ``osc`` while a
gate of 40 periods of the 20 MHz ``clk`` is open, which gives about 98 at the 49 MHz of the
trimmed oscillation. The count itself lives in the osc domain. The clk domain drives it through
two flags, ``clear`` and ``gate``, which each cross through two flops clocked by osc and come back
through two flops clocked by clk. Every step waits for such an echo, so a dead or stuck oscillation
always ends in a time-out, which reports a count of 0 with ``done``, and never in a stale count.

Sequence
--------

A rising edge of ``start`` in IDLE clears ``count`` and ``done`` and starts the sequence. A start
in any other state is ignored. ``rst_n`` is asynchronous and resets both domains.

.. list-table::
   :header-rows: 1

   * - state
     - clk domain drives
     - leaves when
     - on time-out (8 clk periods)
   * - IDLE
     - ``clear`` and ``gate`` low
     - ``start`` rises
     -
   * - CLEAR
     - ``clear`` high, the osc count is held at zero
     - the echo of ``clear`` is high
     - ``done`` with count 0
   * - RELEASE
     - ``clear`` low
     - the echo of ``clear`` is low
     - ``done`` with count 0
   * - GATE
     - ``gate`` high for exactly 40 clk periods
     - the 40th period ends
     -
   * - ACKNOWLEDGE
     - ``gate`` low
     - the echo of ``gate`` has been seen high and is low again
     - ``done`` with count 0

The osc count is captured into ``count`` with ``done`` only in ACKNOWLEDGE, after the closed gate
has been echoed. By then the count has been still for at least two clk periods, so its bits cross
without a synchroniser. The count saturates at 255.

Testbench
---------

The logic bench (tb/osc_counter_tb.sv, run by tb/logic.sh in Verilator) drives the counter from a
model of the oscillation: a square wave of set frequency with a fixed-seed start phase and a
uniform jitter of 20 ps peak on every half period. It prints ``failures = N``, which the row
logic_bench holds to zero. A count passes when it lies within one of 40 clk periods times the
frequency (255 above saturation). The cases are:

- three counts each at 20, 31.3, 38.7, 45.2, 48.73, 49, 51.85, 71.9, 99.7 and 140 MHz, the last
  one saturated;
- osc stuck high and stuck low after a good count, and osc dying in the gate and in CLEAR, each
  of which must read 0 with ``done``, followed by a good count;
- back-to-back starts, each on the clock edge after the previous ``done``, with the frequency
  changed between them and a stuck oscillation among them;
- a second start during the gate and a start held high, which must not start another measurement;
- reset asserted in each of IDLE, CLEAR, RELEASE, GATE and ACKNOWLEDGE, which must clear
  ``count`` and ``done`` at once and leave a good count after it.

At 49 MHz a 39-cycle gate gives 95 or 96 against 98, and the planted fault gate_39 (that slip,
tests/faults/gate_39.patch), applied to a scratch copy of commit 3ee83ec, made the bench print
49 failures.

Outside CI, the same bench in a scratch copy of commit 297febe scanned 5 to 14 MHz in steps of 0.5
MHz, four counts each, and 150 to 400 MHz. Every count was right from 6 MHz up, and 255 above
saturation. At 5 and 5.5 MHz every second measurement timed out with 0, because the two osc periods
of each crossing then take about as long as the 8-period time-out. The trimmed oscillation runs
near 49 MHz, far above that limit.

The reset test (tb/osc_counter_reset_tb.sv, run by tb/reset.sh in Icarus) starts with every
register unknown, asserts reset, and counts each bit of ``count`` and ``done`` that is unknown
while reset is asserted, while it is held for three clk periods, after it is released and after
a whole measurement. It prints ``unknown_outputs = N``, which the row logic_reset holds to zero.
It runs from power-up, from power-up with both clocks stopped, with ``start`` and ``osc`` unknown
during reset, and with every register forced unknown in each state of the sequence.

Both run outside sign-off with ``make logic-bench`` and ``make logic-reset``.

Flow
----

flow/run.sh takes the counter through the stock OpenROAD flow for sky130hd in its own folder
(``make logic-flow`` uses build/flow), and flow/report.tcl then times the routed database with its
parasitics in OpenSTA and reads the detailed router's report.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - corners
     - slow: ss, -40 C, 1.60 V; fast: ff, 100 C, 1.95 V (sky130_fd_sc_hd Liberty). The cells are
       slowest cold at the low supply and fastest hot at the high one, and the kit's nearest
       Liberty to 85 C is at 100 C
   * - clk
     - 50 ns
   * - osc
     - 5 ns, above the fastest oscillation of any trim code (about 75 MHz, from a top-code
       cutoff of 94 MHz at ss_low) and the counter's saturation at 127.5 MHz
   * - clock relation
     - asynchronous, as every crossing is synchronised and the count is captured only after
       the echo of the closed gate
   * - ports
     - ``start`` and ``rst_n`` 10 ns after clk, ``count`` and ``done`` 10 ns before it
   * - derate
     - 0.95 early, 1.05 late, on cell and net delays, in the flow and in the report
   * - hold margin
     - 0.1 ns
   * - floorplan
     - die 90 by 90 um, core 70 by 70 um, placement density 0.4
   * - synthesis
     - ``-noabc``, NUM_CORES 2

The figures below come from ``signoff sim signoff/tafbiquad.toml flow --corner tt`` on commit
96e369a, from the routed layout with the parasitics that OpenRCX extracted in the flow.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack
     - 1.475 ns (osc count)
     - 4.016 ns
   * - worst hold slack
     - 0.686 ns
     - 0.219 ns (osc-domain synchroniser)
   * - detailed routing violations
     - 0
     -
   * - standard cells, without taps and fill
     - 203 (40 flip-flops)
     -
   * - flow time on 2 cores
     - 1.5 minutes
     -

The flow's ``make lvs`` is not run, because it fails as installed on sky130hd. The counter's layout
is not checked by Magic and Netgen here, because no locked row asks for it.

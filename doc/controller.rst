Test controller
===============

The production test is run by ``emmsd_ctrl`` (rtl/emmsd_ctrl.sv), a small
sequencer clocked by the modulator's own DCLK. A tester raises ``tm``, the
controller shorts the input through the test mux, lets the loop settle, counts
the ones on DOUT and compares the count with a window set on pins. In the uc2
transistor bench it runs in ngspice's d_cosim through the wrapper
benches/emmsd_ctrl_cosim.sv.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - DCLK, 1.024 MHz, rises with phase 2
   * - rst_n
     - in
     - asynchronous reset, active low
   * - tm
     - in
     - test request from the tester, asynchronous to DCLK
   * - dout
     - in
     - modulator decision, sampled at the rising edge of DCLK
   * - win_lo[8:0], win_hi[8:0]
     - in
     - pass window, both edges inclusive
   * - test_en
     - out
     - registered, drives TEST of the test mux
   * - count[8:0]
     - out
     - ones counted so far
   * - done
     - out
     - count complete
   * - pass
     - out
     - done and win_lo <= count <= win_hi

Sequence
--------

Edges below are rising DCLK edges, counted from the edge on which test_en
rises.

- ``tm`` passes a two-stage synchroniser, and test_en is asserted on the third
  edge at which tm is high.
- The samples of edges 1 to 32 are dropped while the loop settles.
- The samples of edges 33 to 288 are counted, so that count holds exactly 256
  samples. done is asserted on edge 288.
- pass follows the window pins at once, without a clock, so a tester can try
  several windows on one count. A window with win_lo > win_hi never passes.
- count, done and pass hold as long as tm stays high.

When tm falls, test_en is released and count, done and pass are cleared on the
third edge after it, whatever the phase. A tm pulse of n cycles gives n cycles of
test_en. rst_n clears every register without a clock, and the sequence restarts
through the synchroniser after its release.

Testbench and reset test
------------------------

``benches/ctrl_tb.sv`` holds a reference model written apart from the RTL. It
counts the edges since the one that raised test_en, instead of modelling the
controller's states. Every rising edge is checked 1 ns after it, on all four
outputs and for X or Z. The bench drives DOUT and the tester's pins 490 ns after
each edge, as the modulator does. On top of the model it has directed cases with
counts written into the bench:

- test_en on the third edge after tm rose, and again after a drop or a reset
- ones placed at edges 32, 33, 288 and 289 (only 33 and 288 count), done on edge
  288 and not on 287
- counts of 0, 2, 256 and a random one, each judged against windows on both
  sides of each edge, of width one, and with win_lo > win_hi
- tm pulses of one and two cycles, and tm dropped while settling, while counting,
  one edge before the last sample and after done
- rst_n asserted between edges while settling, while counting and after done.
  The outputs must clear before the next edge and stay clear for three edges.
- 24 seeded random runs (fixed seed) with a random ones density and window, each
  ending in a drop, a reset or a full count with a window sweep

``benches/ctrl_reset_tb.sv`` starts with the clock, rst_n and every input
unknown, asserts rst_n and checks all outputs at once, before any clock edge.
It then runs six rounds of four cycles in reset, with the inputs unknown or
random, and 40 cycles after each release with random inputs. In the last three
rounds tm is held high, so that the count starts within the checked cycles.
Every check fails on any unknown output.

``scripts/ctrl_sim.tcl`` compiles both with ``iverilog -g2012`` and prints
``failures = N``. It fails when either does not compile, when vvp stops, or when a
closing line is missing, repeated, garbled or reports no checks. ``make ctrl-sim``
runs it into build/ctrl_sim.

.. list-table::
   :header-rows: 1

   * - Bench
     - Checks
     - Failures
   * - ctrl_tb
     - 44124
     - 0
   * - ctrl_reset_tb
     - 290
     - 0

The figures come from ``signoff sim signoff/emmsd.toml ctrl_sim --corner tt``
(RTL in Icarus 13). The planted fault ``ctrl_window_edge`` makes the lower edge of
the window exclusive. On a patched copy of the project the same command reads
``failures = 110``.

Flow
----

``scripts/ctrl_flow.tcl`` runs the kit's stock ORFS flow (platform ihp-sg13g2,
sg13g2_stdcell) from flow/emmsd_ctrl/config.mk, with ``WORK_HOME`` in the run
folder (build/ctrl_flow, or the folder of the signoff bench). The flow repairs
both Liberty corners (``CORNERS = slow fast``) with a hold margin of 0.1 ns. It
uses clock-tree clusters of 8, tracks on the cells' grid (0.48 µm in x, 0.42 µm in
y on Metal1 to Metal5), a global-routing adjustment of 0.3 and no decap fill.
After the flow, OpenROAD times the routed design with its OpenRCX parasitics,
one corner at a time, at slow_1p08V_125C and fast_1p32V_m40C, with a derate of
1.05 late and 0.95 early. The script prints the worst setup and hold slack of
both corners and the detailed router's last count of violations, which must
agree with its DRC report. ``make ctrl-flow`` runs it.

The constraints (flow/emmsd_ctrl/constraint.sdc) follow the modulator's timing:

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
   * - clk
     - 976.5625 ns period, 2 ns input transition, 1 ns setup uncertainty
   * - dout
     - valid from 490 ns after the edge to 400 ns before the next one
       (input delay 490 ns minimum, 576.6 ns maximum), driven by sg13g2_buf_1
   * - tm, rst_n
     - false paths. tm is synchronised. A release of rst_n near an edge is
       harmless, because every register's next state equals its reset value while
       the synchroniser holds zeros.
   * - win_lo, win_hi
     - false paths, since they are set before tm rises and reach only pass
   * - outputs
     - settle within half a period (output delay 488.3 ns maximum, 0 minimum),
       5 fF load

Results of ``signoff sim signoff/emmsd.toml ctrl_flow --corner tt`` (routed layout,
OpenRCX parasitics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - Worst setup slack
     - 398.232 ns (dout to count[7])
     - 398.785 ns
   * - Worst hold slack
     - 0.297 ns
     - 0.125 ns (tm_sync[0] to tm_sync[1])

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, fill excluded
     - 219, of which 25 flip-flops
   * - Cell area
     - 2957 µm², 41 % of the core
   * - Die
     - 121.6 × 121.6 µm
   * - Detailed-route violations
     - 0
   * - CPU time of the flow and both timing runs
     - 1.8 minutes (88 s user, 20 s system), two threads

The setup slack is that of the DOUT input path, whose budget is set by the
modulator and not by the logic. The hold slack is the smallest margin on the
synchroniser's second stage after the clock tree. The layout was not checked by
DRC or LVS outside the flow, and its GDS is not committed.

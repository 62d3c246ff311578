dq_logic through the OpenROAD flow
==================================

dq_logic goes through the kit's stock OpenROAD flow for asap7 with two short files in flow/: a
config.mk that names the RTL, the SDC and the corners, and the SDC itself. Nothing in the flow's
scripts is changed. The flow bench (``python3 -m dilinkscan.flow``, signoff bench ``flow``) runs
its stages one after another, prints each stage's start, end and CPU time as it goes, and then
reads its figures from the flow's own reports. ``make flow`` does the same into build/flow_bench.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Synthesis
     - Yosys with read_slang, CORNER = WC, so the netlist is mapped against the slow Liberty
   * - Corners for repair and timing
     - CORNERS = slow fast, from the kit's SS (0.63 V, 100 °C) and FF (0.77 V, 0 °C) NLDM Liberty
   * - Derate
     - 5 % in the SDC (late 1.05, early 0.95), on data and clock paths at both corners
   * - Floorplan
     - 30 % core utilisation, square, 2 µm margin; placement density 0.5
   * - Repair margins
     - 10 ps of setup and of hold
   * - Threads
     - one a core of the machine

The flow times both corners in one session. After the finish stage, flow/corners.tcl writes the
worst setup and hold slack of each corner and the count of unconstrained endpoints into
reports/asap7/dq_logic/base/6_corners.rpt, from OpenSTA's own check_setup. The router's violations
come from the last count in logs/asap7/dq_logic/base/5_2_route.log, and power, cells and area from
the finish report and its metrics. A missing report or a line the bench can't read fails it.

Constraints
-----------

The SDC is in ps and fF, as the asap7 Liberty is.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Constraint
     - Reason
   * - clk_ser 500 ps, clk_word 1000 ps
     - both come from one source, so every path between them is timed at its real phase
   * - rx_clk 500 ps
     - the WCK-side write clock of the receive FIFO
   * - rx_clk asynchronous to clk_word
     - nothing crosses between them directly
   * - set_max_delay 500 -ignore_clock_latency from rx_clk to clk_ser, and no hold check there
     - rx_clk moves against clk_ser over the whole delay range (116 to 315 ps of it), so the FIFO's
       slots and its start flag are held to one rx_clk period of data path. OpenSTA spells
       -datapath_only this way, and a clock group would have removed the limit
   * - inputs 200 ps after clk_word, rx_data 100 ps after rx_clk
     - 20 % of the word clock for the APB and byte ports, and the received byte a fifth of a
       period after its own clock
   * - outputs 200 ps before clk_word, tx_data 100 ps before clk_ser
     - the same shares on the way out
   * - zq_cmp 200 ps after clk_word
     - the ZQ cell's latch changes only after zq_clk, which the logic drives, and two synchroniser
       flops take it
   * - rst_n false path
     - each domain releases it through its own synchroniser
   * - 2 fF on every output, a BUFx2 driving each word input
     - the next stage's load and a plain driver

No endpoint is left without a clock. A planted fault (fault_layout,
tests/faults/sdc_no_write_clock.patch) drops rx_clk from the SDC, as an SDC written for the two
word clocks alone would, and must leave the FIFO's write side unconstrained, which the row
flow_unconstrained catches.

Closing timing
--------------

The first run ended at −605 ps of setup slack at the slow corner. The sequencer decided a scan
point in one clock, from the error count through the run bookkeeping's subtractions and comparison
to the midpoint adder (doc/design_failures.rst). Its decisions now pass two register stages, and
the APB block selects its timeout slots by comparing with constants instead of through an adder.
The margin map lost its reset, which removed 1,024 tie cells that the router had to reach.

Results
-------

From the flow bench in ``.ci/run`` on a clean clone of commit d2aab93. A run of
``signoff sim signoff/dilinkscan.toml flow`` on the same sources before it gave the same figures to
the last digit, so the flow is repeatable.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - slow
     - fast
   * - worst setup slack
     - 40.9 ps
     - 284.6 ps
   * - worst hold slack
     - 55.0 ps
     - 23.5 ps
   * - power, the flow's vectorless estimate
     - 6.29 mW
     - 10.20 mW

The router left no violation and no endpoint is unconstrained. The routed logic holds 15,564
cells (ties, taps and buffers included, fill excluded) with 2,000 µm² of cell area in a 6,072 µm²
core. In CI, sharing the cores with the lane and model benches, the flow took 659 s of wall time and
43 CPU-min. Alone on 8 cores it took 439 s and 32 CPU-min, 27 of them in the detailed router, whose
first pass leaves about 2,900 violations that three more passes clear.

.. image:: dq_logic_layout.png
   :width: 60 %

dq_logic through the OpenROAD flow
==================================

dq_logic goes through the kit's stock OpenROAD flow for asap7 with a few short files in flow/: a
config.mk that names the RTL, the SDC, the corners and the placement settings, the SDC itself, the
global router's layer settings (fastroute.tcl), and two report scripts that the flow's hooks call
after the floorplan and after the final report.
Nothing in the flow's own scripts is changed. The flow bench (``python3 -m dilinkscan.flow``, signoff bench ``flow``) runs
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
     - 45 % core utilisation, square, 2 µm margin; placement density 0.6
   * - Cell padding
     - 2 sites each side in global placement, 1 in detailed placement
   * - Repair margins
     - 10 ps of setup and of hold
   * - Global routing
     - M2 derated by 70 %, every other layer by the kit's 25 %; M2 to M7 for signals, M4 to M7
       for clocks
   * - Threads
     - four, or DILINKSCAN_FLOW_THREADS; placement runs on one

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

Constraints bench
-----------------

The count of unconstrained endpoints depends on the SDC and the netlist only, so it does not wait
for the routed layout. The constraints bench (``python3 -m dilinkscan.constraints``, signoff bench
``constraints``) runs synthesis and the first floorplan step, where flow/constraints.tcl (the
floorplan's POST_FLOORPLAN_TCL hook) writes reports/asap7/dq_logic/base/2_constraints.rpt from
OpenSTA's check_setup. It prints each stage's start, end and CPU time like the flow bench, then the
count as ``unconstrained_endpoints``, which the row flow_unconstrained reads. The flow bench still
prints its own count on the routed netlist. Both go through the same Tcl procedure in
flow/unconstrained.tcl, which stops the run if check_setup mentions unconstrained endpoints in a
line it can't read, so a changed message can never pass as zero.

We checked it with ``signoff sim signoff/dilinkscan.toml constraints`` with the bench of commit
64e0745, on the working tree and on a git worktree with the fault's patch applied.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Tree
     - unconstrained endpoints
     - CPU time
   * - clean
     - 0
     - 115 s
   * - with sdc_no_write_clock.patch
     - 68
     - 125 s

The 68 are the FIFO's 64 slot flops, its two write pointer flops and the two rx_clk synchroniser
flops. With the reset scheme and the floorplan of commit 09553c1 the same two runs gave 0 and 68
again. The last CI run counted 36 on the routed netlist with the same patch. The fault now costs
about 2 CPU-min instead of a whole flow of about 43.

Closing timing
--------------

The first run ended at −605 ps of setup slack at the slow corner. The sequencer decided a scan
point in one clock, from the error count through the run bookkeeping's subtractions and comparison
to the midpoint adder (doc/design_failures.rst). Its decisions now pass two register stages, and
the APB block selects its timeout slots by comparing with constants instead of through an adder.
The margin map lost its reset, which removed 1,024 tie cells that the router had to reach.

Results
-------

From ``DILINKSCAN_FLOW_THREADS=3 SIGNOFF_DIR=build/runC python3 -m dilinkscan.flow`` on the RTL
and flow files of commit 653675f (run C in Router passes below), on this machine beside other
work at a load of 4 to 9.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - slow
     - fast
   * - worst setup slack
     - 16.0 ps
     - 290.9 ps
   * - worst hold slack
     - 58.3 ps
     - 24.9 ps
   * - power, the flow's vectorless estimate
     - 9.72 mW
     - 15.70 mW

The router left no violation and no endpoint is unconstrained. The routed logic holds 20,611
cells (taps and buffers included, fill excluded) with 2,807 µm² of cell area in a 5,946 µm² core.
The flow took 1,162 s of wall time and 2,712 CPU-s, 2,369 of them in routing. Note that power is
higher than in the NRZ runs of the table in Router time, because the PAM3 logic is larger and
synthesis maps every flop without an asynchronous reset to DFFHQx4, the kit's four-drive flop.
The picture below is of the CI run of d2aab93, before the padding and the PAM3 logic.

.. image:: dq_logic_layout.png
   :width: 60 %

Router time
-----------

Before the padding, in CI and sharing the cores with the lane and model benches, the flow took
659 s of wall time and 43 CPU-min. Alone on 8 cores it took 439 s and 32 CPU-min, 27 of them in the
detailed router. To see where the time goes we ran the flow's stages through
``dilinkscan.flow.run_stage`` at ``NUM_CORES=3``, with a design config that includes
flow/config.mk and points VERILOG_FILES at a copy of rtl/ from commit a8d01df, once with the
settings of commit a8d01df and once with the padding of commit 134accf. The second run took
synthesis and the floorplan from the first, since the padding does not reach them. The machine was
shared with other work at a load of 12 to 18 on 8 cores, which roughly doubles every CPU time
against a quiet machine, so the ratios carry over to CI and the seconds do not.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - CPU time (s)
     - before
     - after
   * - synthesis
     - 55
     - 55
   * - floorplan
     - 74
     - 74
   * - placement
     - 310
     - 319
   * - clock tree
     - 87
     - 74
   * - global route
     - 711
     - 157
   * - of which pin access
     - 561
     - 44
   * - detailed route
     - 4,669
     - 3,928
   * - of which pin access
     - 582
     - 43
   * - of which first pass
     - 1,626
     - 1,624
   * - of which second pass
     - 1,756
     - 1,692
   * - of which later passes
     - 632
     - 475
   * - fill and finish
     - 115
     - 117
   * - whole flow
     - 6,033
     - 4,742
   * - whole flow, wall time
     - 5,161
     - 4,341

Pin access ran twice, once before global routing and again in the detailed router, and each time
it spent most of its 9 to 10 CPU-min on about 10,500 groups of abutted cells, whose access
patterns it searches together. With one free site on each side of every cell, each cell is its
own group, and pin access takes under a minute. That is a fifth of the flow's CPU time.

The detailed router's first pass is not cheaper. It left 2,940 violations before and 2,782 after,
and in both runs more than 1,100 of them are end-of-line keep-out on M2, with spacing, short and
recheck entries on M2 and M3 making up most of the rest. Spreading the cells did not reduce them,
which points inside the cells rather than between them. OpenROAD's tracker has a report of the
same thing on asap7 ("drt: pin access issues with EOL rules"), where pin access picks access points
on neighbouring M2 tracks of one cell that the M2 end-of-line keep-out then forbids. We tried no
other setting against it, so the first two passes still take 55 CPU-min at this load, more than
half of the flow.

Router passes
-------------

With the PAM3 logic the flow grew to about 21,600 cells, and the CI run of 60be457 took 2,641 s of
wall time and 136 CPU-min at eight threads beside the other benches, 6,845 CPU-s of them in
routing. We read the detailed router's log (logs/asap7/dq_logic/base/5_2_route.log) of three runs
at three threads on this machine, each with the reset scheme of doc/logic.rst. Each run is
``DILINKSCAN_FLOW_THREADS=3 SIGNOFF_DIR=build/NAME python3 -m dilinkscan.flow``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - A
     - B
     - C
   * - commit of the flow settings
     - cd15ec4
     - d7a1fca
     - 653675f
   * - M2 in global routing
     - derated 25 %
     - derated 70 %
     - derated 70 %
   * - core utilisation, placement density
     - 30 %, 0.5
     - 30 %, 0.5
     - 45 %, 0.6
   * - global route usage of M2, M4, M6
     - 30.5, 4.3, 0.0 %
     - 48.1, 16.9, 1.3 %
     - 58.4, 22.6, 0.5 %
   * - wire on M2, M3, M4 after pass 0
     - 44.4, 43.0, 7.8 mm
     - 25.7, 41.6, 24.8 mm
     - 21.3, 36.7, 22.5 mm
   * - violations after pass 0
     - 4,278
     - 3,352
     - 3,367
   * - of which M2 end-of-line keep-out
     - 2,112
     - 1,614
     - 1,566
   * - pass 0, CPU and wall time
     - 971 s, 498 s
     - 869 s, 313 s
     - 828 s, 287 s
   * - violations after pass 1
     - 506
     - 226
     - 332
   * - pass 1, CPU and wall time
     - 1,063 s, 380 s
     - 1,023 s, 352 s
     - 957 s, 339 s
   * - later passes, CPU time
     - not run
     - 253 s in 2
     - 398 s in 3
   * - routing stage, CPU time
     - not run
     - 2,323 s
     - 2,369 s
   * - whole flow, CPU and wall time
     - not run
     - 2,654 s, 1,163 s
     - 2,712 s, 1,162 s
   * - worst slack, slow and fast
     - not run
     - 11.3 ps, 20.3 ps
     - 16.0 ps, 24.9 ps

Run A used the kit's own global routing settings. Its global router left M6 and M7 empty and M4
and M5 nearly so, and laid almost all horizontal wire on M2, the layer on which every cell pin
lands through V1. After pass 0 more than 3,000 of the 4,278 violations sat on M2, 2,112 of them
end-of-line keep-out, and 287 were M1 spacing at the pins. Run A was stopped after pass 1. Its
synthesis ran again inside the clock tree stage, because the RTL was edited while the run was in
placement, so its netlist is that of commit cd15ec4, byte for byte the netlist of run B.

Run B derates M2 by 70 % in global routing (flow/fastroute.tcl), which moved about 18 mm of wire
from M2 to M4 and cut the M2 keep-out violations of pass 0 by a quarter. Run C packs the cells
closer as well (45 % utilisation and density 0.6), which cut the wire by 14 % and gave 5 ps more
setup slack at the slow corner. Neither change made pass 0 or pass 1 much cheaper. Each of them
still routes every net, at 13 to 17 CPU-min a pass, and together they are about 30 of the flow's
45 CPU-min here. Most of the violations that remain after pass 0 are still M2 end-of-line
keep-out, as in the NRZ runs above, and about 65,000 of the 180,000 vias are the pins' own V1 in
every run, so the pin access that the tracker's report describes is left as the cause. A
detailed route of run C's global route with at least six access points a pin
(``DETAILED_ROUTE_ARGS="-droute_end_iter 1 -verbose 1 -min_access_points 6" make ... do-5_2_route``,
stopped in pass 1) generated 8,345 access points instead of 7,159 and left 3,442 violations after
pass 0, 1,587 of them M2 keep-out, in 862 CPU-s, so it was not kept.

The reset scheme changed the netlist as well. Synthesis of the RTL of 60be457 held 2,154 flops
with an asynchronous reset (DFFASRHQNx1, each given its own tie cell at the floorplan), and that
of cd15ec4 holds 127. Synthesis now gives 1,114 more AND gates and 480 more buffers, so the
floorplan holds 19,850 instances instead of 20,991.

The same command on commit 40d9eb0, whose RTL differs from run C's in a comment alone, gave run C's
slack, cells, area, power and violation counts of every pass to the digit, in 1,105 s of wall time
and 2,590 CPU-s (764 and 897 CPU-s in passes 0 and 1) at a lower load.

Against the budget of 20 min of wall time and 40 CPU-min, run C took 19.4 min and 45 CPU-min at
three threads on a shared machine, and the rerun 18.4 min and 43 CPU-min. The bench runs four
threads by default (DILINKSCAN_FLOW_THREADS). In the CI run of 62edf54, beside every other bench, it
took 1,303 s of wall time and 2,634 CPU-s (21.7 min and 43.9 CPU-min) and printed run C's slack,
cells and power to the digit, so both parts of the budget are missed there (flow_budget in
signoff/pending).

The RTL of 05c9f5c adds the eight zq_zpu outputs, the ZQ cell's pull-up copy, each from a flop
with an asynchronous reset. In the CI run of that commit the flow routed 20,587 cells with 2,801 µm²
of cell area in a 5,938 µm² core, with 0 violations, setup slack 13.0 ps slow and 288.6 ps fast,
hold slack 57.7 ps slow and 26.2 ps fast, and 9.81 and 15.80 mW. It took 1,236 s of wall time and
2,598 CPU-s (20.6 min and 43.3 CPU-min), so both parts of the budget are still missed.

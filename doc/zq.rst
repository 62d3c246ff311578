ZQ calibration
==============

The driver's legs and the termination are half resistor and half transistor, so a fixed code moves
by about 29 % between corners. ZQ calibration measures scaled replicas of the legs against the
off-die 240 Ω precision resistor on the zq pin and finds, for each replica, the code at which it
balances. dq_logic runs the search (its Python reference is ``training.zq_calibrate``), and the cell
``zq_calibration`` holds the replicas, the references, the comparator's steering and the latch that
holds its decision. The parent ``zq`` adds one ``slicer`` as the comparator.

Replicas
--------

Each replica is an exact scale of its leg, with whole fins and the resistor scaled by the same
factor, so its R(V) is the leg's times the scale. The pull-up and pull-down replicas also carry a
half-unit segment (``rpu_half``, ``rpd_half``), because the rule searches in half units and picks
the nearer whole unit.

.. list-table::
   :header-rows: 1
   :widths: 18 16 30 36

   * - Replica (zq_sel)
     - Scale
     - Unit
     - Against
   * - pull-up (0)
     - 1/4
     - pmos_slvt 4 fins + 4000 Ω, half unit 2 fins + 8000 Ω
     - 240 Ω on zq, 240 Ω at 24 units, so zq sits near VDDQ/2
   * - termination (1)
     - 1/3
     - pmos_rvt 2 fins + 12900 Ω a weight
     - 240 Ω on zq, 180 Ω at the ss code, so zq sits near 0.57 VDDQ, where the leg's R(V) is
       close to its geometric centre
   * - pull-down (2)
     - 1/10
     - nmos_slvt 2 fins + 6800 Ω, half unit 1 fin + 13600 Ω
     - a 1/4-scale pull-up copy set by zpu on an internal node; 1/10 is the largest scale whose
       half unit is still one fin
   * - slew (3)
     - none
     - pmos_rvt 4 fins, weights 1 to 16, no resistor
     - 240 Ω on zq

The slew replica has no resistor, so its count follows transistor speed alone: about 24 units at
ss, 16 at tt and 12 at ff, which ``training.slew_setting`` maps to settings 3, 1 and 0. The
pull-down node is held by a 1 MΩ bleed to vss while both of its sides are off. The bleed draws
0.04 % of the current at balance.

References
----------

A 20 kΩ string from VDDQ has one tap for each replica, each with 1 pF to vss that holds the
comparator's kick at the sampling edge. Every tap is a fixed fraction of VDDQ, like the replica
nodes, so the supply cancels. The taps were set from the legs' R(V) at ss (pad from 0.2 V to VDDQ)
so that the calibrated leg's geometric centre lands on its target. We moved each balance onto the
nearest whole unit, where the rule's rounding can't flip with the comparator's offset, and set the
pull-down's tap for the pull-up copy at the code that the pull-up finds at ss (30 units).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Tap
     - Fraction of VDDQ
     - Balance at ss
   * - ref_pu
     - 0.4963
     - pull-up replica at 30.0 units (geometric centre 30.39)
   * - ref_tt
     - 0.5716
     - termination replica at code 120.8 (geometric centre 121.0)
   * - ref_pd
     - 0.6198
     - pull-down replica at 29.86 units against the copy at 30 (geometric centre 29.86)
   * - ref_slew
     - 0.5316
     - slew replica at 15.8 units at tt

Budget at ss
------------

The legs' R(V) at ss and code 24 spans 47.1 to 52.6 Ω (pull-down), 73.6 to 78.4 Ω (pull-up) and
58.0 to 62.1 Ω at code 121 (termination). Each leg must hold ±10 % over the pad range with the
codes that calibration finds. The terms add as worst cases.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Term (% of target)
     - pull-down
     - pull-up
     - termination
   * - half the R(V) spread
     - 5.7
     - 3.3
     - 3.5
   * - half a unit
     - 1.7
     - 1.6
     - 0.4
   * - residual of the offset cancellation
     - 0.8
     - 0.8
     - 0.4
   * - replica error
     - 0.1
     - 0.1
     - 0.1
   * - total
     - 8.3
     - 5.8
     - 4.4

The residual is what averaging the two swap states leaves: the node voltage is not linear in the
code, so an offset of ±δ moves the two boundaries by unequal codes. The worst of the bench's eight
seeds at ss left half a half unit on the drivers and half a unit on the termination. The replica
error is the bleed's 0.04 %, rounded up, because the replicas are exact scales of the legs.

The pull-down also inherits the pull-up copy's error. At ss the pull-up lands on 30 units for every
seed and the pull-down's tap was set for that copy, so the pull-down's total stays 8.3 %. Where
the pull-up rounds the other way, its half unit and residual (2.4 %) add to the pull-down's, and
the total reaches 10.7 %.

Comparator
----------

A tree of transmission gates on sel0 and sel1 puts the selected replica's node on side a and its
reference on side b, both through two gates, so that both settle alike after the comparator's
kick. The pull-down node falls as its replica strengthens, so it goes to side b. The swap crossbar
crosses the two sides for the second search of each replica. A preamplifier with a gain of about
5 follows the crossbar. Its input pair is four parallel devices a side, which mismatch apart. It
divides the slicer's own offset by its gain, and it gives both slicer inputs the same source
impedance. Without it, the bench's worst seed at ss was about 50 mV off and the averaged code
landed 3 units strong on the pull-down (34.3 Ω). With it, the worst seed is about 20 mV off.

The slicer's outputs return to zero while clk is low. Steering gates cross them back with swap,
so that set always means strong, into an SR latch of two NOR gates. zq_cmp is 1 when the selected
replica is stronger than its target and holds from the slicer's resolution after clk rises to the
next rising edge. The logic passes it through two synchroniser flops.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Width
     - Meaning
   * - zq
     - 1
     - pin with the off-die 240 Ω to vss
   * - rpu, rpd
     - 8 + 1
     - replica search codes, driver segments and the half unit
   * - rtt, rsl
     - 8, 5
     - termination and slew replica codes, binary
   * - zpu
     - 8
     - the pull-up copy's segments, coded as rpu's without the half unit; dq_logic's zq_zpu drives
       them with the pull-up code that the driver applies (ZQ_APPLIED[15:8]) through the pull-down
       step, and with 0 otherwise
   * - sel1, sel0
     - 2
     - replica: 0 pull-up, 1 termination, 2 pull-down, 3 slew
   * - swap
     - 1
     - comparator inputs crossed, outputs crossed back
   * - clk
     - 1
     - slow comparator clock, one rising edge a comparison, at least 8 ns high
   * - zq_cmp
     - 1
     - 1 when the selected replica is stronger than its target, latched

The bench
---------

``python3 -m dilinkscan.zq`` runs at every corner. Eight fixed seeds of 12 mV sigma delvtrand sit on
every comparator device (slicer, preamplifier input devices, steering gates and latch). Each seed
has its own deck with its own zq cell, 240 Ω, pad and code sources, and a round's decks run one
after another in two ngspice sessions. Every round of the search applies
each seed's own next code, computes an operating point and runs one clock pulse with 20 ps
edges behind 200 Ω. The pulse is high for 0.2 ns, where the logic holds it at least 8 ns,
because the slicer resolves within 45 ps of the edge; a seed whose slicer has not resolved by
the falling edge is run again with 8 ns. zq_cmp is read after the falling edge, as
the logic's flop reads it.

After the search, each replica of each seed is forced 5 % strong and 5 % weak of its own trip in
each swap state, by the codes whose nominal resistance lies that far from the trip. The latch
starts from the wrong answer each time. ``zq.forced_reads`` counts the wrong reads. Then the
driver's and termination's impedance sweeps (pad forced from 0.2 V to VDDQ) and the driver's pad
edges run at each distinct set of the seeds' codes, with the slew setting on sr0 and sr1. The
bench prints the worst seed of each. While working on the comparator, ``python3 -m dilinkscan.zq
--forced-reads`` stops after the forced reads.

``replica_tables(corner, folder)`` gives the characterisation the plant's margins from DC
operating points of the nominal cell: one sweep of zq with every pull-up and termination leg on,
each leg's current through its own resistor, one sweep for each slew leg, and one nested sweep of
the pull-down code against the copy's code. It takes about 16 CPU s.

Results
-------

Figures from the zq bench at each corner, worst of the eight seeds. They were run with a copy of
signoff/dilinkscan.toml that lists zq_calibration among the library cells.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - rpd_min_ohm / rpd_max_ohm
     - 37.4 / 40.6
     - 37.7 / 42.1
     - 37.3 / 41.7
     - 36 to 44
   * - rpu_min_ohm / rpu_max_ohm
     - 58.6 / 61.6
     - 57.9 / 63.7
     - 58.1 / 63.4
     - 54 to 66
   * - rtt_min_ohm / rtt_max_ohm
     - 58.6 / 61.2
     - 57.9 / 62.1
     - 58.5 / 60.9
     - 54 to 66
   * - rise_min_ps / rise_max_ps
     - 18.9 / 18.9
     - 18.9 / 18.9
     - 20.2 / 20.6
     - 15 to 25
   * - fall_min_ps / fall_max_ps
     - 18.4 / 18.4
     - 21.5 / 21.5
     - 17.9 / 18.2
     - 15 to 25
   * - forced_reads
     - 0
     - 0
     - 0
     - 0
   * - CPU time (s)
     - 161
     - 147
     - 140
     - 180

.. list-table:: Codes found (units, or the termination code)
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - zpu
     - ztt
     - zpd
     - slew units (setting)
   * - tt
     - 24
     - 96
     - 25
     - 16 (1)
   * - ss
     - 30
     - 121
     - 30
     - 24 (3)
   * - ff
     - 19 to 20
     - 78 to 79
     - 20 to 21
     - 11 to 12 (0)

Each comparison runs in a deck of its own, two at a time, at about 0.2 CPU s with a 3 ps step.
Newton starts from an estimate of every node with clk low (``zq.start_voltages``), because from
ngspice's all-zero start the kit's BSIM-CMG, which has no voltage limiting, returns NaN on the
first step. About one deck in a hundred at ff meets the same NaN at the clock edge and is run
again with a 2 ps step.

At the crossings only the nominal cell was run: the codes come from ``replica_tables`` through
``training.table_compare`` with no comparator offset, then the same sweeps and edges.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Crossing
     - slew units (setting)
     - rpd, rpu, rtt (Ω)
     - rise, fall (ps)
   * - ss at 0 °C
     - 22 (3)
     - 37.3 to 41.4, 58.7 to 62.4, 58.2 to 61.6
     - 16.9, 17.6
   * - ff at 105 °C, VDD and VDDQ 0.665 V
     - 15 (1)
     - 37.5 to 40.2, 58.1 to 74.1, 58.6 to 61.2
     - 20.2, 20.9
   * - ss, rscale and cscale 0.85
     - 25 (3)
     - 37.3 to 45.3, 57.6 to 65.2, 56.6 to 63.6
     - 17.1, 21.2
   * - ff, rscale and cscale 1.15
     - 12 (0)
     - 39.4 to 40.7, 60.9 to 62.1, 59.1 to 60.0
     - 23.5, 18.7

Two crossings miss. At ss with rscale 0.85 the transistor takes a larger share of the pull-down leg,
its R(V) spreads ±9.7 %, and the calibrated leg reaches 45.3 Ω. At ff, 105 °C and 0.665 V the
pull-up's chord resistance reaches 74.1 Ω at 0.66 V, while it reads 59.7 Ω at 0.60 V and 58.1 Ω
incrementally at VDDQ. The pad current there falls about 17 µA short of the pull-up's, which
matches the leakage of the disabled pull-down's slvt devices at 105 °C, and the chord over the
last 5 mV below VDDQ counts all of it against the pull-up.

The logic's step on the cell
----------------------------

The zq bench runs the Python reference of the rule, so it can't see how dq_logic's ports reach the
cell. ``python3 -m dilinkscan.zqlogic`` (the zqlogic bench, every corner) joins the two as the chip
wires them. dq_logic runs from reset in Icarus with its reset registers, but TIMEOUT_LOCK at 0, so
training stops at the end of the ZQ step. Each rising edge of zq_clk reads dq_logic's zq_rpu,
zq_rpu_half, zq_rtt, zq_rpd, zq_rpd_half, zq_rsl, zq_zpu, zq_sel and zq_swap, puts each bit on its
pin of the nominal zq cell (``zqlogic.WIRING``), and runs one comparison deck of the zq bench. The
latched zq_cmp goes back to dq_logic 7.5 ns after the edge. The driver and the termination then run
the impedance sweeps of the zq bench with the codes on dq_logic's zpd, zpu, ztt and slew pins. The
bench prints the units, the range of units that the cell's copy carried in the pull-down search, and
the three impedances. Rows zq_logic_pulldown_min and zq_logic_pulldown_max hold the pull-down to 36
to 44 Ω at every corner.

.. list-table:: zqlogic bench on e8b5e17 (signoff sim at each corner)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - units: pull-up, pull-down, termination code
     - 24, 25, 96
     - 30, 30, 121
     - 19, 20, 79
   * - copy units in the pull-down search
     - 24
     - 30
     - 19
   * - rpd (Ω)
     - 37.4 to 40.6
     - 37.7 to 42.1
     - 39.2 to 41.7
   * - rpu (Ω)
     - 58.6 to 61.6
     - 57.7 to 65.3
     - 61.2 to 63.4
   * - rtt (Ω)
     - 58.6 to 61.2
     - 57.9 to 62.1
     - 58.5 to 60.2
   * - comparisons, CPU (s)
     - 68, 35
     - 66, 35
     - 68, 36

Planted slip
------------

tests/faults/zq_comparator_polarity.patch crosses the slicer's outputs into the latch on the
unswapped path. With swap at 0 a weak replica then reads strong, every seed stops with no code at
its first comparison, and the bench prints ``zq.forced_reads`` (66 at ss) and no impedance or edge
figure.

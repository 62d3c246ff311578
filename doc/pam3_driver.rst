PAM3 driver
===========

The POD driver is built from four groups of the same leaf segment (``driver_segment``), each
group with its own data input and its own pull-up and pull-down enables. Every leg's calibrated
ZQ units are divided among the groups by the logic (``ternary.split_units``): the post tap takes
weight/32 of them, and each tap gives the leg's own share (in 32nds) of its units to its a group
and the rest to its b group. Both legs' shares follow one mid share register in 64ths (Mid share,
below). One ZQ calibration therefore serves NRZ and PAM3, and a unit is the same leg as in the
eight-segment driver that came before, about 4 % of the nominal conductance.

Groups
------

.. list-table::
   :header-rows: 1

   * - Group
     - Segments (units)
     - Units
     - Bits of zpd and zpu
     - Data input
     - Stream
   * - main a
     - 1, 2, 4, 8, 8
     - 23
     - 4:0
     - qa
     - a (symbol at least mid)
   * - main b
     - 1, 2, 4, 8, 8
     - 23
     - 9:5
     - qb
     - b (symbol high)
   * - post a
     - 1, 2, 4
     - 7
     - 12:10
     - qpa
     - a_post = not b of the previous symbol
   * - post b
     - 1, 2, 4
     - 7
     - 15:13
     - qpb
     - b_post = not a of the previous symbol

In every group bits 0 to 2 are binary, and a main group's two 8-unit segments fill from its bit 3
up. A data input that is high turns its group's pull-up on and its pull-down off.

The legs of a disabled segment still load the pad, so we sized each group to the largest share it
has to carry and not to a whole leg. A main group holds 23 units, half of a 46-unit leg in NRZ.
A post group holds 7, which covers the post tap of the ss code (30 units at weight 8/32 give
8 post units, about 4 on each post group). That makes 60 units a leg on the pad against 47 before.
We measured the capacitance of the driver's legs at the pad with an AC probe at 100 MHz, the pad
held at 0.7 VDDQ, at tt and without the pad cell.

.. list-table::
   :header-rows: 1

   * - Legs
     - Eight segments (47 units)
     - Four groups (60 units)
     - Ratio
   * - every code 0
     - 22.2 fF
     - 29.9 fF
     - 1.35
   * - 24 units a leg, data low
     - 27.5 fF
     - 35.1 fF
     - 1.28
   * - 24 units a leg, data high
     - 19.9 fF
     - 27.5 fF
     - 1.38

The worst ratio, 1.38, is inside the limit of 1.5 times the old capacitance.

NRZ
---

In NRZ the weight is 0, so the post groups carry no units, and the share is 32/64 (16/32 on
each leg), so the two main groups split each leg with main a taking the odd unit. For example the
tt codes of 25 and 24 units are zpd = 0x018D (13 and 12 units) and zpu = 0x018C (12 and 12). A leg of more than
46 units can't be split, and ``ternary.leg_code`` raises rather than returning a clipped code.

Every NRZ deck ties all four data inputs to the one data node. The mux tree then drives the data
buffers of all four groups, 60 fins of input against 47 before, which is more than any one of the
four trees carries in PAM3. The NRZ edges and the lane's switching energy are therefore on the
safe side, and no group input is left static at a level that PAM3 never holds it at.

The zq rows, with the eight-segment driver (before) and with the four groups (after):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before / after
     - ss before / after
     - ff before / after
     - Row
   * - zq.rpd_min_ohm / rpd_max_ohm
     - 37.4 / 40.6, 37.4 / 40.6
     - 37.7 / 42.1, 37.7 / 42.1
     - 37.3 / 41.7, 37.3 / 41.7
     - 36 to 44
   * - zq.rpu_min_ohm / rpu_max_ohm
     - 58.6 / 61.6, 58.6 / 61.6
     - 57.9 / 63.7, 57.7 / 65.2
     - 58.1 / 63.4, 58.1 / 63.4
     - 54 to 66
   * - zq.rise_min_ps / rise_max_ps
     - 18.9 / 18.9, 19.0 / 19.0
     - 18.9 / 18.9, 19.5 / 19.5
     - 20.2 / 20.6, 20.4 / 20.7
     - 15 to 25
   * - zq.fall_min_ps / fall_max_ps
     - 18.4 / 18.4, 18.6 / 18.6
     - 21.5 / 21.5, 22.1 / 22.1
     - 17.9 / 18.1, 18.1 / 18.2
     - 15 to 25
   * - zq.forced_reads
     - 0, 0
     - 0, 0
     - 0, 0
     - 0

At ss the pull-up's largest reading, 5 mV below VDDQ, rose from 63.7 to 65.2 Ω. The current
there is only about 80 µA, and the 30 disabled units of pull-down on the pad (17 before) leak
a little more of it away. The other blocks' rows at tt, before and after:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Row
   * - driver bench rise_ps / fall_ps (24 units)
     - 18.7 / 18.6
     - 18.8 / 18.8
     -
   * - muxtree.errors / dcd_ps
     - 0 / 0.007
     - 0 / 0.009
     - 0 / at most 1
   * - muxtree.latency_ps
     - 153.0
     - 154.0
     -
   * - lane.bit_errors
     - 0
     - 0
     - 0
   * - lane.eye_height_mv
     - 185.0
     - 182.9
     - at least 60 at ss
   * - lane.decision_margin_mv
     - 91.6
     - 89.9
     - at least 22
   * - lane.model_error_pct
     - 0.17
     - 0.35
     - at most 20
   * - lane.energy_pj_per_bit
     - 0.610
     - 0.612
     - at most 1

The zq and lane figures before are the CI run of commit d2aab93 with the eight-segment driver,
and the driver and muxtree figures before come from the same benches on that driver. The
heavier input load of the four groups costs the mux tree 1 ps of latency. The lane's eye at tt
is 2 mV lower, which fits the extra 8 fF of disabled legs on the pad.

The driver's 16 segments also make the transistor decks slower. The driver bench took 174 CPU-s
with the eight-segment driver and 341 CPU-s with the four groups, both run at the same time on the
same machine. The characterisation's edge deck took 236 CPU-s with the old driver and 338 CPU-s
with the new one, run at different times. The whole lane bench at tt took 1542 CPU-s, of which
861 s in the lane deck, with every core of the machine busy, and the old driver was not rerun
through the whole lane under the same load.

Every after figure is from ``signoff sim signoff/dilinkscan.toml BENCH --corner CORNER``. The zq
runs at tt and ss held every node of the impedance sweeps with 10 GΩ. At ff the sweeps with 10 GΩ
ran out of the bench's 20 minutes, so the sweep deck now uses 1 GΩ (0.7 nA at VDDQ), with which
ff took 36 CPU-s. The tt and ss runs were not repeated with 1 GΩ.

Levels of long runs
-------------------

In a long run of one symbol the post tap sits at that symbol inverted and swapped, so the groups
pull as follows.

.. list-table::
   :header-rows: 1

   * - Symbol
     - a, b
     - a_post, b_post
     - Pulling up
     - Pulling down
   * - high
     - 1, 1
     - 0, 0
     - main a, main b
     - post a, post b
   * - mid
     - 1, 0
     - 1, 0
     - main a, post a
     - main b, post b
   * - low
     - 0, 0
     - 1, 1
     - post a, post b
     - main a, main b

The high and low levels don't depend on the share. The mid level moves with it, and we pick the
share that gives the best level mismatch

   RLM = 2 min(Vhigh − Vmid, Vmid − Vlow) / (Vhigh − Vlow),

which must be at least 0.95 at every corner with the FFE on.

Mid share
~~~~~~~~~

Each leg splits its taps with its own share in 32nds, and both legs follow one mid share in 64ths
(PAM3_CTRL, 0 to 64, reset 32). At an even share both legs take half of it, so every even share
gives exactly the codes that one share of half the value gave both legs before, and NRZ (share 32)
is unchanged bit for bit. At an odd share 2k + 1 the pull-down takes k + 1 and the pull-up k − 1,
never less than 0.

.. list-table::
   :header-rows: 1

   * - Mid share (64ths)
     - Pull-down share (32nds)
     - Pull-up share (32nds)
   * - 30
     - 15
     - 15
   * - 31
     - 16
     - 14
   * - 32 (reset, NRZ)
     - 16
     - 16
   * - 33
     - 17
     - 15
   * - 34
     - 17
     - 17

In a long run of mid the a groups' pull-up units pull the pad up and the b groups' pull-down units
pull it down, so a higher share raises the mid through either leg. The legs don't move it alike.
A pull-down unit has 1.5 times the conductance of a pull-up unit (a 40 Ω leg against a 60 Ω one),
and the mid sits above VDDQ/2, so more voltage lies across it. A pull-down unit therefore moves the
mid about three times as far as a pull-up unit. At ss one pull-up unit
moved it by 3.8 mV and one pull-down unit by about 11 mV (a levels deck with zpu at 17/32 and zpd
at 16/32 against the single share's 16/32 and 17/32). A step of the pull-down forward with a step
of the pull-up back therefore lands near halfway between two even shares, where either leg
stepping forward alone lands about a quarter or three quarters of the way.

ff decided the rule. There the legs calibrate to 19 and 20 units, and from 15/32 to 16/32 the
pull-down's main and post a groups both round up, so it moves two units at once and the mid jumps
37 mV (489.2 to 526.3 mV) across the middle at 513.2 mV. From the unit steps of the scan, the
pull-up alone a step forward would put the mid near 494 mV and the pull-down alone near 522 mV,
both outside the 5 mV that RLM 0.95 allows there. Only the pull-down at 16/32 with the pull-up at
14/32 reaches the middle, and share 31 gives that pair.

The price is a mid that is not monotonic in the share everywhere. Where the pull-up's step back
drops units and the pull-down's step forward moves none, the odd share reads below the even share
before it: 463.3 mV at 33 against 467.8 mV at 32 at tt, 403.4 mV at 29 against 411.8 mV at 28 at
ss, and 521.6 mV at 33 against 526.3 mV at 32 at ff. The bench picks the best share of its scan
and is not affected. The training walk stops where the upper and lower openings cross, and a dip at
the crossing can stop it a share or two away from the best. Walked on the bench's mid levels, a
walk from either end stops at share 33 at ss and 31 at ff, the bench's own shares, but at 34 at
tt (RLM 0.965 against 0.995 at 32), because 32 sits 0.6 mV under the middle and 33 dips below it.
The pam3 bench holds share 32 and does not walk.

Bench and results
~~~~~~~~~~~~~~~~~

The pam3driver bench (``python3 -m dilinkscan.pam3driver``) finds the corner's ZQ units from the
nominal replicas with the logic's rule, as the characterisation does. It then solves every level's
long run at DC into 60 Ω to VDDQ at the pad, with the mid level at shares 28 to 40 (64ths). It
prints how many steps the best share sits from the nearer end of that scan (share_room_steps), and
a project row wants at least one, because at an end a better share may lie outside the scan. A
lossless line between pad and termination would give the same DC levels, and the channel's
resistance moves all three levels by one affine map, which leaves RLM unchanged. The output
impedance at the mid level comes from the pad's move under ±100 µA with the termination taken
out. A transient then sends every change between levels once into a 50 Ω line and the far-end
60 Ω, and takes the 20-80 % time of the main tap's step, from the data edge to one UI later,
before the post tap's own step arrives.

Results at tt (ZQ 24 units up and 25 down, slew setting 1), ss (30 and 30, setting 3) and ff
(19 and 20, setting 0), FFE weight 8/32, mid level and RLM at each share near the best:

.. list-table::
   :header-rows: 1

   * - Share (64ths)
     - tt
     - ss
     - ff
   * - 30
     - 450.2 mV, 0.837
     - 411.8 mV, 0.803
     - 489.2 mV, 0.767
   * - 31
     - 463.3 mV, 0.955
     - 422.3 mV, 0.906
     - 516.6 mV, 0.966
   * - 32
     - 467.8 mV, 0.995
     - 426.3 mV, 0.945
     - 526.3 mV, 0.872
   * - 33
     - 463.3 mV, 0.955
     - 433.3 mV, 0.986
     - 521.6 mV, 0.918
   * - 34
     - 472.2 mV, 0.965
     - 441.0 mV, 0.911
     - 526.3 mV, 0.872
   * - 35
     - 481.5 mV, 0.882
     - 448.7 mV, 0.835
     - 526.3 mV, 0.872

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - pam3driver.share
     - 32
     - 33
     - 31
     -
   * - pam3driver.share_room_steps
     - 4
     - 5
     - 3
     - at least 1
   * - high, mid, low level at the pad
     - 579.8, 467.8, 356.9 mV
     - 533.5, 433.3, 330.4 mV
     - 615.7, 516.6, 410.6 mV
     -
   * - pam3driver.rlm
     - 0.995
     - 0.986
     - 0.966
     - at least 0.95
   * - pam3driver.mid_impedance_ohm
     - 50.7 Ω
     - 54.7 Ω
     - 58.2 Ω
     - 40 to 60
   * - pam3driver.edge_min_ps / edge_max_ps
     - 16.9 / 17.8
     - 16.2 / 20.4
     - 16.4 / 20.0
     -

At tt and share 32 the codes are zpd = 0x6D2A and zpu = 0x6D29, as before. At ss and share 33
they are zpd = 0x914C and zpu = 0x918A, and at ff and share 31 zpd = 0x4CE8 and zpu = 0x6906.
The mid impedance rose from 51.0 to 54.7 Ω at ss and from 53.1 to 58.2 Ω at ff against the
single share's 16/32, because the pull-up leg now has fewer units on at the mid (at ff 8 instead
of 10). The figures come from ``signoff sim signoff/dilinkscan.toml pam3driver --corner CORNER
--out build/signoff/share_CORNER`` with tt, ss and ff (178, 187 and 198 CPU-s). The tt run was on
the tree of 7e10545. The ss and ff runs started a few minutes before it, with the same ternary.py
and pam3driver.py and before edits to other files that the bench does not reach.

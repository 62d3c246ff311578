Training logic
==============

dq_logic is the digital half of the DQ bit. It serialises 16-bit words from the 1 GHz word clock
into bytes for the mux tree, brings the received bytes from the WCK side into the logic's own
clocks, calibrates the driver, the termination and the driver's slew against the ZQ cell, and trains
the four slicer thresholds and the WCK delay code on a PRBS7 pattern. Software talks to it through a
small APB register block, which also holds fallback driver and termination codes, the enables and
the margin scan's map. A mode bit switches the whole path to PAM3, 24 bits a word in 16 ternary
symbols, which is described in its own section below.

The logic has three clock domains. clk_word (1 GHz) and clk_ser (2 GHz) come from one source with
their rising edges aligned. rx_clk is the WCK-side word clock (clk_e divided by 4, 2 GHz) and its
phase against clk_ser is arbitrary. rst_n is asserted asynchronously and released synchronously in
each of the three domains.

Reset
-----

Each domain has its own two-flop synchroniser (reset_sync), which drives its output low as soon as
rst_n falls and releases it on the second edge of the domain's clock after rst_n rises. Most
registers take that output as a synchronous reset, so they are cleared at the first clock edge
after rst_n falls. Because the synchroniser holds its output low for two more edges after rst_n
rises, every such register is cleared before its domain leaves reset, even when the clock only
starts after rst_n has risen. Until that first edge the register is unknown, so the registers that
reach the analog slice keep an asynchronous reset and are safe before any clock runs.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Reset
     - Registers
   * - asynchronous
     - the three reset synchronisers, the enables (tx_en, rx_en, term_en, wck_en), the driver leg
       codes zpd and zpu, the ZQ cell's code, copy, select and swap pins and zq_clk, and the 8:16
       stage
   * - none
     - the receive FIFO's four slots, the mission PRBS checkers' history and error flags, the
       expected PAM3 lines, the sequencer's copies of the received words and its error and ones
       flags, and the margin map's cells
   * - synchronous
     - every other register

A register without a reset is rewritten on every clock from registers that have one, so it holds a
known value two clocks into reset. None of them is read before it is rewritten: a FIFO slot is
read one to three clk_ser cycles after it is written, and the flags are counted only once a count
is enabled, which takes a register write or a scan point. Apart from the half cycle between the
fall of rst_n and the next clock edge, the logic therefore behaves cycle for cycle as it did when
every register had an asynchronous reset.

On commit 09553c1 the logic bench (``make logic``) passed all 56 cases with
logic.reset_unknown_bits = 0, and the planted slip still failed train_tt.

Ports
-----

Every bus carries its earliest bit in bit 0. In rx_data and rx_lower the even bits are clk_e
decisions and the odd bits are clk_o decisions, and in NRZ so are the bits of rx_word.

.. list-table::
   :header-rows: 1
   :widths: 16 6 6 12 60

   * - Port
     - Dir
     - Width
     - Clock
     - Meaning
   * - clk_word
     - in
     - 1
     -
     - 1 GHz word clock, also the APB clock
   * - clk_ser
     - in
     - 1
     -
     - 2 GHz byte clock, rising edges aligned with clk_word
   * - rx_clk
     - in
     - 1
     -
     - WCK-side byte clock (clk_e / 4), any phase against clk_ser
   * - rst_n
     - in
     - 1
     - async
     - active-low reset
   * - tx_word
     - in
     - 24
     - clk_word
     - mission data, bit 0 sent first, used when PRBS_CTRL.tx_user is set and no training runs;
       NRZ sends bits 15:0
   * - tx_data
     - out
     - 4 × 8
     - clk_ser
     - to the four mux trees, bytes a [7:0], b [15:8], a_post [23:16] and b_post [31:24], bit 0 of
       each leaving first; in NRZ a and b carry the bits, so [7:0] sends word[7:0] before
       word[15:8] as it always has
   * - rx_data
     - in
     - 8
     - rx_clk
     - received byte of d_even and d_odd (the upper decisions in PAM3), sampled on the rising edge
       of rx_clk, bit 0 earliest (a clk_e decision)
   * - rx_lower
     - in
     - 8
     - rx_clk
     - lower decisions in PAM3, framed and sampled as rx_data, unused in NRZ
   * - rx_word
     - out
     - 24
     - clk_word
     - NRZ: received word from the 8:16 stage in [15:0], the earlier byte in [7:0], and [23:16] at
       0. PAM3: the 24 decoded bits of a word, one clock later
   * - thr_code0 .. thr_code3
     - out
     - 4 × 6
     - clk_word
     - threshold DAC codes in the order e+, e−, o+, o−
   * - dly_code
     - out
     - 7
     - clk_word
     - WCK delay code
   * - dfe_mode
     - out
     - 2
     - clk_word
     - 0 normal, 1 force the + slicers, 2 force the − slicers, 3 PAM3 (all four decisions out),
       always 3 in PAM3 unless CTRL.manual is set
   * - zpd, zpu
     - out
     - 2 × 16
     - clk_word
     - driver pull-down and pull-up leg codes, the calibrated units split among the four groups
       (main_a [4:0], main_b [9:5], post_a [12:10], post_b [15:13])
   * - ztt
     - out
     - 8
     - clk_word
     - termination code, from ZQ calibration or from ZQ_CODES
   * - slew
     - out
     - 2
     - clk_word
     - driver pre-driver setting (sr1 in bit 1), 3 the strongest and fastest
   * - zq_rpu, zq_rpu_half
     - out
     - 8, 1
     - clk_word
     - ZQ cell's pull-up replica, segments as zpu plus a half-unit leg
   * - zq_rtt
     - out
     - 8
     - clk_word
     - ZQ cell's termination replica
   * - zq_rpd, zq_rpd_half
     - out
     - 8, 1
     - clk_word
     - ZQ cell's pull-down replica, segments as zpd plus a half-unit leg
   * - zq_zpu
     - out
     - 8
     - clk_word
     - ZQ cell's pull-up copy (its zpu pins) during the pull-down step: ZQ_APPLIED[15:8], the
       pull-up code that the driver applies, in the replicas' coding; 0 in every other step
   * - zq_rsl
     - out
     - 5
     - clk_word
     - ZQ cell's slew replica, binary units 1 to 16
   * - zq_sel
     - out
     - 2
     - clk_word
     - replica under comparison: 0 pull-up, 1 termination, 2 pull-down, 3 slew
   * - zq_swap
     - out
     - 1
     - clk_word
     - comparator inputs crossed, outputs crossed back
   * - zq_clk
     - out
     - 1
     - clk_word
     - ZQ comparator clock, one rising edge a comparison, 8 ns high
   * - tx_en, rx_en, term_en, wck_en
     - out
     - 4 × 1
     - clk_word
     - enables, held in ENABLES
   * - zq_cmp
     - in
     - 1
     - async
     - ZQ comparator, 1 when the selected replica is stronger than its target, latched in the cell
       until the next rising edge of zq_clk and taken through two synchroniser flops
   * - ready
     - out
     - 1
     - clk_word
     - training ended in READY and no margin scan is running
   * - failed
     - out
     - 1
     - clk_word
     - training ended in FAILED
   * - psel, penable, pwrite
     - in
     - 3 × 1
     - clk_word
     - APB control
   * - paddr
     - in
     - 10
     - clk_word
     - APB byte address (bits 1:0 ignored)
   * - pwdata
     - in
     - 32
     - clk_word
     - APB write data
   * - prdata
     - out
     - 32
     - clk_word
     - APB read data, valid in the access phase
   * - pready, pslverr
     - out
     - 2 × 1
     - clk_word
     - always 1 and 0, so no wait states and no errors
   * - dbi_data_in
     - in
     - 8
     - clk_word
     - byte into the bus-inversion encoder
   * - dbi_dq_out, dbi_n_out
     - out
     - 8, 1
     - clk_word
     - encoded byte and its DBI line (low means inverted), two clocks after dbi_data_in
   * - dbi_dq_in, dbi_n_in
     - in
     - 8, 1
     - clk_word
     - received byte and DBI line into the decoder
   * - dbi_data_out
     - out
     - 8
     - clk_word
     - decoded byte, two clocks after dbi_dq_in

Register map
------------

The APB port is 32 bits wide at byte addresses. Reads and writes complete without wait states. An
unused address reads 0 and ignores writes, and unused bits read 0. Bits marked "set" are written
with 1 to act and always read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 18 6 52 16

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CTRL
     - rw
     - [0] start (set), [1] manual, [2] zq_bypass, [4] scan_start (set), [9:8] scan_slicer
     - 0x0000_0004
   * - 0x04
     - STATUS
     - ro
     - [3:0] state, [4] ready, [5] failed, [11:8] cause, [12] zq_bypassed, [13] scan_done,
       [14] rx_running, [15] zq_cmp, [17:16] failed_slicer, [19:18] shift, [23:20] zq_found
     - 0
   * - 0x08
     - ENABLES
     - rw
     - [0] tx_en, [1] rx_en, [2] term_en, [3] wck_en
     - 0
   * - 0x0C
     - SETTLE
     - rw
     - [11:0] word clocks after each code change
     - 64
   * - 0x10
     - DWELL
     - rw
     - [11:0] words counted at each scan point
     - 16
   * - 0x14
     - LOCK_DWELL
     - rw
     - [11:0] words counted at each PRBS lock point
     - 127
   * - 0x18
     - FINAL_LENGTH
     - rw
     - [11:0] words counted by the final check
     - 256
   * - 0x1C
     - ZQ_CODES
     - rw
     - [7:0] zpd, [15:8] zpu, [23:16] ztt, [25:24] slew, used while ZQ is bypassed or has not
       found them
     - 0x0160_3838
   * - 0x20
     - TIMEOUT_ENABLE
     - rw
     - [8:0] scan points
     - 4
   * - 0x24
     - TIMEOUT_ZQ
     - rw
     - [8:0] comparisons
     - 80
   * - 0x28
     - TIMEOUT_LOCK
     - rw
     - [8:0] scan points
     - 280
   * - 0x2C
     - TIMEOUT_THRESHOLD
     - rw
     - [8:0] scan points
     - 104
   * - 0x30
     - TIMEOUT_DELAY
     - rw
     - [8:0] scan points
     - 264
   * - 0x34
     - TIMEOUT_RETRAIN
     - rw
     - [8:0] scan points
     - 104
   * - 0x38
     - TIMEOUT_FINAL
     - rw
     - [8:0] scan points
     - 2
   * - 0x40
     - THR_CODES
     - ro
     - codes on the outputs: [5:0] e+, [13:8] e−, [21:16] o+, [29:24] o−
     - 0x2020_2020
   * - 0x44
     - DLY_CODE
     - ro
     - [6:0] dly_code and [9:8] dfe_mode on the outputs
     - 0
   * - 0x48
     - THR_OVERRIDE
     - rw
     - codes driven while CTRL.manual is set, laid out as THR_CODES
     - 0x2020_2020
   * - 0x4C
     - DLY_OVERRIDE
     - rw
     - [6:0] dly_code and [9:8] dfe_mode driven while CTRL.manual is set
     - 0
   * - 0x50
     - PRBS_CTRL
     - rw
     - [1:0] order (0 PRBS7, 1 PRBS15, 2 PRBS31), [4] tx_user, [5] check_en, [6] clear (set)
     - 0
   * - 0x54
     - ERROR_COUNT
     - ro
     - [15:0] checker errors while check_en is set, saturating
     - 0
   * - 0x58
     - TRAIN_TIME
     - ro
     - [23:0] word clocks from start to READY or FAILED
     - 0
   * - 0x5C
     - LOCK_RESULT
     - ro
     - [6:0] delay code and [13:8] threshold code of the lock point, [31:16] its error count
     - 0
   * - 0x60
     - DELAY_RESULT
     - ro
     - [6:0] lowest and [14:8] highest code of the chosen delay run
     - 0
   * - 0x64
     - POINTS_0
     - ro
     - scan points of the last run: [8:0] enable, [24:16] ZQ
     - 0
   * - 0x68
     - POINTS_1
     - ro
     - [8:0] PRBS lock, [24:16] threshold training
     - 0
   * - 0x6C
     - POINTS_2
     - ro
     - [8:0] delay centring, [24:16] threshold retraining
     - 0
   * - 0x70
     - POINTS_3
     - ro
     - [8:0] final check
     - 0
   * - 0x80 .. 0xFC
     - MAP_0 .. MAP_31
     - ro
     - margin map, MAP_n holds threshold row n / 2 and delay columns 8 (n mod 2) to
       8 (n mod 2) + 7, column j in bits [4j+3:4j]
     - 0
   * - 0x100
     - ZQ_SETTLE
     - rw
     - [11:0] word clocks from a replica code change to the rising edge of zq_clk
     - 64
   * - 0x104
     - SLEW_LIMITS
     - rw
     - [4:0], [12:8], [20:16] slew units at which the setting reaches 1, 2 and 3
     - 0x0016_120E
   * - 0x108
     - ZQ_APPLIED
     - ro
     - codes on the outputs: [7:0] zpd, [15:8] zpu, [23:16] ztt, [25:24] slew
     - 0x0160_3838
   * - 0x10C
     - ZQ_UNITS
     - ro
     - last run's results: [5:0] pull-up units, [13:8] pull-down units, [23:16] termination
       code, [28:24] slew units
     - 0
   * - 0x110
     - ZQ_BOUNDS_0
     - ro
     - boundaries straight and swapped: pull-up [6:0] and [14:8], termination [23:16] and
       [31:24]
     - 0
   * - 0x114
     - ZQ_BOUNDS_1
     - ro
     - boundaries straight and swapped: pull-down [6:0] and [14:8], slew [20:16] and [28:24]
     - 0
   * - 0x120
     - PAM3_CTRL
     - rw
     - [0] mode (0 NRZ, 1 PAM3), [1] FFE training, [12:8] FFE weight (α = weight / 32), [22:16]
       mid share in 64ths (a write above 64 stores 64). With FFE training set, the weight is
       where training starts and the share is where the share walk starts.
     - 0x0020_0000
   * - 0x124
     - INVALID_PAIRS
     - ro
     - [15:0] received low-low pairs while check_en is set in PAM3, saturating, cleared with
       ERROR_COUNT
     - 0
   * - 0x128
     - PAM3_STATUS
     - ro
     - [0] the transmitter sends 3b2s, [1] pair phase (pairs start on odd symbols), [2] zpd
       clipped, [3] zpu clipped
     - 0
   * - 0x12C
     - ZQ_LEGS
     - ro
     - leg codes on the outputs: [15:0] zpd, [31:16] zpu
     - 0x018C_018C
   * - 0x130
     - FFE_APPLIED
     - ro
     - weight [12:8] and share [22:16] that the leg split applies, the trained ones after a run
       with FFE training
     - 0x0020_0000

The margin map cell (t, d) belongs to threshold code 4t and delay code 8d, so cell (3, 10) is
threshold code 12 at delay code 80 and sits in MAP_7, bits [11:8]. Each cell is a 4-bit count of
errors that saturates at 15. The cells have no reset, as a memory has none, so the map reads
undefined until the first scan has written all of it.

STATUS.state takes these values: 0 idle, 1 enable and settle, 2 ZQ calibration, 3 PRBS lock,
4 threshold training, 5 delay centring, 6 threshold retraining, 7 final check, 8 READY, 9 FAILED,
10 margin scan, 11 FFE weight scan, 12 mid share walk. STATUS.shift is the one-UI shift that delay centring applied to the expected
sequence, as a 2-bit signed number (1 for a sequence advanced by one bit, 3 for one delayed by one
bit, or by one symbol in PAM3). STATUS.failed_slicer names the slicer (0 e+, 1 e−, 2 o+, 3 o−) whose eye was found closed.
STATUS.zq_found has one bit a replica in zq_sel order, set when the last run found its code.

Writing CTRL.start while no training runs starts one from the enable step, clears the cause,
STATUS.shift and the point counts, and restarts TRAIN_TIME. CTRL.scan_start is taken only in
READY. CTRL.manual switches the four thresholds, the delay code and dfe_mode to the override
registers, whatever the sequencer is doing.

Training sequence
-----------------

Training is a series of scan points. At each point the sequencer sets the codes, waits SETTLE word
clocks, counts errors over a window of words and then decides. The window is LOCK_DWELL words in
PRBS lock, FINAL_LENGTH words in the final check and DWELL words everywhere else. The error count
runs through a short pipeline, so a point lasts SETTLE + window + 6 word clocks. Every step counts
its points, and a step that is about to start a point beyond its time-out register ends in FAILED
with that step's time-out cause. The time-outs therefore scale with SETTLE and the windows, and the
reset values sit a little above the largest count that a healthy run can reach.

.. list-table::
   :header-rows: 1
   :widths: 22 52 12 14

   * - Step
     - What it does
     - Largest count
     - Time-out
   * - enable and settle
     - sets all four enables and waits one point at a time until the receive FIFO runs
     - 1
     - 4
   * - ZQ calibration
     - one comparison a point over the four replicas, or skipped while CTRL.zq_bypass is set
       (STATUS.zq_bypassed tells)
     - 70
     - 80
   * - PRBS lock
     - 256 points of the coarse grid, then four seed attempts, and in PAM3 the pair check and
       the 16 points that place the threshold training
     - 260 (NRZ), 277 (PAM3)
     - 280
   * - threshold training
     - each slicer in turn, 16 coarse points and up to four at each edge
     - 96
     - 104
   * - delay centring
     - every delay code, twice if the expected sequence is shifted
     - 256
     - 264
   * - threshold retraining
     - threshold training again at the centred delay
     - 96
     - 104
   * - final check
     - one point of FINAL_LENGTH words in normal mode, which must count no error
     - 1
     - 2
   * - FFE weight scan (FFE training only)
     - threshold searches of the four slicers at each weight
     - 1,307 on the tt PAM3 fixture with the walk
     - none
   * - mid share walk (FFE training and PAM3 only)
     - threshold searches of the four slicers at each share of the walk
     - about 2,200 to 2,500 more from share 0 or 64
     - none

With the reset values, training on the tt fixture with ZQ calibration reaches READY after 95,329
word clocks (95 µs, from ``make logic-plots``), most of it in PRBS lock. TRAIN_TIME holds the figure
of the last run.

A scan point ends four clocks after its last counted word. The error count settles three clocks
after that word, and we compare it, and then register each decision, before the point's outcome is
applied, so that no path in clk_word holds a count, a comparison and an adder at once.

ZQ calibration
~~~~~~~~~~~~~~

The ZQ cell holds a replica of each driver leg and of the termination, and a slew replica built of
transistors alone. Its comparator, a slicer with an SR latch on its outputs, holds the selected
replica against the off-die 240 Ω resistor and reads 1 on zq_cmp when the replica is stronger than
its target, that is when its resistance is below the target. The pull-down replica pulls against a
copy of the pull-up leg instead, whose zpu pins dq_logic drives from zq_zpu. So the step
calibrates the replicas in zq_sel order (pull-up, termination, pull-down, slew), and through the
pull-down search zq_zpu carries ZQ_APPLIED[15:8], the pull-up code that the driver applies, coded as
the replicas' segments are (below), not the driver's 16-bit leg split on zpu. Only the selected
replica is driven, and the others, the copy among them, get code 0.

Each replica is searched for its boundary, the smallest search code at which it reads strong. Code 0
and the top code are compared first. A replica that reads strong at 0 or weak at its top has no
code, and the step ends at once in FAILED with zq_no_code instead of walking to the end of its
range. Otherwise a bisection between the two ends finds the boundary. Every replica is searched
twice, with the comparator's inputs straight and then crossed (zq_swap, with the outputs crossed
back so that zq_cmp keeps its meaning), and the mean of the two boundaries cancels the comparator's
own offset to first order. The difference of the two boundaries is twice the offset in codes.

.. list-table::
   :header-rows: 1
   :widths: 14 8 16 30 32

   * - Replica
     - zq_sel
     - Search codes
     - Pins at search code c
     - Result from boundaries b0 and b1
   * - pull-up
     - 0
     - 0 to 95
     - zq_rpu for c / 2 units, zq_rpu_half = c mod 2
     - (b0 + b1 + 1) / 4 units, rounded down, on zpu
   * - termination
     - 1
     - 0 to 255
     - zq_rtt = c
     - (b0 + b1) / 2, rounded down, on ztt
   * - pull-down
     - 2
     - 0 to 95
     - zq_rpd for c / 2 units, zq_rpd_half = c mod 2
     - (b0 + b1 + 1) / 4 units, rounded down, on zpd
   * - slew
     - 3
     - 0 to 31
     - zq_rsl = c
     - (b0 + b1) / 2 units, rounded down, to the slew setting

The driver replicas count half units so that the nearer of the two whole-unit codes around the
boundary is chosen. Boundaries of 48 and 50 (24.5 units) give 24, and 51 and 52 (25.75 units) give
26. The driver legs weigh their bits 1, 2 and 4 and then 8 for each of bits 3 to 7, so the logic
keeps a unit count and encodes it: the count modulo 8 in bits 0 to 2 and one 8-unit segment for
each further 8 units, filling from bit 3. 24 units is 0011_1000 and 47 units is 1111_1111. The
count is never stepped as a binary number, because 0000_1111 (15 units) would be followed by
0001_0000 (8 units).

A slow corner needs more slew units to reach the 240 Ω, and a stronger pre-driver. The slew
setting is the number of SLEW_LIMITS fields at or below the slew count, so with the reset limits
of 14, 18 and 22 units a count of 16 gives setting 1 and a count of 22 or more gives 3.

Each comparison is one scan point. The sequencer sets the codes, zq_clk rises ZQ_SETTLE word clocks
later and stays high for 8 word clocks (8 ns). The latch holds its result from the comparator's
resolution until the next rising edge, so the first synchroniser flop takes zq_cmp one word clock
after zq_clk has fallen, when even a slow resolution is over. A comparison therefore lasts
ZQ_SETTLE + 15 word clocks. A healthy run takes 68 to 70 comparisons (18 or fewer for each driver
replica, 20 for the termination and 14 for the slew replica), and TIMEOUT_ZQ counts comparisons.

While CTRL.zq_bypass is set, zpd, zpu, ztt and slew come from ZQ_CODES. Otherwise each comes from
the last run as soon as that run has found its replica, and from ZQ_CODES until then, so a run
that bypassed ZQ or failed before a replica leaves that code at the register's value.
STATUS.zq_found tells which codes are calibrated, ZQ_APPLIED reads the codes on the outputs,
ZQ_UNITS the unit counts and ZQ_BOUNDS_0 and ZQ_BOUNDS_1 the boundaries.

Counting
~~~~~~~~

PRBS lock counts with the phase-free PRBS7 check e[k] = r[k] xor r[k−6] xor r[k−7], which needs
no expected sequence. Every other step compares the received bits with the expected sequence.
With one slicer forced, only the bits that this slicer decides for real are counted: bits of its
own phase whose expected previous bit matches its speculation. For e+ these are the even bits
after an expected 1, and for o− the odd bits after an expected 0.

A received PRBS7 with unequal even and odd slicers repeats every 254 bits, not 127, because an odd
period moves each pattern position to the other phase on the next pass. A window of 16 words
(256 bits) covers every position in both phases, so whether a point is open does not depend on
where its window starts. This is why DWELL and FINAL_LENGTH should stay at 16 or more. The lock
window of 127 words is exactly eight such periods.

PRBS lock
~~~~~~~~~

Lock must work before any threshold is trained, when one slicer may sit 60 mV off. It steps the
delay code over 0, 8, .. 120 and, at each, all four thresholds together over 0, 4, .. 60 in normal
mode, and keeps the point with the fewest errors. On a tie the first point in scan order wins
(delay outer, threshold inner, both ascending). No point has to be free of errors.

A point qualifies only if between a quarter and three quarters of its received bits are ones.
Without that rule a dead line or a threshold above the eye, which reads all zeros, passes the
self-synchronising check with no error at all and wins the lock. No qualifying point ends in
lock_no_point.

At the chosen point the expected-sequence generator is seeded from the last seven received bits
of a word, and the seed is then checked against the following DWELL words. Four attempts are
made, one after the other with no settle between them, and the seed with the fewest errors is
kept (the first on a tie). An attempt that reads seven zeros does not count, and four such
attempts end in lock_no_seed. From then on the expected sequence runs in lockstep with the
received words and is never seeded again, because a forced-slicer scan slices half the bits at
the wrong threshold and a checker that followed them would follow the errors.

Threshold training
~~~~~~~~~~~~~~~~~~

Each slicer is trained in turn (e+, e−, o+, o−) with dfe_mode forcing its sign. A coarse sweep
over codes 0, 4, .. 60 finds the open region, which is the widest run of coarse codes without
errors (the lowest on a tie). With no open coarse code the step fails with threshold_closed (or
retrain_closed) and STATUS.failed_slicer names the slicer. The two edges are then searched code
by code outward from the region until the first code with errors, or code 0 or 63, and the
slicer gets the midpoint of the lowest and highest open codes, rounded down. An eye open from
code 19 to 58 trains to 38, so an edge between two coarse columns costs at most half a code.

Delay centring
~~~~~~~~~~~~~~

Delay centring scans every delay code from 0 to 127 at the trained thresholds in normal mode. An
open run counts only when errors bound it on both sides, and the widest such run (the lowest on a
tie) gives the delay code at its middle, rounded down. DELAY_RESULT keeps the run.

A run cut by code 0 or 127 is the remnant of an eye that lies mostly outside the range. When no
bounded run exists, the sequencer shifts the expected sequence by one UI and scans the
neighbouring eye. A later sampling instant sees a later bit, so a run cut by code 0 advances the
sequence by one bit (the eye beyond it lies at later codes) and a run cut by code 127 delays it
by one bit. If both ends carry a cut run, the longer one decides, and code 0 wins a tie. A second
scan without a bounded run, or a first one with no run at all or with every code open, ends in
delay_no_run.

End of training
~~~~~~~~~~~~~~~

Threshold retraining repeats threshold training at the centred delay, and the final check then
counts FINAL_LENGTH words in normal mode. Only this check needs zero errors. On READY the trained
codes stay on the outputs and ready is set. On FAILED the codes of the last point stay where
they were, dfe_mode may still force a slicer, and failed is set with the cause in STATUS.

.. list-table::
   :header-rows: 1
   :widths: 8 20 72

   * - Cause
     - Name
     - Meaning
   * - 0
     - none
     - training is running or ended in READY
   * - 1
     - enable_timeout
     - rx_clk never started the receive FIFO
   * - 2
     - zq_timeout
     - ZQ calibration ran out of comparisons
   * - 3
     - lock_timeout
     - PRBS lock ran out of points
   * - 4
     - lock_no_point
     - no lock point had between a quarter and three quarters ones
   * - 5
     - lock_no_seed
     - every seed attempt read seven zeros
   * - 6
     - threshold_timeout
     - threshold training ran out of points
   * - 7
     - threshold_closed
     - no coarse code open for the slicer in STATUS.failed_slicer
   * - 8
     - delay_timeout
     - delay centring ran out of points
   * - 9
     - delay_no_run
     - no open delay run bounded by errors on both sides
   * - 10
     - retrain_timeout
     - threshold retraining ran out of points
   * - 11
     - retrain_closed
     - no coarse code open at the centred delay
   * - 12
     - final_timeout
     - the final check ran out of points
   * - 13
     - final_errors
     - the final check counted errors
   * - 14
     - zq_no_code
     - a ZQ replica read strong at code 0 or weak at its top code, the first replica whose
       STATUS.zq_found bit is clear
   * - 15
     - pair_tie
     - PAM3 only: both pair phases counted the same errors at the lock point

Margin scan
-----------

Writing CTRL.scan_start with CTRL.scan_slicer while READY runs the margin scan of that slicer. It
steps the delay code over 0, 8, .. 120 and, at each, the slicer's threshold over 0, 4, .. 60, with
its sign forced and the other three slicers at their trained codes. Each point counts as threshold
training does over DWELL words and stores the count, saturated at 15, in the map. STATUS.state
reads 10 and ready is low while the scan runs. At the end the trained codes come back, READY
returns and STATUS.scan_done is set.

PAM3 mode
---------

With PAM3_CTRL.mode set, a word carries 24 bits in 16 symbols of three levels. Every three bits,
b0 first, form the value v = b0 + 2 b1 + 4 b2, which is sent as the symbol pair of index v + 1,
first symbol (v + 1) / 3 and second (v + 1) mod 3 with 0 low, 1 mid and 2 high. The low-low pair
is never sent, because the low level is the one that draws current in the POD driver. The PRBS
generator runs on the bits before coding, 24 a word, so a PRBS7 pattern repeats every 254 symbols
(381 bits). PAM3_CTRL is written before training starts, and a change of mode needs a new
training run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bits b0 b1 b2
     - Value
     - Pair
     - a (first, second)
     - b (first, second)
   * - 0 0 0
     - 0
     - low, mid
     - 0, 1
     - 0, 0
   * - 1 0 0
     - 1
     - low, high
     - 0, 1
     - 0, 1
   * - 0 1 0
     - 2
     - mid, low
     - 1, 0
     - 0, 0
   * - 1 1 0
     - 3
     - mid, mid
     - 1, 1
     - 0, 0
   * - 0 0 1
     - 4
     - mid, high
     - 1, 1
     - 0, 1
   * - 1 0 1
     - 5
     - high, low
     - 1, 0
     - 1, 0
   * - 0 1 1
     - 6
     - high, mid
     - 1, 1
     - 1, 0
   * - 1 1 1
     - 7
     - high, high
     - 1, 1
     - 1, 1

The driver takes each symbol as a thermometer pair, a (the symbol is at least mid) and b (the
symbol is high), and the FFE's post tap takes the previous symbol inverted and swapped,
a_post[n] = not b[n−1] and b_post[n] = not a[n−1], so that a previous mid drives the post tap to
its own mid. The post streams run on across bytes and words. tx_data carries the four streams a
byte each, eight symbols a clk_ser cycle. In NRZ a and b both carry the bit, so the post streams
are the previous bit inverted and byte 0 is exactly the NRZ byte.

On the receive side the FIFO carries rx_data and rx_lower together, and each has its own 8:16
stage. A symbol reads high when its upper decision is 1, mid when only its lower decision is 1,
and low otherwise. The decoder pairs the symbols of a word at the pair phase that training found
(PAM3_STATUS.pair_phase), taking the first symbol of the first pair from the previous word when
the pairs start on odd symbols. A low-low pair decodes as 000 and counts in INVALID_PAIRS. The
mission checker runs on the 24 decoded bits in PAM3, so ERROR_COUNT counts bit errors there.

ZQ runs as in NRZ. The units of each driver leg (from ZQ, or from the driver code in ZQ_CODES
while ZQ is bypassed, 8 units for each of its bits 3 to 7) are split among the leg's four groups.
The post tap gets round(units × weight / 32) and the main tap the rest, and each tap's a group
gets round(tap × part / 32) with the rest on its b group, both rounding half up. part is the leg's
own share in 32nds, taken from the mid share in 64ths: half of it at an even share, and at an odd
share 2k + 1 the pull-down takes k + 1 and the pull-up k − 1 (never below 0). A pull-down unit
moves the PAM3 mid about three times as far as a pull-up unit, so an odd share lands near halfway
between its even neighbours (the PAM3 driver document, Mid share). NRZ uses weight 0 and share 32,
or with FFE training the sequencer's weight and share 32. The main groups hold 23 units (1, 2, 4, 8 and 8) and the post groups 7 (1, 2 and
4). A group that would need more is held at its size and PAM3_STATUS flags the leg as clipped, so
a wrong code never goes out silently. In NRZ 47 units would need 24 on main_a and clip, and 46
units and fewer fit. At weight 8 and share 34, 24 units split as main_a 10, main_b 8,
post_a 3 and post_b 3 on either leg, which is zpd 0x6D0A, and at share 33 the pull-up's 24 units
split as main_a 8, main_b 10, post_a 3 and post_b 3. The split takes seven word clocks after a change of
ZQ_APPLIED or PAM3_CTRL.

PAM3 training
~~~~~~~~~~~~~

PAM3 training runs the NRZ steps with a few changes. First, lock can't put one code on all four
slicers while the line carries mid symbols, because the upper and lower thresholds lie about
100 mV apart. The transmitter therefore sends the two-level PRBS7 (a = b = the PRBS bit, high
and low symbols only) from the start of training, and PRBS lock and its four seed attempts run
exactly as in NRZ on the upper decisions.

Second, both ends then move to 3b2s at an agreed word. The transmitter switches at the first word
whose PRBS7 history is back at the seed (history 1, the default seed of dilinkscan.prbs), and from
that word it codes the PRBS7 that starts from the seed. The receiver's locked sequence reaches
the seed at a word boundary every 127 words, and we load two expected symbol patterns there: one
from the seed, and one from the seed advanced by 65 bits and viewed one symbol late. The latency
of the line is only known modulo 127 symbols from the lock, and 127 is odd, so these are the two
pair phases that the lock allows, and exactly one of them matches the line. One more lock point,
the pair check, waits until the transmitter has switched and the patterns are loaded, settles,
and counts both over DWELL words at the lock point. Only the high and low symbols are counted,
because the lock's single threshold slices those right, and the pattern with fewer errors is
kept. Equal counts end in FAILED with pair_tie.

The two-level eye is wider than either PAM3 eye, and the lock takes the first error-free point in
scan order, so the lock's delay can sit at the edge of the eye where no coarse threshold opens a
PAM3 eye. On the ff PAM3 plant fixture the reference rule's lock lands on delay code 8, where e−
is open only from code 25 to 27. Before the thresholds are trained, we therefore repeat the
pair check's count with the kept pair phase at delay codes 0, 8, .. 120 and the lock's thresholds,
and move the delay code to the middle of the widest run of error-free points (the lowest on a
tie), or leave it at the lock's delay if there is none. The count follows the expected sequence,
so the eyes of the neighbouring symbols stay closed in it. A healthy lock takes 277 points in
PAM3, and TIMEOUT_LOCK is 280 from reset for this reason.

After that, every count compares the upper and lower decisions with the expected symbols. No
slicer is forced and nothing is gated on a speculation.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Count
     - Symbols counted
     - Error
   * - e+ and o+ (threshold training, retraining, margin scan), own phase only
     - high and mid
     - upper decision differs from (symbol is high)
   * - e− and o− (threshold training, retraining, margin scan), own phase only
     - mid and low
     - lower decision differs from (symbol is at least mid)
   * - delay centring
     - all
     - any of the four slicer errors above
   * - final check
     - all
     - the decided symbol differs from the expected one
   * - pair check
     - high and low
     - upper decision differs from (symbol is high)

Threshold training keeps the NRZ search, a coarse pass and then each edge code by code, and each
threshold goes to the middle of its open range. Delay centring takes the middle of the widest
bounded run in which all four slicers are open. When a run is cut by code 0 or 127, the expected
symbol stream moves by one symbol (STATUS.shift, with the same signs as in NRZ) and the pair phase
toggles with it. Moving the expected bits by one, as NRZ does, would pair the second symbol of one
pair with the first of the next. 3b2s maps the eight values one to one onto the eight sent pairs,
so a final check with no symbol error is exactly one with zero bit errors and zero invalid pairs.

dilinkscan.training.train(oracle, pam3=True) is the reference for this rule. Its oracle answers
steady_symbols(thr_codes, dly_code, coded) with the upper decisions, the lower decisions and the
sent symbols of one 254-symbol period, where coded is false for the two-level stream. The result
adds the pair check's two counts, the run of coarse delays that placed the threshold training
(lock_run), the pair phase, and the final check's bit errors and invalid pairs. The reference
counts the pair check over one period and the RTL over DWELL words, so their counts can differ
where the lock point carries errors, and only the choice between the two phases has to agree.

FFE weight and mid share
------------------------

With PAM3_CTRL.ffe_train set, training trains the driver's FFE weight in either mode and, in
PAM3, its mid share. The first pass (lock, threshold training, delay centring and retraining)
runs at the register's weight and at share 32, where a mid sits between the rails and both PAM3
eyes open whatever share the register holds. After retraining the sequencer scans the weight from
0 up, one weight at a time. At each weight it searches each slicer's open range at the centred
delay, as threshold training does, and takes the narrowest range (the worse eye, all four slicers
in both modes) as that weight's opening. A slicer found closed ends its weight at opening 0
without searching the slicers after it. The scan keeps the first weight with the widest opening,
so a tie goes to the smaller weight and a line on which weight 0 is best keeps 0. It stops after
weight 31, or earlier at the first weight whose split the driver's groups can't hold
(PAM3_STATUS clipped, read at the weight's first point). With 24 units a leg this happens at
weight 20, where the post tap would need 15 units.

In PAM3 the share then walks from the register's share. At each share the sequencer searches all
four slicers and compares the upper opening (the narrower of e+ and o+) with the lower one (e−
and o−). A wider upper eye wants a higher mid, so the share steps up, and a wider lower eye steps
it down. The walk goes on while the difference keeps its sign and stops at the first share where
it is zero or has turned. Of the last two shares the one with the smaller difference is kept, the
lower share on a tie. Where several shares give equal openings, a walk from below stops at the
lowest of them and a walk from above at the highest. The walk also stops at 0, at 64 and before a
share that clips, and a start share that clips leaves share 32.

Thresholds, delay and retraining then run once more at the chosen weight and share, each counting
its points afresh against its own time-out, and the final check follows. The weight scan and the
share walk have no time-out, because each is bounded by its range. FFE_APPLIED reads the weight and
share that the split applies. On the tt PAM3 fixture, starting at weight 8 and share 34, the scan
and the walk take 1,308 points (24 units a leg) and the run ends at weight 7 and share 33. A walk
from share 0 takes 3,771 points and ends at 33, and one from 64 takes 3,483 and ends at 35, because
the openings are equal at 33 to 35.

The scan runs at the first pass's delay. Where the first pass's weight leaves only a narrow eye,
the delay can sit away from the middle of the eyes at other weights, and the scan then favours
weights near the first pass's. On the settled-edge fixture a first pass at weight 8 centres on a
one-code delay run and the scan keeps weight 6, while a first pass at weight 0 keeps 0. We start
PAM3 training at weight 8 for this reason, and the opening of a weight is not a statement about
its eye at its own best delay.

The reference is Settings(ffe_train=True, weight, share, leg_units) with an oracle that also
answers set_ffe(weight, share), for example dilinkscan.ffe.FfeOracle. leg_units are the pull-up
and pull-down units whose split bounds the scan and the walk. The result adds the weight, the
share, the opening of every weight scanned (weight_scan), the openings of every share measured
(share_walk) and the scan's points (ffe_points).

The logic bench's ffe cases train with PAM3_CTRL.ffe_train on a plant that follows FFE_APPLIED
and hold the result to the reference. ffe_nrz_tt, ffe_nrz_ss and ffe_nrz_ff start NRZ at weight 8
and compare the weight, the codes and every step's points. ffe_pam3_tt, ffe_pam3_ss and
ffe_pam3_ff start PAM3 at the fixture's weight 8 and share 34 and compare the weight, the share and
the codes, and then run the PAM3 checks of the other cases. ffe_weight_zero_kept must keep weight 0
on tests/cases/pam3_plant_settled.json, and ffe_share_from_0 and ffe_share_from_64 walk the share
from either end to within two of the fixture's share. In the run of 7e10545 (``make logic``) all
56 cases passed, the ffe cases took 261 CPU-s and the whole bench 574 CPU-s, where the run of
5d46b46 took 196 and 501 CPU-s with the share in 32nds, whose walks from the ends were half as
long. The walk's tie-break of ca646ba reads the walk's direction instead of comparing mid_share
with last_share, which within a walk always gives the same decision, because mid_share is
last_share plus or minus one. The logic bench on ca646ba again passed all 56 cases (637 CPU-s).

Data paths and clock crossings
------------------------------

The transmit word comes from the PRBS generator, or from tx_word when PRBS_CTRL.tx_user is set and
no training runs. Training always sends PRBS7. The generator restarts from its seed when a write
of PRBS_CTRL changes the order and at the start of training, because a PRBS31 history can end in
seven zeros, which would stop PRBS7. Other writes leave the pattern running, so clearing the error
count or enabling the checker never moves the sequence that training locked to. ser16to8 registers the word in clk_word and sends its low byte at the clk_ser
edge in the middle of the word and its high byte at the next edge.

The receive FIFO has four slots, written on rx_clk from the first edge after reset. The clk_ser
side starts reading two slots behind once it has seen the first write through a synchroniser.
The pointers are never moved again, so each slot is read one to three clk_ser cycles after it is
written. That covers the whole delay range, because rx_clk can then move up to 315 ps later (ss)
and still leave 185 ps of margin. The delay code is 0 from reset, so the pointers are set at the
earliest rx_clk phase. The 8:16 stage pairs consecutive bytes into a word, the earlier byte in
[7:0]. Which two bytes pair up depends on the FIFO's start and does not matter to any check.

The PRBS generator and the mission checker produce and check 16 bits a word clock with the
recurrence b[k] = b[k−n] xor b[k−m] (x^7+x^6+1, x^15+x^14+1, x^31+x^28+1), in the bit order of
dilinkscan.prbs, from whose default seed the generator starts. The mission checker is
self-synchronising, so one flipped bit counts three errors in ERROR_COUNT.

The byte port passes dbi_data_in through the bus-inversion encoder and dbi_dq_in through the
decoder, a register on each side. A byte with more than four zeros is sent inverted with
dbi_n_out low, so the nine lines never carry more than four zeros in a UI.

Python reference
----------------

dilinkscan.training.train(oracle, settings) runs the same steps on an oracle that returns the
settled 254-bit receive pattern of one point, and returns the end state, the cause, the codes,
the lock point and its count, the delay run, the shift, the latency at lock and at the end, and
every scan point with its count. It makes the same decisions at the same points in the same
order, so the RTL and the reference must agree on all of these. Unless Settings.zq_bypass is set,
it first runs training.zq_calibrate on the oracle's ZQ comparator, zq_strong(replica, code,
zpu_units, swap), which the plant answers from the characterisation's ZQ tables with an optional
comparator offset, and the result carries the ZQ codes.

Two things are exact only under conditions. The lock count is exact when LOCK_DWELL is a multiple
of 127, as it is from reset. The seed attempts read the received bits where the RTL's words happen
to fall, which the reference takes from Settings.seed_phase. When the lock point is free of
errors every seed gives the same sequence and the two always agree. When it carries errors they
can keep different seeds, and the reference may lock to another bit of the same link.

Verification
------------

``make rtl`` runs the three checks that the RTL must pass. It lints clean under
``verilator --lint-only -Wall`` with its waivers commented in the source (unused APB address and
data bits, generator and checker outputs left open, the upper PRBS history bits beside a PRBS7
seed compare, and the PAM3 pattern encoders' post streams). It compiles with ``iverilog -g2012``
with one message, that the register read process is made sensitive to the whole address.
``yosys`` (read_slang, then ``synth -top dq_logic``) maps it to 16,474 generic cells, 3,150 of
them flip-flops and 1,024 of those in the margin map, and the target fails if any latch is
left. The reference has its own tests in tests/test_training.py. The FFE steps added two
comparisons, a subtraction and a share step on the decision path of a scan point; the OpenROAD
flow was not run again after them, so their slack at the slow corner is not known.

The logic bench holds the ZQ step to the reference comparison by comparison on each corner's ZQ
tables and then trains to READY. It also runs the step with a comparator offset of +15 mV and of
−15 mV, where every result must stay within one unit of the result without offset, with replicas
that have no code, at its time-out, and with the pull-up and pull-down boundaries placed at every
unit count from 0 to 47, where each step must add exactly one unit of conductance. The bench's
comparator takes its new decision 7.5 ns after zq_clk rises, so a logic that read it during the
high phase would read the previous one. doc/flow.rst has the logic through the kit's stock
OpenROAD flow.

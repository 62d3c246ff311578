PAM3 receiver select and serialisers
====================================

Two transistor blocks change for the PAM3 mode. dfe_select gains a mode that passes all four slicer
decisions, and the transmitter gets four mux trees on one clock buffer. NRZ works as before in both.

dfe_select
----------

In PAM3 the DFE is off and each phase keeps two thresholds, the + slicer on the upper eye (symbol
high) and the - slicer on the lower eye (symbol at least mid). m1 m0 = 11, which used to repeat
force +, now selects this mode.

.. list-table::
   :header-rows: 1

   * - m1 m0
     - Mode
     - d_even, d_odd
     - d_even_lower, d_odd_lower
   * - 00
     - NRZ with the one-tap DFE
     - selected slicer
     - held, any level
   * - 01
     - force +
     - + slicer
     - held, any level
   * - 10
     - force -
     - - slicer
     - held, any level
   * - 11
     - PAM3
     - + slicer (upper eye)
     - - slicer (lower eye)

The main path runs mode 11 exactly as force +, so d_even and d_odd need no new device. Each phase
has a second domino latch for the - slicer, built like the main one with precharge on the phase
clock and the same keeper and output inverter. Its foot is a static device gated by a decode of
m0 and m1. It needs no clocked foot because nothing in it selects, and a late slicer reset can only
fight the precharge with the value it already holds. In NRZ the foot is off, the domino nodes stay
precharged and the latch draws no switching current. Its input devices on em and om are 1 fin, so
the only thing the NRZ loop sees is one small gate on each - slicer output and one 1-fin precharge
device a phase on the clocks.

Every deck that places dfe_select uses the new port list. The lane and slicer decks give the two
lower outputs the same bench load as d_even and d_odd.

Bench
~~~~~

The dfe bench keeps its NRZ case unchanged, with 1 fF and an inverter on the lower outputs as on the
others. A second dfe_select in mode 11 sits beside it with its own clock buffer from the same clock
source and four slicers, each on its own pad at 10 mV either side of its reference. The four pads
carry PRBS7 at offsets of 0, 32, 64 and 96 bits, and each changes half a clock period before its
slicer samples, so the 49 counted samples a slicer cover all 16 combinations of the four decisions.
Each output is read 3 ps before the next rising edge of its own clock, as in the NRZ case, and
dfe.pam3_errors counts the decisions that differ from the pattern.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - Limit
   * - dfe.loop_ps
     - 23.42
     - 23.56
     - 31.47
     - 31.66
     - at most 50
   * - dfe.errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dfe.mode_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dfe.margin_mv
     - 7.55
     - 7.61
     - 7.78
     - 7.82
     -
   * - dfe.pam3_errors
     -
     - 0
     -
     - 0
     - 0

The runs were ``signoff sim signoff/dilinkscan.toml dfe --corner tt`` and ``--corner ss``, before
on the committed tree and after with the PAM3 mode. The NRZ loop is 0.2 ps slower at ss. At ff
(run after the change only) the loop is 19.04 ps against 18.9 ps in the datasheet, the margin
7.92 mV, and all three error counts are 0. The bench
took 162 CPU-s at tt before and 387 CPU-s after, because the PAM3 case doubles the devices. The
strongarm and clkbuf benches, which also place dfe_select, gave 9.88 ps, 0.353 mV and 0.64 ps at tt
after the change, against 9.89 ps, 0.367 mV and 0.641 ps in the datasheet.

Serialisers
-----------

The PAM3 transmitter sends four streams (a, b, a_post and b_post), each through its own copy of
mux_tree, and tx_pam3 holds the four trees and tx_clock_buffer. The trees share every clock, so the
four outputs leave on the same clk8 edges.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - da[7:0], db[7:0], dpa[7:0], dpb[7:0]
     - in
     - 2 GHz words of streams a, b, a_post and b_post, d0 first
   * - clk2, clk2b, clk4, clk4b, clk8, clk8b
     - in
     - serialiser clocks with the timing that mux_tree.sp gives
   * - qa, qb, qpa, qpb
     - out
     - 16 Gb/s streams to the driver's main a, main b, post a and post b groups
   * - vdd, vss
     - supply
     -

tx_clock_buffer gives each clock two inverters, with cross-coupled inverters on the middle nodes of
each complementary pair so that clk and clkb keep coincident edges. A tree loads clk2 with 24 fins
of gate, clk4 with 20 and clk8 with 12, and clk2 and clk4 are buffered at a fan-out of about four.
clk8 needed more, as described below. The buffer adds 17.6 ps at tt and 22.1 ps at ss from the
bench clock to the trees' clk8, the same for every clock, so the trees see the relative timing that
the bench sends.

The driver's main groups have 23 units of input each and the post groups 7, so tx_pam3 puts a
16-fin inverter on qpa and qpb to give the four trees the same load. Without it the post outputs
would lead the main ones by a load step.

Bench
~~~~~

benches/mux_tree_pam3.sp (bench muxpam3) drives tx_pam3 from the six bench clocks, 15 ps edges
behind 50 Ω, with four PRBS7 streams 32 bits apart, 128 bits each. The outputs drive the
four-group driver at 24 units a leg split for FFE weight 8/32, slew setting 1, into the pad and
60 Ω. It prints the following, each against its own row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - muxpam3.skew_ps
     - 0.782
     - 1.495
     - 0.495
     - at most 2
   * - muxpam3.errors
     - 0
     - 0
     - 0
     - 0
   * - muxpam3.dcd_qa_ps
     - 0.002
     - 0.070
     - 0.042
     - at most 1
   * - muxpam3.dcd_qb_ps
     - 0.014
     - 0.133
     - 0.029
     - at most 1
   * - muxpam3.dcd_qpa_ps
     - 0.010
     - 0.140
     - 0.013
     - at most 1
   * - muxpam3.dcd_qpb_ps
     - 0.006
     - 0.107
     - 0.010
     - at most 1

The skew is the largest spread of the mid-supply crossings among the outputs that switch on one
clk8 edge, rising and falling alike, and the DCD is measured as in the NRZ bench. The runs were
``signoff sim signoff/dilinkscan.toml muxpam3 --corner tt``, ``--corner ss`` and ``--corner ff``,
460 to 490 CPU-s each.

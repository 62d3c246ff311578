Design failures
===============

Each failure met while designing the lane, with its cause and its fix. The runs named are the
block's own bench through ``signoff sim`` unless a note says otherwise.

Transmitter
-----------

Pattern-dependent jitter at the mux output
   The first mux_stage3, built from clocked inverters, moved its output edge by up to 3 ps between
   even and odd edges (±1.5 ps at q). The internal stack node of each branch kept a charge that
   depended on earlier data. A pass-gate mux replaced it, and the spread fell under 0.3 ps.

Bit errors at ss in the mux tree
   Stage 2, with 1-fin clocked-inverter stacks, took 41 ps from clk4 to its output at ss, which left
   the stage-3 latch about 9 ps of setup, and it missed. Stage 2 went to 2 fins with a 4-fin output
   (22 to 25 ps at ss), and stage 3 now has at least 24 ps of setup and hold margin at every corner.

No operating point at ff
   Nodes between two off transistors in the clocked-inverter latches floated, and the operating
   point failed at ff. Raising rshunt made it converge, but all three stages were rebuilt with
   transmission-gate latches instead, which have no floating node.

Driver transient abort at ff
   The driver bench stopped with "timestep too small" at ff. The bench ran with ``method=gear``.
   With the slew settings gear stopped the same way at several settings and corners, and at ss and
   0 °C the operating point failed outright. The bench now runs trapezoidal with a 0.5 ps step,
   ``itl1=2000`` and 10 GΩ on each node (``rshunt``, 70 pA at VDD).

Pad edges too fast
   With 70 % of each leg in its resistor, the leg current changes only near the gate threshold,
   which compressed the pad edge to 10 to 12 ps. Stacked pre-driver devices slow the gate edges,
   giving 17 ps at tt. At ff the falling edge was still 14.4 ps, under the 15 ps floor, and at ss
   24.7 ps, a spread of 1.72 to 1 that no fixed pre-driver fits into 15 to 25 ps. The pre-driver's
   supply-side stack now has two switched pairs (sr0 adds w fins, sr1 4w), and the logic picks the
   setting from the ZQ cell's transistor-only replica: 0 at ff, 1 at tt, 3 at ss.

ZQ calibration
--------------

Comparator offset left in the codes
   With the slicer alone as the comparator, one seed at ss read about 50 mV off. Averaging the
   straight and swapped searches in code space then left the pull-down three units strong (34.3 Ω),
   because the code-to-voltage slope differs on the two sides of the balance. A preamplifier with a
   gain of about 5 in front of the slicer shrinks the offset against the replica's step, and every
   seed at ss now lands on the nominal codes.

Floating pull-down node
   With both the pull-down replica and its pull-up copy off, the internal node that the comparator
   reads had no DC path. A 1 MΩ bleed to vss holds it, which draws 0.04 % of the current at balance.

ZQ bench over its CPU budget
   Every comparison deck failed plain Newton from ngspice's all-zero start at tt and ff, because the
   kit's BSIM-CMG has no voltage limiting and the first step threw the slicer's cross-coupled pair
   and the static inverters far enough out that the model returned NaN. The decks fell back to gmin
   stepping with a 2 ps step, 355 CPU-s at tt against 180. The bench now gives Newton a start
   voltage for every node with the clock low, runs each seed in its own deck (a shared deck runs at
   the time step of its busiest cell) with a 3 ps step, and keeps the slower solvers as a fallback
   for a deck that fails. It takes 161 to 172 CPU-s a corner with the same codes.

Lane operating point at ff
   The clock pin deck at ff, with the termination at its ZQ code of 79, ended its operating point
   in NaN ("timestep too small" at the initial time point), while code 96 converged. The lane's decks
   now carry 10 GΩ on each node (``rshunt``), which converges at every corner.

Pull-up copy driven by no port of the logic
   The zq cell's pull-up copy takes its code on zpu[7:0], bits 0 to 2 weighing 1, 2 and 4 units
   and bits 3 to 7 eight each. dq_logic's only zpu was the driver's 16-bit leg split, which the
   documents named as the copy's source, and no wiring of it gives the cell a unit count. The
   logic bench turned the split back into units in Python, and the zq bench set the copy from its
   own result, so no bench joined the two bit for bit. The zqlogic bench does: dq_logic runs its ZQ
   step in Icarus, and every rising edge of zq_clk runs a comparison deck of the nominal cell with
   the levels of dq_logic's ports on its pins. With the copy on zpu[7:0], on 1ed18f3, the copy read
   20 units for the pull-up's 24 at tt (0x8C of 0x018C) and the pull-down landed at 21 units and
   44.5 to 48.3 Ω; at ss it read 39 for 30 (29.0 to 32.4 Ω) and at ff 18 for 19 (41.2 to
   43.9 Ω). dq_logic now drives the copy from zq_zpu, ZQ_APPLIED[15:8] while the pull-down replica
   is selected and 0 otherwise. On e8b5e17 the copy carries 24, 30 and 19 units and the pull-down
   reads 37.4 to 40.6, 37.7 to 42.1 and 39.2 to 41.7 Ω at tt, ss and ff (signoff sim of the
   zqlogic bench at each corner).

Receiver
--------

Slow slicer at ss
   A StrongARM with rvt devices took 40 to 47 ps at ss to resolve 10 mV, because a three-high stack
   has little headroom at 0.665 V. The core moved to slvt devices and resolves in 13 ps.

Slow dfe_select latch
   The first merged latch fought a cross-coupled keeper and was pulled up by a 1-fin keeper alone,
   so it took 50 ps at tt. A second version with precharged nodes into a NAND latch switched in
   sequence and took 46.5 ps at ss. Driving both latch outputs at once from precharged set and reset
   nodes brought the loop to 31.5 ps at ss.

Hold race in dfe_select
   Found by reasoning rather than by a failing run. A slicer's outputs take up to 20 ps to return low
   after its clock falls, and the other phase's latch can move the select about that soon after its
   own clock rises. Each phase's stack is now enabled only by its gated clock, so it is off a few ps
   after the clock falls.

Clock buffer skew
   The even-odd skew first read 1.9 ps at ss. The bench's own source had 1.3 ps of duty error and
   the output drivers were unequal. A resistor-fed 50 % source and 10-fin PMOS with 12-fin NMOS
   drivers gave 1.05 ps.

False operating point in the termination bench
   At ss the termination's DC sweep settled on a non-physical point (megaamperes in the vdd source)
   and printed 115 kΩ with no error. Plain Newton iteration with the BSIM-CMG models reached it. The
   bench goes straight to gmin stepping (``option noopiter``) and quits with an error if the supply
   current or the pad current balance is off by more than 1 µA. The lane's DAC map met the same
   trap at code 31 and now carries the same guard.

Threshold DAC too slow, then too large
   A 6-level tree of 1-fin rvt switches settled in about 10 ns at tt, too slow for ss, and 2-fin lvt
   switches fixed that. The 276 devices of that DAC then made up over half of the lane's simulation
   time, four times over, so it was replaced by an R-2R ladder of 25 devices. The first ladder took a
   fixed switch allowance off each leg and showed 0.1 LSB of DNL at the major carry at ss. Scaling the
   allowance with rscale brought DNL to 0.05 LSB.

Threshold DAC span cut the e+ slicer's eye
   The ladder's offset resistors put code 0 at 0.465·VDDQ and code 63 at 0.927·VDDQ, in steps of
   VDDQ/136. The e+ slicer carries the imposed 25 mV, 41 mV in all with the lane's mismatch seed,
   and in NRZ it was still open at code 63 at tt, ss and ff. The DAC's end, not the eye, bounded its
   open range, so its trained code sat one or two codes below the middle of its eye. On a map
   extended past both ends, the reference rule found the four slicers open from code 6 (e−, tt) to
   code 66 (e+, ss). That is 61 codes, so no move of the offset resistors at that step leaves two
   codes at both ends. The step is now VDDQ/124, with Rhigh and Rlow weighted 58.5 and 1.5 against
   the ladder's 64, which puts code 0 at 0.472·VDDQ and code 63 at 0.980·VDDQ. Every open range
   then sits at least 4 codes inside both ends in NRZ, and the PAM3 ranges at least 12. The lane
   and slicer benches print that distance (lane.dac_end_codes, slicer.dac_end_codes). The LSB grows
   from 5.15 to 5.65 mV at tt and from 5.41 to 5.93 mV at ff, and the ladder's output resistance
   from 56 to 62 kΩ. The characterisation decks keep their 56 kΩ stand-in for the DAC, because with
   62 kΩ the clock pin deck at ss stopped on a failed transient operating point.

WCK path
--------

Receiver swing
   A tail set from a diode reference swung 0.08 V. A replica leg with a loop amplifier and a 0.6·VDD
   reference replaced it. The amplifier's inputs were first swapped, so the loop latched, and then
   its 20 kΩ feedback loaded the CML outputs. A 60 kΩ feedback, 10 fF coupling and a wide slvt input
   pair at low current density fixed both.

Receiver start-up
   With WCK held static at the operating point, the receiver's AC coupling starts unbalanced and the
   duty error decays with a time constant of about 1 ns. Benches and the lane start both WCK lines
   from mid-level.

Delay line
   The first line put one switch on every 1 fF unit, which kept each bit's plate wiring in proportion
   to its weight, but its 254 switches made the wck bench take 11 to 16 CPU-min a run. Open plates had
   no DC path, so the operating point failed until each plate got a 1 GΩ leak. A switch on the node
   side of its capacitor passed a weak high and set rise and fall steps 20 % apart, so the switch sits
   on the ground side. A P/N ratio of 28:24 gave about 1 ps of DCD, and 34:24 gives under 0.7 ps.

   The line was then rebuilt with one switch and one plate net for each group of a bit's units on a
   node, 114 devices in all. A plate that joins N units carries N times the 0.15 fF wire estimate, so
   each bit's wire still scales with its weight. Three attempts failed on the way. With 16 loaded
   stages the clock died inside the line at ss, wire 2, code 127, because nodes carrying 16 units
   could not swing within a half period. With 24 stages the DCD reached 8.8 ps at the same point,
   because nodes that do not settle amplify duty error along the chain. A larger first output
   inverter raised the DCD to 1.9 ps. The line now has 34 loaded stages with about 8 units a node at
   full code and the original output inverter. Steps still jumped to 2.6 ps at tt at the b3 carries,
   because a unit adds more delay when its neighbouring pairs are loaded too. Placing the bits in
   bit-reversed order with b6 on both end pairs brought the steps to 1.2 to 1.7 ps at tt.

Lane
----

Start-up in the edge characterisation
   The first least-squares fit of the victim's edges left 4.2 mV rms of residual, and the model's eye
   differed from the transistors' by 13.9 % at tt. Nearly all of the residual sat in the first 20 UI,
   where the deck is still settling from its operating point. The characterisation decks now idle
   for 32 bits and the fit starts 8 bits before the data. On the same run the residual fell to
   0.6 mV rms and the difference to 0.9 %.

NRZ decks four to six times slower after the PAM3 changes
   After the PAM3 changes the NRZ decks printed 4 to 6 times the CPU of the sign-off run (edges
   384 to 436 CPU-s against 67 to 76, the lane deck 948 against 226 to 241). We ran each deck of
   the sign-off commit (d2aab93) and of a5d7d07 side by side at tt on one machine. Each pair took
   the same accepted time points (10,602 in the edge deck, 3,727 and 3,732 in the lane deck's
   first 3 ns) and the same Newton iterations within 1.5 %, so nothing in the new circuits holds
   the time step back. The CPU followed the transistor count, and the model evaluation per device
   and iteration was the same in both. The sign-off commit's own decks took 3 to 4 times their
   sign-off CPU on this machine (the edge deck 293 CPU-s against 67 to 76), so the rest of the
   factor came from the machine and its load, not from the design.

   .. list-table::
      :header-rows: 1

      * - Deck at tt
        - Transistors, sign-off / PAM3
        - CPU-s, sign-off / PAM3
      * - slicers
        - 178 / 228
        - 113 / 145
      * - pin
        - 343 / 393
        - 56 / 71
      * - edges
        - 472 / 792
        - 293 / 451
      * - lane, first 3 ns
        - 931 / 1,301
        - 200 / 293

   In NRZ the driver's four groups share one stream, so segments of one weight with the same
   enables carry the same currents at every instant. The edge and lane decks now run each distinct
   segment once, as driver_segment_copies with every element multiplied by the number of segments
   it stands for. The instance's m can't do this, because ngspice passes it to the resistors and
   capacitors of a subcircuit but not to its BSIM-CMG devices. At tt the edge deck then took 277
   CPU-s against 440 for the whole driver run beside it, with the same time points. Its clocks
   moved by 0.0001 ps and v(inp) by at most 0.14 mV. In the lane deck's first 3 ns the clocks
   moved by at most 0.035 ps and v(inp) by 0.024 mV. In the model bench at tt the edge deck took
   327 CPU-s against 494 and the characterisation 749 against 894, the fitted edges moved by at
   most 0.04 mV and the trained codes not at all. The lane bench at tt trained the same codes as an
   earlier run with the whole driver, and its lane deck took 855 CPU-s against 1,104 there, with
   every row met.

   That merge lost the operating point at ff. With every device of a merged segment at
   m={copies}, the NRZ edge deck at ff and the zq bench's edge deck at ff stopped at the
   transient's first point ("Transient solution failed"), though the same decks with m taken out
   solved. The edge and lane decks now run each set of segments with equal enables as one
   driver_segment_sum of their summed weight, as the PAM3 decks do (below), where only the 1-fin
   devices and the wiring carry m. That deck solves at ff, and on the first 3 ns of the tt edge deck
   against the whole driver the clocks moved by 0.0003 ps and v(inp) by at most 0.14 mV at the
   clock crossings (0.07 mV rms), for 79 CPU-s against 177. The zq bench's decks and the model
   bench's supply deck carry every segment.

Characterisation
----------------

Edge fit residual of 19.8 mV
   After the last bit the two inputs of mux_stage3 held different levels, so the line toggled while
   the model held the last bit. The edge deck now holds the last bit on both inputs to the end.

Line starting at the wrong level
   mux_stage3 always passes the side that is holding, so its operating point settled low as often as
   high, and ``.nodeset`` did not move it. An ``.ic`` on both latches at the first bits fixed it.

Neighbour responses cut short
   With a free window of 6 UI the neighbours' responses ended before the channel's flight time of
   about 6 UI. They now have 4 UI of zero lead and are free to 10 UI.

Free tails that blew up
   With a final value and a tail of its own for each edge, predictions on bits that the fit never saw
   were off by hundreds of mV. The four victim edges now share one signed swing and one tail, and
   each neighbour's rise and fall share one held value. The tail shapes are held from the edge's end,
   as the edge is.

Singular least squares
   The old decks drove the victim and one neighbour with PRBS9 at two shifts of one m-sequence, which
   the joint solve can't separate. The edge deck uses PRBS9, PRBS11 and PRBS15, with a victim seed
   that gives each edge type 15 to 16 times.

Slicer step window too late at ff
   A sweep window of 12 to 50 ps after the clock missed the e− slicer at ff, whose input lags the
   source through 27 Ω into 200 fF. The window now opens at −10 ps.

Coarser time step
   A 2 ps maximum step moved clk_e by 1.45 ps and v(inp) by 0.55 mV rms on the same stretch, so every
   deck stays at 1 ps.

Logic
-----

Lock on a dead line
   An all-zero stream passes the self-synchronising PRBS check with no errors, so "fewest errors"
   picked a threshold above the eye. A lock point now qualifies only if a quarter to three quarters of
   its bits are ones, and a seed of seven zeros is refused.

Generator stopped by a change of order
   Switching from PRBS31 to PRBS7 could leave seven zeros in the history and stop the generator. It
   now reloads its seed when the order changes and when training starts.

Margin scan after a register write
   The generator also reloaded on every write of PRBS_CTRL, so clearing the error count moved the
   transmitted pattern under the expected sequence that training had locked, and a margin scan after
   such a write read 15 in every cell. Only a change of order reloads it now.

Margin map written to the wrong cell
   The map's row and column were read after they had already moved to the next point. They are now
   registered with the count.

Plant too slow
   A Python plant answering every clock cycle cost about 10 CPU-s a training. It now answers every
   32 cycles and at each code change, computing ahead and taking words back when a code changes,
   and raises an error if it is ever asked for a sample beyond what it knows. A training costs about
   4.5 CPU-s.

Zero settle time
   With settle 0 the trained codes move, but mostly because of the scan's own pipeline, not the DAC:
   with the characterised settling (1.16 ns at tt) a wait of 4 word clocks already trains correctly.
   The zero_settle case therefore also runs a plant that settles four times slower and checks that
   4 word clocks move the codes while the default 64 does not.

Sequencer too slow for the word clock
   The first pass through the flow closed at −605 ps of setup slack at the slow corner after the
   clock tree (−690 ps before placement). The worst path ran from the error count through the
   zero test, the run bookkeeping's subtractions and comparison, and the midpoint adder into
   dly_code, about 1.65 ns at SS in one 1 ns clock. The counts are now compared in a register stage,
   the run lengths are compared ahead of the count from registers that only move at a decision,
   and the decisions pass one more register stage, so P_FLUSH waits two more clocks (4 in all). The
   codes the sequencer finds did not change in any logic case. A scan point takes 88 word clocks
   where it took 86.

APB decode through an adder
   The timeout registers were written and read at ``9 * (index - 8)``, which synthesis built as
   a multiplier and subtractor on paddr, 330 ps of the 1 ns path from the port to prdata. Each slot
   is now selected by comparing the index with a constant.

Margin map with a reset
   The map's 1,024 flip-flops had an asynchronous reset. On asap7 the only such cell also has a
   set, and the flow tied each set pin to its own tie cell, which added 1,024 cells and nets that
   the detailed router had to reach. The map has no reset now, as a memory would have none, and
   reads undefined until the first scan writes it.

Cases picked by the end of their name
   cocotb's runner selects tests with a pattern that takes every test whose name ends in the one
   asked for, so the NRZ group that asked for train_tt also ran the PAM3 case then named
   pam3_train_tt, and the NRZ lane training ran its PAM3 twin. The PAM3 cases were renamed, and a
   unit test checks that no case name ends in another.

PAM3 plant too slow
   The first PAM3 plant took about 2 ms a received word, so one PAM3 training would have cost
   minutes. Its line check relocked a PRBS7 follower at nearly every bit of a stream it did not
   follow, scanning the rest of the block each time, the model's stream check ran once a clk_ser
   cycle, the last chunk of the line was superposed again for every block, and a reference still
   settling sent every word through the sample-by-sample path. The followers now step from break
   to break of the PRBS7 recurrence and wait behind the one that leads, the streams are checked a
   run of cycles at a time, a steady line is read from its periodic form, and settling references
   are evaluated for a whole run of words at once. A received word costs about 10 µs.

A driver leg of 47 units in NRZ
   zq_unit_steps fails at 47 units. NRZ's even split puts 24 units on main_a, which holds 23, so
   dq_logic clips the leg to 46 units and flags it, and the pull-down replica is then calibrated
   against a pull-up copy of 46 units where the reference rule uses 47. The driver's groups can
   carry 46 units in NRZ, one fewer than the leg had, and this is not mended.

Pull-up copy moving under the pull-down comparison
   Since the leg split was pipelined over seven word clocks, zq_unit_steps also stops earlier: with
   a ZQ settle of 4 word clocks the pull-up leg pins still change while zq_clk is high for the
   pull-down replica, so its comparator would see a moving pull-up copy. With a settle of 12 the
   run goes on to the 47-unit miss above. The sequencer waits only the settle register, not the
   split's latency, and this is not mended.

PAM3 lock in an eye that only two levels open
   PAM3 training locks on the two-level stream at the first coarse point that reads it cleanly.
   That stream's eye is wider than the PAM3 eyes, so at some starting phases the lock lands where
   the two-level eye is open and the PAM3 eyes are closed, and the threshold step then ends in
   threshold_closed. With threshold training placed in the middle of the widest clean run of
   coarse delays, the reference rule still does so at tt with the instants 2/8 UI later, at ss
   with them 4/8 UI earlier and at ff with them 6/8 UI later, each time locking at delay code 0.
   No logic case covers these phases yet.

FFE decisions over a word clock
   The first sequencer with FFE training took the weight and share decisions in the same clock
   as the last point of each scan. At the slow corner the path from the scan's code through the
   lower eye's minimum, the difference of the two openings, its comparison with the last one and
   the share's step came to about 1.6 ns, and the flow (``make flow`` on 020f2fe) closed at
   -614 ps of setup slack into mid_share. The decisions now take the following clock, from the
   openings held in registers, and the scan waits that clock. The CTS stage then reported +13 ps,
   and the logic bench's weight, share and codes did not change (0 failures of 56).

Share decision with a 7-bit share
   With the mid share in 64ths, mid_share and last_share grew to 7 bits, and the flow (``make
   flow`` on 5d1bb9f) closed at -11.9 ps of setup slack at the slow corner, on the path from the
   lower opening through the difference, its comparison with the last one and the tie-break
   mid_share < last_share into mid_share. Within a walk mid_share is always last_share plus or
   minus one, so the walk's direction bit now stands in for that comparison. The flow on ca646ba
   closed at +38.3 ps (slow) and +16.1 ps (fast) with no route violation.

FFE weight scan led by the first pass
   On a fixture whose edges settle within a UI, where weight 0 gives the widest eye, the
   reference rule kept weight 6 when its first pass ran at weight 8. The eye at weight 8 is open
   at a single delay code there, so the scan ran at a delay away from the middle of the eyes at
   the other weights. With the first pass at weight 0 the scan keeps 0. The scan still runs at the
   first pass's delay, and the logic document says so; ffe_weight_zero_kept starts at weight 0.

NRZ plant started on PAM3 streams
   The first NRZ FFE case failed at once with "NRZ streams a and b differ at line bit 0" when it
   ran after a PAM3 case in the same simulation, since the NRZ plant read the four PAM3 streams
   still in the bench's history. cocotb runs the cases in the order of the file, so the NRZ FFE
   cases now come before the PAM3 ones.

Model
-----

Line drifting to −1.24 V
   Edges from the old decks ended 0.1 to 0.5 mV apart between rise and fall, which builds up over
   2^18 bits of superposition. The model pulls each edge's end to one common swing over its second
   half. The joint solve's edges already share one swing.

Unstable estimates at 1e-12
   With 2^15 bits a line the estimated heights on one synthetic corner spread from −9 to 113 mV. The
   bench now runs 2^18 bits a line and weights each tail point by the samples beyond it.

Estimates that turned on the last bit of a sum
   The unit test of two coupled neighbours on the ideal PAM3 eye read a penalty of 0.140 V on
   slicer e− against 0.075 V on the other three. Every level of that eye sits on a bin edge, and the
   superposition's float sum put the samples of a level in either bin by its last bit. The split
   levels gave one tail enough points for the fit, which carried it 84 mV further than its bounded
   end. The superposition now adds whole quanta of 0.1 µV as integers, a sample finds its bin by
   integer floor division, the fit's gate counts separated levels, and a rank test, a continuous
   join and an error for tail mass past the grid guard the fit itself (doc/pam3.rst, Eye at an
   estimated 1e-12). We ran that test's estimate by hand with OpenBLAS held to one kernel at a
   time (``OPENBLAS_CORETYPE``). On 60be457 e− read 140.06 mV with the Haswell kernel and 75.00 mV
   with the Prescott one. On 0a74b33 the PAM3 histograms of that case and the NRZ histograms of
   one line of the ss fixture (2^16 UI) were the same, count for count, under the Haswell,
   Sandybridge and Prescott kernels, and the four penalties read 75.01, 75.01, 75.63 and 75.61 mV
   under each.

Precision of the error ratio
   Computed as 1 − Φ, the error ratio of the zeros lost all precision below about 1e-16. It is
   computed from the upper tail directly.

Superposition too slow
   The first model ran 2.7e3 bits a CPU second, mostly in histograms and tail fits. Trimming each
   histogram to its occupied range, taking one slicer's bits at a time and fitting all tails in one
   batch brought it to about 1.1e5.

A planted slip that no row caught
   A channel whose board capacitive coupling was entered a decade low raised FEXT to −22 dB but left
   the eye width at 0.29 UI and the penalty at 34.6 mV at tt, inside both limits. The planted slip
   now counts the section length twice in the mutual capacitance (−18 dB), which closes the eye.

PAM3 edge solve and BLAS threads
   The first PAM3 solve of 520 symbols at 25 samples a UI took 124 CPU-s when run by hand with the
   default BLAS thread count on the shared machine, against 0.9 CPU-s with one thread. Each phase's
   least-squares problem is small, so the extra threads only spin. The solve runs with
   ``OPENBLAS_NUM_THREADS=1``, as the Makefile sets it.

Rank of the PAM3 edges
   The expected rank of 233 for 288 unknowns a phase (12 free UI) holds only when the waveform runs
   on past a last symbol that enters a changing pair, which breaks that pair's lag chain. When the
   waveform ends at the last symbol, as it does in the solve, all six chains hold and the rank is
   222. The solver checks for exactly 6 (F − L − 1) lost ranks a phase.

Direction of the PAM3 gauge
   The first gauge test moved g(t − UI) onto the edges out of a pair and the prediction changed by
   0.44 V. The edge out of a pair is launched one UI after the edge into it, so it must take
   g(t + UI). The solver's rank count was the same either way, so only the test showed it.

Dependent PAM3 tails
   At the characterisation's 125 samples a UI with tails of 2, 6 and 20 UI the PAM3 solve stopped
   on "the sequences do not separate the level from the edge tails". The changing pairs' tails had
   two singular values near 1e-11 of the largest, below the rank tolerance, while 25 samples a UI
   still passed. Those tails are now taken at minimum norm, and the level and the held levels are
   checked to lie outside the dropped directions.

PAM3 estimate spread at 2^17 symbols
   The first PAM3 estimates ran 2^17 symbols a line. On the ss fixture four runs of 2^17 and 2^18
   symbols from two seeds gave widths from 0.149 to 0.169 UI, on both sides of the 0.15 UI row,
   and at 2^15 symbols the tt fixture's upper even eye came out 3.4 mV higher with the neighbours
   switching than quiet, because each tail fit then rests on a few hundred samples. The estimate
   now runs 2^19 symbols a line (about 42 CPU-s a fixture), where four seeds at ss give 0.166 to
   0.173 UI. ``--symbols`` and ``--seed`` of ``python3 -m dilinkscan.pam3eye`` repeat these runs.

PAM3 eye closed at 1e-12 on the transistor edges
   On the synthetic fixtures the PAM3 estimate met the 0.15 UI row at every corner, but in the
   pam3 bench at tt its sampled eye over 2^19 symbols was only 17.0 mV high and the eye was closed
   at 1e-12 (−35.2 mV). The transistor edges settle slowly between long runs (a step from mid to
   high has reached 0.86 of its size 12 UI after its 50 % point), and the edge deck, which holds mid
   for 3 symbols at most, cannot separate the settled levels from the 20 UI tail. A refit of the
   same waveform with 2 and 6 UI tails settled every step within 4 % by 12 UI and still left the eye
   closed at 1e-12 (−10.7 mV). Not fixed: the edge deck needs long runs of each level, and the row
   stays pending.

Crossings
---------

The crossings (ss at 0 °C, ff at 105 °C and 0.665 V, and the passives' spread against the
transistors') run outside CI through ``make crossings``. doc/crossings.rst holds the tables and
names the run.

Mux tree bench at ss and 0 °C
   With the slew-controlled pre-driver the mux tree's bench stopped on "timestep too small" at its
   operating point at ss and 0 °C, as the driver bench had. It now runs with ``itl1=2000`` and 10 GΩ
   on each node, and passes there.

DFE bench at ss and 0 °C
   In the crossing run of 06fdfb5 (``make crossings``) the dfe bench's deck, which has carried its
   PAM3 patterns and a second clock buffer since the run before, found no operating point at ss and
   0 °C: dynamic and true gmin stepping and source stepping failed, with trouble at node ckd. In
   ngspice outside the bench, nodesets on both clock buffers' inverters from ck low, those with
   noopiter, and 50 gmin steps each left the .op failing. The remedy of the mux tree bench above,
   ``itl1=2000`` with 10 GΩ on each node, solved that .op. It is not in the deck yet, because its
   transient and the dfe rows at tt, ss and ff were not rerun with it (crossing_ss_cold_dfe in
   signoff/pending).

Pull-down at ss with low resistors
   At ss with resistors and capacitors at 0.85 the calibrated pull-down read 35.85 to 43.52 Ω
   (``signoff sim signoff/dilinkscan.toml zq --corner ss --at rscale=0.85 --at cscale=0.85``), with
   every seed at 26 units. To test the stated cause we reran the bench's impedance deck with the
   driver at 25, 26 and 27 units (ngspice, outside the bench). They read 37.29 to 45.26, 35.85 to
   43.52 and 34.52 to 41.91 Ω. Each spans a ratio of 1.214 over the pad range, against the window's
   44/36 = 1.222, and a unit moves the leg by 4 %, so no whole code fits. The cause was confirmed:
   the slvt transistor takes too large a share of the leg there.

Pull-up near VDDQ at ff, hot and low supply
   At ff, 105 °C and 0.665 V the pull-up read 57.7 to 79.6 Ω (``signoff sim signoff/dilinkscan.toml
   zq --corner ff --at temp=105 --at vdd=0.665 --at vddq=0.665``), and 74.1 Ω in the run behind
   doc/crossings.rst. The chord over the last 5 mV below VDDQ was the high end. We reran the bench's
   impedance deck as it was and with Npull_down taken out of every segment (ngspice, outside the
   bench). With the leg in place the pad sank 23.8 µA at VDDQ, where the pull-up gives none, and
   without it 0.03 µA, while the pull-up then read 57.75 to 61.54 Ω over the whole range. The stated
   cause was confirmed. The off pull-down transistors (60 units of 20 slvt fins) leak 396 nA a unit
   at 105 °C, and the chord near VDDQ counts all of it against the pull-up.

Both misses come from the pull-down transistor, so the attempts below served both. A deck of one
pull-down unit gave each candidate's R(V) spread at ss with the passives at 0.85 and its off current
at ff, 105 °C and 0.665 V (ngspice, outside the benches):

.. list-table::
   :header-rows: 1

   * - Pull-down unit
     - R(V) max/min, 0.2 V to VDDQ
     - Off current (nA)
   * - slvt 20 fins + 680 Ω (before)
     - 1.217
     - 396
   * - slvt 30 fins + 750 Ω
     - 1.077
     - 594
   * - slvt, two 40-fin devices in series + 680 Ω
     - 1.101
     - 312
   * - lvt 20 fins + 680 Ω
     - 1.293
     - 63
   * - lvt 30 fins + 680 Ω
     - 1.134
     - 94
   * - lvt 40 fins + 700 Ω
     - 1.064
     - 126
   * - rvt 40 fins + 680 Ω
     - 1.118
     - 17

lvt at 30 fins a unit cuts the spread from 1.217 to 1.134 and the leakage by four, with 1.5 times
the gate load.
In every attempt the zq replica's pull-down legs followed at 1/10 scale (nmos_lvt 3 fins a unit,
the half unit at 2 fins for the 1.5 that the scale asks). Each attempt ran ``signoff sim
signoff/dilinkscan.toml zq`` with the condition's ``--at`` values.

Attempt 1, lvt leg alone
   Both rows were met (35.85 became 36.22 Ω at ss with low passives, 79.6 became 61.8 Ω at ff and
   105 °C), but the rising edge missed its 25 ps row: 25.6 ps at ss, 29.5 ps at ff and 27.9 ps at
   ff and 105 °C. The pre-driver's rvt turn-off stack discharged the larger gate too slowly, and the
   pull-down still held the pad while the pull-up turned on.

Attempt 2, turn-off stack at twice the fins
   The rising edge overshot to 14.1 ps at ss and 12.5 ps at ff, under the 15 ps row. The rising
   edge follows the turn-off strength steeply, because the overlap of the two legs sets most of it.

Attempt 3, turn-off stack in lvt at its old fin counts
   Both rows were met, and so was every row of the zq bench at tt, ss, ff and three crossings. At ff
   with resistors and capacitors at 1.15, where the slvt leg rose in 23.5 ps ("ZQ calibration",
   section Results), the rising edge took 26.2 ps against its 25 ps row. That crossing's ff transistors pick setting 0, in which the
   turn-off stack is its data and enable devices alone, and the lvt devices gained less there than
   at setting 3. The leg was reverted to slvt, so both rows stand in signoff/pending with the figures
   of the slvt leg. The mux tree bench with this driver met its rows at tt, ss and ff. The PAM3 mux
   tree and pam3driver runs were stopped when the leg was reverted.

   .. list-table::
      :header-rows: 1

      * - Condition
        - Pull-down (Ω)
        - Pull-up (Ω)
        - Termination (Ω)
        - Rise, fall (ps)
      * - tt
        - 37.38 to 40.75
        - 58.57 to 61.59
        - 58.65 to 61.16
        - 20.17 to 20.57, 19.14 to 19.43
      * - ss
        - 38.30 to 40.71
        - 57.75 to 62.66
        - 57.94 to 62.11
        - 19.30, 23.02
      * - ff
        - 37.93 to 41.27
        - 58.10 to 63.42
        - 58.54 to 60.93
        - 22.90 to 23.03, 17.55 to 17.77
      * - ss, 0 °C
        - 38.35 to 40.58
        - 58.72 to 62.38
        - 58.16 to 61.64
        - 17.19 to 17.46, 20.00 to 20.38
      * - ff, 105 °C, 0.665 V
        - 37.74 to 39.13
        - 57.74 to 61.81
        - 58.59 to 61.25
        - 20.83, 20.85
      * - ss, passives 0.85
        - 36.22 to 40.94
        - 55.17 to 62.64
        - 56.65 to 64.26
        - 17.57, 22.95
      * - ff, passives 1.15
        - 40.17 to 40.76
        - 60.91 to 62.13
        - 59.14 to 60.62
        - 26.20 (missed), 18.05

   Two changes are left for the next round. With the setting-0 enable device of the turn-off stack
   at 2w lvt fins, setting 0 would gain a third in strength and setting 3 about 5 % (as series
   conductances), which should bring the fast corners' rising edge back without taking the slow
   ones under 15 ps. The pull-down's tap in the zq cell (0.6198 VDDQ) was set for the slvt leg.
   With the lvt leg the pull-down landed low in its window (36.22 Ω at ss with low passives), so
   the tap should be re-centred on the new leg's R(V).

WCK receiver swing at ff, hot and low supply
   At ff, 105 °C and 0.665 V with rscale at 0.85 the receiver swung 0.294 V, under its 0.3 V row.
   For the diagnosis we reran the deck that ``signoff sim signoff/dilinkscan.toml wckrx --corner ff
   --at temp=105 --at vdd=0.665 --at vddq=0.665 --at rscale=0.85`` wrote, with more measurements
   added (ngspice, outside the bench). The bias was right. The tail carried 333 µA, 4.2 times the
   replica's 80 µA, and the input was ±183 mV differential. The stage had run out of headroom
   instead. At the low output (0.310 V) the tail node sat at 0.285 V, so the on input device was in
   triode with 25 mV across it. The tail node followed the output down, and the off device, with
   0.40 V on its gate, carried 54 µA (16 % of the tail), which held the high output at 0.604 V.
   The same ±183 mV from ideal square sources at 1 GHz swung only 0.317 V, so bandwidth was not
   the cause.

   The fix, at the first attempt, moved the input pair and the replica's input device from slvt to
   lvt at the same fin counts. The higher threshold lowers the tail node, and the replica still
   sets the tail current because it uses the same flavour. The table gives the swing at rscale 0.85
   and 1.15. The slvt figures at the corners are from the CI run of d2aab93, and the lvt figures from
   ``signoff sim signoff/dilinkscan.toml wckrx`` on this change, where the duty-cycle distortion
   stays under 0.25 ps.

   .. list-table::
      :header-rows: 1

      * - Corner
        - slvt input pair (V)
        - lvt input pair (V)
      * - tt
        - 0.360 / 0.390
        - 0.397 / 0.417
      * - ss
        - 0.308 / 0.341
        - 0.352 / 0.377
      * - ff
        - 0.385 / 0.417
        - 0.423 / 0.444
      * - ff, 105 °C, 0.665 V
        - 0.294 / not run
        - 0.346 / 0.373

   At the other three crossings the lvt pair swings 0.388 V (ss, 0 °C), 0.355 V (ss, passives at
   0.85) and 0.441 V (ff, passives at 1.15), worst of the rscale values that each run held, with at
   most 0.36 ps of duty-cycle distortion. The WCK path bench (``signoff sim signoff/dilinkscan.toml
   wck --corner tt``, ss and ff) meets its rows with the new receiver. Its duty-cycle distortion is
   0.51, 0.61 and 0.65 ps at tt, ss and ff (0.53, 0.58 and 0.68 ps in the CI run of d2aab93), and its
   step, range and smallest step moved by at most 0.02 ps.

   The lvt pair was taken out again. With it, the lane bench at ss (``signoff sim
   signoff/dilinkscan.toml lane --corner ss``) stopped in its clock pin deck, whose transient failed
   at its first point with every node at NaN. The same deck, rerun in ngspice with only the three
   receiver devices back in slvt, solved. The receiver keeps its slvt pair, and the row stays in
   signoff/pending after this one attempt. A start-up aid for the lvt pair's operating point (a
   nodeset on the tail, or the replica loop held at its bias) was not tried.

   Two more attempts kept the slvt pair and were screened on the wckrx bench's own deck, run in
   ngspice outside signoff with each condition's header, at ff, 105 °C and 0.665 V and at ss, each
   at rscale 0.85 and 1.15. That deck reproduced the bench (0.294 and 0.308 V at rscale 0.85). The
   first moved the replica's reference, which sets the low output, and the second scaled the load
   resistors with the replica resistor in step, which moves the tail current the other way. None
   reached 0.3 V at ff, 105 °C and 0.665 V, so none went into the receiver.

   .. list-table::
      :header-rows: 1

      * - Receiver
        - ff, 105 °C, 0.665 V (V)
        - ss (V)
      * - as built (reference 0.4·VDD, load 1.5 kΩ)
        - 0.294 / 0.331
        - 0.308 / 0.341
      * - reference 0.5·VDD (20 kΩ over 20 kΩ)
        - 0.290 / 0.316
        - 0.293 / 0.314
      * - reference 0.35·VDD (26 kΩ over 14 kΩ)
        - 0.286 / 0.330
        - 0.304 / 0.345
      * - input pair 64 fins, replica input 16 fins
        - 0.295 / 0.334
        - 0.300 / 0.340
      * - load 3 kΩ, replica 12 kΩ
        - 0.276 / 0.311
        - 0.294 / 0.323
      * - load 1.125 kΩ, replica 4.5 kΩ
        - 0.298 / 0.336
        - 0.310 / 0.345
      * - load 1 kΩ, replica 4 kΩ
        - 0.299 / 0.337
        - 0.310 / 0.346

   A higher low output leaves the on device more room but lowers the swing that the replica asks
   for, and a lower one does the opposite, so the swing hardly moves with the reference. More current
   helps by a few millivolts at 1.5 times the tail current and gains little beyond that.

   We also tried the lvt pair again on a clock pin deck at ss (the deck of the ss run with the
   passives at 0.85, with rscale and cscale set back to 1.15), where the slvt receiver solved. With
   the lvt pair and replica input, with the lvt pair alone, and with a nodeset on every receiver node
   besides the converter's, the operating point failed with every node at NaN each time. So the lvt
   pair's failure at ss is not the converter's trip point, and its cause is still open.

Clock pin deck at 0 °C
   The pam3 bench at ss and 0 °C and at ff with the passives at 1.15 (also 0 °C) stopped in its NRZ
   characterisation. Its clock pin deck, the same deck as the lane bench's, failed its operating
   point with every node at NaN, after gmin and source stepping (``DILINKSCAN_PAM3_CORNERS=ss signoff
   sim signoff/dilinkscan.toml pam3 --corner ss --at temp=0`` on 5e93f29, and the same at ff with
   ``--at rscale=1.15 --at cscale=1.15`` on 011589f). The receiver was the committed one with the
   slvt pair. We reran the ss deck in ngspice outside the bench. With the receiver replaced by a
   source at ck, its operating point solved in 6 CPU-s. WCK starts at mid-level, so the receiver's
   AC-coupled converter, its cross-coupled rails, ck and every stage of the delay line sit at their
   trip points, and Newton found no solution through that chain. A ``.nodeset`` that starts the
   converter latched (rail_t at 0, rail_c and ck at VDD) solved the same deck, and on the deck of ss
   with the passives at 0.85, which had solved without it, moved the settled clk_e and clk_o by under
   0.0001 ps (and by under 0.00001 ps with that deck's rscale and cscale set back to the ss
   corner's 1.15). The clock pin deck carried that nodeset for one commit (77e6ca1). In the CI run
   of 10dd8b7 the same deck then lost its operating point at tt, with every node at NaN, in the lane,
   model and pam3 benches alike, while it solved at ss and ff. The nodeset was taken out again
   (712862f), and the deck is as it was in the CI run of 14b735f, which solved at tt, ss and ff. A
   start that solves at every corner and at the cold crossings is still open. The lvt pair's failure
   at ss above had the same symptom in the same deck.

   The rerun at ss and 0 °C on 77e6ca1, with the nodeset, passed the clock pin deck and stopped in the threshold DAC
   map deck instead, whose code 0 found no operating point. In ngspice outside the bench, 10 GΩ on
   each node (``rshunt``) solved code 0 and moved the map of the ss run with the passives at 0.85 by
   at most 7 µV, but code 31 then settled on a false point that drew 6.7 MA, with 20 gmin steps and
   with 50. The DAC deck was left as it was, so the PAM3 rows at ss and 0 °C got no value, and the
   pam3 bench was not rerun at ff with the passives at 1.15.

   The converter is AC-coupled, so its operating point is its own trip point at any WCK level, and
   ck then sits near mid-supply with the delay line and the clock buffer behind it. A start of the
   bench WCK at a rail does not change that. We tried it with each line at the level it held before
   its first edge and every edge at its old instant, in ``.op`` runs of the clock pin deck outside
   the bench (each condition's own header and cells, the termination at the fixture code of its
   corner). It solved at tt, ff, ss at 0 °C, ff at 105 °C and 0.665 V and ss with the passives at
   0.85, but lost the operating point at ss and at ff with the passives at 1.15. In the transient
   at tt it also moved the settled clk_e and clk_o by +0.19 and −0.22 ps, because the coupling
   capacitors charge to a steered CML output and recover with the receiver's time constant of about
   1 ns. Both lines at VDDQ at time 0 solved ss at 0 °C and lost tt.

   The fix keeps the mid-level start and gives the operating point three aids in the WCK path of the
   pin deck and both lane decks (the characterisation document, Decks): ck held at VDD through
   100 Ω by a behavioural source that fades out over the first 0.5 ps, a ``.nodeset`` at the rails
   for every inverter of the delay line and the clock buffer as ck high drives them, and ``option
   noopiter``. Fewer aids left a failure somewhere, each at a condition that the full set solves.
   A voltage-controlled switch as the hold lost the pin deck at ss. The fading hold alone lost the
   pin deck at ss with the passives at 0.85 and the NRZ lane deck at ss. With the start guesses added
   it lost the pin deck at ss and the NRZ lane deck at ss with the passives at 0.85. The hold with
   ``noopiter`` but no guesses lost the pin deck at ss with the passives at 0.85, and the guesses
   with ``noopiter`` but no hold lost the pin and NRZ lane decks there. With all three
   aids every ``.op`` below solved (CPU seconds of each, ngspice outside the bench on ad783ca, each
   deck with its corner's fixture codes, the lane decks with short stimuli of their own).

   .. list-table::
      :header-rows: 1

      * - Condition
        - Clock pin deck
        - NRZ lane deck
        - PAM3 lane deck
      * - tt
        - 1.9
        - 7.6
        - 14.9
      * - ss
        - 3.4
        - 7.0
        - 12.3
      * - ff
        - 2.7
        - 17.0
        - 9.0
      * - ss, 0 °C
        - 3.5
        - 5.1
        - 8.8
      * - ff, passives 1.15
        - 1.8
        - 5.3
        - 8.1
      * - ff, 105 °C, 0.665 V
        - 2.0
        - 5.4
        - 8.4
      * - ss, passives 0.85
        - 3.2
        - 23.2
        - 8.1

   The pin and NRZ lane decks also solved with the board microstrip doubled to 60 mm at tt, ss and
   ss at 0 °C. At tt the pin deck's settled clk_e and clk_o moved by −0.00019 and +0.00009 ps
   against the deck without the aids. ``signoff sim signoff/dilinkscan.toml lane --corner tt`` on
   ad783ca read 0 bit errors of 127, an eye of 185.16 mV, a decision margin of 87.16 mV, a model
   error of 0.0089 % and a clock instant error of 0.235 ps (476 CPU-s of ngspice, the lane deck
   269 of them). Its lane deck, rerun in ngspice with the three aids taken out, put the last 24
   clk_e and clk_o edges within 0.0003 ps of the aided deck's and v(inp) within 0.001 mV after the
   first nanosecond. The lane bench at ss and 0 °C and at ff with the passives at 1.15 was not
   rerun.

   The threshold DAC map deck has no WCK and no source at a trip point: every code input sits at 0
   or VDD. Its ``.op`` runs outside the bench on ad783ca solved all 64 codes at ff with the passives
   at 1.15 but only 11 of 64 at ss and 0 °C, where the others ended on "trouble with node xdac.c0b"
   after gmin and source stepping. That is a different cause, so the DAC deck was not changed.

PAM3 training at ss with the passives at 0.85
   With resistors and capacitors at 0.85 at ss, dq_logic ended FAILED on the PAM3 model with cause
   7 (threshold_closed), the e+ slicer at threshold code 60 and the delay at 0
   (``DILINKSCAN_PAM3_CORNERS=ss signoff sim signoff/dilinkscan.toml pam3 --corner ss --at
   rscale=0.85 --at cscale=0.85`` on 5e93f29). The transistor lane therefore did not run, and every
   PAM3 row but the training flag got no value there. The e+ slicer is the one that carries the
   bench's extra 25 mV of offset. The cause was not looked into further, and no attempt was made.


PAM3 driver
-----------

Levels deck stuck in its operating point
   The first levels deck of the pam3driver bench held 13 drivers (high, low and the mid level at
   11 shares) and solved three separate operating points with plain Newton first, as the driver
   bench does. At tt it had not finished the first one after 3.7 CPU-min and was stopped. The deck
   now goes straight to gmin stepping (``option noopiter``, as the line supply deck of the model
   does), scans 7 shares, and takes the ±100 µA probe points from one DC sweep that continues from
   its first point. It takes 142 CPU-s at tt.


PAM3 serialisers
----------------

Skew of the four mux trees at ss
   The first tx_clock_buffer drove clk8 at a fan-out of four (6-fin output inverters), and the bench
   loaded each tree with one driver segment of its group's largest weight. The skew was 1.57 ps at
   tt but 2.62 ps at ss, over the 2 ps row. In the ss waveforms the high phase of the trees' clk8
   moved between 60.1 and 64.6 ps and clk8 rose 0.1 to 2.8 ps before clk8b fell, both with the data.
   We put this down to the trees' pass gates kicking charge into clk8 and clk8b through their
   overlap when the data switch, which a 6-fin driver could not hold off. Rising outputs then came
   1.1 ps after falling ones, and the lighter post outputs 0.8 ps ahead of the main ones. clk8's
   output stage went to 12 fins with 3-fin cross-coupled inverters at its outputs, the post outputs
   got a 16-fin inverter to match the driver's 23 units of main group input against 7, and the bench
   moved to the four-group driver. The skew is now 0.78 ps at tt and 1.50 ps at ss. The three
   changes went in together, so their shares of the gain were not separated.


Logic flow
----------

Flow too slow for CI
   The flow took 32 CPU-min alone and 43 in CI, and the planted SDC fault reran all of it only to
   count unconstrained endpoints. Two causes were found. The router's pin access searched about
   10,500 groups of abutted cells together and spent 9 to 10 CPU-min on it, once before global
   routing and once in the detailed router. With one free site on each side of every cell
   (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1, and 2 in global placement) each cell is checked alone
   and pin access takes under a minute, which cut the flow's CPU time by a fifth with the slack and
   the router's count still clean. The count of unconstrained endpoints moved to a constraints
   bench that stops after the floorplan's first step and takes about 2 CPU-min. The detailed
   router's first pass still leaves about 2,800 violations, over 1,100 of them M2 end-of-line
   keep-out inside the cells' pin access, and its first two passes remain the larger part of the
   flow's time. The runs are in "dq_logic through the OpenROAD flow", section Router time.

Router passes of the PAM3 logic
   With the PAM3 logic the flow took 136 CPU-min in CI, 6,845 CPU-s of them in routing, and the
   detailed router's first two passes each rerouted every net. Its log showed the global router
   laying nearly all horizontal wire on M2, where every pin lands, and M4 to M7 almost empty, with
   more than 3,000 of the 4,278 violations of the first pass on M2. Derating M2 by 70 % in global
   routing moved about 18 mm of wire to M4 and cut the first pass's M2 end-of-line keep-out from
   2,112 to 1,614, and a denser placement (45 % utilisation, density 0.6) cut the wire by 14 %.
   Neither made the first two passes much cheaper: they still take 13 to 17 CPU-min each at three
   threads on this machine, and the flow 45 CPU-min against the target of 40. Pin access with at
   least six access points a pin left the first pass as it was. The synchronous reset took away
   about 2,000 tie cells, but synthesis added 1,114 AND gates and 480 buffers, so the floorplan
   holds only 1,141 instances fewer. The runs are in "dq_logic through the OpenROAD flow",
   section Router passes.

PAM3 driver at ss and ff
------------------------

Repeated times in the PAM3 edge run at ss
   At ss the solver took steps of less than 1e-18 s near the post tap's edge, and the edge run's
   file printed the same time a dozen times over, which the waveform reader refuses. The bench now
   drops each row that repeats the last time kept and still fails on a time that goes back.

Impedance sweeps at ff with the four-group driver
   With the driver's 16 segments the zq bench's impedance sweeps at ff and 0 °C took about 15 CPU-s
   a point, and the bench ran out of its 20 minutes. The same deck with the eight-segment driver
   took 24 CPU-s in all. Many more disabled segments now sit on the pad, and their floating stack
   nodes slowed every point. The sweep deck now holds each node with 1 GΩ instead of 10 GΩ
   (0.7 nA at VDDQ, under 1e-5 of the pad current 5 mV below VDDQ), and took 36 CPU-s at ff.

Level mismatch at ss and ff
   One share register in 32nds split both legs alike, so a step moved the pull-up and the
   pull-down together. At ss both legs calibrate to 30 units, and a step moved the mid about
   15 mV, so the best share (16/32) left RLM at 0.945 against the 0.95 row. At ff, with 19 and
   20 units, a step moved two pull-down units at once, and the best share gave 0.872. The share is
   now one register in 64ths that gives each leg its own share. An even share keeps the old codes,
   and at an odd share the pull-down takes the step above and the pull-up the step below, which
   lands the mid near halfway because a pull-down unit moves it about three times as far. The
   pam3driver bench reads 0.995 at tt (share 32), 0.986 at ss (33) and 0.966 at ff (31). Giving
   the odd step to one leg alone was not built, because at ff it would leave the mid about 19 or
   9 mV from the middle (estimated from the unit steps), outside the 5 mV that the row allows.

PAM3 levels deck at ff
   One levels deck of all nine long runs had not left its first operating point after 8 CPU-min
   at ff, and the bench ran out of its 10 minutes. A deck with one driver solves in 3 to 4 CPU-s,
   so the bench now runs a deck a case.

The PAM3 lane
-------------

Lane sampled 15 ps early
   The first PAM3 lane at tt trained READY on its model (delay 39, thresholds 48, 20, 44 and 23)
   and then read 2 bit errors in 381, with eyes of 24.9 to 36.5 mV on the transistors against 70
   to 72 mV in the model and a decision margin of −3.8 mV. The edge deck had clocked its four last
   mux stages straight from the bench's clk8, while the lane's four trees take their clocks
   through tx_clock_buffer, which adds about 18 ps at tt. The model's symbols therefore launched
   earlier than the lane's, and the trained instant sat about 15 ps early in the lane's eye.
   Sampling the same lane waveform 10 to 15 ps later gave 68 to 76 mV. The edge deck now clocks
   its last stages through tx_clock_buffer as well, with their inputs changing 40 ps after the
   bench's closing edge so that they stay clear of the buffered one.

ZQ codes of the bench and the logic apart
   The pam3 bench first trained with ZQ bypassed, so dq_logic drove the register-held 24 units
   on the pull-down leg where the characterisation had calibrated 25. The bench stopped, as it
   must when the two disagree, after a 27 CPU-min edge deck. It now trains with the logic's ZQ
   step, as the NRZ lane does.

A replica's 47 units on a 46-unit leg
   The ZQ replicas reach 47 units, and the four-group driver holds 46 on a leg's two main groups
   in NRZ. The logic bench's zq_unit_steps case failed at 47, where the leg split clipped the
   pull-up to 46 while the pull-down was compared against 47, and also where a short zq_settle let
   the leg codes move under a comparison, since they follow new units seven clocks later. The
   RTL and the reference rule now clamp a calibrated leg at 46 units, and a ZQ comparison waits
   at least 10 word clocks after a change whatever zq_settle holds. The case checks the clamp at
   its last step.

CPU of the PAM3 decks
   The PAM3 edge deck of 520 symbols took 1,645 CPU-s at tt and the PAM3 lane deck of 300 UI
   2,133 CPU-s, on a machine shared with other runs (load 10 to 14 on 8 cores for the first,
   about 1 to 2 for most of the second). The lane deck holds 1,847 transistors, 716 of them in
   the four trees and their clock buffer and 640 in the driver, against about 770 in the first
   NRZ lane. A 5 ns piece of the edge deck with a largest time step of 2 ps took 326 CPU-s, where
   the same piece at 1 ps had not finished in that time, and at 3 ps it aborted on a time step too
   small. The 2 ps waveform was not compared with the 1 ps one, so the decks keep 1 ps. The
   comparison was made later on the whole deck (Cost of the large decks, below).

PAM3 lane deck killed after an hour
   Run beside CI's benches at a load of 12 to 15, the PAM3 lane deck at ff was still running an
   hour after it started, and spice.run's default time-out of 3,600 s of wall time killed it
   (ngspice exit -9), although the bench had 150 minutes. At ss the same deck had taken 3,285 s
   with training. The PAM3 decks now wait as long as the bench's own limit, which a test holds
   equal to the pam3 bench's minutes in the configuration.

Summed driver segments in the PAM3 decks
   In PAM3 the driver's four groups carry four different streams, so the NRZ decks' merge of
   identical segments finds at most a main group's two 8-unit segments. Within a group, though,
   the segments that share their enables differ only in weight, and every device of
   driver_segment scales with w except the 1-fin enable inverters and leg holders. The PAM3 edge
   and lane decks now run each such set as one driver_segment_sum of the summed weight, whose
   fixed-size devices and wiring capacitors carry m for the number of segments it stands for.
   This is exact only as far as BSIM-CMG scales with nfin, so each deck was compared with the
   whole driver run beside it. The symbols reach the lane deck's line after about 2.6 ns, so its
   piece runs to 5 ns and is compared from 2.4 ns.

   .. list-table::
      :header-rows: 1

      * - Deck
        - Segments, whole / summed
        - CPU-s, whole / summed
        - Largest change
      * - PAM3 edges at ff, first 2.5 ns
        - 16 / 9
        - 280 / 167
        - v(inp) 0.20 mV (0.036 mV rms)
      * - the same at tt, with the ff codes
        - 16 / 9
        - 217 / 158
        - v(inp) 0.35 mV (0.068 mV rms)
      * - PAM3 lane at tt, first 5 ns
        - 16 / 10
        - 652 / 569
        - v(inp) 0.39 mV (0.095 mV rms), 0.17 mV at the 42 sampling instants, clocks 0.096 ps

   In the lane deck the four decisions switched at the same edges and the driver's charge from
   each rail moved by less than 0.1 %. A whole PAM3 edge deck was not run both ways.

   The zq bench's impedance and edge decks were run with identical segments merged at
   m={copies}. On tt decks of three seed codes the impedance sweeps took 120 CPU-s against 189 and
   the edge deck 72 against 152, and the bench at tt met every row with the same figures as the
   whole driver (rise 19.024 against 19.022 ps). At ff its edge deck found no operating point, so
   the zq decks keep the whole driver. The model bench's supply deck keeps it too. Merged, its operating point
   (gmin stepping from the start) took 169 CPU-s against 39, and the line current in the high
   state moved from 1.69 to 1.87 uA.

No operating point at ss with dfe_select's PAM3 latches
   The CI run of a79d218 lost the NRZ lane and the model bench at ss: the clock pin deck's
   operating point failed (timestep too small at the transient's first point, after gmin and
   source stepping both failed). The same deck passed at tt and ff, and with more iterations
   (itl1 2000, itl6 500) or more gmin and source steps it still failed. dfe_select's two new
   lower latches hold their last level in NRZ with their feet off and nothing to set them, so a
   cross-coupled pair had no defined state at the operating point. A 1-fin clear on each latch's
   q, on while the mode is not PAM3, holds it at 0, and the deck then solved. The clear is off in
   PAM3 and adds one device's drain to q.

PAM3 model 27 % off the lane
   In the CI run of 4f249cf the PAM3 model's worst eye was 50.4 mV against 68.6 mV on the
   transistors at tt (26.6 %) and 23.1 against 45.9 mV at ss (49.7 %), with the model's v(inp)
   7.3 mV rms off the lane's. The edge fit's own residual was only 1.63 mV. We made three
   attempts, each on the pam3 run at tt of 11c8c7e and its edge waveform.

   First, an edge deck of the lane's own coding (the coded deck of ``dilinkscan.pam3check``, 933
   CPU-s) gave the same picture, 6.46 mV rms and a worst eye of 47.4 mV in the model against
   70.7 mV in the deck. The cause therefore sat in the model or its edge deck, not in the lane's
   mux trees, DACs or WCK path.

   Second, the step deck of long LOW and MID runs (610 CPU-s) showed the model's LOW and MID
   levels 37 mV below the deck's (328.7 and 437.2 mV against 365.5 and 474.3 mV), while HIGH, the
   start level, agreed. Refitting the run's edge waveform with fewer or other tails and free spans
   of 8 to 16 UI moved the fitted LOW level between 321 and 342 mV, so none of these settings was
   the cause. Leaving the last 12 UI of the deck out of the solve, with a copy of the solver that
   skips chosen samples and is not kept, put the levels at 363.1 and 475.4 mV, the coded deck at
   1.01 mV rms and its worst eye within 0.7 % of the deck's.

   Those 12 UI follow the last symbol, which the fit takes as held. The edge deck held each of the
   four streams at its own last bit, so the post tap stayed on the symbol before the last, and
   that run's deck, ending on MID, LOW, sat at the pair (MID, LOW) about 37 mV below LOW. The
   PAM3 edge and lane decks now extend the symbols instead, so all four streams hold the last
   symbol. The third attempt is the pam3 bench at tt on b72cc7d, which has this change
   (``signoff sim signoff/dilinkscan.toml pam3 --corner tt``). Its edge fit left 0.46 mV rms, and
   its lane read 0 bit errors in 381 with a worst eye of 66.4 mV on the transistors and 65.8 mV in
   the model (0.80 %), every eye and phase within 2.7 mV. The edge deck took 985 CPU-s, the same
   length of deck as before. The same bench at ss (with DILINKSCAN_PAM3_CORNERS=tt,ss) read 0 bit
   errors with a worst eye of 45.6 mV on the transistors and 42.5 mV in the model (6.8 %, where
   4f249cf gave 49.7 %), with an edge fit residual of 0.51 mV. At ff it read 0 bit errors with
   71.7 mV on the transistors and 71.6 mV in the model (0.18 %, where 4f249cf gave 26.1 %).

PAM3 eye closed at ss
   The pam3 bench at ss on 5e93f29 (``DILINKSCAN_PAM3_CORNERS=ss signoff sim
   signoff/dilinkscan.toml pam3 --corner ss``) read 0 bit errors in 381, a transistor eye of
   45.6 mV and a decision margin of 19.0 mV, and its estimate at 1e-12 was closed (0 UI, −21.65 mV)
   with a crosstalk penalty of 30.4 mV. The victim's trained sample at ss lands close to the phase
   where the bench neighbours' far-end bursts add up most, 6.3 mV a half swing against 1.2 mV at
   the best phase (PAM3 mode note, The eye at ss). Moved half a UI in the model, the neighbours
   take only 2 mV, but the eye still has no width, because with the neighbours quiet it is only 8 to
   17 mV high at 1e-12. The neighbours' held level in the fit was checked on a transistor deck and
   is not the cause. We made three attempts on the design, and none is kept.

   First, the trained codes. A script run by hand on the ss record (not kept) read the estimate at
   delay codes 4, 8, 12, 16 and 20 with each slicer's threshold anywhere within 6 codes of its
   trained one, at 2^18 symbols. No setting gave any width. Delay 8 lowered the penalty to 13.7 mV,
   but the quiet sampled eye fell from 46.5 to 37.5 mV, and the height only rose from −22.0 to
   −17.9 mV.

   Second, the FFE weight, screened on the linear driver around the ss record (``ffe.at_setting``,
   2^17 symbols, codes from the training rule at each weight). Weights 4, 6, 8 and 10 gave quiet
   sampled eyes of 23.0, 39.0, 47.0 and 31.0 mV and heights of −47.4, −27.6, −26.0 and −37.1 mV,
   and at weight 12 the training failed. Weight 8 came out best, so no edge deck was run at another
   weight. The screen shows no more than a direction, since the linear driver is tens of mV off
   over a step of 8/32.

   Third, the mid share. At ss the lower eyes are the smaller ones (7.9 against 16.9 mV at 1e-12
   with the neighbours quiet). A PAM3 edge deck at ss at share 17, with the cells and other codes
   of the run above (1000 CPU-s), moved MID from 447.2 to 461.0 mV with LOW and HIGH unchanged. At
   the training rule's codes on it (delay 11, thresholds 44, 19, 39 and 22) the estimate read a
   height of −15.5 mV, a crosstalk penalty of 27.7 mV and still no width. One step of share
   overshoots, since the upper eyes then set the height (−15.5 against −6.2 mV for the lower ones),
   so the balance lies near half a step. The whole pam3 bench at ss with share 17 (the tree of
   d4ca56e with MID_SHARE at ss set to 17 in ``dilinkscan/pam3lane.py`` for this run and not kept,
   ``DILINKSCAN_PAM3_CORNERS=ss signoff sim signoff/dilinkscan.toml pam3 --corner ss``) trained the same codes in dq_logic and read 0 bit errors in 381,
   a transistor eye of 50.4 mV against 45.6 mV at share 16 and a model error of 2.1 % against
   6.8 %, but a decision margin of 17.9 mV against 19.0 mV, so the share alone does not meet the
   margin row either.

Continuous integration
----------------------

CPU over the 200 CPU-min budget
   With the PAM3 bench at tt, the CI run of 4f249cf printed about 400 CPU-min in its benches and
   about 75 in its five faults. The budget is 200. The flow took 128 CPU-min of this (114 of them in
   the detailed router's first two passes) and the pam3 bench 67. Three attempts were made, each
   noted above. The planted constraint slip moved to a constraints bench of about 3 CPU-min, and
   padding the cells cut the router's pin access (Flow too slow for CI). Summing the driver
   segments that share their enables cut the lane, edge and PAM3 decks by 13 to 55 % (NRZ decks
   four to six times slower, Summed driver segments in the PAM3 decks). A 2 ps largest time step
   was tried and dropped, because it moved clk_e by 1.45 ps (Coarser time step). The sign-off
   commit's own decks run 3 to 4 times slower on this machine than at their sign-off, so most of
   the gap is the machine. The budget stayed open in signoff/pending as ci_cpu_budget. The plan
   later set one CI budget of 300 CPU-min in 60 minutes, and the CI run of 62edf54 met it, with
   the pam3 bench at every corner, the faults on short benches, the synchronous reset and the
   router settings of Logic flow: 207 CPU-min printed in 2,495 s of wall time. This machine then
   ran the tt NRZ edge deck in 81 CPU-s, against 293 when these attempts were made. The flow's own
   budget of 20 minutes and 40 CPU-min is still missed (flow_budget in signoff/pending).

Cost of the large decks
   We tried to make the edge and lane decks cheaper without moving a figure, and nothing passed.
   Each deck was run outside signoff with the corner's own header and cells, once as its bench
   builds it (Sparse 1.3, a largest step of 1 ps, signoff's reltol of 1e-3) and once with one
   change, and the two waveforms were compared. The runs were made with ``python3 -m
   dilinkscan.deckcost run KIND CORNER build/study NAME`` (with ``--option``, ``--step`` or
   ``--stop-ui``) and compared with ``python3 -m dilinkscan.deckcost compare KIND CORNER
   REFERENCE CANDIDATE --eye``, at e14c451 and c2d51ac, which write the same decks. The decks use
   the ZQ codes of the fixtures' replica tables, and the lane decks fixed threshold and delay
   codes. The eye heights are the model's at 1e-12 on the
   fixture of the corner with the run's edges in it (worst NRZ line with bus inversion, lowest
   PAM3 slicer). A change had to move v(inp) at the clock rises by less than 0.1 mV rms and
   0.3 mV worst (0.5 mV in PAM3), every clock crossing by less than 0.05 ps, and the edge fit's
   residual and the eye height by less than 0.1 mV. The CPU seconds are ngspice's own on a
   machine shared with other runs, so they scatter by 10 to 20 % with its load.

   Most of the CPU goes into evaluating the transistors. In the NRZ edge deck at tt this took 45
   of 66 CPU-s, factoring and solving the matrix 12, over 10,602 time points at 3.3 Newton
   iterations each, none rejected. About 63 % of the steps sit at the 1 ps limit, and most of the
   others are the short steps that ngspice takes after each of the 906 corners of the PWL and
   PULSE sources. The PAM3 edge deck splits the same way (393 and 73 of 510 CPU-s). Everything
   outside the transient analysis, reading the cards and writing the saved vectors included, took
   under 0.2 CPU-s a deck, so the saved vectors and the output's sampling leave nothing to cut.

   .. list-table::
      :header-rows: 1

      * - Deck
        - Change
        - CPU-s, bench / changed
        - v(inp) at the clock rises, rms / worst
        - Clock crossings
        - Eye height
      * - NRZ edges, tt
        - 2 ps largest step
        - 66.3 / 57.0
        - 0.91 / 2.10 mV
        - 0.113 ps
        - −0.44 mV
      * - NRZ edges, tt
        - 2 ps and trtol=1
        - 66.3 / 86.3
        - 0.028 / 0.084 mV
        - 0.112 ps
        - +0.017 mV
      * - NRZ edges, tt
        - gear, 2 ps
        - aborted at 0.78 ns (time step too small)
        -
        -
        -
      * - NRZ edges, tt
        - gear, 1 ps
        - 66.3 / 63.8
        - 1.12 / 2.16 mV
        - 0.056 ps
        - −0.60 mV
      * - NRZ edges, tt
        - reltol=2e-3
        - 66.3 / 63.6
        - 0.002 / 0.007 mV
        - 0.001 ps
        - −0.003 mV
      * - NRZ edges, tt
        - abstol=1e-9, vntol=1e-5, chgtol=1e-13
        - 66.3 / 61.3
        - 0.002 / 0.005 mV
        - 0.001 ps
        - −0.001 mV
      * - PAM3 edges, tt
        - 2 ps largest step
        - 510.5 / 361.9
        - 0.24 / 0.81 mV (2.02 mV worst between the rises)
        - 0.113 ps
        - +0.024 mV
      * - NRZ edges, tt, ss, ff
        - KLU
        - 66.3 / 53.1, 56.5 / 48.4, 69.8 / 63.3
        - under 0.001 / 0.006 mV
        - under 0.003 ps
        - within 0.003 mV
      * - PAM3 edges, tt
        - KLU
        - 510.5 / 448.1
        - 0.0002 / 0.0023 mV
        - 0.001 ps
        - +0.0004 mV
      * - PAM3 edges, ss and ff, first 80 UI
        - KLU
        - 94.8 / 76.9, 111.1 / 98.4
        - under 0.001 / 0.004 mV
        - 0.001 ps
        -
      * - NRZ lane, tt
        - KLU
        - 256.9 / 233.7
        - 0.0001 / 0.0003 mV after 1.5 ns
        - 0.0004 ps after 1.5 ns, 0.085 ps before
        -
      * - NRZ lane, ss, first 64 UI
        - KLU
        - 86.1 / 73.8
        - 1.51 / 5.52 mV after 1.5 ns
        - 0.001 ps
        -
      * - NRZ lane, ff, first 64 UI
        - KLU
        - 88.3 / no operating point
        -
        -
        -
      * - PAM3 lane, ss, first 80 UI
        - KLU
        - 218.4 / 316.2
        - 0.004 / 0.012 mV after 1.5 ns
        - 0.045 ps
        -
      * - PAM3 lane, ff, first 80 UI
        - KLU
        - 247.3 / no operating point
        -
        -
        -

   A 2 ps step moves v(inp) and the clocks past the bar in both edge decks. With trtol=1 the step
   control brings v(inp) within it, but the clocks still move by 0.11 ps and the deck costs more
   than at 1 ps, because 2,052 steps are rejected. Gear moves v(inp) by more than 1 mV at 1 ps and
   aborts at 2 ps. The tolerances do not bind: the Newton iterations fall by 2 to 3 % at most
   (34,768 to 33,787) and the CPU stays within the load's scatter.

   KLU is the one change that leaves the waveforms as they are. It factors and solves in less than
   half the time (34 against 73 CPU-s in the PAM3 edge deck), which saves 9 to 20 % of a deck.
   Its operating point is the trouble. In every NRZ edge deck both gmin steppings failed and
   source stepping found the point. In the NRZ lane at ss it converged with the termination off
   (v(inp) at 0.665 V in place of 0.265 V, 4.9 uA through the termination in place of 6.5 mA), and
   the line was still 0.65 mV away at 2.4 ns. The NRZ and PAM3 lane decks at ff found no operating
   point at all. The PAM3 lane at ss started from the same point but rejected 83 steps that
   Sparse 1.3 did not, its clocks crossed up to 0.045 ps away near 4.3 ns, and it took 316 CPU-s
   against 218. A bench cannot depend on which operating point the solver happens to find, so the
   decks keep Sparse 1.3 and the 1 ps step. The cost left is the transistors' own
   evaluation, about 3.3 Newton iterations at each of roughly 1.3 time points a picosecond.

   The lane deck's operating point is poorly conditioned even where KLU finds one, because
   dfe_select starts undecided, with d_odd at 0.347 V at tt. There KLU put d_even 3.4 mV lower and
   the receiver's VDD current 33 uA lower than Sparse 1.3 did, and a fall of clk_e and a rise of
   clk_o at 0.59 ns moved by 0.085 ps. From 0.7 ns on the two runs are the same, so no lane figure
   sees it.

Sweeps
------

pam3 bench in the wire-2 sweep
   ``make wire2`` built its signoff sim calls without DILINKSCAN_PAM3_CORNERS, so the pam3 bench
   would have stopped at once at ss and ff and its rows would have read as not run there. The
   crossings already set the variable to the crossing's corner. The wire-2 calls now set it to
   theirs in the same way, and a test checks the environment of every wire-2 call.

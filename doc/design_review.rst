Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below was worked as a concrete failing case, and the plan was
changed. No requirement was eased. The plan for the logic and the model had a second review of its own
before they were built (rows 17 to 23), and so did the plan for every corner and the doubled wire
loads (rows 24 to 31). A reading of the plan and the specification added three more cases (rows A to
C), found by reading alone, with nothing simulated.

The last column says what covers each finding in the project today. "Waits" means that the part that
carries the test is not built yet, and the item stands in signoff/pending until it is. The logic cases
named below are the cocotb tests in tests/logic/cases.py, which the logic bench runs.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 16 by 16 coarse map over 64 threshold codes has a pitch of 19 mV at ss, so training to the
       nearest coarse column lands up to 9.5 mV from the middle, over the 8 mV limit.
     - serious
     - The coarse map only finds the open region. Training then searches each edge code by code and
       takes the midpoint.
     - Now: the logic case edge_between_columns, which must train within one code of the middle, and
       test_eye_edges_between_coarse_columns in tests/test_training.py for the reference rule.
   * - 2
     - A slicer bench that trains by its own trip-point search, and a lane whose four slicers are
       identical, pass with thr_code[0] wired to the wrong DAC or with a sign slip in the offset.
     - serious
     - The lane's four slicers carry fixed-seed delvtrand offsets (12 mV sigma on every device) plus
       25 mV on the even + input device, and the model uses each slicer's own measured offset.
       The slicer bench trains by the logic's rule from a Python reference.
     - Now: the lane bench with offsets, the offset-sign cases in tests/test_mer.py, the logic case
       rtl_matches_reference, which holds the RTL's codes to the reference rule, and the slicer bench,
       which trains 8 seeds of slicer and DAC on transistors by training.threshold_search, the rule
       that the logic bench holds the RTL to (row slicer_residual).
   * - 3
     - At ss a leg that is half resistor moves by about 29 %, so one fixed code can't hold ±10 %.
     - serious
     - Binary-weighted driver and termination segments that a ZQ calibration block trims, and a ZQ
       step in the sequencer.
     - Now: the zq bench at every corner, which calibrates 8 comparator seeds by the logic's rule and
       holds the driver and termination within ±10 % from 0.2 V to VDDQ with each seed's codes (rows
       driver_pulldown_*, driver_pullup_* and termination_*), and the logic cases zq_no_code (the
       240 Ω missing, so ZQ can't converge) and zq_tt, zq_ss and zq_ff. The lane runs the codes that
       dq_logic's ZQ step finds on the model of the ZQ loop.
   * - 4
     - Thresholds trained 40 mV off centre still pass 127 noiseless bits and read a full eye height.
     - serious
     - The lane prints the smallest decision margin against the reference that dfe_select used,
       less that slicer's own offset, held at 22 mV or more by a project row.
     - Now: lane.decision_margin_mv row, and the margin tests in tests/test_measure.py.
   * - 5
     - A CML stage whose tail is set by a transistor swings 0.18 V at ss with rscale 0.85.
     - serious
     - The WCK receiver's tail is set from a replica of its load resistor.
     - Now: project rows wckrx_swing and wckrx_dcd at rscale 0.85 and 1.15 at every corner.
   * - 6
     - clk_o taken from the other edge of a delay line whose loads sit on nodes of one polarity moves
       against clk_e by tens of ps, and a model with one latency samples odd bits 62.5 ps after even ones.
     - serious
     - Loads hang in pairs on adjacent nodes of opposite polarity. The model samples each phase at its
       own characterised instant.
     - Now: wck bench rows on both edges (wck_dcd), and the lane model's per-phase instants.
   * - 7
     - A scan that counts on the next word after a code change reads a DAC that has not settled, and
       the trained middle moves by 10 mV.
     - serious
     - The scan waits a programmable settle time, and the model applies each code through the
       characterised settling.
     - Now: the logic case zero_settle. The plant applies each code through the characterised DAC and
       delay-line settling, a zero settle time moves the trained code, and the default of 64 word clocks
       does not.
   * - 8
     - Slicer 25 ps, gate mux 35 ps and latch setup 21 ps make 81 ps at ss, over the 62.5 ps UI.
     - serious
     - A merged mux-latch in dfe_select driven straight from the StrongARM outputs.
     - Now: project row dfe_loop at every corner, 31.5 ps at ss.
   * - 9
     - A 1e-12 eye height compared with 127 noiseless bits is 20 to 26 % off even for a perfect model.
     - serious
     - Agreement compares the noiseless model on the deck's own bits, neighbour sequences and
       sampling instants.
     - Now: lane.model_error_pct, computed that way.
   * - 10
     - A 6-bit line of 2.2 ps steps at tt steps 3.7 ps at ss (4.6 ps at wire 2) and reaches only 85 ps
       at ff.
     - serious
     - 128 codes of about 1.5 ps at tt with load units of at least 1 fF.
     - Now: wck_step_slow and wck_range at wire 1 and 2.
   * - 11
     - A binary line steps backwards at the major carry at ss with wire 2 while both locked rows pass.
     - minor
     - Project row on the smallest step.
     - Now: wck_min_step at wire 1 and 2.
   * - 12
     - The lane spent 320 UI on DAC settling.
     - minor
     - The deck starts from an operating point with the codes applied.
     - Now: the lane deck's static codes, and its CPU time in the run log.
   * - 13
     - The 8:16 stage's bit order was never exercised.
     - minor
     - The model feeds 8 bits at 2 GHz into the 8:16 stage.
     - Now: the plant feeds rx_data, 8 bits at 2 GHz, through the FIFO into the 8:16 stage, and the
       planted slip tests/faults/logic_deser_order.patch (fault_logic) must fail the logic bench.
   * - 14
     - Residual ISI at ss sums to 75 to 98 mV, over a 70 mV budget line.
     - minor
     - Budget 100 mV.
     - Now: lane.eye_height_mv at ss.
   * - 15
     - With the driver at −10 % and the termination at +10 %, VOL at ss is 0.235 V, below a 0.25 V
       floor of linearity.
     - minor
     - Hold the termination's ±10 % down to 0.2 V.
     - Now: the termination bench sweeps from 0.2 V.
   * - 16
     - Eight long step responses a corner, twice over, and fault reruns make about 180 CPU-min.
     - minor
     - All edges from one deck, faults aimed at short benches.
     - Now: the victim edges come from one deck by least squares, and CI's wall time is printed.

The logic and the model
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Received words cross from the WCK side into clk_ser at a phase that is arbitrary after reset and
       moves by up to 315 ps over the delay sweep. Where it falls inside the open eye the stream slips
       8 bits mid-scan and centring takes a piece of the eye.
     - serious
     - rx_data is framed on clk_e's own edges with no wrap and passes a 4-word FIFO whose pointers are
       set once after reset. The plant emits words at the delay that the code gives.
     - Now: the logic case crossing_worst_phase, all 128 delay codes with the crossing at its worst
       phase.
   * - 18
     - A cheaper characterisation loses the pin that ties a delay code to a sampling instant, and the
       agreement row can't see an error of several codes.
     - serious
     - The lane measures clk_e and clk_o in its transistor deck at the trained code and compares them
       with the model's instant for that code.
     - Now: project row clock_instant (lane.clock_instant_error_ps, at most 2 ps at every corner).
   * - 19
     - ser16to8 sending word[15:8] first, with the 8:16 stage packing the same way, passes a bench whose
       model serialises by its own convention, while the line carries a byte-swapped PRBS7.
     - serious
     - The plant serialises tx_data as the mux tree does (d0 first) and checks the line against the
       Python PRBS. The lane deck sends dq_logic's own tx_data words from Verilator.
     - Now: the logic case line_prbs, and the lane bench's victim words.
   * - 20
     - A tail fitted after noise and jitter were drawn as samples puts 1e-12 near 5 sigma and overstates
       the eye.
     - serious
     - The tail is fitted to the noiseless ISI and crosstalk histograms only. Noise and jitter are added
       analytically afterwards.
     - Now: tests/test_statistics.py (3 mV rms of noise alone gives a 21.1 mV half-opening at 1e-12,
       1 ps rms of jitter on an ideal edge costs 14.06 ps of width), and the model bench.
   * - 21
     - The CPU budgets did not add up once the model bench and the logic bench characterise again.
     - serious
     - One characterisation deck a corner, logic cases on committed fixtures, and a budget for each bench.
     - Now: every command bench prints its ngspice CPU time, and the README gives them from the sign-off
       run.
   * - 22
     - With bus inversion on, quieting the neighbours changes the victim's coded sequence, so the
       penalty mixes crosstalk with another victim pattern.
     - minor
     - The penalty holds the victim's coded sequence and replaces only the neighbours' lines.
     - Now: the model bench, whose quiet and switching histograms come from the same coded lines, and
       test_zero_coupling_gives_zero_penalty in tests/test_model.py (zero coupling gives zero penalty
       and a known 30 mV coupling its known penalty).
   * - 23
     - A fixed time-out either fails a healthy link when the dwell is raised or makes every time-out
       case cost millions of clocks.
     - minor
     - Time-outs count scan points, so they scale with the settle and dwell, and a calibration that
       can't succeed is detected directly.
     - Now: the logic cases cant_calibrate_offset and cant_calibrate_closed_eye (FAILED by their own
       cause, not by a time-out), and timeout_enable to timeout_final, each ending FAILED with its own
       cause.

Every corner and the doubled wire loads
---------------------------------------

The plan for ZQ calibration, the slicer bench, the crossings, the driver's edge and the wire-doubled
rows had a third review before they were built (rows 24 to 31).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - At ss the nominal pull-down spans 47.1 to 52.6 Ω from 0.2 V to VDDQ, 11.7 % of a 20 % window.
       Matched at one point near VDDQ/2, the leg sits 8 % high at the pad's top before any error, and
       a whole-unit step of 3.3 % with the comparator's residual takes it past 44 Ω.
     - serious
     - Each replica balances where its leg's R(V) is centred at ss, the driver replicas carry a
       half-unit segment so that the nearer of two bracketing codes is chosen, and the budget is
       written down in doc/zq.rst.
     - Now: the zq bench over 8 seeds at every corner, its codes fed into the driver's and
       termination's sweeps (rows driver_pulldown_*, driver_pullup_*, termination_*), and the same
       bench at the four crossings in doc/crossings.rst.
   * - 25
     - The slicer's outputs return to zero while its clock is low, so a flop in clk_word reads 0 and
       the ZQ loop walks to its end. A null taken with both inputs shorted misses the clock kick on a
       reference behind 56 kΩ.
     - serious
     - An SR latch on the comparator's outputs inside zq_calibration, a slow comparator clock from the
       logic (8 ns high), zq_cmp through two synchroniser flops. The offset is cancelled in the
       configuration of use by searching each replica with the inputs straight and swapped.
     - Now: zq.forced_reads (row zq_forced_reads, 0 at every corner), which reads the latch after the
       clock's high phase with each replica forced 5 % strong and 5 % weak, every seed and both swap
       states, and the final impedance of every seed in the zq bench.
   * - 26
     - Slew control from the ZQ code can't see transistor speed, because the legs are 70 % resistor.
     - serious
     - A resistor-free replica (pmos_rvt units against the off-die 240 Ω) gives a transistor-only
       count within the ZQ step, and the logic maps it to the pre-driver's strength setting.
     - Now: the zq bench's edges with each seed's setting at every corner (rows driver_rise_* and
       driver_fall_*), and at the crossings with rscale and cscale moved, in doc/crossings.rst.
   * - 27
     - The lane and model at wire 2 would double both benches, and a slicer or ZQ bench that trains
       by transient waits the DAC's settling at every code, 30 to 400 CPU-min a corner.
     - serious
     - The lane and model at wire 2 come from `make wire2`, recorded in doc/wire2.rst. The slicer and
       ZQ benches evaluate each code from an operating point with the code applied. The slicer bench
       runs its seeds as parallel instances in one deck, and the ZQ bench runs one short deck a seed,
       two at a time, because one shared deck ran at the time step of its busiest cell.
     - Now: each bench prints its CPU time (in the CI run of the README, slicer 86 to 101 s of
       ngspice and zq 165 to 172 s a corner), and CI's total in the README.
   * - 28
     - The FIFO's write clock is missing from an SDC that names only clk_word and clk_ser, so the
       crossing is never timed.
     - serious
     - A 500 ps rx_clk on the FIFO's write side with rx_data's input delay referenced to it,
       asynchronous to clk_word. Towards clk_ser the FIFO's paths carry set_max_delay 500
       -ignore_clock_latency (OpenSTA's form of -datapath_only) and no hold check, because a clock
       group there would remove the limit. The flow bench prints the count of unconstrained
       endpoints and reads setup and hold slack at both corners (doc/flow.rst).
     - Now: the flow bench (rows flow_slack_slow, flow_slack_fast and flow_unconstrained, 0
       endpoints), and fault_layout, whose SDC has no write clock and must fail
       flow_unconstrained.
   * - 29
     - A ZQ counter stepping zpd as a binary number is not monotonic, since 0000_1111 is 15 units and
       0001_0000 only 8.
     - minor
     - The logic counts units and encodes them as the driver's segments weigh them.
     - Now: the logic case zq_unit_steps, which steps every unit count from 0 to 47 and checks the code
       and a conductance that rises by exactly one unit a step.
   * - 30
     - Midpoint training leaves up to 1 LSB, and a trip ramp of ±75 mV centred on ref misses a seed
       beyond about 2.5 sigma.
     - minor
     - The trip point is searched around the DC eye's middle, not around ref, and the bench prints
       the quantisation.
     - Now: the slicer bench over its 8 seeds (row slicer_residual).
   * - 31
     - A 1/6-scale pull-down replica needs 3.33 fins a unit, about 3 % of fixed error.
     - minor
     - Replica scales that land on whole fins.
     - Now: zq_calibration's replicas (reasons beside the devices) and the zq bench.

The PAM3 mode
-------------

The plan for the PAM3 mode (three levels at 16 GBd with transmit FFE on the same slice) had a
fourth review before it was built (rows 32 to 38). The reviewer checked it against the landed
circuits, RTL, edge solver and fixtures with a conductance model of the driver, and simulated
nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The pair-change edges are linearly dependent for every symbol sequence, so a plain
       least-squares solve is rank deficient (288 unknowns a phase at rank 233 with 12 free UI) and
       returns an arbitrary split.
     - serious
     - A fixed gauge (minimum norm in each phase), order 2 unless the residual shows a need, and
       about 520 symbols in the deck.
     - Now: tests/test_pam3mer.py recovers a known three-level FFE line from 520 random symbols,
       predicts an unseen one, asserts the rank deficit and moves the edges by a random gauge with
       no change in prediction. The pam3 bench prints the transistor fit's residual and the edge
       deck's CPU time. The transistor deck carries 360 symbols at 12 free UI, because at tt a fit
       of the first 360 symbols of a 520-symbol deck predicted the other 140 within 1.05 mV rms.
   * - 33
     - NRZ's lock puts one coarse code on all four slicers, and no single code decodes a mid
       symbol, so PAM3 training fails at lock.
     - serious
     - Lock on a two-level PRBS7 through the PAM3 driver with NRZ's rule, then switch both ends to
       3b2s at an agreed word, which fixes the pair phase.
     - Now: the logic cases pam3_training_tt, pam3_either_pair_phase (both pair phases at reset)
       and pam3_offset_61mv (61 mV on an upper slicer), each ending READY on the PAM3 plant.
   * - 34
     - An eye cut by code 0 or 127 moves the expected bits by one, which in PAM3 pairs the second
       symbol of one pair with the first of the next.
     - serious
     - The expected symbol stream moves by one symbol and the pair phase toggles with it. The
       final check needs zero invalid pairs as well as zero bit errors.
     - Now: the logic cases pam3_eye_cut_0 and pam3_eye_cut_127, each ending READY with the
       reference rule's shift and codes.
   * - 35
     - At today's LSB a wider DAC span needs 7 bits, and a 16-point coarse pass then steps over a
       30 mV open range.
     - minor
     - A wider span comes with 7 bits and a 32-point coarse pass, or a moved 6-bit span where every
       open range fits.
     - Now: a moved 6-bit span with a step of VDDQ/124 (was VDDQ/136), so no register, coarse pass
       or RTL changed. The rows dac_end_lane, dac_end_slicer and dac_end_pam3 hold every open range
       at least 2 codes from either end of the DAC. The NRZ lanes at tt, ss and ff found 4, 4 and 5
       codes, the slicer bench 15, 14 and 16. Two tt PAM3 models from transistors, characterised with
       the old DAC and given the new map, put every PAM3 range 12 and 14 codes from an end. With 6 bits a coarse pass of 16 points steps 4 codes, at most 23.7 mV,
       so it can't step over a 30 mV open range.
   * - 36
     - The energy budget of 0.40 pJ/bit leaves out the WCK path's share at 24 Gb/s and the static
       current of the three levels.
     - minor
     - A target of 0.45 pJ/bit with each term listed, and the four trees' clock buffers counted.
     - Now: pam3.energy_pj_per_bit at tt with its split by block (serialiser with the four trees
       and tx_clock_buffer, driver, termination, receiver, clocking).
   * - 37
     - Shares set for weight 0 give RLM 0.944 at tt with the FFE on, and post streams inverted
       without the swap move each level after a mid by 6 to 9 mV.
     - minor
     - Invert and swap the post streams, set the mid share per corner with the FFE on, and define
       RLM on long-run levels with the FFE on.
     - Now: the pam3driver bench's RLM with the ZQ codes, met at every corner (0.995, 0.986 and
       0.966 at tt, ss and ff) with a mid share in 64ths that gives each leg its own share, and the logic cases
       pam3_post_streams and pam3_line_streams, which hold the RTL's four streams to the
       reference bit for bit. The planted slip pam3_post_inversion is caught by them. In the
       driver, the planted slip pam3_post_b_stream (post b segments on the post a stream) puts the
       best share at the end of the scan at tt, which fails the row driver_pam3_share_room.
       With FFE training on, dq_logic sets the weight and then the share from the two PAM3 openings. The
       logic cases ffe_pam3_tt, ffe_pam3_ss and ffe_pam3_ff hold the trained weight, share and
       codes to the reference rule at each fixture, ffe_share_from_0 and ffe_share_from_64 walk
       the share from either end of its range, and ffe_weight_zero_kept keeps weight 0 where the
       edges settle within a UI. On the linear plant the share lands within two of the record's
       own. On the tt transistor characterisation at weight 8 and share 16/32, moved by the linear
       FFE, dq_logic and the reference both kept weight 7 and share 16/32 (doc/pam3.rst).
   * - 38
     - The step at ss is (0.75 × 244.7 − 0.25 × 18.7)/2 = 90 mV, not 95, and the listed losses leave
       45 mV, under the 60 mV target.
     - minor
     - Target 45 mV at ss, with the fixture's linear noiseless estimate of 67 to 69 mV beside it.
     - pam3.eye_height_mv at ss from the pam3 bench (row pam3_eye_height_slow).

Continuous integration and PAM3 at the slow corner
--------------------------------------------------

The fifth review (rows 39 to 48) read the landed PAM3 mode, its decks, edge model, estimate and
pending rows, and a clean clone that failed its unit tests on a second machine, then checked the
plan's sections on continuous integration and on PAM3 at the slow corner against signoff's handling
of figures and faults. Nothing long was simulated. Rows 40 and 42 to 47 belong to the slow-corner
work, which is not built yet, so their tests wait for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - A sample that sits exactly on a histogram bin edge goes to either bin by the last bit of a
       BLAS sum, and the tail fit's gate (8 samples beyond 4 bins) then flips between no fit and an
       84 mV extrapolation. A clean clone read 0.140 V of penalty on one slicer of a symmetric case
       against 0.075 V on the other three.
     - serious
     - Responses quantised to 0.1 µV and summed exactly, bins found by integer division, gates on
       separated levels, a least-squares fit on centred and scaled abscissae with a rank test, a
       continuous join, an error for tail mass past the grid, and pinned packages.
     - Now: tests/test_statistics.py (a value on a bin edge, one sample moved across an edge within
       1 mV, a level split across an edge not fitted, a Gaussian tail's Q-level, the join, garbled
       and past-grid input), tests/test_pam3eye.py (four equal heights of the symmetric slicers,
       one sample moved within 1 mV, the coupling case at 0.08 ± 0.006) and tests/test_model.py
       (the superposition equals a tap-by-tap int64 sum). The coupling case gave the same
       histograms under the Haswell, Sandybridge and Prescott kernels of OpenBLAS.
   * - 40
     - The bench neighbours launch at the victim's mux-tree launch, so at ss they lead its pad edge
       0.26 UI more than at tt, and the ss crosstalk penalty reads 30.4 mV.
     - serious
     - Neighbours launch at the victim's characterised pad instant; the crosstalk rows are judged at
       the worst skew within ±0.1 UI, with the whole-UI sweep printed beside.
     - Waits: the slow-corner work. Today pam3_crosstalk_penalty stands in signoff/pending at ss.
   * - 41
     - A bench that merges lane, model and pam3 can't supply the locked figures, because signoff
       reads a figure as BENCH.NAME, and a fault reruns every corner of its row.
     - serious
     - The three benches stay, at every corner, each running only the decks its figures need. Faults
       move to short benches and to project rows at one corner.
     - Now: the pam3 bench at tt, ss and ff in every CI run without the NRZ edge deck; the faults on
       the logicguards bench (logic_guard_failures), the zq, model and pam3driver benches at tt
       (zq_forced_reads_typical, crosstalk_penalty_typical, driver_pam3_share_room_typical) and the
       constraints bench. The README gives CI's printed CPU by bench and by fault.
   * - 42
     - A CTLE with a DC gain of 1.5 would lift the ss PAM3 decision margin from 19.0 to 28.5 mV with
       no equalisation at all, and noise added after it flatters the 1e-12 height by about 14 mV.
     - serious
     - Figures after the pre-amplifier referred to the line by its DC gain; noise through abs(H(f))
       plus its own; the CTLE built only where a study on the ss edges shows its gain.
     - Waits: the equalisation study of the slow-corner work.
   * - 43
     - The pre-amplifier sees up to −371 mV at ff in NRZ and −315 mV for the upper PAM3 slicer at tt,
       past a ±150 mV linear range, and the worst upper-eye sample follows a long run of lows.
     - serious
     - Characterised over ±450 mV with recovery from overdrive; an agreement case of a long low run
       and a high.
     - Waits: the rx_ctle bench, if the study builds it.
   * - 44
     - With a pre-amplifier in front, the slicer residual bench would judge a path the receiver no
       longer has, and its pair adds about 17 mV sigma against a span whose e+ range reached code 63
       once.
     - serious
     - The slicer bench gets the pre-amplifier with its mismatch; each path is characterised at its
       threshold's common mode; every seed's range is checked against both ends of the span.
     - Waits: the slow-corner work. Today slicer.dac_end_codes holds the slicer alone.
   * - 45
     - The lane holds mid share 32/64 at every corner, while the level-mismatch row is read at the
       best share (0.945 at ss at the lane's share).
     - minor
     - The lane runs the share and weight that dq_logic trained, and the row is read there.
     - Waits: the slow-corner work (pam3_ffe_training in signoff/pending).
   * - 46
     - The logic's FFE plant adds tap voltages, where a POD driver is a conductance divider, and the
       pending row's 56 mV came from a record older than the held-tail fix.
     - minor
     - A divider plant from the legs' conductances, checked against a current record.
     - Waits: the slow-corner work (pam3_ffe_training in signoff/pending).
   * - 47
     - The 254-symbol transistor eye at ss passes the 30 mV row while the model's noiseless eye over
       2^19 symbols at the same codes is 26.5 mV.
     - minor
     - A project row on the long noiseless eye at ss.
     - Waits: the slow-corner work.
   * - 48
     - The plan held two CI budgets and two flow figures, 300 CPU-min still needs about 150 min on 2
       cores, and PAM3 energy with four pre-amplifiers exceeds its target.
     - minor
     - One budget table, the 2-core shortfall stated, PAM3 energy target 0.48 pJ/bit.
     - Now: the README's CPU table from the CI run of 62edf54 (2,495 s of wall time, each bench's
       CPU a corner, each fault's CPU and the tt NRZ edge deck's 81 CPU-s as the yardstick), 207
       CPU-min in all against the 300. The 2-core shortfall is stated there. The PAM3 energy row
       with the pre-amplifiers waits for them.

Cases from a reading of the plan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - PRBS lock needs working thresholds, but they are trained only after lock. At ss a slicer with
       25 mV plus two sigma of offset errs in every PRBS7 period at every delay code, so the checker
       never locks and the sequencer fails.
     - serious
     - Lock tolerates errors: it keeps the delay and PRBS phase with the fewest errors over a coarse
       threshold sweep, then training runs, and only the final check needs zero errors.
     - Now: the logic case offset_60mv, which must lock, train and end READY, and
       test_sixty_millivolt_offset_on_one_slicer in tests/test_training.py.
   * - B
     - Delay centring can settle on the remnant of an eye cut off by code 0, about 3 ps from its edge,
       because the next full eye carries the sequence shifted by one bit.
     - serious
     - Only a run bounded by errors on both sides is accepted. A run cut by code 0 or 127 makes the
       logic shift the expected sequence by one UI and scan the neighbouring eye.
     - Now: the logic cases start_phase_0 to start_phase_7, which sweep the starting phase over 1 UI and
       must each train to a run bounded on both sides, and the reference tests of an eye cut by code 0
       and by code 127.
   * - C
     - The ZQ comparator is a slicer with no offset trim. With 17 mV sigma on its input pair, a 240 Ω
       replica against the 240 Ω resistor reads about 10 % off at one sigma.
     - serious
     - Cancel the comparator's offset in the configuration of use: each replica is searched with the
       comparator's inputs straight and swapped, and the two boundaries are averaged. A null taken
       with shorted inputs would miss the clock kick on the reference (finding 25).
     - Now: the zq bench with 12 mV sigma on every comparator device over 8 fixed seeds, and the logic
       case zq_comparator_offset (±15 mV on the plant's comparator moves no code by more than one unit).

Found in the built design
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D
     - The ZQ cell's pull-up copy had only the driver's 16-bit leg split: 20 units for 24, pull-down
       44.5 to 48.3 Ω at tt.
     - serious
     - zq_zpu drives the copy in the cell's coding.
     - Now: zqlogic bench, zq_logic_pulldown_min and _max.

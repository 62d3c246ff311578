Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below was worked as a concrete failing case, and the plan was
changed. No requirement was eased. A second reading of the plan and the specification added three more
cases (rows 17 to 19), found by reading alone, with nothing simulated.

The last column says what covers each finding in the project today. "Waits" means that the part that
carries the test is not built yet, and the item stands in signoff/pending until it is.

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
     - Waits for the logic: a logic case with an eye edge between two coarse columns.
   * - 2
     - A slicer bench that trains by its own trip-point search, and a lane whose four slicers are
       identical, pass with thr_code[0] wired to the wrong DAC or with a sign slip in the offset.
     - serious
     - The lane's four slicers carry fixed-seed delvtrand offsets (12 mV sigma on every device) plus
       25 mV on the even + input device, and the model uses each slicer's own measured offset.
       The slicer bench trains by the logic's rule from a Python reference.
     - Now: the lane bench with offsets, and the offset-sign cases in tests/test_mer.py. Waits: the
       slicer residual bench and the logic case comparing the RTL with the reference rule.
   * - 3
     - At ss a leg that is half resistor moves by about 29 %, so one fixed code can't hold ±10 %.
     - serious
     - Binary-weighted driver and termination segments that a ZQ calibration block trims, and a ZQ
       step in the sequencer.
     - Waits for zq_calibration and the logic. The lane runs a fixed nominal code at every corner for now.
       Project rows hold the driver and termination within ±10 % at tt from 0.2 V to VDDQ, and their
       benches print the drift at that code at ss and ff.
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
     - Waits for the logic and the model as plant. The DAC bench prints its settling time now.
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
     - Waits for the logic bench.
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
   * - 17
     - PRBS lock needs working thresholds, but they are trained only after lock. At ss a slicer with
       25 mV plus two sigma of offset errs in every PRBS7 period at every delay code, so the checker
       never locks and the sequencer fails.
     - serious
     - Lock tolerates errors: it keeps the delay and PRBS phase with the fewest errors over a coarse
       threshold sweep, then training runs, and only the final check needs zero errors.
     - Waits for the logic: a logic case with 60 mV of slicer offset.
   * - 18
     - Delay centring can settle on the remnant of an eye cut off by code 0, about 3 ps from its edge,
       because the next full eye carries the sequence shifted by one bit.
     - serious
     - Only a run bounded by errors on both sides is accepted. A run cut by code 0 or 127 makes the
       logic shift the expected sequence by one UI and scan the neighbouring eye.
     - Waits for the logic: a case sweeping the starting phase over 1 UI. The model search in the lane
       bench takes the widest open run and does not yet apply this rule.
   * - 19
     - The ZQ comparator is a slicer with no offset trim. With 17 mV sigma on its input pair, a 240 Ω
       replica against the 240 Ω resistor reads about 10 % off at one sigma.
     - serious
     - Null the comparator's offset before calibration by shorting its inputs and trimming its reference.
     - Waits for zq_calibration: the ZQ bench with 12 mV mismatch over fixed seeds.

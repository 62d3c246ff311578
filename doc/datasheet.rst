dilinkscan datasheet
====================

dilinkscan is one DQ bit of a GDDR6-style graphics memory interface, running at 16 Gb/s on the ASAP7
predictive PDK. The transmitter takes 16-bit words from the logic at 1 GHz through an RTL 16:8 stage
and a transistor 8:1 mux tree, whose last stage runs at half rate, into a segmented pseudo-open-drain
driver with a 40 Ω pull-down and a 60 Ω pull-up. The receiver terminates the line with 60 Ω to VDDQ
and samples it at half rate with four StrongARM slicers. Their thresholds sit at the two levels that
the first post-cursor can leave, and dfe_select picks the right one from the other phase's decision,
so the one-tap DFE is loop-unrolled. The forwarded 8 GHz WCK passes a clock receiver, a switched-load
delay line of 128 codes and a clock buffer before it clocks the slicers.

dq_logic, in SystemVerilog, serialises the words, calibrates the driver, the termination and the
driver's slew against the off-die 240 Ω on the zq pin, and trains the four thresholds and the WCK
delay code. A multiple-edge-response (MER) model of a whole byte, built from ngspice runs of the same
transistors at each corner, predicts the eye at an estimated 1e-12 and stands in for the analog slice
while the logic trains.

The design is pre-layout. Nothing analog is drawn on ASAP7, and the circuits are hand-written SPICE
for ngspice 45 with estimated wire loads. Every figure here says whether it comes from the schematic,
from the model, from the RTL or from the logic's routed layout in the kit's stock OpenROAD flow. The
channel is our own coupled RLGC model of two packages and 30 mm of board, and no compliance with a
standard is claimed.

Block diagram
-------------

::

    16 bits @ 1 GHz    8 bits @ 2 GHz         16 Gb/s        coupled RLGC channel           60 ohm to VDDQ
    dq_logic ──► ser16to8 ──► mux tree ──► driver ──► pad ═══ pkg + 30 mm + pkg ═══ pad ──┬── slicer e+ ─┐
     (RTL)         (RTL)      8:4 4:2 2:1  40 ohm PD  200 fF  neighbours: bench drivers   │   slicer e- ─┤ dfe_select ──► d_even
       ▲                      2/4/8 GHz    60 ohm PU          (PRBS9, PRBS11)              │   slicer o+ ─┤ (loop-unrolled,
       │ thr_code x4, dly_code, dfe_mode                                                  │   slicer o- ─┘  1 tap)    ──► d_odd
       │                                                                                  │     ▲ ref from threshold_dac x4
       └─ trained on the MER model     WCK_t/c 8 GHz ═══ channel copies ═══ pads ──► wck_receiver ──► delay_line ──► clock_buffer ──► clk_e, clk_o
                                                                                                    (dly_code)

In the benches the neighbours are bench drivers of 40 Ω with 15 ps edges, and the mux tree's clocks
come from bench sources behind 50 Ω.

Ports
-----

The analog slice has the ports below. The codes are static CMOS levels that dq_logic drives from
clk_word. doc/logic.rst gives dq_logic's own ports, its register map and its training rule, and
doc/zq.rst the ZQ cell's ports.

.. list-table::
   :header-rows: 1
   :widths: 22 7 9 16 46

   * - Port
     - Dir
     - Width
     - Block
     - Meaning
   * - d0 .. d7
     - in
     - 8
     - mux_tree
     - tx_data from dq_logic at 2 GHz, d0 leaves first
   * - clk2, clk4, clk8 and complements
     - in
     - 6
     - mux_tree
     - clocks of the three 2:1 stages at 2, 4 and 8 GHz
   * - dq
     - inout
     - 1
     - driver, termination
     - the DQ pad, with 200 fF of pad and ESD
   * - zpd[15:0], zpu[15:0]
     - in
     - 2 × 16
     - driver
     - pull-down and pull-up units of the four groups, main a [4:0], main b [9:5], post a [12:10]
       and post b [15:13]
   * - sr1, sr0
     - in
     - 2
     - driver
     - pre-driver strength (dq_logic's slew)
   * - ztt[7:0]
     - in
     - 8
     - termination
     - termination legs to VDDQ
   * - c[5:0] of each DAC
     - in
     - 4 × 6
     - threshold_dac
     - thr_code0 to thr_code3, the e+, e−, o+ and o− thresholds
   * - m1, m0
     - in
     - 2
     - dfe_select
     - dfe_mode
   * - d_even, d_odd
     - out
     - 2
     - dfe_select
     - decisions at clk_e and clk_o, the even and odd bits of rx_data
   * - wck_t, wck_c
     - in
     - 2
     - wck_receiver
     - forwarded 8 GHz WCK, each pin terminated with 60 Ω to VDDQ
   * - b[6:0]
     - in
     - 7
     - delay_line
     - dly_code
   * - clk_e, clk_o and complements
     - out
     - 4
     - clock_buffer
     - slicer clocks of the even and odd bits
   * - zq
     - inout
     - 1
     - zq_calibration
     - pin with the off-die 240 Ω precision resistor to vss
   * - rpu[7:0], rpu_half, rtt[7:0], rpd[7:0], rpd_half, rsl[4:0], sel1, sel0, swap, clk
     - in
     - 35
     - zq_calibration
     - dq_logic's zq_rpu, zq_rpu_half, zq_rtt, zq_rpd, zq_rpd_half, zq_rsl, zq_sel, zq_swap and
       zq_clk, bit for bit, one replica and one comparison at a time
   * - zpu[7:0]
     - in
     - 8
     - zq_calibration
     - the pull-down step's copy of the pull-up leg, from dq_logic's zq_zpu: the pull-up code that
       the driver applies, coded as the replicas' segments (24 units is 0011_1000), not the
       driver's 16-bit zpu
   * - zq_cmp
     - out
     - 1
     - zq_calibration
     - 1 when the selected replica is stronger than its target, latched until the next clock
   * - vdd, vddq, vss
     -
     -
     -
     - core supply, I/O supply and ground

The codes that dq_logic sets are these.

.. list-table::
   :header-rows: 1
   :widths: 16 10 30 12 32

   * - Code
     - Width
     - Coding
     - Range
     - Meaning
   * - thr_code0 .. 3
     - 4 × 6
     - binary, ratiometric to VDDQ
     - 0 to 63
     - slicer threshold, rising with the code
   * - dly_code
     - 7
     - binary
     - 0 to 127
     - WCK delay, rising with the code
   * - dfe_mode
     - 2
     - 0, 1, 2
     -
     - normal, force the + slicers, force the − slicers (training and the margin scan)
   * - zpd, zpu
     - 2 × 16
     - in each group bits 0 to 2 weigh 1, 2 and 4 units, and a main group's two 8-unit segments
       fill from its bit 3
     - 0 to 46 units a leg in NRZ
     - pull-down and pull-up strength, split evenly over the main groups in NRZ (24 units is
       0x018C at tt)
   * - ztt
     - 8
     - binary
     - 0 to 255
     - termination strength, 96 nominal at tt
   * - slew
     - 2
     - binary, sr1 the high bit
     - 0 to 3
     - pre-driver strength, 3 the strongest and fastest

The table below gives each code's span and step at each corner, the codes that ZQ calibration found
and the codes that dq_logic trained in the lane. ZQ reports the pull-up and pull-down in units and
encodes them onto zpu and zpd as the segments weigh them. The slew setting comes from the count of the
ZQ cell's resistor-free replica (doc/driver_slew.rst).

.. begin codes, generated by python3 -m dilinkscan.datasheet

Generated from .ci/run on a clean clone of commit 05c9f5c, whose signoff run ended OPEN, by ``python3 -m
dilinkscan.datasheet RUN --commit 05c9f5c``. The DAC map, the ZQ result and the trained codes come from
the lane bench, and the delay line's figures from the wck bench at wire 1.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - thr_code span, code 0 to 63 (mV)
     - 330 to 686
     - 314 to 652
     - 346 to 720
   * - thr_code step, mean (mV)
     - 5.65
     - 5.36
     - 5.93
   * - dly_code range, wck bench (ps)
     - 191.1
     - 315.4
     - 115.8
   * - dly_code step, mean (ps)
     - 1.51
     - 2.48
     - 0.912
   * - dly_code step, largest (ps)
     - 1.68
     - 2.79
     - 1.04
   * - dly_code step, smallest (ps)
     - 1.23
     - 2.02
     - 0.691
   * - zpu and zpd (units), ztt
     - 24, 25, 96
     - 30, 30, 121
     - 19, 20, 79
   * - slew replica (units) and slew
     - 16 (1)
     - 25 (3)
     - 12 (0)
   * - dly_code trained
     - 44
     - 34
     - 96
   * - thr_code trained (e+, e−, o+, o−)
     - 42, 21, 39, 24
     - 44, 21, 41, 24
     - 42, 21, 39, 23

.. end codes

Operating conditions
--------------------

The specification allows 0.7 V ±5 % over 0 to 105 °C, with VDDQ equal to VDD, and a 15 % spread of
the resistors and capacitors, which are ideal because ASAP7 has no models of either. The three locked
corners pair slow transistors with a hot die, a low supply and high passives, and fast transistors
with the opposite. Every local net carries 0.15 fF scaled by cscale, and the delay line's nets are
scaled by wire as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD and VDDQ (V)
     - Temperature (°C)
     - rscale and cscale
     - wire
   * - tt
     - tt
     - 0.700
     - 25
     - 1.00
     - 1
   * - ss
     - ss
     - 0.665
     - 105
     - 1.15
     - 1
   * - ff
     - ff
     - 0.735
     - 0
     - 0.85
     - 1

The wire parameter stands in for layout. ``make wire2`` runs every bench at every corner with the delay
line's wire loads doubled (doc/wire2.rst), and the results table carries its worst value for each row.
The wck rows run at both wire values in CI as well.

``make crossings`` runs each block bench at the crossings that the ranges also allow: ss at 0 °C, ff
with 105 °C and 0.665 V, ss with the passives at 0.85 and ff with them at 1.15 (doc/crossings.rst).
Every row held at ss and 0 °C is met. At ff with 105 °C and 0.665 V the pull-up's resistance rises
past its 66 Ω limit in the last few millivolts below VDDQ, because the off pull-down leaks there. The
WCK receiver's swing with rscale at 0.85 falls under its 0.3 V row at that crossing too (0.294 V).
An lvt input pair gave 0.346 V but cost the lane's clock pin deck its operating point at ss, so it
was taken out again. At ss with the passives at 0.85 the
calibrated pull-down falls under 36 Ω, and at ff with the passives at 1.15 every row that ran is met.
signoff refuses the DAC,
driver and termination decks at the two passive crossings, so the DAC's rows were not run there, and
the driver's and termination's impedance and edges come from the zq bench instead. The misses and the
decks that did not run stand in signoff/pending.

Results
-------

The table holds every row of the specification and of the project at every corner. The lane carries
127 compared bits of PRBS7 a corner through the transistors with both neighbours switching, with the
codes that dq_logic found on the model. That is a short noiseless run, so it shows that the lane works
but proves no error rate. The model's figures at 1e-12 are estimates from 2^18 UI on each of nine
lines, with 3 mV rms of input noise and 1 ps rms of WCK jitter added analytically. The driver,
termination and slicer rows are the worst of 8 mismatch seeds. The worst column gives the held value
nearest its limit, and the status column is signoff's own verdict from the run's report, where open
marks a row that stands in signoff/pending. The README's results table comes from the same run and
adds the figures that hold no row.

.. begin rows, generated by python3 -m dilinkscan.datasheet

This table is generated from .ci/run on a clean clone of commit 05c9f5c, whose signoff run ended OPEN,
by ``python3 -m dilinkscan.datasheet RUN --commit 05c9f5c``. Each held value comes from that run's
values.csv, which signoff judged, and the prefix of each figure names its bench. A value in parentheses
was printed by the bench at a corner where its row is not held. The wire-2 column gives the worst value
at the row's corners with the delay line's wire loads doubled, from doc/wire2.rst (commit 578b5ea),
which ``make wire2`` writes.

.. list-table::
   :header-rows: 1

   * - Row
     - Meaning
     - Source
     - tt
     - ss
     - ff
     - Worst
     - Wire 2, worst
     - Limit
     - Status
   * - prbs_typical (``lane.bit_errors``)
     - bit errors in PRBS7 through the channel, neighbours switching, at typical
     - schematic
     - 0
     - (0)
     - (0)
     - 0 (tt)
     - 0 (tt)
     - at most 0 bits
     - met
   * - prbs_corners (``lane.bit_errors``)
     - bit errors in PRBS7 through the channel, neighbours switching
     - schematic
     - 0
     - 0
     - 0
     - 0 (tt)
     - 0 (tt)
     - at most 0 bits
     - met
   * - prbs_bits (``lane.bits_compared``)
     - bits compared with those sent, at each corner
     - schematic
     - 127
     - 127
     - 127
     - 127 (tt)
     - 127 (tt)
     - at least 127 bits
     - met
   * - eye_height_slow (``lane.eye_height_mv``)
     - eye height at the slicer inputs after the DFE
     - schematic
     - (185.2)
     - 159.9
     - (192.6)
     - 159.9 (ss)
     - 161.3 (ss)
     - at least 60 mV
     - met
   * - energy_typical (``lane.energy_pj_per_bit``)
     - energy per bit, clock buffers and termination counted
     - schematic
     - 0.612
     - (0.520)
     - (0.750)
     - 0.612 (tt)
     - 0.607 (tt)
     - at most 1 pJ/bit
     - met
   * - model_agreement (``lane.model_error_pct``)
     - difference in eye height on the same bits
     - model against schematic
     - 0.00887
     - 1.11
     - 0.432
     - 1.11 (ss)
     - 1.06 (ss)
     - at most 20 %
     - met
   * - slicer_residual (``slicer.residual_offset_mv``)
     - residual slicer offset after threshold training, 25 mV input-referred offset imposed
     - schematic
     - 4.47
     - 4.61
     - 5.64
     - 5.64 (ff)
     - no wire load
     - at most 8 mV
     - met
   * - wck_step_slow (``wck.step_ps``)
     - largest WCK delay step, with the delay line's wire loads as estimated and doubled
     - schematic
     - (1.68 / 1.55)
     - 2.79 / 2.54
     - (1.04 / 0.951)
     - 2.79 (ss, wire 1)
     - 2.54 (ss)
     - at most 4 ps
     - met
   * - wck_range (``wck.range_ps``)
     - WCK delay range, with the delay line's wire loads as estimated and doubled
     - schematic
     - 191.1 / 176.0
     - 315.4 / 290.3
     - 115.8 / 106.7
     - 106.7 (ff, wire 2)
     - 106.7 (ff)
     - at least 69 ps
     - met
   * - crosstalk_penalty (``model.crosstalk_penalty_mv``)
     - loss of eye height with both neighbours switching
     - model estimate at 1e-12, 3 mV rms noise, 1 ps rms WCK jitter
     - 1.86
     - 10.9
     - 7.80
     - 10.9 (ss)
     - 9.39 (ff)
     - at most 40 mV
     - met
   * - eye_width (``model.eye_width_ui``)
     - eye width at an estimated 1e-12, with 1 ps rms WCK jitter and 3 mV rms input noise
     - model estimate at 1e-12, 3 mV rms noise, 1 ps rms WCK jitter
     - 0.539
     - 0.487
     - 0.542
     - 0.487 (ss)
     - 0.498 (ss)
     - at least 0.25 UI
     - met
   * - eye_width_stretch (``model.eye_width_ui``)
     - eye width at an estimated 1e-12, with 1 ps rms WCK jitter and 3 mV rms input noise
     - model estimate at 1e-12, 3 mV rms noise, 1 ps rms WCK jitter
     - 0.539
     - 0.487
     - 0.542
     - 0.487 (ss)
     - 0.498 (ss)
     - at least 0.35 UI (stretch)
     - met (stretch)
   * - logic_failures (``logic.failures``)
     - failed cases of the self-checking bench that closes the loops around the model
     - RTL
     - 0
     - —
     - —
     - 0 (one run, no corner)
     - —
     - at most 0 cases
     - met
   * - logic_cases (``logic.cases_run``)
     - cases run, a calibration that can't succeed among them
     - RTL
     - 56
     - —
     - —
     - 56 (one run, no corner)
     - —
     - at least 3 cases
     - met
   * - logic_reset (``logic.reset_unknown_bits``)
     - output bits unknown after reset
     - RTL in Icarus
     - 0
     - —
     - —
     - 0 (one run, no corner)
     - —
     - at most 0 bits
     - met
   * - flow_slack_slow (``flow.slack_slow_ns``)
     - worst setup or hold slack at the kit's slow corner, 5 % derate
     - routed logic from the flow
     - 0.0130
     - —
     - —
     - 0.0130 (one run, no corner)
     - —
     - at least 0 ns
     - met
   * - flow_slack_fast (``flow.slack_fast_ns``)
     - worst setup or hold slack at the kit's fast corner, 5 % derate
     - routed logic from the flow
     - 0.0262
     - —
     - —
     - 0.0262 (one run, no corner)
     - —
     - at least 0 ns
     - met
   * - flow_violations (``flow.route_violations``)
     - violations left by the detailed router
     - routed logic from the flow
     - 0
     - —
     - —
     - 0 (one run, no corner)
     - —
     - at most 0 violations
     - met
   * - pam3_typical (``pam3.bit_errors``)
     - bit errors in PRBS7 through 3b2s PAM3 coding and the channel, both neighbours sending PAM3, at typical
     - schematic
     - 0
     - (0)
     - (0)
     - 0 (tt)
     - 0 (tt)
     - at most 0 bits
     - met
   * - pam3_corners (``pam3.bit_errors``)
     - bit errors in PRBS7 through 3b2s PAM3 coding and the channel, both neighbours sending PAM3
     - schematic
     - 0
     - 0
     - 0
     - 0 (tt)
     - 0 (tt)
     - at most 0 bits
     - met
   * - pam3_bits (``pam3.bits_compared``)
     - decoded bits compared with those sent, three periods of PRBS7 in 254 symbols, at each corner
     - schematic
     - 381
     - 381
     - 381
     - 381 (tt)
     - 381 (tt)
     - at least 381 bits
     - met
   * - pam3_eye_height_slow (``pam3.eye_height_mv``)
     - PAM3 eye height at the slicer inputs, worse of the upper and lower eyes and of the two phases
     - schematic
     - (66.4)
     - 45.6
     - (71.7)
     - 45.6 (ss)
     - —
     - at least 30 mV
     - met
   * - pam3_energy_typical (``pam3.energy_pj_per_bit``)
     - PAM3 energy per bit at 24 Gb/s, clock buffers, FFE and termination counted
     - schematic
     - 0.438
     - (0.362)
     - (0.501)
     - 0.438 (tt)
     - 0.438 (tt)
     - at most 0.5 pJ/bit
     - met
   * - pam3_model_agreement (``pam3.model_error_pct``)
     - difference in eye height on the same symbols
     - PAM3 model against schematic
     - 0.802
     - 6.80
     - 0.182
     - 6.80 (ss)
     - 1.58 (tt)
     - at most 20 %
     - met
   * - pam3_eye_width (``pam3.eye_width_ui``)
     - PAM3 eye width at an estimated 1e-12, worse eye and phase, with 1 ps rms WCK jitter and 3 mV rms input noise
     - model estimate at 1e-12, 3 mV rms noise, 1 ps rms WCK jitter
     - 0.210
     - 0
     - 0.268
     - 0 (ss)
     - 0.180 (tt)
     - at least 0.15 UI
     - open
   * - pam3_eye_width_stretch (``pam3.eye_width_ui``)
     - PAM3 eye width at an estimated 1e-12, worse eye and phase, with 1 ps rms WCK jitter and 3 mV rms input noise
     - model estimate at 1e-12, 3 mV rms noise, 1 ps rms WCK jitter
     - 0.210
     - 0
     - 0.268
     - 0 (ss)
     - 0.180 (tt), missed (stretch, gates nothing)
     - at least 0.25 UI (stretch)
     - missed (stretch)
   * - pam3_crosstalk_penalty (``pam3.crosstalk_penalty_mv``)
     - loss of PAM3 eye height, worse eye, with both neighbours switching PAM3
     - model estimate at 1e-12, 3 mV rms noise, 1 ps rms WCK jitter
     - 9.15
     - 30.4
     - 2.01
     - 30.4 (ss)
     - 11.9 (tt)
     - at most 20 mV
     - open
   * - flow_unconstrained (``constraints.unconstrained_endpoints``)
     - timing endpoints that no clock reaches, the receive FIFO's rx_clk side among those it guards
     - logic at floorplan
     - 0
     - —
     - —
     - 0 (one run, no corner)
     - —
     - at most 0 endpoints (project)
     - met
   * - decision_margin (``lane.decision_margin_mv``)
     - smallest decision margin of the slicer that dfe_select used, 7.03 times 3 mV rms
     - schematic
     - 87.2
     - 75.3
     - 88.5
     - 75.3 (ss)
     - 80.2 (ss)
     - at least 22 mV (project)
     - met
   * - training_ready (``lane.training_ready``)
     - dq_logic in Verilator ended READY on the plant of the corner's own characterisation
     - RTL around the model
     - 1
     - 1
     - 1
     - 1 (tt)
     - 1 (tt)
     - at least 1 flag (project)
     - met
   * - dac_end_lane (``lane.dac_end_codes``)
     - smallest distance from a slicer's open range at the trained delay to either end of its threshold DAC
     - reference rule on the model
     - 4
     - 4
     - 5
     - 4 (tt)
     - —
     - at least 2 codes (project)
     - met
   * - dac_end_pam3 (``pam3.dac_end_codes``)
     - smallest distance from a slicer's open range at the trained delay to either end of its threshold DAC
     - reference rule on the PAM3 model
     - 12
     - 14
     - 13
     - 12 (tt)
     - 12 (tt)
     - at least 2 codes (project)
     - met
   * - clock_instant (``lane.clock_instant_error_ps``)
     - clk_e and clk_o in the lane deck at the trained delay code against the model's instants, worse phase
     - schematic against model
     - 0.235
     - 0.334
     - 0.224
     - 0.334 (ss)
     - 0.402 (ss)
     - at most 2 ps (project)
     - met
   * - pam3_decision_margin (``pam3.decision_margin_mv``)
     - smallest PAM3 decision margin of the four slicers on the symbols each separates, 7.03 times 3 mV rms
     - schematic
     - 32.4
     - 19.0
     - 31.7
     - 19.0 (ss)
     - 29.3 (tt)
     - at least 22 mV (project)
     - open
   * - pam3_training_ready (``pam3.training_ready``)
     - dq_logic in Verilator ended READY in PAM3 on the plant of the corner's own PAM3 characterisation
     - RTL around the model
     - 1
     - 1
     - 1
     - 1 (tt)
     - 1 (tt)
     - at least 1 flag (project)
     - met
   * - pam3_clock_instant (``pam3.clock_instant_error_ps``)
     - clk_e and clk_o in the PAM3 lane deck at the trained delay code against the model's instants, worse phase
     - schematic against model
     - 0.224
     - 0.153
     - 0.172
     - 0.224 (tt)
     - 0.148 (tt)
     - at most 2 ps (project)
     - met
   * - wck_min_step (``wck.min_step_ps``)
     - smallest WCK delay step on the worse edge, which must stay above zero
     - schematic
     - 1.23 / 1.18
     - 2.02 / 1.90
     - 0.691 / 0.632
     - 0.632 (ff, wire 2)
     - 0.632 (ff)
     - at least 0.01 ps (project)
     - met
   * - wck_dcd (``wck.dcd_ps``)
     - delay line duty-cycle distortion, worst code
     - schematic
     - 0.527 / 0.472
     - 0.581 / 0.571
     - 0.680 / 0.422
     - 0.680 (ff, wire 1)
     - 0.571 (ss)
     - at most 1 ps (project)
     - met
   * - wckrx_swing (``wckrx.swing_v``)
     - WCK receiver differential stage swing, resistors at both ends of their spread
     - schematic
     - 0.360 / 0.390
     - 0.308 / 0.341
     - 0.385 / 0.417
     - 0.308 (ss, rscale 0.85)
     - no wire load
     - at least 0.3 V (project)
     - met
   * - wckrx_dcd (``wckrx.dcd_ps``)
     - WCK receiver duty-cycle distortion, resistors at both ends of their spread
     - schematic
     - 0.158 / 0.0825
     - 0.130 / 0.119
     - 0.0955 / 0.0544
     - 0.158 (tt, rscale 0.85)
     - no wire load
     - at most 2 ps (project)
     - met
   * - dfe_loop (``dfe.loop_ps``)
     - slicer resolution plus dfe_select, the loop-unrolled feedback path
     - schematic
     - 23.6
     - 31.7
     - 19.0
     - 31.7 (ss)
     - no wire load
     - at most 50 ps (project)
     - met
   * - zq_forced_reads (``zq.forced_reads``)
     - latched ZQ comparator read after the clock's high phase with each replica forced 5 % strong and 5 % weak, wrong reads over 8 seeds and both swap states
     - schematic
     - 0
     - 0
     - 0
     - 0 (tt)
     - no wire load
     - at most 0 reads (project)
     - met
   * - slicer_reference_motion (``slicer.reference_motion_mv``)
     - peak-to-peak of the DAC's output at the sampling edges with the decisions toggling, trained code, worst of 8 seeds
     - schematic
     - 0.588
     - 0.346
     - 1.02
     - 1.02 (ff)
     - no wire load
     - at most 2 mV (project)
     - met
   * - slicer_seeds (``slicer.seeds``)
     - mismatch seeds of the slicer residual bench
     - schematic
     - 8
     - 8
     - 8
     - 8 (tt)
     - no wire load
     - at least 8 seeds (project)
     - met
   * - dac_end_slicer (``slicer.dac_end_codes``)
     - smallest distance from a seed's open range on the DC eye to either end of its threshold DAC, worst of 8 seeds
     - schematic
     - 15
     - 14
     - 16
     - 14 (ss)
     - —
     - at least 2 codes (project)
     - met
   * - logic_guard_failures (``logicguards.failures``)
     - failed cases among those that guard the 8:16 word order and the PAM3 post streams (train_tt, pam3_post_streams)
     - RTL
     - 0
     - —
     - —
     - 0 (one run, no corner)
     - —
     - at most 0 cases (project)
     - met
   * - logic_guard_cases (``logicguards.cases_run``)
     - guard cases run
     - RTL
     - 2
     - —
     - —
     - 2 (one run, no corner)
     - —
     - at least 2 cases (project)
     - met
   * - zq_forced_reads_typical (``zq.forced_reads``)
     - the reads of zq_forced_reads at typical; a comparator that reads backwards finds no code on any seed, so the zq bench stops after its forced reads
     - schematic
     - 0
     - (0)
     - (0)
     - 0 (tt)
     - —
     - at most 0 reads (project)
     - met
   * - crosstalk_penalty_typical (``model.crosstalk_penalty_mv``)
     - loss of eye height with both neighbours switching, at typical
     - model estimate at 1e-12, 3 mV rms noise, 1 ps rms WCK jitter
     - 1.86
     - (10.9)
     - (7.80)
     - 1.86 (tt)
     - —
     - at most 40 mV (project)
     - met
   * - driver_pam3_share_room_typical (``pam3driver.share_room_steps``)
     - steps of mid share between the share that the level mismatch row picks and the nearer end of the scan, at typical
     - schematic
     - 4
     - (5)
     - (3)
     - 4 (tt)
     - —
     - at least 1 steps (project)
     - met
   * - mux_errors (``muxtree.errors``)
     - mux tree output against the serial order, PRBS7 words at 2 GHz into the driver
     - schematic
     - 0
     - 0
     - 0
     - 0 (tt)
     - no wire load
     - at most 0 bits (project)
     - met
   * - mux_dcd (``muxtree.dcd_ps``)
     - width difference of alternate UIs at the mux tree output
     - schematic
     - 0.00883
     - 0.0429
     - 0.00694
     - 0.0429 (ss)
     - no wire load
     - at most 1 ps (project)
     - met
   * - mux_pam3_skew (``muxpam3.skew_ps``)
     - PAM3 serialiser, largest spread of the four tree outputs' mid-supply crossings on a common clk8 edge
     - schematic
     - 0.782
     - 1.50
     - 0.495
     - 1.50 (ss)
     - no wire load
     - at most 2 ps (project)
     - met
   * - mux_pam3_errors (``muxpam3.errors``)
     - PAM3 serialiser, each of the four tree outputs against its serial order, PRBS7 streams into the driver's group inputs
     - schematic
     - 0
     - 0
     - 0
     - 0 (tt)
     - no wire load
     - at most 0 bits (project)
     - met
   * - mux_pam3_dcd_qa (``muxpam3.dcd_qa_ps``)
     - PAM3 serialiser, width difference of alternate UIs at qa
     - schematic
     - 0.00155
     - 0.0700
     - 0.0421
     - 0.0700 (ss)
     - no wire load
     - at most 1 ps (project)
     - met
   * - mux_pam3_dcd_qb (``muxpam3.dcd_qb_ps``)
     - PAM3 serialiser, width difference of alternate UIs at qb
     - schematic
     - 0.0140
     - 0.133
     - 0.0294
     - 0.133 (ss)
     - no wire load
     - at most 1 ps (project)
     - met
   * - mux_pam3_dcd_qpa (``muxpam3.dcd_qpa_ps``)
     - PAM3 serialiser, width difference of alternate UIs at qpa
     - schematic
     - 0.00977
     - 0.140
     - 0.0133
     - 0.140 (ss)
     - no wire load
     - at most 1 ps (project)
     - met
   * - mux_pam3_dcd_qpb (``muxpam3.dcd_qpb_ps``)
     - PAM3 serialiser, width difference of alternate UIs at qpb
     - schematic
     - 0.00588
     - 0.107
     - 0.00976
     - 0.107 (ss)
     - no wire load
     - at most 1 ps (project)
     - met
   * - driver_pulldown_min (``zq.rpd_min_ohm``)
     - pull-down 40 ohm -10 %, pad from 0.2 V to VDDQ, with the ZQ codes that the logic's rule finds, worst of 8 comparator seeds
     - schematic
     - 37.4
     - 37.7
     - 37.3
     - 37.3 (ff)
     - no wire load
     - at least 36 ohm (project)
     - met
   * - driver_pulldown_max (``zq.rpd_max_ohm``)
     - pull-down 40 ohm +10 %, pad from 0.2 V to VDDQ, with the ZQ codes that the logic's rule finds, worst of 8 comparator seeds
     - schematic
     - 40.6
     - 42.1
     - 41.7
     - 42.1 (ss)
     - no wire load
     - at most 44 ohm (project)
     - met
   * - driver_pullup_min (``zq.rpu_min_ohm``)
     - pull-up 60 ohm -10 %, pad from 0.2 V to VDDQ, with the ZQ codes that the logic's rule finds, worst of 8 comparator seeds
     - schematic
     - 58.6
     - 57.7
     - 58.1
     - 57.7 (ss)
     - no wire load
     - at least 54 ohm (project)
     - met
   * - driver_pullup_max (``zq.rpu_max_ohm``)
     - pull-up 60 ohm +10 %, pad from 0.2 V to VDDQ, with the ZQ codes that the logic's rule finds, worst of 8 comparator seeds
     - schematic
     - 61.6
     - 65.3
     - 63.4
     - 65.3 (ss)
     - no wire load
     - at most 66 ohm (project)
     - met
   * - driver_rise_min (``zq.rise_min_ps``)
     - fastest 20-80 % rising edge at the pad into the line, ZQ codes and slew setting of each of 8 comparator seeds
     - schematic
     - 19.0
     - 19.5
     - 20.4
     - 19.0 (tt)
     - no wire load
     - at least 15 ps (project)
     - met
   * - driver_rise_max (``zq.rise_max_ps``)
     - slowest 20-80 % rising edge at the pad into the line, ZQ codes and slew setting of each of 8 comparator seeds
     - schematic
     - 19.0
     - 19.5
     - 20.7
     - 20.7 (ff)
     - no wire load
     - at most 25 ps (project)
     - met
   * - driver_fall_min (``zq.fall_min_ps``)
     - fastest 20-80 % falling edge at the pad into the line, ZQ codes and slew setting of each of 8 comparator seeds
     - schematic
     - 18.6
     - 22.1
     - 18.1
     - 18.1 (ff)
     - no wire load
     - at least 15 ps (project)
     - met
   * - driver_fall_max (``zq.fall_max_ps``)
     - slowest 20-80 % falling edge at the pad into the line, ZQ codes and slew setting of each of 8 comparator seeds
     - schematic
     - 18.6
     - 22.1
     - 18.2
     - 22.1 (ss)
     - no wire load
     - at most 25 ps (project)
     - met
   * - termination_min (``zq.rtt_min_ohm``)
     - termination 60 ohm -10 % to VDDQ, pad from 0.2 V to VDDQ, with the ZQ codes that the logic's rule finds, worst of 8 comparator seeds
     - schematic
     - 58.6
     - 57.9
     - 58.5
     - 57.9 (ss)
     - no wire load
     - at least 54 ohm (project)
     - met
   * - termination_max (``zq.rtt_max_ohm``)
     - termination 60 ohm +10 % to VDDQ, pad from 0.2 V to VDDQ, with the ZQ codes that the logic's rule finds, worst of 8 comparator seeds
     - schematic
     - 61.2
     - 62.1
     - 60.9
     - 62.1 (ss)
     - no wire load
     - at most 66 ohm (project)
     - met
   * - driver_pam3_rlm (``pam3driver.rlm``)
     - level mismatch 2 min(high - mid, mid - low) / (high - low) of long runs with FFE weight 8/32 into 60 ohm to VDDQ, ZQ units of the nominal replicas, at the best mid share
     - schematic
     - 0.995
     - 0.986
     - 0.966
     - 0.966 (ff)
     - no wire load
     - at least 0.95 ratio (project)
     - met
   * - driver_pam3_mid_impedance_min (``pam3driver.mid_impedance_ohm``)
     - output impedance at the mid level of a long run, FFE weight 8/32, at the share that the level mismatch row picks
     - schematic
     - 50.7
     - 54.7
     - 58.2
     - 50.7 (tt)
     - no wire load
     - at least 40 ohm (project)
     - met
   * - driver_pam3_mid_impedance_max (``pam3driver.mid_impedance_ohm``)
     - output impedance at the mid level of a long run, FFE weight 8/32, at the share that the level mismatch row picks
     - schematic
     - 50.7
     - 54.7
     - 58.2
     - 58.2 (ff)
     - no wire load
     - at most 60 ohm (project)
     - met
   * - driver_pam3_share_room (``pam3driver.share_room_steps``)
     - steps of mid share between the share that the level mismatch row picks and the nearer end of the bench's scan, 28 to 40/64; at an end a better share may lie outside the scan
     - schematic
     - 4
     - 5
     - 3
     - 3 (ff)
     - no wire load
     - at least 1 steps (project)
     - met
   * - slicer_resolution (``strongarm.resolve_ps``)
     - clock edge to a resolved output at 10 mV of input
     - schematic
     - 9.88
     - 13.2
     - 7.95
     - 13.2 (ss)
     - no wire load
     - at most 25 ps (project)
     - met
   * - slicer_kickback (``strongarm.kickback_mv``)
     - kickback at the slicer input through the line and termination
     - schematic
     - 0.353
     - 0.278
     - 0.496
     - 0.496 (ff)
     - no wire load
     - at most 5 mV (project)
     - met
   * - dac_monotonic (``dac.monotonic``)
     - every threshold DAC step above zero
     - schematic
     - 1
     - 1
     - 1
     - 1 (tt)
     - no wire load
     - at least 1 flag (project)
     - met
   * - dac_settling (``dac.settle_ns``)
     - a 32-code step settles to half an LSB into a slicer input
     - schematic
     - 5.30
     - 6.98
     - 3.87
     - 6.98 (ss)
     - no wire load
     - at most 20 ns (project)
     - met
   * - dac_current (``dac.current_ua``)
     - threshold DAC current from VDDQ
     - schematic
     - 6.04
     - 4.98
     - 7.46
     - 7.46 (ff)
     - no wire load
     - at most 50 uA (project)
     - met
   * - dfe_errors (``dfe.errors``)
     - wrong decisions of the loop-unrolled DFE on its switching pattern
     - schematic
     - 0
     - 0
     - 0
     - 0 (tt)
     - no wire load
     - at most 0 bits (project)
     - met
   * - dfe_mode_errors (``dfe.mode_errors``)
     - decisions that do not follow the forced + or - slicer
     - schematic
     - 0
     - 0
     - 0
     - 0 (tt)
     - no wire load
     - at most 0 bits (project)
     - met
   * - dfe_pam3_errors (``dfe.pam3_errors``)
     - PAM3 mode, wrong decisions on the four outputs with each slicer on its own pattern at 10 mV
     - schematic
     - 0
     - 0
     - 0
     - 0 (tt)
     - no wire load
     - at most 0 bits (project)
     - met
   * - clock_skew (``clkbuf.skew_ps``)
     - even-odd skew of the slicer clocks
     - schematic
     - 0.640
     - 1.05
     - 0.466
     - 1.05 (ss)
     - no wire load
     - at most 2 ps (project)
     - met
   * - zq_logic_pulldown_min (``zqlogic.rpd_min_ohm``)
     - pull-down 40 ohm -10 %, pad from 0.2 V to VDDQ, at the codes on dq_logic's pins after its own ZQ step on the nominal zq cell, whose pins dq_logic's ports drive bit for bit
     - RTL and schematic
     - 37.4
     - 37.7
     - 39.2
     - 37.4 (tt)
     - —
     - at least 36 ohm (project)
     - met
   * - zq_logic_pulldown_max (``zqlogic.rpd_max_ohm``)
     - pull-down 40 ohm +10 %, pad from 0.2 V to VDDQ, at the codes on dq_logic's pins after its own ZQ step on the nominal zq cell, whose pins dq_logic's ports drive bit for bit
     - RTL and schematic
     - 40.6
     - 42.1
     - 41.7
     - 42.1 (ss)
     - —
     - at most 44 ohm (project)
     - met

.. end rows

Bus inversion on and off
------------------------

The model bench sends the byte of nine lines (8 DQ and DBI) through the DC bus-inversion encoder,
which inverts a byte with more than four zeros, and then sends the same data on the eight DQ lines
with inversion off. Each line couples to its nearest neighbours through the characterised neighbour
edges. The eye figures are the worst line's estimates at 1e-12 with the noise and jitter above. The
crosstalk penalty holds the victim's coded sequence and compares its eye with the neighbours quiet
against switching.

A pseudo-open-drain line draws DC current from VDDQ only while it sends a 0, through the driver's
pull-down and the termination, so capping the zeros at four a UI saves energy as well as crosstalk.
The energy figure counts that DC current, from a DC run of the driver and termination at the
corner's calibrated codes, and the charge of the pads at each transition, over every line and divided
by the eight data bits. The pre-driver, serialiser, clocks and receiver are left out, because
inversion does not move them to first order. So is the channel's own capacitance, whose charge
travels with the wave that the termination's DC current already counts.

.. begin inversion, generated by python3 -m dilinkscan.datasheet

Generated by ``python3 -m dilinkscan.datasheet`` from the model bench of .ci/run on a clean clone of
commit 05c9f5c.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - eye height at 1e-12 (mV), inversion on
     - 113.0
     - 87.1
     - 116.1
   * - eye height at 1e-12 (mV), inversion off
     - 114.6
     - 83.0
     - 113.8
   * - eye width at 1e-12 (UI), inversion on
     - 0.539
     - 0.487
     - 0.542
   * - eye width at 1e-12 (UI), inversion off
     - 0.530
     - 0.483
     - 0.535
   * - crosstalk penalty at 1e-12 (mV), inversion on
     - 1.86
     - 10.9
     - 7.80
   * - crosstalk penalty at 1e-12 (mV), inversion off
     - 2.36
     - 11.9
     - 7.69
   * - energy a data bit from VDDQ (pJ/bit), inversion on
     - 0.147
     - 0.136
     - 0.156
   * - energy a data bit from VDDQ (pJ/bit), inversion off
     - 0.173
     - 0.159
     - 0.185
   * - bits superposed, both settings together
     - 4455479
     - 4455479
     - 4455479

.. end inversion

In the run above, inversion costs the worst line 2.0 mV of eye height at tt and adds 2.0 mV at ss
and 0.9 mV at ff, and it widens the eye by 0.004 to 0.010 UI. Its clear gain is energy: the byte's
line energy falls by 15 to 16 % at every corner, because a line sends a 0 in 36 % of its UIs instead
of 50 %.

Where the single-bit response departs
-------------------------------------

A single-bit-response (SBR) tool builds the line from one pulse response added up linearly, one pulse
for each 1. We take the pulse from the lane's own characterisation at the same corner, as the rising
edge after 00 followed one UI later by the falling edge after 01, and the neighbours enter the same
linear way. The pseudo-open-drain line is not linear, because its pull-up and pull-down differ, so a
rise after 10 is not the mirror of a fall after 01 and the SBR misses the patterns where that matters.
The MER model keeps all four edges.

The lane bench compares the schematic, the MER model and the SBR prediction on the deck's own bits,
neighbour sequences and sampling instants. The table gives each one's eye height after the DFE, the
two models' errors against the schematic, the worst single bit's error, and the pattern (three
previous bits and the bit) where the SBR departs most.

.. begin departure, generated by python3 -m dilinkscan.datasheet

Generated by ``python3 -m dilinkscan.datasheet`` from the lane bench of .ci/run on a clean clone of
commit 05c9f5c.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - eye height after the DFE, schematic (mV)
     - 185.2
     - 159.9
     - 192.6
   * - eye height, MER model (mV)
     - 185.2
     - 161.7
     - 191.7
   * - eye height, single-bit response (mV)
     - 189.7
     - 165.8
     - 192.9
   * - eye height error, MER model (%)
     - 0.00887
     - 1.11
     - 0.432
   * - eye height error, single-bit response (%)
     - 2.45
     - 3.68
     - 0.182
   * - worst bit's error, MER model (mV)
     - 3.60
     - 3.70
     - 3.91
   * - worst bit's error, single-bit response (mV)
     - 11.0
     - 9.90
     - 20.4
   * - pattern where the single-bit response departs most
     - ``110->1``
     - ``111->1``
     - ``111->1``

.. end departure

.. image:: sbr_departure_tt.png
   :alt: Sampled v(inp) of the schematic, the MER model and the SBR prediction around the worst SBR bit at tt

In the run above the MER model stays within 3.6 mV of the schematic on every bit and within 0.33 %
on the eye, while the SBR prediction is off by up to 10.5 mV at tt and ss and 21.8 mV at ff, on a 1
that follows a run of ones or a 1 after 010. At ss it puts the eye 4.3 % too open. The SBR error is
systematic, not noise: the rise after 10 leads the rise after 00 that the pulse carries, and over a
long run of ones the pulses do not add up to the level where the line settles.

The plot shows 30 bits around the bit where the SBR departs most at tt, with the two models' errors
below. The lane bench writes the same plot at ss and ff (doc/sbr_departure_ss.png and
doc/sbr_departure_ff.png).

Energy by block
---------------

Each block of the transistor lane draws its VDD and VDDQ current through its own 0 V meter in the
lane deck, so the blocks add up to the rails' figure of the results table. The energy is taken over
the lane's 127 compared bits and divided by them. The driver's and the termination's share is mostly
the static current of a 0 on the line, which bus inversion lowers for the byte (see above). The
clocking block holds the whole WCK path with its two 60 Ω terminations, which a byte of eight DQ
shares in an interface, so here one bit carries all of it. The mux tree's clocks come from bench
sources, so the serialiser's figure holds only the tree's own switching, and the bench drivers of
the neighbours are not counted either.

.. begin energy, generated by python3 -m dilinkscan.datasheet

Generated by ``python3 -m dilinkscan.datasheet`` from the lane bench of .ci/run on a clean clone of
commit 05c9f5c.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss
     - ff
   * - serialiser, the mux tree (pJ/bit)
     - 0.00191
     - 0.00163
     - 0.00234
   * - driver, pre-driver and legs (pJ/bit)
     - 0.0414
     - 0.0371
     - 0.0468
   * - termination (pJ/bit)
     - 0.154
     - 0.135
     - 0.170
   * - receiver, slicers, DACs and dfe_select (pJ/bit)
     - 0.00477
     - 0.00419
     - 0.00595
   * - clocking, WCK terminations, receiver, delay line and buffer (pJ/bit)
     - 0.411
     - 0.341
     - 0.525
   * - the IP's rails together (pJ/bit)
     - 0.612
     - 0.520
     - 0.750

.. end energy

Routed logic
------------

dq_logic goes through the kit's stock OpenROAD flow in one run of the flow bench (``python3 -m
dilinkscan.flow``), from synthesis to the finished layout, and is timed at the kit's slow and fast
corners with a 5 % derate. The slack is the worse of setup and hold at each corner. The SDC in flow/
clocks clk_word, clk_ser and rx_clk, the receive FIFO's write clock from the WCK side. rx_clk is
asynchronous to clk_word, and the FIFO's paths into clk_ser are held to one rx_clk period of data
path (doc/flow.rst). The flow bench counts the timing endpoints that no clock
reaches, which must be none. The power is the flow's own vectorless estimate.

.. begin flow, generated by python3 -m dilinkscan.datasheet

Generated by ``python3 -m dilinkscan.datasheet`` from the flow bench of .ci/run on a clean clone of
commit 05c9f5c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Name
     - Value
     - Limit
   * - worst slack at the slow corner (ns)
     - ``flow.slack_slow_ns``
     - 0.0130
     - at least 0 ns
   * - worst slack at the fast corner (ns)
     - ``flow.slack_fast_ns``
     - 0.0262
     - at least 0 ns
   * - violations after detailed routing
     - ``flow.route_violations``
     - 0
     - at most 0 violations
   * - unconstrained endpoints
     - ``flow.unconstrained_endpoints``
     - 0
     - —
   * - standard cells
     - ``flow.cells``
     - 20587
     - —
   * - cell area (µm²)
     - ``flow.area_um2``
     - 2801
     - —
   * - power at the slow corner (mW)
     - ``flow.power_slow_mw``
     - 9.81
     - —
   * - power at the fast corner (mW)
     - ``flow.power_fast_mw``
     - 15.8
     - —
   * - flow wall time (s)
     - ``flow.wall_s``
     - 1236
     - —

.. end flow

.. image:: dq_logic_layout.png
   :alt: dq_logic after routing in the kit's stock OpenROAD flow

PAM3 mode
---------

The PAM3 mode runs the same slice at 16 GBd with three levels, so the lane carries 24 Gb/s on the
same WCK, channel, pads, slicers and clocks. Every three bits go out as two ternary symbols (3b2s),
and the pair low-low is never sent. The driver's four groups form a 2-tap transmit FFE, the post tap
taking weight/32 of every leg's calibrated units, and each tap splits its units between its a and b
groups by the mid share. The pam3 bench holds weight 8 (α = 1/4) and share 16 at every corner. The
receiver keeps its four slicers with the DFE off: e+ and o+ slice the upper eye (high against mid)
and e− and o− the lower one (mid against low). The PAM3 mode note gives the coding, the FFE, the
model and the training, the PAM3 driver note the groups, and the PAM3 receiver select and
serialisers note the transmitter's four mux trees and dfe_select's PAM3 mode.

Ports and registers
~~~~~~~~~~~~~~~~~~~

In PAM3 the analog slice differs from NRZ in these ports. The driver's zpd and zpu (Ports, above)
are the same 16-bit codes in both modes, and in PAM3 the post groups carry weight/32 of each leg.

.. list-table::
   :header-rows: 1
   :widths: 24 7 9 16 44

   * - Port
     - Dir
     - Width
     - Block
     - Meaning
   * - da, db, dpa, dpb [7:0]
     - in
     - 4 × 8
     - tx_pam3
     - tx_data bytes a, b, a_post and b_post at 2 GHz, one mux tree each, d0 first
   * - qa, qb, qpa, qpb
     - in
     - 4
     - driver
     - 16 Gb/s streams of the main a, main b, post a and post b groups
   * - m1, m0
     - in
     - 2
     - dfe_select
     - 11 in PAM3, which passes all four decisions
   * - d_even, d_odd
     - out
     - 2
     - dfe_select
     - upper decisions (e+ and o+)
   * - d_even_lower, d_odd_lower
     - out
     - 2
     - dfe_select
     - lower decisions (e− and o−), held in NRZ

dq_logic selects the mode and the FFE through these registers. The logic document gives every
field and the training sequence.

.. list-table::
   :header-rows: 1
   :widths: 10 18 8 64

   * - Address
     - Register
     - Access
     - Fields
   * - 0x120
     - PAM3_CTRL
     - rw
     - [0] mode (0 NRZ, 1 PAM3), [1] FFE training, [12:8] FFE weight in 32nds, [21:16] mid share
       in 32nds, reset 0x0010_0000
   * - 0x124
     - INVALID_PAIRS
     - ro
     - [15:0] received low-low pairs while PRBS_CTRL.check_en is set, saturating
   * - 0x128
     - PAM3_STATUS
     - ro
     - [0] 3b2s on the transmitter, [1] pair phase, [2] zpd clipped, [3] zpu clipped
   * - 0x12C
     - ZQ_LEGS
     - ro
     - leg codes on the outputs, [15:0] zpd and [31:16] zpu
   * - 0x130
     - FFE_APPLIED
     - ro
     - weight [12:8] and share [21:16] that the leg split applies

Levels and thresholds
~~~~~~~~~~~~~~~~~~~~~

A long run of high still leaves the post tap's quarter of the units pulling down, and a long run of
low a quarter pulling up, so the three levels sit inside the NRZ swing. The table gives the levels
at the pad from the pam3driver bench (long runs at weight 8 into 60 Ω to VDDQ, at the best share of
its scan) and the codes that dq_logic trained in the pam3 bench. The level mismatch (RLM) is
2 min(high − mid, mid − low) / (high − low).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ZQ units up and down, slew setting
     - 24, 25, 1
     - 30, 30, 3
     - 19, 20, 0
   * - best mid share (64ths)
     - 32
     - 33
     - 31
   * - high, mid and low at the pad (mV)
     - 579.8, 467.8, 356.9
     - 533.5, 433.3, 330.4
     - 615.7, 516.6, 410.6
   * - RLM at the best share
     - 0.995
     - 0.986
     - 0.966
   * - RLM at share 32, which the pam3 bench holds
     - 0.995
     - 0.945
     - 0.872
   * - dly_code trained
     - 50
     - 12
     - 38
   * - thr_code trained (e+, e−, o+, o−)
     - 42, 18, 40, 21
     - 43, 18, 38, 21
     - 43, 19, 39, 21

The levels come from the pam3driver runs of the CI run of 62edf54 and the trained codes from the
pam3 runs of the results below. The mid share is one register in 64ths that gives each leg its own
share in 32nds. An even share gives both legs half of it, and an odd share 2k+1 gives the pull-down
k+1 and the pull-up k−1, because a pull-down unit moves the mid about three times as far as a
pull-up unit. The mid is therefore not monotonic in the share everywhere (at tt share 33 reads
4.5 mV below share 32), which the bench's scan takes in its stride.

PAM3 results
~~~~~~~~~~~~

The results table above holds the PAM3 rows of the CI run of commit 62edf54 (.ci/run on a clean
clone), which ran the pam3 bench at tt, ss and ff, and the table below gives every PAM3 row of the
specification and of the project from that run, with its status. The pam3driver, muxpam3 and dfe
rows come from the same run.

The pam3 bench compares 381 bits (254 symbols of three periods of PRBS7) a corner through the
transistors, with both neighbours sending their own PAM3. That is a short noiseless run, so it
shows that the lane works and proves no error rate. The eye width, estimated height and crosstalk
penalty are the PAM3 model's estimates at 1e-12 over 2^19 symbols a line, with 3 mV rms of input
noise and 1 ps rms of WCK jitter. A status of open means that the row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 24 14 9 9 9 17 18

   * - Row (figure)
     - Source
     - tt
     - ss
     - ff
     - Limit
     - Status
   * - pam3_typical (``pam3.bit_errors``)
     - schematic
     - 0
     - (0)
     - (0)
     - at most 0 bits at tt
     - met
   * - pam3_corners (``pam3.bit_errors``)
     - schematic
     - 0
     - 0
     - 0
     - at most 0 bits
     - met
   * - pam3_bits (``pam3.bits_compared``)
     - schematic
     - 381
     - 381
     - 381
     - at least 381 bits
     - met
   * - pam3_eye_height_slow (``pam3.eye_height_mv``)
     - schematic, worse eye and phase
     - (66.4)
     - 45.6
     - (71.7)
     - at least 30 mV at ss
     - met
   * - pam3_energy_typical (``pam3.energy_pj_per_bit``)
     - schematic
     - 0.438
     - (0.362)
     - (0.501)
     - at most 0.5 pJ/bit at tt
     - met
   * - pam3_model_agreement (``pam3.model_error_pct``)
     - PAM3 model against schematic
     - 0.80
     - 6.80
     - 0.18
     - at most 20 %
     - met
   * - pam3_eye_width (``pam3.eye_width_ui``)
     - PAM3 model estimate at 1e-12
     - 0.210
     - 0 (closed)
     - 0.268
     - at least 0.15 UI
     - met at tt and ff, open at ss (missed)
   * - pam3_eye_width_stretch (``pam3.eye_width_ui``)
     - PAM3 model estimate at 1e-12
     - 0.210
     - 0 (closed)
     - 0.268
     - at least 0.25 UI (stretch)
     - met at ff alone (stretch)
   * - pam3_crosstalk_penalty (``pam3.crosstalk_penalty_mv``)
     - PAM3 model estimate at 1e-12
     - 9.15
     - 30.35
     - 2.01
     - at most 20 mV
     - met at tt and ff, open at ss (missed)
   * - dac_end_pam3 (``pam3.dac_end_codes``)
     - reference rule on the PAM3 model
     - 12
     - 14
     - 13
     - at least 2 codes (project)
     - met
   * - pam3_decision_margin (``pam3.decision_margin_mv``)
     - schematic
     - 32.4
     - 19.0
     - 31.7
     - at least 22 mV (project)
     - met at tt and ff, open at ss (missed)
   * - pam3_training_ready (``pam3.training_ready``)
     - RTL around the PAM3 model
     - 1
     - 1
     - 1
     - at least 1 (project)
     - met
   * - pam3_clock_instant (``pam3.clock_instant_error_ps``)
     - schematic against model
     - 0.224
     - 0.153
     - 0.172
     - at most 2 ps (project)
     - met
   * - mux_pam3_skew (``muxpam3.skew_ps``)
     - schematic
     - 0.782
     - 1.50
     - 0.495
     - at most 2 ps (project)
     - met
   * - mux_pam3_errors (``muxpam3.errors``)
     - schematic
     - 0
     - 0
     - 0
     - at most 0 bits (project)
     - met
   * - mux_pam3_dcd_qa (``muxpam3.dcd_qa_ps``)
     - schematic
     - 0.002
     - 0.070
     - 0.042
     - at most 1 ps (project)
     - met
   * - mux_pam3_dcd_qb (``muxpam3.dcd_qb_ps``)
     - schematic
     - 0.014
     - 0.133
     - 0.029
     - at most 1 ps (project)
     - met
   * - mux_pam3_dcd_qpa (``muxpam3.dcd_qpa_ps``)
     - schematic
     - 0.010
     - 0.140
     - 0.013
     - at most 1 ps (project)
     - met
   * - mux_pam3_dcd_qpb (``muxpam3.dcd_qpb_ps``)
     - schematic
     - 0.006
     - 0.107
     - 0.010
     - at most 1 ps (project)
     - met
   * - driver_pam3_rlm (``pam3driver.rlm``)
     - schematic
     - 0.995
     - 0.986
     - 0.966
     - at least 0.95
     - met
   * - driver_pam3_mid_impedance_min and _max (``pam3driver.mid_impedance_ohm``)
     - schematic
     - 50.7
     - 54.7
     - 58.2
     - 40 to 60 ohm (project)
     - met
   * - driver_pam3_share_room (``pam3driver.share_room_steps``)
     - schematic
     - 4
     - 5
     - 3
     - at least 1 step (project)
     - met
   * - dfe_pam3_errors (``dfe.pam3_errors``)
     - schematic
     - 0
     - 0
     - 0
     - at most 0 bits (project)
     - met

A value in parentheses is printed at a corner where its row is not held. Three figures of this
run hold no row: the noiseless model's eye on the lane's own symbols (65.8, 42.5 and 71.6 mV at
tt, ss and ff), the estimated eye height at 1e-12 (18.6, −21.25 and 24.9 mV) and the received
low-low pairs (0 at every corner).

At ss the estimated eye is closed at 1e-12. With the neighbours quiet its sampled eye is 45.5 mV
high, against 26.5 mV with them switching, so the neighbours take about 19 mV before any tail is
fitted, where at tt they take 5.5 mV. The 254 symbols of the ss lane gave a transistor eye of
45.6 mV, which the model matched within 6.8 %, so the estimate's longer sequence is what finds the
worse crosstalk. The bench's neighbours are 40 Ω sources whose edges keep their bench times at
every corner, while the victim's slower ss driver moves its sampling instant to within a few
picoseconds of the phase where their far-end bursts add up most. Moved over one UI in the model, the
neighbours cost 1.9 to 30.4 mV (``python3 -m dilinkscan.pam3crosstalk`` on the ss record of 5e93f29),
and even half a UI away the ss eye keeps no width at 1e-12, since with them quiet it is only 8 to
17 mV high. The decision margin at ss misses 22 mV because the pam3 bench holds the mid share at
32/64, where the driver's RLM is 0.945. Three attempts (trained codes, FFE weight, share 17/32 on an
ss edge deck) left all three rows missed. They stay open in signoff/pending, and the attempts are
in doc/design_failures.rst (PAM3 eye closed at ss).

Wire loads doubled
~~~~~~~~~~~~~~~~~~

The pam3 bench ran at tt with the delay line's wire loads as estimated (on commit 7a3c10b, whose
bench adds only the eye plot to that of 14b735f) and doubled (on 5e93f29), and the Wire loads
doubled document holds each PAM3 row there at both values and names the runs. Every binding
row holds at wire 2. With the heavier line dq_logic trains at delay
code 41 instead of 50, with thresholds 42, 17, 39 and 20. The transistor lane hardly moves: its eye
goes from 66.4 to 67.3 mV, the decision margin from 32.4 to 29.3 mV (row 22 mV), the model's
error from 0.80 to 1.58 % and the energy stays at 0.438 pJ/bit. The estimate at 1e-12 moves most.
The eye width falls from 0.210 to 0.180 UI (row 0.15 UI), the estimated height from 18.6 to
12.0 mV, and the crosstalk penalty rises from 9.2 to 11.9 mV (row 20 mV). At ss and ff the pam3
bench was not run with doubled wire loads, which stands in signoff/pending as wire2_pam3. The
muxpam3, pam3driver and dfe benches hold no net that carries wire, so one run a corner stands for
both values.

Energy by block, NRZ and PAM3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pam3 lane deck meters its blocks as the NRZ lane deck does and divides by the decoded bits,
so every column is energy a bit. The NRZ figures are those of the CI run of d2aab93, with the
eight-segment driver, and the PAM3 ones come from the pam3 bench in the CI run of 14b735f at tt and
in the run of 5e93f29 at ff. The CI run of 62edf54, whose figures the energy table above holds,
printed 0.612 pJ/bit for the whole NRZ lane at tt with the four-group driver, against 0.610 in
d2aab93, and for the PAM3 lane 0.438, 0.362 and 0.501 pJ/bit at tt, ss and ff. At ss it splits
into serialiser 0.0055, driver 0.047, termination 0.089, receiver 0.0033 and clocking 0.216 pJ/bit.

.. list-table::
   :header-rows: 1

   * - Block (pJ/bit)
     - NRZ, tt
     - PAM3, tt
     - NRZ, ff
     - PAM3, ff
   * - serialiser, the mux tree (four trees in PAM3)
     - 0.00174
     - 0.006
     - 0.00211
     - 0.00799
   * - driver, pre-driver and legs
     - 0.0400
     - 0.052
     - 0.0451
     - 0.0567
   * - termination
     - 0.153
     - 0.100
     - 0.170
     - 0.108
   * - receiver, slicers, DACs and dfe_select
     - 0.00479
     - 0.004
     - 0.00596
     - 0.00462
   * - clocking, WCK terminations, receiver, delay line and buffer
     - 0.410
     - 0.277
     - 0.525
     - 0.323
   * - the IP's rails together
     - 0.610
     - 0.438
     - 0.748
     - 0.501

A PAM3 bit costs 28 % less than an NRZ bit at tt. Both modes run the same UI, and a PAM3 UI
carries 1.5 bits. Per UI the clocking draws what it draws in NRZ (0.416 against 0.410 pJ), and so
does the termination (0.150 against 0.153 pJ), so both fall by a third a bit. The serialiser and
the driver cost more, because four mux trees and four driver groups switch independently where the
NRZ lane has one tree.

Eyes and bathtub
~~~~~~~~~~~~~~~~

.. image:: pam3_eye_tt.png
   :alt: The PAM3 lane's eye at tt

.. image:: pam3_eye_ss.png
   :alt: The PAM3 lane's eye at ss

.. image:: pam3_eye_ff.png
   :alt: The PAM3 lane's eye at ff

Each eye is v(inp) of the pam3 lane deck, folded on each sampling instant of a phase at the mean
sampling delay of its two slicers and coloured by the symbol decided (blue low, green mid, red
high), with the four effective thresholds dashed. The pam3 bench wrote them as pam3_eye.png at tt,
ss and ff in the CI run of 62edf54, and ``make datasheet`` copied them here.

.. image:: pam3_bench_bathtub_tt.png
   :alt: The PAM3 model's bathtubs at tt, on the transistor edges of the pam3 bench

.. image:: pam3_bench_bathtub_ss.png
   :alt: The PAM3 model's bathtubs at ss, on the transistor edges of the pam3 bench

.. image:: pam3_bench_bathtub_ff.png
   :alt: The PAM3 model's bathtubs at ff, on the transistor edges of the pam3 bench

The bathtubs are the PAM3 model's estimated error ratio of each slicer against its sampling
instant at its trained threshold, with the noise and jitter above, on each corner's own transistor
edges (pam3_bathtub.png of the same CI run). At ss no instant reaches 1e-12, which is the closed eye
of the pending row pam3_eye_width. The fixture's bathtub of the PAM3 note (pam3_bathtub_tt.png,
``python3 -m dilinkscan.pam3eye tests/cases/pam3_plant_tt.json --plot doc/pam3_bathtub_tt.png`` at
commit 9411e1e) is on the tt fixture's synthetic edges, a linear FFE on the NRZ rise.

Plots
-----

.. image:: channel_loss.png
   :alt: Insertion loss and far-end crosstalk of the channel model

The channel's insertion loss and far-end crosstalk from each neighbour, between 50 Ω ports with the
pads left out (``make channel``). The generator writes the same RLGC ladder as the SPICE netlist
that the decks use and, for these curves, cascades its sections as scikit-rf networks;
``make touchstone`` writes the six-port S-parameters from 10 MHz to 40 GHz into build/channel/. The
channel's tests hold the loss and crosstalk at 8 GHz, a closed-form check of the cascade and the
pulse against the inverse FFT of the S-parameters.

.. image:: lane_eye_tt.png
   :alt: The lane's eye at tt

.. image:: lane_eye_ss.png
   :alt: The lane's eye at ss

.. image:: lane_eye_ff.png
   :alt: The lane's eye at ff

The eyes are v(inp) of the lane's transistor deck at tt, ss and ff, folded on each bit's own sampling
instant, with the four effective thresholds (the DAC's reference plus the slicer's own offset)
dashed.

.. image:: bathtub_tt.png
   :alt: The model's bathtub at tt

The bathtub is the model's estimate of each slicer's error ratio at tt against the sampling instant,
for the line with the narrowest eye, with inversion on and the noise and jitter above.

.. image:: margin_map_tt.png
   :alt: dq_logic's margin map at tt, read through the registers

The margin map is what dq_logic's margin scan stores after training at tt, read through the
registers, for each of the four slicers. A cell counts the slicer's own errors at threshold code 4t
and delay code 8d, saturating at 15, and the plus marks the trained codes. The maps at ss and ff are
doc/margin_map_ss.png and doc/margin_map_ff.png.

.. image:: training_trace_tt.png
   :alt: dq_logic's training at tt, codes and errors against time

The training trace follows dq_logic through its steps at tt: the ZQ search, PRBS lock, threshold
training, delay centring, threshold retraining and the final check, with the codes and the errors of
every scan point. The traces at ss and ff are doc/training_trace_ss.png and
doc/training_trace_ff.png. The map and the trace run dq_logic on the plant fixtures in tests/cases/,
not on the run of the tables.

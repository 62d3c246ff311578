# dilinkscan

dilinkscan is one DQ bit of a GDDR6-style graphics memory interface at 16 Gb/s on the ASAP7 predictive
kit. It contains a transistor-level transmitter and a half-rate receiver whose one-tap DFE is
loop-unrolled, a forwarded 8 GHz WCK path, the SystemVerilog logic (dq_logic) that serialises the
words and trains the receiver, and a multiple-edge-response (MER) model of the link built from ngspice
runs of those transistors. The circuits are hand-written SPICE for ngspice 45, the logic runs in
Verilator and Icarus under cocotb, and the model, benches and measurements are Python. It is a
pre-layout design: nothing analog is drawn on ASAP7, and every figure below comes from the schematic,
from the model or from the RTL.

```
 16 bits @ 1 GHz    8 bits @ 2 GHz         16 Gb/s        coupled RLGC channel           60 ohm to VDDQ
 dq_logic ──► ser16to8 ──► mux tree ──► driver ──► pad ═══ pkg + 30 mm + pkg ═══ pad ──┬── slicer e+ ─┐
  (RTL)         (RTL)      8:4 4:2 2:1  40 ohm PD  200 fF  neighbours: bench drivers   │   slicer e- ─┤ dfe_select ──► d_even
    ▲                      2/4/8 GHz    60 ohm PU          (PRBS9, PRBS11)              │   slicer o+ ─┤ (loop-unrolled,
    │ thr_code x4, dly_code, dfe_mode                                                  │   slicer o- ─┘  1 tap)    ──► d_odd
    │                                                                                  │     ▲ ref from threshold_dac x4
    └─ trained on the MER model     WCK_t/c 8 GHz ═══ channel copies ═══ pads ──► wck_receiver ──► delay_line ──► clock_buffer ──► clk_e, clk_o
                                                                                                 (dly_code)
```

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit d3eca00, which ends in
`signoff run signoff/dilinkscan.toml` (later commits changed documents only). The prefix of each
figure names its bench in that run. The lane carries 127 compared bits of PRBS7 at each corner with
both neighbours switching, with the codes that dq_logic found on the model, ZQ codes included. That
is a short noiseless run, so it shows that the lane works but proves no error rate. The model's
figures at 1e-12 are estimates from 2^18 UI of nine lines, with 3 mV rms of input noise and 1 ps rms
of WCK jitter. The driver, termination and slicer rows are the worst of 8 mismatch seeds. A dash
marks a figure that the run does not make.

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| lane.bit_errors (bits) | schematic | 0 | 0 | 0 | max 0 (tt, every corner) |
| lane.bits_compared (bits) | schematic | 127 | 127 | 127 | min 127 |
| lane.eye_height_mv (mV) | schematic | 187.5 | 159.7 | 201.0 | min 60 at ss |
| lane.decision_margin_mv (mV) | schematic | 92.6 | 77.7 | 94.7 | min 22 (project) |
| lane.energy_pj_per_bit (pJ/bit) | schematic | 0.609 | 0.517 | 0.748 | max 1.0 at tt |
| lane.model_eye_height_mv (mV) | model, noiseless | 187.4 | 161.5 | 201.7 |  |
| lane.model_error_pct (%) | model against schematic | 0.03 | 1.17 | 0.32 | max 20 |
| lane.training_ready | RTL on the model | 1 | 1 | 1 | min 1 (project) |
| lane.clock_instant_error_ps (ps) | schematic against model | 0.29 | 0.28 | 0.21 | max 2 (project) |
| model.eye_width_ui (UI) | model estimate at 1e-12 | 0.540 | 0.497 | 0.542 | min 0.25, stretch 0.35 |
| model.eye_height_mv (mV) | model estimate at 1e-12 | 115.0 | 88.9 | 117.2 |  |
| model.crosstalk_penalty_mv (mV) | model estimate at 1e-12 | 1.9 | 8.4 | 7.4 | max 40 |
| model.eye_width_dbi_off_ui (UI) | model estimate at 1e-12 | 0.530 | 0.493 | 0.533 |  |
| model.eye_height_dbi_off_mv (mV) | model estimate at 1e-12 | 117.0 | 86.9 | 116.3 |  |
| model.crosstalk_penalty_dbi_off_mv (mV) | model estimate at 1e-12 | 1.9 | 9.5 | 7.2 |  |
| model.bits_simulated (bits) | model | 4455479 | 4455479 | 4455479 |  |
| logic.failures (cases) | RTL | 0 | — | — | max 0 |
| logic.cases_run (cases) | RTL | 36 | — | — | min 3 |
| logic.reset_unknown_bits (bits) | RTL in Icarus | 0 | — | — | max 0 |
| zq.rpd_min_ohm / rpd_max_ohm (ohm) | schematic, ZQ codes | 37.4 / 40.6 | 37.7 / 42.1 | 37.3 / 41.7 | 36 to 44 |
| zq.rpu_min_ohm / rpu_max_ohm (ohm) | schematic, ZQ codes | 58.6 / 61.6 | 57.9 / 63.7 | 58.1 / 63.4 | 54 to 66 |
| zq.rtt_min_ohm / rtt_max_ohm (ohm) | schematic, ZQ codes | 58.6 / 61.2 | 57.9 / 62.1 | 58.5 / 60.9 | 54 to 66 |
| zq.rise_min_ps / rise_max_ps (ps) | schematic, ZQ codes and slew | 18.9 / 18.9 | 18.9 / 18.9 | 20.2 / 20.6 | 15 to 25 |
| zq.fall_min_ps / fall_max_ps (ps) | schematic, ZQ codes and slew | 18.4 / 18.4 | 21.5 / 21.5 | 17.9 / 18.2 | 15 to 25 |
| zq.forced_reads (reads) | schematic | 0 | 0 | 0 | max 0 (project) |
| slicer.residual_offset_mv (mV) | schematic | 4.91 | 3.15 | 3.30 | max 8 |
| slicer.reference_motion_mv (mV) | schematic | 0.59 | 0.34 | 1.03 | max 2 (project) |
| wck.step_ps (ps), wire 1 / 2 | schematic | — | 2.79 / 2.54 | — | max 4 at ss |
| wck.range_ps (ps), wire 1 / 2 | schematic | 191 / 176 | 315 / 290 | 116 / 107 | min 69 |
| wck.min_step_ps (ps), wire 1 / 2 | schematic | 1.23 / 1.18 | 2.02 / 1.90 | 0.69 / 0.63 | above 0 (project) |
| wck.dcd_ps (ps), wire 1 / 2 | schematic | 0.53 / 0.47 | 0.58 / 0.57 | 0.68 / 0.42 | max 1 (project) |
| wckrx.swing_v (V), rscale 0.85 / 1.15 | schematic | 0.360 / 0.390 | 0.308 / 0.341 | 0.385 / 0.417 | min 0.3 (project) |
| wckrx.dcd_ps (ps), rscale 0.85 / 1.15 | schematic | 0.16 / 0.08 | 0.13 / 0.12 | 0.10 / 0.05 | max 2 (project) |
| dfe.loop_ps (ps) | schematic | 23.4 | 31.5 | 18.9 | max 50 (project) |
| dfe.errors, dfe.mode_errors (bits) | schematic | 0 | 0 | 0 | max 0 |
| muxtree.errors (bits) | schematic | 0 | 0 | 0 | max 0 |
| muxtree.dcd_ps (ps) | schematic | 0.01 | 0.06 | 0.01 | max 1 |
| strongarm.resolve_ps (ps) | schematic | 9.9 | 13.2 | 8.0 | max 25 |
| strongarm.kickback_mv (mV) | schematic | 0.37 | 0.29 | 0.52 | max 5 |
| dac.settle_ns (ns) | schematic | 4.84 | 6.37 | 3.53 | max 20 |
| dac.current_ua (uA) | schematic | 6.3 | 5.2 | 7.8 | max 50 |
| clkbuf.skew_ps (ps) | schematic | 0.64 | 1.05 | 0.47 | max 2 (project) |

The wck rows run at both wire values in CI. Every other row with the delay line's wire loads
doubled is in doc/wire2.rst, from `make wire2`, and every row holds at wire 2 at every corner. The
model's eye width moves by 0.2 % or less and the lane's decision margin by up to 3.3 %. The small
figures move more, because the logic trains again at wire 2: the crosstalk penalty reads 2.1, 4.9
and 9.4 mV at tt, ss and ff (limit 40) and the clock instant error 0.05 to 0.40 ps (limit 2). The
crossings are in doc/crossings.rst.

dq_logic's ZQ step found pull-up 24, termination 96 and pull-down 25 units with slew setting 1 at
tt, 30, 121 and 30 with setting 3 at ss, and 19, 79 and 20 with setting 0 at ff, the same codes as
the reference rule on the characterised ZQ tables. Training then found delay 43 and thresholds 46,
24, 43, 27 (e+, e−, o+, o−) at tt after 1,500,752 UI, delay 33 and 48, 25, 45, 28 at ss, and delay
96 and 46, 25, 43, 27 at ff. The e+ slicer trips 41 to 45 mV low, and at tt and ss its open range
reaches code 63, the top of the DAC (read from the reference rule's scan on the fixtures; ff was not
read), so its trained code sits below the middle of its eye there.

Every row of the specification that is built is met at the locked corners. signoff/pending holds
the logic's flow rows and the layout fault, which are not built, and the crossings' misses: the
pull-down at ss with the passives at 0.85, the pull-up near VDDQ and the WCK receiver's swing at ff
with 105 °C and 0.665 V, and the decks that signoff would not run at the passive crossings.

### CPU time

One thread a simulation. The lane and model benches run their characterisation decks side by side.

| bench, a corner | tt | ss | ff | budget |
|---|---|---|---|---|
| characterisation (ZQ tables 18 to 21 s, edges 106 to 109 s, slicers, DAC, WCK pin and sweep), ngspice | 217 s | 212 s | 209 s | 10 CPU-min |
| lane, every child process (characterisation, training in Verilator, transistor deck) | 466 s | 449 s | 469 s | 30 CPU-min |
| of which the transistor lane deck | 244 s | 227 s | 250 s | |
| model, whole bench | 232 s | 227 s | 225 s | 15 CPU-min |
| zq, whole bench | 165 s | 167 s | 172 s | 3 CPU-min |
| slicer, ngspice (35 transients) | 93 s | 101 s | 86 s | 3 CPU-min |
| logic (no corners) | 71 s | | | 5 CPU-min |

The whole CI run, with the wck benches at both wire values (105 to 125 s of ngspice each), the block
benches and the three planted faults (the model fault reruns the model bench at every corner, 168
to 194 s each, the zq fault the zq bench, and the logic fault the logic bench, 38 s), took 1054 s
of wall time on 8 cores. The benches above, the wck runs and the faults add up to about 72 CPU-min,
and the block decks and unit tests come on top of that. The lane deck took 551 to 581 s and the
edge deck 189 to 196 s in the CI run before this one. The decks now carry the ZQ codes and 10 GΩ on
each node, and which of these, or the load on the machine, halved their CPU time was not looked into.

## Set-up

The project needs these tools on PATH: ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit
under `$PDK_ROOT/asap7`, Verilator 5 and Icarus Verilog (with -g2012) for the logic, Yosys with
read_slang for `make rtl`, Python 3.11 with the packages in requirements.txt (cocotb 2 among them),
and `signoff`, the machine's sign-off command. `signoff` judges every row of the specification. Only
a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means the items in
signoff/pending are still open.

```
python3 -m pip install -r requirements.txt
make lane      # the lane at typical: characterisation, training by dq_logic, transistor deck, figures
make logic     # dq_logic's closed-loop cases, its reset test and its planted slip
make test      # unit tests, then signoff run on each configuration in signoff/
```

Other targets: `make bench BENCH=model CORNER=ss` (one bench at one corner), `make wck` (the WCK delay
line at both wire values), `make rtl` (lint, an Icarus compile and a synthesis that must hold no
latch), `make fixtures` (reruns the lane at every corner and rewrites the plant fixtures in
tests/cases/), `make channel` (regenerates circuits/channel.sp and its plot), `make eye` and
`make bathtub` (copy the plots of the last lane and model runs at typical into doc/), `make crossings`
(every block bench at the four crossings, into doc/crossings.rst) and `make wire2` (every bench at
every corner with the delay line's wire loads as estimated and doubled, into doc/wire2.rst, about
40 minutes on 8 cores).

`signoff sim` keeps a bench's output in its command.log until the bench ends. The lane and model
benches print the start, end and CPU time of each deck there as it happens, so
`tail -f build/signoff/dilinkscan.sim.lane/spec/lane/tt/command.log` shows a run's progress.

## Layout

| folder | contents |
|---|---|
| circuits/ | one leaf block a file, the parent levels (mux_tree, driver, termination, zq) and the generated channel |
| benches/ | plain ngspice decks, one for each block, run by signoff at every corner; the driver and termination decks hold no row now (their rows come from the zq bench at the ZQ codes) and run only by hand, for example `signoff sim signoff/dilinkscan.toml driver --corner ss --at slew=3` |
| rtl/ | dq_logic, one SystemVerilog module a file |
| dilinkscan/ | the lane, model, logic, wck, zq and slicer command benches, the characterisation, the MER model and the plant, the training rule's reference, the channel generator, the measurements and the crossings and wire-2 sweeps |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of every measurement the project writes, the logic's cocotb cases in tests/logic/, planted slips in tests/faults/, and input files and plant fixtures in tests/cases/ |
| doc/ | the logic's ports and registers, the characterisation, ZQ calibration, the driver's slew settings, the slicer residual bench, the crossings, the wire-2 table, the design review, the design failures and the plots |

## The lane bench

The lane bench runs once a corner through `signoff`, which hands it the corner's model header and the
leaf cells. It first characterises the blocks at that corner with one edge deck, in which the victim
and both neighbours send independent sequences and the victim's four edges (MER of order 2, after
Hybrid Statistical and Time-Domain Simulation Methodology for High-speed Links, Section III.A) and
each neighbour's rise and fall are solved together by least squares. Smaller decks beside it give each
slicer's offset and sampling delay with the lane's own mismatch, the DAC map and its settling, and the
absolute sampling instant of every delay code with the delay line's settling. doc/characterisation.rst
describes the decks, the solve and how its edges compare with the separate decks that it replaced.

The characterisation starts with the ZQ loop: DC sweeps of the zq_calibration cell's replicas give
the plant's ZQ tables, and the reference rule on those tables gives the driver, termination and slew
codes that every later deck runs.

dq_logic then trains the lane in Verilator, around a plant built from that characterisation, from
reset until READY, ZQ step included. The bench stops unless the logic's ZQ codes equal those that
the characterisation ran with. The plant is the MER model of the victim with both neighbours: it serialises
tx_data as the mux tree does (bit 0 first), samples the line at the instants that the delay code
gives, with the loop-unrolled DFE, and applies each code change through the characterised settling.
The transistor deck then sends the tx_data words that dq_logic's own PRBS7 generator produced in
Verilator, with the codes that the logic found, starting from an operating point with the codes
applied. The Python search on the model that picked the codes of the first lane is printed beside
the logic's codes for comparison only.

The deck holds no ideal source, switch, delay or amplifier in or between the IP's blocks. The bench
feeds the mux tree's words and clocks from sources with 15 ps edges behind 100 Ω and 50 Ω, the
neighbours and WCK from 40 Ω drivers with 15 ps edges, and the codes as static logic levels. The
channel, the neighbours' 60 Ω terminations and the WCK line terminations are ideal resistors and
capacitors, as every resistor and capacitor here is.

![The lane's eye at typical](doc/lane_eye_tt.png)

The eye above is v(inp) of the lane deck at tt in the run of the results table, folded on each bit's
own sampling instant, with the four effective thresholds (DAC reference plus the slicer's own offset)
dashed. The lane bench writes it at every corner (lane_eye.png in its run folder), and `make eye`
copies the typical one. The bathtub further down comes from the model bench of the same run.

The four slicers carry fixed-seed delvtrand offsets of 12 mV sigma on every device, plus 25 mV more
on the input device of the even + slicer. In this model card a positive delvtrand lowers the
threshold, so that slicer trips about 25 mV low.

| figure | definition |
|---|---|
| lane.bit_errors, lane.bits_compared | d_even and d_odd, read 100 ps after their own clock edge, against the sent bits at the latency with the fewest errors within two bits of the one the edge response predicts |
| lane.eye_height_mv | min over the previous bit p of (lowest sample of a 1 after p) minus (highest sample of a 0 after p), at clk_e and clk_o crossing mid-supply plus the slicer's sampling delay |
| lane.decision_margin_mv | smallest (v(inp) − v(ref) − offset), signed by the sent bit, for the slicer that dfe_select used |
| lane.energy_pj_per_bit | energy from the IP's VDD and VDDQ sources over the compared bits, bench sources and neighbours excluded |
| lane.model_error_pct | the noiseless model's eye height on the deck's own bits, neighbour sequences and sampling instants, against the transistors' |
| lane.training_ready | 1 when dq_logic ended READY on the plant of the corner's own characterisation |
| lane.clock_instant_error_ps | worse of clk_e and clk_o: the deck's clock edges at the trained delay code against the model's instants for that code |

## The model bench

The model bench characterises at its corner as the lane does, trains the codes with the reference
rule (dilinkscan/training.py) on the plant, and superposes the edges bit by bit for a byte of nine
lines (8 DQ and DBI), each line coupled to its nearest neighbours through the characterised
neighbour edges, carrying independent PRBS through the DC bus-inversion encoder. It builds the
conditional histograms that the 1-tap DFE sees, extends the tails of those noiseless histograms by
the extreme-value fit of the same paper's Section III.C, and only then adds 3 mV rms of Gaussian
input noise and 1 ps rms of WCK jitter analytically. Every rate that it gives is an estimate under
that noise and jitter. The crosstalk penalty holds the victim's coded sequence and compares the eye
with its neighbours' lines quiet against switching. The same figures are printed with bus inversion
off.

![Bathtub at typical](doc/bathtub_tt.png)

## The logic

dq_logic serialises 16-bit words at 1 GHz into bytes for the mux tree, brings the received bytes
from the WCK side through a small FIFO into its own clocks, generates and checks PRBS7, PRBS15 and
PRBS31, holds the byte's DC bus inversion, and trains the lane through a bring-up sequencer: enable
and settle, ZQ calibration, PRBS lock, threshold training, delay centring, threshold retraining and a
final check, each with a time-out counted in scan points, ending in READY or in FAILED with a cause
code. doc/logic.rst gives the ports, the register map, the training rule and the cause codes.
dilinkscan/training.py is the same rule in Python, run on the plant's settled stream, and the logic
bench holds the RTL's codes to it.

The ZQ step calibrates the pull-up, termination, pull-down and slew replicas of the zq_calibration
cell in turn. Each replica's boundary is searched by bisection after both ends are tried, once with
the comparator's inputs straight and once swapped, and the two are averaged, which cancels the
comparator's offset to first order. The driver replicas count half units, so the nearer of two
bracketing driver codes is chosen. The logic counts units and encodes them as the driver's segments
weigh them, and maps the slew replica's count to the pre-driver setting through limits held in a
register. A register bit still bypasses the step and takes the codes from a register.

The logic bench (`logic`) runs 34 cocotb cases in Verilator around the plant on the committed
fixtures tests/cases/plant_{tt,ss,ff}.json, which `make fixtures` writes from the lane's
characterisation, and a reset test in Icarus that counts output bits that read X or Z. The cases
cover training at each corner, a calibration that can't succeed, 60 mV of offset on one slicer, the
starting phase swept over 1 UI in 8 steps, an eye edge between two coarse columns, the RTL against
the reference rule, a zero settle time, bus inversion on all 256 bytes, the error map read through
the registers, each step's time-out, all 128 delay codes with the clock-domain crossing at its worst
phase, and the line sequence against the Python PRBS. Six cases cover ZQ: the step against the
reference at tt, ss and ff, ±15 mV of comparator offset (no code moves by more than one unit), a
ZQ that can't converge (the 240 Ω resistor missing), and every unit count from 0 to 47 with its code
and a conductance that rises by exactly one unit a step. One more case applies the planted 8:16 slip
to a copy of rtl/ and must fail.

## Calibration and every corner

ZQ calibration (doc/zq.rst) measures scaled replicas of the driver's legs and of the termination
against the off-die 240 Ω precision resistor on the zq pin. The comparator is a slicer behind a
preamplifier, with an SR latch on its return-to-zero outputs and a slow clock from the logic. Each
reference tap sits where the calibrated leg's R(V) is centred on its target at ss. A fifth,
resistor-free replica gives a count that follows transistor speed alone, and the logic turns it into
the driver's pre-driver setting (doc/driver_slew.rst), so that the pad's edges stay within 15 to
25 ps at every corner. The zq bench calibrates 8 seeds of 12 mV sigma mismatch on every comparator
device by the logic's rule, then sweeps the driver and termination from 0.2 V to VDDQ and runs the
pad's edges with each seed's codes. The lane and the model run the codes that the rule finds on the
characterised tables of the ZQ loop, and the lane checks that dq_logic found the same.

The slicer bench (doc/slicer_residual.rst) trains 8 seeds of slicer and threshold DAC on
transistors, each with 12 mV sigma on every device and 25 mV imposed on the slicer, against a DC eye
by training.threshold_search, and measures each slicer's trip point with its trained code. It also
prints how far the DAC's output moves at the sampling edges while the decisions toggle.

Beyond the locked corners, `make crossings` runs every block bench at ss and 0 °C, at ff with 105 °C
and 0.665 V, and with the resistors and capacitors at 0.85 at ss and 1.15 at ff (doc/crossings.rst).
Nothing analog is drawn on ASAP7, so the delay line's wire loads doubled stand in for its layout:
`make wire2` runs every bench at every corner with the wire loads at 1 and 2 and writes how each row
moves (doc/wire2.rst). The wck rows run at both wire values in CI as well.

## Planted faults

| fault | patch | must fail |
|---|---|---|
| fault_logic | tests/faults/logic_deser_order.patch: the 8:16 stage packs the later byte first | logic_failures |
| fault_circuit_model | tests/faults/channel_mutual_capacitance.patch: the channel generator counts the section length twice in the mutual capacitance, so FEXT at 8 GHz rises from −34 to about −18 dB | eye_width |
| fault_circuit_zq | tests/faults/zq_comparator_polarity.patch: the comparator's outputs are crossed into the ZQ cell's SR latch on the unswapped path, so zq_cmp reads strong for a weak replica | zq_forced_reads |

## Parts not built yet

These parts of the specification are not built. Each stands in signoff/pending with its rows, and the
rules below are part of their description.

| part | what it holds | rules it must keep |
|---|---|---|
| flow | the logic through the kit's stock OpenROAD flow at the slow and fast corners with a 5 % derate | The write clock of the receive FIFO is constrained and declared asynchronous. |
| layout fault | a planted slip in the flow's floorplan, pins or constraints | It is a patch applied to a copy, which says in its first lines that it is a deliberate test bug. |

The crossings' misses stand in signoff/pending too, each with its figure and cause (doc/crossings.rst
and doc/design_failures.rst).

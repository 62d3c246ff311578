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

All figures below come from one run of `signoff run signoff/dilinkscan.toml`, as CI runs it, on
commit cc17a73 (the documents changed after it, no source did). The prefix of each figure names its
bench in that run. The lane carries 127 compared bits of PRBS7 at each corner with both neighbours
switching, with the codes that dq_logic found on the model. That is a short noiseless run, so it
shows that the lane works but proves no error rate. The model's figures at 1e-12 are estimates
from 2^18 UI of nine lines, with 3 mV rms of input noise and 1 ps rms of WCK jitter. The driver and
termination rows hold at tt only, because both run a register-held nominal code until ZQ
calibration exists, and a dash marks a figure that the run does not make.

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| lane.bit_errors (bits) | schematic | 0 | 0 | 0 | max 0 (tt, every corner) |
| lane.bits_compared (bits) | schematic | 127 | 127 | 127 | min 127 |
| lane.eye_height_mv (mV) | schematic | 184.5 | 141.1 | 204.4 | min 60 at ss |
| lane.decision_margin_mv (mV) | schematic | 89.6 | 67.5 | 95.8 | min 22 (project) |
| lane.energy_pj_per_bit (pJ/bit) | schematic | 0.604 | 0.490 | 0.774 | max 1.0 at tt |
| lane.model_eye_height_mv (mV) | model, noiseless | 188.2 | 144.1 | 204.3 |  |
| lane.model_error_pct (%) | model against schematic | 2.0 | 2.1 | 0.1 | max 20 |
| lane.training_ready | RTL on the model | 1 | 1 | 1 | min 1 (project) |
| lane.clock_instant_error_ps (ps) | schematic against model | 0.25 | 0.34 | 0.13 | max 2 (project) |
| model.eye_width_ui (UI) | model estimate at 1e-12 | 0.544 | 0.367 | 0.598 | min 0.25, stretch 0.35 |
| model.eye_height_mv (mV) | model estimate at 1e-12 | 115.9 | 56.0 | 123.2 |  |
| model.crosstalk_penalty_mv (mV) | model estimate at 1e-12 | 1.7 | 11.9 | 16.3 | max 40 |
| model.eye_width_dbi_off_ui (UI) | model estimate at 1e-12 | 0.533 | 0.355 | 0.589 |  |
| model.eye_height_dbi_off_mv (mV) | model estimate at 1e-12 | 117.2 | 49.0 | 118.9 |  |
| model.crosstalk_penalty_dbi_off_mv (mV) | model estimate at 1e-12 | 1.8 | 15.1 | 17.8 |  |
| model.bits_simulated (bits) | model | 4455479 | 4455479 | 4455479 |  |
| logic.failures (cases) | RTL | 0 | — | — | max 0 |
| logic.cases_run (cases) | RTL | 30 | — | — | min 3 |
| logic.reset_unknown_bits (bits) | RTL in Icarus | 0 | — | — | max 0 |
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
| driver.rpd_min_ohm / rpd_max_ohm (ohm) | schematic | 39.0 / 42.3 | — | — | 36 to 44 at tt |
| driver.rpu_min_ohm / rpu_max_ohm (ohm) | schematic | 58.8 / 61.6 | — | — | 54 to 66 at tt |
| driver.rise_ps (ps) | schematic | 17.3 | 20.8 | 16.1 | 15 to 25 |
| driver.fall_ps (ps) | schematic | 17.5 | 24.7 | 14.4 | 15 to 25 |
| termination.r_min_ohm / r_max_ohm (ohm) | schematic | 58.6 / 61.2 | — | — | 54 to 66 at tt |
| strongarm.resolve_ps (ps) | schematic | 9.9 | 13.2 | 8.0 | max 25 |
| strongarm.kickback_mv (mV) | schematic | 0.37 | 0.29 | 0.52 | max 5 |
| dac.settle_ns (ns) | schematic | 4.84 | 6.37 | 3.53 | max 20 |
| dac.current_ua (uA) | schematic | 6.3 | 5.2 | 7.8 | max 50 |
| clkbuf.skew_ps (ps) | schematic | 0.64 | 1.05 | 0.47 | max 2 (project) |

The codes that dq_logic found, with the training time, were delay 42 and thresholds 46, 25, 44, 28
(e+, e−, o+, o−) at tt after 1,403,504 UI of training, delay 34 and 49, 24, 46, 27 at ss, and delay
91 and 46, 26, 44, 28 at ff. The earlier Python search on the model picked a neighbouring eye, one UI
away, at ss and ff. Both are valid centres, and the lane runs the logic's codes. The e+ slicer, which
trips 41 to 45 mV low, trains with its open range reaching code 63, the top of the DAC, so its code
sits about one LSB below the middle of its eye at every corner.

One row is unmet: the driver's falling edge at ff is 14.4 ps, under the plan's 15 to 25 ps. It
stands in signoff/pending with its reason, with every row and part of the specification that is
not built yet (the slicer residual bench, the logic's flow, ZQ calibration and the rows with the
delay line's wire loads doubled).

### CPU time

One thread a simulation. The lane and model benches run their characterisation decks side by side.

| bench, a corner | tt | ss | ff | budget |
|---|---|---|---|---|
| characterisation (edge 189 to 196 s, slicers, DAC, WCK pin and sweep), ngspice | 418 s | 425 s | 415 s | 10 CPU-min |
| lane, every child process (characterisation, training in Verilator, transistor deck) | 1037 s | 1012 s | 1025 s | 30 CPU-min |
| of which the transistor lane deck | 581 s | 551 s | 571 s | |
| model, whole bench | 500 s | 520 s | 550 s | 15 CPU-min |
| logic (no corners) | 204 s | | | 5 CPU-min |

The whole CI run, with the wck benches at both wire values (269 to 371 s each), the block benches
and the two planted faults (the model fault reruns the model bench at every corner, 450 to 467 s
each, and the logic fault the logic bench, 118 s), took 1429 s of wall time on 8 cores. The command
benches and the faults printed 137 CPU-min between them, and the block decks and unit tests come on
top of that.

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
`make bathtub` (copy the plots of the last lane and model runs at typical into doc/).

`signoff sim` keeps a bench's output in its command.log until the bench ends. The lane and model
benches print the start, end and CPU time of each deck there as it happens, so
`tail -f build/signoff/dilinkscan.sim.lane/spec/lane/tt/command.log` shows a run's progress.

## Layout

| folder | contents |
|---|---|
| circuits/ | one leaf block a file, the parent levels (mux_tree, driver, termination) and the generated channel |
| benches/ | plain ngspice decks, one for each block, run by signoff at every corner |
| rtl/ | dq_logic, one SystemVerilog module a file |
| dilinkscan/ | the lane, model, logic and wck command benches, the characterisation, the MER model and the plant, the training rule's reference, the channel generator and the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of every measurement the project writes, the logic's cocotb cases in tests/logic/, planted slips in tests/faults/, and input files and plant fixtures in tests/cases/ |
| doc/ | the logic's ports and registers, the characterisation, the design review, the design failures and the plots |

## The lane bench

The lane bench runs once a corner through `signoff`, which hands it the corner's model header and the
leaf cells. It first characterises the blocks at that corner with one edge deck, in which the victim
and both neighbours send independent sequences and the victim's four edges (MER of order 2, after
Hybrid Statistical and Time-Domain Simulation Methodology for High-speed Links, Section III.A) and
each neighbour's rise and fall are solved together by least squares. Smaller decks beside it give each
slicer's offset and sampling delay with the lane's own mismatch, the DAC map and its settling, and the
absolute sampling instant of every delay code with the delay line's settling. doc/characterisation.rst
describes the decks, the solve and how its edges compare with the separate decks that it replaced.

dq_logic then trains the lane in Verilator, around a plant built from that characterisation, from
reset until READY. The plant is the MER model of the victim with both neighbours: it serialises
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
PRBS31, holds the byte's DC bus inversion, and trains the four thresholds and the delay code through
a bring-up sequencer: enable and settle, ZQ calibration (bypassed by a register bit until the ZQ block
exists), PRBS lock, threshold training, delay centring, threshold retraining and a final check, each
with a time-out counted in scan points, ending in READY or in FAILED with a cause code. The driver and
termination codes are held in a register for now. doc/logic.rst gives the ports, the register map,
the training rule and the cause codes. dilinkscan/training.py is the same rule in Python, run on the
plant's settled stream, and the logic bench holds the RTL's codes to it.

The logic bench (`logic`) runs 28 cocotb cases in Verilator around the plant on the committed
fixtures tests/cases/plant_{tt,ss,ff}.json, which `make fixtures` writes from the lane's
characterisation, and a reset test in Icarus that counts output bits that read X or Z. The cases
cover training at each corner, a calibration that can't succeed, 60 mV of offset on one slicer, the
starting phase swept over 1 UI in 8 steps, an eye edge between two coarse columns, the RTL against
the reference rule, a zero settle time, bus inversion on all 256 bytes, the error map read through
the registers, each step's time-out, all 128 delay codes with the clock-domain crossing at its worst
phase, and the line sequence against the Python PRBS. One more case applies the planted 8:16 slip
to a copy of rtl/ and must fail.

## Planted faults

| fault | patch | must fail |
|---|---|---|
| fault_logic | tests/faults/logic_deser_order.patch: the 8:16 stage packs the later byte first | logic_failures |
| fault_circuit_model | tests/faults/channel_mutual_capacitance.patch: the channel generator counts the section length twice in the mutual capacitance, so FEXT at 8 GHz rises from −34 to about −18 dB | eye_width |

## Parts not built yet

These parts of the specification are not built. Each stands in signoff/pending with its rows, and the
rules below are part of their description.

| part | what it holds | rules it must keep |
|---|---|---|
| zq_calibration | replica driver and termination legs against an off-die 240 Ω resistor, with a slicer cell as comparator, and the sequencer's ZQ step | The comparator's own offset is nulled before calibration, because 17 mV of input-pair offset alone is a 10 % impedance error against 240 Ω. Its bench runs with 12 mV of mismatch over fixed seeds. |
| slicer bench | slicer and DAC with 25 mV imposed offset and 12 mV mismatch over fixed seeds | It trains by the logic's own rule from dilinkscan/training.py. |
| flow | the logic through the kit's stock OpenROAD flow at the slow and fast corners with a 5 % derate | The write clock of the receive FIFO is constrained and declared asynchronous. |
| wire-doubled rows | every row with the delay line's wire loads doubled | Only the wck rows run at wire 2 so far. |
| faults | a second planted circuit slip (in the ZQ cell or the driver) and a layout slip in the flow | Each is a patch applied to a copy, which says in its first lines that it is a deliberate test bug. |

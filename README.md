# dilinkscan

dilinkscan is one DQ bit of a GDDR6-style graphics memory interface at 16 Gb/s on the ASAP7 predictive
kit. It contains a transistor-level transmitter and a half-rate receiver whose one-tap DFE is
loop-unrolled, a forwarded 8 GHz WCK path, and a multiple-edge-response (MER) model of the link
built from ngspice runs of those transistors. The circuits are hand-written SPICE for ngspice 45,
and the model, benches and measurements are Python. It is a pre-layout design: nothing analog is
drawn on ASAP7, and every figure below comes from the schematic or from the model.

```
 8 bits @ 2 GHz          16 Gb/s          coupled RLGC channel            60 ohm to VDDQ
 d[7:0] ──► mux tree ──► driver ──► pad ═══ pkg + 30 mm + pkg ═══ pad ──┬── slicer e+ ─┐
            8:4 4:2 2:1   40 ohm PD   200 fF  neighbours: bench drivers  │   slicer e- ─┤ dfe_select ──► d_even
            2/4/8 GHz     60 ohm PU          (PRBS9, PRBS11)             │   slicer o+ ─┤ (loop-unrolled,
                                                                        │   slicer o- ─┘  1 tap)    ──► d_odd
                                                                        │     ▲ ref from threshold_dac x4
 WCK_t/c 8 GHz ═══ channel copies ═══ pads ──► wck_receiver ──► delay_line ──► clock_buffer ──► clk_e, clk_o
                                                              (dly_code)
```

## Results

All figures below come from one run of `signoff run signoff/dilinkscan.toml` on this revision, as
CI runs it, and the prefix of each figure names its bench in that run. The lane carries 127 compared
bits of PRBS7 at each corner with both neighbours switching. That is a short noiseless run, so it
shows that the lane works but proves no error rate. The driver and termination rows hold at tt only,
because both run a fixed nominal code until ZQ calibration exists, and a dash marks a figure that the
run does not make. The termination bench reads 73.0 to 78.3 Ω at ss and 48.2 to 49.5 Ω at ff at that
code (`signoff sim signoff/dilinkscan.toml termination --corner ss`, and ff).

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| lane.bit_errors (bits) | schematic | 0 | 0 | 0 | max 0 (tt, every corner) |
| lane.bits_compared (bits) | schematic | 127 | 127 | 127 | min 127 |
| lane.eye_height_mv (mV) | schematic | 187.8 | 141.3 | 207.7 | min 60 at ss |
| lane.decision_margin_mv (mV) | schematic | 91.5 | 71.1 | 102.5 | min 22 (project) |
| lane.energy_pj_per_bit (pJ/bit) | schematic | 0.603 | 0.510 | 0.727 | max 1.0 at tt |
| lane.model_eye_height_mv (mV) | model | 184.1 | 132.4 | 208.4 |  |
| lane.model_error_pct (%) | model against schematic | 2.0 | 6.3 | 0.3 | max 20 |
| wck.step_ps (ps), wire 1 / 2 | schematic | 1.68 / 1.55 | 2.79 / 2.54 | 1.04 / 0.95 | max 4 at ss |
| wck.range_ps (ps), wire 1 / 2 | schematic | 191 / 176 | 315 / 290 | 116 / 107 | min 69 |
| wck.min_step_ps (ps), wire 1 / 2 | schematic | 1.23 / 1.18 | 2.02 / 1.90 | 0.69 / 0.63 | above 0 (project) |
| wck.dcd_ps (ps), wire 1 / 2 | schematic | 0.53 / 0.47 | 0.58 / 0.57 | 0.68 / 0.42 | max 1 (project) |
| wckrx.swing_v (V), rscale 0.85 / 1.15 | schematic | 0.360 / 0.390 | 0.308 / 0.341 | 0.385 / 0.417 | min 0.3 (project) |
| wckrx.dcd_ps (ps), rscale 0.85 / 1.15 | schematic | 0.16 / 0.08 | 0.13 / 0.12 | 0.10 / 0.05 | max 2 (project) |
| dfe.loop_ps (ps) | schematic | 23.4 | 31.5 | 18.9 | max 50 (project) |
| dfe.errors (bits) | schematic | 0 | 0 | 0 | max 0 |
| muxtree.errors (bits) | schematic | 0 | 0 | 0 | max 0 |
| muxtree.dcd_ps (ps) | schematic | 0.01 | 0.06 | 0.01 | max 1 |
| muxtree.eye_width_ps (ps) | schematic | 61.7 | 61.1 | 61.9 |  |
| driver.rpd_min_ohm (ohm) | schematic | 39.0 | 47.1 | 32.7 | min 36 at tt |
| driver.rpd_max_ohm (ohm) | schematic | 42.3 | 52.6 | 34.7 | max 44 at tt |
| driver.rpu_min_ohm (ohm) | schematic | 58.8 | 73.6 | 48.5 | min 54 at tt |
| driver.rpu_max_ohm (ohm) | schematic | 61.6 | 81.3 | 50.2 | max 66 at tt |
| driver.rise_ps (ps) | schematic | 17.3 | 20.8 | 16.1 | 15 to 25 |
| driver.fall_ps (ps) | schematic | 17.5 | 24.7 | 14.4 | 15 to 25 |
| termination.r_min_ohm (ohm) | schematic | 58.6 | — | — | min 54 at tt |
| termination.r_max_ohm (ohm) | schematic | 61.2 | — | — | max 66 at tt |
| strongarm.resolve_ps (ps) | schematic | 9.9 | 13.2 | 8.0 | max 25 |
| strongarm.kickback_mv (mV) | schematic | 0.37 | 0.29 | 0.52 | max 5 |
| dac.lsb_mv (mV) | schematic | 5.150 | 4.887 | 5.410 |  |
| dac.dnl_max_lsb (LSB) | schematic | 0.028 | 0.034 | 0.051 |  |
| dac.settle_ns (ns) | schematic | 4.84 | 6.37 | 3.53 | max 20 |
| dac.current_ua (uA) | schematic | 6.3 | 5.2 | 7.8 | max 50 |
| clkbuf.skew_ps (ps) | schematic | 0.64 | 1.05 | 0.47 | max 2 (project) |

One row is unmet: the driver's falling edge at ff is 14.4 ps, under the plan's 15 to 25 ps. It stands
in signoff/pending with its reason, with every row of the specification that is not built yet
(the slicer residual bench, the model bench, the logic and its flow).

That run took 30 min on 8 cores. The lane bench takes about 40 CPU-min a corner (29 min of wall
time, its characterisation decks running side by side), over the plan's 15 CPU-min, because each
BSIM-CMG device costs about 10 µs of CPU per Newton iteration and the lane deck holds about 770 of
them besides the channel.

![The lane's eye at typical](doc/lane_eye_tt.png)

The eye above is v(inp) of the lane deck at tt, folded on each bit's own sampling instant, with the
four effective thresholds (DAC reference plus the slicer's own offset) dashed. It is written by the
lane bench at every corner (lane_eye.png in its run folder), and `make eye` copies the typical one.

The threshold and delay codes of the lane are picked by a search on the MER model in the lane bench
(`dilinkscan/lane.py`). The training logic (threshold training and WCK delay centring in
SystemVerilog) is not built yet and will replace that search. The driver and termination run a fixed
nominal code at every corner until the ZQ calibration block exists, so their impedance drifts at ss
and ff.

## Set-up

The project needs these tools on PATH: ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit
under `$PDK_ROOT/asap7`, Python 3.11 with the packages in requirements.txt, and `signoff`, the
machine's sign-off command. `signoff` judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means the items in signoff/pending are still
open.

```
python3 -m pip install -r requirements.txt
make lane      # the lane at typical: characterisation, model, transistor deck, figures
make test      # unit tests, then signoff run on each configuration in signoff/
```

Other targets: `make wck` (the WCK delay line at both wire values), `make bench BENCH=dfe CORNER=ss`
(one block bench), `make channel` (regenerates circuits/channel.sp and its plot).

## Layout

| folder | contents |
|---|---|
| circuits/ | one leaf block a file, the parent levels (mux_tree, driver, termination) and the generated channel |
| benches/ | plain ngspice decks, one for each block, run by signoff at every corner |
| dilinkscan/ | the lane and wck command benches, the MER model, the channel generator and the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of every measurement the project writes, with their input files in tests/cases/ |
| doc/ | the design review, the design failures and the plots |

## The lane bench

The lane bench runs once a corner through `signoff`, which hands it the corner's model header and the
leaf cells. It first characterises the blocks at that corner, all decks at once:

1. The victim alone sends a PRBS9 stretch through the mux tree, driver, channel, pads and termination
   into the four clocked slicers. Its rising edges after 00 and 10 and falling edges after 11 and 01
   are solved from that waveform by least squares (MER of order 2, after Hybrid Statistical and
   Time-Domain Simulation Methodology for High-speed Links, Section III.A).
2. The neighbours send their own sequences with the victim idle, and their rising and falling
   responses at the slicer input are solved together.
3. Each slicer, with the lane's own mismatch, sees a slow ramp for its input-referred offset and input
   steps swept across its clock edge for its sampling instant.
4. One DAC is swept over all 64 codes. The four DACs are the same circuit and carry no mismatch, so
   one map serves all four.
5. The WCK path is swept over all 128 delay codes for the arrivals of clk_e and clk_o, and the victim
   deck's own clocks pin those arrivals to the lane's time base. The bench prints the data latency
   (bit launch to the slicer input) and the WCK latency (pins to clk_e).

The model then superposes the edges bit by bit for the lane's PRBS7 with both neighbours switching,
and the search picks the delay code in the middle of the widest open run and each slicer's code
nearest the middle of its own conditional eye. Finally the whole transistor deck runs PRBS7 with
those codes, starting from an operating point with the codes applied.

The deck holds no ideal source, switch, delay or amplifier in or between the IP's blocks. The bench
feeds the mux tree's words and clocks from sources with 15 ps edges behind 100 Ω and 50 Ω, the
neighbours and WCK from 40 Ω drivers with 15 ps edges, and the codes as static logic levels. The
channel, the neighbours' 60 Ω terminations and the WCK line terminations are ideal resistors and
capacitors, as every resistor and capacitor here is.

The four slicers carry fixed-seed delvtrand offsets of 12 mV sigma on every device, plus 25 mV more
on the input device of the even + slicer. In this model card a positive delvtrand lowers the
threshold, so that slicer trips about 25 mV low.

| figure | definition |
|---|---|
| lane.bit_errors, lane.bits_compared | d_even and d_odd, read 100 ps after their own clock edge, against the sent PRBS7 at the latency with the fewest errors within two bits of the one the edge response predicts |
| lane.eye_height_mv | min over the previous bit p of (lowest sample of a 1 after p) minus (highest sample of a 0 after p), at clk_e and clk_o crossing mid-supply plus the slicer's sampling delay |
| lane.decision_margin_mv | smallest (v(inp) − v(ref) − offset), signed by the sent bit, for the slicer that dfe_select used |
| lane.energy_pj_per_bit | energy from the IP's VDD and VDDQ sources over the compared bits, bench sources and neighbours excluded |
| lane.model_error_pct | the noiseless model's eye height on the deck's own bits, neighbour sequences and sampling instants, against the transistors' |

## Parts not built yet

These parts of the specification are not built. Each stands in signoff/pending with its rows, and the
rules below are part of their description.

| part | what it holds | rules it must keep |
|---|---|---|
| zq_calibration | replica driver and termination legs against an off-die 240 Ω resistor, with a slicer cell as comparator | The comparator's own offset is nulled before calibration, by shorting its inputs and trimming its reference, because 17 mV of input-pair offset alone is a 10 % impedance error against 240 Ω. Its bench runs with 12 mV of mismatch over fixed seeds. |
| dq_logic | ser16to8, the 8:16 stage, PRBS7/15/31 generator and checker, DC bus inversion, registers, bring-up sequencer and margin scan | PRBS lock tolerates errors: it keeps the delay code and PRBS phase with the fewest errors over a coarse threshold sweep, threshold training runs next, and only the final check needs zero errors (a logic case with 60 mV of slicer offset covers it). Delay centring accepts only an open run bounded by errors on both sides; a run cut by code 0 or 127 shifts the expected sequence by one UI and scans the neighbouring eye (a logic case sweeps the starting phase over 1 UI). |
| model bench | the byte of nine lines with bus inversion, noise, jitter and the extreme-value tail fit | The model applies each code change through the characterised settling of the DAC and the delay line. Until it exists the stretch row eye_width_stretch is printed as not measured; it gates nothing, so signoff does not let it stand in the pending list. |
| slicer bench | slicer and DAC with 25 mV imposed offset and 12 mV mismatch over fixed seeds | It trains by the logic's own rule from a Python reference that the logic bench holds the RTL to. |
| flow | the logic through the kit's stock OpenROAD flow at the slow and fast corners with a 5 % derate | |
| faults | four planted design slips: two in circuits (one that moves a row of the model), one in the logic and one in the layout where there is one | Each is a patch applied to a copy, which says in its first lines that it is a deliberate test bug. |

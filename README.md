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

Each figure names the run that made it. "Schematic" figures come from ngspice on the transistor
netlists, "model" figures from the MER model. The lane carries 127 compared bits of PRBS7 at each
corner. That is a short noiseless run, so it shows that the lane works but proves no error rate.

RESULTS_TABLE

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

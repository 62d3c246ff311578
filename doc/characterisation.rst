Characterisation
================

One characterisation a corner feeds the MER model, the plant that dq_logic trains on and the lane
bench. ``characterise(corner, folder)`` in ``dilinkscan/characterise.py`` runs six kinds of deck on
the corner's transistors, four at a time with one thread each, and returns a ``Characterisation``:
the ZQ loop's margin tables, the victim's four edges and both neighbours' rise and fall at the
slicer input with the driver and termination at the codes that ZQ finds, each slicer's offset and
sampling delay, the DAC map and its settling, and the absolute sampling instants of all 128 delay
codes with the delay line's settling. The lane bench writes it as
``characterisation.json`` in its run folder, and ``make fixtures`` cuts that down into
``tests/cases/plant_{tt,ss,ff}.json``.

Decks
-----

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Deck
     - Contents
     - Result
   * - edges
     - mux_stage3 fed by bench sources as the 4:2 stage feeds it, the driver, channel, pads and
       termination, four clocked slicers with the lane's mismatch. Victim on PRBS9, neighbours on
       PRBS11 and PRBS15, 112 bits and 12 UI after them
     - victim edges (order 2) and neighbour edges, solved together
   * - slicers
     - the four slicers, clock buffer and dfe_select on a bench input behind 27 Ω: a 64-cycle ramp,
       then steps swept across each phase's clock edge in 2 ps steps
     - offsets and sampling delays
   * - dac
     - one DAC at all 64 codes, then a 16 to 48 step into a slicer's reference device
     - DAC map and first-order settling
   * - pin
     - WCK through its channel copies, the WCK receiver, the delay line at code 64 and the clock
       buffer, loaded by the four slicers and dfe_select, 2.5 ns
     - absolute clk_e and clk_o edges at code 64
   * - legs, pull_down
     - the zq_calibration cell's replicas, each swept by DC at every search code against the 240 Ω
       (the pull-down against every pull-up copy code), before any other deck, because the edges
       belong to the driver and termination codes that ZQ finds
     - the plant's ZQ margin tables, and the codes that training.zq_calibrate finds on them
   * - wck_probe, wck_sweep0
     - the wck bench's own decks (no channel, 5 fF clock loads) at every 8th code and 127
     - arrivals of each code relative to the WCK pins, and the code settling

The edge deck leaves out the WCK path and dfe_select. A bench clock drives the clock buffer and
each slicer output drives a bench inverter. In development runs of a 48-bit stretch at tt, made
outside signoff with the corner's own header and cells, v(inp) of this deck and of one that carries
the WCK path at code 64 and dfe_select differ by 0.03 mV rms after the first 1.5 ns, and the deck
costs a third less. The slicer references in the edge, slicer and pin decks
are bench levels behind the DAC's own 56 kΩ and 20 fF, since the DACs hold one code there. The
time step stays at 1 ps, because a 2 ps maximum step moved clk_e by 1.45 ps and v(inp) by 0.55 mV
rms on the same stretch.

mux_stage3 always passes the side that is holding, so its operating point can settle on either
level. The deck holds both latches at the first bits for the operating point, and the line then
starts settled at its idle level.

The bench WCK drives WCK_t and WCK_c through 40 Ω with 15 ps edges. Both lines sit at VDDQ/2 at
time 0 and switch at the first edge after it, so the receiver's coupling capacitors start
balanced whatever the phase (``Timing.wck_rise``). The converter behind them is AC-coupled, so at
the operating point it rests at its own trip point and ck sits near mid-supply, with the delay line
and the clock buffer behind it. The pin deck and both lane decks therefore carry three aids for the
operating point:

* ck is held at VDD through 100 Ω to the bench supply (``Bhold_ck``, a behavioural source whose
  conductance fades to zero over the first 0.5 ps, a small part of one 15 ps WCK edge), so the
  energy figures do not see it.
* Every inverter of the delay line and the clock buffer starts at the rail that follows from ck
  high (a ``.nodeset`` at 0 or ``{vdd}``, the same at every corner).
* The solve goes straight to gmin stepping (``option noopiter``).

With all three, every deck found its operating point at every corner and crossing that we ran,
where fewer aids or a start of WCK at a rail lost it somewhere (Design failures, Clock pin deck
at 0 °C). At tt the settled clk_e and clk_o of the pin deck moved by −0.00019 and +0.00009 ps
with the aids, from 2457.968672 and 2395.374941 ps to 2457.968482 and 2395.375034 ps (ngspice
outside the bench with the corner's header and cells and the termination at code 96, and the pin
deck of ``signoff sim signoff/dilinkscan.toml lane --corner tt`` on ad783ca). ``tests/test_oppoint.py``
solves the operating point of the three decks at tt at eight WCK phases across 2 UI (the PAM3 lane
deck at two of them) and of the pin deck at ss and 0 °C and at ff with the passives at 1.15.

Solving the edges
-----------------

The solve follows Hybrid Statistical and Time-Domain Simulation Methodology for High-speed Links,
Section III.A, with the victim's rising edges after 00 and 10, its falling edges after 11 and 01
and each neighbour's rise and fall as unknowns of one least-squares problem. Each sample phase
within the UI is its own problem once the shared unknowns are projected out.

Three choices keep the unknowns few enough for 112 bits:

* No response crosses the channel within 4 UI of its launch, so those samples are zero.
* Victim edges are free up to 16 UI and neighbour edges up to 10 UI.
* After that, the four victim edges share one final swing and one tail, a sum of exponentials with
  time constants of 2, 6 and 20 UI, taken with the sign of the edge. Each neighbour's rise and fall
  share one held value with opposite signs. Edges come out 48 UI long, held after that.

The three lines run PRBS of different lengths. Two sequences from one polynomial are shifts of one
m-sequence, and they make the problem singular. The victim's PRBS9 seed (97) gives each of its
four edges 15 or 16 times in the stretch.

Sampling instants
-----------------

The sweep gives each code's clk_e and clk_o arrival from the WCK pins at every 8th code and 127,
and the codes between are interpolated. Against the wck bench's sweep of all 128 codes at tt
(``signoff sim signoff/dilinkscan.toml wck --corner tt``, both wire values), linear interpolation
from every 8th code is off by at most 0.24 ps. The sweep's arrivals are then moved onto the pin
deck's clk_e and clk_o at code 64, and the mean sampling delay of each phase's two slicers is added.
``even_instant[0]`` is the first clk_e sampling instant after bit 0 leaves the mux tree, and the
other codes follow it without wrapping. The lane bench measures both clocks in its transistor deck
at the trained code and prints the worse gap to these instants as lane.clock_instant_error_ps.

Against the previous decks
--------------------------

Before this deck, the lane bench ran a victim-alone deck and a neighbours-alone deck (192 bits
each, 32 UI free edges with a held value). The table compares their edges with the new ones at tt.
The old edges come from those two decks of revision 1abb260 run at tt with the same corner header
and cells outside signoff. The new edges come from ``signoff sim signoff/dilinkscan.toml lane
--corner tt`` on this revision. Differences are rms over the old edges' 32 UI, and over their first
12 UI, which hold the main cursor at about 6.3 UI.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Edge
     - rms over 32 UI (mV)
     - rms over 12 UI (mV)
   * - rise after 00
     - 4.69
     - 2.06
   * - rise after 10
     - 4.83
     - 2.15
   * - fall after 11
     - 4.67
     - 2.44
   * - fall after 01
     - 4.58
     - 1.99
   * - neighbour 1 rise
     - 1.29
     -
   * - neighbour 1 fall
     - 1.28
     -
   * - neighbour 2 rise
     - 1.12
     -
   * - neighbour 2 fall
     - 1.17
     -

Most of the victim difference is in the tail. The old edges end at 419.2 mV at 31 UI and the new
ones at 412.1 mV, rising to 413.3 mV at 48 UI. Development runs of the edge deck at tt, whose
operating point settled once with the line high and once with it low, put the settled swing at
413.9 mV, so the old free tail overshot by about 5 mV. Each set of edges predicts the other's
waveforms within 1.3 to 2.0 mV rms: the new edges predict the old victim and neighbour decks with
1.59 and 1.33 mV rms, and the old edges predict the new deck with 1.97 mV rms.

Results
-------

The figures below come from ``signoff sim signoff/dilinkscan.toml lane --corner tt`` (then ss and
ff), run one corner at a time on the characterisation code of commit 6859947, with other
simulations sharing the machine. The README gives the same decks' CPU times from the sign-off
run. CPU times are ngspice's own, one thread a deck. The lane's total counts every child process,
Verilator's build of dq_logic included.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Deck or figure
     - tt
     - ss
     - ff
   * - edges (CPU s)
     - 150
     - 195
     - 181
   * - slicers (CPU s)
     - 77
     - 110
     - 87
   * - pin (CPU s)
     - 41
     - 60
     - 59
   * - wck_probe and wck_sweep0 (CPU s)
     - 69
     - 86
     - 65
   * - dac (CPU s)
     - 5
     - 1
     - 2
   * - characterisation (CPU s)
     - 341
     - 451
     - 393
   * - lane deck (CPU s)
     - 476
     - 441
     - 578
   * - lane bench, every child process (CPU s)
     - 855
     - 933
     - 1011
   * - edge fit residual (mV rms)
     - 0.41
     - 1.00
     - 0.33
   * - data latency, launch to 50 % of the rise after 00 (ps)
     - 391.5
     - 413.0
     - 379.5
   * - DAC settling time constant (ns)
     - 1.16
     - 1.53
     - 0.85
   * - delay code settling (ns)
     - 0.62
     - 0.80
     - 0.50
   * - lane.model_error_pct (%)
     - 2.00
     - 2.12
     - 0.07
   * - lane.clock_instant_error_ps (ps)
     - 0.25
     - 0.34
     - 0.13

The old lane bench took about 47 CPU-min a corner, of which the two edge decks took 13 each, the
slicer, DAC and WCK decks about 9 and the lane deck 12. The victim and neighbour decks of the
comparison above took 692 and 673 CPU s at tt.

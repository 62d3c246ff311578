PAM3 mode
=========

The PAM3 mode runs the same slice at three levels and 16 GBd, so the lane carries 24 Gb/s with
the same WCK, channel, pads, slicers and clocks as NRZ. It is selected by PAM3_CTRL.mode in
dq_logic, and NRZ with the FFE weight at zero is exactly the NRZ lane. This note gives the whole
mode in one place. The logic's ports, registers and training rule are in the logic document, the
driver's groups in the PAM3 driver note, and the serialiser's and dfe_select's changes in the PAM3
blocks note.

Coding
------

Every three bits are sent as two ternary symbols (3b2s). The value v = b0 + 2 b1 + 4 b2, with b0
sent first, goes out as the symbol pair of index v + 1, so the pair (low, low) is never sent. The
low level is the one that draws current through the termination, so dropping that pair bounds the
line's static current. A received low-low pair is counted as invalid. PRBS7 runs on the bits before
coding, so one period of 127 bits takes 84.7 symbols, and three periods (381 bits) take exactly 254
symbols. The coding rule is ``dilinkscan/ternary.py``, which the RTL follows bit for bit.

Each symbol drives two thermometer streams, a (symbol at least mid) and b (symbol high). A long
run of mid, for example, sends a = 1 and b = 0, so the main a group pulls up while the main b group
pulls down, and the mid level is set by the share of units between them.

Transmit FFE
------------

A linear estimate from the NRZ fixtures showed that at 16 GBd the PAM3 eye on this channel is
closed without equalisation and stays near 10 mV even with a full PAM3 DFE. A 2-tap transmit FFE
of weight 1/4 opens it, so the transmitter has the FFE and the receiver keeps its four slicers,
two thresholds a phase with the DFE off.

The driver's conductance is split into four groups (main a, main b, post a, post b). With FFE weight
α the post tap carries α of each leg's calibrated units and the main tap the rest. The post groups
are driven by the previous symbol inverted, and the thermometer bits are swapped as well as
inverted (a_post[n] = not b[n-1], b_post[n] = not a[n-1]). Without the swap a previous mid would
drive the post tap to the opposite split instead of its own mid, and each level after a mid would
drop by 6 to 9 mV. The logic sends the four streams as four bytes a clk_ser cycle into four copies
of the mux tree, which share one clock buffer (tx_clock_buffer) and leave within 2 ps of each
other.

The weight is a register in 32nds and the mid share one in 64ths (PAM3_CTRL). The pam3 bench
writes weight 8 (α = 1/4) and share 32 at every corner and trains with them held. With PAM3_CTRL.ffe_train set,
dq_logic trains both instead, as the next section and the logic document describe.

Levels and thresholds
---------------------

With α = 1/4 a long run of high leaves a quarter of the units pulling down through the post tap,
and a long run of low a quarter pulling up, so the levels are pulled in from the NRZ rails. The
steps between the levels are then about ((1 − α) h0 − α h−1)/2, which is about 90 mV at ss. The
e+ and o+ slicers take the upper threshold (high against mid) and the e− and o− slicers the lower
one (mid against low). dfe_select's mode 11 passes all four decisions, the + slicers on d_even and
d_odd and the − slicers on d_even_lower and d_odd_lower, so no DFE loop runs in PAM3.

Training
--------

The logic's PAM3 training uses the NRZ margin scan with three changes. Lock runs on a two-level
PRBS7 (high and low symbols only) through the PAM3 driver, whose eye is twice a PAM3 step, so
NRZ's lock rule works unchanged. Both ends then switch to 3b2s at an agreed word, which also fixes
the pair phase. Each slicer counts errors only on the symbols that its eye separates (the upper
slicers on high against mid, the lower on mid against low). Where the widest delay run is cut by
code 0 or 127, the expected symbol stream moves by one symbol and the pair phase toggles with it.
The final check needs zero bit errors and zero invalid pairs. The logic document gives the sequence
with its counts, and ``dilinkscan.training`` holds the same rule as the Python reference.

With FFE training on, a first pass at the register's weight and at share 32 is followed by a scan
of every weight the driver's groups can hold. The scan keeps the first weight with the widest
opening of the worse slicer, and the share then walks from its register value to where the upper
and lower openings cross. Thresholds and delay are trained once more at the chosen weight and
share. On the plant fixtures, starting at weight 8 and share 34, the reference rule keeps these:

.. list-table::
   :header-rows: 1
   :widths: 16 24 36 24

   * - Fixture
     - PAM3 weight, share (64ths)
     - PAM3 opening at weights 0, 8 and the kept one (codes)
     - NRZ weight
   * - tt
     - 7, 33
     - 3, 12, 13
     - 0
   * - ss
     - 7, 33
     - 0, 11, 12
     - 0
   * - ff
     - 6, 34
     - 2, 11, 12
     - 0

The openings are each weight's narrowest open range in threshold codes at the first pass's delay.
The figures come from the reference rule with 24 units a leg, as the logic cases run it. In NRZ
the speculative DFE already takes out the first post-cursor, so the post tap mostly takes swing
off the eye, and no NRZ weight opens the worse eye wider than weight 0 (33 codes at weight 0 and
30 at weight 8 at tt, with the first pass at weight 8). The NRZ lane therefore keeps weight 0, which is the signed-off lane. The logic
cases ffe_pam3_tt, ffe_pam3_ss, ffe_pam3_ff, ffe_nrz_tt, ffe_nrz_ss and ffe_nrz_ff hold the RTL's
weight, share and codes to the reference at each fixture, ffe_weight_zero_kept keeps weight 0 on
a fixture whose edges settle within a UI (tests/cases/pam3_plant_settled.json, written by
``python3 -m dilinkscan.ffe``), and ffe_share_from_0 and ffe_share_from_64 walk the share from
either end of its range to within two of the fixture's share (33 from 0 and 35 from 64 at tt, where
the openings are equal at 33 to 35).

The plant at another weight
~~~~~~~~~~~~~~~~~~~~~~~~~~~

For the logic to scan, the plant must answer at any weight and share, while a record holds edges
taken at one setting. We move a record by a linear driver. The four groups add their conductance
into the same pad, so we take the line as the main tap's response to the symbol stream, weighted
by 1 − α, plus the post tap's response to the inverted and swapped stream one UI later, weighted by
α. A mid sits halfway between the rails at the record's own share, and each step of share moves
it by 1/64 of its tap's swing. ``ffe.pam3_section`` adds the change that this driver makes between
the record's setting and the new one to each of the record's 24 edges, on the shape of the NRZ
rise after 00, so the record's own setting gives its edges back exactly. The NRZ plant takes the
post tap on its four edges directly (``Plant(ffe_weight=...)``): the edge of a history (x, y, z)
becomes (1 − α) times itself plus α times the edge of the inverted history one UI later. In the
closed loop the plant follows the weight and share that dq_logic applies (FFE_APPLIED), and after
a change takes the whole line at the new setting. That is exact once the edges of the older
symbols have settled, 48 UI, far inside a scan point's settle time.

We checked the linear driver where transistors give both ends of a step of weight. The pam3 bench
at tt (``signoff sim signoff/dilinkscan.toml pam3 --corner tt --out build/signoff/ffe_pam3_tt`` on
the tree of c57621a, stopped once it had written characterisation.json) then characterised the
NRZ edges at weight 0 and the PAM3 edges of the four-group driver at weight 8 and share 16/32 side by
side. ``python3 -m dilinkscan.ffe --check`` on that record builds the linear driver at weight 8 on
the record's own NRZ rise and compares what the two predict. The logic then had one share in
32nds for both legs, and the shares of this check are in those units (16/32 is today's 32/64).
The pam3 bench no longer runs the NRZ edge deck, since none of its own figures use it, so its
record holds no NRZ rise and the check can't be run on a new record.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - At tt, weight 8, share 16/32
     - Transistor PAM3 edges
     - Linear driver on the NRZ rise
   * - settled low, mid, high at the slicer input
     - 329, 437, 583 mV
     - 385, 490, 595 mV
   * - victim line over the 3b2s PRBS7 period, difference
     - 75.1 mV at most, 23.5 mV rms
     -
   * - worse opening at weight 8 (codes)
     - 8
     - 13
   * - weight and share the reference rule keeps
     - 7, 16
     - 7, 15

dq_logic trained in Verilator on the same record, with ZQ and FFE training on and starting at
weight 8 and share 16 (``logictrain.train_pam3(record, folder, weight=8, share=16, zq_bypass=False,
ffe_train=True)``), ends at weight 7 and share 16 with thresholds 43, 18, 40 and 20 at delay 50,
exactly as the reference rule does on it.

The transistors' post tap lifts the low level far less than a linear sum of conductances would,
and the mid follows the low level down. That fits the post tap's pull-up legs working at a small
gate drive near the low level, which no separate run has confirmed. Over a step of 8/32 the linear driver is therefore some tens of mV off in level and
about 5 codes off in opening, although here it ranks the weights the same and puts the share
within one. ``ffe.pam3_section`` moves a record from its own characterised setting, so on a
transistor record the same error grows with the distance from that setting. A PAM3 edge deck at a
second weight was not run, so how well the linear step from weight 8 to 7 or to 0 holds on
transistors is not known, and the pam3 bench keeps training with weight 8 and share 32/64 held.
The PAM3 fixtures are themselves the linear driver at weight 8 and share 34/64, so on them the
share walk lands within two of the record's share by construction.

The pam3 bench
--------------

The pam3 bench (``python3 -m dilinkscan.pam3lane``) runs at every corner that signoff gives it, in CI
at tt, ss and ff. It characterises the corner (ZQ, slicers, DACs and the WCK path as the lane bench
does, and the PAM3 edge deck of 360 random symbols with both neighbours sending their own PAM3),
solves the PAM3 edges,
trains dq_logic in Verilator in PAM3 on that model, and runs the whole transistor lane with the
codes that the logic found. The lane deck holds the four mux trees with their clock buffer, the
four-group driver, the channel with both neighbours sending PAM3 from 40 Ω bench drivers, the
termination, the four slicers on their DACs, dfe_select in its PAM3 mode and the WCK path. It sends
32 idle high symbols and then 256 of the logic's own symbols, and compares 381 bits (254 symbols
in the sender's pairs) after decoding.

Model
-----

The PAM3 model extends the multiple-edge responses of Hybrid Statistical and Time-Domain
Simulation Methodology for High-speed Links (Section III.A) to three levels. With the 2-tap
transmit FFE the driver's output depends on the current symbol and the one before it, so we treat
the pair (s[n-1], s[n]) as the driver's state and give every change of that pair its own edge.
The edge launched with symbol n is keyed by the triple (x, y, z) = (s[n-2], s[n-1], s[n]), which
takes the driver from pair (x, y) to pair (y, z). Every triple except the three constant ones
changes the pair, which gives 24 edges. The slicer input is

   v(t) = level(start pair) + Σ\ :sub:`n` E\ :sub:`s[n-2] s[n-1] s[n]`\ (t − n UI),

where the line is settled at a constant pair before the first symbol. This is order 2, as in NRZ.
An order-3 set would need 72 edges, and we keep order 2 unless the fit residual of a transistor
deck shows a need.

``extract_pam3_edges`` in ``dilinkscan/pam3mer.py`` solves the 24 edges and both neighbours'
edges together from one waveform, with the same per-phase least-squares solver as the NRZ edges.
Each victim edge is zero for a lead time, free up to ``victim_ui``, and after that follows the
settled levels of the pairs it leaves and enters, with exponential tails of the given time
constants. Only a constant pair can settle, so only the three constant pairs carry a held level of
their own. The other six pairs carry tails only.

The gauge
~~~~~~~~~

The pair-change edges are linearly dependent for every symbol sequence. A pair whose two symbols
differ lasts exactly one UI, so adding any function g(t) to the three edges into it and taking
g(t + UI) off the three edges out of it leaves every waveform unchanged. Each of the six changing
pairs gives one such lag chain, so with F free UI and a lead of L UI every sample phase loses
6 (F − L − 1) ranks. With 12 free UI and no lead that is 288 unknowns at rank 222. When the
waveform runs on past a last symbol that enters a changing pair, that pair's chain is broken and
the rank is 233.

The solver fixes the gauge by taking the minimum-norm solution of each phase. It also checks that
each phase loses exactly the expected number of ranks. A deck that leaves an edge unexcited (for
example one that never sends a mid symbol) then fails with the names of the missing edges rather
than returning zeros. The edges that come out differ from the driver's "true" edges by a gauge, so
a single edge has no meaning on its own, but every prediction is the same. The tests add random
gauge functions to a solved set and check that an unseen sequence is predicted to within 1 nV.

The tails need the same care. With the three time constants of the NRZ fit (2, 6 and 20 UI) the
exponential tails of the changing pairs come out dependent on each other, with two singular values
near 1e-11 of the largest at 125 samples a UI, so the strict rank check stopped the solve. The
shared tails are therefore also taken at minimum norm (singular values below 1e-9 of the largest
are dropped), and the solve checks that neither the level nor a constant pair's held level lies in
the dropped directions. A test with an exactly representable three-tail line recovers an unseen
sequence to within 1 µV, which shows that the dropped directions do not change a prediction.

A consequence for anyone plotting the edges is that the settled level of a constant pair is the
reliable quantity. ``Pam3Edges.settled_level(s)`` gives the level of a long run of symbol s, and it
does not depend on the gauge.

Residual and cost
~~~~~~~~~~~~~~~~~

The fit's rms residual over the whole deck is stored with the edges. On a synthetic three-level FFE
line with a symbol-dependent bump, 520 random symbols and both neighbours sending PAM3, the solve
recovers the line with a residual below 1 µV and predicts an unseen sequence to better than 1 µV.
On the transistor edge deck of 360 symbols at tt the residual is 0.46 mV (1.63 mV before the fix below).

With 520 symbols the solve takes about 0.7 CPU-s at 25 samples a UI and 3.2 CPU-s at the
characterisation's 125 samples a UI, with one BLAS thread. Note that a solve at 25 samples a UI
took 124 CPU-s with the default thread count on a loaded machine, so it must run with
``OPENBLAS_NUM_THREADS=1``, as the Makefile sets it.

The synthetic record built from the tt fixture (below), sampled up to 125 samples a UI and fitted
with 12 free UI, a 4 UI lead and the three tails, leaves 0.83 mV rms. That residual comes from
the NRZ rise's own shape between 12 and 16 UI, which the NRZ fit leaves free and this fit does
not. With 16 free UI, as in the NRZ fit, the same record leaves 0.06 mV at 6.8 CPU-s.

Agreement with the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pam3 bench compares the model's worst eye with the transistors' on the lane's own symbols,
neighbours and sampling instants (pam3.model_error_pct). A small fit residual does not show that
the model predicts a different sequence, since the random edge deck has almost no long runs and
no 3b2s coding. ``dilinkscan/pam3check.py`` therefore runs an edge deck of a stimulus that the fit
never saw, with the codes and cells of a pam3 run, and compares it with that run's model::

   python3 -m dilinkscan.pam3check build/signoff/NAME/spec/pam3/tt step build/pam3check/step

The ``step`` stimulus holds LOW and then MID for 90 UI each after HIGH with both neighbours quiet,
which gives each level after a long run. The ``coded`` stimulus is the lane's own coding (32 idle
HIGH symbols, then 3b2s of PRBS7, with the lane's neighbours), which gives both worst eyes at the
deck's best delay. The ``neighbours`` stimulus holds the victim at MID while the first neighbour
and then the second steps through LOW, MID and HIGH for 40 UI each, and gives the victim's level at
the end of each such run against its level before the first step (``neighbour_run_N``, deck and
model). ``--wave`` compares an existing deck output instead of running the deck. At tt the step
deck took 610 CPU-s and the coded deck 933 CPU-s, and at ss the neighbours deck took 523 CPU-s.

We found this way that the deck's tail matters. The fit takes the 12 UI after the last symbol as
that symbol held, and in the random deck this tail is the only long run, so it sets the levels.
The post streams carry the symbol before the current one, so an edge deck that holds each stream
at its own last bit holds the pair (previous, last) instead. The tt deck of 11c8c7e ended on MID,
LOW, so its tail sat at the pair (MID, LOW), about 37 mV below LOW, and the fit moved the LOW and
MID levels down by that much while its residual stayed at 1.63 mV. The eyes of the lane's coding
then came out about 20 mV short. The PAM3 decks now extend the symbols rather than the streams
(``pam3deck.held_streams``), so every stream holds the last symbol. The table gives the checks
against the model of the pam3 run at tt of 11c8c7e and of b72cc7d, on the same step and coded
decks (run with the edge deck of 11c8c7e).

.. list-table::
   :header-rows: 1

   * - Check at tt
     - Deck
     - Model before
     - Model after
   * - LOW after 90 UI of LOW (mV)
     - 365.5
     - 328.7
     - 362.5
   * - MID after 90 UI of MID (mV)
     - 474.3
     - 437.2
     - 474.4
   * - step deck, rms and largest difference (mV)
     -
     - 33.6, 49.6
     - 1.90, 4.03
   * - coded deck from symbol 32, rms and largest difference (mV)
     -
     - 6.46, 16.4
     - 0.97, 3.68
   * - coded deck, worst eye (mV)
     - 70.7
     - 47.4 (33.0 % off)
     - 70.6 (0.1 % off)
   * - edge fit residual over 360 symbols (mV rms)
     -
     - 1.63
     - 0.46

The lane deck of the 11c8c7e run itself trained at the same delay code (50) as the b72cc7d run.
Measured against the b72cc7d model instead of its own, its worst eye is 67.7 mV in the model
against 68.6 mV on the transistors (1.4 %), every eye and phase within 1.3 mV, and v(inp) over the
compared symbols is 2.4 mV rms off the model where it was 7.0 mV. At the sampling instants the
difference is 1.4 mV rms (6.8 mV before), and it no longer follows the running mean of the symbols.
Over running means of 8 to 64 symbols it moves about 1 mV per unit of mean symbol, where it moved
−12 to −22 mV before. The rest of the difference lies between the lane deck and the edge deck,
since the coded edge deck is within 0.97 mV rms. The pam3 bench itself on b72cc7d printed
pam3.model_error_pct 0.80 % at tt, 6.8 % at ss and 0.18 % at ff, against 26.6 %, 49.7 % and 26.1 % before.

Neighbours
~~~~~~~~~~

Both neighbours send their own PAM3 symbols from 40 Ω bench drivers at 0, VDDQ/2 and VDDQ. Their
coupling into the victim is linear in the source voltage, so a step of k half swings adds k times
a half-swing response. We fit a rise and a fall a neighbour at half swing, free up to
``neighbour_ui`` and then held, with the rise and fall sharing one final value. The alternative,
holding each neighbour at half its NRZ rise and fall, is available through the ``neighbour_edges``
argument, so both residuals can be compared on the same deck. Until a PAM3 transistor deck has
been fitted, the fitted rise and fall are the default.

The record
~~~~~~~~~~

A characterisation carries its PAM3 edges as the optional ``pam3`` section, at the record's own
samples a UI. Records without it, including every NRZ fixture, read and write exactly as before.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Contents
   * - ``weight``, ``share``
     - FFE weight (in 32nds) and mid share (in 64ths) at which the edges were taken
   * - ``start``
     - the constant pair [s, s] at which ``level`` was taken
   * - ``level``
     - slicer input at the start pair, neighbours at ``neighbour_start``, in volts
   * - ``residual_rms``
     - rms fit residual over the deck, in volts
   * - ``neighbour_start``
     - the two neighbours' symbols at ``level``
   * - ``source``
     - what produced the section
   * - ``edges``
     - the 24 edges keyed "xyz" (for example "201"), equal whole-UI lengths, sample 0 at the launch
       of z
   * - ``neighbour_rise``, ``neighbour_fall``
     - each neighbour's response to a half-swing rise and fall, as long as the edges

Loading checks that all 24 edges are present with no others, of equal whole-UI length and finite,
that the start pair is constant, that the weight is 0 to 31 and the share 0 to 64, and that both
neighbours are present. A section that fails any of these stops the load.

``pam3_superpose(record, symbols, neighbour_symbols, start, count)`` gives the noiseless slicer
input from symbols. It sums the edges through ``mer.EdgeTable``, the same edge table that the NRZ
waveform, the model bench and the logic's plant use, with one table row an edge and a neighbour's
step of two half swings as a row of its own. ``pam3_superpose_streams`` takes the four driver streams (a, b, a_post and
b_post, one bit each a UI) instead, and first checks them. The pair a and b must be a thermometer
code (b without a is an error, which is how a swapped a and b shows up), and the post streams must
equal ``ternary.post_streams`` of the main streams. An uninverted or unswapped post tap therefore
raises an error instead of modelling a line that the edges do not describe.

The synthetic record
~~~~~~~~~~~~~~~~~~~~

Until a PAM3 transistor characterisation exists, the logic's tests use a synthetic record built
from an NRZ one by a linear FFE driver. With R(t) the NRZ rise after 00 normalised to a unit step,
swing its final value and α = weight/32, the pair (y, z) drives (1 − α) z + α (2 − y) half swings,
so

   E\ :sub:`xyz`\ (t) = ((1 − α)(z − y) + α (x − y)) / 2 · swing · R(t).

The start pair is the NRZ deck's idle level (high), and each neighbour's half-swing edges are half
its NRZ edges. The mid share does not enter a linear driver and is only recorded. For example, at
tt with α = 1/4 the long-run levels are 385, 490 and 595 mV.

``tests/cases/pam3_plant_{tt,ss,ff}.json`` are generated from ``tests/cases/plant_{tt,ss,ff}.json``
at weight 8/32 and share 34/64 by::

   python3 -m dilinkscan.pam3mer tests/cases/plant_tt.json tests/cases/pam3_plant_tt.json

and likewise for ss and ff. Each file says so in its ``generated`` line, and a test checks that
the generator still writes the committed section.

Eye at an estimated 1e-12
-------------------------

The transistor lane compares 381 bits, which shows that the eye is open but says nothing about the
error ratio. The PAM3 model therefore estimates the eye at 1e-12 as the NRZ model does, with the
statistics of ``dilinkscan/statistics.py`` and the PAM3 superposition of ``pam3_superpose``. The
module is ``dilinkscan/pam3eye.py``.

Method
~~~~~~

The victim and both neighbours each send 3b2s of their own PRBS31 from fixed seeds, 2^19 symbols a
line. The edges remember 48 UI, so the victim's symbol contexts cannot be enumerated (3^48), and we
rely on the long random sequence instead. The lines are superposed in chunks of 4,096 symbols, each
with a lead of the edge length and 4 UI more, over which every line settles from its first symbol,
so a chunk gives exactly what the whole sequence would. Each slicer's input is read at its own
sampling delay for every symbol of its phase, at 1 ps steps over ±0.75 UI around the trained
instant plus the reach of the jitter. A clock decides the symbol whose main cursor peaks nearest
it, and the peak is taken from a lone high among mid symbols.

Every edge sample and settled level is rounded to a whole quantum of 0.1 µV before the
superposition, which then adds integers. A sample is therefore the same on every machine, whatever
order a BLAS kernel sums in. Between two samples of the superposed waveform the slicer's input is
interpolated linearly, with the step rounded to the nearest quantum. The NRZ model's byte
superposition works in the same quanta.

The upper slicers (e+ and o+) are histogrammed on high against mid symbols, and the lower ones
(e− and o−) on mid against low, the symbols that each eye separates, as in the training's error
count. That gives the four conditional histograms of the two eyes at the two phases, once with the
neighbours switching and once with them quiet at their start symbols, the victim's symbols being
the same. The bins are 0.5 mV wide with their edges on whole quanta, and a sample finds its bin by
integer floor division, so a sample on an edge always belongs to the bin above it.

The noiseless tails of every histogram are carried on by the extreme-value fit of Hybrid
Statistical and Time-Domain Simulation Methodology for High-speed Links (Section III.C), and 3 mV rms
of Gaussian input noise and 1 ps rms of WCK jitter are then added analytically. Every step after the
histograms is the NRZ model's own (``model.slicer_eyes``). The fit works on one tail at a time.

* Its points are ln(−ln P(X < x)) at the outer edge of every occupied bin, from where 5 % of the
  class lies beyond down to the deepest edge with 8 samples beyond it, which we call the join.
  Each point is weighted by the samples beyond it.
* A tail is fitted only where its points hold at least four separated levels. Occupied bins next
  to each other count as one level for every two bins, so a level that one sample splits across a
  bin edge still counts once. A bounded tail, such as the sum of a few neighbours' steps at the
  centre of an ideal eye, keeps its sampled end.
* The quadratic is a weighted least-squares solve on abscissae centred and scaled to −1 to 1,
  through the singular values of the weighted design. A rank below three is an error.
* Past the join, a quadratic that curves down goes on as it is. One that curves up would turn back,
  so the tail goes on from the quadratic's value at the join along the slope of the weighted
  straight line through the same points. The value is continuous at the join and the slope is not.
  When the quadratic is straight the two rules give the same tail, so a fit that changes from one
  to the other does not jump.
* The fitted tail is scaled to meet the sampled share at the join. A tail that still holds more
  than 1e-15 of its class at the end of the cropped grid (0.2 V past the last sample) is an error,
  rather than mass piled into the last bin.

In the unit tests, one sample moved across a bin edge, at every bin of both tails of a bounded ISI
histogram and at the innermost bin of every class of the coupled ideal PAM3 eye, moves no 1e-12
level by more than 1 mV. The four slicers of the uncoupled ideal eye read the same height.

The figures are read per slicer, and the bench prints the worst of the four.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - ``pam3.eye_width_ui``
     - width of the run of instants around the trained one whose estimated error ratio stays at or
       below 1e-12, at the trained threshold of each slicer (its DAC level plus its offset), narrowest
       slicer
   * - ``pam3.estimate_eye_height_mv``
     - lowest level of the upper symbols less the highest of the lower ones at 1e-12, at the trained
       instant, lowest slicer
   * - ``pam3.crosstalk_penalty_mv``
     - height with the neighbours quiet less the height with them switching, largest of the four slicers

The estimate's height is named apart from ``pam3.eye_height_mv``, the transistor lane's eye, and from
``pam3.model_eye_height_mv``, the noiseless model on the lane's own 254 symbols. Each figure line is
preceded by a comment that names the noise and jitter, the codes, the slicer that set it and all four
values.

The pam3 bench runs the estimate on its own characterisation at dq_logic's trained codes, right
after training and before the lane deck, and writes ``pam3_bathtub.png`` beside its log. The same
estimate runs on a fixture with::

   python3 -m dilinkscan.pam3eye tests/cases/pam3_plant_tt.json --budget

which takes its codes from the training rule on the PAM3 plant (``dilinkscan.training``). The option
``--budget`` adds the eye without noise or jitter, with each alone, and with the neighbours quiet,
and ``--seed`` changes the symbols. A fixture takes about 42 CPU-s at its 25 samples a UI. In a run by
hand on the tt fixture's edges interpolated to the characterisation's 125 samples a UI, 2^17 symbols
took 15 CPU-s against 11 CPU-s at 25. In the pam3 bench at tt (below) it took 45 CPU-s.

Figures from the fixtures
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``python3 -m dilinkscan.pam3eye tests/cases/pam3_plant_CORNER.json
--budget`` at commit 9411e1e, seed 20270115. The fixtures hold the synthetic PAM3 edges (a linear
FFE on the NRZ rise, the neighbours at half their NRZ edges), so the bench's figures on transistor
edges will differ.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (delay; e+ e− o+ o−)
     - Width (UI)
     - Height (mV)
     - Crosstalk penalty (mV)
     - Width, neighbours quiet (UI)
   * - tt
     - 43; 43 19 41 22
     - 0.238 (upper, even)
     - 21.7 (upper, even)
     - 2.6 (upper, even)
     - 0.263
   * - ss
     - 33; 44 19 41 21
     - 0.173 (lower, odd)
     - 15.7 (lower, even)
     - 10.2 (lower, odd)
     - 0.238
   * - ff
     - 31; 44 20 41 22
     - 0.202 (lower, even)
     - 23.9 (upper, even)
     - 1.4 (lower, odd)
     - 0.241

The width row (0.15 UI) and the crosstalk row (20 mV) are met at every corner from the fixtures.
The sampled eye, before any tail fit, is 54 to 61 mV high and 0.46 to 0.48 UI wide. Three more seeds
at ss (7, 11 and 12, the same command with ``--seed`` at commit f0c9afd) gave widths of 0.166, 0.173 and 0.171 UI and heights of 15.1 to 16.2 mV, so the
estimate carries about ±0.004 UI of sampling spread at 2^19 symbols.

The 0.25 UI stretch is missed at every corner. The budget shows where the width goes (worse slicer
at each step):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tails alone
     - With 3 mV noise
     - With 1 ps jitter
     - Both
     - Both, neighbours quiet
   * - tt
     - 0.403
     - 0.305
     - 0.298
     - 0.238
     - 0.263
   * - ss
     - 0.337
     - 0.227
     - 0.247
     - 0.173
     - 0.238
   * - ff
     - 0.374
     - 0.271
     - 0.270
     - 0.202
     - 0.241

The victim's own ISI at 1e-12 leaves 0.34 to 0.40 UI. The noise and the jitter each take about
0.1 UI of it, because the sampled eyes are only 54 to 61 mV high and the edges cross the thresholds
at a shallow slope, and together they take 0.16 to 0.17 UI. Crosstalk takes 0.025 UI at tt,
0.039 UI at ff and 0.065 UI at ss. At ss the neighbours lower the sampled eye by 7.5 mV before any
fit (61.5 against 54.0 mV, and 1.5 mV at tt), and the fitted tails carry that to 10.2 mV at 1e-12.
A wider eye needs less ISI or a larger step, for example from a trained FFE weight, which is not
built yet.

The bathtub at tt, from the same command with ``--plot doc/pam3_bathtub_tt.png`` at commit 9411e1e,
shows all four slicers at their trained thresholds:

.. image:: pam3_bathtub_tt.png
   :alt: The PAM3 model's bathtubs at tt

The upper eye of the even phase is the narrowest, and its bathtub is centred about 0.05 UI earlier
than the other three.

On the bench's transistor edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run on transistor edges (the pam3 bench at tt on commit 464bc9c) gave a closed eye, an
estimated height of −35.2 mV and a width of 0 UI. Its steps between long runs settled slowly (a
step from mid to high reached 0.86 of its size 12 UI after its 50 % point), and the sampled eye
closed as the sequence grew, from 45.5 mV at 1,024 symbols to 17.0 mV at 2^19. The cause was the
edge deck's held tail, which set the fitted low and mid levels 37 mV low (Agreement with the
transistor lane, above).

With the tail fixed, the estimate on each corner's own record is below. The records come from
``signoff sim signoff/dilinkscan.toml pam3 --corner CORNER`` on commit b72cc7d, and the figures from
``python3 -m dilinkscan.pam3eye characterisation.json`` on each record at commit 14b735f, whose
reference rule trains the same codes as the bench's dq_logic did. The noise is 3 mV rms at the input and the jitter 1 ps rms on WCK.

.. list-table::
   :header-rows: 1

   * - Corner
     - Width (UI)
     - Height (mV)
     - Crosstalk penalty (mV)
     - Sampled eye, no tails (mV, UI)
   * - tt
     - 0.210
     - 18.6
     - 9.2
     - 58.5, 0.496
   * - ss
     - 0 (closed)
     - −21.7
     - 30.4
     - 26.5, 0.336
   * - ff
     - 0.268
     - 24.8
     - 1.9
     - 62.0, 0.496

The width row (0.15 UI) is met at tt and ff and the stretch (0.25 UI) at ff alone. At ss the eye is
closed at 1e-12, and the crosstalk row (20 mV) is missed there. With the neighbours quiet the ss
sampled eye is 45.5 mV high against 26.5 mV with them switching, so at ss the neighbours take about
19 mV before any tail is fitted, where at tt they take 5.5 mV. The 254 symbols of the ss lane deck
gave a transistor eye of 45.6 mV, which the model matched within 6.8 %, so the estimate's longer
sequence is what finds the worse crosstalk.

The eye at ss
~~~~~~~~~~~~~

The pam3 bench at ss on the tree of 5e93f29 (``signoff sim signoff/dilinkscan.toml pam3 --corner ss
--out build/signoff/ssp3_ss``) gave the same figures as
b72cc7d: trained delay 12 and thresholds 43, 18, 38 and 21, a width of 0 UI, a height of −21.65 mV
and a crosstalk penalty of 30.39 mV, with an edge fit residual of 0.51 mV and an edge deck of
953 CPU-s.

The crosstalk comes from where the victim samples against the neighbours' edges. The model's
neighbour edges are fitted at the corner itself from the PAM3 edge deck, in which the neighbours
are the bench's 40 Ω sources with 15 ps edges, swinging VDDQ (0.665 V at ss) into 60 Ω times
rscale (69 Ω at ss). They switch at fixed bench times, so their bursts at the slicer input sit at
the same place in the UI at every corner, while the victim's own edge moves with its transmitter. On
the ss record a neighbour's half-swing rise dips to −2.7 mV at 5.16 UI after launch, and the
victim's step from LOW to HIGH crosses its 50 % point at 6.56 UI. On the tt record of an earlier
pam3 run (the one whose edge deck held the tail at the wrong pair) the dip is at 5.14 UI and the
victim's 50 % point at 6.30 UI, 0.26 UI earlier. A neighbour's symbols can move the victim's sample
by at most the sum of its pulse's magnitudes at that sample's phase. ``python3 -m
dilinkscan.pam3crosstalk build/signoff/ssp3_ss/spec/pam3/ss/characterisation.json --codes
43,18,38,21,12`` prints that sum and then reruns the estimate with the neighbours' edges moved
against the victim's. At the trained instant (7.06 UI after launch) the sums are 6.34 and 6.18 mV
a half swing, where over the whole UI they range from 1.2 to 6.8 mV, so the victim samples close
to the neighbours' worst phase.

.. list-table::
   :header-rows: 1

   * - Neighbours moved (UI)
     - Width (UI)
     - Height (mV)
     - Crosstalk penalty (mV)
     - Sampled eye (mV)
   * - −0.50
     - 0
     - 6.1
     - 2.0
     - 43.0
   * - −0.25
     - 0
     - −15.8
     - 23.7
     - 30.0
   * - 0 (the bench)
     - 0
     - −21.6
     - 30.4
     - 26.5
   * - +0.25
     - 0
     - 0.1
     - 9.9
     - 40.0
   * - +0.50
     - 0
     - 6.0
     - 1.9
     - 44.0

The quiet sampled eye is 45.5 mV in every row. Half a UI away from the bench's timing the
neighbours take 2 mV, so it is not the coupling that grows at ss (over the whole UI the summed
pulse reaches 6.8 mV at ss and 9.1 mV on the earlier tt record). The timing of the neighbours against the victim is a bench choice that the specification does not fix,
and over one UI of it the penalty at ss runs from 1.9 to 30.4 mV. The bench keeps its timing,
because moving the neighbours to where the estimate is best would ease the measurement rather than
improve the design. Note also that with the neighbours half a UI away the eye still has no width
at 1e-12. With them quiet its heights at the trained instant are 16.9 mV (upper eyes) and 7.9 to 8.1 mV
(lower eyes), so the victim's own eye at ss is too small for the trained thresholds to sit inside
it at 1e-12.

The neighbours' held level is a smaller error of the model. Their fitted edges are free for 10 UI
and then hold +0.61 and +0.71 mV a half swing, where the transistors settle back to zero. The
``neighbours`` stimulus of ``dilinkscan.pam3check`` holds the victim at MID while each neighbour
steps through LOW, MID and HIGH for 40 UI each. Its deck at ss with the cells and codes of the run
above (``python3 -m dilinkscan.pam3check build/signoff/ssp3_ss/spec/pam3/ss neighbours OUT``,
523 CPU-s) shows the victim settle back about 18 UI after each step and end every run within
0.002 mV of its level, while the model leaves it 0.61 to 1.42 mV away. The model follows the deck within 0.73 mV rms and
1.65 mV at most. A refit of the ss edge waveform with the neighbours' edges free for 20 UI and zero
after (a change to the solver made by hand and not kept) left 0.44 mV of residual and gave a
crosstalk penalty of 31.0 mV and a height of −22.3 mV, so the held level is not what closes the
eye. The bench's fit is unchanged, since the change would move the tt and ff figures, which were
not rerun with it.

The fixture ``tests/cases/pam3_plant_ss.json`` gives 0.173 UI and 10.2 mV on the same neighbour
timing for two reasons. Its victim is the linear driver on the NRZ rise of an older plant, whose
pulse peaks at 6.88 UI against 7.10 UI on the transistor record, so it samples at 6.83 UI, where
its neighbours' sums are 3.25 and 2.95 mV a half swing. Its levels are also those of the linear
driver, which puts LOW about 56 mV high at tt, so its quiet sampled eye is 61.5 mV against 45.5 mV.

The design attempts at ss are in the design failures note (PAM3 eye closed at ss). None met the
width, the crosstalk or the decision margin row, so all three stay pending at ss. The nearest was a
mid share of 17, which took the estimate's height from −21.65 to −15.5 mV and the transistor eye
from 45.6 to 50.4 mV, and overshoots by about half a step.

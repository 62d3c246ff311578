Slicer residual offset
======================

Every slicer has an input-referred offset, and threshold training moves its DAC code until
the offset no longer matters. The slicer bench (``python3 -m dilinkscan.slicer``, bench ``slicer``)
checks how well that works on transistors. It trains each of eight mismatched slicers with the
logic's threshold rule against a DC eye and then measures where the slicer really trips with
the code that it got. The distance from that trip point to the middle of the eye is the residual
offset, and the specification holds the worst seed to 8 mV at every corner.

Testbench
---------

One deck holds eight copies of the receiver's threshold path side by side, one for each mismatch
seed. A copy shares nothing with the others except the ideal supplies and the clock and input
sources, each behind a separate resistor, so a slicer's kickback never reaches another seed.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - In each copy
   * - slicer
     - circuits/slicer.sp, with 12 mV sigma of delvtrand on every device and 25 mV more on the input
       device, as in the lane (a positive delvtrand lowers the threshold, so the slicer trips low)
   * - threshold_dac
     - circuits/threshold_dac.sp with 12 mV sigma of delvtrand on every device, set by ``alter`` on
       each instance because the cell has no mismatch parameters. Its output (about 62 kΩ behind
       20 fF) is the slicer's reference. The code inputs are DC logic levels
   * - input
     - a bench source behind 27 Ω (the line and the 60 Ω termination in parallel) into the pad's
       200 fF. During training it is a DC eye of 100 mV centred on 0.7·VDDQ, high at the first
       sampling edge and changing level half a period after each edge
   * - clock
     - 8 GHz, 15 ps edges, behind 50 Ω. The rising edge is the sampling edge
   * - VDDQ
     - one source for each copy, so that the DAC current at the operating point shows a false operating
       point (more than 100 µA fails the run)

The mismatch comes from ``numpy.random.default_rng(seed)`` for seeds 1 to 8, drawn for the
slicer's parameters in name order and then for the DAC's transistors in netlist order.

Every point starts from an operating point with its codes applied, so the DAC is settled and no
time goes into its settling (up to 6.4 ns at ss). A point is then a short transient. A decision is
the sign of outp − outn 50 ps after the clock's rising crossing of VDD/2, and a decision whose
outputs differ by less than 10 % of their swing there is unresolved.

Training
--------

``training.threshold_search`` runs unchanged for every seed. It makes a coarse pass over every
fourth code, takes the widest open run, searches each edge code by code and returns the midpoint.
A code is closed when any of its six decisions (1 and 0 in turn) is wrong or unresolved.

The eight seeds are trained in step. The rule is run again on the codes already known until it asks
for one that is not known, and then all the seeds' missing codes go into one batch of transients.
A missing coarse code brings in the whole coarse pass, and a missing edge code brings in the three
codes between two coarse codes. Training therefore takes three batches of 16, 3 and 3 transients,
and each transient carries a code for every seed. The 16 coarse points run as two ngspice processes
side by side.

Trip point and residual
-----------------------

With its trained code applied, each slicer's trip point is found by bisection on a DC input. Each
point is a transient from the operating point with three decisions, and the input counts as above
the trip when most of them are 1. The bracket is the eye middle ±75 mV, and both ends are checked
first. It is centred on the eye, not on the reference, because an untrained slicer 2.5 sigma off
sits outside ±75 mV of its reference. Ten steps leave 0.15 mV of bracket.

The residual is the trip point minus the eye middle, and the bench prints the worst seed's
magnitude as slicer.residual_offset_mv. The DAC step is 1 LSB (5.4 mV at ss, 5.7 mV at tt, 5.9 mV at
ff), and the midpoint of the open range can sit up to about 1 LSB from the eye middle, because each
edge of the range is quantised and the rule rounds the midpoint down. The offset column is the trip
point minus v(ref) at the trained code, that is the slicer's imposed and random offset.

Reference motion
----------------

The reference moves while the slicer works. The clock's rising edge pulls it down through the
reference device, and each decision kicks it again. One transient at the trained codes, with the eye
toggling every cycle, runs for five time constants of the reference (62 kΩ·rscale times
20 fF·cscale), then eight more cycles. v(ref) sampled at the last eight rising clock edges gives
slicer.reference_motion_mv, the worst seed's peak-to-peak. A code that decides wrongly anywhere in
this run fails the bench. Between the edges the reference swings 5 to 11 mV, and the table gives
that too. A smaller decoupling capacitor or a weaker DAC shows first in this figure.

Once the kickback has settled, the reference sits 2 to 3 mV above its operating point at the
sampling edges, and about 1 mV below it at the first edges after the operating point. The bench
trains and measures the trip point from operating points, so both see the same early reference and
the shift does not enter the residual. In the lane the shift is always there, and the lane's
decision margin, which takes v(ref) from its own deck, includes it.

Results
-------

From ``signoff sim signoff/dilinkscan.toml slicer --corner X`` at each corner. CPU time is
ngspice's, one thread a run, in 35 transients.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - slicer.residual_offset_mv, worst seed (mV)
     - 4.91 (seed 3)
     - 3.15 (seed 4)
     - 3.30 (seed 8)
   * - residuals of the eight seeds (mV)
     - −4.91 to −0.66
     - −3.15 to +1.54
     - −3.30 to +0.81
   * - 1 LSB (mV)
     - 5.15
     - 4.88
     - 5.41
   * - slicer.reference_motion_mv, worst seed (mV)
     - 0.59
     - 0.34
     - 1.03
   * - reference swing between edges (mV)
     - 6.9 to 7.6
     - 5.1 to 5.6
     - 9.9 to 11.1
   * - reference shift in periodic operation (mV)
     - +2.3 to +2.6
     - +1.9 to +2.1
     - +2.7 to +3.1
   * - ngspice CPU time (s)
     - 77
     - 85
     - 75

The table was read with the DAC's earlier step of VDDQ/136 (56 kΩ at the reference). With the step
of VDDQ/124, `signoff sim` of the slicer bench at each corner on commit a633fda printed a worst
residual of 4.47, 4.61 and 5.64 mV at tt, ss and ff (LSB 5.65, 5.36 and 5.93 mV), reference motion
of 0.59, 0.35 and 1.02 mV, and slicer.dac_end_codes of 15, 14 and 16 codes, the smallest distance
from any seed's open range to an end of the DAC.

The seeds at tt:

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 20 20 22

   * - Seed
     - Code
     - Open range
     - Offset (mV)
     - Residual (mV)
     - Motion at edges (mV)
   * - 1
     - 37
     - 28 to 46
     - −27.3
     - −1.54
     - 0.52
   * - 2
     - 41
     - 32 to 50
     - −47.2
     - −0.81
     - 0.59
   * - 3
     - 25
     - 17 to 34
     - +31.2
     - −4.91
     - 0.49
   * - 4
     - 32
     - 24 to 41
     - −3.2
     - −3.15
     - 0.43
   * - 5
     - 33
     - 25 to 42
     - −9.2
     - −4.03
     - 0.58
   * - 6
     - 37
     - 28 to 46
     - −26.4
     - −0.66
     - 0.51
   * - 7
     - 40
     - 31 to 50
     - −43.5
     - −2.27
     - 0.50
   * - 8
     - 27
     - 18 to 36
     - +24.1
     - −1.68
     - 0.49

Seed 3 shows the quantisation. Its open range of 17 to 34 has its middle at 25.5, and the rule
takes 25, half an LSB lower. The range's own middle already sat 2.3 mV below the eye middle because
each of its edges falls between two codes.

Limits of the bench
-------------------

The eye is DC, so the bench shows neither ISI nor noise, and the lane covers those. The clock comes
from a bench source behind 50 Ω rather than the clock buffer, whose edges at the slicers are faster
(7 ps at ss), so the kick at each edge can differ from the lane's. Decisions are read by the bench,
not by dfe_select. A seed whose trip point lies outside the bracket, or that finds no open coarse
code, fails the run rather than printing a figure.

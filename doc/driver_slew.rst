Driver slew control
===================

The pad's 20-80 % edge is set by how fast each segment's pre-driver moves its leg's gate. With one
fixed pre-driver the falling edge was 14.4 ps at ff and 24.7 ps at ss, a spread of 1.72 to 1 against
the 15 to 25 ps window's 1.67, so the pre-driver's strength now follows a setting from 0 to 3. The
logic takes the setting from the transistor-only slew replica of the ZQ cell with
``training.slew_setting(units)``. A slow corner needs more replica units to reach the 240 Ω, and it
gets a higher setting and a stronger pre-driver.

Circuit
-------

The driver has two static inputs, sr0 and sr1 (sr1 is the high bit), which go to every segment. Each
segment inverts them with 1-fin inverters, as it does its enables. Each of the segment's four
pre-driver stacks (turn-on and turn-off of the pull-down and of the pull-up) keeps its data device
at w fins, fed from a supply node behind the enable device. The setting adds switched fingers beside
the enable device, each a setting device in series with a second enable device, so that a finger
never turns on a disabled leg. Every device is a whole number of fins times the segment weight w, so
every segment has the same pre-driver to leg ratio.

.. list-table::
   :header-rows: 1

   * - Setting
     - sr1 sr0
     - Supply side of each pre-driver stack
   * - 0
     - 0 0
     - enable device, w fins
   * - 1
     - 0 1
     - plus the sr0 pair, w fins each
   * - 2
     - 1 0
     - plus the sr1 pair, 4w fins each
   * - 3
     - 1 1
     - both pairs

The supply side saturates once it is several times wider than the data device, so setting 3 is only
about 0.4 ps faster than setting 2. The legs (nmos_slvt 20w fins with 680 Ω/w, pmos_slvt 16w fins
with 1000 Ω/w) are unchanged, and so are the impedance rows, because the pre-driver only decides how
fast the leg's gate reaches the rail.

Edges
-----

The rows below come from benches/driver.sp with its ``slew`` parameter set to each value, run as
edge-only copies of the bench (its transient and measurements, without the impedance sweeps) in
build/. Each cell gives rise / fall in ps, and an x marks an edge outside 15 to 25 ps. The conditions
are the three corners and four crossings.

.. list-table:: Codes 24 (nominal)
   :header-rows: 1

   * - Condition
     - Setting 0
     - Setting 1
     - Setting 2
     - Setting 3
   * - tt
     - 21.9 / 21.2
     - 18.7 / 18.6
     - 16.0 / 16.0
     - 15.6 / 15.6
   * - ss
     - 26.1 / 29.1 x
     - 22.5 / 26.1 x
     - 19.3 / 22.8
     - 18.9 / 22.3
   * - ff
     - 20.9 / 17.8
     - 17.6 / 15.4
     - 14.8 / 13.1 x
     - 14.4 / 12.7 x
   * - ss, 0 °C
     - 22.8 / 24.1
     - 19.6 / 21.4
     - 17.0 / 18.7
     - 16.7 / 18.4
   * - ff, 105 °C, 0.665 V
     - 24.1 / 23.7
     - 20.3 / 20.7
     - 17.0 / 17.4
     - 16.5 / 17.0
   * - ss, rscale = cscale = 0.85
     - 24.2 / 28.7 x
     - 20.6 / 25.3 x
     - 17.4 / 21.7
     - 17.0 / 21.2
   * - ff, rscale = cscale = 1.15
     - 23.2 / 18.8
     - 19.9 / 16.6
     - 17.1 / 14.5 x
     - 16.8 / 14.2 x

.. list-table:: Codes 20 on both legs
   :header-rows: 1

   * - Condition
     - Setting 0
     - Setting 1
     - Setting 2
     - Setting 3
   * - tt
     - 21.8 / 21.9
     - 18.7 / 19.3
     - 16.1 / 16.7
     - 15.7 / 16.3
   * - ss
     - 26.1 / 29.7 x
     - 22.5 / 26.9 x
     - 19.5 / 23.6
     - 19.1 / 23.1
   * - ff
     - 20.6 / 18.1
     - 17.3 / 15.7
     - 14.6 / 13.4 x
     - 14.3 / 13.1 x
   * - ss, 0 °C
     - 22.8 / 25.0
     - 19.8 / 22.4
     - 17.3 / 19.7
     - 17.0 / 19.3
   * - ff, 105 °C, 0.665 V
     - 23.8 / 24.3
     - 20.1 / 21.2
     - 16.9 / 17.9
     - 16.4 / 17.5
   * - ss, rscale = cscale = 0.85
     - 24.3 / 29.5 x
     - 20.7 / 26.3 x
     - 17.6 / 22.7
     - 17.2 / 22.1
   * - ff, rscale = cscale = 1.15
     - 23.0 / 19.2
     - 19.8 / 17.0
     - 17.2 / 14.9 x
     - 16.8 / 14.7 x

.. list-table:: Codes 32 on both legs
   :header-rows: 1

   * - Condition
     - Setting 0
     - Setting 1
     - Setting 2
     - Setting 3
   * - tt
     - 22.2 / 20.4
     - 18.8 / 17.8
     - 15.9 / 15.1
     - 15.6 / 14.8 x
   * - ss
     - 26.3 / 28.2 x
     - 22.5 / 25.0 x
     - 19.1 / 21.6
     - 18.7 / 21.0
   * - ff
     - 21.3 / 17.4
     - 17.9 / 15.0 x
     - 15.0 / 12.6 x
     - 14.6 / 12.3 x
   * - ss, 0 °C
     - 22.8 / 22.9
     - 19.5 / 20.1
     - 16.7 / 17.4
     - 16.4 / 17.0
   * - ff, 105 °C, 0.665 V
     - 24.6 / 23.3
     - 20.7 / 20.1
     - 17.1 / 16.8
     - 16.7 / 16.4
   * - ss, rscale = cscale = 0.85
     - 24.2 / 27.5 x
     - 20.5 / 24.1
     - 17.3 / 20.5
     - 16.8 / 20.0
   * - ff, rscale = cscale = 1.15
     - 23.5 / 18.5
     - 20.0 / 16.1
     - 17.0 / 13.9 x
     - 16.7 / 13.5 x

ZQ calibration will find a pull-down code near 30 units at ss and near 20 at ff. At those codes ss holds 18.9 / 21.5 ps at setting 3 (19.3 / 22.0 at setting 2), ss with rscale and cscale at 0.85 holds 17.0 / 20.4, and ff holds 20.6 / 18.1 at setting 0. A higher code moves the falling edge 1 to 2 ps faster from 20 to 32 units, and the rising edge by less than 0.7 ps.

.. list-table:: Codes 30 on both legs, the ss calibration
   :header-rows: 1

   * - Condition
     - Setting 0
     - Setting 1
     - Setting 2
     - Setting 3
   * - ss
     - 26.4 / 28.6 x
     - 22.6 / 25.5 x
     - 19.3 / 22.0
     - 18.9 / 21.5
   * - ss, rscale = cscale = 0.85
     - 24.3 / 28.0 x
     - 20.6 / 24.6
     - 17.4 / 20.9
     - 17.0 / 20.4

Setting of each condition
-------------------------

The replica's count was estimated from a DC run of one replica unit (pmos_rvt, 4 fins, gate at
vss) with 0.5316 VDDQ across the 240 Ω, the balance point of the slew step. It is not the ZQ bench,
which also carries the comparator's offset and the search's rounding.

.. list-table::
   :header-rows: 1

   * - Condition
     - Replica units
     - Setting
     - Settings that hold at codes 20 to 32
     - Edges at its setting, codes 24 (ps)
     - Margin (ps)
   * - tt
     - 15.8
     - 1
     - 0 to 2
     - 18.7 / 18.6
     - 3.6
   * - ss
     - 24.1
     - 3
     - 2, 3
     - 18.9 / 22.3
     - 2.7
   * - ff
     - 11.1
     - 0
     - 0
     - 20.9 / 17.8
     - 2.8
   * - ss, 0 °C
     - 21.2
     - 2
     - 1 to 3
     - 17.0 / 18.7
     - 2.0
   * - ff, 105 °C, 0.665 V
     - 14.2
     - 1
     - 0 to 3
     - 20.3 / 20.7
     - 4.3
   * - ss, rscale = cscale = 0.85
     - 24.1
     - 3
     - 2, 3
     - 17.0 / 21.2
     - 2.0
   * - ff, rscale = cscale = 1.15
     - 11.1
     - 0
     - 0, 1
     - 23.2 / 18.8
     - 1.8

The rule that matters is that an ff count must give setting 0 and an ss count setting 2 or 3. At
ff, setting 1 holds at codes 20 and 24 but its falling edge is 15.0 ps at code 32.
The crossings move rscale and cscale, which the replica doesn't see, so they share their corner's
count and must hold at its setting. The hot, low-supply ff lands 0.2 units above the limit of 14, and
it holds at setting 0 as well (rising edge 24.1 ps at codes 24 and 24.6 ps at 32).

Bench
-----

benches/driver.sp sets ``.param slew=1``, the setting that tt gets. At that default the ss corner's
falling edge is 26.1 ps, outside the window, because ss needs setting 2 or 3. Until the bench takes
the setting from the ZQ result, each corner is run with its own setting, for example
``signoff sim signoff/dilinkscan.toml driver --corner ss --at slew=3`` (18.9 / 22.3 ps).

The bench runs the transient trapezoidal with a 0.5 ps step and 10 GΩ shunts on every node
(``rshunt=1e10``, 70 pA at VDD). With the slew fingers, gear and larger steps stopped on a timestep
too small at several settings, and the operating point at 0 °C failed without the shunts. The
impedance rows at tt are unchanged by the slew fingers (39.0 to 42.3 Ω and 58.8 to 61.6 Ω).

Crossings
=========

The five signed-off corners pair slow transistors with the high resistor and
capacitor sets and fast transistors with the low sets, and hold the supply at
1.62 V when slow and 1.98 V when fast. The specification's ranges also allow
the opposite pairings, so each block's shortest bench runs once at each of
those crossings before the corners count as closed. These runs are outside CI.
``make crossings`` runs every bench below one ngspice at a time, each in its
own folder ``build/crossings/BENCH/CROSSING/``, prints one line of figures a
run and writes the table ``build/crossings/summary.txt``. A run fails when
ngspice fails, when a measurement fails, or when one of the bench's figures is
missing or not a number. ``make crossings-BENCH`` runs one bench, and
``make crossings-blocks`` the reference, driver and comparator benches.

The reference, driver and comparator figures are from their schematics. The
array and overshoot figures are from the extracted array (the netlist that
``signoff extract`` writes to ``build/extracted/becat_array.spice``) with the
drawn wiring resistance, and the drivers as schematics. The tt column comes
from the same benches and decks (``make crossings-BENCH CROSSINGS=tt``) and is
given for comparison only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Resistor and capacitor set
     - Temperature (C)
     - Supply (V)
   * - ss_low_cold
     - ss
     - low
     - -40
     - 1.62
   * - ss_low_hot
     - ss
     - low
     - 85
     - 1.62
   * - ff_high_cold
     - ff
     - high
     - -40
     - 1.98
   * - ff_high_hot
     - ff
     - high
     - 85
     - 1.98
   * - ff_hot_low_supply
     - ff
     - low
     - 85
     - 1.62
   * - ss_cold_high_supply
     - ss
     - high
     - -40
     - 1.98

The crossings are defined in ``benches/corner.sh`` beside the five corners.
A block bench's ``.lib`` line and ``.param vdd`` line are replaced by the
kit's section with the crossing's sets, its temperature and its supply. The
array and overshoot benches are signoff decks, which have neither line. For
them ``corner.sh -s`` writes the section, temperature and supply below the
title, replaces ``$ROOT`` with the project's folder, and includes every
netlist from ``build/extracted/``, ``build/xschem/`` and ``spice/`` (in that
order, as signoff supplies a drawn block's extracted netlist ahead of its
schematic) that defines a subcircuit the deck uses. A subcircuit that no
netlist defines stops the run.

The reference and comparator benches were run again on revision 049d29a,
with the drawn blocks' schematics: the reference with 20 um switch fingers
and the comparator with its 64 um2 pair. The array, overshoot and driver
benches were run again on revision bddb3dc, with the widened bank, the
array as drawn with its gate pins on one edge and the driver as one fixed
cell.

No block stopped working at a crossing, and none missed its budget. No block
was changed for the crossings. The driver bench was brought up to the current
leg, whose lower switch has a source port apart from vss and fingers of 2 um,
and now loads its two drivers with the base leg and with the bank's top bit.

Reference
---------

becat_reference, ``benches/reference.sp``. The gating switches must each stay
under 0.1% of a half of the string. Each half, taken as half the supply over
the string current, is 4.12 kohm at ss_low_cold, where the upper switch is
3.78 ohm (0.092%), the largest share of any crossing. The tap's own error
moves the calibrated r50 by about twice its value, under 0.04% at every
crossing. The source resistance is what the comparator's zq-side copy must
match, and it follows the resistor set (2.06 to 2.94 kohm).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
     - ff_hot_low_supply
     - ss_cold_high_supply
   * - tap_error_pct
     - -0.0046
     - -0.0176
     - -0.0016
     - -0.0064
     - 0.0012
     - 0.0016
     - -0.0084
   * - settle_ns
     - 34.17
     - 27.47
     - 28.77
     - 40.80
     - 43.40
     - 28.03
     - 40.97
   * - supply_current_ua
     - 180.5
     - 196.8
     - 185.1
     - 178.8
     - 168.2
     - 183.7
     - 180.2
   * - switch_upper_ohm
     - 3.080
     - 3.780
     - 3.782
     - 2.567
     - 2.694
     - 3.169
     - 2.947
   * - switch_lower_ohm
     - 2.623
     - 2.331
     - 3.642
     - 1.854
     - 2.843
     - 3.306
     - 2.025
   * - leakage_na
     - 0.0555
     - 0.0055
     - 1.123
     - 0.0142
     - 2.705
     - 2.293
     - 0.0126
   * - tap_off_v
     - 1.800
     - 1.620
     - 1.620
     - 1.980
     - 1.980
     - 1.620
     - 1.980
   * - source_resistance_ohm
     - 2493.1
     - 2057.7
     - 2188.2
     - 2768.0
     - 2943.7
     - 2204.9
     - 2746.8

Driver
------

becat_driver, ``benches/driver.sp``, one fixed cell, run on revision bddb3dc
with the widened bank's loads. Two drivers in parallel drive the base leg's
16 units of 9 fingers and its half-LSB element (292 um of gate), and one
drives the bank's top bit of 8 units of 16 fingers (256 um), the heaviest
net on one driver. Delays are from the input's half-supply crossing to the
output's, and edges from 10 to 90%. Every edge is under 3.1 ns against a
100 ns clock period. Leakage is each driver's supply current with its
output low.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
     - ff_hot_low_supply
     - ss_cold_high_supply
   * - base_delay_rise_ns
     - 0.5112
     - 0.7406
     - 0.6455
     - 0.4929
     - 0.5121
     - 0.5848
     - 0.5097
   * - base_delay_fall_ns
     - 0.5542
     - 0.714
     - 0.8038
     - 0.4117
     - 0.4651
     - 0.5928
     - 0.5137
   * - base_edge_rise_ns
     - 1.158
     - 1.755
     - 1.471
     - 1.078
     - 1.064
     - 1.336
     - 1.124
   * - base_edge_fall_ns
     - 0.8086
     - 0.8874
     - 1.117
     - 0.6071
     - 0.744
     - 0.8849
     - 0.719
   * - bank_delay_rise_ns
     - 0.8441
     - 1.197
     - 1.019
     - 0.8285
     - 0.8461
     - 0.9632
     - 0.8509
   * - bank_delay_fall_ns
     - 0.896
     - 1.153
     - 1.308
     - 0.6659
     - 0.7609
     - 0.9642
     - 0.8251
   * - bank_edge_rise_ns
     - 2.014
     - 3.058
     - 2.559
     - 1.875
     - 1.849
     - 2.325
     - 1.954
   * - bank_edge_fall_ns
     - 1.404
     - 1.538
     - 1.947
     - 1.056
     - 1.296
     - 1.532
     - 1.253
   * - base_leakage_na
     - 0.009688
     - 0.02602
     - 0.033
     - 0.01262
     - 0.1615
     - 0.1222
     - 0.01503
   * - bank_leakage_na
     - 0.004881
     - 0.008976
     - 0.01148
     - 0.006448
     - 0.08407
     - 0.06031
     - 0.00757

Comparator
----------

becat_comparator, ``benches/comparator_offset.sp``, with the real reference
on its minus input. The bench steps zq up and then down through the tap, so
each trip point is taken with plus first above and with minus first above.
The swapped setup puts the tap on plus, behind the zq-side copy of its own
network, and zq straight on minus. It shows the kick with both source networks
unequal and is no product wiring.

The product's offset is at most 0.555 mV (ss_low_hot), against 0.358 mV at
tt. It is largest at the three crossings with the low resistor set (0.39 to
0.55 mV), where the tap's source resistance is lowest (2.06 to 2.21 kohm)
while zq's own 200 ohm does not move. That is the likely cause, but no run has
separated it. At 1.62 V a 1% error of the replica moves zq by 4.05 mV, so
0.555 mV is 0.14% of r50, against the comparator's share of 1.0% of the
random budget. Every decision takes under 2.7 ns of the 50 ns that
compare is high. Mismatch is not part of this bench; the input-referred
offset under mismatch is row comparator_offset of the becat_comparator
configuration, on the extracted comparator at the five corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
     - ff_hot_low_supply
     - ss_cold_high_supply
   * - offset_mv
     - 0.3580
     - 0.3910
     - 0.5550
     - 0.1624
     - 0.3668
     - 0.5537
     - 0.1593
   * - offset_plus_first_mv
     - -0.3580
     - -0.3910
     - -0.5549
     - -0.1624
     - -0.3668
     - -0.5536
     - -0.1593
   * - offset_minus_first_mv
     - -0.3579
     - -0.3910
     - -0.5550
     - -0.1623
     - -0.3663
     - -0.5537
     - -0.1590
   * - offset_swapped_mv
     - -17.38
     - -16.78
     - -19.95
     - -14.17
     - -15.86
     - -20.96
     - -14.05
   * - decision_ns
     - 1.572
     - 2.355
     - 2.618
     - 0.9618
     - 1.237
     - 1.942
     - 1.236
   * - supply_current_ua
     - 6.194
     - 4.484
     - 5.526
     - 6.873
     - 7.914
     - 5.623
     - 6.696
   * - idle_current_na
     - 0.0575
     - 0.0261
     - 0.0849
     - 0.0706
     - 0.4372
     - 0.2899
     - 0.0435

Array search
------------

becat_array, ``benches/array.sp`` on the extracted array, an ideal-decision
search of the replica against 400 ohm (``make crossings-array``), run on
revision bddb3dc with the widened bank. It prints r50_ohm, which the
specification holds within 47.5 to 52.5 ohm, and the code, which row
code_window holds within 9.7 to 51.7 at the corners. Every crossing meets
both. The codes, 15 to 45, lie within the span of the five corners (12 at
ff_cold to 50 at ss_hot over the calibration row's mismatch samples),
because a crossing pairs a slow process with fast passives or the reverse,
and the two partly cancel.

.. list-table::
   :header-rows: 1

   * - Crossing
     - r50_ohm
     - code
   * - ss_low_cold
     - 50.260
     - 15
   * - ss_low_hot
     - 50.122
     - 25
   * - ff_high_cold
     - 49.905
     - 34
   * - ff_high_hot
     - 50.172
     - 45
   * - ff_hot_low_supply
     - 50.228
     - 22
   * - ss_cold_high_supply
     - 50.123
     - 36

Overshoot
---------

``benches/overshoot.sp`` on the extracted array of revision bddb3dc, the
legs off and the pad driven 0 to 2.5 V through 50 ohm, with the undershoot case to -0.4 V at
1.98 V that no row judges. It runs at each crossing's own supply
(``make crossings-overshoot``) and again at 1.62 V where the crossing's
supply is 1.98 V (``make crossings-overshoot_1v62``). The row
overshoot_stress is defined at 1.62 V, where every crossing gives 1.62 V: the
off upper device's gate-drain voltage with the pad at 0 V, which is the
supply itself. No voltage during the overshoot exceeds it. At a 1.98 V supply
the same resting voltage is 1.98 V, the device's rating, so stress_v equals
the limit there by definition and the overshoot adds nothing above it. The
undershoot case reaches 2.36 to 2.38 V at every crossing, as at the corners,
which is why the datasheet must state an undershoot limit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply (V)
     - stress_v
     - undershoot_stress_v
   * - ss_low_cold
     - 1.62
     - 1.620
     - 2.380
   * - ss_low_hot
     - 1.62
     - 1.620
     - 2.373
   * - ff_high_cold
     - 1.98
     - 1.980
     - 2.379
   * - ff_high_cold
     - 1.62
     - 1.620
     - 2.379
   * - ff_high_hot
     - 1.98
     - 1.980
     - 2.364
   * - ff_high_hot
     - 1.62
     - 1.620
     - 2.364
   * - ff_hot_low_supply
     - 1.62
     - 1.620
     - 2.365
   * - ss_cold_high_supply
     - 1.98
     - 1.980
     - 2.380
   * - ss_cold_high_supply
     - 1.62
     - 1.620
     - 2.380

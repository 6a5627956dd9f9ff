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

No block stopped working at a crossing, and none missed its budget. No block
was changed for the crossings. The driver bench was brought up to the current
leg, whose lower switch has a source port apart from vss and fingers of 2 um,
and now loads its two drivers with the base leg and with the bank's top bit.

Reference
---------

becat_reference, ``benches/reference.sp``. The gating switches must each stay
under 0.1% of a half of the string. Each half, taken as half the supply over
the string current, is 4.12 kohm at ss_low_cold, where the upper switch is
3.86 ohm (0.094%), the largest share of any crossing. The tap's own error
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
     - -0.0049
     - -0.0179
     - -0.0020
     - -0.0070
     - 0.0008
     - 0.0012
     - -0.0087
   * - settle_ns
     - 32.9
     - 26.4
     - 27.7
     - 39.3
     - 41.8
     - 26.9
     - 39.5
   * - supply_current_ua
     - 180.5
     - 196.8
     - 185.1
     - 178.8
     - 168.2
     - 183.7
     - 180.2
   * - switch_upper_ohm
     - 3.147
     - 3.861
     - 3.874
     - 2.639
     - 2.753
     - 3.223
     - 3.024
   * - switch_lower_ohm
     - 2.662
     - 2.389
     - 3.706
     - 1.866
     - 2.851
     - 3.332
     - 2.068
   * - leakage_na
     - 0.061
     - 0.0055
     - 1.132
     - 0.014
     - 2.817
     - 2.359
     - 0.013
   * - tap_off_v
     - 1.800
     - 1.620
     - 1.620
     - 1.980
     - 1.980
     - 1.620
     - 1.980
   * - source_resistance_ohm
     - 2493
     - 2058
     - 2188
     - 2768
     - 2944
     - 2205
     - 2747

Driver
------

becat_driver, ``benches/driver.sp``. The two-finger driver drives the base
leg's 16 units and its half-LSB element (388 um of gate), and the one-finger
driver drives the bank's top bit of 8 units (192 um), the heaviest gate net on
a one-finger driver. Delays are from the input's half-supply crossing to the
output's, and edges from 10 to 90%. Every edge is under 2.4 ns against a
100 ns clock period. Leakage is each driver's supply current with its output
low.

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
     - 0.673
     - 0.936
     - 0.809
     - 0.648
     - 0.668
     - 0.763
     - 0.663
   * - base_delay_fall_ns
     - 0.713
     - 0.904
     - 1.011
     - 0.536
     - 0.611
     - 0.775
     - 0.651
   * - base_edge_rise_ns
     - 1.531
     - 2.309
     - 1.934
     - 1.415
     - 1.404
     - 1.763
     - 1.478
   * - base_edge_fall_ns
     - 1.069
     - 1.153
     - 1.457
     - 0.802
     - 0.991
     - 1.176
     - 0.946
   * - bank_delay_rise_ns
     - 0.642
     - 0.917
     - 0.785
     - 0.630
     - 0.647
     - 0.733
     - 0.649
   * - bank_delay_fall_ns
     - 0.686
     - 0.875
     - 0.993
     - 0.513
     - 0.582
     - 0.737
     - 0.632
   * - bank_edge_rise_ns
     - 1.516
     - 2.302
     - 1.924
     - 1.398
     - 1.387
     - 1.738
     - 1.472
   * - bank_edge_fall_ns
     - 1.061
     - 1.157
     - 1.460
     - 0.795
     - 0.975
     - 1.153
     - 0.945
   * - base_leakage_na
     - 0.0059
     - 0.0097
     - 0.0108
     - 0.0085
     - 0.0969
     - 0.0636
     - 0.0111
   * - bank_leakage_na
     - 0.0049
     - 0.0089
     - 0.0121
     - 0.0063
     - 0.0898
     - 0.0609
     - 0.0075

Comparator
----------

becat_comparator, ``benches/comparator_offset.sp``, with the real reference
on its minus input. The bench steps zq up and then down through the tap, so
each trip point is taken with plus first above and with minus first above.
The swapped setup puts the tap on plus, behind the zq-side copy of its own
network, and zq straight on minus. It shows the kick with both source networks
unequal and is no product wiring.

The product's offset is at most 0.351 mV (ss_low_hot), against 0.150 mV at
tt. It is largest at the three crossings with the low resistor set (0.32 to
0.35 mV), where the tap's source resistance is lowest (2.06 to 2.21 kohm)
while zq's own 200 ohm does not move. That is the likely cause, but no run has
separated it. At 1.62 V a 1% error of the replica moves zq by 4.05 mV, so
0.351 mV is 0.09% of r50, against the comparator's share of 1.0% of the
random budget. Every decision takes under 2.1 ns of the 50 ns that
compare is high. Mismatch is not part of this bench, so the input-referred
sigma of at most 1.2 mV is not checked here.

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
     - 0.150
     - 0.318
     - 0.351
     - 0.055
     - 0.202
     - 0.349
     - 0.052
   * - offset_plus_first_mv
     - -0.149
     - -0.318
     - -0.351
     - -0.055
     - -0.202
     - -0.349
     - -0.051
   * - offset_minus_first_mv
     - -0.150
     - -0.219
     - -0.349
     - -0.051
     - -0.101
     - -0.346
     - -0.052
   * - offset_swapped_mv
     - -10.65
     - -10.38
     - -12.45
     - -9.03
     - -9.36
     - -12.96
     - -8.98
   * - decision_ns
     - 1.314
     - 2.004
     - 2.048
     - 0.832
     - 1.072
     - 1.592
     - 1.186
   * - supply_current_ua
     - 3.58
     - 2.69
     - 3.18
     - 4.07
     - 4.56
     - 3.30
     - 3.88
   * - idle_current_na
     - 0.035
     - 0.026
     - 0.064
     - 0.070
     - 0.417
     - 0.269
     - 0.043

Array search
------------

becat_array, ``benches/array.sp`` on the extracted array, an ideal-decision
search of the replica against 400 ohm (``make crossings-array``). It prints
r50_ohm, which the specification holds within 47.5 to 52.5 ohm, and the code,
which must stay within 4 to 59. Every crossing meets both. The codes lie
within the span of the five corners (5 at ff_cold to 56 at ss_hot over the
array row's mismatch samples), because a crossing pairs a slow process with
fast passives or the reverse, and the two partly cancel.

.. list-table::
   :header-rows: 1

   * - Crossing
     - r50_ohm
     - code
   * - ss_low_cold
     - 50.017
     - 9
   * - ss_low_hot
     - 50.166
     - 22
   * - ff_high_cold
     - 50.066
     - 34
   * - ff_high_hot
     - 49.928
     - 50
   * - ff_hot_low_supply
     - 50.204
     - 18
   * - ss_cold_high_supply
     - 49.846
     - 38

Overshoot
---------

``benches/overshoot.sp`` on the extracted array, the legs off and the pad
driven 0 to 2.5 V through 50 ohm, with the undershoot case to -0.4 V at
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

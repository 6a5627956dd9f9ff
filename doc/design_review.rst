Design review
=============

The plan was reviewed once before any design work, by reading and hand
calculation against the kit's model files and Liberty. Each finding below
gives the failing case, its severity, the fix taken into the plan and the row,
bench or test that covers it in this project. Where the cover is not built yet
the last column says so, and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wiring of 0.25 ohm a side is 1.0% of 50 ohm, the LSB is 1.0% at
       ff_cold, and the search stops 0 to +1 LSB high, the same sign as the
       wiring: 5.3% at ff_cold.
     - serious
     - Always-on half-LSB element in the main network (``xhalf`` in
       becat_array), wiring at most 0.1 ohm a side with the replica's copy
       at 8 times, budget split into systematic and random parts.
     - Rows r50_corners (calibration bench, every corner, schematic) and
       r50_mismatch. The wiring resistance is not in the schematic, and
       r50_mismatch needs the extracted array: both pending.
   * - 2
     - Capacitance-only extraction leaves wiring resistance out, so an
       extracted r50 reads up to 1% better than silicon.
     - serious
     - The layout script computes pad, zq and vss wiring resistance from
       the drawn geometry; extracted benches add it as kit metal resistors.
     - Not covered yet: comes with the drawn array and a test of the wiring
       computation on a known geometry (pending).
   * - 3
     - A single 90 ohm base leg at W = 2 um has sigma 4.7%; at 50 ohm 3 sigma
       is 7.5%.
     - serious
     - Base leg of 16 units of 1446 ohm (1740 um2 of poly); bank from
       one-LSB units, the replica from the same units.
     - Built in becat_array. Row r50_mismatch (12 samples at 5 corners)
       pending on the extracted array.
   * - 4
     - Comparator kickback: the 2.5 kohm tap recovers ten times slower than
       zq and reads as a 3 to 8% offset towards low r50.
     - serious
     - zq reaches the comparator through a series res_high_po and MIM that
       copy the tap's source network; input-referred sigma at most 1.2 mV.
     - Built in becat_comparator; ``make comparator-offset`` (both input
       orders, no locked row) and the r50 rows.
   * - 5
     - Trial and decision on the same rising edge decide each bit on the
       previous trial: code 15 (55.3 ohm) for a target of 27.
     - serious
     - Trial on the rising edge, decision on the falling edge, SR latch
       sampled on the next rising edge.
     - Calibration bench: code trace at tt and the search_errors figure;
       ``make ctrl-test`` on the RTL and its netlist. The logic bench row is
       pending with the model.
   * - 6
     - Power-down with clk running clocks two synchroniser flip-flops and a
       clock gate: 2.05 to 2.15 uA against 2 uA.
     - serious
     - clk gated with not-pd at the input, ahead of a synchroniser held
       clear by pd.
     - Row powerdown_current at ff_hot, clk running, the logic as its
       synthesised kit-cell netlist in transistors.
   * - 7
     - Replica bank bits 0 to 2 as series legs each with its own switch: the
       top switch has 0.16 V of overdrive at ss_cold and bit 0 is 20% weak.
     - minor
     - Series resistor units behind one switch stack with 1/8, 1/4 and 1/2
       of the unit's fingers (``xtrial0`` to ``xtrial2``).
     - Built. The model row at ss_cold and a replica bit-weight block run
       are not built yet (pending).
   * - 8
     - Drawn poly alone is about 0.073 mm2 at W = 2 um; 0.05 mm2 cannot hold.
     - minor
     - Area budget 0.12 mm2.
     - Datasheet area from the drawn layout: pending.
   * - 9
     - Undershoot to -0.4 V at 1.98 V puts 2.38 V across the upper device's
       oxide.
     - minor
     - Undershoot limit stated in the datasheet; the pad's clamp is relied
       on below it.
     - Undershoot bench, printed at every corner and judged by no row.
   * - 10
     - External resistor missing, shorted or off-value: the search
       saturates at code 0 or 63 and ready rises with no flag.
     - minor
     - range_error output when the search ends at 0 or 63.
     - Not built yet: comes with the rest of the logic and its bench
       (pending).
   * - 11
     - Settings other than 50 ohm drift up to 8% at the extreme corners.
     - minor
     - The model reports every setting.
     - Model row: pending.
   * - 12
     - The drawn array cannot be judged for DRC and LVS under the models
       configuration.
     - serious for layout
     - A locked becat_array limits file of kind analog comes with the
       layout.
     - becat_array configuration: pending.
   * - 13
     - The upper device's drain-source voltage reaches 1.7 to 1.85 V at
       ss_cold, not 1.6 V.
     - minor
     - Budget restated as the thinnest margin.
     - Row overshoot_stress at every corner.

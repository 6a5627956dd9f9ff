Design review
=============

The plan was reviewed once before any design work, by reading and hand
calculation against the kit's model files and Liberty. Each finding below
gives the failing case, its severity, the fix taken into the plan and the row,
bench or test that covers it in this project.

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
     - Rows r50_corners and r50_mismatch (calibration bench, every corner,
       12 samples a corner) on the extracted array with the drawn wiring
       resistance in series, and array_r50 of the becat_array
       configuration.
   * - 2
     - Capacitance-only extraction leaves wiring resistance out, so an
       extracted r50 reads up to 1% better than silicon.
     - serious
     - The layout script computes pad, zq and vss wiring resistance from
       the drawn geometry; extracted benches add it as kit metal resistors.
     - ``layout/becat_array.tcl`` writes the pad, zq, vss and vss_replica
       wiring as kit metal resistors, which every bench of the array puts in
       series; ``tests/layout`` checks the computation on a bus of known
       length, width and cut count.
   * - 3
     - A single 90 ohm base leg at W = 2 um has sigma 4.7%; at 50 ohm 3 sigma
       is 7.5%.
     - serious
     - Base leg of 16 units of 1446 ohm (1740 um2 of poly); bank from
       one-LSB units, the replica from the same units.
     - Built in becat_array. Rows r50_mismatch and array_r50, 12 samples
       at 5 corners on the extracted array.
   * - 4
     - Comparator kickback: the 2.5 kohm tap recovers ten times slower than
       zq and reads as a 3 to 8% offset towards low r50.
     - serious
     - zq reaches the comparator through a series res_high_po and MIM that
       copy the tap's source network; input-referred sigma at most 1.2 mV.
     - Built in becat_comparator and drawn as the mirror of the minus
       side's load. Row comparator_offset of the becat_comparator
       configuration (extracted, the macro's source networks, 12 samples at
       5 corners), ``make comparator-offset`` (both input orders) and the
       r50 rows with every analog block extracted.
   * - 5
     - Trial and decision on the same rising edge decide each bit on the
       previous trial: code 15 (55.3 ohm) for a target of 27.
     - serious
     - Trial on the rising edge, decision on the falling edge, SR latch
       sampled on the next rising edge.
     - Calibration bench: code trace and the search_errors figure at every
       corner; ``make ctrl-test`` on the RTL and its netlist; row
       logic_bench, whose bench checks the code found against a swept
       external resistor by the search rule on the model's replica.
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
     - Series resistor units behind one switch stack (``xtrial0_0`` to
       ``xtrial2_0``: 32, 16 and 8 bank units).
     - ``make replica-bit-weights`` at ss_cold (schematic): bits 0 to 2 read
       3.2, 1.3 and 1.3% above the main bits over 8. Row model_agreement
       types the composition into the model and compares it with the
       extracted array at every corner.
   * - 8
     - Drawn poly alone is about 0.073 mm2 at W = 2 um; 0.05 mm2 cannot hold.
     - minor
     - Area budget 0.12 mm2.
     - Superseded by finding 15: the array draws 0.0480 mm2 (becat_array
       configuration, figure becat_array.area_um2), as the datasheet
       states.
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
     - Built: becat_ctrl's range_error, held until the next pd. Row
       logic_bench (missing and shorted resistor give codes 0 and 63 with
       range_error, 400 ohm gives none) and row logic_reset (no unknown
       output after reset); planted fault
       ``tests/faults/range_error_on_trial_code.patch``.
   * - 11
     - Settings other than 50 ohm drift up to 8% at the extreme corners.
     - minor
     - The model reports every setting.
     - Row model_agreement: the model against the extracted array at all 31
       settings at code(n) of the calibrated code, at every corner; the
       datasheet's table of every setting. Row every_setting binds them
       (finding 29).
   * - 12
     - The drawn array cannot be judged for DRC and LVS under the models
       configuration.
     - serious for layout
     - A locked becat_array limits file of kind analog comes with the
       layout.
     - ``signoff/becat_array.toml``: DRC in KLayout and Magic, LVS,
       extraction and array_r50.
   * - 13
     - The upper device's drain-source voltage reaches 1.7 to 1.85 V at
       ss_cold, not 1.6 V.
     - minor
     - Budget restated as the thinnest margin.
     - Row overshoot_stress at every corner.

Review of the first transistor cut
----------------------------------

The first cut was read as netlists, waveforms and sign-off figures, and the
array's recomposition for area was read by hand calculation from the kit's
model files and Magic's technology file. Findings 14 to 23 and their cover in
this project follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Under mismatch the first cut's code reached 2 at ff_cold and 60 at
       ss_hot; the corners alone span 56 codes.
     - serious
     - LSB raised to 0.1725 mS (bank full scale 10.9 mS), fixed part lowered
       to 15.17 mS.
     - Rows r50_corners and r50_mismatch (calibration bench) and array_r50;
       the codes over the array row's samples run from 5 (ff_cold) to 56
       (ss_hot).
   * - 15
     - The first cut held 0.079 mm2 of poly, most of it in 63 one-LSB bank
       units and in replica legs eight times longer than the main legs.
     - minor
     - Main bank from 4-LSB units, replica legs as four elements of two
       segments; 0.025 mm2 of poly.
     - The drawn array, 0.0480 mm2, is the figure becat_array.area_um2 of
       the becat_array configuration.
   * - 16
     - The replica base of two units carried 55% of the replica's
       conductance at sigma 0.81% and gave 0.42% (1 sigma) of r50.
     - serious
     - Replica base from 18 base units as six strings of three, in one
       common-centroid row with the main base units.
     - Rows r50_mismatch and array_r50, 12 samples at five corners on the
       extracted array.
   * - 17
     - Contact heads (about 25 ohm a 2 um head) are in neither the model nor
       the extraction, so unequal segment lengths in main and replica would
       read 0.3 to 1% high in silicon unseen.
     - serious
     - Each group drawn from one segment length in both networks, none under
       50 um.
     - ``tests/layout``: on the extracted netlist, the base, bank and
       replica leg segments have one length each, and none is under 50 um.
   * - 18
     - The replica bank's bits 0 to 2 carry 5.5% of its conductance;
       narrowing them would move r50 by up to 0.27%.
     - minor
     - They stay at W = 2 um.
     - Built (every segment of the array is 2 um wide);
       ``make replica-bit-weights`` at ss_cold.
   * - 19
     - The array's locked row with samples and no corners ran its mismatch
       at tt alone.
     - serious
     - Corners listed in the locked row.
     - array_r50 at five corners with 12 samples each.
   * - 20
     - One vss port cannot carry both the main network's 0.1 ohm and the
       replica's 0.8 ohm, and widths and lengths alone leave out the cuts.
     - minor
     - The replica's vss is its own port, vss_replica, joined to vss one
       level up; the cuts are in the wiring computation.
     - ``tests/layout`` (known bus with cuts); every bench of the array has
       the four wiring resistances in series.
   * - 21
     - The build copied the shared lock over the project's copies, so
       signoff's lock check could not fail and CI named the shared folder.
     - minor
     - ``make lock`` is a separate target outside the build.
     - signoff's lock check in CI compares the committed copies.
   * - 22
     - Other settings after one calibration: 65 ohm reads +7.1% at ff_cold
       and 35 ohm +6.4% at ss_hot.
     - minor
     - None in the circuit at first; the bank code scaled to the setting,
       code(n), came with the modes.
     - Row every_setting: the settings bench, whole macro after one
       calibration, settings 0 to 30 within 5% at every corner. Row
       model_agreement prints both views at all 31 settings at code(n) at
       every corner, and the datasheet tabulates them.
   * - 23
     - pd falling while clk is high can let the synchroniser count that
       edge, so ready comes one clock early.
     - minor
     - An a21o in the input clock gate holds stop until clk is low, so the
       first edge after a release is always the next rising one.
     - ``make ctrl-test`` and row logic_bench release pd in both phases of
       clk: ready must rise on the 12th rising edge in the RTL, the kit-cell
       netlist and the model alike.

Review of the work beyond the specification
-------------------------------------------

These findings concern the signed-off revision and the plan's additions:
the comparator, reference and drivers drawn, the bank code scaled to the
setting, and background recalibration. Findings 24, 26 and 28 to 30 belong
to the two modes, which this revision builds.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A background bench that waits 1024 cycles between calibrations with
       the core clock co-simulated would take over an hour a corner.
     - serious
     - The bench restarts each background calibration by dropping recal
       for three cycles; the period is checked on the model.
     - The background bench, whole macro at every corner, restarts each
       background calibration by dropping recal for three cycles: 7.5 to
       11 minutes a corner on one ngspice thread (wall time from the run's
       file times; the deck prints no CPU time). Row
       logic_bench checks the 1024-cycle period, start to start, on the
       model.
   * - 25
     - Contact heads are in neither view. Calibration cancels them where
       the bank has range, not where a setting's code clamps, and they lift
       silicon's code at ss_hot.
     - serious
     - A head term per element in the model, zero when it is judged against
       the extracted array, and a printed silicon estimate; the bank is
       widened in the next array revision if the estimate passes code 59 or
       5%.
     - The model bench prints silicon_code and silicon_worst_error_pct at
       every corner (schematic leg with nrd and nrs, two heads of five cuts
       an element at the kit's rcp1); the datasheet tabulates them.
       ``tests/layout`` holds the drawn head cut count to the model's.
   * - 26
     - The update spike is neither bounded nor forced, and a combinational
       scaler adds hazards that the co-simulation cannot show.
     - serious
     - Every leg and bank gate from a flip-flop, a 385 ohm step across code
       32, row background_glitch, and a run on the kit-cell netlist.
     - Built: every leg and bank gate leaves a flip-flop on a gated clock
       of its own, and setting is synchronised. Row background_glitch: the
       background bench's 385 ohm step carries the code across 32 at tt,
       and the bench measures how long V/I lies beyond 5% of its new value,
       at every corner with the logic co-simulated. The same crossing with
       the logic as its kit-cell netlist in transistors at tt
       (``make background-netlist``) runs its background calibration out
       of step and gives no figure; it stands in signoff/pending after
       three attempts.
   * - 27
     - The drawn reference's and comparator's rows cannot see their
       layout: a reference drawn upper-then-lower, or a side-by-side input
       pair, gives the same figures.
     - serious
     - A test on each script's drawn geometry.
     - ``tests/layout/test_reference.py`` (upper and lower centroids within
       one segment pitch, a dummy at each end, the tap strap at the centre)
       and ``tests/layout/test_comparator.py`` (pair centroids within one
       finger pitch, dummies at both ends, mirrored latch pairs), each with a
       case that must fail; they catch the planted faults
       reference_halves_apart and comparator_right_dummy_left_out.
   * - 28
     - recal on the input clock gate gets no edge after ready, and clocks
       the logic in power-down.
     - minor
     - The input gate follows pd alone; recal only opens the core clock
       gate.
     - Built: recal and setting are synchronised on the input clock, which
       follows pd alone, and recal opens only the core clock gate. Row
       logic_bench: recal rising after ready starts a background
       calibration, recal falling aborts it, recal high at ready and recal
       before ready (cases "recal rising after wake-up edge N", "recal
       high before pd falls", "recal falling after background edge N",
       "recal pulses shorter than a clock" and "background period and
       tracking, recal held high"). Row
       powerdown_current: the powerdown bench runs with recal low and with
       recal high, clk running, and takes the worse.
   * - 29
     - Quantisation at other settings is ±(½ + ½ x 50/(65 - n)) LSB, not
       ±½ LSB.
     - minor
     - Budget corrected.
     - Row every_setting: the settings bench steps the whole macro through
       settings 0 to 30 after one calibration, clk running and recal low,
       within 5% at every corner; the datasheet gives the quantisation at
       each setting.
   * - 30
     - Background current is about 21 uA at tt and 24 uA at 1.98 V, plus
       the clocked logic, not 18 uA.
     - minor
     - Budget corrected.
     - The background bench prints background.current_ua at every corner:
       one calibration's ten cycles and the idle cycles with recal high,
       the calibration's share counted from its start edge to its last
       three idle cycles, the idle mean for the rest of the 1024: 21.6 uA
       at tt and 25.5 uA at ff_cold (sign-off run of revision bb33ea9). No
       row bounds it.
   * - 31
     - The driver limit's reasoning left out the comparator's copy network;
       settling to 0.1 LSB behind a 10 ns edge takes about 31 ns.
     - minor
     - Reasoning corrected; still inside the 50 ns phase.
     - Row driver_edge of the becat_driver configuration: the drawn driver,
       extracted, into the heaviest gate nets of the extracted array, five
       corners.

Review of the drawn core, the code range and the drawn macro
------------------------------------------------------------

These findings concern the revision with every analog block drawn and the
plan's next two steps: a wider bank that keeps every code clear of the ends
in both views, and the whole macro drawn as one cell. This revision builds
the array's part of findings 32, 33, 36, 37 and 38; findings 34 and 35 and
the macro's part of 32 belong to the drawn macro, and 39 to the pull-up
legs, neither of which is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The macro's straight straps cannot reach the array's gate pins, 22
       below, 14 above and 8 on the left; zq can be fed only at its strip's
       left end, while its wiring figure assumed a feed at the middle.
     - serious
     - Every gate pin on one edge in one order at a driver pitch; zq and
       vss_replica pins where the macro connects them, with their wiring
       computed for those feed points.
     - Built in the array: ``layout/becat_array.tcl`` brings all 45 gate
       pins out on metal2 along the lower edge at 3.68 um (slot k at
       x = 11.74 + 3.68 k um), in the order base, base, leg29 to leg0, bank5
       to bank0, replica, trial5 to trial0, and puts the zq and vss_replica
       pins on metal4 at the upper-left corner, their strips sized for that
       end feed so that zq is 8.000 times pad and vss_replica 8.001 times
       vss; becat_array's DRC and LVS. The macro's DRC, LVS and macro_r50
       come with the drawn macro.
   * - 33
     - A base 1 mS weaker at an LSB of 0.22 mS gives N = 26.2, and the
       lowest ff_cold sample falls below the 35 ohm window; the window has
       a solution only for an LSB at least 1.24 times the old one.
     - serious
     - LSB 1.35 to 1.4 times; N near 29 stated with its arithmetic; row
       code_window.
     - Built: LSB 1.36 times (0.2346 mS at tt), both banks on 2.5 um poly,
       N = 29 in ``rtl/becat_ctrl.sv`` with the window arithmetic. Row
       code_window: the calibration bench's code within 9.7 to 51.7 at
       every corner and sample (12 to 50 in the sign-off run of revision
       bddb3dc); row every_setting.
   * - 34
     - The netlist named as the macro's LVS schematic holds ideal 15 fF
       estimates and metal resistors of the wiring, which fail LVS.
     - serious
     - Bare netlists for both configurations, and a wrapper of estimates
       and wiring for the benches.
     - Not built yet; it comes with the drawn macro (signoff/pending).
   * - 35
     - Two neighbouring leg straps swapped, as the macro's planted fault,
       change nothing that LVS or macro_r50 sees.
     - serious
     - The macro's fault changes what LVS compares, and is aimed at LVS.
     - Not built yet; it comes with the drawn macro (signoff/pending).
   * - 36
     - The CI budget counted none of the new runs: about 175 CPU-minutes
       against 150.
     - serious
     - Settings held for three cycles a setting; the macro's fault aimed at
       LVS.
     - Settings hold three cycles. The macro's benches run the extracted
       array with each element's parallel fingers merged into one kit
       device (``scripts/merge_parallel_devices.py``), the unscaled-code
       fault is caught by logic_bench and the base-length fault by the
       array's LVS, so that neither reruns a whole-macro bench. ``.ci/run`` on a
       clean clone of revision bddb3dc took 1332 s of wall time and 123
       CPU-minutes on eight cores, against 3313 s and 312 CPU-minutes before.
   * - 37
     - Quantisation was quoted at tt and at 35 ohm; the worst is 65 ohm at
       ff_cold, ±1.7% at an LSB 1.4 times the old one.
     - minor
     - Budget corrected; every_setting about 2%.
     - Row every_setting (settings bench, every corner): +1.54% at worst,
       setting 4 at ff_hot, in the sign-off run of revision bddb3dc.
   * - 38
     - A weaker base lengthens each base unit, and the array grows to about
       0.06 mm², over its 0.05 mm² budget.
     - minor
     - Array budget about 0.06 mm²; macro at most 0.12 mm².
     - signoff's area figure becat_array.area_um2: 71289 um2, 0.0713 mm2,
       over the 0.06 mm2 plan by the routing band and the channel that bring
       every gate pin to one edge. The macro's 0.12 mm2 is judged with the
       drawn macro.
   * - 39
     - The pull-up's overshoot current was taken without the source's
       50 ohm: 2.4 to 5 mA, not 8 mA.
     - minor
     - Corrected in the plan.
     - The pull-up legs' own review, when they are built.
   * - 40
     - The calibration current named no averaging window, and a held code
       leaves 5% as the temperature moves, which Limits of use omitted.
     - minor
     - Window and limit stated.
     - Datasheet: row calibration_current, calibration and background
       figures, Limits of use.

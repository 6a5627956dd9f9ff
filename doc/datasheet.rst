Becat calibrated pull-down termination
======================================

Becat is a calibrated 50 ohm pull-down on-die termination for the 1.8 V
memory and serial port of a low-power microcontroller on SKY130. A network
of stacked-switch legs terminates the pad to ground at 65 to 35 ohm in 1 ohm
steps. At every wake-up a replica of the 50 ohm setting, at eight times the
impedance, is compared with an external 400 ohm resistor, and a six-bit
successive-approximation search trims a binary-weighted bank in the main
network and in the replica. The search finishes 1.1 to 1.2 us after
power-down is released. In power-down every leg is off and the macro draws
0.06 uA.

Each leg is a res_generic_po resistor on the pad side of two stacked
nfet_01v8 switches. The upper gate is held at vdd and the code drives the
lower one, so when a leg is off and the pad overshoots, the upper source
stops near vdd minus a threshold and no oxide or channel sees more than the
supply.

Block diagram
-------------

::

             vdd ──R_ext 400 ohm (board)──┐ zq
                                          │
      pad ──┬──────────┬──────────┐       ├───────────────┐
          base leg   30 thermo   main     replica         │ plus
          (16 units) legs        bank     (50 ohm setting  comparator ── decision ──┐
            │          │         (6 bit)   + bank, x8 Z)   │ minus (StrongARM +      │
           vss        vss        vss       vss     reference ───┘  SR latch)        │
                                                  (gated string)                    │
      setting[4:0] ── decoder ── thermometer ── drivers ── lower gates             │
      clk, pd ─────── sequencer and SAR ── replica trial, main code, enables ◄──────┘

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - Source
     - Content
   * - becat_array
     - ``spice/becat_array.spice``, drawn by ``layout/becat_array.tcl``
     - base leg of 16 units, half-LSB element, 30 thermometer legs, main
       bank, replica at 8 times the impedance with its bank, dummies
   * - becat_leg
     - ``xschem/becat_leg.sch``
     - the unit cell: res_generic_po (W = 2 um) and two stacked nfet_01v8
   * - becat_driver
     - ``xschem/becat_driver.sch``, drawn by ``layout/becat_driver.tcl``
     - inverter pair of one fixed size on every gate net, two on the base
   * - becat_reference
     - ``xschem/becat_reference.sch``, drawn by ``layout/becat_reference.tcl``
     - gated res_high_po string, mid tap on a 1.47 pF MIM capacitor
   * - becat_comparator
     - ``xschem/becat_comparator.sch``, drawn by
       ``layout/becat_comparator.tcl``
     - StrongARM latch with a 64 um2 input pair and NAND SR latch; zq
       through a copy of the tap's source network
   * - becat_ctrl
     - ``rtl/becat_ctrl.sv``
     - input clock gate, pd reset synchroniser, sequencer, 6-bit SAR,
       setting decoder
   * - becat
     - ``spice/becat.spice``
     - the assembly
   * - becat_model
     - ``rtl/becat_model.sv``
     - real-number model of the macro around becat_ctrl

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - pad
     - analog
     - termination node
   * - zq
     - analog
     - replica node; external 400 ohm 0.1% resistor to vdd
   * - vdd, vss
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - clk
     - input
     - 10 MHz calibration clock; may run during power-down
   * - pd
     - input
     - high: legs, reference and comparator off, logic reset
   * - setting[4:0]
     - input
     - 0 is 65 ohm, 15 is 50 ohm, 30 is 35 ohm; 31 is taken as 30
   * - ready
     - output
     - calibration done; the legs follow setting
   * - code[5:0]
     - output
     - each trial during calibration, then the calibrated bank code
   * - range_error
     - output
     - the search ended at code 0 or 63 (external resistor missing,
       shorted or off-value); held until the next pd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - clk frequency during calibration
     -
     - 10 MHz
     - 10 MHz
   * - External resistor on zq
     -
     - 400 ohm, 0.1%
     -
   * - Pad voltage, legs on
     - 0 V
     -
     - vdd
   * - Pad voltage, legs off (overshoot, 20 ns)
     - vdd - 1.98 V
     -
     - 2.5 V

Electrical characteristics
--------------------------

Every figure below is from the sign-off run of revision 049d29a (``.ci/run``
on a clean clone, ``signoff run`` on each configuration in ``signoff/``).
The leg array, drivers, reference and comparator are simulated as their
extracted layouts (Magic, capacitance only), the array with its drawn wiring
resistance in series. The wires between blocks are estimates (15 fF a gate
net and on tap, decision, compare and the reference's enable). The logic is
RTL co-simulated in Icarus behind kit-cell buffers (calibration), its
kit-cell netlist in transistors (power-down) or RTL inside the model (logic
rows); signoff labels the rows that simulate these kit cells "met on the
schematic", because the kit cells have no extracted layout. Resistance is V/I at a
pad voltage of 0.9 V. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot
(1.62 V, -40 and 85 C, the kit's high resistor and capacitor sets) and
ff_cold and ff_hot (1.98 V,
-40 and 85 C, the low sets). Mismatch runs take 12 fixed-seed samples at each
corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 18 20

   * - Parameter
     - Limit
     - Worst
     - Where
     - View
   * - 50 ohm setting after calibration, typical (r50_typical)
     - 47.5 to 52.5 ohm
     - 50.18 ohm
     - tt
     - every analog block extracted, whole macro
   * - 50 ohm setting after calibration, every corner (r50_corners)
     - 47.5 to 52.5 ohm
     - 50.23 ohm
     - ss_cold (least 50.15)
     - every analog block extracted, whole macro
   * - 50 ohm setting after calibration under mismatch (r50_mismatch)
     - 47.5 to 52.5 ohm
     - 50.53 ohm
     - ss_hot sample 11 (least 49.67)
     - every analog block extracted, whole macro
   * - the same within 3% (r50_stretch, a stretch row)
     - 48.5 to 51.5 ohm
     - 50.53 ohm
     - ss_hot sample 11
     - every analog block extracted, whole macro
   * - 50 ohm setting, array alone with an ideal decision, under mismatch
       (array_r50)
     - 47.5 to 52.5 ohm
     - 50.56 ohm
     - ff_hot sample 6 (least 49.50)
     - extracted array
   * - small-signal resistance change from 0.2 to 0.9 V, bank at full scale
       (small_signal_change)
     - at most 8%
     - 0.27%
     - ss_hot
     - extracted array and drivers
   * - code final after pd falls (code_final)
     - at most 5 us
     - 1.20 us
     - ss_cold (1.10 elsewhere)
     - every analog block extracted, logic co-simulated
   * - supply and pad current in power-down, pad at 0.9 V, clk running
       (powerdown_current)
     - at most 2 uA
     - 0.058 uA
     - ff_hot
     - every analog block extracted, logic as kit cells
   * - supply current during calibration, terminated load excluded
       (calibration_current)
     - at most 5 mA
     - 1.83 mA
     - tt
     - every analog block extracted
   * - largest switch voltage, legs off, pad 0 to 2.5 V through 50 ohm,
       vdd 1.62 V (overshoot_stress)
     - at most 1.98 V
     - 1.62 V
     - every corner
     - extracted array and drivers
   * - model against transistors at every setting, at the calibrated code
       (model_agreement)
     - at most 1.5 ohm
     - 0.0095 ohm
     - ff_hot (least 0.0011 at ff_cold)
     - model against extracted array
   * - failures of the self-checking bench around the model (logic_bench)
     - 0
     - 0 in 33 cases, 9494 checks
     - one run, model parameters at tt
     - RTL in the model
   * - outputs unknown after reset (logic_reset)
     - 0
     - 0
     - one run
     - RTL, kit-cell netlist and model in Icarus
   * - worst setup slack at the slow and fast corners, 5% derate
       (flow_setup_slack)
     - at least 0
     - 5.92 ns
     - slow (fast 8.44 ns)
     - routed, stock flow
   * - worst hold slack at the slow and fast corners, 5% derate
       (flow_hold_slack)
     - at least 0
     - 0.145 ns
     - fast (slow 0.551 ns)
     - routed, stock flow
   * - routing violations, DRC and antenna (flow_violations)
     - 0
     - 0
     - one run
     - routed, stock flow
   * - comparator input-referred offset at the trip, with the macro's
       source networks, under mismatch (comparator_offset)
     - -4.0 to 4.0 mV
     - -1.46 mV
     - ff_hot sample 6 (greatest +1.09)
     - extracted comparator
   * - reference tap against vdd/2, enabled, under mismatch (reference_tap)
     - -0.15 to 0.15%
     - +0.062%
     - ff_hot sample 8 (least -0.055)
     - extracted reference
   * - slower 10 to 90% driver edge into the heaviest gate net
       (driver_edge)
     - at most 10 ns
     - 3.06 ns
     - ss_cold (least 1.79 at ff_hot)
     - extracted driver into the extracted array
   * - drawn area of becat_array
     - 0.05 mm2 (budget)
     - 0.0480 mm2
     -
     - layout
   * - drawn areas of becat_reference, becat_comparator and becat_driver
     -
     - 9697, 2638 and 18.1 um2
     -
     - layout

The calibration bench found these codes and figures at each corner:

.. list-table::
   :header-rows: 1
   :widths: 12 10 26 12 12 12 16

   * - Corner
     - Code
     - Search trace
     - r50 (ohm)
     - Code final (us)
     - Current (mA)
     - Codes over 12 samples
   * - tt
     - 27
     - 32 16 24 28 26 27
     - 50.18
     - 1.10
     - 1.82
     - 27 to 28
   * - ss_cold
     - 38
     - 32 48 40 36 38 39 38
     - 50.23
     - 1.20
     - 1.61
     - 38 to 39
   * - ss_hot
     - 55
     - 32 48 56 52 54 55
     - 50.16
     - 1.10
     - 1.56
     - 54 to 56
   * - ff_cold
     - 5
     - 32 16 8 4 6 5
     - 50.15
     - 1.10
     - 2.15
     - 5 to 6
   * - ff_hot
     - 17
     - 32 16 24 20 18 17
     - 50.21
     - 1.10
     - 2.09
     - 17 to 18

The search trace lists the trial codes, and then the final code where the
load step drops the last trial's bit. That step moves code final from 1.10
to 1.20 us at ss_cold.

Calibration sequence
--------------------

Calibration runs at every release of pd, with clk running at 10 MHz. The
input clock gate opens on the first rising edge of clk after pd falls,
whatever the phase of clk when pd fell, so the sequence below counts rising
edges from that edge on.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Step
     - Rising edges
     - Action
   * - synchroniser
     - 1 and 2
     - pd's reset release is synchronised
   * - wake
     - 3 to 5
     - reference, replica and comparator clock on, replica bank at trial
       100000
   * - search
     - 6 to 11
     - a new trial on each rising edge, the comparator fires on the falling
       edge, MSB first; zq above the reference (replica too resistive) keeps
       the bit
   * - load
     - 12
     - code to the main bank, ready high, reference and replica off, clock
       stopped

ready rises on the 12th rising edge after pd falls, 1.1 to 1.2 us after
release at 10 MHz. The calibration bench measures code final at 1.10 us at
four corners and 1.20 us at ss_cold, where the load step changes the code.
The legs stay off until ready. A setting change during calibration is
ignored until ready, and afterwards the legs follow setting through the
combinational decoder with the clock stopped. pd rising at any step resets
the logic and turns the legs off at once. range_error is set at the load
step when the final code is 0 or 63 and is cleared by the next pd.

.. figure:: code_search.png

   The code during calibration at each corner, from the calibration bench
   (whole macro, extracted array, becat_ctrl co-simulated in Icarus). The
   short spikes are bits of one step changing a few nanoseconds apart.

Resistance at every setting
---------------------------

Only the 50 ohm setting is calibrated exactly. The bank's correction is
added to every setting, so the other settings drift at the extreme corners.
The table gives V/I at a pad voltage of 0.9 V at each corner after that
corner's calibration, from the model and from the transistors (extracted
array with its drawn wiring, each at its own calibrated code), as printed by
the model bench of the sign-off run of revision 049d29a. The model's code
equals the transistors' at every corner.

.. include:: datasheet_settings.rst

.. figure:: resistance_settings.png

   Resistance against setting at each corner after calibration, and the
   model's difference from the transistors (model bench).

.. figure:: resistance_pad_voltage.png

   V/I at the 50 ohm setting against pad voltage at each corner after
   calibration (model bench: the model and the extracted array).

Silicon estimate
----------------

Neither simulated view has the poly contact heads, and the extracted
switches carry the kit's default source and drain resistance. The model
bench therefore also runs the model with the element fitted on the leg
schematic, whose switches carry xschem's nrd = nrs = 0.29/W, and with two
heads an element of the drawn five cuts at the technology file's 152 ohm a
cut, scaled by the kit's poly contact resistance (rcp1) at the corner: 30.4
ohm a head at tt. The kit's rcp1 is 1.47 times typical at the high resistor
set and 0.42 times at the low set, before its temperature coefficient, a
wider spread than the 12.5% that the plan assumed. This is an estimate, not a row. The table gives the
calibrated code and each setting's error against 65 - n ohm after one
calibration, from the model bench of the sign-off run of revision 049d29a.

.. include:: datasheet_silicon.rst

The heads lift the code by two to seven codes. At ss_hot the estimate puts
it at 62, above 59, so the next revision of the array widens the bank. The
50 ohm setting stays within 0.7% at every corner; 35 ohm reads +8.1% at
ss_hot and 65 ohm +8.1% at ff_cold, because the bank's correction is added
to every setting alike.

The drawn stack has 0.09 um of diffusion from each gate to its contact row,
nrd = nrs = 0.045 at W = 2 um. One stack finger with those reads 739 ohm at
tt at 20 mV, against 788 ohm as extracted and 934 ohm with the schematic's
0.29/W (``make stack-finger-tt``). The drawn diffusion supports the
extracted view, within 7%, and the estimate's switch is the pessimistic side.

Layout
------

becat_array is drawn by one Magic Tcl script as a single band of 2 um poly
stripes with the switch stacks at the band's edges, main and replica base
units in one common-centroid group, the replica's bank and leg segments
interdigitated with their main counterparts, a dummy stripe at each end and
a substrate ring. It is 175 by 274 um, 0.0480 mm2 (signoff's figure
becat_array.area_um2 = 48010 in the sign-off run of revision 049d29a), with
0.0258 mm2 of poly. It is clean in DRC (KLayout and Magic) and matches its
schematic in LVS. The drawn
wiring is 0.084 ohm at pad, 0.067 ohm at vss, 0.674 ohm at zq and 0.539 ohm
at vss_replica, as computed by the layout script.

.. figure:: becat_array.png

   becat_array as drawn (``make layout-picture``).

becat_reference is one row of eight res_high_po segments (W = 2.85 um,
L = 130 um): a dummy, the upper and lower halves' segments in the order
upper, lower, lower, upper, upper, lower, and a dummy. The halves' centroids
lie a third of a segment pitch apart. The tap strap runs on metal2 over the
segments' upper heads and is fed at its centre, the string's ends go down to
two metal3 buses, and the 27 by 27 um MIM sits above the strap. The upper
switch (60 fingers of 20 um) and the lower switch (24 fingers of 20 um) sit
below, with the enable buffer and keeper, inside a substrate ring. It is
41.1 by 234.3 um, 9697 um2 (becat_reference.area_um2).

becat_comparator is drawn about one axis, the plus side on the left and the
minus side its mirror. The input pair's 16 fingers of 8/1 form one
common-centroid group with a dummy at each end, and the latch, reset and
buffer devices are mirrored pairs. The plus side's 2.3 kohm res_high_po and
its MIM sit on the left, routed as the minus input's track is on the right.
It is 70.8 by 37.1 um, 2638 um2 (becat_comparator.area_um2).

becat_driver is one fixed cell of two inverters, nfets of 1 um over the vss
rail and hvt pfets of 3 um under the vdd rail, 2.6 by 6.9 um, 18.1 um2
(becat_driver.area_um2). The base net takes two instances; every other gate
net takes one.

Each is clean in DRC (KLayout and Magic) and matches its schematic in LVS
in the sign-off run of revision 049d29a. A test on the reference's drawn
geometry and one on the comparator's check the centroids, the dummies, the
tap strap and the mirrored pairs (``tests/layout``).

.. figure:: becat_reference.png

   becat_reference as drawn (``make layout-picture``).

.. figure:: becat_comparator.png

   becat_comparator as drawn (``make layout-picture``).

.. figure:: becat_driver.png

   becat_driver as drawn (``make layout-picture``).

becat_ctrl is placed and routed by the kit's stock OpenROAD flow on
sky130hd (``make flow``) as a block of 66.8 by 66.8 um. Synthesis gives
191 cells, 15 of them flip-flops. The flow took 125 s of wall time and 153 s
of CPU in the same run.

.. figure:: becat_ctrl.png

   becat_ctrl after the stock flow (``make flow-picture``).

Limits of use
-------------

The stacked switch protects against overshoot only. Below vss the upper
device turns on with its pad-side terminal as source, and the voltage across
its oxide is vdd plus the undershoot. The overshoot bench reads 2.37 to 2.38
V at -0.4 V with vdd at 1.98 V, at every corner (no row judges it). To keep
every device under 1.98 V the pad must stay above vdd - 1.98 V, which allows
no undershoot at 1.98 V, 0.18 V at 1.8 V and 0.36 V at 1.62 V. The pad's own
clamp must hold it there. The macro is not fail-safe: with vdd off the upper
gates are low and an off leg's upper device carries the whole pad voltage.

The termination is calibrated against the external resistor's value and
tracks temperature only through recalibration, at the next release of pd.

Integration notes
-----------------

- Place the 400 ohm 0.1% resistor close to the zq pin, with its own vdd
  return. Any series resistance in the zq path reads as replica resistance
  at one eighth of its value.
- vss_replica is the replica's own return inside the array and joins vss in
  becat_network; keep the macro's vss connection wide (the main network's
  wiring budget is 0.1 ohm a side).
- Hold pd high while vdd ramps. The logic's reset is pd; pd must rise after
  power-up so that the synchroniser is cleared.
- clk may run during power-down: it is stopped at the macro's input.
- Read range_error with ready. A missing or shorted resistor gives code 0
  or 63 and range_error; the termination then sits at the end of its range.
- becat_model (``rtl/becat_model.sv``) simulates the port in a chip's own
  SystemVerilog bench. It contains the real becat_ctrl, takes vdd, the
  external resistor and the pad voltage as real inputs, and gives pad_ohm
  and pad_current. Its parameters come from a file written by
  ``benches/model_parameters.py`` (block runs of the leg unit cell, the
  comparator, the reference and the wiring at a corner: the element from leg
  0 of the extracted array), named by the
  plusarg ``+becat_parameters=FILE``. The file from the extracted array
  (``model_parameters.txt``) has no heads; ``model_parameters_silicon.txt``
  holds the silicon estimate's schematic switch and heads.

Provenance
----------

The figures come from the sign-off run of revision 049d29a: the whole macro
in ngspice at five corners with the array, drivers, reference and comparator
as their extracted layouts, each drawn block's own configuration, and the
model bench's own block runs at the same corners. The runs leave out the
following.

- The extraction is capacitance only. The wiring resistance of pad, zq, vss
  and vss_replica is computed by the layout script from the drawn metal and
  cuts and put in series in every bench.
- Neither the kit's resistor model nor the extraction has the poly contact
  heads (30.4 ohm a 2 um head of five cuts at tt). Every group is drawn from
  one segment length in the main network and the replica, so the heads add
  the same share to both; the silicon estimate gives their effect.
- Magic writes no source and drain resistance (nrd, nrs) for the extracted
  switches, so the kit's defaults apply. The model takes its element from
  the extracted array, the view that it is judged on.
- The model fits the switch at the corner's supply and does not follow a
  different vdd for it. Off-leg leakage is not modelled.
- The wires between blocks are estimated loads of 15 fF, and the logic's
  kit cells are their SPICE netlists with no layout.
- The flow times both corners on one parasitic set from the platform's
  nominal extraction rules.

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
     - ``xschem/becat_driver.sch``
     - inverter pair on every gate net
   * - becat_reference
     - ``xschem/becat_reference.sch``
     - gated res_high_po string, mid tap on a 1.47 pF MIM capacitor
   * - becat_comparator
     - ``xschem/becat_comparator.sch``
     - StrongARM latch and NAND SR latch; zq through a copy of the tap's
       source network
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

Every figure below is from the sign-off run of revision da777b0 (``.ci/run``
on a clean clone, ``signoff run`` on ``signoff/becat.toml`` and
``signoff/becat_array.toml``). The leg array is simulated as its extracted
layout (Magic, capacitance only) with the drawn wiring resistance in series,
the drivers, reference and comparator as schematics, and the logic as RTL
co-simulated in Icarus (calibration), as its kit-cell netlist in transistors
(power-down) or as RTL inside the model (logic rows). Resistance is V/I at a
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
     - extracted array, whole macro
   * - 50 ohm setting after calibration, every corner (r50_corners)
     - 47.5 to 52.5 ohm
     - 50.23 ohm
     - ss_cold (least 50.15)
     - extracted array, whole macro
   * - 50 ohm setting after calibration under mismatch (r50_mismatch)
     - 47.5 to 52.5 ohm
     - 49.62 ohm
     - ff_cold sample 5 (greatest 50.33)
     - extracted array, whole macro
   * - the same within 3% (r50_stretch, a stretch row)
     - 48.5 to 51.5 ohm
     - 49.62 ohm
     - ff_cold sample 5
     - extracted array, whole macro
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
     - whole macro, logic co-simulated
   * - supply and pad current in power-down, pad at 0.9 V, clk running
       (powerdown_current)
     - at most 2 uA
     - 0.057 uA
     - ff_hot
     - whole macro, logic as kit cells
   * - supply current during calibration, terminated load excluded
       (calibration_current)
     - at most 5 mA
     - 1.82 mA
     - tt
     - whole macro
   * - largest switch voltage, legs off, pad 0 to 2.5 V through 50 ohm,
       vdd 1.62 V (overshoot_stress)
     - at most 1.98 V
     - 1.62 V
     - every corner
     - extracted array and drivers
   * - model against transistors at every setting, at the calibrated code
       (model_agreement)
     - at most 1.5 ohm
     - 0.78 ohm
     - ss_cold, setting 0 (least 0.11 at ss_hot)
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
   * - drawn area of becat_array
     - 0.05 mm2 (budget)
     - 0.0480 mm2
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
     - 1.55
     - 55 to 56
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
     - 2.08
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
the model bench of the sign-off run of revision da777b0. The model's code is
one above the transistors' at four corners and two above at ss_cold, which
is most of the difference (see Provenance).

.. include:: datasheet_settings.rst

.. figure:: resistance_settings.png

   Resistance against setting at each corner after calibration, and the
   model's difference from the transistors (model bench).

.. figure:: resistance_pad_voltage.png

   V/I at the 50 ohm setting against pad voltage at each corner after
   calibration (model bench: the model and the extracted array).

Layout
------

becat_array is drawn by one Magic Tcl script as a single band of 2 um poly
stripes with the switch stacks at the band's edges, main and replica base
units in one common-centroid group, the replica's bank and leg segments
interdigitated with their main counterparts, a dummy stripe at each end and
a substrate ring. It is 175 by 274 um, 0.0480 mm2 (signoff's figure
becat_array.area_um2 = 48010 in the sign-off run of revision da777b0), with
0.0258 mm2 of poly. It is clean in DRC (KLayout and Magic) and matches its
schematic in LVS. The drawn
wiring is 0.084 ohm at pad, 0.067 ohm at vss, 0.674 ohm at zq and 0.539 ohm
at vss_replica, as computed by the layout script.

.. figure:: becat_array.png

   becat_array as drawn (``make layout-picture``).

becat_ctrl is placed and routed by the kit's stock OpenROAD flow on
sky130hd (``make flow``) as a block of 66.8 by 66.8 um. Synthesis gives
191 cells, 15 of them flip-flops. The flow took 107 s of wall time and 132 s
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
  comparator, the reference and the wiring at a corner), named by the
  plusarg ``+becat_parameters=FILE``.

Provenance
----------

The figures come from the sign-off run of revision da777b0: the whole macro
in ngspice at five corners with the leg array as its extracted layout, and
the model bench's own block runs at the same corners. The runs leave out the
following.

- The extraction is capacitance only. The wiring resistance of pad, zq, vss
  and vss_replica is computed by the layout script from the drawn metal and
  cuts and put in series in every bench.
- Neither the kit's resistor model nor the extraction has the poly contact
  heads (about 25 ohm a 2 um head). Every group is drawn from one segment
  length in the main network and the replica, so the heads add the same share
  to both.
- Magic writes no source and drain resistance (nrd, nrs) for the extracted
  switches, which read about 30% stronger a finger than in the leg
  schematic. The model takes its switch from the leg schematic, so its code
  is one or two above the transistors'.
- The model fits the switch at the corner's supply and does not follow a
  different vdd for it. Off-leg leakage is not modelled.
- The reference and comparator are simulated as schematics, and the drivers
  as schematics with estimated wire loads.
- The flow times both corners on one parasitic set from the platform's
  nominal extraction rules.

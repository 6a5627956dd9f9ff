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
0.118 uA.

Two modes follow from the one calibration. The main bank runs at a code
scaled to the setting, code(n), so that every setting from 65 to 35 ohm is
corrected, not only 50 ohm. With recal high the macro recalibrates in the
background, once every 1024 clock cycles, while the termination stays in use.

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
      setting[4:0] ── synchroniser ── decoder, scaler ── registers ── drivers       │
      clk, pd, recal ── sequencer and SAR ── replica trial, code(n), enables ◄──────┘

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
     - input clock gate, pd reset synchroniser, recal and setting
       synchronisers, wake-up and background sequencer, 6-bit SAR, setting
       decoder, bank code scaled to the setting (becat_code_scaler), every
       leg and bank gate from a flip-flop on a gated clock of its own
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
     - 10 MHz clock for the wake-up calibration, setting changes and
       background calibration; may run during power-down
   * - pd
     - input
     - high: legs, reference and comparator off, logic reset, whatever
       recal does
   * - recal
     - input
     - after ready, high: a background calibration at once, then one every
       1024 clk cycles; low: none, and the sequencer's clock stops.
       Synchronised to clk; ignored until ready
   * - setting[4:0]
     - input
     - 0 is 65 ohm, 15 is 50 ohm, 30 is 35 ohm; 31 is taken as 30.
       Synchronised to clk: with clk running, legs and bank follow a change
       within 0.4 us
   * - ready
     - output
     - wake-up calibration done; the legs and bank follow setting
   * - code[5:0]
     - output
     - the search register during the wake-up search, then the calibrated
       code c; the bank runs at code(n) of c
   * - range_error
     - output
     - the last completed search ended at code 0 or 63 (external resistor
       missing, shorted or off-value); set at the load and at each
       background update, cleared by pd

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
   * - clk frequency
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

Every figure below is from the sign-off run of revision bddb3dc
(``.ci/run`` on a clean clone, ``signoff run`` on each configuration in
``signoff/``).
The leg array, drivers, reference and comparator are simulated as their
extracted layouts (Magic, capacitance only), the array with its drawn wiring
resistance in series. The wires between blocks are estimates (15 fF a gate
net and on tap, decision, compare and the reference's enable). The logic is
RTL co-simulated in Icarus behind kit-cell buffers (calibration, settings
and background), its kit-cell netlist in transistors (power-down) or RTL
inside the model (logic rows); signoff labels the rows that simulate these
kit cells "met on the schematic", because the kit cells have no extracted
layout. Resistance is V/I at a pad voltage of 0.9 V. The corners are tt
(1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, the kit's high
resistor and capacitor sets) and ff_cold and ff_hot (1.98 V,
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
     - 49.92 ohm
     - tt
     - every analog block extracted, whole macro
   * - 50 ohm setting after calibration, every corner (r50_corners)
     - 47.5 to 52.5 ohm
     - 50.45 ohm
     - ff_cold (least 49.92)
     - every analog block extracted, whole macro
   * - 50 ohm setting after calibration under mismatch (r50_mismatch)
     - 47.5 to 52.5 ohm
     - 50.56 ohm
     - ss_cold sample 2 (least 49.55)
     - every analog block extracted, whole macro
   * - the same within 3% (r50_stretch, a stretch row)
     - 48.5 to 51.5 ohm
     - 50.56 ohm
     - ss_cold sample 2
     - every analog block extracted, whole macro
   * - 50 ohm setting, array alone with an ideal decision, under mismatch
       (array_r50)
     - 47.5 to 52.5 ohm
     - 50.48 ohm
     - ff_cold sample 10 (least 49.55)
     - extracted array, parallel fingers merged
   * - small-signal resistance change from 0.2 to 0.9 V, bank at full scale
       (small_signal_change)
     - at most 8%
     - 0.30%
     - ss_hot
     - extracted array and drivers
   * - code final after pd falls (code_final)
     - at most 5 us
     - 1.20 us
     - ff_cold (1.10 elsewhere)
     - every analog block extracted, logic co-simulated
   * - supply and pad current in power-down, pad at 0.9 V, clk running,
       recal low and high (powerdown_current)
     - at most 2 uA
     - 0.119 uA
     - ff_hot, recal low (0.1186 uA high)
     - every analog block extracted, logic as kit cells
   * - supply current during calibration, mean from pd's release to
       ready, terminated load excluded (calibration_current)
     - at most 5 mA
     - 1.82 mA
     - tt
     - every analog block extracted
   * - largest switch voltage, legs off, pad 0 to 2.5 V through 50 ohm,
       vdd 1.62 V (overshoot_stress)
     - at most 1.98 V
     - 1.62 V
     - every corner
     - extracted array and drivers
   * - largest error of V/I at 0.9 V against 65 - n ohm over settings 0
       to 30 after one wake-up calibration (every_setting)
     - at most 5%
     - +1.54%
     - ff_hot, setting 4
     - every analog block extracted, whole macro, logic co-simulated
   * - calibrated code, nominal and under mismatch, within 0.3N + 1 to
       0.3N + 43 at N = 29 (code_window, the project's own row)
     - 9.7 to 51.7
     - 12 and 50
     - ff_cold and ss_hot sample 12
     - every analog block extracted, whole macro, logic co-simulated
   * - 50 ohm setting after a background calibration at unchanged
       conditions (background_r50)
     - 47.5 to 52.5 ohm
     - 50.45 ohm
     - ff_cold
     - every analog block extracted, whole macro, logic co-simulated
   * - 50 ohm setting after a background calibration against 432 ohm,
       against 54 ohm (background_tracking)
     - -5 to 5%
     - +0.84%
     - ff_cold
     - every analog block extracted, whole macro, logic co-simulated
   * - largest change of V/I during a background calibration, 5 ns before
       each clk edge and 10 ns after the update (background_hold)
     - at most 5%
     - 0.059%
     - ss_cold
     - every analog block extracted, whole macro, logic co-simulated
   * - time that V/I lies more than 5% from its new value at an update
       across code 32 (background_glitch)
     - at most 2 ns
     - 1.83 ns
     - ss_cold
     - every analog block extracted, whole macro, logic co-simulated
   * - model against transistors at every setting, at code(n) of the
       calibrated code (model_agreement)
     - at most 1.5 ohm
     - 0.0058 ohm
     - ff_hot (least 0.0008 at ff_cold)
     - model against extracted array
   * - failures of the self-checking bench around the model (logic_bench)
     - 0
     - 0 in 95 cases, 38761 checks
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
     - 1.32 ns
     - slow (fast 3.56)
     - routed, stock flow
   * - worst hold slack at the slow and fast corners, 5% derate
       (flow_hold_slack)
     - at least 0
     - 0.129 ns
     - fast (slow 0.570)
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
     - 3.84 ns
     - ss_cold (least 2.24 at ff_hot)
     - extracted driver into the extracted array
   * - drawn area of becat_array
     - about 0.06 mm2 (budget)
     - 0.0713 mm2
     -
     - layout
   * - drawn areas of becat_reference, becat_comparator and becat_driver
     -
     - 9697, 2638 and 18.1 um2
     -
     - layout

The calibration bench found these codes and figures at each corner, and
under mismatch these code and r50 ranges over the 12 samples:

.. list-table::
   :header-rows: 1
   :widths: 11 8 22 10 10 10 12 17

   * - Corner
     - Code
     - Search trace
     - r50 (ohm)
     - Code final (us)
     - Current, mean from pd's release to ready (mA)
     - Codes over 12 samples
     - r50 over 12 samples (ohm)
   * - tt
     - 29
     - 32 16 24 28 30 29
     - 49.92
     - 1.10
     - 1.82
     - 28 to 29
     - 49.80 to 50.53
   * - ss_cold
     - 37
     - 32 48 40 36 38 37
     - 49.98
     - 1.10
     - 1.62
     - 36 to 37
     - 49.85 to 50.56
   * - ss_hot
     - 49
     - 32 48 56 52 50 49
     - 50.18
     - 1.10
     - 1.57
     - 49 to 50
     - 49.55 to 50.24
   * - ff_cold
     - 12
     - 32 16 8 12 14 13 12
     - 50.45
     - 1.20
     - 2.14
     - 12 to 13
     - 49.71 to 50.55
   * - ff_hot
     - 21
     - 32 16 24 20 22 21
     - 50.39
     - 1.10
     - 2.07
     - 21 to 22
     - 49.58 to 50.47

The search trace lists the trial codes, and then the final code where the
load step drops the last trial's bit. That step moves code final from 1.10
to 1.20 us at ff_cold. Every code, nominal and under mismatch, lies within
12 to 50, inside code_window's 9.7 to 51.7 with 2.3 codes to spare below and
1.7 above.

Calibration sequence
--------------------

Calibration runs at every release of pd, with clk running at 10 MHz, and
in the background while recal is high. becat_ctrl takes three clocks from
clk, each through a gate:

- The input clock is clk stopped by pd at the macro's input. It opens on
  the first rising edge of clk after pd falls, whatever the phase of clk
  when pd fell, and stays stopped while pd is high, so that no flip-flop or
  clock-gate cell toggles in power-down even with clk running. It clocks
  pd's reset synchroniser and the recal and setting synchronisers, two
  flip-flops a bit, and runs whenever pd is low.
- The core clock runs the sequencer and the SAR. A kit clock-gate cell
  passes it from the reset release until ready, and after ready only while
  recal is seen high or a background calibration is in progress, and for
  one edge after recal is seen low.
- The gate clock loads the leg and bank gate registers, the calibrated code
  and range_error. A second kit clock-gate cell passes it only on the load
  edge, on a background update and on a change of the synchronised
  setting.

Every signal that drives the array's gates (base, the 30 legs, the six bank
bits, the replica's trial bits and enable) leaves a flip-flop. A change
therefore reaches the drivers on one clock edge, all bits together, and
carries none of the decoder's or the scaler's combinational hazards.

The wake-up counts rising edges of clk from the first after pd falls.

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
     - code(n) of the final code to the main bank, legs to setting, ready
       high, reference and replica off; the core clock stops unless recal
       is high

ready rises on the 12th rising edge after pd falls, 1.1 to 1.2 us after
release at 10 MHz. The calibration bench measures code final at 1.10 us at
four corners and 1.20 us at ff_cold, where the load step changes the code
(sign-off run of revision bddb3dc). The legs stay off until ready; the load
takes the setting then present. pd rising at any step resets the logic and
turns the legs off at once. range_error is set at the load when the final
code is 0 or 63, follows each background update and is cleared by the next
pd.

setting is synchronised by two flip-flops a bit on the input clock. After
ready, a change reaches the legs and the bank together on one edge of the
gate clock: for a change just after a rising edge of clk, the third rising
edge, at most 0.4 us at 10 MHz. The bank takes code(n) of the calibrated code
for the new setting on the same edge. A change is taken only once both
synchroniser stages agree, so a change whose bits meet a clock edge at
different times is applied one edge later, still within 0.4 us, and a value
that setting never held is not applied. The legs and bank follow setting
only with clk running.

After ready, with recal high, a background calibration runs on the replica
while the main network stays in use. The table counts rising edges of clk
from a rise of recal just after an edge.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Step
     - Rising edges
     - Action
   * - synchroniser
     - 1 and 2
     - recal is synchronised; the core clock starts
   * - wake
     - 3 to 5
     - reference, replica and comparator clock on, replica bank at trial
       100000; legs and main bank unchanged
   * - search
     - 6 to 11
     - as at wake-up, on the replica alone
   * - update
     - 12
     - the main bank takes code(n) of the new code; code and range_error
       follow; reference and replica off

A background calibration is ten rising edges from its start: wake 3, search
6 and update 1. While recal stays high the next one starts 1024 rising edges
after the last one's start, 102.4 us at 10 MHz, so the replica and reference
are on for 9 of every 1024 cycles. ready stays high and the legs and bank
follow setting throughout; code shows the calibrated code until the update.
If recal is already high at ready, the first background calibration starts
on the edge after the load.

recal falling aborts a background calibration in progress. On the third
rising edge after recal falls, once it is seen low, the calibration stops
with no update: the bank, code and range_error keep their values, and the
reference and replica turn off. The core clock then stops. The first
background calibration after recal rises therefore completes only if recal
stays high until after the tenth rising edge after the rise. recal rising
again starts a new one on the third rising edge, whatever the count. pd
rising at any step resets everything at once and turns the legs off,
whatever recal does.

.. figure:: code_search.png

   The code during calibration at each corner, from the calibration bench
   (whole macro, extracted array, becat_ctrl co-simulated in Icarus). The
   short spikes are bits of one step changing a few nanoseconds apart.

Every setting after one calibration
-----------------------------------

Calibration trims the 50 ohm setting. The corner scales the fixed part of
the network (base leg, thermometer legs and half-LSB element) and the bank
by nearly the same factor, but the bank's correction is a conductance added
to every setting, so with one code at every setting the others drift at the
extreme corners: on the extracted array 65 ohm read +8.2% and 35 ohm -6.5% at
ff_cold, and 35 ohm +6.5% at ss_hot (model bench of the sign-off run of
revision 049d29a, at the calibrated code). The main bank therefore runs at a
code scaled to the setting:

::

   code(n) = N + (c - N) x 50 / (65 - n)

where c is the calibrated code, n the setting (31 is taken as 30) and N the
bank code at which the typical fit makes every setting exact. Each leg is
sized for its setting with the bank at N, so the fixed part at setting n is
F(n) = 1/R(n) - N L, with L the LSB's conductance. With a the corner's
factor, calibration finds a (F(15) + c L) = 1/(50 ohm), and setting n is
exact where a (F(n) + code(n) L) = 1/((65 - n) ohm), which gives the
formula.
At n = 15 it gives c itself.

N is 29, the design's target. code(30) stays inside 0 to 63 only for
0.3N <= c <= 0.3N + 44.1, a window of 44 codes whatever N is, and the
calibrated codes sit at fixed distances from N that shrink as the LSB grows:
at the bank's LSB of 0.2346 mS (1.36 times the signed-off array's) about
-17 at ff_cold and +20 at ss_hot, with a code of mismatch either way. With a
code to spare, 0.3N + 1 <= c <= 0.3N + 43, that leaves N within about 26.4
to 31.1, and the design takes the middle. The base leg is sized so that the
extracted array calibrates to 29 at tt. N has one source,
``NOMINAL_HALF_CODES`` in becat_ctrl (58 half codes); the model bench reads
it from there for its transistor side.

code(n) is rounded half up, so a scaled code that falls midway between two
codes takes the higher, and held within 0 to 63. The rounding leaves a
quantisation of ±(½ + ½ x 50/(65 - n)) LSB at setting n, ±0.88 LSB at 65 ohm,
since the search's own half LSB is scaled with c. The hold would leave an
error where the bank runs out of range; with the calibration bench's codes
no setting reaches it: 35 ohm takes code(30) = 5 at ff_cold (code 12) and 58
at ss_hot (code 49). Row code_window holds every calibrated code, nominal
and under mismatch, within 0.3N + 1 to 0.3N + 43 (9.7 to 51.7), so that no
setting clamps. The replica always takes the plain trial code, and the code
output stays c.

The settings bench calibrates the whole macro at wake-up (every analog block
extracted, becat_ctrl co-simulated), then steps through settings 0 to 30 with
clk running and recal low, and reads V/I at 0.9 V at each against 65 - n
ohm. Its row every_setting holds the worst setting within 5% at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Code
     - Worst setting
     - Error
   * - tt
     - 29
     - 18
     - -0.16%
   * - ss_cold
     - 37
     - 4
     - -0.63%
   * - ss_hot
     - 49
     - 0
     - +0.84%
   * - ff_cold
     - 12
     - 7
     - +1.53%
   * - ff_hot
     - 21
     - 4
     - +1.54%

No setting's code(n) reaches 0 or 63, so what remains is quantisation,
±(½ + ½ x 50/(65 - n)) LSB, and the legs' own switch shares; the bench's
worst is +1.54% at setting 4, ff_hot, from the sign-off run of revision
bddb3dc, against -3.07% at 35 ohm at ff_cold, where code(30) was held at 0, on
the signed-off array before the bank was widened.

The table below gives V/I at a pad voltage of 0.9 V at each corner after
that corner's calibration, with the main bank at code(n) of the calibrated
code, from the model and from the transistors (extracted array with its
drawn wiring, each at code(n) of its own calibrated code), as printed by the
model bench of the sign-off run of revision bddb3dc. The code(n) column is
the bank code at each setting; where the model's differs from the
transistors' it gives both. In that run the model and the transistors agree
on the code and on code(n) at all five corners: the transistors' search
decides on the comparator's offset and the reference's ratio from their
block runs, as the model does.

.. include:: datasheet_settings.rst

.. figure:: resistance_settings.png

   Resistance against setting at each corner after calibration, at code(n),
   and the model's difference from the transistors (model bench).

.. figure:: resistance_pad_voltage.png

   V/I at the 50 ohm setting against pad voltage at each corner after
   calibration (model bench: the model and the extracted array).

Background recalibration
------------------------

The wake-up calibration holds the termination against the external
resistor at the temperature and supply of the wake-up. With recal high the
macro recalibrates in the background, once every 1024 clk cycles, while the
pad stays terminated; the sequence is in Calibration sequence. Each update
moves the main bank to code(n) of the new code in one step.

The background bench calibrates the whole macro at wake-up (every analog
block extracted, becat_ctrl co-simulated), raises recal, and restarts each
background calibration by dropping recal for three cycles, instead of
waiting 1024 cycles, which would take over an hour of transient a corner;
the logic bench checks the 1024-cycle period, the abort and the start at
ready on the model. After one background calibration at unchanged
conditions it reads r50. The external resistor then steps from 400 to 432
ohm, more than the 5% tolerance, so that an update that fails to track
fails the row; the 50 ohm setting is judged against 54 ohm. It then steps to
385 ohm, which carries the code across 32 at tt, and the bench measures that
update's spike. The hold figure is the largest deviation of V/I from its
calibrated value, 5 ns before every clk edge of the first background
calibration and 10 ns after its update.

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 14 14 26

   * - Corner
     - r50 (ohm)
     - Tracking at 432 ohm
     - Hold
     - Spike (ns)
     - Codes (wake-up, unchanged, 432 ohm, 385 ohm)
   * - tt
     - 49.92
     - +0.74%
     - 0.047%
     - 0.81
     - 29, 29, 22, 32
   * - ss_cold
     - 49.98
     - +0.10%
     - 0.059%
     - 1.83
     - 37, 37, 30, 40
   * - ss_hot
     - 50.18
     - +0.57%
     - 0.038%
     - 0.038
     - 49, 49, 41, 53
   * - ff_cold
     - 50.45
     - +0.84%
     - 0.031%
     - 0.016
     - 12, 12, 7, 15
   * - ff_hot
     - 50.39
     - -0.23%
     - 0.035%
     - 0.005
     - 21, 21, 16, 24

The 432 ohm update no longer clamps at ff_cold (code 7; the signed-off
array's code went to 0 there and read -1.85%).

While recal is high the replica and reference draw their
calibration current for 9 of every 1024 cycles, and the sequencer's
flip-flops are clocked continuously. The background bench measures the
supply current from one background calibration's start edge to the last
three idle cycles before recal falls, which holds the calibration and the
supply's recovery after it, and the idle current over those three cycles,
and weights them by their share of 1024 cycles: 21.5 uA on average at tt
and 25.3 uA at ff_cold. At tt the mean over the ten cycles from a
background calibration's start edge is 2.19 mA, and the idle current
between calibrations 0.074 uA. With recal low after ready the core clock is
stopped, and only the synchronisers and, at a setting change, the gate
registers are clocked.

At an update the bank's bits change on one edge of the gate
clock, each from its own flip-flop through its own driver. A step across a
binary boundary of the bank, 31 to 32 for example, turns bits 0 to 4 off and
bit 5 on, and while the bits are skewed the pad sees a resistance that
belongs to neither code. The spike is the width of that skew, the spread of
the flip-flops' and drivers' delays. The background bench's 385 ohm step
forces such a crossing and its row background_glitch holds the time that
V/I lies more than 5% from its new value within 2 ns. The co-simulated logic
gives every bit the same bridge delay, behind kit-cell buffers, so the
crossing is also run once with the logic as its kit-cell netlist in
transistors at tt (``make background-netlist``):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Logic view
     - Corner
     - Spike (ns)
     - Farthest V/I (ohm)
   * - RTL co-simulated behind kit-cell buffers (row background_glitch)
     - ss_cold, the worst
     - 1.83
     - 72.85 (54.05 to 48.42 ohm)
   * - RTL co-simulated behind kit-cell buffers
     - tt
     - 0.81
     - 65.26 (54.40 to 48.22 ohm)
   * - kit-cell netlist in transistors (revision bb33ea9)
     - tt
     - none, out of step
     - none

With the logic as its kit-cell netlist in transistors, on revision bb33ea9
before the bank was widened (the run was not repeated on this revision), the
background calibration lasted 16 cycles instead of 10: at its eighth core
edge the step counter went from 7 to 1 and the search started again, so
the update landed at code 31 and did not cross 32. The wake-up calibration
before it ran correctly, as do the co-simulated RTL and the Icarus run of
the same netlist. Three attempts (drive-1 clock gates with and without
ngspice's device bypass, drive-4 gates without it) failed alike; the cause
is not found, and the item stands in signoff/pending.

Silicon estimate
----------------

Neither simulated view has the poly contact heads, and the extracted
switches carry the kit's default source and drain resistance. The model
bench therefore also runs the model with two heads an element at the
technology file's 152 ohm a cut, scaled by the kit's poly contact resistance
(rcp1) at the corner (five cuts in a 2 um head, 30.4 ohm at tt; seven in the
banks' 2.5 um heads, 21.7 ohm), and with a switch fitted on the leg
schematic in two views. The central view takes the drawn diffusion: the
stack has 0.09 um of diffusion from each gate to its contact row, nrd = nrs
= 0.045 at W = 2 um, and one finger reads 739 ohm at tt at 20 mV with that,
against 788 ohm as extracted (``make stack-finger-tt``). The pessimistic
bound takes xschem's nrd = nrs = 0.29/W, 934 ohm a finger. The kit's rcp1 is
1.47 times typical at the high resistor set and 0.42 times at the low set,
before its temperature coefficient. This is an estimate, not a row. The
estimate runs the real becat_ctrl as the judged model does, so each setting
takes code(n) of the estimate's own calibrated code. The table gives, for
each view, that code and the worst setting's error against 65 - n ohm after
one calibration, with the drawn view's error at 65, 50 and 35 ohm, from the
model bench of the sign-off run of revision bddb3dc; the first code column is
the extracted array's own, for comparison.

.. include:: datasheet_silicon.rst

The heads lift the code by up to four codes and the pessimistic switch by
one more, to 53 and 54 at ss_hot; every code lies within 3 to 60 in both
views, so no setting's code(n) is held at 0 or 63 and the heads' share is
cancelled at every setting. The worst setting reads +1.64% (setting 2,
ff_hot) in the drawn view and +1.70% (setting 30, ss_hot) in the
pessimistic one.

Layout
------

becat_array is drawn by one Magic Tcl script as a single band of poly
stripes with the switch stacks at the band's edges: 2 um stripes for the
base, the half-LSB element and the legs, 2.5 um stripes for both banks. Main
and replica base units form one common-centroid group, the replica's bank
and leg segments are interdigitated with their main counterparts, a dummy
stripe ends the band at each side and a substrate ring surrounds it. The
script reads each element's lengths, fingers and poly width from the
schematic. It is 191.4 by 372.0 um, 0.0713 mm2 (signoff's figure
becat_array.area_um2 = 71289, which counts the implant over the ring, in the
sign-off run of revision bddb3dc), with 0.0286 mm2 of poly; of that height, a routing band of 28.4 um under the
lower ring carries the gate nets to their pins, and a channel of 5.6 um at
the right-hand side brings the upper edge's gate nets down to it. It is clean
in DRC (KLayout and Magic) and matches its schematic in LVS. The drawn
wiring is 0.074 ohm at pad, 0.053 ohm at vss, 0.593 ohm at zq and 0.427 ohm
at vss_replica, as computed by the layout script with zq and vss_replica fed
at their pins' end, so that the replica's wiring is 8.00 times the main
network's on both sides.

The array's pins, for the level above:

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Layer
     - Position (um, from the array's lower left corner)
   * - base, base, leg29 to leg0, bank5 to bank0, replica, trial5 to trial0
     - metal2
     - 45 slots along the lower edge, 0.3 um wide from y = 0 to 0.4, slot k
       (0 to 44, in that order) centred at x = 11.74 + 3.68 k, a pitch that a
       row of becat_driver cells (2.6 um wide) follows; the base net has two
       slots for its two drivers
   * - zq
     - metal4
     - left edge, x = 0 to 1, y = 345.06 to 357.87
   * - vss_replica
     - metal4
     - left edge, x = 0 to 1, y = 358.32 to 369.94
   * - pad
     - metal4
     - the plate over the stripes
   * - vss
     - metal5
     - the plate over the whole array
   * - vdd
     - metal4
     - the bar at the right-hand side of the stacks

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
in the sign-off run of revision bddb3dc. A test on the reference's drawn
geometry and one on the comparator's check the centroids, the dummies, the
tap strap and the mirrored pairs (``tests/layout``).

.. figure:: becat_reference.png

   becat_reference as drawn (``make layout-picture``).

.. figure:: becat_comparator.png

   becat_comparator as drawn (``make layout-picture``).

.. figure:: becat_driver.png

   becat_driver as drawn (``make layout-picture``).

becat_ctrl is placed and routed by the kit's stock OpenROAD flow on
sky130hd (``make flow``) as a block of 117.2 by 117.2 um. Synthesis gives
780 cells, 84 of them flip-flops. The flow took 620 s of wall time and
599 s of CPU in the same run, beside its other jobs.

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
tracks temperature and supply only through recalibration: at the next
release of pd, or in the background while recal is high, one update every
1024 clk cycles (102.4 us at 10 MHz). The calibrated code does not follow
temperature or supply, so the 5% holds only near the conditions of the last
calibration. Keep recal high, or cycle pd, while the temperature can move.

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
- clk may run during power-down: it is stopped at the macro's input. After
  ready clk must keep running for the legs and bank to follow setting and
  for background calibration. With recal low only the synchronisers are
  clocked then, and the gate registers at a setting change.
- setting is synchronised and may change at any time; legs and bank follow
  within 0.4 us with clk running, and ready stays high across the change.
- Hold recal low across traffic that cannot take an update, such as a
  burst, and whenever the update's spike would matter. An update moves the
  bank to code(n) of the new code in one step, and a step across a binary
  boundary of the bank lies more than 5% off for up to 1.83 ns. Raise
  recal between bursts.
- recal is a level, not a trigger. A pulse shorter than a clk period may
  not be seen at all, and a pulse that falls before the tenth rising edge
  after it rose aborts its background calibration with no update.
- recal is ignored until ready: it neither delays nor aborts the wake-up
  calibration. If it is already high at ready, a background calibration
  follows the wake-up at once.
- pd wins over recal: pd rising resets the logic and turns the legs off,
  whatever recal does.
- Read range_error with ready. A missing or shorted resistor gives code 0
  or 63 and range_error; the termination then sits at the end of its range.
- becat_model (``rtl/becat_model.sv``) simulates the port in a chip's own
  SystemVerilog bench. It contains the real becat_ctrl, so it takes recal
  and follows setting through the synchronisers on clk as the macro does,
  with the bank at code(n). It takes vdd, the external resistor and the pad
  voltage as real inputs, and gives pad_ohm and pad_current. Its parameters
  come from a file written by ``benches/model_parameters.py`` (block runs of the leg unit cell, the
  comparator, the reference and the wiring at a corner: the element from leg
  0 of the extracted array), named by the
  plusarg ``+becat_parameters=FILE``. The file from the extracted array
  (``model_parameters.txt``) has no heads; ``model_parameters_silicon.txt``
  holds the silicon estimate's drawn-diffusion switch and heads, and
  ``model_parameters_pessimistic.txt`` its 0.29/W bound.

Provenance
----------

The figures come from the sign-off run of revision bddb3dc unless a figure
names another run: the whole macro in ngspice at five corners with the
array, drivers, reference and comparator as their extracted layouts, each drawn block's own configuration, and the
model bench's own block runs at the same corners. The runs leave out the
following.

- The extraction is capacitance only. The wiring resistance of pad, zq, vss
  and vss_replica is computed by the layout script from the drawn metal and
  cuts and put in series in every bench.
- Neither the kit's resistor model nor the extraction has the poly contact
  heads (30.4 ohm a 2 um head of five cuts at tt, 21.7 ohm a 2.5 um head of
  seven). Every group is drawn from
  one segment length in the main network and the replica, so the heads add
  the same share to both; the silicon estimate gives their effect.
- The macro's benches run the extracted array with each element's parallel
  switch fingers merged into one kit device with mult and m
  (``scripts/merge_parallel_devices.py``); the kit draws one mismatch sample
  for them, with the spread of their mean. becat_array's own bench runs the
  same netlist, and its LVS and extraction judge Magic's netlist.
- Magic writes no source and drain resistance (nrd, nrs) for the extracted
  switches, so the kit's defaults apply. The model takes its element from
  the extracted array, the view that it is judged on.
- The model fits the switch at the corner's supply and does not follow a
  different vdd for it. Off-leg leakage is not modelled.
- The wires between blocks are estimated loads of 15 fF, and the logic's
  kit cells are their SPICE netlists with no layout.
- The flow times both corners on one parasitic set from the platform's
  nominal extraction rules.
- The settings and background benches run the whole macro without
  mismatch samples. The background bench restarts each background
  calibration by dropping recal for three cycles; the 1024-cycle period,
  the abort and the start at ready are checked on the model in the logic
  bench, not in transistors.
- The co-simulated logic gives every bit the same bridge delay. The update
  crossing with the logic as its kit-cell netlist in transistors is run at
  tt alone.

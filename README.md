# Becat

Becat is a calibrated 50 ohm pull-down on-die termination for a 1.8 V memory and serial port on SKY130. A network of stacked-switch legs gives 65 to 35 ohm in 1 ohm steps, and a 6-bit bank trimmed at every wake-up holds the 50 ohm setting against an external 400 ohm resistor. The trim compares a replica of the 50 ohm setting, at eight times the impedance, with a resistor-string mid-supply reference in a StrongARM comparator, under a 6-bit successive-approximation search in SystemVerilog. In power-down every leg is off.

After one calibration the main bank runs at a code scaled to the setting, code(n) = N + (c - N) x 50 / (65 - n) of the calibrated code c, so that every setting is corrected and not only 50 ohm. With recal high the macro also recalibrates in the background, once every 1024 clock cycles, while the pad stays terminated.

Each leg places its poly resistor on the pad side of two stacked nfet_01v8 switches. The upper gate is held at vdd, so when a leg is off and the pad overshoots, the upper source stops near vdd minus a threshold and no oxide or channel sees more than the supply.

```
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
```

## Results

Figures from the sign-off run of revision bddb3dc (`.ci/run` on a clean clone: `signoff run` on each of the five configurations in `signoff/`, SIGNOFF PASS on all five). The leg array, the drivers, the reference and the comparator are simulated as their extracted layouts (Magic, capacitance only), the array with its drawn wiring resistance in series at pad, zq, vss and vss_replica. The macro's benches run the extracted array with each element's parallel switch fingers merged into one kit device (`scripts/merge_parallel_devices.py`), which the kit's mismatch model draws as the mean of the fingers. The wires between blocks stay estimated loads of 15 fF. The logic is co-simulated RTL behind kit-cell buffers (calibration, settings and background), or its kit-cell netlist in transistors for power-down; signoff labels those rows "met on the schematic" because the kit cells have no extracted layout, and it notes no becat_ cell as simulated without its layout. Resistance is V/I at a pad voltage of 0.9 V. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high resistor and capacitor sets) and ff_cold and ff_hot (1.98 V, -40 and 85 C, low sets).

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| r50_typical | 47.5 to 52.5 ohm | 49.92 ohm | tt | every analog block extracted, whole macro | met |
| r50_corners | 47.5 to 52.5 ohm | 50.45 ohm | ff_cold | every analog block extracted, whole macro | met |
| r50_mismatch, 12 samples at 5 corners | 47.5 to 52.5 ohm | 50.56 ohm | ss_cold sample 2 (least 49.55) | every analog block extracted, whole macro | met |
| r50_stretch (3%) | 48.5 to 51.5 ohm | 50.56 ohm | ss_cold sample 2 | every analog block extracted, whole macro | met (stretch) |
| array_r50, array alone, ideal decision, 12 samples at 5 corners | 47.5 to 52.5 ohm | 50.48 ohm | ff_cold sample 10 (least 49.55) | extracted array, parallel fingers merged | met |
| small_signal_change, 0.2 to 0.9 V | at most 8% | 0.30% | ss_hot | extracted array and drivers | met |
| code_final | at most 5 us | 1.20 us | ff_cold | every analog block extracted, logic co-simulated | met |
| powerdown_current, clk running, recal low and high | at most 2 uA | 0.119 uA | ff_hot, recal low (0.1186 uA high) | every analog block extracted, logic as kit cells | met |
| calibration_current, mean from pd's release to ready | at most 5 mA | 1.82 mA | tt | every analog block extracted, whole macro | met |
| overshoot_stress, 1.62 V | at most 1.98 V | 1.62 V | every corner | extracted array and drivers | met |
| every_setting, settings 0 to 30 after one calibration | at most 5% | +1.54% | ff_hot, setting 4 | every analog block extracted, whole macro, logic co-simulated | met |
| code_window, calibrated code, 12 samples at 5 corners | 9.7 to 51.7 (0.3N + 1 to 0.3N + 43, N = 29) | 12 and 50 | ff_cold; ss_hot sample 12 | every analog block extracted, whole macro, logic co-simulated | met |
| background_r50 | 47.5 to 52.5 ohm | 50.45 ohm | ff_cold | every analog block extracted, whole macro, logic co-simulated | met |
| background_tracking, 432 ohm against 54 ohm | -5 to 5% | +0.84% | ff_cold | every analog block extracted, whole macro, logic co-simulated | met |
| background_hold | at most 5% | 0.059% | ss_cold | every analog block extracted, whole macro, logic co-simulated | met |
| background_glitch, update across code 32 | at most 2 ns | 1.83 ns | ss_cold | every analog block extracted, whole macro, logic co-simulated | met |
| model_agreement, 31 settings at code(n) | at most 1.5 ohm | 0.0058 ohm | ff_hot | model against extracted array | met |
| logic_bench | 0 failures | 0 in 95 cases (38761 checks) | one run | RTL inside the model | met |
| logic_reset | 0 unknown outputs | 0 | one run | RTL, kit-cell netlist, model | met |
| flow_setup_slack, slow and fast, 5% derate | at least 0 ns | 1.32 ns | slow | routed, stock flow | met |
| flow_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.129 ns | fast | routed, stock flow | met |
| flow_violations | 0 | 0 | | routed, stock flow | met |
| comparator_offset, 12 samples at 5 corners | -4.0 to 4.0 mV | -1.46 mV | ff_hot sample 6 | extracted comparator | met |
| reference_tap, 12 samples at 5 corners | -0.15 to 0.15% | +0.062% | ff_hot sample 8 | extracted reference | met |
| driver_edge, 5 corners | at most 10 ns | 3.84 ns | ss_cold | extracted driver into the extracted array | met |
| DRC (KLayout and Magic), LVS, extraction of becat_array, becat_reference, becat_comparator, becat_driver | clean | clean | | layout | met |

model.error_ohm is 0.0016, 0.0019, 0.0034, 0.0008 and 0.0058 ohm at tt, ss_cold, ss_hot, ff_cold and ff_hot, with the main bank at code(n) of the calibrated code at every setting on both sides (N = 29, which the bench reads from becat_ctrl), and the model's code and code(n) equal the transistors' at all five corners; the transistors' search decides on the comparator's offset and the reference's ratio from their block runs, as the model does. The model takes its element from leg 0 and its bank unit from bank bit 2 of the extracted array, the view that it is judged on. The model bench also prints a silicon estimate, which is not a row: two contact heads an element (five cuts in a 2 um head, seven in a 2.5 um one) and a switch fitted on the leg schematic with the drawn diffusion, nrd = nrs = 0.045, beside the pessimistic bound of xschem's 0.29/W, with the real becat_ctrl, so at code(n) of its own code. With the drawn diffusion it puts the calibrated code at 31, 40, 53, 13 and 22 (tt, ss_cold, ss_hot, ff_cold, ff_hot) and the worst setting at +1.64% (setting 2, ff_hot); with 0.29/W at 32, 41, 54, 14 and 23 and +1.70% (setting 30, ss_hot). Both views keep every code within 3 to 60. The stock flow routes becat_ctrl on sky130hd in 116.7 by 116.7 um (783 cells, 84 flip-flops), in 420 s of wall time beside the run's other jobs.

The settings bench calibrates the whole macro once and steps through settings 0 to 30, three cycles each, with clk running and recal low; every_setting is its worst V/I error against 65 - n ohm at each corner, -0.16% at setting 18 (tt), -0.63% at 4 (ss_cold), +0.84% at 0 (ss_hot), +1.53% at 7 (ff_cold) and +1.54% at 4 (ff_hot); no setting's code(n) reaches 0 or 63. The background bench raises recal after the wake-up calibration and restarts each background calibration by dropping recal for three cycles (the 1024-cycle period is checked on the model in the logic bench); it reads r50 after an update at unchanged conditions, tracks a step of the external resistor to 432 ohm, and measures the spike of an update that carries the code across 32 at tt; with the logic co-simulated the spike is 0.81, 1.83, 0.038, 0.016 and 0.005 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot. With the logic as its kit-cell netlist in transistors at tt (`make background-netlist`) the background calibration ran out of step on revision bb33ea9, 16 cycles instead of 10, so that view has no figure; the item stands in signoff/pending after three attempts, and it was not run again on this revision (its transient was started and stopped after 8 minutes at 0.55 of 3.5 us). With recal high the macro draws 21.5 uA on average at tt, one background calibration every 1024 cycles.

The nine planted faults are each caught in that run: the bank update loading the unscaled code by logic_bench (623 failures of its code(n) checks), background calibrations started every 1023 cycles instead of 1024 by logic_bench (92 failures), the main base units drawn at the bank unit's length by becat_array's LVS, which compares resistor lengths (72.78 um in the schematic, 51.02 um drawn), range_error tested on the trial code by logic_bench (7 failures), the upper gates on a code net by overshoot_stress (2.24 V at ss_hot), the pad label on a zq riser by becat_array's LVS ("the ports pad and zq are shorted"), the reference's upper segments drawn side by side by its geometry test ("upper and lower centroids"), the comparator's right-hand dummy left out by its geometry test ("no dummy at the right end"), and the driver's pull-ups drawn as standard-threshold pfets by becat_driver's LVS. No fault reruns a whole-macro transient.

The drawn array is 191.4 by 372.0 um, 0.0713 mm2 (signoff's figure becat_array.area_um2 = 71289), of which 0.0286 mm2 is poly, against about 0.06 mm2 planned: a routing band of 28.4 um under the lower edge takes every gate net to its pin, and a channel of 5.6 um at the right brings the upper edge's nets down to it. Its 45 gate pins leave on metal2 along the lower edge at a pitch of 3.68 um (slot k at x = 11.74 + 3.68 k um), in the order base, base, leg29 to leg0, bank5 to bank0, replica, trial5 to trial0; zq and vss_replica have metal4 pins at the upper-left corner. Its wiring, computed by the layout script from the drawn metal and cuts with zq and vss_replica fed from those pins, is 0.074 ohm at pad, 0.053 ohm at vss, 0.593 ohm at zq and 0.427 ohm at vss_replica (8.00 times pad and vss). becat_reference is 9697 um2, becat_comparator 2638 um2 and becat_driver 18.1 um2 (signoff's area figures).

The bank LSB is 0.2346 mS at tt, 1.36 times the signed-off array's, with both banks on 2.5 um poly (bank unit 51.02 um, 16 fingers) and a weaker base (16 units of 72.78 um, 9 fingers), so that N = 29. The calibration bench found these codes (nominal 29 of 63 at tt), every one within code_window's 9.7 to 51.7, and printed these figures:

| Corner | Code | Search trace | r50 (ohm) | Code final (us) | Calibration current, mean from pd's release to ready (mA) | Codes over 12 samples | r50 over 12 samples (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 29 | 32 16 24 28 30 29 | 49.92 | 1.10 | 1.82 | 28 to 29 | 49.80 to 50.53 |
| ss_cold | 37 | 32 48 40 36 38 37 | 49.98 | 1.10 | 1.62 | 36 to 37 | 49.85 to 50.56 |
| ss_hot | 49 | 32 48 56 52 50 49 | 50.18 | 1.10 | 1.57 | 49 to 50 | 49.55 to 50.24 |
| ff_cold | 12 | 32 16 8 12 14 13 12 | 50.45 | 1.20 | 2.14 | 12 to 13 | 49.71 to 50.55 |
| ff_hot | 21 | 32 16 24 20 22 21 | 50.39 | 1.10 | 2.07 | 21 to 22 | 49.58 to 50.47 |

The replica bank's bits, run as a block on the schematic at ss_cold (`make replica-bit-weights`, on revision bddb3dc), weigh 1, 1.949, 3.897, 7.793, 15.58 and 31.16 times bit 0. Against the main bank's bits over 8, bit 0 reads 2.65% strong, because its single finger cannot take the ideal half finger; bits 1 to 5 agree within 0.02%.

The overshoot bench also drives the pad to -0.4 V with vdd at 1.98 V. No row judges that case: the largest switch voltage is 2.38 V, above 1.98 V, so the pad's own clamp must keep the pad above vdd - 1.98 V, the undershoot limit that the datasheet states. Every block's shortest bench was also run at the six crossings of process against the passive sets and of temperature against supply (`make crossings`); doc/crossings.rst lists the figures and the revision of each run.

![becat_array as drawn](doc/becat_array.png)

## Use

```
make calibration   # wake-up calibration at typical: prints the code, its search and r50
make check         # builds everything, runs the unit tests, then signoff run on each configuration
```

The project needs the tool `signoff`, which is the project's sign-off: `make check` runs `signoff run` on every configuration in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. This revision ends SIGNOFF PASS on all five. Anything not met or not built is listed in `signoff/pending`, which CI prints; it holds the drawn macro's rows, which come with its layout, and the update crossing on the kit-cell netlist in transistors, which runs out of step. On a clean clone on an eight-core machine, `.ci/run` took 1332 s of wall time and 123 minutes of CPU (user 7246 s and system 130 s) at revision bddb3dc.

One bench runs alone at one corner with `signoff sim signoff/becat.toml BENCH --corner tt --samples 0`, for example the settings and background benches (`settings`, `background`). The update crossing with the logic as its kit-cell netlist in transistors runs with `make background-netlist`.

Other targets: `make layout` (draws becat_array, prints its area and writes its wiring include), `make layout-extract` (LVS match and extracted netlist through `signoff extract`), `make layout-reference`, `make layout-comparator`, `make layout-driver` (draw the other blocks) and their `-extract` forms (`make layout-reference-extract` and so on), `make layout-picture` (the pictures of the four drawn blocks in doc/, with `PYTHON_EXE` set to a Python that has KLayout's module), `make replica-bit-weights` (the replica bank's bit weights, `REPLICA_CORNER=tt` for another corner than ss_cold), `make crossings` (each block's shortest bench at the six crossings, outside CI), `make comparator-offset` (input-referred offset and decision time in both input orders, `COMPARATOR_CORNER=ss_cold` for another corner), `make reference-bench`, `make driver-bench` (and their `-corners` forms), `make ctrl-test` (the logic on the RTL and on its kit-cell netlist in Icarus), `make model` (the model bench at one corner, every setting at code(n) of the calibrated code on the model and the extracted array, `MODEL_CORNER=ss_hot` for another than tt), `make model-parameters` (the model's parameter files alone), `make stack-finger-tt` (one switch finger with the extracted, drawn and schematic source and drain resistance, also at the other corners), `make logic` (the reset test and the logic bench), `make flow` (becat_ctrl through the stock OpenROAD flow), `make flow-picture` (doc/becat_ctrl.png), `make datasheet-plots` (the datasheet's plots, its table of every setting and its silicon estimate, from the last whole run; needs matplotlib, which `python3 -m pip install matplotlib` installs). `make lock` refreshes the committed copies of the locked limits from the shared lock beside the project; it is not part of the build, so signoff's lock check compares what is committed. The tools are ngspice 45 with its d_cosim link to Icarus Verilog, xschem, Yosys, Magic, Netgen, KLayout, OpenROAD with the stock OpenROAD-flow-scripts under `/opt/orfs/flow` (`ORFS_FLOW` for another place), Python 3 and the SKY130 kit under `PDK_ROOT`.

## Ports

| Port | Direction | Function |
|---|---|---|
| pad | analog | termination node |
| zq | analog | replica node, external 400 ohm 0.1% to vdd |
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |
| clk | input | 10 MHz clock for the wake-up calibration, setting changes and background calibration, may run during power-down |
| pd | input | high: legs, reference and comparator off, logic reset, whatever recal does |
| recal | input | after ready, high: a background calibration at once, then one every 1024 clk cycles; low: none, and the sequencer's clock stops; synchronised, ignored until ready |
| setting[4:0] | input | 0 is 65 ohm, 15 is 50 ohm, 30 is 35 ohm; 31 is taken as 30; synchronised, legs and bank follow a change within 0.4 us with clk running |
| ready | output | wake-up calibration done, legs and bank follow setting |
| code[5:0] | output | the search register during the wake-up search, then the calibrated code c; the bank runs at code(n) of c |
| range_error | output | the last completed search ended at code 0 or 63 (external resistor missing, shorted or off-value); set at the load and at each background update, cleared by pd |

## Blocks

| Block | Source | Content |
|---|---|---|
| becat_leg | `xschem/becat_leg.sch` | res_generic_po (W = 2 um, 2.5 um in both banks) on the pad side, two stacked nfet_01v8 of 2 um fingers, upper gate at vdd, lower source on its own port (vss or vss_replica) |
| becat_driver | `xschem/becat_driver.sch`, drawn by `layout/becat_driver.tcl` | non-inverting inverter pair of one fixed size (nfet_01v8 1 um, pfet_01v8_hvt 3 um), no parameters; a net that needs more drive gets more instances (the base net two) |
| becat_reference | `xschem/becat_reference.sch`, drawn by `layout/becat_reference.tcl` | res_high_po string of two 4.98 kohm halves, gated at both ends, 1.47 pF MIM on the tap, tap held at vdd when off; one row of eight segments, a dummy at each end, the halves interdigitated, the tap strap at the centre |
| becat_comparator | `xschem/becat_comparator.sch`, drawn by `layout/becat_comparator.tcl` | StrongARM latch with a 64 um2 input pair (8 fingers of 8/1 a side, one common-centroid group with a dummy at each end), NAND SR latch behind two inverters a side, zq through 2.3 kohm and a MIM that copy the tap's source network; the sides mirrored about one axis |
| becat_array | `spice/becat_array.spice`, drawn by `layout/becat_array.tcl` | base leg of 16 units, half-LSB element of 4 segments, 30 thermometer legs R = (65-n)(64-n) (leg 29 as two elements), main bank of 4-LSB units of 2.5 um poly (bit 1 as 2 and bit 0 as 4 in series), replica at 8 times the impedance: base as 6 strings of 3 base units, 4 leg elements of 2 segments, bank bits of 4, 8, 16 and 32 bank units in series; the replica's sources on vss_replica |
| becat_network | `spice/becat_network.spice` | the array with a driver on every gate net and the drawn wiring resistance (`build/layout/becat_array_wiring.spice`, written by the layout script) at pad, zq, vss and vss_replica, where vss_replica joins vss |
| becat_ctrl | `rtl/becat_ctrl.sv` | input clock gate that opens on the first rising clk edge after pd falls, pd reset synchroniser, recal and setting synchronisers, wake-up and background sequencer on a gated core clock, 6-bit SAR (trial on the rising edge, decision on the falling edge), range_error, setting decoder, bank code scaled to the setting (becat_code_scaler, N = 29), every leg and bank gate from a flip-flop on a gated clock of its own |
| becat | `spice/becat.spice` | the assembly |
| becat_model | `rtl/becat_model.sv` | real-number model: the real becat_ctrl (recal, synchronised setting, code(n)) around the array's, replica's and comparator's element equations, with the array's composition typed from the design and its parameters from block runs |

The calibration, settings and background benches co-simulate `becat_ctrl` in Icarus through ngspice's d_cosim (`spice/becat_ctrl_cosim.spice`, kit-cell buffers on every bridge). The power-down bench simulates the logic as its Yosys netlist of sky130_fd_sc_hd cells in transistors (`build/synth/becat_ctrl.spice`, written by `scripts/verilog_to_spice.py`).

becat_array is drawn by one Magic Tcl script as a single band of poly stripes, 2 um wide and 2.5 um in both banks: each column holds segments from its lower and its upper edge, each element's switch stack sits at the edge by its last segment, main and replica base units share one common-centroid group, and the replica's bank and leg segments are interdigitated with their main counterparts. A dummy stripe tied to vss ends the band at each side, and a substrate ring on vss surrounds it. Pad and vss run on metal4 and metal5 plates over the array, zq and vss_replica on their own strips, with their pins on metal4 at the upper-left corner where the level above feeds them. Every gate net leaves on metal2 along the lower edge, 45 slots at a pitch of 3.68 um in the order base, base, leg29 to leg0, bank5 to bank0, replica, trial5 to trial0, through a routing band under the lower edge and, for the upper edge's nets, a channel at the right-hand side. The script reads each element's lengths, fingers and poly width from `spice/becat_array.spice`, writes `build/layout/becat_array.gds` (never committed) and the wiring include, and labels every stack's drain and middle net in the top cell so that the benches can probe them on the extracted netlist. The base and bank segments each have one length in both networks, the replica's leg segments one length, and no segment is under 50 um (a test reads the extracted netlist).

The reference, comparator and driver are drawn by one short Magic Tcl script each, with the drawing procedures they share in `layout/draw.tcl` and the kit's device generators for the reference's devices. Each is listed in `signoff/becat.toml` as a leaf with its layout, so the macro's benches simulate its extracted netlist. A test on the drawn reference (`tests/layout/test_reference.py`) and one on the drawn comparator (`tests/layout/test_comparator.py`) read a flat Magic extraction of the layout with device positions and check what the rows cannot see: the reference's upper and lower centroids within one segment pitch, a dummy at each end and the tap strap at the centre; the comparator's plus and minus finger centroids within one finger pitch, a dummy at each end of the pair and the latch, reset and buffer pairs mirrored. A test on the drawn array holds its head cut count to the model's.

![becat_comparator as drawn](doc/becat_comparator.png)

## Configurations

| Configuration | Kind | Content |
|---|---|---|
| `signoff/becat.toml` | models | every row of the macro, with becat_array (its extracted netlist with each element's parallel fingers merged by `scripts/merge_parallel_devices.py`), becat_driver, becat_reference and becat_comparator as their extracted layouts, the code_window row, the settings, background, model, logic and flow benches; planted faults: the array's upper gates on a code net (`tests/faults/upper_gate_from_code.patch`, caught by overshoot_stress), range_error tested on the trial code (`tests/faults/range_error_on_trial_code.patch`, caught by logic_bench), the bank update loading the unscaled code (`tests/faults/update_loads_unscaled_code.patch`, caught by logic_bench), background calibrations started every 1023 cycles (`tests/faults/background_period_1023.patch`, caught by logic_bench) |
| `signoff/becat_array.toml` | analog | DRC, LVS and extraction of becat_array, and array_r50 on the merged netlist; planted faults: the pad label on a zq riser (`tests/faults/pad_label_on_zq.patch`, caught by LVS) and the main base units drawn at the bank unit's length (`tests/faults/main_base_at_bank_length.patch`, caught by LVS, which compares resistor lengths) |
| `signoff/becat_reference.toml` | analog | DRC, LVS and extraction of becat_reference, and reference_tap (`benches/reference_tap.sp`, the tap loaded by the comparator's minus input); planted fault: the upper segments drawn side by side (`tests/faults/reference_halves_apart.patch`, caught by the geometry test) |
| `signoff/becat_comparator.toml` | analog | DRC, LVS and extraction of becat_comparator, and comparator_offset (`benches/comparator.sp`, plus fed from zq's source and minus from the reference's Thevenin source, clocked as in the macro); planted fault: the right-hand dummy of the pair left out (`tests/faults/comparator_right_dummy_left_out.patch`, caught by the geometry test) |
| `signoff/becat_driver.toml` | analog | DRC, LVS and extraction of becat_driver, and driver_edge (`benches/driver_edge.sp`, the driver fed from a kit buffer into the heaviest gate nets of the extracted array); planted fault: the pull-ups drawn as standard-threshold pfets (`tests/faults/driver_pullups_standard_threshold.patch`, caught by LVS) |

## Documents

`doc/datasheet.rst` is the datasheet: ports, operating conditions, every row with its worst figure, the calibration sequence with its background sequence, the two modes (every setting at code(n) after one calibration, and background recalibration with its current and update spike), the resistance at every setting at each corner, the layout, the limits of use and the integration notes. `doc/design_review.rst` lists the review's findings with the row, bench or test that covers each, and what is not covered yet. `doc/failures.rst` keeps each design failure met so far, with its cause and fix. `doc/crossings.rst` holds every figure of the crossing runs.

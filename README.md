# Becat

Becat is a calibrated 50 ohm pull-down on-die termination for a 1.8 V memory and serial port on SKY130. A network of stacked-switch legs gives 65 to 35 ohm in 1 ohm steps, and a 6-bit bank trimmed at every wake-up holds the 50 ohm setting against an external 400 ohm resistor. The trim compares a replica of the 50 ohm setting, at eight times the impedance, with a resistor-string mid-supply reference in a StrongARM comparator, under a 6-bit successive-approximation search in SystemVerilog. In power-down every leg is off.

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
   setting[4:0] ── decoder ── thermometer ── drivers ── lower gates             │
   clk, pd ─────── sequencer and SAR ── replica trial, main code, enables ◄──────┘
```

## Results

Figures from the sign-off run of revision 049d29a (`.ci/run` on a clean clone: `signoff run` on each of the five configurations in `signoff/`, all SIGNOFF PASS). The leg array, the drivers, the reference and the comparator are simulated as their extracted layouts (Magic, capacitance only), the array with its drawn wiring resistance in series at pad, zq, vss and vss_replica. The wires between blocks stay estimated loads of 15 fF. The logic is co-simulated RTL behind kit-cell buffers, or its kit-cell netlist in transistors for power-down; signoff labels those rows "met on the schematic" because the kit cells have no extracted layout, and it notes no becat_ cell as simulated without its layout. Resistance is V/I at a pad voltage of 0.9 V. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high resistor and capacitor sets) and ff_cold and ff_hot (1.98 V, -40 and 85 C, low sets).

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| r50_typical | 47.5 to 52.5 ohm | 50.18 ohm | tt | every analog block extracted, whole macro | met |
| r50_corners | 47.5 to 52.5 ohm | 50.23 ohm | ss_cold | every analog block extracted, whole macro | met |
| r50_mismatch, 12 samples at 5 corners | 47.5 to 52.5 ohm | 50.53 ohm | ss_hot sample 11 | every analog block extracted, whole macro | met |
| r50_stretch (3%) | 48.5 to 51.5 ohm | 50.53 ohm | ss_hot sample 11 | every analog block extracted, whole macro | met (stretch) |
| array_r50, array alone, ideal decision, 12 samples at 5 corners | 47.5 to 52.5 ohm | 50.56 ohm | ff_hot sample 6 | extracted array | met |
| small_signal_change, 0.2 to 0.9 V | at most 8% | 0.27% | ss_hot | extracted array and drivers | met |
| code_final | at most 5 us | 1.20 us | ss_cold | every analog block extracted, logic co-simulated | met |
| powerdown_current, clk running | at most 2 uA | 0.058 uA | ff_hot | every analog block extracted, logic as kit cells | met |
| calibration_current | at most 5 mA | 1.83 mA | tt | every analog block extracted, whole macro | met |
| overshoot_stress, 1.62 V | at most 1.98 V | 1.62 V | every corner | extracted array and drivers | met |
| model_agreement, 31 settings | at most 1.5 ohm | 0.0095 ohm | ff_hot | model against extracted array | met |
| logic_bench | 0 failures | 0 in 33 cases (9494 checks) | one run | RTL inside the model | met |
| logic_reset | 0 unknown outputs | 0 | one run | RTL, kit-cell netlist, model | met |
| flow_setup_slack, slow and fast, 5% derate | at least 0 ns | 5.92 ns | slow | routed, stock flow | met |
| flow_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.145 ns | fast | routed, stock flow | met |
| flow_violations | 0 | 0 | | routed, stock flow | met |
| comparator_offset, 12 samples at 5 corners | -4.0 to 4.0 mV | -1.46 mV | ff_hot sample 6 | extracted comparator | met |
| reference_tap, 12 samples at 5 corners | -0.15 to 0.15% | +0.062% | ff_hot sample 8 | extracted reference | met |
| driver_edge, 5 corners | at most 10 ns | 3.06 ns | ss_cold | extracted driver into the extracted array | met |
| DRC (KLayout and Magic), LVS, extraction of becat_array, becat_reference, becat_comparator, becat_driver | clean | clean | | layout | met |

model.error_ohm is 0.0024 ohm at tt, 0.0028 at ss_cold, 0.0055 at ss_hot, 0.0011 at ff_cold and 0.0095 at ff_hot, and the model's code equals the transistors' at every corner. The model takes its element from leg 0 of the extracted array, the view that it is judged on; the revision before took it from the leg schematic and read 0.20, 0.78, 0.11, 0.35 and 0.25 ohm. The model bench also prints a silicon estimate, which is not a row: the element from the leg schematic, whose switches carry xschem's source and drain resistance, and two contact heads of five cuts an element. It puts the calibrated code at 32, 45, 62, 7 and 20 (tt, ss_cold, ss_hot, ff_cold, ff_hot), the 50 ohm setting within 0.7%, and the worst setting at +8.1% (35 ohm at ss_hot and 65 ohm at ff_cold); the ss_hot code is above 59, so the next revision of the array widens the bank (doc/datasheet.rst). The stock flow routes becat_ctrl on sky130hd in 66.8 by 66.8 um, in 125 s of wall time.

The seven planted faults are each caught in that run: the main base units drawn at the bank unit's length by model_agreement (3.39 ohm at ff_cold, 5 of 5 corners outside), range_error tested on the trial code by logic_bench (71 failures), the upper gates on a code net by overshoot_stress (2.24 V at ss_hot), the pad label on a zq riser by becat_array's LVS, the reference's upper segments drawn side by side by its geometry test ("upper and lower centroids"), the comparator's right-hand dummy left out by its geometry test ("no dummy at the right end"), and the driver's pull-ups drawn as standard-threshold pfets by becat_driver's LVS.

The drawn array is 175 by 274 um, 0.0480 mm2 (signoff's figure becat_array.area_um2 = 48010), of which 0.0258 mm2 is poly. Its wiring, computed by the layout script from the drawn metal and cuts, is 0.084 ohm at pad, 0.067 ohm at vss, 0.674 ohm at zq and 0.539 ohm at vss_replica. becat_reference is 9697 um2, becat_comparator 2638 um2 and becat_driver 18.1 um2 (signoff's area figures).

The calibration bench found these codes (nominal 27 of 63 at tt) and printed these figures:

| Corner | Code | Search trace | r50 (ohm) | Code final (us) | Calibration current (mA) | Codes over 12 samples | r50 over 12 samples (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 32 16 24 28 26 27 | 50.18 | 1.10 | 1.83 | 27 to 28 | 49.77 to 50.26 |
| ss_cold | 38 | 32 48 40 36 38 39 38 | 50.23 | 1.20 | 1.62 | 38 to 39 | 49.83 to 50.40 |
| ss_hot | 55 | 32 48 56 52 54 55 | 50.16 | 1.10 | 1.56 | 54 to 56 | 49.79 to 50.53 |
| ff_cold | 5 | 32 16 8 4 6 5 | 50.15 | 1.10 | 2.15 | 5 to 6 | 49.67 to 50.32 |
| ff_hot | 17 | 32 16 24 20 18 17 | 50.21 | 1.10 | 2.09 | 17 to 18 | 49.73 to 50.30 |

The replica bank's bits, run as a block on the schematic at ss_cold (`make replica-bit-weights`), weigh 1, 1.962, 3.924, 7.749, 15.50 and 30.98 times bit 0. Against the main bank's bits over 8, bits 0 to 2 read 3.2, 1.3 and 1.3% strong, because their single and double fingers cannot take the ideal 3/8, 3/4 and 3/2; bits 3 to 5 agree within 0.02%.

The overshoot bench also drives the pad to -0.4 V with vdd at 1.98 V. No row judges that case: the largest switch voltage is 2.38 V, above 1.98 V, so the pad's own clamp must keep the pad above vdd - 1.98 V, the undershoot limit that the datasheet states. Every block's shortest bench was also run at the six crossings of process against the passive sets and of temperature against supply (`make crossings`); doc/crossings.rst lists the figures and the revision of each run.

![becat_array as drawn](doc/becat_array.png)

## Use

```
make calibration   # wake-up calibration at typical: prints the code, its search and r50
make check         # builds everything, runs the unit tests, then signoff run on each configuration
```

The project needs the tool `signoff`, which is the project's sign-off: `make check` runs `signoff run` on every configuration in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. This revision ends SIGNOFF PASS on all five configurations. Anything not met or not built would be listed in `signoff/pending`, which CI prints; it is empty.

Other targets: `make layout` (draws becat_array, prints its area and writes its wiring include), `make layout-extract` (LVS match and extracted netlist through `signoff extract`), `make layout-reference`, `make layout-comparator`, `make layout-driver` (draw the other blocks) and their `-extract` forms (`make layout-reference-extract` and so on), `make layout-picture` (the pictures of the four drawn blocks in doc/, with `PYTHON_EXE` set to a Python that has KLayout's module), `make replica-bit-weights` (the replica bank's bit weights, `REPLICA_CORNER=tt` for another corner than ss_cold), `make crossings` (each block's shortest bench at the six crossings, outside CI), `make comparator-offset` (input-referred offset and decision time in both input orders, `COMPARATOR_CORNER=ss_cold` for another corner), `make reference-bench`, `make driver-bench` (and their `-corners` forms), `make ctrl-test` (the logic on the RTL and on its kit-cell netlist in Icarus), `make model` (the model bench at one corner, `MODEL_CORNER=ss_hot` for another than tt), `make model-parameters` (the model's parameter files alone), `make stack-finger-tt` (one switch finger with the extracted, drawn and schematic source and drain resistance, also at the other corners), `make logic` (the reset test and the logic bench), `make flow` (becat_ctrl through the stock OpenROAD flow), `make flow-picture` (doc/becat_ctrl.png), `make datasheet-plots` (the datasheet's plots, its table of every setting and its silicon estimate, from the last whole run; needs matplotlib). `make lock` refreshes the committed copies of the locked limits from the shared lock beside the project; it is not part of the build, so signoff's lock check compares what is committed. The tools are ngspice 45 with its d_cosim link to Icarus Verilog, xschem, Yosys, Magic, Netgen, KLayout, OpenROAD with the stock OpenROAD-flow-scripts under `/opt/orfs/flow` (`ORFS_FLOW` for another place), Python 3 and the SKY130 kit under `PDK_ROOT`.

## Ports

| Port | Direction | Function |
|---|---|---|
| pad | analog | termination node |
| zq | analog | replica node, external 400 ohm 0.1% to vdd |
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |
| clk | input | 10 MHz calibration clock, may run during power-down |
| pd | input | high: legs, reference and comparator off, logic reset |
| setting[4:0] | input | 0 is 65 ohm, 15 is 50 ohm, 30 is 35 ohm; 31 is taken as 30 |
| ready | output | calibration done, legs follow setting |
| code[5:0] | output | the search register: each trial during calibration, then the calibrated bank code |
| range_error | output | the search ended at code 0 or 63 (external resistor missing, shorted or off-value), held until the next pd |

## Blocks

| Block | Source | Content |
|---|---|---|
| becat_leg | `xschem/becat_leg.sch` | res_generic_po (W = 2 um) on the pad side, two stacked nfet_01v8 of 2 um fingers, upper gate at vdd, lower source on its own port (vss or vss_replica) |
| becat_driver | `xschem/becat_driver.sch`, drawn by `layout/becat_driver.tcl` | non-inverting inverter pair of one fixed size (nfet_01v8 1 um, pfet_01v8_hvt 3 um), no parameters; a net that needs more drive gets more instances (the base net two) |
| becat_reference | `xschem/becat_reference.sch`, drawn by `layout/becat_reference.tcl` | res_high_po string of two 4.98 kohm halves, gated at both ends, 1.47 pF MIM on the tap, tap held at vdd when off; one row of eight segments, a dummy at each end, the halves interdigitated, the tap strap at the centre |
| becat_comparator | `xschem/becat_comparator.sch`, drawn by `layout/becat_comparator.tcl` | StrongARM latch with a 64 um2 input pair (8 fingers of 8/1 a side, one common-centroid group with a dummy at each end), NAND SR latch behind two inverters a side, zq through 2.3 kohm and a MIM that copy the tap's source network; the sides mirrored about one axis |
| becat_array | `spice/becat_array.spice`, drawn by `layout/becat_array.tcl` | base leg of 16 units, half-LSB element of 4 segments, 30 thermometer legs R = (65-n)(64-n) (leg 29 as two elements), main bank of 4-LSB units (bit 1 as 2 and bit 0 as 4 in series), replica at 8 times the impedance: base as 6 strings of 3 base units, 4 leg elements of 2 segments, bank bits of 4, 8, 16 and 32 bank units in series; the replica's sources on vss_replica |
| becat_network | `spice/becat_network.spice` | the array with a driver on every gate net and the drawn wiring resistance (`build/layout/becat_array_wiring.spice`, written by the layout script) at pad, zq, vss and vss_replica, where vss_replica joins vss |
| becat_ctrl | `rtl/becat_ctrl.sv` | input clock gate that opens on the first rising clk edge after pd falls, pd reset synchroniser, wake-up sequencer, 6-bit SAR (trial on the rising edge, decision on the falling edge), range_error, setting decoder |
| becat | `spice/becat.spice` | the assembly |
| becat_model | `rtl/becat_model.sv` | real-number model: the real becat_ctrl around the array's, replica's and comparator's element equations, with the array's composition typed from the design and its parameters from block runs |

The calibration bench co-simulates `becat_ctrl` in Icarus through ngspice's d_cosim (`spice/becat_ctrl_cosim.spice`, kit-cell buffers on every bridge). The power-down bench simulates the logic as its Yosys netlist of sky130_fd_sc_hd cells in transistors (`build/synth/becat_ctrl.spice`, written by `scripts/verilog_to_spice.py`).

becat_array is drawn by one Magic Tcl script as a single band of 2 um poly stripes: each column holds segments from its lower and its upper edge, each element's switch stack sits at the edge by its last segment, main and replica base units share one common-centroid group, and the replica's bank and leg segments are interdigitated with their main counterparts. A dummy stripe tied to vss ends the band at each side, and a substrate ring on vss surrounds it. Pad and vss run on metal4 and metal5 plates over the array, zq and vss_replica on their own strips. The script reads only the segment lengths from `spice/becat_array.spice`, writes `build/layout/becat_array.gds` (never committed) and the wiring include, and labels every stack's drain and middle net in the top cell so that the benches can probe them on the extracted netlist. The base and bank segments each have one length in both networks, the replica's leg segments one length, and no segment is under 50 um (a test reads the extracted netlist).

The reference, comparator and driver are drawn by one short Magic Tcl script each, with the drawing procedures they share in `layout/draw.tcl` and the kit's device generators for the reference's devices. Each is listed in `signoff/becat.toml` as a leaf with its layout, so the macro's benches simulate its extracted netlist. A test on the drawn reference (`tests/layout/test_reference.py`) and one on the drawn comparator (`tests/layout/test_comparator.py`) read a flat Magic extraction of the layout with device positions and check what the rows cannot see: the reference's upper and lower centroids within one segment pitch, a dummy at each end and the tap strap at the centre; the comparator's plus and minus finger centroids within one finger pitch, a dummy at each end of the pair and the latch, reset and buffer pairs mirrored. A test on the drawn array holds its head cut count to the model's.

![becat_comparator as drawn](doc/becat_comparator.png)

## Configurations

| Configuration | Kind | Content |
|---|---|---|
| `signoff/becat.toml` | models | every row of the macro, with becat_array, becat_driver, becat_reference and becat_comparator as their extracted layouts, the model, logic and flow benches; planted faults: the array's upper gates on a code net (`tests/faults/upper_gate_from_code.patch`, caught by overshoot_stress), the main base units drawn at the bank unit's length (`tests/faults/main_base_at_bank_length.patch`, caught by model_agreement), range_error tested on the trial code (`tests/faults/range_error_on_trial_code.patch`, caught by logic_bench) |
| `signoff/becat_array.toml` | analog | DRC, LVS and extraction of becat_array, and array_r50; planted fault: the pad label on a zq riser (`tests/faults/pad_label_on_zq.patch`, caught by LVS) |
| `signoff/becat_reference.toml` | analog | DRC, LVS and extraction of becat_reference, and reference_tap (`benches/reference_tap.sp`, the tap loaded by the comparator's minus input); planted fault: the upper segments drawn side by side (`tests/faults/reference_halves_apart.patch`, caught by the geometry test) |
| `signoff/becat_comparator.toml` | analog | DRC, LVS and extraction of becat_comparator, and comparator_offset (`benches/comparator.sp`, plus fed from zq's source and minus from the reference's Thevenin source, clocked as in the macro); planted fault: the right-hand dummy of the pair left out (`tests/faults/comparator_right_dummy_left_out.patch`, caught by the geometry test) |
| `signoff/becat_driver.toml` | analog | DRC, LVS and extraction of becat_driver, and driver_edge (`benches/driver_edge.sp`, the driver fed from a kit buffer into the heaviest gate nets of the extracted array); planted fault: the pull-ups drawn as standard-threshold pfets (`tests/faults/driver_pullups_standard_threshold.patch`, caught by LVS) |

## Documents

`doc/datasheet.rst` is the datasheet: ports, operating conditions, every row with its worst figure, the calibration sequence, the resistance at every setting at each corner, the layout and the limits of use. `doc/design_review.rst` lists the review's findings with the row, bench or test that covers each, and what is not covered yet. `doc/failures.rst` keeps each design failure met so far, with its cause and fix. `doc/crossings.rst` holds every figure of the crossing runs.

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

Figures from the sign-off run of revision da777b0 (`.ci/run` on a clean clone: `signoff run signoff/becat.toml` and `signoff run signoff/becat_array.toml`, both SIGNOFF PASS). The leg array is simulated as its extracted layout (Magic, capacitance only) with the drawn wiring resistance in series at pad, zq, vss and vss_replica; the drivers, reference, comparator and logic are simulated as schematics, so signoff labels the macro's rows "on the schematic". Resistance is V/I at a pad voltage of 0.9 V. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high resistor and capacitor sets) and ff_cold and ff_hot (1.98 V, -40 and 85 C, low sets).

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| r50_typical | 47.5 to 52.5 ohm | 50.18 ohm | tt | extracted array, whole macro | met |
| r50_corners | 47.5 to 52.5 ohm | 50.23 ohm | ss_cold | extracted array, whole macro | met |
| r50_mismatch, 12 samples at 5 corners | 47.5 to 52.5 ohm | 49.62 ohm | ff_cold sample 5 | extracted array, whole macro | met |
| r50_stretch (3%) | 48.5 to 51.5 ohm | 49.62 ohm | ff_cold sample 5 | extracted array, whole macro | met (stretch) |
| array_r50, array alone, ideal decision, 12 samples at 5 corners | 47.5 to 52.5 ohm | 50.56 ohm | ff_hot sample 6 | extracted array | met |
| small_signal_change, 0.2 to 0.9 V | at most 8% | 0.27% | ss_hot | extracted array | met |
| code_final | at most 5 us | 1.20 us | ss_cold | whole macro, logic co-simulated | met |
| powerdown_current, clk running | at most 2 uA | 0.057 uA | ff_hot | whole macro, logic as kit cells | met |
| calibration_current | at most 5 mA | 1.82 mA | tt | whole macro | met |
| overshoot_stress, 1.62 V | at most 1.98 V | 1.62 V | every corner | extracted array | met |
| model_agreement, 31 settings | at most 1.5 ohm | 0.78 ohm | ss_cold, setting 0 | model against extracted array | met |
| logic_bench | 0 failures | 0 in 33 cases (9494 checks) | one run | RTL inside the model | met |
| logic_reset | 0 unknown outputs | 0 | one run | RTL, kit-cell netlist, model | met |
| flow_setup_slack, slow and fast, 5% derate | at least 0 ns | 5.92 ns | slow | routed, stock flow | met |
| flow_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.145 ns | fast | routed, stock flow | met |
| flow_violations | 0 | 0 | | routed, stock flow | met |
| DRC (KLayout and Magic), LVS, extraction of becat_array | clean | clean | | layout | met |

model.error_ohm is 0.20 ohm at tt, 0.78 at ss_cold, 0.11 at ss_hot, 0.35 at ff_cold and 0.25 at ff_hot, worst at setting 0 (65 ohm) at every corner. The model's code is one above the transistors' at four corners and two above at ss_cold, because Magic writes no source and drain resistance for the extracted switches and the model takes its switch from the leg schematic (doc/failures.rst). The stock flow routes becat_ctrl on sky130hd in 66.8 by 66.8 um with 302 cells, in 107 s of wall time. The four planted faults are each caught: the main base units drawn at the bank unit's length by model_agreement (3.04 ohm at ff_cold, 4 of 5 corners outside), range_error tested on the trial code by logic_bench (62 failures), the upper gates on a code net by overshoot_stress (2.24 V at ss_hot), and the pad label on a zq riser by LVS. doc/datasheet.rst gives every setting at every corner.

The drawn array is 175 by 274 um, 0.0480 mm2 (signoff's figure becat_array.area_um2 = 48010), of which 0.0258 mm2 is poly. Its wiring, computed by the layout script from the drawn metal and cuts, is 0.084 ohm at pad, 0.067 ohm at vss, 0.674 ohm at zq and 0.539 ohm at vss_replica.

The calibration bench found these codes (nominal 27 of 63 at tt) and printed these figures:

| Corner | Code | Search trace | r50 (ohm) | Code final (us) | Calibration current (mA) | Codes over 12 samples | r50 over 12 samples (ohm) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 32 16 24 28 26 27 | 50.18 | 1.10 | 1.82 | 27 to 28 | 49.77 to 50.30 |
| ss_cold | 38 | 32 48 40 36 38 39 38 | 50.23 | 1.20 | 1.61 | 38 to 39 | 49.82 to 50.33 |
| ss_hot | 55 | 32 48 56 52 54 55 | 50.16 | 1.10 | 1.55 | 55 to 56 | 49.80 to 50.24 |
| ff_cold | 5 | 32 16 8 4 6 5 | 50.15 | 1.10 | 2.15 | 5 to 6 | 49.62 to 50.23 |
| ff_hot | 17 | 32 16 24 20 18 17 | 50.21 | 1.10 | 2.08 | 17 to 18 | 49.78 to 50.32 |

The replica bank's bits, run as a block on the schematic at ss_cold (`make replica-bit-weights`), weigh 1, 1.962, 3.924, 7.749, 15.50 and 30.98 times bit 0. Against the main bank's bits over 8, bits 0 to 2 read 3.2, 1.3 and 1.3% strong, because their single and double fingers cannot take the ideal 3/8, 3/4 and 3/2; bits 3 to 5 agree within 0.02%.

The overshoot bench also drives the pad to -0.4 V with vdd at 1.98 V. No row judges that case: the largest switch voltage is 2.38 V, above 1.98 V, so the pad's own clamp must keep the pad above vdd - 1.98 V, the undershoot limit that the datasheet states. Every block's shortest bench was also run at the six crossings of process against the passive sets and of temperature against supply (`make crossings`); every figure met its budget, and doc/crossings.rst lists them.

![becat_array as drawn](doc/becat_array.png)

## Use

```
make calibration   # wake-up calibration at typical: prints the code, its search and r50
make check         # builds everything, runs the unit tests, then signoff run on each configuration
```

The project needs the tool `signoff`, which is the project's sign-off: `make check` runs `signoff run` on every configuration in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. This revision ends SIGNOFF PASS on both configurations. Anything not met or not built would be listed in `signoff/pending`, which CI prints; it is empty.

Other targets: `make layout` (draws becat_array, prints its area and writes its wiring include), `make layout-extract` (LVS match and extracted netlist through `signoff extract`), `make layout-picture` (doc/becat_array.png, with `PYTHON_EXE` set to a Python that has KLayout's module), `make replica-bit-weights` (the replica bank's bit weights, `REPLICA_CORNER=tt` for another corner than ss_cold), `make crossings` (each block's shortest bench at the six crossings, outside CI), `make comparator-offset` (input-referred offset and decision time in both input orders, `COMPARATOR_CORNER=ss_cold` for another corner), `make reference-bench`, `make driver-bench` (and their `-corners` forms), `make ctrl-test` (the logic on the RTL and on its kit-cell netlist in Icarus), `make model` (the model bench at one corner, `MODEL_CORNER=ss_hot` for another than tt), `make model-parameters` (the model's parameter file alone), `make logic` (the reset test and the logic bench), `make flow` (becat_ctrl through the stock OpenROAD flow), `make flow-picture` (doc/becat_ctrl.png), `make datasheet-plots` (the datasheet's plots and its table of every setting, from the last whole run; needs matplotlib). `make lock` refreshes the committed copies of the locked limits from the shared lock beside the project; it is not part of the build, so signoff's lock check compares what is committed. The tools are ngspice 45 with its d_cosim link to Icarus Verilog, xschem, Yosys, Magic, Netgen, KLayout, OpenROAD with the stock OpenROAD-flow-scripts under `/opt/orfs/flow` (`ORFS_FLOW` for another place), Python 3 and the SKY130 kit under `PDK_ROOT`.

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
| becat_driver | `xschem/becat_driver.sch` | non-inverting inverter pair with hvt pull-ups, sized by finger count |
| becat_reference | `xschem/becat_reference.sch` | res_high_po string of two 4.98 kohm halves, gated at both ends, 1.47 pF MIM on the tap, tap held at vdd when off |
| becat_comparator | `xschem/becat_comparator.sch` | StrongARM latch with a 32 um2 input pair, NAND SR latch behind two inverters a side, zq through 2.3 kohm and a MIM that copy the tap's source network |
| becat_array | `spice/becat_array.spice`, drawn by `layout/becat_array.tcl` | base leg of 16 units, half-LSB element of 4 segments, 30 thermometer legs R = (65-n)(64-n) (leg 29 as two elements), main bank of 4-LSB units (bit 1 as 2 and bit 0 as 4 in series), replica at 8 times the impedance: base as 6 strings of 3 base units, 4 leg elements of 2 segments, bank bits of 4, 8, 16 and 32 bank units in series; the replica's sources on vss_replica |
| becat_network | `spice/becat_network.spice` | the array with a driver on every gate net and the drawn wiring resistance (`build/layout/becat_array_wiring.spice`, written by the layout script) at pad, zq, vss and vss_replica, where vss_replica joins vss |
| becat_ctrl | `rtl/becat_ctrl.sv` | input clock gate that opens on the first rising clk edge after pd falls, pd reset synchroniser, wake-up sequencer, 6-bit SAR (trial on the rising edge, decision on the falling edge), range_error, setting decoder |
| becat | `spice/becat.spice` | the assembly |
| becat_model | `rtl/becat_model.sv` | real-number model: the real becat_ctrl around the array's, replica's and comparator's element equations, with the array's composition typed from the design and its parameters from block runs |

The calibration bench co-simulates `becat_ctrl` in Icarus through ngspice's d_cosim (`spice/becat_ctrl_cosim.spice`, kit-cell buffers on every bridge). The power-down bench simulates the logic as its Yosys netlist of sky130_fd_sc_hd cells in transistors (`build/synth/becat_ctrl.spice`, written by `scripts/verilog_to_spice.py`).

becat_array is drawn by one Magic Tcl script as a single band of 2 um poly stripes: each column holds segments from its lower and its upper edge, each element's switch stack sits at the edge by its last segment, main and replica base units share one common-centroid group, and the replica's bank and leg segments are interdigitated with their main counterparts. A dummy stripe tied to vss ends the band at each side, and a substrate ring on vss surrounds it. Pad and vss run on metal4 and metal5 plates over the array, zq and vss_replica on their own strips. The script reads only the segment lengths from `spice/becat_array.spice`, writes `build/layout/becat_array.gds` (never committed) and the wiring include, and labels every stack's drain and middle net in the top cell so that the benches can probe them on the extracted netlist. The base and bank segments each have one length in both networks, the replica's leg segments one length, and no segment is under 50 um (a test reads the extracted netlist).

## Configurations

| Configuration | Kind | Content |
|---|---|---|
| `signoff/becat.toml` | models | every row of the macro, with becat_array as its extracted layout, the model, logic and flow benches; planted faults: the array's upper gates on a code net (`tests/faults/upper_gate_from_code.patch`, caught by overshoot_stress), the main base units drawn at the bank unit's length (`tests/faults/main_base_at_bank_length.patch`, caught by model_agreement), range_error tested on the trial code (`tests/faults/range_error_on_trial_code.patch`, caught by logic_bench) |
| `signoff/becat_array.toml` | analog | DRC, LVS and extraction of becat_array, and array_r50; planted fault: the pad label on a zq riser (`tests/faults/pad_label_on_zq.patch`, caught by LVS) |

## Documents

`doc/datasheet.rst` is the datasheet: ports, operating conditions, every row with its worst figure, the calibration sequence, the resistance at every setting at each corner, the layout and the limits of use. `doc/design_review.rst` lists the review's findings with the row, bench or test that covers each, and what is not covered yet. `doc/failures.rst` keeps each design failure met so far, with its cause and fix. `doc/crossings.rst` holds every figure of the crossing runs.

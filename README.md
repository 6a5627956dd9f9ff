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

Figures from `signoff run signoff/becat.toml` on this revision, all from the schematic (no block is drawn yet). Resistance is V/I at a pad voltage of 0.9 V. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high resistor and capacitor sets) and ff_cold and ff_hot (1.98 V, -40 and 85 C, low sets).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| r50_typical | 47.5 to 52.5 ohm | 50.00 ohm | tt | met, schematic |
| r50_corners | 47.5 to 52.5 ohm | 49.79 ohm | ff_cold | met, schematic |
| r50_mismatch, 12 samples at 5 corners | 47.5 to 52.5 ohm | 49.23 ohm | ff_cold sample 2 | met on the schematic; the extracted array is pending |
| r50_stretch (3%) | 48.5 to 51.5 ohm | 49.23 ohm | ff_cold sample 2 | met, schematic (stretch) |
| small_signal_change, 0.2 to 0.9 V | at most 8% | 0.62% | ss_hot | met, schematic |
| code_final | at most 5 us | 1.10 us | ss_cold | met, schematic |
| powerdown_current, clk running | at most 2 uA | 0.047 uA | ff_hot | met, schematic |
| calibration_current | at most 5 mA | 1.99 mA | tt | met, schematic |
| overshoot_stress, 1.62 V | at most 1.98 V | 1.665 V | ss_cold | met, schematic |
| model_agreement | at most 1.5 ohm | | | pending: no model yet |
| logic_bench, logic_reset | 0 | | | pending: no model yet |
| flow slack and violations | | | | pending: no flow yet |

The calibration bench found these codes (nominal 27 of 63) and printed these figures:

| Corner | Code | Search trace | r50 (ohm) | Code final (us) | Calibration current (mA) |
|---|---|---|---|---|---|
| tt | 27 | 32 16 24 28 26 27 | 50.00 | 1.00 | 1.99 |
| ss_cold | 40 | 32 48 40 44 42 41 40 | 50.01 | 1.10 | 1.76 |
| ss_hot | 59 | 32 48 56 60 58 59 | 49.96 | 1.00 | 1.69 |
| ff_cold | 3 | 32 16 8 4 2 3 | 49.79 | 1.00 | 2.35 |
| ff_hot | 16 | 32 16 24 20 18 17 16 | 49.88 | 1.10 | 2.28 |

The overshoot bench also drives the pad to -0.4 V with vdd at 1.98 V. No row judges that case: the largest switch voltage is 2.38 V (ss_cold), above 1.98 V, so the pad's own clamp must keep undershoot within the limit that the datasheet will state.

## Use

```
make calibration   # wake-up calibration at typical: prints the code, its search and r50
make check         # builds everything, runs the unit tests, then signoff run on each configuration
```

The project needs the tool `signoff`, which is the project's sign-off: `make check` runs `signoff run` on every configuration in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. This revision ends SIGNOFF OPEN: every row that is not met and every part not yet built is listed in `signoff/pending`, and CI prints that list.

Other targets: `make comparator-offset` (input-referred offset and decision time in both input orders, `COMPARATOR_CORNER=ss_cold` for another corner), `make reference-bench`, `make driver-bench` (and their `-corners` forms), `make ctrl-test` (the logic on the RTL and on its kit-cell netlist in Icarus). The tools are ngspice 45 with its d_cosim link to Icarus Verilog, xschem, Yosys, Python 3 and the SKY130 kit under `PDK_ROOT`.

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

## Blocks

| Block | Source | Content |
|---|---|---|
| becat_leg | `xschem/becat_leg.sch` | res_generic_po (W = 2 um) on the pad side, two stacked nfet_01v8 of 0.42 um fingers to vss, upper gate at vdd |
| becat_driver | `xschem/becat_driver.sch` | non-inverting inverter pair with hvt pull-ups, sized by finger count |
| becat_reference | `xschem/becat_reference.sch` | res_high_po string of two 4.98 kohm halves, gated at both ends, 1.47 pF MIM on the tap, tap held at vdd when off |
| becat_comparator | `xschem/becat_comparator.sch` | StrongARM latch with a 32 um2 input pair, NAND SR latch behind two inverters a side, zq through 2.3 kohm and a MIM that copy the tap's source network |
| becat_array | `spice/becat_array.spice` | base leg of 16 units, 30 thermometer legs R = (65-n)(64-n), always-on half-LSB element, bank of 63 one-LSB units, replica of the 50 ohm setting and its bank at 8 times the impedance |
| becat_network | `spice/becat_network.spice` | the array with a driver on every gate net |
| becat_ctrl | `rtl/becat_ctrl.sv` | input clock gate, pd reset synchroniser, wake-up sequencer, 6-bit SAR (trial on the rising edge, decision on the falling edge), setting decoder |
| becat | `spice/becat.spice` | the assembly |

The calibration bench co-simulates `becat_ctrl` in Icarus through ngspice's d_cosim (`spice/becat_ctrl_cosim.spice`, kit-cell buffers on every bridge). The power-down bench simulates the logic as its Yosys netlist of sky130_fd_sc_hd cells in transistors (`build/synth/becat_ctrl.spice`, written by `scripts/verilog_to_spice.py`).

## Documents

`doc/design_review.rst` lists the review's findings with the row, bench or test that covers each, and what is not covered yet. `doc/failures.rst` keeps each design failure met so far, with its cause and fix.

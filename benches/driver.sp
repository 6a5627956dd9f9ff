becat_driver bench: delay and edges into the base leg and the bank's top bit, power-down leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../build/xschem/becat_driver.spice
.include ../build/xschem/becat_leg.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* stimulus: kit buffers, high from 100 to 200 ns
vlogic vlogic 0 {vdd}
vstep step 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
xbuffer_base step 0 0 vlogic vlogic base_input sky130_fd_sc_hd__buf_1
xbuffer_bank step 0 0 vlogic vlogic bank_input sky130_fd_sc_hd__buf_1

* drivers, each net on a supply of its own; the base net takes two
vbase base_supply 0 {vdd}
vbank bank_supply 0 {vdd}
xbase_0 base_input base_output base_supply 0 becat_driver
xbase_1 base_input base_output base_supply 0 becat_driver
xbank bank_input bank_output bank_supply 0 becat_driver

* loads: the base leg's 16 units and half-LSB element, and the bank's top
* bit of 8 units, the heaviest gate net on one driver; pad at 0.9 V
vlegs legs 0 {vdd}
vpad pad 0 0.9
xbase1 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase2 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase3 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase4 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase5 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase6 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase7 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase8 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase9 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase10 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase11 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase12 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase13 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase14 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase15 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xbase16 pad base_output legs 0 0 becat_leg length=72.78 fingers=9
xhalf pad base_output legs 0 0 becat_leg length=81.19 fingers=2
xbank1 pad bank_output legs 0 0 becat_leg length=51.02 fingers=16 width=2.5
xbank2 pad bank_output legs 0 0 becat_leg length=51.02 fingers=16 width=2.5
xbank3 pad bank_output legs 0 0 becat_leg length=51.02 fingers=16 width=2.5
xbank4 pad bank_output legs 0 0 becat_leg length=51.02 fingers=16 width=2.5
xbank5 pad bank_output legs 0 0 becat_leg length=51.02 fingers=16 width=2.5
xbank6 pad bank_output legs 0 0 becat_leg length=51.02 fingers=16 width=2.5
xbank7 pad bank_output legs 0 0 becat_leg length=51.02 fingers=16 width=2.5
xbank8 pad bank_output legs 0 0 becat_leg length=51.02 fingers=16 width=2.5

.control
set num_threads=1
save v(base_input) v(base_output) v(bank_input) v(bank_output) v(legs) i(vbase) i(vbank)
tran 10p 1u 0 100p

meas tran supply avg v(legs) from=0 to=1u
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
meas tran base_in_rise when v(base_input)=half rise=1
meas tran base_in_fall when v(base_input)=half fall=1
meas tran base_out_rise when v(base_output)=half rise=1
meas tran base_out_fall when v(base_output)=half fall=1
meas tran base_low_rise when v(base_output)=low rise=1
meas tran base_high_rise when v(base_output)=high rise=1
meas tran base_high_fall when v(base_output)=high fall=1
meas tran base_low_fall when v(base_output)=low fall=1
meas tran bank_in_rise when v(bank_input)=half rise=1
meas tran bank_in_fall when v(bank_input)=half fall=1
meas tran bank_out_rise when v(bank_output)=half rise=1
meas tran bank_out_fall when v(bank_output)=half fall=1
meas tran bank_low_rise when v(bank_output)=low rise=1
meas tran bank_high_rise when v(bank_output)=high rise=1
meas tran bank_high_fall when v(bank_output)=high fall=1
meas tran bank_low_fall when v(bank_output)=low fall=1
meas tran base_leakage avg i(vbase) from=0.8u to=1u
meas tran bank_leakage avg i(vbank) from=0.8u to=1u

let base_delay_rise_ns = 1e9 * (base_out_rise - base_in_rise)
let base_delay_fall_ns = 1e9 * (base_out_fall - base_in_fall)
let base_edge_rise_ns = 1e9 * (base_high_rise - base_low_rise)
let base_edge_fall_ns = 1e9 * (base_low_fall - base_high_fall)
let bank_delay_rise_ns = 1e9 * (bank_out_rise - bank_in_rise)
let bank_delay_fall_ns = 1e9 * (bank_out_fall - bank_in_fall)
let bank_edge_rise_ns = 1e9 * (bank_high_rise - bank_low_rise)
let bank_edge_fall_ns = 1e9 * (bank_low_fall - bank_high_fall)
let base_leakage_na = -1e9 * base_leakage
let bank_leakage_na = -1e9 * bank_leakage
echo "base_delay_rise_ns = $&base_delay_rise_ns"
echo "base_delay_fall_ns = $&base_delay_fall_ns"
echo "base_edge_rise_ns = $&base_edge_rise_ns"
echo "base_edge_fall_ns = $&base_edge_fall_ns"
echo "bank_delay_rise_ns = $&bank_delay_rise_ns"
echo "bank_delay_fall_ns = $&bank_delay_fall_ns"
echo "bank_edge_rise_ns = $&bank_edge_rise_ns"
echo "bank_edge_fall_ns = $&bank_edge_fall_ns"
echo "base_leakage_na = $&base_leakage_na"
echo "bank_leakage_na = $&bank_leakage_na"
.endc
.end

becat_driver bench: delay and edges into the base leg and a 3.4 um leg, power-down leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../build/xschem/becat_driver.spice
.include ../build/xschem/becat_leg.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param base_first=1 base_output=2 small_first=1 small_output=1

* stimulus: kit buffers, high from 100 to 200 ns
vlogic vlogic 0 {vdd}
vstep step 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
xbuffer_base step 0 0 vlogic vlogic base_input sky130_fd_sc_hd__buf_1
xbuffer_small step 0 0 vlogic vlogic small_input sky130_fd_sc_hd__buf_1

* drivers, each on a supply of its own
vbase base_supply 0 {vdd}
vsmall small_supply 0 {vdd}
xbase base_input base_output base_supply 0 becat_driver first_fingers=base_first output_fingers=base_output
xsmall small_input small_output small_supply 0 becat_driver first_fingers=small_first output_fingers=small_output

* loads: base leg of 16 units of 13.4 um, one thermometer leg of 3.4 um, pad at 0.9 V
vlegs legs 0 {vdd}
vpad pad 0 0.9
xleg1 pad base_output legs 0 becat_leg length=54 fingers=32
xleg2 pad base_output legs 0 becat_leg length=54 fingers=32
xleg3 pad base_output legs 0 becat_leg length=54 fingers=32
xleg4 pad base_output legs 0 becat_leg length=54 fingers=32
xleg5 pad base_output legs 0 becat_leg length=54 fingers=32
xleg6 pad base_output legs 0 becat_leg length=54 fingers=32
xleg7 pad base_output legs 0 becat_leg length=54 fingers=32
xleg8 pad base_output legs 0 becat_leg length=54 fingers=32
xleg9 pad base_output legs 0 becat_leg length=54 fingers=32
xleg10 pad base_output legs 0 becat_leg length=54 fingers=32
xleg11 pad base_output legs 0 becat_leg length=54 fingers=32
xleg12 pad base_output legs 0 becat_leg length=54 fingers=32
xleg13 pad base_output legs 0 becat_leg length=54 fingers=32
xleg14 pad base_output legs 0 becat_leg length=54 fingers=32
xleg15 pad base_output legs 0 becat_leg length=54 fingers=32
xleg16 pad base_output legs 0 becat_leg length=54 fingers=32
xleg17 pad small_output legs 0 becat_leg length=155 fingers=8

.control
set num_threads=1
save v(base_input) v(base_output) v(small_input) v(small_output) v(legs) i(vbase) i(vsmall)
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
meas tran small_in_rise when v(small_input)=half rise=1
meas tran small_in_fall when v(small_input)=half fall=1
meas tran small_out_rise when v(small_output)=half rise=1
meas tran small_out_fall when v(small_output)=half fall=1
meas tran small_low_rise when v(small_output)=low rise=1
meas tran small_high_rise when v(small_output)=high rise=1
meas tran small_high_fall when v(small_output)=high fall=1
meas tran small_low_fall when v(small_output)=low fall=1
meas tran base_leakage avg i(vbase) from=0.8u to=1u
meas tran small_leakage avg i(vsmall) from=0.8u to=1u

let base_delay_rise_ns = 1e9 * (base_out_rise - base_in_rise)
let base_delay_fall_ns = 1e9 * (base_out_fall - base_in_fall)
let base_edge_rise_ns = 1e9 * (base_high_rise - base_low_rise)
let base_edge_fall_ns = 1e9 * (base_low_fall - base_high_fall)
let small_delay_rise_ns = 1e9 * (small_out_rise - small_in_rise)
let small_delay_fall_ns = 1e9 * (small_out_fall - small_in_fall)
let small_edge_rise_ns = 1e9 * (small_high_rise - small_low_rise)
let small_edge_fall_ns = 1e9 * (small_low_fall - small_high_fall)
let base_leakage_na = -1e9 * base_leakage
let small_leakage_na = -1e9 * small_leakage
echo "base_delay_rise_ns = $&base_delay_rise_ns"
echo "base_delay_fall_ns = $&base_delay_fall_ns"
echo "base_edge_rise_ns = $&base_edge_rise_ns"
echo "base_edge_fall_ns = $&base_edge_fall_ns"
echo "small_delay_rise_ns = $&small_delay_rise_ns"
echo "small_delay_fall_ns = $&small_delay_fall_ns"
echo "small_edge_rise_ns = $&small_edge_rise_ns"
echo "small_edge_fall_ns = $&small_edge_fall_ns"
echo "base_leakage_na = $&base_leakage_na"
echo "small_leakage_na = $&small_leakage_na"
.endc
.end

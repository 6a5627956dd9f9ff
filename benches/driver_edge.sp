becat_driver edge: 10 to 90% output edges into the heaviest gate nets of the extracted array
.include $ROOT/build/extracted/becat_array_merged.spice

* stimulus: kit buffers from {vdd}; base high from 10 to 30 ns, bank5 from 50 to 70 ns
vlogic logic 0 {vdd}
vbase_step base_step 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
vbank_step bank_step 0 pwl(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
xbuffer_base base_step 0 0 logic logic base_input sky130_fd_sc_hd__buf_1
xbuffer_bank bank_step 0 0 logic logic bank_input sky130_fd_sc_hd__buf_1

* drivers as in becat_network
vdrive supply 0 {vdd}
xdrive_base_0 base_input base supply 0 becat_driver
xdrive_base_1 base_input base supply 0 becat_driver
xdrive_bank5 bank_input bank5 supply 0 becat_driver

* load: the extracted array, pad at 0.9 V, zq at mid-supply, other gates off.
* switch gates per net: bank5 128 on one driver, the heaviest; base 146
* on two (73 each) with the longer wiring, so both are driven and the
* slower edge counts
vpad pad 0 0.9
vzq zq 0 {vdd / 2}
xarray pad zq base 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bank5 0 0 0 0 0 0 0 0 0 0 0 0 supply 0 0 becat_array
* wire estimates between driver and array, as in becat_network
cwire_base base 0 15f
cwire_bank5 bank5 0 15f

.control
set num_threads=1
save v(base) v(bank5) v(logic)
tran 100p 90n

meas tran supply avg v(logic) from=0 to=90n
let low = 0.1 * supply
let high = 0.9 * supply
meas tran base_low_rise when v(base)=low rise=1
meas tran base_high_rise when v(base)=high rise=1
meas tran base_high_fall when v(base)=high fall=1
meas tran base_low_fall when v(base)=low fall=1
meas tran bank_low_rise when v(bank5)=low rise=1
meas tran bank_high_rise when v(bank5)=high rise=1
meas tran bank_high_fall when v(bank5)=high fall=1
meas tran bank_low_fall when v(bank5)=low fall=1

let edges = vector(4)
let edges[0] = 1e9 * (base_high_rise - base_low_rise)
let edges[1] = 1e9 * (base_low_fall - base_high_fall)
let edges[2] = 1e9 * (bank_high_rise - bank_low_rise)
let edges[3] = 1e9 * (bank_low_fall - bank_high_fall)
let base_edge_rise_ns = edges[0]
let base_edge_fall_ns = edges[1]
let bank_edge_rise_ns = edges[2]
let bank_edge_fall_ns = edges[3]
let edge_ns = vecmax(edges)
echo "base_edge_rise_ns = $&base_edge_rise_ns"
echo "base_edge_fall_ns = $&base_edge_fall_ns"
echo "bank_edge_rise_ns = $&bank_edge_rise_ns"
echo "bank_edge_fall_ns = $&bank_edge_fall_ns"
echo "edge_ns = $&edge_ns"
.endc
.end

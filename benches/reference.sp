becat_reference bench: tap error, wake settling, supply and power-down current, tap source resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../build/xschem/becat_reference.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options reltol=1e-4

* stimulus: enable from a kit buffer, off until 2 us
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vstep step 0 pwl(0 0 2u 0 2.0001u {vdd})
xbuffer step 0 0 vlogic vlogic enable sky130_fd_sc_hd__buf_1

* probe current into the tap from 3 us
iprobe 0 tap pwl(0 0 3u 0 3.001u 10u)

* device under test and its load, one side of the comparator's input pair
xreference enable tap vdd 0 becat_reference
xinput drain tap 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
+ nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0
vdrain drain 0 {vdd / 2}

.control
set num_threads=1
save v(tap) v(enable) v(vdd) i(vsupply) v(xreference.top) v(xreference.bottom)
tran 0.1n 3.5u 0 1n

* power-down
meas tran leakage avg i(vsupply) from=1.5u to=2u
meas tran tap_off avg v(tap) from=1.9u to=2u

* enabled
meas tran supply_voltage avg v(vdd) from=2.85u to=2.95u
meas tran supply avg i(vsupply) from=2.85u to=2.95u
meas tran tap_final avg v(tap) from=2.85u to=2.95u
meas tran top_final avg v(xreference.top) from=2.85u to=2.95u
meas tran bottom_final avg v(xreference.bottom) from=2.85u to=2.95u
meas tran tap_probed avg v(tap) from=3.4u to=3.5u

* wake settling to 0.1%
let half = 0.5 * supply_voltage
meas tran enable_edge when v(enable)=half rise=1
let error = abs(v(tap) - tap_final)
let band = 1e-3 * tap_final
meas tran settled when error=band cross=last from=2u to=2.95u

let tap_error_pct = 100 * (tap_final / half - 1)
let settle_ns = 1e9 * (settled - enable_edge)
let supply_current_ua = -1e6 * supply
let switch_upper_ohm = (supply_voltage - top_final) / supply_current_ua * 1e6
let switch_lower_ohm = bottom_final / supply_current_ua * 1e6
let leakage_na = -1e9 * leakage
let tap_off_v = tap_off
let source_resistance_ohm = (tap_probed - tap_final) / 10u
echo "tap_error_pct = $&tap_error_pct"
echo "settle_ns = $&settle_ns"
echo "supply_current_ua = $&supply_current_ua"
echo "switch_upper_ohm = $&switch_upper_ohm"
echo "switch_lower_ohm = $&switch_lower_ohm"
echo "leakage_na = $&leakage_na"
echo "tap_off_v = $&tap_off_v"
echo "source_resistance_ohm = $&source_resistance_ohm"
.endc
.end

Becat model parameters: leg unit cell split into poly and switch stack, and the array's wiring
.include $SIGNOFF_HEADER
.include $ROOT/build/xschem/becat_leg.spice
.include $ROOT/build/layout/becat_array_wiring.spice

* supply, both switch gates on
vsupply vdd 0 {vdd}
vgate gate 0 {vdd}

* pad swept 0 to 1 V, one sense source a cell
vpad pad 0 0
vsense_long pad pad_long 0
vsense_short pad pad_short 0

* long: 200 um behind 12 fingers, the poly; short: 50 um behind one
* finger, the stack up to about 0.35 V
xlong pad_long gate vdd 0 0 becat_leg length=200 fingers=12
xshort pad_short gate vdd 0 0 becat_leg length=50 fingers=1

* wiring: 1 mA into each bus, the array side grounded
ipad 0 wire_pad 1m
izq 0 wire_zq 1m
ivss 0 wire_vss 1m
ivss_replica 0 wire_vss_replica 1m
xwiring wire_pad 0 wire_zq 0 wire_vss 0 open_replica becat_array_wiring
xwiring_replica open_pad 0 open_zq 0 wire_vss_replica open_vss 0 becat_array_wiring
rpad_open open_pad 0 1g
rzq_open open_zq 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vpad 0 1 0.025
wrdata model_leg.txt v(pad) i(vsense_long) v(xlong.drain) i(vsense_short) v(xshort.drain)
+ v(wire_pad) v(wire_zq) v(wire_vss) v(wire_vss_replica)
.endc
.end

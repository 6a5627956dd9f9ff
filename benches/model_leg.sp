Becat model parameters: leg unit cells of both switch views and the banks' poly split into poly and switch stack, and the array's wiring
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

vsense_long_drawn pad pad_long_drawn 0
vsense_short_drawn pad pad_short_drawn 0
vsense_bank pad pad_bank 0

* long: 200 um behind 12 fingers, the poly; short: 50 um behind one
* finger, the stack up to about 0.35 V; bank: the banks' 2.5 um poly
xlong pad_long gate vdd 0 0 becat_leg length=200 fingers=12
xshort pad_short gate vdd 0 0 becat_leg length=50 fingers=1
xbank pad_bank gate vdd 0 0 becat_leg length=200 fingers=12 width=2.5

* the same pair with the drawn stack's diffusion: 0.09 um from gate to
* contact at W = 2 um, nrd = nrs = 0.045, where the schematic takes 0.29/W
.subckt drawn_leg pad gate vdd source length=200 fingers=12
xpoly drain pad sky130_fd_pr__res_generic_po w=2 l={length}
xupper drain vdd middle 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.35 as=0.35 pd=2.35 ps=2.35
+ nrd=0.045 nrs=0.045 mult={fingers} m={fingers}
xlower middle gate source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.35 as=0.35 pd=2.35 ps=2.35
+ nrd=0.045 nrs=0.045 mult={fingers} m={fingers}
.ends
xlong_drawn pad_long_drawn gate vdd 0 drawn_leg length=200 fingers=12
xshort_drawn pad_short_drawn gate vdd 0 drawn_leg length=50 fingers=1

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
+ i(vsense_long_drawn) v(xlong_drawn.drain) i(vsense_short_drawn) v(xshort_drawn.drain)
+ i(vsense_bank) v(xbank.drain) v(wire_pad) v(wire_zq) v(wire_vss) v(wire_vss_replica)
.endc
.end

becat_reference tap: tap against vdd/2, enabled, loaded by the comparator's minus input

* stimulus: enable from a kit buffer, high from 100 ns
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vstep step 0 pwl(0 0 100n 0 100.1n {vdd})
xbuffer step 0 0 vlogic vlogic enable sky130_fd_sc_hd__buf_1

* load: one side of the comparator's input pair, its gate on the tap
xreference enable tap vdd 0 becat_reference
xinput drain tap 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
+ nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0
vdrain drain 0 {vdd / 2}

.control
set num_threads=1
save v(tap) v(vdd)
tran 1n 600n 0 1n
meas tran tap_v avg v(tap) from=500n to=600n
meas tran supply_v avg v(vdd) from=500n to=600n
let tap_error_pct = 100 * (tap_v / (supply_v / 2) - 1)
echo "tap_error_pct = $&tap_error_pct"
echo "tap_v = $&tap_v"
echo "supply_v = $&supply_v"
.endc
.end

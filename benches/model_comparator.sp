Becat model parameters: comparator trip against the reference tap
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* zq steps on the rising clock edge: warm cycles at the bottom, then up
* to span and down again in steps of step; compare rises 50 ns later
.param period=100n levels=32 warm=2 span=4m step=0.25m center=0.9

* stimulus
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vcompare compare 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
bzq zq_source 0 V = center - span
+ + step * max(levels - abs(max(floor((time - 2n) / period) - warm, 0) - levels), 0)

* load: zq behind 200 ohm (external and replica in parallel) with the
* pad's 3 pF, the tap from the reference
rzq zq_source zq 200
cpad zq 0 3p
xreference enable tap vdd 0 becat_reference
xcomparator zq tap compare decision vdd 0 becat_comparator

* measurements: the tap at rest sets the centre, then the steps
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let tap_level = v(tap)
let supply = v(vdd)
echo "tap_v = $&tap_level"
echo "supply_v = $&supply"
set center = $&tap_level
alterparam center = $center
reset
save v(decision) v(zq_source)
tran 0.1n 6.8u 0 1n
linearize v(decision) v(zq_source)
wrdata model_comparator.txt v(decision) v(zq_source)
.endc
.end

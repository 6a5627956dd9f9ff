Becat replica bank bit weights against bit 0 and against the main bank
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../build/xschem/becat_leg.spice
.include ../spice/becat_array.spice
.include ../build/layout/becat_array_wiring.spice

vsupply vdd 0 {vdd}

* zq held where calibration leaves it, the pad at 0.9 V
vzq zq 0 {vdd/2}
vpad pad 0 0.9

* gate nets through 1 kohm: replica, base and legs 0 to 14 on, banks moved below
von on_source 0 {vdd}
voff off_source 0 0
rbase on_source base 1k
rreplica on_source replica 1k
rleg0 on_source leg0 1k
rleg1 on_source leg1 1k
rleg2 on_source leg2 1k
rleg3 on_source leg3 1k
rleg4 on_source leg4 1k
rleg5 on_source leg5 1k
rleg6 on_source leg6 1k
rleg7 on_source leg7 1k
rleg8 on_source leg8 1k
rleg9 on_source leg9 1k
rleg10 on_source leg10 1k
rleg11 on_source leg11 1k
rleg12 on_source leg12 1k
rleg13 on_source leg13 1k
rleg14 on_source leg14 1k
rleg15 off_source leg15 1k
rleg16 off_source leg16 1k
rleg17 off_source leg17 1k
rleg18 off_source leg18 1k
rleg19 off_source leg19 1k
rleg20 off_source leg20 1k
rleg21 off_source leg21 1k
rleg22 off_source leg22 1k
rleg23 off_source leg23 1k
rleg24 off_source leg24 1k
rleg25 off_source leg25 1k
rleg26 off_source leg26 1k
rleg27 off_source leg27 1k
rleg28 off_source leg28 1k
rleg29 off_source leg29 1k
vbank5 bank5_source 0 0
rbank5 bank5_source bank5 1k
vbank4 bank4_source 0 0
rbank4 bank4_source bank4 1k
vbank3 bank3_source 0 0
rbank3 bank3_source bank3 1k
vbank2 bank2_source 0 0
rbank2 bank2_source bank2 1k
vbank1 bank1_source 0 0
rbank1 bank1_source bank1 1k
vbank0 bank0_source 0 0
rbank0 bank0_source bank0 1k
vtrial5 trial5_source 0 0
rtrial5 trial5_source trial5 1k
vtrial4 trial4_source 0 0
rtrial4 trial4_source trial4 1k
vtrial3 trial3_source 0 0
rtrial3 trial3_source trial3 1k
vtrial2 trial2_source 0 0
rtrial2 trial2_source trial2 1k
vtrial1 trial1_source 0 0
rtrial1 trial1_source trial1 1k
vtrial0 trial0_source 0 0
rtrial0 trial0_source trial0 1k

xwiring pad pad_array zq zq_array 0 vss_array vss_replica_array becat_array_wiring
xarray pad_array zq_array base leg29 leg28 leg27 leg26 leg25 leg24 leg23 leg22 leg21 leg20 leg19 leg18 leg17 leg16 leg15 leg14 leg13 leg12 leg11 leg10 leg9 leg8 leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0
+ bank5 bank4 bank3 bank2 bank1 bank0 replica trial5 trial4 trial3 trial2 trial1 trial0 vdd vss_array
+ vss_replica_array becat_array

.control
set num_threads=1
save v(vdd) i(vzq) i(vpad)

* all bits off
op
let supply = op1.v(vdd)
setplot const
let supply = op1.v(vdd)
let replica_base = -op1.i(vzq)
let main_base = -op1.i(vpad)
let replica_bit0 = 0
let replica_bit = 0
let main_bit = 0
let failures = 0

* one bit at a time in both banks, each bit's conductance by difference
foreach bit 0 1 2 3 4 5
  setplot const
  destroy all
  alter vtrial$bit dc = supply
  alter vbank$bit dc = supply
  let replica_bit = -1
  op
  let replica_bit = (-i(vzq) - replica_base) / (supply / 2)
  let main_bit = (-i(vpad) - main_base) / 0.9
  setplot const
  alter vtrial$bit dc = 0
  alter vbank$bit dc = 0
  if replica_bit <= 0
    let failures = failures + 1
    echo "operating point failed at bit $bit"
  else
    if $bit = 0
      let replica_bit0 = replica_bit
      let conductance_us = replica_bit * 1e6
      echo "replica_bit0_us = $&conductance_us"
    end
    let weight = replica_bit / replica_bit0
    let error = 100 * (weight / 2^$bit - 1)
    let against_main = 100 * (8 * replica_bit / main_bit - 1)
    echo "weight_bit$bit = $&weight"
    echo "error_pct_bit$bit = $&error"
    echo "against_main_pct_bit$bit = $&against_main"
  end
end
if failures > 0
  echo "replica_weights: $&failures failed operating points"
end
.endc
.end

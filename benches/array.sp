Becat leg array: 50 ohm setting at the code that brings the replica to 400 ohm
.include $ROOT/build/layout/becat_array_wiring.spice

* supply and the board's 400 ohm on zq
vsupply vdd 0 {vdd}
rext vdd zq 400

* pad held at 0.9 V
vpad pad 0 0.9

* gate nets through 1 kohm, at calibration levels to start: replica on,
* main network off; the search below moves the sources
vmain main_source 0 0
rbase main_source base 1k
rleg0 main_source leg0 1k
rleg1 main_source leg1 1k
rleg2 main_source leg2 1k
rleg3 main_source leg3 1k
rleg4 main_source leg4 1k
rleg5 main_source leg5 1k
rleg6 main_source leg6 1k
rleg7 main_source leg7 1k
rleg8 main_source leg8 1k
rleg9 main_source leg9 1k
rleg10 main_source leg10 1k
rleg11 main_source leg11 1k
rleg12 main_source leg12 1k
rleg13 main_source leg13 1k
rleg14 main_source leg14 1k
* legs 15 to 29 off, as at the 50 ohm setting
voff off_source 0 0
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
vreplica replica_source 0 {vdd}
rreplica replica_source replica 1k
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

* sparse solver: the extracted array's 1442 switch fingers solve several
* times faster with klu
.option klu

.control
set num_threads=1
save v(vdd) v(zq) v(pad) i(vpad)

* the supply as signoff sets it
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let code = 0
let failures = 0
echo "search:"

* MSB first: trial bit on, keep it while zq is above vdd/2 (replica too resistive)
foreach bit 5 4 3 2 1 0
  setplot const
  destroy all
  alter vtrial$bit dc = supply
  let zq_level = -1
  op
  let zq_level = v(zq)
  setplot const
  if zq_level < 0
    let failures = failures + 1
    echo "operating point failed at bit $bit"
  end
  let trial = code + 2^$bit
  echo "trial $&trial zq $&zq_level"
  if zq_level > supply / 2
    let code = trial
  else
    alter vtrial$bit dc = 0
  end
end

* the code to the main bank, replica and its bank off, main network on
alter vreplica dc = 0
foreach bit 5 4 3 2 1 0
  alter vtrial$bit dc = 0
  let state = floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))
  alter vbank$bit dc = state * supply
end
alter vmain dc = supply
destroy all
let pad_current = 0
let pad_level = 0
op
let pad_current = -i(vpad)
let pad_level = v(pad)
setplot const
if pad_current <= 0
  let failures = failures + 1
  echo "main network draws no current"
end
if failures = 0
  let r50_ohm = pad_level / pad_current
  print code
  print r50_ohm
else
  echo "array: $&failures failed operating points, no figures"
end
.endc
.end

Becat model bench: the extracted array's own code, then every setting at code(n) of that code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/layout/becat_array_wiring.spice

* stimulus: supply and gate nets at calibration levels, replica on, main
* network off; the control block moves them
vsupply vdd 0 {vdd}
vbase base 0 0
vleg0 leg0 0 0
vleg1 leg1 0 0
vleg2 leg2 0 0
vleg3 leg3 0 0
vleg4 leg4 0 0
vleg5 leg5 0 0
vleg6 leg6 0 0
vleg7 leg7 0 0
vleg8 leg8 0 0
vleg9 leg9 0 0
vleg10 leg10 0 0
vleg11 leg11 0 0
vleg12 leg12 0 0
vleg13 leg13 0 0
vleg14 leg14 0 0
vleg15 leg15 0 0
vleg16 leg16 0 0
vleg17 leg17 0 0
vleg18 leg18 0 0
vleg19 leg19 0 0
vleg20 leg20 0 0
vleg21 leg21 0 0
vleg22 leg22 0 0
vleg23 leg23 0 0
vleg24 leg24 0 0
vleg25 leg25 0 0
vleg26 leg26 0 0
vleg27 leg27 0 0
vleg28 leg28 0 0
vleg29 leg29 0 0
vbank5 bank5 0 0
vbank4 bank4 0 0
vbank3 bank3 0 0
vbank2 bank2 0 0
vbank1 bank1 0 0
vbank0 bank0 0 0
vreplica replica 0 {vdd}
vtrial5 trial5 0 0
vtrial4 trial4 0 0
vtrial3 trial3 0 0
vtrial2 trial2 0 0
vtrial1 trial1 0 0
vtrial0 trial0 0 0

* load: the board's 400 ohm on zq, the pad held at 0.9 V
rext vdd zq 400
vpad pad 0 0.9
xwiring pad pad_array zq zq_array 0 vss_array vss_replica_array becat_array_wiring
xarray pad_array zq_array base leg29 leg28 leg27 leg26 leg25 leg24 leg23 leg22 leg21 leg20 leg19 leg18 leg17 leg16 leg15 leg14 leg13 leg12 leg11 leg10 leg9 leg8 leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0
+ bank5 bank4 bank3 bank2 bank1 bank0 replica trial5 trial4 trial3 trial2 trial1 trial0 vdd vss_array
+ vss_replica_array becat_array

* the extracted array's switch devices solve several times faster with klu
.option klu

* measurements: the search as benches/array.sp makes it, with the decision
* the model takes (zq above the reference's ratio of vdd plus the
* comparator's offset, both from their block runs: replica too resistive,
* keeps the bit); then the pad at each setting 0 to 30 with the main bank
* at code(n) of that code
.control
set num_threads=1
set numdgt=10
* N in half codes, from becat_ctrl's NOMINAL_HALF_CODES through model.py
let half = $NOMINAL_HALF_CODES
let reference_ratio = $REFERENCE_RATIO
let comparator_offset = $COMPARATOR_OFFSET
save v(vdd) v(zq) v(pad) i(vpad)
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let code = 0
let failures = 0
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
  if zq_level > reference_ratio * supply + comparator_offset
    let code = trial
  else
    alter vtrial$bit dc = 0
  end
end
echo "transistor_code = $&code"

* replica and its bank off, base on
alter vreplica dc = 0
foreach bit 5 4 3 2 1 0
  alter vtrial$bit dc = 0
end
alter vbase dc = supply
* code(n) = N + (c - N) 50 / (65 - n), rounded half up, held within 0 to
* 63, in whole numbers as becat_ctrl's scaler
let setting = 0
while setting <= 30
  let divisor = 65 - setting
  let scaled = floor(((half + 1) * divisor + (2 * code - half) * 50) / (2 * divisor))
  if scaled lt 0
    let scaled = 0
  end
  if scaled gt 63
    let scaled = 63
  end
  foreach bit 5 4 3 2 1 0
    let state = floor(scaled / 2^$bit) - 2 * floor(scaled / 2^($bit + 1))
    alter vbank$bit dc = state * supply
  end
  foreach leg 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
    let state = $leg lt setting
    alter vleg$leg dc = state * supply
  end
  setplot const
  destroy all
  let pad_current = 0
  let pad_level = 0
  op
  let pad_current = -i(vpad)
  let pad_level = v(pad)
  setplot const
  if pad_current <= 0
    let failures = failures + 1
    echo "setting $&setting: the network draws no current"
  else
    let ohm = pad_level / pad_current
    echo "setting $&setting code $&scaled ohm $&ohm"
  end
  let setting = setting + 1
end

* pad voltage sweep at the 50 ohm setting, for the datasheet; code(15) is
* the code itself
foreach bit 5 4 3 2 1 0
  let state = floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))
  alter vbank$bit dc = state * supply
end
foreach leg 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let state = $leg lt 15
  alter vleg$leg dc = state * supply
end
foreach level 0.1 0.2 0.3 0.45 0.6 0.75 0.9 1.05 1.2 1.35 1.5 1.65 1.8
  alter vpad dc = $level
  setplot const
  destroy all
  let pad_current = 0
  op
  let pad_current = -i(vpad)
  setplot const
  if pad_current <= 0
    let failures = failures + 1
    echo "pad $level V: the network draws no current"
  else
    let ohm = $level / pad_current
    echo "sweep $level ohm $&ohm"
  end
end
if failures > 0
  echo "error: $&failures failed operating points"
end
.endc
.end

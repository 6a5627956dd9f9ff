Becat comparator offset and decision time through the zq and reference input networks
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../build/xschem/becat_comparator.spice
.include ../build/xschem/becat_reference.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* reltol 1e-4: the default 1e-3 of 0.9 V is coarser than the 0.1 mV steps
.options reltol=1e-4

* zq steps once a cycle, on the rising clock edge as the trial code does:
* warm cycles at the bottom, then up and down again in levels steps;
* mode 1 toggles zq by overdrive around trip, for the decision time;
* the control block sets period, levels and warm again, and center and trip
.param period=100n levels=80 warm=2 span=4m step=0.1m
* the swapped order reads the uncopied kick, 14 to 20 mV with the 64 um2 pair
.param span_swapped=40m step_swapped=1m
.param center=0.9 mode=0 trip=0 overdrive=1m
* clock_low at vdd holds compare low, for the idle current
.param clock_low=0

* stimulus: 10 MHz clock through 75 ohm and a kit inverter each, so
* compare rises on the falling clock edge and stays high 50 ns
vsupply vdd 0 {vdd}
vclock clock_source 0 PULSE({vdd} {clock_low} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclock clock_source clock 75
xclock clock 0 0 vdd vdd compare_straight sky130_fd_sc_hd__inv_2
xclock_swapped clock 0 0 vdd vdd compare_swapped sky130_fd_sc_hd__inv_2

* zq: the replica midpoint behind 200 ohm (400 ohm external || 400 ohm
* replica) with the pad and board capacitance
bzq zq_source_straight 0 V = center
+ + (1 - mode) * (-span + step * max(levels - abs(floor((time - 2n) / period) - warm - levels), 0))
+ + mode * (trip + overdrive * (1 - 2 * (floor((time - 2n) / period) - 2 * floor(floor((time - 2n) / period) / 2))))
rzq zq_source_straight zq_straight 200
cpad zq_straight 0 3p
bzq_swapped zq_source_swapped 0 V = center
+ + (1 - mode) * (-span_swapped + step_swapped * max(levels - abs(floor((time - 2n) / period) - warm - levels), 0))
rzq_swapped zq_source_swapped zq_swapped 200
cpad_swapped zq_swapped 0 3p

* the reference taps, one for each comparator
venable enable 0 {vdd}
xreference enable tap_straight vdd 0 becat_reference
xreference_swapped enable tap_swapped vdd 0 becat_reference

* as in the product: zq on plus, the tap on minus; then the ports swapped,
* where the tap reaches plus through the zq-side copy of its own network
vcomparator vdd_straight 0 {vdd}
vswapped vdd_swapped 0 {vdd}
xcomparator zq_straight tap_straight compare_straight decision_straight vdd_straight 0 becat_comparator
xswapped tap_swapped zq_swapped compare_swapped decision_swapped vdd_swapped 0 becat_comparator

* load: the logic's flip-flop samples the decision on the rising clock edge
xsample clock decision_straight 0 0 vdd vdd sampled_straight sky130_fd_sc_hd__dfxtp_1
xsample_swapped clock decision_swapped 0 0 vdd vdd sampled_swapped sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set period = 100e-9
set levels = 80
set warm = 2
set tstep = 0.1e-9
alterparam period = $period
alterparam levels = $levels
alterparam warm = $warm
reset

* the tap's own level sets the middle of the steps
save v(tap_straight) v(vdd)
tran $tstep 40n
let center = -1
let center = v(tap_straight)[length(v(tap_straight)) - 1]
if abs(2 * center / v(vdd)[0] - 1) > 0.02
  echo error: the tap at $&center V is not at mid-supply
  echo comparator_offset: failed
  quit 1
end
set center = $&center
alterparam center = $center
reset

save v(vdd) v(zq_straight) v(tap_straight) v(zq_source_straight) v(decision_straight) v(sampled_straight)
+ v(zq_swapped) v(tap_swapped) v(zq_source_swapped) v(decision_swapped) v(sampled_swapped)
+ i(vcomparator)
let cycles = $warm + 2 * $levels + 1
let tstop = cycles * $period
set cycles = $&cycles
set tstop = $&tstop
tran $tstep $tstop 0 1n
linearize v(vdd) v(zq_straight) v(tap_straight) v(zq_source_straight) v(decision_straight) v(sampled_straight)
+ v(zq_swapped) v(tap_swapped) v(zq_source_swapped) v(decision_swapped) v(sampled_swapped)
+ i(vcomparator)

let points = 0
let points = length(time)
if points < $tstop / $tstep
  echo error: the transient stopped at $&points points
  echo comparator_offset: failed
  quit 1
end
let supply = v(vdd)[0]
set supply = $&supply
let failed = 0
let invert_straight = 0
let invert_swapped = 1
* cycle k: zq settles from k period + 2 ns, compare rises at k period + 50 ns,
* the flip-flop samples at (k + 1) period, and the decision must still be
* there at the end of the next reset phase, (k + 1) period + 49 ns
foreach setup straight swapped
  let k = 0
  let last = -1
  let up = -1000
  let down = -1000
  let up_level = -1000
  let down_level = -1000
  let previous = 0
  let previous_level = 0
  while k < $cycles - 1
    let fire = floor((k * $period + 49n) / $tstep + 0.5)
    let sample = floor(((k + 1) * $period + 20n) / $tstep + 0.5)
    let held = floor(((k + 1) * $period + 49n) / $tstep + 0.5)
    let difference = 1000 * (v(zq_$setup)[fire] - v(tap_$setup)[fire])
    let level = 1000 * (v(zq_source_$setup)[fire] - $center)
    let q = v(sampled_$setup)[sample]
    let d = v(decision_$setup)[held]
    let bit = 0.5
    if q > 0.8 * supply
      let bit = 1
    end
    if q < 0.2 * supply
      let bit = 0
    end
    if bit = 0.5
      echo error: $setup cycle $&k sampled decision $&q V is neither high nor low
      let failed = 1
    end
    if abs(d - q) > 0.2 * supply
      echo error: $setup cycle $&k decision $&d V not held through reset, sampled $&q V
      let failed = 1
    end
    if invert_$setup > 0
      let bit = 1 - bit
    end
    * the first warm cycles follow the operating point, not a decision
    if k > $warm
      if bit <> last
        if k <= $warm + $levels
          if bit > last
            if up = -1000
              let up = (difference + previous) / 2
              let up_level = (level + previous_level) / 2
            else
              echo error: $setup decision changes more than once on the rising steps
              let failed = 1
            end
          else
            echo error: $setup decision falls on the rising steps at cycle $&k
            let failed = 1
          end
        else
          if bit < last
            if down = -1000
              let down = (difference + previous) / 2
              let down_level = (level + previous_level) / 2
            else
              echo error: $setup decision changes more than once on the falling steps
              let failed = 1
            end
          else
            echo error: $setup decision rises on the falling steps at cycle $&k
            let failed = 1
          end
        end
      end
    else
      if k = $warm & bit > 0
        echo error: $setup decision is not low at the bottom step
        let failed = 1
      end
    end
    let previous = difference
    let previous_level = level
    let last = bit
    let k = k + 1
  end
  if up = -1000
    echo error: $setup decision never rises within the steps
    let failed = 1
  end
  if down = -1000
    echo error: $setup decision never falls within the steps
    let failed = 1
  end
  let up_$setup = up
  let down_$setup = down
  let trip_$setup = (up_level + down_level) / 2
end

* supply current over the steps
let current_average = -1
meas tran current_average avg i(vcomparator) from=0 to=$tstop
if current_average = -1
  echo error: no supply current over the steps
  let failed = 1
end
if failed > 0
  echo comparator_offset: failed
  quit 1
end

* plus first: zq starts above the tap and falls through it
let offset_plus_first_mv = down_straight
let offset_minus_first_mv = up_straight
let offset_mv = abs(offset_plus_first_mv)
if abs(offset_minus_first_mv) > offset_mv
  let offset_mv = abs(offset_minus_first_mv)
end
let offset_swapped_mv = up_swapped
if abs(down_swapped) > abs(up_swapped)
  let offset_swapped_mv = down_swapped
end
let supply_current_ua = -1e6 * current_average
let trip = 1e-3 * trip_straight
set trip = $&trip
set offset_mv = $&offset_mv
set offset_plus_first_mv = $&offset_plus_first_mv
set offset_minus_first_mv = $&offset_minus_first_mv
set offset_swapped_mv = $&offset_swapped_mv
set supply_current_ua = $&supply_current_ua

* decision time: zq toggles by the overdrive around the measured trip
alterparam mode = 1
alterparam trip = $trip
reset
save v(compare_straight) v(decision_straight)
tran $tstep 1u 0 1n
let half = $supply / 2
let rise6 = -1
let fall7 = -1
let rise8 = -1
let fall9 = -1
meas tran rise6 trig v(compare_straight) val=$&half rise=1 td=640n targ v(decision_straight) val=$&half rise=1 td=640n
meas tran fall7 trig v(compare_straight) val=$&half rise=1 td=740n targ v(decision_straight) val=$&half fall=1 td=740n
meas tran rise8 trig v(compare_straight) val=$&half rise=1 td=840n targ v(decision_straight) val=$&half rise=1 td=840n
meas tran fall9 trig v(compare_straight) val=$&half rise=1 td=940n targ v(decision_straight) val=$&half fall=1 td=940n
if rise6 < 0 | fall7 < 0 | rise8 < 0 | fall9 < 0
  echo error: the decision did not toggle with the overdrive
  echo comparator_offset: failed
  quit 1
end
let decision = rise6
if fall7 > decision
  let decision = fall7
end
if rise8 > decision
  let decision = rise8
end
if fall9 > decision
  let decision = fall9
end
let decision_ns = 1e9 * decision
if decision > 50n
  echo error: a decision took $&decision_ns ns, longer than the 50 ns that compare is high
  echo comparator_offset: failed
  quit 1
end
set decision_ns = $&decision_ns

* idle current: compare held low for 2 us, the last microsecond averaged
alterparam clock_low = $supply
reset
save i(vcomparator) v(compare_straight)
tran $tstep 2u 0 1n
let idle = -1
let compare_high = -1
meas tran idle avg i(vcomparator) from=1u to=2u
meas tran compare_high max v(compare_straight) from=50n to=2u
if idle = -1 | compare_high = -1
  echo error: no idle current
  echo comparator_offset: failed
  quit 1
end
if compare_high > 0.1 * $supply
  echo error: compare was not held low for the idle current
  echo comparator_offset: failed
  quit 1
end
let idle_current_na = -1e9 * idle

echo "offset_mv = $offset_mv"
echo "offset_plus_first_mv = $offset_plus_first_mv"
echo "offset_minus_first_mv = $offset_minus_first_mv"
echo "offset_swapped_mv = $offset_swapped_mv"
echo "decision_ns = $decision_ns"
echo "supply_current_ua = $supply_current_ua"
echo "idle_current_na = $&idle_current_na"
.endc
.end

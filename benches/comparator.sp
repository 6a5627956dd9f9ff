becat_comparator bench: input-referred offset at the trip with the macro's source networks

* zq steps once a clock on the rising edge, as the trial code does: warm
* cycles at the first level, then levels steps up and, with sweep 2, back
* down; the control block sets center, gain, first and step
* reltol 1e-4: the default 1e-3 of 0.9 V is coarser than the 0.1 mV steps
.options reltol=1e-4
.param period=100n levels=21 warm=2 sweep=1
.param center={vdd} gain=0.5 first=-10m step=1m

* stimulus: 10 MHz clock, compare from a kit inverter on its falling edge
vsupply vdd 0 {vdd}
vclock clock 0 PULSE({vdd} 0 {period/2} 0.5n 0.5n {period/2-0.5n} {period})
xclock clock 0 0 vdd vdd compare sky130_fd_sc_hd__inv_2
* voltage behind the board resistor; each step ramps over 1 ns
bboard board 0 V = center + (first + step * ((levels - 1)
+ - abs(min(max(floor((time - 2n) / period) + min(1, ((time - 2n) / period - floor((time - 2n) / period)) * period / 1n)
+ - 1 - warm, 0), sweep * (levels - 1)) - (levels - 1)))) / gain

* zq: board resistor to the stepped supply, replica of 400 ohm to vss,
* the board's 5 pF
xboard board zq 0 sky130_fd_pr__res_high_po W=2.85 L=2.235
xreplica zq 0 0 sky130_fd_pr__res_high_po W=2.85 L=2.235
xboard_capacitor zq 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4

* tap: the reference's two halves of three 2.85/130 segments each, its MIM
xupper1 vdd tap 0 sky130_fd_pr__res_high_po W=2.85 L=130
xupper2 vdd tap 0 sky130_fd_pr__res_high_po W=2.85 L=130
xupper3 vdd tap 0 sky130_fd_pr__res_high_po W=2.85 L=130
xlower1 tap 0 0 sky130_fd_pr__res_high_po W=2.85 L=130
xlower2 tap 0 0 sky130_fd_pr__res_high_po W=2.85 L=130
xlower3 tap 0 0 sky130_fd_pr__res_high_po W=2.85 L=130
xtap_capacitor tap 0 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1

* device under test, zq on plus and the tap on minus as in the macro
xcomparator zq tap compare decision vdd 0 becat_comparator

* load: the logic's flip-flop samples the decision on the next rising edge
xsample clock decision 0 0 vdd vdd sampled sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set period = 100e-9
set tstep = 0.1e-9

* zq against the board voltage and the tap, with compare low
save v(board) v(zq) v(tap) v(vdd)
tran $tstep 40n 0 1n
let n = length(time) - 1
let supply = v(vdd)[n]
let gain = v(zq)[n] / v(board)[n]
let tap_level = v(tap)[n]
let center = tap_level / gain
if abs(2 * tap_level / supply - 1) > 0.02 | gain < 0.4 | gain > 0.6
  echo error: tap $&tap_level V and zq gain $&gain out of range
  echo comparator: failed
  quit 1
end
set supply = $&supply
set gain = $&gain
set center = $&center
alterparam gain = $gain
alterparam center = $center

* coarse: -10 to +10 mV rising in 1 mV steps; fine: 0.1 mV steps up and
* back down over 2 mV about the coarse trip
set trip = 0
foreach pass 0 1
  if $pass = 0
    set first = -10e-3
    set step = 1e-3
    set sweep = 1
  else
    let first = $trip - 1e-3
    set first = $&first
    set step = 0.1e-3
    set sweep = 2
  end
  alterparam first = $first
  alterparam step = $step
  alterparam levels = 21
  alterparam sweep = $sweep
  alterparam warm = 2
  reset
  save v(zq) v(tap) v(sampled)
  let cycles = 2 + $sweep * 20 + 1
  let tstop = (cycles + 1) * $period
  set cycles = $&cycles
  set tstop = $&tstop
  tran $tstep $tstop 0 1n
  linearize v(zq) v(tap) v(sampled)
  let points = length(time)
  if points < $tstop / $tstep
    echo error: pass $pass transient stopped at $&points points
    echo comparator: failed
    quit 1
  end
  * cycle k: zq settles from k period + 2 ns, compare rises at k period +
  * 50 ns, the flip-flop samples at (k + 1) period
  let failed = 0
  let k = 0
  let last = -1
  let previous = 0
  let up = 1000
  let down = 1000
  while k < $cycles
    let fire = floor((k * $period + 49n) / $tstep + 0.5)
    let sample = floor(((k + 1) * $period + 20n) / $tstep + 0.5)
    let difference = v(zq)[fire] - v(tap)[fire]
    let q = v(sampled)[sample]
    let bit = 0.5
    if q > 0.8 * $supply
      let bit = 1
    end
    if q < 0.2 * $supply
      let bit = 0
    end
    if bit = 0.5
      echo error: pass $pass cycle $&k sampled decision $&q V is neither high nor low
      let failed = 1
    end
    if k = 2 & bit > 0
      echo error: pass $pass decision is high at the first level
      let failed = 1
    end
    if k > 2 & bit > last
      if k <= 22 & up = 1000
        let up = (difference + previous) / 2
      else
        echo error: pass $pass decision rises again at cycle $&k
        let failed = 1
      end
    end
    if k > 2 & bit < last
      if k > 22 & down = 1000
        let down = (difference + previous) / 2
      else
        echo error: pass $pass decision falls at cycle $&k
        let failed = 1
      end
    end
    let previous = difference
    let last = bit
    let k = k + 1
  end
  if up = 1000
    echo error: pass $pass decision never rises within the steps
    let failed = 1
  end
  if $sweep = 2 & down = 1000
    echo error: pass $pass decision never falls within the steps
    let failed = 1
  end
  if failed > 0
    echo comparator: failed
    quit 1
  end
  set trip = $&up
  set trip_down = $&down
end

* the trip read rising and falling; the worse of the two is the offset
let offset_up_mv = 1000 * $trip
let offset_down_mv = 1000 * $trip_down
let offset_mv = offset_up_mv
if abs(offset_down_mv) > abs(offset_up_mv)
  let offset_mv = offset_down_mv
end
let hysteresis_mv = offset_up_mv - offset_down_mv
echo "offset_mv = $&offset_mv"
echo "offset_up_mv = $&offset_up_mv"
echo "offset_down_mv = $&offset_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end

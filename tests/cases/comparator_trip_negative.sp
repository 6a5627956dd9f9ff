comparator case: the trip at -1.234 mV both ways: plus below minus still reads high
* expect offset_mv = -1.25
* the bench's stepped board voltage and its parameters, as in benches/comparator.sp
.options reltol=1e-4
.param period=100n levels=21 warm=2 sweep=1
.param center=1.8 gain=0.5 first=-10m step=1m
vsupply vdd 0 1.8
vclock clock 0 PULSE(1.8 0 {period/2} 0.5n 0.5n {period/2-0.5n} {period})
bboard board 0 V = center + (first + step * ((levels - 1)
+ - abs(min(max(floor((time - 2n) / period) + min(1, ((time - 2n) / period - floor((time - 2n) / period)) * period / 1n)
+ - 1 - warm, 0), sweep * (levels - 1)) - (levels - 1)))) / gain

* zq half the board voltage, the tap at mid-supply
bzq zq 0 V = 0.5 * v(board)
vtap tap 0 0.9

* an ideal decision, trip at -1.234 mV, sampled on the rising clock edge
bdecide decide 0 V = v(zq) - v(tap) > -1.234m ? 1.8 : 0
.model threshold_adc adc_bridge(in_low=0.9 in_high=0.9)
.model level_dac dac_bridge(out_low=0 out_high=1.8 t_rise=0.1n t_fall=0.1n)
.model flop d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n)
aconvert [clock decide] [clock_digital decide_digital] threshold_adc
aflop decide_digital clock_digital null null sampled_digital not_sampled flop
aout [sampled_digital] [sampled] level_dac

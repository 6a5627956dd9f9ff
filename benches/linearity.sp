Becat small-signal resistance of the leg network at 0.2 and 0.9 V
.include $ROOT/build/layout/becat_array_wiring.spice
.include $ROOT/spice/becat_network.spice
.param upper_on = 0

vsupply vdd 0 {vdd}
rext vdd zq 400
cboard zq 0 5p

* logic levels through 1 kohm: base, legs 0 to 14 and the whole bank on;
* legs 15 to 29 follow upper_on, which selects 35 ohm
vhigh high 0 {vdd}
vupper upper 0 {upper_on*vdd}
rbase_in high base_in 1k
rleg_in0 high leg_in0 1k
rleg_in1 high leg_in1 1k
rleg_in2 high leg_in2 1k
rleg_in3 high leg_in3 1k
rleg_in4 high leg_in4 1k
rleg_in5 high leg_in5 1k
rleg_in6 high leg_in6 1k
rleg_in7 high leg_in7 1k
rleg_in8 high leg_in8 1k
rleg_in9 high leg_in9 1k
rleg_in10 high leg_in10 1k
rleg_in11 high leg_in11 1k
rleg_in12 high leg_in12 1k
rleg_in13 high leg_in13 1k
rleg_in14 high leg_in14 1k
rleg_in15 upper leg_in15 1k
rleg_in16 upper leg_in16 1k
rleg_in17 upper leg_in17 1k
rleg_in18 upper leg_in18 1k
rleg_in19 upper leg_in19 1k
rleg_in20 upper leg_in20 1k
rleg_in21 upper leg_in21 1k
rleg_in22 upper leg_in22 1k
rleg_in23 upper leg_in23 1k
rleg_in24 upper leg_in24 1k
rleg_in25 upper leg_in25 1k
rleg_in26 upper leg_in26 1k
rleg_in27 upper leg_in27 1k
rleg_in28 upper leg_in28 1k
rleg_in29 upper leg_in29 1k
rbank_in5 high bank_in5 1k
rbank_in4 high bank_in4 1k
rbank_in3 high bank_in3 1k
rbank_in2 high bank_in2 1k
rbank_in1 high bank_in1 1k
rbank_in0 high bank_in0 1k
rreplica_in 0 replica_in 1k
rtrial_in5 0 trial_in5 1k
rtrial_in4 0 trial_in4 1k
rtrial_in3 0 trial_in3 1k
rtrial_in2 0 trial_in2 1k
rtrial_in1 0 trial_in1 1k
rtrial_in0 0 trial_in0 1k

vpad pad 0 0.9
xnetwork pad zq base_in leg_in29 leg_in28 leg_in27 leg_in26 leg_in25 leg_in24 leg_in23 leg_in22
+ leg_in21 leg_in20 leg_in19 leg_in18 leg_in17 leg_in16 leg_in15 leg_in14 leg_in13 leg_in12 leg_in11
+ leg_in10 leg_in9 leg_in8 leg_in7 leg_in6 leg_in5 leg_in4 leg_in3 leg_in2 leg_in1 leg_in0 bank_in5
+ bank_in4 bank_in3 bank_in2 bank_in1 bank_in0 replica_in trial_in5 trial_in4 trial_in3 trial_in2
+ trial_in1 trial_in0 vdd 0 becat_network

* sparse solver: the extracted array's 1442 switch fingers solve several
* times faster with klu
.option klu

.control
set num_threads=1
save i(vpad)
set wr_singlescale
set wr_vecnames
* two points 20 mV apart around each pad voltage: a long dc sweep fell back
* to gmin stepping at every point on the extracted array at ff_cold
dc vpad 0.19 0.21 0.02
wrdata linearity_50_low.txt i(vpad)
dc vpad 0.89 0.91 0.02
wrdata linearity_50_high.txt i(vpad)
alterparam upper_on = 1
reset
dc vpad 0.19 0.21 0.02
wrdata linearity_35_low.txt i(vpad)
dc vpad 0.89 0.91 0.02
wrdata linearity_35_high.txt i(vpad)
.endc
.end

Becat switch stress with the legs off, pad overshoot and undershoot
.include $ROOT/build/layout/becat_array_wiring.spice
.include $ROOT/spice/becat_network.spice

vsupply vdd 0 {vdd}
rext vdd zq 400
cboard zq 0 5p

* every gate input low through 1 kohm, as the logic holds them in power-down
rbase_in 0 base_in 1k
rleg_in29 0 leg_in29 1k
rleg_in28 0 leg_in28 1k
rleg_in27 0 leg_in27 1k
rleg_in26 0 leg_in26 1k
rleg_in25 0 leg_in25 1k
rleg_in24 0 leg_in24 1k
rleg_in23 0 leg_in23 1k
rleg_in22 0 leg_in22 1k
rleg_in21 0 leg_in21 1k
rleg_in20 0 leg_in20 1k
rleg_in19 0 leg_in19 1k
rleg_in18 0 leg_in18 1k
rleg_in17 0 leg_in17 1k
rleg_in16 0 leg_in16 1k
rleg_in15 0 leg_in15 1k
rleg_in14 0 leg_in14 1k
rleg_in13 0 leg_in13 1k
rleg_in12 0 leg_in12 1k
rleg_in11 0 leg_in11 1k
rleg_in10 0 leg_in10 1k
rleg_in9 0 leg_in9 1k
rleg_in8 0 leg_in8 1k
rleg_in7 0 leg_in7 1k
rleg_in6 0 leg_in6 1k
rleg_in5 0 leg_in5 1k
rleg_in4 0 leg_in4 1k
rleg_in3 0 leg_in3 1k
rleg_in2 0 leg_in2 1k
rleg_in1 0 leg_in1 1k
rleg_in0 0 leg_in0 1k
rbank_in5 0 bank_in5 1k
rbank_in4 0 bank_in4 1k
rbank_in3 0 bank_in3 1k
rbank_in2 0 bank_in2 1k
rbank_in1 0 bank_in1 1k
rbank_in0 0 bank_in0 1k
rreplica_in 0 replica_in 1k
rtrial_in5 0 trial_in5 1k
rtrial_in4 0 trial_in4 1k
rtrial_in3 0 trial_in3 1k
rtrial_in2 0 trial_in2 1k
rtrial_in1 0 trial_in1 1k
rtrial_in0 0 trial_in0 1k

* pad driven 0 to 2.5 V for 20 ns through 50 ohm with 100 ps edges
vsource source 0 PULSE(0 2.5 2n 100p 100p 20n 100n)
rsource source pad 50

xnetwork pad zq base_in leg_in29 leg_in28 leg_in27 leg_in26 leg_in25 leg_in24 leg_in23 leg_in22
+ leg_in21 leg_in20 leg_in19 leg_in18 leg_in17 leg_in16 leg_in15 leg_in14 leg_in13 leg_in12 leg_in11
+ leg_in10 leg_in9 leg_in8 leg_in7 leg_in6 leg_in5 leg_in4 leg_in3 leg_in2 leg_in1 leg_in0 bank_in5
+ bank_in4 bank_in3 bank_in2 bank_in1 bank_in0 replica_in trial_in5 trial_in4 trial_in3 trial_in2
+ trial_in1 trial_in0 vdd 0 becat_network

* sparse solver and a 50 ps step ceiling: on the extracted array this ran
* 3.6 times faster than 10 ps steps, with the same figures at ss_cold
.option klu

.control
set num_threads=1
save v(vdd) v(xnetwork.xarray.xbase0_drain) v(xnetwork.xarray.xbase0_middle)
+ v(xnetwork.xarray.xbase1_drain) v(xnetwork.xarray.xbase1_middle) v(xnetwork.xarray.xbase2_drain)
+ v(xnetwork.xarray.xbase2_middle) v(xnetwork.xarray.xbase3_drain) v(xnetwork.xarray.xbase3_middle)
+ v(xnetwork.xarray.xbase4_drain) v(xnetwork.xarray.xbase4_middle) v(xnetwork.xarray.xbase5_drain)
+ v(xnetwork.xarray.xbase5_middle) v(xnetwork.xarray.xbase6_drain) v(xnetwork.xarray.xbase6_middle)
+ v(xnetwork.xarray.xbase7_drain) v(xnetwork.xarray.xbase7_middle) v(xnetwork.xarray.xbase8_drain)
+ v(xnetwork.xarray.xbase8_middle) v(xnetwork.xarray.xbase9_drain) v(xnetwork.xarray.xbase9_middle)
+ v(xnetwork.xarray.xbase10_drain) v(xnetwork.xarray.xbase10_middle)
+ v(xnetwork.xarray.xbase11_drain) v(xnetwork.xarray.xbase11_middle)
+ v(xnetwork.xarray.xbase12_drain) v(xnetwork.xarray.xbase12_middle)
+ v(xnetwork.xarray.xbase13_drain) v(xnetwork.xarray.xbase13_middle)
+ v(xnetwork.xarray.xbase14_drain) v(xnetwork.xarray.xbase14_middle)
+ v(xnetwork.xarray.xbase15_drain) v(xnetwork.xarray.xbase15_middle) v(xnetwork.xarray.xhalf_drain)
+ v(xnetwork.xarray.xhalf_middle) v(xnetwork.xarray.xleg0_drain) v(xnetwork.xarray.xleg0_middle)
+ v(xnetwork.xarray.xleg1_drain) v(xnetwork.xarray.xleg1_middle) v(xnetwork.xarray.xleg2_drain)
+ v(xnetwork.xarray.xleg2_middle) v(xnetwork.xarray.xleg3_drain) v(xnetwork.xarray.xleg3_middle)
+ v(xnetwork.xarray.xleg4_drain) v(xnetwork.xarray.xleg4_middle) v(xnetwork.xarray.xleg5_drain)
+ v(xnetwork.xarray.xleg5_middle) v(xnetwork.xarray.xleg6_drain) v(xnetwork.xarray.xleg6_middle)
+ v(xnetwork.xarray.xleg7_drain) v(xnetwork.xarray.xleg7_middle) v(xnetwork.xarray.xleg8_drain)
+ v(xnetwork.xarray.xleg8_middle) v(xnetwork.xarray.xleg9_drain) v(xnetwork.xarray.xleg9_middle)
+ v(xnetwork.xarray.xleg10_drain) v(xnetwork.xarray.xleg10_middle) v(xnetwork.xarray.xleg11_drain)
+ v(xnetwork.xarray.xleg11_middle) v(xnetwork.xarray.xleg12_drain) v(xnetwork.xarray.xleg12_middle)
+ v(xnetwork.xarray.xleg13_drain) v(xnetwork.xarray.xleg13_middle) v(xnetwork.xarray.xleg14_drain)
+ v(xnetwork.xarray.xleg14_middle) v(xnetwork.xarray.xleg15_drain) v(xnetwork.xarray.xleg15_middle)
+ v(xnetwork.xarray.xleg16_drain) v(xnetwork.xarray.xleg16_middle) v(xnetwork.xarray.xleg17_drain)
+ v(xnetwork.xarray.xleg17_middle) v(xnetwork.xarray.xleg18_drain) v(xnetwork.xarray.xleg18_middle)
+ v(xnetwork.xarray.xleg19_drain) v(xnetwork.xarray.xleg19_middle) v(xnetwork.xarray.xleg20_drain)
+ v(xnetwork.xarray.xleg20_middle) v(xnetwork.xarray.xleg21_drain) v(xnetwork.xarray.xleg21_middle)
+ v(xnetwork.xarray.xleg22_drain) v(xnetwork.xarray.xleg22_middle) v(xnetwork.xarray.xleg23_drain)
+ v(xnetwork.xarray.xleg23_middle) v(xnetwork.xarray.xleg24_drain) v(xnetwork.xarray.xleg24_middle)
+ v(xnetwork.xarray.xleg25_drain) v(xnetwork.xarray.xleg25_middle) v(xnetwork.xarray.xleg26_drain)
+ v(xnetwork.xarray.xleg26_middle) v(xnetwork.xarray.xleg27_drain) v(xnetwork.xarray.xleg27_middle)
+ v(xnetwork.xarray.xleg28_drain) v(xnetwork.xarray.xleg28_middle) v(xnetwork.xarray.xleg29_0_drain)
+ v(xnetwork.xarray.xleg29_0_middle) v(xnetwork.xarray.xleg29_1_drain)
+ v(xnetwork.xarray.xleg29_1_middle) v(xnetwork.xarray.xbank5_0_drain)
+ v(xnetwork.xarray.xbank5_0_middle) v(xnetwork.xarray.xbank5_1_drain)
+ v(xnetwork.xarray.xbank5_1_middle) v(xnetwork.xarray.xbank5_2_drain)
+ v(xnetwork.xarray.xbank5_2_middle) v(xnetwork.xarray.xbank5_3_drain)
+ v(xnetwork.xarray.xbank5_3_middle) v(xnetwork.xarray.xbank5_4_drain)
+ v(xnetwork.xarray.xbank5_4_middle) v(xnetwork.xarray.xbank5_5_drain)
+ v(xnetwork.xarray.xbank5_5_middle) v(xnetwork.xarray.xbank5_6_drain)
+ v(xnetwork.xarray.xbank5_6_middle) v(xnetwork.xarray.xbank5_7_drain)
+ v(xnetwork.xarray.xbank5_7_middle) v(xnetwork.xarray.xbank4_0_drain)
+ v(xnetwork.xarray.xbank4_0_middle) v(xnetwork.xarray.xbank4_1_drain)
+ v(xnetwork.xarray.xbank4_1_middle) v(xnetwork.xarray.xbank4_2_drain)
+ v(xnetwork.xarray.xbank4_2_middle) v(xnetwork.xarray.xbank4_3_drain)
+ v(xnetwork.xarray.xbank4_3_middle) v(xnetwork.xarray.xbank3_0_drain)
+ v(xnetwork.xarray.xbank3_0_middle) v(xnetwork.xarray.xbank3_1_drain)
+ v(xnetwork.xarray.xbank3_1_middle) v(xnetwork.xarray.xbank2_0_drain)
+ v(xnetwork.xarray.xbank2_0_middle) v(xnetwork.xarray.xbank1_0_drain)
+ v(xnetwork.xarray.xbank1_0_middle) v(xnetwork.xarray.xbank0_0_drain)
+ v(xnetwork.xarray.xbank0_0_middle) v(xnetwork.xarray.xreplica_base0_drain)
+ v(xnetwork.xarray.xreplica_base0_middle) v(xnetwork.xarray.xreplica_base1_drain)
+ v(xnetwork.xarray.xreplica_base1_middle) v(xnetwork.xarray.xreplica_base2_drain)
+ v(xnetwork.xarray.xreplica_base2_middle) v(xnetwork.xarray.xreplica_base3_drain)
+ v(xnetwork.xarray.xreplica_base3_middle) v(xnetwork.xarray.xreplica_base4_drain)
+ v(xnetwork.xarray.xreplica_base4_middle) v(xnetwork.xarray.xreplica_base5_drain)
+ v(xnetwork.xarray.xreplica_base5_middle) v(xnetwork.xarray.xreplica_leg0_drain)
+ v(xnetwork.xarray.xreplica_leg0_middle) v(xnetwork.xarray.xreplica_leg1_drain)
+ v(xnetwork.xarray.xreplica_leg1_middle) v(xnetwork.xarray.xreplica_leg2_drain)
+ v(xnetwork.xarray.xreplica_leg2_middle) v(xnetwork.xarray.xreplica_leg3_drain)
+ v(xnetwork.xarray.xreplica_leg3_middle) v(xnetwork.xarray.xtrial5_0_drain)
+ v(xnetwork.xarray.xtrial5_0_middle) v(xnetwork.xarray.xtrial5_1_drain)
+ v(xnetwork.xarray.xtrial5_1_middle) v(xnetwork.xarray.xtrial5_2_drain)
+ v(xnetwork.xarray.xtrial5_2_middle) v(xnetwork.xarray.xtrial5_3_drain)
+ v(xnetwork.xarray.xtrial5_3_middle) v(xnetwork.xarray.xtrial4_0_drain)
+ v(xnetwork.xarray.xtrial4_0_middle) v(xnetwork.xarray.xtrial4_1_drain)
+ v(xnetwork.xarray.xtrial4_1_middle) v(xnetwork.xarray.xtrial3_0_drain)
+ v(xnetwork.xarray.xtrial3_0_middle) v(xnetwork.xarray.xtrial2_0_drain)
+ v(xnetwork.xarray.xtrial2_0_middle) v(xnetwork.xarray.xtrial1_0_drain)
+ v(xnetwork.xarray.xtrial1_0_middle) v(xnetwork.xarray.xtrial0_0_drain)
+ v(xnetwork.xarray.xtrial0_0_middle) v(xnetwork.bank0) v(xnetwork.bank1) v(xnetwork.bank2)
+ v(xnetwork.bank3) v(xnetwork.bank4) v(xnetwork.bank5) v(xnetwork.base) v(xnetwork.leg0)
+ v(xnetwork.leg1) v(xnetwork.leg2) v(xnetwork.leg3) v(xnetwork.leg4) v(xnetwork.leg5)
+ v(xnetwork.leg6) v(xnetwork.leg7) v(xnetwork.leg8) v(xnetwork.leg9) v(xnetwork.leg10)
+ v(xnetwork.leg11) v(xnetwork.leg12) v(xnetwork.leg13) v(xnetwork.leg14) v(xnetwork.leg15)
+ v(xnetwork.leg16) v(xnetwork.leg17) v(xnetwork.leg18) v(xnetwork.leg19) v(xnetwork.leg20)
+ v(xnetwork.leg21) v(xnetwork.leg22) v(xnetwork.leg23) v(xnetwork.leg24) v(xnetwork.leg25)
+ v(xnetwork.leg26) v(xnetwork.leg27) v(xnetwork.leg28) v(xnetwork.leg29) v(xnetwork.replica)
+ v(xnetwork.trial0) v(xnetwork.trial1) v(xnetwork.trial2) v(xnetwork.trial3) v(xnetwork.trial4)
+ v(xnetwork.trial5)
tran 10p 30n 0 50p
* one triple a stack: drain, middle and its lower gate
let base0_gate = v(xnetwork.base)
let base1_gate = v(xnetwork.base)
let base2_gate = v(xnetwork.base)
let base3_gate = v(xnetwork.base)
let base4_gate = v(xnetwork.base)
let base5_gate = v(xnetwork.base)
let base6_gate = v(xnetwork.base)
let base7_gate = v(xnetwork.base)
let base8_gate = v(xnetwork.base)
let base9_gate = v(xnetwork.base)
let base10_gate = v(xnetwork.base)
let base11_gate = v(xnetwork.base)
let base12_gate = v(xnetwork.base)
let base13_gate = v(xnetwork.base)
let base14_gate = v(xnetwork.base)
let base15_gate = v(xnetwork.base)
let half_gate = v(xnetwork.base)
let leg0_gate = v(xnetwork.leg0)
let leg1_gate = v(xnetwork.leg1)
let leg2_gate = v(xnetwork.leg2)
let leg3_gate = v(xnetwork.leg3)
let leg4_gate = v(xnetwork.leg4)
let leg5_gate = v(xnetwork.leg5)
let leg6_gate = v(xnetwork.leg6)
let leg7_gate = v(xnetwork.leg7)
let leg8_gate = v(xnetwork.leg8)
let leg9_gate = v(xnetwork.leg9)
let leg10_gate = v(xnetwork.leg10)
let leg11_gate = v(xnetwork.leg11)
let leg12_gate = v(xnetwork.leg12)
let leg13_gate = v(xnetwork.leg13)
let leg14_gate = v(xnetwork.leg14)
let leg15_gate = v(xnetwork.leg15)
let leg16_gate = v(xnetwork.leg16)
let leg17_gate = v(xnetwork.leg17)
let leg18_gate = v(xnetwork.leg18)
let leg19_gate = v(xnetwork.leg19)
let leg20_gate = v(xnetwork.leg20)
let leg21_gate = v(xnetwork.leg21)
let leg22_gate = v(xnetwork.leg22)
let leg23_gate = v(xnetwork.leg23)
let leg24_gate = v(xnetwork.leg24)
let leg25_gate = v(xnetwork.leg25)
let leg26_gate = v(xnetwork.leg26)
let leg27_gate = v(xnetwork.leg27)
let leg28_gate = v(xnetwork.leg28)
let leg29_0_gate = v(xnetwork.leg29)
let leg29_1_gate = v(xnetwork.leg29)
let bank5_0_gate = v(xnetwork.bank5)
let bank5_1_gate = v(xnetwork.bank5)
let bank5_2_gate = v(xnetwork.bank5)
let bank5_3_gate = v(xnetwork.bank5)
let bank5_4_gate = v(xnetwork.bank5)
let bank5_5_gate = v(xnetwork.bank5)
let bank5_6_gate = v(xnetwork.bank5)
let bank5_7_gate = v(xnetwork.bank5)
let bank4_0_gate = v(xnetwork.bank4)
let bank4_1_gate = v(xnetwork.bank4)
let bank4_2_gate = v(xnetwork.bank4)
let bank4_3_gate = v(xnetwork.bank4)
let bank3_0_gate = v(xnetwork.bank3)
let bank3_1_gate = v(xnetwork.bank3)
let bank2_0_gate = v(xnetwork.bank2)
let bank1_0_gate = v(xnetwork.bank1)
let bank0_0_gate = v(xnetwork.bank0)
let replica_base0_gate = v(xnetwork.replica)
let replica_base1_gate = v(xnetwork.replica)
let replica_base2_gate = v(xnetwork.replica)
let replica_base3_gate = v(xnetwork.replica)
let replica_base4_gate = v(xnetwork.replica)
let replica_base5_gate = v(xnetwork.replica)
let replica_leg0_gate = v(xnetwork.replica)
let replica_leg1_gate = v(xnetwork.replica)
let replica_leg2_gate = v(xnetwork.replica)
let replica_leg3_gate = v(xnetwork.replica)
let trial5_0_gate = v(xnetwork.trial5)
let trial5_1_gate = v(xnetwork.trial5)
let trial5_2_gate = v(xnetwork.trial5)
let trial5_3_gate = v(xnetwork.trial5)
let trial4_0_gate = v(xnetwork.trial4)
let trial4_1_gate = v(xnetwork.trial4)
let trial3_0_gate = v(xnetwork.trial3)
let trial2_0_gate = v(xnetwork.trial2)
let trial1_0_gate = v(xnetwork.trial1)
let trial0_0_gate = v(xnetwork.trial0)
set wr_singlescale
set wr_vecnames
wrdata overshoot.txt v(vdd) v(xnetwork.xarray.xbase0_drain) v(xnetwork.xarray.xbase0_middle)
+ base0_gate v(xnetwork.xarray.xbase1_drain) v(xnetwork.xarray.xbase1_middle) base1_gate
+ v(xnetwork.xarray.xbase2_drain) v(xnetwork.xarray.xbase2_middle) base2_gate
+ v(xnetwork.xarray.xbase3_drain) v(xnetwork.xarray.xbase3_middle) base3_gate
+ v(xnetwork.xarray.xbase4_drain) v(xnetwork.xarray.xbase4_middle) base4_gate
+ v(xnetwork.xarray.xbase5_drain) v(xnetwork.xarray.xbase5_middle) base5_gate
+ v(xnetwork.xarray.xbase6_drain) v(xnetwork.xarray.xbase6_middle) base6_gate
+ v(xnetwork.xarray.xbase7_drain) v(xnetwork.xarray.xbase7_middle) base7_gate
+ v(xnetwork.xarray.xbase8_drain) v(xnetwork.xarray.xbase8_middle) base8_gate
+ v(xnetwork.xarray.xbase9_drain) v(xnetwork.xarray.xbase9_middle) base9_gate
+ v(xnetwork.xarray.xbase10_drain) v(xnetwork.xarray.xbase10_middle) base10_gate
+ v(xnetwork.xarray.xbase11_drain) v(xnetwork.xarray.xbase11_middle) base11_gate
+ v(xnetwork.xarray.xbase12_drain) v(xnetwork.xarray.xbase12_middle) base12_gate
+ v(xnetwork.xarray.xbase13_drain) v(xnetwork.xarray.xbase13_middle) base13_gate
+ v(xnetwork.xarray.xbase14_drain) v(xnetwork.xarray.xbase14_middle) base14_gate
+ v(xnetwork.xarray.xbase15_drain) v(xnetwork.xarray.xbase15_middle) base15_gate
+ v(xnetwork.xarray.xhalf_drain) v(xnetwork.xarray.xhalf_middle) half_gate
+ v(xnetwork.xarray.xleg0_drain) v(xnetwork.xarray.xleg0_middle) leg0_gate
+ v(xnetwork.xarray.xleg1_drain) v(xnetwork.xarray.xleg1_middle) leg1_gate
+ v(xnetwork.xarray.xleg2_drain) v(xnetwork.xarray.xleg2_middle) leg2_gate
+ v(xnetwork.xarray.xleg3_drain) v(xnetwork.xarray.xleg3_middle) leg3_gate
+ v(xnetwork.xarray.xleg4_drain) v(xnetwork.xarray.xleg4_middle) leg4_gate
+ v(xnetwork.xarray.xleg5_drain) v(xnetwork.xarray.xleg5_middle) leg5_gate
+ v(xnetwork.xarray.xleg6_drain) v(xnetwork.xarray.xleg6_middle) leg6_gate
+ v(xnetwork.xarray.xleg7_drain) v(xnetwork.xarray.xleg7_middle) leg7_gate
+ v(xnetwork.xarray.xleg8_drain) v(xnetwork.xarray.xleg8_middle) leg8_gate
+ v(xnetwork.xarray.xleg9_drain) v(xnetwork.xarray.xleg9_middle) leg9_gate
+ v(xnetwork.xarray.xleg10_drain) v(xnetwork.xarray.xleg10_middle) leg10_gate
+ v(xnetwork.xarray.xleg11_drain) v(xnetwork.xarray.xleg11_middle) leg11_gate
+ v(xnetwork.xarray.xleg12_drain) v(xnetwork.xarray.xleg12_middle) leg12_gate
+ v(xnetwork.xarray.xleg13_drain) v(xnetwork.xarray.xleg13_middle) leg13_gate
+ v(xnetwork.xarray.xleg14_drain) v(xnetwork.xarray.xleg14_middle) leg14_gate
+ v(xnetwork.xarray.xleg15_drain) v(xnetwork.xarray.xleg15_middle) leg15_gate
+ v(xnetwork.xarray.xleg16_drain) v(xnetwork.xarray.xleg16_middle) leg16_gate
+ v(xnetwork.xarray.xleg17_drain) v(xnetwork.xarray.xleg17_middle) leg17_gate
+ v(xnetwork.xarray.xleg18_drain) v(xnetwork.xarray.xleg18_middle) leg18_gate
+ v(xnetwork.xarray.xleg19_drain) v(xnetwork.xarray.xleg19_middle) leg19_gate
+ v(xnetwork.xarray.xleg20_drain) v(xnetwork.xarray.xleg20_middle) leg20_gate
+ v(xnetwork.xarray.xleg21_drain) v(xnetwork.xarray.xleg21_middle) leg21_gate
+ v(xnetwork.xarray.xleg22_drain) v(xnetwork.xarray.xleg22_middle) leg22_gate
+ v(xnetwork.xarray.xleg23_drain) v(xnetwork.xarray.xleg23_middle) leg23_gate
+ v(xnetwork.xarray.xleg24_drain) v(xnetwork.xarray.xleg24_middle) leg24_gate
+ v(xnetwork.xarray.xleg25_drain) v(xnetwork.xarray.xleg25_middle) leg25_gate
+ v(xnetwork.xarray.xleg26_drain) v(xnetwork.xarray.xleg26_middle) leg26_gate
+ v(xnetwork.xarray.xleg27_drain) v(xnetwork.xarray.xleg27_middle) leg27_gate
+ v(xnetwork.xarray.xleg28_drain) v(xnetwork.xarray.xleg28_middle) leg28_gate
+ v(xnetwork.xarray.xleg29_0_drain) v(xnetwork.xarray.xleg29_0_middle) leg29_0_gate
+ v(xnetwork.xarray.xleg29_1_drain) v(xnetwork.xarray.xleg29_1_middle) leg29_1_gate
+ v(xnetwork.xarray.xbank5_0_drain) v(xnetwork.xarray.xbank5_0_middle) bank5_0_gate
+ v(xnetwork.xarray.xbank5_1_drain) v(xnetwork.xarray.xbank5_1_middle) bank5_1_gate
+ v(xnetwork.xarray.xbank5_2_drain) v(xnetwork.xarray.xbank5_2_middle) bank5_2_gate
+ v(xnetwork.xarray.xbank5_3_drain) v(xnetwork.xarray.xbank5_3_middle) bank5_3_gate
+ v(xnetwork.xarray.xbank5_4_drain) v(xnetwork.xarray.xbank5_4_middle) bank5_4_gate
+ v(xnetwork.xarray.xbank5_5_drain) v(xnetwork.xarray.xbank5_5_middle) bank5_5_gate
+ v(xnetwork.xarray.xbank5_6_drain) v(xnetwork.xarray.xbank5_6_middle) bank5_6_gate
+ v(xnetwork.xarray.xbank5_7_drain) v(xnetwork.xarray.xbank5_7_middle) bank5_7_gate
+ v(xnetwork.xarray.xbank4_0_drain) v(xnetwork.xarray.xbank4_0_middle) bank4_0_gate
+ v(xnetwork.xarray.xbank4_1_drain) v(xnetwork.xarray.xbank4_1_middle) bank4_1_gate
+ v(xnetwork.xarray.xbank4_2_drain) v(xnetwork.xarray.xbank4_2_middle) bank4_2_gate
+ v(xnetwork.xarray.xbank4_3_drain) v(xnetwork.xarray.xbank4_3_middle) bank4_3_gate
+ v(xnetwork.xarray.xbank3_0_drain) v(xnetwork.xarray.xbank3_0_middle) bank3_0_gate
+ v(xnetwork.xarray.xbank3_1_drain) v(xnetwork.xarray.xbank3_1_middle) bank3_1_gate
+ v(xnetwork.xarray.xbank2_0_drain) v(xnetwork.xarray.xbank2_0_middle) bank2_0_gate
+ v(xnetwork.xarray.xbank1_0_drain) v(xnetwork.xarray.xbank1_0_middle) bank1_0_gate
+ v(xnetwork.xarray.xbank0_0_drain) v(xnetwork.xarray.xbank0_0_middle) bank0_0_gate
+ v(xnetwork.xarray.xreplica_base0_drain) v(xnetwork.xarray.xreplica_base0_middle)
+ replica_base0_gate v(xnetwork.xarray.xreplica_base1_drain)
+ v(xnetwork.xarray.xreplica_base1_middle) replica_base1_gate
+ v(xnetwork.xarray.xreplica_base2_drain) v(xnetwork.xarray.xreplica_base2_middle)
+ replica_base2_gate v(xnetwork.xarray.xreplica_base3_drain)
+ v(xnetwork.xarray.xreplica_base3_middle) replica_base3_gate
+ v(xnetwork.xarray.xreplica_base4_drain) v(xnetwork.xarray.xreplica_base4_middle)
+ replica_base4_gate v(xnetwork.xarray.xreplica_base5_drain)
+ v(xnetwork.xarray.xreplica_base5_middle) replica_base5_gate v(xnetwork.xarray.xreplica_leg0_drain)
+ v(xnetwork.xarray.xreplica_leg0_middle) replica_leg0_gate v(xnetwork.xarray.xreplica_leg1_drain)
+ v(xnetwork.xarray.xreplica_leg1_middle) replica_leg1_gate v(xnetwork.xarray.xreplica_leg2_drain)
+ v(xnetwork.xarray.xreplica_leg2_middle) replica_leg2_gate v(xnetwork.xarray.xreplica_leg3_drain)
+ v(xnetwork.xarray.xreplica_leg3_middle) replica_leg3_gate v(xnetwork.xarray.xtrial5_0_drain)
+ v(xnetwork.xarray.xtrial5_0_middle) trial5_0_gate v(xnetwork.xarray.xtrial5_1_drain)
+ v(xnetwork.xarray.xtrial5_1_middle) trial5_1_gate v(xnetwork.xarray.xtrial5_2_drain)
+ v(xnetwork.xarray.xtrial5_2_middle) trial5_2_gate v(xnetwork.xarray.xtrial5_3_drain)
+ v(xnetwork.xarray.xtrial5_3_middle) trial5_3_gate v(xnetwork.xarray.xtrial4_0_drain)
+ v(xnetwork.xarray.xtrial4_0_middle) trial4_0_gate v(xnetwork.xarray.xtrial4_1_drain)
+ v(xnetwork.xarray.xtrial4_1_middle) trial4_1_gate v(xnetwork.xarray.xtrial3_0_drain)
+ v(xnetwork.xarray.xtrial3_0_middle) trial3_0_gate v(xnetwork.xarray.xtrial2_0_drain)
+ v(xnetwork.xarray.xtrial2_0_middle) trial2_0_gate v(xnetwork.xarray.xtrial1_0_drain)
+ v(xnetwork.xarray.xtrial1_0_middle) trial1_0_gate v(xnetwork.xarray.xtrial0_0_drain)
+ v(xnetwork.xarray.xtrial0_0_middle) trial0_0_gate

* undershoot to -0.4 V at the top of the supply range, printed and judged by no row
alter vsupply dc = 1.98
alter @vsource[pulse] = [ 0 -0.4 2n 100p 100p 20n 100n ]
tran 10p 30n 0 50p
let base0_gate = v(xnetwork.base)
let base1_gate = v(xnetwork.base)
let base2_gate = v(xnetwork.base)
let base3_gate = v(xnetwork.base)
let base4_gate = v(xnetwork.base)
let base5_gate = v(xnetwork.base)
let base6_gate = v(xnetwork.base)
let base7_gate = v(xnetwork.base)
let base8_gate = v(xnetwork.base)
let base9_gate = v(xnetwork.base)
let base10_gate = v(xnetwork.base)
let base11_gate = v(xnetwork.base)
let base12_gate = v(xnetwork.base)
let base13_gate = v(xnetwork.base)
let base14_gate = v(xnetwork.base)
let base15_gate = v(xnetwork.base)
let half_gate = v(xnetwork.base)
let leg0_gate = v(xnetwork.leg0)
let leg1_gate = v(xnetwork.leg1)
let leg2_gate = v(xnetwork.leg2)
let leg3_gate = v(xnetwork.leg3)
let leg4_gate = v(xnetwork.leg4)
let leg5_gate = v(xnetwork.leg5)
let leg6_gate = v(xnetwork.leg6)
let leg7_gate = v(xnetwork.leg7)
let leg8_gate = v(xnetwork.leg8)
let leg9_gate = v(xnetwork.leg9)
let leg10_gate = v(xnetwork.leg10)
let leg11_gate = v(xnetwork.leg11)
let leg12_gate = v(xnetwork.leg12)
let leg13_gate = v(xnetwork.leg13)
let leg14_gate = v(xnetwork.leg14)
let leg15_gate = v(xnetwork.leg15)
let leg16_gate = v(xnetwork.leg16)
let leg17_gate = v(xnetwork.leg17)
let leg18_gate = v(xnetwork.leg18)
let leg19_gate = v(xnetwork.leg19)
let leg20_gate = v(xnetwork.leg20)
let leg21_gate = v(xnetwork.leg21)
let leg22_gate = v(xnetwork.leg22)
let leg23_gate = v(xnetwork.leg23)
let leg24_gate = v(xnetwork.leg24)
let leg25_gate = v(xnetwork.leg25)
let leg26_gate = v(xnetwork.leg26)
let leg27_gate = v(xnetwork.leg27)
let leg28_gate = v(xnetwork.leg28)
let leg29_0_gate = v(xnetwork.leg29)
let leg29_1_gate = v(xnetwork.leg29)
let bank5_0_gate = v(xnetwork.bank5)
let bank5_1_gate = v(xnetwork.bank5)
let bank5_2_gate = v(xnetwork.bank5)
let bank5_3_gate = v(xnetwork.bank5)
let bank5_4_gate = v(xnetwork.bank5)
let bank5_5_gate = v(xnetwork.bank5)
let bank5_6_gate = v(xnetwork.bank5)
let bank5_7_gate = v(xnetwork.bank5)
let bank4_0_gate = v(xnetwork.bank4)
let bank4_1_gate = v(xnetwork.bank4)
let bank4_2_gate = v(xnetwork.bank4)
let bank4_3_gate = v(xnetwork.bank4)
let bank3_0_gate = v(xnetwork.bank3)
let bank3_1_gate = v(xnetwork.bank3)
let bank2_0_gate = v(xnetwork.bank2)
let bank1_0_gate = v(xnetwork.bank1)
let bank0_0_gate = v(xnetwork.bank0)
let replica_base0_gate = v(xnetwork.replica)
let replica_base1_gate = v(xnetwork.replica)
let replica_base2_gate = v(xnetwork.replica)
let replica_base3_gate = v(xnetwork.replica)
let replica_base4_gate = v(xnetwork.replica)
let replica_base5_gate = v(xnetwork.replica)
let replica_leg0_gate = v(xnetwork.replica)
let replica_leg1_gate = v(xnetwork.replica)
let replica_leg2_gate = v(xnetwork.replica)
let replica_leg3_gate = v(xnetwork.replica)
let trial5_0_gate = v(xnetwork.trial5)
let trial5_1_gate = v(xnetwork.trial5)
let trial5_2_gate = v(xnetwork.trial5)
let trial5_3_gate = v(xnetwork.trial5)
let trial4_0_gate = v(xnetwork.trial4)
let trial4_1_gate = v(xnetwork.trial4)
let trial3_0_gate = v(xnetwork.trial3)
let trial2_0_gate = v(xnetwork.trial2)
let trial1_0_gate = v(xnetwork.trial1)
let trial0_0_gate = v(xnetwork.trial0)
wrdata undershoot.txt v(vdd) v(xnetwork.xarray.xbase0_drain) v(xnetwork.xarray.xbase0_middle)
+ base0_gate v(xnetwork.xarray.xbase1_drain) v(xnetwork.xarray.xbase1_middle) base1_gate
+ v(xnetwork.xarray.xbase2_drain) v(xnetwork.xarray.xbase2_middle) base2_gate
+ v(xnetwork.xarray.xbase3_drain) v(xnetwork.xarray.xbase3_middle) base3_gate
+ v(xnetwork.xarray.xbase4_drain) v(xnetwork.xarray.xbase4_middle) base4_gate
+ v(xnetwork.xarray.xbase5_drain) v(xnetwork.xarray.xbase5_middle) base5_gate
+ v(xnetwork.xarray.xbase6_drain) v(xnetwork.xarray.xbase6_middle) base6_gate
+ v(xnetwork.xarray.xbase7_drain) v(xnetwork.xarray.xbase7_middle) base7_gate
+ v(xnetwork.xarray.xbase8_drain) v(xnetwork.xarray.xbase8_middle) base8_gate
+ v(xnetwork.xarray.xbase9_drain) v(xnetwork.xarray.xbase9_middle) base9_gate
+ v(xnetwork.xarray.xbase10_drain) v(xnetwork.xarray.xbase10_middle) base10_gate
+ v(xnetwork.xarray.xbase11_drain) v(xnetwork.xarray.xbase11_middle) base11_gate
+ v(xnetwork.xarray.xbase12_drain) v(xnetwork.xarray.xbase12_middle) base12_gate
+ v(xnetwork.xarray.xbase13_drain) v(xnetwork.xarray.xbase13_middle) base13_gate
+ v(xnetwork.xarray.xbase14_drain) v(xnetwork.xarray.xbase14_middle) base14_gate
+ v(xnetwork.xarray.xbase15_drain) v(xnetwork.xarray.xbase15_middle) base15_gate
+ v(xnetwork.xarray.xhalf_drain) v(xnetwork.xarray.xhalf_middle) half_gate
+ v(xnetwork.xarray.xleg0_drain) v(xnetwork.xarray.xleg0_middle) leg0_gate
+ v(xnetwork.xarray.xleg1_drain) v(xnetwork.xarray.xleg1_middle) leg1_gate
+ v(xnetwork.xarray.xleg2_drain) v(xnetwork.xarray.xleg2_middle) leg2_gate
+ v(xnetwork.xarray.xleg3_drain) v(xnetwork.xarray.xleg3_middle) leg3_gate
+ v(xnetwork.xarray.xleg4_drain) v(xnetwork.xarray.xleg4_middle) leg4_gate
+ v(xnetwork.xarray.xleg5_drain) v(xnetwork.xarray.xleg5_middle) leg5_gate
+ v(xnetwork.xarray.xleg6_drain) v(xnetwork.xarray.xleg6_middle) leg6_gate
+ v(xnetwork.xarray.xleg7_drain) v(xnetwork.xarray.xleg7_middle) leg7_gate
+ v(xnetwork.xarray.xleg8_drain) v(xnetwork.xarray.xleg8_middle) leg8_gate
+ v(xnetwork.xarray.xleg9_drain) v(xnetwork.xarray.xleg9_middle) leg9_gate
+ v(xnetwork.xarray.xleg10_drain) v(xnetwork.xarray.xleg10_middle) leg10_gate
+ v(xnetwork.xarray.xleg11_drain) v(xnetwork.xarray.xleg11_middle) leg11_gate
+ v(xnetwork.xarray.xleg12_drain) v(xnetwork.xarray.xleg12_middle) leg12_gate
+ v(xnetwork.xarray.xleg13_drain) v(xnetwork.xarray.xleg13_middle) leg13_gate
+ v(xnetwork.xarray.xleg14_drain) v(xnetwork.xarray.xleg14_middle) leg14_gate
+ v(xnetwork.xarray.xleg15_drain) v(xnetwork.xarray.xleg15_middle) leg15_gate
+ v(xnetwork.xarray.xleg16_drain) v(xnetwork.xarray.xleg16_middle) leg16_gate
+ v(xnetwork.xarray.xleg17_drain) v(xnetwork.xarray.xleg17_middle) leg17_gate
+ v(xnetwork.xarray.xleg18_drain) v(xnetwork.xarray.xleg18_middle) leg18_gate
+ v(xnetwork.xarray.xleg19_drain) v(xnetwork.xarray.xleg19_middle) leg19_gate
+ v(xnetwork.xarray.xleg20_drain) v(xnetwork.xarray.xleg20_middle) leg20_gate
+ v(xnetwork.xarray.xleg21_drain) v(xnetwork.xarray.xleg21_middle) leg21_gate
+ v(xnetwork.xarray.xleg22_drain) v(xnetwork.xarray.xleg22_middle) leg22_gate
+ v(xnetwork.xarray.xleg23_drain) v(xnetwork.xarray.xleg23_middle) leg23_gate
+ v(xnetwork.xarray.xleg24_drain) v(xnetwork.xarray.xleg24_middle) leg24_gate
+ v(xnetwork.xarray.xleg25_drain) v(xnetwork.xarray.xleg25_middle) leg25_gate
+ v(xnetwork.xarray.xleg26_drain) v(xnetwork.xarray.xleg26_middle) leg26_gate
+ v(xnetwork.xarray.xleg27_drain) v(xnetwork.xarray.xleg27_middle) leg27_gate
+ v(xnetwork.xarray.xleg28_drain) v(xnetwork.xarray.xleg28_middle) leg28_gate
+ v(xnetwork.xarray.xleg29_0_drain) v(xnetwork.xarray.xleg29_0_middle) leg29_0_gate
+ v(xnetwork.xarray.xleg29_1_drain) v(xnetwork.xarray.xleg29_1_middle) leg29_1_gate
+ v(xnetwork.xarray.xbank5_0_drain) v(xnetwork.xarray.xbank5_0_middle) bank5_0_gate
+ v(xnetwork.xarray.xbank5_1_drain) v(xnetwork.xarray.xbank5_1_middle) bank5_1_gate
+ v(xnetwork.xarray.xbank5_2_drain) v(xnetwork.xarray.xbank5_2_middle) bank5_2_gate
+ v(xnetwork.xarray.xbank5_3_drain) v(xnetwork.xarray.xbank5_3_middle) bank5_3_gate
+ v(xnetwork.xarray.xbank5_4_drain) v(xnetwork.xarray.xbank5_4_middle) bank5_4_gate
+ v(xnetwork.xarray.xbank5_5_drain) v(xnetwork.xarray.xbank5_5_middle) bank5_5_gate
+ v(xnetwork.xarray.xbank5_6_drain) v(xnetwork.xarray.xbank5_6_middle) bank5_6_gate
+ v(xnetwork.xarray.xbank5_7_drain) v(xnetwork.xarray.xbank5_7_middle) bank5_7_gate
+ v(xnetwork.xarray.xbank4_0_drain) v(xnetwork.xarray.xbank4_0_middle) bank4_0_gate
+ v(xnetwork.xarray.xbank4_1_drain) v(xnetwork.xarray.xbank4_1_middle) bank4_1_gate
+ v(xnetwork.xarray.xbank4_2_drain) v(xnetwork.xarray.xbank4_2_middle) bank4_2_gate
+ v(xnetwork.xarray.xbank4_3_drain) v(xnetwork.xarray.xbank4_3_middle) bank4_3_gate
+ v(xnetwork.xarray.xbank3_0_drain) v(xnetwork.xarray.xbank3_0_middle) bank3_0_gate
+ v(xnetwork.xarray.xbank3_1_drain) v(xnetwork.xarray.xbank3_1_middle) bank3_1_gate
+ v(xnetwork.xarray.xbank2_0_drain) v(xnetwork.xarray.xbank2_0_middle) bank2_0_gate
+ v(xnetwork.xarray.xbank1_0_drain) v(xnetwork.xarray.xbank1_0_middle) bank1_0_gate
+ v(xnetwork.xarray.xbank0_0_drain) v(xnetwork.xarray.xbank0_0_middle) bank0_0_gate
+ v(xnetwork.xarray.xreplica_base0_drain) v(xnetwork.xarray.xreplica_base0_middle)
+ replica_base0_gate v(xnetwork.xarray.xreplica_base1_drain)
+ v(xnetwork.xarray.xreplica_base1_middle) replica_base1_gate
+ v(xnetwork.xarray.xreplica_base2_drain) v(xnetwork.xarray.xreplica_base2_middle)
+ replica_base2_gate v(xnetwork.xarray.xreplica_base3_drain)
+ v(xnetwork.xarray.xreplica_base3_middle) replica_base3_gate
+ v(xnetwork.xarray.xreplica_base4_drain) v(xnetwork.xarray.xreplica_base4_middle)
+ replica_base4_gate v(xnetwork.xarray.xreplica_base5_drain)
+ v(xnetwork.xarray.xreplica_base5_middle) replica_base5_gate v(xnetwork.xarray.xreplica_leg0_drain)
+ v(xnetwork.xarray.xreplica_leg0_middle) replica_leg0_gate v(xnetwork.xarray.xreplica_leg1_drain)
+ v(xnetwork.xarray.xreplica_leg1_middle) replica_leg1_gate v(xnetwork.xarray.xreplica_leg2_drain)
+ v(xnetwork.xarray.xreplica_leg2_middle) replica_leg2_gate v(xnetwork.xarray.xreplica_leg3_drain)
+ v(xnetwork.xarray.xreplica_leg3_middle) replica_leg3_gate v(xnetwork.xarray.xtrial5_0_drain)
+ v(xnetwork.xarray.xtrial5_0_middle) trial5_0_gate v(xnetwork.xarray.xtrial5_1_drain)
+ v(xnetwork.xarray.xtrial5_1_middle) trial5_1_gate v(xnetwork.xarray.xtrial5_2_drain)
+ v(xnetwork.xarray.xtrial5_2_middle) trial5_2_gate v(xnetwork.xarray.xtrial5_3_drain)
+ v(xnetwork.xarray.xtrial5_3_middle) trial5_3_gate v(xnetwork.xarray.xtrial4_0_drain)
+ v(xnetwork.xarray.xtrial4_0_middle) trial4_0_gate v(xnetwork.xarray.xtrial4_1_drain)
+ v(xnetwork.xarray.xtrial4_1_middle) trial4_1_gate v(xnetwork.xarray.xtrial3_0_drain)
+ v(xnetwork.xarray.xtrial3_0_middle) trial3_0_gate v(xnetwork.xarray.xtrial2_0_drain)
+ v(xnetwork.xarray.xtrial2_0_middle) trial2_0_gate v(xnetwork.xarray.xtrial1_0_drain)
+ v(xnetwork.xarray.xtrial1_0_middle) trial1_0_gate v(xnetwork.xarray.xtrial0_0_drain)
+ v(xnetwork.xarray.xtrial0_0_middle) trial0_0_gate
.endc
.end

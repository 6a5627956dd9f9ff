Becat switch stress with the legs off, pad overshoot and undershoot
.include $ROOT/spice/becat_network.spice
.include $ROOT/spice/becat_array.spice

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

.control
set num_threads=1
save v(vdd) v(xnetwork.xarray.xbase0.drain) v(xnetwork.xarray.xbase0.middle)
+ v(xnetwork.xarray.xbase1.drain) v(xnetwork.xarray.xbase1.middle) v(xnetwork.xarray.xbase2.drain)
+ v(xnetwork.xarray.xbase2.middle) v(xnetwork.xarray.xbase3.drain) v(xnetwork.xarray.xbase3.middle)
+ v(xnetwork.xarray.xbase4.drain) v(xnetwork.xarray.xbase4.middle) v(xnetwork.xarray.xbase5.drain)
+ v(xnetwork.xarray.xbase5.middle) v(xnetwork.xarray.xbase6.drain) v(xnetwork.xarray.xbase6.middle)
+ v(xnetwork.xarray.xbase7.drain) v(xnetwork.xarray.xbase7.middle) v(xnetwork.xarray.xbase8.drain)
+ v(xnetwork.xarray.xbase8.middle) v(xnetwork.xarray.xbase9.drain) v(xnetwork.xarray.xbase9.middle)
+ v(xnetwork.xarray.xbase10.drain) v(xnetwork.xarray.xbase10.middle)
+ v(xnetwork.xarray.xbase11.drain) v(xnetwork.xarray.xbase11.middle)
+ v(xnetwork.xarray.xbase12.drain) v(xnetwork.xarray.xbase12.middle)
+ v(xnetwork.xarray.xbase13.drain) v(xnetwork.xarray.xbase13.middle)
+ v(xnetwork.xarray.xbase14.drain) v(xnetwork.xarray.xbase14.middle)
+ v(xnetwork.xarray.xbase15.drain) v(xnetwork.xarray.xbase15.middle) v(xnetwork.xarray.xhalf.drain)
+ v(xnetwork.xarray.xhalf.middle) v(xnetwork.xarray.xleg0.drain) v(xnetwork.xarray.xleg0.middle)
+ v(xnetwork.xarray.xleg1.drain) v(xnetwork.xarray.xleg1.middle) v(xnetwork.xarray.xleg2.drain)
+ v(xnetwork.xarray.xleg2.middle) v(xnetwork.xarray.xleg3.drain) v(xnetwork.xarray.xleg3.middle)
+ v(xnetwork.xarray.xleg4.drain) v(xnetwork.xarray.xleg4.middle) v(xnetwork.xarray.xleg5.drain)
+ v(xnetwork.xarray.xleg5.middle) v(xnetwork.xarray.xleg6.drain) v(xnetwork.xarray.xleg6.middle)
+ v(xnetwork.xarray.xleg7.drain) v(xnetwork.xarray.xleg7.middle) v(xnetwork.xarray.xleg8.drain)
+ v(xnetwork.xarray.xleg8.middle) v(xnetwork.xarray.xleg9.drain) v(xnetwork.xarray.xleg9.middle)
+ v(xnetwork.xarray.xleg10.drain) v(xnetwork.xarray.xleg10.middle) v(xnetwork.xarray.xleg11.drain)
+ v(xnetwork.xarray.xleg11.middle) v(xnetwork.xarray.xleg12.drain) v(xnetwork.xarray.xleg12.middle)
+ v(xnetwork.xarray.xleg13.drain) v(xnetwork.xarray.xleg13.middle) v(xnetwork.xarray.xleg14.drain)
+ v(xnetwork.xarray.xleg14.middle) v(xnetwork.xarray.xleg15.drain) v(xnetwork.xarray.xleg15.middle)
+ v(xnetwork.xarray.xleg16.drain) v(xnetwork.xarray.xleg16.middle) v(xnetwork.xarray.xleg17.drain)
+ v(xnetwork.xarray.xleg17.middle) v(xnetwork.xarray.xleg18.drain) v(xnetwork.xarray.xleg18.middle)
+ v(xnetwork.xarray.xleg19.drain) v(xnetwork.xarray.xleg19.middle) v(xnetwork.xarray.xleg20.drain)
+ v(xnetwork.xarray.xleg20.middle) v(xnetwork.xarray.xleg21.drain) v(xnetwork.xarray.xleg21.middle)
+ v(xnetwork.xarray.xleg22.drain) v(xnetwork.xarray.xleg22.middle) v(xnetwork.xarray.xleg23.drain)
+ v(xnetwork.xarray.xleg23.middle) v(xnetwork.xarray.xleg24.drain) v(xnetwork.xarray.xleg24.middle)
+ v(xnetwork.xarray.xleg25.drain) v(xnetwork.xarray.xleg25.middle) v(xnetwork.xarray.xleg26.drain)
+ v(xnetwork.xarray.xleg26.middle) v(xnetwork.xarray.xleg27.drain) v(xnetwork.xarray.xleg27.middle)
+ v(xnetwork.xarray.xleg28.drain) v(xnetwork.xarray.xleg28.middle) v(xnetwork.xarray.xleg29.drain)
+ v(xnetwork.xarray.xleg29.middle) v(xnetwork.xarray.xbank0_0.drain)
+ v(xnetwork.xarray.xbank0_0.middle) v(xnetwork.xarray.xbank1_0.drain)
+ v(xnetwork.xarray.xbank1_0.middle) v(xnetwork.xarray.xbank1_1.drain)
+ v(xnetwork.xarray.xbank1_1.middle) v(xnetwork.xarray.xbank2_0.drain)
+ v(xnetwork.xarray.xbank2_0.middle) v(xnetwork.xarray.xbank2_1.drain)
+ v(xnetwork.xarray.xbank2_1.middle) v(xnetwork.xarray.xbank2_2.drain)
+ v(xnetwork.xarray.xbank2_2.middle) v(xnetwork.xarray.xbank2_3.drain)
+ v(xnetwork.xarray.xbank2_3.middle) v(xnetwork.xarray.xbank3_0.drain)
+ v(xnetwork.xarray.xbank3_0.middle) v(xnetwork.xarray.xbank3_1.drain)
+ v(xnetwork.xarray.xbank3_1.middle) v(xnetwork.xarray.xbank3_2.drain)
+ v(xnetwork.xarray.xbank3_2.middle) v(xnetwork.xarray.xbank3_3.drain)
+ v(xnetwork.xarray.xbank3_3.middle) v(xnetwork.xarray.xbank3_4.drain)
+ v(xnetwork.xarray.xbank3_4.middle) v(xnetwork.xarray.xbank3_5.drain)
+ v(xnetwork.xarray.xbank3_5.middle) v(xnetwork.xarray.xbank3_6.drain)
+ v(xnetwork.xarray.xbank3_6.middle) v(xnetwork.xarray.xbank3_7.drain)
+ v(xnetwork.xarray.xbank3_7.middle) v(xnetwork.xarray.xbank4_0.drain)
+ v(xnetwork.xarray.xbank4_0.middle) v(xnetwork.xarray.xbank4_1.drain)
+ v(xnetwork.xarray.xbank4_1.middle) v(xnetwork.xarray.xbank4_2.drain)
+ v(xnetwork.xarray.xbank4_2.middle) v(xnetwork.xarray.xbank4_3.drain)
+ v(xnetwork.xarray.xbank4_3.middle) v(xnetwork.xarray.xbank4_4.drain)
+ v(xnetwork.xarray.xbank4_4.middle) v(xnetwork.xarray.xbank4_5.drain)
+ v(xnetwork.xarray.xbank4_5.middle) v(xnetwork.xarray.xbank4_6.drain)
+ v(xnetwork.xarray.xbank4_6.middle) v(xnetwork.xarray.xbank4_7.drain)
+ v(xnetwork.xarray.xbank4_7.middle) v(xnetwork.xarray.xbank4_8.drain)
+ v(xnetwork.xarray.xbank4_8.middle) v(xnetwork.xarray.xbank4_9.drain)
+ v(xnetwork.xarray.xbank4_9.middle) v(xnetwork.xarray.xbank4_10.drain)
+ v(xnetwork.xarray.xbank4_10.middle) v(xnetwork.xarray.xbank4_11.drain)
+ v(xnetwork.xarray.xbank4_11.middle) v(xnetwork.xarray.xbank4_12.drain)
+ v(xnetwork.xarray.xbank4_12.middle) v(xnetwork.xarray.xbank4_13.drain)
+ v(xnetwork.xarray.xbank4_13.middle) v(xnetwork.xarray.xbank4_14.drain)
+ v(xnetwork.xarray.xbank4_14.middle) v(xnetwork.xarray.xbank4_15.drain)
+ v(xnetwork.xarray.xbank4_15.middle) v(xnetwork.xarray.xbank5_0.drain)
+ v(xnetwork.xarray.xbank5_0.middle) v(xnetwork.xarray.xbank5_1.drain)
+ v(xnetwork.xarray.xbank5_1.middle) v(xnetwork.xarray.xbank5_2.drain)
+ v(xnetwork.xarray.xbank5_2.middle) v(xnetwork.xarray.xbank5_3.drain)
+ v(xnetwork.xarray.xbank5_3.middle) v(xnetwork.xarray.xbank5_4.drain)
+ v(xnetwork.xarray.xbank5_4.middle) v(xnetwork.xarray.xbank5_5.drain)
+ v(xnetwork.xarray.xbank5_5.middle) v(xnetwork.xarray.xbank5_6.drain)
+ v(xnetwork.xarray.xbank5_6.middle) v(xnetwork.xarray.xbank5_7.drain)
+ v(xnetwork.xarray.xbank5_7.middle) v(xnetwork.xarray.xbank5_8.drain)
+ v(xnetwork.xarray.xbank5_8.middle) v(xnetwork.xarray.xbank5_9.drain)
+ v(xnetwork.xarray.xbank5_9.middle) v(xnetwork.xarray.xbank5_10.drain)
+ v(xnetwork.xarray.xbank5_10.middle) v(xnetwork.xarray.xbank5_11.drain)
+ v(xnetwork.xarray.xbank5_11.middle) v(xnetwork.xarray.xbank5_12.drain)
+ v(xnetwork.xarray.xbank5_12.middle) v(xnetwork.xarray.xbank5_13.drain)
+ v(xnetwork.xarray.xbank5_13.middle) v(xnetwork.xarray.xbank5_14.drain)
+ v(xnetwork.xarray.xbank5_14.middle) v(xnetwork.xarray.xbank5_15.drain)
+ v(xnetwork.xarray.xbank5_15.middle) v(xnetwork.xarray.xbank5_16.drain)
+ v(xnetwork.xarray.xbank5_16.middle) v(xnetwork.xarray.xbank5_17.drain)
+ v(xnetwork.xarray.xbank5_17.middle) v(xnetwork.xarray.xbank5_18.drain)
+ v(xnetwork.xarray.xbank5_18.middle) v(xnetwork.xarray.xbank5_19.drain)
+ v(xnetwork.xarray.xbank5_19.middle) v(xnetwork.xarray.xbank5_20.drain)
+ v(xnetwork.xarray.xbank5_20.middle) v(xnetwork.xarray.xbank5_21.drain)
+ v(xnetwork.xarray.xbank5_21.middle) v(xnetwork.xarray.xbank5_22.drain)
+ v(xnetwork.xarray.xbank5_22.middle) v(xnetwork.xarray.xbank5_23.drain)
+ v(xnetwork.xarray.xbank5_23.middle) v(xnetwork.xarray.xbank5_24.drain)
+ v(xnetwork.xarray.xbank5_24.middle) v(xnetwork.xarray.xbank5_25.drain)
+ v(xnetwork.xarray.xbank5_25.middle) v(xnetwork.xarray.xbank5_26.drain)
+ v(xnetwork.xarray.xbank5_26.middle) v(xnetwork.xarray.xbank5_27.drain)
+ v(xnetwork.xarray.xbank5_27.middle) v(xnetwork.xarray.xbank5_28.drain)
+ v(xnetwork.xarray.xbank5_28.middle) v(xnetwork.xarray.xbank5_29.drain)
+ v(xnetwork.xarray.xbank5_29.middle) v(xnetwork.xarray.xbank5_30.drain)
+ v(xnetwork.xarray.xbank5_30.middle) v(xnetwork.xarray.xbank5_31.drain)
+ v(xnetwork.xarray.xbank5_31.middle) v(xnetwork.xarray.xreplica_base0.drain)
+ v(xnetwork.xarray.xreplica_base0.middle) v(xnetwork.xarray.xreplica_base1.drain)
+ v(xnetwork.xarray.xreplica_base1.middle) v(xnetwork.xarray.xreplica_leg0.drain)
+ v(xnetwork.xarray.xreplica_leg0.middle) v(xnetwork.xarray.xreplica_leg1.drain)
+ v(xnetwork.xarray.xreplica_leg1.middle) v(xnetwork.xarray.xreplica_leg2.drain)
+ v(xnetwork.xarray.xreplica_leg2.middle) v(xnetwork.xarray.xreplica_leg3.drain)
+ v(xnetwork.xarray.xreplica_leg3.middle) v(xnetwork.xarray.xreplica_leg4.drain)
+ v(xnetwork.xarray.xreplica_leg4.middle) v(xnetwork.xarray.xreplica_leg5.drain)
+ v(xnetwork.xarray.xreplica_leg5.middle) v(xnetwork.xarray.xreplica_leg6.drain)
+ v(xnetwork.xarray.xreplica_leg6.middle) v(xnetwork.xarray.xreplica_leg7.drain)
+ v(xnetwork.xarray.xreplica_leg7.middle) v(xnetwork.xarray.xreplica_leg8.drain)
+ v(xnetwork.xarray.xreplica_leg8.middle) v(xnetwork.xarray.xreplica_leg9.drain)
+ v(xnetwork.xarray.xreplica_leg9.middle) v(xnetwork.xarray.xreplica_leg10.drain)
+ v(xnetwork.xarray.xreplica_leg10.middle) v(xnetwork.xarray.xreplica_leg11.drain)
+ v(xnetwork.xarray.xreplica_leg11.middle) v(xnetwork.xarray.xreplica_leg12.drain)
+ v(xnetwork.xarray.xreplica_leg12.middle) v(xnetwork.xarray.xreplica_leg13.drain)
+ v(xnetwork.xarray.xreplica_leg13.middle) v(xnetwork.xarray.xreplica_leg14.drain)
+ v(xnetwork.xarray.xreplica_leg14.middle) v(xnetwork.xarray.xtrial0.drain)
+ v(xnetwork.xarray.xtrial0.middle) v(xnetwork.xarray.xtrial1.drain)
+ v(xnetwork.xarray.xtrial1.middle) v(xnetwork.xarray.xtrial2.drain)
+ v(xnetwork.xarray.xtrial2.middle) v(xnetwork.xarray.xtrial3_0.drain)
+ v(xnetwork.xarray.xtrial3_0.middle) v(xnetwork.xarray.xtrial4_0.drain)
+ v(xnetwork.xarray.xtrial4_0.middle) v(xnetwork.xarray.xtrial4_1.drain)
+ v(xnetwork.xarray.xtrial4_1.middle) v(xnetwork.xarray.xtrial5_0.drain)
+ v(xnetwork.xarray.xtrial5_0.middle) v(xnetwork.xarray.xtrial5_1.drain)
+ v(xnetwork.xarray.xtrial5_1.middle) v(xnetwork.xarray.xtrial5_2.drain)
+ v(xnetwork.xarray.xtrial5_2.middle) v(xnetwork.xarray.xtrial5_3.drain)
+ v(xnetwork.xarray.xtrial5_3.middle) v(xnetwork.base) v(xnetwork.leg0) v(xnetwork.leg1)
+ v(xnetwork.leg2) v(xnetwork.leg3) v(xnetwork.leg4) v(xnetwork.leg5) v(xnetwork.leg6)
+ v(xnetwork.leg7) v(xnetwork.leg8) v(xnetwork.leg9) v(xnetwork.bank0) v(xnetwork.bank1)
+ v(xnetwork.bank2) v(xnetwork.bank3) v(xnetwork.bank4) v(xnetwork.bank5) v(xnetwork.leg10)
+ v(xnetwork.leg11) v(xnetwork.leg12) v(xnetwork.leg13) v(xnetwork.leg14) v(xnetwork.leg15)
+ v(xnetwork.leg16) v(xnetwork.leg17) v(xnetwork.leg18) v(xnetwork.leg19) v(xnetwork.leg20)
+ v(xnetwork.leg21) v(xnetwork.leg22) v(xnetwork.leg23) v(xnetwork.leg24) v(xnetwork.leg25)
+ v(xnetwork.leg26) v(xnetwork.leg27) v(xnetwork.leg28) v(xnetwork.leg29) v(xnetwork.trial0)
+ v(xnetwork.trial1) v(xnetwork.trial2) v(xnetwork.trial3) v(xnetwork.trial4) v(xnetwork.trial5)
+ v(xnetwork.replica)
tran 10p 30n
* one triple a leg: drain, middle and its lower gate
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
let leg29_gate = v(xnetwork.leg29)
let bank0_0_gate = v(xnetwork.bank0)
let bank1_0_gate = v(xnetwork.bank1)
let bank1_1_gate = v(xnetwork.bank1)
let bank2_0_gate = v(xnetwork.bank2)
let bank2_1_gate = v(xnetwork.bank2)
let bank2_2_gate = v(xnetwork.bank2)
let bank2_3_gate = v(xnetwork.bank2)
let bank3_0_gate = v(xnetwork.bank3)
let bank3_1_gate = v(xnetwork.bank3)
let bank3_2_gate = v(xnetwork.bank3)
let bank3_3_gate = v(xnetwork.bank3)
let bank3_4_gate = v(xnetwork.bank3)
let bank3_5_gate = v(xnetwork.bank3)
let bank3_6_gate = v(xnetwork.bank3)
let bank3_7_gate = v(xnetwork.bank3)
let bank4_0_gate = v(xnetwork.bank4)
let bank4_1_gate = v(xnetwork.bank4)
let bank4_2_gate = v(xnetwork.bank4)
let bank4_3_gate = v(xnetwork.bank4)
let bank4_4_gate = v(xnetwork.bank4)
let bank4_5_gate = v(xnetwork.bank4)
let bank4_6_gate = v(xnetwork.bank4)
let bank4_7_gate = v(xnetwork.bank4)
let bank4_8_gate = v(xnetwork.bank4)
let bank4_9_gate = v(xnetwork.bank4)
let bank4_10_gate = v(xnetwork.bank4)
let bank4_11_gate = v(xnetwork.bank4)
let bank4_12_gate = v(xnetwork.bank4)
let bank4_13_gate = v(xnetwork.bank4)
let bank4_14_gate = v(xnetwork.bank4)
let bank4_15_gate = v(xnetwork.bank4)
let bank5_0_gate = v(xnetwork.bank5)
let bank5_1_gate = v(xnetwork.bank5)
let bank5_2_gate = v(xnetwork.bank5)
let bank5_3_gate = v(xnetwork.bank5)
let bank5_4_gate = v(xnetwork.bank5)
let bank5_5_gate = v(xnetwork.bank5)
let bank5_6_gate = v(xnetwork.bank5)
let bank5_7_gate = v(xnetwork.bank5)
let bank5_8_gate = v(xnetwork.bank5)
let bank5_9_gate = v(xnetwork.bank5)
let bank5_10_gate = v(xnetwork.bank5)
let bank5_11_gate = v(xnetwork.bank5)
let bank5_12_gate = v(xnetwork.bank5)
let bank5_13_gate = v(xnetwork.bank5)
let bank5_14_gate = v(xnetwork.bank5)
let bank5_15_gate = v(xnetwork.bank5)
let bank5_16_gate = v(xnetwork.bank5)
let bank5_17_gate = v(xnetwork.bank5)
let bank5_18_gate = v(xnetwork.bank5)
let bank5_19_gate = v(xnetwork.bank5)
let bank5_20_gate = v(xnetwork.bank5)
let bank5_21_gate = v(xnetwork.bank5)
let bank5_22_gate = v(xnetwork.bank5)
let bank5_23_gate = v(xnetwork.bank5)
let bank5_24_gate = v(xnetwork.bank5)
let bank5_25_gate = v(xnetwork.bank5)
let bank5_26_gate = v(xnetwork.bank5)
let bank5_27_gate = v(xnetwork.bank5)
let bank5_28_gate = v(xnetwork.bank5)
let bank5_29_gate = v(xnetwork.bank5)
let bank5_30_gate = v(xnetwork.bank5)
let bank5_31_gate = v(xnetwork.bank5)
let replica_base0_gate = v(xnetwork.replica)
let replica_base1_gate = v(xnetwork.replica)
let replica_leg0_gate = v(xnetwork.replica)
let replica_leg1_gate = v(xnetwork.replica)
let replica_leg2_gate = v(xnetwork.replica)
let replica_leg3_gate = v(xnetwork.replica)
let replica_leg4_gate = v(xnetwork.replica)
let replica_leg5_gate = v(xnetwork.replica)
let replica_leg6_gate = v(xnetwork.replica)
let replica_leg7_gate = v(xnetwork.replica)
let replica_leg8_gate = v(xnetwork.replica)
let replica_leg9_gate = v(xnetwork.replica)
let replica_leg10_gate = v(xnetwork.replica)
let replica_leg11_gate = v(xnetwork.replica)
let replica_leg12_gate = v(xnetwork.replica)
let replica_leg13_gate = v(xnetwork.replica)
let replica_leg14_gate = v(xnetwork.replica)
let trial0_gate = v(xnetwork.trial0)
let trial1_gate = v(xnetwork.trial1)
let trial2_gate = v(xnetwork.trial2)
let trial3_0_gate = v(xnetwork.trial3)
let trial4_0_gate = v(xnetwork.trial4)
let trial4_1_gate = v(xnetwork.trial4)
let trial5_0_gate = v(xnetwork.trial5)
let trial5_1_gate = v(xnetwork.trial5)
let trial5_2_gate = v(xnetwork.trial5)
let trial5_3_gate = v(xnetwork.trial5)
set wr_singlescale
set wr_vecnames
wrdata overshoot.txt v(vdd) v(xnetwork.xarray.xbase0.drain) v(xnetwork.xarray.xbase0.middle)
+ base0_gate v(xnetwork.xarray.xbase1.drain) v(xnetwork.xarray.xbase1.middle) base1_gate
+ v(xnetwork.xarray.xbase2.drain) v(xnetwork.xarray.xbase2.middle) base2_gate
+ v(xnetwork.xarray.xbase3.drain) v(xnetwork.xarray.xbase3.middle) base3_gate
+ v(xnetwork.xarray.xbase4.drain) v(xnetwork.xarray.xbase4.middle) base4_gate
+ v(xnetwork.xarray.xbase5.drain) v(xnetwork.xarray.xbase5.middle) base5_gate
+ v(xnetwork.xarray.xbase6.drain) v(xnetwork.xarray.xbase6.middle) base6_gate
+ v(xnetwork.xarray.xbase7.drain) v(xnetwork.xarray.xbase7.middle) base7_gate
+ v(xnetwork.xarray.xbase8.drain) v(xnetwork.xarray.xbase8.middle) base8_gate
+ v(xnetwork.xarray.xbase9.drain) v(xnetwork.xarray.xbase9.middle) base9_gate
+ v(xnetwork.xarray.xbase10.drain) v(xnetwork.xarray.xbase10.middle) base10_gate
+ v(xnetwork.xarray.xbase11.drain) v(xnetwork.xarray.xbase11.middle) base11_gate
+ v(xnetwork.xarray.xbase12.drain) v(xnetwork.xarray.xbase12.middle) base12_gate
+ v(xnetwork.xarray.xbase13.drain) v(xnetwork.xarray.xbase13.middle) base13_gate
+ v(xnetwork.xarray.xbase14.drain) v(xnetwork.xarray.xbase14.middle) base14_gate
+ v(xnetwork.xarray.xbase15.drain) v(xnetwork.xarray.xbase15.middle) base15_gate
+ v(xnetwork.xarray.xhalf.drain) v(xnetwork.xarray.xhalf.middle) half_gate
+ v(xnetwork.xarray.xleg0.drain) v(xnetwork.xarray.xleg0.middle) leg0_gate
+ v(xnetwork.xarray.xleg1.drain) v(xnetwork.xarray.xleg1.middle) leg1_gate
+ v(xnetwork.xarray.xleg2.drain) v(xnetwork.xarray.xleg2.middle) leg2_gate
+ v(xnetwork.xarray.xleg3.drain) v(xnetwork.xarray.xleg3.middle) leg3_gate
+ v(xnetwork.xarray.xleg4.drain) v(xnetwork.xarray.xleg4.middle) leg4_gate
+ v(xnetwork.xarray.xleg5.drain) v(xnetwork.xarray.xleg5.middle) leg5_gate
+ v(xnetwork.xarray.xleg6.drain) v(xnetwork.xarray.xleg6.middle) leg6_gate
+ v(xnetwork.xarray.xleg7.drain) v(xnetwork.xarray.xleg7.middle) leg7_gate
+ v(xnetwork.xarray.xleg8.drain) v(xnetwork.xarray.xleg8.middle) leg8_gate
+ v(xnetwork.xarray.xleg9.drain) v(xnetwork.xarray.xleg9.middle) leg9_gate
+ v(xnetwork.xarray.xleg10.drain) v(xnetwork.xarray.xleg10.middle) leg10_gate
+ v(xnetwork.xarray.xleg11.drain) v(xnetwork.xarray.xleg11.middle) leg11_gate
+ v(xnetwork.xarray.xleg12.drain) v(xnetwork.xarray.xleg12.middle) leg12_gate
+ v(xnetwork.xarray.xleg13.drain) v(xnetwork.xarray.xleg13.middle) leg13_gate
+ v(xnetwork.xarray.xleg14.drain) v(xnetwork.xarray.xleg14.middle) leg14_gate
+ v(xnetwork.xarray.xleg15.drain) v(xnetwork.xarray.xleg15.middle) leg15_gate
+ v(xnetwork.xarray.xleg16.drain) v(xnetwork.xarray.xleg16.middle) leg16_gate
+ v(xnetwork.xarray.xleg17.drain) v(xnetwork.xarray.xleg17.middle) leg17_gate
+ v(xnetwork.xarray.xleg18.drain) v(xnetwork.xarray.xleg18.middle) leg18_gate
+ v(xnetwork.xarray.xleg19.drain) v(xnetwork.xarray.xleg19.middle) leg19_gate
+ v(xnetwork.xarray.xleg20.drain) v(xnetwork.xarray.xleg20.middle) leg20_gate
+ v(xnetwork.xarray.xleg21.drain) v(xnetwork.xarray.xleg21.middle) leg21_gate
+ v(xnetwork.xarray.xleg22.drain) v(xnetwork.xarray.xleg22.middle) leg22_gate
+ v(xnetwork.xarray.xleg23.drain) v(xnetwork.xarray.xleg23.middle) leg23_gate
+ v(xnetwork.xarray.xleg24.drain) v(xnetwork.xarray.xleg24.middle) leg24_gate
+ v(xnetwork.xarray.xleg25.drain) v(xnetwork.xarray.xleg25.middle) leg25_gate
+ v(xnetwork.xarray.xleg26.drain) v(xnetwork.xarray.xleg26.middle) leg26_gate
+ v(xnetwork.xarray.xleg27.drain) v(xnetwork.xarray.xleg27.middle) leg27_gate
+ v(xnetwork.xarray.xleg28.drain) v(xnetwork.xarray.xleg28.middle) leg28_gate
+ v(xnetwork.xarray.xleg29.drain) v(xnetwork.xarray.xleg29.middle) leg29_gate
+ v(xnetwork.xarray.xbank0_0.drain) v(xnetwork.xarray.xbank0_0.middle) bank0_0_gate
+ v(xnetwork.xarray.xbank1_0.drain) v(xnetwork.xarray.xbank1_0.middle) bank1_0_gate
+ v(xnetwork.xarray.xbank1_1.drain) v(xnetwork.xarray.xbank1_1.middle) bank1_1_gate
+ v(xnetwork.xarray.xbank2_0.drain) v(xnetwork.xarray.xbank2_0.middle) bank2_0_gate
+ v(xnetwork.xarray.xbank2_1.drain) v(xnetwork.xarray.xbank2_1.middle) bank2_1_gate
+ v(xnetwork.xarray.xbank2_2.drain) v(xnetwork.xarray.xbank2_2.middle) bank2_2_gate
+ v(xnetwork.xarray.xbank2_3.drain) v(xnetwork.xarray.xbank2_3.middle) bank2_3_gate
+ v(xnetwork.xarray.xbank3_0.drain) v(xnetwork.xarray.xbank3_0.middle) bank3_0_gate
+ v(xnetwork.xarray.xbank3_1.drain) v(xnetwork.xarray.xbank3_1.middle) bank3_1_gate
+ v(xnetwork.xarray.xbank3_2.drain) v(xnetwork.xarray.xbank3_2.middle) bank3_2_gate
+ v(xnetwork.xarray.xbank3_3.drain) v(xnetwork.xarray.xbank3_3.middle) bank3_3_gate
+ v(xnetwork.xarray.xbank3_4.drain) v(xnetwork.xarray.xbank3_4.middle) bank3_4_gate
+ v(xnetwork.xarray.xbank3_5.drain) v(xnetwork.xarray.xbank3_5.middle) bank3_5_gate
+ v(xnetwork.xarray.xbank3_6.drain) v(xnetwork.xarray.xbank3_6.middle) bank3_6_gate
+ v(xnetwork.xarray.xbank3_7.drain) v(xnetwork.xarray.xbank3_7.middle) bank3_7_gate
+ v(xnetwork.xarray.xbank4_0.drain) v(xnetwork.xarray.xbank4_0.middle) bank4_0_gate
+ v(xnetwork.xarray.xbank4_1.drain) v(xnetwork.xarray.xbank4_1.middle) bank4_1_gate
+ v(xnetwork.xarray.xbank4_2.drain) v(xnetwork.xarray.xbank4_2.middle) bank4_2_gate
+ v(xnetwork.xarray.xbank4_3.drain) v(xnetwork.xarray.xbank4_3.middle) bank4_3_gate
+ v(xnetwork.xarray.xbank4_4.drain) v(xnetwork.xarray.xbank4_4.middle) bank4_4_gate
+ v(xnetwork.xarray.xbank4_5.drain) v(xnetwork.xarray.xbank4_5.middle) bank4_5_gate
+ v(xnetwork.xarray.xbank4_6.drain) v(xnetwork.xarray.xbank4_6.middle) bank4_6_gate
+ v(xnetwork.xarray.xbank4_7.drain) v(xnetwork.xarray.xbank4_7.middle) bank4_7_gate
+ v(xnetwork.xarray.xbank4_8.drain) v(xnetwork.xarray.xbank4_8.middle) bank4_8_gate
+ v(xnetwork.xarray.xbank4_9.drain) v(xnetwork.xarray.xbank4_9.middle) bank4_9_gate
+ v(xnetwork.xarray.xbank4_10.drain) v(xnetwork.xarray.xbank4_10.middle) bank4_10_gate
+ v(xnetwork.xarray.xbank4_11.drain) v(xnetwork.xarray.xbank4_11.middle) bank4_11_gate
+ v(xnetwork.xarray.xbank4_12.drain) v(xnetwork.xarray.xbank4_12.middle) bank4_12_gate
+ v(xnetwork.xarray.xbank4_13.drain) v(xnetwork.xarray.xbank4_13.middle) bank4_13_gate
+ v(xnetwork.xarray.xbank4_14.drain) v(xnetwork.xarray.xbank4_14.middle) bank4_14_gate
+ v(xnetwork.xarray.xbank4_15.drain) v(xnetwork.xarray.xbank4_15.middle) bank4_15_gate
+ v(xnetwork.xarray.xbank5_0.drain) v(xnetwork.xarray.xbank5_0.middle) bank5_0_gate
+ v(xnetwork.xarray.xbank5_1.drain) v(xnetwork.xarray.xbank5_1.middle) bank5_1_gate
+ v(xnetwork.xarray.xbank5_2.drain) v(xnetwork.xarray.xbank5_2.middle) bank5_2_gate
+ v(xnetwork.xarray.xbank5_3.drain) v(xnetwork.xarray.xbank5_3.middle) bank5_3_gate
+ v(xnetwork.xarray.xbank5_4.drain) v(xnetwork.xarray.xbank5_4.middle) bank5_4_gate
+ v(xnetwork.xarray.xbank5_5.drain) v(xnetwork.xarray.xbank5_5.middle) bank5_5_gate
+ v(xnetwork.xarray.xbank5_6.drain) v(xnetwork.xarray.xbank5_6.middle) bank5_6_gate
+ v(xnetwork.xarray.xbank5_7.drain) v(xnetwork.xarray.xbank5_7.middle) bank5_7_gate
+ v(xnetwork.xarray.xbank5_8.drain) v(xnetwork.xarray.xbank5_8.middle) bank5_8_gate
+ v(xnetwork.xarray.xbank5_9.drain) v(xnetwork.xarray.xbank5_9.middle) bank5_9_gate
+ v(xnetwork.xarray.xbank5_10.drain) v(xnetwork.xarray.xbank5_10.middle) bank5_10_gate
+ v(xnetwork.xarray.xbank5_11.drain) v(xnetwork.xarray.xbank5_11.middle) bank5_11_gate
+ v(xnetwork.xarray.xbank5_12.drain) v(xnetwork.xarray.xbank5_12.middle) bank5_12_gate
+ v(xnetwork.xarray.xbank5_13.drain) v(xnetwork.xarray.xbank5_13.middle) bank5_13_gate
+ v(xnetwork.xarray.xbank5_14.drain) v(xnetwork.xarray.xbank5_14.middle) bank5_14_gate
+ v(xnetwork.xarray.xbank5_15.drain) v(xnetwork.xarray.xbank5_15.middle) bank5_15_gate
+ v(xnetwork.xarray.xbank5_16.drain) v(xnetwork.xarray.xbank5_16.middle) bank5_16_gate
+ v(xnetwork.xarray.xbank5_17.drain) v(xnetwork.xarray.xbank5_17.middle) bank5_17_gate
+ v(xnetwork.xarray.xbank5_18.drain) v(xnetwork.xarray.xbank5_18.middle) bank5_18_gate
+ v(xnetwork.xarray.xbank5_19.drain) v(xnetwork.xarray.xbank5_19.middle) bank5_19_gate
+ v(xnetwork.xarray.xbank5_20.drain) v(xnetwork.xarray.xbank5_20.middle) bank5_20_gate
+ v(xnetwork.xarray.xbank5_21.drain) v(xnetwork.xarray.xbank5_21.middle) bank5_21_gate
+ v(xnetwork.xarray.xbank5_22.drain) v(xnetwork.xarray.xbank5_22.middle) bank5_22_gate
+ v(xnetwork.xarray.xbank5_23.drain) v(xnetwork.xarray.xbank5_23.middle) bank5_23_gate
+ v(xnetwork.xarray.xbank5_24.drain) v(xnetwork.xarray.xbank5_24.middle) bank5_24_gate
+ v(xnetwork.xarray.xbank5_25.drain) v(xnetwork.xarray.xbank5_25.middle) bank5_25_gate
+ v(xnetwork.xarray.xbank5_26.drain) v(xnetwork.xarray.xbank5_26.middle) bank5_26_gate
+ v(xnetwork.xarray.xbank5_27.drain) v(xnetwork.xarray.xbank5_27.middle) bank5_27_gate
+ v(xnetwork.xarray.xbank5_28.drain) v(xnetwork.xarray.xbank5_28.middle) bank5_28_gate
+ v(xnetwork.xarray.xbank5_29.drain) v(xnetwork.xarray.xbank5_29.middle) bank5_29_gate
+ v(xnetwork.xarray.xbank5_30.drain) v(xnetwork.xarray.xbank5_30.middle) bank5_30_gate
+ v(xnetwork.xarray.xbank5_31.drain) v(xnetwork.xarray.xbank5_31.middle) bank5_31_gate
+ v(xnetwork.xarray.xreplica_base0.drain) v(xnetwork.xarray.xreplica_base0.middle)
+ replica_base0_gate v(xnetwork.xarray.xreplica_base1.drain)
+ v(xnetwork.xarray.xreplica_base1.middle) replica_base1_gate v(xnetwork.xarray.xreplica_leg0.drain)
+ v(xnetwork.xarray.xreplica_leg0.middle) replica_leg0_gate v(xnetwork.xarray.xreplica_leg1.drain)
+ v(xnetwork.xarray.xreplica_leg1.middle) replica_leg1_gate v(xnetwork.xarray.xreplica_leg2.drain)
+ v(xnetwork.xarray.xreplica_leg2.middle) replica_leg2_gate v(xnetwork.xarray.xreplica_leg3.drain)
+ v(xnetwork.xarray.xreplica_leg3.middle) replica_leg3_gate v(xnetwork.xarray.xreplica_leg4.drain)
+ v(xnetwork.xarray.xreplica_leg4.middle) replica_leg4_gate v(xnetwork.xarray.xreplica_leg5.drain)
+ v(xnetwork.xarray.xreplica_leg5.middle) replica_leg5_gate v(xnetwork.xarray.xreplica_leg6.drain)
+ v(xnetwork.xarray.xreplica_leg6.middle) replica_leg6_gate v(xnetwork.xarray.xreplica_leg7.drain)
+ v(xnetwork.xarray.xreplica_leg7.middle) replica_leg7_gate v(xnetwork.xarray.xreplica_leg8.drain)
+ v(xnetwork.xarray.xreplica_leg8.middle) replica_leg8_gate v(xnetwork.xarray.xreplica_leg9.drain)
+ v(xnetwork.xarray.xreplica_leg9.middle) replica_leg9_gate v(xnetwork.xarray.xreplica_leg10.drain)
+ v(xnetwork.xarray.xreplica_leg10.middle) replica_leg10_gate
+ v(xnetwork.xarray.xreplica_leg11.drain) v(xnetwork.xarray.xreplica_leg11.middle)
+ replica_leg11_gate v(xnetwork.xarray.xreplica_leg12.drain)
+ v(xnetwork.xarray.xreplica_leg12.middle) replica_leg12_gate
+ v(xnetwork.xarray.xreplica_leg13.drain) v(xnetwork.xarray.xreplica_leg13.middle)
+ replica_leg13_gate v(xnetwork.xarray.xreplica_leg14.drain)
+ v(xnetwork.xarray.xreplica_leg14.middle) replica_leg14_gate v(xnetwork.xarray.xtrial0.drain)
+ v(xnetwork.xarray.xtrial0.middle) trial0_gate v(xnetwork.xarray.xtrial1.drain)
+ v(xnetwork.xarray.xtrial1.middle) trial1_gate v(xnetwork.xarray.xtrial2.drain)
+ v(xnetwork.xarray.xtrial2.middle) trial2_gate v(xnetwork.xarray.xtrial3_0.drain)
+ v(xnetwork.xarray.xtrial3_0.middle) trial3_0_gate v(xnetwork.xarray.xtrial4_0.drain)
+ v(xnetwork.xarray.xtrial4_0.middle) trial4_0_gate v(xnetwork.xarray.xtrial4_1.drain)
+ v(xnetwork.xarray.xtrial4_1.middle) trial4_1_gate v(xnetwork.xarray.xtrial5_0.drain)
+ v(xnetwork.xarray.xtrial5_0.middle) trial5_0_gate v(xnetwork.xarray.xtrial5_1.drain)
+ v(xnetwork.xarray.xtrial5_1.middle) trial5_1_gate v(xnetwork.xarray.xtrial5_2.drain)
+ v(xnetwork.xarray.xtrial5_2.middle) trial5_2_gate v(xnetwork.xarray.xtrial5_3.drain)
+ v(xnetwork.xarray.xtrial5_3.middle) trial5_3_gate

* undershoot to -0.4 V at the top of the supply range, printed and judged by no row
alter vsupply dc = 1.98
alter @vsource[pulse] = [ 0 -0.4 2n 100p 100p 20n 100n ]
tran 10p 30n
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
let leg29_gate = v(xnetwork.leg29)
let bank0_0_gate = v(xnetwork.bank0)
let bank1_0_gate = v(xnetwork.bank1)
let bank1_1_gate = v(xnetwork.bank1)
let bank2_0_gate = v(xnetwork.bank2)
let bank2_1_gate = v(xnetwork.bank2)
let bank2_2_gate = v(xnetwork.bank2)
let bank2_3_gate = v(xnetwork.bank2)
let bank3_0_gate = v(xnetwork.bank3)
let bank3_1_gate = v(xnetwork.bank3)
let bank3_2_gate = v(xnetwork.bank3)
let bank3_3_gate = v(xnetwork.bank3)
let bank3_4_gate = v(xnetwork.bank3)
let bank3_5_gate = v(xnetwork.bank3)
let bank3_6_gate = v(xnetwork.bank3)
let bank3_7_gate = v(xnetwork.bank3)
let bank4_0_gate = v(xnetwork.bank4)
let bank4_1_gate = v(xnetwork.bank4)
let bank4_2_gate = v(xnetwork.bank4)
let bank4_3_gate = v(xnetwork.bank4)
let bank4_4_gate = v(xnetwork.bank4)
let bank4_5_gate = v(xnetwork.bank4)
let bank4_6_gate = v(xnetwork.bank4)
let bank4_7_gate = v(xnetwork.bank4)
let bank4_8_gate = v(xnetwork.bank4)
let bank4_9_gate = v(xnetwork.bank4)
let bank4_10_gate = v(xnetwork.bank4)
let bank4_11_gate = v(xnetwork.bank4)
let bank4_12_gate = v(xnetwork.bank4)
let bank4_13_gate = v(xnetwork.bank4)
let bank4_14_gate = v(xnetwork.bank4)
let bank4_15_gate = v(xnetwork.bank4)
let bank5_0_gate = v(xnetwork.bank5)
let bank5_1_gate = v(xnetwork.bank5)
let bank5_2_gate = v(xnetwork.bank5)
let bank5_3_gate = v(xnetwork.bank5)
let bank5_4_gate = v(xnetwork.bank5)
let bank5_5_gate = v(xnetwork.bank5)
let bank5_6_gate = v(xnetwork.bank5)
let bank5_7_gate = v(xnetwork.bank5)
let bank5_8_gate = v(xnetwork.bank5)
let bank5_9_gate = v(xnetwork.bank5)
let bank5_10_gate = v(xnetwork.bank5)
let bank5_11_gate = v(xnetwork.bank5)
let bank5_12_gate = v(xnetwork.bank5)
let bank5_13_gate = v(xnetwork.bank5)
let bank5_14_gate = v(xnetwork.bank5)
let bank5_15_gate = v(xnetwork.bank5)
let bank5_16_gate = v(xnetwork.bank5)
let bank5_17_gate = v(xnetwork.bank5)
let bank5_18_gate = v(xnetwork.bank5)
let bank5_19_gate = v(xnetwork.bank5)
let bank5_20_gate = v(xnetwork.bank5)
let bank5_21_gate = v(xnetwork.bank5)
let bank5_22_gate = v(xnetwork.bank5)
let bank5_23_gate = v(xnetwork.bank5)
let bank5_24_gate = v(xnetwork.bank5)
let bank5_25_gate = v(xnetwork.bank5)
let bank5_26_gate = v(xnetwork.bank5)
let bank5_27_gate = v(xnetwork.bank5)
let bank5_28_gate = v(xnetwork.bank5)
let bank5_29_gate = v(xnetwork.bank5)
let bank5_30_gate = v(xnetwork.bank5)
let bank5_31_gate = v(xnetwork.bank5)
let replica_base0_gate = v(xnetwork.replica)
let replica_base1_gate = v(xnetwork.replica)
let replica_leg0_gate = v(xnetwork.replica)
let replica_leg1_gate = v(xnetwork.replica)
let replica_leg2_gate = v(xnetwork.replica)
let replica_leg3_gate = v(xnetwork.replica)
let replica_leg4_gate = v(xnetwork.replica)
let replica_leg5_gate = v(xnetwork.replica)
let replica_leg6_gate = v(xnetwork.replica)
let replica_leg7_gate = v(xnetwork.replica)
let replica_leg8_gate = v(xnetwork.replica)
let replica_leg9_gate = v(xnetwork.replica)
let replica_leg10_gate = v(xnetwork.replica)
let replica_leg11_gate = v(xnetwork.replica)
let replica_leg12_gate = v(xnetwork.replica)
let replica_leg13_gate = v(xnetwork.replica)
let replica_leg14_gate = v(xnetwork.replica)
let trial0_gate = v(xnetwork.trial0)
let trial1_gate = v(xnetwork.trial1)
let trial2_gate = v(xnetwork.trial2)
let trial3_0_gate = v(xnetwork.trial3)
let trial4_0_gate = v(xnetwork.trial4)
let trial4_1_gate = v(xnetwork.trial4)
let trial5_0_gate = v(xnetwork.trial5)
let trial5_1_gate = v(xnetwork.trial5)
let trial5_2_gate = v(xnetwork.trial5)
let trial5_3_gate = v(xnetwork.trial5)
wrdata undershoot.txt v(vdd) v(xnetwork.xarray.xbase0.drain) v(xnetwork.xarray.xbase0.middle)
+ base0_gate v(xnetwork.xarray.xbase1.drain) v(xnetwork.xarray.xbase1.middle) base1_gate
+ v(xnetwork.xarray.xbase2.drain) v(xnetwork.xarray.xbase2.middle) base2_gate
+ v(xnetwork.xarray.xbase3.drain) v(xnetwork.xarray.xbase3.middle) base3_gate
+ v(xnetwork.xarray.xbase4.drain) v(xnetwork.xarray.xbase4.middle) base4_gate
+ v(xnetwork.xarray.xbase5.drain) v(xnetwork.xarray.xbase5.middle) base5_gate
+ v(xnetwork.xarray.xbase6.drain) v(xnetwork.xarray.xbase6.middle) base6_gate
+ v(xnetwork.xarray.xbase7.drain) v(xnetwork.xarray.xbase7.middle) base7_gate
+ v(xnetwork.xarray.xbase8.drain) v(xnetwork.xarray.xbase8.middle) base8_gate
+ v(xnetwork.xarray.xbase9.drain) v(xnetwork.xarray.xbase9.middle) base9_gate
+ v(xnetwork.xarray.xbase10.drain) v(xnetwork.xarray.xbase10.middle) base10_gate
+ v(xnetwork.xarray.xbase11.drain) v(xnetwork.xarray.xbase11.middle) base11_gate
+ v(xnetwork.xarray.xbase12.drain) v(xnetwork.xarray.xbase12.middle) base12_gate
+ v(xnetwork.xarray.xbase13.drain) v(xnetwork.xarray.xbase13.middle) base13_gate
+ v(xnetwork.xarray.xbase14.drain) v(xnetwork.xarray.xbase14.middle) base14_gate
+ v(xnetwork.xarray.xbase15.drain) v(xnetwork.xarray.xbase15.middle) base15_gate
+ v(xnetwork.xarray.xhalf.drain) v(xnetwork.xarray.xhalf.middle) half_gate
+ v(xnetwork.xarray.xleg0.drain) v(xnetwork.xarray.xleg0.middle) leg0_gate
+ v(xnetwork.xarray.xleg1.drain) v(xnetwork.xarray.xleg1.middle) leg1_gate
+ v(xnetwork.xarray.xleg2.drain) v(xnetwork.xarray.xleg2.middle) leg2_gate
+ v(xnetwork.xarray.xleg3.drain) v(xnetwork.xarray.xleg3.middle) leg3_gate
+ v(xnetwork.xarray.xleg4.drain) v(xnetwork.xarray.xleg4.middle) leg4_gate
+ v(xnetwork.xarray.xleg5.drain) v(xnetwork.xarray.xleg5.middle) leg5_gate
+ v(xnetwork.xarray.xleg6.drain) v(xnetwork.xarray.xleg6.middle) leg6_gate
+ v(xnetwork.xarray.xleg7.drain) v(xnetwork.xarray.xleg7.middle) leg7_gate
+ v(xnetwork.xarray.xleg8.drain) v(xnetwork.xarray.xleg8.middle) leg8_gate
+ v(xnetwork.xarray.xleg9.drain) v(xnetwork.xarray.xleg9.middle) leg9_gate
+ v(xnetwork.xarray.xleg10.drain) v(xnetwork.xarray.xleg10.middle) leg10_gate
+ v(xnetwork.xarray.xleg11.drain) v(xnetwork.xarray.xleg11.middle) leg11_gate
+ v(xnetwork.xarray.xleg12.drain) v(xnetwork.xarray.xleg12.middle) leg12_gate
+ v(xnetwork.xarray.xleg13.drain) v(xnetwork.xarray.xleg13.middle) leg13_gate
+ v(xnetwork.xarray.xleg14.drain) v(xnetwork.xarray.xleg14.middle) leg14_gate
+ v(xnetwork.xarray.xleg15.drain) v(xnetwork.xarray.xleg15.middle) leg15_gate
+ v(xnetwork.xarray.xleg16.drain) v(xnetwork.xarray.xleg16.middle) leg16_gate
+ v(xnetwork.xarray.xleg17.drain) v(xnetwork.xarray.xleg17.middle) leg17_gate
+ v(xnetwork.xarray.xleg18.drain) v(xnetwork.xarray.xleg18.middle) leg18_gate
+ v(xnetwork.xarray.xleg19.drain) v(xnetwork.xarray.xleg19.middle) leg19_gate
+ v(xnetwork.xarray.xleg20.drain) v(xnetwork.xarray.xleg20.middle) leg20_gate
+ v(xnetwork.xarray.xleg21.drain) v(xnetwork.xarray.xleg21.middle) leg21_gate
+ v(xnetwork.xarray.xleg22.drain) v(xnetwork.xarray.xleg22.middle) leg22_gate
+ v(xnetwork.xarray.xleg23.drain) v(xnetwork.xarray.xleg23.middle) leg23_gate
+ v(xnetwork.xarray.xleg24.drain) v(xnetwork.xarray.xleg24.middle) leg24_gate
+ v(xnetwork.xarray.xleg25.drain) v(xnetwork.xarray.xleg25.middle) leg25_gate
+ v(xnetwork.xarray.xleg26.drain) v(xnetwork.xarray.xleg26.middle) leg26_gate
+ v(xnetwork.xarray.xleg27.drain) v(xnetwork.xarray.xleg27.middle) leg27_gate
+ v(xnetwork.xarray.xleg28.drain) v(xnetwork.xarray.xleg28.middle) leg28_gate
+ v(xnetwork.xarray.xleg29.drain) v(xnetwork.xarray.xleg29.middle) leg29_gate
+ v(xnetwork.xarray.xbank0_0.drain) v(xnetwork.xarray.xbank0_0.middle) bank0_0_gate
+ v(xnetwork.xarray.xbank1_0.drain) v(xnetwork.xarray.xbank1_0.middle) bank1_0_gate
+ v(xnetwork.xarray.xbank1_1.drain) v(xnetwork.xarray.xbank1_1.middle) bank1_1_gate
+ v(xnetwork.xarray.xbank2_0.drain) v(xnetwork.xarray.xbank2_0.middle) bank2_0_gate
+ v(xnetwork.xarray.xbank2_1.drain) v(xnetwork.xarray.xbank2_1.middle) bank2_1_gate
+ v(xnetwork.xarray.xbank2_2.drain) v(xnetwork.xarray.xbank2_2.middle) bank2_2_gate
+ v(xnetwork.xarray.xbank2_3.drain) v(xnetwork.xarray.xbank2_3.middle) bank2_3_gate
+ v(xnetwork.xarray.xbank3_0.drain) v(xnetwork.xarray.xbank3_0.middle) bank3_0_gate
+ v(xnetwork.xarray.xbank3_1.drain) v(xnetwork.xarray.xbank3_1.middle) bank3_1_gate
+ v(xnetwork.xarray.xbank3_2.drain) v(xnetwork.xarray.xbank3_2.middle) bank3_2_gate
+ v(xnetwork.xarray.xbank3_3.drain) v(xnetwork.xarray.xbank3_3.middle) bank3_3_gate
+ v(xnetwork.xarray.xbank3_4.drain) v(xnetwork.xarray.xbank3_4.middle) bank3_4_gate
+ v(xnetwork.xarray.xbank3_5.drain) v(xnetwork.xarray.xbank3_5.middle) bank3_5_gate
+ v(xnetwork.xarray.xbank3_6.drain) v(xnetwork.xarray.xbank3_6.middle) bank3_6_gate
+ v(xnetwork.xarray.xbank3_7.drain) v(xnetwork.xarray.xbank3_7.middle) bank3_7_gate
+ v(xnetwork.xarray.xbank4_0.drain) v(xnetwork.xarray.xbank4_0.middle) bank4_0_gate
+ v(xnetwork.xarray.xbank4_1.drain) v(xnetwork.xarray.xbank4_1.middle) bank4_1_gate
+ v(xnetwork.xarray.xbank4_2.drain) v(xnetwork.xarray.xbank4_2.middle) bank4_2_gate
+ v(xnetwork.xarray.xbank4_3.drain) v(xnetwork.xarray.xbank4_3.middle) bank4_3_gate
+ v(xnetwork.xarray.xbank4_4.drain) v(xnetwork.xarray.xbank4_4.middle) bank4_4_gate
+ v(xnetwork.xarray.xbank4_5.drain) v(xnetwork.xarray.xbank4_5.middle) bank4_5_gate
+ v(xnetwork.xarray.xbank4_6.drain) v(xnetwork.xarray.xbank4_6.middle) bank4_6_gate
+ v(xnetwork.xarray.xbank4_7.drain) v(xnetwork.xarray.xbank4_7.middle) bank4_7_gate
+ v(xnetwork.xarray.xbank4_8.drain) v(xnetwork.xarray.xbank4_8.middle) bank4_8_gate
+ v(xnetwork.xarray.xbank4_9.drain) v(xnetwork.xarray.xbank4_9.middle) bank4_9_gate
+ v(xnetwork.xarray.xbank4_10.drain) v(xnetwork.xarray.xbank4_10.middle) bank4_10_gate
+ v(xnetwork.xarray.xbank4_11.drain) v(xnetwork.xarray.xbank4_11.middle) bank4_11_gate
+ v(xnetwork.xarray.xbank4_12.drain) v(xnetwork.xarray.xbank4_12.middle) bank4_12_gate
+ v(xnetwork.xarray.xbank4_13.drain) v(xnetwork.xarray.xbank4_13.middle) bank4_13_gate
+ v(xnetwork.xarray.xbank4_14.drain) v(xnetwork.xarray.xbank4_14.middle) bank4_14_gate
+ v(xnetwork.xarray.xbank4_15.drain) v(xnetwork.xarray.xbank4_15.middle) bank4_15_gate
+ v(xnetwork.xarray.xbank5_0.drain) v(xnetwork.xarray.xbank5_0.middle) bank5_0_gate
+ v(xnetwork.xarray.xbank5_1.drain) v(xnetwork.xarray.xbank5_1.middle) bank5_1_gate
+ v(xnetwork.xarray.xbank5_2.drain) v(xnetwork.xarray.xbank5_2.middle) bank5_2_gate
+ v(xnetwork.xarray.xbank5_3.drain) v(xnetwork.xarray.xbank5_3.middle) bank5_3_gate
+ v(xnetwork.xarray.xbank5_4.drain) v(xnetwork.xarray.xbank5_4.middle) bank5_4_gate
+ v(xnetwork.xarray.xbank5_5.drain) v(xnetwork.xarray.xbank5_5.middle) bank5_5_gate
+ v(xnetwork.xarray.xbank5_6.drain) v(xnetwork.xarray.xbank5_6.middle) bank5_6_gate
+ v(xnetwork.xarray.xbank5_7.drain) v(xnetwork.xarray.xbank5_7.middle) bank5_7_gate
+ v(xnetwork.xarray.xbank5_8.drain) v(xnetwork.xarray.xbank5_8.middle) bank5_8_gate
+ v(xnetwork.xarray.xbank5_9.drain) v(xnetwork.xarray.xbank5_9.middle) bank5_9_gate
+ v(xnetwork.xarray.xbank5_10.drain) v(xnetwork.xarray.xbank5_10.middle) bank5_10_gate
+ v(xnetwork.xarray.xbank5_11.drain) v(xnetwork.xarray.xbank5_11.middle) bank5_11_gate
+ v(xnetwork.xarray.xbank5_12.drain) v(xnetwork.xarray.xbank5_12.middle) bank5_12_gate
+ v(xnetwork.xarray.xbank5_13.drain) v(xnetwork.xarray.xbank5_13.middle) bank5_13_gate
+ v(xnetwork.xarray.xbank5_14.drain) v(xnetwork.xarray.xbank5_14.middle) bank5_14_gate
+ v(xnetwork.xarray.xbank5_15.drain) v(xnetwork.xarray.xbank5_15.middle) bank5_15_gate
+ v(xnetwork.xarray.xbank5_16.drain) v(xnetwork.xarray.xbank5_16.middle) bank5_16_gate
+ v(xnetwork.xarray.xbank5_17.drain) v(xnetwork.xarray.xbank5_17.middle) bank5_17_gate
+ v(xnetwork.xarray.xbank5_18.drain) v(xnetwork.xarray.xbank5_18.middle) bank5_18_gate
+ v(xnetwork.xarray.xbank5_19.drain) v(xnetwork.xarray.xbank5_19.middle) bank5_19_gate
+ v(xnetwork.xarray.xbank5_20.drain) v(xnetwork.xarray.xbank5_20.middle) bank5_20_gate
+ v(xnetwork.xarray.xbank5_21.drain) v(xnetwork.xarray.xbank5_21.middle) bank5_21_gate
+ v(xnetwork.xarray.xbank5_22.drain) v(xnetwork.xarray.xbank5_22.middle) bank5_22_gate
+ v(xnetwork.xarray.xbank5_23.drain) v(xnetwork.xarray.xbank5_23.middle) bank5_23_gate
+ v(xnetwork.xarray.xbank5_24.drain) v(xnetwork.xarray.xbank5_24.middle) bank5_24_gate
+ v(xnetwork.xarray.xbank5_25.drain) v(xnetwork.xarray.xbank5_25.middle) bank5_25_gate
+ v(xnetwork.xarray.xbank5_26.drain) v(xnetwork.xarray.xbank5_26.middle) bank5_26_gate
+ v(xnetwork.xarray.xbank5_27.drain) v(xnetwork.xarray.xbank5_27.middle) bank5_27_gate
+ v(xnetwork.xarray.xbank5_28.drain) v(xnetwork.xarray.xbank5_28.middle) bank5_28_gate
+ v(xnetwork.xarray.xbank5_29.drain) v(xnetwork.xarray.xbank5_29.middle) bank5_29_gate
+ v(xnetwork.xarray.xbank5_30.drain) v(xnetwork.xarray.xbank5_30.middle) bank5_30_gate
+ v(xnetwork.xarray.xbank5_31.drain) v(xnetwork.xarray.xbank5_31.middle) bank5_31_gate
+ v(xnetwork.xarray.xreplica_base0.drain) v(xnetwork.xarray.xreplica_base0.middle)
+ replica_base0_gate v(xnetwork.xarray.xreplica_base1.drain)
+ v(xnetwork.xarray.xreplica_base1.middle) replica_base1_gate v(xnetwork.xarray.xreplica_leg0.drain)
+ v(xnetwork.xarray.xreplica_leg0.middle) replica_leg0_gate v(xnetwork.xarray.xreplica_leg1.drain)
+ v(xnetwork.xarray.xreplica_leg1.middle) replica_leg1_gate v(xnetwork.xarray.xreplica_leg2.drain)
+ v(xnetwork.xarray.xreplica_leg2.middle) replica_leg2_gate v(xnetwork.xarray.xreplica_leg3.drain)
+ v(xnetwork.xarray.xreplica_leg3.middle) replica_leg3_gate v(xnetwork.xarray.xreplica_leg4.drain)
+ v(xnetwork.xarray.xreplica_leg4.middle) replica_leg4_gate v(xnetwork.xarray.xreplica_leg5.drain)
+ v(xnetwork.xarray.xreplica_leg5.middle) replica_leg5_gate v(xnetwork.xarray.xreplica_leg6.drain)
+ v(xnetwork.xarray.xreplica_leg6.middle) replica_leg6_gate v(xnetwork.xarray.xreplica_leg7.drain)
+ v(xnetwork.xarray.xreplica_leg7.middle) replica_leg7_gate v(xnetwork.xarray.xreplica_leg8.drain)
+ v(xnetwork.xarray.xreplica_leg8.middle) replica_leg8_gate v(xnetwork.xarray.xreplica_leg9.drain)
+ v(xnetwork.xarray.xreplica_leg9.middle) replica_leg9_gate v(xnetwork.xarray.xreplica_leg10.drain)
+ v(xnetwork.xarray.xreplica_leg10.middle) replica_leg10_gate
+ v(xnetwork.xarray.xreplica_leg11.drain) v(xnetwork.xarray.xreplica_leg11.middle)
+ replica_leg11_gate v(xnetwork.xarray.xreplica_leg12.drain)
+ v(xnetwork.xarray.xreplica_leg12.middle) replica_leg12_gate
+ v(xnetwork.xarray.xreplica_leg13.drain) v(xnetwork.xarray.xreplica_leg13.middle)
+ replica_leg13_gate v(xnetwork.xarray.xreplica_leg14.drain)
+ v(xnetwork.xarray.xreplica_leg14.middle) replica_leg14_gate v(xnetwork.xarray.xtrial0.drain)
+ v(xnetwork.xarray.xtrial0.middle) trial0_gate v(xnetwork.xarray.xtrial1.drain)
+ v(xnetwork.xarray.xtrial1.middle) trial1_gate v(xnetwork.xarray.xtrial2.drain)
+ v(xnetwork.xarray.xtrial2.middle) trial2_gate v(xnetwork.xarray.xtrial3_0.drain)
+ v(xnetwork.xarray.xtrial3_0.middle) trial3_0_gate v(xnetwork.xarray.xtrial4_0.drain)
+ v(xnetwork.xarray.xtrial4_0.middle) trial4_0_gate v(xnetwork.xarray.xtrial4_1.drain)
+ v(xnetwork.xarray.xtrial4_1.middle) trial4_1_gate v(xnetwork.xarray.xtrial5_0.drain)
+ v(xnetwork.xarray.xtrial5_0.middle) trial5_0_gate v(xnetwork.xarray.xtrial5_1.drain)
+ v(xnetwork.xarray.xtrial5_1.middle) trial5_1_gate v(xnetwork.xarray.xtrial5_2.drain)
+ v(xnetwork.xarray.xtrial5_2.middle) trial5_2_gate v(xnetwork.xarray.xtrial5_3.drain)
+ v(xnetwork.xarray.xtrial5_3.middle) trial5_3_gate
.endc
.end

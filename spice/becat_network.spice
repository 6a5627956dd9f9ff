.subckt becat_network pad zq base_in leg_in29 leg_in28 leg_in27 leg_in26 leg_in25 leg_in24 leg_in23 leg_in22 leg_in21 leg_in20 leg_in19 leg_in18 leg_in17 leg_in16 leg_in15 leg_in14 leg_in13 leg_in12 leg_in11 leg_in10 leg_in9 leg_in8 leg_in7 leg_in6 leg_in5 leg_in4 leg_in3 leg_in2 leg_in1 leg_in0
+ bank_in5 bank_in4 bank_in3 bank_in2 bank_in1 bank_in0 replica_in trial_in5 trial_in4 trial_in3 trial_in2 trial_in1 trial_in0 vdd vss

* gate drivers, one fixed cell; the base net's 194 gates take two
xdrive_base_0 base_in base vdd vss becat_driver
xdrive_base_1 base_in base vdd vss becat_driver
xdrive_leg0 leg_in0 leg0 vdd vss becat_driver
xdrive_leg1 leg_in1 leg1 vdd vss becat_driver
xdrive_leg2 leg_in2 leg2 vdd vss becat_driver
xdrive_leg3 leg_in3 leg3 vdd vss becat_driver
xdrive_leg4 leg_in4 leg4 vdd vss becat_driver
xdrive_leg5 leg_in5 leg5 vdd vss becat_driver
xdrive_leg6 leg_in6 leg6 vdd vss becat_driver
xdrive_leg7 leg_in7 leg7 vdd vss becat_driver
xdrive_leg8 leg_in8 leg8 vdd vss becat_driver
xdrive_leg9 leg_in9 leg9 vdd vss becat_driver
xdrive_leg10 leg_in10 leg10 vdd vss becat_driver
xdrive_leg11 leg_in11 leg11 vdd vss becat_driver
xdrive_leg12 leg_in12 leg12 vdd vss becat_driver
xdrive_leg13 leg_in13 leg13 vdd vss becat_driver
xdrive_leg14 leg_in14 leg14 vdd vss becat_driver
xdrive_leg15 leg_in15 leg15 vdd vss becat_driver
xdrive_leg16 leg_in16 leg16 vdd vss becat_driver
xdrive_leg17 leg_in17 leg17 vdd vss becat_driver
xdrive_leg18 leg_in18 leg18 vdd vss becat_driver
xdrive_leg19 leg_in19 leg19 vdd vss becat_driver
xdrive_leg20 leg_in20 leg20 vdd vss becat_driver
xdrive_leg21 leg_in21 leg21 vdd vss becat_driver
xdrive_leg22 leg_in22 leg22 vdd vss becat_driver
xdrive_leg23 leg_in23 leg23 vdd vss becat_driver
xdrive_leg24 leg_in24 leg24 vdd vss becat_driver
xdrive_leg25 leg_in25 leg25 vdd vss becat_driver
xdrive_leg26 leg_in26 leg26 vdd vss becat_driver
xdrive_leg27 leg_in27 leg27 vdd vss becat_driver
xdrive_leg28 leg_in28 leg28 vdd vss becat_driver
xdrive_leg29 leg_in29 leg29 vdd vss becat_driver
xdrive_bank0 bank_in0 bank0 vdd vss becat_driver
xdrive_bank1 bank_in1 bank1 vdd vss becat_driver
xdrive_bank2 bank_in2 bank2 vdd vss becat_driver
xdrive_bank3 bank_in3 bank3 vdd vss becat_driver
xdrive_bank4 bank_in4 bank4 vdd vss becat_driver
xdrive_bank5 bank_in5 bank5 vdd vss becat_driver
xdrive_replica replica_in replica vdd vss becat_driver
xdrive_trial0 trial_in0 trial0 vdd vss becat_driver
xdrive_trial1 trial_in1 trial1 vdd vss becat_driver
xdrive_trial2 trial_in2 trial2 vdd vss becat_driver
xdrive_trial3 trial_in3 trial3 vdd vss becat_driver
xdrive_trial4 trial_in4 trial4 vdd vss becat_driver
xdrive_trial5 trial_in5 trial5 vdd vss becat_driver

* bus resistance of the drawn array; the replica's vss joins vss here
xwiring pad pad_array zq zq_array vss vss_array vss_replica_array becat_array_wiring
xarray pad_array zq_array base leg29 leg28 leg27 leg26 leg25 leg24 leg23 leg22 leg21 leg20 leg19 leg18 leg17 leg16 leg15 leg14 leg13 leg12 leg11 leg10 leg9 leg8 leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0
+ bank5 bank4 bank3 bank2 bank1 bank0 replica trial5 trial4 trial3 trial2 trial1 trial0 vdd vss_array vss_replica_array becat_array

* wire load estimates, about 100 um of metal 1 on each gate net
cwire_base base vss 15f
cwire_leg0 leg0 vss 15f
cwire_leg1 leg1 vss 15f
cwire_leg2 leg2 vss 15f
cwire_leg3 leg3 vss 15f
cwire_leg4 leg4 vss 15f
cwire_leg5 leg5 vss 15f
cwire_leg6 leg6 vss 15f
cwire_leg7 leg7 vss 15f
cwire_leg8 leg8 vss 15f
cwire_leg9 leg9 vss 15f
cwire_leg10 leg10 vss 15f
cwire_leg11 leg11 vss 15f
cwire_leg12 leg12 vss 15f
cwire_leg13 leg13 vss 15f
cwire_leg14 leg14 vss 15f
cwire_leg15 leg15 vss 15f
cwire_leg16 leg16 vss 15f
cwire_leg17 leg17 vss 15f
cwire_leg18 leg18 vss 15f
cwire_leg19 leg19 vss 15f
cwire_leg20 leg20 vss 15f
cwire_leg21 leg21 vss 15f
cwire_leg22 leg22 vss 15f
cwire_leg23 leg23 vss 15f
cwire_leg24 leg24 vss 15f
cwire_leg25 leg25 vss 15f
cwire_leg26 leg26 vss 15f
cwire_leg27 leg27 vss 15f
cwire_leg28 leg28 vss 15f
cwire_leg29 leg29 vss 15f
cwire_bank0 bank0 vss 15f
cwire_bank1 bank1 vss 15f
cwire_bank2 bank2 vss 15f
cwire_bank3 bank3 vss 15f
cwire_bank4 bank4 vss 15f
cwire_bank5 bank5 vss 15f
cwire_replica replica vss 15f
cwire_trial0 trial0 vss 15f
cwire_trial1 trial1 vss 15f
cwire_trial2 trial2 vss 15f
cwire_trial3 trial3 vss 15f
cwire_trial4 trial4 vss 15f
cwire_trial5 trial5 vss 15f

.ends

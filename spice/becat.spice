.subckt becat pad zq vdd vss clk pd recal setting4 setting3 setting2 setting1 setting0 ready code5 code4 code3 code2 code1 code0 range_error

* logic: the co-simulated RTL or its kit-cell netlist, chosen by the bench
xctrl vdd vss clk pd recal setting4 setting3 setting2 setting1 setting0 decision ready code5 code4 code3 code2 code1 code0 range_error
+ leg_in29 leg_in28 leg_in27 leg_in26 leg_in25 leg_in24 leg_in23 leg_in22 leg_in21 leg_in20 leg_in19 leg_in18 leg_in17 leg_in16 leg_in15 leg_in14 leg_in13 leg_in12 leg_in11 leg_in10 leg_in9 leg_in8 leg_in7 leg_in6 leg_in5 leg_in4 leg_in3 leg_in2 leg_in1 leg_in0
+ bank_in5 bank_in4 bank_in3 bank_in2 bank_in1 bank_in0 trial_in5 trial_in4 trial_in3 trial_in2 trial_in1 trial_in0 replica_in reference_on compare becat_ctrl

xnetwork pad zq ready leg_in29 leg_in28 leg_in27 leg_in26 leg_in25 leg_in24 leg_in23 leg_in22 leg_in21 leg_in20 leg_in19 leg_in18 leg_in17 leg_in16 leg_in15 leg_in14 leg_in13 leg_in12 leg_in11 leg_in10 leg_in9 leg_in8 leg_in7 leg_in6 leg_in5 leg_in4 leg_in3 leg_in2 leg_in1 leg_in0
+ bank_in5 bank_in4 bank_in3 bank_in2 bank_in1 bank_in0 replica_in trial_in5 trial_in4 trial_in3 trial_in2 trial_in1 trial_in0 vdd vss becat_network
xreference reference_on tap vdd vss becat_reference
xcomparator zq tap compare decision vdd vss becat_comparator

* wire load estimates
cwire_tap tap vss 15f
cwire_decision decision vss 15f
cwire_compare compare vss 15f
cwire_reference_on reference_on vss 15f

.ends

.subckt becat_array pad zq base leg29 leg28 leg27 leg26 leg25 leg24 leg23 leg22 leg21 leg20 leg19 leg18 leg17 leg16 leg15 leg14 leg13 leg12 leg11 leg10 leg9 leg8 leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0
+ bank5 bank4 bank3 bank2 bank1 bank0 replica trial5 trial4 trial3 trial2 trial1 trial0 vdd vss vss_replica

* segment lengths fitted at tt, pad at 0.9 V, 2 um switch fingers,
* switch share 4.1 to 5.8% at tt; no segment under 50 um, so contact heads
* stay a small and equal share in main network and replica
.param base_length = 72.780
* base unit 1909.5 ohm, poly 2 um
.param bank_length = 51.020
.param bank_width = 2.5
* bank unit 1065.7 ohm, 4 LSB; LSB 1.36 times the 2 um bank's, whose 2 um
* unit would fall to 41 um, so both banks take 2.5 um poly
.param half_length = 81.190
* half-LSB element 8525 ohm, 4 segments
.param replica_leg_length = 133.483
* replica leg element 6933 ohm, 2 segments
* leg n: (65-n)(64-n) ohm; leg 29 as two elements of 2520 ohm
.param leg0_length = 160.180
.param leg1_length = 155.013
.param leg2_length = 149.927
.param leg3_length = 144.921
.param leg4_length = 141.287
.param leg5_length = 136.443
.param leg6_length = 131.680
.param leg7_length = 126.998
.param leg8_length = 123.317
.param leg9_length = 118.797
.param leg10_length = 114.357
.param leg11_length = 109.997
.param leg12_length = 106.409
.param leg13_length = 102.212
.param leg14_length = 98.094
.param leg15_length = 94.057
.param leg16_length = 90.639
.param leg17_length = 86.764
.param leg18_length = 83.400
.param leg19_length = 79.686
.param leg20_length = 76.405
.param leg21_length = 72.853
.param leg22_length = 69.675
.param leg23_length = 66.284
.param leg24_length = 63.222
.param leg25_length = 59.993
.param leg26_length = 57.057
.param leg27_length = 54.174
.param leg28_length = 51.348
.param leg29_length = 97.420

* base: 16 units, 8.379 mS, 2329 um2 of poly; fingers cut with the
* conductance to keep the switch share
xbase0 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase1 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase2 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase3 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase4 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase5 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase6 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase7 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase8 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase9 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase10 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase11 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase12 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase13 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase14 pad base vdd vss vss becat_leg length={base_length} fingers=9
xbase15 pad base vdd vss vss becat_leg length={base_length} fingers=9

* half-LSB element: 0.1173 mS, 650 um2, on with the base
xhalf_segment0 pad half_1 sky130_fd_pr__res_generic_po w=2 l={half_length}
xhalf_segment1 half_1 half_2 sky130_fd_pr__res_generic_po w=2 l={half_length}
xhalf_segment2 half_2 half_3 sky130_fd_pr__res_generic_po w=2 l={half_length}
xhalf half_3 base vdd vss vss becat_leg length={half_length} fingers=2

* thermometer legs: 0.24 to 0.79 mS each, legs 0 to 14 4.62 mS,
* 6240 um2 in all
xleg0 pad leg0 vdd vss vss becat_leg length={leg0_length} fingers=5
xleg1 pad leg1 vdd vss vss becat_leg length={leg1_length} fingers=5
xleg2 pad leg2 vdd vss vss becat_leg length={leg2_length} fingers=5
xleg3 pad leg3 vdd vss vss becat_leg length={leg3_length} fingers=5
xleg4 pad leg4 vdd vss vss becat_leg length={leg4_length} fingers=6
xleg5 pad leg5 vdd vss vss becat_leg length={leg5_length} fingers=6
xleg6 pad leg6 vdd vss vss becat_leg length={leg6_length} fingers=6
xleg7 pad leg7 vdd vss vss becat_leg length={leg7_length} fingers=6
xleg8 pad leg8 vdd vss vss becat_leg length={leg8_length} fingers=7
xleg9 pad leg9 vdd vss vss becat_leg length={leg9_length} fingers=7
xleg10 pad leg10 vdd vss vss becat_leg length={leg10_length} fingers=7
xleg11 pad leg11 vdd vss vss becat_leg length={leg11_length} fingers=7
xleg12 pad leg12 vdd vss vss becat_leg length={leg12_length} fingers=8
xleg13 pad leg13 vdd vss vss becat_leg length={leg13_length} fingers=8
xleg14 pad leg14 vdd vss vss becat_leg length={leg14_length} fingers=8
xleg15 pad leg15 vdd vss vss becat_leg length={leg15_length} fingers=8
xleg16 pad leg16 vdd vss vss becat_leg length={leg16_length} fingers=9
xleg17 pad leg17 vdd vss vss becat_leg length={leg17_length} fingers=9
xleg18 pad leg18 vdd vss vss becat_leg length={leg18_length} fingers=10
xleg19 pad leg19 vdd vss vss becat_leg length={leg19_length} fingers=10
xleg20 pad leg20 vdd vss vss becat_leg length={leg20_length} fingers=11
xleg21 pad leg21 vdd vss vss becat_leg length={leg21_length} fingers=11
xleg22 pad leg22 vdd vss vss becat_leg length={leg22_length} fingers=12
xleg23 pad leg23 vdd vss vss becat_leg length={leg23_length} fingers=12
xleg24 pad leg24 vdd vss vss becat_leg length={leg24_length} fingers=13
xleg25 pad leg25 vdd vss vss becat_leg length={leg25_length} fingers=13
xleg26 pad leg26 vdd vss vss becat_leg length={leg26_length} fingers=14
xleg27 pad leg27 vdd vss vss becat_leg length={leg27_length} fingers=15
xleg28 pad leg28 vdd vss vss becat_leg length={leg28_length} fingers=16
* leg 29 split in two, so no segment is under 50 um
xleg29_0 pad leg29 vdd vss vss becat_leg length={leg29_length} fingers=9
xleg29_1 pad leg29 vdd vss vss becat_leg length={leg29_length} fingers=9

* main bank: LSB 0.2346 mS, 14.78 mS full scale, 2679 um2
xbank5_0 pad bank5 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank5_1 pad bank5 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank5_2 pad bank5 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank5_3 pad bank5 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank5_4 pad bank5 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank5_5 pad bank5 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank5_6 pad bank5 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank5_7 pad bank5 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank4_0 pad bank4 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank4_1 pad bank4 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank4_2 pad bank4 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank4_3 pad bank4 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank3_0 pad bank3 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank3_1 pad bank3 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
xbank2_0 pad bank2 vdd vss vss becat_leg length={bank_length} fingers=16 width={bank_width}
* bits 1 and 0 as bank units in series, fingers cut in proportion
xbank1_0_segment0 pad bank1_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xbank1_0 bank1_1 bank1 vdd vss vss becat_leg length={bank_length} fingers=8 width={bank_width}
xbank0_0_segment0 pad bank0_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xbank0_0_segment1 bank0_1 bank0_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xbank0_0_segment2 bank0_2 bank0_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xbank0_0 bank0_3 bank0 vdd vss vss becat_leg length={bank_length} fingers=4 width={bank_width}

* replica of the 50 ohm setting at 8x impedance, sources on vss_replica
* replica base: 18 base units as 6 strings of 3, 1.047 mS, 2620 um2
xreplica_base0_segment0 zq replica_base0_1 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base0_segment1 replica_base0_1 replica_base0_2 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base0 replica_base0_2 replica vdd vss_replica vss becat_leg length={base_length} fingers=3
xreplica_base1_segment0 zq replica_base1_1 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base1_segment1 replica_base1_1 replica_base1_2 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base1 replica_base1_2 replica vdd vss_replica vss becat_leg length={base_length} fingers=3
xreplica_base2_segment0 zq replica_base2_1 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base2_segment1 replica_base2_1 replica_base2_2 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base2 replica_base2_2 replica vdd vss_replica vss becat_leg length={base_length} fingers=3
xreplica_base3_segment0 zq replica_base3_1 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base3_segment1 replica_base3_1 replica_base3_2 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base3 replica_base3_2 replica vdd vss_replica vss becat_leg length={base_length} fingers=3
xreplica_base4_segment0 zq replica_base4_1 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base4_segment1 replica_base4_1 replica_base4_2 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base4 replica_base4_2 replica vdd vss_replica vss becat_leg length={base_length} fingers=3
xreplica_base5_segment0 zq replica_base5_1 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base5_segment1 replica_base5_1 replica_base5_2 sky130_fd_pr__res_generic_po w=2 l={base_length}
xreplica_base5 replica_base5_2 replica vdd vss_replica vss becat_leg length={base_length} fingers=3

* replica legs: legs 0 to 14 over 8 as 4 equal elements, 0.577 mS,
* 2136 um2
xreplica_leg0_segment0 zq replica_leg0_1 sky130_fd_pr__res_generic_po w=2 l={replica_leg_length}
xreplica_leg0 replica_leg0_1 replica vdd vss_replica vss becat_leg length={replica_leg_length} fingers=3
xreplica_leg1_segment0 zq replica_leg1_1 sky130_fd_pr__res_generic_po w=2 l={replica_leg_length}
xreplica_leg1 replica_leg1_1 replica vdd vss_replica vss becat_leg length={replica_leg_length} fingers=3
xreplica_leg2_segment0 zq replica_leg2_1 sky130_fd_pr__res_generic_po w=2 l={replica_leg_length}
xreplica_leg2 replica_leg2_1 replica vdd vss_replica vss becat_leg length={replica_leg_length} fingers=3
xreplica_leg3_segment0 zq replica_leg3_1 sky130_fd_pr__res_generic_po w=2 l={replica_leg_length}
xreplica_leg3 replica_leg3_1 replica vdd vss_replica vss becat_leg length={replica_leg_length} fingers=3

* replica bank: main bank over 8, 1.848 mS, 10714 um2; one LSB
* string is 4 bank units behind 4 fingers
xtrial5_0_segment0 zq trial5_0_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_0_segment1 trial5_0_1 trial5_0_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_0_segment2 trial5_0_2 trial5_0_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_0 trial5_0_3 trial5 vdd vss_replica vss becat_leg length={bank_length} fingers=4 width={bank_width}
xtrial5_1_segment0 zq trial5_1_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_1_segment1 trial5_1_1 trial5_1_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_1_segment2 trial5_1_2 trial5_1_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_1 trial5_1_3 trial5 vdd vss_replica vss becat_leg length={bank_length} fingers=4 width={bank_width}
xtrial5_2_segment0 zq trial5_2_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_2_segment1 trial5_2_1 trial5_2_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_2_segment2 trial5_2_2 trial5_2_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_2 trial5_2_3 trial5 vdd vss_replica vss becat_leg length={bank_length} fingers=4 width={bank_width}
xtrial5_3_segment0 zq trial5_3_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_3_segment1 trial5_3_1 trial5_3_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_3_segment2 trial5_3_2 trial5_3_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial5_3 trial5_3_3 trial5 vdd vss_replica vss becat_leg length={bank_length} fingers=4 width={bank_width}
xtrial4_0_segment0 zq trial4_0_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial4_0_segment1 trial4_0_1 trial4_0_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial4_0_segment2 trial4_0_2 trial4_0_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial4_0 trial4_0_3 trial4 vdd vss_replica vss becat_leg length={bank_length} fingers=4 width={bank_width}
xtrial4_1_segment0 zq trial4_1_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial4_1_segment1 trial4_1_1 trial4_1_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial4_1_segment2 trial4_1_2 trial4_1_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial4_1 trial4_1_3 trial4 vdd vss_replica vss becat_leg length={bank_length} fingers=4 width={bank_width}
xtrial3_0_segment0 zq trial3_0_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial3_0_segment1 trial3_0_1 trial3_0_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial3_0_segment2 trial3_0_2 trial3_0_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial3_0 trial3_0_3 trial3 vdd vss_replica vss becat_leg length={bank_length} fingers=4 width={bank_width}
* bits 2 to 0: one chain behind one stack, since a stack at the top of a
* series chain loses its overdrive; bit 0's 1 finger is the fewest whole one
xtrial2_0_segment0 zq trial2_0_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial2_0_segment1 trial2_0_1 trial2_0_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial2_0_segment2 trial2_0_2 trial2_0_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial2_0_segment3 trial2_0_3 trial2_0_4 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial2_0_segment4 trial2_0_4 trial2_0_5 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial2_0_segment5 trial2_0_5 trial2_0_6 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial2_0_segment6 trial2_0_6 trial2_0_7 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial2_0 trial2_0_7 trial2 vdd vss_replica vss becat_leg length={bank_length} fingers=2 width={bank_width}
xtrial1_0_segment0 zq trial1_0_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment1 trial1_0_1 trial1_0_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment2 trial1_0_2 trial1_0_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment3 trial1_0_3 trial1_0_4 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment4 trial1_0_4 trial1_0_5 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment5 trial1_0_5 trial1_0_6 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment6 trial1_0_6 trial1_0_7 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment7 trial1_0_7 trial1_0_8 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment8 trial1_0_8 trial1_0_9 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment9 trial1_0_9 trial1_0_10 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment10 trial1_0_10 trial1_0_11 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment11 trial1_0_11 trial1_0_12 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment12 trial1_0_12 trial1_0_13 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment13 trial1_0_13 trial1_0_14 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0_segment14 trial1_0_14 trial1_0_15 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial1_0 trial1_0_15 trial1 vdd vss_replica vss becat_leg length={bank_length} fingers=1 width={bank_width}
xtrial0_0_segment0 zq trial0_0_1 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment1 trial0_0_1 trial0_0_2 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment2 trial0_0_2 trial0_0_3 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment3 trial0_0_3 trial0_0_4 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment4 trial0_0_4 trial0_0_5 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment5 trial0_0_5 trial0_0_6 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment6 trial0_0_6 trial0_0_7 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment7 trial0_0_7 trial0_0_8 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment8 trial0_0_8 trial0_0_9 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment9 trial0_0_9 trial0_0_10 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment10 trial0_0_10 trial0_0_11 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment11 trial0_0_11 trial0_0_12 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment12 trial0_0_12 trial0_0_13 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment13 trial0_0_13 trial0_0_14 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment14 trial0_0_14 trial0_0_15 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment15 trial0_0_15 trial0_0_16 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment16 trial0_0_16 trial0_0_17 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment17 trial0_0_17 trial0_0_18 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment18 trial0_0_18 trial0_0_19 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment19 trial0_0_19 trial0_0_20 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment20 trial0_0_20 trial0_0_21 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment21 trial0_0_21 trial0_0_22 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment22 trial0_0_22 trial0_0_23 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment23 trial0_0_23 trial0_0_24 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment24 trial0_0_24 trial0_0_25 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment25 trial0_0_25 trial0_0_26 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment26 trial0_0_26 trial0_0_27 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment27 trial0_0_27 trial0_0_28 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment28 trial0_0_28 trial0_0_29 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment29 trial0_0_29 trial0_0_30 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0_segment30 trial0_0_30 trial0_0_31 sky130_fd_pr__res_generic_po w={bank_width} l={bank_length}
xtrial0_0 trial0_0_31 trial0 vdd vss_replica vss becat_leg length={bank_length} fingers=1 width={bank_width}

.ends

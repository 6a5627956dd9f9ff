.subckt becat_array pad zq base leg29 leg28 leg27 leg26 leg25 leg24 leg23 leg22 leg21 leg20 leg19 leg18 leg17 leg16 leg15 leg14 leg13 leg12 leg11 leg10 leg9 leg8 leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0
+ bank5 bank4 bank3 bank2 bank1 bank0 replica trial5 trial4 trial3 trial2 trial1 trial0 vdd vss

* lengths fitted at tt with the pad at 0.9 V; poly W = 2 um, switches in
* 0.42 um fingers, switch share 5.6% (bank) to 8.6% (leg 0)
.param base_length = 54.206
.param bank_length = 242.608

* base leg: 16 units of 1446 ohm, 11.07 mS, 1740 um2 of poly
xbase0 pad base vdd vss becat_leg length={base_length} fingers=56
xbase1 pad base vdd vss becat_leg length={base_length} fingers=56
xbase2 pad base vdd vss becat_leg length={base_length} fingers=56
xbase3 pad base vdd vss becat_leg length={base_length} fingers=56
xbase4 pad base vdd vss becat_leg length={base_length} fingers=56
xbase5 pad base vdd vss becat_leg length={base_length} fingers=56
xbase6 pad base vdd vss becat_leg length={base_length} fingers=56
xbase7 pad base vdd vss becat_leg length={base_length} fingers=56
xbase8 pad base vdd vss becat_leg length={base_length} fingers=56
xbase9 pad base vdd vss becat_leg length={base_length} fingers=56
xbase10 pad base vdd vss becat_leg length={base_length} fingers=56
xbase11 pad base vdd vss becat_leg length={base_length} fingers=56
xbase12 pad base vdd vss becat_leg length={base_length} fingers=56
xbase13 pad base vdd vss becat_leg length={base_length} fingers=56
xbase14 pad base vdd vss becat_leg length={base_length} fingers=56
xbase15 pad base vdd vss becat_leg length={base_length} fingers=56

* half-LSB element, on with the base leg
xhalf pad base vdd vss becat_leg length={2*bank_length} fingers=8

* thermometer legs, R = (65-n)(64-n)
xleg0 pad leg0 vdd vss becat_leg length=153.334 fingers=16
xleg1 pad leg1 vdd vss becat_leg length=148.156 fingers=16
xleg2 pad leg2 vdd vss becat_leg length=143.058 fingers=16
xleg3 pad leg3 vdd vss becat_leg length=142.988 fingers=24
xleg4 pad leg4 vdd vss becat_leg length=138.061 fingers=24
xleg5 pad leg5 vdd vss becat_leg length=133.213 fingers=24
xleg6 pad leg6 vdd vss becat_leg length=128.445 fingers=24
xleg7 pad leg7 vdd vss becat_leg length=123.758 fingers=24
xleg8 pad leg8 vdd vss becat_leg length=119.150 fingers=24
xleg9 pad leg9 vdd vss becat_leg length=114.623 fingers=24
xleg10 pad leg10 vdd vss becat_leg length=110.176 fingers=24
xleg11 pad leg11 vdd vss becat_leg length=105.809 fingers=24
xleg12 pad leg12 vdd vss becat_leg length=101.522 fingers=24
xleg13 pad leg13 vdd vss becat_leg length=99.788 fingers=32
xleg14 pad leg14 vdd vss becat_leg length=95.667 fingers=32
xleg15 pad leg15 vdd vss becat_leg length=91.388 fingers=31
xleg16 pad leg16 vdd vss becat_leg length=87.665 fingers=32
xleg17 pad leg17 vdd vss becat_leg length=84.220 fingers=34
xleg18 pad leg18 vdd vss becat_leg length=80.620 fingers=35
xleg19 pad leg19 vdd vss becat_leg length=77.267 fingers=37
xleg20 pad leg20 vdd vss becat_leg length=73.798 fingers=38
xleg21 pad leg21 vdd vss becat_leg length=70.553 fingers=40
xleg22 pad leg22 vdd vss becat_leg length=67.358 fingers=42
xleg23 pad leg23 vdd vss becat_leg length=64.219 fingers=44
xleg24 pad leg24 vdd vss becat_leg length=61.139 fingers=46
xleg25 pad leg25 vdd vss becat_leg length=58.221 fingers=49
xleg26 pad leg26 vdd vss becat_leg length=55.258 fingers=51
xleg27 pad leg27 vdd vss becat_leg length=52.444 fingers=54
xleg28 pad leg28 vdd vss becat_leg length=49.684 fingers=57
xleg29 pad leg29 vdd vss becat_leg length=46.981 fingers=60

* main bank: 63 units of one LSB (0.157 mS)
xbank0_0 pad bank0 vdd vss becat_leg length={bank_length} fingers=16
xbank1_0 pad bank1 vdd vss becat_leg length={bank_length} fingers=16
xbank1_1 pad bank1 vdd vss becat_leg length={bank_length} fingers=16
xbank2_0 pad bank2 vdd vss becat_leg length={bank_length} fingers=16
xbank2_1 pad bank2 vdd vss becat_leg length={bank_length} fingers=16
xbank2_2 pad bank2 vdd vss becat_leg length={bank_length} fingers=16
xbank2_3 pad bank2 vdd vss becat_leg length={bank_length} fingers=16
xbank3_0 pad bank3 vdd vss becat_leg length={bank_length} fingers=16
xbank3_1 pad bank3 vdd vss becat_leg length={bank_length} fingers=16
xbank3_2 pad bank3 vdd vss becat_leg length={bank_length} fingers=16
xbank3_3 pad bank3 vdd vss becat_leg length={bank_length} fingers=16
xbank3_4 pad bank3 vdd vss becat_leg length={bank_length} fingers=16
xbank3_5 pad bank3 vdd vss becat_leg length={bank_length} fingers=16
xbank3_6 pad bank3 vdd vss becat_leg length={bank_length} fingers=16
xbank3_7 pad bank3 vdd vss becat_leg length={bank_length} fingers=16
xbank4_0 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_1 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_2 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_3 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_4 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_5 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_6 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_7 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_8 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_9 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_10 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_11 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_12 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_13 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_14 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank4_15 pad bank4 vdd vss becat_leg length={bank_length} fingers=16
xbank5_0 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_1 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_2 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_3 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_4 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_5 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_6 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_7 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_8 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_9 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_10 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_11 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_12 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_13 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_14 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_15 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_16 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_17 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_18 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_19 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_20 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_21 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_22 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_23 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_24 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_25 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_26 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_27 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_28 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_29 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_30 pad bank5 vdd vss becat_leg length={bank_length} fingers=16
xbank5_31 pad bank5 vdd vss becat_leg length={bank_length} fingers=16

* replica of the 50 ohm setting at 8x impedance
xreplica_base0 zq replica vdd vss becat_leg length={base_length} fingers=56
xreplica_base1 zq replica vdd vss becat_leg length={base_length} fingers=56
xreplica_leg0 zq replica vdd vss becat_leg length={8*153.334} fingers=2
xreplica_leg1 zq replica vdd vss becat_leg length={8*148.156} fingers=2
xreplica_leg2 zq replica vdd vss becat_leg length={8*143.058} fingers=2
xreplica_leg3 zq replica vdd vss becat_leg length={8*142.988} fingers=3
xreplica_leg4 zq replica vdd vss becat_leg length={8*138.061} fingers=3
xreplica_leg5 zq replica vdd vss becat_leg length={8*133.213} fingers=3
xreplica_leg6 zq replica vdd vss becat_leg length={8*128.445} fingers=3
xreplica_leg7 zq replica vdd vss becat_leg length={8*123.758} fingers=3
xreplica_leg8 zq replica vdd vss becat_leg length={8*119.150} fingers=3
xreplica_leg9 zq replica vdd vss becat_leg length={8*114.623} fingers=3
xreplica_leg10 zq replica vdd vss becat_leg length={8*110.176} fingers=3
xreplica_leg11 zq replica vdd vss becat_leg length={8*105.809} fingers=3
xreplica_leg12 zq replica vdd vss becat_leg length={8*101.522} fingers=3
xreplica_leg13 zq replica vdd vss becat_leg length={8*99.788} fingers=4
xreplica_leg14 zq replica vdd vss becat_leg length={8*95.667} fingers=4

* replica bank: bits 0 to 2 as series units behind one stack
xtrial0 zq trial0 vdd vss becat_leg length={8*bank_length} fingers=2
xtrial1 zq trial1 vdd vss becat_leg length={4*bank_length} fingers=4
xtrial2 zq trial2 vdd vss becat_leg length={2*bank_length} fingers=8
xtrial3_0 zq trial3 vdd vss becat_leg length={bank_length} fingers=16
xtrial4_0 zq trial4 vdd vss becat_leg length={bank_length} fingers=16
xtrial4_1 zq trial4 vdd vss becat_leg length={bank_length} fingers=16
xtrial5_0 zq trial5 vdd vss becat_leg length={bank_length} fingers=16
xtrial5_1 zq trial5 vdd vss becat_leg length={bank_length} fingers=16
xtrial5_2 zq trial5 vdd vss becat_leg length={bank_length} fingers=16
xtrial5_3 zq trial5 vdd vss becat_leg length={bank_length} fingers=16

* wire and poly-to-substrate load estimates, half of each network's poly
* (about 0.1 fF/um2) lumped at its top node; removed once the array is drawn
cwire_pad pad vss 2p
cwire_zq zq vss 2p

.ends

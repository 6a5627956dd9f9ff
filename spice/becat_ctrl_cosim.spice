.subckt becat_ctrl vdd vss clk pd recal setting4 setting3 setting2 setting1 setting0 decision
+ ready code5 code4 code3 code2 code1 code0 range_error leg29 leg28 leg27 leg26 leg25 leg24 leg23
+ leg22 leg21 leg20 leg19 leg18 leg17 leg16 leg15 leg14 leg13 leg12 leg11 leg10 leg9
+ leg8 leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 bank5 bank4 bank3 bank2 bank1 bank0
+ trial5 trial4 trial3 trial2 trial1 trial0 replica_on reference_on compare

* input buffers
* kit cells powered from the macro's supply, so the bench sees a real gate load
xinput_clk clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_1
xinput_pd pd vss vss vdd vdd pd_buffered sky130_fd_sc_hd__buf_1
xinput_recal recal vss vss vdd vdd recal_buffered sky130_fd_sc_hd__buf_1
xinput_setting4 setting4 vss vss vdd vdd setting4_buffered sky130_fd_sc_hd__buf_1
xinput_setting3 setting3 vss vss vdd vdd setting3_buffered sky130_fd_sc_hd__buf_1
xinput_setting2 setting2 vss vss vdd vdd setting2_buffered sky130_fd_sc_hd__buf_1
xinput_setting1 setting1 vss vss vdd vdd setting1_buffered sky130_fd_sc_hd__buf_1
xinput_setting0 setting0 vss vss vdd vdd setting0_buffered sky130_fd_sc_hd__buf_1
xinput_decision decision vss vss vdd vdd decision_buffered sky130_fd_sc_hd__buf_1

* input bridges
* A single threshold: an adc_bridge with in_low below in_high reports an unknown
* state on every edge, which icarus takes as x, and 0-x-1 counts as two rising edges.
ainput [ clk_buffered pd_buffered recal_buffered setting4_buffered setting3_buffered setting2_buffered
+ setting1_buffered setting0_buffered decision_buffered ]
+ [ clk_digital pd_digital recal_digital setting4_digital setting3_digital setting2_digital
+ setting1_digital setting0_digital decision_digital ] becat_ctrl_input
.model becat_ctrl_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* logic, model card from the deck
alogic [ clk_digital pd_digital recal_digital setting4_digital setting3_digital setting2_digital
+ setting1_digital setting0_digital decision_digital ]
+ [ leg29_digital leg28_digital leg27_digital leg26_digital leg25_digital leg24_digital
+ leg23_digital leg22_digital leg21_digital leg20_digital leg19_digital leg18_digital
+ leg17_digital leg16_digital leg15_digital leg14_digital leg13_digital leg12_digital
+ leg11_digital leg10_digital leg9_digital leg8_digital leg7_digital leg6_digital
+ leg5_digital leg4_digital leg3_digital leg2_digital leg1_digital leg0_digital
+ ready_digital code5_digital code4_digital code3_digital code2_digital code1_digital
+ code0_digital range_error_digital bank5_digital bank4_digital bank3_digital bank2_digital bank1_digital
+ bank0_digital trial5_digital trial4_digital trial3_digital trial2_digital
+ trial1_digital trial0_digital replica_on_digital reference_on_digital compare_digital ] becat_ctrl_logic

* output bridges
aoutput [ leg29_digital leg28_digital leg27_digital leg26_digital leg25_digital
+ leg24_digital leg23_digital leg22_digital leg21_digital leg20_digital leg19_digital
+ leg18_digital leg17_digital leg16_digital leg15_digital leg14_digital leg13_digital
+ leg12_digital leg11_digital leg10_digital leg9_digital leg8_digital leg7_digital
+ leg6_digital leg5_digital leg4_digital leg3_digital leg2_digital leg1_digital
+ leg0_digital ready_digital code5_digital code4_digital code3_digital code2_digital
+ code1_digital code0_digital range_error_digital bank5_digital bank4_digital bank3_digital bank2_digital
+ bank1_digital bank0_digital trial5_digital trial4_digital trial3_digital
+ trial2_digital trial1_digital trial0_digital replica_on_digital reference_on_digital
+ compare_digital ]
+ [ leg29_bridged leg28_bridged leg27_bridged leg26_bridged leg25_bridged leg24_bridged
+ leg23_bridged leg22_bridged leg21_bridged leg20_bridged leg19_bridged leg18_bridged
+ leg17_bridged leg16_bridged leg15_bridged leg14_bridged leg13_bridged leg12_bridged
+ leg11_bridged leg10_bridged leg9_bridged leg8_bridged leg7_bridged leg6_bridged
+ leg5_bridged leg4_bridged leg3_bridged leg2_bridged leg1_bridged leg0_bridged
+ ready_bridged code5_bridged code4_bridged code3_bridged code2_bridged code1_bridged
+ code0_bridged range_error_bridged bank5_bridged bank4_bridged bank3_bridged bank2_bridged bank1_bridged
+ bank0_bridged trial5_bridged trial4_bridged trial3_bridged trial2_bridged
+ trial1_bridged trial0_bridged replica_on_bridged reference_on_bridged compare_bridged ] becat_ctrl_output
.model becat_ctrl_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=200p t_fall=200p

* output buffers
xoutput_ready ready_bridged vss vss vdd vdd ready sky130_fd_sc_hd__buf_1
xoutput_code5 code5_bridged vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
xoutput_code4 code4_bridged vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
xoutput_code3 code3_bridged vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xoutput_code2 code2_bridged vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xoutput_code1 code1_bridged vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xoutput_code0 code0_bridged vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xoutput_range_error range_error_bridged vss vss vdd vdd range_error sky130_fd_sc_hd__buf_1
xoutput_leg29 leg29_bridged vss vss vdd vdd leg29 sky130_fd_sc_hd__buf_1
xoutput_leg28 leg28_bridged vss vss vdd vdd leg28 sky130_fd_sc_hd__buf_1
xoutput_leg27 leg27_bridged vss vss vdd vdd leg27 sky130_fd_sc_hd__buf_1
xoutput_leg26 leg26_bridged vss vss vdd vdd leg26 sky130_fd_sc_hd__buf_1
xoutput_leg25 leg25_bridged vss vss vdd vdd leg25 sky130_fd_sc_hd__buf_1
xoutput_leg24 leg24_bridged vss vss vdd vdd leg24 sky130_fd_sc_hd__buf_1
xoutput_leg23 leg23_bridged vss vss vdd vdd leg23 sky130_fd_sc_hd__buf_1
xoutput_leg22 leg22_bridged vss vss vdd vdd leg22 sky130_fd_sc_hd__buf_1
xoutput_leg21 leg21_bridged vss vss vdd vdd leg21 sky130_fd_sc_hd__buf_1
xoutput_leg20 leg20_bridged vss vss vdd vdd leg20 sky130_fd_sc_hd__buf_1
xoutput_leg19 leg19_bridged vss vss vdd vdd leg19 sky130_fd_sc_hd__buf_1
xoutput_leg18 leg18_bridged vss vss vdd vdd leg18 sky130_fd_sc_hd__buf_1
xoutput_leg17 leg17_bridged vss vss vdd vdd leg17 sky130_fd_sc_hd__buf_1
xoutput_leg16 leg16_bridged vss vss vdd vdd leg16 sky130_fd_sc_hd__buf_1
xoutput_leg15 leg15_bridged vss vss vdd vdd leg15 sky130_fd_sc_hd__buf_1
xoutput_leg14 leg14_bridged vss vss vdd vdd leg14 sky130_fd_sc_hd__buf_1
xoutput_leg13 leg13_bridged vss vss vdd vdd leg13 sky130_fd_sc_hd__buf_1
xoutput_leg12 leg12_bridged vss vss vdd vdd leg12 sky130_fd_sc_hd__buf_1
xoutput_leg11 leg11_bridged vss vss vdd vdd leg11 sky130_fd_sc_hd__buf_1
xoutput_leg10 leg10_bridged vss vss vdd vdd leg10 sky130_fd_sc_hd__buf_1
xoutput_leg9 leg9_bridged vss vss vdd vdd leg9 sky130_fd_sc_hd__buf_1
xoutput_leg8 leg8_bridged vss vss vdd vdd leg8 sky130_fd_sc_hd__buf_1
xoutput_leg7 leg7_bridged vss vss vdd vdd leg7 sky130_fd_sc_hd__buf_1
xoutput_leg6 leg6_bridged vss vss vdd vdd leg6 sky130_fd_sc_hd__buf_1
xoutput_leg5 leg5_bridged vss vss vdd vdd leg5 sky130_fd_sc_hd__buf_1
xoutput_leg4 leg4_bridged vss vss vdd vdd leg4 sky130_fd_sc_hd__buf_1
xoutput_leg3 leg3_bridged vss vss vdd vdd leg3 sky130_fd_sc_hd__buf_1
xoutput_leg2 leg2_bridged vss vss vdd vdd leg2 sky130_fd_sc_hd__buf_1
xoutput_leg1 leg1_bridged vss vss vdd vdd leg1 sky130_fd_sc_hd__buf_1
xoutput_leg0 leg0_bridged vss vss vdd vdd leg0 sky130_fd_sc_hd__buf_1
xoutput_bank5 bank5_bridged vss vss vdd vdd bank5 sky130_fd_sc_hd__buf_1
xoutput_bank4 bank4_bridged vss vss vdd vdd bank4 sky130_fd_sc_hd__buf_1
xoutput_bank3 bank3_bridged vss vss vdd vdd bank3 sky130_fd_sc_hd__buf_1
xoutput_bank2 bank2_bridged vss vss vdd vdd bank2 sky130_fd_sc_hd__buf_1
xoutput_bank1 bank1_bridged vss vss vdd vdd bank1 sky130_fd_sc_hd__buf_1
xoutput_bank0 bank0_bridged vss vss vdd vdd bank0 sky130_fd_sc_hd__buf_1
xoutput_trial5 trial5_bridged vss vss vdd vdd trial5 sky130_fd_sc_hd__buf_1
xoutput_trial4 trial4_bridged vss vss vdd vdd trial4 sky130_fd_sc_hd__buf_1
xoutput_trial3 trial3_bridged vss vss vdd vdd trial3 sky130_fd_sc_hd__buf_1
xoutput_trial2 trial2_bridged vss vss vdd vdd trial2 sky130_fd_sc_hd__buf_1
xoutput_trial1 trial1_bridged vss vss vdd vdd trial1 sky130_fd_sc_hd__buf_1
xoutput_trial0 trial0_bridged vss vss vdd vdd trial0 sky130_fd_sc_hd__buf_1
xoutput_replica_on replica_on_bridged vss vss vdd vdd replica_on sky130_fd_sc_hd__buf_1
xoutput_reference_on reference_on_bridged vss vss vdd vdd reference_on sky130_fd_sc_hd__buf_1
xoutput_compare compare_bridged vss vss vdd vdd compare sky130_fd_sc_hd__buf_1

.ends

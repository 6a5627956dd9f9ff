Becat every setting after one wake-up calibration
.include $ROOT/build/layout/becat_array_wiring.spice
.include $ROOT/spice/becat.spice
.include $ROOT/spice/becat_network.spice
.include $ROOT/spice/becat_ctrl_cosim.spice
* logic delay of 1 ns, as in the calibration bench
.model becat_ctrl_logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/becat_ctrl_cosim.vvp"]

* setting n held for hold cycles from start + n hold periods, n = 0 to 30
* A change reaches legs and bank on the third rising clk edge after it. Each
* change comes 25 ns before a rising edge, so legs and bank settle 225 ns
* after it, and each setting is read over the 20 ns ending 5 ns before the
* next change, 50 ns after its legs and bank moved. ff_cold read 3.0745% at
* a hold of five cycles and of three.
.param period=100n
.param hold=3
.param start=1425n
.csparam stop_time={start + 31*hold*period}

* supply, external 400 ohm 0.1% and board capacitance on zq
vsupply vdd 0 {vdd}
rext vdd zq 400
cboard zq 0 5p

* pad held at 0.9 V, the resistance is V/I
vpad pad 0 0.9

* 10 MHz clock, power-down released at 0.15 us, recal low
vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
vpd pd_source 0 PWL(0 {vdd} 150n {vdd} 152n 0)
rpd pd_source pd 50
rrecal 0 recal 1k

* setting counts up from 0: bit b toggles every 2^b holds, all on one edge
vsetting0 setting0_source 0 PULSE(0 {vdd} {start + hold*period} 1n 1n {hold*period - 1n} {2*hold*period})
vsetting1 setting1_source 0 PULSE(0 {vdd} {start + 2*hold*period} 1n 1n {2*hold*period - 1n} {4*hold*period})
vsetting2 setting2_source 0 PULSE(0 {vdd} {start + 4*hold*period} 1n 1n {4*hold*period - 1n} {8*hold*period})
vsetting3 setting3_source 0 PULSE(0 {vdd} {start + 8*hold*period} 1n 1n {8*hold*period - 1n} {16*hold*period})
vsetting4 setting4_source 0 PULSE(0 {vdd} {start + 16*hold*period} 1n 1n {16*hold*period - 1n} {32*hold*period})
rsetting4 setting4_source setting4 1k
rsetting3 setting3_source setting3 1k
rsetting2 setting2_source setting2 1k
rsetting1 setting1_source setting1 1k
rsetting0 setting0_source setting0 1k

xdut pad zq vdd 0 clk pd recal setting4 setting3 setting2 setting1 setting0 ready
+ code5 code4 code3 code2 code1 code0 range_error becat

* the chip's logic inputs on every output, on a supply of their own
vchip chip 0 {vdd}
xload_ready ready 0 0 chip chip ready_load sky130_fd_sc_hd__buf_2
xload_code5 code5 0 0 chip chip code5_load sky130_fd_sc_hd__buf_2
xload_code4 code4 0 0 chip chip code4_load sky130_fd_sc_hd__buf_2
xload_code3 code3 0 0 chip chip code3_load sky130_fd_sc_hd__buf_2
xload_code2 code2 0 0 chip chip code2_load sky130_fd_sc_hd__buf_2
xload_code1 code1 0 0 chip chip code1_load sky130_fd_sc_hd__buf_2
xload_code0 code0 0 0 chip chip code0_load sky130_fd_sc_hd__buf_2
xload_range_error range_error 0 0 chip chip range_error_load sky130_fd_sc_hd__buf_2

* sparse solver, device bypass and a 5 ns step ceiling, as in the
* calibration bench
.option klu bypass=1

.control
set num_threads=1
save v(pd) v(ready) v(setting4) v(setting3) v(setting2) v(setting1) v(setting0)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.bank_in5) v(xdut.bank_in4) v(xdut.bank_in3) v(xdut.bank_in2) v(xdut.bank_in1) v(xdut.bank_in0)
+ v(xdut.leg_in29) v(xdut.leg_in28) v(xdut.leg_in27) v(xdut.leg_in26) v(xdut.leg_in25)
+ v(xdut.leg_in24) v(xdut.leg_in23) v(xdut.leg_in22) v(xdut.leg_in21) v(xdut.leg_in20)
+ v(xdut.leg_in19) v(xdut.leg_in18) v(xdut.leg_in17) v(xdut.leg_in16) v(xdut.leg_in15)
+ v(xdut.leg_in14) v(xdut.leg_in13) v(xdut.leg_in12) v(xdut.leg_in11) v(xdut.leg_in10)
+ v(xdut.leg_in9) v(xdut.leg_in8) v(xdut.leg_in7) v(xdut.leg_in6) v(xdut.leg_in5)
+ v(xdut.leg_in4) v(xdut.leg_in3) v(xdut.leg_in2) v(xdut.leg_in1) v(xdut.leg_in0)
+ v(pad) i(vpad)
tran 1n $&stop_time 0 5n
set wr_singlescale
set wr_vecnames
wrdata settings.txt v(pd) v(ready) v(setting4) v(setting3) v(setting2) v(setting1) v(setting0)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.bank_in5) v(xdut.bank_in4) v(xdut.bank_in3) v(xdut.bank_in2) v(xdut.bank_in1) v(xdut.bank_in0)
+ v(xdut.leg_in29) v(xdut.leg_in28) v(xdut.leg_in27) v(xdut.leg_in26) v(xdut.leg_in25)
+ v(xdut.leg_in24) v(xdut.leg_in23) v(xdut.leg_in22) v(xdut.leg_in21) v(xdut.leg_in20)
+ v(xdut.leg_in19) v(xdut.leg_in18) v(xdut.leg_in17) v(xdut.leg_in16) v(xdut.leg_in15)
+ v(xdut.leg_in14) v(xdut.leg_in13) v(xdut.leg_in12) v(xdut.leg_in11) v(xdut.leg_in10)
+ v(xdut.leg_in9) v(xdut.leg_in8) v(xdut.leg_in7) v(xdut.leg_in6) v(xdut.leg_in5)
+ v(xdut.leg_in4) v(xdut.leg_in3) v(xdut.leg_in2) v(xdut.leg_in1) v(xdut.leg_in0)
+ v(pad) i(vpad)
.endc
.end

Becat power-down current with the clock running
.include $ROOT/build/layout/becat_array_wiring.spice
.include $ROOT/spice/becat.spice
.include $ROOT/spice/becat_network.spice
.include $ROOT/build/synth/becat_ctrl.spice

* supply, external 400 ohm and board capacitance on zq
vsupply vdd 0 {vdd}
rext vdd zq 400
cboard zq 0 5p

* pad held at 0.9 V
vpad pad 0 0.9

* 10 MHz clock keeps running, pd held high, setting 15
* recal low in the first run and high in the second: pd must win
.param recal_level=0
vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
vpd pd_source 0 {vdd}
rpd pd_source pd 50
vhigh high 0 {vdd}
vrecal recal_source 0 {recal_level*vdd}
rrecal recal_source recal 1k
rsetting4 0 setting4 1k
rsetting3 high setting3 1k
rsetting2 high setting2 1k
rsetting1 high setting1 1k
rsetting0 high setting0 1k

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
save i(vsupply) i(vpad) v(clk) v(ready) v(recal)
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 5n
wrdata powerdown_recal_low.txt i(vsupply) i(vpad) v(clk) v(ready) v(recal)
alterparam recal_level=1
reset
tran 1n 2u 0 5n
wrdata powerdown_recal_high.txt i(vsupply) i(vpad) v(clk) v(ready) v(recal)
.endc
.end

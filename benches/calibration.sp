Becat wake-up calibration at the 50 ohm setting
.include $ROOT/build/layout/becat_array_wiring.spice
.include $ROOT/spice/becat.spice
.include $ROOT/spice/becat_network.spice
.include $ROOT/spice/becat_ctrl_cosim.spice
* logic delay of 1 ns: at 100 ps ngspice steps back past clock events that
* Icarus has already taken (time reversal in the shim) at the slow corners
.model becat_ctrl_logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/becat_ctrl_cosim.vvp"]

* supply, external 400 ohm 0.1% and board capacitance on zq
vsupply vdd 0 {vdd}
rext vdd zq 400
cboard zq 0 5p

* pad held at 0.9 V, the resistance is V/I after ready
vpad pad 0 0.9

* 10 MHz clock, power-down released as clk rises at 0.05 us,
* setting 15, recal low
vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
vpd pd_source 0 PWL(0 {vdd} 50n {vdd} 52n 0)
rpd pd_source pd 50
vhigh high 0 {vdd}
rrecal 0 recal 1k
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

* sparse solver, device bypass and a 5 ns step ceiling: they cut a run at tt
* on the extracted array's 1442 switch fingers from 245 to 86 s of CPU and
* left its code, trace and r50 unchanged
.option klu bypass=1

.control
set num_threads=1
save v(pd) v(clk) v(ready) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(pad) i(vpad) i(vsupply)
tran 1n 1.45u 0 5n
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(pd) v(clk) v(ready) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(pad) i(vpad) i(vsupply)
.endc
.end

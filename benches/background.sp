Becat background recalibration after a wake-up calibration
.include $ROOT/build/layout/becat_array_wiring.spice
.include $ROOT/spice/becat.spice
.include $ROOT/spice/becat_network.spice
.include $ROOT/spice/becat_ctrl_cosim.spice
* logic delay of 1 ns, as in the calibration bench
.model becat_ctrl_logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/becat_ctrl_cosim.vvp"]

* sequence, rising clk edges at 50 ns + k 100 ns
* ready at 1350 ns. recal rises at 1400 ns: calibration 1 starts at 1650
* and updates at 2550 ns. recal stays high for nine idle cycles, long enough
* for the supply current to recover from the calibration, then each restart
* drops it for three cycles: at 3500 to 3800 ns, calibration 2 at 4050 to
* 4950 ns; at 5400 to 5700 ns, calibration 3 at 5950 to 6850 ns. The
* external resistor steps as recal falls, before each restart.
.param wake_ohm=400
.param first_ohm=400
.param second_ohm=432
.param third_ohm=385
.param record_end=7100n
.csparam stop_time={record_end}

* fine steps at the crossing
* Each corner of this pulse train is a breakpoint, so the transient takes
* a point at least every 100 ps for 15 ns from 1.5 ns before calibration
* 3's update edge (the 5 ns ceiling elsewhere would blur the spike).
.param fine_start=6849n
vfine fine 0 PULSE(0 1 {fine_start} 100p 100p 100p 400p 38)
rfine fine 0 1k

* supply, external resistor 0.1% and board capacitance on zq
* The board's resistor steps between values through 10 ns edges: a current
* source of v(vdd, zq) over the value on external_resistor, in volts.
vsupply vdd 0 {vdd}
vexternal external_resistor 0 PWL(0 {wake_ohm} 1400n {wake_ohm} 1410n {first_ohm}
+ 3500n {first_ohm} 3510n {second_ohm} 5400n {second_ohm} 5410n {third_ohm})
bext vdd zq i=v(vdd, zq) / v(external_resistor)
cboard zq 0 5p

* pad held at 0.9 V, the resistance is V/I
vpad pad 0 0.9

* 10 MHz clock, power-down released at 0.15 us, setting 15
vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
vpd pd_source 0 PWL(0 {vdd} 150n {vdd} 152n 0)
rpd pd_source pd 50
vrecal recal_source 0 PWL(0 0 1400n 0 1401n {vdd} 3500n {vdd} 3501n 0 3800n 0 3801n {vdd}
+ 5400n {vdd} 5401n 0 5700n 0 5701n {vdd})
rrecal recal_source recal 1k
vhigh high 0 {vdd}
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
save v(pd) v(clk) v(recal) v(ready) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.bank_in5) v(xdut.bank_in4) v(xdut.bank_in3) v(xdut.bank_in2) v(xdut.bank_in1) v(xdut.bank_in0)
+ v(xdut.replica_in) v(external_resistor) v(pad) i(vpad) i(vsupply)
tran 1n $&stop_time 0 5n
set wr_singlescale
set wr_vecnames
wrdata background.txt v(pd) v(clk) v(recal) v(ready) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.bank_in5) v(xdut.bank_in4) v(xdut.bank_in3) v(xdut.bank_in2) v(xdut.bank_in1) v(xdut.bank_in0)
+ v(xdut.replica_in) v(external_resistor) v(pad) i(vpad) i(vsupply)
.endc
.end

current_design becat_ctrl

# 10 MHz calibration clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# input clock gate loop
# stop_held holds itself through a1 of its a21o, so the loop is cut there.
# clk reaches the same cell on a2 only to let the hold go while clk is low,
# so it stops there as a clock, or the gated clock would carry clk inverted
# through a_n of the and2b as well.
set_disable_timing -from A1 -to X [get_cells clock_input.hold]
set_sense -type clock -stop_propagation -clocks [get_clocks clk] [get_pins clock_input.hold/X]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
# Each input comes from a small buffer of the chip's own logic or from the
# comparator's latch. Each output crosses the macro to a leg driver's first
# inverter or the comparator's clock input, about 20 fF of gate and wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# setting and recal are asynchronous
# Each bit reaches only the first flip-flop of a two-flip-flop synchroniser on
# the input clock, and no edge of clk relates to their changes, so a setup or
# hold check against clk would time a crossing that the synchronisers take
# apart; they have no hold check. A bound of a tenth of a cycle keeps the
# bits of one setting change within 10 ns of each other at their first
# flip-flops, so that one edge at most splits them (legs and bank then wait
# for both stages to agree, an edge later) and the change still reaches them
# within 0.4 us.
set asynchronous_inputs [get_ports {setting[*] recal}]
set_input_delay -clock clk 0 $asynchronous_inputs
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# decision
# The comparator fires on the falling edge and its SR latch settles within
# 20 ns, so decision is timed from that edge to the next rising one.
set_input_delay -clock clk -clock_fall -max 20 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# pd is asynchronous
# The synchroniser times its release and it stops clk ahead of every
# register, so it keeps a bound of half a cycle and has no hold check.
set_input_delay -clock clk 0 [get_ports pd]
set_max_delay 50 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# outputs
# Trial code and enables must settle before the comparator fires on the
# falling edge, so these outputs are due half a cycle after the rising one.
set data_outputs [get_ports {ready code[*] range_error trial[*] replica_on reference_on}]
set_output_delay -clock clk -max 50 $data_outputs
set_output_delay -clock clk -min 0 $data_outputs

# leg and bank gates leave flip-flops
# Legs and bank change together on one edge of their own gated clock, with no
# logic between flip-flop and port, so each is due 5 ns after the rising edge:
# clock gate, tree, clock to output and the port's load. A gate that came
# through logic again (the scaler takes about 10 ns at the slow corner) would
# miss it.
set gate_outputs [get_ports {leg[*] bank[*]}]
set_output_delay -clock clk -max 95 $gate_outputs
set_output_delay -clock clk -min 0 $gate_outputs

# compare is the comparator's clock
# It rises a gate after clk falls and is due within 10 ns of that edge, so
# that the comparator and its latch settle in the 10 ns more that decision
# allows. active, which gates it, is also held by the gating check there.
set_output_delay -clock clk -clock_fall -max 40 [get_ports compare]
set_output_delay -clock clk -clock_fall -min 0 [get_ports compare]

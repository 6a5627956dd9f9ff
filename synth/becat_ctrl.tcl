yosys -import

set liberty $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# the logic bench writes its own copy
set netlist build/synth/becat_ctrl.v
if {[info exists ::env(BECAT_SYNTH_NETLIST)]} {
    set netlist $::env(BECAT_SYNTH_NETLIST)
}

# kit cells placed by hand stay black boxes
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/becat_ctrl.sv
hierarchy -check -top becat_ctrl

synth -top becat_ctrl -flatten
# isolation and probe cells are for power domains and test only
set avoid {-dont_use *lpflow* -dont_use *probe*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# a port driven by another port's net gets a buffer, so every port is a
# node of its own in spice
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist

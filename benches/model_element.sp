Becat model parameters: leg 0 and one bank unit of the array split into poly and switch stack, and the poly contact's corner factor
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* stimulus: leg 0 alone on, then bank bit 2 alone, upper gates at vdd; pad
* swept 0 to vdd
vsupply vdd 0 {vdd}
vleg0 leg0 0 {vdd}
vbank2 bank2 0 0
vpad pad 0 0
vsense pad pad_array 0
rzq zq 0 1g

* leg 0: one 160 um segment behind 5 stack fingers; bank bit 2: one
* 51 um unit of 2.5 um poly behind 16; their drains labelled in the drawn
* array's top cell
xarray pad_array zq 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 leg0
+ 0 0 0 bank2 0 0 0 0 0 0 0 0 0 vdd 0 0 becat_array

* the kit's poly contact resistor at this corner and temperature, 1 A in
ihead 0 head 1
rhead head 0 mrcp1

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let head_level = v(head)
let supply = v(vdd)
echo "contact_ohm = $&head_level"
echo "supply_v = $&supply"
* a variable, since a vector stays in the plot of the op
set top = $&supply
dc vpad 0 $top 0.025
wrdata model_element.txt v(pad) i(vsense) v($LEG_DRAIN)
alter vleg0 dc = 0
alter vbank2 dc = $top
dc vpad 0 $top 0.025
wrdata model_element_bank.txt v(pad) i(vsense) v($BANK_DRAIN)
.endc
.end

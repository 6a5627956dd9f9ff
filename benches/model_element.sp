Becat model parameters: one element of the extracted array split into poly and switch stack, and the poly contact's corner factor
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* stimulus: leg 0 alone on, its upper gates at vdd; pad swept 0 to vdd
vsupply vdd 0 {vdd}
vleg0 leg0 0 {vdd}
vpad pad 0 0
vsense pad pad_array 0
rzq zq 0 1g

* leg 0: one 160 um segment behind 5 stack fingers, its drain labelled
* in the drawn array's top cell
xarray pad_array zq 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 leg0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 becat_array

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
let top = supply
dc vpad 0 $&top 0.025
wrdata model_element.txt v(pad) i(vsense) v(xarray.xleg0_drain)
.endc
.end
